"""The transfer bench: the whole channel on transistors at pH 4 to 10, one ngspice run a pH point.

Each run starts from its own operating point at its pH and converts at the clock period; the code
of the pH is the settled code of the last four conversions before the step (digits.settled_code).
Then, on a stated clock edge, the electrode's pH steps to the far end of the range (to 10 from pH 4
to 6, to 4 from pH 7 to 10), and the first sample belonging to the new pH is judged against the
settled code of that end's own run: a channel too slow to follow an array scan shows there.

The step: a quarter period after the falling clock edge E(2m-1), so a quarter period after stage 1
has taken sample m-1 and a quarter period before it starts sampling sample m (the first sample of
the new pH), a source in series with the ISFET's gate steps V(vg) - V(gis) by +53 mV a pH unit up
(the sense of the ISFET model's own series source, step_volts). Sample m is read after a quarter period of readout settling plus stage 1's sample phase.

Printed (name = number): code_ph4 .. code_ph10, err_lsb (worst code error after the two-point
correction from the pH 4 and pH 10 codes), err_ph (where), power_uw (mean supply power over the
settled conversions, worst pH point), margin_low_codes and margin_high_codes (codes at pH 4 and
pH 10 from the ends), step_err_lsb (worst first-code error after the steps), run_s_ph4 .. (each
run's time), refused_runs (runs that were read but whose digits gave no code: a digit moving in its
window or between the levels, a pair 10, or codes not settled; they have no code and the bench
prints no err_lsb or step_err_lsb, but power_uw when every run was read), ctrl_replay_mismatches (each run's clock and digits replayed into cph_ctrl, its codes
against the Python extraction sample by sample: replay.py; worst run). A run that fails, or a waveform that can't be read, ends the bench with exit status 1
and no figure for it. Beside them, model_diff_lsb: the model's codes at the seven pH points (modelcheck).

    python3 -m cadphlog.transfer --signoff                   # under the sign-off tool (command bench)
    python3 -m cadphlog.transfer --corner tt --out DIR       # by hand, with its own header
"""

import argparse
import concurrent.futures
import fcntl
import os
import subprocess
import sys
import time
from pathlib import Path

from . import channel, digits, linearity, modelcheck, power, replay, waveform

PHS = [4, 5, 6, 7, 8, 9, 10]
SETTLED = 4          # conversions whose codes give the pH's code
BEFORE_STEP = 7      # samples 0..6 at the run's own pH (sample 0 starts from the operating point)
AFTER_STEP = 2       # samples m, m+1 at the new pH
MV_PER_PH = 0.053


def far_end(ph):
    return PHS[-1] if ph < 7 else PHS[0]


def step_volts(ph):
    """The gate step V(vg) - V(gis) that takes the ISFET from pH ph to the far end: +53 mV a pH unit,
    the same sense as the model's own series source (V(G) - V(Gi) = 53 mV x (pH - 7))."""
    return MV_PER_PH * (far_end(ph) - ph)


def step_time(edges_t0, period, m):
    """A quarter period after the falling clock edge E(2m-1), by the bench's clock (first rise at T0)."""
    return edges_t0 + (2 * m - 1) * period / 2 + period / 4


def run_one(folder, header, netlist, ph, period, after=AFTER_STEP, extra_save=()):
    """One channel run; returns its ngspice time in seconds. Raises RuntimeError when ngspice fails.

    extra_save: further vectors (ngspice names) written to wave.txt beside the digits.
    """
    folder.mkdir(parents=True, exist_ok=True)
    t_step = step_time(channel.T0, period, BEFORE_STEP)
    deck = channel.deck(header, netlist, ph, period, BEFORE_STEP + after, gate_step=(t_step, step_volts(ph)),
                        extra_save=extra_save)
    (folder / "transfer.sp").write_text(deck)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    log = folder / "run.log"
    start = time.monotonic()
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", "transfer.sp"], cwd=folder, stdout=out, stderr=subprocess.STDOUT,
                              env=dict(os.environ, OMP_NUM_THREADS="1"))
    seconds = time.monotonic() - start
    text = log.read_text(errors="replace")
    if done.returncode != 0 or "simulation(s) aborted" in text or "Timestep too small" in text:
        raise RuntimeError(f"pH {ph}: ngspice failed (exit {done.returncode}); see {log}")
    with open(log, "a") as out:
        out.write(f"\ntransfer run time at pH {ph}: {seconds:.1f} s\n")
    return seconds


def judge(wave, ph, vdd, watts):
    """(settled code, first code after the step, power in W, every code in order) from one run's waveform.

    watts: the run's supply_power, which does not depend on the codes.
    """
    conversions = digits.codes(wave, vdd)
    before = [c for c in conversions if c[0] < BEFORE_STEP]
    after = [c for c in conversions if c[0] == BEFORE_STEP]
    if len(before) < BEFORE_STEP or not after:
        raise waveform.WaveformError(f"pH {ph}: {len(conversions)} complete conversions, {BEFORE_STEP + 1} needed")
    code = digits.settled_code(before, SETTLED)
    return code, after[0][2], watts, [c for _, _, c in conversions]


