* placeholder: cph_clkgen not drawn up yet
.subckt cph_clkgen VDD VSS
.ends cph_clkgen
