import os
import subprocess
import sys

import numpy as np
import pytest

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "benches", "sweep_figures.py")


def write_run(folder, name, text):
    (folder / name).mkdir()
    (folder / name / "run.log").write_text(text)


def run_script(folder, *options):
    command = [sys.executable, SCRIPT, str(folder), "vamp", "thd_db", *options]
    return subprocess.run(command, capture_output=True, text=True)


def test_table_is_scaled_and_sorted(tmp_path):
    write_run(tmp_path, "tt_vamp_0.1", "thd_db = -37.4\ngain_db = -0.15\n")
    write_run(tmp_path, "tt_vamp_0.0125", "thd_db = -70.2\n")
    write_run(tmp_path, "tt_vamp_0.05", "thd_db = -57.0\n")
    write_run(tmp_path, "fast_vamp_0.05", "thd_db = -55.7\n")
    result = run_script(tmp_path, "--corner", "tt", "--scale", "4000")
    assert result.returncode == 0, result.stderr
    table = np.loadtxt(result.stdout.splitlines())
    # vamp per input, so 4 vamp is the differential peak to peak
    assert table.tolist() == [[50, -70.2], [200, -57.0], [400, -37.4]]


def test_other_corner_is_not_mixed_in(tmp_path):
    write_run(tmp_path, "tt_vamp_0.05", "thd_db = -57.0\n")
    write_run(tmp_path, "fast_vamp_0.05", "thd_db = -55.7\n")
    result = run_script(tmp_path, "--corner", "fast")
    assert np.loadtxt(result.stdout.splitlines()).tolist() == [0.05, -55.7]


@pytest.mark.parametrize("text", ["gain_db = -0.1\n", "thd_db = \n", "thd_db = inf\n", "Error: no such vector\nthd_db = -50\n"])
def test_missing_or_broken_figure_fails(tmp_path, text):
    write_run(tmp_path, "tt_vamp_0.05", "thd_db = -57.0\n")
    write_run(tmp_path, "tt_vamp_0.1", text)
    result = run_script(tmp_path, "--corner", "tt")
    assert result.returncode != 0 and result.stdout == ""


def test_missing_corner_fails(tmp_path):
    write_run(tmp_path, "tt_vamp_0.05", "thd_db = -57.0\n")
    result = run_script(tmp_path, "--corner", "slow")
    assert result.returncode != 0 and result.stdout == ""
