#!/usr/bin/env python3
"""Layout of the first integrator's core: the leaf cells ota1 and sc1, and a top cell integ1."""
import argparse
import os
import sys
from collections import defaultdict

# ---- ota1's devices (cells/ota1.sp): kind, W um, L um, fingers drawn, d, g, s, bulk ----
# A device drawn in k pieces gets W/k and fingers/k per piece; fingers keep the schematic's
# finger width where it sets ng (narrow-width effect: MK1/MK2/MB2 at 0.55 um).
OTA1 = {
    "MT":    ("pmos", 14,   2,    7,  "tail", "vbp",  "vdd",  "vdd"),
    "M1":    ("pmos", 50,   1,    8,  "c1",   "inp",  "tail", "vdd"),
    "M2":    ("pmos", 50,   1,    8,  "c2",   "inn",  "tail", "vdd"),
    "M1C":   ("pmos", 4,    0.25, 1,  "d1",   "vss",  "c1",   "vdd"),
    "M2C":   ("pmos", 4,    0.25, 1,  "d2",   "vss",  "c2",   "vdd"),
    "MK1":   ("nmos", 2.7,  2,    9,  "d1",   "vbk",  "vss",  "vss"),
    "MK2":   ("nmos", 2.7,  2,    9,  "d2",   "vbk",  "vss",  "vss"),
    "M3":    ("nmos", 0.6,  0.7,  3,  "d1",   "d1",   "vss",  "vss"),
    "M4":    ("nmos", 0.6,  0.7,  3,  "d2",   "d2",   "vss",  "vss"),
    "M5":    ("nmos", 0.4,  0.7,  2,  "s5",   "d1",   "vss",  "vss"),
    "M6":    ("nmos", 0.4,  0.7,  2,  "s6",   "d2",   "vss",  "vss"),
    "M5C":   ("nmos", 2,    0.5,  1,  "out",  "vcn",  "s5",   "vss"),
    "M6C":   ("nmos", 2,    0.5,  1,  "d6",   "vcn",  "s6",   "vss"),
    "M7":    ("pmos", 2,    0.5,  2,  "d6",   "d6",   "vdd",  "vdd"),
    "M8":    ("pmos", 2,    0.5,  2,  "s8",   "d6",   "vdd",  "vdd"),
    "M8C":   ("pmos", 2,    0.5,  1,  "out",  "vcp",  "s8",   "vdd"),
    "MB1":   ("pmos", 2,    8,    1,  "vbk",  "vbp",  "vdd",  "vdd"),
    "MB2":   ("nmos", 0.3,  2,    1,  "vbk",  "vbk",  "vss",  "vss"),
    "MB3":   ("nmos", 0.3,  6,    1,  "vcp",  "vbk",  "vss",  "vss"),
    "MB4":   ("pmos", 0.3,  10,   1,  "vcp",  "vcp",  "vdd",  "vdd"),
    "MB5":   ("pmos", 1.5,  8,    1,  "vcn",  "vbp",  "vdd",  "vdd"),
    "MB6":   ("nmos", 0.15, 10,   1,  "vcn",  "vcn",  "vss",  "vss"),
}
OTA1_PORTS = ["inp", "inn", "out", "vbp", "vdd", "vss"]
# rows from the bottom: (bulk net, pieces); "M1/4" is one of M1's four pieces
OTA1_ROWS = [
    ("vss", ["MB2", "MB3", "MB6"]),                                              # bias legs
    ("vss", ["MK1/3", "MK2/3", "MK1/3"]), ("vss", ["MK2/3", "MK1/3", "MK2/3"]),  # bleeds, centroid
    ("vss", ["M3/3", "M4/3~", "M3/3", "M4/3~", "M3/3", "M4/3~"]),                 # diodes, interleaved
    ("vdd", ["M1C", "M2C", "MB4"]),                                              # d1, d2 kept short
    ("vss", ["M5/2", "M6/2~", "M6/2~", "M5/2", "M5C", "M6C"]),                    # output mirrors, centroid
    ("vdd", ["M7/2", "M8/2", "M8/2", "M7/2", "M8C"]),                            # PMOS mirror, centroid
    ("vdd", ["MB1", "MB5"]),
    ("vdd", ["M1/4", "M2/4", "M2/4", "M1/4"]),                                   # input pair,
    ("vdd", ["M2/4", "M1/4", "M1/4", "M2/4"]),                                   # common centroid
    ("vdd", ["MT"]),
]
# "~": a piece with its drain on the outer strips, below the row (keeps d1 and d2 bars apart)

