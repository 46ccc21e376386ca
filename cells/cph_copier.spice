* cph_copier: cascoded current copier with a pfet storage device, dummy switch and replica
* steering of IN during hold.
* Ports:
*   VDD, VSS  supply (1.62 .. 1.98 V)
*   IN    input: the stage SOURCES the current (100 nA .. 1.6 uA) pulled out of IN by the
*         previous stage's nfet output. IN sits at VDD - VSG(storage), about VDD - 0.45 .. 0.8 V,
*         in both phases (storage diode while sampling, replica diode while holding).
*   OUTS  copy for the squarer: current flows OUT of the port (sourced), node 0.6 .. VDD-0.45 V
*   OUTC  copy for the comparators' splitter: current flows OUT of the port, node 0.3 .. VDD-0.45 V
*   SMP, SMPB  sample clock (SMP high = sample), full swing VSS..VDD, complements
*   VCP   cascode bias: VDD - VCP about 0.7 V; generator: a pfet_01v8_lvt diode W=0.42 L=2,
*         source at VDD, carrying 400 nA from the stage's bias (its gate = drain = VCP)
* Sample (SMP high): S1 closes the storage diode G-N, S3 connects N to IN, so MS supplies IN;
* the legs MLS/MLC on G track. Hold (SMP low): S1 opens first (direct clock) with its dummy S1D
* taking back its channel charge, S4 (direct clock) opens the dump path through the second
* cascode MD, S2 connects IN to the replica diode MR at once, and S3 breaks only after the local
* delay (make-before-break). Back to sample: S3 makes at once, S2 breaks after the delay.
* Local logic: A = slow inverter of SMP (delayed SMPB), SD = inverter of A (delayed SMP);
* G3 = NOR(SMP, SD) drives S3 (on while either is high), G2 = NOR(SMPB, A) drives S2.
* Kit tables (make tables, tt/ss/ff): pfet_01v8_lvt Ispec 54 nA/sq (tt), 30 (ss 0 C), 132 (ff
* 70 C), n 1.42; VSG(100 nA/sq) 0.46 V (tt), 0.59 V (ss); VSG(1.6 uA/sq) 0.71 V (tt), 0.82 V (ss).
.subckt cph_copier VDD VSS IN OUTS OUTC SMP SMPB VCP
* MS: storage pfet lvt, W/L 1 (W=2 L=2): VSG 0.46 .. 0.71 V (tt), 0.59 .. 0.82 V (ss 0 C) over
* 100 nA .. 1.6 uA (tables, per square); IC 2 .. 30 (tt), so its gm/ID at 100 nA is about 17 /V
* and the diode node G (about 45 fF with the two legs) settles with tau about 15 ns at 100 nA;
* needs no matching (a fixed storage-to-leg ratio is absorbed by the redundancy).
XMS P G VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* MC: cascode of the sampling path, W/L 32: deep in weak inversion, small VSD(sat).
XMC N VCP P VDD sky130_fd_pr__pfet_01v8_lvt W=16 L=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* MD: cascode of the hold (dump) path, same as MC so P does not move when the path changes.
XMD ND VCP P VDD sky130_fd_pr__pfet_01v8_lvt W=16 L=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* S1: storage switch, pfet lvt W=0.84 L=0.35 (the kit's shortest lvt pfet; twice the dummy), on while SMPB is low. lvt: G sits
* at 0.8 V at ss_cold and 1.6 uA, below the 0.9 .. 1.06 V that pfet_01v8 needs to turn on.
XS1 G SMPB N VDD sky130_fd_pr__pfet_01v8_lvt W=0.84 L=0.35 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* S1D: half-size dummy on G, driven by SMP: takes back S1's channel charge at the hold edge.
XS1D G SMP G VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* S3: sampling path to IN (gate G3: on early, off late); lvt W=2 for a small drop.
XS3 IN G3 N VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* S2: IN to the replica diode (gate G2: on at once at the hold edge, off late at the sample edge).
XS2 IN G2 R VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* MR: replica of the storage diode (same W/L), takes IN's current during hold.
XMR R R VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* S4: dump of the storage current during hold (direct clock SMPB: on before S3 breaks).
XS4 ND SMPB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Legs: same W/L as MS with their own cascodes, so their VDS equals MS's.
XMLS PS G VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCS OUTS VCP PS VDD sky130_fd_pr__pfet_01v8_lvt W=16 L=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMLC PC G VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCC OUTC VCP PC VDD sky130_fd_pr__pfet_01v8_lvt W=16 L=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* Local logic for the steering switches (kit nfet_01v8/pfet_01v8, minimum width):
* A = slow inverter of SMP (L=1: a few ns), SD = inverter of A; NOR gates for G3 and G2.
XI1P A SMP VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI1N A SMP VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI2P SD A VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI2N SD A VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* G3 = NOR(SMP, SD): series pfets, parallel nfets
XN3P1 n3 SMP VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN3P2 G3 SD n3 VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN3N1 G3 SMP VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN3N2 G3 SD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* G2 = NOR(SMPB, A)
XN2P1 n2 SMPB VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN2P2 G2 A n2 VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN2N1 G2 SMPB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN2N2 G2 A VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends cph_copier
