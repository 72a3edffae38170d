"""Draws core_pair, both halves' log-domain cores: python3 layout/core_pair.py [--out build/gds/core_pair.gds]."""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
PCELLS = ROOT / "build" / "pcells"

# (layer, datatype) of the kit's GDS map
ACTIV, GATPOLY, CONT, PSD, NWELL, TGO = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0), (44, 0)
M1, V1, M2, V2, M3, V3, M4, V4, M5 = (8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0), (66, 0), (67, 0)
TV1, TM1, TV2, TM2, MIM = (125, 0), (126, 0), (133, 0), (134, 0), (36, 0)
PIN = {M4: (50, 2)}
TEXT = {M4: (50, 25)}

# wiring rules used here (kit rules in brackets)
VIA = 0.19          # Via1 to Via4 [Vn.a]
PAD = 0.29          # a via's metal pad: 0.05 around [Vn.c1]
TRACK_W = 0.29      # Metal2 to Metal4 wires, as wide as a via pad so that pads leave no notch,
                    # under 0.39 so that 0.21 spacing holds [Mn.a, Mn.b, Mn.e]
TRACK_P = 1.20      # channel track pitch: 0.94 um apart, which keeps the coupling between the
                    # follower collectors, mirror gates and terms of neighbouring tracks small
TRUNK_P = 2.00      # trunk pitch: trunks run side by side for hundreds of um
CH_MARGIN = 1.2     # from a row's outline to its channel's first track

PORTS = ["vdda", "vddd", "vss", "vep", "ven", "v3p", "v3n", "vtp", "vtpc", "vbn", "vcol",
         "shape0", "shape1", "shape2", "shape3", "shape4", "shape5"]

# cap array: 5 by 5, dummy at the centre; each group's centroid is (2, 2)
CAP_MAP = ["p1 n1 p3 p2 n2",
           "n3 n2 p2 n2 n3",
           "p2 n1 -- p1 p2",
           "p3 n2 p2 n2 p3",
           "n2 p2 n3 p1 n1"]
CAP_NET = {"p1": "xp.n1", "p2": "xp.n2", "p3": "v3p", "n1": "xn.n1", "n2": "xn.n2", "n3": "v3n"}
CAP_W = 70.8        # unit side: 7.5 pF at 1.5 fF/um2, under the 5,625 um2 of MIM.g
CAP_P = 74.0        # unit pitch: 2.6 um between bottom-plate outlines


# flattened schematic
def read_subckts(paths):
    subckts, name = {}, None
    for path in paths:
        for raw in Path(path).read_text().splitlines():
            line = raw.split(";")[0].strip().lower()
            if not line or line.startswith("*"):
                continue
            words = line.split()
            if words[0] == ".subckt":
                name = words[1]
                subckts[name] = (words[2:], [])
            elif words[0] == ".ends":
                name = None
            elif name:
                subckts[name][1].append(words)
    return subckts


def flatten(subckts, cell):
    """Devices of cell as (path, model, nets, params), nets named by hierarchical path."""
    devices = []

    def walk(name, prefix, nets):
        ports, lines = subckts[name]
        local = dict(zip(ports, nets))
        for words in lines:
            if not words[0].startswith("x"):
                raise SystemExit(f"{name}: {words[0]} is no kit device; the layout holds none")
            params = dict(w.split("=", 1) for w in words if "=" in w)
            plain = [w for w in words if "=" not in w]
            model, pins = plain[-1], plain[1:-1]
            mapped = [local.get(p, prefix + p) for p in pins]
            path = prefix + words[0]
            if model in subckts:
                walk(model, path + ".", mapped)
            else:
                devices.append((path, model, mapped, params))

    ports = subckts[cell][0]
    walk(cell, "", ports)
    return devices


def um(value):
    return float(value.rstrip("u")) if value.endswith("u") else float(value) * 1e6


