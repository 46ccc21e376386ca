* rejection: the whole channel at pH 7, reference electrode stepped by +20 mV and -20 mV
* The electrode (10 kohm, 10 pF) sits at 0.90 V for samples 0..3, 0.92 V for samples 4..7 and
* 0.88 V for samples 8..11; each step lands a quarter period after a falling clock edge (E7, E15),
* between stage 1's sample phases of the last sample of a level and the first of the next. The clock is 1 MHz with 2 ns edges through
* 1 kohm, the supply comes through 1 ohm. The deck writes the clock, the sixteen latched digits and
* the supply current to wave.txt; the post step (python3 -m cadphlog.rejection) reads the codes,
* takes each level's code from its last three samples and prints shift_lsb, the larger code shift.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../cells/cph_bias.spice
.include ../cells/cph_readout.spice
.include ../cells/cph_copier.spice
.include ../cells/cph_squarer.spice
.include ../cells/cph_comparator.spice
.include ../cells/cph_clkgen.spice
.include ../cells/cph_isq.spice
.include ../cells/cph_stage.spice
.include ../cells/cph_pipeline.spice
.include ../cells/cph_channel.spice
.include ../models/cph_isfet.spice
.include ../models/cph_refet.spice
.param vdd=1.8
* KLU sparse solver: the same codes as the default one in about half the time on the extracted channel
* gear integration: trapezoidal rang point to point on the residue currents (+-0.2 uA at 5 ns steps)
.options klu method=gear
.param ph=7
Vdd vdd_src 0 {vdd}
Rdd vdd_src vdd 1
* bench clock: first rising edge at 0.2 us, 2 ns edges, through 1 kohm
Vclk clk_src 0 pulse(0 {vdd} 0.199u 2n 2n 498n 1u)
Rclk clk_src clk 1k
* reference electrode: 0.90 V, +20 mV at 3.95 us (E7 + 250 ns), -20 mV from nominal at 7.95 us (E15 + 250 ns)
Vel el_src 0 pwl(0 0.9 3.95u 0.9 3.952u 0.92 7.95u 0.92 7.952u 0.88)
Rel el_src vg 10k
Cel vg 0 10p
Xis isd vg src src cph_isfet ph={ph}
Xre rfd vg src src cph_refet
Xch vdd 0 clk isd rfd src d1_0 d1_1 d2_0 d2_1 d3_0 d3_1 d4_0 d4_1 d5_0 d5_1 d6_0 d6_1 d7_0 d7_1
+ d8_0 d8_1 cph_channel
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk) v(d1_0) v(d1_1) v(d2_0) v(d2_1) v(d3_0) v(d3_1) v(d4_0) v(d4_1) v(d5_0) v(d5_1) v(d6_0) v(d6_1) v(d7_0) v(d7_1) v(d8_0) v(d8_1) i(vdd) v(vg)
* operating point as in the transfer bench: a 300 us transient op if gmin and source stepping fail
optran 1 1 1 1u 300u 0
* steps up to 5 ns, as in the transfer bench (at 10 ns with KLU the kit flip-flops lost their state at clock edges)
tran 5n 16.5u 0 5n
wrdata wave.txt v(clk) v(d1_0) v(d1_1) v(d2_0) v(d2_1) v(d3_0) v(d3_1) v(d4_0) v(d4_1) v(d5_0) v(d5_1) v(d6_0) v(d6_1) v(d7_0) v(d7_1) v(d8_0) v(d8_1) i(vdd) v(vg)
echo "rejection_run = 1"
.endc
.end
