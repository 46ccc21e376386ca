.subckt cph_clkgen VDD VSS CLK PH1 PH1B PH2 PH2B
* input buffer: the bench clock arrives through a source impedance; clkbuf_1 restores its edges
XIB CLK VSS VSS VDD VDD CK sky130_fd_sc_hd__clkbuf_1
* CKB for the phase-2 NAND; minimum inverter, its delay only adds to the CK->PH2 path, not to the gap
XII CK VSS VSS VDD VDD CKB sky130_fd_sc_hd__clkinv_1
* N1 low = phase 1 active: needs CK high and the phase-2 NAND output high for one delay (F2)
XN1 CK F2 VSS VSS VDD VDD N1 sky130_fd_sc_hd__nand2_1
XN2 CKB F1 VSS VSS VDD VDD N2 sky130_fd_sc_hd__nand2_1
* output drivers, 4x cells for about 100 fF loads
XO1 N1 VSS VSS VDD VDD PH1 sky130_fd_sc_hd__clkinv_4
XO1B N1 VSS VSS VDD VDD PH1B sky130_fd_sc_hd__clkbuf_4
XO2 N2 VSS VSS VDD VDD PH2 sky130_fd_sc_hd__clkinv_4
XO2B N2 VSS VSS VDD VDD PH2B sky130_fd_sc_hd__clkbuf_4
* delay 1: N1 -> F1 (sets the gap before phase 2 may rise)
XA1 N1 VSS VSS VDD VDD A1 sky130_fd_sc_hd__clkbuf_1
XR1 A1 T1 VSS sky130_fd_pr__res_high_po_0p35 l=63
XC1 T1 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XB1 T1 VSS VSS VDD VDD F1 sky130_fd_sc_hd__clkbuf_1
* delay 2: N2 -> F2 (sets the gap before phase 1 may rise)
XA2 N2 VSS VSS VDD VDD A2 sky130_fd_sc_hd__clkbuf_1
XR2 A2 T2 VSS sky130_fd_pr__res_high_po_0p35 l=63
XC2 T2 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XB2 T2 VSS VSS VDD VDD F2 sky130_fd_sc_hd__clkbuf_1
* wire loads
CWCLK CLK VSS 5f
CWPH1 PH1 VSS 5f
CWPH1B PH1B VSS 5f
CWPH2 PH2 VSS 5f
CWPH2B PH2B VSS 5f
CWCK CK VSS 2f
CWCKB CKB VSS 2f
CWN1 N1 VSS 2f
CWN2 N2 VSS 2f
CWA1 A1 VSS 2f
CWA2 A2 VSS 2f
CWF1 F1 VSS 2f
CWF2 F2 VSS 2f
.ends cph_clkgen
