* cph_squarer: four-transistor nfet translinear squarer, IOUT = IIN^2 / IREF (weak inversion).
* Ports (all three signal currents flow INTO the cell; it sinks them):
*   VDD, VSS  supply (1.62 .. 1.98 V)
*   IIN   input, 100 nA .. 1.6 uA INTO the port (sourced by the copier's OUTS leg); port voltage
*         B + VGS(F2): 0.85 .. 1.25 V over corners and currents
*   IREF  reference, 100 / 400 / 1600 nA INTO the port (the stage's pfet mirror legs); port
*         voltage C + VGS(F3): 0.6 .. 0.95 V
*   IOUT  output, IIN^2/IREF (100 nA .. 1.6 uA, 2.1 uA at ff_hot) INTO the port, sunk from the next
*         stage's IN (its copier, VDD - 0.45 .. 0.8 V); needs IOUT >= D4 + 0.1 V for MK in saturation (D4 = V(IIN) - VGS(MK), 0.58 .. 0.76 V at full scale; not met at ss_cold 1.6 uA, see design-notes-signal.md)
*   VBH   helper bias: gate of an nfet_01v8 diode W=2 L=4 carrying 400 nA in the stage; MB2 is 3
*         such units (1.2 uA at typical), MB3 6 units (2.4 uA)
* Loop: VGS(M1) + VGS(M2) = VGS(M3) + VGS(M4), all four at VSB = 0 (M2, M4 in isolated p-wells,
* body on the source), so IIN * IIN = IREF * IOUT in weak inversion.
* Drain-voltage balance (the loop's main systematic error, see design-notes-signal.md): the
* kit's nfet_01v8 shifts its weak-inversion VGS by about 7 mV per V of VDS (DIBL, L = 1; 9 mV/V
* at L = 0.5), and 1 mV of loop imbalance is 2.7 % of IOUT. The input side's VDS sum is
* VDS1 + VDS2 = V(IIN); the output side's is VDS3 + VDS4 = VGS(F3) + V(D4). The cascode MK (gate on
* the IIN port, same type and current density as F3) puts D4 at V(IIN) - VGS(MK), so the two sums
* differ only by VGS(MK) - VGS(F3), about +-50 mV over the output range, and the next stage's
* IN voltage (0.8 .. 1.5 V) no longer reaches M4. MK also keeps M4's large drain capacitance off
* the next copier's diode node.
* Sizes from the kit tables (make tables, schematic sweeps, W/L 4/2 at |VDS| 0.6 V):
*   nfet_01v8 Ispec 1.17 uA/sq (tt), 1.02 (ss 0 C), 1.38 (ff 70 C), n 1.44; nfet_01v8_lvt Ispec
*   0.55 uA/sq (tt), 0.42 (ss), n 1.23, VGS(100 nA/sq) 0.41 V (tt), 0.45 V (ss).
*   Loop size, speed against law and matching (the trade of the plan's budgets, measured here):
*   W/L 1000 at L = 1 (1000 um^2 a device) gave 2.4 % law error at tt but about 2 pF a device: node
*   X (M1's diode, no helper) then settles with about 1 us at 100 nA, and in the whole stage the
*   residue never settled within a phase (it swung 0.4 .. 7 uA at a constant 414 nA input). So the
*   loop is W/L 50/0.5 in 2 fingers (25 um^2, about 0.15 pF): X settles with about 100 ns at 100 nA
*   and the stage's residue repeats from phase to phase. The price: law error 5.1 % at tt (row
*   square, limit 3 %: W/L 100 at L 0.5, 1 or 2 all give 5 .. 6 %, W/L 300 gives 3.0 %, so the
*   error follows the current density: the slope factor n changes with it and the loop's four n
*   differ), and sigma(VT) = 3.4 mV um / 5 um = 0.68 mV a device, sigma(IOUT) about 3.7 % (row
*   square_mismatch). Both rows stand unmet until helpers on X and B let a large loop settle.
.subckt cph_squarer VDD VSS IIN IREF IOUT VBH
* M1: IIN diode, source at VSS. W/L 50/0.5 (speed, above); all four loop devices alike.
XM1 X X VSS VSS sky130_fd_pr__nfet_01v8 W=50 L=0.5 nf=2 ad=7.25 as=14.5 pd=51.2 ps=102.3
* M2: IIN, stacked on M1; isolated p-well (deep nwell), body tied to its source X.
XM2 IIN B X X sky130_fd_pr__nfet_01v8 W=50 L=0.5 nf=2 ad=7.25 as=14.5 pd=51.2 ps=102.3
* M3: IREF device, source at VSS, gate C driven by F3.
XM3 IREF C VSS VSS sky130_fd_pr__nfet_01v8 W=50 L=0.5 nf=2 ad=7.25 as=14.5 pd=51.2 ps=102.3
* M4: output device; isolated p-well (deep nwell), body tied to its source C.
XM4 D4 B C C sky130_fd_pr__nfet_01v8 W=50 L=0.5 nf=2 ad=7.25 as=14.5 pd=51.2 ps=102.3
* MK: cascode of M4, gate on the IIN port, own p-well (body on D4). lvt W/L 56: VGS(MK) about
* 35 mV below VGS(F3) at mid output, which lifts D4 and offsets the drain balance so the
* DIBL term (+-1.2 % over the output range) centres the always-negative moderate-inversion
* term (0 .. -1.9 %); swept W = 8, 20, 28, 36 at tt (runs/signal, schematic).
XMK IOUT IIN D4 D4 sky130_fd_pr__nfet_01v8_lvt W=28 L=0.5 nf=1 ad=8.12 as=8.12 pd=56.58 ps=56.58
* F2: helper follower IIN -> B (gates of M2 and M4, about 0.3 pF). lvt W/L 80 in its own p-well
* (body on B): VGS 0.37 V (tt) .. 0.42 V (ss) at 1.2 uA (15 nA/sq) keeps the IIN port <= 1.25 V.
XF2 VDD IIN B B sky130_fd_pr__nfet_01v8_lvt W=40 L=0.5 nf=1 ad=11.6 as=11.6 pd=81.16 ps=81.16
* MB2: helper sink, 3 units of the VBH diode (W=2 L=4 each): 1.2 uA at typical.
XMB2 B VBH VSS VSS sky130_fd_pr__nfet_01v8 W=6 L=4 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
* F3: helper follower IREF -> C (gate of M3 and source of M4, about 0.3 pF); it also passes IOUT.
* lvt W/L 80 in its own p-well (body on C), same type as F2 and MK (drain balance above).
XF3 VDD IREF C C sky130_fd_pr__nfet_01v8_lvt W=40 L=0.5 nf=1 ad=11.6 as=11.6 pd=81.16 ps=81.16
* MB3: helper sink, 6 units (2.4 uA at typical): carries IOUT (up to 2.1 uA at ff_hot) plus F3's
* own current, so F3 never cuts off.
XMB3 C VBH VSS VSS sky130_fd_pr__nfet_01v8 W=12 L=4 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
* Isolated p-well to deep n-well junctions (not in the device models): estimated 0.1 fF/um^2 over
* each well (M2, M4 about 100 um^2 each with their wells; F2, F3, MK small).
Cwell_X X VSS 10f $ M2 p-well (body X) to deep n-well, estimate
Cwell_C C VSS 10f $ M4 p-well (body C) to deep n-well, estimate
Cwell_B B VSS 5f $ F2 p-well, estimate
Cwell_D4 D4 VSS 3f $ MK p-well, estimate
Cw_X X VSS 3f $ estimated wire load
Cw_B B VSS 5f $ estimated wire load
Cw_C C VSS 5f $ estimated wire load
Cw_D4 D4 VSS 3f $ estimated wire load
Cw_IIN IIN VSS 5f $ estimated wire load
Cw_IREF IREF VSS 5f $ estimated wire load
Cw_IOUT IOUT VSS 5f $ estimated wire load
Cw_VBH VBH VSS 5f $ estimated wire load
.ends cph_squarer
