"""gm/ID tables from kit sweeps: `python3 -m cadphlog.tables OUTDIR` (make tables).

For each device (nfet_01v8, nfet_01v8_lvt, pfet_01v8_lvt) at each corner (tt 27 C, ss 0 C, ff 70 C),
one ngspice DC sweep of VGS at |VDS| = 0.6 V, VBS = 0, of a W/L = 4/2 device, saving ID, gm and Cgg.
Each table row: vgs (magnitude), id_per_sq (ID / (W/L), A), gm_id (1/V), cgg_per_um2 (F/um^2) and
ft_hz = gm / (2 pi Cgg), the delay table: a node of a device's own gate settles with tau = 1 / (2 pi ft)
at L = 2 um (ft scales as 1/L^2 in weak inversion's diffusion limit; size comments state their L).
The summary per device and corner gives the slope factor n = 1 / (UT max gm/ID), the specific
current per square Ispec (ID/(W/L) where gm/ID has fallen to 0.63 of its weak-inversion maximum,
the EKV inversion coefficient of 1) and the VGS at 100 nA and 1.6 uA per square.
Generated files (CSV, summary) are written to OUTDIR, never committed.
"""

import concurrent.futures
import csv
import math
import os
import subprocess
import sys
from pathlib import Path

PDK = os.environ.get("PDK_ROOT", "/opt/pdk")
LIB = f"{PDK}/sky130A/libs.tech/combined/sky130.lib.spice"
DEVICES = {"nfet_01v8": 1, "nfet_01v8_lvt": 1, "pfet_01v8_lvt": -1}
CORNERS = {"tt": 27.0, "ss": 0.0, "ff": 70.0}
W, L = 4.0, 2.0
K_B, Q = 1.380649e-23, 1.602176634e-19


def deck(device, corner, temp, out):
    sign = DEVICES[device]
    inst = f"m.xm1.msky130_fd_pr__{device}"
    d = "d" if sign > 0 else "-d"
    return f"""* gm/ID sweep of {device} at {corner}
.lib {LIB} {corner}
.temp {temp}
vd d 0 {0.6 * sign}
vg g 0 0
XM1 d g 0 0 sky130_fd_pr__{device} W={W} L={L} nf=1 ad={W * 0.29:.4g} as={W * 0.29:.4g} pd={2 * (W + 0.29):.4g} ps={2 * (W + 0.29):.4g}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save @{inst}[id] @{inst}[gm] @{inst}[cgg]
dc vg 0 {1.2 * sign} {0.005 * sign}
wrdata {out} @{inst}[id] @{inst}[gm] @{inst}[cgg]
.endc
.end
"""


def sweep(folder, device, corner):
    folder = Path(folder)
    run = folder / f"run_{device}_{corner}"
    run.mkdir(parents=True, exist_ok=True)
    (run / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\n")
    (run / "sweep.sp").write_text(deck(device, corner, CORNERS[corner], "sweep.txt"))
    result = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=run, capture_output=True, text=True)
    out = run / "sweep.txt"
    if result.returncode != 0 or not out.is_file():
        raise RuntimeError(f"ngspice failed for {device} at {corner}: {result.stdout[-400:]} {result.stderr[-400:]}")
    rows = []
    lines = out.read_text().split("\n")
    for line in lines[1:]:
        if not line.strip():
            continue
        vgs, i_d, gm, cgg = (float(x) for x in line.split())
        i_d, vgs = abs(i_d), abs(vgs)
        if i_d < 1e-13:
            continue
        rows.append({"vgs": vgs, "id_per_sq": i_d / (W / L), "gm_id": abs(gm) / i_d, "cgg_per_um2": abs(cgg) / (W * L),
                     "ft_hz": abs(gm) / (2 * math.pi * abs(cgg)) if cgg else math.nan})
    if len(rows) < 50:
        raise RuntimeError(f"{device} at {corner}: only {len(rows)} usable points in the sweep")
    return rows


def summarise(rows, temp):
    ut = K_B * (temp + 273.15) / Q
    peak = max(r["gm_id"] for r in rows)
    n = 1 / (ut * peak)
    above = [r for r in rows if r["gm_id"] <= 0.632 * peak and r["vgs"] > rows[0]["vgs"]]
    rising = [r for r in rows if r["gm_id"] < peak]
    ispec = next(r["id_per_sq"] for r in sorted(above, key=lambda r: r["vgs"])) if above else math.nan

    def vgs_at(current):
        for a, b in zip(rows, rows[1:]):
            if a["id_per_sq"] <= current <= b["id_per_sq"]:
                return a["vgs"] + (b["vgs"] - a["vgs"]) * math.log(current / a["id_per_sq"]) / math.log(b["id_per_sq"] / a["id_per_sq"])
        return math.nan

    return {"n": n, "gm_id_max": peak, "ispec_per_sq": ispec, "vgs_100n_sq": vgs_at(100e-9), "vgs_1u6_sq": vgs_at(1.6e-6),
            "cgg_per_um2": rows[-1]["cgg_per_um2"], "points": len(rising)}


def build(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    jobs = [(d, c) for d in DEVICES for c in CORNERS]
    with concurrent.futures.ThreadPoolExecutor(max_workers=min(len(jobs), os.cpu_count() or 2)) as pool:
        results = dict(zip(jobs, pool.map(lambda job: sweep(folder, *job), jobs)))
    summary = []
    for (device, corner), rows in results.items():
        with open(folder / f"gmid_{device}_{corner}.csv", "w", newline="") as out:
            writer = csv.DictWriter(out, fieldnames=list(rows[0]))
            writer.writeheader()
            writer.writerows(rows)
        summary.append({"device": device, "corner": corner, "temp": CORNERS[corner], **summarise(rows, CORNERS[corner])})
    with open(folder / "summary.csv", "w", newline="") as out:
        writer = csv.DictWriter(out, fieldnames=list(summary[0]))
        writer.writeheader()
        writer.writerows(summary)
    return summary


if __name__ == "__main__":
    target = sys.argv[1] if len(sys.argv) > 1 else "build/tables"
    for row in build(target):
        print(f"{row['device']:15s} {row['corner']}  n = {row['n']:.3f}  Ispec = {row['ispec_per_sq'] * 1e9:.1f} nA/sq  "
              f"VGS(100 nA/sq) = {row['vgs_100n_sq']:.3f} V  VGS(1.6 uA/sq) = {row['vgs_1u6_sq']:.3f} V  Cgg = {row['cgg_per_um2'] * 1e15:.2f} fF/um^2")
