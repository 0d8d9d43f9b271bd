"""Layout of vco_core on SG13G2 into build/gds/vco_core.gds; with --png FILE, a picture of that GDS."""

import math
import re
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parents[1]
GRID = 0.005

ACTIV, GATPOLY, CONT, METAL1, PSD, NWELL, SUBSTRATE = (1, 0), (5, 0), (6, 0), (8, 0), (14, 0), (31, 0), (40, 0)
VIA1, METAL2, VIA2, METAL3, VIA3, METAL4, VIA4, METAL5 = (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0), (66, 0), (67, 0)
MIM, VMIM, TOPVIA1, TOPMETAL1 = (36, 0), (129, 0), (125, 0), (126, 0)
METAL3_PIN, METAL3_TEXT = (30, 2), (30, 25)

# spacing of the conductors, for the script's own short check
SPACING = {GATPOLY: 0.18, METAL1: 0.18, METAL2: 0.21, METAL3: 0.21, METAL4: 0.21, METAL5: 0.21, TOPMETAL1: 1.64}

CMIM_F_PER_UM2 = 1.5e-15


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
        self.trunk_taps = {}

    def rect(self, layer, x0, y0, x1, y1, net=None):
        box = tuple(snap(v) for v in (min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))
        self.cell.add(gdstk.rectangle(box[:2], box[2:], layer=layer[0], datatype=layer[1]))
        if layer in SPACING:
            self.nets.append((layer, box, net))
        return box

    def cuts(self, layer, x0, y0, x1, y1, size, space, margin):
        """Fill a box with square cuts, centred, keeping margin inside its edges."""
        nx = max(1, math.floor((x1 - x0 - 2 * margin + space) / (size + space)))
        ny = max(1, math.floor((y1 - y0 - 2 * margin + space) / (size + space)))
        sx = (x0 + x1 - nx * size - (nx - 1) * space) / 2
        sy = (y0 + y1 - ny * size - (ny - 1) * space) / 2
        for i in range(nx):
            for j in range(ny):
                cx, cy = snap(sx + i * (size + space)), snap(sy + j * (size + space))
                self.rect(layer, cx, cy, cx + size, cy + size)
        return (snap(sx), snap(sy), snap(sx + nx * size + (nx - 1) * space), snap(sy + ny * size + (ny - 1) * space))

    def tap(self, net, x, y0, y1):
        """Ask for a connection of net at height y0..y1 (Metal2), ending at x on the net's trunk."""
        self.trunk_taps.setdefault(net, []).append((METAL2, x, y0, y1))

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
                    if net_a == net_b:
                        continue
                    if b[1] < a[3] + space and a[1] < b[3] + space:
                        found.append((layer, net_a, net_b, a, b))
        return found


# MOS strips
# A strip is one row of fingers on one Activ: diffusion nets and gate nets alternate in seq.
# Gates of the net named top join on a poly bar above the row, the others on one below.
# Source and drain stripes rise on Metal1 to Metal2 buses that run over the row to the trunks.

CONT_SIZE, CONT_SPACE, CONT_IN_ACTIV, CONT_TO_GATE = 0.16, 0.18, 0.07, 0.11
STRIPE = 0.21
BAR_GAP, BAR = 0.40, 0.30
RING_GAP, RING = 0.8, 1.0
ROW_RIGHT = 100.0


