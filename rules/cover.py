import argparse
import json
import math
import os
import sys

import klayout.db as db

from layout_input import InputError, flat_region, open_top

# LAYERS
# Every layer from Metal3 up, each as drawn (datatype 0) and as fill (22). Metal1 and Metal2 are the
# devices' own local wiring and are not counted.
COVER = {
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "MIM": (36, 0),
    "TopMetal1": (126, 0),
    "TopMetal2": (134, 0),
}
FILL = 22
ACTIV = (1, 0)
GATPOLY = (5, 0)
POLYRES = (128, 0)

# The tolerance is half the cover of the narrowest Metal3 line (0.20 um, M3.a) laid across the longest
# device side in the core (a 48.4 um resistor segment): 0.2/48.4 = 0.41 %. Any line over part of one
# finger then fails, and cover that is equal on every finger gives exactly zero on the database grid.
# The threshold of V_T shift against cover is not characterised for the kit, so no smaller cover is
# taken as harmless.
TOLERANCE = 0.002


# GROUPS
def read_groups(path, cell_name, dbu):
    if not os.path.isfile(path):
        raise InputError(f"no group list: {path}")
    try:
        with open(path) as handle:
            record = json.load(handle)
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise InputError(f"cannot read the group list {path}: {error}") from None

    if not isinstance(record, dict) or not isinstance(record.get("groups"), list):
        raise InputError(f"{path} holds no list of groups")
    if record.get("cell") != cell_name:
        raise InputError(f"{path} names cell {record.get('cell')!r}, the GDS cell is {cell_name}")
    if record.get("unit") != "um":
        raise InputError(f"{path} gives its boxes in {record.get('unit')!r}, not um")
    if not record["groups"]:
        raise InputError(f"{path} names no group")

    groups = []
    seen = set()
    for group in record["groups"]:
        if not isinstance(group, dict) or not isinstance(group.get("name"), str) or not group["name"]:
            raise InputError(f"{path}: a group without a name")
        name = group["name"]
        if name in seen:
            raise InputError(f"{path}: group {name} is named twice")
        seen.add(name)
        fingers = group.get("fingers")
        if not isinstance(fingers, list) or len(fingers) < 2:
            raise InputError(f"{path}: group {name} needs at least two fingers")
        parsed = []
        for finger in fingers:
            parsed.append(read_finger(path, name, finger, dbu))
        names = [finger for finger, _ in parsed]
        if len(set(names)) != len(names):
            raise InputError(f"{path}: group {name} names a finger twice")
        if len({box for _, box in parsed}) != len(parsed):
            raise InputError(f"{path}: group {name} gives one device area to two fingers")
        groups.append((name, parsed))
    return groups


def read_finger(path, group, finger, dbu):
    box = finger.get("box") if isinstance(finger, dict) else None
    name = finger.get("name") if isinstance(finger, dict) else None
    if not isinstance(name, str) or not name:
        raise InputError(f"{path}: group {group} has a finger without a name")
    if (not isinstance(box, list) or len(box) != 4
            or not all(isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)
                       for value in box)):
        raise InputError(f"{path}: finger {name} of group {group} has no box of four numbers")
    left, bottom, right, top = (round(value / dbu) for value in box)
    if left >= right or bottom >= top:
        raise InputError(f"{path}: finger {name} of group {group} has an empty box")
    return name, db.Box(left, bottom, right, top)


# DEVICE AREAS
def device_areas(layout, cell):
    # MOS gates and resistor bodies, each a polygon of its own
    gates = flat_region(layout, cell, ACTIV) & flat_region(layout, cell, GATPOLY)
    bodies = flat_region(layout, cell, POLYRES)
    return {polygon.bbox() for polygon in (gates + bodies).merged().each() if polygon.is_box()}


def cover_regions(layout, cell):
    regions = {}
    for name, (number, datatype) in COVER.items():
        regions[name] = flat_region(layout, cell, (number, datatype)) + flat_region(layout, cell, (number, FILL))
        regions[name].merge()
    every = db.Region()
    for region in regions.values():
        every += region
    regions["any"] = every.merged()
    return regions


# CHECK
def check(layout, cell, groups):
    areas = device_areas(layout, cell)
    for group, fingers in groups:
        for name, box in fingers:
            if box not in areas:
                raise InputError(f"finger {name} of group {group} is no gate or resistor body in {cell.name}")

    regions = cover_regions(layout, cell)
    results = []
    for group, fingers in groups:
        layers = []
        for layer, region in regions.items():
            fractions = [(name, (region & db.Region(box)).area() / box.area()) for name, box in fingers]
            values = [value for _, value in fractions]
            layers.append((layer, fractions, max(values) - min(values)))
        results.append((group, fingers, layers))
    return results


# REPORT
def report(results):
    violations = 0
    for group, fingers, layers in results:
        for layer, fractions, layer_spread in layers:
            if not any(value for _, value in fractions):
                continue
            listed = ", ".join(f"{name} {value:.4f}" for name, value in fractions)
            print(f"cover {group} {layer}: {listed}; spread {layer_spread:.4f}")
            if layer_spread > TOLERANCE:
                low = min(fractions, key=lambda item: item[1])
                high = max(fractions, key=lambda item: item[1])
                print(f"cover violation in {group} on {layer}: spread {layer_spread:.4f} from {low[0]} "
                      f"at {low[1]:.4f} to {high[0]} at {high[1]:.4f}")
        spread = max(layer_spread for _, _, layer_spread in layers)
        violations += spread > TOLERANCE
        print(f"cover_spread_{group} = {spread:.4f}")

    print(f"cover_groups = {len(results)}")
    print(f"cover_fingers = {sum(len(fingers) for _, fingers, _ in results)}")
    print(f"cover_tolerance = {TOLERANCE}")
    print(f"cover_violations = {violations}")
    return 0 if not violations else 1


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("--cell")
    parser.add_argument("--groups", help="the group list; NAME.groups.json beside NAME.gds by default")
    arguments = parser.parse_args()

    try:
        layout, cell = open_top(arguments.gds, arguments.cell)
        path = arguments.groups or os.path.splitext(arguments.gds)[0] + ".groups.json"
        groups = read_groups(path, cell.name, layout.dbu)
        results = check(layout, cell, groups)
    except InputError as error:
        print(f"cover: {error}", file=sys.stderr)
        return 2
    return report(results)


if __name__ == "__main__":
    sys.exit(main())
