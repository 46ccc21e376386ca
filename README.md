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
@RESULTS@

Codes at tt (run R1): @CODES@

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
