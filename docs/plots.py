"""The datasheet's plots from one sign-off run: the transfer curve and, where the run has it, DNL.

    python3 docs/plots.py [--run build/signoff/cadphlog/spec] [--out docs] [--plot transfer --plot dnl]

The run folder holds signoff's values.csv (row, where, value, unit, netlist), the transfer bench's
printed codes (transfer/CORNER/command.log: code_ph4 .. code_ph10) and the dnl bench's DNL a code
(dnl/CORNER/dnl.csv: code, dnl_lsb). Each figure names the run (values.csv and its date) and its
netlist. A plot the run has no data for is named with its reason, and fails (exit 1) only when named
with --plot; a missing or garbled values.csv, or a garbled log or table, always fails.
"""
import argparse
import csv
import re
import sys
from datetime import datetime, timezone
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))
from cadphlog.linearity import two_point_error  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
DNL_CORNERS = ("tt", "ss_cold")
PH = tuple(range(4, 11))
COLUMNS = ("row", "where", "value", "unit", "netlist")
CODE = re.compile(r"^code_ph(\d+) = (-?\d+)\s*$", re.M)
REFUSED = re.compile(r"^# pH (\d+) refused: ", re.M)
# the project's own words: signoff's netlist column says "schematic" for a bench where any listed
# cell is a schematic, though the stages in these runs are extracted
TRANSFER_NETLIST = "extracted stages (bias, readout, clock generator schematic)"
DNL_NETLIST = "model (blocks extracted, bias schematic)"
NETLIST = {"schematic": "schematic (some blocks have no layout)", "configured": "extracted", "layout": "extracted"}


class PlotError(Exception):
    """An input that is there but can't be read."""


class NoData(PlotError):
    """The run has no data for a plot."""


def read_values(path):
    """[{row, where, value, unit, netlist}] of signoff's values.csv."""
    try:
        with open(path, newline="") as stream:
            table = list(csv.DictReader(stream))
            header = tuple(table[0].keys()) if table else None
    except OSError as err:
        raise PlotError(f"{path}: {err}") from err
    if header is None:
        raise PlotError(f"{path}: no rows")
    missing = [c for c in COLUMNS if c not in header]
    if missing:
        raise PlotError(f"{path}: no column {', '.join(missing)}")
    for n, row in enumerate(table, 2):
        try:
            row["value"] = float(row["value"])
        except (TypeError, ValueError):
            raise PlotError(f"{path} line {n}: value {row['value']!r} is not a number") from None
    return table


def run_label(values_path):
    when = datetime.fromtimestamp(Path(values_path).stat().st_mtime, timezone.utc)
    return f"run {values_path}, {when:%Y-%m-%d %H:%M} UTC"


def netlist_of(values, rows, corner):
    """The netlist words of the first of rows that has a value at corner."""
    for name in rows:
        for row in values:
            if row["row"] == name and row["where"] == corner:
                return NETLIST.get(row["netlist"], row["netlist"])
    return "netlist not in values.csv"


def error_of(values, rows, corner):
    for name in rows:
        for row in values:
            if row["row"] == name and row["where"] == corner:
                return row["value"]
    return None


def read_codes(log):
    """{pH: code} printed by the transfer bench: every pH 4 .. 10 but those it names refused, or none."""
    codes = {}
    for m in CODE.finditer(Path(log).read_text()):
        ph, code = int(m.group(1)), int(m.group(2))
        if ph in codes:
            raise PlotError(f"{log}: code_ph{ph} printed twice")
        if not 0 <= code <= 255:
            raise PlotError(f"{log}: code_ph{ph} = {code} is not a code")
        codes[ph] = code
    refused = {int(m.group(1)) for m in REFUSED.finditer(Path(log).read_text())}
    missing = [ph for ph in PH if ph not in codes and ph not in refused]
    if codes and missing:
        raise PlotError(f"{log}: no code_ph{', code_ph'.join(map(str, missing))}")
    return codes


def errors(codes):
    """[(pH, code error in LSB after the two-point correction from the pH 4 and 10 codes)]."""
    return two_point_error([(ph, codes[ph]) for ph in PH if ph in codes])[2]


