* placeholder: cph_readout not drawn up yet
.subckt cph_readout VDD VSS
.ends cph_readout
