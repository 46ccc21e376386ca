# Design review: each finding and the run that answers it

The first review (DR1 to DR13) was held on the plan by reading and hand calculation; a second
reading of the plan gave three more cases (R2-1 to R2-3); the second round (DR14 to DR20) was held
on the first transistor-level channel and its waveforms. For each, this table names the run or
test that answers it in this project and what it gave. Each figure says whether it is schematic
(hand-written netlists with junction areas and estimated wire loads, kit models) or extracted
(the drawn cell as Magic extracts it, layout/cph_layout.py); "not run yet" gives the reason. Runs
named `signoff sim ... BENCH --corner C` were made on 2026-12-22/23 by that command; the
whole-channel figures of the present design come from the CI run named in the README (CI).

| ID | Finding | Run or test | Result |
|---|---|---|---|
| DR1 | DNL budget of a one-bit pipeline did not close; 1.5 bits and digital correction | model DNL with each budget term at its limit; a 40-point transistor ramp through codes 120..136, 60..68, 188..196 at tt and ss_cold | not run yet: the pipeline model and the dnl bench are not built (pending: model, dnl rows). The 1.5-bit rule itself is tested: tests/test_stagerule.py (ideal ramp gives the known codes, redundancy correction, out-of-range saturation) |
| DR2 | pH 7 sat on the stage-1 threshold | rejection and transfer at pH 7, each stage's digits over 8 conversions | transfer at tt (README run R1): pH 7 gives digits 1,1,1,1,2,1,1,1 (code 132) in samples 1 to 6 (sample 0, which starts from the operating point, gives 127): stage 1 is mid-segment (d = 1). Rejection (README run R4): 0 LSB at tt and ss_cold, 1 LSB at ff_hot. Digits over 8 conversions at ss_cold: not logged yet |
| DR3 | the comparator never saw a settled copy of the held current | stage bench with real neighbours at 1 MS/s, input alternating (x1.4, x0.7, +-3 % around each threshold) | partly: the stage bench (benches/stage.sp, input alternating 80 nA <-> 1.3 uA and 400 nA <-> 1.3 uA) gives every digit right at every corner (schematic and extracted); the +-3 % cases around each threshold are not in it. In the channel (schematic, design-notes-decide.md) every comparator watched at its capture edge (stage 1 at ss_cold pH 6; stages 1 and 4 to 8 at tt pH 7) had been parked on its side for at least 50 ns |
| DR4 | hand-offs lost the signal current every half period | readout and three stages at constant pH 4, 7, 10 for ten cycles: nodes move < 10 mV, stored currents repeat within 0.1 % | partly: the copier steers IN make-before-break into its replica (signal notes); the by-hand stage bench at 414 nA gives the same residue at every hold end within 0.1 %; node movement between phases not measured yet |
| DR5 | matching against speed in the squarer | squarer plus loaded next copier at ss_cold, Isq stepping 100 nA <-> 1.6 uA; 30-sample mismatch run; sigma against tau | open. Three attempts (design-notes-signal.md): a split-input loop with every gate driven (450 and 900 um^2 devices) never settled in the stage; native followers with a regulated cascode (kept) settle (stage bench 0.03 to 0.23 %, schematic) but the W/L 50/0.5 loop misses the law (4.6 % tt) and the mismatch row (30 of 30 outside); W/L 100/1 and 200/1 loops break the stage's settling (19 % and 83 %). Pending: square, square_mismatch |
| DR6 | headroom at 1.62 V, 0 C | .op of every branch's drain-source margin at ss_cold and ff_hot; crossing runs | partly: port voltage ranges of each block at the three corners are in the block notes; the squarer's output cascode has no headroom at ss_cold full scale (its gate node at VDD, signal notes); the crossing runs of this round are in the section below |
| DR7 | charge injection in weak inversion | copier bench at 100 nA and 1.6 uA at three corners with real clock edges | open: level-dependent part +0.54 % tt, -0.64 % ss_cold, -0.92 % ff_hot (schematic) against +-0.3 %; two attempts worse (S1 at L 0.5: 2.7 %; a 35 fF MOS capacitor on the storage gate: 3.4 %). Extracted copier at tt: +5.7 % at 100 nA and +0.6 % at 1.6 uA (the storage gate's couplings; design-notes-layout.md) |
| DR8 | the control sampled on the comparator's own reset edge | whole channel with cph_ctrl in d_cosim at ff_hot and ss_cold, code by code against the Python extraction | not run yet: cph_ctrl is not built (pending: ctrl, flow). The Python extraction reads each digit at the middle of its latch's stable window and refuses a digit that moves inside it; at ss_cold that refusal fired (a late-stage digit changed during its hold phase; pending) |
| DR9 | timing did not close: decisions move into the sample phase | stage bench at ss_cold and ff_hot with real edges: time to a correct latched digit, residue error at hold end | run: stage bench (row cph_stage:spec:stage_settle): digits right at every corner; residue at the end of hold within 0.03 to 0.41 % of settled (schematic; 0.48 % at ff 1.62 V), 1.1 to 14.9 % extracted (pending). Digits change 0.3 ns after SMP falls (design-notes-decide.md) |
| DR10 | readout minority branch, tail, fourth roots | clamp .ac at pH 4, 7, 10 at every corner; pH 9 -> 10 and 5 -> 4 steps; .op of loop currents at 0 and 70 C | run (front-end notes, schematic): clamp phase margin 84.6 to 94.6 degrees at pH 4, 7, 10 at every corner (clamp_pm met); pH 4 <-> 10 steps into a real stage: 0.03 to 0.12 % short at 740 ns going 10 -> 4, 2.7 to 4.0 % going 4 -> 10; minority nodes still 51 to 57 fF |
| DR11 | strong-inversion beta multiplier spread | bias .op at three corners; settling at the smallest current; square bench to 2.1 uA at ff_hot | run (front-end notes): 398 / 326 / 516 nA at tt / ss_cold / ff_hot, weak inversion kept at ff_hot (88 % and 95 % of the gm/ID maximum); square bench reports err_pct_ext to 2.1 uA |
| DR12 | readout span with the kit's n | transfer at every corner prints the codes at pH 4 and 10 and the margins | transfer (README runs R1 to R3): codes at pH 4 and 10 are 50 and 211 at tt, 35 and 202 at ss_cold, 63 and 201 at ff_hot; margins at least 35 codes, margins 50 and 44 codes (at least 10 needed); readout law at the three corners: margins 14.6 .. 89.8 codes against fixed 100 nA and 1.6 uA (front-end notes) |
| DR13 | simulation time | CI duration printed by .ci/run; each run's time in its log | with the extracted stage in all eight places a pH run took 430 s at tt with the default solver; with KLU 232 s (by hand). The CI run's figures (run_s_ph*) and duration are in the README |
| R2-1 | transfer runs hold pH constant, so a channel too slow to scan an array passes | the transfer bench steps the ISFET's pH to the far end of the range (to 10 from pH 4 to 6, to 4 from pH 7 to 10) a quarter period after the falling edge before sample m, and judges sample m against that pH's settled code: project row transfer_step (+-3 LSB) | still open: with the slew-boosted readout (DR16) the readout itself settles going 10 -> 4; the extracted channel gives 13 LSB at tt (pH 10 to 4: 66 against 54) because the stages' residues have not settled after the large step (stage_settle). Pending, three attempts in design-notes-frontend.md |
| R2-2 | mismatch of the Isq mirrors has no budget and no run | a sigma budget for the 400/100 and 1600/400 ratios; the stage's Isq legs with fixed-seed mismatch through the DNL model | partly: budget 0.25 % sigma a ratio; cph_isq (20 units of six W/L 2.4/18 pfet_01v8 in series, one common-centroid column); rows isq_ratio_lo/hi_sigma, 30 fixed-seed samples: 0.238 % and 0.118 % (extracted, tt), met. The sampled ratios through the model's DNL wait for the model (pending: isq_mismatch) |
| R2-3 | digit encoding can differ between stage and control | d = D0 + D1 with valid pairs 00, 01, 11; replay the transistor runs' CLK and D waveforms into cph_ctrl | the rule is in cells/cph_stage.spice and docs/design-notes.md, and the stage forces it (the IH flip-flop takes OH AND OL); the Python extraction adds the two bits and refuses 10 (tests/test_stagerule.py). The control and its replay bench are not built (pending: ctrl_replay) |
| DR14 | the first comparator was a low-gain node kicked at every phase edge | decide from either previous decision at every corner; the stage bench with its real copier | partly: the comparator is now a shunting-mirror regenerative current comparator (fourth cut, design-notes-decide.md). decide (schematic): +-1 % decided in 35 to 79 ns at tt and ff_hot, 226 to 230 ns (+1 %) at ss_cold; the row prints 1000 because the output goes wrong for 100 to 260 ns after a far step to the same side and -1 % oscillates at ff_hot. Extracted (tt): one case does not decide within 1 us. Offset met (schematic: mean +-3 sigma -5.5 to +5.0 %, 30 samples; extracted in the README). In the channel the comparator nodes sit steady for at least 50 ns before each capture edge (tt pH 7 stage 4 IH node 0.70 to 1.01 V, settled). Pending: decision, three attempts recorded |
| DR15 | delay accumulated along the pipeline; Isq followed a transparent latch | stage bench at ss_cold: residue at the end of hold after Isq steps of 16:1 both ways, IIN 80 nA and 400 nA | run: digits captured by a kit dfxtp_1 clocked by SMPB, Isq follows only them (112 of 124 digit changes in the channel runs fall within 0.7 ns after SMP falls; the other 12 are the numerical jumps of latch_hold, inside sample phases). stage_settle: 0.095 / 0.028 / 0.230 % schematic (tt / ss_cold / ff_hot, met), 1.1 to 14.9 % extracted (pending) |
| DR16 | the readout's pH step was limited by the clamp OTA's slew | transfer_step at every corner; clamp_pm at every corner | partly: slew-boosted OTA (rectifying helper pairs, bootstrap capacitor CB) at the same UGF; clamp_pm 84.6 / 85.9 / 84.7 degrees (met). Readout going 10 -> 4 within 0.12 % at 740 ns at every corner; 4 -> 10 still 2.7 to 4.0 % short. transfer_step pending (R2-1) |
| DR17 | the DNL budget did not close at stage 1's decision points | the square bench prints the residue step at each threshold; model DNL | run: row square_step, 2.50 / 5.98 / 2.59 % schematic, 2.6 % extracted at tt, against 1.5 %: missed (the squarer's law); model DNL not built |
| DR18 | loop devices of 200 um^2 fail the squarer mismatch row | square_mismatch (30 samples) and power on the same netlist | open: the loop stays W/L 50/0.5 (25 um^2), 30 of 30 outside (3.5 to 11.2 %); larger loops did not settle in the stage (DR5). Stage power 23.5 uW schematic, 31.0 uW extracted (row stage_power, budget 33 uW) |
| DR19 | the squarer's input branch held three drops | .op margins of the stage at 1.62 V, 0 C, full scale; square and transfer at ss_cold | partly: native followers; the IIN port is 1.37 V at ss_cold full scale (1.47 V before) against 1.17 V; the copier's leg keeps its current there (stage bench right at ss_cold) |
| DR20 | Isq legs of one lvt unit carried about 2 % sigma a ratio | fixed-seed 30-sample run of the Isq legs; the sampled ratios through the model's DNL | run: pfet_01v8 units in strong inversion (cph_isq); sigma/mean 0.166 / 0.111 % schematic, 0.238 / 0.118 % extracted (tt, 30 samples), against 0.25 %: met; systematic ratios 3.9998 at tt (within 0.5 %: met). DNL part waits for the model |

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

