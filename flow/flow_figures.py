import argparse
import math
import re
import sys

ROUTE_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
WORST_SLACK = re.compile(r"^worst slack (max|min) (\S+)$")
ANTENNA_NETS = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")


class ReportError(Exception):
    pass


def read(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise ReportError(f"{path}: {error.strerror}") from error


def drc_violations(report_text, route_log_text):
    """Violations in the router's final DRC report, which must agree with the last count in its log."""
    listed = sum(1 for line in report_text.splitlines() if line.startswith("violation type:"))
    counts = ROUTE_COUNT.findall(route_log_text)
    if not counts:
        raise ReportError("the route log has no violation count")
    if int(counts[-1]) != listed:
        raise ReportError(f"the route log ends with {counts[-1]} violations but the DRC report lists {listed}")
    return listed


def corner_figures(log_text):
    """Worst of setup and hold slack (ns) and the antenna net violations of one corner's timing log."""
    slacks = {}
    for line in log_text.splitlines():
        match = WORST_SLACK.match(line.strip())
        if not match:
            continue
        check, value = match.groups()
        if check in slacks:
            raise ReportError(f"two worst {check} slacks")
        try:
            slacks[check] = float(value)
        except ValueError:
            raise ReportError(f"worst {check} slack is not a number: {value}") from None
        if not math.isfinite(slacks[check]):
            raise ReportError(f"worst {check} slack is not finite: {value}")
    for check in ("max", "min"):
        if check not in slacks:
            raise ReportError(f"no worst {check} slack")
    antenna = ANTENNA_NETS.findall(log_text)
    if len(antenna) != 1:
        raise ReportError(f"expected one antenna net count, found {len(antenna)}")
    return min(slacks["max"], slacks["min"]), int(antenna[0])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--drc-report", required=True)
    parser.add_argument("--route-log", required=True)
    parser.add_argument("--slow", required=True, help="timing log of the slow corner")
    parser.add_argument("--fast", required=True, help="timing log of the fast corner")
    args = parser.parse_args()

    try:
        drc = drc_violations(read(args.drc_report), read(args.route_log))
        corners = {}
        for name, path in (("slow", args.slow), ("fast", args.fast)):
            try:
                corners[name] = corner_figures(read(path))
            except ReportError as error:
                raise ReportError(f"{path}: {error}") from None
    except ReportError as error:
        print(f"flow_figures: {error}", file=sys.stderr)
        return 1
    (slack_slow, antenna_slow), (slack_fast, antenna_fast) = corners["slow"], corners["fast"]

    print(f"violations = {drc + max(antenna_slow, antenna_fast)}")
    print(f"slack_slow_ns = {slack_slow:.4f}")
    print(f"slack_fast_ns = {slack_fast:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
