import os
import sys

kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2")
python = os.path.join(kit, "libs.tech", "klayout", "python")
sys.path[:0] = [python, os.path.join(python, "pycell4klayout-api", "source", "python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library


def value(word):
    try:
        return int(word)
    except ValueError:
        return word


if len(sys.argv) < 4:
    sys.exit("usage: pcell.py OUT.gds CELL DEVICE [KEY=VALUE ...]  (DEVICE kit:NAME takes a fixed cell)")
target, name, device, *pairs = sys.argv[1:]
parameters = {key: value(word) for key, word in (pair.split("=", 1) for pair in pairs)}
layout = db.Layout()
layout.dbu = 0.001

# DEVICE
if device.startswith("kit:"):
    library = db.Layout()
    library.read(os.path.join(kit, "libs.ref", "sg13g2_pr", "gds", "sg13g2_pr.gds"))
    source = library.cell(device[4:])
    if source is None:
        sys.exit(f"pcell.py: sg13g2_pr.gds has no cell {device[4:]}")
    variant = layout.create_cell(device[4:])
    variant.copy_tree(source)
else:
    variant = layout.create_cell(device, "SG13_dev", parameters)
    if variant is None:
        sys.exit(f"pcell.py: the kit has no PCell {device}")

# Each size becomes one flat cell of its own name, so that cells read from
# different files never meet under one name in Magic.
cell = layout.create_cell(name)
cell.insert(db.CellInstArray(variant.cell_index(), db.Trans()))
cell.flatten(-1, True)
if cell.bbox().empty():
    sys.exit(f"pcell.py: {device} {' '.join(pairs)} drew nothing")
layout.write(target)
