"""Parameters of the pipeline model from block runs at one corner, written as its PARAMS file.

Five small plain decks, each on one ngspice thread (design-notes-model.md gives what each measures):
- bias: cph_bias's output current into a stage's pfet diode, I_B (every later bench source is a copy
  of it, so the block runs see the corner's own bias); with pH points, also the readout's I_OUT;
- law: cph_copier sampling into cph_squarer, IREF from cph_isq at each digit state, the next copier
  as load (as benches/square.sp), and a second cph_isq into 0.8 V (as benches/isq.sp): Isq_d and
  g_d(I) = IOUT Isq_d / IIN^2 over each segment's input range;
- copier: cph_copier at eleven levels with the stage bench's clock edges and input sink, OUTS into
  cph_squarer: e_c(I) = held OUTS current at the end of hold / input current at the end of sample - 1,
  in the fourth period at a constant input (the change from the third is printed: a copier that has
  not settled from period to period shows there);
- trip_lo, trip_hi: cph_stage with a staircase input, one step a conversion, up through a window
  around IL (IH) and back down: the middle of the rising and the falling trip of D0 (D1), referred to
  the held current by e_c.
A run that fails, a value missing or out of its range, or a trip not found raises ParamError.
"""

import concurrent.futures
import math
import os
import re
import subprocess
import time
from pathlib import Path

from . import channel

ISQ_UNIT = 100e-9      # Isq_0 at I_B = 400 nA
IB_NOMINAL = 400e-9
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
# segment input ranges (held current, in units of Isq_0): each digit's residue over its thresholds and beyond
LAW_RANGES = {0: (0.7, 4.5), 1: (2.0, 9.0), 2: (4.0, 22.0)}
LAW_POINTS = 8
COPIER_LEVELS = [16 ** (j / 8) for j in range(-1, 10)]   # 0.71 .. 22.6 Isq_0
COPIER_PERIODS = 4     # a constant input: the held current of the last two periods
TRIP_STEP = 1.04
TRIP_WINDOW = (0.5, 1.35)                              # around the nominal threshold
MAX_FLICKER = 2
IL_NOMINAL, IH_NOMINAL = 3.0, 6.0                      # in units of Isq_0
NAMES = ["bias", "law", "copier", "trip_lo", "trip_hi"]

NFET = "sky130_fd_pr__nfet_01v8"
PLVT = "sky130_fd_pr__pfet_01v8_lvt"


class ParamError(RuntimeError):
    """A block run failed, or a figure it gave can't be used."""


def areas(w, nf=1):
    """ad, as, pd, ps of a device of width w (um), as the cells write them."""
    a = 0.29 * w / nf
    p = 2 * (w / nf + 0.29)
    return f"ad={a:.4g} as={a:.4g} pd={p:.4g} ps={p:.4g}"


def dev(name, d, g, s, b, model, w, l, nf=1):
    return f"{name} {d} {g} {s} {b} {model} W={w:g} L={l:g} nf={nf} {areas(w, nf)}"


def prologue(title, header, netlist, extra=()):
    """Title, header, netlist and the levels above the leaves that the netlist does not define."""
    defined = {line.split()[1].lower() for line in Path(netlist).read_text().splitlines()
               if line.lower().startswith(".subckt") and len(line.split()) > 1}
    lines = [f"* {title}", f".include {header}", f".include {netlist}"]
    lines += [f".include {channel.ROOT / 'cells' / name}.spice" for name in extra if name not in defined]
    return "\n".join(lines)


# ---- decks ---------------------------------------------------------------------------------------

