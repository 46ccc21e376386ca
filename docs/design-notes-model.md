# Design notes: the pipeline model and its parameters

The real-number model `rtl/cph_pipeline_model.sv` follows the stage rule (architecture section 1)
with the terms the redundancy does not absorb taken from block runs at the corner. All figures on
this page are **model** figures, with parameters from the **extracted** copier, squarer,
comparator, Isq array and stage (Magic, C only) and the schematic bias, unless a line says
otherwise. Kit models sky130A, ngspice 45, Icarus 13.

## The model

A stage holds its input I through the copier, compares the held current with IL and IH, and passes
the residue:

    I_h = I (1 + e_c(I))
    d   = [I_h >= IL] + [I_h >= IH]
    I'  = g_d(I_h) I_h^2 / Isq_d

e_c and g_d are tables against the current, linear in log I between points and flat beyond. The
code is D = floor(sum_k d_k 2^(7-k) + 1/2), clipped to 0..255, as `stagerule.code_of_digits`;
`tb/cph_model_ramp_tb.sv` does that arithmetic on the model's settled conversion (`convert`) and
the ideal model gives the Python codes exactly over a ramp (tests/test_model.py).

The model's parameter loader was changed so that it runs under Icarus 13 (same file format, same
ports): Icarus mis-handles a `string` variable in `$fscanf`, `case` and `==`, and cannot scan into
an element of a two-dimensional array, so the names are read into a packed vector and the values
into scalars first. Before the change any table made the model stop with errors, and `il` was read
wrongly. The bench passes file names as macros (Icarus does not hand a string parameter on through
another one).

## What each block run measures (python/cadphlog/modelparams.py)

Every bench current is a copy of I_B, the bias's output at the corner, and each fixture builds the
stage's local bias device for device (MPD, MVB, MNB give VBH; MNC, MPC give VCP), so the Isq legs
and the copier's cascode see the stage's own copies. The first cut fed VBH and VCP straight from
I_B; that left Isq_0 2.6 % low against the stage (98.1 against 100.7 nA at tt) and the model's
codes 3 to 4 above the transistors' (failures.md).

- **bias** (.op): cph_bias with each output into a stage's MPD diode; I_B is the current of one
  (398.2 nA tt, 325.9 nA ss_cold). Beside the transfer bench it also takes the readout's I_OUT into
  a storage diode at each pH (cph_readout, ISFET and REFET models, electrode at 0.9 V).
- **law** (.op, 24 points): cph_copier sampling into cph_squarer, IREF from cph_isq at each digit
  state, the next stage's copier sampling as load (as benches/square.sp); a second cph_isq into
  0.8 V (as benches/isq.sp) gives Isq_d. Eight points over each segment's input range (d = 0:
  0.7 .. 4.5 Isq_0, d = 1: 2 .. 9, d = 2: 4 .. 22). g_d = IOUT Isq_d / IIN^2 with IIN the squarer's
  port current, so the model's residue equals the measured IOUT at each point; the squarer's own
  IREF port current differs from Isq_d by less than 0.01 %.
- **copier** (transient, 4 us): eleven copies of cph_copier, 0.71 .. 22.6 Isq_0, each driven as in
  benches/stage.sp (PH1 5 .. 495 ns, 1 ns edges through 10 kohm, a cascoded nfet sink at IN), OUTS
  into cph_squarer with its Isq, OUTC into the stage's splitter. e_c = held OUTS current at the end
  of the fourth hold / input current at the end of the fourth sample - 1. The change of the held
  current from the third period is printed: at most 0.014 % at tt, so the value is the copier's
  steady state at a constant input.
- **trip_lo, trip_hi** (transient, 53 conversions each): cph_stage with a staircase input, 4 % a
  conversion up through 0.5 .. 1.35 of the nominal threshold and back down; D0 (D1) read in the
  middle of each hold. The rising trip is where the count of 0 digits on the way up puts it, the
  falling trip likewise; the threshold is their geometric mean, referred to the held current by
  e_c. A digit that changes back near the trip is counted (at most two allowed, else the run fails).

