# Design notes: front end (cph_bias, cph_readout, ISFET and REFET models)

Every figure on this page is **schematic** (cells as hand-written netlists, junction areas and
estimated wire loads, kit models), from runs made on 2026-12-22. Locked rows come from
`signoff sim signoff/cadphlog.toml clamp --corner C` and `... startup --corner C` (C = tt,
ss_cold, ff_hot). The own checks `benches/readout_law.sp` and `benches/readout_step.sp` are plain
ngspice decks, not in the sign-off configuration; they were run with the kit's `.lib` sections
rebuilt for the locked corners (tt 27 C 1.8 V; ss with high resistors and capacitors, 0 C,
1.62 V; ff with low resistors and capacitors, 70 C, 1.98 V).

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

Ports as planned. Directions: ISD and RFD carry the ISFET's and REFET's drain currents out of the
cell; SRC: the cell sinks 2.0 uA (1.6 uA tail for the pair plus 400 nA from the cascode-bias
diode MVC, which hangs between VCAS and SRC); IB1, IB2: pfet_01v8_lvt diodes W 1.68 L 2 from
which cph_bias sinks 400 nA each; OUT sinks I_OUT from stage 1's IN.

Structure (62 devices):
- Tail: five 400 nA legs (nfet W/L 4/4) of a diode fed from IB1; SRC sits at 0.37 .. 0.61 V.
- Drains: REFET through an nfet_01v8_lvt cascode MCR whose gate VCAS = V(SRC) + VGS(MVC); ISFET
  through MCI, whose gate the clamp drives. Above each, a pfet_01v8_lvt diode (PR, PI) and a copy
  into the loops.
