import json
import math
import os
import random
import re
import subprocess
import sys

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
MAKE_CASES = os.path.join(ROOT, "tests", "cases", "make_cases.py")
SCRIPTS = {
    "lu_b": os.path.join(ROOT, "rules", "lu_b.py"),
    "wide_metal": os.path.join(ROOT, "rules", "wide_metal.py"),
    "cover": os.path.join(ROOT, "rules", "cover.py"),
}
LAYERS = ["metal1", "metal2", "metal3", "metal4", "metal5", "topmetal2"]
PLACE = re.compile(r"^(\S+) violation at \((-?[\d.]+), (-?[\d.]+)\) um")
COVER_LINE = re.compile(r"^cover (\S+) (\S+): (.*); spread ([\d.]+)$")
COVER_WORST = re.compile(r"^cover violation in (\S+) on (\S+): spread ([\d.]+) from (\S+) at ([\d.]+) to (\S+) at ([\d.]+)$")


# HELPERS
@pytest.fixture(scope="session")
def cases(tmp_path_factory):
    folder = tmp_path_factory.mktemp("cases")
    subprocess.run([sys.executable, MAKE_CASES, str(folder)], check=True)
    return folder


def run(script, path, *options):
    # -B keeps the scripts' bytecode out of the tree
    return subprocess.run([sys.executable, "-B", SCRIPTS[script], str(path), *options], capture_output=True, text=True)


def figures(output):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in output.splitlines() if " = " in line)}


def places(output):
    return [(match[1], float(match[2]), float(match[3])) for match in map(PLACE.match, output.splitlines()) if match]


# LU.B
# case, violations, largest distance (um), place of the violation (um)
LU_B = [
    ("lu_b_left_pass", 0, 19.995, None),
    ("lu_b_left_fail", 1, 20.005, (21.005, None)),
    ("lu_b_right_pass", 0, 19.995, None),
    ("lu_b_right_fail", 1, 20.005, (0.0, None)),
    ("lu_b_diagonal_at", 0, 20.0, None),
    ("lu_b_diagonal_fail", 1, math.hypot(12.005, 16), (13.005, 17.0)),
    ("lu_b_between_pass", 0, 20.0, None),
    ("lu_b_between_fail", 1, 20.005, (21.005, None)),
    ("lu_b_between_short", 0, 15.0, None),
    ("lu_b_above_pass", 0, 20.0, None),
    ("lu_b_above_fail", 1, math.hypot(12, 16.005), (13.0, 17.005)),
    ("lu_b_gate_fail", 1, 20.005, (21.005, None)),
    ("lu_b_nwell", 0, 3.0, None),
    ("lu_b_nwell_tie", 1, math.inf, None),
    ("lu_b_blocks", 0, 0.0, None),
]


@pytest.mark.parametrize("case, violations, distance, place", LU_B, ids=[row[0] for row in LU_B])
def test_lu_b(cases, case, violations, distance, place):
    result = run("lu_b", cases / f"{case}.gds")
    found = figures(result.stdout)

    assert result.returncode == (1 if violations else 0), result.stderr
    assert found["lu_b_violations"] == violations
    assert len(places(result.stdout)) == violations
    if math.isinf(distance):
        assert math.isinf(found["lu_b_max_distance_um"])
    else:
        # the figure is printed to 1 nm, and an interior point is found to within 1 nm more
        assert found["lu_b_max_distance_um"] == pytest.approx(distance, abs=0.0015)
    if place:
        (rule, x, y), = places(result.stdout)
        assert rule == "LU.b"
        assert x == pytest.approx(place[0], abs=0.001)
        if place[1] is not None:
            assert y == pytest.approx(place[1], abs=0.001)


def test_lu_b_counts_only_nplus_outside_wells(cases):
    assert figures(run("lu_b", cases / "lu_b_nwell.gds").stdout)["lu_b_nplus_areas"] == 1
    assert figures(run("lu_b", cases / "lu_b_blocks.gds").stdout)["lu_b_nplus_areas"] == 0
    assert figures(run("lu_b", cases / "lu_b_nwell_tie.gds").stdout)["lu_b_ties"] == 0


