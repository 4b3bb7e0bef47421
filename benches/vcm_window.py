import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import sweep_figures  # noqa: E402

THD_LIMIT = -36.0   # dB at 200 mVpp
GAIN_WINDOW = 0.5   # dB either way
CENTRE = 0.5        # V, the bench's vcm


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


def both(first, second):
    """The narrower of two windows on each side."""
    if first is None or second is None:
        return None
    low = max((first[0], first[1]), (second[0], second[1]), key=lambda side: (side[0], not side[1]))
    high = min((first[2], first[3]), (second[2], second[3]), key=lambda side: (side[0], side[1]))
    return low[0], low[1], high[0], high[1]


def corner_windows(points, centre=CENTRE, limit=THD_LIMIT, gain_window=GAIN_WINDOW):
    values = [value for value, _ in points]
    thd = [figures["thd_db"] for _, figures in points]
    gain = [abs(figures["gain_db"]) for _, figures in points]
    by_thd = window(values, thd, centre, limit)
    by_gain = window(values, gain, centre, gain_window)
    return by_thd, both(by_thd, by_gain)


def describe(side, is_open, sign):
    return f"{sign} {side:.3f}" if is_open else f"{side:.3f}"


def table(sweep, corners):
    lines = [
        "| corner | low (V) | high (V) | low, with gain (V) | high, with gain (V) | THD at 0.50 V (dB) | points |",
        "|---|---|---|---|---|---|---|",
    ]
    for corner in corners:
        points = sweep[corner]
        by_thd, by_both = corner_windows(points)
        at_centre = next(figures["thd_db"] for value, figures in points if abs(value - CENTRE) < 1e-9)
        cells = [corner]
        for found in (by_thd, by_both):
            if found is None:
                cells += ["none", "none"]
            else:
                cells += [describe(found[0], found[1], "<="), describe(found[2], found[3], ">=")]
        cells += [f"{at_centre:.1f}", f"{len(points)} from {points[0][0]:.2f} to {points[-1][0]:.2f}"]
        lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", help="run folders of the thd deck swept over vcm")
    parser.add_argument("--corners", default="tt,slow,fast")
    args = parser.parse_args()
    corners = args.corners.split(",")
    try:
        sweep = sweep_figures.read_sweep(args.folder, "vcm", ["thd_db", "gain_db"])
        missing = [corner for corner in corners if corner not in sweep]
        if missing:
            raise ValueError(f"no runs at {', '.join(missing)}")
        text = table(sweep, corners)
    except ValueError as error:
        sys.exit(f"vcm_window: {error}")
    print(text)


if __name__ == "__main__":
    main()
