# cadphlog: ISFET pH readout channel, SKY130

cadphlog is a logarithmic ISFET pH readout channel in SKY130 at 1.8 V: a voltage-clamped
ISFET/REFET readout turns pH into a current exponential in pH (about 140 nA to 1.1 uA from pH 4 to
10), and an eight-stage current-mode logarithmic pipeline, 1.5 bits a stage, turns that current
into an 8-bit code linear in pH, one code every microsecond (1 MS/s), so that one channel can scan
a sensor array. Each stage holds its current in a current copier, compares it with two
references, and squares it in a weak-inversion MOS translinear loop against 100, 400 or 1600 nA.
The whole channel is hand-written ngspice netlists on the kit's transistors; the ISFET and REFET
are bench models (models/). One stage (copier, squarer, two comparators, Isq array, flip-flops,
switches) is drawn by a short gdstk script on Magic's kit devices (layout/), clean in Magic and
KLayout DRC and matched by netgen; its extraction stands in all eight places of the channel runs.

```
 electrode 0.9 V (10 kohm, 10 pF)
      |
 ISFET/REFET --ISD,RFD,SRC--> cph_readout --OUT (I_OUT = 400 nA (I_RE/I_IS)^(1/4))--+
 (models/)                     slew-boosted clamp OTA, fourth-root loops, divider     |
                                                                                      v
 cph_bias (weak-inversion beta multiplier, res_high_po, start-up): 400 nA to each block
                                                                                      |
 bench CLK --> cph_clkgen --> PH1, PH1B, PH2, PH2B (non-overlapping, kit cells, RC gap)
                                                                                      |
   +------------------------------- cph_pipeline --------------------------------+   |
   | stage 1 (PH1) -> stage 2 (PH2) -> stage 3 (PH1) -> ... -> stage 8 -> dummy  | <-+
   |  each cph_stage (drawn): cph_copier -> cph_squarer (I^2/Isq),                |
   |  2 x cph_comparator (shunting mirror; IL 300 nA, IH 600 nA)                  |
   |  -> 2 kit flip-flops at the end of the sample phase -> D0, D1                |
   |  cph_isq: Isq = 100 nA x (1 + 3 D0 + 12 D1), one common-centroid array        |
   +------------------------------------------------------------------------------+
                 | D1_0 .. D8_1 (d_k = Dk_0 + Dk_1)
                 v
   cph_ctrl (rtl/, SystemVerilog): odd stages read on rising CLK edges, even on falling ones,
   aligned, code = floor(sum_k d_k 2^(7-k) + 1/2) with valid, one a clock, 6 periods latency
```

The reference electrode is held at 0.9 V (through 10 kohm and 10 pF in the benches); every figure
is at that level.

The real-number model rtl/cph_pipeline_model.sv (each stage: copier error, thresholds, squarer law
and Isq from block runs at the corner) gives the DNL rows and the model's agreement with the
transistors; the control goes through the kit's stock OpenROAD flow (flow/). The datasheet:
[docs/datasheet.md](docs/datasheet.md).

## Results

"extracted": the drawn cells (cph_comparator, cph_squarer, cph_copier, cph_isq and the whole
cph_stage, flat) as Magic extracts them, C only; cph_bias, cph_readout and cph_clkgen stay
schematics (hand-written netlists with junction areas and estimated wire loads). "model": the
real-number model with parameters from block runs of the extracted cells at the corner. Kit
models sky130A, ngspice 45 (channel decks with the KLU solver and gear integration, steps of at most 5 ns), Icarus 13,
OpenROAD (ORFS, sky130hd), 1 MS/s. "tt" is typical, 1.8 V, 27 C; "ss_cold" slow, 1.62 V, 0 C,
high R and C; "ff_hot" fast, 1.98 V, 70 C, low R and C. Run CI: `HOME=$(mktemp -d) bash .ci/run`
in a fresh clone of main with the shared folder beside it, 2026-12-24 01:40 to 02:27 UTC on commit 67a864a (exit 0; 2810 s). The rows of
signoff/cph_stage.toml are judged at a fourth corner too, "ff_hot_rhigh": fast, 1.98 V, 70 C, high R
and C. Every row with its least, typical and greatest figure: the datasheet's table.

