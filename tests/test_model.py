"""The pipeline model through Icarus, its parameter file, the dnl and isqdnl figures, model_diff_lsb."""

import math

import pytest

from cadphlog import dnl, isqdnl, model, modelcheck, modelparams, stagerule as sr


def test_ideal_model_gives_the_python_codes_over_a_ramp():
    currents = dnl.ramp(100e-9, 8) + [90e-9, 1.7e-6, 300e-9, 600e-9, 400e-9]
    out = model.convert(currents)
    assert [d for d, _ in out] == [sr.ideal_digits(i) for i in currents]
    assert [c for _, c in out] == [sr.code_of_digits(sr.ideal_digits(i)) for i in currents]
    assert out[-1][1] == 128 and out[-5][1] == 0 and out[-4][1] == 255


def test_ideal_ramp_has_no_dnl(tmp_path):
    params = modelparams.write_ideal(tmp_path / "p.txt")
    fig = dnl.figures(model.codes(dnl.ramp(100e-9), params))
    assert fig["dnl_max_lsb"] == pytest.approx(0, abs=0.02) and fig["dnl_min_lsb"] == pytest.approx(0, abs=0.02)
    assert fig["missing_codes"] == 0 and fig["first_code"] == 0 and fig["last_code"] == 255


def test_isq_ratio_3p9_known_codes_at_the_il_crossing(tmp_path):
    # Isq 100 / 390 / 1560 nA: a residue after d >= 1 is 4/3.9 too large, delta = log16(4/3.9) = 0.009131
    # in u. At stage 1's IL (u = log16 3 = 0.39624, ideal code 101 on both sides) the digits worked out by
    # hand give S = 102 just below (0,2,1,2,1,0,.,.) and S = 102.5 just above (1,0,1,2,1,0,2,1): codes 102, 103.
    params = modelparams.write_ideal(tmp_path / "p.txt", isq=(100e-9, 390e-9, 1560e-9))
    u = math.log(3, 16)
    below, above = model.convert([100e-9 * 16 ** (u - 1e-7), 100e-9 * 16 ** (u + 1e-7)], params)
    assert below[0][:5] == [0, 2, 1, 2, 1] and below[1] == 102
    assert above[0] == [1, 0, 1, 2, 1, 0, 2, 1] and above[1] == 103
    assert [c for _, c in model.convert([100e-9 * 16 ** (u - 1e-7), 100e-9 * 16 ** (u + 1e-7)])] == [101, 101]


def test_isq_ratio_dnl_size_and_sign():
    # The largest jump of the unrounded code is at stage 1's IL: 65 delta = 0.59 LSB (design notes), so
    # codes there lose or gain about 0.6 LSB; twice the error (3.8) loses a whole code; 4.1 is not 3.9.
    lo = isqdnl.figures(3.9, 4.0)
    assert 0.45 < lo["isq_dnl_max_lsb"] < 0.7 and -0.5 < lo["isq_dnl_min_lsb"] < -0.25
    assert lo["isq_missing_codes"] == 0
    twice = isqdnl.figures(3.8, 4.0)
    assert twice["isq_dnl_min_lsb"] == -1 and twice["isq_missing_codes"] >= 1
    flip = isqdnl.figures(4.1, 4.0)
    assert flip["isq_dnl_min_lsb"] < -0.45 and flip["isq_dnl_max_lsb"] < 0.5
    assert isqdnl.figures(4.0, 4.0) == {"isq_dnl_max_lsb": 0, "isq_dnl_min_lsb": 0, "isq_missing_codes": 0}


def test_law_table_scales_the_residue(tmp_path):
    # a flat law of 1.02 on d = 0 makes the d = 0 residue 2 % larger: 200 nA -> 408 nA, code 128 -> 130
    p = modelparams.ideal()
    p["law0"] = [(50e-9, 1.02), (3e-6, 1.02)]
    path = tmp_path / "p.txt"
    modelparams.write(path, dict(p, ib=400e-9))
    ideal = model.convert([200e-9])[0]
    lawful = model.convert([200e-9], path)[0]
    assert ideal[0][0] == lawful[0][0] == 0
    assert sr.code_of_digits([lawful[0][0]] + sr.ideal_digits(408e-9)[:7]) == lawful[1]


