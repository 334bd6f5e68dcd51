import os
import sys

import klayout.db as db

# Layer numbers typed from the kit's layer table, kept apart from the script's
# own lookup so that a wrong layer in either one shows up as a wrong figure.
ACTIV = (1, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0)}
TOPMETAL2 = (134, 0)

TOP = "rules_case"


# SHAPES

def nplus(x1, y1, x2, y2):
    return [(ACTIV, (x1, y1, x2, y2))]


def tie(x1, y1, x2, y2, contact=True):
    shapes = [(ACTIV, (x1, y1, x2, y2)), (PSD, (x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2))]
    if contact:
        x, y = (x1 + x2) / 2, (y1 + y2) / 2
        shapes.append((CONT, (x - 0.08, y - 0.08, x + 0.08, y + 0.08)))
    return shapes


def ring_tie(half_outer, half_inner):
    shapes = []
    for x1, y1, x2, y2 in [(-half_outer, -half_outer, half_outer, -half_inner),
                           (-half_outer, half_inner, half_outer, half_outer),
                           (-half_outer, -half_inner, -half_inner, half_inner),
                           (half_inner, -half_inner, half_outer, half_inner)]:
        shapes += tie(x1, y1, x2, y2)
    return shapes


def lines(layer, width_a, width_b, space, length, offset=0.0):
    return [(layer, (0, 0, width_a, length)),
            (layer, (width_a + space, offset, width_a + space + width_b, offset + length))]


# CASES

CASES = {
    "lub_inside": nplus(0, 0, 2, 2) + tie(-14.5, 0, -14, 2),
    "lub_outside": nplus(0, 0, 2, 2) + tie(-19, 0, -18.5, 2),
    "lub_diagonal": nplus(0, 0, 1, 1) + tie(-5, -5, -4, -4),
    "lub_ring": nplus(-1, -1, 1, 1) + ring_tie(11, 10),
    "lub_well_tie": nplus(0, 0, 2, 2) + tie(-14.5, 0, -14, 2) + tie(-3.5, 0, -3, 2)
                    + [(NWELL, (-4.5, -1, -2, 3))],
    "lub_bare_tie": nplus(0, 0, 2, 2) + tie(-14.5, 0, -14, 2) + tie(-3.5, 0, -3, 2, contact=False),
    "lub_well_nplus": nplus(0, 0, 2, 2) + tie(-14.5, 0, -14, 2) + nplus(40, 0, 42, 2)
                      + [(NWELL, (39, -1, 43, 3))],
    "lub_near_first": nplus(0, 0, 2, 2) + nplus(0, 30, 2, 32) + tie(-4.5, 0, -4, 2) + tie(-10.5, 30, -10, 32),
    "lub_far_first": tie(-10.5, 30, -10, 32) + tie(-4.5, 0, -4, 2) + nplus(0, 30, 2, 32) + nplus(0, 0, 2, 2),
    "lub_no_tie": nplus(0, 0, 2, 2) + tie(-3.5, 0, -3, 2, contact=False),

    "metal1_at_rule": lines(METAL[1], 1.0, 0.2, 0.22, 5),
    "metal1_below_rule": lines(METAL[1], 1.0, 0.2, 0.21, 5),
    "metal1_two_wide_at_rule": lines(METAL[1], 1.0, 1.0, 0.22, 5),
    "metal1_two_wide_below_rule": lines(METAL[1], 1.0, 1.0, 0.21, 5),
    "metal1_smaller_first": [(METAL[1], (-0.45, 0, -0.25, 5)), (METAL[1], (0, 0, 1, 5)), (METAL[1], (1.3, 0, 1.5, 5))],
    "metal1_smaller_last": [(METAL[1], (-0.5, 0, -0.3, 5)), (METAL[1], (0, 0, 1, 5)), (METAL[1], (1.25, 0, 1.45, 5))],
    "metal1_width_at_limit": lines(METAL[1], 0.3, 0.3, 0.18, 5),
    "metal1_width_above_limit": lines(METAL[1], 0.31, 0.3, 0.18, 5),
    "metal1_run_at_limit": lines(METAL[1], 1.0, 0.2, 0.2, 3, offset=2.0),
    "metal1_run_above_limit": lines(METAL[1], 1.0, 0.2, 0.2, 3, offset=1.9),
    "metal1_wide10_at_rule": lines(METAL[1], 12, 12, 0.6, 15),
    "metal1_wide10_below_rule": lines(METAL[1], 12, 12, 0.5, 15),
    "metal1_wide10_short_run": lines(METAL[1], 12, 12, 0.5, 20, offset=12),
    "metal4_wide10_below_rule": lines(METAL[4], 12, 0.2, 0.5, 15),

    "topmetal2_at_rule": lines(TOPMETAL2, 6, 6, 5, 60),
    "topmetal2_below_rule": lines(TOPMETAL2, 6, 6, 4.5, 60),
    "topmetal2_width_at_limit": lines(TOPMETAL2, 5, 5, 3, 60),
    "topmetal2_run_at_limit": lines(TOPMETAL2, 6, 6, 4.5, 60, offset=10),

    "empty": [],
}

for number in range(2, 6):
    CASES[f"metal{number}_at_rule"] = lines(METAL[number], 0.4, 0.2, 0.24, 5)
    CASES[f"metal{number}_below_rule"] = lines(METAL[number], 0.4, 0.2, 0.23, 5)
    CASES[f"metal{number}_width_at_limit"] = lines(METAL[number], 0.39, 0.2, 0.21, 5)


# WRITER

def write(path, shapes, top=TOP, extra_tops=(), dbu=0.001):
    layout = db.Layout()
    layout.dbu = dbu
    cell = layout.create_cell(top)
    for name in extra_tops:
        layout.create_cell(name)
    for layer, box in shapes:
        index = layout.layer(*layer)
        cell.shapes(index).insert(db.DBox(*box))
    layout.write(path)
    return path


if __name__ == "__main__":
    folder = sys.argv[1]
    os.makedirs(folder, exist_ok=True)
    for name, shapes in CASES.items():
        write(os.path.join(folder, f"{name}.gds"), shapes)
