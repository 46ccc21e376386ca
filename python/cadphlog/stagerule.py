"""The stage rule of the logarithmic pipeline and its ideal converter.

Signal range Imin = 100 nA to Imax = 1.6 uA (16:1). With u = log16(I / Imin), the ideal code is
floor(256 u). A stage compares its current with IL and IH and gives the digit
    d = [I >= IL] + [I >= IH]                       (in {0, 1, 2})
and squares it against Isq = Imin * 4**d:
    I' = I**2 / Isq        i.e. in the log domain   u' = 2 u - d / 2.
Unrolling eight stages, 256 u = S + u9 with S = sum_k d_k 2**(7 - k) (a multiple of 1/2) and the last
residue u9 in [0, 1) while the input is in range; the code takes the residue at its mid-range:
    D = floor(S + 1/2), clipped to 0..255.
"""

import math

IMIN = 100e-9
IMAX = 1.6e-6
IL = 300e-9
IH = 600e-9
STAGES = 8
LSB_RATIO = 16 ** (1 / 256)  # a current ratio of 1.0109


def u_of(current, imin=IMIN):
    """log16(I / Imin): 0 at Imin, 1 at 16 Imin."""
    if not current > 0:
        raise ValueError(f"a current must be positive to take its logarithm, got {current!r}")
    return math.log(current / imin, 16)


def ideal_code(current, imin=IMIN):
    """The code law: floor(256 log16(I/Imin)), clipped to 0..255."""
    return min(255, max(0, math.floor(256 * u_of(current, imin))))


def stage(current, il=IL, ih=IH, imin=IMIN):
    """One ideal stage: (digit, residue current)."""
    d = int(current >= il) + int(current >= ih)  # int: numpy booleans would add as a logical or
    return d, current * current / (imin * 4 ** d)


def ideal_digits(current, stages=STAGES, **kw):
    """The digits d1..dN that ideal stages give for an input current."""
    digits = []
    for _ in range(stages):
        d, current = stage(current, **kw)
        digits.append(d)
    return digits


def code_of_digits(digits):
    """The redundancy correction: D = floor(sum_k d_k 2**(7-k) + 1/2), clipped to 0..255.

    digits: d1 (first stage) .. d8, each 0, 1 or 2. Anything else is refused.
    """
    if len(digits) != STAGES:
        raise ValueError(f"a code needs {STAGES} stage digits, got {len(digits)}")
    total = 0.0
    for k, d in enumerate(digits, start=1):
        if d not in (0, 1, 2):
            raise ValueError(f"stage {k} digit {d!r} is not 0, 1 or 2")
        total += d * 2.0 ** (7 - k)
    return min(255, max(0, math.floor(total + 0.5)))


def thermometer(d0, d1, stage_number=None):
    """A stage's two latched comparator outputs (D0 = [I >= IL], D1 = [I >= IH]) as its digit.

    D1 high with D0 low cannot come from a working stage (IH > IL): it is a swapped pair of outputs
    or a broken comparator, and is refused rather than guessed.
    """
    if d0 not in (0, 1) or d1 not in (0, 1):
        raise ValueError(f"stage {stage_number}: comparator outputs must be 0 or 1, got D0={d0!r} D1={d1!r}")
    if d1 and not d0:
        raise ValueError(f"stage {stage_number}: D1 high with D0 low (swapped outputs or a broken comparator)")
    return d0 + d1
