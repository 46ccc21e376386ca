# Design notes: the conversion control cph_ctrl, its benches and the replay

## The control (rtl/cph_ctrl.sv)

Edges are counted from the first rising CLK edge E0 (E1 falling, E2 rising, ...). Stage k samples
sample n in half 2n+k-1 (odd stages while CLK is high) and its flip-flops capture the digits at
E(2n+k), the end of that phase; they hold until E(2n+k+2). cph_ctrl reads each pair in the middle
of that window, on E(2n+k+1): odd stages on rising edges, even stages on falling edges (the even
pairs go through one register clocked on the falling edge). The pairs then wait in a line of five
words clocked on the rising edge until the eight pairs of one sample stand side by side:

| stage | read on | enters the line at rising edge | word of the line read |
|---|---|---|---|
| 1 | E(2n+2) rising | n+1 | pipe[4] |
| 2, 3 | E(2n+3) falling, E(2n+4) rising | n+2 | pipe[3] |
| 4, 5 | E(2n+5), E(2n+6) | n+3 | pipe[2] |
| 6, 7 | E(2n+7), E(2n+8) | n+4 | pipe[1] |
| 8 | E(2n+9) falling | n+5 | pipe[0] |

With d = D0 + D1 (pairs 00, 01, 11) the code is (sum d_k 2^(8-k) + 1) >> 1, the law
floor(sum d_k 2^(7-k) + 1/2); it needs no clipping (its largest value is (510 + 1) >> 1 = 255).
The code of sample n is registered on rising edge E(2n+12): six periods after stage 1 starts to
sample it. valid is low for the first six rising edges after rst_n rises (five fill the line; the
sixth spares the read on the first edge after an asynchronous release) and for a sample with a
pair 10 at any stage. The reset is asynchronous and clears every register.

Only the comment on FILL changed here (it called six the edges from a sample's stage-1 read to its
code; that is five).

## Self-checking bench (tb/cph_ctrl_tb.sv)

The real-number pipeline model (rtl/cph_pipeline_model.sv, default ideal parameters) is clocked
like the channel, its staggered digits go into cph_ctrl, and 600 samples are compared one by one:
eight far steps (0, 255, 128, 1, ...); all 256 codes at the centre of their current range, in a
stride of 167 codes, with eight out-of-range inputs (1 nA to 100 uA) among them; all 256 codes
again 0.2 of a code above their lower edge, in a stride of 89 (stage 8 then gives d = 1, so the
rounding counts: at the code centres every stage 8 gives 0 or 2); far steps to the end. Sample n's
expected code comes from the digits the model gave for it, recorded 100 ns after each stage's
capture edge, through the code law in its floor(S + 1/2) form in real arithmetic; the recorded
digits must also equal the model's own `convert` task for the sample's input. cph_ctrl must give
that code with valid on E(2n+12). Pairs 10 are injected for one sample at stages 1, 2, 8, 7, 4, 5
and 3 with 6 together, in neighbouring samples: valid must drop for that sample only. A second
reset comes at sample 570: valid and code must be 0 while it is low, and valid low for six edges.

Slips planted in copies of the RTL by hand (run C1, Icarus 13, 2026-12-23), and the bench's
figures for each (failures, codes_checked; the product gives 0 and 256):

| slip | failures | codes_checked |
|---|---|---|
| stage 6 read a sample late (alignment) | 387 | 184 |
| D0 and D1 swapped (the refusal takes 01) | 552 | 9 |
| rounding down (no + 1) | 255 | 256 |
| even stages read on the rising edge | 580 | 6 |
| the refused pair ignored | 8 | 256 |
| FILL 5 | 1 | 256 |
| the pair read as binary (the planted fault) | 558 | 15 |

The rounding slip was caught only after the second pass below the upper code edges was added
(failures.md).

## Reset test (tb/cph_ctrl_reset_tb.sv)

