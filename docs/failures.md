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
- **With CB the partial step pH 6 -> 10 over-couples at ss_cold** (-8.6 %, -8 LSB). Open.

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

