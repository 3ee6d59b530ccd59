# ============================================================================
# cm_adjust_core.py  CM adjust transconductor core from kit PCells
# ============================================================================
#
# klayout -zz -r cells/cm_adjust_core.py -rd sizes=build/horim/sizes.json -rd out=build/gds
#
# Writes cm_adjust_core.gds (top cell cm_adjust_core) and cm_adjust_core.json,
# the cell's size and pins that the placement above the DAC array reads. The
# sizes come from HORIM's sizes.json: "cm_adjust" for the stage and
# "dac_unit" for the reference units.
#
# Floorplan, bottom to top: source resistors with the reference units on
# their right; the pair in its own n-well on TAIL; the routing channel; the
# mirror, the replica and the output source. A substrate ring runs round
# the cell and carries VSS; a Metal2 trunk on the right carries VDD.

import json
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import drawing
from drawing import CONT, LAYERS, STRIP, VIA_PAD, VIA_PAD_LENGTH, fail, pad_width, pcell, snap, um

# ---------------------------------------------------------------------------
# Layers and rules (um)
# ---------------------------------------------------------------------------

PIN_LAYERS = {
    "Metal1": ((8, 2), (8, 25)),
    "Metal2": ((10, 2), (10, 25)),
    "Metal3": ((30, 2), (30, 25)),
}

# contacts, vias and strips
PAD             = 0.30
MERGE           = 0.50

# gate bars and tracks
BAR_GAP         = 0.18
BAR             = 0.38
TRACK           = 0.30
TRACK_PITCH     = 0.60
TRUNK           = 0.40
PIN_LENGTH      = 0.60

# ring, wells and ties
EDGE            = 0.10
RING            = 0.60
RING_METAL      = 0.50
RING_TOP        = EDGE + RING - 0.10
TAP             = 1.00
WELL_ENCLOSURE  = 0.31
TAP_ENCLOSURE   = 0.24
TIE_DROP        = 1.40
TIE_PIECE       = 2.00

# The kit's ntap1 draws nBuLay 0.24 um round its Activ, which keeps 0.5 um
# from P+ Activ (NBL.f) and 3.2 um from another net's nBuLay (NBL.c).
TAP_GAP         = 0.80
RING_GAP        = 0.80
NBULAY_SPACE    = 3.20

# rows
DEVICE_GAP      = 0.60
PTAP_GAP        = 0.60
UNIT_GAP        = 0.80
WELL_GAP        = 1.20
RESISTOR_SPACE  = 1.00
RESISTOR_CLEAR  = 0.60
RESISTOR_BOTTOM = 1.80
RESISTOR_HEAD   = 0.61
RISER_CLEAR     = 0.80
REFERENCE_GAP   = 1.60
REFERENCE_Y     = 1.50


def length(value):
    return f"{value:.3f}u"


# ---------------------------------------------------------------------------
# Drawing helpers
# ---------------------------------------------------------------------------

class Drawing(drawing.Drawing):
    def __init__(self, layout, cell):
        super().__init__(layout, cell)
        self.pins = {}

    def contact(self, x, y):
        self.centred("Cont", x, y, CONT, CONT)
        self.centred("Metal1", x, y, PAD, PAD)

    def vertical(self, layer, x, y1, y2, width):
        self.box(layer, x - width / 2, y1, x + width / 2, y2)

    def track(self, y, x1, x2):
        # a Metal2 track between two via centres
        self.box("Metal2", min(x1, x2) - 0.15, y - TRACK / 2, max(x1, x2) + 0.15, y + TRACK / 2)

    def port(self, name, metal, x1, y1, x2, y2):
        pin, text = PIN_LAYERS[metal]
        rect = pya.Box(um(x1), um(y1), um(x2), um(y2))
        self.cell.shapes(self.layout.layer(*pin)).insert(rect)
        self.cell.shapes(self.layout.layer(*text)).insert(pya.Text(name, pya.Trans(rect.center().x, rect.center().y)))
        self.pins[name] = {"layer": metal, "rect": [round(v, 4) for v in (x1, y1, x2, y2)]}


