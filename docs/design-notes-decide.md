# Design notes: decision and clock (cph_comparator, cph_clkgen)

All figures are **schematic** (kit models, junction areas, estimated wire loads) unless a line says
otherwise. Runs of 2026-12-22/23 are named by their folder under runs/ (git-ignored) and by the
command that made them. Sizing data: build/tables/summary.csv (`make tables`).

Table values used (W/L = 4/2 sweeps, |VDS| 0.6 V):

| Device | corner | n | Ispec (nA/sq) | VGS at 100 nA/sq | Cgg (fF/um^2) |
|---|---|---|---|---|---|
| nfet_01v8 | tt / ss / ff | 1.44 | 1172 / 1022 / 1384 | 0.525 / 0.565 / 0.470 | 6.1 |
| nfet_01v8_lvt | tt / ss / ff | 1.23 | 550 / 420 / 731 | 0.413 / 0.454 / 0.360 | 6.1 |
| pfet_01v8_lvt | tt / ss / ff | 1.43 / 1.41 / 1.55 | 54 / 30 / 132 | 0.458 / 0.593 / 0.295 | 6.2 |

The tables hold no pfet_01v8 sweep; pfet_01v8 levels below are read from the runs' operating points.

## cph_comparator VDD VSS IIN IREF OUT

Fourth cut (cells/cph_comparator.spice, 27 transistors, 2 kit resistors). Ports and current directions
as before: the stage sources IL or IH into IREF and sinks the signal copy from IIN; OUT = 1 (VDD)
when the signal is at least the reference, rail to rail into one kit D input.

### Structure and sizes

1. **Reference mirror IREF -> IIN, 1:1 through Iref/2.** Unit W/L 4/16 (separate instances, so
   each draws its own mismatch): nfet_01v8 diode pair MN1A/B, copy MN2 into the pfet_01v8 diode
   MP1, copy pair MP2A/B into IIN. Each unit sits under a W/L 4/2 lvt device with the same gate
   (self-cascode): the lvt's lower threshold leaves every unit about 0.1 V (nfet) and 0.2 V or more (pfet)
   of drain-source voltage, equal on the two sides of each mirror whatever IIN and PD do. The
   output tops MP2CA/B take their gate from PC, a copy of PD's self-cascode diode at a lower
   current (PC 0.09 V above PD), so IIN's swing does not kick PD (1.2 pF, 0.3 us to recover).
   Matching: sigma(VT) 3.4/8 = 0.43 mV (nfet unit), 5.9/8 = 0.74 mV (pfet unit); gm/ID about 20/V
   (nfet, 600 nA/sq against Ispec 1172 nA/sq) and about 10/V (pfet, strong inversion; an estimate,
   the tables hold no pfet_01v8 sweep) give 0.85 %
   and 0.74 % a unit, x sqrt(1.5) for each 2:1 pair: 1.05 % and 0.9 %, about 1.4 % in all.
