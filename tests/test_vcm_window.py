import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import sweep_figures  # noqa: E402
import vcm_window  # noqa: E402

BENCHES = os.path.join(os.path.dirname(__file__), "..", "benches")
CASES = os.path.join(os.path.dirname(__file__), "cases")
GRID = [round(0.30 + 0.02 * k, 2) for k in range(21)]  # 0.30 to 0.70 V


def vee(low_slope, high_slope):
    """THD of -60 dB at 0.50 V, rising by the given dB per volt on each side."""
    return [-60 + (low_slope * (0.5 - v) if v < 0.5 else high_slope * (v - 0.5)) for v in GRID]


def write_run(folder, corner, vcm, thd, gain, extra=""):
    run = folder / f"{corner}_vcm_{vcm}"
    run.mkdir()
    (run / "run.log").write_text(f"No. of Data Rows : 6080\n{extra}thd_db = {thd}\ngain_db = {gain}\n")


def write_sweep(folder, corner, thd, gain=None):
    for k, vcm in enumerate(GRID):
        write_run(folder, corner, vcm, thd[k], -0.1 if gain is None else gain[k])


def run_script(folder, *options):
    script = os.path.join(BENCHES, "vcm_window.py")
    return subprocess.run([sys.executable, script, str(folder), *options], capture_output=True, text=True)


# WINDOW EDGES

def test_symmetric_vee_crosses_where_expected():
    # -60 + 200 |v - 0.5| reaches -36 dB at 0.5 -+ 0.12 V
    low, low_open, high, high_open = vcm_window.window(GRID, vee(200, 200), 0.5, -36)
    assert low == pytest.approx(0.38, abs=1e-9)
    assert high == pytest.approx(0.62, abs=1e-9)
    assert not low_open and not high_open


def test_steeper_high_side_narrows_only_the_high_edge():
    low, _, high, _ = vcm_window.window(GRID, vee(200, 400), 0.5, -36)
    assert low == pytest.approx(0.38, abs=1e-9)
    assert high == pytest.approx(0.56, abs=1e-9)


def test_steeper_low_side_narrows_only_the_low_edge():
    low, _, high, _ = vcm_window.window(GRID, vee(400, 200), 0.5, -36)
    assert low == pytest.approx(0.44, abs=1e-9)
    assert high == pytest.approx(0.62, abs=1e-9)


def test_window_reaching_the_sweep_end_is_marked_open():
    low, low_open, high, high_open = vcm_window.window(GRID, vee(20, 200), 0.5, -36)
    assert (low, low_open) == (0.30, True)
    assert high == pytest.approx(0.62, abs=1e-9) and not high_open


def test_passing_island_beyond_a_failure_is_left_out():
    thd = vee(200, 200)
    thd[GRID.index(0.34)] = -50
    low, _, _, _ = vcm_window.window(GRID, thd, 0.5, -36)
    assert low == pytest.approx(0.38, abs=1e-9)


def test_failure_at_the_centre_gives_no_window():
    thd = vee(200, 200)
    thd[GRID.index(0.5)] = -30
    assert vcm_window.window(GRID, thd, 0.5, -36) is None


def test_sweep_without_the_centre_is_refused():
    with pytest.raises(ValueError):
        vcm_window.window([0.41, 0.43, 0.45], [-60, -60, -60], 0.5, -36)


# THD AND GAIN TOGETHER

@pytest.mark.parametrize("thd_first", [True, False])
def test_narrower_window_wins_on_each_side_in_either_order(thd_first):
    thd = (0.38, False, 0.62, False)
    gain = (0.42, False, 0.58, True)
    first, second = (thd, gain) if thd_first else (gain, thd)
    assert vcm_window.both(first, second) == (0.42, False, 0.58, True)


@pytest.mark.parametrize("thd_first", [True, False])
def test_each_side_takes_its_own_narrower_window(thd_first):
    thd = (0.40, False, 0.56, False)
    gain = (0.36, True, 0.60, False)
    first, second = (thd, gain) if thd_first else (gain, thd)
    assert vcm_window.both(first, second) == (0.40, False, 0.56, False)


def test_gain_window_binds_the_combined_edge():
    gain = [0.1 if v < 0.6 else 0.9 for v in GRID]
    points = [(v, {"thd_db": t, "gain_db": -g}) for v, t, g in zip(GRID, vee(200, 200), gain)]
    by_thd, by_both = vcm_window.corner_windows(points)
    assert by_thd[2] == pytest.approx(0.62, abs=1e-9)
    # |gain| goes from 0.1 at 0.58 V to 0.9 at 0.60 V, so 0.5 dB at 0.59 V
    assert by_both[2] == pytest.approx(0.59, abs=1e-9)
    assert by_both[0] == pytest.approx(0.38, abs=1e-9)


# READING THE RUNS

def test_table_from_run_folders(tmp_path):
    write_sweep(tmp_path, "tt", vee(200, 200))
    write_sweep(tmp_path, "slow", vee(200, 400))
    write_sweep(tmp_path, "slow_lowr", vee(400, 200))
    result = run_script(tmp_path, "--corners", "tt,slow,slow_lowr")
    assert result.returncode == 0, result.stderr
    rows = {line.split("|")[1].strip(): line for line in result.stdout.splitlines()[2:]}
    assert "| 0.380 | 0.620 |" in rows["tt"]
    assert "| 0.380 | 0.560 |" in rows["slow"]
    assert "| 0.440 | 0.620 |" in rows["slow_lowr"]


def test_real_log_is_read():
    figures = sweep_figures.read_figures(os.path.join(CASES, "thd_run.log"))
    assert figures["thd_db"] == pytest.approx(-56.9989)
    assert figures["gain_db"] == pytest.approx(-0.0861722)


def test_missing_corner_fails(tmp_path):
    write_sweep(tmp_path, "tt", vee(200, 200))
    result = run_script(tmp_path)
    assert result.returncode != 0 and result.stdout == ""


def test_missing_log_fails(tmp_path):
    write_sweep(tmp_path, "tt", vee(200, 200))
    os.remove(tmp_path / "tt_vcm_0.4" / "run.log")
    result = run_script(tmp_path, "--corners", "tt")
    assert result.returncode != 0 and result.stdout == ""


@pytest.mark.parametrize("text", ["", "nan", "-4x"])
def test_garbled_figure_fails(tmp_path, text):
    write_sweep(tmp_path, "tt", vee(200, 200))
    (tmp_path / "tt_vcm_0.4" / "run.log").write_text(f"thd_db = {text}\ngain_db = -0.1\n")
    result = run_script(tmp_path, "--corners", "tt")
    assert result.returncode != 0 and result.stdout == ""


def test_run_with_an_ngspice_error_fails(tmp_path):
    write_sweep(tmp_path, "tt", vee(200, 200))
    (tmp_path / "tt_vcm_0.4").rename(tmp_path / "moved")
    write_run(tmp_path, "tt", 0.4, -60, -0.1, extra="Error: no such vector v(outp)\n")
    result = run_script(tmp_path, "--corners", "tt")
    assert result.returncode != 0 and result.stdout == ""


def test_empty_folder_fails(tmp_path):
    result = run_script(tmp_path / "absent", "--corners", "tt")
    assert result.returncode != 0 and result.stdout == ""
