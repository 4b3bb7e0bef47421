import os
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "doc"))
import plot_curves  # noqa: E402

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "doc", "plot_curves.py")


def test_own_noise_takes_out_load_and_sources_in_squares():
    # output 5, load 3 and sources 0 leave 4 at the output; with a gain of 2 that is 2 at the input
    data = np.array([[1e3, 2.5, 5.0, 3.0, 0.0], [1e4, 2.5, 5.0, 0.0, 4.0]])
    assert plot_curves.own_noise(data) == pytest.approx([2.0, 1.5])


def test_missing_file_is_refused(tmp_path):
    with pytest.raises(ValueError):
        plot_curves.load(str(tmp_path / "absent.txt"), 2, 3)


@pytest.mark.parametrize("text", ["1 2\n3 4\n", "1 2 3\n4 5 6\n7 8 9\n", "1 2\n3 nan\n5 6\n", "1 2\n3 x\n5 6\n"])
def test_short_or_garbled_table_is_refused(tmp_path, text):
    path = tmp_path / "table.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        plot_curves.load(str(path), 2, 3)


def test_script_stops_before_drawing_on_a_bad_input(tmp_path):
    good = tmp_path / "good.txt"
    np.savetxt(good, np.column_stack([np.arange(1, 201), np.zeros(200), np.zeros(200)]))
    bad = tmp_path / "bad.txt"
    bad.write_text("1 2\n")
    command = [sys.executable, SCRIPT, "--out", str(tmp_path), "--ac", str(good), "--thd", str(bad),
               "--wake-pos", str(bad), "--wake-neg", str(bad), "--noise", str(bad)]
    result = subprocess.run(command, capture_output=True, text=True)
    assert result.returncode != 0
    assert not list(tmp_path.glob("*.png"))
