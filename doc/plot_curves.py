import argparse
import os
import sys

import numpy as np

VCM = 0.5
WAKE_SPAN = 20e-6  # s shown of the wake runs
NOISE_SPAN = 1e6   # Hz; above the bandwidth the input-referred density only mirrors the gain
SIZE = (5.0, 3.2)  # inches, at 100 dpi
DPI = 100


def load(path, columns, rows):
    """A whitespace table of at least rows lines and exactly columns columns, all finite."""
    if not os.path.isfile(path):
        raise ValueError(f"{path}: missing")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None
    if data.shape[1] != columns or data.shape[0] < rows:
        raise ValueError(f"{path}: expected {columns} columns and {rows} or more rows, found {data.shape}")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: a value is not finite")
    return data


def rising(path, x):
    if np.any(np.diff(x) <= 0):
        raise ValueError(f"{path}: the first column does not rise")


def own_noise(data):
    """Input noise with the bench's R_L and source resistors taken out, in squares."""
    referred, output, load_part, sources = data[:, 1:].T
    return np.sqrt(np.clip(output**2 - load_part**2 - sources**2, 0, None)) * referred / output


def read_inputs(args):
    inputs = {"ac": load(args.ac, 3, 100), "thd": load(args.thd, 2, 3), "noise": load(args.noise, 5, 20)}
    inputs["thd_model"] = load(args.thd_model, 2, 3) if args.thd_model else None
    inputs["wake"] = [load(args.wake_pos, 4, 100), load(args.wake_neg, 4, 100)]
    for name, path in (("ac", args.ac), ("thd", args.thd), ("thd_model", args.thd_model), ("noise", args.noise)):
        if inputs[name] is not None:
            rising(path, inputs[name][:, 0])
    for path, data in zip((args.wake_pos, args.wake_neg), inputs["wake"]):
        rising(path, data[:, 0])
    if np.any(inputs["noise"][:, 1:3] <= 0):
        raise ValueError(f"{args.noise}: a noise density is not positive")
    return inputs


# CURVES

def gain_phase(pyplot, data, target):
    figure, (upper, lower) = pyplot.subplots(2, 1, sharex=True, figsize=SIZE)
    upper.semilogx(data[:, 0], data[:, 1])
    upper.set_ylabel("gain (dB)")
    lower.semilogx(data[:, 0], np.degrees(np.unwrap(np.radians(data[:, 2]))))
    lower.set_ylabel("phase (deg)")
    lower.set_xlabel("frequency (Hz)")
    for axes in (upper, lower):
        axes.grid(True, which="both", alpha=0.3)
    save(figure, target)


def thd_amplitude(pyplot, data, model, target):
    figure, axes = pyplot.subplots(figsize=SIZE)
    axes.plot(data[:, 0], data[:, 1], "o-", label="transistors, extracted core")
    if model is not None:
        axes.plot(model[:, 0], model[:, 1], "s--", label="model")
        axes.legend()
    axes.set_xlabel("differential input (mVpp)")
    axes.set_ylabel("THD at 10 kHz (dB)")
    axes.grid(True, alpha=0.3)
    save(figure, target)


def wake(pyplot, runs, target):
    figure, axes = pyplot.subplots(figsize=SIZE)
    for data, label in zip(runs, ("vd = +100 mV", "vd = -100 mV")):
        shown = data[:, 0] <= WAKE_SPAN
        axes.plot(data[shown, 0] * 1e6, (data[shown, 1] - VCM) * 1e3, label=label)
    axes.set_xlabel("time (us), en rises at 1 us")
    axes.set_ylabel("outp - vcm (mV)")
    axes.legend()
    axes.grid(True, alpha=0.3)
    save(figure, target)


def noise(pyplot, ticker, data, target):
    shown = data[:, 0] <= NOISE_SPAN
    figure, axes = pyplot.subplots(figsize=SIZE)
    axes.loglog(data[shown, 0], data[shown, 1] * 1e9, label="with R_L and 10 kOhm sources")
    axes.loglog(data[shown, 0], own_noise(data)[shown] * 1e9, "--", label="lingm alone")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input noise (nV/sqrt(Hz))")
    axes.yaxis.set_major_formatter(ticker.ScalarFormatter())
    axes.yaxis.set_minor_locator(ticker.LogLocator(subs=(2, 3, 5)))
    axes.yaxis.set_minor_formatter(ticker.ScalarFormatter())
    axes.legend()
    axes.grid(True, which="both", alpha=0.3)
    save(figure, target)


def save(figure, target):
    figure.tight_layout()
    figure.savefig(target, dpi=DPI)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--ac", required=True, help="frequency, gain (dB), phase (deg)")
    parser.add_argument("--thd", required=True, help="amplitude (mVpp), THD (dB)")
    parser.add_argument("--thd-model", help="the same for the model")
    parser.add_argument("--wake-pos", required=True, help="time, v(outp), v(en), v(ready) at vd = +100 mV")
    parser.add_argument("--wake-neg", required=True, help="time, v(outp), v(en), v(ready) at vd = -100 mV")
    parser.add_argument("--noise", required=True, help="frequency, input, output, R_L and sources' noise")
    parser.add_argument("--out", required=True, help="folder for the PNGs")
    args = parser.parse_args()
    try:
        inputs = read_inputs(args)
    except ValueError as error:
        sys.exit(f"plot_curves: {error}")

    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot, ticker

    gain_phase(pyplot, inputs["ac"], os.path.join(args.out, "curve_gain_phase.png"))
    thd_amplitude(pyplot, inputs["thd"], inputs["thd_model"], os.path.join(args.out, "curve_thd.png"))
    wake(pyplot, inputs["wake"], os.path.join(args.out, "curve_wake.png"))
    noise(pyplot, ticker, inputs["noise"], os.path.join(args.out, "curve_noise.png"))


if __name__ == "__main__":
    main()
