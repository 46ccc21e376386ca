# Design notes: front end (cph_bias, cph_readout, ISFET and REFET models)

Every figure on this page is **schematic** (cells as hand-written netlists, junction areas and
estimated wire loads, kit models). The bias figures and the readout's first cut come from runs of
2026-12-22; the slew-boosted readout's from runs of 2026-12-22/23 (section "Second cut"). Locked
rows come from `signoff sim signoff/cadphlog.toml BENCH --corner C` (C = tt, ss_cold, ff_hot);
the own checks (`benches/readout_law.sp`, `benches/readout_step.sp`, `benches/clamp_full.sp`) are
plain ngspice decks outside the sign-off configuration, run at a corner by
`make readout-law CORNER=C` (and `readout-step`, `clamp-full`): the Makefile writes the same
header as the transfer bench by hand (the kit's `.lib` section for the process, the resistor and
capacitor files of the corner, `.temp`, vdd) into `runs/TARGET_C/` and runs the deck there.

Sizing data: the project's gm/ID tables (`make tables`, python/cadphlog/tables.py; W/L 4/2,
|VDS| 0.6 V):

| Device | Corner | n | Ispec (nA/sq) | VGS at 100 nA/sq | VGS at 1.6 uA/sq |
|---|---|---|---|---|---|
| nfet_01v8 | tt 27 C | 1.44 | 1170 | 0.525 V | 0.664 V |
| nfet_01v8 | ss 0 C | 1.44 | 1020 | 0.565 V | 0.696 V |
| nfet_01v8 | ff 70 C | 1.44 | 1380 | 0.470 V | 0.625 V |
| nfet_01v8_lvt | ss 0 C | 1.23 | 420 | 0.454 V | 0.587 V |
| pfet_01v8_lvt | tt 27 C | 1.42 | 54 | 0.458 V | 0.711 V |
| pfet_01v8_lvt | ss 0 C | 1.41 | 30 | 0.593 V | 0.824 V |
| pfet_01v8_lvt | ff 70 C | 1.55 | 132 | 0.295 V | 0.578 V |

Runs (2026-12-22, schematic):
- `signoff sim signoff/cadphlog.toml startup --corner tt` (and `ss_cold`, `ff_hot`), each with
  `-j 2 --out` a private folder;
- `signoff sim signoff/cadphlog.toml clamp --corner tt` (and `ss_cold`, `ff_hot`), likewise;
- `ngspice -b` on benches/readout_law.sp and benches/readout_step.sp, with the `.lib` line
  replaced by the corner's kit files and `.temp`, vdd set to the corner's supply;
- an .op of cph_bias with ten consumer diodes at each corner; node admittances at 50 MHz for the
  minority-branch capacitances.

## cph_bias VDD VSS IB1..IB10

Ports unchanged: each IBk is a cascoded nfet output that SINKS the reference current out of the
consumer's pfet_01v8_lvt diode (W 1.68 L 2).

- Weak-inversion beta multiplier: MN1 (nfet_01v8 W/L 8/1) against MN2 (K = 8 units, 8 fingers,
  isolated p-well with body on its source), I = n UT ln 8 / R, R = 4 x res_high_po_0p35.
  MP1/MP2 pfet_01v8 W/L 2/4 mirror. Start-up: weak pull-up MS1a..c, MS2, MS3.
- Change: R from 4 x l=48 to 4 x l=49.5: the outputs gave 411 nA at tt (the output devices'
  drains sit at 0.18 V against MN1's 0.52 V, so they copy 7 % below the core's 440 nA); 398 nA now.
- .op at the three corners (IB10 into its consumer diode; core MN1; gm/ID of MN1):

| Corner | IB out | core | gm/ID MN1 (weak-inversion max) | consumer node |
|---|---|---|---|---|
| tt 27 C | 398 nA | 427 nA | 23.4 /V (26.8) | VDD - 0.56 V |
| ss_cold | 326 nA | 353 nA | 25.5 /V (29.5) | VDD - 0.68 V |
| ff_hot | 516 nA | 547 nA | 20.7 /V (23.4), 88 % of the maximum; MN2 22.2 /V, 95 %: weak inversion kept | VDD - 0.44 V |

(an .op of cph_bias with its ten consumer diodes at each corner, final netlist.)

- Supply current of cph_bias itself at tt: 1.28 uA (2.3 uW); the ten 400 nA outputs flow from
  their consumers' supplies.

Start-up (row `startup`, at least 200 nA at 0 C and 70 C; 0 V to {vdd} in 100 us, read at 150 us,
ten consumer diodes):

| Corner | iref_na at 0 C | iref_na at 70 C |
|---|---|---|
| tt | 365.6 | 448.9 |
| ss_cold | 325.9 | 401.8 |
| ff_hot | 421.7 | 515.9 |

(the draft, before the resistor change, gave 377/463, 336/414 and 435/532 nA.)

## cph_readout VDD VSS ISD RFD SRC IB1 IB2 OUT

Ports and directions unchanged: ISD and RFD carry the ISFET's and REFET's drain currents out of
the cell; SRC: the cell sinks 2.0 uA (1.6 uA tail plus 400 nA from the cascode-bias diode MVC);
IB1, IB2: pfet_01v8_lvt diodes W 1.68 L 2 from which cph_bias sinks 400 nA each; OUT sinks I_OUT
from stage 1's IN.

