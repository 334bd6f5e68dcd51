import argparse
import math
import os
import re
import sys
import xml.etree.ElementTree as ElementTree

import klayout.db as db

GDS_HEADER = b"\x00\x06\x00\x02"
LAYER_TABLE = ("ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

LU_B_UM = 20.0
CIRCLE_POINTS = 256

# figure prefix, kit layer, width above, run above, space, search range (um)
WIDE_CLASSES = [
    ("metal1_wide", "Metal1", 0.3, 1.0, 0.22, 10.0),
    ("metal1_wide10", "Metal1", 10.0, 10.0, 0.6, 10.0),
    ("metal2_wide", "Metal2", 0.39, 1.0, 0.24, 10.0),
    ("metal2_wide10", "Metal2", 10.0, 10.0, 0.6, 10.0),
    ("metal3_wide", "Metal3", 0.39, 1.0, 0.24, 10.0),
    ("metal3_wide10", "Metal3", 10.0, 10.0, 0.6, 10.0),
    ("metal4_wide", "Metal4", 0.39, 1.0, 0.24, 10.0),
    ("metal4_wide10", "Metal4", 10.0, 10.0, 0.6, 10.0),
    ("metal5_wide", "Metal5", 0.39, 1.0, 0.24, 10.0),
    ("metal5_wide10", "Metal5", 10.0, 10.0, 0.6, 10.0),
    ("topmetal2_wide", "TopMetal2", 5.0, 50.0, 5.0, 25.0),
]


class InputError(Exception):
    pass


# INPUT

def kit_layers():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise InputError("PDK_ROOT is not set, so the kit's layer table cannot be read")
    path = os.path.join(root, *LAYER_TABLE)
    try:
        tree = ElementTree.parse(path)
    except (OSError, ElementTree.ParseError) as error:
        raise InputError(f"cannot read the kit's layer table {path}: {error}")
    layers = {}
    for entry in tree.getroot().iter("properties"):
        name = entry.findtext("name")
        source = entry.findtext("source")
        match = re.match(r"(\d+)/(\d+)", source or "")
        if name and match:
            layers[name] = (int(match.group(1)), int(match.group(2)))
    return layers


def read_top(path, top_name):
    if not os.path.isfile(path):
        raise InputError(f"{path}: no such file")
    with open(path, "rb") as stream:
        if stream.read(4) != GDS_HEADER:
            raise InputError(f"{path}: not a GDS file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise InputError(f"{path}: unreadable GDS ({error})")
    if top_name:
        cell = layout.cell(top_name)
        if cell is None:
            raise InputError(f"{path}: no cell named {top_name}")
        return layout, cell
    tops = list(layout.each_top_cell())
    if len(tops) != 1:
        raise InputError(f"{path}: {len(tops)} top cells, name one with --top")
    return layout, layout.cell(tops[0])


def shapes(layout, cell, layers, name):
    if name not in layers:
        raise InputError(f"layer {name} is not in the kit's layer table")
    index = layout.find_layer(*layers[name])
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


# LU.B

def reach(pieces, radius):
    disc = db.Polygon([
        db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                 round(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
        for k in range(CIRCLE_POINTS)])
    swept = db.Region()
    for piece in pieces.each():
        swept.insert(piece.minkowski_sum(disc, False))
    return swept


# Bisect on the radius of a disc swept around the ties, because sized() only
# grows corners as octagons and would understate diagonal distances.
def farthest(nplus, ties):
    box = nplus.bbox() + ties.bbox()
    low = 0
    high = math.ceil(1.01 * math.hypot(box.width(), box.height())) + 2
    while high - low > 1:
        middle = (low + high) // 2
        if (nplus - reach(ties, middle)).is_empty():
            high = middle
        else:
            low = middle
    return high


def latchup(layout, cell, layers, figures, failures):
    dbu = layout.dbu
    activ = shapes(layout, cell, layers, "Activ.drawing")
    psd = shapes(layout, cell, layers, "pSD.drawing")
    nsd_block = shapes(layout, cell, layers, "nSD.block")
    wells = shapes(layout, cell, layers, "NWell.drawing") + shapes(layout, cell, layers, "PWell.block")
    contacts = shapes(layout, cell, layers, "Cont.drawing")

    nplus = activ - psd - nsd_block - wells
    ties = ((activ & psd) - wells).interacting(contacts)
    figures.append(("lub_nplus_areas", nplus.count()))
    figures.append(("lub_ties", ties.count()))
    figures.append(("lub_rule_um", LU_B_UM))
    if nplus.is_empty():
        figures.append(("lub_untied_areas", 0))
        return
    if ties.is_empty():
        figures.append(("lub_untied_areas", nplus.count()))
        failures.append("LU.b: N+ active but no contacted substrate tie")
        return

    # Sweep the disc around convex pieces and leave the sums unmerged, because
    # merging the sums of a guard ring took a second a step.
    pieces = ties.decompose_convex_to_region()
    distance = farthest(nplus, pieces)
    untied = nplus.interacting(nplus - reach(pieces, round(LU_B_UM / dbu)))
    figures.append(("lub_distance_um", distance * dbu))
    figures.append(("lub_untied_areas", untied.count()))
    if untied.count():
        failures.append(f"LU.b: N+ active lies {distance * dbu:.3f} um from the nearest substrate tie, "
                        f"above {LU_B_UM:g} um")


# WIDE-METAL SPACING

def wide_metal(layout, cell, layers, figures, failures):
    dbu = layout.dbu
    for prefix, layer, width, run, rule, search in WIDE_CLASSES:
        metal = shapes(layout, cell, layers, f"{layer}.drawing")
        half = round(width / dbu) // 2
        wide = metal.sized(-half).sized(half)
        figures.append((f"{prefix}_lines", wide.count()))
        figures.append((f"{prefix}_rule_um", rule))
        if wide.is_empty():
            continue

        # Shielding stays off because the wide copy of a line shields the line's
        # own edge, which hides the space between two wide lines.
        pairs = metal.separation_check(wide, round(search / dbu), metrics=db.Region.Projection,
                                       min_projection=round(run / dbu) + 1, shielded=False)
        spaces = [pair.distance() for pair in pairs.each()]
        if not spaces:
            continue
        space = min(spaces)
        figures.append((f"{prefix}_space_um", space * dbu))
        if space < round(rule / dbu):
            failures.append(f"{layer}: {space * dbu:.3f} um beside a line wider than {width:g} um "
                            f"over a run above {run:g} um, below {rule:g} um")


# MAIN

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("--top")
    arguments = parser.parse_args()

    try:
        layers = kit_layers()
        layout, cell = read_top(arguments.gds, arguments.top)
        figures = []
        failures = []
        latchup(layout, cell, layers, figures, failures)
        wide_metal(layout, cell, layers, figures, failures)
    except InputError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    for name, value in figures:
        if isinstance(value, float):
            value = f"{value:.3f}".rstrip("0").rstrip(".")
        print(f"{name} = {value}")
    for failure in failures:
        print(f"fail: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
