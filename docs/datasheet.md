# cadphlog datasheet: logarithmic ISFET pH readout channel, SKY130, 1.8 V

## What it is

cadphlog turns the drain current of an ISFET/REFET pair into an 8-bit code linear in pH, one code
every microsecond (1 MS/s), so that one channel can scan a sensor array. A voltage-clamped
readout makes a current exponential in pH (about 140 nA at pH 4 to 1.1 uA at pH 10 at typical),
and an eight-stage current-mode logarithmic pipeline, 1.5 bits a stage, converts its logarithm:
each stage holds its current in a current copier, compares it with IL = 300 nA and IH = 600 nA,
and squares it in a weak-inversion MOS translinear loop against Isq = 100, 400 or 1600 nA. The
conversion control cph_ctrl (synthesisable SystemVerilog) aligns the eight staggered digit pairs
of a sample into one code with a valid strobe.

Everything analog is transistors of the sky130A kit in hand-written ngspice netlists (cells/). One
stage (copier, squarer, two comparators, Isq array, digit flip-flops, switches) is drawn
(layout/cph_layout.py) and its extraction stands in all eight places of every whole-channel run.
The ISFET and REFET are bench models (models/), not part of the IP.

## Block diagram

```
 electrode --10 kohm, 10 pF--> ISFET/REFET gates (bench models)
 ISFET/REFET --ISD, RFD, SRC--> cph_readout --I_OUT = 400 nA (I_RE/I_IS)^(1/4)--> stage 1 IN
 cph_bias: 400 nA copies to the readout and each stage (weak-inversion beta multiplier)
 CLK --> cph_clkgen --> PH1, PH1B, PH2, PH2B (non-overlapping; odd stages sample on PH1)
 stage 1 -> stage 2 -> ... -> stage 8 -> dummy load        (cph_pipeline, cph_stage drawn)
 D1_0 .. D8_1 (thermometer pairs, d_k = Dk_0 + Dk_1) --> cph_ctrl --> code[7:0], valid
```

## Pins

Analog channel, cph_channel (cells/cph_channel.spice):

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| CLK | in | conversion clock, 1 MHz, 50 % duty; PH1 (odd stages sample) while high |
| ISD, RFD | in (current) | ISFET and REFET drains, held equal by the readout's clamp |
| SRC | in (current) | the sensors' shared source; the readout sinks the 1.6 uA tail here |
| D1_0 .. D8_1 | out | stage k's captured comparator outputs: Dk_0 = [I >= IL], Dk_1 = [I >= IH]; change once a conversion just after stage k's sample phase ends, hold a whole period |

Conversion control, cph_ctrl (rtl/cph_ctrl.sv):

| Pin | Direction | Function |
|---|---|---|
| clk | in | the same clock as CLK |
| rst_n | in | asynchronous reset, active low |
| d[8:1][1:0] | in | {Dk_1, Dk_0} of stage k |
| code[7:0] | out | code = (sum_k (Dk_0 + Dk_1) 2^(8-k) + 1) / 2, one a clock |
| valid | out | low after reset until the pipeline has filled, and for a sample with a refused pair (Dk_1 high, Dk_0 low) |

## Operating conditions

| Parameter | Min | Typ | Max |
|---|---|---|---|
| Supply VDD | 1.62 V | 1.8 V | 1.98 V |
| Temperature | 0 C | 27 C | 70 C |
| Clock | | 1 MHz | |
| Signal current into stage 1 (code 0 to 255) | | 100 nA to 1.6 uA | |
| pH range | 4 | | 10 |

The ISFET bench model is an nfet_01v8 W/L 48/0.6 in 4 fingers whose threshold moves 53 mV a pH
unit (models/cph_isfet.spice), in deep weak inversion at the 1.6 uA tail; the REFET is the same
device without the pH source. The electrode is driven at 0.9 V through 10 kohm and 10 pF.

## Conventions of the tables

"model": the real-number model rtl/cph_pipeline_model.sv with parameters from block runs at the
corner; "schematic": hand-written netlists with junction areas and estimated wire loads;
"extracted": the drawn cells as Magic extracts them (capacitance only). Corners: tt (typical,
1.8 V, 27 C), ss_cold (slow, 1.62 V, 0 C, high R and C), ff_hot (fast, 1.98 V, 70 C, low R and C).

