# Design failures: what failed, its cause, the fix

Failures met while the first whole channel was built (2026-12-22, all on schematic netlists).
Block-level detail, with the runs, is in the design notes of each block: the sections "Failures" of
[design-notes-frontend.md](design-notes-frontend.md), [design-notes-signal.md](design-notes-signal.md)
and [design-notes-decide.md](design-notes-decide.md).

## Channel

- **Channel run 12 minutes a pH point (limit 5).** Cause: the first clock generator made its
  non-overlap gap with two chains of 22 dlygate4sd3_1 (407 transistors, a quarter of the channel's
  devices) and the first deck forced 1 ns steps (tran 1n: the largest step defaults to the print
  step). Fix: the gap now comes from a kit RC (res_high_po_0p35 and a MIM cap between two clkbuf_1),
  and the deck lets the error control pick steps up to 10 ns; 150 to 166 s a pH point at tt.
- **Digits changing inside their latch's hold window.** Cause: the first comparator oscillated
  (full swing every 10 to 30 ns, overshooting VDD) and disturbed its latch while the latch held.
  Fix: a comparator with no feedback loop (see below).
- **Codes that never settled (spreads of 30 to 90 codes over four conversions).** Cause: the
  squarer's loop devices (W/L 1000/1, about 2 pF each) left node X, M1's diode at the signal
  current, with about 1 us of time constant at 100 nA; the residue swung between 0.4 and 7 uA from
  phase to phase at a constant input. Fix: loop devices W/L 50/0.5 (25 um^2); the residue repeats
  within 0.1 % and the channel settles. Cost: the squarer's law error (5.1 % at tt, row `square`)
  and matching (row `square_mismatch`) are unmet; both are pending.
- **The last sample before a pH step came out wrong.** Cause: the step was placed on the falling
  clock edge, the same instant stage 1's copier closed, and the 53 mV per pH gate step kicked the
  readout through the sensor's gate capacitance while the copier was still closing. Fix: the step
  lands a quarter period after that edge (transfer and rejection benches).
- **First squarer edit lost its `.subckt` line** (a comment block was replaced by a script):
  every channel run failed with "Mismatch of .subckt ... .ends". Fix: the line restored; the
  transfer bench stops with the ngspice log named, as it should.

- **The pH step of the transfer bench went the wrong way.** Cause: the series source Vstep vg gis
  was given -53 mV a pH unit of the wanted change, but V(vg) - V(gis) is the ISFET model's own
  sense (V(G) - V(Gi) = 53 mV x (pH - 7)), so a step meant for pH 4 -> 10 took the sensor to
  about pH -2; the first transfer_step figures (180 LSB) and a first out-of-range recovery run were
  void. Fix: step_volts() with the model's sense and a test that reads the model file and the deck.
- **Stage digits 10 (IH above, IL below).** Cause: the two comparators decide at different speeds
  from their previous states, so the IH latch could hold 1 while the IL latch held 0; the rejection
  bench refused the run. Fix: bubble correction, the IH latch takes OH AND OL.
- **A digit that moves while its latch holds (ss_cold).** Seen at pH 4 and 5 at ss_cold: a
  captured digit jumped within one 1.5 ns step while its clock was steady (a latch storage node
  went from 0 to 1.40 V with both its input devices off). Cause: numerical, not the circuit: every
  node of the run showed point-to-point alternation (trapezoidal ringing), and the kit latch alone
  holds. Gear integration cut the jumps from 6 to 2 but doubled the run time (320 s against 156 s)
  and was not kept. The digits are now captured by kit flip-flops at the end of the sample phase
  (next item); the jumps seen since fall inside a stage's sample phase, not in its hold
  (design-notes-decide.md, runs ch_ss2 and ch_ssF of 2026-12-22).

## Blocks (summaries; causes and fixes in the block notes)

- Comparator, three cuts: a class-AB feedback comparator (-1 % in 440 ns), a follower-shunted
  one with capacitive feedback (oscillated in the channel), a swing-limited preamplifier with a
  cross-coupled load (580 ns at tt, no decision on one side at ss_cold and ff_hot, offset 3 sigma
  about 35 %). The cell now is a plain high-impedance comparator: correct and stable, too slow for
  the `decision` row at +-1 % (pending).
- Squarer: 19.8 % law error from unequal drain voltages (fixed with the cascode MK); a bootstrap
  capacitor tried against slow settling (dropped); the large-loop speed problem above.
- Copier: break-before-make at the hold edge (fixed by gating), a storage switch that would not
  conduct at ss_cold (now lvt), level-dependent error 0.5 to 0.9 % against 0.3 % (open).
