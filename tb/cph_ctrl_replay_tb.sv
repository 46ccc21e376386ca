// Replay of a channel run's clock and digit edges into cph_ctrl (python/cadphlog/replay.py).
// +stim=FILE: lines "time_ps clk d", d the sixteen digits as bits {d8_1, d8_0, .. d1_1, d1_0}, each
// line the levels from that time on. +release=T: rst_n rises at T ps, before the first rising clock
// edge. Prints "code R CODE VALID" 1 ps after the R-th rising edge after the release (R from 0),
// then "replay_lines = N".
`timescale 1ps / 1ps
module cph_ctrl_replay_tb;
  logic            clk = 1'b0;
  logic            rst_n = 1'b1;
  logic [8:1][1:0] d = '0;
  logic [7:0]      code;
  logic            valid;

  cph_ctrl dut (.clk(clk), .rst_n(rst_n), .d(d), .code(code), .valid(valid));

  string  path;
  longint t_release;
  int     r = -1;

  initial begin
    if (!$value$plusargs("stim=%s", path)) $fatal(1, "replay: no +stim=FILE");
    if (!$value$plusargs("release=%d", t_release)) $fatal(1, "replay: no +release=T");
    #1 rst_n = 1'b0;
    #(t_release - 1) rst_n = 1'b1;
  end

  always @(posedge clk)
    if ($time > t_release) begin
      r++;
      #1 $display("code %0d %0d %b", r, code, valid);
    end

  initial begin : stimulus
    int fd, got, lines;
    longint t;
    logic c;
    logic [15:0] v;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "replay: cannot open %s", path);
    lines = 0;
    while (!$feof(fd)) begin
      got = $fscanf(fd, "%d %b %b\n", t, c, v);
      if (got == -1) break;
      if (got != 3 || $isunknown(c) || $isunknown(v)) $fatal(1, "replay: line %0d of %s is garbled", lines + 1, path);
      if (t < $time) $fatal(1, "replay: line %0d goes back in time (%0d ps)", lines + 1, t);
      #(t - $time);
      clk = c;
      d = v;
      lines++;
    end
    $fclose(fd);
    #10;
    $display("replay_lines = %0d", lines);
    $finish;
  end
endmodule