# kit devices
def pcell(kind, params, name):
    """The kit's PCell as a gdstk cell, made by KLayout once and cached."""
    path = PCELLS / f"{name}.gds"
    if not path.exists():
        PCELLS.mkdir(parents=True, exist_ok=True)
        env = dict(os.environ, KLAYOUT_PATH=str(KIT / "libs.tech" / "klayout"))
        subprocess.run(["klayout", "-zz", "-r", str(ROOT / "layout" / "pcell.py"),
                        "-rd", f"cell={kind}", "-rd", f"params={params}", "-rd", f"name={name}",
                        "-rd", f"out={path}"], check=True, env=env, stdout=subprocess.DEVNULL)
    return gdstk.read_gds(str(path)).top_level()[0]


def kit_npn():
    """The kit's npn13G2 unit cell from sg13g2_pr.gds."""
    lib = gdstk.read_gds(str(KIT / "libs.ref" / "sg13g2_pr" / "gds" / "sg13g2_pr.gds"))
    return {c.name: c for c in lib.cells}["npn13G2"]


def rect(cell, layer, x0, y0, x1, y1):
    """A rectangle on the kit's 5 nm grid."""
    x0, y0, x1, y1 = (grid(v) for v in (x0, y0, x1, y1))
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                             layer=layer[0], datatype=layer[1]))


def grid(value):
    """On the kit's 5 nm drawing grid."""
    return round(value / 0.005) * 0.005


def via(cell, x, y, cut, below, above, pad=PAD):
    x, y = grid(x), grid(y)
    h = VIA / 2
    rect(cell, cut, x - h, y - h, x + h, y + h)
    for layer in (below, above):
        rect(cell, layer, x - pad / 2, y - pad / 2, x + pad / 2, y + pad / 2)


class Device:
    """A placed cell with its terminals: (net, x, y, up) in the cell's own frame, y at
    the terminal's Metal2, 'up' for a stub into the channel above."""

    def __init__(self, cell, width, y0, y1, terminals):
        self.cell, self.width, self.y0, self.y1, self.terminals = cell, width, y0, y1, terminals


def mos_device(kind, w, l, nets, name):
    """A kit MOS with its gate strapped: poly bar with contacts above the fingers, the
    bar's Metal1 to a Metal2 stub up, each source and drain finger to a stub down."""
    ng = math.ceil(w / 10.0 - 1e-9)       # fingers of at most 10 um, each a multiple of 10 nm: fewer
                                          # devices in the extracted netlist, each as fast to simulate
    while abs(w * 100 / ng - round(w * 100 / ng)) > 1e-6:
        ng += 1
    ws = w / ng
    tag = f"{kind}_{w:g}x{l:g}_{ng}".replace(".", "p")
    pc = pcell("pmosHV" if kind == "pmos" else "nmosHV",
               f"w={w:g}u;l={l:g}u;ng={ng}", tag)
    strips = sorted(p.bounding_box()[0][0] for p in pc.polygons
                    if (p.layer, p.datatype) == M1 and p.bounding_box()[1][1] - p.bounding_box()[0][1] > 0.8 * ws)
    gates = sorted((p.bounding_box()[0][0], p.bounding_box()[1][0]) for p in pc.polygons
                   if (p.layer, p.datatype) == GATPOLY)
    if len(strips) != ng + 1 or len(gates) != ng:
        raise SystemExit(f"{tag}: {len(strips)} fingers and {len(gates)} gates read from the PCell")
    cell = gdstk.Cell(name)
    cell.add(gdstk.Reference(pc))
    d, g, s = nets["d"], nets["g"], nets["s"]
    terms = []
    # gate bar 0.38 um above the active, contacts on each gate
    yb = ws + 0.53
    for gx0, gx1 in gates:
        rect(cell, GATPOLY, gx0, ws + 0.1, gx1, yb + 0.15)
        xc = (gx0 + gx1) / 2
        rect(cell, CONT, xc - 0.08, yb - 0.08, xc + 0.08, yb + 0.08)
    rect(cell, GATPOLY, gates[0][0], yb - 0.15, gates[-1][1], yb + 0.15)
    rect(cell, M1, gates[0][0], yb - 0.13, gates[-1][1], yb + 0.13)
    xg = (gates[0][0] + gates[-1][1]) / 2
    h = VIA / 2
    rect(cell, V1, xg - h, yb - h, xg + h, yb + h)
    rect(cell, M2, xg - PAD / 2, yb - 0.1, xg + PAD / 2, yb + 0.1)
    terms.append((g, xg, yb, True))
    for i, sx in enumerate(strips):
        xc = sx + 0.08
        rect(cell, M1, xc - PAD / 2, 0.25 - 0.105, xc + PAD / 2, 0.25 + 0.105)
        rect(cell, V1, xc - h, 0.25 - h, xc + h, 0.25 + h)
        rect(cell, M2, xc - PAD / 2, 0.25 - 0.1, xc + PAD / 2, 0.25 + 0.1)
        terms.append((s if i % 2 == 0 else d, xc, 0.25, False))
    (bx0, by0), (bx1, by1) = pc.bounding_box()
    return Device(cell, bx1 - bx0, by0, max(by1, yb + 0.3), [(n, x - bx0, y, u) for n, x, y, u in terms]), bx0


