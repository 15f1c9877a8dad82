"""Step measurement of the re-zero testbench"""

from pathlib import Path

import pytest

from measure_deck import run_deck as run_case

CASE = Path(__file__).parent / "cases" / "rezero_ideal.spice"
MEASURE = Path(__file__).parent.parent / "benches" / "rezero_measure.spice"
NAMES = ("step1_mv", "step2_mv", "step3_mv", "step_mv", "track_us")


def run_deck(folder, params, include=CASE):
    return run_case(folder, "ideal re-zero case", params, include)


def known(steps=(0.3, -0.5, 0.1), tdip=1, tstop="380u", vdd=1.2):
    step1, step2, step3 = steps
    return {"vdd": vdd, "step1": step1, "step2": step2, "step3": step3, "tdip": tdip, "tstop": tstop}


def test_each_pass_and_the_worst(tmp_path):
    _, figures = run_deck(tmp_path, known())
    assert figures["step1_mv"] == pytest.approx(0.3, abs=1e-4)
    assert figures["step2_mv"] == pytest.approx(-0.5, abs=1e-4)
    assert figures["step3_mv"] == pytest.approx(0.1, abs=1e-4)
    assert figures["step_mv"] == pytest.approx(-0.5, abs=1e-4)
    assert figures["track_us"] == pytest.approx(100.0, rel=1e-4)


@pytest.mark.parametrize("steps, worst", [
    ((-0.5, 0.3, 0.1), -0.5),
    ((0.1, 0.3, -0.5), -0.5),
    ((0.1, -0.3, 0.9), 0.9),
    ((0.9, -0.3, 0.1), 0.9),
    ((0.2, -0.1, -0.15), 0.2),
])
def test_largest_step_wins_in_any_order(tmp_path, steps, worst):
    _, figures = run_deck(tmp_path, known(steps=steps))
    assert figures["step_mv"] == pytest.approx(worst, abs=1e-4)


def test_two_passes_are_void(tmp_path):
    log, figures = run_deck(tmp_path, known(tstop="300u"))
    assert "fewer than three re-zero passes" in log
    assert not set(figures) & set(NAMES)


@pytest.mark.parametrize("tdip", ["240u", "180u"])
def test_ready_falling_is_void(tmp_path, tdip):
    log, figures = run_deck(tmp_path, known(tdip=tdip))
    assert "ready fell" in log
    assert not set(figures) & set(NAMES)


def test_missing_circuit_fails(tmp_path):
    _, figures = run_deck(tmp_path, {"vdd": 1.2, "tstop": "380u"}, include=MEASURE)
    assert not set(figures) & set(NAMES)


def test_garbled_level_fails(tmp_path):
    _, figures = run_deck(tmp_path, known(vdd="l.2"))
    assert not set(figures) & set(NAMES)
