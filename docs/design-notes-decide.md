# Design notes: decision and clock (cph_comparator, cph_clkgen)

Comparator: second cut (2026-12-22), not yet meeting its rows; see "Not met". All figures are
**schematic** (kit models, junction areas and estimated wire loads), runs of 2026-12-22. Sizing data: `make tables` (gm/ID, Ispec, n, Cgg; here run into
runs/decide/tables with the same generator, python/cadphlog/tables.py).

Table values used (W/L = 4/2 sweeps, |VDS| 0.6 V):

| Device | corner | n | Ispec (nA/sq) | VGS at 100 nA/sq | Cgg (fF/um^2) |
|---|---|---|---|---|---|
| nfet_01v8 | tt / ss / ff | 1.44 | 1172 / 1022 / 1384 | 0.525 / 0.565 / 0.470 | 6.1 |
| nfet_01v8_lvt | tt / ss / ff | 1.23 | 550 / 420 / 731 | 0.413 / 0.454 / 0.360 | 6.1 |
| pfet_01v8_lvt | tt / ss / ff | 1.43 / 1.41 / 1.55 | 54 / 30 / 132 | 0.458 / 0.593 / 0.295 | 6.2 |

## cph_comparator VDD VSS IIN IREF OUT

**The cell in cells/ is now a third cut** (made when the channel was integrated, 2026-12-22): a
plain high-impedance current comparator (reference copied 1:1 twice, nfet_01v8 then pfet_01v8,
W/L 4/16 each, into the comparison node IIN; three inverters), with no feedback, so no hysteresis
and no oscillation. The two earlier cuts below are kept as the record of what was tried: in the
whole channel the first cut's comparator output oscillated (full swing every 10 to 30 ns, above
VDD), which upset its latch during hold, and the second cut decided in 580 ns at tt and not at all
on one side at ss_cold and ff_hot. The third cut decides slowly near its threshold: IIN is slewed by
the difference current (about 10 fF over 0.9 V), so 1 % (3 nA at IL) takes microseconds and the
`decision` row is unmet (`signoff sim signoff/cadphlog.toml decide --corner tt`, 2026-12-22,
schematic: no decision within the 1 us window in any of the four cases; 0.45 .. 0.6 uA of supply,
about 1 uW). In the channel a late decision only moves a stage's threshold by a few %, which the
1.5-bit redundancy absorbs (up to about +-40 %); the transfer row holds at tt (README).


Ports and directions as planned, no change: IREF is sourced into the port by the stage (pfet leg,
300 or 600 nA) and sunk inside by an nfet diode; IIN is sunk from the port by the stage (nfet leg
carrying the held signal) and the comparator sources a copy of IREF into it; OUT = 1 (VDD) when
the signal >= reference, rail to rail, into one dlxtp_1 D pin. Continuous, no strobe.

Structure (second cut, cells/cph_comparator.spice, 25 devices):
1. Reference copy: MN1 (nfet_01v8, 4 fingers 2/20) diode at IREF; MN2 (2 fingers) copies Iref/2 into
   the pfet_01v8 diode MP1 (one finger 4/8); MP2 (two fingers) sources Iref into IIN (node X).
   Ratios are made with equal fingers: single devices of other widths copied 30 to 50 % off
   (narrow-width effect, see Failures).
