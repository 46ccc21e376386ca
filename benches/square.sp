* square: cph_squarer law, IOUT against IIN^2/IREF for IREF = 100, 400, 1600 nA (DC, .op loop)
* The squarer is fed by cph_copier in sample mode (bench current through 1 Gohm), IREF comes from
* a pfet mirror (bench), IOUT is sunk from a second cph_copier in sample mode. IIN, IREF and IOUT
* are measured by 0 V sources at the squarer's ports. The input is set from the measured IREF
* (the bench mirror runs about 13 % high), so IOUT spans 100 nA .. 1.6 uA at every IREF. Prints
* err_pct (IOUT 100 nA .. 1.6 uA, nine log-spaced points a IREF) and err_pct_ext (the same up to
* 2.1 uA), in %, and each point's signed error on a "point" line (no '=' there); and the residue step
* across each threshold, step_il_pct and step_ih_pct (DR17), the worst as step_pct.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/cph_copier.spice
.include ../cells/cph_squarer.spice
.param vdd=1.8
VDD vdd 0 {vdd}
* clocks: both copiers sampling, through 10 kohm
VSMP smp_s 0 {vdd}
RSMP smp_s smp 10k
VSMPB smpb_s 0 0
RSMPB smpb_s smpb 10k
* VCP generator (the stage's recipe): pfet_01v8_lvt diode W=0.42 L=2 carrying 400 nA
XPB vcp vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
IPB vcp 0 400n
* VBH generator (the stage's recipe): nfet_01v8 diode W=2 L=4 carrying 400 nA
IBH vdd vbh 400n
XNB vbh vbh 0 0 sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* input current pulled from the copier's IN, with a 1 Gohm source impedance
IIN in 0 400n
RIN in 0 1G
XC1 vdd 0 in outs outc smp smpb vcp cph_copier
VMI outs sq_iin 0
* splitter replica on OUTC: nfet diode
XSPL outc outc 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* IREF: pfet mirror leg from a bench current
IRB prd 0 400n
XRD prd prd vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRM refd prd vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
VMR refd sq_iref 0
XSQ vdd 0 sq_iin sq_iref sq_iout vbh cph_squarer
* load: the next stage's copier, sampling
VMO in2 sq_iout 0
XC2 vdd 0 in2 outs2 outc2 smp smpb vcp cph_copier
XL2 outs2 outs2 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XL3 outc2 outc2 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.control
set num_threads=1
let targ = vector(11)
let targ[0]=100e-9
let targ[1]=141.4e-9
let targ[2]=200e-9
let targ[3]=282.8e-9
let targ[4]=400e-9
let targ[5]=565.7e-9
let targ[6]=800e-9
let targ[7]=1131.4e-9
let targ[8]=1600e-9
let targ[9]=1833e-9
let targ[10]=2100e-9
let refs = vector(3)
let refs[0]=100e-9
let refs[1]=400e-9
let refs[2]=1600e-9
let worst = 0
let worstx = 0
let bad = 0
let badx = 0
let gain = 1
* every vector used after an .op is created here first, in the const plot (a vector first
* created after an .op lives in that op's plot and vanishes at the next one)
let k = 0
let irm = 0
let ii = 0
let it = 0
let ir = 0
let mi = 0
let mr = 0
let mo = 0
let e = 0
let es = 0
let thr = vector(2)
let thr[0] = 280e-9
let thr[1] = 560e-9
let stp = vector(2)
let kt = 0
let olo = 0
let ohi = 0
let rlo = 0
let rhi = 0
let ilo = 0
let ihi = 0
let step_il_pct = 0
let step_ih_pct = 0
let step_pct = 0
let kr = 0
while kr < 3
  let ir = refs[kr]
  alter IRB dc = $&ir
  let ii = sqrt(targ[0]*ir)/gain
  alter IIN dc = $&ii
  op
  let irm = i(VMR)
  let gain = i(VMI)/ii
  let k = 0
  while k < 11
    let it = targ[k]
    let ii = sqrt(it*irm)/gain
    alter IIN dc = $&ii
    op
    let mi = i(VMI)
    let mr = i(VMR)
    let mo = i(VMO)
    * validity: a failed .op leaves the last plot's values; the measured input must follow
    * this point's bench current (adjacent points differ by 19 %), IREF within 50 % of its bench current (the bench mirror has its own mismatch),
    * and every port current must be positive
    if (mi <= 0) | (mr <= 0) | (mo <= 0) | (abs(mi/(ii*gain) - 1) > 0.08) | (abs(mr/ir - 1) > 0.5)
      echo "invalid point iref $&ir target $&it iin $&mi"
      if k < 9
        let bad = bad + 1
      else
        let badx = badx + 1
      end
    end
    let gain = mi/ii
    let es = (mo/(mi*mi/mr) - 1)*100
    let e = abs(es)
    if k < 9
      if e > worst
        let worst = e
      end
    end
    if e > worstx
      let worstx = e
    end
    echo "point iref $&mr iin $&mi iout $&mo err_signed_pct $&es"
    let k = k + 1
  end
  let kr = kr + 1
end
* residue step across each threshold (IL 280 nA between Isq 100 and 400 nA, IH 560 nA between 400 nA and
* 1.6 uA): IOUT at the lower and the higher Isq for the same IIN, times the measured IREF ratio, against 1
while kt < 2
  let ir = refs[kt]
  alter IRB dc = $&ir
  let ii = thr[kt]/gain
  alter IIN dc = $&ii
  op
  let olo = i(VMO)
  let rlo = i(VMR)
  let ilo = i(VMI)
  let ir = refs[kt + 1]
  alter IRB dc = $&ir
  op
  let ohi = i(VMO)
  let rhi = i(VMR)
  let ihi = i(VMI)
  if (olo <= 0) | (ohi <= 0) | (abs(ihi/ilo - 1) > 0.005)
    let bad = bad + 1
  end
  let stp[kt] = ((olo/ohi)/(rhi/rlo)*(ihi*ihi)/(ilo*ilo) - 1)*100
  let kt = kt + 1
end
let step_il_pct = stp[0]
let step_ih_pct = stp[1]
let step_pct = abs(stp[0])
if abs(stp[1]) > step_pct
  let step_pct = abs(stp[1])
end
if bad > 0
  let worst = 999
  let step_pct = 999
end
if bad + badx > 0
  let worstx = 999
end
echo "invalid_points = $&bad"
echo "invalid_points_ext = $&badx"
echo "err_pct_ext = $&worstx"
echo "step_il_pct = $&step_il_pct"
echo "step_ih_pct = $&step_ih_pct"
echo "step_pct = $&step_pct"
echo "err_pct = $&worst"
.endc
.end
