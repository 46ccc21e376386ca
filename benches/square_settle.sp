* square_settle: cph_squarer plus the next stage's cph_copier, IREF stepping 100 nA <-> 1.6 uA
* IIN comes from a cph_copier kept sampling (its OUTS leg; the bench input is a cascoded nfet
* sink on its IN). IREF comes from pfet mirror legs of the stage's kind: one 100 nA leg always on
* and a 1.5 uA leg switched by a pfet whose gate is a latched digit (low = leg on) (pulse through 10 kohm, 1 ns
* edges). The squarer's IOUT is sunk from the next stage's cph_copier XC2, which samples
* 0 .. 490 ns (old IREF), holds 495 .. 995 ns (IOUT steered into its replica), and samples again
* from 1000 ns while IREF steps at 1000 ns. The residue error is XC2's OUTC copy (into the stage's
* nfet diode splitter) at 1480 ns, 480 ns after the step, against its DC value at the new IREF
* with XC2 sampling. Four cases: IIN 100 nA and 400 nA, IREF 100 nA -> 1.6 uA and 1.6 uA -> 100 nA;
* the case IIN 100 nA with IREF 1.6 uA (IOUT 6 nA) lies below the signal range and is only printed.
* Prints err_in100_up_pct (out of range, printed), err_in100_dn_pct, err_in400_up_pct,
* err_in400_dn_pct and settle_err_pct, the worst of the three in-range cases, in %.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/cph_copier.spice
.include ../cells/cph_squarer.spice
.param vdd=1.8
.param dig0=0
* gear integration: trapezoidal integration rings numerically on diode nodes fed by current sources
.option method=gear
VDD vdd 0 {vdd}
* VCP generator (the stage's recipe): pfet_01v8_lvt diode W=0.42 L=2 carrying 400 nA
XPB vcp vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
IPB vcp 0 400n
* VBH generator (the stage's recipe): nfet_01v8 diode W=2 L=4 carrying 400 nA
IBH vdd vbh 400n
XNB vbh vbh 0 0 sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* input copier, always sampling (its SMP through 10 kohm from a DC level)
VS1 smp1_s 0 {vdd}
RS1 smp1_s smp1 10k
VS1B smp1b_s 0 0
RS1B smp1b_s smp1b 10k
IBS vdd nd 100n
XN1 nd nd 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN2 ns nd 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
VCN vcn 0 1.0
XN3 in1 vcn ns 0 sky130_fd_pr__nfet_01v8 W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XC1 vdd 0 in1 outs1 outc1 smp1 smp1b vcp cph_copier
XSP1 outc1 outc1 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
VMI outs1 sq_iin 0
* IREF: 100 nA unit diode, one unit leg always on, a 15-unit leg switched by the digit (low = on)
IRB prd 0 100n
XRD prd prd vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRL0 sq_iref prd vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRL1 rl1 prd vdd vdd sky130_fd_pr__pfet_01v8_lvt W=120 L=2 nf=1 ad=34.8 as=34.8 pd=240.6 ps=240.6
XRS1 sq_iref dig rl1 vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
VDIG dig_s 0 PWL(0 {dig0*vdd} 1000n {dig0*vdd} 1001n {(1-dig0)*vdd})
RDIG dig_s dig 10k
CDIG dig 0 5f
XSQ vdd 0 sq_iin sq_iref sq_iout vbh cph_squarer
* next stage's copier: sample 0..490 ns, hold 495..995 ns, sample from 1000 ns
VS2 smp2_s 0 PWL(0 {vdd} 490n {vdd} 491n 0 999n 0 1000n {vdd})
RS2 smp2_s smp2 10k
VS2B smp2b_s 0 PWL(0 0 490n 0 491n {vdd} 999n {vdd} 1000n 0)
RS2B smp2b_s smp2b 10k
VMO in2 sq_iout 0
XC2 vdd 0 in2 outs2 outc2 smp2 smp2b vcp cph_copier
XL2 outs2 outs2 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
VMC2 outc2 spl2 0
XSP2 spl2 spl2 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.control
set num_threads=1
save i(VMC2) i(VMO) i(VMI) i(VS2)
let res = vector(4)
let lev = vector(2)
let lev[0] = 100e-9
let lev[1] = 400e-9
let bad = 0
let k = 0
let ib = 0
let d0 = 0
let dcv = 0
let dco = 0
let dnew = 0
let rr = 0
while k < 4
  let ib = lev[floor(k/2)]
  let d0 = k - 2*floor(k/2)
  * DC reference at the new IREF (digit = 1 - d0), XC2 sampling
  let dnew = 1 - d0
  alterparam dig0 = $&dnew
  reset
  alter IBS dc = $&ib
  op
  let dcv = i(VMC2)
  let dco = i(VMO)
  * the step: digit d0 until 1000 ns, then 1 - d0
  alterparam dig0 = $&d0
  reset
  alter IBS dc = $&ib
  tran 0.5n 1.5u 0 2n
  meas tran ic_end find i(VMC2) at=1.48u
  meas tran io_end find i(VMO) at=1.48u
  let res[k] = (ic_end/dcv - 1)*100
  if (dcv <= 0) | (ic_end <= 0)
    let bad = bad + 1
  end
  let rr = res[k]
  echo "case iin $&ib digit_before $&d0 dc_outc $&dcv dc_iout $&dco end_outc $&ic_end end_iout $&io_end err_pct $&rr"
  let k = k + 1
end
let err_in100_dn_pct = res[0]
let err_in100_up_pct = res[1]
let err_in400_dn_pct = res[2]
let err_in400_up_pct = res[3]
let settle_err_pct = abs(res[0])
if abs(res[2]) > settle_err_pct
  let settle_err_pct = abs(res[2])
end
if abs(res[3]) > settle_err_pct
  let settle_err_pct = abs(res[3])
end
if bad > 0
  let settle_err_pct = 999
end
echo "invalid_cases = $&bad"
echo "err_in100_up_pct = $&err_in100_up_pct"
echo "err_in100_dn_pct = $&err_in100_dn_pct"
echo "err_in400_up_pct = $&err_in400_up_pct"
echo "err_in400_dn_pct = $&err_in400_dn_pct"
echo "settle_err_pct = $&settle_err_pct"
.endc
.end