class Track:
    """A Metal2 track with the strips that land on it, drawn last."""

    def __init__(self, y):
        self.y = y
        self.landings = []
        self.ends = []

    def land(self, x, pad=VIA_PAD):
        self.landings.append((x, pad))

    def reach(self, x):
        self.ends.append(x)

    def draw(self, draw):
        # landings too close for two vias share one, joined on Metal1
        kept = []
        for x, pad in sorted(self.landings):
            if kept and x - kept[-1] < MERGE:
                draw.box("Metal1", kept[-1], self.y - VIA_PAD_LENGTH / 2, x, self.y + VIA_PAD_LENGTH / 2)
                continue
            kept.append(x)
            draw.via1(x, self.y, pad)
        points = [x for x, _ in self.landings] + self.ends
        draw.track(self.y, min(points), max(points))
        return min(points) - TRACK / 2, max(points) + TRACK / 2


def shapes(layout, cell, layer):
    region = pya.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[layer]))).merged()
    boxes = [polygon.bbox() for polygon in region.each()]
    return sorted((box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000) for box in boxes)


# ---------------------------------------------------------------------------
# PCells
# ---------------------------------------------------------------------------

class Placed:
    """A PCell placed with its body's lower left corner at (x, y)."""

    def __init__(self, device, x, y):
        self.left, self.bottom = x, y
        self.right, self.top = x + device.width, y + device.height
        self.strips = [x + s for s in device.strips]
        self.gates = [(x + left, x + right) for left, right in device.gates]
        self.metal = [(x + left, y + bottom, x + right, y + top) for left, bottom, right, top in device.metal]

    @property
    def centre(self):
        return (self.left + self.right) / 2


class Device:
    """A kit PCell, measured from its body (Activ, or PolyRes for a resistor)."""

    def __init__(self, layout, kind, params, body="Activ"):
        self.cell = pcell(layout, kind, params)
        outline = pya.Region(self.cell.begin_shapes_rec(layout.layer(*LAYERS[body]))).bbox()
        if outline.left != 0 or outline.bottom != 0:
            fail(f"cm_adjust_core: {kind} PCell {body} does not start at its origin")
        self.width, self.height = outline.width() / 1000, outline.height() / 1000
        self.metal = shapes(layout, self.cell, "Metal1")
        self.strips = [(left + right) / 2 for left, _, right, _ in self.metal]
        self.gates = [(left, right) for left, _, right, _ in shapes(layout, self.cell, "GatPoly")]

    def place(self, draw, x, y):
        draw.cell.insert(pya.CellInstArray(self.cell.cell_index(), pya.Trans(um(x), um(y))))
        return Placed(self, x, y)


def mos(layout, kind, w, l, ng):
    if w / ng < 0.3:
        fail(f"cm_adjust_core: {kind} finger of {w / ng:.3f} um is below 0.3 um")
    return Device(layout, kind, {"w": length(w), "l": length(l), "ng": str(ng)})


def tap(layout, kind, width, height):
    # an ntap1 under 1 um across fails NBL.a
    return Device(layout, kind, {"w": length(width), "l": length(height)})


def resistor(layout, section):
    return Device(layout, "rppd", {"w": length(section["w"]), "l": length(section["l"]), "b": "0"}, "PolyRes")


def sources(placed):
    return placed.strips[0::2]


def drains(placed):
    return placed.strips[1::2]


def outer(xs):
    return sorted({xs[0], xs[-1]})


def gate_bar(draw, placed, below, pad_xs):
    # poly bar across the finger ends, stretched over its contact pads
    if below:
        y = placed.bottom - BAR_GAP - BAR / 2
    else:
        y = placed.top + BAR_GAP + BAR / 2
    x1 = min(placed.gates[0][0], min(pad_xs) - PAD / 2)
    x2 = max(placed.gates[-1][1], max(pad_xs) + PAD / 2)
    draw.box("GatPoly", x1, y - BAR / 2, x2, y + BAR / 2)
    for x in pad_xs:
        draw.contact(x, y)
    return y


