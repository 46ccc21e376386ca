* stage: cph_stage at 1 MS/s with its real copier, clock edges and digits; the next stage's copier as load.
* The input alternates each period between a low and a high current, so Isq steps 16:1 down and up at
* every hold edge (80 nA <-> 1.3 uA: d 0 <-> 2), and 4:1 at 400 nA (400 nA <-> 1.3 uA: d 1 <-> 2; a 16:1 step
* at 400 nA cannot arise with right digits). The residue is the load copier's OUTC current at the end of
* its hold, which is the end of the stage's hold; its settled value comes from a run with the input held
* constant (periods 0 and 1 start the run; periods 2 and 3 are judged). Prints the digits of every period, the residues, settle_err_pct (worst) and power_uw.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../cells/cph_copier.spice
.include ../cells/cph_squarer.spice
.include ../cells/cph_comparator.spice
.include ../cells/cph_isq.spice
.include ../cells/cph_stage.spice
.param vdd=1.8
.param ilo=80n
.param ihi=1.3u
.param alt=1
.option method=gear
* steps of at most 0.25 ns: with 5 ns the held 80 nA residue moved by 1 % from run to run (numerical), with 1 ns by 0.1 %
VDD vdd 0 {vdd}
VDDS vdds 0 {vdd}
* two-phase clock, 1 ns edges through 10 kohm: PH1 (the stage samples) 5..495 ns, PH2 505..995 ns
VP1 p1s 0 PULSE(0 {vdd} 5n 1n 1n 489n 1u)
RP1 p1s ph1 10k
VP1B p1bs 0 PULSE({vdd} 0 5n 1n 1n 489n 1u)
RP1B p1bs ph1b 10k
VP2 p2s 0 PULSE(0 {vdd} 505n 1n 1n 489n 1u)
RP2 p2s ph2 10k
VP2B p2bs 0 PULSE({vdd} 0 505n 1n 1n 489n 1u)
RP2B p2bs ph2b 10k
* bias: cph_bias's 400 nA sink
IB ib 0 400n
* input: the previous stage's kind of output, a cascoded nfet sink; the bench current steps at the start of
* each sample phase, low in even periods and high in odd ones (alt = 0: low in every period)
IBS vdd nd PWL(0 {ilo} 1.004u {ilo} 1.005u {ilo+alt*(ihi-ilo)} 2.004u {ilo+alt*(ihi-ilo)} 2.005u {ilo} 3.004u {ilo} 3.005u {ilo+alt*(ihi-ilo)} 4.004u {ilo+alt*(ihi-ilo)} 4.005u {ilo})
XN1 nd nd 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN2 ns nd 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
VCN vcn 0 1.0
XN3 in vcn ns 0 sky130_fd_pr__nfet_01v8 W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XDUT vdds 0 in out ib ph1 ph1b d0 d1 cph_stage
* load: the next stage's copier, sampling on PH2, its cascode bias by the stage's recipe
XPB vcp vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
IPB vcp 0 400n
XC2 vdd 0 out outs2 outc2 ph2 ph2b vcp cph_copier
XL2 outs2 outs2 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
VMC2 outc2 spl2 0
XSP2 spl2 spl2 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.control
set num_threads=1
save i(VMC2) i(VDDS) v(d0) v(d1) v(vdd)
let lev = vector(4)
let lev[0] = 80e-9
let lev[1] = 1.3e-6
let lev[2] = 400e-9
let lev[3] = 1.3e-6
let tend = vector(4)
* residue held by the load from the end of the stage's hold k (k us - 5 ns): read at k us + 480 ns
let tend[0] = 1.48e-6
let tend[1] = 2.48e-6
let tend[2] = 3.48e-6
let tend[3] = 4.48e-6
let ref = vector(8)
let alt = vector(8)
let worst = 0
let bad = 0
let pw = 0
let rhs = vector(4)
let vs = 0
let ilo = 0
let ihi = 0
let k = 0
let j = 0
let r = 0
let e = 0
let tt = 0
let dd0 = 0
let dd1 = 0
while j < 2
  let ilo = lev[2*j]
  let ihi = lev[2*j+1]
  * held constant at each level: the settled residues
  alterparam alt = 0
  alterparam ilo = $&ilo
  reset
  tran 0.1n 4.6u 0 0.25n
  let k = 0
  while k < 4
    let tt = tend[k]
    meas tran rk find i(VMC2) at=$&tt
    let ref[4*j+k] = rk
    let k = k + 1
  end
  alterparam ilo = $&ihi
  reset
  tran 0.1n 4.6u 0 0.25n
  let k = 0
  while k < 4
    let tt = tend[k]
    meas tran rk find i(VMC2) at=$&tt
    let rhs[k] = rk
    let k = k + 1
  end
  * alternating: low in periods 0, 2, high in 1, 3
  alterparam alt = 1
  alterparam ilo = $&ilo
  alterparam ihi = $&ihi
  reset
  tran 0.1n 4.6u 0 0.25n
  meas tran vsup find v(vdd) at=1u
  let vs = vsup
  if j = 0
    meas tran ivdd avg i(VDDS) from=1u to=4u
    let pw = -ivdd*vs*1e6
  end
  let k = 0
  while k < 4
    let tt = tend[k]
    meas tran ak find i(VMC2) at=$&tt
    let dt = tt - 0.75e-6
    meas tran d0k find v(d0) at=$&dt
    meas tran d1k find v(d1) at=$&dt
    let dd0 = 0
    let dd1 = 0
    if d0k > vs/2
      let dd0 = 1
    end
    if d1k > vs/2
      let dd1 = 1
    end
    if k = 1
      let r = rhs[1]
    end
    if k = 3
      let r = rhs[3]
    end
    if k = 0
      let r = ref[4*j]
    end
    if k = 2
      let r = ref[4*j+2]
    end
    let e = (ak/r - 1)*100
    if r <= 0
      let bad = bad + 1
    end
    if k > 1
      if abs(e) > worst
        let worst = abs(e)
      end
    end
    echo "period $&k input_low $&ilo input_high $&ihi digits $&dd1 $&dd0 residue $&ak settled $&r err_pct $&e"
    let k = k + 1
  end
  let j = j + 1
end
if bad > 0
  let worst = 999
end
echo "power_uw = $&pw"
echo "settle_err_pct = $&worst"
.endc
.end