def bias_deck(header, netlist, vdd, phs=()):
    """cph_bias's outputs into the stages' pfet diodes; with phs, the readout's I_OUT at each pH."""
    lines = [prologue("model parameters: bias" + (" and readout" if phs else ""), header, netlist),
             f"Vdd vdd_src 0 {vdd}", "Rdd vdd_src vdd 1",
             "XB vdd 0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 cph_bias",
             "* each output into a stage's MPD (pfet_01v8_lvt 4 x 0.84/4); Vm1 measures one"]
    for k in range(1, 11 if not phs else 9):
        lines.append(f"Vm{k} p{k} b{k} 0")
        lines.append(dev(f"XD{k}", f"p{k}", f"p{k}", "vdd", "vdd", PLVT, 3.36, 4, 4))
    if phs:
        lines += [f".include {channel.ROOT / 'models' / name}.spice" for name in channel.MODELS]
        lines += [".param ph=7",
                  f"Vel el 0 {channel.ELECTRODE_V}", "Rel el vg 10k",
                  "Xis isd vg src src cph_isfet ph={ph}", "Xre rfd vg src src cph_refet",
                  "XR vdd 0 isd rfd src b9 b10 sig cph_readout",
                  "* I_OUT into stage 1's storage diode (pfet_01v8_lvt 2/2, as the pipeline's dummy load)",
                  "Vmo pin sig 0", dev("XDL", "pin", "pin", "vdd", "vdd", PLVT, 2, 2)]
    ctl = [".control", "set num_threads=1", "let ib = 0", "let io = 0", "op", "let ib = i(Vm1)",
           'echo "ib $&ib"']
    for ph in phs:
        ctl += [f"alterparam ph = {ph}", "reset", "op", "let io = i(Vmo)", "let ib = i(Vm1)",
                f'echo "iout {ph} $&io $&ib"']
    return "\n".join(lines + ctl + [".endc", ".end", ""])


def local_bias(ib):
    """The stage's local bias from I_B, device for device (cells/cph_stage.spice): MPD, MVB, MNB give
    VBH, MNC and MPC give VCP, so the Isq legs and the copier's cascode see the stage's own copies."""
    return ["* the stage's local bias: I_B out of MPD; MVB, MNB: VBH; MNC, MPC: VCP",
            f"IB ibn 0 {ib:.6g}",
            dev("XMPD", "ibn", "ibn", "vdd", "vdd", PLVT, 3.36, 4, 4),
            dev("XMVB", "vbh", "ibn", "vdd", "vdd", PLVT, 3.36, 4, 4),
            dev("XMNB", "vbh", "vbh", "0", "0", NFET, 2, 4),
            dev("XMNC", "vcp", "vbh", "0", "0", NFET, 2, 4),
            dev("XMPC", "vcp", "vcp", "vdd", "vdd", PLVT, 0.42, 2)]


def law_points(ib):
    unit = ISQ_UNIT * ib / IB_NOMINAL
    out = []
    for d, (lo, hi) in LAW_RANGES.items():
        for j in range(LAW_POINTS):
            out.append((d, unit * lo * (hi / lo) ** (j / (LAW_POINTS - 1))))
    return out


