* stage_digits: the drawn stage as stage 1 with its real bias (cph_bias) and clock generator (cph_clkgen) at
* 1 MS/s, the next stage's copier as load. The input steps at each sample-phase start through a staircase of
* levels, each a multiple of IB/400 nA (a source behind the previous stage's kind of cascoded nfet sink):
* below IL and IH after a high sample (1.45 uA) and then steady, above them after a low one (110 nA).
* Levels in nA at IB = 400 nA: 100 125 150 175 185 190 195 200 210 225 250 275 290 350 375 390 400 410 425
* 450 500 550 (each as 1450, L, L), then 410 425 450 825 850 900 (each as 110, L, L).
* Writes capture.txt; cadphlog.stagecapture (post) judges each captured digit against the redundancy.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../cells/cph_copier.spice
.include ../cells/cph_squarer.spice
.include ../cells/cph_comparator.spice
.include ../cells/cph_isq.spice
.include ../cells/cph_stage.spice
.include ../cells/cph_bias.spice
.include ../cells/cph_clkgen.spice
.param vdd=1.8
.options klu method=gear
VDD vdd_src 0 {vdd}
RDD vdd_src vdd 1
* bench clock, 2 ns edges through 1 kohm, first rise at 0.2 us: stage 1 samples on PH1 (CLK high)
VCLK clk_src 0 PULSE(0 {vdd} 0.199u 2n 2n 498n 1u)
RCLK clk_src clk 1k
XCK vdd 0 clk ph1 ph1b ph2 ph2b cph_clkgen
XB vdd 0 ib1 ib2 vdd vdd vdd vdd vdd vdd vdd vdd cph_bias
VMIB ibs ib1 0
* input level in uA (PWL), times IB / 400 nA: the staircase follows the bias at every corner
VLEV lev 0 PWL(
+ 0.000u 1.45 1.195u 1.45 1.196u 0.1 2.195u 0.1 2.196u 0.1 3.195u 0.1 3.196u 1.45 4.195u 1.45
+ 4.196u 0.125 5.195u 0.125 5.196u 0.125 6.195u 0.125 6.196u 1.45 7.195u 1.45 7.196u 0.15
+ 8.195u 0.15 8.196u 0.15 9.195u 0.15 9.196u 1.45 10.195u 1.45 10.196u 0.175 11.195u 0.175
+ 11.196u 0.175 12.195u 0.175 12.196u 1.45 13.195u 1.45 13.196u 0.185 14.195u 0.185 14.196u 0.185
+ 15.195u 0.185 15.196u 1.45 16.195u 1.45 16.196u 0.19 17.195u 0.19 17.196u 0.19 18.195u 0.19
+ 18.196u 1.45 19.195u 1.45 19.196u 0.195 20.195u 0.195 20.196u 0.195 21.195u 0.195 21.196u 1.45
+ 22.195u 1.45 22.196u 0.2 23.195u 0.2 23.196u 0.2 24.195u 0.2 24.196u 1.45 25.195u 1.45
+ 25.196u 0.21 26.195u 0.21 26.196u 0.21 27.195u 0.21 27.196u 1.45 28.195u 1.45 28.196u 0.225
+ 29.195u 0.225 29.196u 0.225 30.195u 0.225 30.196u 1.45 31.195u 1.45 31.196u 0.25 32.195u 0.25
+ 32.196u 0.25 33.195u 0.25 33.196u 1.45 34.195u 1.45 34.196u 0.275 35.195u 0.275 35.196u 0.275
+ 36.195u 0.275 36.196u 1.45 37.195u 1.45 37.196u 0.29 38.195u 0.29 38.196u 0.29 39.195u 0.29
+ 39.196u 1.45 40.195u 1.45 40.196u 0.35 41.195u 0.35 41.196u 0.35 42.195u 0.35 42.196u 1.45
+ 43.195u 1.45 43.196u 0.375 44.195u 0.375 44.196u 0.375 45.195u 0.375 45.196u 1.45 46.195u 1.45
+ 46.196u 0.39 47.195u 0.39 47.196u 0.39 48.195u 0.39 48.196u 1.45 49.195u 1.45 49.196u 0.4
+ 50.195u 0.4 50.196u 0.4 51.195u 0.4 51.196u 1.45 52.195u 1.45 52.196u 0.41 53.195u 0.41
+ 53.196u 0.41 54.195u 0.41 54.196u 1.45 55.195u 1.45 55.196u 0.425 56.195u 0.425 56.196u 0.425
+ 57.195u 0.425 57.196u 1.45 58.195u 1.45 58.196u 0.45 59.195u 0.45 59.196u 0.45 60.195u 0.45
+ 60.196u 1.45 61.195u 1.45 61.196u 0.5 62.195u 0.5 62.196u 0.5 63.195u 0.5 63.196u 1.45
+ 64.195u 1.45 64.196u 0.55 65.195u 0.55 65.196u 0.55 66.195u 0.55 66.196u 0.11 67.195u 0.11
+ 67.196u 0.41 68.195u 0.41 68.196u 0.41 69.195u 0.41 69.196u 0.11 70.195u 0.11 70.196u 0.425
+ 71.195u 0.425 71.196u 0.425 72.195u 0.425 72.196u 0.11 73.195u 0.11 73.196u 0.45 74.195u 0.45
+ 74.196u 0.45 75.195u 0.45 75.196u 0.11 76.195u 0.11 76.196u 0.825 77.195u 0.825 77.196u 0.825
+ 78.195u 0.825 78.196u 0.11 79.195u 0.11 79.196u 0.85 80.195u 0.85 80.196u 0.85 81.195u 0.85
+ 81.196u 0.11 82.195u 0.11 82.196u 0.9 83.195u 0.9 83.196u 0.9 84.300u 0.9
+ )
BIN vdd nd I = v(lev) * 1e-6 * i(VMIB) / 400e-9
* the previous stage's kind of output: a cascoded nfet sink (the stage bench's)
XN1 nd nd 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN2 ns nd 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
VCN vcn 0 1.0
XN3 inx vcn ns 0 sky130_fd_pr__nfet_01v8 W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
VMIN in inx 0
XDUT vdd 0 in out ibs ph1 ph1b d0 d1 cph_stage
* load: the next stage's copier, sampling on PH2, its cascode bias by the stage's recipe from a bias copy
XPB vcp vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
VMB2 vcp ib2 0
XC2 vdd 0 out outs2 outc2 ph2 ph2b vcp cph_copier
XL2 outs2 outs2 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSP2 outc2 outc2 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ph1) v(d0) v(d1) v(xdut.ol) v(xdut.oh) i(VMIB) i(VMIN)
tran 1n 84.3u 0 1n
wrdata capture.txt v(ph1) v(d0) v(d1) v(xdut.ol) v(xdut.oh) i(VMIB) i(VMIN)
.endc
.end