| Row (limit) | tt | ss_cold | ff_hot | Netlist |
|---|---|---|---|---|
| transfer_tt: worst code error after two-point correction, pH 4..10 (at most 3 LSB, tt) | **2 LSB, met** (codes 55, 80, 107, 134, 160, 187, 211) | | | extracted stages |
| transfer: the same at every corner | **2 LSB, met** | **2.5 LSB, met** (codes 33, 63, 90, 123, 151, 180, 208) | **2 LSB, met** (codes 72, 93, 118, 138, 160, 183, 204) | extracted stages |
| power: supply, worst pH point (at most 360 uW, tt) | **241.1 uW, met** | (177.9 uW) | (351.8 uW) | extracted stages |
| rejection: code shift for +-20 mV on the electrode, pH 7 (at most 1 LSB) | **0, met** | **0, met** | **1, met** | extracted stages |
| model_agreement: model against transistor codes at the seven pH points (at most 2 LSB, tt) | 3 LSB (pH 4: model 58, transistors 55) | | | model, extracted stages |
| decision: +-1 % of IL and IH within 100 ns | 1000 ns (delays 219 / 129 / 105 / 64 ns, end states fail) | 1000 ns (no decision at +1 %) | 1000 ns (162 / 123 / 84 / 63 ns) | extracted comparator |
| offset: mean +-3 sigma within +-8 % (30 samples, tt) | **-4.21 .. +4.04 %, met** | | | extracted comparator |
| square: within 3 % of IIN^2/IREF | 4.57 % | 8.02 % | 4.38 % | extracted |
| square_mismatch: every one of 30 samples within 3 % (tt) | 3.32 .. 9.19 %, 30 outside | | | extracted |
| clamp_pm: clamp phase margin at pH 4, 7, 10 (at least 55 deg) | **84.6 deg min, met** | **85.9, met** | **84.7, met** | schematic |
| startup: reference after a slow ramp, 0 C and 70 C (at least 200 nA) | **365.6 nA min, met** | **325.9 nA min, met** | **421.7 nA min, met** | schematic |
| dnl_max / dnl_min: model DNL (within +-1 LSB, tt and ss_cold) | **0.33 / -1.00, met** | **0.37 / -1.00, met** | | model |
| missing_codes: model (none, tt and ss_cold) | 2 | 7 | | model |
| ctrl_bench, ctrl_coverage, ctrl_reset | **0 failures, 256 codes, 0 unknown: met** | | | RTL, Icarus |
| flow_*: setup / hold slack slow, fast; route violations (5 % derate) | **487.5 / 0.569 ns, 488.8 / 0.097 ns, 0: met** | | | routed, OpenROAD |
| transfer_step (own row): first code after a pH step to the far end (at most 3 LSB) | 4 LSB | 9 LSB | **3 LSB** | extracted stages |
| ctrl_replay (own row): transfer runs' digits replayed into cph_ctrl, codes that differ from the extraction | **0, met** | **0, met** | **0, met** | RTL on extracted-stage waveforms |
| clock gaps (own rows, 5 .. 15 ns) | **9.33 ns, met** | **13.03 ns, met** | **7.17 ns, met** | schematic |
| isq_ratio_lo / hi (own rows, 4 within 0.5 %) | **3.9998 / 3.9998, met** | **3.9995 / 3.9997, met** | **3.9999 / 3.9999, met** | extracted |
| isq_ratio_lo / hi_sigma (own rows, 30 samples, at most 0.25 %) | **0.238 / 0.118 %, met** | | | extracted |
| isq_dnl_max / min / missing (own rows, 30 samples: sampled Isq ratios in the model) | **+0.144 / -0.142 LSB, 0, met** | | | model |
| square_step (own row, at most 1.5 %) | 2.85 % | 4.56 % | 2.43 % | extracted |
| stage_settle (cph_stage, at most 0.3 %) | **0.215 %, met** | 0.584 % | **0.276 %, met** (ff_hot_rhigh **0.257 %, met**) | extracted stage |
| stage_digits (cph_stage): how far a captured digit's residue leaves 100 nA .. 1.6 uA (x IB/400 nA), inputs 100 .. 900 nA (0 %) | **0 %, met** (outputs settled 372 ns before capture) | **0 %, met** (291 ns) | **0 %, met** (363 ns; ff_hot_rhigh **0 %, met**, 334 ns) | extracted stage, real bias and clock generator |
| stage_power (cph_stage, at most 33 uW, tt) | **29.5 uW, met** | | | extracted stage |
| drawn stage: DRC (Magic, KLayout), LVS (netgen), extraction | **clean, match** (cph_stage 289 devices, and its four drawn cells) | | | layout |
| transfer_2msps (stretch: 2 MS/s at tt, 3 LSB) | **2.67 LSB, met** | | | extracted stages |
| transfer_2lsb (stretch: transfer within 2 LSB) | **2 LSB** | 2.5 LSB | **2 LSB** | extracted stages |

