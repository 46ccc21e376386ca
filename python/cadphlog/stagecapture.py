"""Each digit a stage captures, against the redundancy (post script of benches/stage_digits.sp).

The deck writes capture.txt: SMP (ph1), the captured digits D0 and D1, the comparator outputs OL and
OH, the bias current IB (i(vmib)) and the input current (i(vmin)). At each fall of SMP (a capture
edge) the input I and IB are read 5 ns before the edge, and the digit d = D0 + D1 in the hold phase
that follows (at a quarter, a half and three quarters of it: a digit that moves there is refused).
With Imin = IB / 4 (100 nA at IB = 400 nA) the residue of digit j is I^2 / (Imin 4^j); its excess is
how far that lies outside Imin .. 16 Imin, in % of the nearer end (0 inside). A period's figure is
excess(d) - min_j excess(j): 0 when the redundancy absorbs the captured digit.

Printed: range_excess_pct (worst period), settle_margin_ns (in the periods where one digit alone
keeps the residue in range: the capture edge minus the last crossing of VDD/2 by OL or OH in that
sample phase; the smallest), periods; a comment line for each period whose figure is not 0. A
missing or garbled file, a vector missing, fewer than two capture edges, a digit pair 10, a digit
that moves in its window or a current that is not positive ends with exit status 1.

    python3 -m cadphlog.stagecapture [FOLDER]      # FOLDER: the run's (default $SIGNOFF_DIR)
"""

import os
import sys
from pathlib import Path

from . import stagerule, waveform

VECTORS = ["ph1", "d0", "d1", "xdut.ol", "xdut.oh", "i(vmib)", "i(vmin)"]
BEFORE = 5e-9  # the input is read this long before the capture edge


def excess_pct(residue, imin):
    """How far a residue lies outside imin .. 16 imin, in % of the nearer end; 0 inside."""
    imax = 16 * imin
    return max(0.0, (imin - residue) / imin * 100, (residue - imax) / imax * 100)


def period_figure(current, ib, digit):
    """excess(digit) - the least excess of any digit, for an input current and a bias current."""
    if not (current > 0 and ib > 0):
        raise ValueError(f"currents must be positive: input {current!r}, IB {ib!r}")
    imin = ib / 4
    excess = [excess_pct(current * current / (imin * 4 ** j), imin) for j in range(3)]
    return excess[digit] - min(excess), excess.count(0.0) == 1


def periods(wave, vdd):
    """[(edge time, input current, IB, digit, figure, one right digit, last output crossing)] a capture edge."""
    time, smp = wave["time"], wave["ph1"]
    falls = waveform.crossings(time, smp, vdd / 2, rising=False)
    rises = waveform.crossings(time, smp, vdd / 2, rising=True)
    outputs = sorted(t for name in ("xdut.ol", "xdut.oh") for rising in (True, False)
                     for t in waveform.crossings(time, wave[name], vdd / 2, rising=rising))
    found = []
    for edge in falls:
        start = max([t for t in rises if t < edge], default=time[0])
        end = min([t for t in rises if t > edge], default=None)
        if end is None:
            break  # no whole hold phase after the last edge
        if edge - BEFORE < time[0]:
            continue
        current = waveform.value_at(time, wave["i(vmin)"], edge - BEFORE)
        ib = waveform.value_at(time, wave["i(vmib)"], edge - BEFORE)
        reads = []
        for share in (0.25, 0.5, 0.75):
            t = edge + share * (end - edge)
            bits = [int(waveform.value_at(time, wave[name], t) > vdd / 2) for name in ("d0", "d1")]
            reads.append(stagerule.thermometer(*bits, stage_number=1))
        if len(set(reads)) != 1:
            raise ValueError(f"capture at {edge * 1e6:.4f} us: the digit moves in its hold window ({reads})")
        figure, one_right = period_figure(current, ib, reads[0])
        # no crossing: the outputs sat on their sides from the sample phase's start
        last = max([start] + [t for t in outputs if start < t < edge])
        found.append((edge, current, ib, reads[0], figure, one_right, last))
    if len(found) < 2:
        raise ValueError(f"{len(found)} capture edges with a whole hold phase after them; at least 2 needed")
    return found


def figures(found):
    """range_excess_pct (worst period), settle_margin_ns (least, over periods with one right digit), periods."""
    margins = [edge - last for edge, _, _, _, _, one_right, last in found if one_right]
    if not margins:
        raise ValueError("no period has an input where one digit alone keeps the residue in range")
    return {"range_excess_pct": max(p[4] for p in found), "settle_margin_ns": min(margins) * 1e9,
            "periods": len(found)}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = Path(argv[0]) if argv else Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        if "SIGNOFF_VDD" not in os.environ:
            raise ValueError("SIGNOFF_VDD is not set")
        vdd = float(os.environ["SIGNOFF_VDD"])
        wave = waveform.read(folder / "capture.txt", VECTORS)
        found = periods(wave, vdd)
        out = figures(found)
    except (ValueError, waveform.WaveformError) as error:
        print(f"# stagecapture: {error}", file=sys.stderr)
        return 1
    for edge, current, ib, digit, figure, _, _ in found:
        if figure > 0:
            print(f"# capture at {edge * 1e6:.3f} us: input {current * 1e9:.1f} nA ({current / ib * 400:.1f} nA at "
                  f"IB 400 nA), digit {digit}, residue {figure:.2f} % beyond the range")
    for name, value in out.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
