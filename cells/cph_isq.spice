* cph_isq: the stage's Isq legs, IREF = 100 nA x (1 + 3 D0 + 12 D1), as one common-centroid array of pfet_01v8 units.
.subckt cph_isq_unit VDD G D
* six W/L 2.4/18 in series: composite W/L 2.4/108, 259 um^2, inversion coefficient about 30 at 100 nA
XU1 n1 G VDD VDD sky130_fd_pr__pfet_01v8 W=2.4 L=18 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
XU2 n2 G n1 VDD sky130_fd_pr__pfet_01v8 W=2.4 L=18 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
XU3 n3 G n2 VDD sky130_fd_pr__pfet_01v8 W=2.4 L=18 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
XU4 n4 G n3 VDD sky130_fd_pr__pfet_01v8 W=2.4 L=18 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
XU5 n5 G n4 VDD sky130_fd_pr__pfet_01v8 W=2.4 L=18 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
XU6 D G n5 VDD sky130_fd_pr__pfet_01v8 W=2.4 L=18 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
.ends cph_isq_unit
.subckt cph_isq VDD VSS IBQ IREF D0 D0B D1 D1B
* diode: 4 units, fed 400 nA at IBQ
XD0 VDD IBQ IBQ cph_isq_unit
XD1 VDD IBQ IBQ cph_isq_unit
XD2 VDD IBQ IBQ cph_isq_unit
XD3 VDD IBQ IBQ cph_isq_unit
* 1 unit always on
XA0 VDD IBQ IREF cph_isq_unit
* 3 units steered by D0
XB0 VDD IBQ Q1 cph_isq_unit
XB1 VDD IBQ Q1 cph_isq_unit
XB2 VDD IBQ Q1 cph_isq_unit
* 12 units steered by D1
XC0 VDD IBQ Q2 cph_isq_unit
XC1 VDD IBQ Q2 cph_isq_unit
XC2 VDD IBQ Q2 cph_isq_unit
XC3 VDD IBQ Q2 cph_isq_unit
XC4 VDD IBQ Q2 cph_isq_unit
XC5 VDD IBQ Q2 cph_isq_unit
XC6 VDD IBQ Q2 cph_isq_unit
XC7 VDD IBQ Q2 cph_isq_unit
XC8 VDD IBQ Q2 cph_isq_unit
XC9 VDD IBQ Q2 cph_isq_unit
XC10 VDD IBQ Q2 cph_isq_unit
XC11 VDD IBQ Q2 cph_isq_unit
* steering pairs: minimum pfet_01v8, to IREF when the digit is 1, dumped to VSS when 0
XSQ1A Q1 D0B IREF VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSQ1B Q1 D0 VSS VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSQ2A Q2 D1B IREF VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSQ2B Q2 D1 VSS VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends cph_isq
