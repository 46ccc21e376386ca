import subprocess

import pytest

from conftest import ROOT
from cadphlog import ctrl


def test_benches_pass_on_the_rtl(tmp_path):
    values, _ = ctrl.run_bench("cph_ctrl_tb", tmp_path)
    assert values == {"failures": 0, "codes_checked": 256}
    values, _ = ctrl.run_bench("cph_ctrl_reset_tb", tmp_path)
    assert values == {"reset_unknown": 0}


def test_command_prints_every_figure(tmp_path, capsys):
    assert ctrl.main(["--out", str(tmp_path)]) == 0
    out = capsys.readouterr().out.splitlines()
    assert {"failures = 0", "codes_checked = 256", "reset_unknown = 0"} <= set(out)


def patched(tmp_path, patch):
    (tmp_path / "rtl").mkdir()
    (tmp_path / "rtl" / "cph_ctrl.sv").write_text((ROOT / "rtl" / "cph_ctrl.sv").read_text())
    subprocess.run(["patch", "-p1", "-i", str(ROOT / patch)], cwd=tmp_path, check=True, capture_output=True)
    return [tmp_path / "rtl" / "cph_ctrl.sv", ROOT / "rtl" / "cph_pipeline_model.sv"]


def test_planted_fault_caught(tmp_path):
    rtl = patched(tmp_path, "tests/faults/ctrl_pair_as_binary.patch")
    values, _ = ctrl.run_bench("cph_ctrl_tb", tmp_path / "run", rtl)
    assert values["failures"] > 0


@pytest.mark.parametrize("old, new", [
    ("pipe[1][6], pipe[1][5]", "pipe[1][6], pipe[2][5]"),                                  # stage 6 a sample late
    ("assign refused[s] = pair[s][1] & ~pair[s][0];", "assign refused[s] = pair[s][0] & ~pair[s][1];"),  # D0, D1 swapped
    ("assign total = 10'd1 +", "assign total = 10'd0 +"),                                  # rounding down
])
def test_bench_catches_slips(tmp_path, old, new):
    text = (ROOT / "rtl" / "cph_ctrl.sv").read_text()
    assert old in text
    path = tmp_path / "cph_ctrl.sv"
    path.write_text(text.replace(old, new))
    values, _ = ctrl.run_bench("cph_ctrl_tb", tmp_path, [path, ROOT / "rtl" / "cph_pipeline_model.sv"])
    assert values["failures"] > 0


def test_reset_test_catches_an_unreset_register(tmp_path):
    text = (ROOT / "rtl" / "cph_ctrl.sv").read_text()
    path = tmp_path / "cph_ctrl.sv"
    path.write_text(text.replace("      code   <= '0;\n", ""))
    values, _ = ctrl.run_bench("cph_ctrl_reset_tb", tmp_path, [path, ROOT / "rtl" / "cph_pipeline_model.sv"])
    assert values["reset_unknown"] > 0


def test_compile_error_fails(tmp_path):
    path = tmp_path / "cph_ctrl.sv"
    path.write_text((ROOT / "rtl" / "cph_ctrl.sv").read_text().replace("endmodule", ""))
    with pytest.raises(ctrl.BenchError, match="iverilog failed"):
        ctrl.run_bench("cph_ctrl_tb", tmp_path, [path, ROOT / "rtl" / "cph_pipeline_model.sv"])


def test_missing_or_repeated_line_fails():
    with pytest.raises(ctrl.BenchError, match="no line for codes_checked"):
        ctrl.figures_of("failures = 0\n", ["failures", "codes_checked"])
    with pytest.raises(ctrl.BenchError, match="printed twice"):
        ctrl.figures_of("failures = 0\nfailures = 3\n", ["failures"])
    with pytest.raises(ctrl.BenchError, match="no line for failures"):
        ctrl.figures_of("failures = x\n", ["failures"])
    assert ctrl.figures_of("# x\nfailures = 7\ncodes_checked = 256\n", ["failures", "codes_checked"]) == {
        "failures": 7, "codes_checked": 256}
