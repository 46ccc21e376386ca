# Design notes: signal path of one stage (cph_copier, cph_squarer)

First cut. All figures here are **schematic** simulations (kit models sky130A, ngspice, one
thread), runs of 2026-12-22. Cells: `cells/cph_copier.spice`, `cells/cph_squarer.spice`.
Benches: `benches/square.sp` (locked rows `square`, `square_mismatch`), `benches/copier.sp`
and `benches/square_settle.sp` (own checks, not in `signoff/cadphlog.toml`).

Runs that made the figures:
- `signoff sim signoff/cadphlog.toml square --corner tt -j 2 --out build/signoff/sig_tt`
  (nominal plus the 30 mismatch samples), 2026-12-22 19:00 UTC, schematic.
- `signoff sim signoff/cadphlog.toml square --corner ss_cold --samples 0 --out build/signoff/sig_ss`
  and the same with `--corner ff_hot --out build/signoff/sig_ff`, 2026-12-22 18:58 UTC, schematic.
- Own checks: the decks run standalone in `runs/signal/b/` with the corner written into the
  copy (ss 1.62 V 0 C; ff 1.98 V 70 C): `copier.sp` at tt, ss_cold, ff_hot; `square_settle.sp`
  at tt and ss_cold, 2026-12-22 18:55 .. 19:10 UTC, schematic.
- Squarer second pass (bootstrap capacitor CB, settling sweeps), 2026-12-22 19:35 .. 20:11 UTC,
  schematic: `signoff sim signoff/cadphlog.toml square --corner tt -j 1 --out runs/signal2/so_fin_tt`
  (nominal plus 30 samples), the same with `--corner ss_cold --samples 0` and
  `--corner ff_hot --samples 0`; `square_settle.sp` standalone in `runs/signal2/` at tt and
  ss_cold (a copy with the corner's `.lib` and a `.temp` line), and the sizing sweeps of the
  section "Squarer settling, second pass" in the same folder (the sweep copy of the cell takes
  the sizes as subcircuit parameters; the cell itself has fixed sizes).
- Sizing tables: `cadphlog.tables.build` (the `make tables` generator, run with two workers
  into `runs/signal/tables`), 2026-12-22 18:02 UTC.

## Fourth pass (2026-12-23): the plan's loop size with a helper on every gate

Aim (DR5, DR18, DR19): loop devices of about 700 um^2 for sigma 0.68 %, every loop gate driven, the
IIN port at most VDD - 0.45 V at ss_cold full scale. Outcome: **cells/cph_squarer.spice is
unchanged**. A split-input loop of the plan's size meets the static law within 1.9 .. 3.8 %
(best found, row `square` at tt and ss_cold), but no helper tried settles it in the stage within
the stage's power; the kept cell still settles. All figures below are **schematic** (kit models,
ngspice, one thread), runs of 2026-12-23 08:40 .. 09:30 UTC in `runs/w/` (git-ignored): the
project's benches made into plain decks at a corner by `cadphlog.channel.own_header` (the squarer
netlist swapped in), `op.py` (the squarer alone, ideal port currents, IOUT port held at 1.0 / 0.76
/ 1.3 V at tt / ss_cold / ff_hot), `tr.py` (benches/square_settle.sp, one case, node voltages
over time), `st.py` (benches/stage.sp, one alternating run, squarer nodes over periods 2 and 3).

### Topology tried: input split in two halves, every gate driven

IIN enters two pfet_01v8 W/L 8/1 common-gate devices (gates on VSS), each half into one input
device: M1 (drain D1, gate A, source VSS) and M2 (drain D2, gate B, source A, own p-well);
M3 (IREF, gate C), M4 (IOUT, gate B, source C, own p-well); the product of the halves is
IIN^2 (1 - e^2) / 4, so the split's mismatch e is second order. M3 and M4 twice as wide as M1 and
M2 (W/L 744/1.5 against 372/1.5: 1,116 and 558 um^2, sum of 1/WL gives sigma(VT) 0.25 mV for the
loop, 0.67 % of IOUT). Gates: A by a follower from D1, B by a follower from D2, C by a follower
chain from the IREF port; M4's drain D4 regulated to B - k by an lvt follower and an lvt
regulator at 4:1 current density (k about 0.05 V) driving a native cascode. Port at ss_cold full
scale: 1.17 / 1.18 V at IIN 1.6 / 1.83 uA (DR19 limit 1.17 V, at the limit).