- Readout: clamp lost at ss_cold pH 4 (diode sizes), OTA tail out of saturation at ss_cold, law
  bowed by 2.3 LSB (fixed with a cascode to 1.17 LSB); settling of 0.8 to 1.6 us after a pH step
  (open: the pH-step row misses).
- Benches: `<` and `>` inside ngspice `let` are redirections (every decide run voided); a vector
  made after `.op` vanished with that plot; trapezoidal ringing on current-fed diode nodes
  (gear in the settling decks); `all` is a reserved vector name.

## Second round (2026-12-22 and 23): comparator, squarer, Isq legs, readout, layout

Comparator (details in design-notes-decide.md):
- **Reference copy +-0.9 .. 1.4 % at the corners.** Cause: the mirror units of the two sides ran at
  different drain voltages, and same-VT self-cascodes left them in triode. Fix: lvt cascodes over
  the units; within 0.1 % at every corner.
- **Copy moved +3.9 % for 0.3 us after each decision.** Cause: the inverter sinks' gates were on
  IREF, and the swings of G and Z coupled in. Fix: the sinks on their own diode (NBI), the output
  cascodes on their own gate node (PC).
- **Output cascodes in triode (PC at 0.08 V).** Cause: the PC replica stacked two diodes. Fix: a
  self-cascode replica; PC now sits 0.09 V above PD.
- **Offset bench: 20 of 30 samples never tripped.** Cause: the fixture's own mirrors took mismatch
  (-20 % in one sample). Fix: ideal sources behind 1 Gohm and 5 fF in the fixture.