2. Swing limiter at X: a class-AB pair, N1 (nfet lvt 4/2, drain VDD) sources and P1 (pfet_01v8 4/1,
   gate and drain at VSS) sinks the difference current. Their gates come from a replica stack
   (MPQ, MPQ2 stacked 0.42/8 pfets on MP1's gate -> NR nfet lvt diode -> PR pfet diode) carrying Iq;
   X equals the replica midpoint M when Isig = Iref, and moves n UT asinh(dI / 2 Iq): 1.5 to 2 mV
   per 1 % near the trip, only 70 to 85 mV at 0.5 x and 2 x IREF (log compression, nothing parks
   at a rail). X settles in about 50 to 100 ns from a far value.
3. Preamplifier: nfet lvt pair (4/2) X against M, tail Iref/4 (MT); loads are pfet lvt diodes (1/1)
   in parallel with a cross-coupled pair (0.9/1: regenerative shunting load, cross pair weaker than
   the diodes, so no latch), plus a bleed of Iref/4 on each side (XBA, XBB) so that neither side is
   cut off when the pair is fully switched.
4. Output: A's and B's load currents copied 1:1 to node O (pfet from A, pfet from B turned by an
   nfet mirror); O is the only node that swings rail to rail; minimum inverter O -> OUT.

Sizing reasons are beside each device. Table values used: nfet_01v8 tt Ispec 1172 nA/sq, n 1.44;
nfet_01v8_lvt 550 nA/sq, n 1.23; pfet_01v8_lvt 54 nA/sq, n 1.43; Cgg about 6.1 fF/um^2
(build/tables/summary.csv, `make tables`). Mismatch sigma(VT): 3.4 (nfet_01v8), 5.9 (pfet_01v8),
5.5 (nfet lvt), 10.9 (pfet lvt) mV um/sqrt(WL).

Port voltages (DC, schematic, ideal port currents, runs/decide2/dcp_*.sp; range over 0.5 x to
2 x IREF, both references):

| Corner | IIN (X) | IREF (IL / IH) | inner limit seen |
|---|---|---|---|
| tt (1.8 V, 27 C) | 0.96 .. 1.13 V | 0.60 / 0.64 V | - |
| ss_cold (1.62 V, 0 C) | 0.92 .. 1.15 V | 0.63 / 0.67 V | BN 1.57 V: MPQ/MPQ2 out of saturation (Iq collapses) |
| ff_hot (1.98 V, 70 C) | 0.90 .. 1.09 V | 0.56 / 0.60 V | A, B at 1.76 to 1.79 V: loads nearly off |

IIN stays above 0.3 V (stage leg) and below VDD - 0.45 V (MP2) at every corner.

### Results

`signoff sim signoff/cadphlog.toml decide --corner tt|ss_cold|ff_hot -j 1` (2026-12-22, schematic,
no mismatch; runs in runs/decide2/so_tt, so_ss, so_ff). Delay from the input step to OUT at VDD/2;
"none" = no decision within 1 us (the row prints 1000).

| Corner | IL +1 % | IL -1 % | IH +1 % | IH -1 % | delay_ns (row, max 100) | power IL / IH (uW) |
|---|---|---|---|---|---|---|
| tt | 572.8 | 581.8 | 306.4 | 365.1 | **581.8 (fails)** | 2.16 / 4.24 |
| ss_cold | 452.6 | none | 282.6 | none | **1000 (fails)** | 1.87 / 3.70 |
| ff_hot | none | 358.5 | none | 224.2 | **1000 (fails)** | 2.44 / 4.77 |

Port currents actually reached in the -1 % / +1 % windows (fixture): about +1.1..+1.4 % and
-0.6..-0.9 %.

Static trip (DC sweep, ideal port currents, runs/decide2/dct_*.sp, schematic), in % of IREF:

| Corner | IL | IH |
|---|---|---|
| tt | +0.06 | -0.22 |
| ss_cold | -1.96 | -1.76 |
| ff_hot | +2.09 | +1.48 |

The corner failures of the `decision` row are these systematic trip shifts (the -1 % case at
ss_cold and the +1 % case at ff_hot lie on the wrong side of the trip), not only speed.

`signoff sim signoff/cadphlog.toml offset --corner tt` (30 samples, 2026-12-22, schematic):
**not measured** by the row. First run (ramp 0.9 .. 1.1 x IREF, runs/decide2/so_off): 26 of 30
samples missed a trip on one or both references. The bench's ramp was then widened to 0.8 .. 1.2 x
IREF (2 %/us; benches/offset.sp); second run (runs/decide2/so_off2): 16 of 30 samples still void
(a trip outside +-20 % on one of the two references voids the whole sample). From the samples
whose trips were found (21 for IL, 19 for IH; a biased subset, the worst samples are missing):

| | mean | sigma | mean - 3 sigma | mean + 3 sigma | range |
|---|---|---|---|---|---|
| offset IL (% of IREF) | +3.6 | 11.9 | -32 | +39 | -8.9 .. +32.9 |
| offset IH (% of IREF) | +1.3 | 11.5 | -33 | +36 | -15.3 .. +21.9 |
| hysteresis IL (%) | | | | | 0.8 .. 9.7 |

The row (mean +- 3 sigma within +-8 %) fails by a factor of about 4. Hysteresis of several % in
some samples means the cross-coupled load (0.9 of the diodes) latches under mismatch: with pfet lvt
1/1 and 0.9/1 (sigma(VT) about 11 mV) the margin to a latch is far too small.

### Not met / open
- Row `decision`: 582 ns at tt (limit 100 ns); at ss_cold and ff_hot one side never decides.
- Row `offset`: sigma about 12 % (partial sample) against +-8 % for mean +- 3 sigma; some samples
  latch (hysteresis up to 9.7 %).
- Power: 4.2 uW (tt, IH, 2 x IREF state) against about 4 uW; IL 2.2 uW. Most of it is the X branch
  (Iref copy plus the excess current at 2 x IREF, both from VDD) and MP1's branch (Iref/2).
- Device count 25 against about 20.
- Causes and the next steps:
  * Offset: X moves only 1.5 to 2 mV per 1 %, but the preamplifier's pfet lvt loads (1/1, sigma(VT)
    about 11 mV) refer to X almost 1:1; the loads need WL of tens of um^2 (slower) or a lower Iq
    (more mV per %) with a faster X; the pair (nfet lvt 4/2) adds about 2.7 mV.
  * Systematic trip: MP2 works at |VDS| 0.6 V at ss_cold against MP1's 1.14 V (a 2 % copy error,
    pfet L 8); N1's drain at VDD against NR's at its gate; at ss_cold the Iq stack runs out of
    headroom (BN 1.57 V at 1.62 V). A matched-VDS reference copy (MP1's drain held at X's level) and
    a replica with one stacked device fewer are the next changes.
  * Speed: with the cross-coupled ratio 0.9 the preamplifier swings about 340 mV differential in the
    far state and recovers in about 200 ns; at -1 % it gives only 10 to 20 mV, so O is driven by a few
    nA and crawls. A ratio of 0.6 recovers in about 100 ns but leaves O short of the inverter
    threshold. The chain needs either a second swing-limited gain stage or more current at O.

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