rst_n is unknown at power-up and low from 10 ns; from then on code and valid are looked at every
10 ns and 1 ps after every clock edge, and any x or z bit counts. Four resets: at power-up with the
clock running, released inside a high phase; asserted while CLK is high and released 1 ns after a
rising edge; asserted and released with the clock stopped; released 1 ns before a falling edge.
valid must have risen after the resets (else the test counts a failure). The product gives 0 of
7002 looks; copies with code not reset give 432, the line not reset 510, a synchronous reset 24.

## Replay of the transistor runs (python/cadphlog/replay.py, tb/cph_ctrl_replay_tb.sv)

Each transfer run's CLK and sixteen digits are thresholded at VDD/2 (crossings to the picosecond)
and played into cph_ctrl in Icarus; rst_n rises half way to E0; the clock goes on for nine periods
after the waveform ends with the digits held, so that the last complete sample leaves the line.
The reference is digits.codes()'s reading of the same waveform (each digit at a quarter, half and
three quarters of the half period after its capture), sample by sample. A sample the extraction
refuses as a pair 10 must have valid low; a sample it refuses because a digit moves inside its
window or sits between levels has no reference code: it counts as a mismatch. This is cph_ctrl
replayed, not co-simulated (d_cosim): cph_ctrl drives nothing in the channel, so its codes are the
same either way.

Run P1 (by hand, 2026-12-23): the waveforms of sign-off run S (README; extracted stages),
`python3 -m cadphlog.replay --vdd V build/.../transfer/CORNER/ph*`:

| corner | mismatches (7 runs, 9 samples each) | least time from a digit change to its read edge | digit changes more than 50 ns from every capture edge of their stage (from sample 0 on) |
|---|---|---|---|
| tt | 0 | 185.7 ns | 8 |
| ss_cold | 0 | 181.8 ns | 9 |
| ff_hot | 0 | 7.6 ns | 18 |

The replay is not blind on these waveforms: copies of cph_ctrl that read the even stages on the
rising edge give 36 (tt) and 39 (ff_hot) mismatching samples of 63, copies that round down 41 and
49 (run P1).

Run P2 (by hand, 2026-12-23): `python3 -m cadphlog.transfer --corner tt --ph 4 7 --jobs 2` with
schematic stages (cells/), whose transfer bench replays each run: 0 mismatches in 9 samples at
pH 4 and 7, the least time 499.3 ns, no digit moving inside its window.

The digits that decide it, read from the thresholded waveforms: at ff_hot the flip-flops of the
stages that start to sample change 7.6 to 9.1 ns after the CLK edge that starts their phase (after
the 7.2 ns non-overlap gap): at pH 4, 11.208 us, stages 1, 3, 5 and 7 all fall to 00 and stay
there until their capture 494 ns later; at pH 10, 5.208 us, d1_0 and d5_0 pulse low for 1.3 ns.
cph_ctrl reads odd stages on that same CLK edge, so it takes the digit before PH1 can move it: its
hold margin is the clock generator's gap plus the flip-flop delay, as DR8 planned, not luck; the
flow must keep its input hold inside it. At tt and ss_cold single digits move in the second half of
their window (181 to 491 ns after the read edge), after both the extraction and cph_ctrl have
read them; one more, ss_cold pH 10 d3_1 at 10.934 us (234 ns after its capture, inside the
extraction's window), belongs to sample 9, which the waveform does not complete: the replay does
not compare it. digits.codes() refused the whole run for it (the refused ss_cold pH 10 run of
run S): it read every stage of a sample before finding that the last stage's window lies past the
end. It now stops at the last complete sample, and that run gives code 211 (transfer.judge by hand
on run S's waveform). Neither is a control fault; both are the stage's (its digits must step once a
conversion, at the hold edge).

The transfer bench replays every pH run it makes (one call per run, replay.run_file) and prints
ctrl_replay_mismatches, the worst run; project row ctrl_replay (at most 0) holds at every corner.
