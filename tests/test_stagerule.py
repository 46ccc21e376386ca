import math

import numpy as np
import pytest

from cadphlog import linearity, stagerule as sr


def ramp_codes(isq=None, points=25600):
    us = (np.arange(points) + 0.5) / points
    codes = []
    for u in us:
        current = sr.IMIN * 16 ** float(u)
        digits = []
        for _ in range(sr.STAGES):
            d = int(current >= sr.IL) + int(current >= sr.IH)
            digits.append(d)
            current = current ** 2 / (isq(d) if isq else sr.IMIN * 4 ** d)
        codes.append(sr.code_of_digits(digits))
    return us, codes


def test_known_codes():
    # 400 nA sits mid-segment at every stage: digits all 1, code 128.
    assert sr.ideal_digits(400e-9) == [1] * 8
    assert sr.code_of_digits([1] * 8) == 128
    assert sr.code_of_digits([0] * 8) == 0
    assert sr.code_of_digits([2] * 8) == 255
    # u = 0.1: worked by hand, 100 nA x 16**0.1 = 131.95 nA -> d1 = 0, I' = 174.1 nA -> d2 = 0, ...
    assert sr.ideal_digits(100e-9 * 16 ** 0.1) == [0, 0, 1, 0, 1, 2, 1, 0]
    assert sr.code_of_digits([0, 0, 1, 0, 1, 2, 1, 0]) == 25 == math.floor(256 * 0.1)
    assert sr.ideal_code(400e-9) == 128
    assert sr.ideal_code(50e-9) == 0 and sr.ideal_code(5e-6) == 255


def test_out_of_range_saturates():
    assert sr.code_of_digits(sr.ideal_digits(50e-9)) == 0
    assert sr.code_of_digits(sr.ideal_digits(99e-9)) == 0
    assert sr.code_of_digits(sr.ideal_digits(1.7e-6)) == 255


def test_ideal_ramp_known_answer():
    us, codes = ramp_codes()
    diff = [c - math.floor(256 * u) for u, c in zip(us, codes)]
    # The residue taken at mid-range: the code equals floor(256 u) or exceeds it by one, never less.
    assert set(diff) == {0, 1}
    # By count (ideal stages, thresholds 300/600 nA): 20245 equal, 5355 one higher of 25600 midpoints.
    assert diff.count(1) == 5355
    dmax, dmin, missing, _ = linearity.dnl(codes)
    assert missing == 0
    # Ideal stages put every code transition on the 1/256 grid: DNL 0 (to the ramp's resolution).
    assert abs(dmax) < 0.02 and abs(dmin) < 0.02


def test_isq_ratio_error_is_caught():
    # Isq ratios of 2 in place of 4 (a factor of 2): the ramp must lose codes and its DNL blow up.
    _, codes = ramp_codes(isq=lambda d: sr.IMIN * 2 ** d, points=6400)
    dmax, dmin, missing, _ = linearity.dnl(codes, 0, 255)
    assert missing > 0 or dmax > 1 or dmin < -1


def test_reversed_digit_order_is_caught():
    digits = sr.ideal_digits(100e-9 * 16 ** 0.1)
    assert sr.code_of_digits(digits[::-1]) != sr.code_of_digits(digits)


def test_swapped_comparator_outputs_refused():
    assert sr.thermometer(1, 0) == 1 and sr.thermometer(1, 1) == 2 and sr.thermometer(0, 0) == 0
    with pytest.raises(ValueError, match="D1 high with D0 low"):
        sr.thermometer(0, 1, 3)


def test_bad_digits_refused():
    with pytest.raises(ValueError):
        sr.code_of_digits([1] * 7)
    with pytest.raises(ValueError):
        sr.code_of_digits([1] * 7 + [3])
    with pytest.raises(ValueError):
        sr.u_of(0)