- **A latch pair on SMP raced at SMP's rising edge.** Fix: one kit dfxtp_1 a digit, clocked by SMPB.
- **Loop limit cycle at ff_hot.** Cause: lvt followers at L 0.5 overlapped. Partly fixed (N1 at
  L 1, 100 kohm in the followers' common source); at -1 % of the reference it still oscillates
  at ff_hot (row `decision` open).
- **Extracted comparator: no decision at +1 % at ss_cold.** Cause: IIN rested at 0.56 V, so the
  lower edge of the followers' dead zone sat where XB1 is in triode and inverter 1 has no gain.
  Tried: XA1 W/L 4/0.5 (IIN 0.64 V); every timed case decides at every corner (457 ns at ss_cold,
  still over 100 ns), but -1 % at ff_hot falls into a limit cycle; not taken into the cell yet
  (design-notes-decide.md, fifth attempt).
- **IIN coupled 15.5 fF to PD in the drawing; OUT's swing moves the reference copy by 2 %.** Cause:
  PD (about 2 pF of mirror gate) ran beside IIN's track, and 2 mV on PD is 2 % of the copy; the
  copy recovers over about 1 us. Tried: PD drawn `quiet` (IIN-PD 0.36 fF), with OUT-PD rising from
  1.34 to 2.28 fF; without OUT-PD the limit cycles grow (the kick acts as hysteresis). Not in the
  drawing yet (fifth attempt).
- **Wider followers (N1 2/0.5, P1 4/0.5) decided 0.99 x of IL high at ff_hot.** Cause: the lvt
  P1's edge is only 0.08 V below S at ff_hot; a wider P1 conducts at inverter 2's threshold. Not
  kept.
- **Wrong output for 100 to 900 ns after a far step to the near side (0.5 x -> 0.99 x).** Cause:
  IIN undershoots 20 mV while P1 still carries the far current, and the 3 nA difference needs about
  400 ns to bring it back; G runs the wrong way meanwhile. Open (row `decision`).

Squarer and Isq legs (details in design-notes-signal.md):
- **Isq unit of four W/L 2.4/18 in series gave sigma/mean 0.34 %.** Cause: the kit's mismatch of
  long pfets is about 1.4 times what sigma(VT) alone predicts. Fix: six in series a unit (259 um^2),
  0.166 %; the array is 4,150 um^2 of gate, not the plan's 2,800.
- **Stage residue 35 % low at ss_cold.** Cause: the squarer's input port at 1.47 V crushed the
  copier's OUTS leg. Fix: native follower F2; the residue is right, but the port is still 0.2 V
  above DR19's limit.
- **Split squarer (input in two halves) gained -37 %, then never settled.** Causes: VT differs
  between L = 2.2 and L = 1.5 (fixed: equal L, ratio in width); class-A followers on 3 .. 6 pF
  nodes let the reference node overshoot and relax for microseconds (not fixed; dropped).
- **Native followers W/L 10/0.6 put M2 and M3 out of saturation at ff_hot** (law 15.9 %). Fix:
  W/L 1/0.9.
- **Native F2 with an lvt F3 gave +15 % law.** Cause: about 0.45 V of drain imbalance through
  DIBL. Fix: native F3 and an output cascode regulated from B.
- **Split squarer at the plan's size (558 and 1,116 um^2 loop devices) oscillated in the stage**
  (fourth pass, schematic: not even the constant-input runs reached their operating point).
  Cause: followers on 3 .. 6 pF gates are 10 to 100 times slower than the 20 .. 200 fF drain nodes
  at 1.6 uA, while at 80 nA the drain nodes cannot be slowed; settling at the followers' own rate
  needs about 11 uA (20 uW) of helper current. Fix not found within the stage's power; the cell
  is unchanged.
- **A native follower on one side of the loop moved its gain by 5 % across corners.** Cause: its
  VGS (+0.09 / +0.18 / -0.01 V at tt / ss_cold / ff_hot) enters the loop's drain-sum balance,
  about 25 % of IOUT a volt through DIBL. Fix (attempt v6): natives in matched pairs on both sides
  of the loop; drain sums within 0.03 V at every corner, law 1.92 / 2.38 / 3.83 %.
- **FVF sinks on the loop gates oscillated before any step.** Cause: the sink's inner loop has its
  second pole on the 3 .. 6 pF gate; 0.27 .. 1 pF at the inner node did not compensate it. Not
  fixed; dropped.
- **A regulated output cascode cut IOUT for about 300 ns after an up step.** Cause: its gate node
  slewed on the regulator's 200 nA. Fix in the attempt: 800 nA (-87 % to -9 % in square_settle).
- **Stage bench misses at ff 1.62 V and ss 70 C (crossings).** Cause: the load copier's held
  current drifts during its hold at about 70 nA. Two copier attempts (S1 at L 0.5, a 35 fF MOS
  capacitor on the storage gate) were worse; open.

Readout (details in design-notes-frontend.md):
- **Boost sensed from the OTA mirror came on 200 ns late.** Cause: D1 rises only as its diode's
  current decays. Fix: separate helper pairs feeding the rectifiers directly.
- **An idle boost mirror diode sank a 1/t current tail from ISD** (I_OUT 3 % off 2 us after the
  step). Fix: every rectifier node held off by its threshold current.
- **Boost far weaker than sized at ss_cold** (46 nA of excess against about 160 nA). Cause: tail
  and threshold devices with different finger widths. Fix: whole units of the bias fingers.
- **Clamp 100 mV off and UGF 2 .. 4 MHz at ff_hot.** Cause: the up-boost copy (pfet_01v8_lvt,
  L 0.35) leaked 0.5 uA into GO at 15 mV of VSG. Fix: pfet_01v8.
- **A sink on ISD keyed to the boost left ISD lagging or leading GC** (4 .. 8 % at 740 ns).
  Replaced by the bootstrap capacitor CB.
- **With CB the partial step pH 6 -> 10 over-couples at ss_cold** (-8.6 %, -8 LSB). Cause: CB
  gives ISD a fixed share of GC's fall, and the rest relaxes at the minority current (about 425 ns
  at ss_cold, pH 10). Partly fixed (third cut): a 3.2 uA tail doubles the minority current, CB
  11.75 um: -4.0 % at 740 ns, 5 LSB in the channel at ss_cold (run tr_ss); that cut was taken out
  again (see "Channel runs refused in CI" below), so the readout is the second cut: -10.2 % at
  ss_cold. Open.
- **With the 3.2 uA tail, 10 -> 4 at ss_cold went +1.2 .. +4.9 % off at 740 ns** (-0.04 % before).
  Cause: the drains sat about 30 mV lower; after the step ISD dipped to 0.36 V, where the up
  boost's nfet pair had no headroom, and GC rose on the OTA's own 400 nA. Fix: MVC W/L 1/6
  (was 1/4): -0.05 %.
- **A capacitor from RFD to ISD shorted the clamp's input** (10 -> 4 42 % off at tt). Dropped.

Layout and extraction (details in design-notes-layout.md):
- **First drawn stage: 350 um tracks and couplings of up to 113 fF between digit nets and 41 fF
  between the two comparator inputs.** Cause: every row's tracks ran to trunks at the far right of
  the widest row, and ports were carried to the top edge. Fix: rows ordered so each block sits
  beside the blocks it talks to, the Isq array as one column, ports labelled at their trunk's
  upper end, 1 um track pitch, tracks and trunks ordered analog, VSS, VDD, logic.
- **Extracted copier held +5.7 % at 100 nA (schematic -1.5 %).** Cause: the storage node G lay
  beside N, P and IN in the channels (1.1, 1.75 and 1 fF; 1 fF is about 2 mV on G, 6 % at
  100 nA). Fix: G's tracks between VSS and VDD shield tracks; its couplings to signal nets are now
  0.8 fF or less. The extracted stage still settles worse than the schematic one (open:
  stage_settle).