Structure (75 devices): tail (five 400 nA legs of NB), REFET cascode MCR with gate
VCAS = V(SRC) + VGS(MVC), ISFET cascode MCI driven by the clamp, pfet_01v8_lvt diodes PR and PI
with copies into the loops, the five-transistor clamp OTA (nfet_01v8_lvt pair W/L 8/0.5,
pfet_01v8_lvt mirror W/L 2/2, 400 nA tail, 0.8 pF MIM at GO, 1 kohm RGB to GC), the slew boost
(below), and the loops: sqrt1 A1^2 = I x 100 nA, sqrt2 A2^2 = A1 x 400 nA per branch, divider
I_OUT = I_C A2/B2.

### Second cut: slew boost (DR16)

What limited the step (first cut, `runs/x` exploratory deck: front end into a pfet diode, pH
4 <-> 10, tt): the OTA slewed GO 0.5 V at 400 nA into 0.8 pF (about 1.1 us), and then, in the
4 -> 10 direction, the ISD node had to fall 0.31 V with only the ISFET's new minority current
(28 nA at tt; the plan gives about 9 nA at 0 C) to discharge it; while ISD falls, the charge of
its 57 fF comes out of the ISFET's current, MCI's current (and so PI's) falls short, and the B
chain follows with its own time constants (the loop mirrors W/L 8/4 put 64 um^2 of gate on a
node: about 100 ns at tt). At 740 ns I_OUT was 7 % (4 -> 10) and 16 % (10 -> 4) off at tt.

The changes:
- Slew boost with a dead zone. Two helper pairs on the OTA's inputs (a pfet pair for the down
  direction, an nfet pair for the up direction, W/L 4/0.5), each with its own tail; a threshold
  current takes the pair's drain current and only the excess flows into a small diode (HDD, HUD),
  copied into GO (x5 down, x10 up: about 2 uA and 4 uA at tt). Down: tail 3 units against 2
  (on beyond about 25 mV of ISD - RFD); up: 4 against 3 (about 35 mV). At the operating point each
  rectifier node is held off by the threshold current: the boost devices carry 0.1 pA to 40 pA at
  every corner and pH (.op, `runs/x/opc_C.sp`), so the small-signal loop is the five-transistor
  OTA's. The units are the bias devices' own fingers (pfet 1.68/2, nfet 4/4), so the ratios hold
  at every corner; the copies use 1 um fingers for a ratio free of the narrow-width shift.
- Bootstrap capacitor CB (MIM 11 x 11 um, about 0.25 pF) across MCI's gate and source: when the
  clamp slews GC down, ISD follows by capacitive division, so the minority ISFET no longer has to
  discharge ISD alone. It also moves the low pole at ISD (the minority pole that set the margin at
  pH 10) into a doublet: the margin rises from 66 .. 74 to 84.6 .. 94.6 degrees at the same UGF.
- Loop mirrors R1D/R1M, R2D/R2M, S1D/S1M, S2D/S2M from W/L 8/4 to 2/2 (8 um^2 of gate on a node
  instead of 64): with W/L 8/4 the S1O node recovered with a time constant of about 100 ns at tt
  after the step (read from the node's waveform). Law error after the two-point correction rose
  from 1.17 to 1.26 LSB at tt.
- Power at tt: 13.5 uA (24.3 uW, budget 40 uW) against 10.7 uA; the helper tails are 2.8 uA.

Sizing and trials (exploratory deck `runs/x/step.sp` at the three corners, error of I_OUT at
740 ns after the step, diode load): every trial is listed in Failures below; the C sweep for CB:

| CB (um) | tt 4 -> 10 | ss_cold 4 -> 10 | ff_hot 4 -> 10 | ss_cold 6 -> 10 |
|---|---|---|---|---|
| 9 x 9 | +14.6 % | +6.5 % | +3.0 % | -3.6 % |
| 10 x 10 | +8.5 % | +1.4 % | +3.1 % | -7.3 % |
| 11 x 11 (chosen) | +4.0 % | -3.5 % | +2.6 % | -10.3 % |
| 12 x 12 | +0.4 % | -7.7 % | +2.0 % | -12.9 % |

The capacitive division fixes the ratio of ISD's fall to GC's fall; the ratio a step needs
(the drains' common-level change against that plus MCI's change of VGS) differs between a
full-range step and a partial one and between corners, so no CB serves every case: what is left
relaxes through CB at the minority current (C n UT / I, about 300 ns). 10 -> 4 and 7 -> 4 steps
settle within 0.6 % at every corner and CB.

### Results (second cut)

Row `clamp_pm` (`signoff sim signoff/cadphlog.toml clamp --corner C --out runs/so_clamp_C`), and
the own check clamp_full (`make clamp-full CORNER=C`, voltage and current injection combined):

| Corner | pm_deg pH 4 / 7 / 10 (row) | ugf pH 4 / 10 (row) | gain at 1 Hz | ISD - RFD (op) | clamp_full pm pH 4 / 7 / 10 | loading |Tv/Ti| |
|---|---|---|---|---|---|---|
| tt | **84.6** / 90.6 / 93.7 | 0.99 / 0.89 MHz | 34.5 .. 35.2 dB | -1.7 .. +6.8 mV | 86.0 / 92.8 / 98.9 | 1.4 .. 4.2 % |
| ss_cold | **85.9** / 91.6 / 94.6 | 0.71 / 0.61 MHz | 31.2 .. 35.1 dB | -7.2 .. +2.3 mV | 87.5 / 94.0 / 99.6 | 1.7 .. 4.0 % |
| ff_hot | **84.7** / 89.4 / 90.4 | 1.36 / 1.21 MHz | 34.6 .. 35.0 dB | +3.4 .. +11.8 mV | 86.3 / 91.5 / 95.4 | 1.5 .. 4.2 % |

The UGF at pH 10 is the first cut's (0.90, 0.61, 1.28 MHz). Looked at: |T| and its phase from
1 Hz to 1 GHz at tt, pH 4 (the lowest margin): one crossing at 0.99 MHz; above 10 MHz |T| stays
at -17 dB or less (a feed-forward path through CB and the gate capacitances), no second crossing.

Own check readout_step (`make readout-step CORNER=C`: the readout into a real stage 1; first held
sample after the step against the settled one):

| Corner | 4 -> 10 | 10 -> 4 |
|---|---|---|
| tt | +3.96 % (+3.58 LSB) | +0.03 % |
| ss_cold | -3.03 % (-2.84 LSB) | -0.12 % |
| ff_hot | +2.66 % (+2.42 LSB) | -0.02 % |

First cut, the same figure: 7 % and 16 % at tt (diode load). Looked at, at ss_cold and tt, 4 -> 10
(the deciding nodes GO, GC, ISD, RFD, PI, S1O, the held current): the boost brings GO within
40 mV in about 300 ns (tt) to 500 ns (ss_cold); the error at 740 ns is PI's (MCI's current short by the charge still
moving through CB: PI 12 mV above its final value at tt), not the slew.