def law_deck(header, netlist, vdd, ib):
    lines = [prologue("model parameters: squarer law and Isq", header, netlist),
             f"VDD vdd 0 {vdd}",
             "* both copiers sampling, through 10 kohm",
             f"VSMP smp_s 0 {vdd}", "RSMP smp_s smp 10k", "VSMPB smpb_s 0 0", "RSMPB smpb_s smpb 10k",
             *local_bias(ib),
             "* digits through 10 kohm",
             "VD0 d0s 0 0", "RD0 d0s d0 10k", f"VD0B d0bs 0 {vdd}", "RD0B d0bs d0b 10k",
             "VD1 d1s 0 0", "RD1 d1s d1 10k", f"VD1B d1bs 0 {vdd}", "RD1B d1bs d1b 10k",
             "* input pulled from the copier's IN through 1 Gohm",
             "IIN in 0 100n", "RIN in 0 1G",
             "XC1 vdd 0 in outs outc smp smpb vcp cph_copier",
             "VMI outs sq_iin 0",
             dev("XMSD", "outc", "outc", "0", "0", NFET, 2, 2),
             "* IREF from the stage's Isq legs, fed by MNQ",
             dev("XMNQ", "ibq", "vbh", "0", "0", NFET, 2, 4),
             "XQ vdd 0 ibq q_iref d0 d0b d1 d1b cph_isq",
             "VMR q_iref sq_iref 0",
             "XSQ vdd 0 sq_iin sq_iref sq_iout vbh cph_squarer",
             "* load: the next stage's copier, sampling",
             "VMO in2 sq_iout 0",
             "XC2 vdd 0 in2 outs2 outc2 smp smpb vcp cph_copier",
             dev("XL2", "outs2", "outs2", "0", "0", NFET, 2, 2), dev("XL3", "outc2", "outc2", "0", "0", NFET, 2, 2),
             "* Isq values: a second copy of the legs into 0.8 V (as benches/isq.sp)",
             dev("XMNQ2", "ibq2", "vbh", "0", "0", NFET, 2, 4),
             "XQ2 vdd 0 ibq2 iref2 d0 d0b d1 d1b cph_isq",
             "VREF iref2 0 0.8"]
    ctl = [".control", "set num_threads=1",
           "let gain = 1", "let ii = 0", "let mi = 0", "let mr = 0", "let mo = 0", "let qv = 0"]
    states = {0: (0, 0), 1: (1, 0), 2: (1, 1)}
    last = None
    for d, target in law_points(ib):
        if d != last:
            d0, d1 = states[d]
            ctl += [f"alter VD0 dc = {d0 * vdd}", f"alter VD0B dc = {(1 - d0) * vdd}",
                    f"alter VD1 dc = {d1 * vdd}", f"alter VD1B dc = {(1 - d1) * vdd}"]
            last = d
        ctl += [f"let ii = {target:.6g} / gain", "alter IIN dc = $&ii", "op",
                "let mi = i(VMI)", "let mr = i(VMR)", "let mo = i(VMO)", "let qv = i(VREF)",
                "let gain = mi / ii", f'echo "law {d} {target:.6g} $&mi $&mr $&mo $&qv"']
    return "\n".join(lines + ctl + [".endc", ".end", ""])


def clocks(vdd, prefix=""):
    """The stage bench's PH1 (sample 5 .. 495 ns of each microsecond) and its complement, 1 ns edges."""
    return [f"VP1{prefix} p1s{prefix} 0 PULSE(0 {vdd} 5n 1n 1n 489n 1u)",
            f"VP1B{prefix} p1bs{prefix} 0 PULSE({vdd} 0 5n 1n 1n 489n 1u)"]


def sink(name, node, current):
    """The stage bench's input: a cascoded nfet sink pulling `current` (a source spec) from node."""
    return [f"IBS{name} vdd nd{name} {current}",
            dev(f"XN1{name}", f"nd{name}", f"nd{name}", "0", "0", NFET, 4, 2),
            dev(f"XN2{name}", f"ns{name}", f"nd{name}", "0", "0", NFET, 4, 2),
            dev(f"XN3{name}", f"nc{name}", "vcn", f"ns{name}", "0", NFET, 8, 0.5),
            f"VMI{name} {node} nc{name} 0"]


def copier_levels(ib):
    return [ISQ_UNIT * ib / IB_NOMINAL * x for x in COPIER_LEVELS]


