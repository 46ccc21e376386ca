// Real-number model of the eight-stage logarithmic pipeline (architecture section 1).
// A stage holds its input through the copier, I_h = I (1 + e_c(I)), compares it with IL and IH,
//   d = [I_h >= IL] + [I_h >= IH],
// and passes the residue I' = g_d(I_h) I_h^2 / Isq_d.
// e_c and g_d are tables against the current (linear in log I between points, flat beyond);
// every parameter comes from block runs at one corner, read from the file PARAMS
// (lines: "il A", "ih A", "isq A0 A1 A2", "copier N I1 E1 ..", "law0|law1|law2 N I1 G1 ..").
// With no file the stages are ideal: IL 300 nA, IH 600 nA, Isq 100 / 400 / 1600 nA, e_c = 0, g_d = 1.
// Odd stages sample while clk is high and capture at its falling edge, even stages the other way.
module cph_pipeline_model #(
    parameter string PARAMS = ""
) (
    input  logic            clk,
    input  real             iin,    // readout current into stage 1, A
    output logic [8:1][1:0] d       // {D1, D0} of stage k, captured at the end of its sample phase
);
  localparam int STAGES = 8;
  localparam int NMAX = 64;

  real il = 300e-9, ih = 600e-9;
  real isq [3] = '{100e-9, 400e-9, 1600e-9};
  int  n_tab [4] = '{0, 0, 0, 0};          // 0: copier error, 1..3: law of d = 0..2
  real tab_i [4][NMAX];
  real tab_v [4][NMAX];

  function automatic real lookup(input int t, input real i, input real dflt);
    int k;
    real x;
    if (n_tab[t] == 0) return dflt;
    if (i <= tab_i[t][0]) return tab_v[t][0];
    if (i >= tab_i[t][n_tab[t]-1]) return tab_v[t][n_tab[t]-1];
    k = 0;
    while (tab_i[t][k+1] < i) k++;
    x = $ln(i / tab_i[t][k]) / $ln(tab_i[t][k+1] / tab_i[t][k]);
    return tab_v[t][k] + x * (tab_v[t][k+1] - tab_v[t][k]);
  endfunction

  function automatic real held(input real i);
    return i * (1.0 + lookup(0, i, 0.0));
  endfunction

  function automatic logic [1:0] digit(input real i_h);
    return {i_h >= ih, i_h >= il};
  endfunction

  function automatic real residue(input real i_h, input logic [1:0] p);
    int dd;
    dd = int'(p[0]) + int'(p[1]);
    return lookup(1 + dd, i_h, 1.0) * i_h * i_h / isq[dd];
  endfunction

  // one conversion at once, for ramps: the digits the eight stages give for a settled input
  task automatic convert(input real i, output logic [8:1][1:0] dd);
    real r;
    r = i;
    for (int k = 1; k <= STAGES; k++) begin
      r = held(r);
      dd[k] = digit(r);
      r = residue(r, dd[k]);
    end
  endtask

  // parameters (names read into a packed vector: Icarus 13 mis-handles string variables in
  // $fscanf, case and ==, and cannot scan into an element of a two-dimensional array)
  initial begin : load
    int fd, n, t;
    logic [8*8-1:0] name;
    real x, y, z;
    if (PARAMS != "") begin
      fd = $fopen(PARAMS, "r");
      if (fd == 0) $fatal(1, "cph_pipeline_model: cannot open %s", PARAMS);
      while ($fscanf(fd, "%s", name) == 1) begin
        if (name == "il") begin
          if ($fscanf(fd, "%f", x) != 1) $fatal(1, "cph_pipeline_model: il has no value");
          il = x;
        end else if (name == "ih") begin
          if ($fscanf(fd, "%f", x) != 1) $fatal(1, "cph_pipeline_model: ih has no value");
          ih = x;
        end else if (name == "isq") begin
          if ($fscanf(fd, "%f %f %f", x, y, z) != 3) $fatal(1, "cph_pipeline_model: isq needs three values");
          isq[0] = x;
          isq[1] = y;
          isq[2] = z;
        end else begin
          t = (name == "copier") ? 0 : (name == "law0") ? 1 : (name == "law1") ? 2 : (name == "law2") ? 3 : -1;
          if (t < 0) $fatal(1, "cph_pipeline_model: unknown parameter %0s in %s", name, PARAMS);
          if ($fscanf(fd, "%d", n) != 1) n = 0;
          if (n < 1 || n > NMAX) $fatal(1, "cph_pipeline_model: table %0s has %0d points", name, n);
          for (int k = 0; k < n; k++) begin
            if ($fscanf(fd, "%f %f", x, y) != 2) $fatal(1, "cph_pipeline_model: table %0s is short", name);
            tab_i[t][k] = x;
            tab_v[t][k] = y;
          end
          for (int k = 1; k < n; k++)
            if (!(tab_i[t][k] > tab_i[t][k-1])) $fatal(1, "cph_pipeline_model: table %0s not rising", name);
          n_tab[t] = n;
        end
      end
      $fclose(fd);
    end
    if (!(il > 0.0 && ih > il && isq[0] > 0.0 && isq[1] > isq[0] && isq[2] > isq[1]))
      $fatal(1, "cph_pipeline_model: parameters out of order (il %g ih %g isq %g %g %g)", il, ih, isq[0], isq[1], isq[2]);
  end

  // clocked pipeline: stage k's residue waits in res[k] for stage k+1's sample phase
  real res [STAGES+1];
  initial d = '0;

  always @(negedge clk)
    for (int k = 1; k <= STAGES; k += 2) begin
      real i_h;
      i_h = held(k == 1 ? iin : res[k-1]);
      d[k] <= digit(i_h);
      res[k] <= residue(i_h, digit(i_h));
    end

  always @(posedge clk)
    for (int k = 2; k <= STAGES; k += 2) begin
      real i_h;
      i_h = held(res[k-1]);
      d[k] <= digit(i_h);
      res[k] <= residue(i_h, digit(i_h));
    end
endmodule