def tap_device(kind, net, name):
    """A substrate (ptap1) or well (ntap1) tie, 1 um by 2 um, stub down."""
    pc = pcell("ntap1" if kind == "n" else "ptap1", "w=1u;l=2u", f"{kind}tap_1x2")
    cell = gdstk.Cell(name)
    cell.add(gdstk.Reference(pc))
    via(cell, 0.5, 0.5, V1, M1, M2)
    (bx0, by0), (bx1, by1) = pc.bounding_box()
    return Device(cell, bx1 - bx0, by0, by1, [(net, 0.5 - bx0, 0.5, False)]), bx0


# rows
class Row:
    def __init__(self, name):
        self.name, self.items = name, []     # (device, x, mirrored, PCell origin's x in its outline)

    def width(self):
        return max(x + d.width for d, x, _, _ in self.items) if self.items else 0.0


def npn_row(name, units, npn):
    """Units of a matched group, both halves interleaved p n n p, a dummy at each end.
    units: {'p': [nets...], 'n': [nets...]} in unit order."""
    pitch = 6.3        # Activ rings of neighbouring units abut
    row = Row(name)
    order = ["d"] + [("p", "n", "n", "p")[i % 4] for i in range(len(units["p"]) * 2)] + ["d"]
    taken = {"p": 0, "n": 0}
    for i, half in enumerate(order):
        if half == "d":
            c = b = e = "vss"
        else:
            c, b, e = units[half][taken[half]]
            taken[half] += 1
        cell = gdstk.Cell(f"q_{name}_{i}")
        cell.add(gdstk.Reference(npn))
        for yv in (1.14, -1.13):                    # collector and base strips
            rect(cell, V1, -0.5 - VIA / 2, yv - VIA / 2, -0.5 + VIA / 2, yv + VIA / 2)
            rect(cell, M2, -0.5 - PAD / 2, yv - 0.1, -0.5 + PAD / 2, yv + 0.1)
        terms = [(c, -0.5 + 3.15, 1.14, True), (b, -0.5 + 3.15, -1.13, False), (e, 0.5 + 3.15, 0.0, False)]
        dev = Device(cell, pitch, -3.33, 3.78, terms)
        row.items.append((dev, i * pitch, False, -3.15))
    return row


def tie_strip(kind, net, width, y, y0, name):
    """A tie strip along a MOS row's half, 1 um tall (NBL.a for an ntap1), its stub up to
    net: ptap1 in an nmos row, ntap1 in a pmos row. y0 is the row's MOS frame."""
    pc = pcell("ntap1" if kind == "n" else "ptap1", f"w={width:.2f}u;l=1u",
               f"{kind}tap_{width:.2f}x1".replace(".", "p"))
    cell = gdstk.Cell(name)
    cell.add(gdstk.Reference(pc, (0, y)))
    via(cell, 0.6, y + 0.5, V1, M1, M2)
    return Device(cell, width, y0, y + pc.bounding_box()[1][1], [(net, 0.6, y + 0.5, True)])


