"""Stage digits from a channel waveform, aligned into codes.

Timing (architecture section 3): PH1 while CLK is high; odd stages sample on PH1 and even stages on
PH2; each stage's latches are transparent while it samples and hold at the end of its phase, so a
stage's digits are stable through the half period after its sample phase. Halves are counted from the
first rising CLK edge E0 (E0 rise, E1 fall, E2 rise, ...); half h spans E_h .. E_(h+1). Sample n enters
stage 1 in half 2n; stage k samples it in half 2n + k - 1 and holds its digits through half 2n + k,
where they are read at the middle: t = (E_(2n+k) + E_(2n+k+1)) / 2. The digits are also read at a
quarter and three quarters of that window; a digit that differs there is refused as unstable.
"""

from . import stagerule, waveform
from .waveform import WaveformError


class Refused(WaveformError):
    """A readable waveform whose digits give no code: a digit between the levels or moving inside its
    window, a pair D1 high with D0 low, or codes that have not settled."""


class RefusedPair(Refused):
    """A pair D1 high with D0 low (stagerule.thermometer refuses it)."""


def node(stage, bit):
    """The vector name of stage k's latched comparator output (bit 0: IL, bit 1: IH)."""
    return f"d{stage}_{bit}"


def clock_edges(time, clk, vdd):
    """Alternating edges E0 (rise), E1 (fall), ... from the first rising edge."""
    rises = waveform.crossings(time, clk, vdd / 2, True)
    falls = waveform.crossings(time, clk, vdd / 2, False)
    if not rises:
        raise WaveformError("the clock never rises")
    edges, want_rise = [], True
    events = sorted([(t, True) for t in rises] + [(t, False) for t in falls])
    for t, is_rise in events:
        if t < rises[0]:
            continue
        if is_rise != want_rise:
            raise WaveformError(f"the clock has two {'rising' if is_rise else 'falling'} edges in a row near {t:.4g} s")
        edges.append(t)
        want_rise = not want_rise
    return edges


def level(value, vdd, what):
    """A logic level from a voltage, refusing one between 20% and 80% of the supply."""
    if value >= 0.8 * vdd:
        return 1
    if value <= 0.2 * vdd:
        return 0
    raise Refused(f"{what} = {value:.3g} V is neither low nor high")


def stage_digit(wave, edges, stage, sample, vdd):
    """Stage k's digit for sample n, read in its stable window; None when the waveform ends first."""
    h = 2 * sample + stage
    if h + 1 >= len(edges):
        return None
    start, end = edges[h], edges[h + 1]
    time = wave["time"]
    bits = []
    for bit in (0, 1):
        values = wave[node(stage, bit)]
        seen = {level(waveform.value_at(time, values, start + f * (end - start)), vdd,
                      f"{node(stage, bit)} at {start + f * (end - start):.4g} s") for f in (0.25, 0.5, 0.75)}
        if len(seen) != 1:
            raise Refused(f"{node(stage, bit)} changes inside its stable window {start:.4g}..{end:.4g} s (sample {sample})")
        bits.append(seen.pop())
    try:
        return stagerule.thermometer(bits[0], bits[1], stage)
    except ValueError as error:
        raise RefusedPair(f"{error} (sample {sample})") from None


def codes(wave, vdd, stages=stagerule.STAGES, first=0):
    """[(sample n, digits, code)] for every complete sample from sample `first`, in order.

    wave: {name: values} with 'time', 'clk' and d{k}_{0,1} for k = 1..stages (waveform.read).
    """
    wanted = ["time", "clk"] + [node(k, b) for k in range(1, stages + 1) for b in (0, 1)]
    missing = [name for name in wanted if name not in wave]
    if missing:
        raise WaveformError(f"missing vectors {', '.join(missing)}")
    edges = clock_edges(wave["time"], wave["clk"], vdd)
    found, n = [], first
    while 2 * n + stages + 1 < len(edges):  # the last stage's window ends inside the waveform
        digits = [stage_digit(wave, edges, k, n, vdd) for k in range(1, stages + 1)]
        if None in digits:
            break
        found.append((n, digits, stagerule.code_of_digits(digits)))
        n += 1
    if not found:
        raise WaveformError(f"the waveform holds no complete conversion from sample {first} ({len(edges)} clock edges)")
    return found


def settled_code(conversions, last=4):
    """The code of the last `last` conversions, which must agree within one code; their median."""
    if len(conversions) < last:
        raise WaveformError(f"{len(conversions)} complete conversions, {last} needed")
    tail = sorted(code for _, _, code in conversions[-last:])
    if tail[-1] - tail[0] > 1:
        raise Refused(f"the last {last} codes spread over {tail}: the channel has not settled")
    return tail[len(tail) // 2]
