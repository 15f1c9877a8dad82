"""Count reader of the sequencer bench"""

import os
import subprocess
import sys
from pathlib import Path

import pytest

HERE = Path(__file__).parent
ROOT = HERE.parent
CASES = HERE / "cases" / "sequencer"
SCRIPT = ROOT / "benches" / "sequencer.py"
sys.path.insert(0, str(ROOT / "benches"))

import sequencer  # noqa: E402


def test_known_counts():
    assert sequencer.read_figures(CASES / "known.log") == {"failures": 2, "unknown_outputs": 1}


def test_garbled_count_fails():
    with pytest.raises(sequencer.BenchError, match="unknown_outputs"):
        sequencer.read_figures(CASES / "garbled.log")


def test_unfinished_log_fails():
    with pytest.raises(sequencer.BenchError):
        sequencer.read_figures(CASES / "unfinished.log")


def test_missing_log_fails():
    with pytest.raises(sequencer.BenchError, match="no log"):
        sequencer.read_figures(CASES / "missing.log")


def test_swapped_counts_fail(tmp_path):
    lines = (CASES / "known.log").read_text().splitlines()
    log = tmp_path / "swapped.log"
    log.write_text("\n".join(lines[:-2] + [lines[-1], lines[-2]]) + "\n")
    with pytest.raises(sequencer.BenchError):
        sequencer.read_figures(log)


def run_with_tools(tmp_path, iverilog, vvp):
    tools = tmp_path / "tools"
    tools.mkdir()
    for name, body in (("iverilog", iverilog), ("vvp", vvp)):
        tool = tools / name
        tool.write_text("#!/bin/sh\n" + body + "\n")
        tool.chmod(0o755)
    environment = dict(os.environ, PATH=f"{tools}:{os.environ['PATH']}", SIGNOFF_DIR=str(tmp_path / "run"))
    print(f"running the bench with stand-in tools in {tools}")
    return subprocess.run([sys.executable, SCRIPT], cwd=ROOT, env=environment, capture_output=True, text=True)


def test_counts_printed_once(tmp_path):
    done = run_with_tools(tmp_path, "exit 0", f"cat {CASES / 'known.log'}")
    assert done.returncode == 0
    assert done.stdout.count("failures = 2\n") == 1
    assert done.stdout.endswith("failures = 2\nunknown_outputs = 1\n")


def test_failed_compile_fails(tmp_path):
    done = run_with_tools(tmp_path, "exit 1", f"cat {CASES / 'known.log'}")
    assert done.returncode != 0
    assert "failures =" not in done.stdout


def test_failed_simulation_fails(tmp_path):
    done = run_with_tools(tmp_path, "exit 0", f"cat {CASES / 'known.log'}; exit 1")
    assert done.returncode != 0
    assert "failures =" not in done.stdout


def test_unfinished_simulation_fails(tmp_path):
    done = run_with_tools(tmp_path, "exit 0", f"cat {CASES / 'unfinished.log'}")
    assert done.returncode != 0
    assert "failures =" not in done.stdout
