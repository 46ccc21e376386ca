// Settled conversions of the pipeline model: one input current a line of IN (A), one line of OUT a
// current: the eight digits d1 .. d8 and the code floor(sum d_k 2^(7-k) + 1/2), clipped to 0..255
// (the code law of python/cadphlog/stagerule.py), then "end N" after N conversions.
// File names come as macros (iverilog -DCPH_PARAMS=\"p.txt\"): Icarus 13 does not pass a string
// parameter on through another one.
`ifndef CPH_PARAMS
`define CPH_PARAMS ""
`endif
`ifndef CPH_IN
`define CPH_IN "currents.txt"
`endif
`ifndef CPH_OUT
`define CPH_OUT "codes.txt"
`endif
module cph_model_ramp_tb;
  localparam string IN = `CPH_IN;
  localparam string OUT = `CPH_OUT;

  logic clk = 1'b0;
  real iin = 0.0;
  logic [8:1][1:0] d;

  cph_pipeline_model #(.PARAMS(`CPH_PARAMS)) u_model (.clk(clk), .iin(iin), .d(d));

  initial begin : ramp
    int fi, fo, n, half, code;
    int dk [8:1];
    real i;
    logic [8:1][1:0] dd;
    logic [1:0] pair;
    #1;  // the model has read its parameters
    fi = $fopen(IN, "r");
    if (fi == 0) $fatal(1, "cph_model_ramp_tb: cannot open %s", IN);
    fo = $fopen(OUT, "w");
    if (fo == 0) $fatal(1, "cph_model_ramp_tb: cannot write %s", OUT);
    n = 0;
    while ($fscanf(fi, "%f", i) == 1) begin
      if (!(i > 0.0)) $fatal(1, "cph_model_ramp_tb: input %0d is not a positive current", n);
      u_model.convert(i, dd);
      half = 0;  // 2 x sum d_k 2^(7-k) = sum d_k 2^(8-k)
      for (int k = 1; k <= 8; k++) begin
        pair = dd[k];
        if (pair == 2'b10) $fatal(1, "cph_model_ramp_tb: stage %0d gave D1 without D0", k);
        dk[k] = pair[0] + pair[1];
        half += dk[k] << (8 - k);
      end
      code = (half + 1) >> 1;
      if (code > 255) code = 255;
      $fdisplay(fo, "%0d %0d %0d %0d %0d %0d %0d %0d %0d", dk[1], dk[2], dk[3], dk[4], dk[5], dk[6], dk[7], dk[8], code);
      n++;
    end
    $fdisplay(fo, "end %0d", n);
    $fclose(fi);
    $fclose(fo);
    $finish;
  end
endmodule