def mos_row(name, devices, tap_kind, tap_net):
    """Half p's devices from the centre line out to the left, half n's as their mirror
    image to the right. Every row has a tie strip along the top of each half, so that no part
    of an n+ active lies more than 20 um from a substrate tie (LU.b) and no p+ active more
    than 20 um from a well tie (LU.a); an nmos row also has a substrate tie beside every device."""
    gap = 1.2
    centre = 3.0       # the two halves' first ties keep their nBuLay 1.5 um apart (NBL.b)
    seq = []
    for group in devices:
        for d in group:
            seq.extend([("tap", None), ("dev", d)] if tap_kind == "p" else [("dev", d)])
    if tap_kind == "p":
        seq.append(("tap", None))
    row = Row(name)
    placed, frames = [], []
    x = 0.0
    for k, (what, spec) in enumerate(seq):
        if what == "tap":
            dev, bx0 = tap_device(tap_kind, tap_net, f"tap_{name}_{k}_p")
            twin = tap_device(tap_kind, tap_net, f"tap_{name}_{k}_n")[0]
        else:
            kind, w, l, pnets, nnets, label = spec
            dev, bx0 = mos_device(kind, w, l, pnets, f"m_{label}_p")
            twin = mos_device(kind, w, l, nnets, f"m_{label}_n")[0]
            frames.append(dev.y0)
        placed.append((dev, bx0, twin, x))
        x += dev.width + gap
    half = x - gap
    for dev, bx0, twin, xl in placed:
        # half p mirrored, so that both halves read outward from the centre line
        row.items.append((dev, half - xl - dev.width, True, bx0))
        row.items.append((twin, half + centre + xl, False, bx0))
    # the strip 0.6 um above the row's highest device, in the MOS PCells' frame
    y0 = min(frames)
    ytop = max(d.y1 - d.y0 for d, _, _, _ in placed) + y0 + 0.6
    for k, (x, mirrored) in enumerate([(0.0, True), (half + centre, False)]):
        row.items.append((tie_strip(tap_kind, tap_net, half, ytop, y0, f"ties_{name}_{k}"), x, mirrored, 0.0))
    return row


