"""Supply power from a supply waveform."""

from .waveform import WaveformError, value_at


def average_power(time, current, vdd, start, stop):
    """Mean power drawn from a supply of vdd volts over [start, stop], by trapezoids.

    current: the current the supply delivers into the circuit (positive when it delivers power).
    ngspice's i(vdd) of a source from node vdd to ground is negative when it delivers: pass -i(vdd).
    """
    if not stop > start:
        raise WaveformError("the power window is empty")
    if start < time[0] or stop > time[-1]:
        raise WaveformError(f"the power window {start:.4g}..{stop:.4g} s lies outside the waveform")
    ts = [start] + [t for t in time if start < t < stop] + [stop]
    inside = [value_at(time, current, start)] + [i for t, i in zip(time, current) if start < t < stop] + [value_at(time, current, stop)]
    charge = sum(0.5 * (a + b) * (t1 - t0) for a, b, t0, t1 in zip(inside, inside[1:], ts, ts[1:]))
    return vdd * charge / (stop - start)
