.subckt cph_stage VDD VSS IN OUT IB SMP SMPB D0 D1
* local bias
* MPD: 4 units (400 nA from IB), the diode every pfet leg copies.
XMPD IB IB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=3.36 L=4 nf=4 ad=0.4872 as=0.4872 pd=4.52 ps=4.52
* Isq legs: cph_isq, pfet_01v8 units in strong inversion (one common-centroid array), fed by MNQ.
XISQ VDD VSS IBQ IREF D0 D0B D1 D1B cph_isq
XMNQ IBQ VBH VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Comparator references: IL = 3 units, IH = 6 units, sourced into the comparators' IREF.
XMRL RL IB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2.52 L=4 nf=3 ad=0.3654 as=0.3654 pd=3.39 ps=3.39
XMRH RH IB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=5.04 L=4 nf=6 ad=0.7308 as=0.7308 pd=6.78 ps=6.78
* Helper bias: 4 units (400 nA) into the nfet diode MNB (W/L 2/4, the squarer's VBH recipe).
XMVB VBH IB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=3.36 L=4 nf=4 ad=0.4872 as=0.4872 pd=4.52 ps=4.52
XMNB VBH VBH VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Copier cascode bias: MNC copies MNB (400 nA) out of MPC, the copier's VCP recipe (pfet_01v8_lvt
* diode W/L 0.42/2, |VGS| about 0.75 V at 400 nA tt: strong inversion for a cascode bias).
XMNC VCP VBH VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPC VCP VCP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* signal path
XCP VDD VSS IN OUTS OUTC SMP SMPB VCP cph_copier
XSQ VDD VSS OUTS IREF OUT VBH cph_squarer
* Splitter: OUTC into the nfet diode MSD; MSL and MSH sink equal copies from the comparators'
* inputs. nfet_01v8 W/L 2/2: inversion coefficient 0.04 .. 0.9 over 100 nA .. 2.1 uA (Ispec
* 1.17 uA/sq tt), VGS at most about 0.6 V; L = 2 for a small VDS error between diode and copies.
XMSD OUTC OUTC VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSL CL OUTC VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSH CH OUTC VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* decision
XCL VDD VSS CL RL OL cph_comparator
XCH VDD VSS CH RH OH cph_comparator
* Digit capture: kit flip-flops (transistor level) clocked by SMPB, so D0, D1, D0B and D1B take the
* comparators' decisions at the end of SMP and change only then (a latch pair on SMP alone races at
* SMP's rising edge, where one latch opens as the other closes).
XLL SMPB OL VSS VSS VDD VDD D0 sky130_fd_sc_hd__dfxtp_1
XLH SMPB OHC VSS VSS VDD VDD D1 sky130_fd_sc_hd__dfxtp_1
* Bubble correction: the IH latch takes OH AND OL, so the pair is always a thermometer code (00, 01,
* 11) even when the two comparators decide at different speeds (a slow IL comparator behind a fast
* IH one would otherwise latch 10, which no digit means). Minimum NAND (series nfets twice as wide)
* and inverter.
XA1P NH OH VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XA2P NH OL VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XA1N NH OH NA VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XA2N NA OL VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XA3P OHC NH VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XA3N OHC NH VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Digit complements for the steering pairs (minimum inverters).
XI0P D0B D0 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI0N D0B D0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI1P D1B D1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI1N D1B D1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends cph_stage