## Timing

Edges are counted from the first rising CLK edge E0. Stage k samples sample n in half period
2n + k - 1 (odd stages while CLK is high) and its two kit flip-flops (dfxtp_1, clocked by the end of
its sample phase) capture Dk_0 and Dk_1 at E(2n+k); they hold a whole period. cph_ctrl reads odd
stages on rising edges and even stages on falling edges, the middle of each window, and registers
the code of sample n on E(2n+12), six clock periods after stage 1 starts to sample it; one code a
clock after that. valid is low for the first six rising edges after rst_n rises.

| Parameter | Value | Source |
|---|---|---|
| Conversion rate | 1 MS/s (clock 1 MHz) | specification |
| Latency, sample to code | 6 clock periods | rtl/cph_ctrl.sv, ctrl bench |
| Non-overlap gaps PH1/PH2 | rows clock_gap_rise, clock_gap_fall below | clkgen bench, schematic |
| Digit change after its capture edge | 0.68 to 2.25 ns (ff_hot to ss_cold, 5 to 50 fF) | benches/digit_delay.sp, schematic |
| Control timing, 5 % derate | rows flow_* below (slack at slow and fast) | flow bench, routed |

## Characteristics

Every row of the specification (signoff/cadphlog.limits.toml) and of the project (signoff/cadphlog.toml, signoff/cph_stage.toml), from run CI: `HOME=$(mktemp -d) bash .ci/run` in a fresh clone of main, 2026-12-24 01:40 to 02:27 UTC (commit 67a864a, exit 0), from which the table and plots were made. The table is printed by `python3 docs/datasheet_table.py` from that run's values.csv files: least and greatest over the corners (and samples) the row is judged at, the typical corner alone where it has one figure; the cph_stage rows are judged at a fourth corner too, ff_hot_rhigh (fast, 1.98 V, 70 C, high R and C). From the run's transfer logs (channel decks integrating with gear): every pH run settles at every corner; codes 55, 80, 107, 134, 160, 187, 211 at tt (2 LSB), 33, 63, 90, 123, 151, 180, 208 at ss_cold (2.5 LSB), 72, 93, 118, 138, 160, 183, 204 at ff_hot (2 LSB); transfer_step 4 / 9 / 3 LSB; model against transistors 3 LSB at tt; rejection 0 / 0 / 1 LSB; ctrl_replay 0 at every corner (README, signoff/pending). Power at ss_cold and ff_hot (not judged): 178 and 352 uW.

