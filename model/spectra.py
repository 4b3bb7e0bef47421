import argparse
import os
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import thd  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
AMPLITUDES_MVPP = [50, 100, 150, 200, 250, 300, 350, 400, 450, 500]
FREQUENCIES_HZ = [1e3, 2e3, 5e3, 10e3, 20e3, 50e3, 100e3, 200e3]
SAMPLES, PERIODS = 256, 5


def build(params, out):
    sources = [os.path.join(ROOT, "model", name) for name in ("lingm_model.sv", "spectrum_tb.sv")]
    command = ["verilator", "--binary", "--timing", "-Wno-fatal", "-Wno-lint", "-Wno-style", f"-I{params}",
               "--top-module", "spectrum_tb", "-Mdir", os.path.join(out, "obj"), "-o", "spectrum_tb", *sources]
    subprocess.run(command, check=True, stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
    return os.path.join(out, "obj", "spectrum_tb")


def point(binary, out, vdd, vpp, frequency):
    done = subprocess.run([binary, f"+vdd={vdd}", f"+vpp={vpp}", f"+freq={frequency}"], cwd=out,
                          capture_output=True, text=True)
    if done.returncode != 0 or "spectrum done" not in done.stdout:
        raise SystemExit(f"the model's spectrum run failed at {vpp} Vpp, {frequency} Hz")
    value = np.loadtxt(os.path.join(out, "spectrum.txt"))
    return thd.thd_db(value, SAMPLES, PERIODS), thd.gain_db(value - np.mean(value), vpp / 2, SAMPLES, PERIODS)


def transistors(bench, corner):
    done = subprocess.run(["signoff", "sim", "-j", "2", "signoff/lingm.toml", bench, "--corner", corner],
                          cwd=ROOT, capture_output=True, text=True)
    match = re.search(rf"^{bench} {corner}: .*\bthd_db=(\S+?),", done.stdout, re.M)
    if done.returncode != 0 or not match:
        raise SystemExit(f"signoff sim of bench {bench} printed no thd_db")
    return float(match[1])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--params", required=True, help="folder of lingm_params.svh from the model bench")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", required=True)
    args = parser.parse_args()
    if not os.path.isfile(os.path.join(args.params, "lingm_params.svh")):
        raise SystemExit(f"no lingm_params.svh in {args.params}; run the model bench first")
    args.out = os.path.abspath(args.out)
    os.makedirs(args.out, exist_ok=True)
    binary = build(args.params, args.out)

    with open(os.path.join(args.out, "thd_vs_amplitude.csv"), "w") as table:
        table.write("vpp_mv,thd_db,gain_db\n")
        for amplitude in AMPLITUDES_MVPP:
            distortion, gain = point(binary, args.out, args.vdd, amplitude * 1e-3, 10e3)
            table.write(f"{amplitude},{distortion:.2f},{gain:.3f}\n")
            print(f"model {args.corner} 10 kHz {amplitude} mVpp: thd_db = {distortion:.2f}, gain_db = {gain:.3f}")

    # the same curve as two plain columns, for the datasheet's plot
    rows = np.loadtxt(os.path.join(args.out, "thd_vs_amplitude.csv"), delimiter=",", skiprows=1, ndmin=2)
    np.savetxt(os.path.join(args.out, "thd_model_amplitude.txt"), rows[:, :2], fmt="%g")

    with open(os.path.join(args.out, "thd_vs_frequency.csv"), "w") as table:
        table.write("frequency_hz,thd_db,gain_db\n")
        for frequency in FREQUENCIES_HZ:
            distortion, gain = point(binary, args.out, args.vdd, 0.2, frequency)
            table.write(f"{frequency:.0f},{distortion:.2f},{gain:.3f}\n")
            print(f"model {args.corner} 200 mVpp {frequency / 1e3:g} kHz: thd_db = {distortion:.2f}, gain_db = {gain:.3f}")

    for bench, amplitude in (("thd", 200), ("thd300", 300)):
        print(f"transistors {args.corner} 10 kHz {amplitude} mVpp (extracted core): thd_db = {transistors(bench, args.corner):.2f}")


if __name__ == "__main__":
    main()
