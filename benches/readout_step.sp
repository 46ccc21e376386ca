* readout_step: cph_readout after a pH step 4 -> 10, 6 -> 10 and 10 -> 4, into stage 1 (own check)
* The front end as in the clamp bench (cph_bias, ISFET and REFET models with bodies on SRC, the
* electrode at 0.9 V through 10 kohm with 10 pF). OUT feeds a real cph_stage clocked by cph_clkgen
* from a 1 MHz bench clock through 1 kohm (first rise at 0.2 us); the stage's OUT goes into a pfet
* diode like the next stage's input. The ISFET sits at pH {ph0}; a source in series with its gate
* steps by -{dv} at 2.95 us, a quarter period after a falling clock edge, as the transfer bench does.
* Stage 1 then samples from 3.2 us and holds from 3.7 us. The held current is read in the copier's
* OUTS leg (MLS) in the middle of each hold phase: at 3.95 us (the first sample after the step) and
* at 7.95 us (settled; 6.95 us checks that it has settled).
* Prints, per step: err_pct_4to10, err_lsb_4to10 (first held sample against the settled one; 1 LSB
* = 1.09 %), drift_pct_4to10 (6.95 us against 7.95 us), likewise _6to10 and _10to4, and err_lsb,
* the worst. 6 -> 10: a partial step needs another share of ISD's fall from CB than a full one.
* A full step (4 -> 10, 10 -> 4) that does not move the held current by 3x or more, or 6 -> 10 by 2x
* (2.6x at ff_hot), stops the run with an error.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../cells/cph_bias.spice
.include ../cells/cph_readout.spice
.include ../cells/cph_copier.spice
.include ../cells/cph_squarer.spice
.include ../cells/cph_comparator.spice
.include ../cells/cph_isq.spice
.include ../cells/cph_clkgen.spice
.include ../cells/cph_stage.spice
.include ../models/cph_isfet.spice
.include ../models/cph_refet.spice
.param vdd=1.8
.param ph0=4
.param dv=0.318
* gear: trapezoidal integration rings on the diode nodes fed by currents (as in the channel decks)
.options method=gear
VDD vdd_src 0 {vdd}
RDD vdd_src vdd 1
Vclk clk_src 0 pulse(0 {vdd} 0.199u 2n 2n 498n 1u)
Rclk clk_src clk 1k
XB vdd 0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 cph_bias
XL4 ib4 ib4 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1.68 L=2 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XL5 ib5 ib5 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1.68 L=2 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XL6 ib6 ib6 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1.68 L=2 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XL7 ib7 ib7 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1.68 L=2 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XL8 ib8 ib8 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1.68 L=2 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
VEL el_s 0 0.9
REL el_s el 10k
CEL el 0 10p
VSTEP el elx PWL(0 0 2.95u 0 2.952u {dv})
XIS isd elx src src cph_isfet ph={ph0}
XRE rfd el src src cph_refet
XR vdd 0 isd rfd src ib1 ib2 out cph_readout
XK vdd 0 clk ph1 ph1b ph2 ph2b cph_clkgen
XST vdd 0 out r1 ib3 ph1 ph1b d0 d1 cph_stage
* the next stage's input device
XNX r1 r1 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cw_out out 0 10f
.control
set num_threads=1
let res = vector(9)
let bad = 0
let k = 0
while k < 3
  let minr = 3
  if k = 0
    alterparam ph0 = 4
    alterparam dv = 0.318
  end
  if k = 1
    alterparam ph0 = 6
    alterparam dv = 0.212
    let minr = 2
  end
  if k = 2
    alterparam ph0 = 10
    alterparam dv = -0.318
  end
  reset
  save @m.xst.xcp.xmls.msky130_fd_pr__pfet_01v8_lvt[id]
  tran 1n 8.1u 0 10n
  let ih = abs(@m.xst.xcp.xmls.msky130_fd_pr__pfet_01v8_lvt[id])
  meas tran ibefore find ih at=2.95u
  meas tran ifirst find ih at=3.95u
  meas tran imid find ih at=6.95u
  meas tran iend find ih at=7.95u
  let ratio = iend/ibefore
  if ratio < minr
    if ratio > 1/minr
      let bad = bad + 1
    end
  end
  let res[3*k] = 100*(ifirst/iend - 1)
  let res[3*k+1] = log(ifirst/iend)/log(1.0109)
  let res[3*k+2] = 100*(imid/iend - 1)
  let k = k + 1
end
if bad > 0
  echo "readout_step: a step did not move the held current by its bound (3x, 2x for 6 -> 10)"
  quit 1
end
let e1 = res[0]
let l1 = res[1]
let d1 = res[2]
let e3 = res[3]
let l3 = res[4]
let d3 = res[5]
let e2 = res[6]
let l2 = res[7]
let d2 = res[8]
echo "err_pct_4to10 = $&e1"
echo "err_lsb_4to10 = $&l1"
echo "drift_pct_4to10 = $&d1"
echo "err_pct_6to10 = $&e3"
echo "err_lsb_6to10 = $&l3"
echo "drift_pct_6to10 = $&d3"
echo "err_pct_10to4 = $&e2"
echo "err_lsb_10to4 = $&l2"
echo "drift_pct_10to4 = $&d2"
let worst = max(max(abs(l1), abs(l2)), abs(l3))
echo "err_lsb = $&worst"
.endc
.end
