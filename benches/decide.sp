* cph_comparator decision bench: +-1% of IL = 300 nA and IH = 600 nA, from far values and either previous decision
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../cells/cph_comparator.spice
.param vdd=1.8
.func st(t0) {min(max((time-t0)/2n,0),1)}

* One test fixture: a stepped bench current through an nfet diode, mirrored (cascoded nfet, like the
* stage's sink) out of the comparator's IIN; the reference from a cascoded pfet mirror into IREF;
* OUT loaded by a kit latch D input (latch transparent).
* Input sequence (x Iref), 1 us a step, 2 ns edges: 0.5, 1.01 (flips to 1), 2.0, 0.99 (flips to 0),
* 0.5, 0.99 (stays 0), 2.0, 1.01 (stays 1).
.subckt fixture VDD VSS OUT IIN_I IREF_I iref=300n
Bin VDD nd i = {iref} * (0.5 + 0.51*st(1u) + 0.99*st(2u) - 1.01*st(3u) - 0.49*st(4u) + 0.49*st(5u) + 1.01*st(6u) - 0.99*st(7u))
* low-voltage cascode mirrors: the input and output devices see the same VDS, so the copy is exact
XB1 n1 nd VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XB7 nd vcn n1 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XB2 nc nd VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XB3 ni vcn nc VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vcn vcn VSS 0.75
Vmi iin ni 0
Cst iin VSS 3f
Bref pr VSS i = {iref}
XB4 p1 pr VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XB8 pr vcp p1 VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XB5 pc pr VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XB6 ir vcp pc VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vcp vcp VSS {vdd-1.2}
Vmr ir iref 0
* the comparator's own supply through a 0 V source, to report its current
Vcc VDD vddc 0
XC vddc VSS iin iref OUT cph_comparator
XL OUT VDD VSS VSS VDD VDD q sky130_fd_sc_hd__dlxtp_1
.ends

VDD vdd 0 {vdd}
XL vdd 0 outl il_ir il_rr fixture iref=300n
XH vdd 0 outh ih_ir ih_rr fixture iref=600n

.control
set num_threads=1
save v(outl) v(outh) v(vdd) v.xl.vmi#branch v.xl.vmr#branch v.xh.vmi#branch v.xh.vmr#branch v.xl.vcc#branch v.xh.vcc#branch
tran 0.2n 8u
let vd = v(vdd)[0]
let vlo = 0.1*vd
let vhi = 0.9*vd
* a decision is the output crossing into the far 10 % of the supply; the default is the failing value (1 s)
let tlp = 1
let tlm = 1
let thp = 1
let thm = 1
meas tran tlp when v(outl)=$&vhi rise=1 from=1.0u to=1.99u
meas tran tlm when v(outl)=$&vlo fall=1 from=3.0u to=3.99u
meas tran thp when v(outh)=$&vhi rise=1 from=1.0u to=1.99u
meas tran thm when v(outh)=$&vlo fall=1 from=3.0u to=3.99u
* every window must end with the expected output; windows 2, 4 .. 7 (far steps, or +-1 % with no change of
* decision) must also hold it 100 ns after their step (the +-1 % changes, windows 1 and 3, are timed above)
let okl = 1
let okh = 1
let k = 0
while k lt 8
  let tk = k*1u
  let want = 0
  if (k eq 1) | (k eq 2) | (k eq 6) | (k eq 7)
    let want = 1
  end
  let t1 = tk + 0.1u
  let t2 = tk + 0.99u
  if (k eq 0) | (k eq 1) | (k eq 3)
    let t1 = t2
  end
  meas tran la find v(outl) at=$&t1
  meas tran lb find v(outl) at=$&t2
  meas tran ha find v(outh) at=$&t1
  meas tran hb find v(outh) at=$&t2
  if want eq 1
    let okl = okl & (la gt vhi) & (lb gt vhi)
    let okh = okh & (ha gt vhi) & (hb gt vhi)
  else
    let okl = okl & (la lt vlo) & (lb lt vlo)
    let okh = okh & (ha lt vlo) & (hb lt vlo)
  end
  let k = k + 1
end
* actual port currents at the end of each decision window (ratio IIN/IREF - 1, in %)
meas tran il1 find v.xl.vmi#branch at=1.98u
meas tran rl1 find v.xl.vmr#branch at=1.98u
meas tran il3 find v.xl.vmi#branch at=3.98u
meas tran rl3 find v.xl.vmr#branch at=3.98u
meas tran ih1 find v.xh.vmi#branch at=1.98u
meas tran rh1 find v.xh.vmr#branch at=1.98u
meas tran ih3 find v.xh.vmi#branch at=3.98u
meas tran rh3 find v.xh.vmr#branch at=3.98u
let dlp = (tlp - 1.001u)*1e9
let dlm = (tlm - 3.001u)*1e9
let dhp = (thp - 1.001u)*1e9
let dhm = (thm - 3.001u)*1e9
let worst = max(max(dlp, dlm), max(dhp, dhm))
if (okl eq 0) | (okh eq 0)
  let worst = 1e3
end
if worst lt 0
  let worst = 1e3
end
let xl_pos_pct = (il1/rl1 - 1)*100
let xl_neg_pct = (il3/rl3 - 1)*100
let xh_pos_pct = (ih1/rh1 - 1)*100
let xh_neg_pct = (ih3/rh3 - 1)*100
echo "states_il_ok = $&okl"
echo "states_ih_ok = $&okh"
echo "delay_il_pos_ns = $&dlp"
echo "delay_il_neg_ns = $&dlm"
echo "delay_ih_pos_ns = $&dhp"
echo "delay_ih_neg_ns = $&dhm"
echo "input_il_pos_pct = $&xl_pos_pct"
echo "input_il_neg_pct = $&xl_neg_pct"
echo "input_ih_pos_pct = $&xh_pos_pct"
echo "input_ih_neg_pct = $&xh_neg_pct"
* comparator supply current, far below (0.5 us .. 0.99 us) and far above (2.5 us .. 2.99 us) each reference
meas tran icl1 avg v.xl.vcc#branch from=0.5u to=0.99u
meas tran icl2 avg v.xl.vcc#branch from=2.5u to=2.99u
meas tran ich1 avg v.xh.vcc#branch from=0.5u to=0.99u
meas tran ich2 avg v.xh.vcc#branch from=2.5u to=2.99u
let pwl = max(icl1, icl2)*vd*1e6
let pwh = max(ich1, ich2)*vd*1e6
echo "power_il_uw = $&pwl"
echo "power_ih_uw = $&pwh"
echo "delay_ns = $&worst"
.endc
.end
