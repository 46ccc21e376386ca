* readout_step: cph_readout's settling after a pH step, 9 -> 10 and 5 -> 4 (own check)
* The front end as in the clamp bench. The electrode stays at 0.9 V (10 kohm, 10 pF); the step is
* the ISFET's pH alone: the ISFET model sits at pH {ph0} and a series source VSTEP between the
* electrode and its gate moves by -53 mV x (ph1 - ph0) at 2 us with a 10 ns edge (the same as
* its own threshold rising). OUT feeds stage 1's input device (pfet_01v8_lvt diode W=2 L=2).
* settle_ns: time from the step until I_OUT stays within 0.27 % (0.25 LSB) of its value at the
* end of the run (20 us); drift_pct: I_OUT change over the last 2 us (must be small for the
* final value to stand). Printed per step: settle_ns_9to10, settle_ns_5to4, and settle_ns,
* the slower.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/cph_bias.spice
.include ../cells/cph_readout.spice
.include ../models/cph_isfet.spice
.include ../models/cph_refet.spice
.param vdd=1.8
.param ph0=9
.param dv=0.053
VDD vdd 0 {vdd}
VDDO vddo 0 {vdd}
XB vdd 0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 cph_bias
XL3 ib3 ib3 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1.68 L=2 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XL4 ib4 ib4 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1.68 L=2 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XL5 ib5 ib5 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1.68 L=2 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XL6 ib6 ib6 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1.68 L=2 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XL7 ib7 ib7 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1.68 L=2 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XL8 ib8 ib8 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1.68 L=2 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XL9 ib9 ib9 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1.68 L=2 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XL10 ib10 ib10 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1.68 L=2 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
VEL el_s 0 0.9
REL el_s el 10k
CEL el 0 10p
VSTEP el elx PWL(0 0 2u 0 2.01u {dv})
XIS isd elx src src cph_isfet ph={ph0}
XRE rfd el src src cph_refet
XR vdd 0 isd rfd src ib1 ib2 out cph_readout
XST out out vddo vddo sky130_fd_pr__pfet_01v8_lvt W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.control
set num_threads=1
let res = vector(4)
let k = 0
while k < 2
  if k = 0
    alterparam ph0 = 9
    alterparam dv = 0.053
  else
    alterparam ph0 = 5
    alterparam dv = -0.053
  end
  reset
  save i(VDDO)
  tran 2n 20u 0 20n
  let io = -i(VDDO)
  let n = length(time) - 1
  let ifin = io[n]
  let err = abs(io/ifin - 1)
  meas tran ilate find io at=18u
  let drift = 100*abs(ilate/ifin - 1)
  meas tran tlast when err=0.0027 cross=last
  let res[2*k] = (tlast - 2u)*1e9
  let res[2*k+1] = drift
  let k = k + 1
end
let s1 = res[0]
let d1 = res[1]
let s2 = res[2]
let d2 = res[3]
echo "settle_ns_9to10 = $&s1"
echo "drift_pct_9to10 = $&d1"
echo "settle_ns_5to4 = $&s2"
echo "drift_pct_5to4 = $&d2"
let sw = max(s1, s2)
echo "settle_ns = $&sw"
.endc
.end
