# cadphlog design notes: the channel as a whole

Block notes: [front end](design-notes-frontend.md) (cph_bias, cph_readout, the ISFET and REFET
models), [signal path](design-notes-signal.md) (cph_copier, cph_squarer),
[decision](design-notes-decide.md) (cph_comparator, cph_clkgen). This page covers what ties them
together: cph_stage, cph_pipeline, cph_channel and the transfer and rejection benches.

## Current directions and levels

| Node | Sourced by | Sunk by | Level |
|---|---|---|---|
| stage IN | cph_copier storage (sample) or replica diode (hold) | previous cph_squarer IOUT, or cph_readout OUT for stage 1 | about VDD - 0.45 .. 0.8 V |
| cph_squarer IIN | copier leg OUTS | squarer loop | |
| cph_squarer IREF (Isq) | stage pfet unit legs, 1 + 3 D0 + 12 D1 units of 100 nA | squarer loop | |
| comparator IIN | comparator's own reference copy | stage nfet splitter leg (copy of OUTC) | |
| comparator IREF | stage pfet legs, IL = 3 units (300 nA), IH = 6 units (600 nA) | comparator | |
| cph_bias IBk | consumer's pfet diode (stage MPD, readout) | cph_bias cascoded nfet | about VDD - 0.6 V |

## Changes from the plan's ports

- cph_stage has no HLD and HLDB ports: the copier steers its input with SMP, SMPB and its own
  delayed copies, and nothing else in the stage needs the other phase.
- IL = 300 nA and IH = 600 nA (the plan gives 280 and 560 nA): whole unit counts (3 and 6 units of
  100 nA) from the same unit as the Isq legs; stagerule.py uses the same thresholds. The redundancy
  keeps every residue in 100 nA .. 1.6 uA only while the trip that decides each captured digit lies
  in IL 200 .. 400 nA and IH 400 .. 800 nA (from I^2 / Isq at the segment ends), -33 % .. +33 % of
  IL and of IH; row stage_digits (cph_stage) holds the drawn stage's captured digits to it.
- The last residue goes into a pfet_01v8_lvt diode W/L 4/1 (the copier's storage device,
  diode-connected), the input a ninth stage would give it.

## The digit encoding

A stage's digit is d = D0 + D1 with D0 = [I >= IL] and D1 = [I >= IH]: the pair is a thermometer
code, and only 00, 01 and 11 are valid (d = 0, 1, 2). The binary reading (11 as 3) is wrong. The
Python extraction (stagerule.thermometer) refuses 10 and adds the two bits; the conversion control,
when it is written, must add the bits the same way, and its bench must replay the transistor runs'
CLK and digit waveforms and give the same code as the Python extraction for each sample.

## Timing and where digits are read

PH1 is high while CLK is high; odd stages sample on PH1, even stages on PH2. Halves are counted from
the first rising CLK edge E0. Sample n enters stage 1 in half 2n; stage k samples it in half
2n + k - 1 and holds its digits through half 2n + k, where python/cadphlog/digits.py reads them at
the middle (and checks a quarter and three quarters in: a digit that moves there is refused).

## Isq legs (cph_isq)

The ratios 400/100 and 1600/400 against 4 are the accuracy that matters (budget +-0.5 %
systematic, 0.25 % sigma). The legs are one common-centroid array of 20 pfet_01v8 units in strong
inversion, each six W/L 2.4/18 in series (259 um^2 a unit): a 4-unit diode fed 400 nA by XMNQ,
1 unit always on, 3 units steered by D0, 12 by D1. Rows isq_ratio_lo/hi (within 0.5 % of 4) and
isq_ratio_lo/hi_sigma (30 fixed-seed samples, sigma/mean at most 0.25 %) hold them; the run of the
sampled ratios through the model's DNL waits for the pipeline model (pending: isq_mismatch).
Sizing and runs: design-notes-signal.md.

## Digit capture

Each digit is captured at the end of its stage's sample phase by a kit flip-flop (dfxtp_1 clocked
by SMPB), so D0 and D1 change once a conversion, about 0.3 ns after SMP falls, and hold for a whole
period; the Isq steering and the control follow only the captured digits (DR15). The IH flip-flop
takes OH AND OL, so the pair stays a thermometer code.

## Captured digits against the redundancy (row stage_digits)

