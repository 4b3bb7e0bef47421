import argparse
import math
import os
import re
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches", "seq"))
from seq_results import LogError, result  # noqa: E402

ROUTE_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
WORST_SLACK = re.compile(r"^worst slack (max|min) (\S+)$")
ANTENNA_NETS = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")
TOTAL_POWER = re.compile(r"^Total(\s+\S+){4}\s+100\.0%$")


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


def total_power(log_text):
    """Total power in W from the one power report of a corner's timing log."""
    totals = [line.split() for line in log_text.splitlines() if TOTAL_POWER.match(line.strip())]
    if len(totals) != 1:
        raise ReportError(f"expected one total power line, found {len(totals)}")
    try:
        watts = float(totals[0][4])
    except ValueError:
        raise ReportError(f"total power is not a number: {totals[0][4]}") from None
    if not math.isfinite(watts) or watts <= 0.0:
        raise ReportError(f"total power is not a positive number: {totals[0][4]}")
    return watts


def gate_failures(log_text):
    """Failures that the sequencer's bench counted on the gate-level netlist."""
    try:
        return result(log_text, "failures")
    except LogError as error:
        raise ReportError(str(error)) from None


def from_file(path, *readers):
    """Each reader's figures from one file, with the file named in any error."""
    text = read(path)
    try:
        return [reader(text) for reader in readers]
    except ReportError as error:
        raise ReportError(f"{path}: {error}") from None


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--drc-report", required=True)
    parser.add_argument("--route-log", required=True)
    parser.add_argument("--slow", required=True, help="timing log of the slow corner")
    parser.add_argument("--fast", required=True, help="timing log of the fast corner")
    parser.add_argument("--gate-log", required=True, help="log of the sequencer's bench on the gate-level netlist")
    args = parser.parse_args()

    try:
        drc = drc_violations(read(args.drc_report), read(args.route_log))
        (slack_slow, antenna_slow), power_slow = from_file(args.slow, corner_figures, total_power)
        (slack_fast, antenna_fast), power_fast = from_file(args.fast, corner_figures, total_power)
        (failures,) = from_file(args.gate_log, gate_failures)
    except ReportError as error:
        print(f"flow_figures: {error}", file=sys.stderr)
        return 1

    print(f"violations = {drc + max(antenna_slow, antenna_fast)}")
    print(f"slack_slow_ns = {slack_slow:.4f}")
    print(f"slack_fast_ns = {slack_fast:.4f}")
    print(f"power_uw = {max(power_slow, power_fast) * 1e6:.3f}")
    print(f"gate_failures = {failures}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