Row transfer_step through the channel (`PYTHONPATH=python python3 -m cadphlog.transfer --corner C
--jobs 2 --out runs/full_C`, all seven pH, each run from its own operating point, the step a
quarter period after the falling edge before sample 7); each pH run took 53 .. 90 s on one thread:

| Corner | codes pH 4 .. 10 | first code after the step (settled code of the far end) | step_err_lsb | err_lsb |
|---|---|---|---|---|
| tt | 51, 76, 104, 131, 157, 183, 209 | 4: 212 (209), 5: 209, 6: 207; 7: 50 (51), 8: 51, 9: 50, 10: 51 | **3, met** | 1.33 |
| ss_cold | 35, 64, 90, 124, 149, 178, 201 | 4: 198 (201), 5: 195, 6: 193; 7..10: 35 (35) | 8 | 6 (pH 7) |
| ff_hot | 64, 84, 108, -, -, 177, 198 | 4: 202 (198), 5: 200, 6: 199; 9: 64 (64), 10: 64 | no figure (4 at pH 4) | - |

At ff_hot the extraction refused the pH 7 and pH 8 runs before any step (stage 2 in sample 0 and
stage 7 in sample 2 latched D1 high with D0 low); the first cut's ff_hot run had given all seven.
First cut: 13 LSB at tt and 7 LSB at ff_hot; ss_cold gave no figure.