def transfer(run, values, label, out):
    curves, skipped = {}, []
    for corner in CORNERS:
        log = run / "transfer" / corner / "command.log"
        if not log.is_file():
            skipped.append(f"{corner} (no {log})")
            continue
        codes = read_codes(log)
        if not codes:
            skipped.append(f"{corner} (the transfer bench printed no codes: a run failed)")
            continue
        curves[corner] = codes
    if not curves:
        raise NoData("no corner has codes: " + "; ".join(skipped))
    fig, (ax, ax_err) = plt.subplots(2, 1, figsize=(6, 5.6), dpi=100, sharex=True,
                                     gridspec_kw={"height_ratios": [3, 2]})
    for corner, codes in curves.items():
        err = error_of(values, ("transfer", "transfer_tt") if corner == "tt" else ("transfer",), corner)
        words = f"{corner}, {TRANSFER_NETLIST}"
        if err is not None:
            words += f", row {err:.2f} LSB"
        shown = [ph for ph in PH if ph in codes]
        if len(shown) < len(PH):
            words += f"; pH {', '.join(str(ph) for ph in PH if ph not in codes)} refused (not settled)"
        line, = ax.plot(shown, [codes[ph] for ph in shown], "o-", ms=4, label=words)
        if PH[0] in codes and PH[-1] in codes:
            points = errors(codes)
            ax_err.plot([ph for ph, _ in points], [e for _, e in points], "o-", ms=4, color=line.get_color())
    for limit in (-3, 3):
        ax_err.axhline(limit, color="k", lw=0.6, ls=":")
    ax.set_ylabel("code")
    ax.set_ylim(0, 255)
    ax.grid(True, lw=0.3)
    ax.legend(fontsize=7, loc="upper left")
    ax.set_title(f"Transfer at 1 MS/s\n{label}", fontsize=8)
    ax_err.set_xlabel("pH")
    ax_err.set_ylabel("error after two-point\ncorrection (LSB)", fontsize=8)
    ax_err.set_ylim(-4, 4)
    ax_err.grid(True, lw=0.3)
    fig.tight_layout()
    fig.savefig(out)
    plt.close(fig)
    return skipped


def read_dnl(path):
    try:
        with open(path, newline="") as stream:
            table = list(csv.DictReader(stream))
    except OSError as err:
        raise PlotError(f"{path}: {err}") from err
    if not table or "code" not in table[0] or "dnl_lsb" not in table[0]:
        raise PlotError(f"{path}: needs the columns code, dnl_lsb")
    try:
        return [(int(r["code"]), float(r["dnl_lsb"])) for r in table]
    except (TypeError, ValueError) as err:
        raise PlotError(f"{path}: {err}") from None


def dnl(run, values, label, out):
    curves, skipped = {}, []
    for corner in DNL_CORNERS:
        path = run / "dnl" / corner / "dnl.csv"
        if path.is_file():
            curves[corner] = read_dnl(path)
        else:
            skipped.append(f"{corner} (no {path})")
    if not curves:
        rows = sorted({r["row"] for r in values if r["row"].startswith("dnl")})
        have = f"values.csv has only {', '.join(rows)}" if rows else "values.csv has no dnl row"
        raise NoData(f"no DNL a code in this run ({'; '.join(skipped)}); {have}")
    fig, ax = plt.subplots(figsize=(6, 3.2), dpi=100)
    for corner, points in curves.items():
        ax.step([c for c, _ in points], [v for _, v in points], where="mid", lw=0.7,
                label=f"{corner}, {DNL_NETLIST}")
    for limit in (-1, 1):
        ax.axhline(limit, color="k", lw=0.6, ls=":")
    ax.set_xlabel("code")
    ax.set_ylabel("DNL (LSB)")
    ax.set_xlim(0, 255)
    ax.grid(True, lw=0.3)
    ax.legend(fontsize=7)
    ax.set_title(f"DNL of the pipeline model (limits +-1 LSB)\n{label}", fontsize=8)
    fig.tight_layout()
    fig.savefig(out)
    plt.close(fig)
    return skipped


PLOTS = {"transfer": transfer, "dnl": dnl}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--run", default="build/signoff/cadphlog/spec", help="the run's spec folder")
    parser.add_argument("--out", default="docs")
    parser.add_argument("--plot", action="append", choices=sorted(PLOTS),
                        help="plots that must be made (default: each that the run has data for)")
    args = parser.parse_args(argv)
    run = Path(args.run)
    try:
        values = read_values(run / "values.csv")
    except PlotError as err:
        print(f"no plot made: {err}")
        return 1
    label = run_label(run / "values.csv")
    status = 0
    for name in args.plot or PLOTS:
        out = Path(args.out) / f"{name}.png"
        try:
            skipped = PLOTS[name](run, values, label, out)
        except NoData as err:
            print(f"{name} plot not made: {err}")
            status |= 1 if args.plot else 0
            continue
        except PlotError as err:
            print(f"{name} plot failed: {err}")
            status = 1
            continue
        print(f"{name} plot: {out}" + (f" (left out: {'; '.join(skipped)})" if skipped else ""))
    return status


if __name__ == "__main__":
    sys.exit(main())
