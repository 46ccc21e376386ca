* cph_clkgen own check: non-overlap gaps and output edges, 1 MHz bench clock through 1 kohm, 100 fF loads
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../cells/cph_clkgen.spice
.param vdd=1.8

VDD vdd 0 {vdd}
* bench clock: 1 MHz, 1 ns edges, 50 % duty, through a 1 kohm source impedance
VCK cks 0 pulse(0 {vdd} 100n 1n 1n 499n 1000n)
RCK cks clk 1k
XG vdd 0 clk ph1 ph1b ph2 ph2b cph_clkgen
* loads: about 100 fF a phase output (copier switches of 4 stages and their latch GATE pins, with wiring)
CL1 ph1 0 100f
CL1B ph1b 0 100f
CL2 ph2 0 100f
CL2B ph2b 0 100f

.control
set num_threads=1
save v(vdd) v(clk) v(ph1) v(ph1b) v(ph2) v(ph2b) vdd#branch
tran 20p 2.2u
let vd = v(vdd)[0]
let vh = vd/2
let v1 = 0.1*vd
let v9 = 0.9*vd
* second clock period (1.1 us .. 2.1 us): CLK rises at 1.1 us, falls at 1.6 us
meas tran t2f when v(ph2)=$&vh fall=1 from=1.05u to=1.3u
meas tran t1r when v(ph1)=$&vh rise=1 from=1.05u to=1.3u
meas tran t1f when v(ph1)=$&vh fall=1 from=1.55u to=1.8u
meas tran t2r when v(ph2)=$&vh rise=1 from=1.55u to=1.8u
let gr = (t1r - t2f)*1e9
let gf = (t2r - t1f)*1e9
* complements: PH1B must not fall before PH2B has risen, and the reverse
meas tran tb2r when v(ph2b)=$&vh rise=1 from=1.05u to=1.3u
meas tran tb1f when v(ph1b)=$&vh fall=1 from=1.05u to=1.3u
meas tran tb1r when v(ph1b)=$&vh rise=1 from=1.55u to=1.8u
meas tran tb2f when v(ph2b)=$&vh fall=1 from=1.55u to=1.8u
let gbr = (tb1f - tb2r)*1e9
let gbf = (tb2f - tb1r)*1e9
* edges 10-90 %
meas tran r1a when v(ph1)=$&v1 rise=1 from=1.05u to=1.3u
meas tran r1b when v(ph1)=$&v9 rise=1 from=1.05u to=1.3u
meas tran f1a when v(ph1)=$&v9 fall=1 from=1.55u to=1.8u
meas tran f1b when v(ph1)=$&v1 fall=1 from=1.55u to=1.8u
meas tran r2a when v(ph2)=$&v1 rise=1 from=1.55u to=1.8u
meas tran r2b when v(ph2)=$&v9 rise=1 from=1.55u to=1.8u
meas tran f2a when v(ph2)=$&v9 fall=1 from=1.05u to=1.3u
meas tran f2b when v(ph2)=$&v1 fall=1 from=1.05u to=1.3u
meas tran rba when v(ph1b)=$&v1 rise=1 from=1.55u to=1.8u
meas tran rbb when v(ph1b)=$&v9 rise=1 from=1.55u to=1.8u
meas tran fba when v(ph1b)=$&v9 fall=1 from=1.05u to=1.3u
meas tran fbb when v(ph1b)=$&v1 fall=1 from=1.05u to=1.3u
let rise_ns = max(r1b - r1a, max(r2b - r2a, rbb - rba))*1e9
let fall_ns = max(f1b - f1a, max(f2b - f2a, fbb - fba))*1e9
meas tran iavg avg vdd#branch from=1.1u to=2.1u
let pw = -iavg*vd*1e6
echo "gap_rise_ns = $&gr"
echo "gap_fall_ns = $&gf"
echo "gap_bar_rise_ns = $&gbr"
echo "gap_bar_fall_ns = $&gbf"
echo "rise_ns = $&rise_ns"
echo "fall_ns = $&fall_ns"
echo "power_uw = $&pw"
.endc
.end
