import sys

import klayout.db as db

from layout_input import InputError, dbu_steps, flat_region, run

# LAYERS
METALS = {
    "metal1": (8, 0),
    "metal2": (10, 0),
    "metal3": (30, 0),
    "metal4": (50, 0),
    "metal5": (67, 0),
    "topmetal2": (134, 0),
}
IND = (27, 0)

# RULES
# name, layer, line wider than, parallel run above, space (um)
RULES = [
    ("M1.e", "metal1", 0.30, 1.0, 0.22),
    ("M1.f", "metal1", 10.0, 10.0, 0.60),
    ("M2.e", "metal2", 0.39, 1.0, 0.24),
    ("M2.f", "metal2", 10.0, 10.0, 0.60),
    ("M3.e", "metal3", 0.39, 1.0, 0.24),
    ("M3.f", "metal3", 10.0, 10.0, 0.60),
    ("M4.e", "metal4", 0.39, 1.0, 0.24),
    ("M4.f", "metal4", 10.0, 10.0, 0.60),
    ("M5.e", "metal5", 0.39, 1.0, 0.24),
    ("M5.f", "metal5", 10.0, 10.0, 0.60),
    ("TM2.bR", "topmetal2", 5.0, 50.0, 5.0),
]

# The kit does not apply TM2.bR inside inductor areas, so wide TopMetal2 under IND is left out
OUTSIDE_IND = {"TM2.bR"}


# WIDE PARTS
def wide_part(metal, half_width):
    # opening by half the threshold keeps exactly the parts wider than it
    return metal.sized(-half_width).sized(half_width) & metal


# CHECK
def check_rule(layout, metal, ind, rule):
    name, layer, width, run, space = rule
    half_width = dbu_steps(layout, width / 2, f"half the {name} width")
    run_steps = dbu_steps(layout, run, f"the {name} run")
    space_steps = dbu_steps(layout, space, f"the {name} space")

    source = metal - ind if name in OUTSIDE_IND else metal
    # only the outline of a wide part faces other metal, never the cut where it narrows
    edges = wide_part(source, half_width).edges() & metal.edges()
    pairs = edges.separation_check(metal.edges(), space_steps, False, db.Edges.Projection, None, run_steps + 1, None)

    # a pair of two wide edges is found from both sides
    found = {}
    for pair in pairs.each():
        found.setdefault(pair.bbox(), pair)
    return [found[box] for box in sorted(found, key=lambda box: (box.left, box.bottom, box.right, box.top))]


def check(layout, cell):
    metals = {layer: flat_region(layout, cell, numbers) for layer, numbers in METALS.items()}
    if all(metal.is_empty() for metal in metals.values()):
        raise InputError("none of Metal1 to Metal5 or TopMetal2 in the cell, so no wide-metal space can be checked")
    ind = flat_region(layout, cell, IND)

    return [(rule, check_rule(layout, metals[rule[1]], ind, rule)) for rule in RULES], metals


# REPORT
def report(layout, result):
    results, metals = result
    dbu = layout.dbu
    counts = dict.fromkeys(METALS, 0)
    for (name, layer, width, run, space), pairs in results:
        counts[layer] += len(pairs)
        for pair in pairs:
            box = pair.bbox()
            parallel = min(pair.first.length(), pair.second.length())
            print(f"{name} violation at ({(box.left + box.right) * dbu / 2:.4f}, {(box.bottom + box.top) * dbu / 2:.4f}) um: "
                  f"{pair.distance() * dbu:.3f} um beside a {layer} line wider than {width} um "
                  f"over {parallel * dbu:.3f} um (needs {space} um)")

    print(f"wide_metal_layers = {sum(not metal.is_empty() for metal in metals.values())}")
    for layer, count in counts.items():
        print(f"wide_metal_violations_{layer} = {count}")
    total = sum(counts.values())
    print(f"wide_metal_violations = {total}")
    return 0 if total == 0 else 1


if __name__ == "__main__":
    sys.exit(run("wide_metal", check, report))
