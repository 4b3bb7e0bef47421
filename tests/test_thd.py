import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
import thd  # noqa: E402

N, PERIODS = 256, 5


def wave(*parts, offset=0.5):
    phase = 2 * np.pi * np.arange(N * PERIODS) / N
    return offset + sum(amplitude * np.sin(k * phase) for k, amplitude in parts)


def test_pure_sine_has_no_distortion():
    assert thd.thd_db(wave((1, 0.1)), N, PERIODS) < -150


def test_third_harmonic_at_one_percent_reads_minus_40():
    assert thd.thd_db(wave((1, 0.1), (3, 0.001)), N, PERIODS) == pytest.approx(-40.0, abs=0.01)


def test_second_and_third_add_in_power():
    # 3 % and 4 % give 5 %, -26.02 dB
    assert thd.thd_db(wave((1, 1.0), (2, 0.03), (3, 0.04)), N, PERIODS) == pytest.approx(-26.02, abs=0.01)


def test_twice_the_harmonic_reads_6_db_more():
    low = thd.thd_db(wave((1, 0.1), (3, 0.001)), N, PERIODS)
    high = thd.thd_db(wave((1, 0.1), (3, 0.002)), N, PERIODS)
    assert high - low == pytest.approx(6.02, abs=0.01)


def test_gain_and_its_sign():
    assert thd.gain_db(wave((1, 0.05)), 0.1, N, PERIODS) == pytest.approx(-6.02, abs=0.01)
    with pytest.raises(ValueError):
        thd.gain_db(wave((1, -0.1)), 0.1, N, PERIODS)


def test_short_or_garbled_input_fails():
    with pytest.raises(ValueError):
        thd.thd_db(wave((1, 0.1))[: N * PERIODS - 1], N, PERIODS)
    broken = wave((1, 0.1))
    broken[10] = np.nan
    with pytest.raises(ValueError):
        thd.thd_db(broken, N, PERIODS)
    with pytest.raises(ValueError):
        thd.thd_db(np.full(N * PERIODS, 0.5), N, PERIODS)
    with pytest.raises(ValueError):
        thd.thd_db(wave((1, 0.1)), 16, PERIODS)