def copier_deck(header, netlist, vdd, ib):
    unit = ISQ_UNIT * ib / IB_NOMINAL
    lines = [prologue("model parameters: copier error against the level", header, netlist),
             f"VDD vdd 0 {vdd}", *clocks(vdd), "VCN vcn 0 1.0", *local_bias(ib)]
    saves = []
    for k, level in enumerate(copier_levels(ib)):
        d = int(level >= IL_NOMINAL * unit) + int(level >= IH_NOMINAL * unit)
        isq = unit * 4 ** d
        lines += [f"* level {k}: {level:.4g} A, Isq {isq:.4g} A",
                  f"RP1{k} p1s smp{k} 10k", f"RP1B{k} p1bs smpb{k} 10k",
                  *sink(str(k), f"in{k}", f"{level:.6g}"),
                  f"XC{k} vdd 0 in{k} outs{k} outc{k} smp{k} smpb{k} vcp cph_copier",
                  f"VMS{k} outs{k} sqi{k} 0",
                  f"IRB{k} prd{k} 0 {isq:.6g}",
                  dev(f"XRD{k}", f"prd{k}", f"prd{k}", "vdd", "vdd", PLVT, 8, 2),
                  dev(f"XRM{k}", f"ref{k}", f"prd{k}", "vdd", "vdd", PLVT, 8, 2),
                  f"XSQ{k} vdd 0 sqi{k} ref{k} sqo{k} vbh cph_squarer",
                  dev(f"XDL{k}", f"sqo{k}", f"sqo{k}", "vdd", "vdd", PLVT, 2, 2),
                  dev(f"XMSD{k}", f"outc{k}", f"outc{k}", "0", "0", NFET, 2, 2),
                  dev(f"XMSL{k}", f"cl{k}", f"outc{k}", "0", "0", NFET, 2, 2),
                  dev(f"XMSH{k}", f"cl{k}", f"outc{k}", "0", "0", NFET, 2, 2),
                  f"VCL{k} cl{k} 0 0.9"]
        saves += [f"i(VMI{k})", f"i(VMS{k})"]
    lines.append(".options method=gear")
    last = COPIER_PERIODS - 1
    ctl = [".control", "set num_threads=1", f"save {' '.join(saves)}", f"tran 1n {COPIER_PERIODS}u 0 5n"]
    # the last period: end of sample (input and tracking copy), end of hold (held); the period before: held
    for k in range(len(COPIER_LEVELS)):
        ctl += [f"meas tran a{k} find i(VMI{k}) at={last}.485u", f"meas tran s{k} find i(VMS{k}) at={last}.485u",
                f"meas tran h{k} find i(VMS{k}) at={last}.985u", f"meas tran h2{k} find i(VMS{k}) at={last - 1}.985u",
                f'echo "copier {k} $&a{k} $&s{k} $&h{k} $&h2{k}"']
    return "\n".join(lines + ctl + [".endc", ".end", ""])


def trip_levels(ib, which):
    """The staircase: up through the window one step a conversion, then back down."""
    unit = ISQ_UNIT * ib / IB_NOMINAL
    centre = (IL_NOMINAL if which == "lo" else IH_NOMINAL) * unit
    lo, hi = TRIP_WINDOW
    n = math.ceil(math.log(hi / lo) / math.log(TRIP_STEP)) + 1
    up = [centre * lo * TRIP_STEP ** k for k in range(n)]
    return up + up[-2::-1]


def trip_deck(header, netlist, vdd, ib, which):
    levels = trip_levels(ib, which)
    pwl = [f"0 {levels[0]:.6g}"]
    for k in range(1, len(levels)):   # the input steps at the start of each sample phase
        pwl += [f"{k}.004u {levels[k - 1]:.6g}", f"{k}.005u {levels[k]:.6g}"]
    stop = len(levels) + 0.8
    lines = [prologue(f"model parameters: the stage's {'IL' if which == 'lo' else 'IH'} trip on a staircase",
                      header, netlist, extra=["cph_stage"]),
             f"VDD vdd 0 {vdd}", *clocks(vdd), "RP1 p1s ph1 10k", "RP1B p1bs ph1b 10k", "VCN vcn 0 1.0",
             f"IB ib 0 {ib:.6g}",
             *sink("", "in", f"PWL({' '.join(pwl)})"),
             "XDUT vdd 0 in out ib ph1 ph1b d0 d1 cph_stage",
             "* residue into a storage diode (the pipeline's dummy load)",
             dev("XDL", "out", "out", "vdd", "vdd", PLVT, 2, 2)]
    bit = "d0" if which == "lo" else "d1"
    lines.append(".options method=gear")
    ctl = [".control", "set num_threads=1", f"save i(VMI) v({bit})",
           f"tran 1n {stop:.3g}u 0 5n"]
    for k in range(len(levels)):
        ctl += [f"meas tran a{k} find i(VMI) at={k + 0.485:.4g}u", f"meas tran q{k} find v({bit}) at={k + 0.75:.4g}u",
                f'echo "trip {k} $&a{k} $&q{k}"']
    return "\n".join(lines + ctl + [".endc", ".end", ""])


# ---- runs ---------------------------------------------------------------------------------------

