import os
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "flow"))
import flow_figures  # noqa: E402

SCRIPT = os.path.join(ROOT, "flow", "flow_figures.py")
CASES = os.path.join(ROOT, "tests", "cases", "flow")
FILES = {
    "drc-report": "route_drc.rpt",
    "route-log": "route.log",
    "slow": "timing_slow.log",
    "fast": "timing_fast.log",
    "gate-log": "gate.log",
}


def copy_cases(folder):
    for name in FILES.values():
        shutil.copy(os.path.join(CASES, name), folder)


def run_script(folder):
    arguments = []
    for option, name in FILES.items():
        arguments += [f"--{option}", os.path.join(folder, name)]
    return subprocess.run([sys.executable, SCRIPT, *arguments], capture_output=True, text=True)


def timing_log(first, second, antenna=0):
    return f"{first}\n{second}\n[INFO ANT-0002] Found {antenna} net violations.\n"


def test_known_answer(tmp_path):
    # 2 routing violations plus 3 antenna nets; hold binds at slow, a negative setup slack at fast;
    # 15 uW at slow against 12 uW at fast; two misses on the gate-level netlist
    copy_cases(tmp_path)
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == [
        "violations = 5",
        "slack_slow_ns = 0.5000",
        "slack_fast_ns = -0.2500",
        "power_uw = 15.000",
        "gate_failures = 2",
    ]


@pytest.mark.parametrize("setup, hold", [(3.0, 0.2), (0.2, 3.0), (-1.5, 0.4), (0.4, -1.5)])
@pytest.mark.parametrize("setup_first", [True, False])
def test_worst_of_setup_and_hold_in_either_order(setup, hold, setup_first):
    lines = [f"worst slack max {setup:.4f}", f"worst slack min {hold:.4f}"]
    if not setup_first:
        lines.reverse()
    slack, antenna = flow_figures.corner_figures(timing_log(*lines, antenna=2))
    assert slack == min(setup, hold)
    assert antenna == 2


def test_larger_antenna_count_of_the_two_corners(tmp_path):
    copy_cases(tmp_path)
    text = (tmp_path / "timing_fast.log").read_text().replace("Found 3 net", "Found 7 net")
    (tmp_path / "timing_fast.log").write_text(text)
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[0] == "violations = 9"


@pytest.mark.parametrize("slow, fast", [("1.500000e-05", "1.200000e-05"), ("1.200000e-05", "1.500000e-05")])
def test_larger_power_of_the_two_corners_in_either_order(tmp_path, slow, fast):
    copy_cases(tmp_path)
    for name, old, new in (("timing_slow.log", "1.500000e-05", slow), ("timing_fast.log", "1.200000e-05", fast)):
        text = (tmp_path / name).read_text()
        assert f"{old} 100.0%" in text
        (tmp_path / name).write_text(text.replace(f"{old} 100.0%", f"{new} 100.0%"))
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    assert "power_uw = 15.000" in result.stdout.splitlines()


def test_power_in_watts_to_microwatts():
    line = "Total                1.0e-06 2.0e-07 3.0e-09 1.203000e-06 100.0%\n"
    assert flow_figures.total_power(line) == pytest.approx(1.203e-6)


def test_clean_gate_level_run():
    assert flow_figures.gate_failures("failures = 0\n") == 0


def test_clean_route_with_an_empty_report():
    assert flow_figures.drc_violations("", "[INFO DRT-0199]   Number of violations = 0.\n") == 0


def test_report_against_route_log_mismatch_fails():
    report = open(os.path.join(CASES, "route_drc.rpt")).read()
    with pytest.raises(flow_figures.ReportError):
        flow_figures.drc_violations(report, "[INFO DRT-0199]   Number of violations = 0.\n")
    with pytest.raises(flow_figures.ReportError):
        flow_figures.drc_violations("", "[INFO DRT-0199]   Number of violations = 2.\n")


@pytest.mark.parametrize("name", FILES.values())
def test_missing_report_fails(tmp_path, name):
    copy_cases(tmp_path)
    os.remove(tmp_path / name)
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""


@pytest.mark.parametrize(
    "name, old, new",
    [
        ("route.log", "Number of violations", "Violations"),
        ("timing_slow.log", "worst slack max 12.3456", "worst slack max INF"),
        ("timing_slow.log", "worst slack min 0.5000", "worst slack min 0.5.0"),
        ("timing_fast.log", "worst slack min 0.1000\n", ""),
        ("timing_fast.log", "worst slack max -0.2500", "worst slack max -0.2500\nworst slack max 1.0000"),
        ("timing_fast.log", "Found 3 net violations", "Found some net violations"),
        ("timing_slow.log", "3.200000e-08 1.500000e-05 100.0%", "3.200000e-08 -nan 100.0%"),
        ("timing_slow.log", "3.200000e-08 1.500000e-05 100.0%", "3.200000e-08 0.000000e+00 100.0%"),
        ("timing_fast.log", "Total ", "Sum "),
        ("timing_fast.log", "Total ", "Total 1.0e-06 1.0e-06 1.0e-06 1.0e-06 100.0%\nTotal "),
        ("gate.log", "failures = 2\n", ""),
        ("gate.log", "failures = 2", "failures = 0"),
        ("gate.log", "failures = 2", "failures = two"),
    ],
)
def test_garbled_report_fails(tmp_path, name, old, new):
    copy_cases(tmp_path)
    text = (tmp_path / name).read_text()
    assert old in text
    (tmp_path / name).write_text(text.replace(old, new))
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