Each deck is checked: a non-zero exit, an aborted analysis, an error line, a failed measure, a
point whose input misses its target by more than 15 %, a table that does not rise, or a trip not
inside the window fails the bench. Benches share no results: the dnl bench and the transfer bench
each make their own runs.

## DNL bench (python/cadphlog/dnl.py)

A ramp uniform in log I from Isq_0 to 16 Isq_0, 64 points a code (16,384 points), through the model;
`linearity.dnl` leaves the two end codes out. The residue step across a threshold is
r(d_lo) / r(d_hi) / 4 - 1 at the held threshold current, r = g_d I^2 / Isq_d: the Isq ratio and the
law at both ends included, the copier cancelling (DR17). Run time: 74 s at tt and 79 s at ss_cold
under `signoff sim` (two decks at once), 140 s and 116 s one deck at a time; the two staircase runs
of the extracted stage take 45 to 60 s each.

Runs: `signoff sim signoff/cadphlog.toml dnl --corner tt` and `--corner ss_cold` (2026-12-23 04:05
and 04:17 UTC, the first cut of the local bias: 0.33 / -1 / 5 missing at tt, 0.84 / -1 / 7 at
ss_cold), then, after the local-bias change, the same bench by hand with the sign-off tool's header
and netlist of those runs and one deck at a time (runs/dnl_run.sh into runs/dnl_tt and runs/dnl_ss,
04:27 .. 04:33 UTC; `signoff sim` would have run two decks beside a channel run), and again with
the final code by `signoff sim signoff/cadphlog.toml dnl --corner tt --out build/signoff/dnl_tt_final`
and `--corner ss_cold --out build/signoff/dnl_ss_final` (05:05 and 05:07 UTC, 75 s and 70 s), the
same figures:

| corner | dnl_max | dnl_min | missing codes | step_lo | step_hi | IL held (input) | IH held (input) | Isq_0 |
|---|---|---|---|---|---|---|---|---|
| tt | 0.25 | -1.00 | 5 (33, 65, 66, 97, ...) | -0.59 % | +1.62 % | 196.2 nA (189.8) | 599.7 nA (590.2) | 100.7 nA |
| ss_cold | 0.90 | -1.00 | 3 (96, 97, 98) | -5.80 % | -0.42 % | 233.4 nA (230.5) | 460.0 nA (459.2) | 79.7 nA |

At ff_hot, where the rows do not hold, the same bench gives dnl_max 0.62, 7 missing codes, step_lo
-4.03 %, step_hi +0.45 %, IL 373 nA held (354 nA in) with I_B 516 nA (`signoff sim
signoff/cadphlog.toml dnl --corner ff_hot --out build/signoff/dnl_ff`, 05:10 UTC). The isq bench's
post script at ss_cold and ff_hot, no mismatch: isq_dnl 0.00 / -0.02 LSB, no missing code.

dnl_min sits at -1, its floor: a missing code has a DNL of -1, so that row cannot fail; missing_codes
is the row that misses. Which term misses, from the same parameter files with terms made ideal
(dnl_max, dnl_min, missing codes):

| model | tt | ss_cold |
|---|---|---|
| as fitted | 0.25, -1, 5 | 0.90, -1, 3 |
| IL, IH at 3 and 6 Isq_0, the rest as fitted | 0.21, -1, 4 | 2.27, -1, 6 |
| thresholds and Isq as fitted, copier and law ideal | 1.87, -1, 1 | 0.00, -0.02, 0 |
| IL, IH at 3 and 6 Isq_0, copier alone (law ideal) | 0.12, -0.82, 0 | 0.98, -0.56, 0 |
| IL, IH at 3 and 6 Isq_0, squarer law alone (copier ideal) | 0.68, -1, 1 | 0.27, -1, 5 |
| IL, IH at 3 and 6 Isq_0, Isq alone | 0.00, -0.02, 0 | 0.00, -0.02, 0 |

