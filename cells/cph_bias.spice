.subckt cph_bias VDD VSS IB1 IB2 IB3 IB4 IB5 IB6 IB7 IB8 IB9 IB10
* core
* MN1: unit nfet diode, W/L 8/1 (gm/ID 23.5 /V at 400 nA); also the output mirrors' reference.
XMN1 N1 N1 VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* MN2: K = 8 units (W/L 64/1, 8 fingers); isolated p-well (deep nwell), body tied to its
*      source NR, so the loop gives I R = n UT ln K (the architecture's law).
XMN2 PG N1 NR NR sky130_fd_pr__nfet_01v8 W=64 L=1 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9
* R: 4 x res_high_po_0p35, L 49.5 um each (about 200 kohm in all): 427 nA in the core and 398 nA
*    at each output at tt (the outputs' drains sit at 0.18 V against MN1's 0.52 V and copy 7 %
*    low); L 48 gave 411 nA.
XR1 NR NR1 VSS sky130_fd_pr__res_high_po_0p35 l=49.5
XR2 NR1 NR2 VSS sky130_fd_pr__res_high_po_0p35 l=49.5
XR3 NR2 NR3 VSS sky130_fd_pr__res_high_po_0p35 l=49.5
XR4 NR3 VSS VSS sky130_fd_pr__res_high_po_0p35 l=49.5
* MP1/MP2: 1:1 pfet mirror, W/L 2/4: strong inversion (|VGS| about 0.9 V) for matching,
*          long L for a small VDS error between the diode side and the copy side.
XMP2 PG PG VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP1 N1 PG VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* start-up
* MS1a..c: weak always-on pull-up, three W/L 0.42/20 in series (the kit's longest L),
*          about 0.1 uA, charges NS while N1 is low.
XMS1a NSa VSS VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS1b NSb VSS NSa VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS1c NS VSS NSb VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* MS2: pulls NS low once N1 carries current (W/L 8/0.5 sinks about 10x what MS1 gives).
XMS2 NS N1 VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* MS3: injects current from PG into N1 while NS is high; off (VGS < 0) once running.
XMS3 PG NS N1 VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* cascode bias
* MP3: quarter copy of MP2 (W/L 0.5/4, 100 nA) into MNCB, a long nfet diode (W/L 0.42/6)
*      whose VGS (about 0.75 V) leaves the output devices about 0.25 V of VDS.
XMP3 VC PG VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMNCB VC VC VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* outputs: MOk copies MN1 (W/L 8/1, 400 nA); MCk cascode (W/L 8/1) at the port
XMO1 D1 N1 VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMC1 IB1 VC D1 VSS sky130_fd_pr__nfet_01v8 W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMO2 D2 N1 VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMC2 IB2 VC D2 VSS sky130_fd_pr__nfet_01v8 W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMO3 D3 N1 VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMC3 IB3 VC D3 VSS sky130_fd_pr__nfet_01v8 W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMO4 D4 N1 VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMC4 IB4 VC D4 VSS sky130_fd_pr__nfet_01v8 W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMO5 D5 N1 VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMC5 IB5 VC D5 VSS sky130_fd_pr__nfet_01v8 W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMO6 D6 N1 VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMC6 IB6 VC D6 VSS sky130_fd_pr__nfet_01v8 W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMO7 D7 N1 VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMC7 IB7 VC D7 VSS sky130_fd_pr__nfet_01v8 W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMO8 D8 N1 VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMC8 IB8 VC D8 VSS sky130_fd_pr__nfet_01v8 W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMO9 D9 N1 VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMC9 IB9 VC D9 VSS sky130_fd_pr__nfet_01v8 W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMO10 D10 N1 VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMC10 IB10 VC D10 VSS sky130_fd_pr__nfet_01v8 W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* estimated wire loads (2 fF per internal signal net, 5 fF per port)
Cw_N1 N1 VSS 2f
Cw_PG PG VSS 2f
Cw_NR NR VSS 2f
Cw_NS NS VSS 2f
Cw_VC VC VSS 2f
Cw_D1 D1 VSS 2f
Cw_D2 D2 VSS 2f
Cw_D3 D3 VSS 2f
Cw_D4 D4 VSS 2f
Cw_D5 D5 VSS 2f
Cw_D6 D6 VSS 2f
Cw_D7 D7 VSS 2f
Cw_D8 D8 VSS 2f
Cw_D9 D9 VSS 2f
Cw_D10 D10 VSS 2f
Cw_NR1 NR1 VSS 2f
Cw_NR2 NR2 VSS 2f
Cw_NR3 NR3 VSS 2f
Cw_NSa NSa VSS 2f
Cw_NSb NSb VSS 2f
Cw_IB1 IB1 VSS 5f
Cw_IB2 IB2 VSS 5f
Cw_IB3 IB3 VSS 5f
Cw_IB4 IB4 VSS 5f
Cw_IB5 IB5 VSS 5f
Cw_IB6 IB6 VSS 5f
Cw_IB7 IB7 VSS 5f
Cw_IB8 IB8 VSS 5f
Cw_IB9 IB9 VSS 5f
Cw_IB10 IB10 VSS 5f
.ends cph_bias
