"""The datasheet's table of rows from one sign-off run: least, typical (tt) and greatest figure of each row.

    python3 docs/datasheet_table.py [--config signoff/cadphlog.toml ...] [--values build/signoff/cadphlog/spec/values.csv ...]

Rows come from each configuration and the files it includes; figures from signoff's values.csv of
the same configuration (row, where, value, unit, netlist). A row with no figure says so. The netlist
column is the project's own word for the bench (signoff's column says "schematic" wherever any cell
of a bench is a schematic). A missing or garbled file fails (exit 1).
"""
import argparse
import csv
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
NETLIST = {
    "transfer": "extracted stages", "transfer2": "extracted stages", "rejection": "extracted stages",
    "decide": "extracted", "offset": "extracted", "square": "extracted", "isq": "extracted",
    "stage": "extracted", "stage_digits": "extracted stage (bias, clock generator schematic)",
    "clamp": "schematic", "startup": "schematic", "clkgen": "schematic",
    "dnl": "model", "ctrl": "RTL, Icarus", "flow": "routed, OpenROAD",
}
MODEL_ROWS = {"isq_dnl_max", "isq_dnl_min", "isq_missing_codes", "model_agreement"}


class TableError(Exception):
    pass


def rows_of(config):
    """[row dict] of a configuration and the files it includes, in order."""
    path = ROOT / config if not Path(config).is_absolute() else Path(config)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as err:
        raise TableError(f"{config}: {err}") from None
    rows = rows_of(data["include"]) if "include" in data else []
    return rows + list(data.get("spec", []))


def read_values(path):
    """{row: [(where, value)]} from values.csv."""
    try:
        with open(path, newline="") as stream:
            table = list(csv.DictReader(stream))
    except OSError as err:
        raise TableError(f"{path}: {err}") from None
    if not table or not {"row", "where", "value"} <= set(table[0]):
        raise TableError(f"{path}: needs the columns row, where, value")
    out = {}
    for n, line in enumerate(table, 2):
        try:
            value = float(line["value"])
        except (TypeError, ValueError):
            raise TableError(f"{path} line {n}: value {line['value']!r} is not a number") from None
        out.setdefault(line["row"], []).append((line["where"], value))
    return out


def limit_words(row):
    lo, hi = row.get("min"), row.get("max")
    if lo is not None and hi is not None:
        return f"{lo:g} .. {hi:g}"
    return f">= {lo:g}" if lo is not None else f"<= {hi:g}"


def holds(row, value):
    return (row.get("min") is None or value >= row["min"]) and (row.get("max") is None or value <= row["max"])


def line_of(row, figures):
    """One markdown line: name, what, limit, least, tt, greatest, unit, netlist, status."""
    name, unit = row["name"], row.get("unit", "")
    bench = row["figure"].split(".")[0]
    netlist = "model" if name in MODEL_ROWS and bench != "transfer" else NETLIST.get(bench, "?")
    if name == "model_agreement":
        netlist = "model against extracted stages"
    if not figures:
        least = typ = greatest = ""
        status = "no figure"
    else:
        values = [v for _, v in figures]
        typical = [v for where, v in figures if where.split()[0] == "tt"]
        least, greatest = f"{min(values):.4g}", f"{max(values):.4g}"
        typ = f"{typical[0]:.4g}" if len(typical) == 1 else ""
        status = "met" if all(holds(row, v) for v in values) else "missed"
    if row.get("stretch"):
        status += " (stretch)"
    return f"| {name} | {row.get('about', '')} | {limit_words(row)} | {least} | {typ} | {greatest} | {unit} | {netlist} | {status} |"


def table(configs, values_files):
    head = ["| Row | What | Limit | Least | Typ (tt) | Greatest | Unit | Netlist | Status |",
            "|---|---|---|---|---|---|---|---|---|"]
    lines = []
    for config, values_file in zip(configs, values_files):
        figures = read_values(values_file)
        for row in rows_of(config):
            lines.append(line_of(row, figures.get(row["name"], [])))
    return "\n".join(head + lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--config", nargs="+", default=["signoff/cadphlog.toml", "signoff/cph_stage.toml"])
    parser.add_argument("--values", nargs="+",
                        default=["build/signoff/cadphlog/spec/values.csv", "build/signoff/cph_stage/spec/values.csv"])
    args = parser.parse_args(argv)
    if len(args.config) != len(args.values):
        print("one values.csv a configuration")
        return 1
    try:
        print(table(args.config, args.values))
    except TableError as err:
        print(f"no table: {err}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
