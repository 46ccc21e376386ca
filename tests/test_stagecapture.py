import pytest

from cadphlog import stagecapture as sc
from cadphlog.waveform import WaveformError

VDD = 1.8
PERIOD = 1e-6
T0 = 0.2e-6
IB = 400e-9


def test_known_figures():
    # 190 nA with d = 1: 190^2 / 400 = 90.25 nA, 9.75 % under 100 nA; d = 0 (361 nA) is the one right digit
    assert sc.period_figure(190e-9, IB, 1) == (pytest.approx(9.75), True)
    assert sc.period_figure(190e-9, IB, 0) == (0.0, True)
    # 900 nA with d = 1: 2025 nA, 26.56 % over 1.6 uA
    assert sc.period_figure(900e-9, IB, 1)[0] == pytest.approx(26.5625)
    # the range follows IB: at IB 200 nA, 190 nA with d = 1 (residue 361 nA against 50 nA .. 800 nA) is right
    assert sc.period_figure(190e-9, 200e-9, 1) == (0.0, False)
    # an input under the range: only what the captured digit adds counts (d = 0 gives 81 nA, 19 % under)
    assert sc.period_figure(90e-9, IB, 0)[0] == 0.0
    assert sc.period_figure(90e-9, IB, 1)[0] == pytest.approx(79.75 - 19.0)
    with pytest.raises(ValueError, match="positive"):
        sc.period_figure(-190e-9, IB, 0)