def row(draw, items, x, y):
    # items as (device, gap before it); returns the placed items
    placed = []
    for device, gap in items:
        x += gap
        placed.append(device.place(draw, x, y))
        x = placed[-1].right
    return placed


def mirror_drains(count):
    # Drain strips of the M3/M4 row, "A" for M3 and "B" for M4. With an even
    # count every drain serves two fingers in ABBA order; with an odd count
    # the row starts and ends on a drain of one finger, and A and B alternate.
    if count % 2 == 0:
        return ["ABBA"[k % 4] for k in range(count)]
    return ["AB"[k % 2] for k in range(count + 1)]


# ---------------------------------------------------------------------------
# Devices and vertical plan
# ---------------------------------------------------------------------------

class Plan:
    """Devices, heights and tracks shared by the bands."""


def make_devices(layout, stage, unit):
    pair, mirror = stage["pair"], stage["mirror"]
    if pair["ng"] < 2:
        fail("cm_adjust_core: the pair needs two fingers or more for its common centroid")
    if stage["reference_units"] < 1:
        fail("cm_adjust_core: no reference units")
    plan = Plan()
    finger = pair["w"] / pair["ng"]
    big, small = (pair["ng"] + 1) // 2, pair["ng"] // 2
    plan.half_big = mos(layout, "pmos", finger * big, pair["l"], big)
    plan.half_small = mos(layout, "pmos", finger * small, pair["l"], small)
    plan.pair_full = mos(layout, "pmos", pair["w"], pair["l"], pair["ng"])
    plan.pair_dummy = mos(layout, "pmos", finger, pair["l"], 1)
    plan.mirror_row = mos(layout, "nmos", 2 * mirror["w"], mirror["l"], 2 * mirror["ng"])
    plan.mirror_dummy = mos(layout, "nmos", mirror["w"] / mirror["ng"], mirror["l"], 1)
    plan.replica = mos(layout, "nmos", stage["replica"]["w"], stage["replica"]["l"], stage["replica"]["ng"])
    plan.bias = mos(layout, "pmos", stage["source_bias"]["w"], stage["source_bias"]["l"], stage["source_bias"]["ng"])
    plan.source = mos(layout, "pmos", stage["source"]["w"], stage["source"]["l"], stage["source"]["ng"])
    plan.reference = mos(layout, "pmos", unit["source"]["w"], unit["source"]["l"], unit["source"]["ng"])
    plan.switch = mos(layout, "pmos", unit["switch"]["w"], unit["switch"]["l"], unit["switch"]["ng"])
    plan.resistor = resistor(layout, stage["rs"])
    plan.mirror_tap = tap(layout, "ptap1", TAP, max(TAP, plan.mirror_dummy.height))
    plan.mirror_fingers = mirror["ng"]
    plan.units = stage["reference_units"]
    plan.rs_width = stage["rs"]["w"]
    plan.rs_length = stage["rs"]["l"]
    return plan


