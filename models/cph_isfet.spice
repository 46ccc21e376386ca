* cph_isfet: bench model of a pH-sensitive ISFET (not IP).
* Ports: D drain (current flows in), G reference electrode (no DC current),
*        S source (current flows out), B body.
* Model: an nfet_01v8 whose threshold rises 53 mV per pH unit above pH 7, written as
*        an ideal series gate source: V(Gi) = V(G) - 53 mV x (ph - 7), so the effective
*        gate voltage falls as pH rises.  Parameter ph (default 7).
* Body: the benches tie B to the shared source S (SRC), as an ISFET in its own p-well;
*       the pair then works at VSB = 0 whatever the electrode and pH (n about 1.5).
* Size: W/L 48/0.6 in 4 fingers (W/L 80).  tt 27 C sweep of this device (VDS 0.3 V):
*       gm/ID 26.6 /V at 10 nA, 26.0 at 100 nA, 25.1 at 400 nA, 24.0 at 1.6 uA, the
*       largest current one device carries at the 1.6 uA tail (weak inversion, inversion
*       coefficient about 0.1; a wider device would load the drain node more);
*       four fingers keep the drain at 7 um^2 of diffusion for the minority-branch node.
.subckt cph_isfet D G S B params: ph=7
Vph G Gi {0.053*(ph-7)}
XM D Gi S B sky130_fd_pr__nfet_01v8 W=48 L=0.6 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74
.ends cph_isfet
