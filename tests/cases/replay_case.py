"""Synthetic channel waveforms for the replay tests, and the committed case replay_wave.txt.

Ideal stages with the present capture: stage k shows sample n's digits from its capture edge E(2n+k)
(plus a flip-flop delay) to E(2n+k+2); PH1 while CLK is high, E0 the first rising edge.

    python3 tests/cases/replay_case.py      # rewrites tests/cases/replay_wave.txt
"""

import math
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parents[1] / "python"))

from cadphlog import stagerule  # noqa: E402

VDD = 1.8
PERIOD = 1e-6
T0 = 0.2e-6      # first rising clock edge
EDGE = 1e-9      # rise and fall
DELAY = 3e-9     # flip-flop output after its capture edge
CURRENTS = [130e-9, 400e-9, 1.2e-6, 250e-9, 700e-9, 1.5e-6]
# committed case: sample 3's stage 5 pair is 10 (refused); sample 4's stage 2 D0 pulses inside its window
REFUSE = (3, 5)
GLITCH = (4, 2)


def clock(t):
    """CLK: low before T0, rising at E(2m) = T0 + m PERIOD, falling half a period later; EDGE ramps."""
    h = round((t - T0) / (PERIOD / 2))
    if h >= 0 and abs(t - T0 - h * PERIOD / 2) < EDGE / 2:
        frac = (t - T0 - h * PERIOD / 2 + EDGE / 2) / EDGE
        return VDD * (frac if h % 2 == 0 else 1 - frac)
    if t < T0:
        return 0.0
    return VDD if math.floor((t - T0) / (PERIOD / 2)) % 2 == 0 else 0.0


def write(path, currents=CURRENTS, refuse=None, glitch=None, step=20e-9, extra_halves=2):
    """Write a wrdata-like file; refuse=(n, k): stage k shows 10 for sample n; glitch=(n, k): stage
    k's D0 inverts for 60 ns in the middle of sample n's first half window. Returns the path."""
    stages = stagerule.STAGES
    digits = [stagerule.ideal_digits(i) for i in currents]
    halves = 2 * len(currents) + stages + extra_halves
    stop = T0 + halves * PERIOD / 2 + PERIOD / 4
    times = [i * step for i in range(int(stop / step) + 1)]

    def bits(k, t):
        h = (t - T0 - DELAY) / (PERIOD / 2)
        n = int((h - k) // 2) if h >= k else -1
        if not 0 <= n < len(digits):
            return 0, 0
        d = digits[n][k - 1]
        d0, d1 = int(d >= 1), int(d >= 2)
        if refuse == (n, k):
            d0, d1 = 0, 1
        mid = T0 + (2 * n + k + 0.5) * PERIOD / 2
        if glitch == (n, k) and abs(t - mid) < 30e-9:
            d0 = 1 - d0
        return d0, d1

    names = ["time", "v(clk)"] + [f"v(d{k}_{b})" for k in range(1, stages + 1) for b in (0, 1)]
    with open(path, "w") as out:
        out.write(" ".join(names) + "\n")
        for t in times:
            row = [t, clock(t)]
            for k in range(1, stages + 1):
                row += [VDD * b for b in bits(k, t)]
            out.write(" ".join(f"{v:.6g}" for v in row) + "\n")
    return Path(path)


if __name__ == "__main__":
    write(HERE / "replay_wave.txt", refuse=REFUSE, glitch=GLITCH)
