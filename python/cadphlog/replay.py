"""Replay of a channel run's clock and digit waveforms into cph_ctrl, against the Python extraction.

The clock and the sixteen latched digits d{k}_{0,1} of a transfer run's wave.txt are thresholded at
VDD/2, each crossing with its time (linear interpolation, to the picosecond), and played into
cph_ctrl in Icarus (tb/cph_ctrl_replay_tb.sv). rst_n is released half way to the first rising clock
edge E0, so cph_ctrl gives sample n's code after its rising edge number n + LATENCY (counted from E0).
After the waveform ends the clock goes on for FLUSH periods with the digits held, so that the last
samples the waveform completes leave the control.

Each sample n that digits.codes() reads (every stage's digit in its stable window) is compared:
- the extraction's code: cph_ctrl must give that code with valid high;
- the extraction refuses a pair D1 without D0: cph_ctrl must give valid low;
- the extraction refuses a digit that changes inside its window or sits between levels: there is no
  code to compare with, and cph_ctrl reads the digit at one instant and cannot see the move; the
  sample counts as a mismatch (and as unstable, printed beside).
The figure is the count of mismatching samples.
"""

import os
import re
import shutil
import subprocess
from pathlib import Path

from . import digits, stagerule, waveform
from .waveform import WaveformError

ROOT = Path(__file__).resolve().parents[2]
LATENCY = 6   # rising edges from sample n's stage-1 phase (E(2n)) to its code (after E(2n + 12))
FLUSH = LATENCY + 3
MOVE = 50e-9  # a digit change further than this from its stage's capture edges moves inside its window
BITS = [digits.node(k, b) for k in range(stagerule.STAGES, 0, -1) for b in (1, 0)]  # d8_1 .. d1_0


class ReplayError(RuntimeError):
    """A replay that could not run: a missing tool, a failed compile, a garbled or short replay."""


