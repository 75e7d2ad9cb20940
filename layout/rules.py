# Latch-up tie distance and wide-metal spaces of a drawn block, from its GDS.
#   $PYTHON_EXE layout/rules.py LAYOUT.gds [--netlist EXTRACTED.spice] [--top CELL]

import json
import math
import os
import re
import sys

import klayout.db as db

RULE_FILE = "ihp-sg13g2/libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech_mod.json"

# Latch-up distances are searched up to this far; beyond it a tie counts as absent.
REACH_UM = 100.0
RESOLUTION_UM = 0.01

# A wide line's neighbours are looked for up to this far beyond its rule, so a
# clean layout prints the true space and not only "no violation".
SEARCH_UM = 3.0

# GDS layers (number, datatype) as in the kit's DRC deck
ACTIV = (1, 0)
PSD = (14, 0)
NSD_BLOCK = (7, 21)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METALS = [("m1", (8, 0), "M1"), ("m2", (10, 0), "Mn"), ("m3", (30, 0), "Mn"),
          ("m4", (50, 0), "Mn"), ("m5", (67, 0), "Mn"), ("tm2", (134, 0), "TM2")]


def fail(message):
    print(f"rules.py: {message}", file=sys.stderr)
    sys.exit(1)


def kit_rules():
    try:
        path = os.path.join(os.environ["PDK_ROOT"], RULE_FILE)
        with open(path) as handle:
            return json.load(handle)["drc_rules"]
    except (KeyError, OSError, ValueError) as error:
        fail(f"can't read the kit's rule values: {error}")


def arguments(argv):
    options = {"--netlist": None, "--top": None}
    rest = []
    words = iter(argv)
    for word in words:
        if word in options:
            options[word] = next(words, None)
            if options[word] is None:
                fail(f"{word} needs a value")
        else:
            rest.append(word)
    if len(rest) != 1:
        fail("usage: rules.py LAYOUT.gds [--netlist EXTRACTED.spice] [--top CELL]")
    return rest[0], options


def netlist_cells(path):
    try:
        with open(path) as handle:
            names = re.findall(r"(?im)^\.subckt\s+(\S+)", handle.read())
    except OSError as error:
        fail(f"can't read the netlist {path}: {error}")
    if not names:
        fail(f"{path} defines no subcircuit")
    return names


def read(path, top, netlist):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        fail(f"can't read {path}: {error}")
    if netlist:
        # The block is the one subcircuit of the extracted netlist that the GDS holds.
        found = [name for name in netlist_cells(netlist) if layout.has_cell(name)]
        if len(found) != 1:
            fail(f"{path} holds {len(found)} of the subcircuits of {netlist}; it must hold exactly one")
        top = found[0]
    if top is None:
        tops = layout.top_cells()
        if len(tops) != 1:
            fail(f"{path} has {len(tops)} top cells; name one with --top")
        return layout, tops[0]
    if not layout.has_cell(top):
        fail(f"{path} has no cell {top}")
    return layout, layout.cell(top)


def region(layout, cell, layer, needed):
    index = layout.find_layer(*layer)
    shapes = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index)).merged()
    if needed and shapes.is_empty():
        fail(f"layer {layer[0]}/{layer[1]} is missing or empty in {cell.name}")
    return shapes


def farthest(targets, ties, dbu, inside=None):
    """Largest distance (um) from any part of targets to the nearest tie, by bisection on the tie's growth."""
    if targets.is_empty():
        return 0.0

    def covered(distance):
        grown = ties.sized(round(distance / dbu))
        if inside is not None:
            grown &= inside
        return (targets - grown).is_empty()

    if ties.is_empty() or not covered(REACH_UM):
        return math.inf
    low, high = 0.0, REACH_UM
    while high - low > RESOLUTION_UM:
        middle = (low + high) / 2
        low, high = (low, middle) if covered(middle) else (middle, high)
    return high


def closest_wide_space(metal, width, run, limit, dbu):
    """Smallest space (um) beside metal wider than width, over a parallel run above run."""
    wide = metal.sized(-round(width / 2 / dbu)).sized(round(width / 2 / dbu))
    if wide.is_empty():
        return None
    # Unshielded, so that a line's own outline does not hide its neighbour
    pairs = metal.separation_check(wide, round(limit / dbu), min_projection=round(run / dbu) + 1, shielded=False)
    spaces = [pair.distance() * dbu for pair in pairs.each()]
    return min(spaces) if spaces else math.inf


def main(argv):
    path, options = arguments(argv)
    rules = kit_rules()
    layout, cell = read(path, options["--top"], options["--netlist"])
    dbu = layout.dbu

    # Wells, taps and diffusions as the kit's deck derives them
    activ = region(layout, cell, ACTIV, True)
    psd = region(layout, cell, PSD, True)
    nwell = region(layout, cell, NWELL, True)
    chip = db.Region(cell.bbox()).sized(round(REACH_UM / dbu))
    pwell = chip - nwell - region(layout, cell, PWELL_BLOCK, False)
    nactiv = activ - (psd + region(layout, cell, NSD_BLOCK, False))
    pactiv = activ & psd

    # Latch-up: N+ in p-well to a substrate tie (LU.b), P+ in n-well to an
    # n-well tie inside the same well (LU.a)
    nplus = farthest(nactiv & pwell, pactiv & pwell, dbu)
    pplus = farthest(pactiv & nwell, nactiv & nwell, dbu, inside=nwell)
    print(f"lu_nplus_distance_um = {min(nplus, REACH_UM):.2f}")
    print(f"lu_pplus_distance_um = {min(pplus, REACH_UM):.2f}")
    if math.inf in (nplus, pplus):
        print(f"rules.py: some diffusion has no tie within {REACH_UM} um", file=sys.stderr)
    margin = min(rules["LU_b"] - min(nplus, REACH_UM), rules["LU_a"] - min(pplus, REACH_UM))
    print(f"lu_margin_um = {margin:.2f}")

    # Wide-metal spaces: M1.e, M1.f, Mn.e, Mn.f and TM2.bR
    worst = None
    for name, layer, family in METALS:
        metal = region(layout, cell, layer, name == "m1")
        if metal.is_empty():
            continue
        keys = ["TM2_bR"] if family == "TM2" else [f"{family}_e", f"{family}_f"]
        for key in keys:
            space, width, run = rules[key], rules[f"{key}_w"], rules[f"{key}_cr"]
            found = closest_wide_space(metal, width, run, space + SEARCH_UM, dbu)
            if found is None:
                continue
            margin = min(found - space, SEARCH_UM)
            print(f"{name}_{key.split('_', 1)[1]}_space_margin_um = {margin:.3f}")
            worst = margin if worst is None else min(worst, margin)
    if worst is None:
        worst = SEARCH_UM
        print("rules.py: no wide metal on any layer", file=sys.stderr)
    print(f"wide_space_margin_um = {worst:.3f}")


if __name__ == "__main__":
    main(sys.argv[1:])