# ---- sc1's switches (cells/sc1.sp) and capacitor array ----
SC1 = {
    "SVIN": ("nmos", 3,   0.13, 1, "vin",   "p1d",   "bp",  "vss"),
    "SRPn": ("nmos", 8,   0.13, 4, "vrefp", "p2p",   "bp",  "vss"),
    "SRPp": ("pmos", 8,   0.13, 4, "vrefp", "p2p_b", "bp",  "vdd"),
    "SRN":  ("nmos", 2,   0.13, 1, "vrefn", "p2n",   "bp",  "vss"),
    "STV":  ("nmos", 2,   0.13, 1, "ts",    "p1",    "vcm", "vss"),
    "STG":  ("nmos", 1,   0.13, 1, "ts",    "p2",    "vg",  "vss"),
    "SFV":  ("nmos", 0.5, 0.13, 1, "tf",    "p1",    "vcm", "vss"),
    "SFG":  ("nmos", 0.5, 0.13, 1, "tf",    "p2",    "vg2", "vss"),
    "SX1n": ("nmos", 2,   0.13, 1, "cx",    "p1",    "vo",  "vss"),
    "SX1p": ("pmos", 2,   0.13, 1, "cx",    "p1_b",  "vo",  "vdd"),
    "SRG":  ("nmos", 1,   0.13, 1, "vg",    "rst",   "vcm", "vss"),
    "SRXn": ("nmos", 6,   0.13, 3, "vo",    "rst",   "vx",  "vss"),
    "SRXp": ("pmos", 6,   0.13, 3, "vo",    "rst_b", "vx",  "vdd"),
    "IRP":  ("pmos", 1,   0.13, 1, "rst_b", "rst",   "vdd", "vdd"),
    "IRN":  ("nmos", 0.5, 0.13, 1, "rst_b", "rst",   "vss", "vss"),
}
SC1_PORTS = ["vin", "vrefp", "vrefn", "vcm", "vx", "vg", "vo", "vg2", "p1", "p1_b", "p1d", "p1d_b", "p2",
             "p2_b", "p2d", "p2d_b", "p2p", "p2p_b", "p2n", "p2n_b", "rst", "vdd", "vss"]
SC1_ROWS = [
    ("vdd", ["SRPp", "SX1p", "SRXp", "IRP"]),
    ("vss", ["SVIN", "SRN", "SRPn", "IRN"]),
    ("vss", ["STV", "STG", "SFV", "SFG", "SX1n", "SRG", "SRXn"]),   # top plates next to the array
]

# ---- top cell integ1 (netlist/integ1.sp): sc1 above ota1 ----
INTEG1_PORTS = ["vin", "vrefp", "vrefn", "vcm", "vx", "x1", "vg2", "vbp", "p1", "p1_b", "p1d", "p1d_b", "p2",
                "p2_b", "p2d", "p2d_b", "p2p", "p2p_b", "p2n", "p2n_b", "rst", "vdd", "vss"]
SC1_ABOVE = 11.0  # sc1's origin above ota1's rows: the join levels between them
# joins: integ1 net, sc1 net, ota1 net, M5 track down through sc1 (None: on sc1's bus). Each goes
# down on M5 to its M4 level in the gap, then to ota1's bus, lengthened up on M4; levels rise in
# this order, so that no level crosses a column still rising. Tracks right of CX1's plate.
JOINS = [
    ("vss", "vss", "vss", None),
    ("x1",  "vo",  "out", 11.2),
    ("vdd", "vdd", "vdd", 12.2),
    ("vg",  "vg",  "inn", 19.25),     # right of vss: no phase stub under the summing node
    ("vcm", "vcm", "inp", 13.0),
]
UNIT = 5.72       # cap_cmim unit, 50 fF
CF = 5.42         # Cf, 45 fF
CX = 8.1          # CX1, 100 fF
GAPX, GAPY = 1.8, 3.2   # MIM to MIM across columns (M5 plates 0.6 apart), across rows (top-plate drops)
DUMMY = 3.2       # dummy ring strip: narrow, at the units' spacing
TRIM = -0.9       # ts pads' M4 stops this far from a Cs1 unit's MIM edge, off its bp plate
# 3 x 7 slots, rows from the bottom: S = Cs1 (ts/bp), I = Ci1 (vg/vo), F = Cf (tf/bp); Cs1 in
# the corners, where ts leaves into the dummy ring without passing vo or bp
ARRAY = ["SIS", "III", "III", "IFI", "III", "III", "SIS"]
WIDTH = 32.0      # column pitch

GRID = 0.005
LY = dict(activ=(1, 0), poly=(5, 0), cont=(6, 0), m1=(8, 0), v1=(19, 0), m2=(10, 0), v2=(29, 0),
          m3=(30, 0), v3=(49, 0), m4=(50, 0), v4=(66, 0), m5=(67, 0), tv1=(125, 0), tm1=(126, 0),
          nwell=(31, 0), mim=(36, 0))
LEVEL = 0.8       # pitch of the M2 bars above and below a row
BUS = 1.0         # pitch of the M4 buses
APART = {frozenset(("d1", "d2")): 3.0}     # mirror nodes: no long M4 side by side


def die(msg):
    print(f"integ1: {msg}", file=sys.stderr)
    sys.exit(2)


def snap(v):
    return round(v / GRID) * GRID


