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
  100 nA) from the same unit as the Isq legs. The redundancy absorbs threshold errors up to about
  +-40 %, so the code law is unchanged; stagerule.py uses the same thresholds.
- The last residue goes into a pfet_01v8_lvt diode W/L 2/2 (the copier's storage device,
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

## The transfer bench on the machine

The channel decks use ngspice's KLU sparse solver: on the extracted channel at tt, pH 7, it gave
the same codes and power as the default solver in 232 s against 430 s (2026-12-22, by hand, the
sign-off run's deck with and without `.options klu`).


The transfer bench (python/cadphlog/transfer.py) runs its seven pH points as seven ngspice
processes, one thread each. The sign-off tool may start it at several corners at once, so the
bench takes an exclusive lock (build/transfer.lock) around its seven runs: one corner's runs at a
time, each with a core of its own; .ci/run gives the tool three jobs (`signoff run -j 3`), so the
other benches go on beside it. In the clean-clone CI run of 2026-12-22 each pH run took 168 to
240 s (limit 300 s) and the whole of CI 1256 s.
