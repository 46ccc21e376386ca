.subckt cph_channel VDD VSS CLK ISD RFD SRC
+ D1_0 D1_1 D2_0 D2_1 D3_0 D3_1 D4_0 D4_1 D5_0 D5_1 D6_0 D6_1 D7_0 D7_1 D8_0 D8_1
XB VDD VSS IB1 IB2 IB3 IB4 IB5 IB6 IB7 IB8 IB9 IB10 cph_bias
XR VDD VSS ISD RFD SRC IB9 IB10 SIG cph_readout
XK VDD VSS CLK PH1 PH1B PH2 PH2B cph_clkgen
XP VDD VSS SIG IB1 IB2 IB3 IB4 IB5 IB6 IB7 IB8 PH1 PH1B PH2 PH2B
+ D1_0 D1_1 D2_0 D2_1 D3_0 D3_1 D4_0 D4_1 D5_0 D5_1 D6_0 D6_1 D7_0 D7_1 D8_0 D8_1 cph_pipeline
* estimated wire loads: bias lines run about 300 um, clock lines about 400 um to eight stages
Cw_SIG SIG VSS 10f
Cw_PH1 PH1 VSS 40f
Cw_PH1B PH1B VSS 40f
Cw_PH2 PH2 VSS 40f
Cw_PH2B PH2B VSS 40f
Cw_IB1 IB1 VSS 20f
Cw_IB2 IB2 VSS 20f
Cw_IB3 IB3 VSS 20f
Cw_IB4 IB4 VSS 20f
Cw_IB5 IB5 VSS 20f
Cw_IB6 IB6 VSS 20f
Cw_IB7 IB7 VSS 20f
Cw_IB8 IB8 VSS 20f
Cw_IB9 IB9 VSS 10f
Cw_IB10 IB10 VSS 10f
.ends cph_channel