Row rejection (`signoff sim signoff/cadphlog.toml rejection --corner C --out runs/so_rej_C`):
ss_cold 0 LSB (met); tt and ff_hot refused ("the channel has not settled": tt codes 131 x 8,
then 127, 127, 131, 131 at -20 mV; ff_hot 132, 132, 131, 128, 132 x 7, 130). Rerun by hand at tt
with the readout's nodes saved (`runs/rej_dbg`): stage 1's held current is 413.2 .. 413.4 nA,
414.6 .. 414.9 nA and 412.1 .. 412.4 nA at the three levels, settled from the first sample after
each step (the readout's own rejection is +-0.35 %, 0.3 LSB); samples 8 and 9 (code 127) hold
412.14 and 412.11 nA, samples 10 and 11 (code 131) 412.13 and 412.38 nA: the code moves
downstream of stage 1's copier. The same rerun at ff_hot (`runs/rej_dbg_ff`): the readout's nodes
and the current stage 1 tracks are the same in samples 2 and 3 (GO 1.1318 V, 557.7 and 557.8 nA
at the end of the sample phase), but at the hold edge the held current steps to 562.7 nA in
sample 2 and to 539.7 nA in sample 3 (code 128), and to 553.1 nA in sample 11 (code 130): the
wobble at ff_hot is made at stage 1's hold edge.

Own check readout_law (`make readout-law CORNER=C`; I_OUT in nA, margins in codes):

| Corner | pH 4 | 5 | 6 | 7 | 8 | 9 | 10 | span | margin lo / hi | rel lo / hi | law err | readout supply |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 170.4 | 227.7 | 305.0 | 410.0 | 549.9 | 732.2 | 967.9 | 5.68 | 49.2 / 46.4 | 49.6 / 46.0 | 1.26 LSB | 13.50 uA |
| ss_cold | 117.1 | 163.0 | 227.2 | 317.5 | 442.3 | 610.7 | 836.1 | 7.14 | 14.6 / 59.9 | 33.5 / 41.0 | 1.69 LSB | 10.34 uA |
| ff_hot | 269.1 | 341.8 | 436.8 | 560.9 | 719.5 | 916.9 | 1158.1 | 4.30 | 91.3 / 29.8 | 67.8 / 53.3 | 0.96 LSB | 18.25 uA |

Crossings (once, outside CI; clamp bench):

| Case | Run | pm_deg pH 4 / 7 / 10 | ugf pH 4 | gain at 1 Hz, pH 4 |
|---|---|---|---|---|
| ff, 1.62 V, 70 C, low res | `signoff sim ... clamp --corner ff_hot --at vdd=1.62` | 87.7 / 89.5 / 90.3 | 1.21 MHz | 25.1 dB |
| ss, 1.62 V, 70 C, high res | `signoff sim ... clamp --corner ss_cold --at temp=70` | 89.6 / 91.0 / 92.6 | 0.75 MHz | 26.2 dB |
| ss, 0 C, 1.62 V, low res and cap | plain deck, header with res_low__cap_low (`runs/xres`) | 85.3 / 90.6 / 93.3 | 1.13 MHz | 30.0 dB |
| ff, 70 C, 1.98 V, high res and cap | plain deck, header with res_high__cap_high (`runs/xres`) | 86.7 / 90.4 / 91.6 | 0.83 MHz | 34.8 dB |

At 1.62 V and 70 C the loop gain at pH 4 falls to 25 .. 26 dB (35 dB at 1.8 V): a device of the
clamp is near the edge of saturation there (ISD - RFD still -4.9 and -7.5 mV).

### First cut (record)

Five-transistor OTA without boost, loop mirrors W/L 8/4. clamp_pm 69.1 / 66.3 / 73.8 degrees
(worst, pH 10) at tt / ss_cold / ff_hot, UGF at pH 10 0.90 / 0.61 / 1.28 MHz; readout_law margins
48.2 / 43.7 (tt), 14.6 / 57.2 (ss_cold), 89.8 / 27.3 (ff_hot), law error 1.17 / 1.57 / 0.92 LSB;
settling to 0.27 % after pH 9 -> 10 and 5 -> 4: 1057 / 779 ns (tt), 1587 / 1141 ns (ss_cold),
482 / 545 ns (ff_hot); supply 10.69 uA (19.2 uW) at tt.

### Not met / open

- transfer_step: 3 LSB at tt (met), 8 LSB at ss_cold (pH 6 -> 10), no figure at ff_hot (4 LSB at
  pH 4; two runs refused before the step). The 10 -> 4 direction is within 1 LSB at every corner;
  the 4 -> 10 direction is left with the minority branch: ISD's charge moves through CB at the
  minority current after the boost. Tried and dropped: a sink on ISD from the down boost (4 to
  8 % at 740 ns), a capacitive copy of ISD's slew current into PI (slower: its mirror starts from
  zero current), narrower dead zones (5:3, better at tt, worse at ss_cold), CB 9 to 16 um.
  What would remove it: drains whose common level does not move with pH (each drain held at a
  fixed offset from a pH-independent level rather than from SRC), so that ISD need not travel.
- 0.55 % within 740 ns: met for 10 -> 4 at every corner; 4 -> 10 gives 2.7 .. 4.0 %.
- Minority nodes above 30 fF (ISD and RFD 51 .. 57 fF, the square-root inputs 39 fF): unchanged;
  ISD now also carries the helper pairs' gates (two W/L 4/0.5 devices).