2. **Comparison node IIN** (the loop of Traff's comparator, "Novel approach to high speed CMOS
   current comparators", 1992, as reviewed in Rodriguez-Vazquez et al., "High Resolution CMOS
   Current Comparators", 1995): the net current meets two followers, N1
   (nfet_01v8_lvt 0.5/1, sources into IIN) and P1 (pfet_01v8_lvt 1/0.5, body at VDD, sinks),
   whose gates are G, the output of inverter 1 (XA1 pfet 2/1, sink XB1 Iref/2) driven by IIN. One
   follower conducts for each sign of the net current and neither in between, so the loop rests
   only where one follower carries the whole net current: the trip is at zero net current whatever
   the inverter's threshold or the followers' sizes, and G parks at IIN + VGS(N1) or IIN - VSG(P1).
   Rs (2 x res_high_po_0p35, l 49.5, 100 kohm) in the followers' common source damps the charge a
   follower dumps into IIN as it turns on (without it the loop oscillated at ff_hot).
3. **Inverter 2** (XA2 0.5/0.5, sink XB2 Iref/2) reads G against a threshold near IIN's level, the
   middle of the followers' dead zone; XI1 gives OUT.
4. **Shunt (regeneration):** OUT switches XSW, which adds the leg XB2S of the NBI mirror to Z's
   pull-down: Z and OUT regenerate. Its hysteresis is at G only (estimated 10 to 15 mV, n UT ln
   of the current ratio) and none is seen at the input (the
   ramp bench's lag, hysteresis included, is 0.12 to 0.20 %).
5. **Bias:** NBI, an nfet diode fed Iref/2 by MPB from PD; every bias follows IREF.

Departure from the architecture's wording: the regenerative shunt acts on the output node Z, not
on a mirror that carries the input. Shunting a fraction of the input mirror gives an input
hysteresis equal to that fraction, so below 1 % it adds little regeneration; the follower loop
needs none to decide, because its trip is set by the followers' dead zone, not by a gain.

Levels (operating points, runs/c4): IIN rests at 0.63 V (ss_cold), 0.85 V (tt), 1.12 V (ff_hot);
PD 0.43 / 0.66 / 0.91 V, PC 0.52 / 0.75 / 1.00 V, PB 1.20 / 1.31 / 1.41 V: MP2's units keep 0.4 V of
VSD and the tops 0.15 V or more at the resting IIN.

### Results (schematic)

`signoff sim signoff/cadphlog.toml decide --corner C --out runs/so_d_C` (no mismatch). Delay: step
to OUT within 10 % of the far rail, slower of each pair in the row. "States" is the bench's check
that every window ends right and that the windows with no change of decision, and the far steps,
hold the right output 100 ns after their step.

| Corner | IL +1 % | IL -1 % | IH +1 % | IH -1 % | states | row figure | power IL / IH (uW) |
|---|---|---|---|---|---|---|---|
| tt | 78.8 | 65.5 | 40.8 | 34.6 | fail | 1000 (missed) | 1.98 / 3.95 |
| ss_cold | 225.9 | 68.3 | 230.4 | 36.6 | fail | 1000 (missed) | 1.77 / 3.52 |
| ff_hot | 68.2 | 63.6 | 36.0 | 33.8 | fail | 1000 (missed) | 2.20 / 4.37 |

What the waveforms show (runs/c4/w_F_*, OUT crossings of VDD/2 in each 1 us window):
- tt: every window ends right; after the far steps to the same side (0.5 x -> 0.99 x, 2 x -> 1.01 x)
  OUT turns wrong 37 to 90 ns after the step and is right again 123 to 250 ns after it (2 x ->
  1.01 x rings once more, wrong from 278-357 ns to 554 ns at IL); after the -1 % changes OUT
  turns back wrong from 94-191 ns to 176-387 ns.
- ss_cold: the +1 % changes take 226 to 230 ns (first crossing 222 ns, two further crossings by
  535 ns); 2 x -> 1.01 x turns OUT wrong from 40-75 ns to 234-353 ns.
- ff_hot: at -1 % (2 x -> 0.99 x and 0.5 x -> 0.99 x) the loop oscillates for the whole window
  (period about 200 ns); the row's end check catches it.

`signoff sim signoff/cadphlog.toml offset --corner tt --samples 30 -j 2 --out runs/so_off2`:
**met**, mean +- 3 sigma -5.53 to +4.96 % of IL (sigma 1.75 %, samples -4.80 to +3.24 %); IH
sigma 1.11 % (samples -2.72 to +1.85 %). All 30 samples trip inside the ramp; lag 0.17 to 0.18 %
(IL), 0.11 to 0.14 % (IH). No mismatch (runs/c4/w_H_*): -0.06 % (tt), -0.13 % (ss_cold), -0.05 %
(ff_hot) for IL, lag 0.15 to 0.20 %.

### Not met / open: row `decision`

Best figure: 78.8 ns at tt and 68.2 ns at ff_hot for the four timed changes, 230 ns at ss_cold;
the row prints 1000 at every corner because of the glitches and the ff_hot oscillation above.
Causes:
- ss_cold, +1 %: in the far-low state P1 must sink 150 to 500 nA, which needs more VSG than IIN's
  level (0.63 V) leaves, so G sits at VSS; after the step G slews up across the whole dead zone
  with inverter 1's spare current (about 5 mV/ns).
- glitches: the follower that carried the far current keeps carrying it until G moves; the charge
  overshoots IIN past inverter 1's threshold and G crosses the dead zone the wrong way.
- ff_hot, -1 %: with a few nA in P1 the loop is two integrators with little damping.
Attempts in this cut (decide bench, schematic, runs/c4; made before the PC replica was fixed, on
a cell otherwise the same):
1. Miller capacitor G to IIN, 0.3, 0.5 and 1 fF: fewer glitches at tt (1 fF: one left), but
   slower: 142 ns at tt, 331 to 377 ns at ss_cold; ff_hot still failed its end check.
2. More damping in the followers: Rs 300 kohm, and longer followers (N1 L 1, P1 L 1): no change at
   ff_hot; P1 L 1 made ss_cold 281 ns.
3. Inverter 1 with more gain (XA1 L 1 and 2): L 2 stable at ff_hot but 224 to 473 ns; P1 with its
   body at its source (lower VSG): ss_cold 95 ns, but ff_hot oscillated (P1 leaks near G = IIN).
Next: a swing limit on G (clamp G within the dead zone's edges, so no far state starts from a
rail), or a resettable (sampled) comparator with the feedback released at the start of each
sample, which needs SMP at the cell.

### Earlier cuts (record)
- First cut: follower-shunted input node with a free-running inverter: oscillated (full swing
  every 10 to 30 ns) in the channel; -1 % cases never decided; about 10 uW.
- Second cut: swing-limited class-AB input node, regenerative preamplifier (cross-coupled loads
  0.9): 582 ns at tt, no decision on one side at ss_cold and ff_hot; offset sigma about 12 %.
  Its corner trip shifts (-1.96 % ss_cold, +2.09 % ff_hot) match the copy error of its reference
  mirror (ratios made with nf: +-0.9 to 1.4 %, see failures), not only the preamplifier.
- Third cut: plain high-impedance node, no feedback: no decision within 1 us at +-1 %; in the
  channel its input node sat near the inverter threshold and was kicked at every phase edge (DR14).

## Digit capture in cph_stage (DR15)

The decision section of cells/cph_stage.spice now captures each digit in a kit flip-flop
(sky130_fd_sc_hd__dfxtp_1, transistor level) clocked by SMPB: D0 = [I >= IL] and D1 = [I >= IH]
(IH's D is still the bubble-corrected OH AND OL) are taken at the end of SMP and change only just
after SMP falls; D0B and D1B for the Isq switches come from the captured digits. A first version
used a latch pair on SMP alone (dlxtp, then dlxtn); it raced at SMP's rising edge (the first latch
opens as the second closes: five digits moved there at tt, pH 9, runs/ch_tt) and is replaced.
python/cadphlog/digits.py needs no change: it reads a stage's digits at 0.25, 0.5 and 0.75 of the
half period after the stage's sample phase, inside the whole period in which a captured digit holds.

## Channel check (schematic)

`PYTHONPATH=python python3 -m cadphlog.transfer --corner C --ph P Q --jobs 2 --out runs/ch_...F --save
...` (the new `--save` option writes further vectors, here stage 1's and stage 4's comparator nodes,
to each run's wave.txt); final cells (flip-flop capture, PC replica fixed).

| Run | pH | code (conversions before the step) | run time | judged |
|---|---|---|---|---|
| runs/ch_ssF, ss_cold | 6 | 90, 91, 91, 91, 91, 91, 91: **91** | 176 s | settled (earlier cuts: never settled) |
| runs/ch_ssF, ss_cold | 4 | 0, 35 x 6: **35** | 169 s | settled |
| runs/ch_ttF, tt | 9 | **186** | 180 s | settled |
| runs/ch_ttF, tt | 7 | 132 x 5, 131, 130 | 209 s | **refused**: the last four spread over 130..132 |

At tt, pH 7, samples 5 and 6 differ from 0 to 4 only in stages 6 to 8 (digits 2,1,1,1 then
2,1,1,0 then 2,0,2,0 for stages 5 to 8), the conversions that stages 5 to 8 make after the bench's
pH step (6.75 us); an earlier run of the same cells with the latch-pair capture (runs/ch_tt) gave
131, 132, 131, 131, 132, 132, 132 there. A rerun with stages 5 to 8's comparator nodes saved
(runs/ch_tt7, same cells, same codes, 198 s) shows every one of their comparators parked on its
side (G unchanged over the last 50 ns, OUT at a rail) at each capture edge of samples 4 to 6; the
digits that change (stage 6 IL, stage 8 IL) follow a change of those stages' inputs, not a late
decision: stage 5's IH node G drifts 1.43, 1.42, 1.35 V over samples 4 to 6. The residue reaching
stages 6 to 8 moves after the pH step; why is open (the stages' inputs were not saved).

Comparator input nodes around the capture edge (waveforms in the runs above, checked with a
script reading wave.txt at every SMP of the stage):
- ss_cold, pH 6, stage 1, IL comparator (DR14's case, 217 nA against IL 243 nA): at every capture
  edge IIN rests at 0.624 V and G at 0.064 V (P1 side, d = 0), unchanged over the last 50 ns and
  more; OUT is low at the edge. After each sample start OUT turns high for 45 to 110 ns (from 92
  to 99 ns into SMP until 142 to 201 ns) while the copier's output settles, then low for the
  remaining 290 ns. After the pH 10 step: G 1.38 V, OUT high, d = 11.
- tt, pH 7, stage 4, IH comparator (DR14's second case): IIN stays within 0.70 to 1.01 V (it was
  pulled to 0.55 V with the third cut) and rests at 0.806 V with G at 0.37 to 0.39 V for the last
  50 ns before every edge; OUT pulses high from 35-51 ns to 65-158 ns into SMP, then stays low.
- tt, pH 7, stage 1, IL comparator: G at 1.445 V (N1 side) at every edge, IIN 0.84 V; no pulse
  after the first sample.
The digits therefore come from a node that has settled on its side for 300 ns or more before the
edge; the pulses early in SMP no longer reach Isq (captured digits only).

Crossings (outside CI): `signoff sim signoff/cadphlog.toml decide --corner ff_hot --at vdd=1.62
--out runs/so_x_ff162`: 63.9 / 61.4 / 34.2 / 32.8 ns, end and 100 ns checks failed as at ff_hot,
1.79 / 3.56 uW. `... --corner ss_cold --at temp=70 --out runs/so_x_ss70`: 80.5 / 70.0 / 44.9 /
37.3 ns, checks failed (glitches), 1.77 / 3.53 uW. The slow +1 % case of ss_cold is a cold effect
(P1's VSG against IIN's level), not a supply effect.

## The digit that moved while its latch held (pending key latch_hold)

Explained from waveforms, not removed. In whole-channel runs a captured digit jumps inside one
time step while nothing that controls it moves:
- runs/ch_ss2/ph4 (latch pair, ss_cold, the second latch's internal nodes saved): at 10.8288 ->
  10.8303 us stage 4's D1 latch has GATE_N high, its clock inverters at 0.00 and 1.62 V (both
  transfer devices off), and its storage node a_560_47# jumps from 0.00 to 1.40 V in that one
  1.5 ns step, as its D input (the first latch's Q) falls. Every node of the run shows a
  point-to-point alternation (PH2 1.49, 1.70, 1.54, 1.67 V on successive steps): trapezoidal
  ringing.
- runs/ch_ssF/ph6 (flip-flop capture): at 7.4324 us stage 1's D1 goes from 0 to 1.59 V in one step
  while its flip-flop's clock (SMPB) is low and steady and its D input only starts to rise.
- The same kit latch pair alone, driven by the same pulse with the same 10 ns step cap and the
  channel's model header (runs/latch), holds.
- With `.option method=gear` in the channel deck (runs/ch_ss3, ss_cold, pH 4) the jumps fell from
  six to two, but the run took 320 s against 156 s (limit 300 s); the change was not kept.
Cause: numerical (a bistable node with only its intrinsic device capacitance, kit cells having no
wiring capacitance in their netlists, switched across one large trapezoidal step), not the
circuit. Effect on the codes: none seen; a jump lies inside the stage's SMP, when the next stage
holds (it samples only during this stage's hold, after the next capture rewrites the digit), and
digits.py reads only inside the stable window. Next: a step cap (for example 1 ns) or gear with a
step cap on the digital nodes' transitions, timed against the 5-minute limit.

## cph_clkgen VDD VSS CLK PH1 PH1B PH2 PH2B

The cell (cells/cph_clkgen.spice) is now kit standard cells plus a kit RC delay: clkbuf_1 input
buffer, clkinv_1 for CKB, two cross-coupled nand2_1, and in each delay path clkbuf_1 ->
res_high_po_0p35 (L 70 um, about 74 kohm) -> MIM cap 10 x 10 um (about 200 fF) -> clkbuf_1 (0.69 RC
about 10 ns at tt); outputs clkinv_4 (PH1, PH2) and clkbuf_4 (PH1B, PH2B) for about 100 fF each.
The figures below were measured on the earlier version of the cell, which used two delay chains of
22 dlygate4sd3_1 in place of the RC delays; they have not been re-run on the present cell. PH1 is high while CLK is high, PH2 while CLK is low. Wire loads
5 fF per port, 2 fF per internal net.

Bench benches/clkgen.sp (own check, not in the configuration): CLK 1 MHz from a pulse source
through 1 kohm with 1 ns edges, 100 fF on each output; gaps at VDD/2 (gap_rise_ns: PH2 falling
to PH1 rising; gap_fall_ns: PH1 falling to PH2 rising; gap_bar_*: the same for PH1B/PH2B), edges
10-90 %. Run standalone with ngspice in runs/decide/clkgen/ (copies of the deck with the corner
.lib and a .temp line), 2026-12-22, schematic:

| Corner | gap_rise_ns | gap_fall_ns | PH1B/PH2B gaps (ns) | rise_ns (worst, 10-90 %) | fall_ns | power_uw |
|---|---|---|---|---|---|---|
| tt (1.8 V, 27 C) | 8.94 | 8.94 | 8.93 / 8.93 | 0.42 | 0.29 | 3.6 |
| ss_cold (1.62 V, 0 C) | 7.57 | 7.57 | 7.49 / 7.49 | 0.65 | 0.41 | 7.8 |
| ff_hot (1.98 V, 70 C) | 6.47 | 6.46 | 6.44 / 6.43 | 0.36 | 0.24 | 4.5 |

All gaps are inside 5..15 ns and every edge is under 2 ns into 100 fF. The gap is smallest at ff_hot;
ss at 0 C is faster than tt at 27 C for these cells. Power includes the 4 x 100 fF loads at 1 MHz.
The ff_hot run was made in a folder that lacked `.spiceinit` (it loaded the models without
`ng_nomodcheck`, with parameter-check warnings and no error); tt and ss_cold were made with it.

## Failures

Comparator, fourth cut (2026-12-22/23, schematic):
- Reference copy 1 % off at the corners: ratios made with nf (2 fingers against 1) and, after
  that, with units in separate instances under same-type cascodes: -0.9 to -1.4 % at ss_cold,
  +0.9 to +1.4 % at ff_hot (IIN held by a source, runs/c4/cp_*). Cause: the two sides' units at
  different drain voltages (MN2 at PD, MN1 at its own VGS); a same-VT self-cascode leaves the
  units in triode at 30 to 60 mV, where 1 mV between NA and NB is 0.3 %. Fix: lvt tops with the
  units' gate (units at 0.1 / 0.3 V): within 0.1 % at every corner.
- Copy moved +3.9 % for 0.3 us after each decision at ss_cold. Cause: the inverter sinks had their
  gates on IREF (2 pF); G's and Z's 1.2 V swings coupled through their overlap capacitance. Fix:
  the sinks on their own diode NBI, the output cascodes on PC.
- Output cascodes in triode (PC at 0.08 V at tt, 0.01 V at ss_cold). Cause: PC's replica stacked
  two diode-connected devices, which need 1.6 V at 5 nA at ss_cold. Fix: replica as a self-cascode
  diode like PD's (PC 0.09 V above PD).
- Limit cycle at ff_hot (period 130 to 350 ns). Cause: lvt followers of L 0.5 overlap near G = IIN
  and dump charge as they turn on; the loop is two integrators. Fix (partial): N1 L 1 and 100 kohm
  in the followers' source; -1 % at ff_hot still oscillates (open).
- Offset bench: 20 of 30 samples had no trip. Cause: the fixture's own mirrors took mismatch
  (sample 1: signal -20 %, reference -6 %), so the ramp never crossed the comparator's trip. Fix:
  ideal sources behind 1 Gohm and 5 fF.
- Decide bench voided every figure once the timed windows were also checked 100 ns after the
  step. Fix: those windows are timed and checked at their end; the 100 ns check applies to the
  windows with no change of decision and to the far steps.
- Latch pair on SMP alone (dlxtp then dlxtn) raced at SMP's rising edge: digits moved there (five
  at tt, pH 9, runs/ch_tt). Fix: kit dfxtp_1 clocked by SMPB.
- Sweep parameter named LN: ngspice reads it as the logarithm ("Formula() error"). Fix: renamed.

Earlier cuts:
- Comparator draft (bare netlist found in cells/): a class-AB feedback comparator, not
  regenerative; pfet mirror and inverters sized with no stated reason; decide at tt: IL -1 % 439 ns,
  IH -1 % 460 ns (fails 100 ns); bench checks used `<`/`>` in `let`, which ngspice's control
  language reads as redirections, so every run was voided. Fix: `lt`/`gt`/`eq` in the bench;
  redesign of the cell (below).
- Current-starved gain inverter (limiters copying IREF on both sides): both input devices sat in
  their limited region at the trip point, so the gain came only from the limiters' output
  conductance; Y moved about 0.3 V in 500 ns (IL +1 % took 528 ns). Cause: a starved inverter
  whose input devices are both stronger than the limiters has no gain. Fix (partial): plain
  inverter; it leaves the power too high (open).
- Followers at L = 0.35 um (lvt): drain-induced leakage about 30 nA at |VDS| 0.9 V; the follower
  dead zone was not dead, offset -8.8 % and hysteresis -8.3 % in the ramp bench at tt. Fix: L = 1.
- Comparator (first cut, follower-shunted input node): -1 % cases from 2 x IREF did not decide within
  1 us and the gain inverter at its threshold burned about 10.6 uW. Cause: the decision node had to
  cross the followers' dead zone (about 1 V) with a 3 nA difference current, and the inverter's
  crowbar current was unbounded. Fix: second cut (swing-limited class-AB input node, regenerative
  preamplifier, bounded bias currents); power fell to 2.2 / 4.2 uW, speed still open.
- Mirror ratios from unequal single widths: a pfet_01v8 0.42/8 on the 4/8 diode's gate carried 70 nA
  for an intended 19 nA, and nfet 1/20 against 2/20 gave 208 nA for 300 nA at IIN (systematic X
  offset of 17 mV, every decision wrong-sided). Cause: narrow-width effect in the kit models. Fix:
  ratios from equal fingers (nf); Iq from two stacked minimum pfets.
- Preamplifier without bleed: with all the tail on one side the other load was cut off and floated
  to near VDD (360 to 400 mV differential), recovering in 200 to 300 ns. Cause: a diode load carries
  nothing when its pair device is off. Fix: Iref/4 bleed on each side (130 to 180 mV); the
  cross-coupled ratio that gives enough gain (0.9) brings the swing back to about 340 mV (open).
- Replica stack at ss_cold (1.62 V, 0 C): BN at 1.57 V, the two stacked Iq pfets leave saturation;
  trip -1.8 to -2.0 %, the -1 % case never decides. Cause: pfet_01v8 |VGS| about 1.06 V plus
  nfet lvt VGS above M = 1.03 V does not fit. Fix (open): lower M (pfet lvt replica) or feed the
  stack from the nfet side.
- Comparator offset (30 samples, tt): sigma about 12 %, and hysteresis up to 9.7 % in some samples.
  Cause: pfet lvt loads of 1/1 (sigma(VT) 11 mV) against an input node that moves 1.5 to 2 mV per %,
  and a cross-coupled ratio of 0.9 that mismatch tips into a latch. Fix (open): larger loads, a
  smaller ratio, more X swing per % (see "Not met").
- Offset bench with a +-10 % ramp: most samples of the second cut tripped outside it, so the row had
  no value at all. Fix: ramp widened to +-20 %. Still open: one reference's missing trip voids the
  whole sample (both references share one run).

- Clock generator with 18-cell chains: gap 5.29 ns at ff_hot (limit 5 ns, too little margin).
  Fix: 22 cells a chain.