# the drawing
def build(out):
    subckts = read_subckts([ROOT / "spice" / "core_pair.spice", ROOT / "spice" / "units.spice"])
    devices = flatten(subckts, "core_pair")
    npn = kit_npn()
    top = gdstk.Cell("core_pair")
    lib = gdstk.Library("onevra", unit=1e-6, precision=1e-9)

    by_path = {p: (m, n, q) for p, m, n, q in devices}
    used = set()

    def take(path):
        used.add(path)
        return by_path[path]

    # npn rows: each matched group with its twin; the follower sinks together
    rows = []
    for group in ["xt1a", "xt1b", "xt2a", "xt2b", "xt3a", "xf1.xq", "xf2.xq", "xf3.xq"]:
        units = {}
        for half in "pn":
            units[half] = []
            for k in range(1, 17):
                model, nets, params = take(f"x{half}.{group}.xq{k}")
                units[half].append(nets[:3])
        rows.append(npn_row(group.replace(".", "_"), units, npn))
    sinks = {"p": [], "n": []}
    for f in ("xf1", "xf2", "xf3"):
        for half in "pn":
            for k in (1, 2):
                sinks[half].append(take(f"x{half}.{f}.xqfb{k}")[1][:3])
    rows.append(npn_row("qfb", sinks, npn))

    def mos(path_tail, label):
        """Both halves' copies of one MOS; the rows tie nmos bodies to vss and pmos bodies to vdda."""
        halves = {}
        for half in "pn":
            model, nets, params = take(f"x{half}.{path_tail}")
            kind = "pmos" if "pmos" in model else "nmos"
            if nets[3] != {"pmos": "vdda", "nmos": "vss"}[kind]:
                raise SystemExit(f"x{half}.{path_tail}: body on {nets[3]}, which its row does not tie")
            halves[half] = dict(d=nets[0], g=nets[1], s=nets[2])
        return (kind, um(params["w"]), um(params["l"]), halves["p"], halves["n"], label)

    pmos_a = [[mos("xm1.xd", "m1d"), mos("xm1.xo", "m1o")], [mos("xm2.xd", "m2d"), mos("xm2.xo", "m2o")],
              [mos("xtune1.xm", "tu1"), mos("xtune1.xmc", "tu1c")], [mos("xtune3.xm", "tu3"), mos("xtune3.xmc", "tu3c")]]
    pmos_b = [[mos("xf1.xsrc.xm", "f1s"), mos("xf1.xsrc.xmc", "f1sc")], [mos("xf3.xsrc.xm", "f3s"), mos("xf3.xsrc.xmc", "f3sc")],
              [mos("xf2.xmg", "f2g"), mos("xf2.xmgc", "f2gc")]]
    nmos_a = [[mos("xm1.xk", "m1k"), mos("xm2.xk", "m2k")]] + \
             [[mos(f"xf{i}.xmf", f"f{i}mf"), mos(f"xf{i}.xmfb", f"f{i}mfb")] for i in (1, 2, 3)] + \
             [[mos("xsu1", "su1"), mos("xsu2", "su2"), mos("xsu3", "su3")]]
    nmos_b = [[mos(f"xf{i}.xcc", f"f{i}cc"), mos(f"xf{i}.xcd", f"f{i}cd")] for i in (1, 2, 3)]
    nmos_c = [[mos("xf2.xtrim.xs5", "ts5")], [mos("xf2.xtrim.xs4", "ts4")]]
    nmos_d = [[mos(f"xf2.xtrim.xs{k}", f"ts{k}"), mos(f"xf2.xtrim.xw{k}", f"tw{k}")] for k in (3, 2, 1, 0)] + \
             [[mos("xf2.xtrim.xw5", "tw5"), mos("xf2.xtrim.xw4", "tw4")]]
    # from the foot: the terms whose collectors are states, the followers and their sinks, the
    # mirrored terms, then the MOS rows that share nets with them, nearest first (the mirror
    # nmos beside its pmos), the trim sinks of follower 2 last
    by_name = {r.name: r for r in rows}
    rows = [by_name[n] for n in ("xt1a", "xt2a", "xt3a", "xf1_xq", "xf3_xq", "xf2_xq", "qfb", "xt1b", "xt2b")] + \
           [mos_row("nmos_b", nmos_b, "p", "vss"), mos_row("nmos_a", nmos_a, "p", "vss"),
            mos_row("pmos_a", pmos_a, "n", "vdda"), mos_row("pmos_b", pmos_b, "n", "vdda"),
            mos_row("nmos_c", nmos_c, "p", "vss"), mos_row("nmos_d", nmos_d, "p", "vss")]
    caps = [p for p, m, n, q in devices if m == "cap_cmim"]
    missing = [p for p, m, n, q in devices if m != "cap_cmim" and p not in used]
    if missing:
        raise SystemExit(f"devices not placed: {missing}")

    # rows centred on x = 0, stacked from the foot, a channel below each row and one on top
    y = 0.0
    chan = []          # {"lo", "hi", "up": {net: [(x, y)]}, "down": {...}}
    placed_rows = []
    below = {}         # stubs into the channel above the row below: net -> [(x, y)]
    for row in rows:
        x0 = -row.width() / 2
        ups, downs = {}, {}
        for dev, x, mirrored, _ in row.items:
            for net, tx, ty, up in dev.terminals:
                gx = x0 + x + (dev.width - tx if mirrored else tx)
                (ups if up else downs).setdefault(net, []).append((gx, ty - dev.y0))
        h = 2 * CH_MARGIN + TRACK_P * (len(below) + len(downs))
        yr = y + h
        chan.append({"lo": y, "hi": yr, "up": below,
                     "down": {n: [(x, yr + r) for x, r in v] for n, v in downs.items()}})
        placed_rows.append((row, x0, yr))
        y = yr + max(d.y1 - d.y0 for d, _, _, _ in row.items)
        below = {n: [(x, yr + r) for x, r in v] for n, v in ups.items()}
    h = 2 * CH_MARGIN + TRACK_P * len(below)
    chan.append({"lo": y, "hi": y + h, "up": below, "down": {}})
    y_block = y + h

    # place the rows
    for row, x0, yr in placed_rows:
        for dev, x, mirrored, bx0 in row.items:
            if mirrored:
                top.add(gdstk.Reference(dev.cell, (x0 + x + dev.width + bx0, yr - dev.y0),
                                        rotation=math.pi, x_reflection=True))
            else:
                top.add(gdstk.Reference(dev.cell, (x0 + x - bx0, yr - dev.y0)))
        # row-wide well and thick-oxide markers
        if row.name.startswith(("pmos", "nmos")):
            y1 = yr + max(d.y1 - d.y0 for d, _, _, _ in row.items)
            rect(top, TGO, x0 - 1.0, yr - 0.6, x0 + row.width() + 1.0, y1 + 1.0)
            if row.name.startswith("pmos"):
                rect(top, NWELL, x0 - 1.0, yr - 0.8, x0 + row.width() + 1.0, y1 + 1.0)

    # each net of a channel side has its own Metal3 track
    tracks = []
    for ch in chan:
        y_lo = ch["lo"] + CH_MARGIN
        y_hi = ch["hi"] - CH_MARGIN
        for k, net in enumerate(sorted(ch["up"])):      # stubs from the row below
            tracks.append((net, y_lo + k * TRACK_P, ch["up"][net], True))
        for k, net in enumerate(sorted(ch["down"])):    # stubs from the row above
            tracks.append((net, y_hi - k * TRACK_P, ch["down"][net], False))

    # cap array above the block, buses between
    bus_y = {}
    y_bus0 = y_block + 4.0
    for k, key in enumerate(["p1", "n1", "p2", "n2", "p3", "n3"]):        # twins side by side
        bus_y[CAP_NET[key]] = y_bus0 + 2.0 + 4.0 * k
    y_arr = y_bus0 + 4.0 * 6 + 4.0
    y_foot = -2.0

    # trunks: a net on more than one track, a port or a cap net has a Metal4 trunk
    by_net = {}
    for net, y, stubs, _ in tracks:
        by_net.setdefault(net, []).append((y, stubs))
    ends = {net: [y for y, _ in v] for net, v in by_net.items()}
    for net, y in bus_y.items():
        ends[net].append(y)
    ends["vss"].append(y_arr - 3.0)
    for net in PORTS:
        ends.setdefault(net, []).append(y_foot)
    trunked = {n for n, v in by_net.items() if len(v) > 1 or n in PORTS or n in bus_y}
    trunk_x = place_trunks(trunked, by_net, ends)

    for net, y, stubs, up in tracks:
        track(top, net, y, stubs, trunk_x, up)
    cap_area = cap_array(top, lib, y_arr, bus_y, trunk_x)
    for net, x in trunk_x.items():
        lo, hi = min(ends[net]), max(ends[net])
        rect(top, M4, x - TRACK_W / 2, lo - PAD / 2, x + TRACK_W / 2, hi + PAD / 2)
        if net in PORTS:
            rect(top, PIN[M4], x - TRACK_W / 2, y_foot - PAD / 2, x + TRACK_W / 2, y_foot + PAD / 2)
            top.add(gdstk.Label(net, (x, y_foot), layer=TEXT[M4][0], texttype=TEXT[M4][1]))
    lib.add(top)
    for cell in top.dependencies(True):
        if cell not in lib.cells:
            lib.add(cell)
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(str(out))
    (x0, y0), (x1, y1) = top.bounding_box()
    units = sum(len(r.items) for r in rows if not r.name.startswith(("pmos", "nmos")))
    print(f"npn units {units}, cap units {len(caps)}, nets on trunks {len(trunk_x)}")
    print(f"core_pair {x1 - x0:.1f} um by {y1 - y0:.1f} um, {(x1 - x0) * (y1 - y0):.0f} um2")
    print(f"MIM area {cap_area:.0f} um2")


