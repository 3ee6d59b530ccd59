# ============================================================================
# dac_unit.py  DAC unit current source and dummy cells
# ============================================================================
#
# klayout -zz -r cells/dac_unit.py -rd sizes=build/horim/sizes.json -rd out=build/gds
#
# Writes dac_unit.gds (cells dac_unit and dac_dummy) and dac_unit.json, the
# pitch and track grid that `horim tile` reads. The sizes come from HORIM's
# sizes.json, or from a TOML file with [source] and [switch] (size cases).

import json
import os
import sys
import tomllib

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from drawing import CONT, LAYERS, Drawing, fail, pad_width, pcell, snap, um

# ---------------------------------------------------------------------------
# Rules (um)
# ---------------------------------------------------------------------------

POLY_CONT_ENCLOSURE = 0.07
TIE = 0.40
TIE_METAL = 0.36
NOTCH = 0.45
TIE_REACH = 10.0
TRACK_WIDTH = 0.30
TRACK_PITCH = 0.55
COLUMN_WIDTH = 0.30
TRACKS = ["VDD", "VB", "VSS", "SWN0", "SWN1", "SWN2", "SWN3", "SWN4", "SWN5"]


# ---------------------------------------------------------------------------
# Drawing helpers
# ---------------------------------------------------------------------------

def strips(layout, cell):
    # Source and drain strips of a MOS PCell, left to right, as (x centre, y1, y2).
    metal = pya.Region(cell.begin_shapes_rec(layout.layer(*LAYERS["Metal1"]))).merged()
    found = []
    for polygon in metal.each():
        box = polygon.bbox()
        found.append(((box.left + box.right) / 2000, box.bottom / 1000, box.top / 1000))
    return sorted(found)


def gates(layout, cell):
    poly = pya.Region(cell.begin_shapes_rec(layout.layer(*LAYERS["GatPoly"]))).merged()
    return sorted((p.bbox().left / 1000, p.bbox().right / 1000, p.bbox().bottom / 1000,
                   p.bbox().top / 1000) for p in poly.each())


def device_params(section):
    return {"w": f"{section['w']:.3f}u", "l": f"{section['l']:.3f}u", "ng": str(section["ng"])}


def well_ties(left, source_sides, tap_x):
    # The tie beside the switch is too far from the first fingers of a wide
    # source, so more ties sit on source strips (VDD already), each at most
    # TIE_REACH from the last.
    ties = []
    reached = left
    while reached < tap_x - TIE_REACH:
        x = max(side for side in source_sides if side <= reached + TIE_REACH)
        if x + TIE_REACH <= reached:
            fail("dac_unit: source strips too far apart for well ties")
        ties.append(x)
        reached = x + TIE_REACH
    return ties


# ---------------------------------------------------------------------------
# Unit cell
# ---------------------------------------------------------------------------

def build(layout, name, design, dummy):
    cell = layout.create_cell(name)
    draw = Drawing(layout, cell)

    source = pcell(layout, "pmos", device_params(design["source"]))
    switch = pcell(layout, "pmos", device_params(design["switch"]))
    if min(design[part]["w"] / design[part]["ng"] for part in ("source", "switch")) < 0.3:
        fail("dac_unit: finger width below 0.3 um")

    # device row
    y_device = 0.80
    x_source = 0.70
    source_strips = strips(layout, source)
    source_gates = gates(layout, source)
    source_right = max(s[0] for s in source_strips) + 0.08 + 0.07
    x_switch = snap(x_source + source_right + 0.60)
    switch_strips = strips(layout, switch)
    switch_gates = gates(layout, switch)

    # the PCell rounds an uneven W/ng onto its grid, so heights come from it
    source_finger = source_strips[0][2] - source_strips[0][1]
    switch_finger = switch_strips[0][2] - switch_strips[0][1]
    source_pad = pad_width(source_finger)
    switch_pad = pad_width(switch_finger)

    cell.insert(pya.CellInstArray(source.cell_index(), pya.Trans(um(x_source), um(y_device))))
    cell.insert(pya.CellInstArray(switch.cell_index(), pya.Trans(um(x_switch), um(y_device))))

    source_x = [x_source + s[0] for s in source_strips]
    switch_x = [x_switch + s[0] for s in switch_strips]
    source_sides, source_drains = source_x[0::2], source_x[1::2]

    # source gate bar and contact below the fingers
    first_gate = x_source + source_gates[0][0]
    last_gate = x_source + source_gates[-1][1]
    bar_top = y_device - 0.18
    bar_bottom = bar_top - 0.38
    draw.box("GatPoly", first_gate, bar_bottom, max(last_gate, first_gate + 0.30), bar_top)
    gate_contact_x = first_gate + POLY_CONT_ENCLOSURE + CONT / 2
    gate_contact_y = (bar_top + bar_bottom) / 2
    draw.centred("Cont", gate_contact_x, gate_contact_y, CONT, CONT)
    draw.box("Metal1", 0.25, gate_contact_y - 0.13, gate_contact_x + 0.13, gate_contact_y + 0.13)

    # switch gate contact above its finger
    switch_gate_x = x_switch + (switch_gates[0][0] + switch_gates[0][1]) / 2
    pad_bottom = y_device + switch_finger + 0.23
    switch_contact_y = pad_bottom + 0.15
    draw.box("GatPoly", x_switch + switch_gates[0][0], y_device + switch_finger,
             x_switch + switch_gates[0][1], pad_bottom)
    draw.centred("GatPoly", switch_gate_x, switch_contact_y, 0.30, 0.30)
    draw.centred("Cont", switch_gate_x, switch_contact_y, CONT, CONT)
    draw.centred("Metal1", switch_gate_x, switch_contact_y, 0.26, 0.26)

    # track grid above the devices
    join_y = snap(y_device + min(source_finger, switch_finger) / 2)
    stub_top = join_y + 0.60
    device_top = max(y_device + source_finger, switch_contact_y + 0.13, stub_top)
    first_track = snap(device_top + 0.40 + TRACK_WIDTH / 2)
    track_y = {name: first_track + index * TRACK_PITCH for index, name in enumerate(TRACKS)}
    height = snap(track_y[TRACKS[-1]] + TRACK_WIDTH / 2 + 0.30)
    out_x = switch_x[-1]
    tap_x = snap(out_x + COLUMN_WIDTH / 2 + 0.60)
    width = snap(tap_x + 0.20 + 0.40)

    for y in track_y.values():
        draw.box("Metal2", 0, y - TRACK_WIDTH / 2, width, y + TRACK_WIDTH / 2)

    # source strips to VDD
    for x in source_sides:
        draw.box("Metal1", x - 0.08, y_device + source_finger - 0.01, x + 0.08, track_y["VDD"])
        draw.via1(x, track_y["VDD"])

    # source gate line
    gate_line_x = 0.355
    gate_track = "VDD" if dummy else "VB"
    draw.box("Metal1", gate_line_x - 0.105, gate_contact_y - 0.13, gate_line_x + 0.105, track_y[gate_track] + 0.145)
    draw.via1(gate_line_x, track_y[gate_track])

    # source drains to the switch source on Metal2
    join_right = switch_x[-1] if dummy else switch_x[0]
    for x in source_drains:
        draw.via1(x, join_y, source_pad)
    for x in [switch_x[0], switch_x[-1]] if dummy else [switch_x[0]]:
        draw.via1(x, join_y, switch_pad)
    draw.box("Metal2", source_drains[0] - 0.10, join_y - 0.145, join_right + 0.10, join_y + 0.145)

    # switch gate line, through the selector tracks
    gate_top = "VDD" if dummy else TRACKS[-1]
    draw.box("Metal1", switch_gate_x - 0.105, switch_contact_y, switch_gate_x + 0.105, track_y[gate_top] + 0.145)

    if dummy:
        for x in source_drains:
            draw.box("Metal1", x - 0.08, y_device + source_finger - 0.01, x + 0.08, track_y["VDD"])
            draw.via1(x, track_y["VDD"])
        draw.via1(switch_gate_x, track_y["VDD"])
    else:
        # switch drain to the output column
        draw.via1(out_x, join_y, switch_pad)
        draw.box("Metal2", out_x - 0.145, join_y - 0.145, out_x + 0.145, stub_top)
        draw.via2(out_x, join_y + 0.35)
        draw.centred("Metal3", out_x, join_y + 0.35, COLUMN_WIDTH, 0.60)

    # well ties under the VDD track, so that every unit has one (LU.a)
    ties = well_ties(x_source, source_sides, tap_x)
    for x in ties + [tap_x]:
        draw.centred("Activ", x, track_y["VDD"], TIE, TIE)
        draw.centred("Cont", x, track_y["VDD"], CONT, CONT)
        draw.centred("Metal1", x, track_y["VDD"], TIE_METAL, TIE_METAL)
    draw.via1(tap_x, track_y["VDD"])

    # well and implant reach the cell edges so that units abut; the implant
    # leaves a notch around every well tie
    draw.box("NWell", 0, 0, width, height)
    implant = pya.Region(pya.Box(0, 0, um(width), um(height)))
    bottom, top = um(track_y["VDD"] - NOTCH), um(track_y["VDD"] + NOTCH)
    implant -= pya.Region(pya.Box(um(tap_x - NOTCH), bottom, um(width), top))
    for x in ties:
        implant -= pya.Region(pya.Box(um(x - NOTCH), bottom, um(x + NOTCH), top))
    cell.shapes(draw.index["pSD"]).insert(implant)
    draw.box("prBoundary", 0, 0, width, height)

    return cell, {
        "width": round(width, 4),
        "height": round(height, 4),
        "tracks": [{"name": name, "y": round(track_y[name], 4)} for name in TRACKS],
        "track_width": TRACK_WIDTH,
        "switch_gate_x": round(switch_gate_x, 4),
        "out_x": round(out_x, 4),
        "out_y": round(join_y + 0.35, 4),
        "column_width": COLUMN_WIDTH,
    }


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

with open(sizes, "rb") as handle:
    if sizes.endswith(".json"):
        targets = json.load(handle)["dac_unit"]
    else:
        targets = tomllib.load(handle)

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
unit, grid = build(layout, "dac_unit", targets, dummy=False)
dummy, dummy_grid = build(layout, "dac_dummy", targets, dummy=True)
if (grid["width"], grid["height"]) != (dummy_grid["width"], dummy_grid["height"]):
    fail("dac_unit: unit and dummy differ in size")

os.makedirs(out, exist_ok=True)
layout.write(os.path.join(out, "dac_unit.gds"))
grid.update({
    "unit": "dac_unit",
    "dummy": "dac_dummy",
    "source": targets["source"],
    "switch": targets["switch"],
})
with open(os.path.join(out, "dac_unit.json"), "w") as handle:
    json.dump(grid, handle, indent=2)
    handle.write("\n")
print(f"dac_unit: {grid['width']:.3f} x {grid['height']:.3f} um")
