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
}
LAYERS = ["metal1", "metal2", "metal3", "metal4", "metal5", "topmetal2"]
PLACE = re.compile(r"^(\S+) violation at \((-?[\d.]+), (-?[\d.]+)\) um")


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
    result = run(script, make(cases))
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
