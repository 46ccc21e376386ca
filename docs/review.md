# Design review: each finding and the run that answers it

The first review (DR1 to DR13) was held on the plan by reading and hand calculation; a second
reading of the plan gave three more cases (R2-1 to R2-3). For each, this table names the run or
test that answers it in this project and what it gave. Figures are schematic (hand-written
netlists with junction areas and estimated wire loads, kit models) unless they say otherwise;
"not run yet" gives the reason. Runs named `signoff sim ... BENCH --corner C` were made on
2026-12-22 by that command; the whole-channel figures come from the CI run named in the README.

| ID | Finding | Run or test | Result |
|---|---|---|---|
@ROWS@
