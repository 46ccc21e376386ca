* isq: the stage's Isq legs (cph_isq), IREF at the three digit states, ratios 400/100 and 1600/400
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/cph_isq.spice
.param vdd=1.8
.param d0=0
.param d1=0
VDD vdd 0 {vdd}
* bias: 400 nA pulled from the diode, as the stage's nfet copy does
IBQ ibq 0 400n
* digits and complements through 10 kohm
VD0 d0s 0 {d0*vdd}
RD0 d0s d0 10k
VD0B d0bs 0 {(1-d0)*vdd}
RD0B d0bs d0b 10k
VD1 d1s 0 {d1*vdd}
RD1 d1s d1 10k
VD1B d1bs 0 {(1-d1)*vdd}
RD1B d1bs d1b 10k
* IREF into the squarer's port level (0.8 V)
VREF iref 0 0.8
XQ vdd 0 ibq iref d0 d0b d1 d1b cph_isq
.control
set num_threads=1
let i100 = 0
let i400 = 0
let i1600 = 0
alterparam d0 = 0
alterparam d1 = 0
reset
op
let i100 = i(VREF)*1e9
alterparam d0 = 1
alterparam d1 = 0
reset
op
let i400 = i(VREF)*1e9
alterparam d0 = 1
alterparam d1 = 1
reset
op
let i1600 = i(VREF)*1e9
let ratio_lo = i400/i100
let ratio_hi = i1600/i400
if (i100 < 50) | (i400 < 200) | (i1600 < 800)
  let ratio_lo = 999
  let ratio_hi = 999
end
echo "iref_100_na = $&i100"
echo "iref_400_na = $&i400"
echo "iref_1600_na = $&i1600"
echo "ratio_lo = $&ratio_lo"
echo "ratio_hi = $&ratio_hi"
.endc
.end
