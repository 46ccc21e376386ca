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

## Why the drawn comparator is slow (2026-12-23, by hand, schematic with extracted node loads)

benches/decide.sp at tt on cells/cph_comparator.spice with a capacitor to VSS added on one node at
a time, each the total that Magic extracts on that node of build/gds/cph_comparator.gds (runs/cmp,
ngspice by hand; delays +1 % / -1 % of IL, then of IH, in ns):

| added | IL +1 % | IL -1 % | IH +1 % | IH -1 % |
|---|---|---|---|---|
| none (schematic) | 56.7 | 49.4 | 29.5 | 26.4 |
| G 46 fF | 132.3 | 268.8 | 69.7 | 145.5 |
| Z 29 fF | 224.7 | 57.8 | 114.1 | 31.2 |
| S 58 fF | 72.1 | 49.1 | 32.1 | 50.8 |
| IIN 30 fF | 75.2 | 61.5 | 38.9 | 32.6 |
| PD 98 fF, PC 60 fF (each alone) | 56.7 | 49.4 | 29.4 | 26.4 |
| all nine nodes' totals | 407.0 | 367.0 | 201.0 | 187.3 |
| all nine, XB1 and XB2 W 2 (twice the sink) | 240.2 | 198.2 | 122.2 | 101.6 |
| all nine, XB1 and XB2 W 4 (four times) | 159.9 | 121.7 | 97.3 | 63.8 |

With every node's extracted load the schematic is as slow as the extracted cell (270 to 680 ns).
The two gain nodes decide it: G (XA1 against the XB1 sink) and Z (XA2 against XB2), each pulled
one way by a small NBI-biased sink (W/L 1/4; its current was not measured here); in the drawing
they carry 46 and 29 fF. The mirror nodes PD and PC do not matter. So the comparator needs G and Z short and
local (a few fF), or gain stages whose pull-down follows the signal (class AB) at the same quiescent
current: the comparator draws 2.0 uW (IL) and 3.9 uW (IH) now (2.4 / 4.8 uW with the sinks
doubled, 4.1 / 7.6 uW with them four times, which still leaves IL at 160 ns), and the stage has
2 uW of its 33 uW left. Not changed in the cell: more sink current alone does not reach 100 ns
within the power budget.

## Fourth attempt: drawn short, two-unit sinks (2026-12-23)

Layout (layout/cph_layout.py, cph_comparator): the gain stages (XN1, XB1, XB2, XSW, XI1N, XA1,
XA2, XI1P, XP1) sit at the left end of their rows, one above the other, and their inner nets G, Z,
S, NS and NBI are `local`: each has a met4 trunk just right of its pins instead of at the cell's
right side. G's track comes first and IIN's and S's last in every channel (`rank`), so G's track
never runs beside IIN's. Extracted (`signoff extract signoff/cph_stage.toml cph_comparator`, node
totals and the couplings that act as Miller capacitance on inverter 1 and the output inverter):

| drawing | G | Z | S | IIN | G-IIN | G-S | Z-OUT |
|---|---|---|---|---|---|---|---|
| before (every multi-row net at the right side) | 46.2 fF | 29.5 fF | 58.0 fF | 29.7 fF | 9.48 fF | 0.17 fF | 12.6 fF |
| gain stages at the left, local trunks | 11.4 | 13.1 | 10.0 | 34.7 | 0.94 | 1.27 | 3.82 |
| and G first, IIN and S last (cell now) | 11.1 | 14.5 | 10.0 | 44.6 | 0.68 | 1.28 | 4.42 |

The couplings decide it: in the +1 % IL case IIN stays flat while G rises at about 2.7 V/us, i.e.
inverter 1 integrates the 3 nA difference on about 1.1 fF of G-IIN and G-S capacitance (S follows
IIN through the 200 kohm), and its own overlap (XA1 W 1 instead of 2) does not matter: on the
extracted netlist by hand (runs/cmp2, decide.sp at tt), removing the G-IIN and G-S couplings alone
takes the +1 % IL case from 233 to 149 ns, XA1 at W 1 leaves it at 237 ns, and removing every
wiring capacitance gives the schematic's 57 ns. A VSS/VDD shield track beside G (quiet) made the
channels taller and the stubs longer: G 16.6 fF, 249 ns (dropped). A trunk moved away from other
nets' stubs lengthened G's track beside IIN: 2.6 fF, 353 ns (dropped).

