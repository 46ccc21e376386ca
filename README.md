# cadphlog: ISFET pH readout channel, SKY130

cadphlog is a logarithmic ISFET pH readout channel in SKY130 at 1.8 V: a voltage-clamped
ISFET/REFET readout turns pH into a current exponential in pH (about 140 nA to 1.1 uA from pH 4 to
10), and an eight-stage current-mode logarithmic pipeline, 1.5 bits a stage, turns that current
into an 8-bit code linear in pH, one code every microsecond (1 MS/s), so that one channel can scan
a sensor array. Each stage holds its current in a current copier, compares it with two
references, and squares it in a weak-inversion MOS translinear loop against 100, 400 or 1600 nA.
The whole channel is hand-written ngspice netlists on the kit's transistors; the ISFET and REFET
are bench models (models/).

```
 electrode (10 kohm, 10 pF)
      |
 ISFET/REFET --ISD,RFD,SRC--> cph_readout --OUT (I_OUT = 400 nA (I_RE/I_IS)^(1/4))--+
 (models/)                     clamp OTA, fourth-root loops, divider                 |
                                                                                      v
 cph_bias (weak-inversion beta multiplier, res_high_po, start-up): 400 nA to each block
                                                                                      |
 bench CLK --> cph_clkgen --> PH1, PH1B, PH2, PH2B (non-overlapping, kit cells, RC gap)
                                                                                      |
   +------------------------------- cph_pipeline --------------------------------+   |
   | stage 1 (PH1) -> stage 2 (PH2) -> stage 3 (PH1) -> ... -> stage 8 -> dummy  | <-+
   |  each cph_stage: cph_copier -> cph_squarer (I^2/Isq), 2 x cph_comparator     |
   |  (IL 300 nA, IH 600 nA) -> 2 kit latches -> D0, D1; Isq = 100 nA x 4^(D0+D1) |
   +------------------------------------------------------------------------------+
                 | D1_0 .. D8_1 (d_k = Dk_0 + Dk_1)
                 v
   code = floor(sum_k d_k 2^(7-k) + 1/2)   (python/cadphlog today; cph_ctrl in RTL not built yet)
```

## Results

Every figure here is **schematic** (hand-written netlists with junction areas and estimated wire
loads, kit models sky130A, ngspice 45), at 1 MS/s. "tt" is typical, 1.8 V, 27 C; "ss_cold" slow,
1.62 V, 0 C, high resistors; "ff_hot" fast, 1.98 V, 70 C, low resistors. The run that made each
figure is named; `signoff sim` runs were made on 2026-12-22 by the command given.

| Row (limit) | tt | ss_cold | ff_hot | Run |
|---|---|---|---|---|
| transfer_tt: worst code error after two-point correction, pH 4..10 (at most 3 LSB, tt) | **1.83 LSB, met** (at pH 9) | | | R1 |
| transfer: the same at every corner, stages extracted (at most 3 LSB) | 1.83 LSB | not measured: pH 6 did not settle within one code; about 6.5 LSB at pH 7 from the others | 2.0 LSB | R1, R2, R3 |
| power: supply, worst pH point (at most 360 uW, tt) | **197 uW, met** | (142 uW) | (272 uW) | R1, R2, R3 |
| rejection: code shift for +-20 mV on the electrode, pH 7 (at most 1 LSB) | **0 LSB, met** | **0 LSB, met** | **1 LSB, met** | R4 |
| decision: +-1 % of IL and IH within 100 ns | no decision within 1 us | no decision within 1 us | no decision within 1 us | R5 |
| offset: mean +-3 sigma within +-8 % (30 samples, tt) | not measured: 10 samples never trip in the +-20 % ramp; 24 IL trips: 0.9 .. 6.8 % | | | R6 |
| square: within 3 % of IIN^2/IREF, output 100 nA .. 1.6 uA | 5.13 % | 11.3 % (a point refused as invalid) | 4.53 % | R7 |
| square_mismatch: every one of 30 samples within 3 % (tt) | 4.4 .. 13.1 %, 30 outside | | | R7 |
| clamp_pm: clamp phase margin at pH 4, 7, 10 (at least 55 deg) | **69.1 deg min, met** | **66.3 deg min, met** | **73.8 deg min, met** | R8 |
| startup: reference after a slow ramp, 0 C and 70 C (at least 200 nA) | **365.6 / 448.9 nA, met** | **325.9 / 401.8 nA, met** | **421.7 / 515.9 nA, met** | R9 |
| clock gaps (own rows, 5 .. 15 ns) | **9.33 ns, met** | **13.03 ns, met** | **7.17 ns, met** | R10 |
| transfer_step (own row): first code after a pH step to the far end (at most 3 LSB) | 13 LSB (pH 10 to 4 gives 63 against 50); right from the third sample | not measured (two runs refused) | 7 LSB | R11, CI |
| model_agreement, dnl_max, dnl_min, missing_codes, ctrl_*, flow_* | not built | | | |

