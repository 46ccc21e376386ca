# Design review: each finding and the run that answers it

The first review (DR1 to DR13) was held on the plan by reading and hand calculation; a second
reading of the plan gave three more cases (R2-1 to R2-3). For each, this table names the run or
test that answers it in this project and what it gave. Figures are schematic (hand-written
netlists with junction areas and estimated wire loads, kit models) unless they say otherwise;
"not run yet" gives the reason. Runs named `signoff sim ... BENCH --corner C` were made on
2026-12-22 by that command; the whole-channel figures come from the CI run named in the README.

| ID | Finding | Run or test | Result |
|---|---|---|---|
| DR1 | DNL budget of a one-bit pipeline did not close; 1.5 bits and digital correction | model DNL with each budget term at its limit; a 40-point transistor ramp through codes 120..136, 60..68, 188..196 at tt and ss_cold | not run yet: the pipeline model and the dnl bench are not built (pending: model, dnl rows). The 1.5-bit rule itself is tested: tests/test_stagerule.py (ideal ramp gives the known codes, redundancy correction, out-of-range saturation) |
| DR2 | pH 7 sat on the stage-1 threshold | rejection and transfer at pH 7, each stage's digits over 8 conversions | transfer at tt (README run R1): pH 7 gives digits 1,1,1,1,2,1,1,1 (code 132) in samples 1 to 6 (sample 0, which starts from the operating point, gives 127): stage 1 is mid-segment (d = 1). Rejection (README run R4): 0 LSB at tt and ss_cold, 1 LSB at ff_hot. Digits over 8 conversions at ss_cold: not logged yet |
| DR3 | the comparator never saw a settled copy of the held current | stage bench with real neighbours at 1 MS/s, input alternating (x1.4, x0.7, +-3 % around each threshold) | not run as written. The copier has its OUTC leg tracking in the sample phase (cells/cph_copier.spice) and the digits are latched at the phase end; a by-hand stage bench (tt, constant 414 nA, a 640 nA case) showed the latched digits right and the residue repeating within 0.1 %. The comparator now decides slowly (decision row unmet), which the redundancy absorbs in the transfer at tt |
| DR4 | hand-offs lost the signal current every half period | readout and three stages at constant pH 4, 7, 10 for ten cycles: nodes move < 10 mV, stored currents repeat within 0.1 % | partly: the copier steers IN make-before-break into its replica (signal notes); the by-hand stage bench at 414 nA gives the same residue at every hold end within 0.1 %; node movement between phases not measured yet |
| DR5 | matching against speed in the squarer | squarer plus loaded next copier at ss_cold, Isq stepping 100 nA <-> 1.6 uA; 30-sample mismatch run; sigma against tau | run (square_settle, signal notes): the W/L 1000 loop missed settling by far (72 % at 480 ns); the loop is now W/L 50/0.5, which settles in the channel but misses the law (5.1 % at tt) and the mismatch row. The trade is measured and open (pending: square, square_mismatch) |
| DR6 | headroom at 1.62 V, 0 C | .op of every branch's drain-source margin at ss_cold and ff_hot; crossing runs | partly: port voltage ranges of each block at the three corners are in the block notes; the output cascode of the squarer has 8 mV at ss_cold full scale (signal notes); the crossing runs are not run yet |
| DR7 | charge injection in weak inversion | copier bench at 100 nA and 1.6 uA at three corners with real clock edges | run (benches/copier.sp, signal notes): level-dependent part +0.51 % tt, -0.63 % ss_cold, -0.94 % ff_hot against the +-0.3 % budget: open |
| DR8 | the control sampled on the comparator's own reset edge | whole channel with cph_ctrl in d_cosim at ff_hot and ss_cold, code by code against the Python extraction | not run yet: cph_ctrl is not built (pending: ctrl, flow). The Python extraction reads each digit at the middle of its latch's stable window and refuses a digit that moves inside it; at ss_cold that refusal fired (a late-stage digit changed during its hold phase; pending) |
| DR9 | timing did not close: decisions move into the sample phase | stage bench at ss_cold and ff_hot with real edges: time to a correct latched digit, residue error at hold end | not run yet as a stage bench; decide bench: the comparator does not decide +-1 % within 1 us (decision row unmet) |
| DR10 | readout minority branch, tail, fourth roots | clamp .ac at pH 4, 7, 10 at every corner; pH 9 -> 10 and 5 -> 4 steps; .op of loop currents at 0 and 70 C | run (front-end notes): clamp phase margin 66 .. 88 degrees at every corner and pH (row clamp_pm met); steps settle in 0.8 .. 1.6 us (longer than a conversion: the pH-step row misses); minority nodes 51 .. 57 fF against 30 fF |
| DR11 | strong-inversion beta multiplier spread | bias .op at three corners; settling at the smallest current; square bench to 2.1 uA at ff_hot | run (front-end notes): 398 / 326 / 516 nA at tt / ss_cold / ff_hot, weak inversion kept at ff_hot (88 % and 95 % of the gm/ID maximum); square bench reports err_pct_ext to 2.1 uA |
| DR12 | readout span with the kit's n | transfer at every corner prints the codes at pH 4 and 10 and the margins | transfer (README runs R1 to R3): codes at pH 4 and 10 are 50 and 211 at tt, 35 and 202 at ss_cold, 63 and 201 at ff_hot; margins at least 35 codes, margins 50 and 44 codes (at least 10 needed); readout law at the three corners: margins 14.6 .. 89.8 codes against fixed 100 nA and 1.6 uA (front-end notes) |
| DR13 | simulation time | CI duration printed by .ci/run; each run's time in its log | each pH run of the transfer bench 150 .. 232 s on one thread at tt (limit 300 s; the longest with eight runs sharing the machine); CI duration: see the README's CI run |
| R2-1 | transfer runs hold pH constant, so a channel too slow to scan an array passes | the transfer bench steps the ISFET's pH to the far end of the range (to 10 from pH 4 to 6, to 4 from pH 7 to 10) a quarter period after the falling edge before sample m, and judges sample m against that pH's settled code: project row transfer_step (+-3 LSB) | held, still open: 13 LSB at tt (pH 10 to pH 4 gives 63 against 50; `python3 -m cadphlog.transfer --corner tt`, schematic). The readout takes 0.8 to 1.6 us to settle after a pH step; the channel reaches the new pH's code by the third sample after the step (out-of-range section below). Listed in signoff/pending |
| R2-2 | mismatch of the Isq mirrors has no budget and no run | a sigma budget for the 400/100 and 1600/400 ratios; the stage's Isq legs with fixed-seed mismatch through the DNL model | not built yet: the rule (0.25 % sigma for each ratio, a mismatch run of the legs, the sampled ratios through the model's DNL) is in docs/design-notes.md; the case is on the pending list (isq_mismatch) |
| R2-3 | digit encoding can differ between stage and control | d = D0 + D1 with valid pairs 00, 01, 11; replay the transistor runs' CLK and D waveforms into cph_ctrl | the rule is in cells/cph_stage.spice and docs/design-notes.md, and the stage now forces it (bubble correction: the IH latch takes OH and OL); the Python extraction adds the two bits and refuses 10 (tests/test_stagerule.py). The control and its replay bench are not built (pending: ctrl_replay) |

## Out of range (pH 2 and pH 12)

Run by hand at tt, schematic, 2026-12-22: `PYTHONPATH=python python3 -m cadphlog.transfer --corner
tt --ph 2 12 --after 5` (each run from its own operating point, seven conversions, then the ISFET
steps to the far end of the range, pH 10 from pH 2 and pH 4 from pH 12, a quarter period after the
falling clock edge before sample 7). Codes of samples 0 to 11:

| Run | Codes | In range after the step |
|---|---|---|
| pH 2, then pH 10 | 0, 0, 0, 0, 0, 0, 0, 217, 225, 211, 211, 211 | 211 from the third sample on (pH 10 at tt: 211) |
| pH 12, then pH 4 | 255 x 7, 88, 48, 50, 50, 50 | 50 from the third sample on (pH 4 at tt: 50) |

Out of range, the codes saturate at 0 and 255; no node stays stuck: the first in-range pH converts
to its own code by the third sample after the step. The first two samples are wrong because the
readout takes 0.8 to 1.6 us to follow a pH step (the transfer_step row, pending).
