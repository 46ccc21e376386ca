import sys

import pytest

from conftest import ROOT
from cadphlog import digits, replay, stagerule as sr, waveform
from cadphlog.waveform import WaveformError

sys.path.insert(0, str(ROOT / "tests" / "cases"))
import replay_case  # noqa: E402

VDD = replay_case.VDD
KNOWN = [sr.code_of_digits(sr.ideal_digits(i)) for i in replay_case.CURRENTS]


def clean(tmp_path):
    return waveform.read(replay_case.write(tmp_path / "wave.txt"))


def mutant_rtl(tmp_path, old, new):
    text = (ROOT / "rtl" / "cph_ctrl.sv").read_text()
    assert old in text
    path = tmp_path / "cph_ctrl.sv"
    path.write_text(text.replace(old, new))
    return path


def test_known_codes_give_no_mismatch(tmp_path):
    wave = clean(tmp_path)
    ref = replay.reference(wave, VDD)
    # the replay's reference is digits.codes() read sample by sample
    assert [(n, c) for n, c, _ in ref] == [(n, c) for n, _, c in digits.codes(wave, VDD)]
    assert [c for _, c, _ in ref][: len(KNOWN)] == KNOWN == [24, 128, 229, 84, 179, 250]
    mismatches, unstable, samples, margin, moves = replay.replay(wave, VDD, tmp_path / "r")
    assert (mismatches, unstable, samples, moves) == (0, 0, 7, 0)
    # digits change 3 ns after their capture edge, inside a 20 ns step (crossing at 10 ns), half a
    # period before the control reads them
    assert margin == pytest.approx(490e-9, abs=2e-9)


def test_committed_case_refused_and_unstable(tmp_path):
    # sample 3 carries a refused pair (valid must drop: no mismatch); sample 4 a digit that moves
    # inside its window (no reference code: counted as a mismatch and as unstable)
    wave = waveform.read(ROOT / "tests" / "cases" / "replay_wave.txt")
    ref = replay.reference(wave, VDD)
    assert [why for _, _, why in ref] == ["", "", "", "refused", "unstable", "", ""]
    assert replay.replay(wave, VDD, tmp_path / "r")[:3] == (1, 1, 7)


def test_wrong_read_edge_caught(tmp_path):
    # even stages read on the rising edge, in the middle of their capture
    rtl = mutant_rtl(tmp_path, "always_ff @(negedge clk or negedge rst_n)", "always_ff @(posedge clk or negedge rst_n)")
    assert replay.replay(clean(tmp_path), VDD, tmp_path / "r", rtl)[0] > 0


def test_swapped_bit_order_caught(tmp_path):
    wave = clean(tmp_path)
    edges = digits.clock_edges(wave["time"], wave["clk"], VDD)
    lines = replay.stimulus(wave, VDD)
    for swap in (lambda b: b[::-1],                                              # stage 1 played as stage 8
                 lambda b: "".join(b[i + 1] + b[i] for i in range(0, 16, 2))):   # D0 and D1 swapped
        out = replay.run_ctrl([(t, c, swap(b)) for t, c, b in lines], round(edges[0] / 2 * 1e12), tmp_path / "r")
        assert replay.compare(replay.reference(wave, VDD), out)[0] > 0


def test_unequal_runs_worst_either_order(tmp_path, capsys):
    good = tmp_path / "good"
    bad = tmp_path / "bad"
    good.mkdir()
    bad.mkdir()
    replay_case.write(good / "wave.txt")
    (bad / "wave.txt").write_text((ROOT / "tests" / "cases" / "replay_wave.txt").read_text())
    for order in ([good, bad], [bad, good]):
        assert replay.main([str(p) for p in order] + ["--vdd", str(VDD)]) == 0
        assert capsys.readouterr().out.splitlines()[-1] == "ctrl_replay_mismatches = 1"


def test_truncated_waveform_fails(tmp_path):
    path = replay_case.write(tmp_path / "wave.txt")
    text = path.read_text().splitlines()
    path.write_text("\n".join(text[: len(text) // 5]) + "\n")
    with pytest.raises(WaveformError, match="no complete conversion"):
        replay.run_file(tmp_path, VDD)
    assert replay.main([str(tmp_path), "--vdd", str(VDD)]) == 1


def test_garbled_or_missing_waveform_fails(tmp_path):
    (tmp_path / "wave.txt").write_text((ROOT / "tests" / "cases" / "garbled_waveform.txt").read_text())
    with pytest.raises(WaveformError, match="not a number"):
        replay.run_file(tmp_path, VDD)
    (tmp_path / "wave.txt").write_text((ROOT / "tests" / "cases" / "missing_vector_waveform.txt").read_text())
    with pytest.raises(WaveformError, match="missing vectors"):
        replay.run_file(tmp_path, VDD)
    with pytest.raises(WaveformError, match="no such waveform file"):
        replay.run_file(tmp_path / "nothing", VDD)


def test_garbled_stimulus_fails(tmp_path):
    wave = clean(tmp_path)
    lines = replay.stimulus(wave, VDD)
    for bad in ("01x0", "word"):
        lines[5] = (lines[5][0], lines[5][1], bad)
        with pytest.raises(replay.ReplayError, match="did not play"):
            replay.run_ctrl(lines, 100000, tmp_path / "r")


def test_short_replay_fails(tmp_path):
    wave = clean(tmp_path)
    out = replay.run_ctrl(replay.stimulus(wave, VDD)[:40], 100000, tmp_path / "r")
    with pytest.raises(replay.ReplayError, match="no output for sample"):
        replay.compare(replay.reference(wave, VDD), out)


def test_digit_moving_in_an_incomplete_sample_is_not_read(tmp_path):
    # the run ends before stage 8 reads sample 6; a digit moving in stage 2's window of that sample
    # must not refuse the samples that are complete
    wave = waveform.read(replay_case.write(tmp_path / "w.txt", currents=replay_case.CURRENTS + [300e-9],
                                           glitch=(6, 2), extra_halves=-2))
    assert [c for _, _, c in digits.codes(wave, VDD)] == KNOWN
    assert [c for _, c, _ in replay.reference(wave, VDD)] == KNOWN
