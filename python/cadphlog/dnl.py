"""The dnl bench: block runs at one corner -> the pipeline model's parameters -> a fine ramp through the model.

The ramp is uniform in log I from Isq_0 to 16 Isq_0 of the corner (Isq_0 from the Isq legs' own run),
POINTS a code, through rtl/cph_pipeline_model.sv in Icarus. Printed (name = number): dnl_max_lsb,
dnl_min_lsb, missing_codes (linearity.dnl: the end codes left out), first_code, last_code, and the
residue step across each threshold from the fitted model, step_lo_pct and step_hi_pct (DR17): the
residues at the threshold's held current with the lower and the higher digit, their ratio against 4,
Isq ratio and squarer law included, the copier's error cancelling. The parameters follow as comment
lines. A block run, a measure or the model that fails ends the bench with exit status 1.

    python3 -m cadphlog.dnl --signoff                    # under the sign-off tool (command bench)
    python3 -m cadphlog.dnl --corner tt --out DIR        # by hand, with its own header
    python3 -m cadphlog.dnl --params FILE --plot PNG --title T   # by hand: a DNL plot from a PARAMS file
"""

import argparse
import sys
import time
from pathlib import Path

from . import channel, linearity, model, modelparams

POINTS = 64   # ramp points a code


def ramp(isq0, points=POINTS):
    """Currents uniform in log I over Isq_0 .. 16 Isq_0, each at the middle of its step."""
    n = 256 * points
    return [isq0 * 16 ** ((k + 0.5) / n) for k in range(n)]


def residue_step(p, which):
    """Residue step across IL ('lo') or IH ('hi') in %: r(d_lo) / r(d_hi) / 4 - 1 at the threshold."""
    d = 0 if which == "lo" else 1
    i = p["il"] if which == "lo" else p["ih"]
    g_lo = modelparams.lookup(p[f"law{d}"], i, 1.0)
    g_hi = modelparams.lookup(p[f"law{d + 1}"], i, 1.0)
    return ((g_lo / p["isq"][d]) / (g_hi / p["isq"][d + 1]) / 4 - 1) * 100


def figures(codes):
    """dnl_max_lsb, dnl_min_lsb, missing_codes, first_code, last_code of a ramp's codes."""
    hi, lo, missing, _ = linearity.dnl(codes)
    return {"dnl_max_lsb": hi, "dnl_min_lsb": lo, "missing_codes": missing,
            "first_code": min(codes), "last_code": max(codes)}


def worst_codes(codes, count=4):
    """Comment lines naming the codes of largest |DNL|."""
    _, _, _, table = linearity.dnl(codes)
    worst = sorted(table.items(), key=lambda kv: -abs(kv[1]))[:count]
    return "# largest |DNL|: " + ", ".join(f"code {c} {v:+.3f}" for c, v in sorted(worst))


def write_table(codes, path):
    """The DNL of each inner code as code,dnl_lsb (docs/plots.py reads it)."""
    _, _, _, table = linearity.dnl(codes)
    Path(path).write_text("code,dnl_lsb\n" + "".join(f"{c},{v:.6f}\n" for c, v in sorted(table.items())))


def plot(codes, path, title):
    """DNL against code, and the missing codes, as a small PNG."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    hi, lo, missing, table = linearity.dnl(codes)
    fig, ax = plt.subplots(figsize=(6, 2.6), dpi=100)
    ax.bar(list(table), list(table.values()), width=1.0, color="tab:blue")
    gone = [c for c, v in table.items() if v == -1]
    ax.plot(gone, [-1] * len(gone), "rv", label=f"missing ({missing})")
    ax.axhline(1, color="grey", lw=0.6, ls="--")
    ax.axhline(-1, color="grey", lw=0.6, ls="--")
    ax.set_xlim(0, 256)
    ax.set_ylim(-1.3, 1.3)
    ax.set_xlabel("code")
    ax.set_ylabel("DNL (LSB)")
    ax.set_title(title, fontsize=8)
    ax.legend(fontsize=7, loc="upper right")
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--signoff", action="store_true", help="take header, netlist, folder and corner from the sign-off tool")
    parser.add_argument("--corner", default="tt", choices=sorted(channel.CORNERS))
    parser.add_argument("--out", default="build/dnl")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--points", type=int, default=POINTS)
    parser.add_argument("--params", help="by hand: a PARAMS file written by an earlier run; no block runs")
    parser.add_argument("--plot", help="by hand: write a DNL plot to this PNG")
    parser.add_argument("--title", default="", help="the plot's title (name the run)")
    args = parser.parse_args(argv)
    if args.params:
        isq0 = float(Path(args.params).read_text().split("isq", 1)[1].split()[0])
        codes = model.codes(ramp(isq0, args.points), args.params)
        for name, value in figures(codes).items():
            print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
        if args.plot:
            plot(codes, args.plot, args.title)
        return 0
    start = time.monotonic()
    folder, header, netlist, vdd = channel.bench_setup(args.signoff, args.out, args.corner)
    try:
        params, _ = modelparams.run(folder / "blocks", header, netlist, vdd, jobs=args.jobs)
        codes = model.codes(ramp(params["isq"][0], args.points), folder / "blocks" / "params.txt", folder)
        out = figures(codes)
    except (modelparams.ParamError, model.ModelError, ValueError) as error:
        print(f"# dnl: {error}", file=sys.stderr)
        return 1
    out["step_lo_pct"] = residue_step(params, "lo")
    out["step_hi_pct"] = residue_step(params, "hi")
    for name, value in out.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    print(worst_codes(codes))
    write_table(codes, folder / "dnl.csv")
    for line in modelparams.comments(params):
        print(line)
    print(f"# dnl bench run time {time.monotonic() - start:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