def run_deck(folder, name, text):
    """Runs one deck in folder/name; returns its log. Raises ParamError when ngspice fails."""
    where = Path(folder) / name
    where.mkdir(parents=True, exist_ok=True)
    (where / "deck.sp").write_text(text)
    (where / ".spiceinit").write_text(SPICEINIT)
    start = time.monotonic()
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=where, capture_output=True, text=True,
                          env=dict(os.environ, OMP_NUM_THREADS="1"))
    log = done.stdout + done.stderr
    log += f"\n# {name}: ngspice run time {time.monotonic() - start:.1f} s\n"
    (where / "run.log").write_text(log)
    bad = [line for line in log.splitlines() if re.search(r"simulation\(s\) aborted|Timestep too small|"
                                                         r"^\s*Error|no such vector|meas.*fail", line, re.I)]
    if done.returncode != 0 or bad:
        raise ParamError(f"{name}: ngspice failed (exit {done.returncode}): {'; '.join(bad[:3])} ({where / 'run.log'})")
    return log


def rows(log, key, width):
    """The numeric rows of an echo line 'key ...' in a log, each with width values."""
    out = []
    for line in log.splitlines():
        tok = line.split()
        if tok[:1] != [key]:
            continue
        try:
            values = [float(t) for t in tok[1:]]
        except ValueError:
            raise ParamError(f"a {key} line is not numeric (a failed measure): {line.strip()!r}") from None
        if len(values) != width or any(math.isnan(v) for v in values):
            raise ParamError(f"a {key} line is short or not a number: {line.strip()!r}")
        out.append(values)
    if not out:
        raise ParamError(f"no {key} lines in the log")
    return out


def parse_bias(log):
    (ib,), = rows(log, "ib", 1)[:1]
    if not 150e-9 < ib < 1.2e-6:
        raise ParamError(f"bias: I_B {ib:.4g} A is out of range (a failed operating point?)")
    return ib


def parse_readout(log, phs):
    got = {v[0]: (v[1], v[2]) for v in rows(log, "iout", 3)}
    missing = [ph for ph in phs if float(ph) not in got]
    if missing:
        raise ParamError(f"readout: no I_OUT at pH {missing}")
    out = {}
    for ph in phs:
        io, ib = got[float(ph)]
        if not 20e-9 < io < 5e-6:
            raise ParamError(f"readout: I_OUT {io:.4g} A at pH {ph} is out of range")
        out[ph] = io
    return out


def parse_law(log, ib):
    unit = ISQ_UNIT * ib / IB_NOMINAL
    isq, tables = {}, {0: [], 1: [], 2: []}
    for d, target, mi, mr, mo, qv in rows(log, "law", 6):
        d = int(d)
        if mi <= 0 or mr <= 0 or mo <= 0 or qv <= 0 or abs(mi / target - 1) > 0.15:
            raise ParamError(f"law: point d={d} target {target:.4g} A gave IIN {mi:.4g}, IREF {mr:.4g}, "
                             f"IOUT {mo:.4g}, Isq {qv:.4g} (a failed operating point?)")
        isq.setdefault(d, qv)
        if abs(qv / isq[d] - 1) > 1e-3:
            raise ParamError(f"law: Isq_{d} moved from {isq[d]:.5g} to {qv:.5g} A between points")
        tables[d].append((mi, mo * isq[d] / (mi * mi), mr))
    for d in (0, 1, 2):
        if len(tables[d]) != LAW_POINTS:
            raise ParamError(f"law: {len(tables[d])} points for d={d}, {LAW_POINTS} expected")
        if not 1 / 3 < isq[d] / (unit * 4 ** d) < 3:
            raise ParamError(f"law: Isq_{d} = {isq[d]:.4g} A, far from {unit * 4 ** d:.4g} A")
        xs = [p[0] for p in tables[d]]
        if any(b <= a for a, b in zip(xs, xs[1:])):
            raise ParamError(f"law: the input currents of d={d} do not rise")
    return [isq[0], isq[1], isq[2]], tables


def parse_copier(log, ib):
    levels = copier_levels(ib)
    table = []
    for k, a, s, h, h2 in rows(log, "copier", 5):
        level = levels[int(k)]
        if a <= 0 or h <= 0 or abs(a / level - 1) > 0.15:
            raise ParamError(f"copier: level {level:.4g} A gave input {a:.4g} A and held {h:.4g} A")
        table.append((a, h / a - 1, s / a - 1, h / h2 - 1))
    if len(table) != len(levels):
        raise ParamError(f"copier: {len(table)} levels of {len(levels)}")
    if any(b[0] <= a[0] for a, b in zip(table, table[1:])):
        raise ParamError("copier: the measured input currents do not rise")
    return table


