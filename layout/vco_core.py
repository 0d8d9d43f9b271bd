"""Layout of vco_core on SG13G2 into build/gds/vco_core.gds; with --png FILE, a picture of that GDS.

The core is drawn about a horizontal mirror axis (y = 0): out_p and its devices above it, out_n and
theirs below. Along the axis from the left: the tail mirror, the PMOS pair, the tail pull-down, the
NMOS pair and the start clamps, the fixed capacitors' ground bridge, then band 1 and band 0 switches.
The tank nets are two TopMetal2 straps, one on each side, that run over the devices they serve, with
the inductor ports at their right ends. Every capacitor turns its top plate (TopMetal1) to the tank
and sits under its strap. The script prints each tank branch's squares, cuts and series resistance
from the kit's sheet and via resistances, the tank Q that they leave, and the straps' current
density, and it fails when a branch's wiring passes 1 ohm.
"""

import math
import re
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parents[1]
GRID = 0.005

ACTIV, GATPOLY, CONT, METAL1, PSD, NWELL, SUBSTRATE = (1, 0), (5, 0), (6, 0), (8, 0), (14, 0), (31, 0), (40, 0)
VIA1, METAL2, VIA2, METAL3, VIA3, METAL4, VIA4, METAL5 = (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0), (66, 0), (67, 0)
MIM, VMIM, TOPVIA1, TOPMETAL1, TOPVIA2, TOPMETAL2 = (36, 0), (129, 0), (125, 0), (126, 0), (133, 0), (134, 0)
METALS = [METAL1, METAL2, METAL3, METAL4, METAL5]
VIAS = [VIA1, VIA2, VIA3, VIA4]

# spacing of the conductors, for the script's own short check
SPACING = {GATPOLY: 0.18, METAL1: 0.18, METAL2: 0.21, METAL3: 0.21, METAL4: 0.21, METAL5: 0.21,
           TOPMETAL1: 1.64, TOPMETAL2: 2.0}

# Metal space beside a wide line, the kit's rules e and f of Metal1 to Metal5: a shape within the
# space of a line wider than the width, over a parallel run longer than the run. Name, layer, width,
# run and space in um. The script checks these itself (wide_space_faults): the kit's KLayout deck
# measures them between a metal and its own wide part, which found none of the twelve such faults
# of an earlier drawing of this core, in deep or flat mode.
M1_WIDE, MN_WIDE = (0.30, 1.0, 0.22), (0.39, 1.0, 0.24)     # rule e: width, run, space
VERY_WIDE = (10.0, 10.0, 0.60)                              # rule f, the same on each metal
WIDE_RULES = [("M1.e", METAL1, *M1_WIDE), ("M1.f", METAL1, *VERY_WIDE)] + [
    (f"M{k + 1}.{rule}", METALS[k], *figures) for k in (1, 2, 3, 4)
    for rule, figures in (("e", MN_WIDE), ("f", VERY_WIDE))]

CMIM_F_PER_UM2 = 1.5e-15

# The kit's typical sheet resistance (ohm per square) and resistance per cut (ohm), from its
# parasitic technology file (sg13g2_typ.itf) and the process specification's contact and via table.
# Vmim has no figure there; TopVia1's is used for it.
SHEET = {METAL1: 0.110, METAL2: 0.088, METAL3: 0.088, METAL4: 0.088, METAL5: 0.088,
         TOPMETAL1: 0.018, TOPMETAL2: 0.011, GATPOLY: 7.0}
PER_CUT = {"cont": 17.0, "polycont": 15.0, VIA1: 9.0, VIA2: 9.0, VIA3: 9.0, VIA4: 9.0,
           TOPVIA1: 2.2, VMIM: 2.2, TOPVIA2: 1.1}
CUT_NAME = {"cont": "Cont", "polycont": "Cont on poly", VIA1: "Via1", VIA2: "Via2", VIA3: "Via3",
            VIA4: "Via4", TOPVIA1: "TopVia1", VMIM: "Vmim", TOPVIA2: "TopVia2"}
# the process specification's electromigration limits, 11 years at 105 C, in mA per um of width
J_MAX_MA_PER_UM = {TOPMETAL2: 16.0, TOPMETAL1: 15.0}


def schematic_sizes(path=ROOT / "ip/vco_core.sp"):
    """The parameter defaults on the .subckt line, which the sizing search writes, in um and F."""
    header = re.search(r"^\.subckt\s+vco_core\b.*(?:\n\+.*)*", path.read_text(), re.M | re.I)[0]
    scale = {"u": 1.0, "p": 1e-12}
    return {name: float(number) * scale[unit] for name, number, unit in re.findall(r"(\w+)=([\d.]+)([up])", header)}


SIZES = schematic_sizes()
WN, WP, WT, WV, CF, CU = (SIZES[name] for name in ("wn", "wp", "wt", "wv", "cf", "cu"))
LT, LV, WF, WSW, WCL = 0.3, 0.5, 4.0, 20.0, 2.0


def snap(value):
    return round(value / GRID) * GRID


def fingers(width):
    return max(1, math.floor(width / WF + 0.5))


def cap_side(farad):
    return snap(math.sqrt(farad / CMIM_F_PER_UM2))