- Law error after two-point correction: 0.96 .. 1.69 LSB against +-0.5 LSB (unchanged causes:
  the pair's slope factor, the pfet copies of the branch currents, the divider).
- Mismatch of the readout is not simulated (no locked row); the boost's dead zone (25 and 35 mV)
  is several sigma of the helper pairs' offset (W/L 4/0.5, about 3 mV nfet, 5.5 mV pfet), and a
  boost that came on at the operating point would add transconductance at GO, not a DC error.

### Third cut: a 3.2 uA tail (DR16, R2-1) - tried, not in the cell

This cut was taken into the channel on 2026-12-23 and taken out again the same day: in the
clean-clone CI run of 15:53 UTC (commit 21f9dac, together with the squarer's PY at 1.5 PD) the
transfer bench refused pH 4 at ss_cold (codes 33 .. 35) and pH 5 at ff_hot (94 .. 96), where a
stage's input sat at a threshold (the residue step across thresholds, square_step and DR7). The
cell is the second cut; the readout_step bench keeps the 6 -> 10 step, gear and the cph_isq
include of this pass. With the second cut, readout_step at ss_cold gives 4 -> 10 -3.3 %,
6 -> 10 -10.2 %, 10 -> 4 -0.38 % (`make readout-step CORNER=ss_cold`, 2026-12-23).


What was left (second cut, exploratory deck `runs/x`, readout into a pfet diode, gear integration,
I_OUT at 3.69 us, 740 ns after the step, against its value at 6.9 us; schematic):

| Corner | 4 -> 10 | 5 -> 10 | 6 -> 10 | 10 -> 4 |
|---|---|---|---|---|
| tt | +4.07 % | +0.29 % | -2.22 % | +0.09 % |
| ss_cold | -3.72 % | -7.45 % | -10.42 % | -0.04 % |
| ff_hot | +2.69 % | - | +0.88 % | +0.02 % |

After the boost has brought GO within its dead zone, ISD still has to fall the part of its travel
that CB did not give it, and that part moves at the minority current. In the closed loop
(integrator gm_OTA / (s CC) into the ISD node, with CB across MCI) the characteristic equation is
(CB + C_ISD) s^2 + (gm_MCI + w_u CB) s + w_u gm_MCI = 0, w_u = gm_OTA / CC; at ss_cold, pH 10
(gm_MCI = 14.5 nA / 29 mV = 0.5 uS, CB 0.25 pF, C_ISD 57 fF, w_u = 2 pi 0.6 MHz) its roots are a
complex pair with a real part of 2.4e6 /s: about 425 ns, against 740 ns. Doubling the minority
current doubles gm_MCI and takes it to about 320 ns; 1 LSB of I_OUT is 4.4 % of I_IS (the fourth
root), so the first sample needs I_IS within about 8 %.

The changes:
- Tail from five to nine NB legs: the pair's tail is 3.2 uA (3.6 uA out of SRC with MVC's 400 nA),
  so the minority current is 29 nA at ss_cold, pH 10 (14.5 nA before). MCR and MCI W/L 4/0.5 and
  the diodes PR, PI W/L 6/1 keep the second cut's current density; the copies PRC, PIC stay W/L
  3/1, so each square root sees half the branch current, the range it had before. The ISFET bench
  model's majority current at pH 4 and 10 doubles: gm/ID 23.4 /V at 3.2 uA against 24.0 at 1.6 uA
  (dc sweep of the model, tt 27 C, VDS 0.3 V, `runs/isf`); the readout law improved (below).
- MVC W/L 1/4 to 1/6: with the 3.2 uA pair the drains sat about 30 mV lower, and after 10 -> 4 at
  ss_cold ISD dipped to 0.36 V, where the up boost's nfet pair had no headroom: GC crept up on the
  OTA's own 400 nA and the first sample was +3.3 % off. With L 6 the drains sit as before and
  10 -> 4 is -0.05 %.
- CB 11 x 11 to 11.75 x 11.75 um, from the sweep below (the worst first sample of tt 4 -> 10, too
  little coupling, against ss_cold 6 -> 10, too much).

Sweep (same deck; tail legs : CB side : CC side; I_OUT error at 740 ns, 4 -> 10 / 6 -> 10):

| Variant | tt | ss_cold | ff_hot |
|---|---|---|---|
| 5 : 8 : 20 | +22.6 / +5.6 % | +10.7 / +1.1 % | |
| 5 : 11 : 20 (second cut) | +4.1 / -2.2 % | -3.7 / -10.4 % | +2.7 / +0.9 % |
| 5 : 14 : 20 | -5.3 / -8.1 % | -14.1 / -17.1 % | |
| 5 : 11 : 14 (w_u x 2) | | -4.2 / -10.5 % | |
| 7 : 11 : 20 | +6.1 / +0.4 % | +0.0 / -6.0 % | +1.4 / +0.7 % |
| 9 : 11 : 20 | +5.8 / +1.4 % | +4.2 / -2.2 % (10 -> 4 +1.2 %) | |
| 9 : 12 : 20 | +4.1 / +0.5 % | +0.8 / -4.4 % (10 -> 4 +3.3 %) | +0.8 / +0.5 % |
| 9 : 11.75 : 20, MVC L 6 (chosen) | +4.37 / +0.69 % | +1.37 / -4.01 % | +0.73 / +0.44 % |
| 9 : 12.5 : 20, MVC L 6 | +2.6 / -0.2 % | -1.0 / -5.6 % | |

Every CB leaves 4 -> 10 and 6 -> 10 3.7 to 5.6 % apart: CB gives ISD a fixed share of GC's fall,
and the share each step needs differs. The chosen cell, all four steps (5 -> 10: +2.17 / -1.50 /
+0.55 %; 10 -> 4: +0.14 / -0.04 / +0.01 % at tt / ss_cold / ff_hot).

Looked at (ss_cold, 6 -> 10, the worst case; ISD, RFD, GC, GO, PI, S1O, MCI's and the ISFET's
currents): ISD is within 15 mV of RFD at the held edge and MCI's current within 4 % of its final
value (1 % of I_OUT), yet I_OUT is 4 % low: what is left at 740 ns is now the ISFET side's square
roots coming down to the new minority current (the node S1C at 14.5 nA: the half copy), not the
clamp. Full copies into sqrt1 (PRC, PIC W/L 6/1: A1 up to 570 nA, loop devices at IC 0.03 to
0.04) double that node's current: 4 -> 10 / 6 -> 10 +4.18 / +0.81 % (tt), +2.52 / -3.18 %
(ss_cold), +0.64 / +0.41 % (ff_hot), for 2.4 uA more at tt; not taken (0.8 % at the worst case,
and the loops' law unmeasured at that current).

Tried and dropped in this cut (same deck):
- A capacitor from RFD to ISD (CR, MIM 6 to 12 um), to let the REFET's majority current carry
  ISD down with RFD: it shorts the clamp's input at high frequency; 10 -> 4 went 42 % off at tt.
- A capacitor from SRC to ISD (CS, MIM 4 and 6 um), a share of ISD's fall in proportion to the
  step: less coupling where more was needed, +11 to +17 % at 4 -> 10.
- The down boost's copy x10 instead of x5: tt 4 -> 10 +3.75 % (from +4.37), ss_cold unchanged
  (-3.99 % at 6 -> 10); not taken.

### Results (third cut)

Runs of 2026-12-23, cells/cph_readout.spice of this cut (schematic readout, bias and clock
generator; stage extracted):

Row `clamp_pm` (`signoff sim signoff/cadphlog.toml clamp --corner C --out runs/so_clamp_C`):

| Corner | pm_deg pH 4 / 7 / 10 | ugf pH 4 / 10 | gain at 1 Hz | ISD - RFD (op) |
|---|---|---|---|---|
| tt | **87.2** / 90.7 / 91.4 | 1.02 / 0.93 MHz | 34.6 .. 35.2 dB | -1.6 .. +6.8 mV |
| ss_cold | **88.2** / 91.7 / 92.5 | 0.74 / 0.63 MHz | 31.7 .. 35.2 dB | -6.9 .. +2.3 mV |
| ff_hot | **87.2** / 89.7 / 88.9 | 1.39 / 1.28 MHz | 34.6 .. 35.0 dB | +3.5 .. +11.8 mV |

Own check readout_law (`make readout-law CORNER=C`; I_OUT in nA):

| Corner | pH 4 | 7 | 10 | margin lo / hi (codes) | law err | readout supply |
|---|---|---|---|---|---|---|
| tt | 173.1 | 409.8 | 953.2 | 50.6 / 47.8 | 1.06 LSB (1.26 before) | 15.13 uA (13.50) |
| ss_cold | 119.0 | 317.2 | 822.8 | 16.0 / 61.3 | 1.43 LSB (1.69) | 11.62 uA (10.34) |
| ff_hot | 273.1 | 560.9 | 1142.5 | 92.7 / 31.1 | 0.81 LSB (0.96) | 20.46 uA (18.25) |

Readout power at tt: 27.2 uW (budget 40 uW).

Row transfer_step through the channel, by hand with the extracted stage (the netlist of
`signoff extract signoff/cph_stage.toml cph_stage --to runs/ext` ahead of the leaf cells, the
header of channel.own_header; `python3 -m cadphlog.transfer --signoff --jobs 2 --ph 10 4 5 6 7 8 9`
with SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_VDD set to them; the pH order
leaves out the model check, a third process), runs `runs/tr_C`:

| Corner | codes pH 4 .. 10 | first code after the step (settled code of the far end) | step_err_lsb | err_lsb | power |
|---|---|---|---|---|---|
| tt | (56 .. 58), 81, 108, 134, 160, 185, 210 | 4: 214 (210), 5: 212, 6: 211; 7: 57 (56 .. 58), 8: 57, 9: 56, 10: 57 | no figure (pH 4 refused: codes 56, 56, 56, 56, 57, 58, 57; by hand 4 LSB, at 4 -> 10) | - | 247.5 uW |
| ss_cold | 34, 62, 89, 121, 150, 180, 207 | 4: 209 (207), 5: 204, 6: 202; 7: 33 (34), 8: 35, 9: 35, 10: 34 | **5** (9 before) | 2.67 (pH 6) | 175.1 uW |
| ff_hot | 74, 94, 118, 138, 160, 183, 203 | 4: 204 (203), 5: 203, 6: 203; 7: 74 (74), 8: 74, 9: 74, 10: 76 | **2, met** (3 before) | 1.5 (pH 5) | 348.8 uW |

At tt the pH 4 run's codes move between 56 and 58 before the step (the stage 3 input at its IL
threshold, as in the sign-off pending list); the step figures by hand use that spread. Every run's
cph_ctrl replay matched (0 mismatches).

Own check readout_step (`make readout-step CORNER=C`, readout into a real schematic stage 1, now
with gear and a 6 -> 10 step):

| Corner | 4 -> 10 | 6 -> 10 | 10 -> 4 |
|---|---|---|---|
| tt | +4.34 % (+3.92 LSB) | -0.08 % | -1.17 % (-1.08 LSB) |
| ss_cold | +1.65 % (+1.51 LSB) | -3.77 % (-3.55 LSB) | +0.15 % |
| ff_hot | +0.72 % (+0.66 LSB) | +0.44 % | -0.38 % |

(second cut, without gear or 6 -> 10: +3.96 / -3.03 / +2.66 % at 4 -> 10.) The bench had lost the
include of cph_isq (the stage's Isq array) and stopped with an unknown subcircuit; it has it now.

## ISFET and REFET models

Unchanged: nfet_01v8 W/L 48/0.6 in 4 fingers, body to SRC in the benches, ISFET with a series gate
source of 53 mV x (pH - 7). Pair ratio at tt: 56.9 at pH 4 and 1/56.8 at pH 10 (ln 4.04 per 3 pH
units; per unit 1.38 at the ends, 1.31 near pH 7).

## Benches

- `benches/clamp.sp` (row clamp_pm): the front end at its operating point with cph_bias and its
  eight other consumers, electrode at 0.9 V through 10 kohm and 10 pF, OUT into stage 1's input
  diode (pfet_01v8_lvt W/L 2/2). The loop is broken inside the readout: an AC current across the
  1 kohm resistor RGB between the OTA output GO and the cascode gate GC is a series voltage source
  in Norton form (the bench names the nets xr.go and xr.gc, as ngspice names a subcircuit's nets);
  T = -V(GO)/V(GC); prints pm_deg, ugf_hz, gain_db and the clamp's ISD - RFD at the operating
  point. GC now drives MCI's gate and the bootstrap capacitor CB, so the voltage-only method has a
  loading error of 1.4 to 4.2 % at the UGF; it reads the margin 1 to 5 degrees low (clamp_full).
  The method needs the schematic's net names: an extracted readout must keep GO and GC.
- `benches/clamp_full.sp` (own check): the same break, run twice (series voltage, then a shunt
  current into GC) and combined by Middlebrook's formula T = (Tv Ti - 1)/(Tv + Ti + 2), which holds
  whatever loads GC; prints pm_deg_phP, ugf_hz_phP and load_pct_phP (|Tv/Ti| at the UGF) at pH 4,
  7 and 10.
- `benches/startup.sp` (row startup): supply ramp 0 V to {vdd} in 100 us through 1 ohm with 100 pF,
  ten consumer diodes each behind a 0 V meter; prints iref_na (IB10 at 150 us), iref_min_na,
  vdd_end_v; stops with an error if the transient ends early.
- `benches/readout_law.sp` (own check): pH 4 .. 10 by alterparam and reset, an .op each; each
  point must raise I_OUT by 15 % or the run fails (a failed .op keeps old values).
- `benches/readout_step.sp` (own check): the front end into a real cph_stage (stage 1, clocked
  by cph_clkgen from the 1 MHz bench clock through 1 kohm; its residue into a pfet diode). The
  ISFET steps pH 4 -> 10, 6 -> 10 and 10 -> 4 at 2.95 us, a quarter period after a falling clock edge, as
  the transfer bench does; the held current of the stage's copier leg (MLS) is read in the middle
  of the hold phases: the first sample after the step against the settled one, in % and in LSB;
  the drift between the last two holds shows that the reference has settled; a step that does not
  move the held current 3x stops the run. (The first version stepped 9 -> 10 and 5 -> 4 into a
  diode and timed the settling to 0.27 %.)

## Failures

- Readout clamp lost at ss_cold, pH 4 and 5 (ISD 0.73 V against RFD 0.89 V, the OTA output at
  VDD). Cause: the branch pfet diodes narrowed to W/L 1/2 (for the copies' accuracy) needed 0.89 V
  of VSG at 1.34 uA, which left MCI no drain-source voltage. Fix: W/L 3/1 diodes, a smaller
  cascode (W/L 4: its VGS, and so the drains, 20 mV lower) and the cascode-bias diode back to
  W/L 1/4; margin now 0.13 V at ss_cold, pH 4.
- OTA tail node at 0.04 V at ss_cold, pH 8 .. 10 (tail leg out of saturation). Cause: the drains
  at 0.49 V and the pair's VGS. Fix: pair W/L 8/0.5 (same gate area as 4/1, 40 mV less VGS).
- I_OUT 14 .. 24 % above I_C A2/B2 at ff_hot with the divider at L = 0.5. Cause: the divider's
  input device drains at 1.0 V against the output's at about 1.5 V; the threshold shift with
  drain voltage does not cancel in the loop. Fix: divider at L = 1, output cascode MDK.
- Readout law bowed by 2.3 LSB at tt (pH 8 high). Cause: MDO's drain followed stage 1's IN
  (1.32 .. 1.15 V), and the divider's X and Z devices (W/L 8) left weak inversion at 400 nA. Fix:
  cascode MDK (gate VCAS) and X, Z at W/L 16: 1.17 LSB. Longer loop L (1 um) and longer branch
  copies (W/L 6/2) were tried and did not move the figure; they were dropped.
- First startup bench: ngspice refused `all` as a vector name (a reserved word). Renamed.
- Slew boost sensed from the OTA's own mirror (copies of MA1's current on D1) came on 200 ns
  after the step at tt. Cause: when MA1 turns off, D1 rises only as fast as its diode's current
  decays.
  Fix: separate helper pairs whose drains feed the rectifiers directly.
- A boost mirror diode left alone when the boost ended sank a 1/t tail (about C n UT / t, 1.5 nA
  at 1 us) from ISD: I_OUT 3 % off 2 us after the step. Fix: every rectifier node is held off by
  its threshold current, so no diode node is left floating (a bleed first, then the threshold).
- Boost far weaker than sized at ss_cold (46 nA of rectified excess against about 160 nA, and a
  copy ratio well under its W ratio). Cause: tail and threshold from devices of different finger
  width (W 6 against the 4 um unit) gave 1.08 instead of 1.33, and 0.5 um against 5 um copy
  fingers. Fix: whole units of the bias devices' own fingers, 1 um copy fingers.
- Clamp 100 mV off (ISD above RFD) and UGF 2 to 4 MHz at ff_hot. Cause: the up boost's
  pfet_01v8_lvt copy at L 0.35 leaked 0.5 uA into GO with 15 mV of VSG at 70 C (L 0.7 still
  94 nA). Fix: pfet_01v8 for that diode and copy.
- A sink on ISD driven by the down boost left ISD lagging or leading GC, so PI starved or surged
  for the whole slew: 4 to 8 % at 740 ns after 4 -> 10. Replaced by the bootstrap capacitor CB.
- With CB, a partial step (pH 6 -> 10) over-couples at ss_cold: -8.6 % at 740 ns, -8 LSB in the
  channel. Cause: CB fixes the ratio of ISD's fall to GC's fall, and that ratio suits only some
  steps; the rest relaxes at the minority current. Open (transfer_step).

## cph_bias: equations and corner figures

```
cph_bias: weak-inversion beta-multiplier current reference with start-up and ten
cascoded nfet outputs (the channel's one reference).
  I = n UT ln(K) / R, K = 8 (MN2 against MN1), R = 4 x res_high_po_0p35 in series;
  400 nA at tt 27 C; every weak-inversion gm made from it is ln(K)/R.
Ports:
  VDD, VSS   supply.
  IB1..IB10  outputs; each SINKS 400 nA (tt) out of a pfet diode in its consumer
             (node at VDD - |VGS,p|, 0.5 V .. 1.3 V); cascoded, so its current is
             held while that node moves.
Bias needs: none (self-biased); starts from a slow supply ramp through MS1..MS3.
Sizes from tt 27 C kit sweeps (VDS 0.3 V); the project's tables (make tables) agree: nfet_01v8
tt n 1.44, Ispec 1.17 uA/sq, gm/ID at most 26.8 /V (ss 29.5, ff 23.4). Corners (.op, final):
IB 398 nA tt, 326 nA ss_cold, 516 nA ff_hot; MN1 gm/ID 23.4, 25.5, 20.7 /V (88 % of the
weak-inversion maximum at ff_hot).
  nfet_01v8 W/L 8/1: gm/ID 23.5 /V at 400 nA (max 27.1), n 1.43 at 10 nA .. 1.65 at 400 nA.
  nfet_01v8 W/L 64/1 (nf 8): gm/ID 25.3 /V at 400 nA, so MN2 stays in weak inversion.
```

## cph_readout: the law, ports and loop sizing

```
cph_readout: ISFET/REFET readout. A five-transistor OTA clamp holds the ISFET and REFET drains
equal; nfet translinear loops take the fourth root of each branch current, then divide:
  I_OUT = I_C (I_RE / I_IS)^(1/4),  I_C = 400 nA,  I_IS / I_RE = exp(-53 mV (pH - 7) / (n UT)).
The clamp OTA is slew-boosted by two rectifying helper pairs (off at the operating point).
Ports:
  VDD, VSS  supply.
  ISD       ISFET drain (the ISFET's current flows out of this port into the ISFET).
  RFD       REFET drain (likewise).
  SRC       shared source of the ISFET and REFET; this cell sinks 2.0 uA from it: the 1.6 uA
            pair tail plus the 400 nA of the cascode-bias diode MVC, which enters SRC here.
  IB1, IB2  bias inputs: each is a pfet_01v8_lvt diode (W 1.68 L 2) from which cph_bias SINKS
            400 nA (channel convention). IB1 feeds the tail and the clamp, IB2 the loops.
  OUT       SINKS I_OUT from stage 1's IN (a pfet storage diode there), through cascode MDK.
Loops, each two gate-source drops high; every loop device is nfet_01v8 with one finger width
and L per loop (4 um / 0.5 um in the square roots, 8 um / 1 um in the divider) so that a loop's
devices share one threshold; the top devices sit in isolated p-wells with body on source, so a
loop reads VGS1 + VGS2 = VGS3 + VGS4 in weak inversion with one n:
  sqrt1:   A1^2 = I_RE x 400 nA x (16 x 16)/(64 x 16) = I_RE x 100 nA   (A1 30 .. 400 nA)
  sqrt2:   A2^2 = A1 x 400 nA                                           (A2 110 .. 400 nA)
  divide:  I_OUT x B2 x 64 x 16 = A2 x I_C x 16 x 64                    (I_OUT 110 nA .. 1.2 uA)
  B1, B2 likewise from I_IS. Internal loop currents stay within 30 nA .. 400 nA (tt).
Sizes from the project's gm/ID tables (make tables: build/tables/summary.csv, W/L 4/2, |VDS| 0.6 V):
  nfet_01v8 tt: n 1.44, Ispec 1.17 uA/sq (ss 1.02, ff 1.38); VGS 0.525 V at 100 nA/sq (ss 0.565).
  nfet_01v8_lvt ss: VGS 0.454 V at 100 nA/sq, 0.11 V below nfet_01v8 (cascodes, OTA pair:
  headroom at 1.62 V).
  pfet_01v8_lvt ss: VGS 0.593 V at 100 nA/sq, 0.824 V at 1.6 uA/sq; Ispec 30 .. 130 nA/sq.
  A loop device's departure from the exponential law grows about as sqrt(IC), IC = I/(Ispec W/L):
  kept at IC 0.03 or less at the largest current of each device (0.016 for MDO at 1.2 uA).
```

## cph_clkgen: the generator and its delay

```
cph_clkgen: non-overlapping two-phase clock from the bench clock, kit standard cells and a kit RC delay.
PH1 is high while CLK is high, PH2 while CLK is low; PH1B and PH2B are their complements.
Cross-coupled NAND generator: a phase may rise only after the other phase's NAND output has been high
(that phase off) for one delay, so the non-overlap gap is one delay plus a NAND and a driver.
Delay: clkbuf_1 -> res_high_po_0p35 (L 63 um, 180 squares, about 59 kohm at 325 ohm/sq, with its end resistance) -> MIM cap
10 x 10 um (about 200 fF) -> clkbuf_1; the gap is 9.3 ns at tt (13.0 ns ss_cold, 7.2 ns ff_hot, schematic, bench clkgen), +14 % / -15 % with the resistor
corner and about +-10 % with the cap corner, so the gap stays within 5 .. 15 ns at every corner.
(A chain of 22 dlygate4sd3_1 did the same with 350 more transistors, a quarter of the whole
channel's devices, and slowed every channel run by about that share.)
Outputs: PH1 = clkinv_4 of the NAND output, PH1B = clkbuf_4 of it (likewise PH2, PH2B), sized for about
100 fF each (4 stages of copier switches and latch GATE pins) with edges under about 2 ns.
Port order of kit cells as in sky130_fd_sc_hd.spice, e.g. nand2_1: A B VGND VNB VPB VPWR Y.
Wire loads: 5 fF per port, 2 fF per internal net (estimates, C to VSS).
```