def parse_trip(log, ib, which, vdd):
    """(trip, rising trip, falling trip, flicker, digits) of the staircase, in input current.

    On the way up (from conversion 1: conversion 0 starts from the operating point) the rising trip
    lies between the levels k and k+1, k the number of 0 digits read on the way up, at their geometric
    mean; on the way down the falling trip likewise from the number of 1 digits. A clean step gives
    the last level read 0 and the first read 1. flicker: the digits out of that order (a decision
    that changes back near the trip); more than MAX_FLICKER, or a trip outside the window, fails.
    The trip is the geometric mean of the rising and the falling trip.
    """
    levels = trip_levels(ib, which)
    steps = rows(log, "trip", 3)
    if len(steps) != len(levels):
        raise ParamError(f"trip_{which}: {len(steps)} conversions of {len(levels)}")
    bits = []
    for k, a, q in steps:
        if a <= 0:
            raise ParamError(f"trip_{which}: input {a:.4g} A in conversion {int(k)}")
        if 0.2 * vdd < q < 0.8 * vdd:
            raise ParamError(f"trip_{which}: digit at {q:.3g} V in conversion {int(k)}, neither 0 nor 1")
        bits.append(int(q > vdd / 2))
    inputs = [a for _, a, _ in steps]
    n = (len(levels) + 1) // 2
    up, down = bits[1:n], bits[n - 1:]
    zeros, ones = up.count(0), down.count(1)
    if not 0 < zeros < len(up) or not 0 < ones < len(down):
        raise ParamError(f"trip_{which}: the digit over the staircase is {bits}, with no step up and down within the window")
    flicker = sum(b != (k >= zeros) for k, b in enumerate(up)) + sum(b != (k < ones) for k, b in enumerate(down))
    if flicker > MAX_FLICKER:
        raise ParamError(f"trip_{which}: the digit over the staircase is {bits}: {flicker} digits out of order")
    rise = math.sqrt(inputs[zeros] * inputs[zeros + 1])
    fall = math.sqrt(inputs[n - 2 + ones] * inputs[n - 1 + ones])
    return math.sqrt(rise * fall), rise, fall, flicker, bits


def lookup(table, i, default):
    """As the model's lookup: linear in log I between points, flat beyond; table [(I, value)]."""
    if not table:
        return default
    if i <= table[0][0]:
        return table[0][1]
    if i >= table[-1][0]:
        return table[-1][1]
    k = 0
    while table[k + 1][0] < i:
        k += 1
    x = math.log(i / table[k][0]) / math.log(table[k + 1][0] / table[k][0])
    return table[k][1] + x * (table[k + 1][1] - table[k][1])


def fit(ib, law, copier, trips):
    """The model's parameters: {il, ih, isq, copier, law0..law2} with their tables [(I, value)]."""
    isq, tables = law
    ec = [(a, e) for a, e, _, _ in copier]
    il_in, ih_in = trips["lo"][0], trips["hi"][0]
    return {"ib": ib, "trips": {w: t[1:4] for w, t in trips.items()},
            "il": il_in * (1 + lookup(ec, il_in, 0.0)), "ih": ih_in * (1 + lookup(ec, ih_in, 0.0)),
            "il_input": il_in, "ih_input": ih_in,
            "isq": isq, "copier": ec,
            "law0": [(i, g) for i, g, _ in tables[0]], "law1": [(i, g) for i, g, _ in tables[1]],
            "law2": [(i, g) for i, g, _ in tables[2]],
            "copier_track": [(a, s) for a, _, s, _ in copier], "copier_drift": [(a, r) for a, _, _, r in copier],
            "iref_port": {d: [(i, r) for i, _, r in tables[d]] for d in (0, 1, 2)}}


