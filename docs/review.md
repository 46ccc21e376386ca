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
| DR1 | DNL budget of a one-bit pipeline did not close; 1.5 bits and digital correction | model DNL with each budget term at its limit; a 40-point transistor ramp through codes 120..136, 60..68, 188..196 at tt and ss_cold | partly: model DNL with the parameters of the block runs (dnl bench, model, extracted blocks; design-notes-model.md): dnl_max 0.25 / 0.90 LSB at tt / ss_cold (met), 5 and 3 missing codes (missing_codes missed); with each term made ideal in turn the squarer law misses alone at both corners, IL at tt (190 nA, below 2 Isq_0) and the copier's held error add to it; Isq ratios alone give 0.00 LSB. Each budget term at its limit in pytest: the Isq ratio (3.9 and 3.8, tests/test_model.py). The 40-point transistor ramp (`make ramp-tt`) is not written: not run |
| DR2 | pH 7 sat on the stage-1 threshold | rejection and transfer at pH 7, each stage's digits over 8 conversions | transfer at tt (README run R1): pH 7 gives digits 1,1,1,1,2,1,1,1 (code 132) in samples 1 to 6 (sample 0, which starts from the operating point, gives 127): stage 1 is mid-segment (d = 1). Rejection (README run R4): 0 LSB at tt and ss_cold, 1 LSB at ff_hot. Digits over 8 conversions at ss_cold: not logged yet |
| DR3 | the comparator never saw a settled copy of the held current | stage bench with real neighbours at 1 MS/s, input alternating (x1.4, x0.7, +-3 % around each threshold) | partly: the stage bench (benches/stage.sp, input alternating 80 nA <-> 1.3 uA and 400 nA <-> 1.3 uA) gives every digit right at every corner (schematic and extracted); the +-3 % cases around each threshold are not in it. In the channel (schematic, design-notes-decide.md) every comparator watched at its capture edge (stage 1 at ss_cold pH 6; stages 1 and 4 to 8 at tt pH 7) had been parked on its side for at least 50 ns |
| DR4 | hand-offs lost the signal current every half period | readout and three stages at constant pH 4, 7, 10 for ten cycles: nodes move < 10 mV, stored currents repeat within 0.1 % | partly: the copier steers IN make-before-break into its replica (signal notes); the by-hand stage bench at 414 nA gives the same residue at every hold end within 0.1 %; node movement between phases not measured yet |
| DR5 | matching against speed in the squarer | squarer plus loaded next copier at ss_cold, Isq stepping 100 nA <-> 1.6 uA; 30-sample mismatch run; sigma against tau | open. Three attempts (design-notes-signal.md): a split-input loop with every gate driven (450 and 900 um^2 devices) never settled in the stage; native followers with a regulated cascode (kept) settle (stage bench 0.03 to 0.23 %, schematic) but the W/L 50/0.5 loop misses the law (4.6 % tt) and the mismatch row (30 of 30 outside); W/L 100/1 and 200/1 loops break the stage's settling (19 % and 83 %). Pending: square, square_mismatch. Fourth pass (schematic, design-notes-signal.md): a split loop of the plan's size with every gate driven by followers meets the static law (1.92 / 2.38 / 3.83 %) but does not reach an operating point in the stage; FVF sinks oscillate; small loops with RC on the drain nodes settle to 3.15 % in the stage at 40.9 uW. Estimate: followers that settle 3 .. 6 pF gates in about 80 ns need about 11 uA (20 uW) for the squarer: not within the stage's 33 uW |
| DR6 | headroom at 1.62 V, 0 C | .op of every branch's drain-source margin at ss_cold and ff_hot; crossing runs | partly: port voltage ranges of each block at the three corners are in the block notes; the squarer's output cascode has no headroom at ss_cold full scale (its gate node at VDD, signal notes); the crossing runs of this round are in the section below |
| DR7 | charge injection in weak inversion | copier bench at 100 nA and 1.6 uA at three corners with real clock edges | open: level-dependent part (diff_pct) -6.89 / -3.40 / -13.3 % extracted, +2.67 / +1.47 / +1.68 % schematic (tt / ss_cold / ff_hot; benches/copier.sp by hand on the extracted cph_copier, 0.25 ns steps, 2026-12-23) against +-0.3 %. Attempts this round (design-notes-signal.md, fourth pass): G's couplings measured one at a time; dump moved to MD's source; S1 standard-VT (hold drift at ff_hot +12 % -> +0.2 %); a smaller dump path (MD W/L 1/0.5, schematic +2.54 % tt, no gain); the rest is P's net step at the hold edge, the clock couplings and the S1/dummy split. Fifth pass (design-notes-signal.md): MC off in hold with its gate switched gave -0.39 / +1.21 / -6.76 % but stage_settle 0.555 / 1.48 % at tt / ff_hot (VCP kicked by the gate's charge); a series switch under MC +3.1 % at ss_cold; MD 4/1 alone -4.50 / -1.13 / -10.9 % with stage_settle 0.491 % at tt; none kept. The tracking slope alone (+0.7 to +1.5 %) is above the budget |
| DR8 | the control sampled on the comparator's own reset edge | whole channel with cph_ctrl in d_cosim at ff_hot and ss_cold, code by code against the Python extraction; the flow's hold slack on the digit inputs | run: cph_ctrl reads odd stages on the rising edge and even stages on the falling one, the middle of each digit's whole-period window. Each transfer run's clock and sixteen digit waveforms are replayed into cph_ctrl in Icarus (python/cadphlog/replay.py; a replay, not d_cosim, since cph_ctrl drives nothing in the channel) and compared code by code with the Python extraction: 0 mismatches in 63 samples at each of tt, ss_cold and ff_hot on run S's waveforms (extracted stages, docs/design-notes-ctrl.md run P1); row ctrl_replay in every transfer run. Least time from a digit change to its read edge: 7.6 ns at ff_hot, which was a numerical flip of the kit flip-flops at 10 ns steps with KLU (docs/failures.md; the channel decks now step at most 5 ns), 182 ns or more at tt and ss_cold. Flow (signoff sim ... flow, 2026-12-23 04:25 UTC): with the digit delays of benches/digit_delay.sp (0.68 to 2.25 ns after the opposite edge, schematic) the digit inputs keep 496.8 / 497.0 ns setup and 499.9 / 500.3 ns hold slack at slow / fast; whole block hold 0.569 / 0.097 ns, setup 487.5 / 488.8 ns, 0 route violations (rows flow_* met) |
| DR9 | timing did not close: decisions move into the sample phase | stage bench at ss_cold and ff_hot with real edges: time to a correct latched digit, residue error at hold end | run: stage bench (row cph_stage:spec:stage_settle): digits right at every corner; residue at the end of hold within 0.03 to 0.41 % of settled (schematic; 0.48 % at ff 1.62 V), extracted now 0.215 / 0.586 / 0.264 % at tt / ss_cold / ff_hot (DR15). Digits change 0.3 ns after SMP falls (design-notes-decide.md); with the squarer's PY at 1.5 times PD 0.204 / 0.109 / 0.286 % (DR15, not kept) |
| DR10 | readout minority branch, tail, fourth roots | clamp .ac at pH 4, 7, 10 at every corner; pH 9 -> 10 and 5 -> 4 steps; .op of loop currents at 0 and 70 C | run (front-end notes, schematic): clamp phase margin 84.6 to 94.6 degrees at pH 4, 7, 10 at every corner (clamp_pm met); pH 4 <-> 10 steps into a real stage: 0.03 to 0.12 % short at 740 ns going 10 -> 4, 2.7 to 4.0 % going 4 -> 10; minority nodes still 51 to 57 fF. Third cut (not kept): minority current doubled (29 nA at ss_cold, pH 10; 3.2 uA tail), clamp phase margin 87 to 92.5 degrees at pH 4, 7, 10 |
| DR11 | strong-inversion beta multiplier spread | bias .op at three corners; settling at the smallest current; square bench to 2.1 uA at ff_hot | run (front-end notes): 398 / 326 / 516 nA at tt / ss_cold / ff_hot, weak inversion kept at ff_hot (88 % and 95 % of the gm/ID maximum); square bench reports err_pct_ext to 2.1 uA |
| DR12 | readout span with the kit's n | transfer at every corner prints the codes at pH 4 and 10 and the margins | transfer (README runs R1 to R3): codes at pH 4 and 10 are 50 and 211 at tt, 35 and 202 at ss_cold, 63 and 201 at ff_hot; margins at least 35 codes, margins 50 and 44 codes (at least 10 needed); readout law at the three corners: margins 14.6 .. 89.8 codes against fixed 100 nA and 1.6 uA (front-end notes) |
| DR13 | simulation time | CI duration printed by .ci/run; each run's time in its log | with the extracted stage in all eight places a pH run took 430 s at tt with the default solver, 232 s with KLU (by hand, 10 ns steps). With steps of at most 5 ns (needed: at 10 ns the flip-flops flipped numerically, failures.md) each pH run takes 300 to 333 s alone and 306 to 406 s in CI beside the other benches, over the plan's 300 s; CI takes 31 to 32 minutes against the aim of 30 (README). Channel decks with gear (2026-12-23): a tt pH 4 run of 9.2 us took 238 s alone at 5 ns steps (317 s at 2 ns); with seven runs at once 320 to 435 s a run (trG_tt, trG_ss, trG_ff) |
| R2-1 | transfer runs hold pH constant, so a channel too slow to scan an array passes | the transfer bench steps the ISFET's pH to the far end of the range (to 10 from pH 4 to 6, to 4 from pH 7 to 10) a quarter period after the falling edge before sample m, and judges sample m against that pH's settled code: project row transfer_step (+-3 LSB) | still open: with the slew-boosted readout (DR16) the readout itself settles going 10 -> 4. Run CI of 2026-12-23 11:33 UTC (extracted stages): 9 LSB at ss_cold, no figure at tt and ff_hot (runs refused where a stage's input sits at a threshold); by hand with the copier before this pass 3 LSB at tt (runs trA_hand). Pending (transfer_step). With gear in the channel decks: 4 / 9 / 3 LSB at tt / ss_cold / ff_hot (trG_*); the readout's third cut gave 4 / 5 / 2 LSB by hand (trR_tt, tr_ss, tr_ff) and was not kept (failures.md) |
| R2-2 | mismatch of the Isq mirrors has no budget and no run | a sigma budget for the 400/100 and 1600/400 ratios; the stage's Isq legs with fixed-seed mismatch through the DNL model | run: budget 0.25 % sigma a ratio; cph_isq (20 units of six W/L 2.4/18 pfet_01v8 in series, one common-centroid column); rows isq_ratio_lo/hi_sigma, 30 fixed-seed samples: 0.238 % and 0.118 % (extracted, tt), met; the sampled ratios through the model's DNL: DR20 |
| R2-3 | digit encoding can differ between stage and control | d = D0 + D1 with valid pairs 00, 01, 11; replay the transistor runs' CLK and D waveforms into cph_ctrl | run: the stage forces the rule (the IH flip-flop takes OH AND OL); cph_ctrl adds d = D0 + D1 and drops valid for a pair 10 (ctrl bench: 10s injected at stages 1 to 8, 0 failures; the planted fault reading the pair as binary gives 558 failures, tests/faults/ctrl_pair_as_binary.patch); the replay agrees with the Python extraction sample by sample (row ctrl_replay, DR8) |
| DR14 | the first comparator was a low-gain node kicked at every phase edge | decide from either previous decision at every corner; the stage bench with its real copier | partly: the comparator is now a shunting-mirror regenerative current comparator (fourth cut, design-notes-decide.md). decide (schematic): +-1 % decided in 35 to 79 ns at tt and ff_hot, 226 to 230 ns (+1 %) at ss_cold; the row prints 1000 because the output goes wrong for 100 to 260 ns after a far step to the same side and -1 % oscillates at ff_hot. Extracted (tt): one case does not decide within 1 us. Offset met (schematic: mean +-3 sigma -5.5 to +5.0 %, 30 samples; extracted in the README). In the channel the comparator nodes sit steady for at least 50 ns before each capture edge (tt pH 7 stage 4 IH node 0.70 to 1.01 V, settled). Pending: decision, three attempts recorded. Drawn (2026-12-23, extracted, `signoff sim signoff/cadphlog.toml decide --corner C`): the gain stages drawn short with local trunks and G's track away from IIN and S (G-IIN 9.5 -> 0.7 fF) and two-unit sinks: 219 / 129 / 105 / 64 ns at tt, 162 / 123 / 84 / 63 ns at ff_hot, no decision at +1 % at ss_cold (fourth attempt, in the cell); XA1 4/0.5 with PD quiet makes every case decide (457 ns at ss_cold) but falls into a limit cycle at ff_hot (fifth attempt, not taken in). The row still prints 1000 (end states). Offset 30 samples, tt: -4.21 .. +4.04 %, met; hysteresis about 0.55 % (IL) Sixth attempt (extracted fourth-attempt netlist with device lines replaced, hand decks on signoff's decide deck, runs/h6; design-notes-decide.md): level shift G -> GP with a pfet_01v8_lvt diode (zone centre 0.36 V above IIN at every corner, width 0.24 / 0.18 / 0.10 V), a replica reference GR and a differential second stage: 184 / 127 / 89 / 64 ns at tt, 205 / 134 / 101 / 66 ns at ss_cold, 162 / 116 / 81 / 60 ns at ff_hot, end states still fail (a far step's turn-off charge on IIN, about 1 fC, outweighs 1 % for 150 to 300 ns) and 3.6 / 7.2 uW at tt: not taken in. Today's runs on the cell (extracted): decide 1000 at every corner (runs/base_tt, base_ss_cold, base_ff_hot), offset -4.21 .. +4.04 % met (runs/c6_off), stage digits right at tt, ss_cold and ff_hot, stage_settle 0.215 / 0.584 / 0.276 %, stage_power 29.46 / 25.15 / 35.45 uW at tt / ss_cold / ff_hot (runs/c6_stage_tt, c6_stage_ss, c6_stage_ff; the comparator cell unchanged) |
| DR15 | delay accumulated along the pipeline; Isq followed a transparent latch | stage bench at ss_cold: residue at the end of hold after Isq steps of 16:1 both ways, IIN 80 nA and 400 nA | run: digits captured by a kit dfxtp_1 clocked by SMPB, Isq follows only them (112 of 124 digit changes in the channel runs fall within 0.7 ns after SMP falls; the other 12 are the numerical jumps of latch_hold, inside sample phases). stage_settle extracted (`signoff sim signoff/cph_stage.toml stage --corner C`, 0.25 ns steps, 2026-12-23): 0.215 / 0.586 / 0.264 % (tt / ss_cold / ff_hot): met at tt and ff_hot, missed at ss_cold by the squarer's output cascode (its gate Y still rising at the end of hold; the copier's held G repeats within 0.01 mV); schematic 0.190 % at tt. Squarer PY at 1.5 times PD (2026-12-23, runs/sqy st63_*, extracted): 0.204 / 0.109 / 0.286 % at tt / ss_cold / ff_hot; not kept (with the readout's third cut the CI run of 15:53 UTC refused two channel runs, failures.md) |
| DR16 | the readout's pH step was limited by the clamp OTA's slew | transfer_step at every corner; clamp_pm at every corner | partly: slew-boosted OTA (rectifying helper pairs, bootstrap capacitor CB) at the same UGF; clamp_pm 84.6 / 85.9 / 84.7 degrees (met). Readout going 10 -> 4 within 0.12 % at 740 ns at every corner; 4 -> 10 still 2.7 to 4.0 % short. transfer_step pending (R2-1). Third cut (2026-12-23, design-notes-frontend.md): 3.2 uA pair tail (the minority current doubled), CB 11.75 um, MVC L 6: clamp_pm 87.2 / 88.2 / 87.2 degrees (met); readout's first sample after 4 -> 10 / 6 -> 10 +4.4 / +0.7 % (tt), +1.4 / -4.0 % (ss_cold), +0.7 / +0.4 % (ff_hot); transfer_step 4 (trR_tt, squarer with PY 1.5 PD) / 5 / 2 LSB at tt / ss_cold / ff_hot (tr_ss, tr_ff by hand with the squarer before); not kept: the CI run of 15:53 UTC refused two channel runs (failures.md); the cell is the second cut: still pending |
| DR17 | the DNL budget did not close at stage 1's decision points | the square bench prints the residue step at each threshold; model DNL | run: row square_step, 2.50 / 5.98 / 2.59 % schematic, 2.6 % extracted at tt, against 1.5 %: missed (the squarer's law). The dnl bench prints the step from the fitted model (Isq ratio and law included): step_lo -0.59 / -5.80 %, step_hi +1.62 / -0.42 % at tt / ss_cold (model, extracted blocks), so IH at tt and IL at ss_cold are over 1.5 %; model DNL: DR1. Fourth pass: the split loop with matched natives gives step_pct 1.24 / 1.54 / 1.38 % (square bench, schematic, not kept: it does not settle) |
| DR18 | loop devices of 200 um^2 fail the squarer mismatch row | square_mismatch (30 samples) and power on the same netlist | open: the loop stays W/L 50/0.5 (25 um^2), 30 of 30 outside (3.5 to 11.2 %); larger loops did not settle in the stage (DR5). Stage power 26.2 uW schematic, 28.7 uW extracted at tt (row stage_power, budget 33 uW; st7s_tt, st7_tt). Fourth pass: the plan's 558 / 1,116 um^2 (sigma 0.67 %) tried in a split loop; no helper settles it within the power (DR5); the cell is unchanged. Kept cell extracted: 30 of 30 outside (3.51 to 11.16 %) at tt |
| DR19 | the squarer's input branch held three drops | .op margins of the stage at 1.62 V, 0 C, full scale; square and transfer at ss_cold | partly: native followers; the IIN port is 1.37 V at ss_cold full scale (1.47 V before) against 1.17 V; the copier's leg keeps its current there (stage bench right at ss_cold). Fourth pass: the split loop keeps the port at 1.17 / 1.18 V at ss_cold, 1.6 / 1.83 uA (at the limit), not kept (DR5) |
| DR20 | Isq legs of one lvt unit carried about 2 % sigma a ratio | fixed-seed 30-sample run of the Isq legs; the sampled ratios through the model's DNL | run: pfet_01v8 units in strong inversion (cph_isq); sigma/mean 0.166 / 0.111 % schematic, 0.238 / 0.118 % extracted (tt, 30 samples), against 0.25 %: met; systematic ratios 3.9998 at tt (within 0.5 %: met). Each sample's ratios through the model's DNL, other stage terms ideal (isq post script, rows isq_dnl_max, isq_dnl_min, isq_missing_codes): isq_dnl_max 0.016 .. 0.144 LSB, isq_dnl_min -0.142 .. -0.015 LSB, no missing code in any of 30 samples (`signoff sim signoff/cadphlog.toml isq --corner tt -j 1`, 2026-12-23 04:40 UTC, model with the extracted legs' ratios): met |
| R3-1 | digits captured far below IL (the sampling kick on the drawn IL comparator) | stage_digits (cph_stage), four corners with the high-R crossing | met: 0 % at each, outputs settled 291 ns or more before capture; the cells of 9e5daf3 gave 70.3 % (tt), 60.2 % (crossing) |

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
| cph_stage (stage, 0.3 %; stage_digits, 0 %) | 0.48 % | 0.30 % | not run | 0.257 %, digits 0 % (1.98 V, 70 C; the corner ff_hot_rhigh of cph_stage.toml, extracted, 2026-12-24) | missed at ff 1.62 V 70 C: the load copier's hold drift at about 70 nA (pending with stage_settle) |

The whole channel at ff, 1.98 V, 70 C, high R and C (extracted stages, by hand with the transfer
bench and the kit's corner files, runs/ffr_ch, 2026-12-24): codes 71, 92, 116, 137, 159, 182, 203
for pH 4 to 10, 1 LSB after the two-point correction, every run settled, the first code after a
step to the far end within 2 LSB.

The startup and clkgen crossings that were not run through the sign-off tool used a by-hand
deck with the kit's corner files (the header the transfer bench writes for runs by hand) and a
.spiceinit with `ngbehavior=hsa` and `ng_nomodcheck`, without which the kit's ss models stop with
a BSIM fatal.
