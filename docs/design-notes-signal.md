# Design notes: signal path of one stage (cph_copier, cph_squarer)

First cut. All figures here are **schematic** simulations (kit models sky130A, ngspice, one
thread), runs of 2026-12-22. Cells: `cells/cph_copier.spice`, `cells/cph_squarer.spice`.
Benches: `benches/square.sp` (locked rows `square`, `square_mismatch`), `benches/copier.sp`
and `benches/square_settle.sp` (own checks, not in `signoff/cadphlog.toml`).

Runs that made the figures:
- `signoff sim signoff/cadphlog.toml square --corner tt -j 2 --out build/signoff/sig_tt`
  (nominal plus the 30 mismatch samples), 2026-12-22 19:00 UTC, schematic.
- `signoff sim signoff/cadphlog.toml square --corner ss_cold --samples 0 --out build/signoff/sig_ss`
  and the same with `--corner ff_hot --out build/signoff/sig_ff`, 2026-12-22 18:58 UTC, schematic.
- Own checks: the decks run standalone in `runs/signal/b/` with the corner written into the
  copy (ss 1.62 V 0 C; ff 1.98 V 70 C): `copier.sp` at tt, ss_cold, ff_hot; `square_settle.sp`
  at tt and ss_cold, 2026-12-22 18:55 .. 19:10 UTC, schematic.
- Sizing tables: `cadphlog.tables.build` (the `make tables` generator, run with two workers
  into `runs/signal/tables`), 2026-12-22 18:02 UTC.

## Ports, current directions, voltage ranges (as planned, no port change)