Circuit: XB1 and XB2 are two NBI units each (W/L 1/4, nf 2), so G and Z fall twice as fast; the
comparators draw 1.26 uA (IL) and 2.49 uA (IH) at tt, 2.3 and 4.5 uW.

Decide bench, extracted (`signoff sim signoff/cadphlog.toml decide --corner C --out runs/v_dec_C`),
delays in ns (+1 % IL, -1 % IL, +1 % IH, -1 % IH):

| corner | before | now |
|---|---|---|
| tt | 407 / 367 / 201 / 187 (no decision within 1 us at +1 % IL in CI) | 219 / 129 / 105 / 64 |
| ss_cold | no decision (+1 %) | no decision (+1 % IL and IH) / 136 / 68 |
| ff_hot | 270 .. 680 | 162 / 123 / 84 / 63 |

The end-of-window checks fail at every corner (IH: the output is not at its rail at the end of a
window), so the row still prints 1000. ss_cold, +1 %: G sits at 5 mV in the far-low state (P1
sinks 150 nA with 0.66 V of VSG from S at 0.67 V), XB1 is in triode there, and G leaves the rail
only as IIN drifts down with the 3 nA (runs/lay1/d_ss_cold, waveform of G, Z, S, IIN).

Variants on the schematic (runs/cmp3, `decide` by hand with the comparator swapped; delays as above):

| variant | ss_cold | tt | ff_hot |
|---|---|---|---|
| two-unit sinks (cell now) | 248 / 42 / 264 / 24 | not run | not run |
| XA1, XA2 pfet_01v8_lvt | 47 / 380 / 25 / 257 | 56 / none / 28 / 725 | 60 / none / 33 / none |
| lvt XA1, XA2 and native N1 (nfet_03v3_nvt 1/0.9) | 53 / 22 / 27 / 14 | 62 / 25 / 31 / 16 | none / 31 / 37 / 23 |
| lvt XA1, native N1, XA2 pfet_01v8 | 26 / 57 / 16 / 30 | none | none |
| lvt XA1, XA2 at W/L 0.5/1 | 54 / 210 / 31 / 124 | 49 / 536 / 27 / 254 | 57 / none / 36 / none |
| lvt XA1, XA2 at W/L 0.42/2 | 75 / 97 / 76 / 53 | 60 / 290 / 37 / 136 | 65 / none / 33 / 384 |
| the same, N1 and P1 bodies on S | 113 / 186 / 59 / 78 | 61 / 193 / 37 / 84 | 50 / none / 27 / none |

