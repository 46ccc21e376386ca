* startup: cph_bias from a slow supply ramp (0 V to {vdd} in 100 us), loaded by its ten consumers
* Each IB output sinks from a pfet_01v8_lvt diode W=1.68 L=2 (the consumer's input device, the
* channel convention). The supply rises through 1 ohm of source impedance with 100 pF of
* decoupling. Prints iref_na: the current of IB10 (measured at its diode's source) at 150 us,
* and iref_min_na, the smallest of the ten outputs then.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/cph_bias.spice
.param vdd=1.8
VSUP vsup 0 PWL(0 0 100u {vdd})
RSUP vsup vdd 1
CDEC vdd 0 100p
XB vdd 0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 cph_bias
* consumers' input diodes (pfet_01v8_lvt W=1.68 L=2), each through a 0 V meter
VM1 vdd s1 0
XL1 ib1 ib1 s1 vdd sky130_fd_pr__pfet_01v8_lvt W=1.68 L=2 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
VM2 vdd s2 0
XL2 ib2 ib2 s2 vdd sky130_fd_pr__pfet_01v8_lvt W=1.68 L=2 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
VM3 vdd s3 0
XL3 ib3 ib3 s3 vdd sky130_fd_pr__pfet_01v8_lvt W=1.68 L=2 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
VM4 vdd s4 0
XL4 ib4 ib4 s4 vdd sky130_fd_pr__pfet_01v8_lvt W=1.68 L=2 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
VM5 vdd s5 0
XL5 ib5 ib5 s5 vdd sky130_fd_pr__pfet_01v8_lvt W=1.68 L=2 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
VM6 vdd s6 0
XL6 ib6 ib6 s6 vdd sky130_fd_pr__pfet_01v8_lvt W=1.68 L=2 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
VM7 vdd s7 0
XL7 ib7 ib7 s7 vdd sky130_fd_pr__pfet_01v8_lvt W=1.68 L=2 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
VM8 vdd s8 0
XL8 ib8 ib8 s8 vdd sky130_fd_pr__pfet_01v8_lvt W=1.68 L=2 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
VM9 vdd s9 0
XL9 ib9 ib9 s9 vdd sky130_fd_pr__pfet_01v8_lvt W=1.68 L=2 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
VM10 vdd s10 0
XL10 ib10 ib10 s10 vdd sky130_fd_pr__pfet_01v8_lvt W=1.68 L=2 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
.control
set num_threads=1
save i(VM1) i(VM2) i(VM3) i(VM4) i(VM5) i(VM6) i(VM7) i(VM8) i(VM9) i(VM10) v(vdd) v(ib10)
tran 100n 150u 0 200n
* every figure is read at 150 us; the run must have reached it (a failed tran leaves no vector)
let tend = time[length(time)-1]
if tend < 149.9u
  echo "startup: transient stopped early at $&tend"
  quit 1
end
let n = length(time)-1
let iref = i(VM10)[n]*1e9
let imin = iref
let ivals = vector(10)
let ivals[0] = i(VM1)[n]*1e9
let ivals[1] = i(VM2)[n]*1e9
let ivals[2] = i(VM3)[n]*1e9
let ivals[3] = i(VM4)[n]*1e9
let ivals[4] = i(VM5)[n]*1e9
let ivals[5] = i(VM6)[n]*1e9
let ivals[6] = i(VM7)[n]*1e9
let ivals[7] = i(VM8)[n]*1e9
let ivals[8] = i(VM9)[n]*1e9
let ivals[9] = i(VM10)[n]*1e9
let imin = vecmin(ivals)
let vend = v(vdd)[n]
echo "iref_na = $&iref"
echo "iref_min_na = $&imin"
echo "vdd_end_v = $&vend"
.endc
.end
