import json
import os
import sys

import klayout.db as db

# LAYERS
ACTIV = (1, 0)
GATPOLY = (5, 0)
NSD_BLOCK = (7, 21)
METAL1 = (8, 0)
METAL2 = (10, 0)
PSD = (14, 0)
IND = (27, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METAL4 = (50, 0)
METAL5 = (67, 0)
MIM = (36, 0)
POLYRES = (128, 0)
TOPMETAL1 = (126, 0)
TOPMETAL2 = (134, 0)
METAL3_FILL = (30, 22)

DBU = 0.001
GRID = 5  # dbu


# WRITING
def on_grid(value):
    steps = value / DBU
    if abs(steps - round(steps)) > 1e-6 or round(steps) % GRID:
        raise ValueError(f"{value} um is off the 5 nm grid")
    return round(steps)


def write(folder, name, cells):
    layout = db.Layout()
    layout.dbu = DBU
    for cell_name, shapes in cells.items():
        cell = layout.create_cell(cell_name)
        for layer, (left, bottom, right, top) in shapes:
            box = db.Box(on_grid(left), on_grid(bottom), on_grid(right), on_grid(top))
            cell.shapes(layout.layer(*layer)).insert(box)
    layout.write(os.path.join(folder, f"{name}.gds"))


# LU.B
def tie(left, bottom, right, top):
    return [(ACTIV, (left, bottom, right, top)), (PSD, (left - 0.5, bottom - 0.5, right + 0.5, top + 0.5))]


def nplus(left, bottom, right, top):
    return [(ACTIV, (left, bottom, right, top))]


def lu_b_cases():
    return {
        # tie strip to the left, far N+ edge 19.995 and 20.005 um from it
        "lu_b_left_pass": tie(0, 0, 1, 10) + nplus(5, 4, 20.995, 6),
        "lu_b_left_fail": tie(0, 0, 1, 10) + nplus(5, 4, 21.005, 6),
        # the same with the tie to the right
        "lu_b_right_pass": nplus(0, 4, 16, 6) + tie(19.995, 0, 20.995, 10),
        "lu_b_right_fail": nplus(0, 4, 16, 6) + tie(20.005, 0, 21.005, 10),
        # far corner 12 um across and 16 um up from the tie corner, exactly 20 um, then one step wider
        "lu_b_diagonal_at": tie(0, 0, 1, 1) + nplus(5, 9, 13, 17),
        "lu_b_diagonal_fail": tie(0, 0, 1, 1) + nplus(5, 9, 13.005, 17),
        # N+ strip between two ties, its middle 20.000 and 20.005 um from both
        "lu_b_between_pass": tie(0, 0, 1, 10) + nplus(2, 4, 40, 6) + tie(41, 0, 42, 10),
        "lu_b_between_fail": tie(0, 0, 1, 10) + nplus(2, 4, 40.01, 6) + tie(41.01, 0, 42.01, 10),
        # middle of the strip 15 um from both ties, farther than any corner
        "lu_b_between_short": tie(0, 0, 1, 10) + nplus(2, 4, 25, 6) + tie(31, 0, 32, 10),
        # two small ties below a strip, whose farthest point lies 12 um across and 16 um up from both
        # tie corners, on no corner or edge middle of the strip
        "lu_b_above_pass": tie(0, 0, 1, 1) + tie(25, 0, 26, 1) + nplus(-5, 15, 29, 17),
        "lu_b_above_fail": tie(0, 0, 1, 1) + tie(25, 0, 26, 1) + nplus(-5, 15, 29, 17.005),
        # the gate end of the active is the far part
        "lu_b_gate_fail": tie(0, 0, 1, 10) + nplus(5, 4, 21.005, 6) + [(GATPOLY, (20.5, 3, 21.5, 7))],
        # N+ inside NWell is not counted
        "lu_b_nwell": tie(0, 0, 1, 10) + nplus(2, 4, 4, 6) + nplus(6, 4, 41, 6) + [(NWELL, (5, 3, 42, 7))],
        # pSD active inside NWell is no substrate tie
        "lu_b_nwell_tie": tie(1, 1, 2, 9) + [(NWELL, (0, 0, 3, 10))] + nplus(5, 4, 10, 6),
        # N+ under PWell:block or nSD:block is not counted
        "lu_b_blocks": tie(0, 0, 1, 10) + nplus(30, 4, 35, 6) + [(PWELL_BLOCK, (29, 3, 36, 7))]
        + nplus(30, 14, 35, 16) + [(NSD_BLOCK, (29, 13, 36, 17))],
    }


# WIDE METAL
def beside(layer, width, space, run, neighbour=0.2, length=None):
    # wide line from the origin upwards, a neighbour on its right overlapping it by run
    length = length if length is not None else run + 4
    left = width + space
    return [(layer, (0, 0, width, length)), (layer, (left, 2, left + neighbour, 2 + run))]


def wide_metal_cases():
    return {
        # Metal1: wider than 0.3 um, run above 1 um, 0.22 um
        "m1_space_under": beside(METAL1, 0.5, 0.215, 5),
        "m1_space_at": beside(METAL1, 0.5, 0.22, 5),
        "m1_width_under": beside(METAL1, 0.295, 0.215, 5),
        "m1_width_at": beside(METAL1, 0.3, 0.215, 5),
        "m1_width_over": beside(METAL1, 0.305, 0.215, 5),
        "m1_run_under": beside(METAL1, 0.5, 0.215, 0.995),
        "m1_run_at": beside(METAL1, 0.5, 0.215, 1),
        "m1_run_over": beside(METAL1, 0.5, 0.215, 1.005),
        # a notch of one shape, and a wide line drawn as two touching narrow ones
        "m1_notch": [(METAL1, (0, 0, 0.5, 9)), (METAL1, (0.715, 0, 0.915, 9)), (METAL1, (0, -0.3, 0.915, 0))],
        "m1_touching": [(METAL1, (0, 0, 0.25, 9)), (METAL1, (0.25, 0, 0.5, 9)), (METAL1, (0.715, 2, 0.915, 7))],
        # Metal1 line beside a Metal2 line, never compared
        "m1_m2_apart": [(METAL1, (0, 0, 0.5, 9)), (METAL2, (0.6, 0, 0.8, 9))],
        # Metal2: wider than 0.39 um, run above 1 um, 0.24 um
        "m2_space_under": beside(METAL2, 0.6, 0.235, 5),
        "m2_space_at": beside(METAL2, 0.6, 0.24, 5),
        "m2_width_under": beside(METAL2, 0.385, 0.235, 5),
        "m2_width_at": beside(METAL2, 0.39, 0.235, 5),
        "m2_width_over": beside(METAL2, 0.395, 0.235, 5),
        "m2_run_under": beside(METAL2, 0.6, 0.235, 0.995),
        "m2_run_over": beside(METAL2, 0.6, 0.235, 1.005),
        # Metal2 above 10 um of width and run: 0.6 um
        "m2_ten_space_under": beside(METAL2, 10.005, 0.595, 12),
        "m2_ten_space_at": beside(METAL2, 10.005, 0.6, 12),
        "m2_ten_width_under": beside(METAL2, 9.995, 0.595, 12),
        "m2_ten_run_under": beside(METAL2, 10.005, 0.595, 9.995),
        "m2_ten_run_at": beside(METAL2, 10.005, 0.595, 10),
        "m2_ten_run_over": beside(METAL2, 10.005, 0.595, 10.005),
        # Metal3 to Metal5 read from their own layers
        "m3_space_under": beside(METAL3, 0.6, 0.235, 5),
        "m4_space_under": beside(METAL4, 0.6, 0.235, 5),
        "m5_space_under": beside(METAL5, 0.6, 0.235, 5),
        # TopMetal2: wider than 5 um, run above 50 um, 5 um
        "tm2_space_under": beside(TOPMETAL2, 6, 4.995, 55, 2),
        "tm2_space_at": beside(TOPMETAL2, 6, 5, 55, 2),
        "tm2_width_under": beside(TOPMETAL2, 4.995, 4.995, 55, 2),
        "tm2_width_over": beside(TOPMETAL2, 5.005, 4.995, 55, 2),
        "tm2_run_under": beside(TOPMETAL2, 6, 4.995, 49.995, 2),
        "tm2_run_at": beside(TOPMETAL2, 6, 4.995, 50, 2),
        "tm2_run_over": beside(TOPMETAL2, 6, 4.995, 50.005, 2),
        "tm2_inductor": beside(TOPMETAL2, 6, 4.995, 55, 2) + [(IND, (-1, -1, 7, 60))],
    }


# COVER
# Four gates of 4 um x 16 um at a 6 um pitch, A to D from the left, each where Activ and GatPoly cross.
FINGERS = {"A": 0, "B": 6, "C": 12, "D": 18}
HEIGHT = 16


def gate(left, bottom, right, top):
    return [(ACTIV, (left - 0.3, bottom, right + 0.3, top)), (GATPOLY, (left, bottom - 0.2, right, top + 0.2))]


def finger_box(name):
    return (FINGERS[name], 0, FINGERS[name] + 4, HEIGHT)


def fingers(*names):
    return [shape for name in names for shape in gate(*finger_box(name))]


def group(name, *fingers_named):
    return (name, [(finger, finger_box(finger)) for finger in fingers_named])


ROW = group("row", "A", "B", "C", "D")


def cover_cases():
    bodies = [(POLYRES, (0, 0, 1.4, 48.4)), (POLYRES, (2.4, 0, 3.8, 48.4))]
    resistors = ("resistors", [("R1", (0, 0, 1.4, 48.4)), ("R2", (2.4, 0, 3.8, 48.4))])
    return {
        "cover_none": (fingers("A", "B", "C", "D"), [ROW]),
        # Metal3 over the whole row and a MIM plate over the lower half of every finger
        "cover_equal": (fingers("A", "B", "C", "D") + [(METAL3, (-1, -1, 23, 17)), (MIM, (-1, -1, 23, 8))], [ROW]),
        # a 0.5 um Metal3 strap along finger B only: 0.5/4
        "cover_one_finger": (fingers("A", "B", "C", "D") + [(METAL3, (7.5, -2, 8, 18))], [ROW]),
        # a MIM plate whose edge crosses finger A 1.5 um in: 1.5/4
        "cover_edge": (fingers("A", "B", "C", "D") + [(MIM, (-5, -5, 1.5, 20))], [ROW]),
        # Metal4 over a quarter of A and three quarters of D, and the other way round
        "cover_order_ad": (fingers("A", "D") + [(METAL4, (-1, 0, 5, 4)), (METAL4, (17, 0, 23, 12))],
                           [group("ends", "A", "D")]),
        "cover_order_da": (fingers("A", "D") + [(METAL4, (-1, 0, 5, 12)), (METAL4, (17, 0, 23, 4))],
                           [group("ends", "A", "D")]),
        # TopMetal1 over 0.12 and 0.14 um2 of finger C's 64 um2: 0.19 % and 0.22 % against the 0.2 % tolerance
        "cover_near_pass": (fingers("A", "B", "C", "D") + [(TOPMETAL1, (12, 0, 16, 0.03))], [ROW]),
        "cover_near_fail": (fingers("A", "B", "C", "D") + [(TOPMETAL1, (12, 0, 16, 0.035))], [ROW]),
        # Metal3 over A and Metal4 over B: together equal, each layer not
        "cover_two_layers": (fingers("A", "B") + [(METAL3, (-1, -1, 5, 17)), (METAL4, (5, -1, 11, 17))],
                             [group("pair", "A", "B")]),
        # Metal3 fill over finger A only
        "cover_fill": (fingers("A", "B") + [(METAL3_FILL, (0, 0, 4, 8))], [group("pair", "A", "B")]),
        # resistor bodies, a Metal5 strap across both or across one
        "cover_resistors_equal": (bodies + [(METAL5, (-1, 20, 5, 22))], [resistors]),
        "cover_resistors_one": (bodies + [(METAL5, (-1, 20, 2, 22))], [resistors]),
        # one group met, one broken, the other group left out of the list
        "cover_two_groups": (fingers("A", "B", "C", "D") + [(METAL3, (-1, -1, 11, 17)), (METAL5, (12, 0, 13, 16))],
                             [group("left", "A", "B"), group("right", "C", "D")]),
    }


def write_groups(folder, name, groups, cell="TOP"):
    record = {"cell": cell, "unit": "um",
              "groups": [{"name": group_name, "fingers": [{"name": finger, "box": list(box)} for finger, box in members]}
                         for group_name, members in groups]}
    with open(os.path.join(folder, f"{name}.groups.json"), "w") as handle:
        json.dump(record, handle, indent=1)


# INPUTS THAT CANNOT BE CHECKED
def odd_cases():
    return {
        "no_cell": {},
        "empty": {"TOP": []},
        "two_tops": {"TOP": tie(0, 0, 1, 10) + beside(METAL1, 0.5, 0.215, 5), "OTHER": nplus(0, 0, 1, 1)},
    }


def main():
    folder = sys.argv[1]
    os.makedirs(folder, exist_ok=True)
    for name, shapes in {**lu_b_cases(), **wide_metal_cases()}.items():
        write(folder, name, {"TOP": shapes})
    for name, cells in odd_cases().items():
        write(folder, name, cells)
    for name, (shapes, groups) in cover_cases().items():
        write(folder, name, {"TOP": shapes})
        write_groups(folder, name, groups)


if __name__ == "__main__":
    main()
