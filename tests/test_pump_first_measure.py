"""First-pulse measurement of the pump_first bench"""

import re
import subprocess
from pathlib import Path

import pytest

CASE = Path(__file__).parent / "cases" / "pump_first_ideal.spice"
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)


def run_deck(folder, params):
    deck = folder / "pump_first.sp"
    lines = ["ideal first pulse case", ".param " + " ".join(f"{name}={value}" for name, value in params.items())]
    lines.append(f".include {CASE}")
    deck.write_text("\n".join(lines + [".end", ""]))
    print(f"running ngspice on {params}")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=60)
    return done.stdout, {name: float(value) for name, value in FIGURE.findall(done.stdout)}


def known(isel, up_error, dn_error, lag=0, second=1, vdd=1.2):
    return {"vdd": vdd, "vout": 0.4, "isel": isel, "up_error": up_error, "dn_error": dn_error, "lag": lag, "second": second}


def test_unit_current_excess_up_short_down(tmp_path):
    _, figures = run_deck(tmp_path, known(0, 0.03, -0.02))
    assert figures["first_up_err_pct"] == pytest.approx(3.0, abs=0.05)
    assert figures["first_dn_err_pct"] == pytest.approx(-2.0, abs=0.05)
    assert figures["bias_lead_up_us"] == pytest.approx(3.0, abs=0.01)
    assert figures["bias_lead_dn_us"] == pytest.approx(3.0, abs=0.01)


def test_selected_current_short_up_excess_down(tmp_path):
    _, figures = run_deck(tmp_path, known(1, -0.04, 0.01, vdd=1.08))
    assert figures["first_up_err_pct"] == pytest.approx(-4.0, abs=0.05)
    assert figures["first_dn_err_pct"] == pytest.approx(1.0, abs=0.05)


def test_late_pulse_is_void(tmp_path):
    log, figures = run_deck(tmp_path, known(0, 0.0, 0.0, lag="50n"))
    assert "does not start on the pump_en edge" in log
    assert "first_up_err_pct" not in figures
    assert "first_dn_err_pct" not in figures


def test_missing_second_wake_fails(tmp_path):
    _, figures = run_deck(tmp_path, known(0, 0.0, 0.0, second=0))
    assert "first_dn_err_pct" not in figures


def test_missing_isel_fails(tmp_path):
    params = known(0, 0.0, 0.0)
    del params["isel"]
    _, figures = run_deck(tmp_path, params)
    assert "first_up_err_pct" not in figures
    assert "first_dn_err_pct" not in figures
