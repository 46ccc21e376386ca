# cph_ctrl through the kit's stock OpenROAD flow

`bash flow/run.sh` (or `make flow`) runs the stock flow ($FLOW_HOME, ORFS, platform sky130hd) on
rtl/cph_ctrl.sv out of tree in build/flow, on two threads, and prints the figures of the rows
flow_setup_slow, flow_hold_slow, flow_setup_fast, flow_hold_fast and flow_violations as
`name = number`, with the digit inputs' own slack, the cell count, area and power as comments. It
is the command bench `flow` of signoff/cadphlog.toml (no corners of its own: the flow times its slow
and fast Liberty in one run).

| File | What |
|---|---|
| flow/config.mk | the design for ORFS: the RTL through the slang front end, CORNERS = slow fast with their Liberty, HOLD_SLACK_MARGIN 0.1 ns, CORE_UTILIZATION 30, the hook below |
| flow/constraint.sdc | clock, 5 % derate, port delays (below) |
| flow/corners.tcl | POST_FINAL_REPORT_TCL: after the flow's own final report and extraction, the worst paths of each corner alone, setup and hold, of the whole block and of the digit inputs alone, into reports/.../6_corners.rpt |
| python/cadphlog/flow.py | reads the figures from the flow's reports (tests/test_flow.py) |

Each figure comes from a report that the flow writes, and a report that is missing or can't be read
stops the script with exit status 1:
- slack: 6_corners.rpt (`report_checks -scenes CORNER`, every path group, the worst taken);
- route_violations: the detailed router's `detailedroute__route__drc_errors` in logs/.../5_2_route.json,
  which must agree with the count of entries in reports/.../5_route_drc.rpt;
- power: the two `report_power` tables of 6_finish.rpt; cells and area: logs/.../6_report.json.

## Corners and derate

The specification's logic corners are ss 1.62 V 0 C and ff 1.98 V 70 C. The kit has no Liberty at
those points, so the flow takes the nearest ones outside them: slow = sky130_fd_sc_hd__ss_n40C_1v60,
fast = sky130_fd_sc_hd__ff_n40C_1v95. Among the kit's ss 1.60 V views the -40 C one is the slower
(a flop-inverter-NAND-buffer-flop path: 0.839 ns against 0.819 ns at 100 C), and among its ff
1.95 V views the -40 C one the faster (0.263 ns against 0.274 ns), by OpenSTA on the kit's Liberty
(run L1, by hand, 04:00 UTC). The fast view is 30 mV below 1.98 V but 110 C colder than 70 C; the
kit has no view at 1.98 V to compare (not measured), and the hold repair keeps 0.1 ns of margin on
the short paths, whose delay is under 0.5 ns.

The 5 % derate is in the SDC (`set_timing_derate -early 0.95` and `-late 1.05`, cell and net
delays), so the flow repairs against it, and 6_final.sdc keeps it. Checked on the final database of
run F2 (04:12 UTC, the same slacks as F3), by hand: with the derate set to 1 the fast hold slack
grows from 0.0967 to 0.1142 ns and the slow recovery slack from 487.464 to 487.655 ns, so the
derate is applied.

`signoff help closing` asks for SKIP_CTS_REPAIR_TIMING = 1 and the SDC sourced again in POST_CTS_TCL
when port budgets count from the tree's mean arrival (at_mean_arrival). Here the port delays are
plain `-clock clk` delays from the clock port, which is where the bench clock also enters the clock
generator, so the flow's own repair after the tree sees the same constraints: not needed.

## Constraints

