# ============================================================================
# family_h.py  detect variants of the always-on netlist
# ============================================================================
#
# python3 studies/detect/family_h.py
#
# Writes build/detect_study/netlists/NAME.spice, each a copy of
# netlist/detect.spice (the always-on sensors, h1) with the changes named in
# VARIANTS applied in order (doc/detect.rst, Section 10.4).

import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
from variants import sub, flying, sample_gates, series_gates, pair_width, write  # noqa: E402
from family_a import symmetric_plates, vrst_early, plate_gates  # noqa: E402



def vrst_side(width, fingers):
    # the VRST PMOS of the reference plates width um wide
    return lambda text: sub(r"^(XMRAP_\w+ .*) w=4u l=0.13u ng=2", rf"\1 w={width}u l=0.13u ng={fingers}", text)


def signal_gates(n_width, p_width):
    # the INP and INN side of the symmetric signal plates
    return pair_width(r"XMRBN_[PN]", r"XMRBP_[PN]", n_width, p_width)


def reference_gates(n_width, p_width):
    # the VREF side of the reference plates
    return pair_width(r"XMRBN_R[PN]", r"XMRBP_R[PN]", n_width, p_width)


def vrst_gates(width):
    # the VRST PMOS of every plate
    return lambda text: sub(r"^(XMRAP_\w+ .*) w=\S+ l=0.13u ng=\d+", rf"\1 w={width}u l=0.13u ng={max(1, width // 2)}", text)


VARIANTS = {
    "h1w":  [vrst_side(16, 8)],
    "h1cf": [flying(4.5), sample_gates(4, 8)],
    "h2":   [symmetric_plates, vrst_early, plate_gates(6, 12)],
    "h2b":  [symmetric_plates, vrst_early],
    "h3a":  [series_gates(24, 48), vrst_early, plate_gates(6, 12)],
    "h3b":  [series_gates(12, 24), vrst_early, plate_gates(6, 12)],
    "h2e":  [symmetric_plates, vrst_early, signal_gates(12, 24), reference_gates(6, 12), vrst_gates(12)],
    "h2f":  [symmetric_plates, vrst_early, signal_gates(12, 24), reference_gates(2, 4), vrst_gates(4)],
    "h2g":  [symmetric_plates, vrst_early, signal_gates(6, 12), reference_gates(2, 4), vrst_gates(4)],
}


def main():
    write(VARIANTS, open(os.path.join(HERE, "..", "..", "netlist", "detect.spice")).read(), sys.argv[1:])


if __name__ == "__main__":
    main()
