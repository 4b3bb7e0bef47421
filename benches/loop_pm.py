import glob
import os
import re
import sys

import numpy as np

CASES = {"1": "vd0", "2": "vdp100", "3": "vdn100"}
UNITS = ("1", "2")


def read_complex(path, vectors):
    data = np.loadtxt(path, ndmin=2)
    if data.shape[0] < 2 or data.shape[1] != 1 + 2 * vectors:
        raise ValueError(f"{path}: expected {1 + 2 * vectors} columns, found {data.shape[1]}")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: a value is not finite")
    freq = data[:, 0]
    if np.any(np.diff(freq) <= 0):
        raise ValueError(f"{path}: frequencies do not rise")
    columns = [data[:, 1 + 2 * k] + 1j * data[:, 2 + 2 * k] for k in range(vectors)]
    return freq, columns


def tian_loop_gain(v_a, v_fb, i_probe):
    t_v = -v_a / v_fb
    t_i = (1.0 - i_probe) / i_probe
    return (t_v * t_i - 1.0) / (t_v + t_i + 2.0)


def phase_margin(freq, loop_gain):
    """Phase margin in degrees at the first unity crossing; a loop with no crossing fails."""
    magnitude = np.abs(loop_gain)
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    if magnitude[0] <= 1.0:
        raise ValueError("loop gain is below one at the lowest frequency")
    below = np.nonzero(magnitude < 1.0)[0]
    if below.size == 0:
        raise ValueError("loop gain never falls below one")
    k = below[0]
    x0, x1 = np.log10(freq[k - 1]), np.log10(freq[k])
    y0, y1 = np.log10(magnitude[k - 1]), np.log10(magnitude[k])
    share = y0 / (y0 - y1)
    crossing = 10 ** (x0 + share * (x1 - x0))
    phase_at = phase[k - 1] + share * (phase[k] - phase[k - 1])
    # negative feedback starts near 0 degrees; near +-180 the loop is positive feedback
    if abs(phase[0]) > 90.0:
        return -180.0, crossing
    return 180.0 + phase_at, crossing


def gain_at(freq, loop_gain, target):
    return float(np.interp(np.log10(target), np.log10(freq), np.abs(loop_gain)))


def main(folder):
    found = sorted(glob.glob(os.path.join(folder, "loop_k*_u*_voltage.txt")))
    keys = []
    for path in found:
        match = re.search(r"loop_k(\d+)_u(\d+)_voltage\.txt$", path)
        keys.append((match.group(1), match.group(2)))
    expected = [(case, unit) for case in CASES for unit in UNITS]
    if sorted(keys) != sorted(expected):
        raise SystemExit(f"loop data incomplete in {folder}: found {sorted(keys)}")

    margins = []
    gains = []
    for case, unit in expected:
        stem = os.path.join(folder, f"loop_k{case}_u{unit}")
        freq, (v_a, v_fb) = read_complex(stem + "_voltage.txt", 2)
        freq_i, (i_probe,) = read_complex(stem + "_current.txt", 1)
        if len(freq) != len(freq_i) or not np.allclose(freq, freq_i):
            raise SystemExit(f"{stem}: the two injections use other frequencies")
        loop_gain = tian_loop_gain(v_a, v_fb, i_probe)
        margin, crossing = phase_margin(freq, loop_gain)
        gain_10k = 20 * np.log10(gain_at(freq, loop_gain, 10e3))
        name = f"u{unit}_{CASES[case]}"
        print(f"pm_{name}_deg = {margin:.3f}")
        print(f"fc_{name}_khz = {crossing / 1e3:.2f}")
        margins.append(margin)
        gains.append(gain_10k)
    print(f"loop_gain_10k_db = {min(gains):.3f}")
    print(f"pm_deg = {min(margins):.3f}")


if __name__ == "__main__":
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("SIGNOFF_DIR is not set")
    main(folder)