class Layout:
    def __init__(self):
        self.cell = gdstk.Cell("vco_core")
        self.nets = []
        # per tank branch: list of (what, count or squares, ohms)
        self.branches = {}

    def rect(self, layer, x0, y0, x1, y1, net=None):
        box = tuple(snap(v) for v in (min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))
        self.cell.add(gdstk.rectangle(box[:2], box[2:], layer=layer[0], datatype=layer[1]))
        if layer in SPACING:
            self.nets.append((layer, box, net))
        return box

    def cuts(self, layer, x0, y0, x1, y1, size, space, margin):
        """Fill a box with square cuts, centred, keeping margin inside its edges (at least one cut,
        centred, where the box is narrower); returns the count."""
        nx = max(1, math.floor((x1 - x0 - 2 * margin + space) / (size + space) + 1e-9))
        ny = max(1, math.floor((y1 - y0 - 2 * margin + space) / (size + space) + 1e-9))
        sx = snap((x0 + x1 - nx * size - (nx - 1) * space) / 2)
        sy = snap((y0 + y1 - ny * size - (ny - 1) * space) / 2)
        for i in range(nx):
            for j in range(ny):
                cx, cy = snap(sx + i * (size + space)), snap(sy + j * (size + space))
                self.rect(layer, cx, cy, cx + size, cy + size)
        self.extent = (snap(sx), snap(sy), snap(sx + nx * size + (nx - 1) * space), snap(sy + ny * size + (ny - 1) * space))
        return nx * ny

    def via(self, layer, x0, y0, x1, y1):
        """Via1 to Via4 (0.19 um cuts), TopVia1 or TopVia2 cuts filling a box of both metals."""
        if layer in VIAS:
            return self.cuts(layer, x0, y0, x1, y1, 0.19, 0.29, 0.06)
        if layer == TOPVIA1:
            return self.cuts(layer, x0, y0, x1, y1, 0.42, 0.42, 0.42)
        return self.cuts(layer, x0, y0, x1, y1, 0.90, 1.06, 0.50)

    def stack(self, box, net, lo, hi):
        """The same box on the metals lo..hi (indices in METALS), stitched by via arrays; cut counts."""
        counts = {}
        for k in range(lo, hi + 1):
            self.rect(METALS[k], *box, net)
        for k in range(lo, hi):
            counts[VIAS[k]] = self.via(VIAS[k], *box)
        return counts

    def label(self, net, layer, x, y, half=0.4):
        self.rect((layer[0], 2), x - half, y - half, x + half, y + half)
        self.cell.add(gdstk.Label(net, (x, y), layer=layer[0], texttype=25))

    def add(self, branch, what, amount, ohms):
        self.branches.setdefault(branch, []).append((what, amount, ohms))

    def add_cuts(self, branch, layer, count):
        if count < 1:
            raise SystemExit(f"{branch}: no {CUT_NAME[layer]} cut was drawn")
        self.add(branch, CUT_NAME[layer], count, PER_CUT[layer] / count)

    def add_metal(self, branch, layer, squares, name):
        self.add(branch, name, round(squares, 2), SHEET[layer] * squares)

    def check(self):
        """Shapes of two nets closer than their layer's spacing (a short before the real checks)."""
        found = []
        by_layer = {}
        for layer, box, net in self.nets:
            by_layer.setdefault(layer, []).append((box, net))
        for layer, items in by_layer.items():
            items.sort()
            space = SPACING[layer]
            for i, (a, net_a) in enumerate(items):
                for b, net_b in items[i + 1:]:
                    if b[0] >= a[2] + space:
                        break
                    if net_a == net_b or net_a is None or net_b is None:
                        continue
                    if b[1] < a[3] + space and a[1] < b[3] + space:
                        found.append((layer, net_a, net_b, a, b))
        return found


def _edges(polygon):
    """The Manhattan edges of a polygon as (axis, position, low, high, outward sign): axis 0 for a
    vertical edge at x = position, spanning y from low to high; axis 1 for a horizontal one."""
    points = [tuple(p) for p in polygon.points]
    area = sum(a[0] * b[1] - b[0] * a[1] for a, b in zip(points, points[1:] + points[:1]))
    turn = 1 if area > 0 else -1
    edges = []
    for a, b in zip(points, points[1:] + points[:1]):
        if math.isclose(a[0], b[0], abs_tol=1e-6):
            # counter-clockwise: going up, the outside is to the right (+x)
            edges.append((0, a[0], min(a[1], b[1]), max(a[1], b[1]), turn * (1 if b[1] > a[1] else -1)))
        elif math.isclose(a[1], b[1], abs_tol=1e-6):
            edges.append((1, a[1], min(a[0], b[0]), max(a[0], b[0]), turn * (1 if b[0] < a[0] else -1)))
        else:
            raise SystemExit(f"wide_space_faults: an edge off the axes at {a}, {b}")
    return edges


def wide_space_faults(cell):
    """Places where two metal edges face each other closer than WIDE_RULES's space, over an overlap
    longer than its run, with a line wider than its width behind one of them: (rule, x, y, gap)."""
    found = []
    for name, layer, width, run, space in WIDE_RULES:
        merged = gdstk.boolean(cell.get_polygons(layer=layer[0], datatype=layer[1]), [], "or")
        wide = gdstk.offset(gdstk.offset(merged, -width / 2), width / 2)
        if not wide:
            continue
        edges = [e for polygon in merged for e in _edges(polygon)]
        for axis, pos, lo, hi, sign in edges:
            if sign < 0:
                continue
            for axis2, pos2, lo2, hi2, sign2 in edges:
                gap = pos2 - pos
                if axis2 != axis or sign2 > 0 or not 1e-6 < gap < space - 1e-6:
                    continue
                a, b = max(lo, lo2), min(hi, hi2)
                if b - a <= run + 1e-6:
                    continue
                mid = (a + b) / 2
                probes = [(pos - 0.01, mid), (pos2 + 0.01, mid)]
                if axis == 1:
                    probes = [(y, x) for x, y in probes]
                if any(gdstk.inside(probes, wide)):
                    centre = (pos + gap / 2, mid) if axis == 0 else (mid, pos + gap / 2)
                    found.append((name, round(float(centre[0]), 3), round(float(centre[1]), 3), round(float(gap), 3)))
    return sorted(found)


# MOS rows
# A row is one Activ strip of fingers: diffusion nets and gate nets alternate in seq. Gates of the
# net named top join on a poly bar above the row, the others on one below. Each bar has a Metal1
# strap that ends left or right of the row (sides), where the routing takes it. Diffusion stripes
# rise on Metal1; the caller routes them. A guard ring of substrate or well ties surrounds the row.

CONT_SIZE, CONT_SPACE, CONT_IN_ACTIV, CONT_TO_GATE = 0.16, 0.18, 0.07, 0.11
STRIPE = 0.21
BAR_GAP, BAR = 0.40, 0.30
RING_GAP, RING = 0.8, 1.0
WELL = 0.5
M2W = 0.29          # Metal2 to Metal5 stripe over a diffusion stripe (0.51 um pitch)
REACH = 4.0         # tank stacks reach this far past a row's edge
PLATE_IN = 0.5      # and their plates start this far inside the row's edge, away from the other side's


class Row:
    pass


