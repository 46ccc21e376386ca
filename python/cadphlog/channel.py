"""Whole-channel decks: the cadphlog channel at one pH, converting at a clock period, with real sources.

The deck is plain ngspice. It reads the models and corner (a header), the leaf cells' netlists (the
sign-off tool's $SIGNOFF_NETLIST, or the cells/ files when run by hand), the levels above (stage,
pipeline, channel) and the ISFET/REFET bench models, and writes the clock, the sixteen latched
digits and the supply current to wave.txt.
"""

import os
from pathlib import Path

from . import stagerule

ROOT = Path(__file__).resolve().parents[2]
PDK = os.environ.get("PDK_ROOT", "/opt/pdk")
LEAVES = ["cph_bias", "cph_readout", "cph_copier", "cph_squarer", "cph_comparator", "cph_clkgen", "cph_isq"]
LEVELS = ["cph_stage", "cph_pipeline", "cph_channel"]
MODELS = ["cph_isfet", "cph_refet"]
STD_CELLS = f"{PDK}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
CORNERS = {  # as the locked limits give them
    "tt": {"process": "tt", "vdd": 1.8, "temp": 27.0, "res": "nom"},
    "ss_cold": {"process": "ss", "vdd": 1.62, "temp": 0.0, "res": "high"},
    "ff_hot": {"process": "ff", "vdd": 1.98, "temp": 70.0, "res": "low"},
}
T0 = 0.2e-6          # first rising clock edge (its midpoint)
EDGE = 2e-9          # bench clock rise and fall
ELECTRODE_V = 0.9    # reference electrode, nominal
STEP = 5e-9         # largest transient step: at 10 ns with KLU the kit flip-flops lost their state at clock edges (docs/failures.md)


def digit_nodes():
    return [f"d{k}_{b}" for k in range(1, stagerule.STAGES + 1) for b in (0, 1)]


def own_header(folder, corner):
    """A header like the sign-off tool's, for runs by hand: models, temperature, vdd, kit cells."""
    c = CORNERS[corner]
    lib = Path(PDK, "sky130A/libs.tech/combined/sky130.lib.spice")
    lines = [f".lib {lib} {c['process']}"]
    if c["res"] != "nom":  # the kit pairs resistor corners with typical devices only: swap them in
        text = lib.read_text().split(f".lib {c['process']}\n", 1)[1].split(".endl", 1)[0]
        lines = []
        for line in text.split("\n"):
            if line.startswith(".include"):
                name = line.split()[1].replace("res_nom", f"res_{c['res']}").replace("cap_nom", f"cap_{c['res']}")
                name = name.replace("res_typical__cap_typical", f"res_{c['res']}__cap_{c['res']}")
                lines.append(f".include {lib.parent / name}")
            elif line.startswith(".param"):
                lines.append(line)
    lines += [f".temp {c['temp']}", f".param vdd={c['vdd']}", f".include {STD_CELLS}"]
    path = Path(folder) / "header.spice"
    path.write_text("\n".join(lines) + "\n")
    return path, c["vdd"]


def own_netlist(folder):
    path = Path(folder) / "cells.spice"
    path.write_text("".join((ROOT / "cells" / f"{name}.spice").read_text() + "\n" for name in LEAVES))
    return path


def bench_setup(signoff, out, corner):
    """(folder, header, netlist, vdd) of a command bench: the sign-off tool's, or its own by hand."""
    if signoff:
        return (Path(os.environ["SIGNOFF_DIR"]), Path(os.environ["SIGNOFF_HEADER"]),
                Path(os.environ["SIGNOFF_NETLIST"]), float(os.environ["SIGNOFF_VDD"]))
    folder = Path(out).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header, vdd = own_header(folder, corner)
    return folder, header, own_netlist(folder), vdd


def deck(header, netlist, ph, period, conversions, electrode=None, gate_step=None, extra_save=()):
    """The channel deck at one pH, long enough for samples 0 .. conversions-1 to leave stage 8.

    electrode: [(t, volts)] steps of the reference electrode (PWL), else 0.9 V.
    gate_step: (t, volts): a step at t of V(vg) - V(gis), a source in series with the ISFET's gate
    only (a pH step of the sensor: +53 mV per pH up, as the model's own V(G) - V(Gi)), else none.
    """
    stop = T0 + (2 * conversions + stagerule.STAGES + 0.5) * period / 2
    # The levels above the leaves come from cells/, except those the netlist already defines (the
    # sign-off tool supplies a cell that a bench names, such as cph_stage): ngspice would keep the
    # first of two definitions silently.
    defined = {line.split()[1].lower() for line in Path(netlist).read_text().splitlines()
               if line.lower().startswith(".subckt") and len(line.split()) > 1}
    includes = [f".include {ROOT / 'cells' / name}.spice" for name in LEVELS if name not in defined]
    includes += [f".include {ROOT / 'models' / name}.spice" for name in MODELS]
    d = " ".join(digit_nodes())
    if electrode:
        pwl = " ".join(f"{t:.6g} {v:.6g}" for t, v in electrode)
        vel = f"Vel el_src 0 pwl({pwl})"
    else:
        vel = f"Vel el_src 0 {ELECTRODE_V}"
    if gate_step:
        t, volts = gate_step
        vstep = f"* pH step of the ISFET at {t:.6g} s\nVstep vg gis pwl(0 0 {t:.6g} 0 {t + EDGE:.6g} {volts:.6g})"
    else:
        vstep = "Vstep vg gis 0"
    saves = " ".join(["v(clk)"] + [f"v({n})" for n in digit_nodes()] + ["i(vdd)"] + list(extra_save))
    return f"""* cadphlog channel at pH {ph}, clock period {period * 1e9:g} ns
.include {header}
.include {netlist}
{chr(10).join(includes)}
.param ph={ph}
* KLU sparse solver: the same codes as the default one in about half the time on the extracted channel
* gear integration: trapezoidal rang point to point on the residue currents (+-0.2 uA at 5 ns steps)
.options klu method=gear
* supply with a source impedance
Vdd vdd_src 0 {{vdd}}
Rdd vdd_src vdd 1
* bench clock: real edges through a 1 kohm source
Vclk clk_src 0 pulse(0 {{vdd}} {T0 - EDGE / 2:.6g} {EDGE:.6g} {EDGE:.6g} {period / 2 - EDGE:.6g} {period:.6g})
Rclk clk_src clk 1k
* reference electrode: 10 kohm and 10 pF
{vel}
Rel el_src vg 10k
Cel vg 0 10p
{vstep}
Xis isd gis src src cph_isfet ph={{ph}}
Xre rfd vg src src cph_refet
Xch vdd 0 clk isd rfd src {d} cph_channel
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save {saves}
* operating point: if gmin and source stepping fail, a transient op of 300 us in 1 us steps, long enough
* for the Isq gate nodes (about 46 pF on about 300 nA) to settle; the default 10 us left them unsettled
optran 1 1 1 1u 300u 0
tran {STEP:.3g} {stop:.6g} 0 {STEP:.3g}
wrdata wave.txt {saves}
.endc
.end
"""
