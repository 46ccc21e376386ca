"""Draws the cadphlog cells that are laid out: python3 layout/cph_layout.py build/gds [CELL ...].

Devices come from Magic's sky130 generators; this script places them in rows and wires them:
each net that a row touches gets one met3 track in the channel above that row, every device
terminal rises to its track on a met2 stub, and a net that spans rows or is a port gets one met4
trunk at the cell's right side. Placement (rows, order, dummies) is written out below for each cell.
"""

import math
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parents[1]
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"

L = {"nwell": (64, 20), "dnwell": (64, 18), "tap": (65, 44), "psdm": (94, 20), "nsdm": (93, 44),
     "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via1": (68, 44), "m2": (69, 20),
     "via2": (69, 44), "m3": (70, 20), "via3": (70, 44), "m4": (71, 20),
     "m4pin": (71, 16), "m4lbl": (71, 5)}
TRACK = 1.0      # met3 track pitch: 0.34 wide, 0.66 apart (less coupling than the 0.3 um rule)
TRUNK = 1.2      # met4 trunk pitch
GAP = 0.4        # between devices' guard rings in a row


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                             layer=L[layer][0], datatype=L[layer][1]))


# ---- netlist ---------------------------------------------------------------------------------

def spice_lines(path):
    lines = []
    for raw in Path(path).read_text().splitlines():
        raw = raw.split("$")[0].rstrip()
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        elif raw and not raw.startswith("*"):
            lines.append(raw)
    return lines


def ports_of(path, name):
    for line in spice_lines(path):
        tok = line.split()
        if tok[0].lower() == ".subckt" and tok[1] == name:
            return tok[2:]
    raise SystemExit(f"no .subckt {name} in {path}")


KIT_SPICE = PDK / "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


def find(name):
    """The cells/ file that defines .subckt name."""
    for path in sorted((ROOT / "cells").glob("*.spice")):
        if any(l.split()[:2] == [".subckt", name] for l in spice_lines(path)):
            return path
    raise SystemExit(f"no .subckt {name} in cells/")


def subckt(name, drawn=()):
    """Ports and instances of a cell's .subckt: {inst: (kind, model, {pin: net}, W, L, nf)}, where
    kind is "mos", "kit" (a kit standard cell) or "cell" (a drawn cell). An instance of any other
    .subckt of the project is flattened: its devices come in as INST.DEVICE, its inner nets as INST.NET."""
    path = find(name)
    ports, insts, inside = None, {}, False
    for line in spice_lines(path):
        tok = line.split()
        if tok[0].lower() == ".subckt" and tok[1] == name:
            ports, inside = tok[2:], True
        elif tok[0].lower() == ".ends":
            inside = False
        elif inside and tok[0][0] in "Xx":
            nets = [t for t in tok[1:] if "=" not in t]
            model = nets.pop()
            if model.startswith("sky130_fd_pr__") and "fet" in model:
                par = dict(re.findall(r"(\w+)=([\d.eE+-]+)", line))
                insts[tok[0]] = ("mos", model, dict(zip("DGSB", nets)), float(par["W"]), float(par["L"]),
                                 int(par.get("nf", 1)))
            elif model.startswith("sky130_fd_pr__res_"):
                par = dict(re.findall(r"(\w+)=([\d.eE+-]+)", line.lower()))
                insts[tok[0]] = ("res", model, dict(zip("ABR", nets)), float(par.get("w", 0.35)), float(par["l"]), 1)
            elif model.startswith("sky130_fd_sc_hd__"):
                insts[tok[0]] = ("kit", model, dict(zip(ports_of(KIT_SPICE, model), nets)), 0, 0, 0)
            elif model in drawn:
                insts[tok[0]] = ("cell", model, dict(zip(ports_of(find(model), model), nets)), 0, 0, 0)
            else:
                sub_ports, sub = subckt(model, drawn)
                outer = dict(zip(sub_ports, nets))
                for inst, (kind, m, pins, *size) in sub.items():
                    pins = {t: outer.get(n, f"{tok[0]}.{n}") for t, n in pins.items()}
                    insts[f"{tok[0]}.{inst}"] = (kind, m, pins, *size)
        elif inside and tok[0][0] in "CcRr":
            raise SystemExit(f"{name}: a drawn cell keeps no estimated loads or ideal parts ({tok[0]})")
    if ports is None:
        raise SystemExit(f"no .subckt {name} in {path}")
    return ports, insts