Code figures come from noiseless transient runs: random noise is not included and has not been
estimated. Codes converted soon after power-up are wrong while the Isq arrays' diode nodes settle;
the time to the first valid code has not been measured.

Planted faults, all caught in run CI: an Isq unit wired to the wrong leg (isq_ratio_lo), a D1 unit of
the Isq array wired to IREF (the model's dnl_max), the control reading a digit pair as binary
(ctrl_bench), and a gate landing too close in the layout script (DRC).

CI (run CI above): 118 tests pass; `signoff run` gives SIGNOFF OPEN on signoff/cadphlog.toml (27
of 34 spec items passed; every miss is on signoff/pending) and SIGNOFF OPEN on signoff/cph_stage.toml
(DRC, LVS, extraction, stage_digits, stage_power and the layout fault passed; stage_settle open at
ss_cold only). Every pH run settles at every corner; a pH run takes 359 to 487 s on one thread with
the machine full. The whole of CI took 2810 s (the plan's aim is 30 minutes, DR13).

The drawn stage's captured digits stay within the redundancy (IL in 200 .. 400 nA, IH in
400 .. 800 nA) for inputs far from the thresholds at every corner and at ff_hot_rhigh (stage_digits);
with the same extracted stages the whole channel at ff_hot_rhigh converts pH 4 to 10 within 1 LSB
after the two-point correction, and at tt pH 4.25, 4.5, 4.75 and 5.5 lie within 1 LSB of the line
(by hand, docs/design-notes.md and docs/review.md).

What is open and why is in signoff/pending; in short: the drawn comparator now decides in 64 to
219 ns at tt once its gain nodes are drawn short, but not within 100 ns and not at +1 % at ss_cold;
the squarer misses its law and matching; the redrawn copier settles the stage at tt and ff_hot but
its held error still depends on the level (DR7). Across a threshold the two residues differ from
4:1 by about 4 % (square_step, DR7), so the channel is fragile: the readout's third cut and a
faster squarer cascode (each better on its own row) made two pH runs refuse in a CI run and were
taken out again. transfer_step misses at ss_cold (9 LSB: the readout's 6 -> 10 step) and tt (4).
The model with the extracted
blocks' parameters still loses codes (missing_codes). Design notes:
[channel](docs/design-notes.md), [front end](docs/design-notes-frontend.md),
[signal path](docs/design-notes-signal.md), [decision](docs/design-notes-decide.md),
[layout](docs/design-notes-layout.md), [model](docs/design-notes-model.md),
[control](docs/design-notes-ctrl.md), [flow](docs/design-notes-flow.md);
[failures](docs/failures.md); [design review](docs/review.md).

## Tools the project needs

ngspice 45, Magic (the kit's device generators and extraction), netgen and KLayout (LVS and DRC,
through signoff), the sky130A kit under `PDK_ROOT`, the kit's stock OpenROAD flow (ORFS under
`FLOW_HOME`, with openroad and yosys) for the conversion control (`make flow`), Icarus Verilog (iverilog, vvp: the model, the control benches, the replay), Python 3 with numpy (and gdstk, matplotlib
and pytest, which `.ci/run` installs with pip), and **signoff**, the project's sign-off tool: it runs
the benches at the corners of the locked limits (`signoff/cadphlog.limits.toml`, included by
`signoff/cadphlog.toml`) and judges every figure; `signoff/cph_stage.toml` checks the drawn stage. Only a run that ends in **SIGNOFF PASS** is
signed off; while any row or part stands in `signoff/pending`, the verdict is at best SIGNOFF OPEN.

## Two commands

    make channel     # the whole channel at typical: seven transistor-level runs, pH 4 to 10,
                     # in parallel; prints a table of pH against code, err_lsb and power_uw
    make test        # the tests: python3 -m pytest -q tests
    make flow        # cph_ctrl through the stock OpenROAD flow at slow and fast (build/flow)
    make plots       # the datasheet's plots from the last sign-off run

`make tables` builds the gm/ID tables (build/tables/) the size comments cite; `make layout` draws
the stage and its cells into build/gds/; `.ci/run` does
everything CI does (install, tables, tests, `signoff run` on each configuration, the pending list).

## Layout of the repository

cells/ (one subcircuit a file), layout/ (the drawing script), models/ (ISFET, REFET bench models), benches/ (ngspice decks),
rtl/ (cph_ctrl, the pipeline model), tb/ (Icarus benches), flow/ (the OpenROAD flow script),
python/cadphlog/ (code extraction, linearity, power, tables, the transfer, dnl, ctrl and replay
benches, the model's block runs), tests/ (pytest, cases/, faults/), signoff/ (configurations,
locked limits copy, pending), docs/ (datasheet, notes, plots).
