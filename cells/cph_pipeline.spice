.subckt cph_pipeline VDD VSS IN IB1 IB2 IB3 IB4 IB5 IB6 IB7 IB8 PH1 PH1B PH2 PH2B
+ D1_0 D1_1 D2_0 D2_1 D3_0 D3_1 D4_0 D4_1 D5_0 D5_1 D6_0 D6_1 D7_0 D7_1 D8_0 D8_1
XS1 VDD VSS IN R1 IB1 PH1 PH1B D1_0 D1_1 cph_stage
XS2 VDD VSS R1 R2 IB2 PH2 PH2B D2_0 D2_1 cph_stage
XS3 VDD VSS R2 R3 IB3 PH1 PH1B D3_0 D3_1 cph_stage
XS4 VDD VSS R3 R4 IB4 PH2 PH2B D4_0 D4_1 cph_stage
XS5 VDD VSS R4 R5 IB5 PH1 PH1B D5_0 D5_1 cph_stage
XS6 VDD VSS R5 R6 IB6 PH2 PH2B D6_0 D6_1 cph_stage
XS7 VDD VSS R6 R7 IB7 PH1 PH1B D7_0 D7_1 cph_stage
XS8 VDD VSS R7 R8 IB8 PH2 PH2B D8_0 D8_1 cph_stage
* dummy load: a copier's storage diode (W/L 4/1, as in cph_copier), the input a ninth stage would give
XDL R8 R8 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* estimated wire loads between stages (about 100 um of metal each)
Cw_R1 R1 VSS 10f
Cw_R2 R2 VSS 10f
Cw_R3 R3 VSS 10f
Cw_R4 R4 VSS 10f
Cw_R5 R5 VSS 10f
Cw_R6 R6 VSS 10f
Cw_R7 R7 VSS 10f
Cw_R8 R8 VSS 5f
.ends cph_pipeline