def test_law_table_not_rising_fails(tmp_path):
    path = tmp_path / "p.txt"
    path.write_text("il 3e-7\nih 6e-7\nisq 1e-7 4e-7 1.6e-6\nlaw1 3 2e-7 1.0 5e-7 1.0 4e-7 1.0\n")
    with pytest.raises(model.ModelError, match="not rising"):
        model.convert([300e-9], path)


@pytest.mark.parametrize("text, match", [("il 3e-7\nbogus 1\n", "unknown parameter"),
                                         ("il 3e-7\nih 6e-7\nisq 1e-7 4e-7\n", "isq"),
                                         ("copier 3 1e-7 0.0 2e-7\n", "short"),
                                         ("il 7e-7\nih 6e-7\n", "out of order")])
def test_garbled_params_fail(tmp_path, text, match):
    path = tmp_path / "p.txt"
    path.write_text(text)
    with pytest.raises(model.ModelError, match=match):
        model.convert([300e-9], path)


def test_missing_params_file_fails(tmp_path):
    with pytest.raises(model.ModelError, match="no such parameter file"):
        model.convert([300e-9], tmp_path / "none.txt")


def test_garbled_or_short_model_output_fails():
    good = "0 0 0 0 0 0 0 0 0\n2 2 2 2 2 2 2 2 255\nend 2\n"
    assert model.parse(good, 2) == [([0] * 8, 0), ([2] * 8, 255)]
    with pytest.raises(model.ModelError, match="no end line"):
        model.parse("0 0 0 0 0 0 0 0 0\n", 1)
    with pytest.raises(model.ModelError, match="converted 1 of 2"):
        model.parse("0 0 0 0 0 0 0 0 0\nend 1\n", 2)
    with pytest.raises(model.ModelError, match="garbled"):
        model.parse("0 0 0 0 x 0 0 0 0\nend 1\n", 1)
    with pytest.raises(model.ModelError, match="garbled"):
        model.parse("0 0 0 0 3 0 0 0 9\nend 1\n", 1)
    with pytest.raises(model.ModelError, match="no end line"):
        model.parse("", 1)


def test_dnl_figures_pick_the_worst_of_either_sign():
    base = [c for c in range(0, 20) for _ in range(8)]
    wide = [c for c in base if c != 5] + [7] * 4          # code 7 wider (+0.5), code 5 missing (-1)
    fig = dnl.figures(wide)
    assert fig["dnl_max_lsb"] == pytest.approx(12 / 8 - 1, abs=0.05) and fig["dnl_min_lsb"] == -1
    assert fig["missing_codes"] == 1
    narrow = base[:] + [12] * 6                           # the other order: the wide code above
    fig = dnl.figures([c for c in narrow if c != 3])
    assert fig["dnl_max_lsb"] > 0.6 and fig["dnl_min_lsb"] == -1


def test_residue_step_known_and_sign():
    p = modelparams.ideal()
    assert dnl.residue_step(p, "lo") == pytest.approx(0) and dnl.residue_step(p, "hi") == pytest.approx(0)
    p["law0"] = [(1e-7, 0.98), (1e-6, 0.98)]              # d = 0 residue 2 % low at IL: -2 %
    assert dnl.residue_step(p, "lo") == pytest.approx(-2.0)
    p["isq"] = [100e-9, 400e-9, 1560e-9]                  # Isq_2 2.5 % low: the d = 2 residue high, step -2.44 %
    assert dnl.residue_step(p, "hi") == pytest.approx((1.56 / 1.6 - 1) * 100)


def test_model_diff_worst_in_both_orders():
    t = {4: 50, 7: 130, 10: 210}
    assert modelcheck.diff({4: 52, 7: 127, 10: 210}, t) == (3, 7)
    assert modelcheck.diff({4: 47, 7: 132, 10: 210}, t) == (3, 4)
    with pytest.raises(ValueError):
        modelcheck.diff({4: 50, 7: 130}, t)