- Clamp: five-transistor OTA (nfet_01v8_lvt pair W/L 8/0.5, pfet_01v8_lvt mirror, 400 nA tail),
  + input RFD, - input ISD, output GO with a 0.8 pF MIM cap, then 1 kohm of poly (RGB) to MCI's
  gate. ISD = RFD within 12 mV at every corner and pH (the OTA's systematic offset).
- Loops (each two gate-source drops, top devices in isolated p-wells):
  sqrt1 A1^2 = I x 100 nA, sqrt2 A2^2 = A1 x 400 nA for each branch, divider
  I_OUT = I_C A2/B2; pfet_01v8_lvt mirrors (W/L 8/4) turn each loop output into the next input;
  B2 is turned twice (pfet, then nfet W/L 4/4) to be sunk from the divider; MDK cascodes MDO.
- "Constant" drains: the clamp makes the drains equal; their common level follows VCAS minus
  MCR's VGS, so it moves 0.3 V from pH 4 to 10 (tt: 0.86 .. 0.54 V). With equal drains the pair's
  ratio does not depend on that level.

### Results

Row `clamp_pm` (loop gain by Middlebrook voltage injection across RGB, `.ac` 1 Hz .. 1 GHz):

| Corner | pm_deg pH 4 | pH 7 | pH 10 | ugf (pH 10) | gain at 1 Hz |
|---|---|---|---|---|---|
| tt | 85.8 | 87.6 | 69.1 | 0.90 MHz | 34.5 .. 35.2 dB |
| ss_cold | 86.8 | 88.4 | 66.3 | 0.61 MHz | 31.2 .. 35.1 dB |
| ff_hot | 85.4 | 86.8 | 73.8 | 1.28 MHz | 34.6 .. 35.0 dB |

pH 10 is the worst: the ISFET is the minority device there and the pole at ISD is lowest.

Own check readout_law (I_OUT in nA; margins in codes, 1 code = 1.09 %; "rel" is against the
range scaled by the bias current, 100 nA x IB/400 nA to 1.6 uA x IB/400 nA, since every
reference in the channel follows cph_bias; law error: worst distance of log I_OUT from the line
through pH 4 and pH 10, in codes):

| Corner | pH 4 | 5 | 6 | 7 | 8 | 9 | 10 | span | margin lo / hi | rel lo / hi | law err |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 168.7 | 227.0 | 306.0 | 413.6 | 558.1 | 747.9 | 996.0 | 5.90 | 48.2 / 43.7 | 48.6 / 43.3 | 1.17 LSB |
| ss_cold | 117.1 | 163.8 | 229.3 | 321.8 | 450.4 | 625.1 | 861.0 | 7.35 | 14.6 / 57.2 | 33.4 / 38.3 | 1.57 LSB |
| ff_hot | 264.6 | 338.8 | 436.2 | 563.8 | 728.1 | 934.7 | 1189.9 | 4.50 | 89.8 / 27.3 | 66.3 / 50.8 | 0.92 LSB |

Own check readout_step (electrode unchanged, the ISFET's series source stepped by 53 mV in
10 ns; time to stay within 0.27 % of the final I_OUT):

| Corner | pH 9 -> 10 | pH 5 -> 4 |
|---|---|---|
| tt | 1057 ns | 779 ns |
| ss_cold | 1587 ns | 1141 ns |
| ff_hot | 482 ns | 545 ns |

Supply at tt, pH 7: cph_readout 10.69 uA (19.2 uW, budget 30 uW), including its two bias diodes
(0.8 uA); I_OUT itself (0.41 uA) comes from stage 1's copier. cph_bias 1.28 uA (2.3 uW).

Minority-branch node capacitance (ss_cold, from the node admittance at 50 MHz, devices and wire
loads included): PI 17 fF and PR 17 fF; the square-root input nodes S1C and R1C 39 fF;
ISD 57 fF and RFD 51 fF.

### Not met / open

- Minority nodes above 30 fF: ISD and RFD (51 .. 57 fF; about half is the ISFET/REFET model's
  own drain, W 48 um with its gate overlap; halving the model's width gave 40 fF) and the
  square-root inputs (39 fF, the W/L 16 top devices' gates). The clamp margin holds (66 deg and
  more) and the steps settle in 1.6 us at ss_cold, but the 30 fF figure is not met.
- Law error after two-point correction: 0.9 .. 1.6 LSB against the +-0.5 LSB budget. About
  +-0.87 LSB of it is the pair itself (the slope factor of the ISFET/REFET changes between the
  minority and the majority current, so the fourth root of their ratio is S-shaped in pH); the rest
  is the pfet copies of the branch currents (their drains sit 0.4 .. 0.55 V from the diodes', a
  +23 % error at 30 nA against +2 % at 1.6 uA) and the divider's bow. Next: copies with equal
  drain voltages (a cascode held at the diode's level), then the divider's remaining bow.
- Span 4.5 (ff_hot) .. 7.35 (ss_cold), 5.9 at tt: the loops give an exponent of about 0.24 (each
  square root 0.485 .. 0.49) and the copy errors narrow it further; the plan expects 6.8 .. 8.3 at
  27 C. The codes per pH fall in proportion; the margins stay above 10 codes.
- Absolute margin at ss_cold, pH 4: 14.6 codes against 100 nA (33 against the bias-scaled range).
- Mismatch of the readout is not simulated (no locked row). Expected gain error from the pfet
  copies (W/L 3/1, sigma VT 6.3 mV a device) is several percent at the minority current.
- Settling at ss_cold (1.6 us) is longer than one conversion; the plan's transfer runs start
  from each pH's operating point, so this bounds only how fast a sensor array may be scanned.

## ISFET and REFET models

Unchanged: nfet_01v8 W/L 48/0.6 in 4 fingers, body to SRC in the benches, ISFET with a series gate
source of 53 mV x (pH - 7). Pair ratio at tt: 56.9 at pH 4 and 1/56.8 at pH 10 (ln 4.04 per 3 pH
units; per unit 1.38 at the ends, 1.31 near pH 7).

## Benches

- `benches/clamp.sp` (row clamp_pm): the front end at its operating point with cph_bias and its
  eight other consumers, electrode at 0.9 V through 10 kohm and 10 pF, OUT into stage 1's input
  diode (pfet_01v8_lvt W/L 2/2). The loop is broken inside the readout: an AC current across the
  1 kohm resistor RGB between the OTA output GO and the cascode gate GC is a series voltage source
  in Norton form (the bench names the nets xr.go and xr.gc, as ngspice names a subcircuit's nets).
  GC drives only MCI's gate, so T = -V(GO)/V(GC); prints pm_deg, ugf_hz, gain_db and the clamp's
  ISD - RFD at the operating point. The method needs the schematic's net names: an extracted
  readout must keep GO and GC.
- `benches/startup.sp` (row startup): supply ramp 0 V to {vdd} in 100 us through 1 ohm with 100 pF,
  ten consumer diodes each behind a 0 V meter; prints iref_na (IB10 at 150 us), iref_min_na,
  vdd_end_v; stops with an error if the transient ends early.
- `benches/readout_law.sp` (own check): pH 4 .. 10 by alterparam and reset, an .op each; each
  point must raise I_OUT by 15 % or the run fails (a failed .op keeps old values).
- `benches/readout_step.sp` (own check): two transients of 20 us, steps at 2 us; prints the drift
  over the last 2 us so that the final value's standing can be judged (0.03 % or less).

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