def chain(insts, prefix):
    """The devices of a flattened instance that form one series chain, in order: (devices, nodes)."""
    devs = {k: v for k, v in insts.items() if k.startswith(prefix + ".")}
    first = [k for k, v in devs.items() if v[2]["S"] not in {d[2]["D"] for d in devs.values()}]
    if len(first) != 1 or len({(v[1], v[3], v[4], v[2]["G"], v[2]["B"]) for v in devs.values()}) != 1:
        raise SystemExit(f"{prefix}: not one chain of equal devices with one gate")
    order, nodes = [first[0]], [devs[first[0]][2]["S"], devs[first[0]][2]["D"]]
    while len(order) < len(devs):
        nxt = [k for k, v in devs.items() if v[2]["S"] == nodes[-1]]
        if len(nxt) != 1:
            raise SystemExit(f"{prefix}: the chain breaks after {order[-1]}")
        order.append(nxt[0])
        nodes.append(devs[nxt[0]][2]["D"])
    return order, nodes


# ---- devices from Magic ----------------------------------------------------------------------

RING_TCL = """
proc rbox {x0 y0 x1 y1 layer} { box ${x0}um ${y0}um ${x1}um ${y1}um; paint $layer }
proc ring {hx hy w layer} {
  rbox [expr {-$hx-$w}] [expr {-$hy-$w}] [expr {$hx+$w}] [expr {-$hy}] $layer
  rbox [expr {-$hx-$w}] $hy [expr {$hx+$w}] [expr {$hy+$w}] $layer
  rbox [expr {-$hx-$w}] [expr {-$hy}] [expr {-$hx}] $hy $layer
  rbox $hx [expr {-$hy}] [expr {$hx+$w}] $hy $layer
}
proc pocket {hx hy} {
  rbox [expr {-$hx-1.03}] [expr {-$hy-1.03}] [expr {$hx+1.03}] [expr {$hy+1.03}] dnwell
  ring $hx $hy 1.43 nwell
  ring [expr {$hx+0.5}] [expr {$hy+0.5}] 0.41 nsubdiff
  ring [expr {$hx+0.62}] [expr {$hy+0.62}] 0.17 nsubdiffcont
  ring [expr {$hx+0.54}] [expr {$hy+0.54}] 0.33 locali
  ring [expr {$hx+0.62}] [expr {$hy+0.62}] 0.17 viali
  ring [expr {$hx+0.56}] [expr {$hy+0.56}] 0.29 metal1
}
"""


def magic(folder, lines):
    script = folder / "run.tcl"
    script.write_text(RING_TCL + "\n".join(lines + ["quit -noprompt"]) + "\n")
    run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile",
                          str(PDK / "libs.tech/magic/sky130A.magicrc"), str(script)],
                         cwd=folder, capture_output=True, text=True, timeout=300)
    if run.returncode:
        raise SystemExit(f"magic failed in {folder}:\n{run.stdout[-2000:]}{run.stderr[-2000:]}")


def read_one(path, prefix):
    if not path.exists():
        raise SystemExit(f"magic did not write {path}")
    lib = gdstk.read_gds(str(path))
    return [c for c in lib.cells if c.name.startswith(prefix)][0]


