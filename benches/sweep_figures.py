import argparse
import math
import os
import re
import sys

FIGURE = re.compile(r"^(\w+)\s*=\s*(\S*)")
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")
BROKEN = ("Error", "doAnalyses:", "simulation(s) aborted", "Timestep too small", "timestep too small")


def read_figures(path):
    """Every 'name = number' line of one ngspice log; a log that reports an error has none."""
    if not os.path.isfile(path):
        raise ValueError(f"{path}: missing")
    figures = {}
    with open(path) as stream:
        for line in stream:
            if any(word in line for word in BROKEN):
                raise ValueError(f"{path}: the run reports a failure: {line.strip()}")
            match = FIGURE.match(line.strip())
            if not match:
                continue
            name, text = match.groups()
            if not NUMBER.match(text) or not math.isfinite(float(text)):
                raise ValueError(f"{path}: {name} is not a number: {text!r}")
            figures[name] = float(text)
    return figures


def read_sweep(folder, parameter, names):
    """{corner: [(value, {name: figure})]} from the run folders CORNER_PARAMETER_VALUE of one bench."""
    if not os.path.isdir(folder):
        raise ValueError(f"{folder}: no such folder")
    pattern = re.compile(rf"^(.+)_{re.escape(parameter)}_([-+0-9.eE]+)$")
    sweep = {}
    for entry in sorted(os.listdir(folder)):
        match = pattern.match(entry)
        if not match:
            continue
        corner, text = match.groups()
        figures = read_figures(os.path.join(folder, entry, "run.log"))
        missing = [name for name in names if name not in figures]
        if missing:
            raise ValueError(f"{entry}: no {', '.join(missing)} in its log")
        sweep.setdefault(corner, []).append((float(text), {name: figures[name] for name in names}))
    if not sweep:
        raise ValueError(f"{folder}: no run folder of a sweep of {parameter}")
    for corner, points in sweep.items():
        points.sort(key=lambda point: point[0])
        values = [value for value, _ in points]
        if len(set(values)) != len(values):
            raise ValueError(f"{corner}: {parameter} appears twice")
    return sweep


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", help="the bench's folder of run folders")
    parser.add_argument("parameter")
    parser.add_argument("figure")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--scale", type=float, default=1.0, help="factor on the parameter column")
    parser.add_argument("--label", help="name of the parameter column")
    args = parser.parse_args()
    try:
        sweep = read_sweep(args.folder, args.parameter, [args.figure])
        if args.corner not in sweep:
            raise ValueError(f"no run at corner {args.corner}")
    except ValueError as error:
        sys.exit(f"sweep_figures: {error}")
    print(f"# {args.label or args.parameter} {args.figure}")
    for value, figures in sweep[args.corner]:
        print(f"{value * args.scale:.6g} {figures[args.figure]:.6g}")


if __name__ == "__main__":
    main()