def supply_power(wave, vdd):
    """Mean supply power in W over E(2 first) .. E(2m), whatever the codes: from stage 1's sample phase
    of the first settled conversion to that of sample m; its last quarter period follows the pH step."""
    edges = digits.clock_edges(wave["time"], wave["clk"], vdd)
    first = BEFORE_STEP - SETTLED
    if len(edges) <= 2 * BEFORE_STEP:
        raise waveform.WaveformError(f"{len(edges)} clock edges, {2 * BEFORE_STEP + 1} needed for the power window")
    supply = [-i for i in wave["i(vdd)"]]
    return power.average_power(wave["time"], supply, vdd, edges[2 * first], edges[2 * BEFORE_STEP])


def figures(results):
    """Printed figures from {pH: (code, code after step, watts)}."""
    codes = {ph: r[0] for ph, r in results.items()}
    worst, where, _ = linearity.two_point_error(sorted(codes.items()))
    out = {f"code_ph{ph}": codes[ph] for ph in sorted(codes)}
    out["err_lsb"] = abs(worst)
    out["err_ph"] = where
    out["power_uw"] = max(r[2] for r in results.values()) * 1e6
    out["margin_low_codes"] = codes[PHS[0]]
    out["margin_high_codes"] = 255 - codes[PHS[-1]]
    out["step_err_lsb"] = max(abs(r[1] - codes[far_end(ph)]) for ph, r in results.items())
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--signoff", action="store_true", help="take header, netlist, folder and corner from the sign-off tool")
    parser.add_argument("--corner", default="tt", choices=sorted(channel.CORNERS))
    parser.add_argument("--out", default="build/channel")
    parser.add_argument("--period", type=float, default=1e-6)
    parser.add_argument("--ph", type=float, nargs="*", default=PHS)
    parser.add_argument("--jobs", type=int, default=7)
    parser.add_argument("--after", type=int, default=AFTER_STEP, help="samples converted after the step (out-of-range check)")
    parser.add_argument("--save", nargs="*", default=[], help="further vectors to write to each run's wave.txt, e.g. v(xch.xp.xs1.cl)")
    args = parser.parse_args(argv)
    folder, header, netlist, vdd = channel.bench_setup(args.signoff, args.out, args.corner)
    phs = [int(p) if float(p).is_integer() else p for p in args.ph]
    failures, results, replays, refused = [], {}, {}, {}
    # One corner's seven runs at a time on the machine: the sign-off tool may start the bench at
    # several corners together, and each ngspice run is to keep a core of its own.
    lock_path = channel.ROOT / "build" / "transfer.lock"
    lock_path.parent.mkdir(parents=True, exist_ok=True)
    lock = open(lock_path, "w")
    fcntl.flock(lock, fcntl.LOCK_EX)
    # model_agreement: the model's block runs on the eighth core while the channel runs go
    check = modelcheck.start(folder / "model", header, netlist, vdd, PHS) if phs == PHS and args.period == 1e-6 else None
    with concurrent.futures.ThreadPoolExecutor(max_workers=min(args.jobs, len(phs))) as pool:
        futures = {pool.submit(run_one, folder / f"ph{ph}", header, netlist, ph, args.period, args.after,
                               args.save): ph for ph in phs}
        for future in concurrent.futures.as_completed(futures):
            ph = futures[future]
            try:
                seconds = future.result()
                print(f"run_s_ph{ph} = {seconds:.1f}", flush=True)
                wave = waveform.read(folder / f"ph{ph}" / "wave.txt", ["clk", "i(vdd)"] + channel.digit_nodes())
                replays[ph] = replay.run_wave(wave, vdd, folder / f"ph{ph}")
                watts = supply_power(wave, vdd)
                try:
                    results[ph] = judge(wave, ph, vdd, watts)
                except digits.Refused as error:  # the run is read, but its digits give no code
                    refused[ph] = watts
                    print(f"# pH {ph} refused: {error}; {watts * 1e6:.1f} uW", flush=True)
                    continue
                print(f"# pH {ph}: code {results[ph][0]}, first code after the step {results[ph][1]}, "
                      f"{watts * 1e6:.1f} uW", flush=True)
            except (RuntimeError, waveform.WaveformError, ValueError) as error:
                failures.append(str(error))
                print(f"# {error}", file=sys.stderr, flush=True)
    if replays:
        print(f"ctrl_replay_mismatches = {max(replays.values())}")
    if failures:
        print(f"# transfer: {len(failures)} of {len(phs)} runs failed", file=sys.stderr)
        return 1
    if refused:
        print(f"refused_runs = {len(refused)}")
        if sorted(list(refused) + list(results)) == PHS:  # every run read: the power stands without the codes
            print(f"power_uw = {max(list(refused.values()) + [r[2] for r in results.values()]) * 1e6:.4g}")
    if sorted(results) != PHS:  # a partial, refused or out-of-range set: every code of every run, no figure
        for ph in sorted(results):
            print(f"# pH {ph}: codes {results[ph][3]} (the step to pH {far_end(ph)} before sample {BEFORE_STEP})")
            print(f"code_ph{ph} = {results[ph][0]}")
        return 0
    for name, value in figures(results).items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    print("# pH   code   first code after the step (to pH)   power (uW)")
    for ph in PHS:
        code, after, watts = results[ph][:3]
        print(f"# {ph:>2}   {code:>4}   {after:>4} (pH {far_end(ph)})   {watts * 1e6:.1f}")
    if check is not None:
        modelcheck.report(check, {ph: results[ph][0] for ph in PHS})
    return 0


if __name__ == "__main__":
    sys.exit(main())
