import os
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "benches", "seq"))
import seq_results  # noqa: E402

SCRIPT = os.path.join(ROOT, "benches", "seq", "seq_results.py")
CASES = os.path.join(ROOT, "tests", "cases", "seq")
LOGS = ("icarus.log", "verilator.log", "reset.log")


def run_script(folder):
    arguments = ["--bench", "icarus.log", "--bench", "verilator.log", "--reset", "reset.log"]
    return subprocess.run([sys.executable, SCRIPT, *arguments], cwd=folder, capture_output=True, text=True)


@pytest.fixture
def logs(tmp_path):
    for name in LOGS:
        shutil.copy(os.path.join(CASES, name), tmp_path)
    return tmp_path


def test_known_answer(logs):
    # two misses in Icarus and one in Verilator are summed; one unknown output in the reset test
    result = run_script(logs)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["failures = 3", "unknown_outputs = 1"]


def test_clean_runs_sum_to_zero():
    assert seq_results.result("failures = 0\n- Verilator: $finish\n", "failures") == 0
    assert seq_results.result("unknown_outputs = 0\n", "unknown_outputs") == 0


@pytest.mark.parametrize("name", LOGS)
def test_missing_log_fails(logs, name):
    os.remove(logs / name)
    result = run_script(logs)
    assert result.returncode != 0
    assert result.stdout == ""


@pytest.mark.parametrize(
    "name, old, new",
    [
        ("icarus.log", "failures = 2\n", ""),
        ("verilator.log", "failures = 1", "failures = 1\nfailures = 1"),
        ("verilator.log", "failures = 1", "failures = one"),
        ("verilator.log", "failures = 1", "failures = -1"),
        ("reset.log", "unknown_outputs = 1", "unknown_outputs =1"),
        ("icarus.log", "failures = 2", "failures = 0"),
        ("reset.log", "UNKNOWN 6000 ps reset with every input unknown and no clock: ready\n", ""),
    ],
)
def test_garbled_or_inconsistent_log_fails(logs, name, old, new):
    text = (logs / name).read_text()
    assert old in text
    (logs / name).write_text(text.replace(old, new))
    result = run_script(logs)
    assert result.returncode != 0
    assert result.stdout == ""