def make_devices(keys, folder):
    """One cell a device (model, finger width, L, nf, pocket) from Magic's generator. A pocket
    device (an nfet whose body is not VSS) sits in its own p-well: deep n-well, n-well ring, n-tap."""
    folder.mkdir(parents=True, exist_ok=True)
    keys = sorted(keys)
    tcl = []
    for i, (model, w, l, nf, _) in enumerate(keys):
        if "__res_" in model:   # guard metal on the side that is on top once the bar is laid down
            gen = f"magic::gencell sky130::{model} m{i} l {l} guard 1 viagr 100"
        else:
            gen = f"magic::gencell sky130::{model} m{i} w {w} l {l} nf {nf} guard 1 viagt 100 botc 0"
        tcl += [f"load dev{i} -silent", "box 0 0 0 0", gen, f"gds write dev{i}.gds"]
    magic(folder, tcl)
    cells, rings = {}, []
    for i, key in enumerate(keys):
        src = read_one(folder / f"dev{i}.gds", "sky130_fd_pr__")
        cell = gdstk.Cell("dev_%s_w%g_l%g_nf%d%s" % (key[0].replace("sky130_fd_pr__", ""), *key[1:4],
                                                     "_pw" if key[4] else ""))
        for p in src.polygons:
            cell.add(p.copy())
        (x0, y0), (x1, y1) = cell.bounding_box()
        if abs(x0 + x1) > 1e-6 or abs(y0 + y1) > 1e-6:
            raise SystemExit(f"{cell.name}: Magic's device is not centred")
        if key[4]:
            rings.append((i, x1 + 0.35, y1 + 0.35))
        cells[key] = cell
    if rings:
        magic(folder, sum([[f"load ring{i} -silent", f"pocket {hx:.3f} {hy:.3f}", f"gds write ring{i}.gds"]
                           for i, hx, hy in rings], []))
        for i, hx, hy in rings:
            cells[keys[i]] = (cells[keys[i]], read_one(folder / f"ring{i}.gds", f"ring{i}"))
    return {k: (v if isinstance(v, tuple) else (v, None)) for k, v in cells.items()}


def terminals(cell):
    """Stripes (x, y0, y1) left to right, the gate bar (x0, x1, y0, y1) and the body bar, from met1."""
    m1 = [p.bounding_box() for p in cell.polygons if (p.layer, p.datatype) == L["m1"]]
    top = max(b[1][1] for b in m1)
    body = [b for b in m1 if b[1][1] == top][0]
    stripes = sorted([b for b in m1 if (b[1][1] - b[0][1]) > (b[1][0] - b[0][0]) and b is not body],
                     key=lambda b: b[0][0])
    smax = max(b[1][1] for b in stripes)
    gates = [b for b in m1 if b[0][1] > smax and b is not body]
    return ([((b[0][0] + b[1][0]) / 2, b[0][1], b[1][1]) for b in stripes],
            (min(b[0][0] for b in gates), max(b[1][0] for b in gates), gates[0][0][1], gates[0][1][1]),
            body)