- **hvi spacing between native devices side by side.** Fix: a well or implant that every device of
  a row has is drawn once across the row.
- **By-hand corner runs stopped with a BSIM fatal (Pclm negative) at ss.** Cause: the kit's models
  need ngspice's `ngbehavior=hsa` and `ng_nomodcheck`, which the sign-off tool sets and a plain
  ngspice does not. Fix: by-hand runs write the same .spiceinit.
- **The extracted channel ran twice as long as the schematic one** (430 s a pH point at tt with
  others sharing the machine). Fix: ngspice's KLU sparse solver in the channel decks: the same
  codes and power in 232 s.


## Control flow (cph_ctrl, stock OpenROAD flow)

- **The flow stopped reading the SDC (`Error: 1_2_yosys.sdc, 19 stoi`).** Cause: the constraints
  named the digit ports as in the RTL, d[1][*], but the synthesised netlist flattens the packed
  port d[8:1][1:0] to d[15:0]. Fix: the SDC names the flat bits (stage k's pair is d[2k-1:2k-2]),
  with the mapping in a comment.
- **123 repair buffers for hold (356 cells, 3870 um^2).** Cause: the first SDC took 0.5 ns of
  clock uncertainty for hold as well as setup, more than the clock-to-Q of the alignment line's
  flop-to-flop paths at ff (0.19 ns), so the flow padded every one of them. Fix: 0.1 ns for hold
  (the tree's skew beyond the derate; the bench clock's jitter does not enter a same-edge hold
  check), 0.5 ns for setup: 273 cells, 3039 um^2, hold slack 0.097 ns at fast.
- **The transfer plot found no codes in values.csv.** Cause: signoff's spec/values.csv holds only
  the rows' figures, not every figure a bench prints. Fix: docs/plots.py reads the codes from the
  transfer bench's output in the same run (spec/transfer/CORNER/command.log) and the DNL a code from
  a dnl.csv the dnl bench writes in its run folder.

## Pipeline model and its parameters (2026-12-23)

Runs and figures: [design-notes-model.md](design-notes-model.md).

- **The model stopped on any parameter table, and read `il` wrongly.** Cause: Icarus 13 cannot
  `$fscanf` into an element of a two-dimensional real array, and mis-handles a `string` variable in
  `$fscanf`, `case` and `==` (il read as 0.94 A). Fix: names read into a packed vector, values into
  scalars first; tests feed tables, garbled and missing files through Icarus.
- **The ramp bench could not hand the parameter file's name to the model.** Cause: Icarus 13 does
  not pass a string parameter on through another one ("Unable to bind variable"). Fix: the bench
  takes its file names as macros.
- **Model codes 3 to 4 above the transistors' at tt.** Cause: the block runs fed VBH and VCP
  straight from I_B; the stage makes them through its MPD-MVB pfet mirror, which leaves Isq_0 2.6 %
  higher (100.7 against 98.1 nA), 2.4 codes. Fix: each block run builds the stage's local bias device
  for device.
- **The stage's IL trip was not inside a +-25 % window at tt** (D0 read 1 from 220 nA up, extracted).
  Cause: the extracted IL comparator trips at 190 nA, 37 % below 300 nA (OL rises 430 ns into the
  sample at 200 nA). Fix (of the bench): a staircase over 0.5 .. 1.35 of the nominal threshold, up
  and back down. The trip itself is below 2 Isq_0 (201 nA), the redundancy's lower edge: open, with
  the comparator's decision row.
- **A trip not one clean step at ss_cold** (IH on the way down: 1, 0, 1, 0). Fix: the trip from the
  count of each digit on each way, digits out of order counted, at most two.
- **A copier error read in the third period could be a start-up transient.** Checked: at ss_cold,
  81 nA, the held current is the same from the third period on (91.2 nA against 80.7 nA in, the
  tracking copy moving 157 -> 99 nA over each sample); the bench reads the fourth period and prints
  the change from the third.
- **A fault on one unit of the 1600 nA leg (left off) did not move dnl_max at tt** (0.36 with the
  fitted parameters: the other errors mask a 6 % Isq_2 step), and one of the D0 leg left off moved it
  to 1.04 only. Fix: the planted fault wires a D1 unit to IREF (Isq 200, 500, 1600 nA).

## Control benches and replay (2026-12-23)

Runs and figures: [design-notes-ctrl.md](design-notes-ctrl.md).

- **The first control bench passed a rounding slip** (0 failures). Cause: at the code centres stage
  8 always gives d = 0 or 2, so the last half LSB never rounds. Fix: a second pass of all 256 codes
  0.2 of a code above their lower edge, where stage 8 gives d = 1; the slip now gives 255 failures.
- **The bench never reset the control** (valid x on every sample). Cause: `rst_n = 0` in its
  declaration makes no negedge event in Icarus, and the reset is asynchronous. Fix: rst_n starts
  unknown and falls at 50 ns.
- **The reset test counted 7002 unknowns on known outputs.** Cause: in Icarus 13 `$isunknown` of a
  concatenation returns 1. Fix: `(^{code, valid}) === 1'bx`.
- **The bench's expected codes came out x.** Cause: Icarus 13 evaluates `s += int'(bit) *
  $pow(2.0, e)` inside a real function as inf. Fix: the digit summed in an int, then
  `s = s + dk * 2.0 ** e`.
- **digits.codes refused the ss_cold pH 10 run of run S.** Cause: it read sample 9's stage 3 (a
  digit moving) before finding that stage 8's window of that sample lies past the end of the run.
  Fix: it stops at the last complete sample.

## Channel decks: flip-flops flipped by the solver (2026-12-23)

- **At ff_hot, pH 4, the kit flip-flops of stages 1, 3, 5 and 7 all fell to 0 at 11.208 us, 7.8 ns
  after a rising clock edge, while their D inputs stayed high, and came back at the next capture**
  (run S's deck, extracted stage, by hand with stage 1's comparator outputs and the phases saved;
  the replay had found the 7.6 ns). Cause: numerical, not the circuit: the step that crossed PH1B's
  fall (0.7 ns, PH1B 1.98 -> 1.38 V in one step) landed the flip-flops' slave latches on their other
  state. The same deck with the default solver, or with KLU at a largest step of 5 ns or 2 ns, or
  with trtol = 2, keeps every flip-flop (runs ffg_noklu, ffg_step5, ffg_step2, ffg_trtol: 513, 339,
  487 and 482 s against 281 s). Fix: the channel decks (transfer, rejection) step at most 5 ns.
  The flips moved Isq for one sample phase. The Python extraction and cph_ctrl read each digit in
  the hold half of its window, before such a flip, so the flipped values were not read; how much the
  squarer's settling from the wrong Isq moved the residues was not measured.
- **With steps of at most 5 ns the extracted channel at tt lost its transfer figure** (pH 4, 5 and 6
  refused: the last four codes spread over 53..55, 79..82, 106..108), where 10 ns steps had given
  1.67 LSB with a spread of one code. Cause: the channel's codes at a constant pH wander by two or
  three codes from sample to sample, in the digits of stages 5 to 8 (stages 1 to 4 repeat); which
  four samples fall within one code depends on the step (at 2.5 ns pH 4 gives 52..55 and pH 5
  80..81). The readout's current into stage 1 repeats within 0.05 % (design-notes-model.md), so the
  wander is the pipeline's: the extracted stage does not settle (stage_settle 9.4 % at tt) and the
  extracted comparator decides in 270 ns to more than 1 us (decision). Not fixed: the 10 ns figure
  held by luck; the row fails CI until the stage settles.
  Seen beside it in run CI: the last sample before the pH step (sample 6) reads 1 to 2 codes above
  the median of samples 3 to 5 at tt, pH 4 to 7; its stages 2 to 8 convert after the step, so the
  bench's settled window (samples 3 to 6) holds a sample that the step may disturb. Not changed
  here: samples 2 to 5 alone still spread over two codes at pH 5 and 6.
- **The ss_cold transfer bench ran out of its 20 minutes in CI.** Cause: the bench's minutes count
  from its start, and it waited on the channel lock behind the tt, ff_hot and 2 MS/s benches (each
  about 7 minutes with 5 ns steps and the machine shared). Fix: 35 minutes for the channel benches.

## Drawn comparator and channel start (2026-12-23, afternoon)

- **The drawn comparator was four to eight times slower than its schematic** (decide at tt: 407 /
  367 / 201 / 187 ns with every extracted node load, 57 / 49 / 30 / 26 ns without). Cause: the
  one-track-a-net wiring put G's met3 track beside IIN's in every channel (9.5 fF of Miller
  capacitance across inverter 1) and Z's beside OUT's (12.6 fF across the output inverter), and sent
  every multi-row net to a trunk at the cell's right side (G 46 fF). Fix: local trunks for the gain
  nodes, the gain stages at the left of their rows, G's track first and IIN's and S's last
  (design-notes-decide.md, fourth attempt): G-IIN 0.68 fF, 219 / 129 / 105 / 64 ns at tt. Still
  open (decision): the remaining 2 fF of G-IIN and G-S coupling and the ss_cold far-low state.
- **With the comparator's thresholds right, dnl_max at ss_cold rose from 0.90 to 2.23 LSB**
  (missing codes 3 -> 7; model, `signoff sim signoff/cadphlog.toml dnl --corner ss_cold`). The
  extracted IL trip had been 233 nA held, 4 % below its nominal 243 nA; now 242.5 nA. With the new
  parameters and only IL set back to 233 nA the model gives 0.90 again (runs/dnlx, by hand), so the
  earlier figure held by a threshold error that happened to offset the copier's error at the bottom
  of the range (+12.6 % at 81 nA, +67 % at 57 nA held at ss_cold) and the squarer's law; the widest
  code is 16 (about 80 nA into stage 1). Not fixed by moving IL back: the copier's low-current
  error is the cause (stage_settle, DR7).
- **At ss_cold every channel run after the comparator change gave code 127 then 255** (stage 1
  right, stages 2 to 8 at d = 2 in every sample). Cause: ngspice's operating point failed (gmin and
  source stepping) on the new netlist, and its fallback, a 10 us transient op, left stage 1's Isq
  gate node (about 46 pF of unit gates on about 300 nA, time constant about 20 us) unsettled: the
  squarer's IREF sat at -0.13 V with no Isq, its output sank several uA, and stage 2's copier held
  that. The operating point had converged by true gmin stepping in every earlier CI run (31 of 31
  channel runs). Fix: the channel decks (transfer, rejection) set `optran 1 1 1 1u 300u 0`, a
  300 us transient op when the other methods fail; the same pH 4 deck then gives the digits the
  earlier runs gave (runs/opt/full).

## Copier, extracted (2026-12-23; design-notes-signal.md, fourth pass)

- **The extracted stage did not settle (stage_settle 9.4 to 14.9 %) and its constant-input reference
  drifted at 80 nA.** Cause: the dump node ND sat at VSS in hold and the storage device recharged it to
  about 1.4 V at every sample start; at 80 nA G was still 3 mV from final at the end of the sample, more
  so with the extracted ND (14 fF of wiring). Fix: the dump switch moved to MD's source (P to Q), MD's
  drain on VSS; 10.0 -> 3.2 % at tt.
- **The held current followed the next input.** Cause: 0.22 fF from G to the replica node R, which in
  hold follows the next sample. Fix: R and IN's switches drawn in another row than G; with W/L 4/1
  storage 3.2 -> 0.19 % at tt (5 ns steps).
- **The held current drifted +12 % over a hold at ff_hot, 100 nA (schematic).** Cause: the lvt S1
  leaked from G to N (N at VCP + VSG(MD), 0.27 V below G; S1's gate only 0.19 V above G). Fix: S1 and its
  dummy standard-VT pfet_01v8: +0.2 %.
- **With S1 standard-VT at L 0.35 the stage missed by 5.3 % at ss_cold.** Cause: G at 0.93 V at
  1.3 uA gives S1 too little gate drive to settle the diode within the sample. Fix: L = 0.15.
- **The stage bench's figure depended on the step size.** Cause: with at most 5 ns steps the held 80 nA
  residue moved by 1 % between runs of different step histories (0.1 % at 1 ns, 0.03 % at 0.25 ns).
  Fix: the stage and copier benches step at most 0.25 ns. The channel decks still step at most 5 ns,
  so their extracted codes carry this noise too (not changed here).
- **Still missed: stage_settle 0.59 % at ss_cold** (400 nA after 1.3 uA). Cause: the squarer's
  regulated cascode gate Y is still rising at the end of hold (MK has no VDS at ss_cold); the copier's
  held G repeats within 0.01 mV. Not fixed here (the squarer's cell).
- **Still missed: the copier's level-dependent error (DR7), -6.9 / -3.4 / -13.3 % extracted.** Cause:
  P's net step between sample (MC in triode, P near G) and hold (P = VCP + VSG(MD)) couples to G, plus
  the clock couplings and the S1/dummy split, worst at ff_hot. Not fixed.
- **With the redrawn copier the channel's codes toggle across two codes at some pH points** (run
  CI of 11:33 UTC: tt pH 4 57 .. 60, ff_hot pH 4 78 .. 80 and pH 9 187 .. 190, rejection at ff_hot
  142 .. 144; each refused, so transfer_tt and rejection, met before, fail CI). Cause: at tt pH 4
  stage 3's input sits at its IL threshold and the digits alternate between 0,2,1,2,... and
  1,0,2,1,..., which land two codes apart: across a threshold the two residues differ from 4:1 by
  step_lo -3.8 % (model, tt), mostly the copier's level-dependent held error (+12.7 % at 70 nA to
  +1.1 % at 1.1 uA at tt in the dnl bench's block run; DR7 diff_pct -13.3 % at ff_hot) and the
  squarer's law. The copier before this pass held less error at the levels that meet here, so
  these pH points happened to sit between thresholds. Not fixed: the redrawn copier is kept, since it
  settles the stage (stage_settle met at tt and ff_hot), brings dnl_max at ss_cold back within
  limits (0.37 LSB) and gives the ss_cold transfer its first figure (2.5 LSB, met); the level error is
  the next step (DR7).
- **The channel's codes toggled at some pH points and moved by up to 3 LSB with the integration
  method** (tt pH 4: 57 .. 60 in run CI of 11:33 UTC). Cause: the channel decks integrated with
  ngspice's default trapezoidal method; the residue currents between stages (0 V sources put in by
  hand, runs/diag1, tt pH 4) rang point to point by +-0.2 uA on 0.3 .. 0.9 uA at the 5 ns steps, so
  each held current carried a numerical error that depended on the step history, and a stage whose
  input sat at a threshold took either branch with residues that did not agree. Fix: the channel
  decks (channel.deck, benches/rejection.sp) integrate with gear, as the copier and stage benches
  already did: the residues are smooth, agree with a gear run at 2 ns steps within about 1 % in
  stages 1 to 4, and tt pH 4 gives code 55 in every sample (runs g5, g2; then runs trG_tt, trG_ss,
  trG_ff: transfer 2 / 2.5 / 2 LSB at tt / ss_cold / ff_hot, every run settled).

## Copier, level-dependent error (2026-12-23; design-notes-signal.md, fifth pass)

- **Switching MC's gate to VDD in hold (so N keeps G's value) cut diff_pct to -0.39 / +1.21 / -6.76 %
  but broke stage_settle (0.555 % tt, 1.48 % ff_hot).** Cause: the gate node's charge, taken from and
  returned to VCP at each phase edge, kicked VCP by up to 65 mV for about 200 ns; the legs' drains and
  the squarer's input moved during the hold. Fix (not made): MC's gate needs its own low-impedance
  level. Cell not changed.
- **A standard-VT series switch between MC and N, off in hold, gave +3.1 % at ss_cold.** Cause: N
  floated between S3 and the new switch, whose gate edges kicked it by +200 to +300 mV. Not kept.
- **MD W/L 4/1 alone (P's hold value nearer its sampling value) missed stage_settle at tt (0.491 %,
  80 nA after 1.3 uA).** Not analysed further; not kept.
- **Still missed: DR7 diff_pct -6.89 / -3.40 / -13.3 % extracted.** Causes measured: N's step to P in
  hold through 0.62 fF of wiring (+4 % at 1.6 uA, tt); P's step (-80 mV at 70 nA, -35 mV at 1.6 uA at
  tt, -220 mV at 100 nA at ff_hot) through MS's overlap and 0.54 fF; the clock couplings; and a tracking
  slope of +0.7 to +1.5 % from MS's drain (near G while sampling) against the legs' drains.

## Comparator, sixth attempt (2026-12-23; design-notes-decide.md; none taken into the cell)

- **A level shift between G and P1's gate left inverter 2 with no threshold inside the zone.**
  A pfet_01v8_lvt diode in inverter 1's sink path (G -> XX -> GP, P1 on GP) narrows the dead zone
  to 0.24 / 0.18 / 0.10 V (ss_cold / tt / ff_hot) with its centre 0.36 V above IIN at every corner,
  but the pfet_01v8 inverter 2 trips below the zone at every corner (Z never switched), and a
  pfet_01v8_lvt inverter at one density would miss the centre by up to 0.07 V against 0.05 V of
  half-width at ff_hot. With P1 and XX at their bodies at VDD, P1 could not sink the far-low current
  at ss_cold (IIN 0.685 V against 0.565 V). Fix tried: P1 2/0.5 in its own well (body at S), XX body
  at G, XA1 4/0.5 (IIN held within 4 mV at every corner); threshold: next note.
- **A differential pair on the replica's GR decided right but stayed slow, and cycled after far
  steps.** A half-scale replica of the loop gives GR at the zone's centre; the nfet pair's output
  swung only down to its tail node (0.46 to 0.72 V, 7.7 uW at tt through the output inverter) until
  a common-source stage followed it. Delays 184 / 127 / 89 / 64 ns at tt: G still travels 0.32 V
  after a far step through 2 to 3 fF of Miller capacitance, and ends only 67 mV beyond GR. After
  0.5 x -> 0.99 x of IH the follower's turn-off charge (IIN 26 mV low) drove G past GR, and each
  output edge kicked IIN by 7 mV: a cycle of about 60 ns for the whole window. GR moved by 40 mV
  after far steps (shared NBI); 60 fF on GR held it within 10 mV but changed nothing else; removing
  the followers' 100 kohm made the IL end states hold at tt and every case 10 to 20 % slower. Not
  fixed: the decision row stays pending; the cell stays the fourth attempt's.

## Squarer, stage_settle at ss_cold (2026-12-23; design-notes-signal.md)

- **stage_settle missed at ss_cold (0.584 %, 400 nA after 1.3 uA).** Cause: at ss_cold the output
  cascode MK has no VDS (the next copier's IN level with D4), so Y goes to VDD in every hold; PY's
  200 nA brought it back from about 1.22 V too slowly after a full-scale period. Fix: PY 1.5 times PD
  (300 nA): 0.204 / 0.109 / 0.286 % at tt / ss_cold / ff_hot, extracted. Twice PD gave 0.130 % at
  ss_cold but 0.314 % at ff_hot (missed). Neither kept: see the next section.
- **A hand copy of a sign-off deck ran at 1.8 V instead of the corner's 1.62 V.** Cause: the bench
  keeps its own `.param vdd=1.8` after the header's, ngspice takes the last `.param` of a name, and
  the sign-off tool writes the corner's `.param vdd` again at the end of its deck, which the hand
  copy (the deck's first 60 lines) left out. Fix: hand copies keep the deck's last lines or drop the
  bench's `.param vdd` line.

## Channel runs refused in CI (2026-12-23)

- **With the readout's third cut and the squarer's PY at 1.5 PD, the CI run refused two pH runs**
  (clean clone, 15:53 UTC, commit 21f9dac: ss_cold pH 4, codes 33 .. 35; ff_hot pH 5, 94 .. 96;
  transfer at tt 1.5 LSB and every other run settled). Cause: where a stage's input sits at a
  threshold, its two digit branches land up to two codes apart (the residue step across thresholds:
  square_step, DR7), and any change to the readout's currents or the squarer moves which pH points
  sit on a threshold; the two changes had been run through the channel together only at tt.
  Fix: both cells went back to the versions whose channel runs settle at every corner (commit
  ca6c66c, runs trG_tt, trG_ss, trG_ff); the two changes stay recorded (design-notes-frontend.md,
  design-notes-signal.md). The cause itself stays open (square_step, DR7).

## Digits captured far below IL in the drawn stage (2026-12-24)

- **The drawn stage of commit 9e5daf3 captured d = 1 for inputs well below IL.** On
  benches/stage_digits.sp (row stage_digits: the extracted stage as stage 1 with cph_bias and
  cph_clkgen, inputs scaled by IB/400 nA), that commit's cells gave 70.3 % at tt (192 and 197 nA
  after a 1.45 uA sample taken as 1; 109 nA after 825 .. 900 nA taken as 1) and 60.2 % at the
  resistor crossing (ff, 1.98 V, 70 C, high R and C: every input from 126 to 196 nA after a high
  sample taken as 1). Cause: at each sample start the copier's switching and the previous held current
  throw the IL comparator's G toward the "1" side; with 46.5 fF of wiring on G and 58.2 fF on the
  followers' source S, slewed by one 150 nA sink unit, G had not come back when the flip-flop took
  OL (hand runs of the bench on those cells at the crossing: G at 1.1 V, OL high at the edge, 190 nA
  steady). Why no bench saw it: the stage bench drove only 80 nA, 400 nA and 1.3 uA from an ideal IB, the
  decide bench has no copier, and the transfer bench converts only whole pH points. Fix: the
  comparator as drawn now (gain nodes drawn short: G 11.1 fF, S 10.0 fF of wiring; two NBI units in
  each inverter sink) with the redrawn copier: 0 % at tt, ss_cold, ff_hot and the crossing, every
  output that decides a digit settled 291 ns or more before its capture edge. The bench and its
  row stay.

## A channel run stopped by a clock limit (CI, 2026-12-23)

- **CI failed: one of the seven tt runs of the transfer bench gave no result** ("1 of 7 runs
  failed"; the whole CI took 3122 s against 2585 s in the run before on the same cells). Cause: not
  read (the run's log was not kept); the likeliest is the bench's own limit of 10 minutes of wall
  clock a pH run, since with the extracted stage and the machine full a run takes 337 to 459 s here
  (runs/tr_tt, runs/half_tt) and more on a slower or busier machine. Fix: the project's own code sets
  no time limit on a simulation (transfer runs, the model's block runs, the replay and control
  benches, the tables); the sign-off tool's `minutes` bounds each bench, 60 for the two transfer
  benches, which wait on one lock.