benches/stage_digits.sp runs the extracted stage as stage 1 with its real neighbours: IB from
cph_bias, PH1/PH1B from cph_clkgen (bench clock 1 MHz, 2 ns edges through 1 kohm), the next stage's
copier on OUT, and the input from a cascoded nfet sink fed by a bench source scaled by the measured
IB / 400 nA, so the levels keep their place against IL and IH at every corner. The input steps at
each sample start: 100 .. 550 nA (25 nA steps, 185 .. 210 nA and 375 .. 425 nA finer) each after a
1.45 uA sample and then steady, the cases that push a digit up; 410 .. 450 nA and 825 .. 900 nA each
after a 110 nA sample and then steady, the cases that push it down. The post script
(cadphlog.stagecapture) takes each capture edge (SMP falling), the input 5 ns before it and the
digit in the hold that follows, and prints how far that digit's residue I^2 / (Imin 4^d) leaves
Imin .. 16 Imin (Imin = IB/4), beyond what any digit leaves (range_excess_pct, row limit 0), and
the least time between the comparators' last output crossing and the capture edge in the periods
where one digit alone is right (settle_margin_ns).

`signoff sim signoff/cph_stage.toml stage_digits --corner C --out runs/sd_C` (extracted, 84
captures a corner, about 6 minutes on one thread), 2026-12-24:

| Corner | IB (nA) | range_excess_pct | settle_margin_ns |
|---|---|---|---|
| tt | 398 | 0 | 372 |
| ss_cold | 326 | 0 | 291 |
| ff_hot | 516 | 0 | 363 |
| ff_hot_rhigh (ff, 1.98 V, 70 C, high R and C) | 384 | 0 | 334 |

Waveforms looked at (hand decks of the same bench, runs/dg): G, OL, CL and S of the IL comparator at
the crossing. At 175 nA steady G stays on its low side through the sample start (it moves by a few
tens of mV); at 190 nA after 1.45 uA and at 111 nA after 700 nA, OL stays high for up to 166 ns while
the copier and the comparator follow the new input, G is back on its low side by 200 ns, rings about
its low level (0.6 .. 1.0 V) until about 350 ns and is steady at the edge. In the tt channel (extracted stages, by hand, runs/half_tt) pH 4.25, 4.5, 4.75
and 5.5 give 62, 68, 74 and 93 against 61.5, 68, 74.5 and 94 on the line through the pH 4 and pH 10
codes of the CI run (55, 211).

## The transfer bench on the machine

The channel decks use ngspice's KLU sparse solver: on the extracted channel at tt, pH 7, it gave
the same codes and power as the default solver in 232 s against 430 s (2026-12-22, by hand, the
sign-off run's deck with and without `.options klu`).


The transfer bench (python/cadphlog/transfer.py) runs its seven pH points as seven ngspice
processes, one thread each. The sign-off tool may start it at several corners at once, so the
bench takes an exclusive lock (build/transfer.lock) around its seven runs: one corner's runs at a
time, each with a core of its own; .ci/run gives the tool three jobs (`signoff run -j 3`), so the
other benches go on beside it. The runs have no time limit of their own (the sign-off tool's
`minutes` bounds the bench): with the extracted stage and the machine full, a pH run takes 337 to
459 s at tt (runs/tr_tt and runs/half_tt, 2026-12-24), over the plan's 300 s (DR13).

### Operating point of the channel decks

The channel decks (transfer, rejection) start their transient from ngspice's operating point. On
the extracted channel at ss_cold with the two-unit comparator sinks, gmin and source stepping
both failed, and ngspice's fallback, a transient operating point of 10 us (its default), left each
stage's Isq gate node unsettled (about 46 pF of unit gates on the 300 nA of MNQ, time constant
about 20 us): stage 1's squarer ran without Isq and every later stage read d = 2 (code 127, then
255). The decks now ask for `optran 1 1 1 1u 300u 0`: the usual methods first, then a transient
operating point of 300 us in 1 us steps. The ss_cold pH 4 deck then converts as before (runs/opt,
2026-12-23, by hand; the fallback and its 300 us cost about a minute of the run). Every CI channel
run before had converged by true gmin stepping.

### Integration method of the channel decks

