* cph_squarer: four-transistor nfet translinear loop, IOUT = IIN^2 / IREF (weak inversion), with helpers.
.subckt cph_squarer VDD VSS IIN IREF IOUT VBH
* loop: W/L 50/0.5 in 2 fingers, small enough that X (M1's diode, no helper) settles in a stage
XM1 X X VSS VSS sky130_fd_pr__nfet_01v8 W=50 L=0.5 nf=2 ad=7.25 as=14.5 pd=51.2 ps=102.3
* M2, M4: isolated p-wells, body on the source
XM2 IIN B X X sky130_fd_pr__nfet_01v8 W=50 L=0.5 nf=2 ad=7.25 as=14.5 pd=51.2 ps=102.3
XM3 IREF C VSS VSS sky130_fd_pr__nfet_01v8 W=50 L=0.5 nf=2 ad=7.25 as=14.5 pd=51.2 ps=102.3
XM4 D4 B C C sky130_fd_pr__nfet_01v8 W=50 L=0.5 nf=2 ad=7.25 as=14.5 pd=51.2 ps=102.3
* helpers: native followers, VGS 0 .. 0.3 V (body on VSS), so the IIN port is B plus that (two drops)
* and M3's drain is near C; W/L 1/0.9 keeps VGS above 0 V at ff_hot so M2 and M3 stay saturated
XF2 VDD IIN B VSS sky130_fd_pr__nfet_03v3_nvt W=1 L=0.9 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XF3 VDD IREF C VSS sky130_fd_pr__nfet_03v3_nvt W=1 L=0.9 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* helper sinks: 3 and 6 VBH units (1.2 and 2.4 uA); MB3 carries IOUT (to 2.1 uA) and keeps F3 on
XMB2 B VBH VSS VSS sky130_fd_pr__nfet_01v8 W=6 L=4 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMB3 C VBH VSS VSS sky130_fd_pr__nfet_01v8 W=12 L=4 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
* regulated output cascode: NR holds D4 at B + VGS(NR) whatever IOUT, so M4's drain follows the input side
XMK IOUT Y D4 VSS sky130_fd_pr__nfet_03v3_nvt W=10 L=0.6 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XNR Y D4 B VSS sky130_fd_pr__nfet_03v3_nvt W=2 L=0.6 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* NR's load: 200 nA (half a VBH unit) mirrored by a pfet pair
XMBR PB VBH VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPD PB PB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPY Y PB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* compensation of Y: pfet MOS capacitor, about 0.13 pF
XCY VDD Y VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends cph_squarer