def stimulus(wave, vdd):
    """[(time_ps, clk, bits)] from the waveform: one line per time at which a level changes.

    bits: a string of sixteen 0/1, d8_1 first, as cph_ctrl's d[8:1][1:0] reads it.
    """
    names = ["clk"] + BITS
    missing = [name for name in ["time"] + names if name not in wave]
    if missing:
        raise WaveformError(f"missing vectors {', '.join(missing)}")
    time = wave["time"]
    level = {name: int(wave[name][0] >= vdd / 2) for name in names}
    events = []
    for name in names:
        for rising in (True, False):
            events += [(round(t * 1e12), name, int(rising)) for t in waveform.crossings(time, wave[name], vdd / 2, rising)]
    events.sort()
    lines = [(round(time[0] * 1e12), dict(level))]
    for t, name, value in events:
        if t != lines[-1][0]:
            lines.append((t, dict(lines[-1][1])))
        lines[-1][1][name] = value
    edges = digits.clock_edges(time, wave["clk"], vdd)
    rises = edges[0::2]
    if len(rises) < 2:
        raise WaveformError(f"the clock rises {len(rises)} times")
    period = sorted(b - a for a, b in zip(rises, rises[1:]))[(len(rises) - 1) // 2]
    if edges[-1] + period / 2 <= time[-1]:
        raise WaveformError(f"the clock stops at {edges[-1]:.4g} s, before the waveform ends at {time[-1]:.4g} s")
    clk = lines[-1][1]["clk"]
    for h in range(1, 2 * FLUSH + 1):
        clk = 1 - clk
        lines.append((round((edges[-1] + h * period / 2) * 1e12), dict(lines[-1][1], clk=clk)))
    return [(t, state["clk"], "".join(str(state[name]) for name in BITS)) for t, state in lines]


def read_margin(lines, edges, end):
    """(least time in s from a digit change to an edge on which cph_ctrl reads that stage for a
    sample from 0 on; count of digit changes after the stage's capture of sample 0 that lie more than
    MOVE from every capture edge of the stage), up to time end. Stage k captures sample n on E(2n+k)
    and is read on E(2n+k+1)."""
    worst, moves = None, 0
    for (t, _, bits), (_, _, bits0) in zip(lines[1:], lines):
        if t > end * 1e12:
            break
        for i, (b, b0) in enumerate(zip(bits, bits0)):
            if b == b0:
                continue
            stage = stagerule.STAGES - i // 2
            reads = [e * 1e12 for e in edges[stage + 1::2]]
            gap = min((abs(t - e) for e in reads), default=None)
            if gap is not None and (worst is None or gap < worst):
                worst = gap
            captures = [abs(t - e * 1e12) for e in edges[stage::2]]
            moves += bool(captures) and t > edges[stage] * 1e12 and min(captures) > MOVE * 1e12
    return (None if worst is None else worst * 1e-12), moves


def reference(wave, vdd, stages=stagerule.STAGES):
    """[(n, code or None, why)] for every sample whose stable windows all lie in the waveform.

    The reading is digits.codes()'s (digits.stage_digit, stagerule.code_of_digits), sample by sample:
    why is "" for a code, "refused" for a pair D1 without D0, "unstable" for a digit that moves
    inside its window or sits between levels.
    """
    edges = digits.clock_edges(wave["time"], wave["clk"], vdd)
    found, n = [], 0
    while 2 * n + stages + 1 < len(edges):
        got, why = [], ""
        for k in range(1, stages + 1):
            try:
                got.append(digits.stage_digit(wave, edges, k, n, vdd))
            except digits.RefusedPair:
                got.append(0)
                why = why or "refused"
            except WaveformError:
                got.append(0)
                why = "unstable"
        found.append((n, None if why else stagerule.code_of_digits(got), why))
        n += 1
    if not found:
        raise WaveformError(f"the waveform holds no complete conversion ({len(edges)} clock edges)")
    return found


def run_ctrl(lines, release_ps, folder, rtl=ROOT / "rtl" / "cph_ctrl.sv"):
    """Play the stimulus into cph_ctrl; {r: (code, valid)} for every rising edge r after the release."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    stim = folder / "stim.txt"
    stim.write_text("".join(f"{t} {c} {bits}\n" for t, c, bits in lines))
    image = folder / "replay.vvp"
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise ReplayError(f"{tool} is not installed")
    done = subprocess.run(["iverilog", "-g2012", "-o", str(image), str(ROOT / "tb" / "cph_ctrl_replay_tb.sv"), str(rtl)],
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise ReplayError(f"iverilog failed: {done.stderr.strip()[:400]}")
    done = subprocess.run(["vvp", "-n", str(image), f"+stim={stim}", f"+release={release_ps}"],
                          capture_output=True, text=True, cwd=folder)
    (folder / "replay.log").write_text(done.stdout + done.stderr)
    count = re.search(r"^replay_lines = (\d+)$", done.stdout, re.M)
    if done.returncode != 0 or count is None or int(count.group(1)) != len(lines):
        raise ReplayError(f"the replay did not play its {len(lines)} lines (exit {done.returncode}); see {folder / 'replay.log'}")
    out = {}
    for match in re.finditer(r"^code (\d+) (\S+) (\S+)$", done.stdout, re.M):
        r, code, valid = match.groups()
        out[int(r)] = (int(code) if code.isdigit() else None, valid)
    return out


def compare(ref, out):
    """(mismatches, unstable, compared) of the extraction's samples against cph_ctrl's outputs."""
    mismatches = unstable = 0
    for n, code, why in ref:
        r = n + LATENCY
        if r not in out:
            raise ReplayError(f"cph_ctrl gave no output for sample {n} (rising edge {r})")
        got, valid = out[r]
        if why == "unstable":
            unstable += 1
            mismatches += 1
        elif why == "refused":
            mismatches += valid != "0"
        else:
            mismatches += not (valid == "1" and got == code)
    return mismatches, unstable, len(ref)


def replay(wave, vdd, folder, rtl=ROOT / "rtl" / "cph_ctrl.sv"):
    """(mismatches, unstable, samples, read margin in s, moves) of one waveform {name: values} replayed into cph_ctrl."""
    lines = stimulus(wave, vdd)
    edges = digits.clock_edges(wave["time"], wave["clk"], vdd)
    release = round((wave["time"][0] + edges[0]) / 2 * 1e12)
    if release < 2:
        raise WaveformError("the waveform starts too close to its first rising clock edge to reset the control")
    return compare(reference(wave, vdd), run_ctrl(lines, release, folder, rtl)) + read_margin(lines, edges, wave["time"][-1])


def run_file(run_folder, vdd):
    """The mismatch count of a transfer run's wave.txt (its replay in RUN/replay); prints a summary."""
    run_folder = Path(run_folder)
    return run_wave(waveform.read(run_folder / "wave.txt", ["clk"] + BITS), vdd, run_folder)


def run_wave(wave, vdd, run_folder):
    """run_file on a waveform already read (it needs time, clk and the sixteen digits)."""
    run_folder = Path(run_folder)
    mismatches, unstable, samples, margin, moves = replay(wave, vdd, run_folder / "replay")
    near = "no digit changes" if margin is None else f"closest digit change {margin * 1e9:.1f} ns from a read edge"
    print(f"# {run_folder.name}: cph_ctrl replay, {mismatches} of {samples} samples mismatch ({unstable} refused "
          f"by the extraction as unstable); {near}; {moves} digit changes more than {MOVE * 1e9:.0f} ns from "
          "a capture edge", flush=True)
    return mismatches


def main(argv=None):
    import argparse
    import sys
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("runs", nargs="+", help="transfer run folders holding wave.txt")
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", 1.8)))
    args = parser.parse_args(argv)
    worst = 0
    try:
        for run in args.runs:
            worst = max(worst, run_file(run, args.vdd))
    except (ReplayError, WaveformError, OSError) as error:
        print(f"# replay: {error}", file=sys.stderr)
        return 1
    print(f"ctrl_replay_mismatches = {worst}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
