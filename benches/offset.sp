* cph_comparator offset bench: slow ramp of the signal around IL = 300 nA and IH = 600 nA (0.9 -> 1.1 -> 0.9 x IREF)
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../cells/cph_comparator.spice
.param vdd=1.8

* The comparator's port currents come from ideal sources behind a real source impedance (1 Gohm and
* 5 fF, about a cascoded leg's output), so the fixture adds no mismatch and the ramp always spans the
* comparator's own trip; OUT drives a kit latch D input (latch transparent). The offset is taken from
* the currents measured at the ports (0 V sources Vmi, Vmr).
* Ramp: 0.9 x IREF at 1 us rising to 1.1 x IREF at 81 us (0.25 % per us), back down to 0.9 x IREF at 161 us.
* The offset is the middle of the rising and the falling trip; lag_pct, half their distance, is the
* hysteresis plus what the decision time moves each trip (the latter kept under 0.5 % by the ramp's slope).
.subckt fixture VDD VSS OUT iref=300n
Bsig ni VSS i = {iref} * (0.9 + 0.2*min(max((time-1u)/80u,0),1) - 0.2*min(max((time-81u)/80u,0),1))
Rsig ni VSS 1g
Csig ni VSS 5f
Vmi iin ni 0
Iref VDD ir {iref}
Rref VDD ir 1g
Cref ir VSS 5f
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
tran 10n 161u 0 20n
let vh = v(vdd)[0]/2
* a failing value first; each figure is set only from measures that succeeded
let offl = 1e3
let hysl = 1e3
let offh = 1e3
let hysh = 1e3
meas tran tlr when v(outl)=$&vh rise=1 from=1u to=81u
meas tran tlf when v(outl)=$&vh fall=1 from=81u to=161u
meas tran thr when v(outh)=$&vh rise=1 from=1u to=81u
meas tran thf when v(outh)=$&vh fall=1 from=81u to=161u
if (tlr gt 1u) & (tlr lt 81u) & (tlf gt 81u) & (tlf lt 161u)
  meas tran ilr find v.xl.vmi#branch at=tlr
  meas tran rlr find v.xl.vmr#branch at=tlr
  meas tran ilf find v.xl.vmi#branch at=tlf
  meas tran rlf find v.xl.vmr#branch at=tlf
  let offl = (ilr/rlr + ilf/rlf - 2)*50
  let hysl = (ilr/rlr - ilf/rlf)*50
end
if (thr gt 1u) & (thr lt 81u) & (thf gt 81u) & (thf lt 161u)
  meas tran ihr find v.xh.vmi#branch at=thr
  meas tran rhr find v.xh.vmr#branch at=thr
  meas tran ihf find v.xh.vmi#branch at=thf
  meas tran rhf find v.xh.vmr#branch at=thf
  let offh = (ihr/rhr + ihf/rhf - 2)*50
  let hysh = (ihr/rhr - ihf/rhf)*50
end
echo "offset_ih_pct = $&offh"
echo "lag_ih_pct = $&hysh"
echo "lag_pct = $&hysl"
echo "offset_pct = $&offl"
.endc
.end
