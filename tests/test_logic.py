import os
import subprocess
import sys
from pathlib import Path

import pytest

from jackdiffamp import logic

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
NAMES = ("cycles", "failures")


def run_logic(**changes):
    env = dict(os.environ, **changes)
    return subprocess.run(
        [sys.executable, "-m", "jackdiffamp.logic"],
        cwd=ROOT, env=env, capture_output=True, text=True, timeout=300,
    )


# COUNT LINES

def test_counts_of_a_bench_run():
    text = (CASES / "logic_printout.txt").read_text()
    assert logic.read_counts(text, NAMES) == {"cycles": 121869, "failures": 6762}


def test_missing_count_fails():
    text = (CASES / "logic_printout_no_count.txt").read_text()
    with pytest.raises(logic.LogicError, match="no count of failures"):
        logic.read_counts(text, NAMES)


def test_garbled_count_fails():
    text = (CASES / "logic_printout_garbled.txt").read_text()
    with pytest.raises(logic.LogicError, match="garbled"):
        logic.read_counts(text, NAMES)


def test_count_printed_twice_fails():
    text = (CASES / "logic_printout.txt").read_text() + "failures = 0\n"
    with pytest.raises(logic.LogicError, match="twice"):
        logic.read_counts(text, NAMES)


# SIMULATION FAILURES

@pytest.mark.parametrize("bench, words", [
    ("logic_broken.sv", "iverilog failed"),
    ("logic_crash.sv", "vvp failed"),
    ("logic_silent.sv", "no count of failures"),
])
def test_bench_that_does_not_finish_fails(tmp_path, bench, words):
    with pytest.raises(logic.LogicError, match=words):
        logic.simulate(tmp_path, "case", CASES / bench, [], NAMES)


def test_missing_tool_fails(tmp_path):
    result = run_logic(PATH="", SIGNOFF_DIR=str(tmp_path))
    assert result.returncode != 0
    assert result.stdout == ""
    assert "iverilog, vvp, yosys not on PATH" in result.stderr


def test_missing_kit_fails(tmp_path):
    result = run_logic(PDK_ROOT=str(tmp_path / "nokit"), SIGNOFF_DIR=str(tmp_path))
    assert result.returncode != 0
    assert result.stdout == ""
    assert "does not exist" in result.stderr


# WHOLE BENCH

def test_bench_end_to_end(tmp_path):
    result = run_logic(SIGNOFF_DIR=str(tmp_path))
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert "failures = 0" in lines
    assert "unknowns = 0" in lines
    assert (tmp_path / f"{logic.TOP}_gates.v").is_file()
