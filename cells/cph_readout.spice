.subckt cph_readout VDD VSS ISD RFD SRC IB1 IB2 OUT
* bias inputs: the consumer diodes of the channel convention
XPB1 IB1 IB1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1.68 L=2 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XPB2 IB2 IB2 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1.68 L=2 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* pfet legs, the diodes' size: 400 nA each
XPL1 NB IB1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1.68 L=2 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XPL2 VCAS IB1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1.68 L=2 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XPL3 NL IB2 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1.68 L=2 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* NB, NL: nfet diodes W/L 4/4 at 400 nA (100 nA/sq, IC 0.09); long L for output resistance and
* matching (sigma VT 3.4/4 = 0.85 mV a device, about 2.4 % of current a leg).
XNB NB NB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNL NL NL VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* tail: five legs of NB sink 2.0 uA from SRC (1.6 uA pair + 400 nA from MVC)
*     VDS = V(SRC), 0.37 V or more at ss_cold, above the 0.1 V a weak-inversion leg needs.
XT1 SRC NB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT2 SRC NB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT3 SRC NB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT4 SRC NB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT5 SRC NB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* cascode bias: VCAS = V(SRC) + VGS of a narrow nfet_01v8 diode (W/L 1/4, 1.6 uA/sq, about
*     0.67 V tt, 0.70 V ss), isolated p-well; the lvt cascodes then hold the drains 0.12 to 0.4 V
*     above SRC (the pair's VDS) and 0.12 V or more below their pfet diodes (ss_cold).
XMVC VCAS VCAS SRC SRC sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* REFET branch: cascode MCR (fixed gate) and pfet diode PR; MPRC copies I_RE into sqrt1
* MCR: nfet_01v8_lvt W/L 2/0.5, own p-well; 15 nA .. 1.6 uA. Small: RFD and PR are the minority
*      branch's nodes at pH 4 (30 fF or less).
XMCR PR VCAS RFD RFD sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* PR diode and copy: pfet_01v8_lvt W/L 3/1 (3 um^2 each): the minority node's capacitance against
*      the copy's accuracy: the copy sits at VDS 0.4 .. 0.55 V more than the diode, which adds
*      +23 % at 30 nA (weak inversion, tt) and +2 % at 1.6 uA; it moves the two ends alike and
*      mostly narrows the span (W/L 6/2 brought it to +12 % but left the law error as it was).
XPR PR PR VDD VDD sky130_fd_pr__pfet_01v8_lvt W=3 L=1 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XPRC R1C PR VDD VDD sky130_fd_pr__pfet_01v8_lvt W=3 L=1 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
* ISFET branch: cascode MCI driven by the clamp, pfet diode PI, copy into sqrt1
XMCI PI GC ISD ISD sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPI PI PI VDD VDD sky130_fd_pr__pfet_01v8_lvt W=3 L=1 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XPIC S1C PI VDD VDD sky130_fd_pr__pfet_01v8_lvt W=3 L=1 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
* clamp: five-transistor OTA, + input RFD, - input ISD, output GO -> GC (MCI gate)
* MA1/MA2: nfet_01v8_lvt W/L 8/0.5 at 200 nA (25 nA/sq, gm/ID about 30 /V at ss); lvt and wide
*          so that the tail node TA keeps 0.05 .. 0.35 V at ss_cold; 4 um^2 of gate on ISD.
XMA1 D1 RFD TA VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMA2 GO ISD TA VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* MAP1/MAP2: pfet_01v8_lvt mirror load W/L 2/2 (100 nA/sq).
XMAP1 D1 D1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMAP2 GO D1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* MAT: tail, a 400 nA leg of NB.
XMAT TA NB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Slew boost: helper pairs on the OTA's inputs; a threshold current takes each pair's drain current
* and only the excess flows, so the boost is off at the operating point (pA at every corner).
* Down (ISD above RFD): pfet pair, tail 3 units against 2 (on beyond about 25 mV), excess into the
* nfet diode HDD, copied x5 out of GO.
XHP1 XD RFD THP VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XHP2 VSS ISD THP VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* HPT: three IB1 units (1.2 uA); HDT: two NB units (0.8 uA); equal fingers keep the 3:2 ratio.
XHPT THP IB1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=5.04 L=2 nf=3 ad=0.97 as=0.97 pd=7.0 ps=7.0
XHDT XD NB VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* HDD, BDG: L 0.5 and 1 um fingers: a small fast node, ratio 5 whatever the narrow-width shift.
XHDD XD XD VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBDG GO XD VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=0.5 nf=5 ad=0.87 as=0.87 pd=7.0 ps=7.0
* Up (RFD above ISD): nfet pair, tail 4 NB units against 3 IB1 units (on beyond about 35 mV),
* excess into the pfet diode HUD, copied x10 into GO. HUD, BUG: pfet_01v8, not lvt: an lvt copy
* leaked 0.5 uA into GO at ff_hot and pulled the clamp 100 mV off.
XHN1 XU RFD THN VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XHN2 VDD ISD THN VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XHNT THN NB VSS VSS sky130_fd_pr__nfet_01v8 W=16 L=4 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XHUT XU IB1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=5.04 L=2 nf=3 ad=0.97 as=0.97 pd=7.0 ps=7.0
XHUD XU XU VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBUG GO XU VDD VDD sky130_fd_pr__pfet_01v8 W=10 L=0.35 nf=10 ad=1.45 as=1.74 pd=12.0 ps=14.0
* CC: dominant pole at GO (MIM 20 x 20 um, about 0.8 pF): loop UGF 0.6 .. 1.4 MHz over the
*     corners, below the ISD pole I_IS / (UT C_ISD) at the minority current.
XCC GO VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=20
* RGB: about 1 kohm of poly between GO and GC: the clamp bench's injection point (a series
*      voltage injected across it in Norton form); its pole with MCI's gate is above 1 GHz.
XRGB GO GC VSS sky130_fd_pr__res_high_po_0p35 l=1
* CB: MIM 11 x 11 um (about 0.25 pF) across MCI's gate and source: ISD follows GC when the clamp
*     slews down, where the minority ISFET alone would discharge ISD at 12 .. 30 nA.
XCB GC ISD sky130_fd_pr__cap_mim_m3_1 W=11 L=11
* loop references: legs of NL at 400 nA (W/L 4/4). MLYD (I_C) is 5 % wider: it centres
*     I_OUT at 400 nA at pH 7, tt (the loops' own errors otherwise leave it 3 % low).
XLY1R R1A NL VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLY1S S1A NL VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLY2R R2A NL VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLY2S S2A NL VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLYD DA NL VSS VSS sky130_fd_pr__nfet_01v8 W=4.2 L=4 nf=1 ad=1.218 as=1.218 pd=8.98 ps=8.98
* sqrt1 of the REFET branch: input I_RE into R1C, output A1 out of R1O
* X: W/L 64 (8 fingers of 4/0.5): IC 0.02 at 1.6 uA (tt). Y, P, Q: W/L 16 (2 fingers), 400 nA
*    at most, IC 0.02. The gates on R1C (Y, Q: 8 um^2) are the minority node's main load.
XR1X R1C R1A VSS VSS sky130_fd_pr__nfet_01v8 W=32 L=0.5 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
XR1Y VDD R1C R1A R1A sky130_fd_pr__nfet_01v8 W=8 L=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XR1P R1E R1E VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XR1Q R1O R1C R1E R1E sky130_fd_pr__nfet_01v8 W=8 L=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* A1 turned round by a pfet_01v8_lvt mirror W/L 2/2: 4 um^2 a device (W/L 8/4 put 64 um^2 on the
* node, which recovered with about 100 ns at tt after a pH step).
XR1D R1O R1O VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR1M R2C R1O VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* sqrt2 of the REFET branch: A1 into R2C, A2 out of R2O; all W/L 16
XR2X R2C R2A VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XR2Y VDD R2C R2A R2A sky130_fd_pr__nfet_01v8 W=8 L=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XR2P R2E R2E VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XR2Q R2O R2C R2E R2E sky130_fd_pr__nfet_01v8 W=8 L=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XR2D R2O R2O VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR2M DC R2O VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* sqrt1 and sqrt2 of the ISFET branch (the same sizes)
XS1X S1C S1A VSS VSS sky130_fd_pr__nfet_01v8 W=32 L=0.5 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
XS1Y VDD S1C S1A S1A sky130_fd_pr__nfet_01v8 W=8 L=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XS1P S1E S1E VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XS1Q S1O S1C S1E S1E sky130_fd_pr__nfet_01v8 W=8 L=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XS1D S1O S1O VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS1M S2C S1O VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS2X S2C S2A VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XS2Y VDD S2C S2A S2A sky130_fd_pr__nfet_01v8 W=8 L=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XS2P S2E S2E VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XS2Q S2O S2C S2E S2E sky130_fd_pr__nfet_01v8 W=8 L=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* B2 turned round twice (pfet mirror, then nfet diode ZN and mirror W/L 4/4) so that it is
* SUNK from the divider's node DE.
XS2D S2O S2O VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS2M ZN S2O VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XZN ZN ZN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XZM DE ZN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* divider: A2 into DC, I_C out of DA, B2 out of DE; MDO sinks I_OUT
* X, Z: W/L 16 (2 fingers of 8/1); Y, O: W/L 64 (8 fingers of 8/1), IC 0.016 at 1.2 uA. L = 1
* for less drain-induced shift between X (drain at DC, 1 V) and O. With X, Z at W/L 8 the law
* bowed by 2.3 LSB; at 32, 1.9; at 16, 1.9 before MDK.
XDX DC DA VSS VSS sky130_fd_pr__nfet_01v8 W=16 L=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XDY VDD DC DA DA sky130_fd_pr__nfet_01v8 W=64 L=1 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9
XDZ VDD DC DE DE sky130_fd_pr__nfet_01v8 W=16 L=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
* MDK: cascode (W/L 32, gate VCAS) holds MDO's drain near 0.6 V whatever stage 1's IN does;
*      without it MDO's drain followed IN (1.32 .. 1.15 V) and the law bowed by 1.9 LSB.
XDK OUT VCAS DK VSS sky130_fd_pr__nfet_01v8 W=16 L=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XDO DK DE VSS VSS sky130_fd_pr__nfet_01v8 W=64 L=1 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9
* estimated wire loads (2 fF per internal net, 5 fF per port)
Cw_ISD ISD VSS 5f
Cw_RFD RFD VSS 5f
Cw_SRC SRC VSS 5f
Cw_IB1 IB1 VSS 5f
Cw_IB2 IB2 VSS 5f
Cw_OUT OUT VSS 5f
Cw_NB NB VSS 2f
Cw_NL NL VSS 2f
Cw_VCAS VCAS VSS 2f
Cw_PR PR VSS 2f
Cw_PI PI VSS 2f
Cw_D1 D1 VSS 2f
Cw_TA TA VSS 2f
Cw_GC GC VSS 2f
Cw_R1C R1C VSS 2f
Cw_R1A R1A VSS 2f
Cw_R1E R1E VSS 2f
Cw_R1O R1O VSS 2f
Cw_R2C R2C VSS 2f
Cw_R2A R2A VSS 2f
Cw_R2E R2E VSS 2f
Cw_R2O R2O VSS 2f
Cw_S1C S1C VSS 2f
Cw_S1A S1A VSS 2f
Cw_S1E S1E VSS 2f
Cw_S1O S1O VSS 2f
Cw_S2C S2C VSS 2f
Cw_S2A S2A VSS 2f
Cw_S2E S2E VSS 2f
Cw_S2O S2O VSS 2f
Cw_ZN ZN VSS 2f
Cw_DC DC VSS 2f
Cw_DA DA VSS 2f
Cw_DE DE VSS 2f
Cw_DK DK VSS 2f
Cw_XD XD VSS 2f
Cw_XU XU VSS 2f
Cw_THP THP VSS 2f
Cw_THN THN VSS 2f
.ends cph_readout
