import importlib.util
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASE = Path(__file__).parent / "cases" / "plots" / "spec"

spec = importlib.util.spec_from_file_location("plots", ROOT / "docs" / "plots.py")
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)

PNG = b"\x89PNG\r\n\x1a\n"


def run_copy(tmp_path):
    run = tmp_path / "spec"
    shutil.copytree(CASE, run)
    return run


def test_transfer_and_dnl_made(tmp_path, capsys):
    out = tmp_path / "out"
    out.mkdir()
    assert plots.main(["--run", str(CASE), "--out", str(out), "--plot", "transfer", "--plot", "dnl"]) == 0
    for name in ("transfer.png", "dnl.png"):
        data = (out / name).read_bytes()
        assert data[:8] == PNG and len(data) > 10000
    said = capsys.readouterr().out
    assert "left out: ff_hot (the transfer bench printed no codes" in said


def test_codes_and_errors_known():
    codes = plots.read_codes(CASE / "transfer" / "ss_cold" / "command.log")
    assert codes == {4: 40, 5: 70, 6: 100, 7: 132, 8: 160, 9: 190, 10: 220}
    # line 40 + 30 (pH - 4): the code at pH 7 is 2 above it, every other on it
    assert [(ph, round(e, 6)) for ph, e in plots.errors(codes)] == [(4, 0), (5, 0), (6, 0), (7, 2), (8, 0), (9, 0), (10, 0)]
    assert plots.read_codes(CASE / "transfer" / "ff_hot" / "command.log") == {}


def test_netlist_words():
    values = plots.read_values(CASE / "values.csv")
    assert plots.netlist_of(values, ("transfer",), "ss_cold") == "extracted"
    assert plots.netlist_of(values, ("transfer",), "tt").startswith("schematic")
    assert plots.netlist_of(values, ("transfer",), "ff_hot") == "netlist not in values.csv"
    assert plots.run_label(CASE / "values.csv").startswith(f"run {CASE / 'values.csv'}, ")


def test_missing_column_fails(tmp_path, capsys):
    run = run_copy(tmp_path)
    text = (run / "values.csv").read_text().splitlines()
    (run / "values.csv").write_text("\n".join(",".join(line.split(",")[:4]) for line in text) + "\n")
    assert plots.main(["--run", str(run), "--out", str(tmp_path)]) == 1
    assert "no column netlist" in capsys.readouterr().out
    assert not (tmp_path / "transfer.png").exists()


def test_missing_values_fails(tmp_path):
    run = run_copy(tmp_path)
    (run / "values.csv").unlink()
    assert plots.main(["--run", str(run), "--out", str(tmp_path)]) == 1


def test_missing_code_fails(tmp_path, capsys):
    run = run_copy(tmp_path)
    log = run / "transfer" / "tt" / "command.log"
    log.write_text(log.read_text().replace("code_ph7 = 133\n", ""))
    assert plots.main(["--run", str(run), "--out", str(tmp_path)]) == 1
    assert "transfer plot failed" in capsys.readouterr().out


def test_garbled_value_fails(tmp_path):
    run = run_copy(tmp_path)
    csv = run / "values.csv"
    csv.write_text(csv.read_text().replace("247.4", "n/a"))
    assert plots.main(["--run", str(run), "--out", str(tmp_path)]) == 1


def test_absent_dnl_fails_only_when_asked(tmp_path, capsys):
    run = run_copy(tmp_path)
    shutil.rmtree(run / "dnl")
    assert plots.main(["--run", str(run), "--out", str(tmp_path)]) == 0
    assert "dnl plot not made: no DNL a code" in capsys.readouterr().out
    assert (tmp_path / "transfer.png").exists()
    assert plots.main(["--run", str(run), "--out", str(tmp_path), "--plot", "dnl"]) == 1


def test_garbled_dnl_fails(tmp_path):
    run = run_copy(tmp_path)
    (run / "dnl" / "tt" / "dnl.csv").write_text("code,dnl\n1,0.1\n")
    assert plots.main(["--run", str(run), "--out", str(tmp_path)]) == 1


def test_refused_runs_plotted_without_their_codes(tmp_path, capsys):
    run = run_copy(tmp_path)
    log = run / "transfer" / "tt" / "command.log"
    text = log.read_text().replace("code_ph4 = ", "# was ").replace("code_ph5 = ", "# was ")
    log.write_text(text + "# pH 4 refused: the last 4 codes spread over [53, 55]\n# pH 5 refused: x\n")
    assert plots.read_codes(log).keys() == {6, 7, 8, 9, 10}
    assert plots.main(["--run", str(run), "--out", str(tmp_path), "--plot", "transfer"]) == 0
    assert (tmp_path / "transfer.png").is_file()
