"""Figures of cph_ctrl after the stock OpenROAD flow, read from the flow's own reports.

python3 -m cadphlog.flow WORK [DESIGN] prints setup and hold slack at the slow and fast corners and
the detailed router's violation count as `name = number`, and the size and power as comments.
A missing or unreadable report is an error (exit 1).
"""
import json
import re
import sys
from pathlib import Path

PLATFORM = "sky130hd"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
DIGITS = ("digits_setup", "digits_hold")  # paths from the digit inputs d[*] alone

SECTION = re.compile(r"^==== corner (\S+) (setup|hold|digits_setup|digits_hold)\s*$", re.M)
SLACK = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$", re.M)
CORNER_LINE = re.compile(r"^Corner: (\S+)\s*$", re.M)
VIOLATION = re.compile(r"^\s*violation type:", re.M)
POWER_CORNER = re.compile(r"^Corner: (\S+)\s*$")
POWER_TOTAL = re.compile(r"^Total\s+\S+\s+\S+\s+\S+\s+(\S+)\s")


class FlowReportError(Exception):
    pass


def corner_slacks(text):
    """{(corner, check): worst slack in ns} from the per-corner report (flow/corners.tcl)."""
    marks = list(SECTION.finditer(text))
    found = {}
    for i, mark in enumerate(marks):
        corner, check = mark.group(1), mark.group(2)
        body = text[mark.end(): marks[i + 1].start() if i + 1 < len(marks) else len(text)]
        slacks = []
        for m in SLACK.finditer(body):
            value = float(m.group(1))
            if (value < 0) != (m.group(2) == "VIOLATED"):
                raise FlowReportError(f"{corner} {check}: slack {value} marked {m.group(2)}")
            slacks.append(value)
        if not slacks:
            raise FlowReportError(f"{corner} {check}: no slack line")
        others = {c for c in CORNER_LINE.findall(body) if c != corner}
        if others:
            raise FlowReportError(f"{corner} {check}: paths of corner {sorted(others)}")
        if (corner, check) in found:
            raise FlowReportError(f"{corner} {check}: reported twice")
        found[(corner, check)] = min(slacks)
    missing = [f"{c} {k}" for c in CORNERS for k in CHECKS + DIGITS if (c, k) not in found]
    if missing:
        raise FlowReportError(f"no section for {', '.join(missing)}")
    return found


def route_violations(drc_text, metrics):
    """Detailed-route DRC count: the router's metric, which must agree with its report's entries."""
    key = "detailedroute__route__drc_errors"
    if key not in metrics:
        raise FlowReportError(f"route metrics lack {key}")
    count = metrics[key]
    if not isinstance(count, int) or isinstance(count, bool) or count < 0:
        raise FlowReportError(f"{key} is {count!r}")
    listed = len(VIOLATION.findall(drc_text))
    if listed != count:
        raise FlowReportError(f"{key} {count} against {listed} entries in the DRC report")
    return count


def corner_power(finish_text):
    """{corner: total power in W} from the final report's report_power tables."""
    power, corner = {}, None
    for line in finish_text.splitlines():
        m = POWER_CORNER.match(line)
        if m:
            corner = m.group(1)
            continue
        m = POWER_TOTAL.match(line)
        if m and corner is not None:
            power[corner] = float(m.group(1))
            corner = None
    missing = [c for c in CORNERS if c not in power]
    if missing:
        raise FlowReportError(f"no power table for {', '.join(missing)}")
    return power


def size(metrics):
    keys = {"cells": "finish__design__instance__count__stdcell",
            "taps": "finish__design__instance__count__class:tap_cell",
            "area_um2": "finish__design__instance__area__stdcell",
            "core_um2": "finish__design__core__area"}
    missing = [k for k in keys.values() if k not in metrics]
    if missing:
        raise FlowReportError(f"final metrics lack {', '.join(missing)}")
    return {name: metrics[key] for name, key in keys.items()}


def read_json(path):
    try:
        return json.loads(Path(path).read_text())
    except (OSError, ValueError) as err:
        raise FlowReportError(f"{path}: {err}") from err


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as err:
        raise FlowReportError(f"{path}: {err}") from err


def figures(work, design="cph_ctrl", variant="base"):
    reports = Path(work, "reports", PLATFORM, design, variant)
    logs = Path(work, "logs", PLATFORM, design, variant)
    slack = corner_slacks(read_text(reports / "6_corners.rpt"))
    drc = route_violations(read_text(reports / "5_route_drc.rpt"), read_json(logs / "5_2_route.json"))
    power = corner_power(read_text(reports / "6_finish.rpt"))
    return slack, drc, power, size(read_json(logs / "6_report.json"))


def main(argv):
    if len(argv) not in (1, 2):
        print("usage: python3 -m cadphlog.flow WORK [DESIGN]", file=sys.stderr)
        return 2
    try:
        slack, drc, power, sz = figures(*argv)
    except FlowReportError as err:
        print(f"flow report error: {err}")
        return 1
    for corner in CORNERS:
        for check in CHECKS:
            print(f"{check}_slack_{corner}_ns = {slack[(corner, check)]:.4f}")
    print(f"route_violations = {drc}")
    for corner in CORNERS:
        print(f"# digit inputs d[*] alone, {corner}: setup slack {slack[(corner, 'digits_setup')]:.4f} ns, "
              f"hold slack {slack[(corner, 'digits_hold')]:.4f} ns")
    print(f"# cells {sz['cells']} (of them {sz['taps']} tap cells), area {sz['area_um2']:.0f} um^2, "
          f"core {sz['core_um2']:.0f} um^2")
    for corner in CORNERS:
        print(f"# power {corner} {power[corner] * 1e6:.2f} uW (the flow's report_power, default activity)")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
