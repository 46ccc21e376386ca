* Digit delays for the control's input constraints: bench CLK edge -> cph_clkgen -> stage flip-flop Q
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../cells/cph_clkgen.spice
.param vdd=1.8

VDD vdd 0 {vdd}
* bench clock as in benches/clkgen.sp: 1 MHz, 1 ns edges, through 1 kohm
VCK cks 0 pulse(0 {vdd} 100n 1n 1n 499n 1000n)
RCK cks clk 1k
XG vdd 0 clk ph1 ph1b ph2 ph2b cph_clkgen
CL1 ph1 0 100f
CL1B ph1b 0 100f
CL2 ph2 0 100f
CL2B ph2b 0 100f

* stage flip-flops as in cph_stage (dfxtp_1 on SMPB), each toggling through a kit inverter
* odd stage (SMPB = PH1B): light load (stage's own gates) and heavy (plus a 200 um run to the control)
XFOL ph1b dol 0 0 vdd vdd qol sky130_fd_sc_hd__dfxtp_1
XIOL qol 0 0 vdd vdd dol sky130_fd_sc_hd__inv_1
CQOL qol 0 5f
XFOH ph1b doh 0 0 vdd vdd qoh sky130_fd_sc_hd__dfxtp_1
XIOH qoh 0 0 vdd vdd doh sky130_fd_sc_hd__inv_1
CQOH qoh 0 50f
* even stage (SMPB = PH2B)
XFEL ph2b del 0 0 vdd vdd qel sky130_fd_sc_hd__dfxtp_1
XIEL qel 0 0 vdd vdd del sky130_fd_sc_hd__inv_1
CQEL qel 0 5f
XFEH ph2b deh 0 0 vdd vdd qeh sky130_fd_sc_hd__dfxtp_1
XIEH qeh 0 0 vdd vdd deh sky130_fd_sc_hd__inv_1
CQEH qeh 0 50f

.control
set num_threads=1
save v(vdd) v(clk) v(ph1b) v(ph2b) v(qol) v(qoh) v(qel) v(qeh)
tran 20p 3.2u
let vh = v(vdd)[0]/2
* CLK rises at 1.1 and 2.1 us, falls at 1.6 and 2.6 us; Q toggles once each capture, so the two
* windows give both directions
meas tran cf1 when v(clk)=$&vh fall=1 from=1.5u to=1.7u
meas tran cf2 when v(clk)=$&vh fall=1 from=2.5u to=2.7u
meas tran cr1 when v(clk)=$&vh rise=1 from=1.0u to=1.2u
meas tran cr2 when v(clk)=$&vh rise=1 from=2.0u to=2.2u
meas tran ol1 when v(qol)=$&vh cross=1 from=1.5u to=1.9u
meas tran ol2 when v(qol)=$&vh cross=1 from=2.5u to=2.9u
meas tran oh1 when v(qoh)=$&vh cross=1 from=1.5u to=1.9u
meas tran oh2 when v(qoh)=$&vh cross=1 from=2.5u to=2.9u
meas tran el1 when v(qel)=$&vh cross=1 from=1.0u to=1.4u
meas tran el2 when v(qel)=$&vh cross=1 from=2.0u to=2.4u
meas tran eh1 when v(qeh)=$&vh cross=1 from=1.0u to=1.4u
meas tran eh2 when v(qeh)=$&vh cross=1 from=2.0u to=2.4u
let odd_min = min(ol1 - cf1, ol2 - cf2)*1e9
let odd_max = max(oh1 - cf1, oh2 - cf2)*1e9
let even_min = min(el1 - cr1, el2 - cr2)*1e9
let even_max = max(eh1 - cr1, eh2 - cr2)*1e9
echo "digit_odd_min_ns = $&odd_min"
echo "digit_odd_max_ns = $&odd_max"
echo "digit_even_min_ns = $&even_min"
echo "digit_even_max_ns = $&even_max"
.endc
.end