def strip(lay, x0, y0, height, length, seq, top, pmos=False, ring_net="vss", ends=None):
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
    y1 = y0 + height
    lay.rect(ACTIV, x0, y0, x_end, y1)

    # contacts and stripes
    for cx, net in zip(centres, diffs):
        lay.cuts(CONT, cx - CONT_SIZE / 2, y0, cx + CONT_SIZE / 2, y1, CONT_SIZE, CONT_SPACE, CONT_IN_ACTIV)
        lay.rect(METAL1, cx - STRIPE / 2, y0, cx + STRIPE / 2, y1, net)

    # gates, bars and gate straps
    bar_top = (y1 + BAR_GAP, y1 + BAR_GAP + BAR)
    bar_bottom = (y0 - BAR_GAP - BAR, y0 - BAR_GAP)
    strap_x1 = x_end + 1.0
    gate_nets = list(dict.fromkeys(gates))
    for net in gate_nets:
        ya, yb = bar_top if net == top else bar_bottom
        xs = [gx for gx, g in zip(gate_x, gates) if g == net]
        for gx in xs:
            if net == top:
                lay.rect(GATPOLY, gx, y0 - 0.18, gx + length, yb, net)
            else:
                lay.rect(GATPOLY, gx, ya, gx + length, y1 + 0.18, net)
            cx = gx + length / 2
            lay.rect(CONT, cx - CONT_SIZE / 2, ya + 0.07, cx + CONT_SIZE / 2, ya + 0.07 + CONT_SIZE)
        lay.rect(GATPOLY, xs[0] + length / 2 - 0.15, ya, xs[-1] + length / 2 + 0.15, yb, net)
        lay.rect(METAL1, xs[0] + length / 2 - 0.15, ya, strap_x1, yb, net)
        lay.rect(VIA1, strap_x1 - 0.4, (ya + yb) / 2 - 0.095, strap_x1 - 0.21, (ya + yb) / 2 + 0.095)
        lay.tap(net, strap_x1 - 0.5, (ya + yb) / 2 - 0.2, (ya + yb) / 2 + 0.2)

    # dummy poly lines beyond both ends of the row
    for dx in (x0 - 0.25 - length, x_end + 0.25):
        lay.rect(GATPOLY, dx, y0 - 0.18, dx + length, y1 + 0.18, ("dummy", dx, y0))

    # buses
    bus_nets = list(dict.fromkeys(diffs))
    count = len(bus_nets)
    width = min(1.0, (height - (count - 1) * 0.3) / count)
    pitch = (height - width) / (count - 1) if count > 1 else 0
    for k, net in enumerate(bus_nets):
        ya = y0 + k * pitch if count > 1 else y0 + (height - width) / 2
        yb = ya + width
        xs = [cx for cx, d in zip(centres, diffs) if d == net]
        for cx in xs:
            lay.cuts(VIA1, cx - 0.095, ya, cx + 0.095, yb, 0.19, 0.29, 0.05)
        lay.tap(net, xs[0] - 0.2, ya, yb)

    # guard ring, p+ taps in the substrate or n+ taps in the well
    left = x0 - 0.25 - length - RING_GAP
    right = strap_x1 + RING_GAP
    bottom = bar_bottom[0] - RING_GAP
    top_edge = bar_top[1] + RING_GAP
    if pmos:
        lay.rect(PSD, x0 - 0.55 - length, bar_bottom[0] - 0.3, x_end + 0.55 + length, bar_top[1] + 0.3)
    sides = [(left - RING, bottom - RING, right + RING, bottom), (left - RING, top_edge, right + RING, top_edge + RING),
             (left - RING, bottom, left, top_edge), (right, bottom, right + RING, top_edge)]
    for box in sides:
        lay.rect(ACTIV, *box)
        lay.rect(METAL1, *box, ring_net)
        lay.cuts(CONT, *box, CONT_SIZE, CONT_SPACE + 0.02, CONT_IN_ACTIV + 0.1)
        if not pmos:
            lay.rect(PSD, box[0] - 0.1, box[1] - 0.1, box[2] + 0.1, box[3] + 0.1)
            lay.rect(SUBSTRATE, *box)
    ring_y = top_edge + RING / 2
    lay.cuts(VIA1, right, ring_y - 0.3, right + RING, ring_y + 0.3, 0.19, 0.29, 0.05)
    lay.tap(ring_net, right, ring_y - 0.3, ring_y + 0.3)
    outer = (left - RING, bottom - RING, right + RING, top_edge + RING)
    if pmos:
        lay.rect(NWELL, outer[0] - 0.5, outer[1] - 0.5, outer[2] + 0.5, outer[3] + 0.5)
        outer = (outer[0] - 0.5, outer[1] - 0.5, outer[2] + 0.5, outer[3] + 0.5)
    return outer


def interleave(first, second, drain_first, drain_second, source, pairs):
    """Two devices sharing the source, in pairs of fingers: A B A B, each ending on a source."""
    seq = [source]
    for k in range(pairs):
        gate, drain = (first, drain_first) if k % 2 == 0 else (second, drain_second)
        seq += [gate, drain, gate, source]
    return seq


