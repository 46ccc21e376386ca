# Design notes: decision and clock (cph_comparator, cph_clkgen)

First cut. All figures are **schematic** (kit models, junction areas and estimated wire loads),
runs of 2026-12-22. Sizing data: `make tables` (gm/ID, Ispec, n, Cgg; here run into
runs/decide/tables with the same generator, python/cadphlog/tables.py).

Table values used (W/L = 4/2 sweeps, |VDS| 0.6 V):

| Device | corner | n | Ispec (nA/sq) | VGS at 100 nA/sq | Cgg (fF/um^2) |
|---|---|---|---|---|---|
| nfet_01v8 | tt / ss / ff | 1.44 | 1172 / 1022 / 1384 | 0.525 / 0.565 / 0.470 | 6.1 |
| nfet_01v8_lvt | tt / ss / ff | 1.23 | 550 / 420 / 731 | 0.413 / 0.454 / 0.360 | 6.1 |
| pfet_01v8_lvt | tt / ss / ff | 1.43 / 1.41 / 1.55 | 54 / 30 / 132 | 0.458 / 0.593 / 0.295 | 6.2 |

## cph_comparator VDD VSS IIN IREF OUT

Ports and directions as planned, no change: IREF is sourced into the port by the stage (pfet leg,
300 or 600 nA) and sunk inside by an nfet diode; IIN is sunk from the port by the stage (nfet leg
carrying the held signal) and the comparator sources a copy of IREF into it; OUT = 1 (VDD) when
the signal >= reference, rail to rail, into one dlxtp_1 D pin.

Structure (cells/cph_comparator.spice): reference mirrored nfet (MN1/MN2, W/L 2/20) then pfet
(MP1/MP2, pfet_01v8 W/L 8/8) into IIN, which is the comparison node. The difference current is
shunted by two lvt followers driven from Y = inv(IIN) (nfet sources, pfet sinks), so IIN stays
within a few tens of mV and the decision is which follower conducts; W = inv(Y) feeds back onto
IIN through a small gate capacitor (regenerative, capacitive: no static hysteresis);
OUT = inv(W).

Sizing reasons (also beside each device):
- Reference mirrors are DC, so they are sized for matching only: nfet_01v8 W/L 2/20 (IC 2.6 at
  IL, 5.1 at IH from Ispec 1172 nA/sq; gm/ID about 11 /V; sigma(dVT) of the pair 0.76 mV, about 0.9 %);
  pfet_01v8 W/L 8/8 (5.9 mV um, sigma(dVT) of the pair 1.04 mV). Expected offset sigma about
  1.3 % of IREF before any layout effect (3 sigma about 4 %).
- Gain inverter and followers small, to keep the IIN node near 12 fF (5 fF port wire estimate,
  the stage's leg drain, MP2's drain): with 1 % of IL (3 nA) IIN moves only about 0.25 mV/ns.
- Followers at L = 1: at L = 0.35 their drain-induced leakage at |VDS| 0.9 V was 30 nA (see Failures).

Node levels (tt, DC, schematic): IREF 0.60 V (IL) and 0.63 V (IH); PD about 0.9 V; IIN 0.81 to 0.91 V
across the trip (DC sweep 270..330 nA against 300 nA). The stage's nfet leg needs IIN above about
0.2 V and MP2 below VDD - 0.3 V: met at tt; not yet checked at ss_cold and ff_hot.

### Results

`signoff sim signoff/cadphlog.toml decide --corner tt` (2026-12-22, schematic):

| Case | delay (ns) | port current actually reached |
|---|---|---|
| IL +1 % (from 0.5 x) | 21.3 | +1.31 % |
| IH +1 % (from 0.5 x) | 16.3 | +1.04 % |
| IL -1 % (from 2 x) | no decision within 1 us | -0.89 % |
| IH -1 % (from 2 x) | no decision within 1 us | -0.85 % |
| delay_ns (row `decision`, max 100) | **1000 (fails)** | |
| power_il_uw / power_ih_uw (comparator alone, far states) | 10.6 / 11.3 | |

DC sweep at tt (runs/decide/w/dc.sp, schematic): trip between 297 and 306 nA for IREF = 300 nA,
i.e. the static threshold is within about +-1 % of IREF; the -1 % failure is speed (the node
IIN must charge with 3 nA from the far-above state), not a static error.

Not run yet: decide at ss_cold and ff_hot, and the 30-sample `offset` run (the deck
benches/offset.sp is written and runs standalone: 0.9 -> 1.1 -> 0.9 x IREF over 20 us each way,
offset_pct and hyst_pct from the port currents at the trips, so the fixture's own mirrors do not
enter the figure).

### Not met / open
- Row `decision`: the -1 % cases coming from 2 x IREF do not resolve within 1 us (tt).
- Power about 10.6 uW per comparator at tt against "a few uW": the gain inverter (pfet lvt 0.84/1,
  nfet 0.42/1) sits at its threshold permanently (the follower loop holds IIN there) and burns its
  crowbar current, about 4 to 5 uA.
- Both point at the same next step: a gain stage with a defined current (a copy of IREF) and a
  threshold near mid-supply, and a faster pull-down of Y from the far-above state.

## cph_clkgen VDD VSS CLK PH1 PH1B PH2 PH2B

Kit standard cells only (transistor netlists from sky130_fd_sc_hd.spice): clkbuf_1 input buffer,
clkinv_1 for CKB, two cross-coupled nand2_1, two delay chains of 22 dlygate4sd3_1 (about 0.3 to
0.4 ns each, measured in runs/decide/w/dly.sp), outputs clkinv_4 (PH1, PH2) and clkbuf_4 (PH1B,
PH2B) for about 100 fF each. PH1 is high while CLK is high, PH2 while CLK is low. Wire loads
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
- Comparator -1 % cases from 2 x IREF: no decision within 1 us (open, see above).
- Clock generator with 18-cell chains: gap 5.29 ns at ff_hot (limit 5 ns, too little margin).
  Fix: 22 cells a chain.
