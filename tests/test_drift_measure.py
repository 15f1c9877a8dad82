"""Drift measurement of the drift bench"""

from pathlib import Path

import pytest

from measure_deck import run_deck as run_case

CASE = Path(__file__).parent / "cases" / "drift_ideal.spice"
MEASURE = Path(__file__).parent.parent / "benches" / "drift_measure.spice"


def run_deck(folder, params, circuit=True):
    return run_case(folder, "ideal drift case", params, CASE if circuit else MEASURE)


def known(leak, caz, amp_offset=0, vhold=0.6):
    return {"vhold": vhold, "reference": 0.4, "leak": leak, "caz": caz, "amp_offset": amp_offset}


def test_positive_leak_raises_n(tmp_path):
    _, figures = run_deck(tmp_path, known("20p", "2p"))
    assert figures["leak_pa"] == pytest.approx(20.0, rel=1e-3)
    assert figures["caz_pf"] == pytest.approx(2.0, rel=1e-3)
    assert figures["drift_mv_per_ms"] == pytest.approx(10.0, rel=1e-3)
    assert figures["track_max_us"] == pytest.approx(30.0, rel=1e-3)


def test_negative_leak_on_other_capacitor(tmp_path):
    _, figures = run_deck(tmp_path, known("-6p", "1.5p", vhold=0.8))
    assert figures["leak_pa"] == pytest.approx(-6.0, rel=1e-3)
    assert figures["caz_pf"] == pytest.approx(1.5, rel=1e-3)
    assert figures["drift_mv_per_ms"] == pytest.approx(-4.0, rel=1e-3)
    assert figures["track_max_us"] == pytest.approx(75.0, rel=1e-3)


def test_missing_caz_is_void(tmp_path):
    log, figures = run_deck(tmp_path, known("20p", 0))
    assert "C_az is missing" in log
    assert "drift_mv_per_ms" not in figures
    assert figures["leak_pa"] == pytest.approx(20.0, rel=1e-3)


def test_misplaced_output_is_void(tmp_path):
    log, figures = run_deck(tmp_path, known("20p", "2p", amp_offset=0.1))
    assert "operating point is void" in log
    assert "drift_mv_per_ms" not in figures
    assert "leak_pa" not in figures


def test_missing_circuit_is_void(tmp_path):
    _, figures = run_deck(tmp_path, {"vhold": 0.6, "reference": 0.4}, circuit=False)
    assert "drift_mv_per_ms" not in figures


def test_missing_level_fails(tmp_path):
    _, figures = run_deck(tmp_path, {"reference": 0.4, "leak": "20p", "caz": "2p", "amp_offset": 0})
    assert "drift_mv_per_ms" not in figures