Three causes, none in the model's own arithmetic:
- **The squarer's law** misses alone at both corners (g_0 -6.4 % at 447 nA tt, -12.7 % at 366 nA
  ss_cold; g_2 -3.5 % at 400 nA tt; rows square and square_step are pending). Across a threshold
  the two residues differ from 4:1 by step_lo / step_hi, and each 1 % there is about 1.2 LSB at
  stage 2's input.
- **IL at tt**: the extracted stage's IL comparator trips at 190 nA at the input (196 nA held), the
  nominal 300 nA less 37 %, and below 2 Isq_0 = 201 nA, the redundancy's lower edge (a d = 1
  residue from there is below Isq_0, and the stages after it saturate at d = 0). Alone it loses a
  code. At ss_cold IL is 231 nA, 5 % low.
- **The copier's level-dependent error**: held/input - 1 is +5.3 % at 99 nA, +3.3 % at 196 nA and
  +0.6 % at 1.55 uA at tt (budget +-0.3 %), +12.6 % at 81 nA to -5.8 % at 1.77 uA at ss_cold, while
  its tracking copy at the end of sample is within 0.13 % from 139 to 776 nA at tt: the error is made
  at the hold edge (the extracted storage gate's couplings, design-notes-layout.md). Across a
  threshold the two residues go on at two levels whose held errors differ by a few percent. At
  ss_cold it partly cancels the law's error.

![model DNL at tt](model_dnl_tt.png) ![model DNL at ss_cold](model_dnl_ss_cold.png)

(model; made by `python3 -m cadphlog.dnl --params runs/dnl_tt/blocks/params.txt --plot ...` from
the parameter files of the runs named, the same for ss_cold.)

dnl_max at ss_cold (0.90, 0.1 LSB from the limit) is decided by the codes at the bottom of the ramp
(17 .. 35): inputs of 80 .. 110 nA, where the copier's held error falls from +12.6 % to +2.4 %, so
stage 1's held current grows about 0.7 times as fast as its input in log terms and those codes are
wider. The copier waveform there was looked at (below): its sample phase does not settle at 81 nA.

Waveforms looked at: the extracted stage's IL comparator at tt around the latch edge on the
staircase (runs/trip_dbg): OL rises 430 ns into the sample at 200 nA and 330 ns in at 300 nA, and
falls back during the hold below 360 nA; the digit is the decision the flip-flop takes at 495 ns.
The copier at ss_cold, 81 nA (runs/cop_ss): its tracking copy moves from 157 nA to 99 nA over the
sample and holds 91.2 nA, the same from the third period on: a steady periodic state, not a start-up
transient.

## Isq mismatch through the model (DR20; python/cadphlog/isqdnl.py)

Post script of the isq deck: each run's ratio_lo and ratio_hi set Isq = 100, 100 r_lo,
100 r_lo r_hi nA in the model, with IL 300 nA, IH 600 nA, e_c = 0 and g = 1 (the other stage terms
ideal), the same legs in all eight stages; the dnl bench's ramp. Rows isq_dnl_max, isq_dnl_min,
isq_missing_codes, 30 fixed-seed samples at tt: DNL +0.016 .. +0.144 and -0.142 .. -0.015 LSB, no
missing code in any sample, met (`signoff sim signoff/cadphlog.toml isq --corner tt -j 1`,
2026-12-23 04:40 UTC, model with the extracted legs' ratios; ratio_lo 3.9724 .. 4.0176).

By hand, for the tests: with Isq_1 = 390 nA every residue after d >= 1 is 4/3.9 too large,
delta = log16(4/3.9) = 0.00913 in u. Unrolling u_{k+1} = 2 u_k - d_k/2 + delta [d_k >= 1] gives
S + u_9 = 256 u + sum_k 2^(8-k) delta [d_k >= 1]. At stage 1's IL (u = log16 3, ideal code 101) the
digits are 0,2,1,2,1,0,2,0 just below and 1,0,1,2,1,0,2,1 just above: S = 102 and 102.5, codes 102
and 103, and the unrounded code jumps by (187 - 122) delta = 0.59 LSB there, the largest jump of
the ramp: DNL about +-0.6 LSB (the model gives +0.56 / -0.37); twice the error (3.8) loses a code.

## Model against transistors (python/cadphlog/modelcheck.py, row model_agreement)

The transfer bench starts the model's runs in a thread of their own before its seven channel runs
(bias and readout .op at the seven pH points, then the block runs one at a time): about 2.5 minutes
on one core at tt, inside the channel runs' 4.5 minutes, so the bench's wall time does not grow.
model_diff_lsb = worst |model code - transistor code|.

Run: the transfer bench by hand with the sign-off tool's header and netlist of the dnl run at tt plus
the schematic cph_readout and cph_clkgen (the transfer bench's cells; runs/tr_tt/go.sh: `--signoff
--jobs 1`, one channel run at a time beside the model's runs), 2026-12-23 04:25 .. 04:55 UTC,
extracted stages. The seven channel runs took 215 to 279 s each; the model's runs 150 s in all,
done during the first channel run.

| pH | 4 | 5 | 6 | 7 | 8 | 9 | 10 |
|---|---|---|---|---|---|---|---|
| I_OUT (.op, nA) | 170.42 | 227.69 | 305.01 | 409.96 | 549.94 | 732.22 | 967.86 |
| model code | 55 | 83 | 109 | 134 | 160 | 187 | 212 |
| transistor code (extracted stages) | 54 | 81 | 108 | 133 | 159 | 186 | 211 |

model_diff_lsb = 2 (pH 5), at the limit of 2 with no margin; err_lsb of the same run 1.67 LSB and
the codes the same as the README's run S. The model sits one code above the transistors at every
other point. At pH 5 the digits part at stage 3: the transistors give 1,0,0,1,1,1,2,1 (S = 80.5),
the model 1,0,1,0,0,1,0,1 (S = 82.5). The model's stage 3 input is 207 nA (214 nA held) against its
IL of 196 nA held; the transistors' stage 3 decided below its IL. IL is the extracted comparator's
late decision (0.43 us into a 0.49 us sample at 200 nA on the staircase, where the input moves 4 %
a conversion); in the pipeline its input moves far from one sample to the next, and the trip there
may sit higher. Checked and not the cause: the readout's current into stage 1 in the channel run at
pH 5 (a 0 V source between the readout and the pipeline, runs/ph5_iout, 04:58 UTC) averages
227.6 .. 227.8 nA over each of samples 2 to 6, the .op value within 0.05 %.

The first cut of the block runs (VBH and VCP straight from I_B) gave model codes 57, 85, 111, 136,
162, 189, 214, 3 to 4 above the transistors' (failures.md).

## Planted fault (fault_circuit_model)

tests/faults/isq_d1_unit_on_iref.patch wires the last unit of the D1 leg (XC11) to IREF, the
always-on unit's node, instead of Q2 (legs 2 + 3 + 11: Isq 200, 500, 1600 nA); `make layout` draws
it, since the layout script reads cells/. Checked by hand in a copy (runs/faultcopy: `git archive`,
the patch, `make layout`, `signoff sim signoff/cadphlog.toml dnl --corner tt` with the copy's dnl
command at one deck at a time): dnl_max 24.75 LSB and 86 missing codes at tt (04:38 UTC), 4.78 LSB
and 36 missing codes at ss_cold (04:47 UTC): caught at both corners of the row. Weaker slips were tried on the parameter files first and dropped: one unit of the
1600 nA leg left off (Isq_2 -6 %) gives 0.36 LSB at tt, since the fitted errors mask it, and a unit
of the D0 leg left off gave 1.04 LSB in the copy, too close to the limit to stay caught.

## Not done

`make dnl-mismatch` (model DNL at every corner with the stage blocks' 30 mismatch samples) and
`make ramp-tt` (a transistor ramp through codes 120..136 at tt, DR1) are not written: not run.