| Cell | Port | Current | Voltage (tt / ss_cold / ff_hot, full scale 1.6 uA) |
|---|---|---|---|
| cph_copier | IN | sourced by the copier (pulled out by the previous stage's nfet output) | VDD - VSG(storage): 1.08 / 0.76 / 1.40 V at 1.6 uA; 1.35 V at 100 nA tt |
| | OUTS | sourced (into squarer IIN) | set by the squarer: 1.13 / 1.28 / 0.92 V |
| | OUTC | sourced (into the stage's nfet diode splitter) | 0.63 .. 0.70 V with an nfet_01v8 W=2 L=2 diode |
| | SMP, SMPB | gates only | rail to rail, SMP high = sample |
| | VCP | gates only | pfet_01v8_lvt diode W=0.42 L=2 at 400 nA (VDD - 0.7 V tt) |
| cph_squarer | IIN | sunk | B + VGS(F2): 0.92 (ff_hot) .. 1.28 V (ss_cold) |
| | IREF | sunk | C + VGS(F3): 0.61 .. 0.86 V |
| | IOUT | sunk (from the next copier's IN) | needs >= D4 + 0.1 V; D4 = 0.58 / 0.76 / 0.58 V |
| | VBH | gates only | nfet_01v8 diode W=2 L=4 at 400 nA |

Supply current at full scale (1.6 uA signal, tt, from an .op of the square bench circuit):
- cph_copier: 4.8 uA from VDD while sampling (storage 1.6 + OUTS 1.6 + OUTC 1.6), 6.4 uA while
  holding (the storage current is dumped through MD/S4 and the replica MR carries IN's 1.6 uA).
  11.5 uW at 1.8 V in hold.
- cph_squarer: 2.84 uA from VDD (helpers F2 1.46 uA, F3 1.38 uA; MB2 1.46 uA, MB3 2.91 uA from
  VBH at tt), 5.1 uW; it sinks IIN + IREF + IOUT (up to 4.8 uA) that other blocks supply.
- Stage so far: copier 11.5 + squarer helpers 5.1 + IREF leg 2.9 uW = about 19.5 uW before the
  comparators and the bias copies (budget 30 uW).

## Sizing from the tables (make tables: W/L 4/2, |VDS| 0.6 V)

| Device | corner | n | Ispec per square | VGS at 100 nA/sq | at 1.6 uA/sq |
|---|---|---|---|---|---|
| nfet_01v8 | tt / ss 0 C / ff 70 C | 1.44 / 1.44 / 1.44 | 1.17 / 1.02 / 1.38 uA | 0.52 / 0.57 / 0.47 V | 0.66 / 0.70 / 0.63 V |
| nfet_01v8_lvt | tt / ss / ff | 1.23 / 1.23 / 1.24 | 0.55 / 0.42 / 0.73 uA | 0.41 / 0.45 / 0.36 V | 0.55 / 0.59 / 0.51 V |
| pfet_01v8_lvt | tt / ss / ff | 1.42 / 1.41 / 1.55 | 54 / 30 / 132 nA | 0.46 / 0.59 / 0.30 V | 0.71 / 0.82 / 0.58 V |

Squarer loop (M1..M4 nfet_01v8 W=1000 L=1 nf=20, W/L 1000, WL 1000 um^2):
- Square law: the loop's own curvature, measured on one W=500 L=1 device at fixed VDS (tt,
  `runs/signal/b/law.sp`), is 0 on the diagonal and -2.7 % at IREF 100 nA / IOUT 1.6 uA and at
  IREF 1.6 uA / IOUT 100 nA; it falls as 1/sqrt(W/L), so W/L 1000 gives about -1.9 %.
- DIBL: the weak-inversion VGS of nfet_01v8 moves by 6.6 mV/V of VDS at L = 1 (9.3 at L = 0.5,
  7.1 at L = 2, 4.9 at L = 4; `runs/signal/b/dibl.sp`), and 1 mV of loop imbalance is 2.7 % of
  IOUT. So the sum of drain voltages of the input pair (VDS1 + VDS2 = V(IIN)) must equal that of
  the output pair (VDS3 + VDS4 = VGS(F3) + V(D4)) within tens of mV.
- Matching against speed (sigma against tau): sigma(VT) = 3.4 mV um / sqrt(1000 um^2) = 0.11 mV
  a device, 0.22 mV for four, against n UT = 37 mV: sigma(IOUT) about 0.6 % (the 30-sample run
  gives a spread of the worst error with sigma 0.38 %). The price: M1's diode node X carries about
  0.55 pF (from its charging slope in the copier bench), so tau_X = C n UT / I is about 200 ns at
  100 nA; with WL 250 (W=500 L=0.5) sigma would be 1.15 % and tau_X about 60 ns. sigma^2 tau is
  fixed by the kit as DR5 says; X has no helper in this topology (M1 is the input diode).
- Helpers: F2 (IIN -> B) and F3 (IREF -> C) nfet_01v8_lvt W=40 L=0.5 in their own p-wells,
  VGS 0.37 .. 0.42 V at 1.2 .. 1.5 uA (15 .. 30 nA/sq); sinks MB2 = 3 VBH units, MB3 = 6 units so
  F3 still conducts with 2.1 uA of IOUT at ff_hot.
- MK (output cascode, nfet_01v8_lvt W=28 L=0.5, gate on the IIN port): puts D4 at V(IIN) - VGS(MK)
  so the drain sums differ only by VGS(MK) - VGS(F3), and keeps the next stage's IN voltage
  (0.76 .. 1.5 V) and M4's drain capacitance away from the loop. W swept 8, 20, 28, 36 at tt: 28
  centres the error band.

Copier: storage MS pfet_01v8_lvt W=2 L=2 (IC 2 .. 30 at tt, G node about 45 fF, tau about 15 ns
at 100 nA); cascodes W=16 L=0.5 (W/L 32, weak inversion, small VSD(sat)); S1 and its half-size
dummy are pfet_01v8_lvt L = 0.35 (the shortest lvt pfet the kit bins; pfet_01v8 would not turn
on with G at 0.8 V at ss_cold); S2/S3 steering with local NOR gates (make-before-break both ways).

## Figures

Row `square` (err_pct, IOUT 100 nA .. 1.6 uA, IREF 100/400/1600 nA; limit 3 %), schematic:

| corner | err_pct | err_pct_ext (to 2.1 uA) | verdict |
|---|---|---|---|
| tt | 2.40 | 3.41 | met |
| ss_cold | 2.80 | 4.54 | met |
| ff_hot | 2.69 | 3.28 | met (ext to 2.1 uA: 3.28 %) |

Signed error at tt: +2.2 % at IREF 100 nA / IOUT 100 nA falling to -2.4 % at IOUT 1.6 uA; the
IREF 1.6 uA row stays within -0.7 .. +0.1 %. The error is a slope against IOUT (the DIBL term
of MK's VGS, about 2.6 % over 16:1) plus the moderate-inversion curvature (0 .. -1.9 %).

Row `square_mismatch` (30 samples at tt, each within 3 %): **not met**: 30 values 2.32 .. 3.70 %,
8 outside (nominal 2.40 %, spread sigma 0.38 %).

Own check copier.sp (OUTC held/input at the end of the fourth hold phase, OUTC into an nfet
diode, OUTS into a real cph_squarer; budget of the level-dependent part +-0.3 %):

| corner | ratio_100n | ratio_1600n | diff_pct | track_100n | track_1600n | OUTS diffs_pct |
|---|---|---|---|---|---|---|
| tt | 1.0028 | 1.0079 | +0.51 | 1.0069 | 1.0112 | +8.2 |
| ss_cold | 1.0102 | 1.0039 | -0.63 | 1.0036 | 1.0025 | +7.4 |
| ff_hot | 1.0102 | 1.0008 | -0.94 | 0.9783 | 1.0175 | -5.7 |

At tt most of the level dependence is already in the tracking ratio (output drain voltage through
one L=0.5 cascode), not in the injection (held/tracked: -0.4 % at 100 nA, -0.3 % at 1.6 uA); at
ss_cold the injection is level dependent (+0.66 % at 100 nA, +0.14 % at 1.6 uA). The OUTS figures
are dominated by the squarer input's own slow settling (below), not by the copier.

Own check square_settle.sp (residue error of the next copier's OUTC 480 ns after the IREF step,
budget 0.3 %): **not met**, errors of tens to hundreds of %:

| corner | IIN 100 n, 1.6 u -> 100 n | IIN 400 n, 1.6 u -> 100 n | IIN 400 n, 100 n -> 1.6 u |
|---|---|---|---|
| tt | -36.9 % | +102.8 % | +134.8 % |
| ss_cold | +830 % | +86 % | +140 % |

(IIN 100 nA with IREF 1.6 uA gives IOUT 6 nA, below the range; printed only.)

## Failures

- **Squarer law 19.8 % at tt (draft).** Cause: DIBL of the loop devices (about 9 mV/V at
  L = 0.5): M4's drain sat at the next copier's IN (about 1.35 V) while M1 sat at its VGS, an
  imbalance of about 0.7 V in the loop's drain sums, 6 mV, 18 %. Fix: cascode MK on M4 with its
  gate on the IIN port, which balances the sums to within VGS(MK) - VGS(F3); L = 1, W/L 1000.
  Now 2.4 / 2.8 / 2.7 % at tt / ss_cold / ff_hot.
- **square_mismatch misses (8 of 30 above 3 %, worst 3.70 %).** Cause: the systematic band is
  too wide (+2.2 .. -2.4 %): MK's VGS grows by n UT ln 16 = 89 mV over the output range and F3's
  falls by 34 mV as IOUT takes its current, a 2.6 % slope, on top of the -1.9 % moderate-inversion
  curvature. Fix not done: remove the slope (D4 must follow V(IIN) - VGS(F3) whatever IOUT: a
  regulated cascode, or an F3 current that follows IOUT), then centre the remaining curvature
  (+-1 %).
- **Squarer settling fails (square_settle, -37 .. +830 %).** Cause: M4's source and p-well sit
  on C, so the 100 mV step of C (IREF 16:1) couples through M4's gate-to-well capacitance (a few
  pF) into B, kicking it by about 50 mV; the input loop (IIN port, F2, B, M2) then pulls M2's
  current off IIN and moves X, M1's diode node, which recovers with tau_X about 200 ns at 100 nA
  and rings with B (IOUT overshoots to 2x). X has no helper. Fix not done: a stiff B (much more
  F2 current, or a helper amplifier on B), a helper on X, or a smaller loop (WL 250: tau 4x
  shorter but sigma 1.15 %); the sigma-tau trade of DR5 has to be paid in helper current.
- **Copier level-dependent error +0.51 / -0.63 / -0.94 % (budget 0.3 %).** Cause: at tt the
  leg-to-storage ratio moves with the output drain voltage through single L = 0.5 cascodes; at
  ss_cold the switch charge of S1 follows G (1.03 V at 100 nA, 0.80 V at 1.6 uA). Fix not done:
  longer cascodes (L = 1 or 2), a dummy sized to the measured charge split, or a complementary S1.
- **Copier break-before-make (draft).** Cause: S3 broke on the first delayed clock and S2 made
  on the second, so IN lost its current for a gate delay every hold edge. Fix: NOR gating, S2
  makes on the direct clock and S3 breaks after the local delay (and the reverse at the sample
  edge); S4 (dump) on the direct clock.
- **S1 would not conduct at ss_cold (draft pfet_01v8).** Cause: G at 0.80 V (ss, 0 C, 1.6 uA)
  gives S1 0.80 V of VSG, below pfet_01v8's 0.9 .. 1.06 V. Fix: S1 and its dummy as
  pfet_01v8_lvt (L = 0.35, the kit's shortest lvt pfet bin; L = 0.15 has no model).
- **MK without headroom at ss_cold full scale.** Cause: the next copier's IN falls to 0.76 V
  (VDD 1.62 V minus 0.83 V of storage VSG at 1.6 uA) while D4 = 0.76 V, so MK runs at 8 mV of VDS.
  The row still holds there (2.8 %), but the output relies on M4 alone. Fix not done: a wider
  storage device in the copier (W/L 8 lowers VSG by about 70 mV) or a lower D4.
- **Bench: trapezoidal ringing.** The transient decks rang numerically (IN current +-3 uA
  alternating every step on diode nodes fed by current sources). Fix: `.option method=gear`.
- **Bench: vectors lost after .op.** A vector first created after an `.op` lived in that op's
  plot and vanished at the next (`RHS "k + 1" invalid`); every vector is now created first.
- **Bench: a valid mismatch sample marked invalid.** The input-gain check compared a point
  against the input copier's ratio taken at 1.6 uA; with mismatch that ratio moves by more than
  8 % between 1.6 uA and 400 nA. Fix: the gain is taken at the group's first input level.