def write(path, p):
    """The PARAMS file of rtl/cph_pipeline_model.sv."""
    lines = [f"il {p['il']:.9e}", f"ih {p['ih']:.9e}", "isq " + " ".join(f"{v:.9e}" for v in p["isq"])]
    for name in ("copier", "law0", "law1", "law2"):
        table = p[name]
        if not table:   # no table: the model's default (e_c = 0, g = 1)
            continue
        lines.append(f"{name} {len(table)} " + " ".join(f"{i:.9e} {v:.9e}" for i, v in table))
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


def ideal(isq=(100e-9, 400e-9, 1600e-9), il=300e-9, ih=600e-9):
    """Parameters with every term ideal but those given."""
    return {"il": il, "ih": ih, "isq": list(isq), "copier": [], "law0": [], "law1": [], "law2": []}


def write_ideal(path, **kw):
    return write(path, ideal(**kw))


def comments(p):
    """The parameters as comment lines for a bench's output."""
    (lr, lf, lx), (hr, hf, hx) = p["trips"]["lo"], p["trips"]["hi"]
    out = [f"# model parameters: I_B {p['ib'] * 1e9:.2f} nA; IL {p['il'] * 1e9:.2f} nA held "
           f"({p['il_input'] * 1e9:.2f} nA at the input), IH {p['ih'] * 1e9:.2f} nA held ({p['ih_input'] * 1e9:.2f} nA)",
           f"# stage trips at the input, rising / falling staircase: IL {lr * 1e9:.1f} / {lf * 1e9:.1f} nA, "
           f"IH {hr * 1e9:.1f} / {hf * 1e9:.1f} nA; digits out of order {lx}, {hx}",
           "# Isq " + ", ".join(f"{v * 1e9:.3f}" for v in p["isq"]) + " nA; ratios "
           f"{p['isq'][1] / p['isq'][0]:.5f}, {p['isq'][2] / p['isq'][1]:.5f}",
           "# copier e_c (held/input - 1, %): " + ", ".join(f"{i * 1e9:.0f} nA {e * 100:+.3f}" for i, e in p["copier"]),
           "# copier held, change from the period before (%): " +
           ", ".join(f"{i * 1e9:.0f} nA {e * 100:+.3f}" for i, e in p["copier_drift"]),
           "# copier tracking copy at the end of sample / input - 1 (%): " +
           ", ".join(f"{i * 1e9:.0f} nA {e * 100:+.3f}" for i, e in p["copier_track"])]
    for d in (0, 1, 2):
        out.append(f"# law{d} g (IOUT Isq/IIN^2 - 1, %): " +
                   ", ".join(f"{i * 1e9:.0f} nA {(g - 1) * 100:+.3f}" for i, g in p[f"law{d}"]))
    return out


def run(folder, header, netlist, vdd, jobs=2, ib=None, phs=()):
    """The block runs at one corner into folder; returns (params, readout {pH: I_OUT} or {}).

    ib: the bias current to use; None takes it from cph_bias (the first run). phs: pH points at which
    the bias run also takes the readout's I_OUT.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    readout = {}
    if ib is None or phs:
        log = run_deck(folder, "bias", bias_deck(header, netlist, vdd, phs))
        ib = parse_bias(log) if ib is None else ib
        if phs:
            readout = parse_readout(log, phs)
    decks = {"law": law_deck(header, netlist, vdd, ib), "copier": copier_deck(header, netlist, vdd, ib),
             "trip_lo": trip_deck(header, netlist, vdd, ib, "lo"), "trip_hi": trip_deck(header, netlist, vdd, ib, "hi")}
    logs, failures = {}, []
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, min(jobs, 2))) as pool:
        futures = {pool.submit(run_deck, folder, name, text): name for name, text in decks.items()}
        for future in concurrent.futures.as_completed(futures):
            try:
                logs[futures[future]] = future.result()
            except ParamError as error:
                failures.append(str(error))
    if failures:
        raise ParamError("; ".join(failures))
    law = parse_law(logs["law"], ib)
    copier = parse_copier(logs["copier"], ib)
    trips = {w: parse_trip(logs[f"trip_{w}"], ib, w, vdd) for w in ("lo", "hi")}
    params = fit(ib, law, copier, trips)
    write(folder / "params.txt", params)
    return params, readout
