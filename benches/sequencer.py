#!/usr/bin/env python3
"""Sequencer testbench in Icarus"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "tests" / "rtl" / "lf_sequencer_tb.sv", ROOT / "rtl" / "lf_sequencer.sv"]
FIGURES = ("failures", "unknown_outputs")
FIGURE_LINE = re.compile(r"^\s*\w+ = ")


class BenchError(Exception):
    pass


def read_figures(log):
    """Return the two counts that end the testbench's log."""
    log = Path(log)
    if not log.is_file():
        raise BenchError(f"no log at {log}")
    lines = [line.strip() for line in log.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 2:
        raise BenchError(f"{log} ends before the counts")

    # Take exactly the last two lines, in order
    figures = {}
    for name, line in zip(FIGURES, lines[-2:]):
        match = re.fullmatch(rf"{name} = (\d+)", line)
        if not match:
            raise BenchError(f"{log}: expected '{name} = N' and found '{line}'")
        figures[name] = int(match.group(1))

    # Refuse a second copy of either count earlier in the log
    for name in FIGURES:
        if sum(1 for line in lines if line.startswith(f"{name} ")) != 1:
            raise BenchError(f"{log}: {name} is printed more than once")
    return figures


def run(command, log=None):
    print("$ " + " ".join(str(part) for part in command), flush=True)
    process = subprocess.Popen(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    with open(log or os.devnull, "w") as record:
        for line in process.stdout:
            record.write(line)

            # Hold back the counts, which are printed once they are read
            if not FIGURE_LINE.match(line):
                print(line, end="", flush=True)
    if process.wait() != 0:
        raise BenchError(f"{command[0]} exited with {process.returncode}")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "seqbench")
    folder.mkdir(parents=True, exist_ok=True)
    compiled = folder / "lf_sequencer_tb.vvp"
    log = folder / "lf_sequencer_tb.log"
    log.unlink(missing_ok=True)
    try:
        print("compiling the sequencer testbench", flush=True)
        run(["iverilog", "-g2012", "-o", compiled] + SOURCES)
        print("running the sequencer testbench", flush=True)
        run(["vvp", "-n", compiled], log)
        figures = read_figures(log)
    except (BenchError, OSError) as error:
        print(f"sequencer bench failed: {error}", file=sys.stderr)
        return 1
    for name in FIGURES:
        print(f"{name} = {figures[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