def twin_of(net):
    if net.startswith(("xp.", "xn.")):
        return ("xn." if net[1] == "p" else "xp.") + net[3:]
    return {"v3p": "v3n", "v3n": "v3p", "vep": "ven", "ven": "vep"}.get(net)


def place_trunks(trunked, by_net, ends):
    """Each trunk near the middle of its net's stubs, 2 um from any trunk whose span it shares;
    a net of half p left of the centre line and its twin of half n at the mirrored place."""
    placed = []          # (x, lo, hi)

    def free(x, lo, hi):
        return all(abs(x - px) > TRUNK_P - 1e-6 or hi < plo - 1.0 or lo > phi + 1.0 for px, plo, phi in placed)

    def middle(net):
        xs = sorted(x for _, stubs in by_net.get(net, []) for x, _ in stubs)
        return xs[len(xs) // 2] if xs else 0.0

    trunk_x = {}
    order = sorted(trunked, key=lambda n: (-(max(ends[n]) - min(ends[n])), n))
    for net in order:
        if net in trunk_x:
            continue
        twin = twin_of(net)
        if twin and net.startswith(("xn.", "v3n", "ven")):
            net, twin = twin, net
        span = (min(ends[net]), max(ends[net]))
        want = middle(net)
        if twin:
            want = min(want, -TRUNK_P)
            tspan = (min(ends[twin]), max(ends[twin]))
        start = round(want / TRUNK_P) * TRUNK_P
        for k in range(2000):
            x = start + (k + 1) // 2 * TRUNK_P * (1 if k % 2 else -1)
            if twin and x > -TRUNK_P / 2:
                continue
            if free(x, *span) and (not twin or free(-x, *tspan)):
                break
        else:
            raise SystemExit(f"no trunk place for {net}")
        trunk_x[net] = x
        placed.append((x, *span))
        if twin:
            trunk_x[twin] = -x
            placed.append((-x, *tspan))
    return trunk_x


def track(top, net, ty, stubs, trunk_x, up):
    """One net's Metal3 track in a channel, its Metal2 stubs and Via2s, run to the net's
    trunk (Via3) where it has one."""
    xs = [x for x, _ in stubs]
    for x, y_term in stubs:
        via(top, x, ty, V2, M2, M3)
        if up:
            rect(top, M2, x - PAD / 2, y_term, x + PAD / 2, ty + PAD / 2)
        else:
            rect(top, M2, x - PAD / 2, ty - PAD / 2, x + PAD / 2, y_term)
    if net in trunk_x:
        xs.append(trunk_x[net])
        via(top, trunk_x[net], ty, V3, M3, M4)
    x0, x1 = min(xs) - PAD / 2, max(xs) + PAD / 2
    if x1 - x0 < 0.6:              # at least 0.144 um2 of Metal3 [M3.d]
        x0, x1 = (x0 + x1) / 2 - 0.3, (x0 + x1) / 2 + 0.3
    rect(top, M3, x0, ty - TRACK_W / 2, x1, ty + TRACK_W / 2)


DUMMY_STRIPS = [(-0.6, 22.2), (24.8, 46.0), (48.6, 71.4)]   # under 30 um each (Slt.c)


def cap_array(top, lib, y0, bus_y, trunk_x):
    """The 7 by 7 array: 24 units, the centre and the ring dummies; returns the MIM area."""
    unit = pcell("cmim", f"w={CAP_W:g}u;l={CAP_W:g}u", "cmim_70p8")
    n = 7
    x0 = -n * CAP_P / 2
    area = 0.0
    strips, units = {}, set()
    corner = {}
    for r in range(n):
        for c in range(n):
            ux = x0 + c * CAP_P + (CAP_P - CAP_W) / 2
            uy = y0 + (n - 1 - r) * CAP_P + (CAP_P - CAP_W) / 2
            corner[r, c] = (ux, uy)
            key = CAP_MAP[r - 1].split()[c - 1] if 0 < r < n - 1 and 0 < c < n - 1 else "--"
            if key == "--":
                # dummy: Metal5 and TopMetal1 strips, no MIM, tied to vss through TopVia1s
                # and a bar across, so that no plate floats
                for a, b in DUMMY_STRIPS:
                    rect(top, M5, ux + a, uy - 0.6, ux + b, uy + CAP_W + 0.6)
                    rect(top, TM1, ux + max(a, 0.345), uy + 0.345, ux + min(b, CAP_W - 0.345), uy + CAP_W - 0.345)
                    xm = grid(ux + (max(a, 0.345) + min(b, CAP_W - 0.345)) / 2)
                    for k in range(7):
                        yv = grid(uy + 5.4 + k * 10.0)
                        rect(top, TV1, xm - 0.21, yv - 0.21, xm + 0.21, yv + 0.21)
                rect(top, M5, ux + DUMMY_STRIPS[0][0], uy + CAP_W / 2 - 5.0, ux + DUMMY_STRIPS[-1][1], uy + CAP_W / 2 + 5.0)
                continue
            top.add(gdstk.Reference(unit, (ux, uy)))
            units.add((r, c))
            area += CAP_W * CAP_W
            strips.setdefault((c, CAP_NET[key]), []).append(uy)
    # bottom plates and dummies joined to their neighbours by Metal5 bridges, all on vss
    for (r, c), (ux, uy) in corner.items():
        if c + 1 < n:
            rect(top, M5, ux + CAP_W, uy + CAP_W / 2 - 5.0, ux + CAP_P + 0.6, uy + CAP_W / 2 + 5.0)
        if r + 1 < n:
            rect(top, M5, ux + CAP_W / 2 - 5.0, uy - CAP_P + CAP_W, ux + CAP_W / 2 + 5.0, uy + 0.6)
    # vss: a tab from the first strip of the ring's dummy in column 1 down to the strap
    ux, uy = corner[n - 1, 1]
    tab = ux + 10.0
    rect(top, M5, tab - 0.7, y0 - 3.0, tab + 0.7, uy)
    xv = trunk_x["vss"]
    rect(top, M5, min(xv, tab) - 0.7, y0 - 3.7, max(xv, tab) + 0.7, y0 - 2.3)
    via(top, xv, y0 - 3.0, V4, M4, M5)
    # top plates to TopMetal2 strips over their column, down to the TopMetal1 buses
    # twin states get as many full-height strips as each other, since a wiring difference between
    # them turns the common-mode bias edge into a differential step
    for key in ("1", "2", "3"):
        cols = {h: {c for c, net in strips if net == CAP_NET[h + key]} for h in "pn"}
        for h, other in (("p", "n"), ("n", "p")):
            spare = sorted(set(range(1, n - 1)) - cols[h], key=lambda c: abs(c - (n - 1) / 2))
            for c in spare[:max(0, len(cols[other]) - len(cols[h]))]:
                strips[c, CAP_NET[h + key]] = []
    y_top = y0 + (n - 2) * CAP_P + CAP_P / 2 + 3.1
    by_col = {}
    for (c, net), ys in sorted(strips.items()):
        by_col.setdefault(c, []).append((net, ys))
    for c, nets in by_col.items():
        cx = x0 + c * CAP_P + (CAP_P - CAP_W) / 2
        for k, (net, ys) in enumerate(nets):
            sx = cx + 8.0 + k * 12.0
            rect(top, TM2, sx - 1.1, bus_y[net] - 1.1, sx + 1.1, y_top)
            for uy in ys:
                for dy in (-2.0, 2.0):
                    tv2(top, sx, uy + CAP_W / 2 + dy)
            tv2(top, sx, bus_y[net])
    for net, by in bus_y.items():
        x = trunk_x[net]
        xa = x0 + CAP_P
        xb = x0 + (n - 1) * CAP_P
        rect(top, TM1, min(x, xa) - 1.0, by - 1.0, max(x, xb) + 1.0, by + 1.0)
        # metal4 trunk up to the bus
        via(top, x, by, V4, M4, M5)
        x, by = grid(x), grid(by)
        rect(top, M5, x - 0.31, by - 0.31, x + 0.31, by + 0.31)
        rect(top, TV1, x - 0.21, by - 0.21, x + 0.21, by + 0.21)
    lib.add(unit)
    return area


def tv2(top, x, y):
    x, y = grid(x), grid(y)
    rect(top, TV2, x - 0.45, y - 0.45, x + 0.45, y + 0.45)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", default=str(ROOT / "build" / "gds" / "core_pair.gds"))
    args = ap.parse_args(argv)
    build(args.out)


if __name__ == "__main__":
    main()
