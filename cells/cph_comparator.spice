.subckt cph_comparator VDD VSS IIN IREF OUT
* reference mirror IREF -> IIN, 1:1 through Iref/2 (unit 4/16, separate instances)
* nfet_01v8 4/16: sigma(VT) 0.43 mV; lvt tops over the units (self-cascode): each unit sees about 0.1 V VDS, equal on both sides
XMN1A NA IREF VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN1B NA IREF VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN1CA IREF IREF NA VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN1CB IREF IREF NA VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2 NB IREF VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2C PD IREF NB VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* pfet_01v8 4/16 (5.9 mV um, about half the lvt's); lvt tops leave the units 0.2 V of VSD or more
XMP1 PA PD VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP1C PD PD PA VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP2A PB PD VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP2B PB PD VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* output cascodes on their own gate node PC, so IIN's swing does not kick PD (1.2 pF, 0.3 us to recover)
XMP2CA IIN PC PB VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP2CB IIN PC PB VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* local bias: NBI (about Iref/2) for the inverter sinks
XMPB NBI PD VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNBI NBI NBI VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* PC: a copy of PD's self-cascode diode at a fraction of its current, so PC sits 50 to 100 mV above PD
XMPC1 PCA PC VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPC2 PC PC PCA VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNPC PC NBI VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* comparison node IIN: followers on G; one conducts for each sign of the net current, so the trip is at zero net current
* N1 lvt L=1: L 0.5 overlapped P1 at ff_hot and the loop oscillated; P1 lvt, body at VDD: lowest VSG that still leaves a dead zone at ff_hot
XN1 VDD G S VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XP1 VSS G S VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 100 kohm source degeneration: limits the charge a follower dumps into IIN at turn-on (damps the loop at ff_hot)
XRS1 S S1 VSS sky130_fd_pr__res_high_po_0p35 l=49.5
XRS2 S1 IIN VSS sky130_fd_pr__res_high_po_0p35 l=49.5
* inverter 1: gain from IIN to G; 2/1 against the two-unit sink rests IIN at about VDD - 0.94 V (ss_cold)
XA1 G IIN VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* two NBI units (about Iref): G and Z fall twice as fast as with one, for 0.4 uW (IL) and 0.9 uW (IH) more
XB1 G NBI VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
* inverter 2: reads G against a threshold at the middle of the followers' dead zone
XA2 Z G VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XB2 Z NBI VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
* shunt: OUT switches a further NBI leg onto Z, so Z regenerates; hysteresis only at G (estimated 10 to 15 mV)
XB2S NS NBI VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSW Z OUT NS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* output inverter (pfet twice the nfet) into one kit latch D input
XI1N OUT Z VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI1P OUT Z VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends cph_comparator
