* clamp_full: the clamp's loop gain by voltage and current injection together (own check)
* The channel's front end at its operating point: cph_bias (IB1, IB2 into the readout, the other
* eight outputs into their consumers' pfet_01v8_lvt diodes W=1.68 L=2), the ISFET and REFET bench
* models (bodies on SRC), the reference electrode at 0.9 V through 10 kohm with 10 pF to VSS, and
* OUT loaded by stage 1's input device (pfet_01v8_lvt diode W=2 L=2).
* Loop break as in the clamp bench (across the 1 kohm resistor RGB between GO and GC), run twice:
* a series voltage (the clamp bench's T_v = -V(GO)/V(GC)) and a shunt current into GC
* (T_i = i_rgb/(i_rgb + i_inj), i_rgb from GO to GC); Middlebrook's combination
* T = (T_v T_i - 1)/(T_v + T_i + 2) holds whatever GC's load (MCI's gate and CB). RGB's AC resistance
* is read from the first run. Prints, at pH 4, 7 and 10: pm_deg_phP, ugf_hz_phP and load_pct_phP
* (|T_v/T_i| at the UGF, the voltage-only method's loading error).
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
IINJ2 0 xr.gc DC 0 AC 0
.control
set num_threads=1
foreach p 4 7 10
  alterparam ph = $p
  reset
  alter IINJ ac = 1
  alter IINJ2 ac = 0
  ac dec 40 1 1e9
  let tv = -v(xr.go)/v(xr.gc)
  let rr = v(xr.gc) - v(xr.go)
  set pv = "$curplot"
  alter IINJ ac = 0
  alter IINJ2 ac = 1
  ac dec 40 1 1e9
  let irgb = (v(xr.go) - v(xr.gc))/{$pv}.rr
  let ti = irgb/(irgb + 1)
  let t = ({$pv}.tv*ti - 1)/({$pv}.tv + ti + 2)
  let tm = db(t)
  let tp = 180/pi*cph(t)
  let tp = tp - 360*floor((tp[0] + 180)/360)
  if tm[0] < 0
    echo "clamp_full: loop gain below 1 at 1 Hz at pH $p"
    quit 1
  end
  meas ac ugf when tm=0 cross=1
  meas ac phu find tp at=ugf
  let pm = 180 + phu
  let zr = 100*mag({$pv}.tv/ti)
  meas ac zru find zr at=ugf
  echo "pm_deg_ph$p = $&pm"
  echo "ugf_hz_ph$p = $&ugf"
  echo "load_pct_ph$p = $&zru"
end
.endc
.end