Runs (schematic, 2026-12-22, from the project root):
R1 `signoff sim signoff/cadphlog.toml transfer --corner tt`; R2 the same, `--corner ss_cold`;
R3 `--corner ff_hot`; R4 `signoff sim signoff/cadphlog.toml rejection --corner C` (C = tt,
ss_cold, ff_hot); R5 `signoff sim ... decide --corner C`; R6 `signoff sim ... offset --corner tt`
(30 mismatch samples); R7 `signoff sim ... square --corner C` (30 samples at tt); R8 and R9
`signoff sim ... clamp` and `... startup` at each corner (front-end notes); R10
`signoff sim ... clkgen --corner C`; R11 `make channel` (python3 -m cadphlog.transfer --corner tt).
Each pH run of the transfer bench took 150 to 283 s on one ngspice thread (the longest with ten
runs sharing eight cores). CI: `HOME=$(mktemp -d) bash .ci/run` on a clean clone of main with the shared folder beside it,
2026-12-22 21:29 to 21:50 UTC: tests 35 passed; `signoff run` SIGNOFF OPEN (7 of 25 spec items
passed: transfer_tt 1.833 LSB, power 197.1 uW, rejection 1 LSB worst, clamp_pm 66.3 deg worst,
startup 325.9 nA worst, both clock gaps; every other item is on signoff/pending); CI duration
1256 s. Its transfer runs gave the same codes as R1 to R3, and at ss_cold the pH 4 run was
refused because a digit moved inside its hold phase after the step (latch_hold on the pending
list).

Codes at tt (run R1), pH 4 to 10: 50, 75, 104, 132, 159, 186, 211 (ss_cold, R2: 35, 64, not settled, 125, 150, 180, 202; ff_hot, R3: 63, 84, 108, 132, 156, 179, 201). Out of range (by hand, `python3 -m cadphlog.transfer --ph 2 12 --after 5`, tt): pH 2 gives code 0 and pH 12 code 255 in every conversion; after a step to pH 10 the pH 2 run gives 217, 225, then 211 (pH 10's own code) from the third sample on, and the pH 12 run after a step to pH 4 gives 88, 48, then 50 (pH 4's code): no node stays stuck, and the next in-range pH converts correctly from the third sample.

Not built yet, and listed in signoff/pending: the real-number pipeline model and its DNL, the
conversion control (cph_ctrl) with its bench and its flow, the drawn stage (layout, DRC, LVS,
extraction), the four planted faults, the Isq mirror mismatch run. Design notes:
[channel](docs/design-notes.md), [front end](docs/design-notes-frontend.md),
[signal path](docs/design-notes-signal.md), [decision](docs/design-notes-decide.md);
[failures](docs/failures.md); [design review](docs/review.md).

## Tools the project needs

ngspice 45, the sky130A kit under `PDK_ROOT`, Python 3 with numpy (and gdstk, matplotlib and
pytest, which `.ci/run` installs with pip), and **signoff**, the project's sign-off tool: it runs
the benches at the corners of the locked limits (`signoff/cadphlog.limits.toml`, included by
`signoff/cadphlog.toml`) and judges every figure. Only a run that ends in **SIGNOFF PASS** is
signed off; while any row or part stands in `signoff/pending`, the verdict is at best SIGNOFF OPEN.

## Two commands

    make channel     # the whole channel at typical: seven transistor-level runs, pH 4 to 10,
                     # in parallel; prints a table of pH against code, err_lsb and power_uw
    make test        # the tests: python3 -m pytest -q tests

`make tables` builds the gm/ID tables (build/tables/) the size comments cite; `.ci/run` does
everything CI does (install, tables, tests, `signoff run` on each configuration, the pending list).

## Layout of the repository

cells/ (one subcircuit a file), models/ (ISFET, REFET bench models), benches/ (ngspice decks),
python/cadphlog/ (code extraction, linearity, power, tables, the transfer bench), tests/ (pytest,
cases/), signoff/ (configuration, locked limits copy, pending), docs/.