def vertical_plan(plan):
    # reference row on the bottom ring, its well tie above
    plan.reference_top = REFERENCE_Y + max(plan.reference.height, plan.switch.height)
    plan.reference_tap_y = plan.reference_top + TAP_GAP
    plan.reference_well_top = plan.reference_tap_y + TAP + TAP_ENCLOSURE

    # pair above the resistors and the reference well's nBuLay
    resistor_top = RESISTOR_BOTTOM + plan.rs_length + RESISTOR_HEAD
    well_bottom = max(resistor_top + RESISTOR_CLEAR, plan.reference_well_top + NBULAY_SPACE)
    plan.pair_y = snap(well_bottom + TIE_DROP + TAP + TAP_ENCLOSURE)
    plan.pair_top = plan.pair_y + plan.pair_dummy.height
    plan.pair_tie_y = plan.pair_y - TIE_DROP - TAP

    # source tracks under the pair, the tail track on its tie
    plan.lower = {
        "S2": Track(plan.pair_y - 0.45),
        "S1": Track(plan.pair_y - 0.45 - TRACK_PITCH),
        "TAIL": Track(plan.pair_tie_y + TAP / 2),
    }

    # channel tracks above the pair; D1M and IBOUT share the last one
    bar_top = plan.pair_y + plan.pair_dummy.height + BAR_GAP + BAR
    levels = [bar_top + 0.35 + TRACK_PITCH * k for k in range(5)]
    names = ["INN", "INP", "D1", "VFF", "D1M"]
    plan.upper = {name: Track(y) for name, y in zip(names, levels)}
    plan.upper["IBOUT"] = Track(levels[-1])

    # top row above its gate bars, its ties and the ring above
    plan.top_y = snap(levels[-1] + 1.10)
    nmos_top = plan.top_y + max(plan.mirror_dummy.height, plan.replica.height, plan.mirror_tap.height)
    plan.pmos_top = plan.top_y + max(plan.bias.height, plan.source.height)
    plan.source_tap_y = plan.pmos_top + TAP_GAP
    plan.source_well_top = plan.source_tap_y + TAP + TAP_ENCLOSURE
    plan.ring_y = snap(max(nmos_top + PTAP_GAP, plan.source_well_top + 0.40))
    plan.height = snap(plan.ring_y + RING + EDGE)


# ---------------------------------------------------------------------------
# Pair
# ---------------------------------------------------------------------------

def draw_pair(draw, plan):
    # dummy, A, B, A, dummy, evenly spaced
    items = [
        (plan.pair_dummy, EDGE + RING + RING_GAP), (plan.half_big, DEVICE_GAP), (plan.pair_full, DEVICE_GAP),
        (plan.half_small, DEVICE_GAP), (plan.pair_dummy, DEVICE_GAP),
    ]
    dummy_left, a_left, b_block, a_right, dummy_right = row(draw, items, 0, plan.pair_y)
    plan.centre = b_block.centre
    plan.b_block, plan.a_left = b_block, a_left
    plan.pair_left, plan.pair_right = dummy_left.left, dummy_right.right
    lower, upper = plan.lower, plan.upper

    # well down to the tie, one implant over the row
    draw.box("NWell", dummy_left.left - WELL_ENCLOSURE, plan.pair_tie_y - TAP_ENCLOSURE,
             dummy_right.right + WELL_ENCLOSURE, plan.pair_top + WELL_ENCLOSURE)
    draw.box("pSD", dummy_left.left - 0.18, plan.pair_y - 0.30, dummy_right.right + 0.18, plan.pair_top + 0.30)

    # gates on a bar above, sources down, drains up
    for block, net, source_net, drain_net in [
        (a_left, "INP", "S1", "D1"), (b_block, "INN", "S2", "VFF"), (a_right, "INP", "S1", "D1"),
    ]:
        pads = outer(sources(block))
        y = gate_bar(draw, block, False, pads)
        for x in pads:
            draw.vertical("Metal1", x, y, upper[net].y, PAD)
            upper[net].land(x, PAD)
        for x in sources(block):
            draw.vertical("Metal1", x, lower[source_net].y, block.bottom + 0.01, STRIP)
            lower[source_net].land(x)
        for x in drains(block):
            draw.vertical("Metal1", x, block.top - 0.01, upper[drain_net].y, STRIP)
            upper[drain_net].land(x)

    # inputs leave on the left, the INN exit left of the INP one
    plan.exits = {"INN": dummy_left.left - 0.45, "INP": dummy_left.centre}
    for net, x in plan.exits.items():
        upper[net].reach(x)

    # dummies: gate, source and drain on the tail track
    for dummy, strip in [(dummy_left, 0), (dummy_right, -1)]:
        y = gate_bar(draw, dummy, False, [dummy.strips[strip]])
        for x in dummy.strips:
            draw.vertical("Metal1", x, lower["TAIL"].y, dummy.top - 0.01, STRIP)
            lower["TAIL"].land(x)
        draw.vertical("Metal1", dummy.strips[strip], dummy.top - 0.01, y, STRIP)


