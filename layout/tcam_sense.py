#!/usr/bin/env python3
import os
import sys

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build", "gds", "tcam_sense.gds")
PNG = os.path.join(ROOT, "doc", "tcam_sense_layout.png")
LYP = os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")

# LAYERS
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20),
    "met1_label": (68, 5), "met2_label": (69, 5), "met3_label": (70, 5), "met4_label": (71, 5),
    "met1_pin": (68, 16), "met2_pin": (69, 16), "met3_pin": (70, 16), "met4_pin": (71, 16),
}

# RULES (um)
# The island uses a contacted gate pitch of 0.7 um, so that a met1 pad fits beside
# a met1 wire; the dummy strips use the kit's minimum of 0.43 um.
GATE = 0.15            # channel length
CONTACT = 0.17         # licon and mcon
END = 0.125            # diffusion beyond the centre of an end contact
ENDCAP = 0.13
WIRE = 0.14            # met1 and met2 signal width
GRID = 0.005           # manufacturing grid, for labels and pins


def snap(value):
    return round(round(value / GRID) * GRID, 3)


class Core:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("tcam_sense")
        self.regions = {name: db.Region() for name in LAYERS}
        self.labels = []
        self.segments = {}     # route tag -> list of (layer, length, width)
        self.cuts = {}         # route tag -> {cut layer: count}

    def box(self, layer, x1, y1, x2, y2):
        self.regions[layer].insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)).to_itype(0.001))

    def centred(self, layer, x, y, width, height):
        self.box(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def pin(self, metal, text, x, y, width, height):
        """A port: its label and a pin shape of the same metal, both on the grid."""
        x, y = snap(x), snap(y)
        self.labels.append((f"{metal}_label", text, x, y))
        self.centred(f"{metal}_pin", x, y, snap(width), snap(height))

    # WIRES AND CUTS
    def wire(self, tag, layer, x1, y1, x2, y2, width=WIRE):
        half = width / 2              # square ends, so that corners close
        if x1 == x2:
            self.box(layer, x1 - half, min(y1, y2) - half, x1 + half, max(y1, y2) + half)
        elif y1 == y2:
            self.box(layer, min(x1, x2) - half, y1 - half, max(x1, x2) + half, y1 + half)
        else:
            raise ValueError("wires are horizontal or vertical")
        if tag:
            self.segments.setdefault(tag, []).append((layer, round(abs(x2 - x1) + abs(y2 - y1), 4), width))

    def count(self, tag, cut):
        if tag:
            self.cuts.setdefault(tag, {}).setdefault(cut, 0)
            self.cuts[tag][cut] += 1

    def mcon(self, x, y, tag=None, vertical=True):
        self.centred("mcon", x, y, CONTACT, CONTACT)
        self.centred("li", x, y, CONTACT, CONTACT)
        self.centred("met1", x, y, 0.23, 0.29) if vertical else self.centred("met1", x, y, 0.29, 0.23)
        self.count(tag, "mcon")

    def via1(self, x, y, tag=None, vertical=True):
        self.centred("via", x, y, 0.15, 0.15)
        self.centred("met1", x, y, 0.26, 0.32) if vertical else self.centred("met1", x, y, 0.32, 0.26)
        self.centred("met2", x, y, 0.32, 0.26) if vertical else self.centred("met2", x, y, 0.26, 0.32)
        self.count(tag, "via1")

    def via2(self, x, y, tag=None, flat=False):
        self.centred("via2", x, y, 0.2, 0.2)
        self.centred("met2", x, y, 0.37, 0.28 if flat else 0.37)
        self.centred("met3", x, y, 0.37, 0.37)
        self.count(tag, "via2")

    def via3(self, x, y):
        self.centred("via3", x, y, 0.2, 0.2)
        self.centred("met3", x, y, 0.38, 0.38)
        self.centred("met4", x, y, 0.4, 0.4)

    def gate_contact(self, x, y):
        """Poly pad, licon, li pad and npc on a gate at (x, y)."""
        self.centred("poly", x, y, 0.27, 0.33)
        self.centred("licon", x, y, CONTACT, CONTACT)
        self.centred("li", x, y, CONTACT, 0.33)
        self.centred("npc", x, y, 0.37, 0.37)

    # DEVICE ROWS
    def row(self, kind, y0, cuts, gates, lift=()):
        """A diffusion strip: cuts are (x, net or None) between gates (x, width).
        Contacts at the x positions in lift leave out their lowest cut."""
        implant = "psdm" if kind == "p" else "nsdm"
        left, right = cuts[0][0] - END, cuts[-1][0] + END
        for index, (x, width) in enumerate(gates):
            lo = cuts[index][0] if index else left
            hi = cuts[index + 1][0] if index + 1 < len(gates) else right
            self.box("diff", lo, y0, hi, y0 + width)
            self.box("poly", x - GATE / 2, y0 - ENDCAP, x + GATE / 2, y0 + width + ENDCAP)
        tall = max(width for x, width in gates)
        self.box(implant, left - 0.125, y0 - 0.125, right + 0.125, y0 + tall + 0.125)
        columns = {}
        for index, (x, net) in enumerate(cuts):
            if net is None:
                continue
            sides = [gates[i][1] for i in (index - 1, index) if 0 <= i < len(gates)]
            height = min(sides)
            count = max(1, int((height - 0.12 - CONTACT) / 0.34 + 1e-6) + 1)
            span = count * CONTACT + (count - 1) * 0.17
            start = y0 + (height - span) / 2
            if x in lift:
                count, span, start = count - 1, span - 0.34, start + 0.34
            for k in range(count):
                self.centred("licon", x, start + CONTACT / 2 + k * 0.34, CONTACT, CONTACT)
            self.box("li", x - 0.085, start - 0.08, x + 0.085, start + span + 0.08)
            columns[x] = (start - 0.08, start + span + 0.08)
        return columns

    def tap(self, kind, x1, x2, y, skip=()):
        """A contacted tap strip along y from x1 to x2, with its li and met1 rail."""
        implant = "nsdm" if kind == "n" else "psdm"
        self.box("tap", x1, y - 0.145, x2, y + 0.145)
        self.box(implant, x1 - 0.125, y - 0.27, x2 + 0.125, y + 0.27)
        x = x1 + 0.12 + CONTACT / 2
        while x + CONTACT / 2 + 0.12 <= x2 + 1e-6:
            if not any(abs(x - s) < 0.45 for s in skip):
                self.centred("licon", x, y, CONTACT, CONTACT)
            x += 0.34
        self.box("li", x1 + 0.04, y - 0.085, x2 - 0.04, y + 0.085)
        self.box("met1", x1, y - 0.15, x2, y + 0.15)
        x = x1 + 0.2
        while x + 0.2 <= x2 + 1e-6:
            self.centred("mcon", x, y, CONTACT, CONTACT)
            x += 0.5

    def write(self):
        for name, region in self.regions.items():
            if name.endswith("_label"):
                continue
            merged = region.merged()
            if name in ("nsdm", "psdm"):
                merged = merged.sized(190).sized(-190)
            elif name == "npc":
                merged = merged.sized(140).sized(-140)
            elif name == "nwell":
                merged = merged.sized(640).sized(-640)
            self.top.shapes(self.layout.layer(*LAYERS[name])).insert(merged)
        for layer, text, x, y in self.labels:
            self.top.shapes(self.layout.layer(*LAYERS[layer])).insert(db.DText(text, db.DTrans(x, y)))
        os.makedirs(os.path.dirname(GDS), exist_ok=True)
        self.layout.write(GDS)


# B*-TREE
# Towards Expert-Level Analog Physical Design, Section 2 and Appendix B.2: a left child
# abuts its parent on the right, a right child sits above it on the parent's reference
# line. Matched groups are referenced on their axis, so the island's right-child chain
# shares the core's axis at x = 0.
class Node:
    """A block: a device row or a matched group. Groups are referenced on their axis."""

    def __init__(self, name, width, height, axis=True, gap=0.0, pairs=(), self_symmetric=(), left=None, right=None):
        self.name, self.width, self.height, self.gap = name, width, height, gap
        self.offset = width / 2 if axis else 0.0     # reference to left edge (l_b)
        self.pairs, self.self_symmetric = pairs, self_symmetric
        self.left, self.right = left, right
        self.x = self.y = 0.0                        # reference line and bottom edge


def pack(root):
    """Place every node on the contour: left child at x_u + w_u, right child on x_u^ref, above."""
    contour = []                                     # (x1, x2, top)

    def height_over(x1, x2):
        return max([top for a, b, top in contour if a < x2 - 1e-9 and b > x1 + 1e-9] + [0.0])

    def visit(node, reference, floor):
        left_edge = reference - node.offset
        node.x = reference
        node.y = max(floor, height_over(left_edge, left_edge + node.width))
        contour.append((left_edge, left_edge + node.width, node.y + node.height + node.gap))
        if node.left:
            visit(node.left, left_edge + node.width + node.left.offset, node.y)
        if node.right:
            visit(node.right, node.x, node.y + node.height + node.gap)

    visit(root, 0.0, 0.0)
    return root


def nodes(root):
    stack, found = [root], []
    while stack:
        node = stack.pop()
        if node:
            found.append(node)
            stack += [node.right, node.left]
    return found


# REPLICA ROW BLOCK
HALVES = 4                           # dummy half strips per folded row
RAIL_PITCH = 2.9                     # one upright and one flipped strip between vss rails
DUMMY_ROWS = 8
R1_BOTTOM = 0.2 + (DUMMY_ROWS // 2) * RAIL_PITCH + 0.55
STACK_W = 0.95                       # replica stack devices
R0_BOTTOM = R1_BOTTOM + STACK_W + 0.275 + 0.45 + 0.32
TRIP_W = 6.72                        # each of the trip pfet's two fingers
TRIP_N_L = 0.5                       # the trip nfet's channel, drawn over the row's gate
REPLICA_PRE_W = 1.6                  # the replica precharge's two fingers in this row
PRE_W = 1.30                         # the island's ml and rml precharge fingers
REPLICA_HEIGHT = R0_BOTTOM + TRIP_W
REPLICA_WIDTH = 8.2


def draw_replica(core, y0):
    spine = 1.0                                   # rml on met2, in line with the island's rml column
    rails = [y0 + 0.2 + k * RAIL_PITCH for k in range(DUMMY_ROWS // 2 + 1)]
    x0 = -HALVES * 0.79

    # DUMMY STRIPS
    # Each half strip is vss-g-na-g-rml-g-na-g-vss, gates on vss through a poly bar.
    for number in range(DUMMY_ROWS):
        flipped = number % 2 == 1
        rail = rails[(number + 1) // 2]
        sign = -1 if flipped else 1
        bottom = rail - 1.15 if flipped else rail + 0.55
        cuts, gates = [], []
        for half in range(HALVES):
            base = x0 + half * 1.58
            cuts += [(base, "vss"), (base + 0.395, None), (base + 0.79, "rml"), (base + 1.185, None)]
            gates += [(base + 0.215, 0.6), (base + 0.575, 0.6), (base + 1.005, 0.6), (base + 1.365, 0.6)]
        cuts.append((x0 + HALVES * 1.58, "vss"))
        core.row("n", bottom, cuts, gates)
        bar = rail + sign * 0.345
        core.box("poly", gates[0][0] - GATE / 2, bar - 0.075, gates[-1][0] + GATE / 2, bar + 0.075)
        for x, width in gates:
            core.box("poly", x - GATE / 2, min(bar, bottom), x + GATE / 2, max(bar, bottom + 0.6))
        # the bar's contact sits off the rail's line, 0.235 um clear of the p-tap
        pad = cuts[0][0] - END - 0.325
        lift = rail + sign * 0.47
        core.box("poly", pad, bar - 0.075, gates[0][0], bar + 0.075)
        core.centred("poly", pad, lift, 0.33, 0.27)
        core.centred("licon", pad, lift, CONTACT, CONTACT)
        core.centred("npc", pad, lift, 0.37, 0.37)
        core.box("li", pad - 0.085, min(rail, lift - 0.165), pad + 0.085, max(rail, lift + 0.165))
        bus = rail + sign * 1.45
        for x, net in cuts:
            middle = bottom + 0.3
            if net == "vss":
                core.box("li", x - 0.085, min(rail, middle), x + 0.085, max(rail, middle))
            elif net == "rml":
                core.mcon(x, middle)
                core.wire(None, "met1", x, middle, x, bus)
        core.wire(None, "met1", x0 + 0.79, bus, x0 + HALVES * 1.58 - 0.79, bus)
        if not flipped:
            core.via1(spine, bus, vertical=False)
    for rail in rails:
        core.tap("p", -4.1, 4.1, rail, skip=[x0 - END - 0.325])

    # TRIP NFET AND HALF-CURRENT STACK
    r1 = y0 + R1_BOTTOM
    top_rail = rails[-1]
    columns = core.row("n", r1, [(-1.6, "vss"), (-0.7, "trip")], [(-1.15, 0.42)])
    core.box("poly", -1.15 - TRIP_N_L / 2, r1 - ENDCAP, -1.15 + TRIP_N_L / 2, r1 + 0.42 + ENDCAP)
    core.box("li", -1.685, top_rail, -1.515, columns[-1.6][1])
    stack = core.row("n", r1, [(1.9, "rml"), (2.55, None), (3.2, "vss")], [(2.25, STACK_W), (2.85, STACK_W)])
    core.box("li", 3.115, top_rail, 3.285, stack[3.2][1])
    pads = r1 + STACK_W + 0.275
    for x in (2.25, 2.85):
        core.box("poly", x - GATE / 2, r1 + STACK_W, x + GATE / 2, pads)
        core.gate_contact(x, pads)
        core.mcon(x, pads)

    # TRIP PFET AND RML PRECHARGE
    r0 = y0 + R0_BOTTOM
    core.row("p", r0, [(-1.4, "vddr"), (-0.7, "trip"), (0.0, "vddr"), (0.7, "rml"), (1.4, "vddr")],
             [(-1.05, TRIP_W), (-0.35, TRIP_W), (0.35, REPLICA_PRE_W), (1.05, REPLICA_PRE_W)])
    strap = r0 - 0.32
    core.box("poly", -1.05 - GATE / 2, r1 + 0.42, -1.05 + GATE / 2, r0)
    core.box("poly", -1.05, strap - 0.075, -0.35 + GATE / 2, strap + 0.075)
    core.box("poly", -0.35 - GATE / 2, strap - 0.075, -0.35 + GATE / 2, r0)
    core.gate_contact(-1.05, strap)
    core.box("li", -1.05, strap - 0.085, 0.7, strap + 0.085)
    core.box("li", 0.615, strap - 0.085, 0.785, r0 + 0.3)
    core.mcon(0.7, strap, vertical=False)
    core.wire(None, "met1", 0.7, strap, 1.9, strap)
    core.via1(spine, strap, vertical=False)
    core.mcon(1.9, r1 + 0.3)
    core.wire(None, "met1", 1.9, r1 + 0.3, 1.9, strap)

    core.mcon(-0.7, r1 + 0.21)
    core.mcon(-0.7, r0 + 0.5)
    core.wire(None, "met1", -0.7, r1 + 0.21, -0.7, r0 + 0.5)
    core.pin("met1", "trip", -0.7, (r1 + r0) / 2, WIRE, 0.3)
    core.pin("met1", "rsl", 2.85, pads, 0.23, 0.23)
    core.wire(None, "met1", 2.85, pads, 2.85, pads - 0.25, 0.23)
    return {"r0": r0, "spine": spine, "rails": rails, "stack_vddr": (2.25, pads)}


# ISLAND ROWS
QUAD_PITCH = 2.7                     # lower to upper row of the input quad
EDGE = 4.1                           # outer edge of the taps and of the output pins


def draw_island(core, tree, replica_info):
    at = {node.name: node for node in nodes(tree)}
    y_n, y_lp, y_in, y_tail, y_pre = (at[name].y for name in ("nrow", "lp", "input", "tail", "pre"))
    replica = at["replica"]

    # NMOS PAIRS: resets and cross-coupled nfets, shared vss on the axis
    core.row("n", y_n, [(-2.1, "dp"), (-1.4, "vss"), (-0.7, "outn"), (0.0, "vss"), (0.7, "outp"), (1.4, "vss"), (2.1, "dn")],
             [(-1.75, 0.42), (-1.05, 0.5), (-0.35, 0.42), (0.35, 0.42), (1.05, 0.5), (1.75, 0.42)])
    rail = y_n + 1.0
    core.tap("p", -4.1, 4.1, rail)
    core.pin("met1", "vss", -3.0, rail, 0.3, 0.3)
    for x in (-1.4, 0.0, 1.4):
        core.box("li", x - 0.085, y_n + 0.1, x + 0.085, rail)

    # CROSS-COUPLED PFETS: poly shared with the nfets
    core.row("p", y_lp, [(-1.4, "dp"), (-0.7, "outn")], [(-1.05, 1.0)])
    core.row("p", y_lp, [(0.7, "outp"), (1.4, "dn")], [(1.05, 1.0)])
    for x in (-1.05, 1.05):
        core.box("poly", x - GATE / 2, y_lp + 1.0, x + GATE / 2, y_n)

    # INPUT QUAD: xin1 | xin2 below, xin2 | xin1 above, tail shared on the axis
    # Every crossing of the axis has a twin of the same layers, length and vias, with vss
    # on its outer side, because about 0.1 fF of unequal coupling at a crossing moves the
    # extracted offset by some 15 mV. The drains leave out their lowest cut, which keeps
    # their li away from the gate contacts under each row.
    drains = (-0.7, 0.7)
    core.row("p", y_in, [(-0.7, "dp"), (0.0, "tail"), (0.7, "dn")], [(-0.35, 1.0), (0.35, 1.0)], drains)
    core.row("p", y_in + QUAD_PITCH, [(-0.7, "dn"), (0.0, "tail"), (0.7, "dp")], [(-0.35, 1.0), (0.35, 1.0)], drains)

    # TAIL: four fingers, self-symmetric, tail drains under the input pair's sources
    core.row("p", y_tail, [(-1.4, "tail"), (-0.7, "vdd"), (0.0, "tail"), (0.7, "vdd"), (1.4, "tail")],
             [(-1.05, 0.5), (-0.35, 0.5), (0.35, 0.5), (1.05, 0.5)])
    for x in (-1.4, 1.4):
        core.box("li", x - 0.085, y_tail + 0.25, x + 0.085, y_tail + 0.7)
        core.mcon(x, y_tail + 0.7, vertical=False)
    core.box("li", -0.085, y_tail + 0.25, 0.085, y_in + QUAD_PITCH + 0.5)
    core.mcon(0.0, y_tail + 0.7, vertical=False)
    core.wire(None, "met1", -1.4, y_tail + 0.7, 1.4, y_tail + 0.7)
    # vdd li from the sources over the gates' ends, below the input gate contacts
    for sign in (-1, 1):
        core.box("li", sign * 0.615, y_tail + 0.25, sign * 0.785, y_tail + 0.945)
        core.box("li", sign * 0.255, y_tail + 0.775, sign * 1.145, y_tail + 0.945)

    # PRECHARGE: ml fingers on the left mirror rml fingers on the right
    core.row("p", y_pre, [(-1.7, "vdd"), (-1.0, "ml"), (-0.3, "vdd")], [(-1.35, PRE_W), (-0.65, PRE_W)])
    core.row("p", y_pre, [(0.3, "vddr"), (1.0, "rml"), (1.7, "vddr")], [(0.65, PRE_W), (1.35, PRE_W)])

    # SENSE CLOCK: reset gates and tail gates, joined on met4 along the axis
    # met4 leaves met3 to the vss over the input routes (route_inputs)
    sae_top = y_n - 0.275
    sae_bottom = y_tail - 0.32
    for x in (-1.75, -0.35, 0.35, 1.75):
        core.box("poly", x - GATE / 2, sae_top, x + GATE / 2, y_n)
        core.gate_contact(x, sae_top)
    for x in (-1.05, -0.35, 0.35, 1.05):
        core.box("poly", x - GATE / 2, sae_bottom, x + GATE / 2, y_tail)
        core.gate_contact(x, sae_bottom)
    for y, span in ((sae_top, 1.75), (sae_bottom, 1.05)):
        core.box("li", -span, y - 0.085, span, y + 0.085)
        core.mcon(0.0, y)
        core.via1(0.0, y)
        core.via2(0.0, y)
        core.centred("met3", 0.0, y, 0.7, 0.38)    # the pad's minimum area
        core.via3(0.0, y)
    core.wire(None, "met4", 0.0, sae_top, 0.0, sae_bottom, 0.3)
    core.pin("met4", "sae_n", 0.0, (sae_top + sae_bottom) / 2, 0.3, 0.6)

    # VDD RAIL: n-well tap under met1
    vdd = sae_bottom - 0.45
    core.tap("n", -2.3, 2.3, vdd)
    core.pin("met1", "vdd", -2.0, vdd, 0.3, 0.3)
    for x in (-0.7, 0.7):
        core.mcon(x, y_tail + 0.25)
        core.wire(None, "met1", x, y_tail + 0.25, x, vdd)
    for x in (-1.7, -0.3):
        core.mcon(x, y_pre + 0.6)
        core.wire(None, "met1", x, y_pre + 0.6, x, vdd)

    # PRECHARGE CLOCK AND VDDR RAIL
    pre_top = y_pre - 0.32
    pre_bottom = replica.y + REPLICA_HEIGHT + 0.32
    for x in (-1.35, -0.65, 0.65, 1.35):
        core.box("poly", x - GATE / 2, pre_top, x + GATE / 2, y_pre)
        core.gate_contact(x, pre_top)
    r0 = replica.y + R0_BOTTOM
    for x in (0.35, 1.05):
        top = r0 + REPLICA_PRE_W
        core.box("poly", x - GATE / 2, top, x + GATE / 2, pre_bottom)
        core.gate_contact(x, pre_bottom)
        core.box("li", x - 0.085, pre_bottom, x + 0.085, pre_top)
    core.box("li", -1.35, pre_top - 0.165, 1.35, pre_top + 0.165)
    core.mcon(-1.0, pre_top, vertical=False)
    core.wire(None, "met1", -1.2, pre_top, -0.8, pre_top, 0.23)
    core.pin("met1", "pre_n", -1.0, pre_top, 0.4, 0.23)
    vddr = (pre_top + pre_bottom) / 2
    core.box("met1", -1.6, vddr - 0.15, 2.4, vddr + 0.15)
    core.pin("met1", "vddr", -1.2, vddr, 0.3, 0.3)
    for x in (0.3, 1.7):
        core.mcon(x, y_pre + 0.6)
        core.wire(None, "met1", x, y_pre + 0.6, x, vddr)
    for x in (-1.4, 0.0, 1.4):
        core.mcon(x, r0 + 0.84)
        core.wire(None, "met1", x, r0 + 0.84, x, vddr)
    stack_x, stack_y = replica_info["stack_vddr"]
    core.wire(None, "met1", stack_x, stack_y, stack_x, vddr)

    # N-WELL: one well over every pfet, tapped to vdd only
    core.box("nwell", -2.6, r0 - 0.18, 2.6, y_lp + 1.18)


# MATCHED ROUTES
def route_outputs(core, at, spine):
    """outn and outp: a drain column between the rows, then a met2 bar to the far gate.

    The two bars cross the axis on neighbouring tracks. A vss shield above the upper
    track and below the lower one gives both bars the same neighbours. The vss
    shields and spines enclose the bars on met2, so each output leaves on met3 from
    its drain to its own edge of the core, where its pin is."""
    y_n, y_lp = at["nrow"].y, at["lp"].y
    shield_top = y_n - 0.275 - 0.42
    upper = shield_top - 0.4
    lower = upper - 0.45
    shield_bottom = lower - 0.4
    for sign, net, track in ((-1, "outn", upper), (1, "outp", lower)):
        drain = sign * 0.7
        gate = -sign * 1.05
        core.mcon(drain, y_n + 0.21, net)
        core.mcon(drain, y_lp + 0.8, net)
        core.wire(net, "met1", drain, y_n + 0.21, drain, y_lp + 0.8)
        core.via1(drain, track, net)
        core.wire(net, "met2", drain, track, gate, track)
        core.gate_contact(gate, track)
        core.mcon(gate, track, net)
        core.via1(gate, track, net)
        core.via2(drain, track, net, flat=True)
        core.wire(net, "met3", drain, track, sign * (EDGE - 0.15), track, 0.3)
        core.pin("met3", net, sign * (EDGE - 0.3), track, 0.3, 0.3)
    for y in (shield_top, shield_bottom):
        core.wire(None, "met2", spine, y, -spine, y)


def route_drains(core, at):
    """dp and dn: lower drain to its own column, upper drain across the axis on met2.

    The crossings run over the upper row on neighbouring tracks between two vss shields.
    Each upper drain stub spans both tracks, which keeps the two routes equal. The
    lower drain leaves from the top of its contact, away from the input gate contacts."""
    y_n, y_lp, y_in = at["nrow"].y, at["lp"].y, at["input"].y
    upper = y_in + QUAD_PITCH
    strap = y_lp - 0.3
    for sign, net, track in ((-1, "dp", upper + 0.7), (1, "dn", upper + 0.3)):
        column = sign * 1.4
        core.mcon(sign * 0.7, y_in + 0.75, net, vertical=False)
        core.wire(net, "met1", sign * 0.7, y_in + 0.75, column, y_in + 0.75)
        core.wire(net, "met1", column, y_in + 0.75, column, y_lp + 0.2)
        core.mcon(column, y_lp + 0.2, net)
        core.mcon(-sign * 0.7, upper + 0.5, net)
        core.wire(net, "met1", -sign * 0.7, upper + 0.3, -sign * 0.7, upper + 0.7)
        core.via1(-sign * 0.7, track, net, vertical=False)
        core.wire(net, "met2", -sign * 0.7, track, column, track)
        core.via1(column, track, net, vertical=False)
        core.mcon(sign * 2.1, y_n + 0.21, net)
        core.wire(net, "met1", sign * 2.1, y_n + 0.21, sign * 2.1, strap)
        core.wire(net, "met1", column, strap, sign * 2.1, strap)
    for y in (upper - 0.1, upper + 1.1):
        core.wire(None, "met2", -3.9, y, 3.9, y)


def route_inputs(core, at):
    """ml_in and rml_in: a met3 column from the line's precharge drain up past a
    contact, reached in poly from the near lower gate, and a met2 bar between the rows
    to the far upper gate.

    Both columns run up to the upper track, which keeps the two routes equal. Each
    column stops on its line's precharge drain without a via: the drain's met2 pad is
    the line's pin (ml, rml) and the column the route's (ml_in, rml_in), so that an
    offset run can swap the two routes and nothing else. A via2 there joins them.
    With 16 latches on rml, every coupling of a route to sae_n, the tail or dp and dn
    moves the threshold 16 times over, so vss lies between the routes and those nets
    wherever it fits."""
    y_in, y_pre = at["input"].y, at["pre"].y
    pads = y_in - 0.32
    contact = y_pre + 0.6
    lower_track = y_in + 1.52
    top = lower_track + 0.72
    for sign, line, track in ((-1, "ml", top), (1, "rml", lower_track)):
        net = f"{line}_in"
        column = sign * 1.0
        gate = sign * 0.35
        core.box("poly", gate - GATE / 2, pads, gate + GATE / 2, y_in)
        core.wire(net, "poly", gate, pads, column, pads, GATE)
        core.gate_contact(column, pads)
        core.mcon(column, pads, net)
        core.via1(column, pads, net)
        core.via2(column, pads, net)
        core.wire(net, "met3", column, contact, column, top, 0.3)
        core.via2(column, track, net, flat=True)
        far = -gate
        core.box("poly", far - GATE / 2, track, far + GATE / 2, y_in + QUAD_PITCH)
        core.gate_contact(far, track)
        core.mcon(far, track, net)
        core.via1(far, track, net)
        core.wire(net, "met2", column, track, far, track)
        core.pin("met3", net, column, y_in + 0.6, 0.3, 0.6)
        core.mcon(column, contact)
        core.via1(column, contact)
        core.pin("met2", line, column, contact, 0.26, 0.26)

    # VSS AROUND THE ROUTES
    # met2 under each column and over the dp/dn column beside it, clear of the via pads
    # on both tracks, and across the axis below and between the two bars
    shield_top = y_in + QUAD_PITCH - 0.1
    for sign in (-1, 1):
        # under the column's lower part, tied to the vss spine at the core's side
        core.box("met2", sign * 0.75, contact + 0.3, sign * 1.47, pads - 0.33)
        core.wire(None, "met2", sign * 1.4, (contact + pads) / 2, sign * 3.9, (contact + pads) / 2)
        core.box("met2", sign * 0.75, pads + 0.325, sign * 1.47, lower_track - 0.28)
        core.box("met2", sign * 1.325, lower_track - 0.28, sign * 1.47, top + 0.28)
        core.box("met2", sign * 0.75, lower_track + 0.28, sign * 1.47, top - 0.28)
        core.box("met2", sign * 0.75, top + 0.28, sign * 1.47, shield_top)
    core.wire(None, "met2", -3.9, lower_track - 0.4, 3.9, lower_track - 0.4)
    core.wire(None, "met2", -1.25, lower_track + 0.36, 1.25, lower_track + 0.36)

    # met1 between the near gate contacts and the lower drains, and between the far
    # gate contacts and the dp/dn columns
    for sign in (-1, 1):
        core.box("met1", sign * 0.55, y_in + 0.025, sign * 1.6, y_in + 0.245)
        core.via1(sign * 1.45, y_in + 0.135, vertical=False)
        core.box("met1", sign * 0.85, y_in + 1.01, sign * 1.15, shield_top - 0.025)
    # each strip meets the met2 on the track where its side has no via pad
    core.via1(-1.0, y_in + 1.17)
    core.via1(1.0, top + 0.185)

    # met3 over the axis under sae_n, and met4 beside it, tied to the dp/dn shield
    # above the quad; the met3 spans both dp/dn bars, so that they stay matched
    cover = y_in + QUAD_PITCH + 1.275
    core.box("met3", -0.5, y_in - 0.7, 0.5, cover)
    core.box("met3", -0.85, y_in + QUAD_PITCH + 0.025, 0.85, cover)
    core.via2(0.0, y_in + QUAD_PITCH + 1.1, flat=True)
    for sign in (-1, 1):
        core.via3(sign * 0.65, y_in + QUAD_PITCH + 0.25)
        core.box("met4", sign * 0.45, y_in - 0.7, sign * 0.75, cover - 0.03)


def figures(core, tag):
    parts = core.segments.get(tag, [])
    return {
        "length": round(sum(length for layer, length, width in parts), 3),
        "width": sorted({width for layer, length, width in parts}),
        "layer": sorted({layer for layer, length, width in parts}),
        "vias": dict(sorted(core.cuts.get(tag, {}).items())),
    }


def check_matched_routes(core, pairs):
    """Print each matched pair's routes and fail when any figure differs."""
    failed = False
    print(f"{'route':8} {'length um':>10} {'width um':>10} {'layers':>12}  vias")
    for first, second in pairs:
        one, two = figures(core, first), figures(core, second)
        for tag, value in ((first, one), (second, two)):
            vias = " ".join(f"{cut} {count}" for cut, count in value["vias"].items())
            widths = ",".join(f"{width:g}" for width in value["width"])
            print(f"{tag:8} {value['length']:10.3f} {widths:>10} {'+'.join(value['layer']):>12}  {vias}")
        if one != two or not one["length"]:
            print(f"mismatch: {first} and {second} differ")
            failed = True
    return not failed


def check_symmetry(core, tree):
    """Every matched group's diffusion and gates are their own mirror image about its axis."""
    diffusion = core.regions["diff"].merged()
    layers = {"diffusion": diffusion, "gates": core.regions["poly"].merged() & diffusion}
    failed = []
    for node in nodes(tree):
        if not (node.pairs or node.self_symmetric):
            continue
        band = db.Region(db.DBox(node.x - 20, node.y - 0.01, node.x + 20, node.y + node.height + 0.01).to_itype(0.001))
        mirror = db.Trans(db.Trans.M90, db.Vector(round(2 * node.x * 1000), 0))
        for name, region in layers.items():
            part = region & band
            if part.is_empty() or not (part ^ part.transformed(mirror)).is_empty():
                failed.append(f"{node.name} {name}")
    groups = " ".join(node.name for node in nodes(tree) if node.pairs or node.self_symmetric)
    print(f"mirror symmetric about x = 0: {groups}" if not failed else "not symmetric: " + ", ".join(failed))
    return not failed


def check_pins(core, edge_pins):
    """Every label sits on the grid over a pin shape of its own metal, inside that
    metal, and the pins in edge_pins lie at the core's left or right edge."""
    failed = []
    bbox = core.top.dbbox()
    grid = round(GRID * 1000)
    for layer, text, x, y in core.labels:
        metal = layer.replace("_label", "")
        point = db.DBox(x - 0.001, y - 0.001, x + 0.001, y + 0.001).to_itype(0.001)
        pins = core.regions[f"{metal}_pin"].merged()
        under = [pin for pin in pins.each() if pin.bbox().contains(point.center())]
        if round(x * 1000) % grid or round(y * 1000) % grid:
            failed.append(f"{text} label off the {GRID * 1000:g} nm grid")
        if not under:
            failed.append(f"{text} label has no {metal} pin shape under it")
        elif not (db.Region(under[0]) - core.regions[metal].merged()).is_empty():
            failed.append(f"{text} pin shape is not all on {metal}")
        if text in edge_pins and under:
            box = under[0].bbox().to_dtype(0.001)
            if min(box.left - bbox.left, bbox.right - box.right) > 0.5:
                failed.append(f"{text} pin is not at the core's edge")
    names = " ".join(sorted({text for layer, text, x, y in core.labels}))
    print(f"pins on grid with pin shapes: {names}" if not failed else "pin check: " + ", ".join(failed))
    return not failed


# RENDERING
def render(path, bbox):
    """The layout at its own aspect, with axes in um and the core's size in the title."""
    import tempfile

    import klayout.lay as lay
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.image as image
    import matplotlib.pyplot as plot

    height = 700
    width = round(height * bbox.width() / bbox.height())
    view = lay.LayoutView()
    view.load_layout(GDS)
    view.load_layer_props(LYP)
    view.max_hier()
    view.zoom_box(bbox)
    with tempfile.TemporaryDirectory() as folder:
        raw = os.path.join(folder, "layout.png")
        view.save_image(raw, width, height)
        picture = image.imread(raw)
    figure, axis = plot.subplots(figsize=(3.4, 8.0), dpi=100)
    axis.imshow(picture, extent=(bbox.left, bbox.right, bbox.bottom, bbox.top), interpolation="nearest")
    axis.set_xlabel("x (um)")
    axis.set_ylabel("y (um)")
    axis.set_title(f"tcam_sense, drawn core\n{bbox.width():.2f} um x {bbox.height():.2f} um, "
                   f"{bbox.width() * bbox.height():.1f} um²", fontsize=9)
    figure.tight_layout()
    os.makedirs(os.path.dirname(path), exist_ok=True)
    figure.savefig(path)
    plot.close(figure)


def main():
    if not os.environ.get("PDK_ROOT") or not os.path.isfile(LYP):
        print(f"tcam_sense: the kit's KLayout layer properties are missing ({LYP if os.environ.get('PDK_ROOT') else 'PDK_ROOT is not set'})", file=sys.stderr)
        return 1
    # TREE: replica row at the root, the island as a right-child chain on the axis
    nrow = Node("nrow", 4.45, 1.2, pairs=[("xln1", "xln2"), ("xrp", "xrn"), ("xron", "xrop")])
    lp = Node("lp", 3.05, 1.0, gap=1.865, pairs=[("xlp1", "xlp2")], right=nrow)
    inputs = Node("input", 3.05, QUAD_PITCH + 1.0, gap=0.6, pairs=[("xin1", "xin2")], right=lp)   # common-centroid quad
    tail = Node("tail", 3.05, 0.5, gap=1.1, self_symmetric=["xtail"], right=inputs)
    pre = Node("pre", 3.65, PRE_W, gap=1.25, pairs=[("xslice.xpre1", "xreplica.xpre1"), ("xslice.xpre2", "xreplica.xpre2")], right=tail)
    replica = Node("replica", REPLICA_WIDTH, REPLICA_HEIGHT, gap=1.54, right=pre)
    tree = pack(replica)
    at = {node.name: node for node in nodes(tree)}

    core = Core()
    replica_info = draw_replica(core, at["replica"].y)
    draw_island(core, tree, replica_info)
    route_outputs(core, at, -3.9)
    route_drains(core, at)
    route_inputs(core, at)

    # RML DOWN TO THE REPLICA ROW
    spine_top = at["pre"].y + 0.6
    bottom_bus = replica_info["rails"][0] + 1.45
    core.wire(None, "met2", replica_info["spine"], spine_top, replica_info["spine"], bottom_bus)

    # VSS SPINES
    # one each side, so that dp and dn see the same ground
    rails = replica_info["rails"] + [at["nrow"].y + 1.0]
    for x in (-3.9, 3.9):
        for y in rails:
            core.via1(x, y, vertical=False)
        core.wire(None, "met2", x, rails[0], x, rails[-1], 0.3)
    core.write()

    bbox = core.top.dbbox()
    print(f"tcam_sense: {bbox.width():.2f} um x {bbox.height():.2f} um")
    symmetric = check_symmetry(core, tree)
    matched = check_matched_routes(core, [("ml_in", "rml_in"), ("dp", "dn"), ("outp", "outn")])
    pinned = check_pins(core, ("outp", "outn"))
    render(PNG, bbox)
    return 0 if symmetric and matched and pinned else 1


if __name__ == "__main__":
    sys.exit(main())