class Kit:
    """IHP's PCells through KLayout, one PCell at a time, copied into gdstk cells."""

    def __init__(self, pdk_root):
        import gdstk
        self.gdstk = gdstk
        base = os.path.join(pdk_root, "ihp-sg13g2", "libs.tech", "klayout", "python")
        if not os.path.isdir(os.path.join(base, "sg13g2_pycell_lib")):
            die(f"no IHP SG13G2 kit at {pdk_root} (no {base}/sg13g2_pycell_lib); set PDK_ROOT or --pdk")
        sys.path[:0] = [base, os.path.join(base, "pycell4klayout-api", "source", "python")]
        try:
            import klayout.db as db
            import sg13g2_pycell_lib  # noqa: F401  (registers SG13_dev)
        except ImportError as err:
            die(f"cannot load KLayout or IHP's PCells: {err}")
        self.db, self.cache = db, {}

    def cell(self, kind, **params):
        key = (kind, tuple(sorted(params.items())))
        if key in self.cache:
            return self.cache[key]
        db = self.db
        ly = db.Layout()
        pc = ly.create_cell(kind, "SG13_dev", {k: (f"{v:g}u" if k in "wl" else v) for k, v in params.items()})
        if pc is None:
            die(f"PCell {kind} not found in the kit's library SG13_dev")
        name = kind + "_" + "_".join(f"{k}{v:g}".replace(".", "p") for k, v in sorted(params.items()))
        gc = self.gdstk.Cell(name)
        shapes = defaultdict(list)
        for li in ly.layer_indexes():
            info = ly.get_info(li)
            if info.datatype != 0:
                continue
            it = pc.begin_shapes_rec(li)
            while not it.at_end():
                sh = it.shape()
                if not sh.is_text():
                    poly = sh.polygon.transformed(it.trans())
                    pts = [(p.x * ly.dbu, p.y * ly.dbu) for p in poly.each_point_hull()]
                    gc.add(self.gdstk.Polygon(pts, layer=info.layer, datatype=0))
                    shapes[(info.layer, 0)].append(poly.bbox())
                it.next()
        if not shapes:
            die(f"PCell {kind} {params} drew nothing")
        u = ly.dbu

        def xs(layer):
            return sorted({(b.left * u, b.right * u) for b in shapes[layer]})
        act = shapes[LY["activ"]] or shapes[LY["mim"]]
        geo = dict(strips=[(a + b) / 2 for a, b in xs(LY["m1"])], gates=xs(LY["poly"]),
                   top=max(b.top for b in act) * u, right=max(b.right for b in act) * u)
        if shapes[LY["poly"]]:
            # narrow fingers: the PCell's M1 strips stop short of the active's edges and its
            # gates start above the bar's usual top; the wiring meets them where they are
            geo.update(m1_lo=min(b.bottom for b in shapes[LY["m1"]]) * u,
                       m1_hi=max(b.top for b in shapes[LY["m1"]]) * u,
                       poly_lo=min(b.bottom for b in shapes[LY["poly"]]) * u)
        self.cache[key] = (gc, geo)
        return gc, geo