| step (netlist in runs/w) | what changed | figure | why |
|---|---|---|---|
| v1 | lvt follower on A, natives on B and C, D4 = A + VGS | law -15 .. -29 % (tt, op) | drain sums unequal by about 0.9 V; M4 at 0.02 .. 0.1 V of VDS |
| DIBL | nfet_01v8 W/L 15.5/1.5 at 50 nA | VGS -6 mV from VDS 0.2 to 1.0 V, 1.3 .. 2 mV more below 0.2 V | 7.5 mV/V; in the loop about 25 % of IOUT a volt of drain-sum imbalance |
| v5 | lvt followers on A and C (matched), native on B, D4 = B - k | law -2.2 .. -5.3 / -4.4 .. -7.4 / +2.1 .. -2.8 % (tt / ss / ff, op) | the native on B (VGS +0.09 / +0.18 / -0.01 V) has no partner on the output side: a gain that moves 5 % across corners |
| v6 | natives matched in pairs: A's follower with C's (IREF -> native -> E -> native -> C), B's with the first of C's chain | drain sums within 0.03 V at every corner; square bench (v6b, M4 W 760): err_pct **1.92 / 2.38 / 3.83 %**, step_pct **1.24 / 1.54 / 1.38 %** | what is left: the loop's curvature, -2 % at IIN/IREF = 4 and 1/4 against the diagonal (the same at W/L 250 .. 1000 and L 0.75 .. 1.5, worse at L 3 and 4), and C's follower current (sink minus IOUT) moving the IREF port by -40 mV over the output range |
| v6 dynamics | the v6 netlist in square_settle and in the stage | square_settle 4,948 % worst; stage: not even the constant-input runs reach their operating point (a 1.3 uA input gives 12 .. 15 nA), 35.7 uW | see "Why the helpers do not settle it" |
| v13 | v6b with C's sink doubled (8 uA) and A's and C's followers W/L 4/0.9 | stage bench (tt): still no operating point in the constant-input runs, 43.0 uW | the same ratio of drain to gate poles; more current alone is not enough |
| v14, v15 | v6b with a series RC on D1, D2 and the IREF port (50 .. 200 kohm, 0.19 .. 0.38 pF; 400 kohm, 0.1 pF on the IREF port) | the constant 1.3 uA case holds in square_settle with 200 kohm on D1, D2; the stage bench still swings rail to rail (233 % worst, 40.6 uW) | not found which loop leads in the stage |
| v7 | an FVF sink on each of A, B, C (sensing follower, nfet sink; the followers' currents then fixed) | law -0.3 .. -3.7 % (tt, op); square bench 3.47 / 4.71 / 8.02 % | B and C oscillate before any step (0.27 to 1 pF at the FVF nodes, sinks W/L 1/4 and 0.5/8 tried) |
| v8 .. v11 | v6 with small loops (W/L 125/0.5 and 250/0.5: 62 and 125 um^2, sigma about 2 %) | square_settle 87 % (regulated cascode's gate slews on 200 nA), 19.6 % at 800 nA (input loops ring at 200 ns), 8.2 % with 0.13 pF on D1, D2 and the IREF port, 7.8 % with 50 kohm + 0.19 pF there (v11) | the IREF port then recovers with a time constant of about 0.5 us at 100 nA |
| v12 | v10 with a series 50 kohm + 0.19 pF on D1 and D2 only | stage bench (tt): settle_err_pct **3.15 %** (80 nA after 16:1 down), 0.16 % (1.3 uA), -0.49 % (400 nA), 40.9 uW; square bench 5.92 / 6.61 / 6.57 % | the input side settles in about 230 ns at 40 nA a half (D1, D2 slowed); power over 33 uW |

Where the v6b netlist oscillates (square_settle at IIN 1.3 uA, IREF 1.6 uA, tt): it holds its
operating point for about 0.6 us, then an oscillation grows that starts at D1 (0.508 V falling to
0 V by 1.2 us) and takes every node rail to rail. The same with the output cascode's gate on D2
instead of its regulator (v6c), with C's helpers five times stronger (dC, 20 uA) or A's and B's
five times stronger (dAB): it still oscillates in the stage bench at a constant 1.3 uA input. Not
resolved.

The v6b netlist (attempt, not in cells/; ad, as, pd, ps of the loop devices estimated):

```
.subckt cph_squarer VDD VSS IIN IREF IOUT VBH
XS1 D1 VSS IIN VDD sky130_fd_pr__pfet_01v8 W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XS2 D2 VSS IIN VDD sky130_fd_pr__pfet_01v8 W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM1 D1 A VSS VSS sky130_fd_pr__nfet_01v8 W=372 L=1.5 nf=24 ad=53.9 as=53.9 pd=390 ps=390
XM2 D2 B A A sky130_fd_pr__nfet_01v8 W=372 L=1.5 nf=24 ad=53.9 as=53.9 pd=390 ps=390
XM3 IREF C VSS VSS sky130_fd_pr__nfet_01v8 W=744 L=1.5 nf=48 ad=108 as=108 pd=780 ps=780
XM4 D4 B C C sky130_fd_pr__nfet_01v8 W=760 L=1.5 nf=48 ad=108 as=108 pd=780 ps=780
XFA VDD D1 A VSS sky130_fd_pr__nfet_03v3_nvt W=1 L=0.9 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBA A VBH VSS VSS sky130_fd_pr__nfet_01v8 W=12 L=4 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XF2 VDD D2 B VSS sky130_fd_pr__nfet_03v3_nvt W=10 L=0.9 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMB2 B VBH VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XF3N VDD IREF E VSS sky130_fd_pr__nfet_03v3_nvt W=4 L=0.9 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMBE E VBH VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XF3 VDD E C VSS sky130_fd_pr__nfet_03v3_nvt W=1 L=0.9 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB3 C VBH VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=4 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XFL VDD B BS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBL BS VBH VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNR Y D4 BS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMK IOUT Y D4 VSS sky130_fd_pr__nfet_03v3_nvt W=10 L=0.6 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMBR PB VBH VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPD PB PB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPY Y PB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCY VDD Y VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends cph_squarer
```

Two tunings of the kept stacked cell (square bench, schematic, `runs/w/k1`, `k2`): F2 W/L 4/0.9 at
0.8 uA paired with NR W/L 1/0.9 at 0.2 uA (same density, both sourced at B): err_pct 5.24 / 9.79 /
7.02 %, step_pct 2.46 / 5.62 / 2.56 %; the same with loop devices W/L 100/0.5: 5.40 / 7.63 /
7.84 %, step 1.89 / 5.13 / 2.51 %, a band of +5.4 .. -0.5 % at tt that a gain change would centre
only to about +-3 %; both worse than the cell kept (4.56 / 11.53 / 4.56 %) at tt and ff_hot. The
kept cell's band follows its drain sums: at IIN = IREF the error moves by about -25 % a volt of
imbalance (+1.7 % at -0.057 V, -1.6 % at +0.072 V, tt), on top of -4.4 % of curvature at
IIN/IREF = 4 and 1/4.

Mismatch in the 30-sample run of the kept cell (extracted, tt, `runs/so/sq_tt`) is mostly a common
gain: err_pct spreads with sigma 1.86 % while the residue step (step_pct) spreads with sigma
0.37 %.

Supply current of the squarer alone (op, tt, IIN = IREF = 400 nA, `runs/w/pw`): 11.6 uA for v6b
against 4.2 uA for the cell kept; with v6b the stage would draw about 42 uW (28.7 uW extracted
today plus 13.3 uW).

### Why the helpers do not settle it (estimate, with the figures above)

Each helped loop is a drain node that integrates (gm(I)/C_D, with C_D 20 .. 200 fF) and a gate
node driven by a follower (gm_F/C_G, with C_G 3 .. 6 pF at this loop size: Cgg of the 1,116 um^2
device is 3.2 pF at 385 nA, `runs/w/cap_tt`). At 1.6 uA the drain pole is 10 to 100 times the
follower's, so the loop rings and settles at gm_F/(2 C_G) at best; at 80 nA it must still give a
time constant of about 80 ns, so C_D cannot be raised. For 80 ns, gm_F/(2 C_G) needs about
150 uS into 6 pF, about 5 uA of follower current for C alone, and 1.5 .. 2 uA for A and B
(whose nodes move only with IIN, in the sample phase): about 11 uA, 20 uW, for a squarer whose
share of the stage is about 12 uW (the stage draws 28.7 uW extracted with the kept squarer's 7.5 uW). Class-AB drive helps the slew after a 16:1 step, not this
small-signal tail. A series RC on the drain node (v11, v12) trades the high-current ringing for
a slow low-current tail; a helper current proportional to the signal would need about 60 times
the signal current. The plan's sigma^2 x tau x power does not close with followers at this size.

### The kept cell in the extracted stage: which node decides stage_settle

`signoff sim signoff/cph_stage.toml stage --corner C --out runs/so/st_C` (extracted, 09:05 ..
09:12 UTC): settle_err_pct 9.97 / 15.17 / 1.45 %, power 28.7 uW at tt (stage_power met). The
sign-off deck re-run with an ammeter between the stage's OUT and the load (`runs/w/look.py`,
period 2: 80 nA after 1.3 uA, Isq 1.6 uA -> 100 nA at the hold edge), against the same deck with
the input held at 80 nA:
- tt: the squarer's nodes are flat over the last 190 ns of hold (B 0.7522 .. 0.7528 V, C 0.3825 ..
  0.3829 V, X 0.3768 .. 0.3772 V); X is 2.5 mV below the constant run because the copier's held
  storage gate sits 4 mV higher (1.364 against 1.360 V) after the 1.3 uA sample: its IIN is about
  7 % low. The current into the load still moves 4 % in those 190 ns while the load copier's IN
  rises 35 mV (the charge of OUT's own capacitance), in the constant run as well.
- ss_cold (worst): B 0.8554 .. 0.8557 V over the last 190 ns (flat); X is 8.8 mV low (storage
  gate 15 mV higher, 1.227 against 1.212 V): the copier's held IIN is about 25 % low.
So at tt and ss_cold the miss is the copier's held current (its memory of the previous sample),
not the squarer's settling.

## Third pass (2026-12-23): Isq legs, stage bench, squarer topology

All figures schematic. Runs (2026-12-22 23:20 .. 2026-12-23 01:10 UTC):
- `signoff sim signoff/cadphlog.toml isq --corner tt --samples 30` (out build/signoff/cadphlog.sim.isq).
- `signoff sim signoff/cadphlog.toml stage --corner tt` (out build/signoff/cadphlog.sim.stage), and
  `--corner ss_cold --out build/signoff/st_ss`, `--corner ff_hot --out build/signoff/st_ff`.
- Squarer topology sweeps: `runs/sq3/` (generator `gen.py`, the square bench copied with the corner's
  `.lib` and `.temp`), and the split squarer in the stage bench, `runs/stage/v1/`.
- Waveform look at ss_cold: `runs/stage/look/ss.sp` (the stage deck with the corner written in).

### Isq legs (cells/cph_isq.spice, DR20)

One unit is six pfet_01v8 W/L 2.4/18 in series (composite W/L 2.4/108, 259 um^2; the kit bins stop at
L = 20): 100 nA is an inversion coefficient of about 30, gm/ID about 5 /V (measured 6.2 /V with four in
series), |VGS| 1.36 V at ss_cold with four in series, so the diode's gate sits about 0.2 V above VSS at
ss_cold and the legs keep 0.7 V of VSD into an IREF port at 0.85 V. Legs 1 + 3 + 12 units (16 x 259 =
4,150 um^2) and a 4-unit diode fed 400 nA by MNQ (a VBH copy in the stage's local bias). Steering pairs
as before.

| row (new, signoff/cadphlog.toml) | figure, tt | limit |
|---|---|---|
| isq_ratio_lo (400/100, no mismatch) | 3.99983 | 3.98 .. 4.02 |
| isq_ratio_hi (1600/400, no mismatch) | 3.99984 | 3.98 .. 4.02 |
| isq_ratio_lo_sigma (30 samples, sigma/mean) | 0.166 % | 0.25 % |
| isq_ratio_hi_sigma (30 samples, sigma/mean) | 0.111 % | 0.25 % |

A first unit of four in series (173 um^2, 2,770 um^2 for the array, the plan's figure) gave
sigma/mean 0.34 % on 400/100: the kit's mismatch on these long devices is about 1.4 times what
sigma(VT) alone predicts; six in series meet it. The ratio rows were run at tt only.

### Stage bench (benches/stage.sp, rows stage_settle and stage_power)

cph_stage with its real copier, comparators, latches and Isq legs; PH1/PH2 with 1 ns edges through
10 kohm; the next stage's cph_copier (sampling on PH2) as load; input from a cascoded nfet sink. The
input alternates each period between a low and a high current: 80 nA <-> 1.3 uA steps Isq 16:1 down and
up at every hold edge (digits 00 <-> 11), 400 nA <-> 1.3 uA steps it 4:1 (01 <-> 11). A 16:1 step at
400 nA cannot arise with right digits, so that case of DR15 is run as 4:1. The residue is the load's
OUTC current at the end of its hold; its settled value comes from runs with the input held at each
level. Periods 2 and 3 are judged (0 and 1 start the run). 4.6 us a run, five runs, about 30 s.

With the squarer of the second pass (W/L 50/0.5, lvt helpers; `signoff sim ... stage --corner C`,
out build/signoff/cadphlog.sim.stage, st_ss, st_ff):

| corner | 80 nA after 16:1 down | 1.3 uA after 16:1 up | 400 nA after 4:1 down | settle_err_pct | power_uw |
|---|---|---|---|---|---|
| tt | -0.42 % | +0.002 % | +0.0002 % | 0.42 (missed) | 23.2 |
| ss_cold | -0.47 % | -0.03 % | +0.004 % | 0.47 (missed) | 21.2 |
| ff_hot | +0.12 % | -0.002 % | -0.001 % | 0.12 | 26.3 |

At ss_cold that squarer's IIN port sat at 1.31 V (1.3 uA) and 1.47 V (80 nA) at 1.62 V
(runs/stage/look), so the copier's OUTS leg had 0.15 .. 0.3 V and lost current: the residue of 1.3 uA
was 0.62 uA against 0.92 .. 0.97 uA at the other corners (DR19).

With the squarer now in cells/ (native helpers, regulated output cascode, below; out
build/signoff/st2_tt, st2_ss, st2_ff):

| corner | settle_err_pct | power_uw | residue of 1.3 uA |
|---|---|---|---|
| tt | 0.095 (met) | 23.5 (met, limit 33) | 0.96 uA |
| ss_cold | 0.028 (met) | 21.2 | 0.92 uA |
| ff_hot | 0.230 (met) | 26.3 | |

Digits printed every period are right (00, 11, 01, 11) at the three corners.

### Squarer in cells/ (third pass): native helpers and a regulated output cascode

The loop stays W/L 50/0.5 (X, the input diode, has no helper; W L = 100 um^2 per device already
breaks the stage: 19 % and 83 % settling error for W/L 100/1 and 200/1, runs/sq4/w100l1, w200l1).
Changes:
- F2 and F3 are native nfet_03v3_nvt followers W/L 1/0.9 (VGS at 1 uA: +0.08 / +0.13 / +0.02 V at
  tt / ss_cold / ff_hot with the source near 0.45 V, +0.15 / +0.20 / +0.09 V near 0.9 V;
  runs/char/natw). The IIN port is B + VGS(F2), two drops, so the copier keeps its current at ss_cold
  (1.37 V at full scale: DR19 still missed, below); M3's drain is C + VGS(F3). A wider native (W/L 10/0.6, VGS down to -0.2 V at ff_hot) put M2
  and M3 out of saturation at ff_hot (runs/sq4/r2: 15.9 %).
- The output cascode MK is regulated: NR (native, gate D4, source B, 200 nA from a pfet pair) holds D4
  at B + VGS(NR) whatever IOUT; the Y node has a 4/4 pfet MOS capacitor (about 0.13 pF).

| variant (runs/sq4, standalone decks) | square tt | ss_cold | ff_hot | stage tt | stage ss_cold |
|---|---|---|---|---|---|
| second pass (base) | 5.13 | 999 (11.3) | 4.52 | 0.77 | 0.71 |
| F2, MK native 10/0.6 (n1) | 15.0 | 12.4 | 22.0 | 0.23 | 0.23 |
| F2, F3, MK native 10/0.6 (n2) | 7.54 | 11.8 | 11.9 | 0.38 | 0.38 |
| n2 + regulated cascode (r1) | 5.89 | 11.7 | 8.54 | 0.23 | 0.07 |
| r1 with F2, F3 native 1/0.9 (r3, r5 = cell) | 5.55 | 11.6 | 6.79 | 0.23 | 0.06 |
| r5 with loop W/L 100/0.5 (w100) | 4.53 | 9.53 | 7.45 | 0.24 | 0.12 |

Signoff runs of the cell: row square 4.56 % at tt (`signoff sim signoff/cadphlog.toml square
--corner tt`, out build/signoff/sq2_tt), square_mismatch 30 of 30 outside (3.50 .. 11.78 %).
The law's band is a slope against IOUT at low IREF (at tt, IREF 100 nA: +3.1 % at 100 nA to -5.6 % at
1.6 uA) and, at ss_cold, a fall at full scale: the next copier's IN sits at VDD - VSG(storage),
about 0.76 V at 1.6 uA, below D4 (about B, near 1 V at ss_cold), so MK has no VDS there.

Headroom (`runs/sq3/opv_ss.sp`, .op, ss_cold 1.62 V, IREF 1.6 uA, IOUT port held at 0.8 V): the IIN
port sits at 1.13 V at 100 nA and 1.37 V at 1.6 uA (B = 0.87 / 1.07 V; the native F2 has 0.26 .. 0.30 V of
VGS there, its body on VSS and its source near 1 V). So DR19 (at most VDD - 0.45 = 1.17 V) is still
missed by 0.2 V at full scale, down from about 1.47 V; the stage's residue of 1.3 uA is nevertheless
right at ss_cold (0.92 uA against 0.96 uA at tt). At that point Y sits at VDD and D4 at the IOUT port
(0.80 V): the regulated cascode has no headroom at ss_cold full scale, as MK had none before.

Residue step across each threshold (DR17, new figures of the square bench; squarer alone, the bench's
IREF ratio measured): step_il_pct -2.20 / -5.98 / -2.59 % and step_ih_pct +2.50 / -1.01 / +1.45 % at
tt / ss_cold / ff_hot (`signoff sim signoff/cadphlog.toml square --corner C --samples 0`, out
build/signoff/sq3_tt, sq3_ss, sq3_ff); 30 samples at tt: step_pct 2.31 .. 3.67 %. Project row
square_step (max 1.5 %) missed at every corner. The Isq legs add 0.17 % / 0.11 % sigma (rows isq_*).

Crossings (once, outside CI; schematic): square at ff_hot with vdd 1.62 V: err_pct 5.15 %, step 2.98 %;
at ss_cold with 70 C: 4.62 %, step 2.44 %; stage at ff_hot 1.62 V: settle 0.48 % (missed), 20.8 uW;
at ss_cold 70 C: 0.30 % (missed by 0.001). Both misses are the 80 nA residue after the 16:1 down step.
The squarer's output into the sampling load is flat within 0.1 % over the last 200 ns of the stage's
hold there (`runs/stage/look2/ff162.sp`); the difference comes from the load copier, whose held OUTC
current still drifts during its hold at hot corners (+0.5 % over 0.3 us at 71 nA at ff_hot 1.62 V,
+5 % at ff_hot 1.98 V) and keeps a memory of its previous (1 uA) sample. No resistor of the kit is in
cph_squarer, cph_isq or the stage bench (the bias is a bench source), so the passive crossing does not
bear on these benches.

Whole channel with the new cells (`PYTHONPATH=python python3 -m cadphlog.transfer --corner tt --jobs 2
--out runs/transfer_tt`, schematic): codes 50, 77, 105, 133, 160, 186, 212 for pH 4 .. 10, err_lsb 2,
power 201.8 uW, step_err_lsb 14 (the readout's step). At ss_cold (`--corner ss_cold`, runs/transfer_ss):
codes 36, -, 94, 128, 156, 187, 214 (pH 5 refused: stage 8's D0 moved inside its stable window, the
pending latch_hold item), about 3 LSB at pH 7 from the two-point line (6.5 LSB before).

Intrinsic law of the loop with ideal drive and equal VDS (runs/law, tt): the error is a parabola in
ln(IIN/IREF), 0 on the diagonal and, at IIN/IREF = 4 or 1/4: -4.4 % (W/L 50 and 100, L = 1.5), -2.8 %
(W/L 200 and 400), -2.0 % (W/L 500 and 1000, L = 1), -4.1 % at L = 4 (W/L 75 and 150). The slope factor
changes with the current density; only a large W/L (about 500 or more) brings the curvature to about
+-1 % once centred.

### Squarer: why the plan's loop cannot keep a single input and two drops

In a stacked loop the input current must flow through M2 and then M1 (M2's source is M1's drain), while
the loop needs M2's source at M1's gate; so M1 is a diode, or its gate is driven by a helper whose offset
enters the loop and must be matched by an equal offset on the output side. A follower helper on M1
(offset matched by a follower on M4's gate) puts B at three drops and, with F2, the IIN port at four
(about 1.7 V at ss_cold). Offset-matched followers also need about 1,900 um^2 each (lvt) to keep the
law. So a loop with every gate driven needs the input current in two branches. Tried here (runs/sq3):
the IIN port feeds two matched pfet_01v8 common-gate devices (gates at VSS, W/L 2/4), each half into a
helped device: M1 (gate A by an lvt follower from its drain), M2 stacked on A (gate B by a native
nfet_03v3_nvt follower, whose offset is outside the loop); M3, M4 twice as wide (I1 I2 = IIN^2 (1 - e^2)/4,
so the split's mismatch e is second order). IIN port 1.05 .. 1.18 V at tt (two drops met).

| variant (runs/sq3) | square err_pct tt | ss_cold | stage |
|---|---|---|---|
| split, M1/M2 W/L 308/2.2, M3/M4 420/1.5 | 38.9 (a flat -37 %: VT differs between L = 2.2 and 1.5) | - | - |
| split, all L = 1.5 (W 300 / 600), native MK on DB (v1) | 4.86 (+4.9 .. -2.4 %) | 4.11 | residue drifts 0.03 .. 2.4 uA (runs/stage/v1) |
| v1 with an lvt MK on the IIN port (v2) | 6.29 | 4.95 | - |
| v1 with an lvt F2 (M2's VDS +0.4 V) (v3) | 6.90 | - | - |
| v1 at L = 3 (v4) | 3.56 | - | - |

The law band is a slope against IOUT at fixed IREF (-6 % over 16:1 at IREF 100 nA, -3.3 % at 400 nA,
flat at 1.6 uA) that neither the drain balance (v2, v3) nor L (v4) removes. With class-A helpers on
nodes of 3 to 6 pF the split squarer does not settle in the stage at all: an IREF step makes C
overshoot, R falls to 0 V, F3 cuts off and the R-C loop relaxes for microseconds (runs/dyn, tt). A
follower helper settles with about 2 C / gm of its own current: 3.5 pF needs about 4 uA a helper for
70 ns, so each large node needs a helper with gain (flipped-voltage or class-AB), not a follower. The
split squarer stays in runs/ as an attempt.

### Copier (DR7), one attempt this pass

Baseline with the new squarer on OUTS (`benches/copier.sp` standalone with the corner written in,
runs/cop): diff_pct +0.54 / -0.64 / -0.92 % at tt / ss_cold / ff_hot (budget 0.3 %); at ff_hot the
tracking ratio alone moves 0.978 -> 1.018 from 100 nA to 1.6 uA (the legs' drain voltage through the
L = 0.5 cascodes). Attempt: S1 and its dummy at L = 0.5 (less leakage in hold): +2.73 / +1.43 / +2.48 %,
worse (the half-size dummy no longer takes S1's charge); dropped. Second attempt: a 2/2 nfet MOS
capacitor on G (about 35 fF, halves the hold drift rate): +2.79 / +0.10 / +3.39 %, worse at tt and
ff_hot, and the held current at ff_hot 1.62 V still drifts +0.4 % over 0.3 us (runs/cop/cg_*,
runs/stage/look2/ff162_cg); dropped. cells/cph_copier.spice unchanged.

## Copier, extracted (fourth pass, 2026-12-23)

The extracted stage did not settle (stage_settle 9.4 / 14.9 / 1.1 % at tt / ss_cold / ff_hot, limit
0.3 %) while the schematic did, and the extracted copier held +5.7 % at 100 nA where the schematic held
-1.5 %. Runs of this pass are in runs/ (not committed): `make layout`, then `signoff extract
signoff/cph_stage.toml cph_copier --to runs/lay/NAME` for each layout, `benches/copier.sp` by hand on
that netlist (runs/cp1 .. cp3, runs/lay, and at a corner with the header that `signoff sim` writes:
runs/hdr, runs/cop.sh), the stage row by `signoff sim signoff/cph_stage.toml stage --corner C --out
runs/stN_C` (extracted), and hand copies of that run's deck that save the inner nodes (runs/sw/mk.py).

### What moved the held current (extracted against schematic, tt)

Each group of the extracted capacitances (runs/ext0/cph_copier.spice, the layout of commit 297a4ee)
added alone to the schematic cell, copier bench at tt (OUTC held/input at the end of the fourth hold;
2 ns steps, as the bench then stepped; runs/cp1, generator runs/cp1/capgen.py):

| added to the schematic | C | ratio_100n | ratio_1600n |
|---|---|---|---|
| none (schematic) | 0 | 0.9848 | 1.0061 |
| G to VDD and VSS (the shield tracks) | 22.0 fF | 0.9693 | 1.0065 |
| G to SMP and SMPB | 1.48 fF | 1.0031 | 1.0109 |
| G to SMP alone | 0.75 fF | 1.6228 | 1.1429 |
| G to SMPB alone | 0.73 fF | 0.5592 | 0.8790 |
| G to signal nets (N, P, PS, PC, R, ND, IN, G2, G3) | 2.71 fF | 1.0468 | 1.0077 |
| G to N | 0.47 fF | 0.9811 | 0.9879 |
| G to P | 0.59 fF | 0.9972 | 1.0082 |
| G to PS and PC (the legs) | 1.37 fF | 0.9833 | 1.0062 |
| G to ND (the dump node) | 0.07 fF | 1.0301 | 1.0171 |
| SMP and SMPB to everything but G | 41.1 fF | 0.9916 | 1.0062 |
| local logic nodes (A, SD, G2, G3, n2, n3) | 49.5 fF | 0.9890 | 1.0065 |
| ND to everything but G and logic | 14.2 fF | 0.9964 | 1.0069 |
| N and P | 26.7 fF | 1.0200 | 1.0100 |
| the rest | 104 fF | 0.9907 | 1.0066 |
| all (equals the extraction) | 262 fF | 1.0573 | 1.0146 |

G's couplings to the two clocks almost cancel (each alone moves the held current by -44 % or +62 % at
100 nA), so their balance and the edges' timing decide several per cent; 0.07 fF to ND, which swings
1.4 V, moves it by +3 %.

### What the waveforms showed (runs/cp1, runs/sw, tt, 80 and 100 nA)

- The dump node ND (MD's drain) sat at VSS in hold and was charged back to P, about 1.43 V, by the
  storage device itself at every sample start: G fell 48 mV and at 80 nA was still 3 mV from its final
  value at the end of the sample phase in the stage (the constant-input reference run drifted, and the
  residue after a 1.3 uA sample was 10 % off). The extracted ND (14 fF of wiring besides the W = 16
  junctions) took 300 ns to charge.
- S4 (dump, nfet on SMPB) turned on at SMPB of about 0.5 V, before S1 (pfet, SMPB near 1 V) had opened,
  and S2 joined the replica node (about 200 mV above IN) to IN on the same edge: N and IN moved while
  G was still joined to them. The extracted clocks were slower (more load), so less of S1's channel
  charge reached G than the half-size dummy took back.
- In the load copier, G coupled to R (0.22 fF), which in hold follows the next input: its held value
  moved with the next sample (0.6 mV, 1.5 %).
- At ff_hot the lvt S1 leaked in hold (G at 1.79 V, N at about 1.52 V, S1's gate at VDD only 0.19 V
  above its source): G fell 4 to 10 mV over the hold at 80 nA (+12 % held current over 445 ns,
  schematic), so the residue ramped while the next copier sampled it.
- At 80 nA the diode loop (G, N, P, IN together, since MC is in triode while sampling) settled with a
  time constant of about 85 ns at tt and 100 ns at ff_hot; the loop capacitance was about 130 fF, of
  which the W = 16 cascodes' junctions and the wiring of N and P (18 to 20 fF each) were the part the
  copier could change.
- The stage bench stepped at most 5 ns: its held 80 nA residue moved by 1 % between runs with
  different step histories (1.06 % at 5 ns, 0.13 % at 1 ns, 0.03 % at 0.25 ns on the same netlist,
  runs/sw/num). Both benches now step at most 0.25 ns (the stage row takes about 4 minutes a corner).

### Changes (cells/cph_copier.spice, layout/cph_layout.py function cph_copier)

1. The dump path: S4 is now an lvt pfet between P and MD's source Q, and MD's drain is VSS, so no node
   is charged rail to rail each sample (Q moves about 0.2 V). S4 is driven by G3B = not G3, so it makes
   as S3 breaks and breaks the instant S3 makes; S2 is driven by G2 = not A (after S1 has opened).
   The NOR for G2 is gone; two minimum inverters added. Stage at tt: 10.0 -> 3.2 % (5 ns steps).
2. Storage, replica and legs W/L 4/1 (were 2/2, the same area): gm/ID 21 /V at 80 nA (15 before).
3. Layout: every pin of G in one row (no trunk, one short track), the replica and IN's switches in
   another row; later G without the supply shields (12.9 -> 8.1 fF, G-SMP 0.94 -> 0.48 fF), and N, P,
   Q as local nets with their devices at the left (N 18.2 -> 10.2 fF, P 19.3 -> 10.6 fF).
4. MC and MD W/L 4/0.5 (were 16/0.5): smaller junctions in the loop.
5. S1 and its dummy are standard-VT pfet_01v8 (hold drift at ff_hot, 100 nA: +12 % -> +0.2 % over
   445 ns, schematic). At L = 0.35 it did not conduct well enough with G at 0.93 V at ss_cold (stage
   5.3 %); at L = 0.15 it does.

stage_settle (extracted, `signoff sim signoff/cph_stage.toml stage --corner C`):

| cell and layout (run) | steps | tt | ss_cold | ff_hot | power tt |
|---|---|---|---|---|---|
| commit 297a4ee (st0) | 5 ns | 9.97 | 14.9 (earlier run) | 1.1 (earlier run) | 28.7 uW |
| 1: dump via Q, G in one row (st1) | 5 ns | 3.20 | | | 28.5 |
| 1 + 2 + R away from G (st2) | 5 ns | 0.188 | 0.668 | 0.348 | 28.6 |
| + 4 (st3, st3b) | 5 ns / 0.25 ns | 1.06 / 0.203 | - / 0.592 | 0.224 / 0.280 | 28.7 |
| + N P Q local (st4) | 0.25 ns | 0.214 | | 0.363 | 28.7 |
| + 5, S1 at L 0.35, G unshielded (st5, st6) | 0.25 ns | 0.219 / 0.248 | 5.29 (st6) | 0.302 / 0.223 | 28.8 |
| **+ 5, S1 at L 0.15 (st7, committed)** | 0.25 ns | **0.215** | **0.586** | **0.264** | **28.7** |

Schematic stage with the committed cell at tt: 0.19 % (`--schematic`, st7s_tt).

Worst cases, with the waveforms looked at (runs/sw, hand copies of the st7 decks, 0.25 ns):
- tt, 1.3 uA after 400 nA, +0.215 %: the stage's own G at the end of the sample is 0.11 mV below the
  constant-input run's, and its storage current 0.14 % above, while the input current is the same to
  0.01 nA; the same with reltol 1e-4. Not explained yet.
- ff_hot, 80 nA after 1.3 uA, +0.264 %: the stage's G is still 0.2 mV from its constant-input value at
  the end of the sample (loop time constant about 85 ns); the hold is flat now.
- ss_cold, 400 nA after 1.3 uA, -0.586 % (missed): the stage's copier holds the same G as in the
  constant run (1030.04 / 1030.03 mV over the hold); the squarer's IOUT is 0.58 % low at the end of
  hold because its regulated cascode's gate Y is still rising (1580.6 mV against 1585.8 mV), having
  fallen to 1.22 V during the 1.3 uA period; MK has no VDS there (D4 = OUT = 1.03 V). A squarer matter.

### Level-dependent error (DR7), the copier bench now (0.25 ns steps, runs/f_ext, f_sch)

| corner | ratio_100n | ratio_1600n | diff_pct | track_100n | track_1600n |
|---|---|---|---|---|---|
| tt, extracted | 1.1034 | 1.0274 | -6.89 | 1.0438 | 1.0509 |
| ss_cold, extracted | 1.0260 | 0.9911 | -3.40 | 1.0297 | 1.0407 |
| ff_hot, extracted | 1.2156 | 1.0536 | -13.3 | 1.0449 | 1.0578 |
| tt, schematic | 1.0141 | 1.0412 | +2.67 | 1.0437 | 1.0509 |
| ss_cold, schematic | 1.0262 | 1.0413 | +1.47 | 1.0297 | 1.0407 |
| ff_hot, schematic | 1.0063 | 1.0232 | +1.68 | 1.0449 | 1.0578 |

Missed (budget +-0.3 %). What is left at the hold edge: P, the storage device's drain, sits near G
while sampling at low currents (MC in triode: N = G) and at VCP + VSG(MD) in hold, a net step of
-66 mV at 100 nA and about 0 at 1.6 uA (tt), coupled to the floating G through MS's overlap and
0.54 fF of wiring; the clock couplings (0.48 / 0.44 fF) and the S1/dummy split set the rest, and
ff_hot (G 0.19 V below VDD, S1 opening late in SMPB's edge) is the worst. The tracking ratio moved
from about 1.007 to 1.044 with L = 1 (MS's VSD while sampling, about VSG, against the legs' 0.43 V).
Attempts on it this pass (schematic diff_pct at tt / ss_cold / ff_hot unless said): standard-VT S1 (ff_hot -6.30 -> +1.68 %, the hold leak gone; tt and ss_cold unchanged in kind); the dump moved to MD's source (ND's swing gone; the level dependence stays); MD W/L 1/0.5 with a minimum S4 so that P in hold sits nearer its sampling value at low currents (runs/var/cop_md1.spice: +2.54 % tt, +2.15 % ff_hot, no gain; not kept). The stage row judges the memory, not this fixed-per-level error; the model takes it in through
missing_codes.

Copier port voltages now (waveforms above): IN and G at 1.43 V at 100 nA (tt), 1.03 V at 400 nA and
0.95 V at 1.3 uA (ss_cold), 1.79 V at 80 nA (ff_hot).

Device list of the cell (all bodies on VDD or VSS; one n-well):

| devices | type | W / L (um), nf | match |
|---|---|---|---|
| MS, MLS, MLC, MR | pfet_01v8_lvt | 4 / 1, 1 | MLS and MLC to MS (one row with S1 and its dummy); MR to MS |
| MC, MD | pfet_01v8_lvt | 4 / 0.5, 1 | MD to MC |
| MCS, MCC | pfet_01v8_lvt | 16 / 0.5, 1 | each other |
| S2, S3, S4 | pfet_01v8_lvt | 2 / 0.35, 1 | - |
| S1, S1D | pfet_01v8 | 0.84 / 0.15 and 0.42 / 0.15, 1 | S1D beside S1 |
| I1P, I2P / I1N, I2N | pfet_01v8 / nfet_01v8 | 0.42 / 1 | - |
| N3P1, N3P2 / N3N1, N3N2 | pfet_01v8 / nfet_01v8 | 0.84 / 0.15 and 0.42 / 0.15 | - |
| I3P, I4P / I3N, I4N | pfet_01v8 / nfet_01v8 | 0.42 / 0.15 | - |

Drawn 43.5 x 72.1 um, 25 devices (LVS match), G 8.2 fF of wiring, IN 5.8 fF in the cell.

### Level-dependent error (DR7), fifth pass: what each hold-edge node does (extracted, 2026-12-23)

Copier bench `benches/copier.sp` by hand on `signoff extract signoff/cph_stage.toml cph_copier` with the
corner header that `signoff sim` writes (runs/cop/NAME_CORNER, runs/tools/cop.sh; 0.25 ns steps, gear).
The committed cell gives again -6.89 % at tt (runs/cop/base_tt). G floats in hold, so its final value
moves by the sum of C(G, x) times the net step of each node x over the hold edge, divided by G's
capacitance; only the net steps count, not the transients.

Net steps at tt (runs/cop/probe_sch, pa1; V at the end of the sample and of the hold):

| level | G | P sample -> hold | N sample -> hold | PS (leg) |
|---|---|---|---|---|
| 70 nA | 1.446 | 1.478 -> 1.396 | 1.446 -> about P | 1.389 |
| 1.6 uA | 1.244 | 1.578 -> 1.543 | 1.244 -> about P (+300 mV) | 1.523 |
| 70 nA, ff_hot | 1.800 | 1.802 -> 1.546 | 1.800 -> about P | 1.529 |

One wiring capacitance of G removed at a time from the extracted netlist (runs/hack, tt):
G-N (0.62 fF) moved ratio_1600n by +4.1 % and ratio_100n by -0.3 %: N's step to P in hold, large at
high currents, is the largest level-dependent term at tt. G-P (0.54 fF) moved ratio_100n by -1.7 % and
ratio_1600n by -0.4 %. G-SMP and G-SMPB together (0.48 / 0.44 fF) -4.4 % and -1.6 %. P's step also
couples through MS's own overlap: at ff_hot, 100 nA, G fell 9.6 mV while P dipped 470 mV (about
C(G,P)/C(G) = 0.017). At ff_hot, 70 to 100 nA, MC is in deep triode while sampling (P within 4 mV of
G, since VCP is only 0.56 V below VDD there and G 0.19 V), so no fixed-gate dump device can give P
its sampling value in hold across the levels: P's sampling value falls with the level (it follows
G) while a dump device's rises. Keeping MC in saturation while sampling needs VSG(MS) at 70 nA of
at least the two saturation voltages plus the cascode's VSG swing over 31:1 (about 0.22 V); at
ff_hot it is 0.18 V.

Attempts (diff_pct extracted at tt / ss_cold / ff_hot; stage_settle by `signoff sim
signoff/cph_stage.toml stage --corner C --out runs/stX_C`, extracted):

| attempt | diff_pct | stage_settle tt / ff_hot | kept |
|---|---|---|---|
| committed cell (runs/cop/base) | -6.89 / -3.40 / -13.3 | 0.215 / 0.276 | yes |
| 1: MC's gate CG switched, VCP while sampling, VDD from S2's make (two minimum pfets on A and G2), so MC is off in hold and N stays near the replica's voltage (about G); MD 4/0.5 (runs/cop/a1b) | -1.80 / -0.08 / -8.13 | - | no |
| 1 with MD W/L 4/1 (P's hold value nearer its sampling value at tt; runs/cop/md41) | -0.39 / +1.21 / -6.76 | 0.555 / 1.48 (stA) | no |
| 2: MC's gate at VCP, a standard-VT series switch S5 between MC and N breaking with S3 (G3), MD 2/1 (runs/cop/s5md21) | +0.37 / +3.11 / -7.06 | - | no |
| 3: the committed cell with MD W/L 4/1 only (runs/cop/o_md41) | -4.50 / -1.13 / -10.9 | 0.491 / 0.074 (stB) | no |
| 1 with the dummy S1D W = 0.5 (runs/cop/d05) | -3.05 / -0.44 / -10.0 | - | no |

Why each missed:
- 1: the copier alone has no memory (80 nA after 1.3 uA against a constant 80 nA: +0.018 %, runs/cop/
  m_md41_tt), but CG's charge (MC's gate, CG's wiring, 1.6 fF of it to VCP) is dumped into VCP at each
  phase edge: VCP rose 65 mV at ff_hot at the hold edge and took about 200 ns to return, moving the
  legs' drains and so the squarer's input during the hold in the stage (residue 1.3 uA after 80 nA
  -0.46 %, 80 nA after 1.3 uA +0.56 % at tt). CG would need its own low-impedance level, not VCP.
- 2: N floats between two switches in hold; S3's and S5's gate edges kicked it +200 to +300 mV at
  ss_cold (runs/cop/s5md21_ss_cold), and it couples to G.
- 3: the stage's 80 nA residue after 1.3 uA moved -0.49 % at tt (residue 78.02 nA against the constant
  run's 78.40 nA, runs/stB_tt); not analysed further this pass.
- The tracking ratio alone (OUTC over IN at the end of the sample) rises by +0.7 / +1.1 / +1.2 to +1.5 % from
  100 nA to 1.6 uA at tt / ss_cold / ff_hot in every attempt: MS's drain sits at P (near G, MC in
  triode) while the legs' sit at VCP + VSG(W = 16 cascode), 55 to 270 mV lower, and the L = 1 lvt
  devices feel it (about 0.5 %/10 mV at 70 nA). This part alone is above the +-0.3 % budget.

Deciding waveform of the kept cell at the worst corner (ff_hot, runs/cop/base_ff_hot, extracted): at
100 nA G ends the hold 9.1 mV below its sampled value (held +21.6 %), N and P both falling by about
215 mV (1.78 -> 1.57 V) as the dump path takes over; at 1.6 uA G ends +0.37 mV (N +124 mV, P -53 mV).
G is flat from 200 ns into the hold to its end (-9.121 / -9.125 mV at 1.70 / 1.99 us): the error is
set at the edge, not by leakage.

Model with the extracted blocks and the kept cell (`signoff sim signoff/cadphlog.toml dnl --corner tt
--out runs/dnl_tt`): missing_codes 2, dnl_max 0.334 LSB, dnl_min -1 LSB, step_lo -3.81 %, step_hi
+1.79 %; copier e_c +12.7 % at 70 nA, +2.18 % at 550 nA, +1.15 % at 1.1 uA, +2.43 % at 2.2 uA.

The cell is unchanged (commit ca6c66c's). What is left for DR7: a gate level for MC that is not VCP
(attempt 1's diff_pct without its VCP kick), and the legs' drains at MS's sampling drain voltage.

## The squarer's regulated cascode at ss_cold (2026-12-23): PY tried, not in the cell

stage_settle missed at ss_cold only (0.584 %, 400 nA after 1.3 uA): the squarer's IOUT was 0.58 %
low at the end of hold while the gate Y of its output cascode MK was still rising. A hand copy of
the stage row's ss_cold deck saving Y, D4 and OUT (runs/sqy/look, extracted, PY at twice PD) shows
why: at ss_cold the next copier's IN sits at VDD - VSG(storage), 0.84 .. 1.04 V, level with D4, so
MK has no VDS and NR cannot hold D4; Y rises to VDD (1.62 V) in every hold and the output current
is then set by M4 in triode. What is left of the previous sample is how fast PY (200 nA into
about 0.13 pF of CY and MK's gate) brings Y back to the rail after a full-scale period, in which Y
had fallen to about 1.22 V. PY with more current (W 0.63, 1.5 times PD, 300 nA) meets the row at
every corner (table); it was taken out again after the CI run of 15:53 UTC refused two channel
runs with it and the readout's third cut (failures.md), so the cell keeps PY at PD's size and
stage_settle stays pending at ss_cold.

| PY (PD = 0.42 / 2) | tt | ss_cold | ff_hot | stage power tt | run (runs/sqy, extracted) |
|---|---|---|---|---|---|
| 0.42 / 2 (before) | 0.215 | 0.584 | 0.276 | 29.46 uW | CI of 11:33 UTC |
| 0.84 / 2 | 0.196 | 0.130 | 0.314 | 29.46 uW | st_tt, st_ss, st_ff |
| 0.63 / 2 (tried, not kept) | 0.204 | 0.109 | 0.286 | 29.46 uW | st63_tt, st63_ss, st63_ff |

(stage_settle in %, `signoff sim signoff/cph_stage.toml stage --corner C`.) At ff_hot the worst case
stays 80 nA after 1.3 uA, which the copier's loop sets (G still 0.2 mV from its constant-input
value at the end of the sample, section "Copier, extracted"); twice PD moved it over the limit. The
cascode's missing headroom at ss_cold full scale is still there (DR19; the square row's 8 % at
ss_cold): this change only shortens the squarer's memory.

## The squarer in cells/ now (integration, 2026-12-22)

The loop devices of cells/cph_squarer.spice are now W/L 50/0.5 in two fingers (25 um^2 each) and
the 5 pF bootstrap capacitor is gone. With the W/L 1000/1 loop of the passes below, a stage at a
constant 414 nA input gave a residue that swung between 0.4 and 7 uA from phase to phase (node X,
M1's diode with about 2 pF at signal current, never settled); with the small loop the residue
repeats within 0.1 % (412 nA at each hold end; by-hand stage bench, tt, schematic) and the whole
channel converts. The price is measured: row `square` 5.13 % at tt
(`signoff sim signoff/cadphlog.toml square --corner tt`, 2026-12-22, schematic; W/L 100 to 300 at
other lengths gave 3.0 to 7 %, so the law error follows current density, not DIBL) and a loop
sigma(VT) of 0.68 mV a device (square_mismatch). The sections below describe the large-loop
passes and stay as their record.

## Ports, current directions, voltage ranges (as planned, no port change)

| Cell | Port | Current | Voltage (tt / ss_cold / ff_hot, full scale 1.6 uA) |
|---|---|---|---|
| cph_copier | IN | sourced by the copier (pulled out by the previous stage's nfet output) | VDD - VSG(storage): 1.08 / 0.76 / 1.40 V at 1.6 uA; 1.35 V at 100 nA tt |
| | OUTS | sourced (into squarer IIN) | set by the squarer: 1.13 / 1.28 / 0.92 V |
| | OUTC | sourced (into the stage's nfet diode splitter) | 0.63 .. 0.70 V with an nfet_01v8 W=2 L=2 diode |
| | SMP, SMPB | gates only | rail to rail, SMP high = sample |
| | VCP | gates only | pfet_01v8_lvt diode W=0.42 L=2 at 400 nA (VDD - 0.7 V tt) |
| cph_squarer | IIN | sunk | B + VGS(F2): 0.92 (ff_hot) .. 1.28 V (ss_cold) |
| | IREF | sunk | C + VGS(F3): 0.61 .. 0.86 V |
| | IOUT | sunk (from the next copier's IN) | needs >= D4 + 0.1 V; D4 = 0.58 / 0.76 / 0.58 V |
| | VBH | gates only | nfet_01v8 diode W=2 L=4 at 400 nA |

Supply current at full scale (1.6 uA signal, tt, from an .op of the square bench circuit):
- cph_copier: 4.8 uA from VDD while sampling (storage 1.6 + OUTS 1.6 + OUTC 1.6), 6.4 uA while
  holding (the storage current is dumped through MD/S4 and the replica MR carries IN's 1.6 uA).
  11.5 uW at 1.8 V in hold.
- cph_squarer (second pass, the same helpers; `runs/signal2/pwr.sp`, tt, .op with the squarer on
  its own supply, 2026-12-22 20:16 UTC, schematic): 4.34 uA from VDD at the smallest IOUT (IREF
  1.6 uA, IIN 100 nA: F3 then carries all of MB3's 2.9 uA, F2 1.46 uA), 2.8 uA at full scale
  (7.8 uW worst at 1.8 V); port voltages at tt: IIN 0.92 .. 1.13 V, IREF 0.64 .. 0.78 V
  (IOUT held at 1.3 V). The "supply" column in the sweep table is this worst case.
- cph_squarer (first cut): 2.84 uA from VDD (helpers F2 1.46 uA, F3 1.38 uA; MB2 1.46 uA, MB3 2.91 uA from
  VBH at tt), 5.1 uW; it sinks IIN + IREF + IOUT (up to 4.8 uA) that other blocks supply.
- Stage so far: copier 11.5 + squarer helpers 5.1 + IREF leg 2.9 uW = about 19.5 uW before the
  comparators and the bias copies (budget 30 uW).

## Sizing from the tables (make tables: W/L 4/2, |VDS| 0.6 V)

| Device | corner | n | Ispec per square | VGS at 100 nA/sq | at 1.6 uA/sq |
|---|---|---|---|---|---|
| nfet_01v8 | tt / ss 0 C / ff 70 C | 1.44 / 1.44 / 1.44 | 1.17 / 1.02 / 1.38 uA | 0.52 / 0.57 / 0.47 V | 0.66 / 0.70 / 0.63 V |
| nfet_01v8_lvt | tt / ss / ff | 1.23 / 1.23 / 1.24 | 0.55 / 0.42 / 0.73 uA | 0.41 / 0.45 / 0.36 V | 0.55 / 0.59 / 0.51 V |
| pfet_01v8_lvt | tt / ss / ff | 1.42 / 1.41 / 1.55 | 54 / 30 / 132 nA | 0.46 / 0.59 / 0.30 V | 0.71 / 0.82 / 0.58 V |

Squarer loop (M1..M4 nfet_01v8 W=1000 L=1 nf=20, W/L 1000, WL 1000 um^2):
- Square law: the loop's own curvature, measured on one W=500 L=1 device at fixed VDS (tt,
  `runs/signal/b/law.sp`), is 0 on the diagonal and -2.7 % at IREF 100 nA / IOUT 1.6 uA and at
  IREF 1.6 uA / IOUT 100 nA; it falls as 1/sqrt(W/L), so W/L 1000 gives about -1.9 %.
- DIBL: the weak-inversion VGS of nfet_01v8 moves by 6.6 mV/V of VDS at L = 1 (9.3 at L = 0.5,
  7.1 at L = 2, 4.9 at L = 4; `runs/signal/b/dibl.sp`), and 1 mV of loop imbalance is 2.7 % of
  IOUT. So the sum of drain voltages of the input pair (VDS1 + VDS2 = V(IIN)) must equal that of
  the output pair (VDS3 + VDS4 = VGS(F3) + V(D4)) within tens of mV.
- Matching against speed (sigma against tau): sigma(VT) = 3.4 mV um / sqrt(1000 um^2) = 0.11 mV
  a device, 0.22 mV for four, against n UT = 37 mV: sigma(IOUT) about 0.6 % (the 30-sample run
  gives a spread of the worst error with sigma 0.38 %). The price: M1's diode node X carries about
  0.55 pF (from its charging slope in the copier bench), so tau_X = C n UT / I is about 200 ns at
  100 nA; with WL 250 (W=500 L=0.5) sigma would be 1.15 % and tau_X about 60 ns. sigma^2 tau is
  fixed by the kit as DR5 says; X has no helper in this topology (M1 is the input diode).
- Helpers: F2 (IIN -> B) and F3 (IREF -> C) nfet_01v8_lvt W=40 L=0.5 in their own p-wells,
  VGS 0.37 .. 0.42 V at 1.2 .. 1.5 uA (15 .. 30 nA/sq); sinks MB2 = 3 VBH units, MB3 = 6 units so
  F3 still conducts with 2.1 uA of IOUT at ff_hot.
- MK (output cascode, nfet_01v8_lvt W=28 L=0.5, gate on the IIN port): puts D4 at V(IIN) - VGS(MK)
  so the drain sums differ only by VGS(MK) - VGS(F3), and keeps the next stage's IN voltage
  (0.76 .. 1.5 V) and M4's drain capacitance away from the loop. W swept 8, 20, 28, 36 at tt: 28
  centres the error band.

Copier: storage MS pfet_01v8_lvt W=2 L=2 (IC 2 .. 30 at tt, G node about 45 fF, tau about 15 ns
at 100 nA); cascodes W=16 L=0.5 (W/L 32, weak inversion, small VSD(sat)); S1 and its half-size
dummy are pfet_01v8_lvt L = 0.35 (the shortest lvt pfet the kit bins; pfet_01v8 would not turn
on with G at 0.8 V at ss_cold); S2/S3 steering with local NOR gates (make-before-break both ways).

## Squarer settling, second pass (sigma against tau)

What the step does (tt, first-cut sizes, node voltages from the settle deck): an IREF step of
16:1 moves C by about 100 mV (C = VGS(M3)). Two mechanisms then spoil the residue:
1. The IREF loop (port -> F3 -> C -> M3 -> port) runs ahead on a down step: M3, its gate still
   high, pulls the port down at about (1.6 uA - 100 nA) / 0.2 pF = 7 mV/ns while MB3 can slew
   C (about 2 pF of M3 gate and M4 body at WL 200, 7 pF at WL 1000) only at 1.6 mV/ns (WL 200).
   F3 cuts off, C falls past its final value, and the port must then recharge with IREF itself
   (100 nA) before F3 takes over: IOUT overshoots 2 .. 4x and recovers in hundreds of ns.
   In small signal the loop is fine (port integrator gm3/C_port against follower pole gmF3/C_C);
   it is the large-signal slew of C that fails.
2. B is coupled to C through M4's whole gate-to-body capacitance (body on C, VSB = 0), so
   C_BC dC/dt pulls B by C_BC dC/dt / gm(F2) (about 16 mV for 3 pF, 0.2 mV/ns, 37 uS). The input
   loop keeps VGS(M2) and so makes X follow B; X, the input diode, recovers only through M1 at
   IIN: tau_X = C_X n UT / IIN. The residue left on X is about C_BC dC / (gm(F2) tau_X), about
   10 .. 20 mV at IIN 100 nA against the 0.11 mV (0.3 %) the budget allows. This sets the
   IIN 100 nA case (the output also starts there from 6 nA).

Sigma against tau (kit tables, nfet_01v8 tt: Cgg 3.5 fF/um^2 at VGS 0.39 V and 4.9 fF/um^2 at
0.59 V, an upper value for a large device; n 1.44, n UT 37 mV; sigma(VT) = 3.4 mV um/sqrt(WL)):

| loop devices | WL each | sigma(IOUT) from 4 x sigma(VT) | measured (30 samples, tt) | Cgg a device | tau at 100 nA (C n UT / I, one gate) |
|---|---|---|---|---|---|
| W=1000 L=1 (first cut, kept) | 1000 um^2 | 0.58 % | worst-error spread sigma 0.38 %, 8 of 30 outside | <= 3.5 pF | <= 1.3 us |
| W=400 L=0.5 | 200 um^2 | 1.30 % | spread sigma 0.90 %, 27 of 30 outside (2.89 .. 6.24 %) | <= 0.7 pF | <= 260 ns |

sigma^2 x tau stays about 0.4 %^2 us with either size, against (1 %)^2 x 65 ns = 0.07 %^2 us that
DR5 asks of the helpers: the helpers must carry the settling, and with followers biased at about
1 .. 3 uA they do not.

Sweeps (square_settle.sp at tt, schematic; worst of the three in-range cases unless said;
"dn" = IREF 1.6 uA -> 100 nA, "up" = 100 nA -> 1.6 uA):

| variant | IIN 100 dn | IIN 400 dn | IIN 400 up | supply | static / mismatch |
|---|---|---|---|---|---|
| first cut (W=1000 L=1, MB2 3 units, MB3 6) | -36.9 % | +102.8 % | +134.8 % | 4.3 uA | 2.40 % tt, 8/30 out |
| W=800 L=0.5 (WL 400), MB3 7 units | +243 % | +47 % | +87 % | 4.0 uA | not run |
| W=400 L=0.5 (WL 200), MB2 3, MB3 7 | +34.9 % | +19.5 % | +2.8 % | 4.0 uA | 2.98 % tt, 4.08 % ss_cold (missed), 27/30 out |
| same, MB2 6 units | +30.5 % | +20.9 % | +0.36 % | 5.2 uA | |
| same, MB3 12 units | +12.8 % | +8.4 % | +0.84 % | 7.2 uA | |
| W=400 L=1 (WL 400) | +2107 % | +66 % | +131 % | 4.0 uA | |
| WL 200 + flipped follower on C (F3 into a 1.2 uA pfet load, pull-down nfet on its drain) | +201 % | +172 % | +13.8 % | 2.8 uA | pull-down too strong, C overshoots |
| first cut + separate follower F4 for M4's gate (B isolated from C) | +104 % | +121 % | +390 % | 4.0 uA | B4 becomes the slow node |
| WL 200 (MB2 3, MB3 7) + CB 2 pF | +246 % | +0.57 % | +2.7 % | 4.0 uA | |
| CB 3 pF | -70.3 % | +27.9 % | -12.2 % | | |
| **CB 5 pF (kept)** | **-72.2 %** | **-6.5 %** | **-7.3 %** | **4.3 uA** | unchanged (no DC effect) |
| CB 10 pF | -73.7 % | -43.4 % | +31.7 % | | |

Kept: the first cut's sizes (they meet row `square` at every corner) plus CB = 5 pF. The smaller
loop settles faster but loses row `square` at ss_cold and most of the mismatch row, and still
misses the settling budget by two orders of magnitude.

What would meet it (not done): the B-to-C coupling must be cancelled rather than out-driven,
and C must slew both ways. Candidates: (a) a class-AB driver of C (follower up, a pull-down
gated by the follower's current, compensated so that it does not overshoot; the first try
above was uncompensated); (b) a dummy of M4 (gate on B, body and source on a node driven
opposite to C) so that B sees no net C_BC dC/dt; (c) a helper on X: a gain stage that forces
M1's drain current to IIN while holding its gate, so that X no longer depends on gm(M1) at
100 nA. Each needs its own stability run at the three currents; the current budget (about 4 uA)
allows one 1 .. 2 uA helper a node.

## Figures

Row `square` (err_pct, IOUT 100 nA .. 1.6 uA, IREF 100/400/1600 nA; limit 3 %), schematic:

| corner | err_pct | err_pct_ext (to 2.1 uA) | verdict |
|---|---|---|---|
| tt | 2.40 | 3.41 | met |
| ss_cold | 2.80 | 4.54 | met |
| ff_hot | 2.69 | 3.28 | met (ext to 2.1 uA: 3.28 %) |

Signed error at tt: +2.2 % at IREF 100 nA / IOUT 100 nA falling to -2.4 % at IOUT 1.6 uA; the
IREF 1.6 uA row stays within -0.7 .. +0.1 %. The error is a slope against IOUT (the DIBL term
of MK's VGS, about 2.6 % over 16:1) plus the moderate-inversion curvature (0 .. -1.9 %).

Row `square_mismatch` (30 samples at tt, each within 3 %): **not met**: 30 values 2.32 .. 3.70 %,
8 outside (nominal 2.40 %, spread sigma 0.38 %).

Second pass (cell with CB; `so_fin_tt`, `so_fin_ss`, `so_fin_ff` in runs/signal2, 2026-12-22
20:04 .. 20:11 UTC, schematic): row `square` 2.40 % tt, 2.80 % ss_cold, 2.69 % ff_hot (met;
err_pct_ext 3.41 / 4.54 / 3.28 %); row `square_mismatch` unchanged, 2.32 .. 3.70 %, 8 of 30
outside (CB has no DC effect).

Own check copier.sp (OUTC held/input at the end of the fourth hold phase, OUTC into an nfet
diode, OUTS into a real cph_squarer; budget of the level-dependent part +-0.3 %):

| corner | ratio_100n | ratio_1600n | diff_pct | track_100n | track_1600n | OUTS diffs_pct |
|---|---|---|---|---|---|---|
| tt | 1.0028 | 1.0079 | +0.51 | 1.0069 | 1.0112 | +8.2 |
| ss_cold | 1.0102 | 1.0039 | -0.63 | 1.0036 | 1.0025 | +7.4 |
| ff_hot | 1.0102 | 1.0008 | -0.94 | 0.9783 | 1.0175 | -5.7 |

At tt most of the level dependence is already in the tracking ratio (output drain voltage through
one L=0.5 cascode), not in the injection (held/tracked: -0.4 % at 100 nA, -0.3 % at 1.6 uA); at
ss_cold the injection is level dependent (+0.66 % at 100 nA, +0.14 % at 1.6 uA). The OUTS figures
are dominated by the squarer input's own slow settling (below), not by the copier.

Own check square_settle.sp (residue error of the next copier's OUTC 480 ns after the IREF step,
budget 0.3 %): **not met**. Second pass (cell with CB 5 pF; runs/signal2, 2026-12-22 19:59 UTC,
schematic), first cut in brackets:

| corner | IIN 100 n, 1.6 u -> 100 n | IIN 400 n, 1.6 u -> 100 n | IIN 400 n, 100 n -> 1.6 u | settle_err_pct |
|---|---|---|---|---|
| tt | -72.2 % (-36.9) | -6.47 % (+102.8) | -7.28 % (+134.8) | 72.2 (134.8) |
| ss_cold | -74.6 % (+830) | +0.37 % (+86) | +1.53 % (+140) | 74.6 (830) |

(IIN 100 nA with IREF 1.6 uA gives IOUT 6 nA, below the range; printed only: +381 % tt,
+326 % ss_cold.) The IIN 100 nA case is set by X (mechanism 2 above): B and X are pulled down
by about 20 .. 45 mV while C falls and X is still 20 mV low at 480 ns.

## Failures

- **Squarer law 19.8 % at tt (draft).** Cause: DIBL of the loop devices (about 9 mV/V at
  L = 0.5): M4's drain sat at the next copier's IN (about 1.35 V) while M1 sat at its VGS, an
  imbalance of about 0.7 V in the loop's drain sums, 6 mV, 18 %. Fix: cascode MK on M4 with its
  gate on the IIN port, which balances the sums to within VGS(MK) - VGS(F3); L = 1, W/L 1000.
  Now 2.4 / 2.8 / 2.7 % at tt / ss_cold / ff_hot.
- **square_mismatch misses (8 of 30 above 3 %, worst 3.70 %).** Cause: the systematic band is
  too wide (+2.2 .. -2.4 %): MK's VGS grows by n UT ln 16 = 89 mV over the output range and F3's
  falls by 34 mV as IOUT takes its current, a 2.6 % slope, on top of the -1.9 % moderate-inversion
  curvature. Fix not done: remove the slope (D4 must follow V(IIN) - VGS(F3) whatever IOUT: a
  regulated cascode, or an F3 current that follows IOUT), then centre the remaining curvature
  (+-1 %).
- **Squarer settling fails (square_settle, -37 .. +830 % first cut; -74.6 .. -6.5 % now).**
  Cause: two mechanisms (section "Squarer settling, second pass"): on a down step the IREF port
  runs ahead of C (M3 discharges the 0.2 pF port at 7 mV/ns, MB3 slews C at 1.6 mV/ns), F3
  cuts off and C overshoots; and C's 100 mV step couples through M4's gate-to-body capacitance
  into B, the input loop makes X follow, and X (input diode, no helper) recovers through M1 at
  100 nA. Fix so far: bootstrap capacitor CB (5 pF MIM, IREF to C) drags C with the port, which
  brings the IIN 400 nA cases to 0.4 .. 1.5 % at ss_cold (6.5 .. 7.3 % at tt). Smaller loop
  devices (WL 200) settle 4x better but lose row `square` at ss_cold (4.08 %) and 27 of 30
  mismatch samples; more helper current helps in proportion (MB3 12 units: 12.8 % worst, 7 uA).
  Fix not done: cancel the B-to-C coupling (dummy M4 driven opposite to C), a class-AB driver
  for C, or a gain-stage helper on X.
- **Flipped follower on C overshoots (sweep).** Cause: with F3 working into a 1.2 uA pfet load
  and that node driving a pull-down, the pull-down is strong and uncompensated against 2 pF on C:
  C undershoots by 150 mV and IOUT reaches 5x. Fix not done: compensation at the pull-down's gate
  (estimated 1 pF with a strong-inversion pull-down), which also slows the inner loop below the
  IREF loop's unity-gain frequency at 1.6 uA; dropped.
- **Separate follower for M4's gate makes B4 the slow node (sweep).** Cause: F4 at 1.2 uA drives
  M4's full gate (3 .. 4 pF) and now takes C's coupling alone; it also adds F2/F4 and MB2/MB4
  mismatch to the law. Dropped.
- **Copier level-dependent error +0.51 / -0.63 / -0.94 % (budget 0.3 %).** Cause: at tt the
  leg-to-storage ratio moves with the output drain voltage through single L = 0.5 cascodes; at
  ss_cold the switch charge of S1 follows G (1.03 V at 100 nA, 0.80 V at 1.6 uA). Fix not done:
  longer cascodes (L = 1 or 2), a dummy sized to the measured charge split, or a complementary S1.
- **Copier break-before-make (draft).** Cause: S3 broke on the first delayed clock and S2 made
  on the second, so IN lost its current for a gate delay every hold edge. Fix: NOR gating, S2
  makes on the direct clock and S3 breaks after the local delay (and the reverse at the sample
  edge); S4 (dump) on the direct clock.
- **S1 would not conduct at ss_cold (draft pfet_01v8).** Cause: G at 0.80 V (ss, 0 C, 1.6 uA)
  gives S1 0.80 V of VSG, below pfet_01v8's 0.9 .. 1.06 V. Fix: S1 and its dummy as
  pfet_01v8_lvt (L = 0.35, the kit's shortest lvt pfet bin; L = 0.15 has no model).
- **MK without headroom at ss_cold full scale.** Cause: the next copier's IN falls to 0.76 V
  (VDD 1.62 V minus 0.83 V of storage VSG at 1.6 uA) while D4 = 0.76 V, so MK runs at 8 mV of VDS.
  The row still holds there (2.8 %), but the output relies on M4 alone. Fix not done: a wider
  storage device in the copier (W/L 8 lowers VSG by about 70 mV) or a lower D4.
- **Bench: trapezoidal ringing.** The transient decks rang numerically (IN current +-3 uA
  alternating every step on diode nodes fed by current sources). Fix: `.option method=gear`.
- **Bench: vectors lost after .op.** A vector first created after an `.op` lived in that op's
  plot and vanished at the next (`RHS "k + 1" invalid`); every vector is now created first.
- **Bench: a valid mismatch sample marked invalid.** The input-gain check compared a point
  against the input copier's ratio taken at 1.6 uA; with mismatch that ratio moves by more than
  8 % between 1.6 uA and 400 nA. Fix: the gain is taken at the group's first input level.
