import pytest

from cadphlog import linearity, power


def test_two_point_known_answer():
    points = [(4, 30), (5, 62), (6, 95), (7, 128), (8, 160), (9, 192), (10, 222)]
    worst, ph, errors = linearity.two_point_error(points)
    # Line through (4, 30) and (10, 222): 32 codes a pH; at pH 7 it gives 126, the code is 128.
    assert ph == 7 and worst == pytest.approx(2.0)
    assert dict(errors)[5] == pytest.approx(0.0)


def test_worst_found_in_both_orders():
    a = [(4, 30), (5, 62), (6, 91), (7, 127), (8, 159), (10, 222)]
    b = [(4, 30), (5, 62), (6, 97), (7, 125), (8, 158), (10, 222)]
    assert linearity.two_point_error(a)[:2] == (pytest.approx(-3.0), 6)
    assert linearity.two_point_error(list(reversed(a)))[:2] == (pytest.approx(-3.0), 6)
    assert linearity.two_point_error(b)[:2] == (pytest.approx(3.0), 6)
    assert linearity.two_point_error(list(reversed(b)))[:2] == (pytest.approx(3.0), 6)


def test_factor_two_and_sign():
    # A code curve bent by a factor of 2 in its middle error is seen as twice the error, with its sign.
    one = linearity.two_point_error([(4, 0), (7, 101), (10, 200)])[0]
    two = linearity.two_point_error([(4, 0), (7, 102), (10, 200)])[0]
    neg = linearity.two_point_error([(4, 0), (7, 98), (10, 200)])[0]
    assert one == pytest.approx(1.0) and two == pytest.approx(2.0) and neg == pytest.approx(-2.0)


def test_bad_points_refused():
    with pytest.raises(ValueError):
        linearity.two_point_error([(4, 0), (10, 200)])
    with pytest.raises(ValueError):
        linearity.two_point_error([(4, 5), (7, 5), (10, 5)])
    with pytest.raises(ValueError):
        linearity.two_point_error([(4, 5), (4, 6), (10, 5)])


def test_dnl_known_answer():
    codes = []
    for c in range(10, 20):
        codes += [c] * (20 if c != 15 else 30)
    codes = [c for c in codes if c != 17] + [18] * 0
    dmax, dmin, missing, table = linearity.dnl(codes)
    mean = (20 * 6 + 30) / 8  # inner codes 11..18, code 17 missing
    assert table[15] == pytest.approx(30 / mean - 1)
    assert table[17] == pytest.approx(-1)
    assert missing == 1 and dmin == pytest.approx(-1) and dmax == pytest.approx(30 / mean - 1)


def test_dnl_refuses_bad_input():
    with pytest.raises(ValueError):
        linearity.dnl([])
    with pytest.raises(ValueError):
        linearity.dnl([1, 2, 300])
    with pytest.raises(ValueError, match="too coarse"):
        linearity.dnl(list(range(0, 100)))


def test_power_known_answer():
    t = [0.0, 1e-6, 2e-6, 3e-6, 4e-6]
    i = [100e-6, 100e-6, 300e-6, 100e-6, 100e-6]
    # 1.8 V x mean current over 1..3 us: (200 + 200)/2 uA = 200 uA -> 360 uW.
    assert power.average_power(t, i, 1.8, 1e-6, 3e-6) == pytest.approx(360e-6)
    assert power.average_power(t, [2 * x for x in i], 1.8, 1e-6, 3e-6) == pytest.approx(720e-6)
    assert power.average_power(t, i, 1.8, 0.5e-6, 1e-6) == pytest.approx(180e-6)
    with pytest.raises(ValueError):
        power.average_power(t, i, 1.8, 3e-6, 5e-6)