class Block:
    """One leaf cell: rows of PCells, M1 to M2 bars beside each row, M4 buses between rows."""

    def __init__(self, kit, name):
        self.kit, self.g = kit, kit.gdstk
        self.cell = self.g.Cell(name)
        self.bars = defaultdict(list)     # net -> [(x0, x1, y, xs of via1)]
        self.fixed = {}                   # net -> (x, [y points the bus must reach])
        self.stubs = []                   # port nets with no device: bus stub only

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(self.g.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def square(self, layer, x, y, a):
        self.rect(layer, x - a / 2, y - a / 2, x + a / 2, y + a / 2)

    def place(self, sub, x, y):
        self.cell.add(self.g.Reference(sub, (snap(x), snap(y))))

    def label(self, net, x, y, layer="m4"):
        """A port's name on its metal (texttype 25)."""
        self.cell.add(self.g.Label(net, (snap(x), snap(y)), layer=LY[layer][0], texttype=25))

    def via4(self, x, y):
        """Metal4 to Metal5, 0.4 pads."""
        self.square(LY["v4"], x, y, 0.19)
        self.square(LY["m4"], x, y, 0.4)
        self.square(LY["m5"], x, y, 0.4)

    def path(self, layer, pts, w=0.3):
        """Manhattan wire through pts, square ends."""
        for (x0, y0), (x1, y1) in zip(pts, pts[1:]):
            self.rect(LY[layer], min(x0, x1) - w / 2, min(y0, y1) - w / 2, max(x0, x1) + w / 2, max(y0, y1) + w / 2)

    def rows(self, table, rows, y0):
        """Place the rows upwards from y0; return the top of the last."""
        count = defaultdict(int)
        for _, pieces in rows:
            for p in pieces:
                count[p.split("/")[0].rstrip("~")] += 1
        for name, n in count.items():
            kind, w, l, nf = table[name][:4]
            if nf % n:
                die(f"{name}: {nf} fingers do not split into {n} pieces")
        y = y0
        for bulk, pieces in rows:
            y = self.row(table, count, bulk, pieces, y) + 1.2
        return y

    def row(self, table, count, bulk, pieces, ystart):
        """One row of PCells with its taps; its lowest bar sits above ystart. Returns its top."""
        kind = table[pieces[0].split("/")[0].rstrip("~")][0]
        tapc, tapg = self.kit.cell("ntap1" if kind == "pmos" else "ptap1", w=1, l=1)
        items, terms, shapes, x = [], [], [], 0.6     # terms: (net, side, x, y from)
        items.append((tapc, x))
        terms.append((bulk, "down", x + 0.5, 0.1))
        x += 1.0 + 0.8
        height = 1.0
        for p in pieces:
            name = p.split("/")[0].rstrip("~")
            k, w, l, nf, d, g, s, b = table[name]
            if p.endswith("~"):
                d, s = s, d
            if b != bulk or k != kind:
                die(f"{name} (bulk {b}, {k}) placed in a row of bulk {bulk}, {kind}")
            n = count[name]
            gc, geo = self.kit.cell(k, w=snap(w / n), l=l, ng=nf // n)
            items.append((gc, x))
            height = max(height, geo["top"])
            lo, hi = geo["m1_lo"], geo["m1_hi"]
            for i, sx in enumerate(geo["strips"]):
                terms.append((s, "down", x + sx, lo) if i % 2 == 0 else (d, "up", x + sx, hi))
            terms.append((g, "gate", x - 0.30, -0.46))
            # poly bar joining the fingers, out to the gate contact at x - 0.30
            shapes += [(LY["poly"], x - 0.45, -0.48, x + geo["gates"][-1][1], max(-0.18, geo["poly_lo"])),
                       (LY["cont"], x - 0.38, -0.41, x - 0.22, -0.25),
                       (LY["m1"], x - 0.43, -0.46, x - 0.17, -0.20)]
            x += geo["right"] + 0.7 + 0.45
        x += 0.3
        items.append((tapc, x))
        terms.append((bulk, "down", x + 0.5, 0.1))
        xr = x + 1.0
        if xr > WIDTH:
            die(f"row {pieces} is {xr:.2f} um wide, over {WIDTH} um")
        if kind == "pmos":
            shapes.append((LY["nwell"], 0.0, -0.6, xr + 0.6, height + 0.4))
        # bars: drain nets above the row, source, gate and bulk nets below
        up = list(dict.fromkeys(t[0] for t in terms if t[1] == "up"))
        down = list(dict.fromkeys(t[0] for t in terms if t[1] != "up"))
        ylev = {("up", n): height + 0.55 + LEVEL * i for i, n in enumerate(up)}
        ylev.update({("down", n): -0.95 - LEVEL * i for i, n in enumerate(down)})
        ybase = ystart + 0.95 + LEVEL * (len(down) - 1) + 0.4
        for gc, xi in items:
            self.place(gc, xi, ybase)
        for net, side, xt, yf in terms:
            yl = ylev[("up" if side == "up" else "down", net)]
            shapes += [(LY["m1"], xt - 0.08, yf, xt + 0.08, yl), (LY["m1"], xt - 0.145, yl - 0.145, xt + 0.145, yl + 0.145),
                       (LY["v1"], xt - 0.095, yl - 0.095, xt + 0.095, yl + 0.095)]
        for (side, net), yl in ylev.items():     # close pads of one bar: one M1 piece
            xs = sorted(t[2] for t in terms if t[0] == net and (t[1] == "up") == (side == "up"))
            shapes += [(LY["m1"], a, yl - 0.145, b, yl + 0.145) for a, b in zip(xs, xs[1:]) if b - a < 0.6]
        for layer, x0, y0, x1, y1 in shapes:
            self.rect(layer, x0, y0 + ybase, x1, y1 + ybase)
        for (side, net), yl in ylev.items():
            xs = [t[2] for t in terms if t[0] == net and (t[1] == "up") == (side == "up")]
            self.bars[net].append((min(xs), max(xs), ybase + yl))
        return ybase + height + 0.55 + LEVEL * (len(up) - 1) + 0.4

    def buses(self, ports, xmax):
        """One M4 bus for each net with more than one bar, a fixed line or a port; then bars."""
        nets = set(self.bars) | set(self.fixed) | set(self.stubs)
        placed = []                       # (net, x, y0, y1)
        plan = {}
        for net in sorted(nets, key=lambda n: (n not in self.fixed, n)):
            ys = [b[2] for b in self.bars[net]]
            if net in self.fixed:
                x, pts = self.fixed[net]
                ys += pts
            elif len(ys) < 2 and net not in ports:
                continue
            elif net in self.stubs:
                ys = [self.stub_y, self.stub_y + 2.0]
            y0, y1 = min(ys) - 0.25, max(ys) + 0.25
            if net not in self.fixed:
                want = sum((b[0] + b[1]) / 2 for b in self.bars[net]) / max(len(self.bars[net]), 1) \
                    if self.bars[net] else xmax / 2
                slots = sorted((0.6 + BUS * k for k in range(int((xmax - 1.0) / BUS))), key=lambda s: abs(s - want))
                for x in slots:
                    if all(abs(x - px) >= APART.get(frozenset((net, pn)), BUS) or y1 + 0.5 < py0 or y0 - 0.5 > py1
                           for pn, px, py0, py1 in placed):
                        break
                else:
                    die(f"no room for the bus of {net}")
            placed.append((net, x, y0, y1))
            plan[net] = (x, y0, y1)
            self.rect(LY["m4"], x - 0.15, y0, x + 0.15, y1)
            if net in ports:
                self.label(net, x, (y0 + y1) / 2)
        for net, bars in self.bars.items():
            for x0, x1, y in bars:
                if net in plan:
                    bx = plan[net][0]
                    x0, x1 = min(x0, bx), max(x1, bx)
                    self.square(LY["v2"], bx, y, 0.19)
                    self.square(LY["m3"], bx, y, 0.39)
                    self.square(LY["v3"], bx, y, 0.19)
                if x1 - x0 < 0.6:
                    x1 = x0 + 0.6
                self.rect(LY["m2"], x0 - 0.145, y - 0.145, x1 + 0.145, y + 0.145)
                if net in ports and net not in plan:
                    self.label(net, x0, y, "m2")
        return plan


def draw_ota1(kit):
    b = Block(kit, "ota1")
    top = b.rows(OTA1, OTA1_ROWS, 2.0)
    return b.cell, top, b.buses(OTA1_PORTS, WIDTH)


def array_plan():
    """Capacitor slots: {name: (x, y, size, top net, bottom net)} with MIM lower-left corners."""
    ax = 0.6 + DUMMY + GAPX
    units, n = {}, defaultdict(int)
    for r, line in enumerate(ARRAY):
        for c, kind in enumerate(line):
            x, y = ax + c * (UNIT + GAPX), r * (UNIT + GAPY)
            n[kind] += 1
            if kind == "S":
                units[f"CS1{n[kind]}"] = (x, y, UNIT, "ts", "bp", c, r)
            elif kind == "I":
                units[f"CI{n[kind]:02d}"] = (x, y, UNIT, "vg", "vo", c, r)
            else:
                off = (UNIT - CF) / 2
                units["CF"] = (x + off, y + off, CF, "tf", "bp", c, r)
    return units


def dummies():
    ax = 0.6 + DUMMY + GAPX
    xl, xr = ax - GAPX - DUMMY, ax + 3 * UNIT + 3 * GAPX
    yb, yt = -GAPY - DUMMY, len(ARRAY) * (UNIT + GAPY)
    out = []
    for x, w in [(xl, DUMMY), *((ax + c * (UNIT + GAPX), UNIT) for c in range(3)), (xr, DUMMY)]:
        out += [(x, yb, w, DUMMY), (x, yt, w, DUMMY)]
    for r in range(len(ARRAY)):
        out += [(xl, r * (UNIT + GAPY), DUMMY, UNIT), (xr, r * (UNIT + GAPY), DUMMY, UNIT)]
    return out, (xl, yb, xr + DUMMY, yt + DUMMY)


def tree(units):
    """Neighbouring Ci1 pairs that join all Ci1 units with the fewest bridges: rows first."""
    ci = sorted((u[5], u[6]) for u in units.values() if u[3] == "vg")
    root = {s: s for s in ci}

    def find(s):
        while root[s] != s:
            s = root[s]
        return s
    edges = []
    for dc, dr in ((1, 0), (0, 1)):
        for c, r in sorted(ci, key=lambda s: (s[1], s[0]) if dc else s):
            n = (c + dc, r + dr)
            if n in root and find(n) != find((c, r)):
                root[find(n)] = find((c, r))
                edges.append(((c, r), n))
    return edges


def draw_array(b, kit, y0):
    """The common-centroid array above y0; M4 lines leave it downwards. Returns its top."""
    units = array_plan()
    oy = y0 + GAPY + DUMMY + 0.6 + 3.0          # row 0's bottom
    slot = {(u[5], u[6]): (name, u) for name, u in units.items()}
    cols = [0.6 + DUMMY + GAPX + c * (UNIT + GAPX) for c in range(3)]
    rowy = [oy + r * (UNIT + GAPY) for r in range(len(ARRAY))]
    for name, (x, y, a, tn, bn, c, r) in units.items():
        gc, _ = kit.cell("cmim", w=a, l=a)
        b.place(gc, x, y + oy)
    ins, wb = 0.34, 1.8
    xbp = (cols[0] + 4.6, cols[1] + 5.1, cols[2] + UNIT - 4.6)     # vo's joins across rows, bp plates
    # Ci1: vg on narrow TM1 bridges at one end of a gap, vo on M5 at the other end, never beneath;
    # across rows the TM1 keeps to one side (left in columns 0 and 1, right in column 2) and
    # vo's M5 strip, at xbp, to the other
    for (c, r), n in tree(units):
        x, y = cols[c], rowy[r]
        if n[1] == r:
            b.rect(LY["tm1"], x + UNIT - ins, y + UNIT - ins - wb, x + UNIT + GAPX + ins, y + UNIT - ins)
            b.rect(LY["m5"], x + UNIT, y - 0.6, x + UNIT + GAPX, y + 0.6)
        else:
            xt = x + ins if c < 2 else x + UNIT - ins - wb
            b.rect(LY["tm1"], xt, y + UNIT - ins, xt + wb, y + UNIT + GAPY + ins)
    for (c, r), (name, u) in slot.items():
        if u[3] == "vg" and (c, r + 1) in slot and slot[(c, r + 1)][1][3] == "vg":
            b.rect(LY["m5"], xbp[c] - 0.45, rowy[r] + UNIT, xbp[c] + 0.45, rowy[r] + UNIT + GAPY)

    def drop(x, yedge, sign):
        """Top plate down to M4 at x: a TM1 tab over the gap beside the MIM edge at yedge."""
        b.rect(LY["tm1"], x - 0.9, yedge - sign * ins, x + 0.9, yedge + sign * 1.82)
        yc = yedge + sign * 1.19
        b.square(LY["m5"], x, yc, 0.62)
        b.square(LY["tv1"], x, yc, 0.42)
        b.square(LY["v4"], x, yc, 0.19)
        b.square(LY["m4"], x, yc, 0.4)
        return yc

    def plate(x, y):
        b.square(LY["v4"], x, y, 0.19)
        b.square(LY["m4"], x, y, 0.4)

    def m4(x0, y0_, x1, y1, layer="m4"):
        b.rect(LY[layer], min(x0, x1) - 0.15, min(y0_, y1) - 0.15, max(x0, x1) + 0.15, max(y0_, y1) + 0.15)

    def up(x, y):
        """M2 up to M4."""
        b.square(LY["v2"], x, y, 0.19)
        b.square(LY["m3"], x, y, 0.39)
        b.square(LY["v3"], x, y, 0.19)

    ring, (xl, yb, xr, yt) = dummies()
    yb, yt = yb + oy, yt + oy
    ybs, yts = yb + DUMMY / 2, yt - DUMMY / 2            # middles of the bottom and top strips
    ybot = yb - 0.6                                     # the ring's lower edge
    xsl = xl - 0.15                                     # the left strip's outer edge
    # ts: Cs1 in the corners, dropped into the gaps beside the ring and joined on M2 under its left,
    # top and bottom strips, clear of vo. Each drop's M4 stops at TRIM, short of its unit's bp
    # plate: the TM1 over bp's edges (below) adds to Cs1 what Ci1's bridges add to Ci1
    last = len(ARRAY) - 1
    xd0, xd2 = cols[0] + 1.3, cols[2] + UNIT - 1.3
    for xd in (xd0, xd2):
        drop(xd, rowy[0], -1)
        drop(xd, rowy[last] + UNIT, +1)
        m4(xd, rowy[0] + TRIM, xd, ybs)
        m4(xd, rowy[last] + UNIT - TRIM, xd, yts)
        up(xd, ybs)
        up(xd, yts)
    m4(xd2, ybs, xsl, ybs, "m2")
    m4(xd2, yts, xsl, yts, "m2")
    m4(xsl, ybs, xsl, yts, "m2")
    up(xsl, ybs)
    # bp: the corner plates joined along rows 0 and 6, Cf's up its column and along row 4's lower
    # edge, all under M5 (bp, vo) to one line under the ring's right strip (M5 on vss), which
    # leaves below the ring: no bp line beside vg's TM1. Row 0's line passes under tf's M3 and
    # its vss shield on M2
    xrr = xr - DUMMY / 2
    yjb, yjt = ybot - 1.0, ybot - 0.3
    xu = (cols[1] + 0.5, cols[1] + 2.3)                 # row 0's M2 underpass
    for r in (0, last):
        yr = rowy[r] + UNIT / 2
        plate(xbp[0], yr)
        plate(xbp[2], yr)
        if r == 0:
            m4(xbp[0], yr, xu[0], yr)
            m4(xu[0], yr, xu[1], yr, "m2")
            up(xu[0], yr)
            up(xu[1], yr)
            m4(xu[1], yr, xrr, yr)
        else:
            m4(xbp[0], yr, xrr, yr)
        # vo's M5 over the line in the gaps beside the middle unit, 0.21 short of bp's plates
        b.rect(LY["m5"], cols[0] + UNIT + 0.81, yr - 0.45, cols[1], yr + 0.45)
        b.rect(LY["m5"], cols[1] + UNIT, yr - 0.45, cols[2] - 0.81, yr + 0.45)
    plate(xbp[1], rowy[3] + UNIT / 2)
    m4(xbp[1], rowy[3] + UNIT / 2, xbp[1], rowy[4])
    m4(xbp[1], rowy[4], xrr, rowy[4])
    b.rect(LY["m5"], xbp[1] - 0.45, rowy[3] + (UNIT - CF) / 2 + CF + 0.81, xbp[1] + 0.45, rowy[4])
    b.rect(LY["m5"], cols[2] + UNIT, rowy[4] - 0.45, xr - DUMMY - 0.81, rowy[4] + 0.45)
    m4(xrr, rowy[last] + UNIT / 2, xrr, yjb)
    m4(xrr, yjb, xbp[2], yjb)
    # bp's M5 edges beside a Ci1 unit under TM1 of its own top plate, out to 1.64 from vg's:
    # there bp faces ts or tf, not vg
    for (c, r), (name, u) in slot.items():
        if u[4] != "bp":
            continue
        x, y, a = u[0], u[1] + oy, u[2]
        for dc, dr in ((-1, 0), (1, 0), (0, -1), (0, 1)):
            nb = slot.get((c + dc, r + dr))
            if not nb or nb[1][3] != "vg":
                continue
            if dc:
                reach = min(0.6, (UNIT - a) / 2 + 0.5)
                xe = x + a + reach if dc > 0 else x - reach
                b.rect(LY["tm1"], xe, y - 0.6, xe - dc * 1.64, y + a + 0.6)     # 1.64: TM1's width, no notch
            else:
                ye = y + a + 0.6 if dr > 0 else y - 0.6
                b.rect(LY["tm1"], x + ins, ye, x + a - ins, y + a / 2)
    # tf: Cf's top plate dropped below it, on M3 under an M4 vss shield past the Ci1 units
    xtf = cols[1] + 1.4
    ytf = drop(xtf, rowy[3] + (UNIT - CF) / 2, -1)
    b.square(LY["v3"], xtf, ytf, 0.19)
    b.rect(LY["m3"], xtf - 0.15, yjt - 0.2, xtf + 0.15, ytf + 0.2)
    b.square(LY["m3"], xtf, yjt, 0.39)
    b.square(LY["v3"], xtf, yjt, 0.19)
    b.rect(LY["m4"], xtf - 0.35, ybs - 0.5, xtf + 0.35, ytf - 0.66)
    plate(xtf, ybs)
    # vg: one drop below row 0's middle unit; vo: one plate of row 1, down past a Cs1 unit
    xvg = cols[1] + 2.4
    yvg = drop(xvg, rowy[0], -1)
    xvo = cols[0] + 3.4
    plate(xvo, rowy[1] + UNIT / 2)
    m4(xvo, rowy[1] + UNIT / 2, xvo, yjt)
    # dummy ring: every dummy's plates on vss, M5 and TM1 bands around the array
    for x, y, w, h in ring:
        gc, _ = kit.cell("cmim", w=w, l=h)
        b.place(gc, x, y + oy)
        b.rect(LY["tm1"], x + 0.3, y + oy + 0.3, x + w - 0.3, y + oy + h - 0.3)
    for x0, y0_, x1, y1 in [(xl, yb, xl + DUMMY, yt), (xr - DUMMY, yb, xr, yt), (xl, yb, xr, yb + DUMMY),
                            (xl, yt - DUMMY, xr, yt)]:
        b.rect(LY["m5"], x0 - 0.6, y0_ - 0.6, x1 + 0.6, y1 + 0.6)
        b.rect(LY["tm1"], x0 + 0.3, y0_ + 0.3, x1 - 0.3, y1 - 0.3)
    for r in range(len(ARRAY) - 1):
        for x in (xl + DUMMY / 2, xr - DUMMY / 2):
            b.square(LY["tv1"], x, rowy[r] + UNIT + GAPY / 2, 0.42)
    xvss = cols[1] + 5.5                                # between vg's line and bp's
    plate(xvss, ybs)
    for net, x, y in (("ts", xsl, ybs), ("bp", xbp[2], yjb), ("tf", xtf, yjt), ("vg", xvg, yvg),
                      ("vo", xvo, yjt), ("vss", xvss, ybs)):
        b.fixed[net] = (x, [y, y0])
    return yt + 0.6


def draw_cx(b, kit, y):
    """CX1 below the rows: top plate cx up to M4, plate on vss."""
    gc, _ = kit.cell("cmim", w=CX, l=CX)
    x = 2.0
    b.place(gc, x, y)
    xt = x + 2.0
    b.rect(LY["tm1"], xt - 0.9, y + CX - 0.27, xt + 0.9, y + CX + 1.82)
    yc = y + CX + 1.19
    b.square(LY["m5"], xt, yc, 0.62)
    b.square(LY["tv1"], xt, yc, 0.42)
    b.square(LY["v4"], xt, yc, 0.19)
    b.square(LY["m4"], xt, yc, 0.4)
    b.square(LY["v4"], x + 6.0, y + CX / 2, 0.19)
    b.square(LY["m4"], x + 6.0, y + CX / 2, 0.4)
    return {"cx": (xt, yc), "vss": (x + 6.0, y + CX / 2)}


def draw_sc1(kit):
    b = Block(kit, "sc1")
    cx = draw_cx(b, kit, 0.0)
    top = b.rows(SC1, SC1_ROWS, CX + 4.5)
    b.stub_y = -4.0
    b.stubs = [p for p in SC1_PORTS if p not in {t for d in SC1.values() for t in d[4:]}
               and p not in ("vg", "vo")]
    atop = draw_array(b, kit, top + 2.0)
    b.fixed["cx"] = (cx["cx"][0], [cx["cx"][1]])
    xs, ys = b.fixed["vss"]
    b.fixed["vss"] = (xs, ys + [cx["vss"][1]])
    # the vss bus passes the CX1 plate at the array's x: join it with an M4 spur
    b.rect(LY["m4"], min(xs, cx["vss"][0]) - 0.15, cx["vss"][1] - 0.15, max(xs, cx["vss"][0]) + 0.15,
           cx["vss"][1] + 0.15)
    return b.cell, atop, b.buses(SC1_PORTS, WIDTH)


def draw_integ1(kit, ota, ota_top, ota_plan, sc, sc_plan):
    """sc1 above ota1, the joins between them, and every port labelled on the top cell's metal."""
    b = Block(kit, "integ1")
    (_, _), (_, otop) = ota.bounding_box()
    ysc = snap(ota_top + SC1_ABOVE)
    b.place(ota, 0, 0)
    b.place(sc, 0, ysc)
    joined = set()
    for k, (net, snet, onet, xt) in enumerate(JOINS):
        xs, ys0, _ = sc_plan[snet]
        xo, _, yo1 = ota_plan[onet]
        ys, yl = ys0 + ysc + 0.25, otop + 0.95 + LEVEL * k
        xt = xs if xt is None else xt
        b.via4(xs, ys)
        b.path("m5", [(xs, ys), (xt, ys), (xt, yl)])
        b.via4(xt, yl)
        b.path("m4", [(xt, yl), (xo, yl), (xo, yo1 - 0.3)])
        if net in INTEG1_PORTS:
            b.label(net, (xt + xo) / 2, yl)
        joined.add(net)
    # the other ports: on their leaf cell's bus, drawn again in the top cell
    for net in INTEG1_PORTS:
        if net in joined:
            continue
        if net in sc_plan:
            x, y0, y1 = sc_plan[net]
            y0, y1 = y0 + ysc, y1 + ysc
        elif net in ota_plan:
            x, y0, y1 = ota_plan[net]
        else:
            die(f"integ1's port {net} is on no bus of ota1 or sc1")
        b.rect(LY["m4"], x - 0.15, y0, x + 0.15, y1)
        b.label(net, x, (y0 + y1) / 2)
    return b.cell


def png(cells, path):
    """The cells side by side (layout/picture.py)."""
    sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
    import picture
    picture.draw([(c, c.name) for c in cells], path, "integ1: ota1 and sc1 as drawn, joined in integ1",
                 "generated by layout/integ1.py (make layout) from its own GDS")


def main():
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--out", default="build/gds", help="folder of ota1.gds, sc1.gds, integ1.gds")
    ap.add_argument("--png", help="picture of integ1")
    ap.add_argument("--pdk", default=os.environ.get("PDK_ROOT", ""), help="kit root (PDK_ROOT)")
    args = ap.parse_args()
    if not args.pdk:
        die("no kit: set PDK_ROOT or give --pdk")
    try:
        import gdstk
    except ImportError:
        die("gdstk is not installed (python3 -m pip install gdstk)")
    kit = Kit(args.pdk)
    ota, ota_top, ota_plan = draw_ota1(kit)
    sc, _, sc_plan = draw_sc1(kit)
    top = draw_integ1(kit, ota, ota_top, ota_plan, sc, sc_plan)
    os.makedirs(args.out, exist_ok=True)
    for cell in (ota, sc, top):
        lib = gdstk.Library(unit=1e-6, precision=1e-9)
        lib.add(cell, *cell.dependencies(True))
        lib.write_gds(os.path.join(args.out, cell.name + ".gds"))
    for cell in (ota, sc, top):
        (x0, y0), (x1, y1) = cell.bounding_box()
        print(f"{cell.name}: {x1 - x0:.2f} x {y1 - y0:.2f} um")
        if x1 - x0 > WIDTH:
            die(f"{cell.name} is {x1 - x0:.2f} um wide, over the {WIDTH} um column pitch")
    if args.png:
        png((ota, sc, top), args.png)


if __name__ == "__main__":
    main()
