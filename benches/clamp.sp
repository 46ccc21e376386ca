* clamp: loop gain of cph_readout's drain clamp (.ac), at pH {ph}
* The channel's front end at its operating point: cph_bias (IB1, IB2 into the readout, the other
* eight outputs into their consumers' pfet_01v8_lvt diodes W=1.68 L=2), the ISFET and REFET bench
* models (bodies on SRC), the reference electrode at 0.9 V through 10 kohm with 10 pF to VSS, and
* OUT loaded by stage 1's input device (pfet_01v8_lvt diode W=2 L=2).
* Loop break: a series voltage is injected (Middlebrook) between the OTA output GO and the clamp
* cascode's gate GC, written in Norton form as an AC current across the readout's 1 kohm poly
* resistor RGB that joins them. T = -V(GO)/V(GC); GC drives MCI's gate and the bootstrap
* capacitor CB, and the loading error at the UGF is 1.4 to 4.2 % (benches/clamp_full.sp combines
* voltage and current injection: this bench reads the margin 1 to 5 degrees low).
* Prints pm_deg (phase margin), ugf_hz (unity loop-gain frequency), gain_db (T at 1 Hz).
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/cph_bias.spice
.include ../cells/cph_readout.spice
.include ../models/cph_isfet.spice
.include ../models/cph_refet.spice
.param vdd=1.8
.param ph=7
VDD vdd 0 {vdd}
XB vdd 0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 cph_bias
XL3 ib3 ib3 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1.68 L=2 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XL4 ib4 ib4 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1.68 L=2 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XL5 ib5 ib5 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1.68 L=2 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XL6 ib6 ib6 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1.68 L=2 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XL7 ib7 ib7 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1.68 L=2 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XL8 ib8 ib8 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1.68 L=2 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XL9 ib9 ib9 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1.68 L=2 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XL10 ib10 ib10 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1.68 L=2 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* reference electrode
VEL el_s 0 0.9
REL el_s el 10k
CEL el 0 10p
XIS isd el src src cph_isfet ph={ph}
XRE rfd el src src cph_refet
XR vdd 0 isd rfd src ib1 ib2 out cph_readout
* stage 1's input device
XST out out vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* injection (Norton form of a series source across RGB): zero at DC, 1 A AC
IINJ xr.go xr.gc DC 0 AC 1
.control
set num_threads=1
op
let vgo = v(xr.go)
let vgc = v(xr.gc)
let dclamp = 1000*(v(isd) - v(rfd))
echo "op_isd_minus_rfd_mv = $&dclamp"
ac dec 40 1 1e9
let tl = -v(xr.go)/v(xr.gc)
let tmag = db(tl)
let tph = 180/pi*cph(tl)
* the loop gain is positive at DC (phase 0, or a multiple of 360 from cph): refer to it
let ph0 = tph[0]
let nwrap = floor((ph0 + 180)/360)
let tphn = tph - 360*nwrap
let g0 = tmag[0]
echo "gain_db = $&g0"
if g0 < 0
  echo "clamp: loop gain below 1 at 1 Hz, no crossing"
  quit 1
end
meas ac ugf_hz when tmag=0 cross=1
meas ac phu find tphn at=ugf_hz
let pm = 180 + phu
echo "pm_deg = $&pm"
echo "ugf_hz = $&ugf_hz"
.endc
.end