def test_isqdnl_reads_the_last_ratios_and_refuses_bad_ones():
    log = "ratio_lo = 4.1\nratio_hi = 3.9\nratio_lo = 4.00497\nratio_hi = 3.99964\n"
    assert isqdnl.ratios(log) == (4.00497, 3.99964)
    with pytest.raises(ValueError, match="no ratio_hi"):
        isqdnl.ratios("ratio_lo = 4.0\n")
    with pytest.raises(ValueError, match="refused"):
        isqdnl.ratios("ratio_lo = 999\nratio_hi = 999\n")
    with pytest.raises(ValueError, match="not a number"):
        isqdnl.ratios("ratio_lo = 4.0x\nratio_hi = 4.0\n")


def test_isqdnl_main_missing_log_fails(tmp_path):
    assert isqdnl.main([str(tmp_path)]) == 1


def test_lookup_as_the_model():
    table = [(100e-9, 0.0), (400e-9, 1.0)]
    assert modelparams.lookup(table, 50e-9, 9) == 0.0 and modelparams.lookup(table, 1e-6, 9) == 1.0
    assert modelparams.lookup(table, 200e-9, 9) == pytest.approx(0.5)   # linear in log I
    assert modelparams.lookup([], 200e-9, 9) == 9


def test_trip_parse_known_and_refused():
    ib, vdd = 400e-9, 1.8
    levels = modelparams.trip_levels(ib, "lo")
    n = (len(levels) + 1) // 2
    up_at, down_at = 10, n - 1 + 12
    lines = []
    for k, a in enumerate(levels):
        q = 1.8 if (up_at <= k < down_at) else 0.0
        lines.append(f"trip {k} {a:.6e} {q}")
    trip, rise, fall, flicker, _ = modelparams.parse_trip("\n".join(lines), ib, "lo", vdd)
    assert flicker == 0
    assert rise == pytest.approx(math.sqrt(levels[9] * levels[10]))
    assert fall == pytest.approx(math.sqrt(levels[down_at - 1] * levels[down_at]))
    assert trip == pytest.approx(math.sqrt(rise * fall))
    # one digit back to 0 just above the rising trip: two digits out of order, the trip one level up
    lines[up_at + 1] = lines[up_at + 1].replace(" 1.8", " 0.0")
    trip2, rise2, _, flicker, _ = modelparams.parse_trip("\n".join(lines), ib, "lo", vdd)
    assert flicker == 2 and rise2 == pytest.approx(math.sqrt(levels[10] * levels[11]))
    for k in (up_at + 3, up_at + 5):
        lines[k] = lines[k].replace(" 1.8", " 0.0")
    with pytest.raises(modelparams.ParamError, match="out of order"):
        modelparams.parse_trip("\n".join(lines), ib, "lo", vdd)
    stuck = "\n".join(f"trip {k} {a:.6e} 1.8" for k, a in enumerate(levels))
    with pytest.raises(modelparams.ParamError, match="no step up and down"):
        modelparams.parse_trip(stuck, ib, "lo", vdd)
    with pytest.raises(modelparams.ParamError, match="neither 0 nor 1"):
        modelparams.parse_trip(stuck.replace(" 1.8", " 0.9", 1), ib, "lo", vdd)
    with pytest.raises(modelparams.ParamError, match="not numeric"):
        modelparams.parse_trip("trip 0 failed 1.8", ib, "lo", vdd)


def test_dnl_plot_writes_a_png(tmp_path):
    codes = [c for c in range(0, 20) for _ in range(8) if c != 5]
    dnl.plot(codes, tmp_path / "d.png", "known ramp, code 5 missing")
    assert (tmp_path / "d.png").read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_dnl_table_for_the_plots(tmp_path):
    # codes 10..20, four samples each, code 15 twice as wide and 16 missing
    codes = [c for c in range(10, 21) for _ in range(8 if c == 15 else 0 if c == 16 else 4)]
    dnl.write_table(codes, tmp_path / "dnl.csv")
    rows = (tmp_path / "dnl.csv").read_text().splitlines()
    assert rows[0] == "code,dnl_lsb"
    table = {int(c): float(v) for c, v in (r.split(",") for r in rows[1:])}
    assert sorted(table) == list(range(11, 20))
    assert table[16] == -1.0 and table[15] > 0.7 and abs(table[12]) < 0.2