def via1(cell, x, y, m1=True, mcon=False):
    """A met2 landing at (x, y): via1 on a met1 pad (and an mcon under it for an li pin)."""
    if mcon:
        rect(cell, "mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    if m1:
        rect(cell, "m1", x - 0.145, y - 0.16, x + 0.145, y + 0.16)
    rect(cell, "via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    rect(cell, "m2", x - 0.13, y - 0.16, x + 0.13, y + 0.16)


def mos_item(dev, ring):
    """A Magic device with its landings: pins [(terminal, x, y)], stripes T0, T1, ... left to right."""
    cell = gdstk.Cell(dev.name + "_w")
    cell.add(gdstk.Reference(dev))
    stripes, gate, body = terminals(dev)
    pins = []
    for i, (sx, sy0, sy1) in enumerate(stripes):
        y = max(sy0 + 0.16, sy1 - 0.25)
        via1(cell, sx, y)
        pins.append((f"T{i}", sx, y))
    gx0, gx1, gy0, gy1 = gate
    xg = max(gx1 - 0.13, stripes[-1][0] + 0.38)     # clear of the last stripe's stub
    rect(cell, "m1", gx0, gy0, xg + 0.13, gy1)         # joins the fingers' gate contacts
    via1(cell, xg, (gy0 + gy1) / 2)
    pins.append(("G", xg, (gy0 + gy1) / 2))
    xb = min(body[0][0] + 0.2, stripes[0][0] - 0.38)  # clear of the first stripe's stub
    via1(cell, xb, (body[0][1] + body[1][1]) / 2)
    pins.append(("B", xb, (body[0][1] + body[1][1]) / 2))
    if ring:
        for p in ring.polygons:
            cell.add(p.copy())
        (rx0, _), (_, ry1) = ring.bounding_box()
        via1(cell, rx0 + 0.8, ry1 - 0.725)             # the n-well ring's tap, top left
        pins.append(("W", rx0 + 0.8, ry1 - 0.725))
    return cell, pins


def res_item(dev):
    """A poly resistor laid down (turned a quarter): pins A, B at its ends, R on its guard ring."""
    cell = gdstk.Cell(dev.name + "_w")
    cell.add(gdstk.Reference(dev, rotation=math.pi / 2))
    m1 = sorted((p.bounding_box() for p in dev.polygons if (p.layer, p.datatype) == L["m1"]),
                key=lambda b: b[0][0])
    ends, guard = m1[:2], m1[2]
    pins = []
    for name, ((x0, y0), (x1, y1)) in zip("AB", sorted(ends, key=lambda b: -b[0][1])):
        x, y = -(y0 + y1) / 2, (x0 + x1) / 2         # (x, y) -> (-y, x)
        via1(cell, x, y)
        pins.append((name, x, y))
    gx, gy = -guard[1][1] + 0.3, (guard[0][0] + guard[1][0]) / 2
    via1(cell, gx, gy)
    pins.append(("R", gx, gy))
    return cell, pins


KIT_GDS = PDK / "libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"
KIT_PINS = {   # where a landing fits on each pin's li without crossing the cell's own met1
    "sky130_fd_sc_hd__dlxtp_1": {"GATE": (0.21, 1.075), "D": (1.625, 1.04), "Q": (5.29, 0.58)},
    "sky130_fd_sc_hd__dlxtn_1": {"GATE_N": (0.21, 1.075), "D": (1.60, 1.04), "Q": (5.305, 0.58)},
    "sky130_fd_sc_hd__dfxtp_1": {"CLK": (0.265, 1.06), "D": (1.51, 0.9), "Q": (7.06, 0.56)},
}
_kit, KIT_W = {}, {}


def kit_item(model):
    """A kit cell behind two tap cells (wells and substrate tied), with landings on its pins and rails."""
    if not _kit:
        _kit.update({c.name: c for c in gdstk.read_gds(str(KIT_GDS)).cells})
    tap, std = _kit["sky130_fd_sc_hd__tapvpwrvgnd_1"], _kit[model]
    cell = gdstk.Cell(model + "_t")
    cell.add(gdstk.Reference(tap, (0, 0)), gdstk.Reference(tap, (0.46, 0)), gdstk.Reference(std, (0.92, 0)))
    width = 0.92 + boundary(std)
    KIT_W[cell.name] = width
    rect(cell, "m1", 0, -0.24, width, 0.24)     # the rails, as drawn metal
    rect(cell, "m1", 0, 2.48, width, 2.96)
    pins = [("VGND", 0.2, 0.0), ("VPWR", 0.6, 2.72)]
    via1(cell, 0.2, 0.0)
    via1(cell, 0.6, 2.72)
    for pin, (x, y) in KIT_PINS[model].items():
        via1(cell, 0.92 + x, y, mcon=True)
        pins.append((pin, 0.92 + x, y))
    return cell, pins


def boundary(cell):
    box = [p.bounding_box() for p in cell.polygons if (p.layer, p.datatype) == (236, 0)][0]
    return box[1][0] - box[0][0]


# ---- one cell ----------------------------------------------------------------------------------

MERGED = [(64, 20), (75, 20), (125, 20), (125, 44), (78, 44)]   # n-well, thick oxide, nvt and lvt implants


def layer_boxes(cell):
    """Bounding box of each layer of a cell, its references included."""
    boxes = {}
    for p in cell.get_polygons():
        (a, b), (c, d) = p.bounding_box()
        k = (p.layer, p.datatype)
        o = boxes.get(k, (a, b, c, d))
        boxes[k] = (min(o[0], a), min(o[1], b), max(o[2], c), max(o[3], d))
    return {k: ((v[0], v[1]), (v[2], v[3])) for k, v in boxes.items()}


DEVS, MADE = {}, {}     # devices and items made so far: one GDS cell each, shared by every drawn cell


class Drawn:
    """A cell being drawn: items (devices, kit cells, drawn cells) in rows, then tracks and trunks.
    Each row's pins rise on stubs (met2; met4 from a drawn cell's port) to met3 tracks in the
    channel above the row, one track a net; a net on several rows, or a port, has a met4 trunk."""

    def order(self, net):
        """Tracks and trunks in the order analog nets, VSS, quiet nets, VDD, logic nets: the supplies
        shield a storage node from every other net, and the analog nets from clocks and digits."""
        group = 4 if net in self.logic else 2 if net in self.quiet else {"VSS": 1, "VDD": 3}.get(net, 0)
        return (group, self.rank.get(net, 0), net)

    def __init__(self, name, folder, drawn, logic=(), quiet=(), local=(), rank=None):
        self.name = name
        self.ports, self.insts = subckt(name, set(CELLS))
        self.folder = folder
        self.drawn = drawn          # {cell name: (gdstk cell, pins)} of drawn cells already made
        self.logic = set(logic)     # nets that swing rail to rail
        self.quiet = set(quiet)     # storage nodes: a stray fF on them is an error of a few %
        self.local = set(local)     # fast inner nodes: trunk beside their pins, not at the cell's side
        self.rank = rank or {}      # within a group: -1 first, +1 last (keeps two nets' tracks apart)
        self.cell = gdstk.Cell(name)
        self.pins = []              # (net, row, x, y, layer)
        self.rows = []              # (y bottom, y top, x right, nets of its channel in track order)

    def key(self, inst, opt):
        if opt.get("chain"):
            devs, _ = chain(self.insts, inst)
            kind, model, nets, w, l, nf = self.insts[devs[0]]
            return (model, w, l, len(devs), False)
        kind, model, nets, w, l, nf = self.insts[inst]
        if kind == "res":
            return (model, w, l, 1, False)
        pocket = model.startswith("sky130_fd_pr__nfet") and nets["B"] != "VSS" and not opt.get("dummy")
        whole = w / nf if opt.get("unit") else w          # one finger of the schematic, or all of it
        fingers = opt.get("nf", 1 if opt.get("unit") else nf)
        return (model, round(whole / fingers, 4), l, fingers, pocket)

    def place(self, rows):
        """rows: lists of (instance, option dict): {} a whole device, {"unit": 1} one finger of it
        (the layout's parallel fingers merge in LVS), {"dummy": NET} a dummy tied to NET, and
        {"nf": k} that device or unit drawn as k fingers of equal width."""
        rows = [[(i, o or {}) for i, o in row] for row in rows]
        keys = {self.key(i, o) for row in rows for i, o in row if o.get("chain") or self.insts[i][0] in ("mos", "res")}
        keys -= set(DEVS)
        if keys:
            DEVS.update(make_devices(keys, self.folder / f"dev{len(DEVS)}"))
        y = 0.0
        for r, row in enumerate(rows):
            items = []
            for inst, opt in row:
                if opt.get("chain"):   # a series chain drawn as one device: each inner stripe one node
                    devs, nodes = chain(self.insts, inst)
                    kind, model, first, *_ = self.insts[devs[0]]
                    nets = {f"T{i}": n for i, n in enumerate(nodes)} | {"G": first["G"], "B": first["B"]}
                else:
                    kind, model, nets, *_ = self.insts[inst]
                if kind == "mos":
                    k = self.key(inst, opt)
                    if k not in MADE:
                        MADE[k] = mos_item(*DEVS[k])
                    cell, pins = MADE[k]
                    if not opt.get("chain"):   # parallel fingers: S and D alternate (interchangeable)
                        nets = nets | {f"T{i}": nets["S" if i % 2 == 0 else "D"] for i in range(k[3] + 1)}
                    if opt.get("dummy"):
                        nets = {t: opt["dummy"] for t in nets} | {"B": "VSS" if "nfet" in model else "VDD"}
                    elif opt.get("chain"):     # inner nodes stay on the diffusion, no landing
                        pins = [p for p in pins if p[0] not in {f"T{i}" for i in range(1, k[3])}]
                    nets = nets | {"W": "VDD"}
                    layer = "m2"
                elif kind == "res":
                    k = self.key(inst, opt)
                    if k not in MADE:
                        MADE[k] = res_item(DEVS[k][0])
                    cell, pins = MADE[k]
                    layer = "m2"
                elif kind == "kit":
                    if model not in MADE:
                        MADE[model] = kit_item(model)
                    cell, pins = MADE[model]
                    layer = "m2"
                else:
                    cell, pins = self.drawn[model]
                    layer = "m4"
                items.append((cell, [(nets[t], x, yy, layer) for t, x, yy in pins], kind))
            gap = 5.5 if any("_pw" in c.name for c, _, _ in items) else GAP   # deep n-wells 6.3 um apart
            x, lo, hi = 0.0, min(c.bounding_box()[0][1] for c, _, _ in items), \
                max(c.bounding_box()[1][1] for c, _, _ in items)
            spans = []
            for cell, pins, kind in items:
                (bx0, by0), (bx1, by1) = cell.bounding_box()
                if kind == "kit":
                    bx0, bx1 = 0.0, KIT_W[cell.name]
                ox, oy = x - bx0, y - lo
                self.cell.add(gdstk.Reference(cell, (ox, oy)))
                if kind.startswith("mos") and "_pw" not in cell.name:
                    spans.append({lay: (ox + b[0][0], oy + b[0][1], ox + b[1][0], oy + b[1][1])
                                  for lay, b in layer_boxes(cell).items() if lay in MERGED})
                self.pins += [(n, r, ox + px, oy + py, lay) for n, px, py, lay in pins]
                x += bx1 - bx0 + (0 if kind == "kit" else gap)
            # a well or implant that every device of the row has is drawn once across the row,
            # since the devices' own would be too close to each other
            for lay in MERGED:
                if spans and len(spans) == len(items) and all(lay in sp for sp in spans):
                    b = [sp[lay] for sp in spans]
                    self.cell.add(gdstk.rectangle((min(v[0] for v in b), min(v[1] for v in b)),
                                                  (max(v[2] for v in b), max(v[3] for v in b)),
                                                  layer=lay[0], datatype=lay[1]))
            nets = {p[0] for p in self.pins if p[1] == r}
            if nets & self.quiet:     # supply tracks on both sides of a storage node's track
                nets |= {"VSS", "VDD"}
            nets = sorted(nets, key=self.order)
            channel = 0.6 + len(nets) * TRACK + (5.0 if gap > GAP else 0.4)
            self.rows.append((y, y + hi - lo, x, nets))
            y += hi - lo + channel
        return self

    def route(self):
        c = self.cell
        rows_of = {}
        for net, row, *_ in self.pins:
            rows_of.setdefault(net, set()).add(row)
        trunks = sorted((n for n, rs in rows_of.items() if len(rs) > 1 or n in self.ports), key=self.order)
        right = max(r[2] for r in self.rows)
        far = [n for n in trunks if n not in self.local or n in self.ports]
        trunk_x = {n: right + 1.0 + i * TRUNK for i, n in enumerate(far)}
        rightmost = {n: max(p[2] for p in self.pins if p[0] == n) for n in set(trunks) - set(far)}
        for net in sorted(rightmost, key=rightmost.get):
            x = rightmost[net] + 0.6   # met4, clear of the other local trunks
            while any(abs(x - trunk_x[n]) < TRUNK for n in trunk_x if n in self.local):
                x += TRUNK
            trunk_x[net] = x
        track_y = {}
        for r, (y0, y1, _, nets) in enumerate(self.rows):
            for t, net in enumerate(nets):
                yt = y1 + 0.6 + t * TRACK + 0.17
                track_y[(net, r)] = yt
                stubs = sorted((x, lay) for n, rr, x, _, lay in self.pins if rr == r and n == net)
                xs = [x for x, _ in stubs] or [0.0]     # a shield track runs the row's length
                x1 = trunk_x.get(net, xs[-1])
                rect(c, "m3", xs[0] - 0.2, yt - 0.17, x1 + 0.2, yt + 0.17)
                last = None
                for x, lay in stubs:
                    if lay == "m4":
                        rect(c, "via3", x - 0.1, yt - 0.1, x + 0.1, yt + 0.1)
                        rect(c, "m4", x - 0.17, yt - 0.17, x + 0.17, yt + 0.17)
                        continue
                    rect(c, "m2", x - 0.14, yt - 0.185, x + 0.14, yt + 0.185)
                    if last is not None and x - last < 0.7:
                        rect(c, "m2", last, yt - 0.185, x, yt + 0.185)
                    if last is None or x - last > 0.45:   # a closer stub shares its neighbour's via
                        rect(c, "via2", x - 0.1, yt - 0.1, x + 0.1, yt + 0.1)
                    last = x
                if net in trunk_x:
                    rect(c, "via3", x1 - 0.1, yt - 0.1, x1 + 0.1, yt + 0.1)
        for net, row, x, y, lay in self.pins:
            w = 0.07 if lay == "m2" else 0.17
            rect(c, lay, x - w, y, x + w, track_y[(net, row)])
        pins = []
        for net, x in trunk_x.items():   # a port is labelled at its trunk's upper end
            ys = [y for (n, r), y in track_y.items() if n == net]
            y1 = max(ys) + (0.7 if net in self.ports else 0.2)
            rect(c, "m4", x - 0.17, min(ys) - 0.2, x + 0.17, y1)
            if net in self.ports:
                rect(c, "m4pin", x - 0.17, y1 - 0.5, x + 0.17, y1)
                c.add(gdstk.Label(net, (x, y1 - 0.25), layer=L["m4lbl"][0], texttype=L["m4lbl"][1]))
                pins.append((net, x, y1))
        self.port_pins = pins
        return self

    def write(self, out):
        lib = gdstk.Library(unit=1e-6, precision=5e-9)
        lib.add(self.cell, *self.cell.dependencies(True))
        out.mkdir(parents=True, exist_ok=True)
        lib.write_gds(str(out / f"{self.name}.gds"))
        return out / f"{self.name}.gds"


# ---- the cells ------------------------------------------------------------------------------------

def cph_comparator(folder, drawn):
    rows = [   # matched units in common centroid (A B A), their cascodes above them in the same order
        [(i, None) for i in "XMN1A XMN2 XMN1B".split()],
        [(i, None) for i in "XN1 XMN1CA XMN2C XMN1CB".split()],
        [(i, None) for i in "XB1 XB2 XSW XI1N XB2S XNBI XNPC".split()],   # gain stages at the left, one above
        [(i, None) for i in "XA1 XA2 XI1P XMPB XMP2A XMP1 XMP2B XMPC1".split()],   # the other: G and Z short
        [(i, None) for i in "XP1 XMP2CA XMP1C XMP2CB XMPC2".split()],
        [(i, None) for i in "XRS1 XRS2".split()],
    ]
    return Drawn("cph_comparator", folder, drawn, logic={"OUT", "Z"},
                 local={"G", "Z", "S", "NS", "NBI"},
                 rank={"G": -1, "IIN": 1, "S": 1, "S1": 1}).place(rows).route()   # G's track away from IIN and S


def cph_squarer(folder, drawn):
    u = {"unit": 1, "nf": 4}
    rows = [
        [("XM1", u | {"dummy": "VSS"}), ("XM1", u), ("XM3", u), ("XM3", u), ("XM1", u), ("XM1", u | {"dummy": "VSS"})],
        [("XM2", {"nf": 8}), ("XM4", {"nf": 8})],
        [("XF2", None), ("XF3", None), ("XMK", None), ("XNR", None)],
        [("XMB2", None), ("XMB3", None), ("XMBR", None)],
        [("XPD", None), ("XPY", None), ("XCY", None)],
    ]
    return Drawn("cph_squarer", folder, drawn).place(rows).route()


def cph_copier(folder, drawn):
    rows = [   # G's pins in one row (one short track, no trunk); N and P, in the diode's loop while sampling, at the left
        [(i, None) for i in "XS1D XS1 XMS XMLS XMLC".split()],
        [(i, None) for i in "XMC XS4 XMD XMCS XMCC".split()],
        [(i, None) for i in "XS3 XS2 XMR XI1P XI2P XN3P1 XN3P2 XI3P XI4P".split()],   # R and IN, which follow the next input in hold, away from G
        [(i, None) for i in "XI1N XI2N XN3N1 XN3N2 XI3N XI4N".split()],
    ]
    logic = {"SMP", "SMPB", "A", "SD", "G3", "G3B", "G2", "n3"}
    return Drawn("cph_copier", folder, drawn, logic=logic, local={"N", "P", "Q"}).place(rows).route()


def cph_stage(folder, drawn):
    rows = [   # each block beside the blocks it talks to, so that analog trunks stay short
        [(i, None) for i in "XMPD XMRL XMRH XMVB XMPC".split()],
        [(i, None) for i in "XMNB XMNC XMNQ".split()],
        [("XCL", None)],
        [("XCH", None)],
        [(i, None) for i in "XMSL XMSD XMSH".split()],
        [("XCP", None), ("XSQ", None)],
        [("XISQ", None)],
        [(i, None) for i in "XA1N XA2N XA3N XI0N XI1N".split()],
        [(i, None) for i in "XA1P XA2P XA3P XI0P XI1P".split()],
        [("XLL", None), ("XLH", None)],
    ]
    logic = {"SMP", "SMPB", "D0", "D1", "D0B", "D1B", "OL", "OH", "OHC", "NH", "NA"}
    return Drawn("cph_stage", folder, drawn, logic=logic).place(rows).route()


def cph_isq(folder, drawn):
    # one column of 22 units, each mirrored through the centre onto a unit of its own leg (D: the
    # diode, A: 1, B: 3, C: 12), the centre pair A | B aside; a dummy at each end
    C, D, B = ["XC%d" % i for i in range(12)], ["XD%d" % i for i in range(4)], ["XB%d" % i for i in range(3)]
    pairs = [("dummy", "dummy"), (C[0], C[1]), (C[2], C[3]), (D[0], D[1]), (C[4], C[5]), (B[0], B[1]),
             (D[2], D[3]), (C[6], C[7]), (C[8], C[9]), (C[10], C[11])]
    column = [None] * 22
    for i, (a, b) in enumerate(pairs):
        column[i], column[21 - i] = a, b
    column[10:12] = ["XA0", B[2]]
    rows = [[("XC0", {"chain": 1, "dummy": "VDD"}) if u == "dummy" else (u, {"chain": 1})] for u in column]
    rows.append([(i, None) for i in ("XSQ1A", "XSQ1B", "XSQ2A", "XSQ2B")])
    return Drawn("cph_isq", folder, drawn, logic={"D0", "D0B", "D1", "D1B"}).place(rows).route()


CELLS = {"cph_isq": cph_isq, "cph_comparator": cph_comparator, "cph_squarer": cph_squarer, "cph_copier": cph_copier,
         "cph_stage": cph_stage}


def main(argv):
    out = Path(argv[1]) if len(argv) > 1 else ROOT / "build/gds"
    names = argv[2:] or list(CELLS)
    drawn = {}
    with tempfile.TemporaryDirectory() as tmp:
        for name in CELLS:
            d = CELLS[name](Path(tmp) / name, drawn)
            drawn[name] = (d.cell, d.port_pins)
            if name in names:
                print(f"wrote {d.write(out)}")


if __name__ == "__main__":
    main(sys.argv)