def wave(inputs, digit_pairs, crossing=None, step=2e-9, move_at=None):
    """A capture waveform: SMP high from T0 + k P + 5 ns to T0 + k P + 495 ns, the input inputs[k] from
    the start of period k, the digits digit_pairs[k] = (D0, D1) from 1 ns after SMP falls; OL crosses
    VDD/2 (up and down again) at crossing[k] ns into SMP where given."""
    n = len(inputs)
    stop = T0 + n * PERIOD + 0.3e-6
    time = [i * step for i in range(int(stop / step) + 1)]
    w = {name: [] for name in ["time"] + sc.VECTORS}
    for t in time:
        k = int((t - T0) // PERIOD) if t >= T0 else -1
        into = t - T0 - k * PERIOD
        w["time"].append(t)
        w["ph1"].append(VDD if k >= 0 and 5e-9 <= into < 495e-9 else 0.0)
        held = k if into >= 496e-9 else k - 1  # the pair captured at the end of SMP of period k
        d0, d1 = digit_pairs[held] if 0 <= held < n else (0, 0)
        if move_at is not None and held == move_at[0] and into >= move_at[1]:
            d0 = 1 - d0
        w["d0"].append(VDD * d0)
        w["d1"].append(VDD * d1)
        pulse = crossing and 0 <= k < n and crossing[k] is not None and crossing[k] - 10 <= into * 1e9 < crossing[k]
        w["xdut.ol"].append(VDD if pulse else 0.0)
        w["xdut.oh"].append(0.0)
        w["i(vmib)"].append(IB)
        w["i(vmin)"].append(inputs[min(max(k, 0), n - 1)])
    return w


def test_periods_known_answer():
    found = sc.periods(wave([190e-9, 250e-9, 900e-9], [(1, 0), (1, 0), (1, 1)]), VDD)
    assert [p[3] for p in found] == [1, 1, 2]
    assert [round(p[1] * 1e9) for p in found] == [190, 250, 900]
    assert found[0][4] == pytest.approx(9.75)
    assert found[1][4] == 0.0 and found[2][4] == 0.0
    out = sc.figures(found)
    assert out["range_excess_pct"] == pytest.approx(9.75)
    assert out["periods"] == 3


def test_input_read_before_the_falling_edge_and_digit_after_it():
    # the input changes at each period's start, the digit at each SMP fall: reading either on the wrong
    # edge takes the neighbouring period's value, and 190 nA with d = 0 then reads wrong
    found = sc.periods(wave([1000e-9, 190e-9, 1000e-9], [(1, 1), (0, 0), (1, 1)]), VDD)
    assert [round(p[1] * 1e9) for p in found] == [1000, 190, 1000]
    assert [p[3] for p in found] == [2, 0, 2]
    assert sc.figures(found)["range_excess_pct"] == 0.0


def test_worst_in_both_orders():
    a = sc.figures(sc.periods(wave([190e-9, 150e-9], [(1, 0), (1, 0)]), VDD))
    b = sc.figures(sc.periods(wave([150e-9, 190e-9], [(1, 0), (1, 0)]), VDD))
    # 150 nA, d = 1: 56.25 nA, 43.75 % under
    assert a["range_excess_pct"] == b["range_excess_pct"] == pytest.approx(43.75)


def test_settle_margin_least_in_both_orders():
    # OL last falls back at 400 and 120 ns into SMP (SMP from 5 ns, capture at 495 ns): margins 95 and 375 ns
    a = sc.figures(sc.periods(wave([150e-9, 150e-9], [(0, 0), (0, 0)], crossing=[400, 120]), VDD))
    b = sc.figures(sc.periods(wave([150e-9, 150e-9], [(0, 0), (0, 0)], crossing=[120, 400]), VDD))
    assert a["settle_margin_ns"] == pytest.approx(95, abs=3)
    assert b["settle_margin_ns"] == pytest.approx(95, abs=3)
    # no crossing: the whole sample phase
    c = sc.figures(sc.periods(wave([150e-9, 150e-9], [(0, 0), (0, 0)]), VDD))
    assert c["settle_margin_ns"] == pytest.approx(490, abs=3)


def test_refused_pairs_and_moves():
    with pytest.raises(ValueError, match="D1 high with D0 low"):
        sc.periods(wave([190e-9, 190e-9], [(0, 1), (0, 0)]), VDD)
    with pytest.raises(ValueError, match="moves"):
        sc.periods(wave([190e-9, 190e-9], [(0, 0), (0, 0)], move_at=(0, 700e-9)), VDD)
    w = wave([190e-9, 190e-9], [(0, 0), (0, 0)])
    cut = len(w["time"]) // 3
    with pytest.raises(ValueError, match="capture edges"):
        sc.periods({k: v[:cut] for k, v in w.items()}, VDD)


def write(path, w):
    names = ["time"] + [n if n.startswith("i(") else f"v({n})" for n in sc.VECTORS]
    rows = zip(*[w[k] for k in ["time"] + sc.VECTORS])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{x:.9e}" for x in r) for r in rows) + "\n")


def test_main_prints_and_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    write(tmp_path / "capture.txt", wave([190e-9, 250e-9], [(1, 0), (1, 0)]))
    assert sc.main([str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "range_excess_pct = 9.75" in out and "periods = 2" in out
    # garbled: a value that is not a number
    text = (tmp_path / "capture.txt").read_text().splitlines()
    text[5] = text[5].replace(text[5].split()[2], "nan?")
    (tmp_path / "capture.txt").write_text("\n".join(text) + "\n")
    assert sc.main([str(tmp_path)]) == 1
    # missing file, and a missing vector
    assert sc.main([str(tmp_path / "none")]) == 1
    w = wave([190e-9, 250e-9], [(1, 0), (1, 0)])
    del w["xdut.oh"]
    (tmp_path / "capture.txt").write_text(
        "time v(ph1) v(d0) v(d1) v(xdut.ol) i(vmib) i(vmin)\n"
        + "\n".join(" ".join(f"{w[k][i]:.9e}" for k in ["time", "ph1", "d0", "d1", "xdut.ol", "i(vmib)", "i(vmin)"])
                    for i in range(len(w["time"]))) + "\n")
    assert sc.main([str(tmp_path)]) == 1
    with pytest.raises(WaveformError, match="missing vectors"):
        sc.waveform.read(tmp_path / "capture.txt", sc.VECTORS)
