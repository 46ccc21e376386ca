* readout_law: cph_readout's I_OUT at pH 4 .. 10 (DC), margins in codes, law error (own check)
* The front end as in the clamp bench: cph_bias, ISFET and REFET models (bodies on SRC), the
* electrode at 0.9 V through 10 kohm (10 pF to VSS), OUT into stage 1's input device
* (pfet_01v8_lvt diode W=2 L=2). Supplies are split to meter each block: VDDB feeds cph_bias,
* VDDR the readout, VDDL the eight other consumers' diodes, VDDO the OUT load.
* Prints iout_na_ph4 .. iout_na_ph10 (nA); margin_lo_codes = log(I_OUT(pH 4)/100 nA)/log(1.0109),
* margin_hi_codes = log(1.6 uA/I_OUT(pH 10))/log(1.0109); the same against the bias-scaled range
* (100 nA and 1.6 uA times IB/400 nA, as every reference in the channel follows the bias):
* margin_lo_rel_codes, margin_hi_rel_codes; law_err_lsb: the worst distance, in codes, of
* log(I_OUT) from the straight line through its pH 4 and pH 10 values (two-point correction);
* span (I_OUT(pH 10)/I_OUT(pH 4)); ibias_na (IB10); supply currents ibias_ua and iread_ua at pH 7.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/cph_bias.spice
.include ../cells/cph_readout.spice
.include ../models/cph_isfet.spice
.include ../models/cph_refet.spice
.param vdd=1.8
.param ph=7
VDDB vddb 0 {vdd}
VDDR vddr 0 {vdd}
VDDL vddl 0 {vdd}
VDDO vddo 0 {vdd}
XB vddb 0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 cph_bias
XL3 ib3 ib3 vddl vddl sky130_fd_pr__pfet_01v8_lvt W=1.68 L=2 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XL4 ib4 ib4 vddl vddl sky130_fd_pr__pfet_01v8_lvt W=1.68 L=2 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XL5 ib5 ib5 vddl vddl sky130_fd_pr__pfet_01v8_lvt W=1.68 L=2 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XL6 ib6 ib6 vddl vddl sky130_fd_pr__pfet_01v8_lvt W=1.68 L=2 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XL7 ib7 ib7 vddl vddl sky130_fd_pr__pfet_01v8_lvt W=1.68 L=2 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XL8 ib8 ib8 vddl vddl sky130_fd_pr__pfet_01v8_lvt W=1.68 L=2 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XL9 ib9 ib9 vddl vddl sky130_fd_pr__pfet_01v8_lvt W=1.68 L=2 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
VM10 vddl s10 0
XL10 ib10 ib10 s10 vddl sky130_fd_pr__pfet_01v8_lvt W=1.68 L=2 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
VEL el_s 0 0.9
REL el_s el 10k
CEL el 0 10p
XIS isd el src src cph_isfet ph={ph}
XRE rfd el src src cph_refet
XR vddr 0 isd rfd src ib1 ib2 out cph_readout
XST out out vddo vddo sky130_fd_pr__pfet_01v8_lvt W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.control
set num_threads=1
let iv = vector(7)
let sup = vector(3)
let bad = 0
let k = 0
while k < 7
  let p = k + 4
  alterparam ph = $&p
  reset
  op
  let io = -i(VDDO)
  * validity: a failed .op keeps the last values; each pH must move I_OUT up by 15 % or more
  if k > 0
    if io < 1.15*iv[k-1]
      let bad = bad + 1
    end
  end
  let iv[k] = io
  if k = 3
    let sup[0] = -i(VDDB)*1e6
    let sup[1] = -i(VDDR)*1e6
    let sup[2] = i(VM10)*1e9
  end
  let k = k + 1
end
if bad > 0
  echo "readout_law: $&bad pH points did not move I_OUT as expected"
  quit 1
end
let lsb = log(1.0109)
let c = log(iv)/lsb
let k = 0
let worst = 0
while k < 7
  let d = c[k] - (c[0] + (c[6]-c[0])*k/6)
  if abs(d) > abs(worst)
    let worst = d
  end
  let v = iv[k]*1e9
  let p = k + 4
  echo "iout_na_ph$&p = $&v"
  let k = k + 1
end
let ib7 = sup[0]
let ir7 = sup[1]
let iref = sup[2]
let mlo = log(iv[0]/100e-9)/lsb
let mhi = log(1.6e-6/iv[6])/lsb
let mlor = log(iv[0]/(100e-9*iref/400))/lsb
let mhir = log(1.6e-6*iref/400/iv[6])/lsb
let span = iv[6]/iv[0]
echo "margin_lo_codes = $&mlo"
echo "margin_hi_codes = $&mhi"
echo "margin_lo_rel_codes = $&mlor"
echo "margin_hi_rel_codes = $&mhir"
echo "law_err_lsb = $&worst"
echo "span = $&span"
echo "ibias_na = $&iref"
echo "ibias_ua = $&ib7"
echo "iread_ua = $&ir7"
.endc
.end
