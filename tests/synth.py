"""Synthetic channel waveforms for the tests: ideal stages, the architecture's stagger, real edges."""

from cadphlog import stagerule

VDD = 1.8
PERIOD = 1e-6
T0 = 0.2e-6      # first rising clock edge
EDGE = 1e-9      # rise and fall time
DELAY = 50e-9    # latch output delay after its phase starts


def edges(halves):
    return [T0 + h * PERIOD / 2 for h in range(halves)]


def square(t, starts_high, halves):
    """A clock-like level: high in even halves (from T0) when starts_high."""
    if t < T0:
        return 0.0 if starts_high else VDD
    h = int((t - T0) // (PERIOD / 2))
    into = t - T0 - h * PERIOD / 2
    high = (h % 2 == 0) == starts_high
    before = (h % 2 == 1) == starts_high
    if into < EDGE:
        a, b = (VDD if before else 0.0), (VDD if high else 0.0)
        return a + (b - a) * into / EDGE
    return VDD if high else 0.0


def write(path, currents, stage_order=None, clk_inverted=False, step=5e-9, halves=None):
    """Write a wrdata-like file for samples of the given input currents.

    stage_order: which ideal stage drives each column d1..d8 (a wrong order plants a swapped stage).
    """
    stages = stagerule.STAGES
    order = stage_order or list(range(1, stages + 1))
    digits = [stagerule.ideal_digits(i) for i in currents]
    halves = halves or 2 * len(currents) + stages + 2
    stop = T0 + halves * PERIOD / 2
    times = [i * step for i in range(int(stop / step) + 1)]

    def stage_bits(k, t):
        # Stage k shows sample n's digits from half 2n+k-1 (+ delay) until half 2n+k+1 (+ delay).
        h = (t - T0 - DELAY) / (PERIOD / 2)
        n = int((h - (k - 1)) // 2) if h >= k - 1 else -1
        d = digits[n][k - 1] if 0 <= n < len(digits) else 0
        return (VDD if d >= 1 else 0.0), (VDD if d >= 2 else 0.0)

    names = ["time", "clk"] + [f"d{k}_{b}" for k in range(1, stages + 1) for b in (0, 1)]
    with open(path, "w") as out:
        out.write(" ".join(names) + "\n")
        for t in times:
            row = [t, square(t, not clk_inverted, halves)]
            for col in range(1, stages + 1):
                row += list(stage_bits(order[col - 1], t))
            out.write(" ".join(f"{v:.9e}" for v in row) + "\n")
    return path