def odd_pair(first, second, drain_first, drain_second, source, count):
    """Two devices of count (odd) fingers each: a single finger at each end, pairs between."""
    seq = [drain_second, second, source]
    for _ in range((count - 1) // 2):
        seq += [first, drain_first, first, source, second, drain_second, second, source]
    seq += [first, drain_first]
    return seq


# MIM capacitors
# MIM is the top plate (first terminal), joined by Vmim to TopMetal1; Metal5 is the bottom plate.
def capacitor(lay, x0, y0, side, top_net, bottom_net, tab_side, tab_top, tab_bottom):
    lay.rect(MIM, x0, y0, x0 + side, y0 + side)
    plate = lay.rect(METAL5, x0 - 0.6, y0 - 0.6, x0 + side + 0.6, y0 + side + 0.6, bottom_net)
    vias = lay.cuts(VMIM, x0, y0, x0 + side, y0 + side, 0.42, 0.84, 0.36)
    plate_top = lay.rect(TOPMETAL1, vias[0] - 0.42, vias[1] - 0.42, vias[2] + 0.42, vias[3] + 0.42, top_net)
    # tabs out of the cap towards the trunks, on the plates' own metals
    edge_top = plate_top[0] + 0.5 if tab_side < 0 else plate_top[2] - 0.5
    edge_bottom = plate[0] + 0.5 if tab_side < 0 else plate[2] - 0.5
    lay.trunk_taps.setdefault(top_net, []).append((TOPMETAL1, edge_top, tab_top - 1.0, tab_top + 1.0))
    lay.trunk_taps.setdefault(bottom_net, []).append((METAL5, edge_bottom, tab_bottom - 1.0, tab_bottom + 1.0))


def trunk_via_stack(lay, layer, x0, x1, ya, yb, net):
    """Drop from the tab's metal to Metal3 inside the trunk's width."""
    if layer == TOPMETAL1:
        lay.cuts(TOPVIA1, x0, ya, x1, yb, 0.42, 0.42, 0.42)
        lay.rect(METAL5, x0, ya, x1, yb, net)
    if layer in (TOPMETAL1, METAL5):
        lay.cuts(VIA4, x0, ya, x1, yb, 0.19, 0.29, 0.05)
        lay.rect(METAL4, x0, ya, x1, yb, net)
        lay.cuts(VIA3, x0, ya, x1, yb, 0.19, 0.29, 0.05)
    if layer == METAL2:
        lay.cuts(VIA2, x0, ya, x1, yb, 0.19, 0.29, 0.05)


def build():
    lay = Layout()
    nmos_h, pmos_h = WF, WF

    # rows from the bottom: tail mirror, tail switch, band switches, varactors, the pairs next to the caps
    rows = []
    y = 0.0

    # every row ends at the same right edge, next to the trunks
    def place(height, length, seq, top, pmos=False, ring_net="vss", gap=2.0):
        nonlocal y
        y_device = y + RING + RING_GAP + BAR_GAP + BAR + (0.5 if pmos else 0)
        gates = len(seq) // 2
        row = 2 * (CONT_IN_ACTIV + CONT_SIZE + CONT_TO_GATE) + gates * length + (gates - 1) * (2 * CONT_TO_GATE + CONT_SIZE)
        x0 = snap(ROW_RIGHT - row - 1.0 - RING_GAP - RING - (0.5 if pmos else 0))
        box = strip(lay, x0, y_device, height, length, seq, top, pmos, ring_net)
        rows.append(box)
        y = box[3] + gap

    place(1.0, 0.13, ["ib_tail", "en", "vdd"], "en", pmos=True, ring_net="vdd", gap=3.0)
    # tail mirror: the diode's pairs in the middle of the output's
    tail = ["vdd"]
    out_pairs, diode_pairs = fingers(WT) // 2, fingers(WT / 10) // 2
    for k in range(out_pairs + diode_pairs):
        drain = "ib_tail" if out_pairs // 2 <= k < out_pairs // 2 + diode_pairs else "tail"
        tail += ["ib_tail", drain, "ib_tail", "vdd"]
    place(WF, LT, tail, "ib_tail", pmos=True, ring_net="vdd", gap=3.0)
    place(1.0, 0.13, ["tail", "en_b", "vss"], "en_b")
    b0 = ["b0p"]
    for k in range(fingers(WSW)):
        b0 += ["band0_on", "b0n" if k % 2 == 0 else "b0p"]
    place(WSW / fingers(WSW), 0.13, b0, "band0_on")
    b1 = ["b1p"]
    for k in range(fingers(2 * WSW)):
        b1 += ["band1_on", "b1n" if k % 2 == 0 else "b1p"]
    place(2 * WSW / fingers(2 * WSW), 0.13, b1, "band1_on")
    # varactors interleaved in pairs of fingers
    varactor = ["vvar"]
    for k in range(fingers(WV)):
        gate = "vg_p" if k % 2 == 0 else "vg_n"
        varactor += [gate, "vvar", gate, "vvar"]
    place(snap(WV / fingers(WV) - GRID / 2), LV, varactor, "vg_p")
    place(nmos_h, 0.13, odd_pair("out_n", "out_p", "out_p", "out_n", "vss", fingers(WN)), "out_n")
    place(WCL, 0.13, ["out_p", "kc_p", "vss", "kc_n", "out_n"], "kc_p", gap=3.0)
    place(pmos_h, 0.13, interleave("gp_p", "gp_n", "out_p", "out_n", "tail", fingers(WP)), "gp_p",
          pmos=True, ring_net="tail")
    mos_right = max(box[2] for box in rows)
    mos_top = y

    # trunks, p-side nets left of the centre line and n-side nets right of it
    order = ["en", "en_b", "kc_p", "b0p", "b1p", "vg_p", "gp_p", "out_p", "vdd", "ib_tail", "tail", "vvar", "vss",
             "band0_on", "band1_on", "out_n", "gp_n", "vg_n", "b1n", "b0n", "kc_n"]
    wide = {"vdd": 2.0, "vss": 2.0, "tail": 2.0}
    trunk_x = {}
    x = mos_right + 4.0
    for net in order:
        trunk_x[net] = (x, x + wide.get(net, 1.0))
        x += wide.get(net, 1.0) + 1.5
    band_right = x + 2.5

    # capacitors, p side in a column left of the trunks above the rows, n side mirrored on the right
    side_cc = cap_side(WP * 1e-6 * 0.13e-6 * 1.2e-2 * 8)
    side_ccv = cap_side(WV * 1e-6 * LV * 1e-6 * 1.2e-2 * 4)
    side_cf, side_cu, side_cu2 = cap_side(CF), cap_side(CU), cap_side(2 * CU)
    caps = [(side_ccv, "vg_p", "out_p", "vg_n", "out_n"), (side_cf, "out_p", "vss", "out_n", "vss"),
            (side_cc, "gp_p", "out_n", "gp_n", "out_p"), (side_cu2, "out_p", "b1p", "out_n", "b1n"),
            (side_cu, "out_p", "b0p", "out_n", "b0n")]
    y = mos_top + 2.0
    left_edge = mos_right + 1.0
    for k, (side, top_p, bottom_p, top_n, bottom_n) in enumerate(caps):
        # the two columns' tabs sit at different heights so that no two cross in the trunk band
        capacitor(lay, left_edge - 0.6 - side, y + 0.6, side, top_p, bottom_p, +1, y + 0.6 + side - 1.6, y + 1.6)
        capacitor(lay, band_right + 0.6, y + 0.6, side, top_n, bottom_n, -1, y + 0.6 + side - 5.5, y + 0.6 + 5.5)
        y += side + 1.2 + 4.0
    top = y

    # trunks and their taps
    for net, taps in lay.trunk_taps.items():
        x0, x1 = trunk_x[net]
        ys = []
        for layer, x, ya, yb in taps:
            # TopMetal1 runs past the trunk to enclose its TopVia1
            reach = 0.5 if layer == TOPMETAL1 else 0.0
            lay.rect(layer, x, ya, x1 + reach if x < x0 else x0 - reach, yb, net)
            trunk_via_stack(lay, layer, x0, x1, ya, yb, net)
            ys += [ya, yb]
        y_low, y_high = min(ys) - 0.5, max(ys) + 0.5
        lay.rect(METAL3, x0, y_low, x1, y_high + 2.0, net)
        # port label at the trunk's top end
        lay.rect(METAL3_PIN, x0, y_high, x1, y_high + 2.0)
        lay.cell.add(gdstk.Label(net, ((x0 + x1) / 2, y_high + 1.0), layer=METAL3_TEXT[0], texttype=METAL3_TEXT[1]))

    return lay


def picture(gds, png):
    """A small picture of the drawn layers, for the documents."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    colours = {NWELL: "#c8c8c8", ACTIV: "#2e8b57", GATPOLY: "#d62728", METAL1: "#1f77b4", METAL2: "#9467bd",
               METAL3: "#ff7f0e", METAL5: "#8c564b", MIM: "#e377c2", TOPMETAL1: "#bcbd22"}
    cell = gdstk.read_gds(gds).top_level()[0]
    figure, axes = plt.subplots(figsize=(6, 6.5), dpi=110)
    for polygon in cell.polygons:
        key = (polygon.layer, polygon.datatype)
        if key in colours:
            axes.fill(*polygon.points.T, color=colours[key], alpha=0.35, linewidth=0)
    for label in cell.labels:
        axes.annotate(label.text, label.origin, fontsize=4, rotation=90, ha="center", va="bottom")
    axes.set_aspect("equal")
    axes.set_xlabel("um")
    axes.set_title("vco_core")
    figure.tight_layout()
    figure.savefig(png)


def main():
    if sys.argv[1:2] == ["--png"]:
        picture(ROOT / "build/gds/vco_core.gds", sys.argv[2])
        return 0
    lay = build()
    found = lay.check()
    for layer, net_a, net_b, a, b in found[:20]:
        print(f"too close on {layer}: {net_a} {a} and {net_b} {b}")
    out = ROOT / "build/gds/vco_core.gds"
    out.parent.mkdir(parents=True, exist_ok=True)
    library = gdstk.Library("vco_core", unit=1e-6, precision=1e-9)
    library.add(lay.cell)
    library.write_gds(out)
    box = lay.cell.bounding_box()
    area = (box[1][0] - box[0][0]) * (box[1][1] - box[0][1])
    print(f"{out}: {box[1][0] - box[0][0]:.1f} x {box[1][1] - box[0][1]:.1f} um, {area:.0f} um2")
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