def draw_pair_tie(draw, plan, risers):
    # The well tie under the pair, cut where the resistor risers pass. The
    # deck adds buried layer 1 um inside a large n-well, and a short piece
    # whose own nBuLay ends near that edge leaves a sliver under 1 um (NBL.a).
    left, right = min(risers) - RISER_CLEAR, max(risers) + RISER_CLEAR
    pieces = [(plan.pair_left, left), (right, plan.pair_right)]
    pieces = [(start, end) for start, end in pieces if end - start >= TIE_PIECE]
    if not pieces:
        fail("cm_adjust_core: the pair is too narrow for its well tie beside the resistor risers")
    tail = plan.lower["TAIL"]
    for start, end in pieces:
        tap(draw.layout, "ntap1", end - start, TAP).place(draw, start, plan.pair_tie_y)
        for x in (start + 0.40, end - 0.40):
            tail.land(x, PAD)


# ---------------------------------------------------------------------------
# Resistors
# ---------------------------------------------------------------------------

def draw_resistors(draw, plan):
    # dummy, R1, R2, dummy; R2 rises to S2 over a B drain, clear of B's sources
    width = plan.rs_width
    pitch = width + RESISTOR_SPACE
    r2_x = min(drains(plan.b_block), key=lambda x: abs(x - plan.centre - pitch / 2))
    placed = [plan.resistor.place(draw, r2_x + (k - 2) * pitch - width / 2, RESISTOR_BOTTOM) for k in range(4)]
    heads = [sorted(body.metal, key=lambda box: box[1]) for body in placed]
    dummy_left, r1, r2, dummy_right = placed
    plan.r1_terminals = [[round(v, 4) for v in box] for box in heads[1]]
    plan.resistors_right = dummy_right.right
    draw_pair_tie(draw, plan, [r1.centre, r2.centre])

    # tail bar under R1 and R2, down to the pin and up to the tail track
    bar = Track((heads[1][0][1] + heads[1][0][3]) / 2)
    for body in (r1, r2):
        bar.land(body.centre, PAD)
    bar.draw(draw)
    tail_x = (r1.centre + r2.centre) / 2
    draw.vertical("Metal2", tail_x, 0, plan.lower["TAIL"].y, TRACK)
    plan.lower["TAIL"].reach(tail_x)
    draw.port("TAIL", "Metal2", tail_x - TRACK / 2, 0, tail_x + TRACK / 2, PIN_LENGTH)

    # risers from the top heads to the source tracks
    for body, head, net in [(r1, heads[1], "S1"), (r2, heads[2], "S2")]:
        draw.vertical("Metal1", body.centre, head[1][1], plan.lower[net].y, PAD)
        plan.lower[net].land(body.centre, PAD)

    # dummies: both heads on the substrate ring beside them
    for body, head, side in [(dummy_left, heads[0], -1), (dummy_right, heads[3], 1)]:
        x = body.centre + side * (width / 2 + 0.60)
        draw.vertical("Metal1", x, RING_TOP, head[1][3], PAD)
        for box in head:
            draw.box("Metal1", x, box[1], body.centre, box[3])


# ---------------------------------------------------------------------------
# Reference units
# ---------------------------------------------------------------------------

