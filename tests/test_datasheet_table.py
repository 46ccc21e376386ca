import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "docs"))
import datasheet_table as dt  # noqa: E402

CASE = "tests/cases/datasheet"


def cells(text, name):
    line = next(l for l in text.splitlines() if l.startswith(f"| {name} |"))
    return [c.strip() for c in line.strip("|").split("|")]


def test_known_rows_least_typical_greatest_and_status():
    text = dt.table([f"{CASE}/config.toml"], [f"{CASE}/values.csv"])
    gain = cells(text, "gain")
    assert gain[2:] == [">= 50", "48", "60", "70", "dB", "?", "missed"]
    delay = cells(text, "delay")
    assert delay[3:6] == ["40", "40", "120"] and delay[-2:] == ["extracted", "missed"]
    assert cells(text, "dnl_max")[-2:] == ["model", "no figure"]


def test_status_in_both_orders():
    row = {"name": "x", "figure": "decide.delay_ns", "max": 100}
    assert dt.line_of(row, [("tt", 40.0), ("ss_cold", 120.0)]).endswith("| missed |")
    assert dt.line_of(row, [("ss_cold", 120.0), ("tt", 40.0)]).endswith("| missed |")
    assert dt.line_of(row, [("ss_cold", 99.0), ("tt", 40.0)]).endswith("| met |")


def test_missing_and_garbled_inputs_fail():
    with pytest.raises(dt.TableError):
        dt.table([f"{CASE}/config.toml"], [f"{CASE}/absent.csv"])
    with pytest.raises(dt.TableError, match="not a number"):
        dt.table([f"{CASE}/config.toml"], [f"{CASE}/garbled.csv"])
    assert dt.main(["--config", f"{CASE}/config.toml", "--values", f"{CASE}/absent.csv"]) == 1
