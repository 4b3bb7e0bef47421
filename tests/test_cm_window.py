import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import cm_window  # noqa: E402
import sweep_figures  # noqa: E402

BENCHES = os.path.join(os.path.dirname(__file__), "..", "benches")
CASES = os.path.join(os.path.dirname(__file__), "cases")
GRID = [round(-0.20 + 0.02 * k, 2) for k in range(21)]  # -200 to +200 mV about the vcm pin


def vee(low_slope, high_slope):
    """THD of -60 dB at the vcm pin, rising by the given dB per volt on each side."""
    return [-60 + (-low_slope * v if v < 0 else high_slope * v) for v in GRID]


def write_run(folder, corner, vicm, thd, extra=""):
    run = folder / f"{corner}_vicm_{vicm}"
    run.mkdir()
    (run / "run.log").write_text(f"No. of Data Rows : 6080\n{extra}thd_db = {thd}\ngain_db = -0.1\n")


def write_sweep(folder, corner, thd):
    for k, vicm in enumerate(GRID):
        write_run(folder, corner, vicm, thd[k])


def run_script(folder, *options):
    script = os.path.join(BENCHES, "cm_window.py")
    return subprocess.run([sys.executable, script, str(folder), *options], capture_output=True, text=True)


# WINDOW EDGES

def test_symmetric_vee_crosses_where_expected():
    # -60 + 200 |v| reaches -36 dB at -+120 mV
    low, low_open, high, high_open = cm_window.window(GRID, vee(200, 200), 0.0, -36)
    assert low == pytest.approx(-0.12, abs=1e-9)
    assert high == pytest.approx(0.12, abs=1e-9)
    assert not low_open and not high_open


def test_steeper_high_side_narrows_only_the_high_edge():
    low, _, high, _ = cm_window.window(GRID, vee(200, 400), 0.0, -36)
    assert low == pytest.approx(-0.12, abs=1e-9)
    assert high == pytest.approx(0.06, abs=1e-9)


def test_steeper_low_side_narrows_only_the_low_edge():
    low, _, high, _ = cm_window.window(GRID, vee(400, 200), 0.0, -36)
    assert low == pytest.approx(-0.06, abs=1e-9)
    assert high == pytest.approx(0.12, abs=1e-9)


def test_window_reaching_the_sweep_end_is_marked_open():
    low, low_open, high, high_open = cm_window.window(GRID, vee(20, 200), 0.0, -36)
    assert (low, low_open) == (-0.20, True)
    assert high == pytest.approx(0.12, abs=1e-9) and not high_open


def test_passing_island_beyond_a_failure_is_left_out():
    thd = vee(200, 200)
    thd[GRID.index(-0.16)] = -50
    low, _, _, _ = cm_window.window(GRID, thd, 0.0, -36)
    assert low == pytest.approx(-0.12, abs=1e-9)


def test_failure_at_the_centre_gives_no_window():
    thd = vee(200, 200)
    thd[GRID.index(0.0)] = -30
    assert cm_window.window(GRID, thd, 0.0, -36) is None


def test_sweep_without_the_centre_is_refused():
    with pytest.raises(ValueError):
        cm_window.window([-0.03, -0.01, 0.01], [-60, -60, -60], 0.0, -36)


# WINDOW WITHIN 3 DB OF THE CENTRE

def test_margin_window_follows_the_centre_thd():
    # -57 dB is 3 dB above -60 dB at the centre, reached at -+15 mV with 200 dB/V
    nominal, by_limit, by_margin = cm_window.corner_windows([(v, {"thd_db": t}) for v, t in zip(GRID, vee(200, 200))])
    assert nominal == pytest.approx(-60)
    assert by_limit[0] == pytest.approx(-0.12, abs=1e-9) and by_limit[2] == pytest.approx(0.12, abs=1e-9)
    assert by_margin[0] == pytest.approx(-0.015, abs=1e-9) and by_margin[2] == pytest.approx(0.015, abs=1e-9)


def test_margin_window_moves_with_a_worse_centre():
    # the same slopes from -50 dB at the centre: within 3 dB still spans -+15 mV, -36 dB only -+70 mV
    thd = [t + 10 for t in vee(200, 200)]
    nominal, by_limit, by_margin = cm_window.corner_windows([(v, {"thd_db": t}) for v, t in zip(GRID, thd)])
    assert nominal == pytest.approx(-50)
    assert by_limit[2] == pytest.approx(0.07, abs=1e-9)
    assert by_margin[2] == pytest.approx(0.015, abs=1e-9)


# READING THE RUNS

def test_table_from_run_folders(tmp_path):
    write_sweep(tmp_path, "tt", vee(200, 200))
    write_sweep(tmp_path, "slow", vee(200, 400))
    write_sweep(tmp_path, "slow_lowr", vee(400, 200))
    result = run_script(tmp_path, "--corners", "tt,slow,slow_lowr")
    assert result.returncode == 0, result.stderr
    rows = {line.split("|")[1].strip(): line for line in result.stdout.splitlines()[2:]}
    assert "| -60.0 | -120 | +120 | -15 | +15 |" in rows["tt"]
    assert "| -60.0 | -120 | +60 | -15 | +8 |" in rows["slow"]
    assert "| -60.0 | -60 | +120 | -8 | +15 |" in rows["slow_lowr"]


def test_real_log_is_read():
    figures = sweep_figures.read_figures(os.path.join(CASES, "thd_run.log"))
    assert figures["thd_db"] == pytest.approx(-56.9989)


def test_missing_corner_fails(tmp_path):
    write_sweep(tmp_path, "tt", vee(200, 200))
    result = run_script(tmp_path)
    assert result.returncode != 0 and result.stdout == ""


def test_missing_log_fails(tmp_path):
    write_sweep(tmp_path, "tt", vee(200, 200))
    os.remove(tmp_path / "tt_vicm_-0.1" / "run.log")
    result = run_script(tmp_path, "--corners", "tt")
    assert result.returncode != 0 and result.stdout == ""


@pytest.mark.parametrize("text", ["", "nan", "-4x"])
def test_garbled_figure_fails(tmp_path, text):
    write_sweep(tmp_path, "tt", vee(200, 200))
    (tmp_path / "tt_vicm_-0.1" / "run.log").write_text(f"thd_db = {text}\n")
    result = run_script(tmp_path, "--corners", "tt")
    assert result.returncode != 0 and result.stdout == ""


def test_run_with_an_ngspice_error_fails(tmp_path):
    write_sweep(tmp_path, "tt", vee(200, 200))
    (tmp_path / "tt_vicm_-0.1").rename(tmp_path / "moved")
    write_run(tmp_path, "tt", -0.1, -60, extra="Error: no such vector v(outp)\n")
    result = run_script(tmp_path, "--corners", "tt")
    assert result.returncode != 0 and result.stdout == ""


def test_empty_folder_fails(tmp_path):
    result = run_script(tmp_path / "absent", "--corners", "tt")
    assert result.returncode != 0 and result.stdout == ""