def draw_references(draw, plan):
    # unit k: source then switch, all alike, right of the resistors
    items = []
    for k in range(plan.units):
        items += [(plan.reference, UNIT_GAP if k else REFERENCE_GAP), (plan.switch, DEVICE_GAP)]
    placed = row(draw, items, plan.resistors_right, REFERENCE_Y)
    join_y = snap(REFERENCE_Y + min(plan.reference.height, plan.switch.height) / 2)
    ibdac = Track(REFERENCE_Y - BAR_GAP - BAR / 2)

    for source, switch in zip(placed[0::2], placed[1::2]):
        pads = outer(sources(source))
        gate_bar(draw, source, True, pads)
        for x in pads:
            ibdac.land(x, PAD)
        for x in sources(source):
            draw.vertical("Metal1", x, source.top - 0.01, plan.reference_tap_y + 0.5, STRIP)

        # switch gate on the substrate ring, drain to IBDAC
        switch_pads = outer(sources(switch))
        gate_bar(draw, switch, True, switch_pads)
        for x in switch_pads:
            draw.vertical("Metal1", x, RING_TOP, ibdac.y, PAD)
        for x in drains(switch):
            draw.vertical("Metal1", x, ibdac.y, switch.bottom + 0.01, STRIP)
            ibdac.land(x)

        # REFk joins the source drains and the switch sources on Metal2
        join = Track(join_y)
        for x in drains(source):
            join.land(x, pad_width(plan.reference.height))
        for x in sources(switch):
            join.land(x, pad_width(plan.switch.height))
        join.draw(draw)

    # IBDAC leaves on Metal3 to the left edge
    ibdac_left = min(x for x, _ in ibdac.landings) - TRACK_PITCH
    ibdac.reach(ibdac_left)
    ibdac.draw(draw)
    draw.via2(ibdac_left, ibdac.y)
    draw.box("Metal3", 0, ibdac.y - TRACK / 2, ibdac_left + 0.10, ibdac.y + TRACK / 2)
    draw.port("IBDAC", "Metal3", 0, ibdac.y - TRACK / 2, PIN_LENGTH, ibdac.y + TRACK / 2)

    # well, implant and well tie
    left, right = placed[0].left, placed[-1].right
    tie = tap(draw.layout, "ntap1", right - left, TAP).place(draw, left, plan.reference_tap_y)
    draw.box("NWell", left - WELL_ENCLOSURE, REFERENCE_Y - WELL_ENCLOSURE, right + WELL_ENCLOSURE,
             plan.reference_well_top)
    draw.box("pSD", left - 0.18, REFERENCE_Y - 0.30, right + 0.18, plan.reference_top + 0.30)
    plan.reference_tie = tie
    plan.reference_right = right


# ---------------------------------------------------------------------------
# Top row: mirror, replica and output source
# ---------------------------------------------------------------------------

