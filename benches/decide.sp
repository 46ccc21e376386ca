* cph_comparator decision bench: +-1% of IL = 300 nA and IH = 600 nA, from far values, slower of four cases
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../cells/cph_comparator.spice
.param vdd=1.8

* One test fixture: a stepped bench current through an nfet diode, mirrored (cascoded nfet, like the
* stage's sink) out of the comparator's IIN; the reference from a cascoded pfet mirror into IREF;
* OUT loaded by a kit latch D input (latch transparent).
* Input sequence (x Iref): 0.5 until 1 us, then 1.01; 2.0 from 2 us, then 0.99 from 3 us; 2 ns edges.
.subckt fixture VDD VSS OUT IIN_I IREF_I iref=300n
Bin VDD nd i = {iref} * (0.5 + 0.51*min(max((time-1u)/2n,0),1) + 0.99*min(max((time-2u)/2n,0),1) - 1.01*min(max((time-3u)/2n,0),1))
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
save v(outl) v(outh) v(vdd) vdd#branch v.xl.vmi#branch v.xl.vmr#branch v.xh.vmi#branch v.xh.vmr#branch v.xl.vcc#branch v.xh.vcc#branch
tran 0.2n 4u
let vd = v(vdd)[0]
let vh = vd/2
let vlo = 0.1*vd
let vhi = 0.9*vd
* default = failing value; each meas overwrites it only when it succeeds
let tlp = 1
let tlm = 1
let thp = 1
let thm = 1
meas tran tlp when v(outl)=$&vh rise=1 from=1.0u to=1.99u
meas tran tlm when v(outl)=$&vh fall=1 from=3.0u to=3.99u
meas tran thp when v(outh)=$&vh rise=1 from=1.0u to=1.99u
meas tran thm when v(outh)=$&vh fall=1 from=3.0u to=3.99u
* states before each step and at the end of each window must be the wrong / right ones
meas tran lpre1 find v(outl) at=0.99u
meas tran lend1 find v(outl) at=1.99u
meas tran lpre3 find v(outl) at=2.99u
meas tran lend3 find v(outl) at=3.99u
meas tran hpre1 find v(outh) at=0.99u
meas tran hend1 find v(outh) at=1.99u
meas tran hpre3 find v(outh) at=2.99u
meas tran hend3 find v(outh) at=3.99u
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
let okl = (lpre1 lt vlo) & (lend1 gt vhi) & (lpre3 gt vhi) & (lend3 lt vlo)
let okh = (hpre1 lt vlo) & (hend1 gt vhi) & (hpre3 gt vhi) & (hend3 lt vlo)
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
