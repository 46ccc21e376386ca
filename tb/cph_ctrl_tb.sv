// Self-checking bench of cph_ctrl around the real-number pipeline model (ideal parameters).
// Sample n: stage 1 captures it at edge E(2n+1), stage k at E(2n+k) (E0 the first rising edge).
// Its expected code comes from the digits the model gave for it; cph_ctrl must present that code
// with valid from rising edge E(2n + 2 LATENCY) to the next.
`timescale 1ns / 1ps
module cph_ctrl_tb;
  localparam real PERIOD = 1000.0;  // 1 MS/s
  localparam real IMIN = 100e-9;
  localparam int FILL = 6;          // rising edges after reset with valid low
  localparam int LATENCY = 6;       // rising edges from a sample's stage-1 phase to its code
  localparam int NS = 600;          // samples
  localparam int REFUSE_AT = 535;   // refused pairs from this sample on
  localparam int RESET_AT = 570;    // a second reset, while sample RESET_AT is in stage 1

  logic            clk = 1'b0;
  logic            rst_n;  // unknown at power-up, low from PERIOD / 20
  real             iin = IMIN;
  logic [8:1][1:0] d_model, d;
  logic [8:1]      refuse = '0;
  logic [7:0]      code;
  logic            valid;

  cph_pipeline_model model (.clk(clk), .iin(iin), .d(d_model));
  cph_ctrl dut (.clk(clk), .rst_n(rst_n), .d(d), .code(code), .valid(valid));

  // a refused pair (D1 without D0) replaces a stage's digits for one sample
  always_comb
    for (int k = 1; k <= 8; k++) d[k] = refuse[k] ? 2'b10 : d_model[k];

  real             cur [NS];
  int              refused_stage [NS];  // 0: none; else the stage whose pair is refused
  int              refused_also [NS];   // a second stage in the same sample
  logic [8:1][1:0] got [NS];            // the model's digits for each sample
  bit              seen [NS];
  bit              code_seen [256];
  int              failures = 0, compared = 0, model_differs = 0, reset_checks = 0;

  function automatic real current_of(input real c);  // the centre of code c: Imin 16^((c + 1/2) / 256)
    return IMIN * 16.0 ** ((c + 0.5) / 256.0);
  endfunction

  // the code law: D = floor(sum_k d_k 2^(7-k) + 1/2), clipped to 0..255
  function automatic int law(input logic [15:0] p);  // {D1, D0} of stage k at bits 2k-1, 2k-2
    real s;
    int c, dk;
    s = 0.0;
    for (int k = 1; k <= 8; k++) begin
      dk = int'(p[2 * k - 2]) + int'(p[2 * k - 1]);
      s = s + dk * 2.0 ** (7 - k);
    end
    c = $rtoi($floor(s + 0.5));
    return c < 0 ? 0 : c > 255 ? 255 : c;
  endfunction

  task automatic fail(input string what);
    failures++;
    if (failures <= 20) $display("FAIL t=%0t: %s", $time, what);
  endtask

  // stimulus: far steps; every code at its centre and again 0.2 of a code above its lower edge
  // (stage 8 then gives d = 1 and the rounding counts), in strides; out-of-range inputs; refusals
  initial begin : stimulus
    static real oor [8] = '{1e-9, 50e-9, 99.5e-9, 1.61e-6, 3e-6, 100e-6, 20e-9, 2.5e-6};
    static int far [8] = '{0, 255, 128, 1, 254, 127, 64, 192};
    int n;
    n = 0;
    for (int i = 0; i < 8; i++) cur[n++] = current_of(far[i]);
    for (int i = 0; i < 256; i++) begin
      cur[n++] = current_of((i * 167 + 11) % 256);  // neighbours 167 codes apart
      if (i % 32 == 31) cur[n++] = oor[i / 32];
    end
    for (int i = 0; i < 256; i++) cur[n++] = current_of((i * 89 + 3) % 256 - 0.3);
    while (n < NS) begin
      cur[n] = current_of((n % 2) ? 255 - (n % 7) : (n % 5));  // far steps
      n++;
    end
    for (int i = 0; i < NS; i++) begin
      refused_stage[i] = 0;
      refused_also[i] = 0;
    end
    // refusals at either edge's stages, in neighbouring samples, two in one sample
    refused_stage[REFUSE_AT] = 1;
    refused_stage[REFUSE_AT + 1] = 2;
    refused_stage[REFUSE_AT + 5] = 8;
    refused_stage[REFUSE_AT + 6] = 7;
    refused_stage[REFUSE_AT + 10] = 4;
    refused_stage[REFUSE_AT + 11] = 5;
    refused_stage[REFUSE_AT + 15] = 3;
    refused_also[REFUSE_AT + 15] = 6;
    refused_stage[NS - 12] = 1;
  end

  // clock: E0 (rising) at PERIOD, E_h = PERIOD (1 + h / 2)
  initial begin
    #(PERIOD);
    forever begin
      clk = 1'b1;
      #(PERIOD / 2) clk = 1'b0;
      #(PERIOD / 2);
    end
  end

  // reset: released before E0; asserted again while sample RESET_AT is in stage 1, away from any edge
  initial begin
    #(PERIOD / 20) rst_n = 1'b0;
    #(PERIOD / 4 - PERIOD / 20) rst_n = 1'b1;
    #(PERIOD * (1 + RESET_AT) + PERIOD / 10 - PERIOD / 4) rst_n = 1'b0;
    #(PERIOD * 2.3) rst_n = 1'b1;
  end

  function automatic int edge_now();  // the index h of the edge E_h at (or just before) this time
    return $rtoi($floor(($realtime - PERIOD) / (PERIOD / 2) + 1e-6));
  endfunction

  // edges: the injected refusals, the model's input for the next sample, the digits recorded
  always @(clk) begin : inject
    int h;
    h = edge_now();
    for (int k = 1; k <= 8; k++)
      if ((h - k) % 2 == 0 && h >= k) begin
        int n;
        n = (h - k) / 2;
        refuse[k] <= n < NS && (refused_stage[n] == k || refused_also[n] == k);
      end
  end

  always @(negedge clk) begin : next_input
    int n;
    n = (edge_now() - 1) / 2;  // stage 1 has just captured sample n
    #(PERIOD / 4);
    if (n + 1 < NS) iin = cur[n + 1];
  end

  always @(clk) begin : record
    int h;
    h = edge_now();
    #(PERIOD / 10);
    for (int k = 1; k <= 8; k++)
      if ((h - k) % 2 == 0 && h >= k && (h - k) / 2 < NS) got[(h - k) / 2][k] = d_model[k];
    if (h >= 8 && (h - 8) % 2 == 0 && (h - 8) / 2 < NS) begin
      logic [8:1][1:0] conv;
      int n;
      n = (h - 8) / 2;
      seen[n] = 1'b1;
      model.convert(cur[n], conv);
      if (conv !== got[n]) begin
        model_differs++;
        fail($sformatf("sample %0d: the model's clocked digits %b differ from its convert task %b", n, got[n], conv));
      end
    end
  end

  // compare, in the middle of each clock period (code and valid change only on rising edges)
  int since = 0;  // rising edges since reset was released
  always @(posedge clk or negedge rst_n)
    if (!rst_n) since = 0;
    else since++;

  always @(negedge clk) begin : compare
    int r, n, want;
    bit want_valid;
    r = edge_now() / 2;  // the rising edge just before
    if (!rst_n) begin
      reset_checks++;
      if (valid !== 1'b0 || code !== 8'd0) fail($sformatf("in reset: code %b valid %b", code, valid));
    end else begin
      n = r - LATENCY;
      if (n >= 0 && n < NS) begin
        if (!seen[n]) fail($sformatf("sample %0d was not recorded", n));
        want_valid = since >= FILL + 1 && refused_stage[n] == 0;
        want = law(got[n]);
        if (valid !== want_valid)
          fail($sformatf("sample %0d: valid %b, want %b (code %0d, want %0d)", n, valid, want_valid, code, want));
        else if (want_valid) begin
          compared++;
          if (code !== 8'(want)) fail($sformatf("sample %0d: code %0d, want %0d (digits %b)", n, code, want, got[n]));
          else code_seen[want] = 1'b1;
        end
      end
      if (n == NS - 1) begin : report
        int distinct;
        distinct = 0;
        for (int c = 0; c < 256; c++) distinct += code_seen[c];
        if (reset_checks == 0) fail("the reset was never checked");
        $display("# %0d samples compared, %0d in reset, the model differs from its convert task in %0d", compared,
                 reset_checks, model_differs);
        $display("failures = %0d", failures);
        $display("codes_checked = %0d", distinct);
        $finish;
      end
    end
  end
endmodule
