"""Current, resistance and leakage measurement of the pump bench"""

from pathlib import Path

import pytest

from measure_deck import run_deck as run_case

CASE = Path(__file__).parent / "cases" / "pump_ideal.spice"
MEASURE = Path(__file__).parent.parent / "benches" / "pump_measure.spice"
NAMES = ("i_up_ua", "i_dn_ua", "mismatch_pct", "rout_up_mohm", "rout_dn_mohm", "leak_pa", "idle_pa")


def run_deck(folder, params, include=CASE):
    return run_case(folder, "ideal pump case", params, include)


def known(iup="4u", idn="4u", rup="2meg", rdn="8meg", leak_on="20p", leak_off="20p", vout=0.4, vdd=1.2):
    return {"vdd": vdd, "vout": vout, "iup": iup, "idn": idn, "rup": rup, "rdn": rdn, "leak_on": leak_on,
            "leak_off": leak_off}


def test_matched_currents_and_resistances(tmp_path):
    _, figures = run_deck(tmp_path, known())
    assert figures["i_up_ua"] == pytest.approx(4.0, rel=1e-4)
    assert figures["i_dn_ua"] == pytest.approx(4.0, rel=1e-4)
    assert figures["mismatch_pct"] == pytest.approx(0.0, abs=1e-3)
    assert figures["rout_up_mohm"] == pytest.approx(2.0, rel=1e-3)
    assert figures["rout_dn_mohm"] == pytest.approx(8.0, rel=1e-3)
    assert figures["leak_pa"] == pytest.approx(20.0, rel=1e-3)
    assert figures["idle_pa"] == pytest.approx(20.0, rel=1e-3)


def test_up_long_reads_positive(tmp_path):
    _, figures = run_deck(tmp_path, known(iup="16.32u", idn="16u"))
    assert figures["mismatch_pct"] == pytest.approx(100 * 0.32 / 16.16, rel=1e-3)


def test_dn_long_reads_negative(tmp_path):
    _, figures = run_deck(tmp_path, known(iup="16u", idn="16.32u"))
    assert figures["mismatch_pct"] == pytest.approx(-100 * 0.32 / 16.16, rel=1e-3)


def test_resistances_off_the_middle_level(tmp_path):
    _, figures = run_deck(tmp_path, known(rup="5meg", rdn="1.5meg", vout=0.45))
    assert figures["i_up_ua"] == pytest.approx(4.0 + 0.05 / 5, rel=1e-4)
    assert figures["i_dn_ua"] == pytest.approx(4.0 - 0.05 / 1.5, rel=1e-4)
    assert figures["rout_up_mohm"] == pytest.approx(5.0, rel=1e-3)
    assert figures["rout_dn_mohm"] == pytest.approx(1.5, rel=1e-3)


def test_larger_disabled_leakage_wins(tmp_path):
    _, figures = run_deck(tmp_path, known(leak_on="30p", leak_off="-70p"))
    assert figures["idle_pa"] == pytest.approx(30.0, rel=1e-3)
    assert figures["leak_pa"] == pytest.approx(-70.0, rel=1e-3)


def test_larger_enabled_leakage_wins(tmp_path):
    _, figures = run_deck(tmp_path, known(leak_on="-70p", leak_off="30p"))
    assert figures["idle_pa"] == pytest.approx(-70.0, rel=1e-3)
    assert figures["leak_pa"] == pytest.approx(30.0, rel=1e-3)


def test_missing_circuit_fails(tmp_path):
    _, figures = run_deck(tmp_path, {"vdd": 1.2, "vout": 0.4}, include=MEASURE)
    assert not set(figures) & set(NAMES)


def test_garbled_level_fails(tmp_path):
    _, figures = run_deck(tmp_path, known(vout="O.4"))
    assert not set(figures) & set(NAMES)