The channel decks integrate with gear (`.options klu method=gear`). With ngspice's default
trapezoidal method the residue currents between stages rang point to point: in a hand copy of the
tt pH 4 deck of run CI of 11:33 UTC with a 0 V source between each stage's OUT and the next IN
(runs/diag1, 2026-12-23), R1 alternated between about 0.65 and 1.15 uA from one 5 ns step to the
next, and the codes wandered over 57 .. 60 as stage 3's input, near its IL threshold, took either
branch with residues that did not agree. The same deck with gear (runs/g5) gives smooth residues
(R1 317 nA, R2 270 nA, R3 741 .. 760 nA, R4 350 .. 367 nA) and code 55 in every sample; with gear at
2 ns steps (runs/g2) the residues of stages 1 to 4 agree within about 1 % and the codes are 55 and 56.
Gear at 5 ns took 238 s for 9.2 us of channel alone, against 317 s at 2 ns. The copier and stage
benches already integrated with gear for the same reason. The comparator's decide bench gives the
same figures with gear as with the trapezoidal method (tt and ss_cold, by hand), so it stays as it is.

## cph_channel: ports

```
cph_channel: the whole cadphlog channel: bias, readout, clock generator and pipeline.
Ports:
  VDD, VSS        supply (1.62 .. 1.98 V)
  CLK             bench clock, 1 MHz (PH1 while CLK is high)
  ISD, RFD, SRC   ISFET drain, REFET drain and their shared source (the sensors are off-chip
                  bench models; the readout clamps ISD and RFD and sinks the 1.6 uA tail at SRC)
  D1_0 .. D8_1    latched stage digits (d_k = Dk_0 + Dk_1), for the conversion control
```

## cph_pipeline: ports

```
cph_pipeline: eight identical cph_stage cells and a dummy load on the last residue.
Ports:
  VDD, VSS   supply
  IN         stage 1's input: the pipeline SOURCES the signal that the readout's OUT sinks
  IB1..IB8   one cph_bias output a stage (each sinks 400 nA from the stage's diode)
  PH1, PH1B, PH2, PH2B   non-overlapping phases: odd stages sample on PH1, even stages on PH2
  D1_0 .. D8_1           latched digits of stage k (bit 0: I >= IL, bit 1: I >= IH)
```

## cph_stage: ports and unit device

```
cph_stage: one 1.5-bit stage of the logarithmic pipeline.
  d = [I >= IL] + [I >= IH] (IL = 300 nA, IH = 600 nA), given as the thermometer pair D1 D0
  (00, 01, 11: d = D0 + D1); the residue I^2 / Isq with Isq = 100 nA x 4^d (100, 400, 1600 nA)
  is sunk at OUT from the next stage's IN.
Ports:
  VDD, VSS  supply (1.62 .. 1.98 V)
  IN    the stage SOURCES the signal current (100 nA .. 1.6 uA) that the previous stage (or the
        readout) pulls out of it: cph_copier's storage device while sampling, its replica diode
        while holding.
  OUT   the stage SINKS the residue I^2/Isq from the next stage's IN (cph_squarer IOUT).
  IB    cph_bias output: sinks 400 nA (tt) from the stage's pfet diode MPD; every local current
        (IL, IH, the three Isq, the helper and cascode biases) is a copy of it, so the stage is
        ratiometric to the one reference.
  SMP, SMPB  sample phase and its complement (PH1/PH1B for odd stages, PH2/PH2B for even).
  D0, D1     digits [I >= IL], [I >= IH] captured at the end of SMP by kit flip-flops clocked by SMPB:
             a digit steps once a conversion, just after SMP falls, and holds for a whole period.
Changed from the plan's port list: HLD and HLDB are not used (the copier steers IN with SMP and
its own delayed copies), so they are left out.
Unit device of every pfet mirror: pfet_01v8_lvt W/L 0.84/4 for 100 nA, i.e. 476 nA/sq, inversion
coefficient about 9 at tt (Ispec 53.8 nA/sq, build/tables/summary.csv): moderate inversion for
a lower gm/ID (better current matching than weak inversion) with |VGS| about 0.58 V tt, 0.70 V ss,
so every leg keeps more than 0.15 V of VSD(sat) margin into ports at 1.0 V or lower at 1.62 V.
Every leg repeats the unit as fingers (W = k x 0.84, nf = k): equal finger widths, so the
ratios 3 : 6 (IL, IH) are set by finger count alone (the Isq legs are cph_isq).
```