With lvt inverters IIN rests higher, G's far-low state stays off the rail and +1 % is fast at
every corner, but in the far-high state N1 (VGS about 0.66 V with its body effect at 300 nA) puts
G within 0.1 V of VDD, XA1 is in triode, and -1 % is slow or never decides; a native N1 narrows
the dead zone so much that at ff_hot the trip lies outside it. The stack the far states need,
VSD(sat) of XA1 + VGS(N1) and VSG(P1) at the far currents + VDS(sat) of XB1, is about 1.66 V at
ss_cold, more than the 1.62 V supply: the followers that carry the whole far current do not fit.
Not changed in the cell. Next: followers that carry only a bounded part of the far current (a
clamp on G within the dead zone's edges), or a comparator whose feedback is released at the start
of each sample.

## Fifth attempt: wider inverter-1 device, PD shielded in the drawing (2026-12-23)

Not taken into the cell on main (the channel, copier and dnl runs of this session were made on
the fourth attempt's cell, and at ff_hot this variant's -1 % case falls into a limit cycle where
the fourth attempt's settles; the ss_cold gain is recorded here for the next pass). The variant:
XA1 W/L 4/0.5 (was 2/1, same gate area), and in the drawing PD is `quiet` (VSS and
VDD tracks beside it in every channel) and XMPC1 sits between the output inverter and the PD
mirror devices. Z is no longer a logic net: its tracks run with the analog nets, away from OUT's
(Z-OUT 4.42 -> 2.41 fF). Extracted node totals and couplings (`signoff extract signoff/cph_stage.toml
cph_comparator`, runs/ext0 before, runs/ext4 now):

| drawing | G | Z | IIN | PD | G-IIN | G-S | Z-OUT | IIN-PD | OUT-PD | IIN-PCA |
|---|---|---|---|---|---|---|---|---|---|---|
| fourth attempt | 11.1 fF | 14.5 | 44.6 | 90.2 | 0.68 | 1.28 | 4.42 | 15.5 | 1.34 | 0.16 |
| now | 11.5 | 13.1 | 42.0 | 98.7 | 0.56 | 1.43 | 2.41 | 0.36 | 2.28 | 11.8 |

Decide bench, extracted, `signoff sim signoff/cadphlog.toml decide --corner C --out
runs/f_dec_C`; delays in ns (+1 % IL, -1 % IL, +1 % IH, -1 % IH); power at tt 2.27 uW (IL) and 4.52
uW (IH), unchanged:

| corner | fourth attempt | now | end-of-window states (IL / IH) | row |
|---|---|---|---|---|
| tt | 219 / 129 / 105 / 64 | 168 / 183 / 82 / 82 | ok / fail | 1000 |
| ss_cold | none / 136 / none / 68 | 457 / 188 / 420 / 83 | ok / ok | 457 |
| ff_hot | 162 / 123 / 84 / 63 | 117 / 184 / 61 / 84 | fail / fail | 1000 |

The ss_cold +1 % cases decide now: IIN rests at 0.64 V there (0.56 V with XA1 2/1), so G's low
state (P1 at the far current) sits at 0.02 V but the edge of the dead zone at 3 nA sits near
0.17 V, where XB1 has gain again. The ss_cold row figure (457 ns) is not met and not robust: the
same extracted netlist in a hand deck (runs/h/fin.ss_cold, the bench with G, Z and IIN saved)
ends window 7 of IH with G at 0.62 V and OUT low (signoff's run ends it high).

`signoff sim signoff/cadphlog.toml offset --corner tt --samples 30 -j 2 --out runs/f_off`: met,
mean +- 3 sigma -5.40 to +5.96 % of IL (sigma 1.89 %), IH sigma 0.96 %; lag (hysteresis and
decision time) at most 0.51 % (IL) and 0.52 % (IH). No mismatch (offset bench by hand on the
extracted cell, runs/h/ofin.C): trip -0.50 % (IL) and -0.38 % (IH) at ff_hot, +0.37 % and +0.09 % at
ss_cold; the fourth attempt's cell gave -0.14 % and -0.07 % at ff_hot. The higher IIN brings the lvt
P1's edge up to inverter 2's threshold at ff_hot, so the -1 % cases there keep only about 0.5 % of
overdrive. With XA2 at 2/0.5 (run f2) the ff_hot trip is -0.10 % / -0.25 %, but the decide bench
still fails there (table below).

Stage bench with this comparator (`signoff sim signoff/cph_stage.toml stage --corner tt --out
runs/f_stage_tt`, extracted): stage_settle 9.90 % (9.97 % before), stage_power 29.4 uW.

### What the waveforms show (hand decks on the extracted cell, runs/h, decide_w.sp = the decide
bench with G, Z, IIN and OUT of both comparators written out)

- Travel of G, limited by Miller coupling: after the +1 % step G rises at 2.8 to 4.5 mV/ns
  whatever inverter 1's current (a third XB1 unit, run x3: no change), i.e. the 3 nA charges
  0.7 to 1.1 fF of coupling from G to IIN and S; G must travel 0.55 to 0.7 V from its far state to
  Z's threshold (tt: 0.44 -> 1.0 V up, 1.52 -> 0.75 V down). Inverter 2 adds 50 to 60 ns: Z moves
  only as fast as G's overdrive past XA2's threshold grows.
- IIN undershoot at far -> near steps: at tt, 0.5 x -> 0.99 x pulls IIN 20 mV below its rest while
  P1 still carries the far current; the 3 nA then needs about 400 ns to bring it back (about 60 fF on
  IIN), so G first runs the wrong way and OUT goes wrong (window 5 of variant A, below).
- Reference copy kicked by OUT: with a 0 V probe in the mirror's output (run v10p) the copy reads
  294 nA (of 300) 100 ns after OUT rises and 308 nA after it falls, 307 nA right after a far step
  (IIN's kick), and recovers over about 1 us: 2 mV on PD (about 2 pF of gate) is 2 % of the copy.
  Removing the OUT-PD coupling alone (run x8) made it worse (more limit cycles at tt and ff_hot):
  the kick acts as hysteresis.
- ff_hot, -1 %: a limit cycle of about 400 ns (window 3: G swings 0.9 to 1.67 V, IIN 1.155 to 1.213
  V). The lvt P1's edge at 3 nA is only 0.08 V below S at ff_hot (0.32 V at tt, 0.47 V at ss_cold),
  so the dead zone is 0.49 V there and its lower edge lies at Z's threshold.

Follower edges (G - S where a follower carries 3 nA, DC sweeps, runs/dz; ss_cold / tt / ff_hot):
N1 nfet_01v8_lvt 0.5/1 +0.49 / +0.44 / +0.41; P1 pfet_01v8_lvt 1/0.5 body VDD -0.47 / -0.32 /
-0.08; the same with body at S -0.28 / -0.11 / +0.11; nfet_03v3_nvt 1/0.9 0.00 / -0.07 / -0.11;
pfet_01v8 1/0.5 (tt, ff_hot) -0.85 / -0.74. The lvt pfet's edge moves 0.39 V over the corners,
the lvt nfet's 0.08 V: the dead zone's width and centre follow P1.

### Variants (hand decks, extracted netlists with device lines replaced; runs/h)

Wiring as extracted from the drawing of the time; "states" is the bench's end-of-window check.

| run | change from the fourth attempt | corner: delays (ns) | states |
|---|---|---|---|
| v1 | N1 lvt 2/0.5, P1 lvt 4/0.5, XA1 4/0.5 | tt 207 / 210 / 97 / 93; ss_cold 514 / 229 / 600 / 100 | ok at both |
| v3 | v1, XA2 2/2 | tt 192 / 348 / 98 / 149 | fail |
| v2 | N1 1/0.5, P1 2/0.5, XA1 4/0.5, XA2 2/2 | tt 186 / 322 / 96 / 140 | fail |
| v5 | v1 without the shunt (XSW, XB2S) | tt IL +1 % no decision | fail |
| v6 | v1, XA2 1/1 | tt 181 / 260 / 89 / 111 | IH fail |
| v8 | v6, Z-OUT 0.4 fF | tt 157 / 260 / 77 / 110 | fail |
| v9 | v8, G-S 0.2 fF, G-IIN 0.1 fF | tt 133 / 182 / 66 / 85 | fail (IL window 5 wrong) |
| v11 | v6, IIN-PD 0.5 fF | tt 174 / 253 / 86 / 108 | IH fail |
| x2 | v6 cell drawn, PD quiet (variant A) | tt 167 / 270 / 83 / 113; ss_cold 364 / 288 / 357 / 118; ff_hot 110 / none / 59 / 117 | tt IL window 5 wrong; ss_cold ok; ff_hot trip beyond -1 % |
| x3 | x2, a third XB1 unit | tt 168 / 269 / 82 / 103 (2.55 / 5.08 uW) | fail |
| x5 | x2, P1 back to 1/0.5 | ss_cold 466 / 296 / 433 / 117; ff_hot 111 / 299 / 60 / 111 | ss_cold ok; ff_hot fail |
| x6 | fourth-attempt cell, drawing as now | tt 198 / 128 / 97 / 64; ss_cold none / 144 / 946 / 69; ff_hot 143 / 120 / 74 / 60 | fail |
| x7 | XA1 4/0.5 (the cell now) | as the signoff runs above | |
| x8 | x7, OUT-PD 0.1 fF | tt 168 / 177 / 82 / 81; ff_hot 116 / 172 / 60 / 80 | fail (more limit cycles) |
| f2 | cell now, XA2 2/0.5 | ss_cold 486 / 189 / 445 / 82; ff_hot 128 / 175 / 68 / 79 | fail |

Wider followers (v1) decide at every corner and hold every end state at tt and ss_cold on the old
drawing, but drawn (x2) the tt and ff_hot states fail, and the wider lvt P1 moves the ff_hot trip
beyond -1 %. Of these, XA1 4/0.5 with PD quiet was the one carried to the figures above: it makes ss_cold decide and does not move the trip.

### Not met: row `decision`

Best figure: 457 ns at ss_cold (row), 183 ns at tt and 184 ns at ff_hot with end states failing
(row prints 1000). Causes, in order of weight: the Miller-limited travel of G across the
followers' dead zone (0.55 to 0.7 V at 3 to 4.5 mV/ns), the IIN undershoot after a far step, the
reference copy's 2 % kicks from OUT through PD, and at ff_hot a limit cycle at the lvt P1's edge.
Reaching 100 ns needs G's travel under about 0.3 V at every corner: a dead zone narrowed by a
level shift between N1's and P1's gates, made of a pfet_01v8_lvt device so that it follows P1's
0.39 V spread (worked out on paper, not built), with inverter 2's threshold at the zone's centre
about 0.3 V above IIN, which a pfet_01v8 inverter of inverter 1's type cannot give (its VSG at
3 nA is already 0.85 V at tt). Not built in this attempt.

## Sixth attempt: level-shifted follower gates, a replica reference, a differential second stage (2026-12-23)

Not taken into the cell: every variant below still fails the decide bench's end-of-window checks,
so the row prints 1000 as before, and each draws more power. The cell and the drawing stay the
fourth attempt's. Method: hand decks (runs/h6, not in git) made from signoff's own decide run deck
of each corner (runs/base_C, `signoff sim signoff/cadphlog.toml decide --corner C --out runs/base_C`),
with the comparator replaced by the **extracted** netlist of the fourth attempt (runs/base_tt/netlists)
in which device lines are changed and the new nodes carry estimated wiring (GP 5 fF, and 0.5 fF to
S; GR 8 fF, SR 8 fF, GPR 5 fF, T 5 fF, ZD 5 fF, Z 3 fF, Z2 5 fF). The unchanged netlist gives in that
deck the signoff figures to 0.5 ns (219 / 129 / 105 / 64 ns at tt). Delays as before (+1 % IL,
-1 % IL, +1 % IH, -1 % IH, ns).

Baseline today (fourth attempt, extracted, signoff runs runs/base_tt, runs/base_ss_cold,
runs/base_ff_hot): tt 219 / 129 / 105 / 64, ss_cold none / 136 / none / 68, ff_hot 162 / 123 / 84 / 63;
the states fail at every corner; 2.27 / 4.51 uW at tt.

### 1. Level shift between G and P1's gate (runs/h6/A1, B1)

P1's gate moves to a node GP one pfet_01v8_lvt diode (XX, source G, gate and drain GP) below G;
inverter 1's sink (XB1) now pulls on GP, so XA1's current runs XA1 -> G -> XX -> GP -> XB1. P1's
edge (where it carries 1 % of Iref) moves up by VSG(XX at Iref) - VSG(P1 at 1 %), a difference of
two lvt pfets at two densities, so it no longer follows the lvt pfet's 0.39 V corner spread.

- A1 (XX 1/0.5, bodies at VDD, rest as the fourth attempt): dead zone 0.23 V at tt (G 1.026 to 1.258,
  IIN 0.805 V) and 0.17 V at ff_hot (was 0.76 and 0.49 V), but at ss_cold P1 cannot sink the
  far-low current (G 0.60 V, GP near VSS): IIN leaves the loop (0.685 V against 0.565 V), no
  decision at any case.
- B1 (P1 2/0.5 with body at S, XX 2/0.5 with body at G, XA1 4/0.5): IIN held within 4 mV in every
  state at every corner. Edges at the end of the +-1 % windows (IL):

| corner | IIN (V) | P1 edge (G, V) | N1 edge (G, V) | zone width | centre - IIN |
|---|---|---|---|---|---|
| ss_cold | 0.650 | 0.886 | 1.126 | 0.24 V | 0.356 V |
| tt | 0.901 | 1.170 | 1.350 | 0.18 V | 0.359 V |
| ff_hot | 1.185 | 1.499 | 1.595 | 0.10 V | 0.362 V |

The zone's centre sits a constant 0.36 V above IIN at every corner, but its width falls to 0.10 V
at ff_hot, and inverter 2 (pfet_01v8 0.5/0.5 against two NBI units) never switches: its threshold
lies below the zone at every corner. A pfet_01v8_lvt inverter at one density (table values: it
needs 120 / 250 / 400 nA/sq at ss_cold / tt / ff_hot to trip at the centre) misses the centre by
-0.07 to +0.03 V, against 0.05 V of half-width at ff_hot: not built.

### 2. Replica reference and a differential second stage (runs/h6/C1, D1, D2)

B1's loop, and in place of inverter 2: a half-scale replica of the loop with no input current
(XA1R pfet_01v8 2/0.5, XXR pfet_01v8_lvt 1/0.5, XB1R one NBI unit, XN1R nfet_01v8_lvt 1/0.5, XP1R
pfet_01v8_lvt 2/0.5, its own node SR), whose G (GR) rests where its two followers carry equal
current, i.e. at the zone's centre; an nfet_01v8_lvt pair 2/0.5 (G against GR) on a tail of NBI
units, pfet_01v8 1/0.5 mirror load, a pfet_01v8 1/0.5 common-source stage (Z2, sink one NBI unit)
that takes the shunt (XSW, XB2S) and the output inverter. C1 (pair output straight into the output
inverter) left Z at 0.46 to 0.72 V, the pair's tail node (7.7 uW at tt): the second stage fixed it.

| run | corner | delays | states | power IL / IH (uW) |
|---|---|---|---|---|
| D1 (tail 2 units) | tt | 187 / 163 / 90 / 83 | fail | 3.08 / 6.13 |
| D1 | ss_cold | 208 / 174 / 100 / 88 | fail | 2.73 / 5.44 |
| D2 (tail 4 units, stage 2 W 2) | tt | 184 / 127 / 89 / 64 | fail | 3.63 / 7.22 |

GR lands on the centre (1.276 V at tt against 1.26 V from B1's edges; 1.027 V at ss_cold) and the
trips are right at tt and ss_cold. What the waveforms show (D1 and D2 at tt, G, GR, IIN, Z, OUT):
- +1 % IL from 0.5 x: G crosses GR 90 to 104 ns after the step, then the pair needs 80 ns more:
  G approaches the N1 edge only asymptotically and ends 67 mV above GR, so the pair is never fully
  switched (Z 0.73 V at 90 ns, 1.04 V at 150 ns). G's travel from the far-low state to the centre
  is 0.32 V (0.19 V of it between P1 at the far current and P1 at 1 %), at 2 to 6 mV/ns.
- 0.5 x -> 0.99 x of IH (window 5): P1 keeps sinking the far current for about 4 ns after the 2 ns
  step and IIN falls 26 mV below its rest (about 1.2 fC on IIN, what 6 nA brings back in 200 ns);
  inverter 1 turns that into G 20 mV past GR at 70 ns, OUT turns wrong at 115 ns, and each output
  edge kicks IIN by about 7 mV, so the comparator cycles for the whole window (period about 60 ns).
- GR is not stiff: it moves by up to 40 mV after far steps (kicks through NBI, which it shares with
  the main sinks, and VDD) and recovers only through the replica followers' sub-nA currents.

### 3. GR held by a capacitor; followers without Rs (runs/h6/E1, E2)

E1: D2 with 60 fF on GR (to be drawn as a gate capacitor). GR now moves by 10 mV at most.
E2: E1 with the two 100 kohm followers' source resistors removed.

| run | corner | delays | states | power IL / IH (uW) |
|---|---|---|---|---|
| E1 | tt | 183 / 125 / 87 / 63 | fail (IH window 5 as in D2) | 3.63 / 7.22 |
| E1 | ss_cold | 205 / 134 / 101 / 66 | fail (IL window 7, 2 x -> 1.01 x, ends low: G 0.963 V against GR 1.028 V after 1 us; IH window 7 still low 100 ns after its step) | 3.21 / 6.40 |
| E1 | ff_hot | 162 / 116 / 81 / 60 | fail (IL window 7 ends low: G 1.552 V, GR 1.557 V; windows 5 cycle) | 4.05 / 8.04 |
| E2 | tt | 203 / 141 / 104 / 73 | IL ok, IH fail (window 7 cycles) | 3.63 / 7.22 |

At ff_hot the zone is 0.10 V wide and the N1 edge at +1 % lies only 5 mV above GR, so the +1 %
case after 2 x ends on the wrong side. Without Rs the IL end states hold at tt but every case is
10 to 20 % slower.

### Not met: row decision (after the sixth attempt)

Best figure: unchanged, the fourth attempt in the cell (the row prints 1000 at every corner;
219 / 129 / 105 / 64 ns at tt). What the sixth attempt settles:
- The level shift works as planned for the zone's centre (0.36 V above IIN, flat over the corners)
  and, with P1 at 2/0.5 on its own well, for the ss_cold headroom; a replica of the loop is a
  reference that finds that centre. Neither speeds the +1 % IL case much: after a far step G still
  travels about 0.3 V at 3 nA through an estimated 2 to 3 fF of Miller capacitance (extracted wiring G-S 1.3 fF and G-IIN
  0.7 fF, XA1's overlap, the followers' Cgs), about 90 ns, before any second stage acts.
- A far step with no change of sign leaves a charge on IIN (the far current times the follower's
  turn-off time, about 1 fC for a 2 ns step) equal to 1 % of the reference integrated for 150 to
  300 ns; any comparator that integrates the net current on the loop's Miller capacitance cannot
  tell it from a decision within 100 ns. This, not the threshold, is what fails the end states.
- What would be needed (not built): a loop whose follower turns off within the input's own 2 ns
  edge (G's slew then about 100 mV/ns, i.e. a class-AB inverter 1 with microamps on demand), or a
  comparator whose feedback is released at each sample start (SMP at the cell, a port change).
