"""Readings of the datasheet figures"""

import json
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

HERE = Path(__file__).parent
ROOT = HERE.parent
CASES = HERE / "cases" / "plots"
sys.path.insert(0, str(ROOT / "doc"))

import plots  # noqa: E402
from plots import InputError  # noqa: E402


def values_text():
    return (CASES / "values.csv").read_text()


def read(text, tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(text)
    return plots.read_values(path)


def without(text, row):
    return "".join(line for line in text.splitlines(keepends=True) if not line.startswith(row + ","))


def model_record():
    return json.loads((CASES / "model.json").read_text())


def read_model(record, tmp_path):
    path = tmp_path / "model.json"
    path.write_text(json.dumps(record))
    return plots.read_model(path)


def test_wake_band_from_the_two_values_in_either_order():
    print("reading the wake-step bands of the small case")
    bands = plots.wake_bands(plots.read_values(CASES / "values.csv"))
    assert bands["typ_1p20V_25C"] == [pytest.approx((0.4, 0.1, 0.2, 0.3)), pytest.approx((0.8, 0.4, 0.45, 0.5))]
    assert bands["slow_1p08V_m40C"][0] == pytest.approx((0.4, -0.2, 0.0, 0.2))
    assert bands["fast_1p32V_85C"][1] == pytest.approx((0.8, -1.5, -1.0, -0.5))
    assert plots.sample_count(plots.read_values(CASES / "values.csv"), "wake_step") == 10


def test_row_points_keep_their_sign_and_parameters():
    print("reading droop, mismatch and increment points")
    rows = plots.read_values(CASES / "values.csv")
    assert plots.droop_points(rows) == [(0.4, 0.1), (0.8, -0.04)]
    curves = plots.mismatch_curves(rows)
    assert curves["typ_1p20V_25C", 0] == [(0.35, -0.25), (0.45, 0.5)]
    assert curves["typ_1p20V_25C", 1] == [(0.35, -0.125)]
    assert curves["slow_1p08V_m40C", 2] == [(0.35, -0.5)]
    assert list(curves)[0][0] == "typ_1p20V_25C"
    errors = plots.increment_errors(rows)
    assert errors["down", "typ_1p20V_25C", 1] == 5.5
    assert errors["up", "fast_1p32V_85C", 0] == -4.0
    assert ("down", "typ_1p20V_25C", 0) not in errors
    assert errors["down", "typ_1p20V_25C", 2] == -2.5
    assert errors["up", "fast_1p32V_85C", 2] == -1.0


def test_longest_track_takes_the_fastest_level_in_either_order(tmp_path):
    print("longest TRACK for 0.3 mV, worst level last, first and negative")
    longest = plots.longest_track_us(plots.drift_rates(plots.read_values(CASES / "values.csv")))
    assert longest["typ_1p20V_25C"] == pytest.approx(500.0)
    assert longest["slow_1p08V_m40C"] == pytest.approx(1200.0)
    assert longest["fast_1p32V_85C"] == pytest.approx(150.0)

    # swap the order of the drift lines
    lines = values_text().splitlines(keepends=True)
    drift = [line for line in lines if line.startswith("drift_rate,")]
    other = [line for line in lines if not line.startswith("drift_rate,")]
    swapped = plots.longest_track_us(plots.drift_rates(read("".join(other + drift[::-1]), tmp_path)))
    assert swapped == pytest.approx(longest)


def test_model_droop_rates_and_steps(tmp_path):
    print("droop rates of t' and t from the model's leakage over the held capacitances")
    model = plots.read_model(CASES / "model.json")
    assert model["corner"] == "typ_1p20V_25C"
    assert sorted(model["levels"]) == [0.4, 0.6, 0.8]
    low, high = model["levels"][0.4], model["levels"][0.8]
    assert low["island_mv_per_us"] == pytest.approx(1e-4)
    assert low["control_mv_per_us"] == pytest.approx(-2e-4)
    assert high["island_mv_per_us"] == pytest.approx(3e-4)
    assert high["model_mv"] == pytest.approx(0.2)


def test_nominal_pairings():
    print("nominal loops: 16 uA with 1.3 or 2.6 MOhm are the unstable pairings")
    loops = {(isel, rsel): loop for isel, rsel, loop in plots.nominal_loops()}
    assert loops[1, 0].current == pytest.approx(16e-6)
    assert loops[2, 0].current == pytest.approx(1e-6)
    assert loops[0, 1].resistance == pytest.approx(0.65e6)
    assert loops[0, 2].resistance == pytest.approx(2.6e6)
    assert {key for key, loop in loops.items() if not loop.stable()} == {(1, 0), (1, 2)}


def test_phase_stays_within_minus_360_and_zero():
    assert plots.loop_phase_deg(np.array([-1 + 1e-12j, -1 - 1e-12j, 1j, -1j])) == pytest.approx(
        [-180, -180, -270, -90], abs=1e-6)


def test_missing_files_fail(tmp_path):
    print("missing values file and model record")
    with pytest.raises(InputError, match="no values file"):
        plots.read_values(tmp_path / "values.csv")
    with pytest.raises(InputError, match="no model record"):
        plots.read_model(tmp_path / "model.json")


@pytest.mark.parametrize("row", sorted(plots.UNITS))
def test_missing_row_fails(row, tmp_path):
    print(f"values without {row}")
    rows = read(without(values_text(), row), tmp_path)
    with pytest.raises(InputError, match=f"row {row} is missing"):
        plots.points(rows, row)


@pytest.mark.parametrize("value", ["0.5x", "nan", "", "inf"])
def test_garbled_value_fails(value, tmp_path):
    print(f"drift rate reading {value!r}")
    text = values_text().replace("typ_1p20V_25C vhold=0.8,0.6,mV/ms", f"typ_1p20V_25C vhold=0.8,{value},mV/ms")
    with pytest.raises(InputError, match="not a"):
        read(text, tmp_path)


def test_garbled_where_and_columns_fail(tmp_path):
    with pytest.raises(InputError, match="name=value"):
        read(values_text().replace("typ_1p20V_25C isel=0,2.5", "typ_1p20V_25C isel0,2.5"), tmp_path)
    with pytest.raises(InputError, match="columns"):
        read(values_text().replace("fast_1p32V_85C isel=0,-4.0,%,schematic", "fast_1p32V_85C isel=0,-4.0"),
             tmp_path)
    with pytest.raises(InputError, match="header"):
        read(values_text().replace("row,where,value,unit,netlist", "row,place,value,unit"), tmp_path)


def test_missing_corner_fails(tmp_path):
    text = "".join(line for line in values_text().splitlines(keepends=True)
                   if not line.startswith("increment_up,slow"))
    with pytest.raises(InputError, match="increment_up has no value at slow_1p08V_m40C"):
        plots.increment_errors(read(text, tmp_path))


def test_half_a_band_fails(tmp_path):
    text = values_text().replace('wake_step,"typ_1p20V_25C vhold=0.4, 3sigma of 10 samples",0.3,mV,schematic\n', "")
    with pytest.raises(InputError, match="1 values, not 2"):
        plots.wake_bands(read(text, tmp_path))


def test_wrong_unit_fails(tmp_path):
    text = values_text().replace("vhold=0.4,0.1,mV,", "vhold=0.4,100,uV,")
    with pytest.raises(InputError, match="uV, not mV"):
        plots.droop_points(read(text, tmp_path))


def test_model_without_a_figure_fails(tmp_path):
    record = model_record()
    del record["levels"]["0p6"]["blocks"]["leak_island"]
    with pytest.raises(InputError, match="levels.0p6.blocks.leak_island"):
        read_model(record, tmp_path)
    record = model_record()
    del record["levels"]["0p8"]
    with pytest.raises(InputError, match="levels.0p8"):
        read_model(record, tmp_path)


def test_garbled_model_fails(tmp_path):
    record = model_record()
    record["levels"]["0p4"]["model_mv"] = "small"
    with pytest.raises(InputError, match="not a number"):
        read_model(record, tmp_path)
    record = model_record()
    record["levels"]["0p4"]["blocks"]["island_total"] = 0.0
    with pytest.raises(InputError, match="not positive"):
        read_model(record, tmp_path)
    (tmp_path / "broken.json").write_text('{"corner": "typ_1p20V_25C", ')
    with pytest.raises(InputError, match="not JSON"):
        plots.read_model(tmp_path / "broken.json")


def test_script_exits_non_zero_on_a_missing_row(tmp_path):
    print("running the script on values without hold_droop")
    path = tmp_path / "values.csv"
    path.write_text(without(values_text(), "hold_droop"))
    done = subprocess.run([sys.executable, str(ROOT / "doc" / "plots.py"), "--values", str(path),
                           "--model", str(CASES / "model.json"), "--run", "test", "--out", str(tmp_path)],
                          capture_output=True, text=True)
    assert done.returncode == 1
    assert "row hold_droop is missing" in done.stderr
    assert not list(tmp_path.glob("*.png"))
