import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import sweep_figures  # noqa: E402

THD_LIMIT = -36.0   # dB at 200 mVpp
MARGIN = 3.0        # dB above the THD with the inputs at the vcm pin
CENTRE = 0.0        # V, inputs' common mode at the vcm pin


def edge(values, figures, start, step, limit):
    """Where the figure first passes limit, walking from index start by step; (value, open) at the sweep's end."""
    k = start
    while 0 <= k + step < len(values) and figures[k + step] <= limit:
        k += step
    if not 0 <= k + step < len(values):
        return values[k], True
    inside, outside = figures[k], figures[k + step]
    share = (limit - inside) / (outside - inside)
    return values[k] + share * (values[k + step] - values[k]), False


def window(values, figures, centre, limit):
    """(low, low_open, high, high_open) of the range around centre where figure <= limit, or None."""
    if list(values) != sorted(values) or len(values) < 2:
        raise ValueError("the sweep needs two or more rising values")
    nearest = min(range(len(values)), key=lambda k: abs(values[k] - centre))
    if abs(values[nearest] - centre) > 1e-9:
        raise ValueError(f"the sweep misses {centre}")
    if figures[nearest] > limit:
        return None
    low, low_open = edge(values, figures, nearest, -1, limit)
    high, high_open = edge(values, figures, nearest, 1, limit)
    return low, low_open, high, high_open


def corner_windows(points, centre=CENTRE, limit=THD_LIMIT, margin=MARGIN):
    """THD at the centre, the window that meets the limit, and the window within margin of the centre's THD."""
    values = [value for value, _ in points]
    thd = [figures["thd_db"] for _, figures in points]
    nominal = thd[min(range(len(values)), key=lambda k: abs(values[k] - centre))]
    return nominal, window(values, thd, centre, limit), window(values, thd, centre, nominal + margin)


def describe(side, is_open, sign):
    return f"{sign} {side * 1e3:+.0f}" if is_open else f"{side * 1e3:+.0f}"


def table(sweep, corners):
    lines = [
        f"| corner | THD at vcm (dB) | low, THD <= {THD_LIMIT:.0f} dB (mV) | high, THD <= {THD_LIMIT:.0f} dB (mV) "
        f"| low, within {MARGIN:.0f} dB (mV) | high, within {MARGIN:.0f} dB (mV) | points |",
        "|---|---|---|---|---|---|---|",
    ]
    for corner in corners:
        points = sweep[corner]
        nominal, by_limit, by_margin = corner_windows(points)
        cells = [corner, f"{nominal:.1f}"]
        for found in (by_limit, by_margin):
            if found is None:
                cells += ["none", "none"]
            else:
                cells += [describe(found[0], found[1], "<="), describe(found[2], found[3], ">=")]
        cells.append(f"{len(points)} from {points[0][0] * 1e3:+.0f} to {points[-1][0] * 1e3:+.0f}")
        lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", help="run folders of the thd deck swept over vicm")
    parser.add_argument("--corners", default="tt,slow,fast,slow_lowr,fast_lowv")
    args = parser.parse_args()
    corners = args.corners.split(",")
    try:
        sweep = sweep_figures.read_sweep(args.folder, "vicm", ["thd_db"])
        missing = [corner for corner in corners if corner not in sweep]
        if missing:
            raise ValueError(f"no runs at {', '.join(missing)}")
        text = table(sweep, corners)
    except ValueError as error:
        sys.exit(f"cm_window: {error}")
    print(text)


if __name__ == "__main__":
    main()
