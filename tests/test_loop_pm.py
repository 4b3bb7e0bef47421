import os
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import loop_pm  # noqa: E402

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "benches", "loop_pm.py")
FREQ = np.logspace(3, 8, 401)


def two_pole_loop(gain, pole1, pole2):
    s = 2j * np.pi * FREQ
    return gain / ((1 + s / (2 * np.pi * pole1)) * (1 + s / (2 * np.pi * pole2)))


def probe_data(loop_gain, z_load):
    """Probe voltages and current of a unilateral loop: a Norton driver at a, a load z_load at fb.

    The driver has output impedance z_drive, and T = g z_drive z_load / (z_drive + z_load).
    """
    z_drive = 210e3 * np.ones_like(FREQ)
    g = loop_gain * (z_drive + z_load) / (z_drive * z_load)
    t_v = g * z_drive + z_drive / z_load
    v_fb = -1 / (1 + t_v)
    v_a = t_v / (1 + t_v)
    v_node = 1 / (1 / z_load + 1 / z_drive + g)
    i_probe = v_node / z_load
    return v_a, v_fb, i_probe


def analytic_margin(gain, pole1, pole2):
    magnitude = np.abs(two_pole_loop(gain, pole1, pole2))
    dense = np.logspace(3, 8, 200001)
    s = 2j * np.pi * dense
    loop = gain / ((1 + s / (2 * np.pi * pole1)) * (1 + s / (2 * np.pi * pole2)))
    k = np.nonzero(np.abs(loop) < 1)[0][0]
    assert magnitude[0] > 1
    return 180 + np.degrees(np.angle(loop[k]))


def write_case(folder, case, unit, loop_gain, z_load=None):
    if z_load is None:
        z_load = 1 / (2j * np.pi * FREQ * 100e-15)
    v_a, v_fb, i_probe = probe_data(loop_gain, z_load)
    stem = os.path.join(folder, f"loop_k{case}_u{unit}")
    np.savetxt(stem + "_voltage.txt", np.column_stack([FREQ, v_a.real, v_a.imag, v_fb.real, v_fb.imag]))
    np.savetxt(stem + "_current.txt", np.column_stack([FREQ, i_probe.real, i_probe.imag]))


def run_script(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, SCRIPT], env=env, capture_output=True, text=True)


def figures(output):
    values = {}
    for line in output.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return values


def test_tian_recovers_loop_gain_with_finite_load():
    loop = two_pole_loop(100, 10e3, 3e6)
    v_a, v_fb, i_probe = probe_data(loop, 50e3 * np.ones_like(FREQ))
    assert np.allclose(loop_pm.tian_loop_gain(v_a, v_fb, i_probe), loop, rtol=1e-9)


def test_margin_of_two_pole_loop():
    loop = two_pole_loop(100, 10e3, 2e6)
    margin, crossing = loop_pm.phase_margin(FREQ, loop)
    assert margin == pytest.approx(analytic_margin(100, 10e3, 2e6), abs=0.3)
    assert 60 < margin < 70
    # |T| = 1 where (f/10k) sqrt(1 + (f/2M)^2) = 100, at 0.910 MHz
    assert crossing == pytest.approx(0.910e6, rel=0.01)


def test_margin_halves_when_second_pole_moves_down():
    high = loop_pm.phase_margin(FREQ, two_pole_loop(100, 10e3, 4e6))[0]
    low = loop_pm.phase_margin(FREQ, two_pole_loop(100, 10e3, 0.5e6))[0]
    assert high == pytest.approx(analytic_margin(100, 10e3, 4e6), abs=0.3)
    assert low == pytest.approx(analytic_margin(100, 10e3, 0.5e6), abs=0.3)
    assert low < 45 < high


def test_positive_feedback_fails():
    margin, _ = loop_pm.phase_margin(FREQ, -two_pole_loop(100, 10e3, 2e6))
    assert margin < 0


def test_no_crossing_raises():
    with pytest.raises(ValueError):
        loop_pm.phase_margin(FREQ, 0.5 * np.ones_like(FREQ, dtype=complex))


@pytest.mark.parametrize("worse_unit", ["1", "2"])
def test_script_prints_the_smaller_margin(tmp_path, worse_unit):
    good = two_pole_loop(100, 10e3, 4e6)
    bad = two_pole_loop(100, 10e3, 1e6)
    for case in ("1", "2", "3"):
        for unit in ("1", "2"):
            write_case(tmp_path, case, unit, bad if (unit == worse_unit and case == "3") else good)
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["pm_deg"] == pytest.approx(analytic_margin(100, 10e3, 1e6), abs=0.3)
    assert values[f"pm_u{worse_unit}_vdn100_deg"] == values["pm_deg"]


def test_script_fails_on_missing_file(tmp_path):
    for case in ("1", "2", "3"):
        for unit in ("1", "2"):
            write_case(tmp_path, case, unit, two_pole_loop(100, 10e3, 4e6))
    os.remove(tmp_path / "loop_k2_u1_current.txt")
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "pm_deg" not in result.stdout


def test_script_fails_on_garbled_file(tmp_path):
    for case in ("1", "2", "3"):
        for unit in ("1", "2"):
            write_case(tmp_path, case, unit, two_pole_loop(100, 10e3, 4e6))
    (tmp_path / "loop_k1_u2_voltage.txt").write_text("1e3 0.5 nan\n2e3 oops\n")
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "pm_deg" not in result.stdout


def test_script_fails_without_folder():
    env = {k: v for k, v in os.environ.items() if k != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, SCRIPT], env=env, capture_output=True, text=True)
    assert result.returncode != 0