def draw_top(draw, plan):
    # ptap, dummy, M3/M4, dummy, ptap, replica, bias, source
    mirror_width = plan.mirror_row.width + 2 * (DEVICE_GAP + plan.mirror_dummy.width + PTAP_GAP + TAP)
    items = [
        (plan.mirror_tap, 0), (plan.mirror_dummy, PTAP_GAP), (plan.mirror_row, DEVICE_GAP),
        (plan.mirror_dummy, DEVICE_GAP), (plan.mirror_tap, PTAP_GAP), (plan.replica, PTAP_GAP),
        (plan.bias, WELL_GAP), (plan.source, DEVICE_GAP),
    ]
    # centred over the pair, but right of the input exits
    start = max(plan.centre - mirror_width / 2, plan.exits["INP"] + 0.50)
    placed = row(draw, items, snap(start), plan.top_y)
    tap_left, dummy_left, mirror, dummy_right, tap_right, replica, bias, source = placed
    upper = plan.upper
    ring_metal = plan.ring_y + 0.10

    # mirror: sources up to the ring, gates and drains down to the channel
    count = plan.mirror_fingers
    if count % 2 == 0:
        mirror_sources, mirror_drain_strips = mirror.strips[0::2], mirror.strips[1::2]
    else:
        mirror_sources, mirror_drain_strips = mirror.strips[1::2], mirror.strips[0::2]
    pads = outer(mirror_sources)
    y = gate_bar(draw, mirror, True, pads)
    for x in pads:
        draw.vertical("Metal1", x, upper["D1M"].y, y, PAD)
        upper["D1M"].land(x, PAD)
    for x in mirror_sources:
        draw.vertical("Metal1", x, mirror.top - 0.01, ring_metal, STRIP)
    for x, device in zip(mirror_drain_strips, mirror_drains(count)):
        net = "D1M" if device == "A" else "VFF"
        draw.vertical("Metal1", x, upper[net].y, mirror.bottom + 0.01, STRIP)
        upper[net].land(x)

    # mirror dummies and ties on VSS
    for dummy, strip in [(dummy_left, 0), (dummy_right, -1)]:
        y = gate_bar(draw, dummy, True, [dummy.strips[strip]])
        for x in dummy.strips:
            draw.vertical("Metal1", x, dummy.bottom + 0.01, ring_metal, STRIP)
        draw.vertical("Metal1", dummy.strips[strip], y, dummy.bottom + 0.01, STRIP)
    for tie in (tap_left, tap_right):
        draw.vertical("Metal1", tie.centre, tie.bottom + 0.5, ring_metal, RING_METAL)

    # replica: diode on VFF
    pads = outer(sources(replica))
    y = gate_bar(draw, replica, True, pads)
    for x in pads:
        draw.vertical("Metal1", x, upper["VFF"].y, y, PAD)
        upper["VFF"].land(x, PAD)
    for x in sources(replica):
        draw.vertical("Metal1", x, replica.top - 0.01, ring_metal, STRIP)
    for x in drains(replica):
        draw.vertical("Metal1", x, upper["VFF"].y, replica.bottom + 0.01, STRIP)
        upper["VFF"].land(x)

    # bias diode and source on IBOUT, sources up to the well tie
    for device, drain_net in [(bias, "IBOUT"), (source, "VFF")]:
        pads = outer(sources(device))
        y = gate_bar(draw, device, True, pads)
        for x in pads:
            draw.vertical("Metal1", x, upper["IBOUT"].y, y, PAD)
            upper["IBOUT"].land(x, PAD)
        for x in sources(device):
            draw.vertical("Metal1", x, device.top - 0.01, plan.source_tap_y + 0.5, STRIP)
        for x in drains(device):
            draw.vertical("Metal1", x, upper[drain_net].y, device.bottom + 0.01, STRIP)
            upper[drain_net].land(x)

    tie = tap(draw.layout, "ntap1", source.right - bias.left, TAP).place(draw, bias.left, plan.source_tap_y)
    draw.box("NWell", bias.left - WELL_ENCLOSURE, plan.top_y - WELL_ENCLOSURE, source.right + WELL_ENCLOSURE,
             plan.source_well_top)
    draw.box("pSD", bias.left - 0.18, plan.top_y - 0.30, source.right + 0.18, plan.pmos_top + 0.30)
    plan.source_tie = tie
    plan.source_right = source.right
    plan.pins_x = {"VFF": replica.centre, "IBOUT": bias.centre}


# ---------------------------------------------------------------------------
# Channel, supplies, ring and pins
# ---------------------------------------------------------------------------

def draw_channel(draw, plan):
    upper = plan.upper

    # D1 climbs on Metal1 over a source of the left A half, as far as
    # possible from the strips that cross the VFF track
    crossing = [x for x, _ in upper["VFF"].landings + upper["IBOUT"].landings]
    link = max(sources(plan.a_left), key=lambda x: min(abs(x - other) for other in crossing))
    if min(abs(link - other) for other in crossing) < MERGE:
        fail("cm_adjust_core: no room for the D1 link beside the VFF strips")
    draw.vertical("Metal1", link, upper["D1"].y, upper["D1M"].y, STRIP)
    upper["D1"].land(link)
    upper["D1M"].land(link)

    spans = {name: track.draw(draw) for name, track in list(plan.lower.items()) + list(upper.items())}
    if spans["D1M"][1] + 0.25 > spans["IBOUT"][0]:
        fail("cm_adjust_core: the D1M and IBOUT tracks overlap")
    vff_x = plan.pins_x["VFF"]
    if not (spans["D1M"][1] + 0.25 < vff_x - TRACK / 2 and vff_x + TRACK / 2 + 0.25 < spans["IBOUT"][0]):
        fail("cm_adjust_core: the VFF pin has no room between the D1M and IBOUT tracks")

    # top pins
    pins = dict(plan.exits)
    pins.update(plan.pins_x)
    for net, x in pins.items():
        draw.vertical("Metal2", x, upper[net].y, plan.height, TRACK)
        draw.port(net, "Metal2", x - TRACK / 2, plan.height - PIN_LENGTH, x + TRACK / 2, plan.height)


