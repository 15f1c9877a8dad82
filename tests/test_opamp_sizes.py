"""Sizes of sizing/opamp.py against the lf_opamp_core netlist"""

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
sys.path.insert(0, str(ROOT / "sizing"))

import gmid  # noqa: E402
import opamp  # noqa: E402

CELL = ROOT / "cells" / "lf_opamp_core.spice"
LOG = ROOT / "build" / "sizing" / "gmid.log"
LINE = re.compile(r"^x(\w+) .*?\bw=([\d.]+)u l=([\d.]+)u(?: m=(\d+))?", re.M)


def cell_sizes(text):
    """{device: (W um, L um, m)} of every x line with w and l"""
    return {name: (float(width), float(length), int(count or 1)) for name, width, length, count in LINE.findall(text)}


@pytest.fixture(scope="module")
def sizes():
    print(f"sizing from {LOG}")
    tables = gmid.read_tables(LOG)
    rows = opamp.size_transistors(tables)
    return rows, opamp.size_passives(rows)


def test_transistors_are_the_cell(sizes):
    cell = cell_sizes(CELL.read_text())
    rows, _ = sizes
    for name, _, _, length, _, _, fingers, finger, _ in rows:
        print(f"checking x{name}")
        assert cell[name] == (pytest.approx(finger, rel=0.01), pytest.approx(length), fingers)


def test_passives_are_the_cell(sizes):
    cell = cell_sizes(CELL.read_text())
    _, passives = sizes
    for name, _, width, length, _ in passives:
        print(f"checking x{name}")
        assert cell[name][:2] == (pytest.approx(width, rel=0.01), pytest.approx(length, rel=0.01))


def test_a_wrong_size_is_seen(sizes):
    text = CELL.read_text().replace("xm6 e d2 vss vss sg13_lv_nmos w=3.73u", "xm6 e d2 vss vss sg13_lv_nmos w=7.46u")
    rows, _ = sizes
    row = next(row for row in rows if row[0] == "m6")
    assert cell_sizes(text)["m6"][0] != pytest.approx(row[7], rel=0.01)


def test_missing_device_fails():
    text = "\n".join(line for line in CELL.read_text().splitlines() if not line.startswith("xm3c "))
    with pytest.raises(KeyError):
        cell_sizes(text)["m3c"]
