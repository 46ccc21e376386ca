* copier: cph_copier held/input ratio with real clock edges at 1 MS/s, input 100 nA and 1.6 uA
* SMP/SMPB come from complementary pulse sources through 10 kohm with 1 ns edges; SMP high
* (sample) 6 .. 494 ns of each 1 us period, hold 495 .. 1005 ns. The input is the previous
* stage's kind of output: a cascoded nfet sink pulling the current out of IN. OUTS feeds a real
* cph_squarer (IREF 400 nA from a bench pfet mirror), OUTC an nfet diode (the stage's splitter).
* Currents are measured by 0 V sources: VMIN at IN, VMS at OUTS, VMC at OUTC.
* Prints ratio_100n and ratio_1600n (OUTC current at the end of the fourth hold phase over the
* input current), their level-dependent difference diff_pct = (ratio_1600n/ratio_100n - 1) * 100,
* the same for OUTS (ratios_*, diffs_pct; OUTS also carries the squarer input's own settling),
* and OUTC's tracking ratios at the end of the fourth sample phase (track_*).
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/cph_copier.spice
.include ../cells/cph_squarer.spice
.param vdd=1.8
* steps of at most 0.25 ns (the held ratio is a small difference of switch charges); gear integration: trapezoidal integration rings numerically on diode nodes fed by current sources
.option method=gear
VDD vdd 0 {vdd}
* clocks through 10 kohm, 1 ns edges
VSMP smp_s 0 PULSE(0 {vdd} 5n 1n 1n 488n 1000n)
RSMP smp_s smp 10k
VSMPB smpb_s 0 PULSE({vdd} 0 5n 1n 1n 488n 1000n)
RSMPB smpb_s smpb 10k
* VCP generator (the stage's recipe): pfet_01v8_lvt diode W=0.42 L=2 carrying 400 nA
XPB vcp vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
IPB vcp 0 400n
* VBH generator for the squarer load: nfet_01v8 diode W=2 L=4 carrying 400 nA
IBH vdd vbh 400n
XNB vbh vbh 0 0 sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* input: cascoded nfet sink (bench mirror) pulling the signal out of IN
IBS vdd nd 100n
XN1 nd nd 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN2 ns nd 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
VCN vcn 0 1.0
XN3 incas vcn ns 0 sky130_fd_pr__nfet_01v8 W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
VMIN in incas 0
XC1 vdd 0 in outs outc smp smpb vcp cph_copier
* OUTS load: the squarer with IREF 400 nA, its IOUT fed by a pfet diode (a copier's storage diode)
VMS outs sq_iin 0
IRB prd 0 400n
XRD prd prd vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRM sq_iref prd vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSQ vdd 0 sq_iin sq_iref sq_iout vbh cph_squarer
XLO sq_iout sq_iout vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* OUTC load: the stage's nfet diode splitter
VMC outc spl 0
XSPL spl spl 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.control
set num_threads=1
save i(VMIN) i(VMS) i(VMC) v(smp) v(xc1.g) v(in)
let bad = 0
let r = vector(2)
let rc = vector(2)
let t = vector(2)
let tc = vector(2)
let lev = vector(2)
let lev[0] = 100e-9
let lev[1] = 1.6e-6
let k = 0
let ib = 0
let rr = 0
while k < 2
  let ib = lev[k]
  alter IBS dc = $&ib
  tran 0.1n 4.0u 0 0.25n
  meas tran iin_h find i(VMIN) at=3.995u
  meas tran iout_h find i(VMS) at=3.995u
  meas tran ioc_h find i(VMC) at=3.995u
  meas tran iin_s find i(VMIN) at=3.49u
  meas tran iout_s find i(VMS) at=3.49u
  meas tran ioc_s find i(VMC) at=3.49u
  * validity: the input must carry this run's bench current within 10 %
  if (abs(iin_h/ib - 1) > 0.1) | (iout_h <= 0)
    let bad = bad + 1
  end
  let r[k] = iout_h/iin_h
  let rc[k] = ioc_h/iin_h
  let t[k] = iout_s/iin_s
  let tc[k] = ioc_s/iin_s
  let rr = r[k]
  echo "level $&ib held_outs_ratio $&rr"
  let k = k + 1
end
let ratio_100n = rc[0]
let ratio_1600n = rc[1]
let diff_pct = (rc[1]/rc[0] - 1)*100
let ratios_100n = r[0]
let ratios_1600n = r[1]
let diffs_pct = (r[1]/r[0] - 1)*100
let track_100n = tc[0]
let track_1600n = tc[1]
if bad > 0
  let diff_pct = 999
end
echo "invalid_runs = $&bad"
echo "ratio_100n = $&ratio_100n"
echo "ratio_1600n = $&ratio_1600n"
echo "track_100n = $&track_100n"
echo "track_1600n = $&track_1600n"
echo "ratios_100n = $&ratios_100n"
echo "ratios_1600n = $&ratios_1600n"
echo "diffs_pct = $&diffs_pct"
echo "diff_pct = $&diff_pct"
.endc
.end
