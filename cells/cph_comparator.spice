.subckt cph_comparator VDD VSS IIN IREF OUT
XMN1 IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 W=6 L=12 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMN2 PD IREF VSS VSS sky130_fd_pr__nfet_01v8 W=6 L=12 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMP1 PD PD VDD VDD sky130_fd_pr__pfet_01v8 W=6 L=12 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMP2 IIN PD VDD VDD sky130_fd_pr__pfet_01v8 W=6 L=12 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMFN VDD Y IIN VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMFP VSS Y IIN IIN sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMI1N Y IIN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMI1P Y IIN VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI2N Z Y VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMI2P Z Y VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI3N OUT Z VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMI3P OUT Z VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends
