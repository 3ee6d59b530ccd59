# ============================================================================
# drawing.py  Shared layout helpers of the cell scripts
# ============================================================================

import math
import sys

import pya

# ---------------------------------------------------------------------------
# Layers and rules (um)
# ---------------------------------------------------------------------------

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "NWell": (31, 0), "PolyRes": (128, 0), "prBoundary": (189, 4),
}

CONT           = 0.16
VIA            = 0.19
STRIP          = 0.16
VIA_PAD        = 0.21
VIA_PAD_LENGTH = 0.29
METAL1_AREA    = 0.09


def fail(message):
    # SystemExit under klayout -zz ends with exit 0 and no message
    sys.stderr.write(message + "\n")
    sys.exit(1)


def snap(value):
    return round(value / 0.005) * 0.005


def um(value):
    return int(round(value * 1000))


def pad_width(finger):
    # A via on a short source or drain strip leaves less Metal1 than M1.d
    # asks for, so the landing pad widens to make up the area.
    missing = METAL1_AREA - STRIP * finger - (VIA_PAD - STRIP) * VIA_PAD_LENGTH
    if missing <= 0:
        return VIA_PAD
    return math.ceil(round((VIA_PAD + missing / VIA_PAD_LENGTH) * 100, 6)) / 100


def pcell(layout, name, params):
    cell = layout.create_cell(name, "SG13_dev", params)
    if cell is None:
        fail(f"PCell {name} not found; is KLAYOUT_PATH the kit's klayout folder?")
    return cell


# ---------------------------------------------------------------------------
# Drawing
# ---------------------------------------------------------------------------

class Drawing:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.index = {name: layout.layer(*spec) for name, spec in LAYERS.items()}

    def box(self, layer, x1, y1, x2, y2):
        self.cell.shapes(self.index[layer]).insert(
            pya.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2))))

    def centred(self, layer, x, y, width, height):
        self.box(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def via1(self, x, y, pad=VIA_PAD):
        # Metal1 and Metal2 overlap the via by 0.05 along y and by 0.01 and
        # 0.005 across it.
        self.centred("Via1", x, y, VIA, VIA)
        self.centred("Metal1", x, y, pad, VIA_PAD_LENGTH)
        self.centred("Metal2", x, y, 0.20, VIA_PAD_LENGTH)

    def via2(self, x, y):
        self.centred("Via2", x, y, VIA, VIA)
        self.centred("Metal2", x, y, 0.20, VIA_PAD_LENGTH)
        self.centred("Metal3", x, y, 0.20, VIA_PAD_LENGTH)
