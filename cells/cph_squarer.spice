* cph_squarer: four-transistor nfet translinear squarer, IOUT = IIN^2 / IREF (weak inversion).
* Ports:
*   VDD, VSS  supply (1.62 .. 1.98 V)
*   IIN   input, current 100 nA .. 1.6 uA flows INTO the port (sourced by the copier's OUTS leg);
*         port voltage about 0.85 .. 1.25 V (two loop drops plus one helper drop)
*   IREF  reference, 100 / 400 / 1600 nA flows INTO the port (the stage's pfet mirror legs);
*         port voltage about 0.75 .. 1.0 V
*   IOUT  output, IOUT = IIN^2/IREF (100 nA .. 1.6 uA, 2.1 uA at ff_hot) flows INTO the port,
*         sunk from the next stage's IN (its copier storage or replica diode, VDD - 0.5 .. 0.8 V);
*         needs at least about 0.25 V above node C (0.25 .. 0.45 V)
*   VBH   helper bias: the gate of an nfet_01v8 W=2 L=4 diode carrying 400 nA from the stage's
*         bias (the helper sinks below are 3 and 6 such units: 1.2 uA and 2.4 uA at typical)
* Loop: VGS(M1) + VGS(M2) = VGS(M3) + VGS(M4), every loop device at VSB = 0 (M2, M4 in isolated
* p-wells with the body on the source), so IIN * IIN = IREF * IOUT in weak inversion.
* Node X: M1 diode (passive, settles with IIN during the sample and hold phases; IIN is held
* during the hold phase). Node B (gates of M2 and M4) is driven by helper F2 from the IIN port;
* node C (gate of M3, source of M4) by helper F3 from the IREF port, so the hold-phase step of
* IREF settles with the helpers' current, not the 100 nA signal.
* Sizes from tt/ss/ff diode sweeps of the kit (runs/signal/sweep, schematic):
*   nfet_01v8 W/L 1000: gm/ID 27 /V (tt) .. 29 /V (ss 0 C) at 100 nA, n about 1.3 (tt), IC 0.3 at
*   1.6 uA; curvature of VGS(ln I) gives a -2.0 % worst square-law error at W/L 1000 (-3.0 % at
*   W/L 400, -5 % at W/L 100). Gate capacitance about 3.3 fF/um^2 at VGS 0.35 .. 0.45 V.
.subckt cph_squarer VDD VSS IIN IREF IOUT VBH
* M1: IIN diode, source at VSS. All four loop devices share L (VT depends on L) and W/L 1000
* (square law); WL 250 um^2 each, sigma(VT) 0.22 mV.
XM1 X X VSS VSS sky130_fd_pr__nfet_01v8 W=500 L=0.5 nf=10 ad=72.5 as=87 pd=503.5 ps=604.2
* M2: IIN, stacked on M1; isolated p-well (deep nwell), body tied to source X.
XM2 IIN B X X sky130_fd_pr__nfet_01v8 W=500 L=0.5 nf=10 ad=72.5 as=87 pd=503.5 ps=604.2
* M3: IREF device, source at VSS, gate C driven by F3.
XM3 IREF C VSS VSS sky130_fd_pr__nfet_01v8 W=500 L=0.5 nf=10 ad=72.5 as=87 pd=503.5 ps=604.2
* M4: output device; isolated p-well (deep nwell), body tied to source C.
XM4 IOUT B C C sky130_fd_pr__nfet_01v8 W=500 L=0.5 nf=10 ad=72.5 as=87 pd=503.5 ps=604.2
* F2: helper follower IIN -> B (gates of M2, M4: about 2 pF). lvt W/L 40 keeps its drop low
* (about 0.35 V at 1.2 uA, tt) so the IIN port stays below 1.3 V at ss 0 C; gm about 35 uS.
XF2 VDD IIN B VSS sky130_fd_pr__nfet_01v8_lvt W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* MB2: helper sink, 3 units of the VBH diode (1.2 uA at typical).
XMB2 B VBH VSS VSS sky130_fd_pr__nfet_01v8 W=6 L=4 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
* F3: helper follower IREF -> C (gate of M3, about 1 pF, plus M4's source); it also passes IOUT.
XF3 VDD IREF C VSS sky130_fd_pr__nfet_01v8_lvt W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* MB3: helper sink, 6 units (2.4 uA at typical): carries IOUT (up to 2.1 uA at ff_hot) plus F3's
* own current, so F3 never cuts off.
XMB3 C VBH VSS VSS sky130_fd_pr__nfet_01v8 W=12 L=4 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
Cw_X X VSS 2f $ estimated wire load
Cw_B B VSS 2f $ estimated wire load
Cw_C C VSS 2f $ estimated wire load
Cw_IIN IIN VSS 5f $ estimated wire load
Cw_IREF IREF VSS 5f $ estimated wire load
Cw_IOUT IOUT VSS 5f $ estimated wire load
Cw_VBH VBH VSS 5f $ estimated wire load
.ends cph_squarer
