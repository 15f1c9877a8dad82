"""Leakage measurement of the x_leakage bench"""

from pathlib import Path

import pytest

from measure_deck import run_deck as run_case

CASE = Path(__file__).parent / "cases" / "x_leakage_ideal.spice"
MEASURE = Path(__file__).parent.parent / "benches" / "x_leakage_measure.spice"
NAMES = ("idle_pa", "disabled_pa", "pump_idle_pa", "pump_disabled_pa", "autozero_idle_pa",
         "autozero_disabled_pa", "x_leak_pa")


def run_deck(folder, params, include=CASE):
    return run_case(folder, "ideal leakage case", params, include)


def known(pump_idle, pump_disabled, switches, vdd=1.2, reference=0.4):
    return {"vdd": vdd, "reference": reference, "pump_idle": pump_idle, "pump_disabled": pump_disabled,
            "switches": switches}


def test_currents_into_x_read_back(tmp_path):
    _, figures = run_deck(tmp_path, known("25p", "5p", "12p"))
    assert figures["pump_idle_pa"] == pytest.approx(25.0, rel=1e-3)
    assert figures["pump_disabled_pa"] == pytest.approx(5.0, rel=1e-3)
    assert figures["autozero_idle_pa"] == pytest.approx(12.0, rel=1e-3)
    assert figures["autozero_disabled_pa"] == pytest.approx(12.0, rel=1e-3)
    assert figures["idle_pa"] == pytest.approx(37.0, rel=1e-3)
    assert figures["disabled_pa"] == pytest.approx(17.0, rel=1e-3)
    assert figures["x_leak_pa"] == pytest.approx(37.0, rel=1e-3)


def test_currents_out_of_x_read_back(tmp_path):
    _, figures = run_deck(tmp_path, known("-4p", "-60p", "-3p", vdd=1.32))
    assert figures["pump_idle_pa"] == pytest.approx(-4.0, rel=1e-3)
    assert figures["pump_disabled_pa"] == pytest.approx(-60.0, rel=1e-3)
    assert figures["autozero_idle_pa"] == pytest.approx(-3.0, rel=1e-3)
    assert figures["idle_pa"] == pytest.approx(-7.0, rel=1e-3)
    assert figures["disabled_pa"] == pytest.approx(-63.0, rel=1e-3)
    assert figures["x_leak_pa"] == pytest.approx(-63.0, rel=1e-3)


def test_larger_disabled_magnitude_wins(tmp_path):
    _, figures = run_deck(tmp_path, known("10p", "-60p", "10p"))
    assert figures["idle_pa"] == pytest.approx(20.0, rel=1e-3)
    assert figures["disabled_pa"] == pytest.approx(-50.0, rel=1e-3)
    assert figures["x_leak_pa"] == pytest.approx(-50.0, rel=1e-3)


def test_larger_idle_magnitude_wins(tmp_path):
    _, figures = run_deck(tmp_path, known("-60p", "10p", "10p"))
    assert figures["idle_pa"] == pytest.approx(-50.0, rel=1e-3)
    assert figures["disabled_pa"] == pytest.approx(20.0, rel=1e-3)
    assert figures["x_leak_pa"] == pytest.approx(-50.0, rel=1e-3)


def test_missing_circuit_is_void(tmp_path):
    log, figures = run_deck(tmp_path, {"vdd": 1.2, "reference": 0.4}, include=MEASURE)
    assert "the pump is missing" in log
    assert figures.keys().isdisjoint(NAMES)


def test_missing_share_is_void(tmp_path):
    log, figures = run_deck(tmp_path, known("25p", "5p", 0))
    assert "lf_autozero is missing" in log
    assert figures.keys().isdisjoint(NAMES)


def test_garbled_reference_fails(tmp_path):
    _, figures = run_deck(tmp_path, known("25p", "5p", "12p", reference="O.4"))
    assert figures.keys().isdisjoint(NAMES)


def test_missing_supply_fails(tmp_path):
    params = known("25p", "5p", "12p")
    del params["vdd"]
    _, figures = run_deck(tmp_path, params)
    assert figures.keys().isdisjoint(NAMES)
