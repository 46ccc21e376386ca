* cph_comparator VDD VSS IIN IREF OUT: continuous current comparator, OUT = 1 (VDD) when the signal current
* sunk from IIN by the stage is >= the reference current sourced into IREF by the stage.
* Structure (first cut, see docs/design-notes-decide.md): the reference is mirrored (nfet MN1/MN2, then pfet
* MP1/MP2) and sourced into IIN, so IIN itself is the comparison node; the difference current is shunted
* by two lvt followers (MFN sources, MFP sinks) driven from the inverted node Y, which keeps IIN within a
* few tens of mV and puts the decision into which follower conducts (Y swings across the followers'
* dead zone). W = inv(Y) closes a regenerative loop back onto IIN through the small gate capacitor XCF
* (positive feedback, capacitive, so it adds no static hysteresis). OUT = inv(W), rail to rail, drives
* one sky130_fd_sc_hd__dlxtp_1 D input.
* Sizes: gm/ID, Ispec and Cgg from `make tables` (runs/decide/tables = build/tables): nfet_01v8 tt
* Ispec 1172 nA/sq, n 1.44; pfet_01v8_lvt tt Ispec 54 nA/sq; Cgg 6.1 fF/um^2. Mismatch: sigma(VT) =
* 3.4 mV um/sqrt(WL) nfet_01v8, 5.9 pfet_01v8, 5.5 nfet lvt, 10.9 pfet lvt.
* Node levels (tt, schematic): IREF 0.60 V (IL) / 0.63 V (IH); PD about 0.9 V; IIN 0.82..0.91 V.
.subckt cph_comparator VDD VSS IIN IREF OUT
* reference nfet mirror, DC only (no speed need): W/L 2/20 gives IC = 300n/(1172n x 0.1) = 2.6 at IL, 5.1 at IH,
* gm/ID about 11 /V; WL 40 um^2 -> sigma(dVT) pair 0.76 mV -> about 0.9 % of IREF (1 sigma)
XMN1 IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN2 PD IREF VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* reference pfet mirror: pfet_01v8 (5.9 mV um, twice better than lvt) W/L 8/8, WL 64 um^2 -> sigma(dVT) pair
* 1.04 mV; |VSG| about 0.9 V at tt leaves PD about 0.9 V for MN2 and IIN at 0.8..0.9 V for MP2 (sat margin)
XMP1 PD PD VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMP2 IIN PD VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* gain inverter IIN -> Y: small gates (0.84/1 and 0.42/1: about 5 and 2.6 fF) to keep IIN's capacitance low;
* L = 1 for gain; pfet lvt W 2x nfet to put its threshold near 0.85 V at tt (mid between the followers' needs)
XMAP Y IIN VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.84 L=1 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMAN Y IIN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* shunting followers: lvt for a dead zone that fits 1.62 V; L = 1 (not 0.35) so that drain-induced leakage
* at |VDS| 0.9 V stays far below 1 % of IL (at L = 0.35 they leaked 30 nA, an 8 % offset); MFN carries up to
* Imax - IL = 1.8 uA at ff_hot (W/L 0.5: IC about 6), MFP up to IH - Imin = 0.5 uA (W/L 1, body at IIN)
XMFN VDD Y IIN VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMFP VSS Y IIN IIN sky130_fd_pr__pfet_01v8_lvt W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* second inverter Y -> W, minimum-size lvt: threshold inside the followers' dead zone
XB1 W Y VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XB2 W Y VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* regenerative capacitor W -> IIN: nfet gate (W/L 1.5/0.5, about 4.5 fF inverted); W moves with IIN, so its
* edge pushes IIN further the same way (positive feedback, no DC path, hence no static hysteresis)
XCF IIN W IIN VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
* output inverter, minimum length, rail to rail into the latch D pin (about 2 fF)
XO1 OUT W VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XO2 OUT W VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
* wire loads (estimates): 5 fF per port, 2 fF per internal net
CIIN IIN VSS 5f
CIREF IREF VSS 5f
COUT OUT VSS 5f
CPD PD VSS 2f
CY Y VSS 2f
CW W VSS 2f
.ends cph_comparator
