"""Wide-line spacing of Metal1 to Metal5 in a GDS: M1.e, M1.f, Mn.e, Mn.f.

Usage: $PYTHON_EXE layout/spacing.py GDS

The kit's deck (SG13G2 layout rules, sections 5.16 and 5.17) checks these
rules as a separation between a metal and its part wider than the rule's
width, and the part's own coincident edges shield each gap: it reports no
M1.e marker for two 0.7 um Metal1 lines 0.2 um apart along 1.555 um. This
check runs the same separation unshielded and keeps each gap with no metal in
it, so a third shape still shields. Rule values come from the deck's own table
in $PDK_ROOT.

Prints a line a rule, and one a marker; exits 1 on any marker or error.
"""
import json
import os
import sys

import klayout.db as db

from wires import WireError, read_layout

RULES_JSON = "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
METALS = [("M1", "M1", 8), ("M2", "Mn", 10), ("M3", "Mn", 30), ("M4", "Mn", 50), ("M5", "Mn", 67)]


def fail(message):
    print(f"spacing: {message}", file=sys.stderr)
    sys.exit(1)


def markers(metal, width, space, run):
    """Edge pairs closer than space, run longer than run, on a part wider than width (dbu)."""
    wide = metal.sized(-width // 2).sized(width // 2)
    pairs = metal.separation_check(wide, space, False, db.Metrics.Projection, None, run + 1, None, False)
    found = {}
    for pair in pairs.each():
        gap = db.Region(pair.polygon(0))
        if (gap & metal).area() == 0:
            found[str(pair.bbox())] = pair.bbox()
    return [found[key] for key in sorted(found)]


def main():
    if len(sys.argv) != 2:
        fail("usage: spacing.py GDS")
    gds = sys.argv[1]
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        fail("PDK_ROOT is not set")
    with open(os.path.join(kit, RULES_JSON)) as handle:
        rules = json.load(handle)["drc_rules"]

    try:
        layout, top = read_layout(gds)
    except WireError as error:
        fail(str(error))
    dbu = layout.dbu
    metals = {}
    for name, key, number in METALS:
        metals[name] = db.Region(top.begin_shapes_rec(layout.layer(number, 0)))
        metals[name].merge()
    if all(metal.is_empty() for metal in metals.values()):
        fail(f"{gds} has no shape on Metal1 to Metal5")

    total = 0
    for name, key, number in METALS:
        metal = metals[name]
        for rule in ("e", "f"):
            space, width, run = (rules[f"{key}_{rule}{suffix}"] for suffix in ("", "_w", "_cr"))
            found = markers(metal, round(width / dbu), round(space / dbu), round(run / dbu))
            print(f"{top.name}/{name}.{rule}: {len(found)} (space {space} um beside a line over "
                  f"{width} um wide along more than {run} um)")
            for box in found:
                centre = box.center()
                print(f"  at ({centre.x * dbu:.3f}, {centre.y * dbu:.3f}), gap {box.width() * dbu:.3f} x {box.height() * dbu:.3f} um")
            total += len(found)
    if total:
        fail(f"{total} markers in {gds}")
    print(f"spacing: no marker in {gds}")


main()