## Crossings (second round, once, outside CI)

Each block's shortest bench at the crossings the specification's ranges allow: fast and hot at low
supply (ff, 1.62 V, 70 C: `--corner ff_hot --at vdd=1.62`), slow at low supply and hot (ss, 1.62 V,
70 C: `--corner ss_cold --at temp=70`), and each extreme process against the opposite resistor
and capacitor corner (by hand, with the kit's corner files and the sign-off tool's ngspice
settings). All schematic, 2026-12-22/23.

| Block (bench, row) | ff 1.62 V 70 C | ss 1.62 V 70 C | ss, low R and C | ff, high R and C | Result |
|---|---|---|---|---|---|
| cph_bias (startup, at least 200 nA) | 405.8 nA (0 C), 500.0 nA (70 C) | 401.8 nA | 439.3 nA (1.62 V, 0 C) | 384.2 nA (1.98 V, 70 C) | met |
| cph_clkgen (gaps, 5 .. 15 ns) | 7.91 ns | 13.01 ns | 8.33 ns | 11.96 ns | met |
| cph_readout (clamp, pm at pH 4 / 7 / 10, at least 55 deg) | 87.7 / 89.5 / 90.3 | 89.6 / 91.0 / 92.6 | 85.3 / 90.6 / 93.3 | 86.7 / 90.4 / 91.6 | met (loop gain at pH 4 falls to 25 dB at 1.62 V, 70 C) |
| cph_comparator (decide, 100 ns) | 63.9 / 61.4 / 34.2 / 32.8 ns, state check fails | 80.5 / 70.0 / 44.9 / 37.3 ns, state check fails | not run | not run | as at the corners: the row is pending (decision) |
| cph_squarer (square, 3 %) | 5.15 % (step 2.98 %) | 4.62 % (step 2.44 %) | no kit resistor in the bench | | as at the corners: pending |
| cph_stage (stage, 0.3 %) | 0.48 % | 0.30 % | no kit resistor in the bench | | missed: the load copier's hold drift at about 70 nA (pending with stage_settle) |

The startup and clkgen crossings that were not run through the sign-off tool used a by-hand
deck with the kit's corner files (the header the transfer bench writes for runs by hand) and a
.spiceinit with `ngbehavior=hsa` and `ng_nomodcheck`, without which the kit's ss models stop with
a BSIM fatal.