def strip(lay, x0, yc, height, length, seq, top, pmos=False, ring_net="vss", bar=BAR, sides=None, reach=1.0):
    row = Row()
    diffs, gates = seq[0::2], seq[1::2]
    end_width = CONT_IN_ACTIV + CONT_SIZE + CONT_TO_GATE
    inner_width = 2 * CONT_TO_GATE + CONT_SIZE
    centres, gate_x = [], []
    x = x0
    for k, net in enumerate(diffs):
        if k == 0:
            centres.append(x + CONT_IN_ACTIV + CONT_SIZE / 2)
            x += end_width
        else:
            gate_x.append(x)
            x += length
            centres.append(x + CONT_TO_GATE + CONT_SIZE / 2)
            x += inner_width if k < len(diffs) - 1 else end_width
    x_end = x
    y0 = snap(yc - height / 2)
    y1 = y0 + height
    lay.rect(ACTIV, x0, y0, x_end, y1)
    row.contacts = {}
    for cx, net in zip(centres, diffs):
        n = lay.cuts(CONT, cx - CONT_SIZE / 2, y0, cx + CONT_SIZE / 2, y1, CONT_SIZE, CONT_SPACE, CONT_IN_ACTIV)
        row.contacts[net] = row.contacts.get(net, 0) + n
        lay.rect(METAL1, cx - STRIPE / 2, y0, cx + STRIPE / 2, y1, net)

    bar_top = (y1 + BAR_GAP, y1 + BAR_GAP + bar)
    bar_bottom = (y0 - BAR_GAP - bar, y0 - BAR_GAP)
    sides = sides or {}
    row.straps, row.polycont = {}, {}
    for net in dict.fromkeys(gates):
        ya, yb = bar_top if net == top else bar_bottom
        xs = [gx for gx, g in zip(gate_x, gates) if g == net]
        count = 0
        for gx in xs:
            if net == top:
                lay.rect(GATPOLY, gx, y0 - 0.18, gx + length, yb, net)
            else:
                lay.rect(GATPOLY, gx, ya, gx + length, y1 + 0.18, net)
            cx = gx + length / 2
            count += lay.cuts(CONT, cx - CONT_SIZE / 2, ya, cx + CONT_SIZE / 2, yb, CONT_SIZE, CONT_SPACE, 0.07)
        row.polycont[net] = count
        lay.rect(GATPOLY, xs[0] + length / 2 - 0.15, ya, xs[-1] + length / 2 + 0.15, yb, net)
        if sides.get(net, "right") == "none":
            lay.rect(METAL1, x0, ya, x_end, yb, net)
            row.straps[net] = None
        elif sides.get(net, "right") == "right":
            end = x_end + reach
            start = end - 0.5 if reach <= 1.0 else x_end + 0.3
            lay.rect(METAL1, xs[0] + length / 2 - 0.15, ya, end, yb, net)
            row.strap_via1 = lay.via(VIA1, start, ya, end, yb)
            row.straps[net] = (start, ya, end, yb)
        else:
            end = x0 - 1.0
            lay.rect(METAL1, end, ya, xs[-1] + length / 2 + 0.15, yb, net)
            lay.via(VIA1, end, ya, end + 0.5, yb)
            row.straps[net] = (end, ya, end + 0.5, yb)

    for dx in (x0 - 0.25 - length, x_end + 0.25):
        lay.rect(GATPOLY, dx, y0 - 0.18, dx + length, y1 + 0.18, ("dummy", dx, y0))

    left, right = x0 - 1.0 - RING_GAP, x_end + reach + RING_GAP
    bottom, top_edge = bar_bottom[0] - RING_GAP, bar_top[1] + RING_GAP
    if pmos:
        lay.rect(PSD, x0 - 0.55 - length, bar_bottom[0] - 0.3, x_end + 0.55 + length, bar_top[1] + 0.3)
    row.ring = {"bottom": (left - RING, bottom - RING, right + RING, bottom),
                "top": (left - RING, top_edge, right + RING, top_edge + RING),
                "left": (left - RING, bottom, left, top_edge), "right": (right, bottom, right + RING, top_edge)}
    for box in row.ring.values():
        lay.rect(ACTIV, *box)
        lay.rect(METAL1, *box, ring_net)
        lay.cuts(CONT, *box, CONT_SIZE, CONT_SPACE + 0.02, CONT_IN_ACTIV + 0.1)
        if not pmos:
            lay.rect(PSD, box[0] - 0.1, box[1] - 0.1, box[2] + 0.1, box[3] + 0.1)
            lay.rect(SUBSTRATE, *box)
    outer = (left - RING, bottom - RING, right + RING, top_edge + RING)
    if pmos:
        lay.rect(NWELL, outer[0] - WELL, outer[1] - WELL, outer[2] + WELL, outer[3] + WELL)
        outer = (outer[0] - WELL, outer[1] - WELL, outer[2] + WELL, outer[3] + WELL)
    row.x0, row.x_end, row.y0, row.y1 = x0, x_end, y0, y1
    row.centres, row.diffs = centres, diffs
    row.bar_top, row.bar_bottom, row.outer, row.ring_net = bar_top, bar_bottom, outer, ring_net
    return row


def row_span(seq, length):
    gates = len(seq) // 2
    return 2 * (CONT_IN_ACTIV + CONT_SIZE + CONT_TO_GATE) + gates * length + (gates - 1) * (2 * CONT_TO_GATE + CONT_SIZE)


def ring_half(height, pmos, bar=BAR):
    """Half the height of a row's ring box (well included) about the row's centre."""
    return height / 2 + BAR_GAP + bar + RING_GAP + RING + (WELL if pmos else 0)


def bands(lay, row, order):
    """In-row Metal2 buses, one band a net in the order given from the bottom; returns their boxes."""
    height = row.y1 - row.y0
    count = len(order)
    width = min(1.0, (height - (count - 1) * 0.3) / count)
    pitch = (height - width) / (count - 1) if count > 1 else 0
    boxes = {}
    for k, net in enumerate(order):
        ya = row.y0 + k * pitch if count > 1 else row.y0 + (height - width) / 2
        yb = ya + width
        xs = [cx for cx, d in zip(row.centres, row.diffs) if d == net]
        for cx in xs:
            lay.via(VIA1, cx - 0.145, ya, cx + 0.145, yb)
        boxes[net] = lay.rect(METAL2, xs[0] - 0.2, ya, xs[-1] + 0.2, yb, net)
    return boxes