# WIDE METAL
# case, rule broken or None, its layer
WIDE_METAL = [
    ("m1_space_under", "M1.e", "metal1"),
    ("m1_space_at", None, None),
    ("m1_width_under", None, None),
    ("m1_width_at", None, None),
    ("m1_width_over", "M1.e", "metal1"),
    ("m1_run_under", None, None),
    ("m1_run_at", None, None),
    ("m1_run_over", "M1.e", "metal1"),
    ("m1_notch", "M1.e", "metal1"),
    ("m1_touching", "M1.e", "metal1"),
    ("m1_m2_apart", None, None),
    ("m2_space_under", "M2.e", "metal2"),
    ("m2_space_at", None, None),
    ("m2_width_under", None, None),
    ("m2_width_at", None, None),
    ("m2_width_over", "M2.e", "metal2"),
    ("m2_run_under", None, None),
    ("m2_run_over", "M2.e", "metal2"),
    ("m2_ten_space_under", "M2.f", "metal2"),
    ("m2_ten_space_at", None, None),
    ("m2_ten_width_under", None, None),
    ("m2_ten_run_under", None, None),
    ("m2_ten_run_at", None, None),
    ("m2_ten_run_over", "M2.f", "metal2"),
    ("m3_space_under", "M3.e", "metal3"),
    ("m4_space_under", "M4.e", "metal4"),
    ("m5_space_under", "M5.e", "metal5"),
    ("tm2_space_under", "TM2.bR", "topmetal2"),
    ("tm2_space_at", None, None),
    ("tm2_width_under", None, None),
    ("tm2_width_over", "TM2.bR", "topmetal2"),
    ("tm2_run_under", None, None),
    ("tm2_run_at", None, None),
    ("tm2_run_over", "TM2.bR", "topmetal2"),
    ("tm2_inductor", None, None),
]


@pytest.mark.parametrize("case, rule, layer", WIDE_METAL, ids=[row[0] for row in WIDE_METAL])
def test_wide_metal(cases, case, rule, layer):
    result = run("wide_metal", cases / f"{case}.gds")
    found = figures(result.stdout)

    assert result.returncode == (1 if rule else 0), result.stderr
    assert found["wide_metal_violations"] == (1 if rule else 0)
    for name in LAYERS:
        assert found[f"wide_metal_violations_{name}"] == (1 if name == layer else 0), name
    assert [place[0] for place in places(result.stdout)] == ([rule] if rule else [])


def test_wide_metal_place_and_space(cases):
    result = run("wide_metal", cases / "m1_run_over.gds")
    (rule, x, y), = places(result.stdout)
    assert (x, y) == (pytest.approx(0.6075), pytest.approx(2.5025))
    assert "0.215 um beside" in result.stdout and "over 1.005 um" in result.stdout


# INPUTS THAT CANNOT BE CHECKED
def garbled(folder):
    path = folder / "garbled.gds"
    path.write_bytes(random.Random(7).randbytes(4096))
    return path


