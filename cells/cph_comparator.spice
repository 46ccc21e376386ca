* cph_comparator: continuous current comparator, OUT = 1 (VDD) when the signal current that the stage
* sinks from IIN is at least the reference current that the stage sources into IREF.
* Ports:
*   VDD, VSS  supply (1.62 .. 1.98 V)
*   IIN   comparison node: the stage's nfet leg SINKS the signal copy (100 nA .. 2.1 uA) from it,
*         MP2 sources the reference copy into it; it swings rail to rail (low when the signal wins)
*   IREF  the stage SOURCES IL (300 nA) or IH (600 nA) into the nfet diode MN1; about 0.55 .. 0.65 V
*   OUT   rail to rail, into one sky130_fd_sc_hd__dlxtp_1 D input
* Structure: the reference is copied 1:1 twice (MN1 -> MN2 nfet, MP1 -> MP2 pfet) and sourced into
* IIN, where it meets the signal; IIN is a high-impedance node of about 10 fF that the difference
* current slews, so an input x% from the reference decides in about C x 0.9 V / (x% Iref): 100 ns
* needs 27 % at IL, 30 ns 90 %. Three inverters give the polarity and a sharp edge.
* No feedback: no hysteresis and no oscillation, and the redundancy of the 1.5-bit stage absorbs a
* threshold that a slow decision moves by a few % (up to about +-40 %).
* Offset: four mirror devices, sized for matching (sigma of the trip about 2 %, 3 sigma about 6 %):
*   MN1/MN2 nfet_01v8 W/L 4/16 (64 um^2): sigma(VT) 3.4/8 = 0.43 mV; at 300 nA, W/L 0.25,
*   inversion coefficient about 1 (Ispec 1.17 uA/sq tt, build/tables/summary.csv), gm/ID about 20 /V:
*   about 1.2 % for the pair.
*   MP1/MP2 pfet_01v8 W/L 4/16: sigma(VT) 5.9/8 = 0.74 mV, moderate to strong inversion (gm/ID about
*   12 .. 15 /V): about 1.5 % for the pair; pfet_01v8 rather than lvt for its lower mismatch
*   coefficient (5.9 against 10.9 mV um); its |VGS| (up to about 1.1 V at ss, 0 C) leaves MN2 more
*   than 0.5 V of drain-source voltage at 1.62 V.
.subckt cph_comparator VDD VSS IIN IREF OUT
XMN1 IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2 PD IREF VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP1 PD PD VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP2 IIN PD VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* INV1: senses IIN; L = 1 limits its crowbar current (a few uA) while IIN passes mid-supply, and its
* gate adds only about 3 fF to the comparison node.
XI1N Y IIN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI1P Y IIN VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=1 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* INV2, INV3: minimum inverters (pfet twice the nfet for equal edges) restore the edge for the latch.
XI2N Z Y VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI2P Z Y VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XI3N OUT Z VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI3P OUT Z VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* estimated wire loads: 2 fF per internal net, 5 fF per port
Cw_PD PD VSS 2f
Cw_Y Y VSS 2f
Cw_Z Z VSS 2f
Cw_IIN IIN VSS 5f
Cw_IREF IREF VSS 5f
Cw_OUT OUT VSS 5f
.ends cph_comparator