def split_stacks(lay, row, up, down, ring_nets=(), reach=REACH, gates=False, plate_in=PLATE_IN):
    """Tank stacks of a row: the stripes of up rise on Metal2 and join Metal3 to Metal5 plates over
    the row's upper half and above it; those of down do the same below. Stripes of the nets in
    ring_nets rise on Metal2 to the ring's top side. Returns the plates' boxes and cut counts."""
    plate_x = (row.x0 - 1.2, row.x_end + 1.2)
    plates = {up: (plate_x[0], row.y1 - plate_in, plate_x[1], row.y1 + reach),
              down: (plate_x[0], row.y0 - reach, plate_x[1], row.y0 + plate_in)}
    row.plate_in = plate_in
    ring_bottom = row.ring["bottom"]
    counts = {up: {VIA1: 0, VIA2: 0}, down: {VIA1: 0, VIA2: 0}}
    ring_top = row.ring["top"]
    row.gate_via1 = {up: 0, down: 0}
    for cx, net in zip(row.centres, row.diffs):
        if gates and net in (up, down):
            # the bar of this net's gates lies on the stripe's side of the row: one Via1 column there
            ya, yb = row.bar_top if net == up else row.bar_bottom
            row.gate_via1[net] += lay.via(VIA1, cx - M2W / 2, ya, cx + M2W / 2, yb)
        xa, xb = cx - M2W / 2, cx + M2W / 2
        if net == up:
            counts[up][VIA1] += lay.via(VIA1, cx - 0.105, row.y0, cx + 0.105, row.y1)
            lay.rect(METAL2, xa, row.y0, xb, row.y1 + reach, net)
            counts[up][VIA2] += lay.via(VIA2, xa, plates[up][1], xb, plates[up][3])
        elif net == down:
            counts[down][VIA1] += lay.via(VIA1, cx - 0.105, row.y0, cx + 0.105, row.y1)
            lay.rect(METAL2, xa, row.y0 - reach, xb, row.y1, net)
            counts[down][VIA2] += lay.via(VIA2, xa, plates[down][1], xb, plates[down][3])
        elif net in ring_nets:
            # to both ring sides, so that out_p and out_n see the same source wiring
            lay.via(VIA1, cx - 0.105, row.y0, cx + 0.105, row.y1)
            lay.rect(METAL2, xa, ring_bottom[1], xb, ring_top[3], net)
            lay.via(VIA1, xa, ring_top[1], xb, ring_top[3])
            lay.via(VIA1, xa, ring_bottom[1], xb, ring_bottom[3])
        else:
            raise SystemExit(f"split_stacks: stripe of {net} has no route")
    for net in (up, down):
        box = plates[net]
        for k in (2, 3, 4):
            lay.rect(METALS[k], *box, net)
        counts[net][VIA3] = lay.via(VIA3, *box)
        counts[net][VIA4] = lay.via(VIA4, *box)
    return plates, counts


def record_stack(lay, branch, row, net, counts):
    """A row's tank stack into a branch: contacts, Via1 to Via4, and the Metal2 stripes' length."""
    lay.add_cuts(branch, "cont", row.contacts[net])
    for layer in VIAS:
        lay.add_cuts(branch, layer, counts[layer])
    stripes = sum(1 for d in row.diffs if d == net)
    # a stripe's far end reaches its first Via2 over the row's height less the plate's overlap, in parallel
    lay.add_metal(branch, METAL2, ((row.y1 - row.y0 - row.plate_in) / M2W) / stripes, "Metal2 stripes")


# MIM capacitors
# MIM is the top plate (first terminal), joined by Vmim to TopMetal1; Metal5 is the bottom plate.
def capacitor(lay, x0, y0, side, top_net, bottom_net):
    lay.rect(MIM, x0, y0, x0 + side, y0 + side)
    plate = (x0 - 0.6, y0 - 0.6, x0 + side + 0.6, y0 + side + 0.6)
    lay.rect(METAL5, *plate, bottom_net)
    vias = lay.cuts(VMIM, x0, y0, x0 + side, y0 + side, 0.42, 0.84, 0.36)
    e = lay.extent
    top = lay.rect(TOPMETAL1, e[0] - 0.42, e[1] - 0.42, e[2] + 0.42, e[3] + 0.42, top_net)
    return plate, top, vias