Clock: 1000 ns (1 MS/s). Uncertainty 0.5 ns for setup (the bench clock's edge-to-edge jitter), 0.1 ns
for hold (the tree's skew beyond the derate; jitter does not enter a same-edge hold check).

Digits. Stage k's digits come from kit dfxtp_1 flip-flops clocked by SMPB (cells/cph_stage.spice),
so odd stages' digits change after CLK falls (PH1B rises) and even stages' after CLK rises (PH2B
rises), each by the clock generator's delay plus the flip-flop's clock-to-Q. benches/digit_delay.sp
(`make digit-delay CORNER=...`: the clock generator cph_clkgen, schematic, 100 fF a phase output as
in benches/clkgen.sp, bench clock through 1 kohm; a dfxtp_1 on each SMPB, its Q loaded by 5 fF, the
stage's own gates, or by 50 fF, with a 200 um run to the control) gives, from the CLK edge at the
control's clock pin to Q at half supply, both Q directions (run D1, 2026-12-23 04:00 to 04:04 UTC, schematic):

| Corner | odd (after CLK falls), 5 fF / 50 fF | even (after CLK rises), 5 fF / 50 fF |
|---|---|---|
| tt | 0.966 / 1.341 ns | 0.923 / 1.298 ns |
| ss_cold | 1.617 / 2.247 ns | 1.599 / 2.229 ns |
| ff_hot | 0.724 / 1.035 ns | 0.681 / 0.992 ns |

The SDC takes min 0.6 ns (below the least, 0.68 ns) and max 2.5 ns (above the most, 2.25 ns): odd
stages' bits (d[0], d[1], d[4], d[5], ... in the netlist, which flattens d[8:1][1:0] to d[15:0])
against the falling edge, even stages' against the rising edge; driving cell dfxtp_1. cph_ctrl
reads odd stages on the rising edge and even stages on the falling edge, so each digit is read half
a period after it changes and half a period before it changes again: the digit inputs alone keep
about 497 ns of setup slack and 500 ns of hold slack at both corners (DR8: the control no longer
reads a digit on the edge that changes it).

rst_n: asserted at any time, released by the chip's reset synchroniser on clk's rising edge, so
its release is timed (min 0, max 10 ns after the rising edge: recovery and removal on both edges).
Outputs: code and valid go to a reader on clk's next rising edge; output delay max 100 ns (its
route and setup), min 0 (a reader whose hold time is at most zero); 20 fF load.

## Results

Run F3: `bash flow/run.sh` in the work tree, 2026-12-23 04:21 to 04:23 UTC (about 2 minutes on two
threads; the flow's own routed and extracted netlist). Run S-F: `signoff sim signoff/cadphlog.toml
flow`, 04:24:42 to 04:26:12 UTC, the same figures, every flow row met.

| Figure | slow (ss 1.60 V -40 C) | fast (ff 1.95 V -40 C) |
|---|---|---|
| setup slack, worst path (rst_n recovery at a falling-edge flop) | 487.46 ns | 488.77 ns |
| hold slack, worst path (flop to flop in the alignment line) | 0.569 ns | 0.097 ns |
| digit inputs alone: setup / hold slack | 496.84 / 499.89 ns | 497.03 / 500.29 ns |
| power (the flow's report_power, its default switching activity) | 5.15 uW | 7.70 uW |

Detailed route: 0 violations in every run (the router's first pass left 16 to 35, which the next one
or two passes cleared; the count of the passes varies from run to run on two threads, the slacks do
not); 0 antenna violations (global route); no slew, capacitance or fanout violation. 273 cells
(96 of them tap cells), 3039 um^2 of cells in a 6907 um^2 core. The worst hold path is a register
of the alignment line feeding the next one directly (0.19 ns clock-to-Q at ff), held at the repair
margin.

At 2 MS/s (period 500 ns) nothing else changes: the control's longest path is a few ns, the digit
delays do not scale with the period, and each digit's window halves to 250 ns. Run F2M (the same
flow with the SDC's period set to 500 ns, by hand, 04:19 UTC): setup slack 237.46 / 238.77 ns, hold
0.569 / 0.097 ns, 0 violations, the same 273 cells, power 10.3 / 15.4 uW.

## The datasheet's plots

`python3 docs/plots.py` (or `make plots`) after a sign-off run makes docs/transfer.png (code against
pH at each corner, with the error after the two-point correction below it) and docs/dnl.png (DNL
against code at tt and ss_cold). signoff's spec/values.csv holds only the rows' figures (row,
where, value, unit, netlist), so the codes are read from the transfer bench's own output in the same
run (spec/transfer/CORNER/command.log, `code_ph4 = ...`), and the DNL a code from
spec/dnl/CORNER/dnl.csv (columns code, dnl_lsb), which the dnl bench must write in its run folder.
Each figure names the run (values.csv and its date) and the netlist from values.csv's netlist
column ("schematic" when some block has no layout; "configured" is the extracted netlists of the
drawn cells). A corner whose transfer runs failed prints no codes and is left out, and said so.
