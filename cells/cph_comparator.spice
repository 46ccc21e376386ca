* v2 scratch
.subckt cph_comparator VDD VSS IIN IREF OUT
XMN1 IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN2 PD IREF VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP1 PD PD VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMP2 IIN PD VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMAP Y IIN VDD VDD sky130_fd_pr__pfet_01v8_lvt W={wap} L={la} nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMAN Y IIN VSS VSS sky130_fd_pr__nfet_01v8_lvt W={wan} L={la} nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMFN VDD Y IIN VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.35 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMFP VSS Y IIN IIN sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XB1 W Y VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XB2 W Y VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCF IIN W IIN VSS sky130_fd_pr__nfet_01v8 W={wcf} L=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XO1 OUT W VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XO2 OUT W VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
CIIN IIN VSS 5f
CIREF IREF VSS 5f
COUT OUT VSS 5f
CPD PD VSS 2f
CY Y VSS 2f
CW W VSS 2f
.ends cph_comparator