def build():
    lay = Layout()

    # ---- rows on the axis -------------------------------------------------------------
    x = 0.0

    # tail mirror: two rows mirrored about the axis, the diode's fingers in the middle of each,
    # sharing one vdd ring side on the axis
    per_row = fingers(WT) // 2
    diode_per_row = fingers(WT / 10) // 2
    pairs = (per_row + diode_per_row) // 2
    out_pairs = per_row // 2
    tail = ["vdd"]
    for k in range(pairs):
        drain = "ib_tail" if out_pairs // 2 <= k < out_pairs // 2 + diode_per_row // 2 + diode_per_row % 2 else "tail"
        tail += ["ib_tail", drain, "ib_tail", "vdd"]
    tail_height = WF
    half = ring_half(tail_height, True) - WELL
    # rows centred at +/- yt share the ring side between them: yt = half - RING / 2
    yt = snap(half - RING / 2)
    # en pull-up of the tail gate, a small row left of the mirror in its own vdd ring
    off_seq = ["ib_tail", "en", "vdd"]
    off = strip(lay, x + 1.0 + RING_GAP + RING + WELL + 0.25 + 0.13, 0.0, 1.0, 0.13, off_seq, "en", pmos=True,
                ring_net="vdd", sides={"en": "left"})
    x = off.outer[2] - WELL + 1.0
    tx0 = snap(x + RING + RING_GAP + 1.0)
    upper = strip(lay, tx0, yt, tail_height, LT, tail, "ib_tail", pmos=True, ring_net="vdd",
                  sides={"ib_tail": "left"})
    lower = strip(lay, tx0, -yt, tail_height, LT, tail, "none", pmos=True, ring_net="vdd",
                  sides={"ib_tail": "left"})
    up_bands = bands(lay, upper, ["vdd", "tail", "ib_tail"])
    lo_bands = bands(lay, lower, ["ib_tail", "tail", "vdd"])
    # vdd buses into the ring's right side; ib_tail buses and both gate straps on one vertical
    for b in (up_bands, lo_bands):
        vb = b["vdd"]
        lay.rect(METAL2, vb[0], vb[1], upper.ring["right"][2], vb[3], "vdd")
        lay.via(VIA1, upper.ring["right"][0], vb[1], upper.ring["right"][2], vb[3])
    ib_x = (tx0 - 1.0, tx0 - 0.5)
    ib_lo, ib_hi = lower.straps["ib_tail"][1], upper.straps["ib_tail"][3]
    lay.rect(METAL2, ib_x[0], ib_lo, ib_x[1], ib_hi, "ib_tail")
    for b in (up_bands, lo_bands):
        ib = b["ib_tail"]
        lay.rect(METAL2, ib_x[0], ib[1], ib[2], ib[3], "ib_tail")
    # pull-up: its drain into the ib_tail vertical, its source into the ring
    off_b = bands(lay, off, ["vdd", "ib_tail"])
    ob = off_b["ib_tail"]
    lay.rect(METAL2, ob[0], ob[1], ib_x[1], ob[3], "ib_tail")
    vb = off_b["vdd"]
    lay.rect(METAL2, off.ring["left"][0], vb[1], vb[2], vb[3], "vdd")
    lay.via(VIA1, off.ring["left"][0], vb[1], off.ring["left"][2], vb[3])
    # its ring to the mirror's ring on Metal1 across the gap between them
    lay.rect(METAL1, off.ring["right"][0], -0.5, upper.ring["left"][2], 0.5, "vdd")
    en_box = off.straps["en"]
    lay.rect(METAL2, en_box[0] - 0.5, en_box[1] - 0.6, en_box[2], en_box[3] + 0.6, "en")
    lay.label("en", METAL2, en_box[0] - 0.1, (en_box[1] + en_box[3]) / 2, 0.2)
    lay.label("ib_tail", METAL2, (ib_x[0] + ib_x[1]) / 2, 0.0, 0.12)
    lay.label("vdd", METAL1, (upper.ring["right"][0] + upper.ring["right"][2]) / 2, yt, 0.3)
    tail_right = upper.outer[2]
    tail_bands = (up_bands["tail"], lo_bands["tail"])
    c1 = (off.outer[0], tail_right)

    # PMOS pair, common centroid in finger pairs A B B A, in a well on the tail net
    x = tail_right + 2.0
    pseq = ["tail"]
    pattern = [0, 1, 1, 0]
    for k in range(fingers(WP)):
        a = pattern[k % 4] == 0
        gate, drain = ("gp_p", "out_p") if a else ("gp_n", "out_n")
        pseq += [gate, drain, gate, "tail"]
    px0 = snap(x + WELL + RING + RING_GAP + 1.0)
    pmos = strip(lay, px0, 0.0, WF, 0.13, pseq, "gp_n", pmos=True, ring_net="tail", bar=0.8,
                 sides={"gp_n": "right", "gp_p": "right"}, reach=4.0)
    p_plates, p_counts = split_stacks(lay, pmos, "out_p", "out_n", ring_nets=("tail",))
    # tail buses of the mirror into the pair's ring
    for tb in tail_bands:
        lay.rect(METAL2, tb[0], tb[1], pmos.ring["left"][2], tb[3], "tail")
        lay.via(VIA1, pmos.ring["left"][0], max(tb[1], pmos.ring["left"][1]), pmos.ring["left"][2],
                min(tb[3], pmos.ring["left"][3]))
    lay.label("tail", METAL1, (pmos.ring["left"][0] + pmos.ring["left"][2]) / 2, 0.0, 0.3)
    c2 = (pmos.outer[0], pmos.outer[2])

    # tail pull-down, its drain into the pair's ring
    x = pmos.outer[2] + 2.0
    lo_seq = ["tail", "en_b", "vss"]
    pull = strip(lay, x + RING + RING_GAP + 1.0, 0.0, 1.0, 0.13, lo_seq, "en_b", sides={"en_b": "right"})
    pb = bands(lay, pull, ["tail", "vss"])
    tb = pb["tail"]
    lay.rect(METAL2, pmos.ring["right"][0], tb[1], tb[2], tb[3], "tail")
    lay.via(VIA1, pmos.ring["right"][0], tb[1], pmos.ring["right"][2], tb[3])
    vb = pb["vss"]
    lay.rect(METAL2, vb[0], vb[1], pull.ring["right"][2], vb[3], "vss")
    lay.via(VIA1, pull.ring["right"][0], vb[1], pull.ring["right"][2], vb[3])
    eb = pull.straps["en_b"]
    lay.label("en_b", METAL2, (eb[0] + eb[2]) / 2, (eb[1] + eb[3]) / 2, 0.12)
    lay.rect(METAL2, *eb, "en_b")

    # NMOS pair, the odd finger count as single fingers at both ends and pairs between
    x = pull.outer[2] + 2.0
    nseq = ["out_n", "out_p", "vss"]
    for _ in range((fingers(WN) - 1) // 2):
        nseq += ["out_n", "out_p", "out_n", "vss", "out_p", "out_n", "out_p", "vss"]
    nseq += ["out_n", "out_p"]
    nx0 = snap(x + RING + RING_GAP + 1.0)
    # cross-coupling: the out_p gates' bar lies above the row, where the out_p stripes rise over it
    nmos = strip(lay, nx0, 0.0, WF, 0.13, nseq, "out_p", bar=0.8, sides={"out_n": "none", "out_p": "none"})
    n_plates, n_counts = split_stacks(lay, nmos, "out_p", "out_n", ring_nets=("vss",), gates=True)

    # start clamps
    x = nmos.outer[2] + 2.0
    cseq = ["out_p", "kc_p", "vss", "kc_n", "out_n"]
    clamp = strip(lay, x + RING + RING_GAP + 1.0, 0.0, WCL, 0.13, cseq, "kc_p", sides={"kc_p": "right", "kc_n": "right"})
    c_plates, c_counts = split_stacks(lay, clamp, "out_p", "out_n", ring_nets=("vss",))
    for net in ("kc_p", "kc_n"):
        box = clamp.straps[net]
        lay.rect(METAL2, *box, net)
        lay.label(net, METAL2, (box[0] + box[2]) / 2, (box[1] + box[3]) / 2, 0.12)

    # PMOS gate straps up to the coupling capacitors
    gp_routes = {}
    for net, sign in (("gp_n", 1), ("gp_p", -1)):
        box = pmos.straps[net]
        far = sign * (WF / 2 + REACH + 1.5)
        lo, hi = sorted((box[1] if sign > 0 else box[3], far))
        lay.rect(METAL2, box[0], lo, box[2], hi, net)
        gp_routes[net] = (box[0], lo, box[2], hi)

    # fixed capacitors' column: the ground bridge
    x = clamp.outer[2] + 3.0
    c4_x = x

    # ---- capacitors ---------------------------------------------------------------------
    side_cc = cap_side(WP * 1e-6 * 0.13e-6 * 1.2e-2 * 8)
    side_ccv = cap_side(WV * 1e-6 * LV * 1e-6 * 1.2e-2 * 4)
    side_cf, side_cu, side_cu2 = cap_side(CF), cap_side(CU), cap_side(2 * CU)

    axis_half = max(r.outer[3] for r in (upper, pmos, nmos, clamp, pull, off))
    rail = (axis_half + 0.6, axis_half + 1.6)
    y_cap = snap(max(rail[1], WF / 2 + REACH) + 2.6)

    caps = {}
    # cf over the bridge column
    cf_x = c4_x + 0.6
    for sign, net in ((1, "out_p"), (-1, "out_n")):
        y0 = y_cap if sign > 0 else -y_cap - side_cf
        caps[("cf", net)] = capacitor(lay, cf_x, y0, side_cf, net, "vss")
    bridge = (cf_x - 0.6, -y_cap + 0.6, cf_x + side_cf + 0.6, y_cap - 0.6)
    lay.rect(METAL5, *bridge, "vss")
    for sign in (1, -1):
        ry = rail if sign > 0 else (-rail[1], -rail[0])
        lay.stack((bridge[0], ry[0], bridge[2], ry[1]), "vss", 0, 4)
    c4 = (cf_x - 0.6, cf_x + side_cf + 0.6)

    # band switches with their units above and below
    band_rows = {}
    x = c4[1] + 2.5
    for name, width, unit_side, p_net, n_net, gate in (("b1", 2 * WSW, side_cu2, "b1p", "b1n", "band1_on"),
                                                        ("b0", WSW, side_cu, "b0p", "b0n", "band0_on")):
        count = fingers(width)
        seq = [p_net]
        for k in range(count):
            seq += [gate, n_net if k % 2 == 0 else p_net]
        span = row_span(seq, 0.13)
        column = max(span + 2 * (1.0 + RING_GAP + RING), unit_side + 1.2)
        bx0 = snap(x + (column - span) / 2)
        sw = strip(lay, bx0, 0.0, width / count, 0.13, seq, gate, sides={gate: "right"})
        # band nets are not the tank: their plates meet at the middle of the row for more Via2,
        # the wide-line space apart
        plates, counts = split_stacks(lay, sw, p_net, n_net, reach=y_cap - WF / 2 - 0.6,
                                      plate_in=(sw.y1 - sw.y0) / 2 - MN_WIDE[2] / 2)
        box = sw.straps[gate]
        lay.rect(METAL2, *box, gate)
        lay.label(gate, METAL2, (box[0] + box[2]) / 2, (box[1] + box[3]) / 2, 0.12)
        ux = snap(x + (column - unit_side) / 2)
        for sign, top, bottom in ((1, "out_p", p_net), (-1, "out_n", n_net)):
            y0 = y_cap if sign > 0 else -y_cap - unit_side
            caps[(name, top)] = capacitor(lay, ux, y0, unit_side, top, bottom)
            plate = plates[bottom]
            lay.label(bottom, METAL5, (plate[0] + plate[2]) / 2, sign * (y_cap - 1.0), 0.3)
        band_rows[name] = (sw, counts, p_net, n_net)
        x = x + column + 2.5
    right_edge = x

    # varactors over and under the tail mirror, their gates up to the coupling capacitors
    vseq = ["vvar"]
    vcount = fingers(WV)
    for k in range(vcount):
        vseq += ["vg", "vvar"]
    vspan = row_span(vseq, LV)
    vheight = snap(WV / vcount - GRID / 2)
    vbar = 0.8
    v_half = ring_half(vheight, False, vbar)
    var_rows = {}
    ccv_x = snap(max(c1[0], (c1[0] + c1[1]) / 2 - side_ccv / 2))
    vx0 = snap(ccv_x + side_ccv / 2 - vspan / 2)
    for sign, net, top in ((1, "vg_p", "vg_p"), (-1, "vg_n", "none")):
        seq = [net if s == "vg" else s for s in vseq]
        yc = sign * (rail[0] + v_half)
        var = strip(lay, vx0, yc, vheight, LV, seq, top, bar=vbar, sides={net: "none"})
        var_rows[net] = var
    # vvar: Metal2 on every stripe, one Metal3 and Metal4 plate from one row to the other
    vp, vn = var_rows["vg_p"], var_rows["vg_n"]
    vvar_plate = (vp.x0 - 0.4, vn.y0 + 0.3, vp.x_end + 0.4, vp.y1 - 0.3)
    vvar_cuts = {VIA1: 0, VIA2: 0}
    for var in (vp, vn):
        ya, yb = (var.y0, var.y1 - 0.3) if var is vp else (var.y0 + 0.3, var.y1)
        for cx in var.centres:
            vvar_cuts[VIA1] += lay.via(VIA1, cx - 0.105, var.y0, cx + 0.105, var.y1)
            lay.rect(METAL2, cx - M2W / 2, var.y0, cx + M2W / 2, var.y1, "vvar")
            vvar_cuts[VIA2] += lay.via(VIA2, cx - M2W / 2, ya, cx + M2W / 2, yb)
    # in strips no wider than 10 um, which need no slits and keep to the narrower lines' space:
    # each strip covers whole stripes and ends halfway to the next
    over = 0.3            # a strip's reach past its outer stripes' centres
    pitch = vp.centres[1] - vp.centres[0]
    most = math.floor((VERY_WIDE[0] - 2 * over) / pitch) + 1
    strips = math.ceil(len(vp.centres) / most)
    per = math.ceil(len(vp.centres) / strips)
    groups = [vp.centres[k:k + per] for k in range(0, len(vp.centres), per)]
    vvar_cuts[VIA3] = 0
    for group in groups:
        xa, xb = group[0] - over, group[-1] + over
        lay.rect(METAL3, xa, vvar_plate[1], xb, vvar_plate[3], "vvar")
        lay.rect(METAL4, xa, vvar_plate[1], xb, vvar_plate[3], "vvar")
        for var in (vp, vn):
            ya, yb = (var.y0, var.y1 - 0.3) if var is vp else (var.y0 + 0.3, var.y1)
            vvar_cuts[VIA3] += lay.via(VIA3, xa, ya, xb, yb)
        # the strips join on one Metal5 bar along the axis
        lay.via(VIA4, xa, -1.0, xb, 1.0)
    lay.rect(METAL5, groups[0][0] - 0.3, -1.0, groups[-1][-1] + 0.3, 1.0, "vvar")
    lay.label("vvar", METAL3, (groups[0][0] + groups[0][-1]) / 2, 0.0, 0.4)
    # the varactor rings sit on the vss rails: rails are their inner ring sides, run along the axis
    for sign in (1, -1):
        ry = rail if sign > 0 else (-rail[1], -rail[0])
        lay.rect(METAL1, c1[0], ry[0], right_edge, ry[1], "vss")
    lay.label("vss", METAL1, right_edge - 1.0, (rail[0] + rail[1]) / 2, 0.3)

    # NMOS rings to the rails by Metal1 stubs at their left sides
    for r in (pull, nmos, clamp, band_rows["b1"][0], band_rows["b0"][0]):
        side = r.ring["left"]
        lay.rect(METAL1, side[0], -rail[1], side[2], rail[1], "vss")

    # varactor gate straps: Metal1 to Metal5 over the bar, into the coupling capacitor's plate
    ccv = {}
    var_gate = {}
    for sign, net, top in ((1, "vg_p", "out_p"), (-1, "vg_n", "out_n")):
        var = var_rows[net]
        ya, yb = var.bar_top if sign > 0 else var.bar_bottom
        strap = (var.centres[0], ya, var.centres[-1], yb)
        var_gate[net] = lay.stack(strap, net, 0, 4)
        y0 = snap(var.outer[3] + 1.2) if sign > 0 else snap(var.outer[1] - 1.2 - side_ccv)
        ccv[net] = capacitor(lay, ccv_x, y0, side_ccv, top, net)
        plate = ccv[net][0]
        lay.rect(METAL5, strap[0], min(strap[1], plate[1]), strap[2], max(strap[3], plate[3]), net)
        lay.label(net, METAL5, (strap[0] + strap[2]) / 2, (strap[1] + strap[3]) / 2, 0.3)

    # coupling capacitors of the PMOS gates over and under the pair
    cc_x = snap((c2[0] + c2[1]) / 2 - side_cc / 2)
    for sign, top, bottom in ((1, "out_p", "gp_n"), (-1, "out_n", "gp_p")):
        y0 = y_cap if sign > 0 else -y_cap - side_cc
        caps[("cc", top)] = capacitor(lay, cc_x, y0, side_cc, top, bottom)
        plate = caps[("cc", top)][0]
        route = gp_routes[bottom]
        end = (route[0], route[3] - 1.0, route[2] + 1.2, route[3]) if sign > 0 else \
              (route[0], route[1], route[2] + 1.2, route[1] + 1.0)
        lay.stack(end, bottom, 1, 4)
        lay.rect(METAL5, end[0], min(end[1], plate[1]), end[2], max(end[3], plate[3]), bottom)
        lay.label(bottom, METAL5, (end[0] + end[2]) / 2, (end[1] + end[3]) / 2, 0.3)

    # ---- pair and clamp stacks up to TopMetal1 pads -------------------------------------
    pads = {}
    PAD_EDGE = WF / 2 - PLATE_IN
    pair_x = (pmos.outer[0], clamp.outer[2])
    for sign, net in ((1, "out_p"), (-1, "out_n")):
        boxes = [p_plates[net], n_plates[net], c_plates[net]]
        lo = min(b[1] for b in boxes)
        hi = max(b[3] for b in boxes)
        tv1 = 0
        for b in boxes:
            inner = (b[0], max(b[1], PAD_EDGE + 0.32), b[2], b[3] - 0.32) if sign > 0 else \
                (b[0], b[1] + 0.32, b[2], min(b[3], -PAD_EDGE - 0.32))
            tv1 += lay.cuts(TOPVIA1, inner[0], inner[1], inner[2], inner[3], 0.42, 0.42, 0.10)
        pad = (pair_x[0], PAD_EDGE, pair_x[1], hi) if sign > 0 else (pair_x[0], lo, pair_x[1], -PAD_EDGE)
        lay.rect(TOPMETAL1, *pad, net)
        pads[net] = (pad, tv1)

    # ---- tank straps on TopMetal2 -----------------------------------------------------------
    # Over the pairs and the columns right of them from 2.5 um off the axis (TopMetal2's wide-line
    # space) into the capacitors; over the mirror only where the varactors' capacitor begins.
    # Each piece is under 30 um wide, which needs no slits.
    strap_top = y_cap + 14.0
    straps, strap_pieces = {}, {}
    x_left, x_right = c1[0], right_edge
    ccv_y0 = ccv["vg_p"][1][1]
    for sign, net in ((1, "out_p"), (-1, "out_n")):
        pieces = [(pair_x[0] - 2.0, 2.5, x_right, strap_top), (ccv_x - 0.6, ccv_y0, pair_x[0] - 2.0 + 0.1, ccv_y0 + 14.0)]
        if sign < 0:
            pieces = [(a, -d, b, -c) for a, c, b, d in pieces]
        for box in pieces:
            lay.rect(TOPMETAL2, *box, net)
        strap_pieces[net] = pieces
        straps[net] = (x_left, min(b[1] for b in pieces), x_right, max(b[3] for b in pieces))
        px = x_right - 3.0
        py = sign * 5.0
        lay.label(net, TOPMETAL2, px, py, 1.0)

    def tv2(branch, top_box, net):
        count = 0
        for s in strap_pieces[net]:
            box = (max(top_box[0], s[0]), max(top_box[1], s[1]), min(top_box[2], s[2]), min(top_box[3], s[3]))
            if box[2] - box[0] > 1.9 and box[3] - box[1] > 1.9:
                count += lay.via(TOPVIA2, *box)
                break
        lay.add_cuts(branch, TOPVIA2, count)
        return count

    # ---- branch figures ------------------------------------------------------------------
    for net in ("out_p", "out_n"):
        # pairs: NMOS and PMOS drains, with the clamps' in parallel left out (off at lock)
        for label, row, counts in (("NMOS pair", nmos, n_counts[net]), ("PMOS pair", pmos, p_counts[net])):
            branch = f"{label} drain, {net}"
            record_stack(lay, branch, row, net, counts)
            lay.add_cuts(branch, TOPVIA1, pads[net][1])
            tv2(branch, pads[net][0], net)
        branch = f"NMOS pair gate, {net}"
        lay.add_cuts(branch, "polycont", nmos.polycont[net])
        lay.add_cuts(branch, VIA1, nmos.gate_via1[net])
        lay.add_cuts(branch, VIA2, n_counts[net][VIA2])
        # fixed capacitor, from the strap through the top plate and on to the bridge
        branch = f"fixed capacitor, {net}"
        plate, top, vm = caps[("cf", net)]
        tv2(branch, top, net)
        lay.add_cuts(branch, VMIM, vm)
        lay.add_metal(branch, METAL5, 1 / 3, "Metal5 plate")
        lay.add_metal(branch, METAL5, (y_cap - 0.6) / (bridge[2] - bridge[0]), "Metal5 bridge to the axis")
        # band units, from the strap to the switch's diffusion
        for name in ("b1", "b0"):
            sw, counts, p_net, n_net = band_rows[name]
            bottom = p_net if net == "out_p" else n_net
            branch = f"band {name[1]} unit, {net}"
            plate, top, vm = caps[(name, net)]
            tv2(branch, top, net)
            lay.add_cuts(branch, VMIM, vm)
            lay.add_metal(branch, METAL5, 1 / 3, "Metal5 plate")
            record_stack(lay, branch, sw, bottom, counts[bottom])
            lay.add_metal(branch, METAL3, (y_cap - WF / 2) / (sw.x_end - sw.x0 + 2.4) / 3, "Metal3 to Metal5 plates")
        # varactor path: strap, coupling capacitor, its plate, the gate strap, poly contacts, then the
        # source and drain side to the other row through the vvar plate (half of it)
        vg = "vg_p" if net == "out_p" else "vg_n"
        var = var_rows[vg]
        branch = f"varactor path, {net}"
        plate, top, vm = ccv[vg]
        tv2(branch, top, net)
        lay.add_cuts(branch, VMIM, vm)
        lay.add_metal(branch, METAL5, 1 / 3, "Metal5 plate")
        for layer in VIAS:
            lay.add_cuts(branch, layer, var_gate[vg][layer])
        lay.add_cuts(branch, "polycont", var.polycont[vg])
        gate_sq = vheight / LV / 3 / vcount
        lay.add(branch, "gate poly, each finger from one end", round(gate_sq, 3), SHEET[GATPOLY] * gate_sq)
        lay.add_cuts(branch, "cont", var.contacts["vvar"])
        lay.add_cuts(branch, VIA1, vvar_cuts[VIA1] // 2)
        lay.add_cuts(branch, VIA2, vvar_cuts[VIA2] // 2)
        lay.add_cuts(branch, VIA3, vvar_cuts[VIA3] // 2)
        span = (vvar_plate[3] - vvar_plate[1]) / 2 / (vvar_plate[2] - vvar_plate[0])
        lay.add_metal(branch, METAL3, span / 2, "Metal3 and Metal4 vvar plate to the axis")
        # coupling capacitor of the opposite PMOS gate
        gp = "gp_n" if net == "out_p" else "gp_p"
        branch = f"PMOS gate coupling, {net}"
        plate, top, vm = caps[("cc", net)]
        tv2(branch, top, net)
        lay.add_cuts(branch, VMIM, vm)
        lay.add_cuts(branch, "polycont", pmos.polycont[gp])
        lay.add_cuts(branch, VIA1, pmos.strap_via1)
        route = gp_routes[gp]
        lay.add_metal(branch, METAL2, (route[3] - route[1]) / (route[2] - route[0]), "Metal2 route")

    info = {"straps": straps, "strap_width": 14.0}
    return lay, info


# the gates' paths carry only the gates' charge and are printed with their Q, not held to 1 ohm
GATE_C = {"NMOS pair gate": WN * 0.13 * 1e-12 * 1.2e-2, "PMOS gate coupling": WP * 0.13 * 1e-12 * 1.2e-2}
GATE_PATHS = set(GATE_C)

# the branch's own capacitance, for its Q (F); pairs and gates carry no tank capacitor
# the varactor path is its coupling capacitor in series with the varactor's gate at full inversion
C_VAR = WV * LV * 1e-12 * 1.2e-2
C_CCV = 4 * C_VAR
BRANCH_C = {"fixed capacitor": CF, "band 1 unit": 2 * CU, "band 0 unit": CU,
            "varactor path": C_VAR * C_CCV / (C_VAR + C_CCV)}
# one side's tank capacitance for the Q sum: the branches above and about 0.15 pF of wiring
C_TANK = sum(BRANCH_C.values()) + 0.15e-12


def report(lay, info):
    """Print every tank branch and return the names of those whose wiring passes 1 ohm."""
    over = []
    w = 2 * math.pi * 2.6e9
    print("tank branches (series resistance from the kit's typical sheet and cut resistances,")
    print("counted in series from the strap to the device; contacts are the device's own terminal)")
    for branch, items in lay.branches.items():
        wiring = sum(ohm for what, _, ohm in items if what not in ("Cont", "Cont on poly") and not what.startswith("gate poly"))
        device = sum(ohm for what, _, ohm in items) - wiring
        parts = ", ".join(f"{what} {amount} {ohm:.3f}" for what, amount, ohm in items)
        kind = branch.split(",")[0]
        q = ""
        if kind in BRANCH_C:
            q = f", Q {1 / (w * BRANCH_C[kind] * (wiring + device)):.0f} from wiring and contacts"
        if kind in GATE_C:
            q = f", gate path (not held to 1 ohm), Q {1 / (w * GATE_C[kind] * (wiring + device)):.0f} with the gate's {GATE_C[kind] * 1e15:.0f} fF"
        print(f"  {branch}: wiring {wiring:.3f} ohm, contacts and gate poly {device:.3f} ohm{q}")
        print(f"      {parts}")
        if wiring > 1.0 and kind not in GATE_PATHS:
            over.append(branch)
    # tank Q: the inductor's Q of 10 in parallel with the capacitor branches' own Q
    q_ind = 10.0
    loss = 1 / q_ind
    for branch, items in lay.branches.items():
        kind = branch.split(",")[0]
        if kind in BRANCH_C and branch.endswith("out_p"):
            r = sum(ohm for _, _, ohm in items)
            # a branch of C with series r adds loss w r C * (C / C_tank)
            loss += w * r * BRANCH_C[kind] * BRANCH_C[kind] / C_TANK
    print(f"tank Q with the inductor's Q of 10 and the capacitor branches above: {1 / loss:.2f}")
    width = info["strap_width"]
    for net, box in info["straps"].items():
        j = 19.0 / width
        print(f"strap {net}: TopMetal2 {width:.1f} um wide, 19 mA rms gives {j:.2f} mA/um against "
              f"{J_MAX_MA_PER_UM[TOPMETAL2]:.0f} mA/um")
    return over


def picture(gds, png):
    """A small picture of the drawn layers, for the documents."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    colours = {NWELL: "#c8c8c8", ACTIV: "#2e8b57", GATPOLY: "#d62728", METAL1: "#1f77b4", METAL2: "#9467bd",
               METAL3: "#ff7f0e", METAL5: "#8c564b", MIM: "#e377c2", TOPMETAL1: "#bcbd22", TOPMETAL2: "#17becf"}
    cell = gdstk.read_gds(gds).top_level()[0]
    figure, axes = plt.subplots(figsize=(7, 6), dpi=110)
    for polygon in cell.polygons:
        key = (polygon.layer, polygon.datatype)
        if key in colours:
            axes.fill(*polygon.points.T, color=colours[key], alpha=0.25, linewidth=0)
    for label in cell.labels:
        axes.annotate(label.text, label.origin, fontsize=5, ha="center", va="center")
    axes.set_aspect("equal")
    axes.set_xlabel("um")
    axes.set_title("vco_core (mirror axis at y = 0)")
    figure.tight_layout()
    figure.savefig(png)


def main():
    if sys.argv[1:2] == ["--png"]:
        picture(ROOT / "build/gds/vco_core.gds", sys.argv[2])
        return 0
    lay, info = build()
    found = lay.check()
    for layer, net_a, net_b, a, b in found[:20]:
        print(f"too close on {layer}: {net_a} {a} and {net_b} {b}")
    wide = wide_space_faults(lay.cell)
    for rule, x, y, gap in wide:
        print(f"{rule}: {gap} um beside a wide line at ({x}, {y})")
    print(f"metal space beside wide lines (Metal1 to Metal5, rules e and f): {len(wide)} faults")
    out = ROOT / "build/gds/vco_core.gds"
    out.parent.mkdir(parents=True, exist_ok=True)
    library = gdstk.Library("vco_core", unit=1e-6, precision=1e-9)
    library.add(lay.cell)
    library.write_gds(out)
    box = lay.cell.bounding_box()
    area = (box[1][0] - box[0][0]) * (box[1][1] - box[0][1])
    print(f"{out}: {box[1][0] - box[0][0]:.1f} x {box[1][1] - box[0][1]:.1f} um, {area:.0f} um2")
    over = report(lay, info)
    for branch in over:
        print(f"tank branch over 1 ohm of wiring: {branch}")
    return 1 if found or wide or over else 0


if __name__ == "__main__":
    sys.exit(main())
