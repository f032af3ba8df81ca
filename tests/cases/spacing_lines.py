"""Metal line pairs for layout/spacing.py, one GDS a case, into OUT_DIR."""
import os
import sys

import klayout.db as db

if len(sys.argv) != 2:
    sys.exit("usage: spacing_lines.py OUT_DIR")
out = sys.argv[1]
os.makedirs(out, exist_ok=True)

METAL1, METAL3, METAL5, TOPMETAL1 = 8, 30, 67, 126


def lines(name, layer, width_a, width_b, gap, run, top_cells=1):
    """Two lines side by side, width_a and width_b wide, gap apart along run (um)."""
    layout = db.Layout()
    layout.dbu = 0.001
    for index in range(top_cells):
        top = layout.create_cell(name if index == 0 else f"{name}_{index}")
        shapes = top.shapes(layout.layer(layer, 0))
        shapes.insert(db.DBox(-width_a, 0, 0, run))
        shapes.insert(db.DBox(gap, 0, gap + width_b, run))
    layout.write(os.path.join(out, f"{name}.gds"))


# METAL1, M1.e: 0.22 um beside a line over 0.3 um wide along more than 1.0 um
# The core's dummy strap and emitter strip as they stood: 0.7 um lines 0.2 um apart along 1.555 um
lines("m1_strap", METAL1, 0.7, 0.7, 0.2, 1.555)
lines("m1_at_rule", METAL1, 0.7, 0.7, 0.22, 1.555)
lines("m1_run_1um", METAL1, 0.7, 0.7, 0.2, 1.0)
lines("m1_narrow", METAL1, 0.3, 0.3, 0.2, 5.0)
lines("m1_one_wide", METAL1, 0.7, 0.16, 0.2, 5.0)

# METAL3, M3.e: 0.24 um beside a line over 0.39 um wide
lines("m3_gap", METAL3, 0.5, 0.5, 0.23, 2.0)

# METAL5, M5.f: 0.6 um beside a line over 10 um wide along more than 10 um
lines("m5_plates", METAL5, 12.0, 12.0, 0.5, 12.0)

# Two top cells: the check cannot tell which one is the layout
lines("two_tops", METAL1, 0.7, 0.7, 0.22, 1.555, top_cells=2)

# TopMetal1 alone: nothing on the metals that the check reads
lines("topmetal_only", TOPMETAL1, 2.0, 2.0, 1.7, 5.0)
