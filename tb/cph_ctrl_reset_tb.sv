// Reset test of cph_ctrl in Icarus, digits driven by the pipeline model: from the first time
// rst_n is low, any x or z on code or valid, while it is low or in the cycles after it rises, counts.
`timescale 1ns / 1ps
module cph_ctrl_reset_tb;
  localparam real PERIOD = 1000.0;
  localparam real STEP = 10.0;  // the outputs are looked at this often, and just after every edge

  logic            clk = 1'b0;
  logic            run = 1'b1;  // the clock stops while this is low
  logic            rst_n;       // unknown at power-up
  real             iin = 400e-9;
  logic [8:1][1:0] d;
  logic [7:0]      code;
  logic            valid;
  bit              armed = 1'b0;
  int              unknown = 0, checks = 0, valid_seen = 0;

  cph_pipeline_model model (.clk(clk), .iin(iin), .d(d));
  cph_ctrl dut (.clk(clk), .rst_n(rst_n), .d(d), .code(code), .valid(valid));

  initial begin
    #(PERIOD / 4);
    forever begin
      if (run) clk = ~clk;
      #(PERIOD / 2);
    end
  end

  // input: a new current every period, far apart
  initial forever begin
    #(PERIOD) iin = iin > 500e-9 ? 130e-9 + 1e-9 * ($time % 97) : 900e-9 + 1e-9 * ($time % 89);
  end

  task automatic look();
    if (armed) begin
      checks++;
      if ((^{code, valid}) === 1'bx) begin  // any x or z bit; Icarus 13 gives $isunknown of a concatenation as 1
        unknown++;
        if (unknown <= 10) $display("UNKNOWN t=%0t rst_n=%b code=%b valid=%b", $time, rst_n, code, valid);
      end
      if (valid === 1'b1) valid_seen++;
    end
  endtask

  always @(clk) #0.001 look();
  initial forever #(STEP) look();

  initial begin
    // power-up: low from 10 ns with the clock running, released inside a high phase
    #10 rst_n = 1'b0;
    armed = 1'b1;
    #(3.3 * PERIOD) rst_n = 1'b1;
    #(20 * PERIOD);
    // asserted while the clock is high, released 1 ns after a rising edge
    @(posedge clk) #(PERIOD / 5) rst_n = 1'b0;
    repeat (2) @(posedge clk);
    #1 rst_n = 1'b1;
    #(12 * PERIOD);
    // asserted and released with the clock stopped, low
    @(negedge clk) #(PERIOD / 10) run = 1'b0;
    #(PERIOD) rst_n = 1'b0;
    #(2 * PERIOD) rst_n = 1'b1;
    #(PERIOD) run = 1'b1;
    #(12 * PERIOD);
    // released 1 ns before a falling edge
    @(negedge clk) #(PERIOD / 4) rst_n = 1'b0;
    @(posedge clk) #(PERIOD / 2 - 1) rst_n = 1'b1;
    #(12 * PERIOD);
    if (valid_seen == 0) begin
      unknown++;
      $display("UNKNOWN: valid never rose after reset, so the test saw no conversion");
    end
    $display("# %0d looks at code and valid, %0d with valid high", checks, valid_seen);
    $display("reset_unknown = %0d", unknown);
    $finish;
  end
endmodule
