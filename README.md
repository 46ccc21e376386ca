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
 electrode (10 kohm, 10 pF)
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
   code = floor(sum_k d_k 2^(7-k) + 1/2)   (python/cadphlog today; cph_ctrl in RTL not built yet)
```

## Results

"extracted": the drawn cells (cph_comparator, cph_squarer, cph_copier, cph_isq and the whole
cph_stage, flat) as Magic extracts them, C only; cph_bias, cph_readout and cph_clkgen stay
schematics (hand-written netlists with junction areas and estimated wire loads). Kit models
sky130A, ngspice 45, 1 MS/s. "tt" is typical, 1.8 V, 27 C; "ss_cold" slow, 1.62 V, 0 C, high
R and C; "ff_hot" fast, 1.98 V, 70 C, low R and C. Run S: `signoff run -j 3
signoff/cadphlog.toml` and `signoff run signoff/cph_stage.toml` in the work tree, 2026-12-23
01:16 to 01:43 UTC (SIGNOFF OPEN, every miss on signoff/pending); run CI: the clean-clone CI run
named below, which repeats run S. Schematic figures come from the block notes, by the run they
name.

| Row (limit) | tt | ss_cold | ff_hot | Netlist, run |
|---|---|---|---|---|
| transfer_tt: worst code error after two-point correction, pH 4..10 (at most 3 LSB, tt) | **1.67 LSB, met** | | | extracted stage, S |
| transfer: the same at every corner (at most 3 LSB) | 1.67 LSB | no figure: 3 of 7 runs refused (pH 4, 6, 10 not settled) | no figure: pH 5 not settled (codes 88..90) | extracted stage, S |
| power: supply, worst pH point (at most 360 uW, tt) | **247 uW, met** | (168 uW) | (393 uW) | extracted stage, S |
| rejection: code shift for +-20 mV on the electrode, pH 7 (at most 1 LSB) | **0, met** | **0, met** | **1, met** | extracted stage, S |
| decision: +-1 % of IL and IH within 100 ns | 1000 (one case none within 1 us; others 273..565 ns) | 1000 (two cases none) | 1000 (270..677 ns) | extracted comparator, S; schematic 35..79 ns tt / ff_hot, 226..230 ns ss_cold, with state errors (design-notes-decide.md) |
| offset: mean +-3 sigma within +-8 % (30 samples, tt) | **-4.33 .. +3.69 %, met** | | | extracted comparator, S |
| square: within 3 % of IIN^2/IREF | 4.62 % | 11.30 % | 4.55 % | extracted, S |
| square_mismatch: every one of 30 samples within 3 % (tt) | 3.51 .. 11.16 %, 30 outside | | | extracted, S |
| clamp_pm: clamp phase margin at pH 4, 7, 10 (at least 55 deg) | **84.6 deg min, met** | **met** | **met** (84.6 .. 94.6 over all) | schematic, S |
| startup: reference after a slow ramp, 0 C and 70 C (at least 200 nA) | **met** | **325.9 nA min, met** | **met** (325.9 .. 515.9) | schematic, S |
| clock gaps (own rows, 5 .. 15 ns) | **9.3 ns, met** | **13.03 ns, met** | **7.17 ns, met** | schematic, S |
| transfer_step (own row): first code after a pH step to the far end (at most 3 LSB) | 13 LSB (pH 10 to 4: 66 against 54) | no figure | no figure | extracted stage, S |
| isq_ratio_lo / hi (own rows, 4 within 0.5 %) | **3.9998 / 3.9998, met** | **3.9995 / 3.9997, met** | **met** | extracted, S |
| isq_ratio_lo / hi_sigma (own rows, 30 samples, at most 0.25 %) | **0.238 / 0.118 %, met** | | | extracted, S |
| square_step (own row, at most 1.5 %) | 2.62 % | 5.84 % | 2.49 % | extracted, S |
| stage_settle (cph_stage, at most 0.3 %) | 9.4 % | 14.9 % | 1.1 % | extracted stage, S; schematic 0.095 / 0.028 / 0.230 % |
| stage_power (cph_stage, at most 33 uW, tt) | **31.0 uW, met** | | | extracted stage, S |
| drawn stage: DRC (Magic, KLayout), LVS (netgen) | **clean, match** (cph_stage 290 devices; also cph_isq, cph_comparator, cph_squarer, cph_copier) | | | layout, S |
| model_agreement, dnl_max, dnl_min, missing_codes, ctrl_*, flow_* | not built | | | |

Codes of the extracted channel, pH 4 to 10 (run S): tt 54, 81, 108, 133, 159, 186, 211; ss_cold
(pH 5, 7, 8, 9) 65, 126, 154, 184; ff_hot (pH 4, 6..10) 68, 113, 135, 158, 180, 201. Each pH run
of the transfer bench took 249 to 283 s in run S, 209 to 292 s in CI and 252 to 366 s in a second
clean-clone CI run on the final commit (2026-12-23 03:05 UTC), on one ngspice thread with the KLU
solver, with the other benches sharing the machine: the plan's 300 s a run is not kept every time. The stage as drawn: [docs/cph_stage.png](docs/cph_stage.png)
(made by layout/plot.py from `make layout`; 160 x 524 um).

Planted faults (both caught in run S): an Isq unit wired to the wrong leg (the Isq ratio rows
fail), and a gate landing too close to its stripe in the layout script (DRC fails).

CI: `HOME=$(mktemp -d) bash .ci/run` in a fresh clone of main with the shared folder beside it,
2026-12-23 01:44 to 02:02 UTC, exit 0 in 1073 s: 35 tests passed; `signoff run` SIGNOFF OPEN on
both configurations (cadphlog: 12 of 30 spec items passed, the isq fault caught; cph_stage: DRC,
LVS, extraction, stage_power and the layout fault passed, stage_settle open). Every figure of the
table above came out the same in CI as in run S; its pH runs took 209 to 292 s on one thread.

What is open and why is in signoff/pending; in short: the comparator's decision time, the
squarer's law and matching, and the extracted stage's settling (the drawn stage's wiring adds
25 to 90 fF on the storage, comparator and squarer nodes, which the circuits do not yet absorb),
which also keeps the transfer row from settling at ss_cold and ff_hot and the pH-step row from
meeting; and the parts not built yet (pipeline model and DNL, conversion control and its flow).
Design notes: [channel](docs/design-notes.md), [front end](docs/design-notes-frontend.md),
[signal path](docs/design-notes-signal.md), [decision](docs/design-notes-decide.md),
[layout](docs/design-notes-layout.md); [failures](docs/failures.md); [design review](docs/review.md).

## Tools the project needs

ngspice 45, Magic (the kit's device generators and extraction), netgen and KLayout (LVS and DRC,
through signoff), the sky130A kit under `PDK_ROOT`, Python 3 with numpy (and gdstk, matplotlib
and pytest, which `.ci/run` installs with pip), and **signoff**, the project's sign-off tool: it runs
the benches at the corners of the locked limits (`signoff/cadphlog.limits.toml`, included by
`signoff/cadphlog.toml`) and judges every figure; `signoff/cph_stage.toml` checks the drawn stage. Only a run that ends in **SIGNOFF PASS** is
signed off; while any row or part stands in `signoff/pending`, the verdict is at best SIGNOFF OPEN.

## Two commands

    make channel     # the whole channel at typical: seven transistor-level runs, pH 4 to 10,
                     # in parallel; prints a table of pH against code, err_lsb and power_uw
    make test        # the tests: python3 -m pytest -q tests

`make tables` builds the gm/ID tables (build/tables/) the size comments cite; `make layout` draws
the stage and its cells into build/gds/; `.ci/run` does
everything CI does (install, tables, tests, `signoff run` on each configuration, the pending list).

## Layout of the repository

cells/ (one subcircuit a file), layout/ (the drawing script), models/ (ISFET, REFET bench models), benches/ (ngspice decks),
python/cadphlog/ (code extraction, linearity, power, tables, the transfer bench), tests/ (pytest,
cases/, faults/), signoff/ (configuration, locked limits copy, pending), docs/.
