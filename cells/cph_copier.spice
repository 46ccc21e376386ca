* cph_copier: cascoded current copier, pfet storage diode, legs OUTS and OUTC; design-notes-signal.md
.subckt cph_copier VDD VSS IN OUTS OUTC SMP SMPB VCP
* storage and its cascodes
* MS: W/L 4, IC 0.4 .. 7 over 80 nA .. 1.6 uA at tt: gm/ID 21 /V at 80 nA, so the diode settles in time
XMS P G VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* MC: W/L 8; in triode while sampling at low currents (N = G), so its junctions are in the diode's node: small
XMC N VCP P VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* MD: dump cascode, same as MC; drain on VSS so no node swings rail to rail
XMD VSS VCP Q VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* S4: dump switch on MD's source side, on in hold (G3B), off the instant S3 makes
XS4 Q G3B P VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* switches
* S1: standard VT, so it leaks 50 times less in hold at ff_hot than lvt; L=0.15 so it still conducts with G at 0.9 V at ss_cold full scale
XS1 G SMPB N VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* S1D: half-size dummy, takes back S1's channel charge at the hold edge
XS1D G SMP G VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* S3: N to IN while sampling (G3: makes at once, breaks after two local delays); W=2 for a small drop
XS3 IN G3 N VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* S2: IN to the replica in hold (G2: makes after S1 is open, breaks after S3 makes)
XS2 IN G2 R VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* MR: replica of MS, takes IN's current in hold
XMR R R VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* legs: MS's W/L, their own cascodes
XMLS PS G VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCS OUTS VCP PS VDD sky130_fd_pr__pfet_01v8_lvt W=16 L=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMLC PC G VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCC OUTC VCP PC VDD sky130_fd_pr__pfet_01v8_lvt W=16 L=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* local logic
* A: slow inverter of SMP (L=1, a few ns); SD: slow inverter of A
XI1P A SMP VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI1N A SMP VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI2P SD A VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI2N SD A VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* G3 = NOR(SMP, SD): series pfets twice as wide
XN3P1 n3 SMP VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN3P2 G3 SD n3 VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN3N1 G3 SMP VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN3N2 G3 SD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* G3B = not G3 (minimum, fast)
XI3P G3B G3 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI3N G3B G3 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* G2 = not A (minimum, fast)
XI4P G2 A VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI4N G2 A VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends cph_copier
