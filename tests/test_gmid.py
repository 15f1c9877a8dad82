"""gm/ID table reader"""

import sys
from pathlib import Path

import pytest

HERE = Path(__file__).parent
sys.path.insert(0, str(HERE.parent / "sizing"))

import gmid  # noqa: E402

CASE = HERE / "cases" / "gmid_small.log"


def test_rows_sorted_by_vgs():
    tables = gmid.read_tables(CASE)
    assert [point.vgs for point in tables[("nmos", 1.0, 0.3)]] == [0.2, 0.3, 0.4]


def test_known_gm_id_and_gain():
    point = gmid.read_tables(CASE)[("nmos", 1.0, 0.3)][1]
    assert point.gm_id == pytest.approx(20.0)
    assert point.gain == pytest.approx(200.0)


def test_interpolates_between_points():
    tables = gmid.read_tables(CASE)
    point = gmid.at_gm_id(tables, "nmos", 1, 15.0)
    assert point.vgs == pytest.approx(0.35)
    assert point.id_per_um == pytest.approx(5.5e-6)


def test_width_scales_with_current():
    tables = gmid.read_tables(CASE)
    width, _ = gmid.width_for(tables, "pmos", 1, 15.0, 5e-6)
    assert width == pytest.approx(1.0)
    double, _ = gmid.width_for(tables, "pmos", 1, 15.0, 10e-6)
    assert double == pytest.approx(2 * width)


def test_peak_found_in_either_order():
    tables = gmid.read_tables(CASE)
    # the nmos rows are written out of order, the pmos rows in order
    assert gmid.at_gm_id(tables, "nmos", 1, 24.9).vgs == pytest.approx(0.2, abs=0.01)
    assert gmid.at_gm_id(tables, "pmos", 1, 19.9).vgs == pytest.approx(0.4, abs=0.01)


def test_out_of_range_is_refused():
    tables = gmid.read_tables(CASE)
    with pytest.raises(ValueError):
        gmid.at_gm_id(tables, "nmos", 1, 40.0)
    with pytest.raises(KeyError):
        gmid.at_gm_id(tables, "nmos", 2, 15.0)


def test_garbled_row_fails(tmp_path):
    broken = tmp_path / "broken.log"
    broken.write_text("row nmos 1 0.3 0.30 1.0e-6 2.0e-5\n")
    with pytest.raises(ValueError):
        gmid.read_tables(broken)


def test_missing_or_empty_input_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        gmid.read_tables(tmp_path / "absent.log")
    empty = tmp_path / "empty.log"
    empty.write_text("Circuit: nothing\n")
    with pytest.raises(ValueError):
        gmid.read_tables(empty)