def draw_supplies(draw, plan):
    # VDD trunk right of everything, fed by both well ties
    trunk = snap(max(plan.pair_right + 0.50, plan.reference_right + 0.60, plan.source_right + 0.60))
    top = plan.source_tap_y + TAP / 2
    draw.vertical("Metal2", trunk, 0, top + VIA_PAD_LENGTH / 2, TRUNK)
    for tie in (plan.reference_tie, plan.source_tie):
        y = tie.bottom + TAP / 2
        draw.box("Metal1", tie.right - 0.50, y - 0.30, trunk + 0.15, y + 0.30)
        draw.via1(trunk, y, PAD)
    draw.port("VDD", "Metal2", trunk - TRUNK / 2, 0, trunk + TRUNK / 2, PIN_LENGTH)

    # substrate ring on the cell edge
    width = snap(max(trunk + 0.55, plan.pair_right + RING_GAP) + RING + EDGE)
    height = plan.height
    inner = height - 2 * EDGE - 2 * RING
    for x, y, across, up in [
        (EDGE, EDGE, width - 2 * EDGE, RING), (EDGE, plan.ring_y, width - 2 * EDGE, RING),
        (EDGE, EDGE + RING, RING, inner), (width - EDGE - RING, EDGE + RING, RING, inner),
    ]:
        tap(draw.layout, "ptap1", across, up).place(draw, x, y)
    margin = (RING - RING_METAL) / 2
    draw.box("Metal1", EDGE + margin, EDGE + margin, width - EDGE - margin, EDGE + RING - margin)
    draw.box("Metal1", EDGE + margin, plan.ring_y + margin, width - EDGE - margin, plan.ring_y + RING - margin)
    draw.box("Metal1", EDGE + margin, EDGE + margin, EDGE + RING - margin, plan.ring_y + RING - margin)
    draw.box("Metal1", width - EDGE - RING + margin, EDGE + margin, width - EDGE - margin, plan.ring_y + RING - margin)

    # VSS pin on the ring, 2 um clear of the VDD pin
    x = snap(trunk - TRUNK / 2 - 2.50)
    for via_x in (x - 0.25, x + 0.25):
        draw.via1(via_x, EDGE + RING / 2, PAD)
    draw.box("Metal2", x - 0.45, 0, x + 0.45, EDGE + RING)
    draw.port("VSS", "Metal2", x - 0.45, 0, x + 0.45, EDGE + RING)
    draw.box("prBoundary", 0, 0, width, height)
    return width, height


def build(layout, stage, unit):
    cell = layout.create_cell("cm_adjust_core")
    draw = Drawing(layout, cell)
    plan = make_devices(layout, stage, unit)
    vertical_plan(plan)
    draw_pair(draw, plan)
    draw_resistors(draw, plan)
    draw_references(draw, plan)
    draw_top(draw, plan)
    draw_channel(draw, plan)
    width, height = draw_supplies(draw, plan)
    if cell.bbox() != pya.Box(0, 0, um(width), um(height)):
        fail(f"cm_adjust_core: drawing {cell.bbox()} leaves the cell outline 0,0 to {width},{height}")
    return {
        "width": round(width, 4),
        "height": round(height, 4),
        "pins": draw.pins,
        "r1_terminals": plan.r1_terminals,
    }


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

with open(sizes) as handle:
    design = json.load(handle)

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
result = build(layout, design["cm_adjust"], design["dac_unit"])

os.makedirs(out, exist_ok=True)
layout.write(os.path.join(out, "cm_adjust_core.gds"))
with open(os.path.join(out, "cm_adjust_core.json"), "w") as handle:
    json.dump(result, handle, indent=2)
    handle.write("\n")
print(f"cm_adjust_core: {result['width']:.3f} x {result['height']:.3f} um")
