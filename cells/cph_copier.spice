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
* the legs MLS/MLC on G track. Hold (SMP low): S1 opens first (direct clock), then (about 1 ns
* later, local delayed clock) S4 sends the storage current through its second cascode MD to VSS
* and S2 connects IN to the replica diode MR before S3 breaks; P, hence MS's VDS, stays put.
.subckt cph_copier VDD VSS IN OUTS OUTC SMP SMPB VCP
* MS: storage pfet lvt, W/L 1 (W=2 L=2): VSG 0.42 .. 0.63 V (tt) over 100 nA .. 1.6 uA,
* gm/ID 17 /V at 100 nA (tt sweep); gate capacitance about 10 fF; needs no matching.
XMS P G VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* MC: cascode of the sampling path, W/L 32: deep in weak inversion, small VSD(sat).
XMC N VCP P VDD sky130_fd_pr__pfet_01v8_lvt W=16 L=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* MD: cascode of the hold (dump) path, same as MC so P does not move when the path changes.
XMD ND VCP P VDD sky130_fd_pr__pfet_01v8_lvt W=16 L=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* S1: storage switch, pfet W=0.84 L=0.15 (twice the dummy), on while SMPB is low.
XS1 G SMPB N VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* S1D: half-size dummy on G, driven by SMP: takes back S1's channel charge at the hold edge.
XS1D G SMP G VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* S3: sampling path to IN (on in sample, delayed clock sbd); lvt W=2 for a small drop.
XS3 IN sbd N VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* S2: IN to the replica diode (on in hold, delayed clock sd).
XS2 IN sd R VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* MR: replica of the storage diode (same W/L), takes IN's current during hold.
XMR R R VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* S4: dump of the storage current during hold (on in hold, delayed clock sbd high).
XS4 ND sbd VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Legs: same W/L as MS with their own cascodes, so their VDS equals MS's.
XMLS PS G VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCS OUTS VCP PS VDD sky130_fd_pr__pfet_01v8_lvt W=16 L=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMLC PC G VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCC OUTC VCP PC VDD sky130_fd_pr__pfet_01v8_lvt W=16 L=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* Local delay for the steering switches: a slow (long-L) inverter then a small one.
* sbd = delayed SMPB, sd = delayed SMP; about 1 ns after the direct clock.
XI1P sbd SMP VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI1N sbd SMP VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI2P sd sbd VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI2N sd sbd VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Cw_G G VSS 2f $ estimated wire load
Cw_P P VSS 2f $ estimated wire load
Cw_N N VSS 2f $ estimated wire load
Cw_ND ND VSS 2f $ estimated wire load
Cw_R R VSS 2f $ estimated wire load
Cw_PS PS VSS 2f $ estimated wire load
Cw_PC PC VSS 2f $ estimated wire load
Cw_sbd sbd VSS 2f $ estimated wire load
Cw_sd sd VSS 2f $ estimated wire load
Cw_IN IN VSS 5f $ estimated wire load
Cw_OUTS OUTS VSS 5f $ estimated wire load
Cw_OUTC OUTC VSS 5f $ estimated wire load
Cw_SMP SMP VSS 5f $ estimated wire load
Cw_SMPB SMPB VSS 5f $ estimated wire load
Cw_VCP VCP VSS 5f $ estimated wire load
.ends cph_copier
