import pytest

import synth
from cadphlog import digits, stagerule as sr, waveform
from cadphlog.waveform import WaveformError

CURRENTS = [130e-9, 400e-9, 1.2e-6, 250e-9, 700e-9]
KNOWN = [sr.code_of_digits(sr.ideal_digits(i)) for i in CURRENTS]


def decode(path):
    return digits.codes(waveform.read(path), synth.VDD)


def test_known_codes_from_waveform(tmp_path):
    found = decode(synth.write(tmp_path / "w.txt", CURRENTS))[: len(CURRENTS)]
    assert [code for _, _, code in found] == KNOWN
    assert [n for n, _, _ in found] == list(range(len(CURRENTS)))
    # floor(256 log16(I / 100 nA)): 24.2, 128.0, 229.4, 84.6, 179.7
    assert KNOWN == [24, 128, 229, 84, 179]


def test_swapped_stages_caught(tmp_path):
    order = [2, 1, 3, 4, 5, 6, 7, 8]
    try:
        codes = [code for _, _, code in decode(synth.write(tmp_path / "w.txt", CURRENTS, stage_order=order))][: len(CURRENTS)]
    except WaveformError:
        return  # refused outright: also caught
    assert codes != KNOWN


def test_swapped_clock_edge_caught(tmp_path):
    # PH1 taken on the falling edge: every digit is read in the wrong half.
    try:
        codes = [code for _, _, code in decode(synth.write(tmp_path / "w.txt", CURRENTS, clk_inverted=True))][: len(CURRENTS)]
    except WaveformError:
        return
    assert codes != KNOWN


def test_settled_code():
    conv = [(0, None, 100), (1, None, 120), (2, None, 121), (3, None, 120), (4, None, 121)]
    assert digits.settled_code(conv) == 121
    with pytest.raises(WaveformError, match="not settled"):
        digits.settled_code([(0, None, 100), (1, None, 120), (2, None, 121), (3, None, 125)])
    with pytest.raises(WaveformError, match="conversions"):
        digits.settled_code(conv[:2])


def test_truncated_waveform_fails(tmp_path):
    path = synth.write(tmp_path / "w.txt", CURRENTS)
    text = path.read_text().splitlines()
    path.write_text("\n".join(text[: len(text) // 8]) + "\n")
    with pytest.raises(WaveformError, match="no complete conversion"):
        decode(path)


def test_cut_line_fails(tmp_path):
    path = synth.write(tmp_path / "w.txt", CURRENTS)
    text = path.read_text().splitlines()
    text[-1] = " ".join(text[-1].split()[:5])
    path.write_text("\n".join(text) + "\n")
    with pytest.raises(WaveformError, match="truncated or garbled"):
        decode(path)


def test_committed_bad_cases_fail():
    from conftest import ROOT
    with pytest.raises(WaveformError, match="not a number"):
        waveform.read(ROOT / "tests/cases/garbled_waveform.txt")
    with pytest.raises(WaveformError, match="missing vectors d1_1"):
        digits.codes(waveform.read(ROOT / "tests/cases/missing_vector_waveform.txt"), 1.8)


def test_missing_file_and_midlevel(tmp_path):
    with pytest.raises(WaveformError, match="no such waveform file"):
        waveform.read(tmp_path / "nothing.txt")
    with pytest.raises(WaveformError, match="neither low nor high"):
        digits.level(0.9, 1.8, "d1_0")


def test_crossings_and_interpolation():
    t = [0.0, 1.0, 2.0, 3.0]
    v = [0.0, 2.0, 0.0, 2.0]
    assert waveform.crossings(t, v, 1.0, True) == [0.5, 2.5]
    assert waveform.crossings(t, v, 1.0, False) == [1.5]
    assert waveform.value_at(t, v, 0.25) == pytest.approx(0.5)
    with pytest.raises(WaveformError):
        waveform.value_at(t, v, 4.0)


def test_refused_apart_from_unreadable():
    # codes that have not settled are a measured refusal; a missing vector is a waveform that can't be read
    with pytest.raises(digits.Refused):
        digits.settled_code([(n, [], c) for n, c in enumerate([100, 103, 101, 100])])
    with pytest.raises(WaveformError) as caught:
        digits.codes({"time": [0.0, 1.0], "clk": [0.0, 1.8]}, 1.8)
    assert not isinstance(caught.value, digits.Refused)


def test_transfer_power_window_known_and_short():
    from cadphlog import transfer
    period, vdd = 1e-6, 1.8
    time = [i * 1e-9 for i in range(16000)]
    clk = [vdd if (t - 0.2e-6) % period < period / 2 and t >= 0.2e-6 else 0.0 for t in time]
    wave = {"time": time, "clk": clk, "i(vdd)": [-100e-6 if t < 8e-6 else -1e-3 for t in time]}
    assert transfer.supply_power(wave, vdd) == pytest.approx(180e-6, rel=1e-3)
    short = {k: v[:6000] for k, v in wave.items()}
    with pytest.raises(WaveformError, match="power window"):
        transfer.supply_power(short, vdd)
