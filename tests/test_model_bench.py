import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
import model_bench  # noqa: E402


def test_crossing_rising_and_falling():
    time = np.linspace(0, 10e-6, 1001)
    ramp = time / 10e-6
    assert model_bench.crossing(time, ramp, 0.25) == pytest.approx(2.5e-6, rel=1e-6)
    assert model_bench.crossing(time, 1 - ramp, 0.25, falling=True) == pytest.approx(7.5e-6, rel=1e-6)
    # a falling waveform never passes a level upwards
    with pytest.raises(SystemExit):
        model_bench.crossing(time, 1 - ramp, 0.25, after=1e-6)


def test_crossing_never_reached_fails():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(SystemExit):
        model_bench.crossing(time, np.zeros_like(time), 0.5)


def test_first_order_recovers_delay_and_tau():
    time = np.linspace(0, 5e-6, 50001)
    since = time - 1e-6 - 0.3e-6
    wave = 0.5 + 0.1 * np.where(since > 0, 1 - np.exp(-since / 0.2e-6), 0.0)
    delay, tau = model_bench.first_order(time, wave, 0.5, 0.6, 1e-6)
    assert delay == pytest.approx(0.3e-6, rel=0.01)
    assert tau == pytest.approx(0.2e-6, rel=0.01)


def test_first_order_falling():
    time = np.linspace(0, 5e-6, 50001)
    since = time - 1e-6 - 0.4e-6
    wave = 0.85 - 0.3 * np.where(since > 0, 1 - np.exp(-since / 0.5e-6), 0.0)
    delay, tau = model_bench.first_order(time, wave, 0.85, 0.55, 1e-6)
    assert delay == pytest.approx(0.4e-6, rel=0.01)
    assert tau == pytest.approx(0.5e-6, rel=0.01)


def test_slope_factor_known_answer():
    n_ut = 0.05
    small, large = np.tanh(0.05 / (2 * n_ut)), np.tanh(0.15 / (2 * n_ut))
    assert model_bench.slope_factor(small, large, 0.05, 0.15) == pytest.approx(n_ut, rel=1e-4)
    assert model_bench.slope_factor(2 * small, 2 * large, 0.05, 0.15) == pytest.approx(n_ut, rel=1e-4)


def test_slope_factor_swapped_rates_fail():
    small, large = np.tanh(0.5), np.tanh(1.5)
    with pytest.raises(SystemExit):
        model_bench.slope_factor(large, small, 0.05, 0.15)


def test_low_side_limit_known_answer():
    resistance, v_ref = 200e3, 0.6
    v_source = np.linspace(0.5, 0.0, 101)
    # MNB sinks up to 2 uA; beyond it the 10 kOhm source takes the rest
    battery = (v_ref - v_source) / resistance
    excess = np.clip(battery - 2e-6, 0, None)
    v_in = v_source + excess * model_bench.SOURCE_OHM
    limit = model_bench.low_side_limit(v_source, v_in, v_ref, resistance)
    # the source takes 10 % of I_R where I_R = 2 uA / 0.9, at v(in) = 0.6 - R I_R
    assert limit == pytest.approx(v_ref - resistance * 2e-6 / 0.9, abs=0.01)


def test_low_side_limit_fails_without_limit_or_on_a_rising_sweep():
    v_source = np.linspace(0.5, 0.0, 101)
    with pytest.raises(SystemExit):
        model_bench.low_side_limit(v_source, v_source, 0.6, 200e3)
    with pytest.raises(SystemExit):
        model_bench.low_side_limit(v_source[::-1], v_source[::-1], 0.6, 200e3)


def test_wake_errors_in_both_orders():
    assert model_bench.wake_errors([(6.0, 5.0), (5.0, 5.0)]) == pytest.approx([20.0, 0.0])
    assert max(model_bench.wake_errors([(5.0, 5.0), (4.0, 5.0)])) == pytest.approx(20.0)
    assert max(model_bench.wake_errors([(4.5, 5.0), (6.0, 5.0)])) == pytest.approx(20.0)


def test_wake_errors_reject_a_dead_circuit():
    with pytest.raises(SystemExit):
        model_bench.wake_errors([(5.0, 0.0)])
    with pytest.raises(SystemExit):
        model_bench.wake_errors([(float("nan"), 5.0)])


def test_table_rejects_garbled_file(tmp_path, monkeypatch):
    monkeypatch.setattr(model_bench, "FOLDER", str(tmp_path))
    (tmp_path / "bias.txt").write_text("0 1 2\n1 nan 3\n" * 10)
    with pytest.raises(SystemExit):
        model_bench.table("bias.txt", 2)
    with pytest.raises((SystemExit, OSError)):
        model_bench.table("missing.txt", 2)
