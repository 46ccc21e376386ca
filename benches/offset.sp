* cph_comparator offset bench: slow ramp of the signal around IL = 300 nA and IH = 600 nA (0.8 -> 1.2 -> 0.8 x IREF)
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../cells/cph_comparator.spice
.param vdd=1.8

* The comparator is fed as in the stage: the bench signal current goes into an nfet diode whose cascoded
* nfet mirror leg sinks IIN; the reference comes from a cascoded pfet mirror leg sourcing IREF; OUT drives a
* kit latch D input (latch transparent). The offset is taken from the currents measured AT THE PORTS
* (0 V sources Vmi, Vmr), so the fixture's own mirror mismatch does not enter the figure.
* Ramp: 0.8 x IREF at 1 us rising to 1.2 x IREF at 21 us (2 % per us), back down to 0.8 x IREF at 41 us
* (+-20 %, so that trips well outside the +-8 % row are still measured rather than missed).
.subckt fixture VDD VSS OUT iref=300n
Bin VDD nd i = {iref} * (0.8 + 0.4*min(max((time-1u)/20u,0),1) - 0.4*min(max((time-21u)/20u,0),1))
* fixture mirrors, low-voltage cascoded so the copy does not depend on the port voltage
XB1 n1 nd VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XB7 nd vcn n1 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XB2 nc nd VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XB3 ni vcn nc VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vcn vcn VSS 0.75
Vmi iin ni 0
Bref pr VSS i = {iref}
XB4 p1 pr VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XB8 pr vcp p1 VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XB5 pc pr VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XB6 ir vcp pc VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vcp vcp VSS {vdd-1.2}
Vmr ir iref 0
XC VDD VSS iin iref OUT cph_comparator
XL OUT VDD VSS VSS VDD VDD q sky130_fd_sc_hd__dlxtp_1
.ends

VDD vdd 0 {vdd}
XL vdd 0 outl fixture iref=300n
XH vdd 0 outh fixture iref=600n

.control
set num_threads=1
save v(vdd) v(outl) v(outh) v.xl.vmi#branch v.xl.vmr#branch v.xh.vmi#branch v.xh.vmr#branch
tran 2n 41u 0 5n
let vh = v(vdd)[0]/2
* a failing value first; each figure is set only from measures that succeeded
let offl = 1e3
let hysl = 1e3
let offh = 1e3
let hysh = 1e3
meas tran tlr when v(outl)=$&vh rise=1 from=1u to=21u
meas tran tlf when v(outl)=$&vh fall=1 from=21u to=41u
meas tran thr when v(outh)=$&vh rise=1 from=1u to=21u
meas tran thf when v(outh)=$&vh fall=1 from=21u to=41u
if (tlr gt 1u) & (tlr lt 21u) & (tlf gt 21u) & (tlf lt 41u)
  meas tran ilr find v.xl.vmi#branch at=tlr
  meas tran rlr find v.xl.vmr#branch at=tlr
  meas tran ilf find v.xl.vmi#branch at=tlf
  meas tran rlf find v.xl.vmr#branch at=tlf
  let offl = (ilr/rlr - 1)*100
  let hysl = (ilr/rlr - ilf/rlf)*100
end
if (thr gt 1u) & (thr lt 21u) & (thf gt 21u) & (thf lt 41u)
  meas tran ihr find v.xh.vmi#branch at=thr
  meas tran rhr find v.xh.vmr#branch at=thr
  meas tran ihf find v.xh.vmi#branch at=thf
  meas tran rhf find v.xh.vmr#branch at=thf
  let offh = (ihr/rhr - 1)*100
  let hysh = (ihr/rhr - ihf/rhf)*100
end
echo "offset_ih_pct = $&offh"
echo "hyst_ih_pct = $&hysh"
echo "hyst_pct = $&hysl"
echo "offset_pct = $&offl"
.endc
.end