| Row | What | Limit | Least | Typ (tt) | Greatest | Unit | Netlist | Status |
|---|---|---|---|---|---|---|---|---|
| transfer_tt | Channel converts at typical: worst code error, pH 4 to 10 in unit steps, 1 MS/s, after two-point correction | <= 3 | 2 | 2 | 2 | LSB | extracted stages | met |
| transfer | Transfer at 1 MS/s, pH 4 to 10 in unit steps, stages extracted: worst code error after two-point correction from the pH 4 and pH 10 codes | <= 3 | 2 | 2 | 2.5 | LSB | extracted stages | met |
| rejection | A 20 mV step of the reference electrode at pH 7 (both signs): code shift once settled | <= 1 | 0 | 0 | 1 | LSB | extracted stages | met |
| power | Supply power of the whole channel converting at 1 MS/s, worst pH point | <= 360 | 241.1 | 241.1 | 241.1 | uW | extracted stages | met |
| model_agreement | Model codes against transistor codes at the seven pH points, worst difference | <= 2 | 3 | 3 | 3 | LSB | model against extracted stages | missed |
| decision | Comparator extracted, no mismatch: correct decision at +1% and at -1% of its reference current, slower of the two | <= 100 | 1000 | 1000 | 1000 | ns | extracted | missed |
| offset | Comparator offset in % of its reference current, mismatch at typical, mean +- 3 sigma, before any trim | -8 .. 8 | -4.212 |  | 4.042 | % | extracted | met |
| square | Squarer extracted: output within 3% of Iin^2/Iref, output over 100 nA to 1.6 uA | <= 3 | 4.377 | 4.571 | 8.02 | % | extracted | missed |
| square_mismatch | Squarer with mismatch at typical: every sample within 3% of Iin^2/Iref, output over 100 nA to 1.6 uA | <= 3 | 3.32 |  | 9.189 | % | extracted | missed |
| clamp_pm | Readout clamp loop phase margin, at pH 4, 7 and 10 | >= 55 | 84.59 |  | 94.56 | deg | schematic | met |
| startup | Reference current (400 nA nominal) at the end of a slow supply ramp from 0 V, at both temperature ends | >= 200 | 325.9 |  | 515.9 | nA | schematic | met |
| dnl_max | Model DNL, highest, over the 256 codes, parameters from block runs at the corner | <= 1 | 0.3335 | 0.3335 | 0.3718 | LSB | model | met |
| dnl_min | Model DNL, lowest | >= -1 | -1 | -1 | -1 | LSB | model | met |
| missing_codes | Model: codes never produced over a fine input ramp | <= 0 | 2 | 2 | 7 |  | model | missed |
| ctrl_bench | Self-checking bench of the conversion control around the pipeline model: mismatched codes or strobes | <= 0 | 0 | 0 | 0 |  | RTL, Icarus | met |
| ctrl_coverage | Codes the control bench compared | >= 256 | 256 | 256 | 256 |  | RTL, Icarus | met |
| ctrl_reset | Unknown (x or z) outputs after reset in Icarus | <= 0 | 0 | 0 | 0 |  | RTL, Icarus | met |
| flow_setup_slow | Conversion control after the stock flow: setup slack, slow corner | >= 0 | 487.5 | 487.5 | 487.5 | ns | routed, OpenROAD | met |
| flow_hold_slow | Hold slack, slow corner | >= 0 | 0.5691 | 0.5691 | 0.5691 | ns | routed, OpenROAD | met |
| flow_setup_fast | Setup slack, fast corner | >= 0 | 488.8 | 488.8 | 488.8 | ns | routed, OpenROAD | met |
| flow_hold_fast | Hold slack, fast corner | >= 0 | 0.0967 | 0.0967 | 0.0967 | ns | routed, OpenROAD | met |
| flow_violations | Routing and DRC violations of the routed control block | <= 0 | 0 | 0 | 0 |  | routed, OpenROAD | met |
| transfer_2msps | Stretch: transfer at 2 MS/s at typical | <= 3 | 2.667 | 2.667 | 2.667 | LSB | extracted stages | met (stretch) |
| transfer_2lsb | Stretch: transfer within 2 LSB at every corner | <= 2 | 2 | 2 | 2.5 | LSB | extracted stages | missed (stretch) |
| transfer_step | First code after a pH step to the far end of the range (4 to 10, 10 to 4 and the others), against that pH's settled code: a channel that scans an array sees a new pH every sample | <= 3 | 3 | 4 | 9 | LSB | extracted stages | missed |
| ctrl_replay | Each transfer run's clock and sixteen digit waveforms replayed into cph_ctrl in Icarus: samples whose code or valid differs from the Python extraction (a sample the extraction refuses as unstable counts) | <= 0 | 0 | 0 | 0 |  | extracted stages | met |
| clock_gap_rise | Non-overlap gap from PH2 falling to PH1 rising, 1 MHz bench clock through 1 kohm, 100 fF loads | 5 .. 15 | 7.172 | 9.334 | 13.03 | ns | schematic | met |
| clock_gap_fall | Non-overlap gap from PH1 falling to PH2 rising | 5 .. 15 | 7.173 | 9.333 | 13.03 | ns | schematic | met |
| isq_ratio_lo | Isq ratio 400/100 of the stage's legs (cph_isq), no mismatch: within 0.5 % of 4 | 3.98 .. 4.02 | 3.999 | 4 | 4 |  | extracted | met |
| isq_ratio_hi | Isq ratio 1600/400 of the stage's legs, no mismatch: within 0.5 % of 4 | 3.98 .. 4.02 | 4 | 4 | 4 |  | extracted | met |
| isq_ratio_lo_sigma | Isq ratio 400/100 with mismatch at typical, 30 fixed-seed samples: sigma/mean at most 0.25 % | <= 0.0025 | 0.002384 |  | 0.002384 |  | extracted | met |
| isq_ratio_hi_sigma | Isq ratio 1600/400 with mismatch at typical, 30 fixed-seed samples: sigma/mean at most 0.25 % | <= 0.0025 | 0.001183 |  | 0.001183 |  | extracted | met |
| isq_dnl_max | Isq legs with mismatch at typical, 30 fixed-seed samples: each sample's two ratios in the pipeline model (IL, IH, copier and squarer law ideal), highest DNL over a fine ramp (DR20) | <= 1 | 0.01562 |  | 0.1438 | LSB | model | met |
| isq_dnl_min | The same, lowest DNL | >= -1 | -0.1416 |  | -0.01466 | LSB | model | met |
| isq_missing_codes | The same: codes never produced | <= 0 | 0 |  | 0 |  | model | met |
| square_step | Residue step across each threshold from the squarer: IOUT at Isq and at 4 Isq for the same IIN (IIN 280 nA: Isq 100 and 400 nA; 560 nA: 400 nA and 1.6 uA), times the measured IREF ratio, against 1 (DR17; the Isq legs' own ratio is row isq_ratio_*) | <= 1.5 | 2.428 | 2.847 | 4.562 | % | extracted | missed |
| stage_settle | One stage extracted, at 1 MS/s with its real copier, clock edges and digits, the next copier as load: residue at the end of hold against its settled value, after Isq steps of 16:1 (80 nA <-> 1.3 uA) and 4:1 (400 nA <-> 1.3 uA) | <= 0.3 | 0.2154 | 0.2154 | 0.5845 | % | extracted | missed |
| stage_digits | The drawn stage as stage 1 with its real bias and clock generator at 1 MS/s, inputs (x IB/400 nA) through 100 .. 550 nA after a high sample and steady, 410 .. 900 nA after a low one: how far the residue of each captured digit leaves Imin .. 16 Imin (Imin = IB/4), beyond what any digit leaves; 0 when the redundancy absorbs it | <= 0 | 0 | 0 | 0 | % | extracted stage (bias, clock generator schematic) | met |
| stage_power | Supply power of one stage extracted (copier, squarer, comparators, latches, Isq legs, local bias) at 1 MS/s, input alternating 80 nA and 1.3 uA | <= 33 | 29.46 | 29.46 | 29.46 | uW | extracted | met |

## Curves and layout

![transfer curve](transfer.png)

Transfer curve at the three corners (extracted stages; made by `python3 docs/plots.py` from run CI); pH points whose runs were refused are left out and named in the legend.

![model DNL](dnl.png)

DNL of the model at tt and ss_cold, parameters from the block runs of run CI (the dnl bench's dnl.csv; model). The missing codes (DNL -1) are row missing_codes.

![the drawn stage](cph_stage.png)

The drawn stage (layout/plot.py from `make layout`): copier, squarer, two comparators, the Isq
array, digit flip-flops and switches, 160 x 524 um (about 0.084 mm^2; the plan's first estimate
was 0.015 mm^2). The control after the stock flow: 273 cells, 3,039 um^2 of cells in a 6,907 um^2
core (flow bench). Power of the control from the flow's report at its default activity: 5.2 uW
slow, 7.7 uW fast, stated apart from the channel's row `power`.

## What is not met

signoff/pending lists every row not met, with its best figure and cause; in short: the
comparator decides in 64 to 219 ns at tt once its gain nodes are drawn short, but not within 100 ns
and not at +1 % at ss_cold (decision); the squarer misses its law and its matching (square,
square_mismatch, square_step); the stage settles at tt, ff_hot and ff_hot_rhigh but not at ss_cold
(stage_settle); the first code after a pH step to the far end is 4 / 9 / 3 LSB off at tt / ss_cold /
ff_hot (transfer_step); across a threshold the two residues differ from 4:1 by about 4 % (the
copier's level-dependent held error and the squarer's law), so the model with the
extracted blocks' parameters loses codes (missing_codes) and differs from the transistor codes by
3 LSB at pH 4 at tt (model_agreement). The design notes give the
attempts: [channel](design-notes.md), [front end](design-notes-frontend.md),
[signal path](design-notes-signal.md), [decision](design-notes-decide.md),
[layout](design-notes-layout.md), [model](design-notes-model.md), [control](design-notes-ctrl.md),
[flow](design-notes-flow.md).
