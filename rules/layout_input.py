import argparse
import os
import sys

import klayout.db as db


class InputError(Exception):
    pass


def open_top(path, cell_name=None):
    if not os.path.isfile(path):
        raise InputError(f"no such file: {path}")

    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise InputError(f"cannot read {path}: {error}") from None

    if cell_name is not None:
        cell = layout.cell(cell_name)
        if cell is None:
            raise InputError(f"{path} has no cell named {cell_name}")
        return layout, cell

    tops = layout.top_cells()
    if not tops:
        raise InputError(f"{path} has no top cell")
    if len(tops) > 1:
        names = ", ".join(sorted(top.name for top in tops))
        raise InputError(f"{path} has {len(tops)} top cells ({names}), name one with --cell")
    return layout, tops[0]


def flat_region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    region = db.Region(cell.begin_shapes_rec(index))
    region.merge()
    return region


def dbu_steps(layout, length_um, what):
    # thresholds must land on the database grid, or a width or space exactly at the limit is misjudged
    steps = length_um / layout.dbu
    if abs(steps - round(steps)) > 1e-6:
        raise InputError(f"{what} of {length_um} um is not a whole number of database units ({layout.dbu} um)")
    return round(steps)


def run(name, check, report):
    """Read the GDS named on the command line, check it and report; 2 when the check cannot run."""
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("--cell")
    arguments = parser.parse_args()

    try:
        layout, cell = open_top(arguments.gds, arguments.cell)
        result = check(layout, cell)
    except InputError as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 2
    return report(layout, result)
