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

Every row of the specification (signoff/cadphlog.limits.toml) and of the project (signoff/cadphlog.toml, signoff/cph_stage.toml), from run CI: `HOME=$(mktemp -d) bash .ci/run` in a fresh clone of main, 2026-12-23 16:41 to 17:24 UTC (commit 0ad6629, exit 0), from which the table and plots were made. The table is printed by `python3 docs/datasheet_table.py` from that run's values.csv files: least and greatest over the corners (and samples) the row is judged at, the typical corner alone where it has one figure. From the run's transfer logs (channel decks integrating with gear): every pH run settles at every corner; codes 55, 80, 107, 134, 160, 187, 211 at tt (2 LSB), 33, 63, 90, 123, 151, 180, 208 at ss_cold (2.5 LSB), 72, 93, 118, 138, 160, 183, 204 at ff_hot (2 LSB); transfer_step 4 / 9 / 3 LSB; model against transistors 3 LSB at tt; rejection 0 / 0 / 1 LSB; ctrl_replay 0 at every corner (README, signoff/pending). Power at ss_cold and ff_hot (not judged): 178 and 352 uW.

| Row | What | Limit | Least | Typ (tt) | Greatest | Unit | Netlist | Status |
|---|---|---|---|---|---|---|---|---|
| stage_settle | One stage extracted, at 1 MS/s with its real copier, clock edges and digits, the next copier as load: residue at the end of hold against its settled value, after Isq steps of 16:1 (80 nA <-> 1.3 uA) and 4:1 (400 nA <-> 1.3 uA) | <= 0.3 | 0.2154 | 0.2154 | 0.5845 | % | extracted | missed |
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
square_mismatch, square_step); the stage settles at tt and ff_hot but not at ss_cold (stage_settle);
across a threshold the two residues differ from 4:1 by about 4 % (the copier's level-dependent held
error and the squarer's law), so where a stage's input sits at a threshold the code alternates over
two codes and the bench refuses that run (transfer_tt and rejection at ff_hot, met before, now
missed; transfer, transfer_step and model_agreement without a figure at tt), and the model with the
extracted blocks' parameters loses codes (missing_codes). The design notes give the
attempts: [channel](design-notes.md), [front end](design-notes-frontend.md),
[signal path](design-notes-signal.md), [decision](design-notes-decide.md),
[layout](design-notes-layout.md), [model](design-notes-model.md), [control](design-notes-ctrl.md),
[flow](design-notes-flow.md).
