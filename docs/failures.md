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
- **A digit that moves while its latch holds (ss_cold, open).** Seen at pH 4 and 5 at ss_cold:
  the IH comparator's slow node crossed its threshold during the hold phase and the latch output
  followed although GATE was low; the same kit latch holds in a bench of its own at ss, 0 C,
  1.62 V. Cause not found yet (pending: latch_hold).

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
