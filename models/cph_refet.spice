* cph_refet: bench model of the REFET (not IP): the ISFET device without pH dependence.
* Ports: D drain (current flows in), G reference electrode (no DC current),
*        S source (current flows out), B body (the benches tie B to S, as for cph_isfet).
* Size: as cph_isfet, W/L 48/0.6 in 4 fingers (W/L 80): gm/ID 24.0 /V at the 1.6 uA
*       tail against 26.6 /V at 10 nA (tt 27 C sweep), drain diffusion 7 um^2.
.subckt cph_refet D G S B
XM D G S B sky130_fd_pr__nfet_01v8 W=48 L=0.6 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74
.ends cph_refet