def truncated(folder):
    path = folder / "truncated.gds"
    data = (folder / "m1_space_under.gds").read_bytes()
    path.write_bytes(data[: len(data) // 2])
    return path


BROKEN = [
    ("missing", lambda folder: folder / "missing.gds"),
    ("garbled", garbled),
    ("truncated", truncated),
    ("no_cell", lambda folder: folder / "no_cell.gds"),
    ("empty", lambda folder: folder / "empty.gds"),
    ("two_tops", lambda folder: folder / "two_tops.gds"),
]


@pytest.mark.parametrize("script", sorted(SCRIPTS))
@pytest.mark.parametrize("name, make", BROKEN, ids=[row[0] for row in BROKEN])
def test_unreadable_input_fails(cases, script, name, make):
    # the cover check gets a sound group list, so that only the GDS is at fault
    path = make(cases)
    options = ["--groups", str(cases / "cover_equal.groups.json")] if script == "cover" else []
    result = run(script, path, *options)
    assert result.returncode not in (0, 1)
    assert result.stderr.strip()
    assert "violations = 0" not in result.stdout


def test_lu_b_needs_activ(cases):
    result = run("lu_b", cases / "m1_space_under.gds")
    assert result.returncode not in (0, 1)
    assert "Activ" in result.stderr


def test_wide_metal_needs_metal(cases):
    result = run("wide_metal", cases / "lu_b_left_fail.gds")
    assert result.returncode not in (0, 1)
    assert "Metal1" in result.stderr


def test_named_cell_among_several_tops(cases):
    assert run("lu_b", cases / "two_tops.gds", "--cell", "TOP").returncode == 0
    result = run("wide_metal", cases / "two_tops.gds", "--cell", "TOP")
    assert result.returncode == 1
    assert figures(result.stdout)["wide_metal_violations_metal1"] == 1
    assert run("wide_metal", cases / "two_tops.gds", "--cell", "NONE").returncode not in (0, 1)


# COVER
def cover_layers(output):
    # {(group, layer): ({finger: fraction}, spread)}
    found = {}
    for match in map(COVER_LINE.match, output.splitlines()):
        if match:
            fractions = dict((name, float(value)) for name, value in
                             (item.rsplit(" ", 1) for item in match[3].split(", ")))
            found[(match[1], match[2])] = (fractions, float(match[4]))
    return found


def cover_worst(output):
    return [(match[1], match[2], float(match[3]), match[4], float(match[5]), match[6], float(match[7]))
            for match in map(COVER_WORST.match, output.splitlines()) if match]


# case, {group: spread}
COVER = [
    ("cover_none", {"row": 0.0}),
    ("cover_equal", {"row": 0.0}),
    ("cover_one_finger", {"row": 0.125}),
    ("cover_edge", {"row": 0.375}),
    ("cover_order_ad", {"ends": 0.5}),
    ("cover_order_da", {"ends": 0.5}),
    ("cover_near_pass", {"row": 0.12 / 64}),
    ("cover_near_fail", {"row": 0.14 / 64}),
    ("cover_two_layers", {"pair": 1.0}),
    ("cover_fill", {"pair": 0.5}),
    ("cover_resistors_equal", {"resistors": 0.0}),
    ("cover_resistors_one", {"resistors": 2 * 1.4 / (1.4 * 48.4)}),
    ("cover_two_groups", {"left": 0.0, "right": 0.25}),
]


@pytest.mark.parametrize("case, spreads", COVER, ids=[row[0] for row in COVER])
def test_cover(cases, case, spreads):
    result = run("cover", cases / f"{case}.gds")
    found = figures(result.stdout)
    failing = sum(spread > 0.002 for spread in spreads.values())

    assert result.returncode == (1 if failing else 0), result.stderr
    assert found["cover_violations"] == failing
    assert found["cover_groups"] == len(spreads)
    for group, spread in spreads.items():
        assert found[f"cover_spread_{group}"] == pytest.approx(spread, abs=1e-4)
    assert {worst[0] for worst in cover_worst(result.stdout)} == {group for group, spread in spreads.items()
                                                                  if spread > 0.002}


def test_cover_plate_edge_fraction(cases):
    layers = cover_layers(run("cover", cases / "cover_edge.gds").stdout)
    fractions, spread = layers[("row", "MIM")]
    assert fractions == {"A": pytest.approx(0.375, abs=1e-4), "B": 0.0, "C": 0.0, "D": 0.0}
    assert spread == pytest.approx(0.375, abs=1e-4)
    assert set(layers) == {("row", "MIM"), ("row", "any")}


def test_cover_equal_layers(cases):
    layers = cover_layers(run("cover", cases / "cover_equal.gds").stdout)
    assert layers[("row", "Metal3")] == ({"A": 1.0, "B": 1.0, "C": 1.0, "D": 1.0}, 0.0)
    assert layers[("row", "MIM")] == ({"A": 0.5, "B": 0.5, "C": 0.5, "D": 0.5}, 0.0)


@pytest.mark.parametrize("case, low, high", [("cover_order_ad", "A", "D"), ("cover_order_da", "D", "A")])
def test_cover_names_both_ends(cases, case, low, high):
    result = run("cover", cases / f"{case}.gds")
    worst = [row for row in cover_worst(result.stdout) if row[1] == "Metal4"]
    assert worst == [("ends", "Metal4", 0.5, low, 0.25, high, 0.75)]


def test_cover_each_layer_on_its_own(cases):
    result = run("cover", cases / "cover_two_layers.gds")
    layers = cover_layers(result.stdout)
    assert layers[("pair", "any")] == ({"A": 1.0, "B": 1.0}, 0.0)
    assert {row[1] for row in cover_worst(result.stdout)} == {"Metal3", "Metal4"}


# GROUP LISTS THAT CANNOT BE CHECKED
def group_list(folder, name, text):
    path = folder / f"{name}.groups.json"
    path.write_text(text(json.loads((folder / "cover_equal.groups.json").read_text())))
    return path


def edit(change):
    def text(record):
        change(record)
        return json.dumps(record)
    return text


def first(record):
    return record["groups"][0]["fingers"][0]


def second(record):
    return record["groups"][0]["fingers"][1]


BROKEN_GROUPS = [
    ("missing", None),
    ("empty_file", lambda record: ""),
    ("garbled", lambda record: random.Random(3).randbytes(300).decode("latin-1")),
    ("truncated", lambda record: json.dumps(record)[:80]),
    ("no_groups", edit(lambda record: record.pop("groups"))),
    ("empty_groups", edit(lambda record: record.update(groups=[]))),
    ("other_cell", edit(lambda record: record.update(cell="gm_core"))),
    ("other_unit", edit(lambda record: record.update(unit="dbu"))),
    ("one_finger", edit(lambda record: record["groups"][0].update(fingers=[first(record)]))),
    ("finger_moved", edit(lambda record: second(record).update(box=[6.1, 0, 10.1, 16]))),
    ("finger_grown", edit(lambda record: second(record).update(box=[6, 0, 10, 17]))),
    ("three_numbers", edit(lambda record: first(record).update(box=[0, 0, 4]))),
    ("text_box", edit(lambda record: first(record).update(box=["0", 0, 4, 16]))),
    ("no_name", edit(lambda record: first(record).pop("name"))),
    ("twice", edit(lambda record: second(record).update(name="A"))),
    ("same_box", edit(lambda record: second(record).update(box=[0, 0, 4, 16]))),
    ("group_twice", edit(lambda record: record["groups"].append(record["groups"][0]))),
    ("not_a_list", edit(lambda record: record.update(groups={"row": []}))),
]


@pytest.mark.parametrize("name, change", BROKEN_GROUPS, ids=[row[0] for row in BROKEN_GROUPS])
def test_cover_broken_group_list_fails(cases, name, change):
    path = cases / "missing.groups.json" if change is None else group_list(cases, name, change)
    result = run("cover", cases / "cover_equal.gds", "--groups", path)
    assert result.returncode == 2, result.stdout
    assert result.stderr.strip()
    assert "cover_violations" not in result.stdout


def test_cover_finds_the_list_beside_the_gds(cases, tmp_path):
    gds = tmp_path / "TOP.gds"
    gds.write_bytes((cases / "cover_one_finger.gds").read_bytes())
    assert run("cover", gds).returncode == 2
    (tmp_path / "TOP.groups.json").write_text((cases / "cover_one_finger.groups.json").read_text())
    assert run("cover", gds).returncode == 1
