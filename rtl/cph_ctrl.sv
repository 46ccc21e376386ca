// Conversion control: reads each stage's captured digit pair in the middle of its stable window,
// aligns the eight digits of one sample and gives its code with valid, one a clock.
// Stage k holds sample n's digits from edge E(2n+k) to E(2n+k+2) (E0 a rising edge): odd stages
// are read on the rising edge, even stages on the falling one.
module cph_ctrl (
    input  logic            clk,
    input  logic            rst_n,
    input  logic [8:1][1:0] d,      // {D1, D0} of stage k: 00, 01 or 11
    output logic [7:0]      code,
    output logic            valid
);
  localparam int FILL = 6;  // rising edges after reset with valid low: five fill the line, one spares the first read after release

  // even stages, read on the falling edge
  logic [3:0][1:0] even_n;
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) even_n <= '0;
    else        even_n <= {d[8], d[6], d[4], d[2]};

  // stage s+1 enters its line at rising edge n + 1 + (s+1)/2 and waits 4 - (s+1)/2 edges
  logic [7:0][1:0] now;
  assign now = {even_n[3], d[7], even_n[2], d[5], even_n[1], d[3], even_n[0], d[1]};

  logic [4:0][7:0][1:0] pipe;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) pipe <= '0;
    else        pipe <= {pipe[3:0], now};

  logic [7:0][1:0] pair;
  assign pair = {pipe[0][7], pipe[1][6], pipe[1][5], pipe[2][4], pipe[2][3], pipe[3][2], pipe[3][1], pipe[4][0]};

  // d = D0 + D1 and the redundancy correction: code = (sum d_k 2^(8-k) + 1) / 2
  logic [7:0][1:0] digit;
  logic [7:0]      refused;
  logic [9:0]      total;
  genvar s;
  generate
    for (s = 0; s < 8; s++) begin : g_stage
      assign digit[s]   = 2'(pair[s][0]) + 2'(pair[s][1]);
      assign refused[s] = pair[s][1] & ~pair[s][0];
    end
  endgenerate
  assign total = 10'd1 + (10'(digit[0]) << 7) + (10'(digit[1]) << 6) + (10'(digit[2]) << 5)
               + (10'(digit[3]) << 4) + (10'(digit[4]) << 3) + (10'(digit[5]) << 2)
               + (10'(digit[6]) << 1) + 10'(digit[7]);

  logic [2:0] filled;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      filled <= '0;
      code   <= '0;
      valid  <= 1'b0;
    end else begin
      if (filled != 3'(FILL)) filled <= filled + 3'd1;
      code  <= total[8:1];
      valid <= (filled == 3'(FILL)) && (refused == '0);
    end
endmodule
