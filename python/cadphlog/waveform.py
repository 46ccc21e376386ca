"""Reading ngspice wrdata files (written with wr_singlescale and wr_vecnames).

A waveform is refused, with an error naming what is wrong, when the file is missing or empty, a
wanted vector is absent, a value is not a number, a row is short, or time does not rise.
"""

import math
import re
from pathlib import Path


class WaveformError(ValueError):
    """A waveform that can't be used: missing, truncated or garbled."""


def read(path, wanted=()):
    """{name: list of floats} with the scale under 'time'. Names are lower case, as ngspice writes them."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such waveform file")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise WaveformError(f"{path}: the waveform file is empty")
    # ngspice names a node voltage v(node): it is read as node; currents keep their i(...) name.
    names = [re.sub(r"^v\((.*)\)$", r"\1", name.lower()) for name in lines[0]]
    if names[0] != "time":
        raise WaveformError(f"{path}: the first line must name the vectors, starting with time (wr_vecnames, wr_singlescale); got {lines[0][:3]}")
    if len(set(names)) != len(names):
        raise WaveformError(f"{path}: a vector is named twice")
    columns = {name: [] for name in names}
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(names):
            raise WaveformError(f"{path}: line {number} has {len(words)} values for {len(names)} vectors (truncated or garbled)")
        for name, word in zip(names, words):
            try:
                value = float(word)
            except ValueError:
                raise WaveformError(f"{path}: line {number}: {name} = {word!r} is not a number") from None
            if not math.isfinite(value):
                raise WaveformError(f"{path}: line {number}: {name} is {word}")
            columns[name].append(value)
    time = columns["time"]
    if len(time) < 2:
        raise WaveformError(f"{path}: the waveform has {len(time)} points")
    if any(b <= a for a, b in zip(time, time[1:])):
        raise WaveformError(f"{path}: time does not rise strictly")
    missing = [name for name in wanted if name.lower() not in columns]
    if missing:
        raise WaveformError(f"{path}: missing vectors {', '.join(missing)}")
    return columns


def value_at(time, values, t):
    """Linear interpolation of a waveform at time t, which must lie inside it."""
    if not time[0] <= t <= time[-1]:
        raise WaveformError(f"t = {t:.4g} s lies outside the waveform ({time[0]:.4g} .. {time[-1]:.4g} s)")
    lo, hi = 0, len(time) - 1
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if time[mid] <= t:
            lo = mid
        else:
            hi = mid
    t0, t1 = time[lo], time[hi]
    return values[lo] + (values[hi] - values[lo]) * (t - t0) / (t1 - t0)


def crossings(time, values, level, rising=True):
    """Times at which the waveform crosses level upwards (or downwards), by linear interpolation."""
    found = []
    for i in range(1, len(time)):
        a, b = values[i - 1], values[i]
        if (a < level <= b) if rising else (a > level >= b):
            found.append(time[i - 1] + (level - a) * (time[i] - time[i - 1]) / (b - a))
    return found
