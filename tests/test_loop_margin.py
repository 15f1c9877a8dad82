"""Sampled-loop margins of the model"""

import math
import os
import re
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).parent.parent
sys.path.insert(0, str(ROOT))

from model import loop_margin  # noqa: E402
from model.loop_margin import Loop, Margins, SimulationError  # noqa: E402

CASES = Path(__file__).parent / "cases" / "loop_margin"
KIT_MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
HEADER = f"""* typical corner
.lib {KIT_MODELS}/cornerMOSlv.lib mos_tt
.lib {KIT_MODELS}/cornerRES.lib res_typ
.LIB {KIT_MODELS}/cornerCAP.lib cap_typ
.option method=gear reltol=1e-4
.temp 25
"""


def expm(matrix):
    """Matrix exponential by scaling, a Taylor series and squaring"""
    squarings = 20
    scaled = matrix / 2**squarings
    result = term = np.eye(len(matrix))
    for order in range(1, 20):
        term = term @ scaled / order
        result = result + term
    for _ in range(squarings):
        result = result @ result
    return result


def margin_of(phase_deg=None, gain_db=10.0):
    return Margins(10e3, 60.0, None if phase_deg is None else 12e3, phase_deg, gain_db, gain_db > 0)


def test_continuous_margin_of_the_pure_zero():
    print("continuous margin of K (1 + s tau) / s^2 against its closed form")
    loop = Loop(current=4e-6, resistance=1.3e6, integrating=30e-12, proportional=0.0)
    gain = 4e-6 * 2e6 / (100 * 30e-12)
    tau = 1.3e6 * 30e-12

    # solve |G| = 1, which gives omega^4 = K^2 (1 + omega^2 tau^2)
    square = (gain**2 * tau**2 + math.sqrt(gain**4 * tau**4 + 4 * gain**2)) / 2
    crossover = math.sqrt(square)
    result = loop_margin.margins(loop)
    assert result.continuous_crossover_hz == pytest.approx(crossover / (2 * math.pi), rel=1e-6)
    assert result.continuous_deg == pytest.approx(math.degrees(math.atan(crossover * tau)), abs=1e-6)


def test_continuous_margin_at_the_peak_of_the_phase():
    print("continuous margin with the crossover at the geometric mean of zero and pole")
    integrating, proportional, resistance = 30e-12, 2e-12, 1.3e6
    tau_zero = resistance * integrating
    tau_pole = resistance * integrating * proportional / (integrating + proportional)
    ratio = tau_zero / tau_pole
    crossover = 1 / math.sqrt(tau_zero * tau_pole)

    # choose the pump current that puts unity gain there, K = omega_c^2 / sqrt(ratio)
    gain = crossover**2 / math.sqrt(ratio)
    current = gain * 100 * (integrating + proportional) / 2e6
    result = loop_margin.margins(Loop(current, resistance, integrating, proportional))
    assert ratio == pytest.approx(16)
    assert result.continuous_crossover_hz == pytest.approx(crossover / (2 * math.pi), rel=1e-6)
    assert result.continuous_deg == pytest.approx(math.degrees(math.atan(15 / 8)), abs=1e-6)


def test_sampled_loop_converges_to_the_continuous_loop():
    for period in (6.25e-8, 6.25e-9):
        print(f"sampled against continuous margin at T = {period:g} s")
        result = loop_margin.margins(Loop(16e-6, 0.65e6, 30e-12, 2e-12, period=period))
        assert result.crossover_hz == pytest.approx(result.continuous_crossover_hz, rel=2e-3)
        assert result.sampled_deg == pytest.approx(result.continuous_deg, abs=0.1)
        assert result.stable


def test_sampling_costs_half_a_period_without_the_pole():
    print("sampled margin loses omega_c T / 2 when the proportional step is instant")
    loop = Loop(4e-6, 1.3e6, 30e-12, 0.0, period=6.25e-7)
    result = loop_margin.margins(loop)
    delay_deg = math.degrees(2 * math.pi * result.continuous_crossover_hz * loop.period / 2)

    # The sampled gain is a little higher, so the crossover moves up and the loss falls short of omega_c T / 2.
    assert 0.85 < (result.continuous_deg - result.sampled_deg) / delay_deg < 1.0


def test_transfer_matches_the_series_of_samples():
    print("closed form of L(z) against T sum g(nT) z^-n at |z| = 1.3")
    loop = Loop(16e-6, 0.65e6, 30e-12, 2e-12)
    tau_zero, tau_pole, period = loop.tau_zero, loop.tau_pole, loop.period
    z = 1.3 * np.exp(0.7j)
    times = period * np.arange(1, 400)
    samples = loop.gain * (times + (tau_zero - tau_pole) * (1 - np.exp(-times / tau_pole)))
    series = period * np.sum(samples * z ** -np.arange(1, 400))
    numerator, denominator = loop.transfer()
    assert np.polyval(numerator, z) / np.polyval(denominator, z) == pytest.approx(series, rel=1e-9)


def test_poles_match_the_state_space_of_the_filter():
    for current, resistance in ((4e-6, 1.3e6), (16e-6, 0.65e6), (16e-6, 1.3e6)):
        print(f"closed-loop poles at {current * 1e6:.0f} uA and {resistance / 1e3:.0f} kOhm against state space")
        loop = Loop(current, resistance, 30e-12, 2e-12)
        integrating, proportional = loop.integrating, loop.proportional
        phase_rate = 2 * math.pi * loop.vco_gain / loop.multiplier

        # track the voltage on C_I, the voltage from x to t and the divided phase in radians
        motion = np.array([
            [-1 / (resistance * integrating), 1 / (resistance * integrating), 0],
            [1 / (resistance * proportional), -1 / (resistance * proportional), 0],
            [0, phase_rate, 0],
        ])

        # put the charge of one comparison, -I T phase / 2 pi, onto C_p at once
        kick = np.eye(3)
        kick[1, 2] = -current * loop.period / (2 * math.pi * proportional)
        expected = np.sort(np.abs(np.linalg.eigvals(expm(motion * loop.period) @ kick)))
        assert np.sort(np.abs(loop.closed_loop_poles())) == pytest.approx(expected, rel=1e-6)


def test_gardner_limit_without_the_pole():
    print("stability flips at K T (T + 2 tau) = 4 without C_p")
    base = Loop(4e-6, 1.3e6, 30e-12, 0.0)
    limit = 4 / (base.period * (base.period + 2 * base.tau_zero))
    at_limit = base.current * limit / base.gain
    for share, stable in ((0.98, True), (1.02, False)):
        loop = Loop(at_limit * share, 1.3e6, 30e-12, 0.0)
        assert loop.stable() is stable
        assert (loop_margin.margins(loop).gain_margin_db > 0) is stable
    assert loop_margin.margins(Loop(at_limit, 1.3e6, 30e-12, 0.0)).gain_margin_db == pytest.approx(0, abs=1e-9)


def test_unstable_pairing_has_no_crossover():
    print("16 uA with the full R_z and nominal values")
    result = loop_margin.margins(Loop(16e-6, 1.3e6, 30e-12, 2e-12))
    assert not result.stable
    assert result.crossover_hz is None and result.sampled_deg is None
    assert result.gain_margin_db < 0


@pytest.mark.parametrize("order", [("typ", "wcs"), ("wcs", "typ")])
def test_worst_phase_either_order(order):
    print(f"least phase margin with corners in the order {order}")
    values = {"typ": margin_of(40.0, gain_db=3.0), "wcs": margin_of(30.0, gain_db=5.0)}
    corner, result = loop_margin.worst_phase({name: values[name] for name in order})
    assert corner == "wcs" and result.sampled_deg == 30.0


@pytest.mark.parametrize("order", [("typ", "bcs"), ("bcs", "typ")])
def test_missing_crossover_is_the_worst_phase(order):
    print(f"no crossover against a small margin, order {order}")
    values = {"typ": margin_of(5.0), "bcs": margin_of(None, gain_db=-0.5)}
    corner, _ = loop_margin.worst_phase({name: values[name] for name in order})
    assert corner == "bcs"


@pytest.mark.parametrize("order", [("typ", "bcs"), ("bcs", "typ")])
def test_two_missing_crossovers_pick_the_least_gain(order):
    print(f"two corners without crossover, order {order}")
    values = {"typ": margin_of(None, gain_db=-0.6), "bcs": margin_of(None, gain_db=-0.3)}
    corner, _ = loop_margin.worst_phase({name: values[name] for name in order})
    assert corner == "typ"


@pytest.mark.parametrize("order", [("typ", "wcs"), ("wcs", "typ")])
def test_worst_gain_either_order(order):
    print(f"least gain margin with corners in the order {order}")
    values = {"typ": margin_of(40.0, gain_db=3.0), "wcs": margin_of(30.0, gain_db=5.0)}
    corner, result = loop_margin.worst_gain({name: values[name] for name in order})
    assert corner == "typ" and result.gain_margin_db == 3.0


def test_header_takes_the_passive_corner():
    print("header rewritten to wcs passives at -40 C")
    text = loop_margin.corner_header(HEADER, "wcs", -40)
    assert f"{KIT_MODELS}/cornerRES.lib res_wcs" in text
    assert f"{KIT_MODELS}/cornerCAP.lib cap_wcs" in text
    assert f"{KIT_MODELS}/cornerMOSlv.lib mos_tt" in text
    assert ".temp -40" in text and ".temp 25" not in text


def test_header_keeps_mismatch_sections():
    print("header of a mismatch sample rewritten to bcs passives")
    text = loop_margin.corner_header(HEADER.replace("res_typ", "res_typ_mismatch"), "bcs", 85)
    assert "cornerRES.lib res_bcs_mismatch" in text
    assert "cornerCAP.lib cap_bcs\n" in text


def test_header_without_temperature_gets_one():
    print("header without .temp")
    text = loop_margin.corner_header(HEADER.replace(".temp 25\n", ""), "bcs", 85)
    assert text.rstrip().endswith(".temp 85")


def test_header_without_capacitor_corner_fails():
    print("header without cornerCAP.lib")
    text = "\n".join(line for line in HEADER.splitlines() if "cornerCAP" not in line)
    with pytest.raises(SimulationError, match="0 cornerCAP.lib lines"):
        loop_margin.corner_header(text, "typ", 25)


def test_typical_log_reads():
    print("values of a typical run")
    values = loop_margin.read_values((CASES / "typical.log").read_text())
    assert values["rz_rsel0_ohm"] == pytest.approx(1.26938e6)
    assert values["rloop_rsel1_ohm"] == pytest.approx(652990)
    assert values["rz_rsel2_ohm"] == pytest.approx(2.5358e6)
    assert values["ci_f"] == pytest.approx(30.0357e-12)
    assert values["cp_f"] == pytest.approx(2.0042e-12)


@pytest.mark.parametrize("case, message", [
    ("garbled.log", "ci_f reads '3.00357E-', not a number"),
    ("void.log", "no value for rz_rsel0_ohm, rz_rsel1_ohm, rz_rsel2_ohm, rloop_rsel0_ohm, rloop_rsel1_ohm, rloop_rsel2_ohm"),
    ("aborted.log", "ngspice reports an error"),
])
def test_bad_log_fails(case, message):
    print(f"log {case}")
    with pytest.raises(SimulationError, match=message):
        loop_margin.read_values((CASES / case).read_text())


def test_missing_value_fails():
    print("log without cp_f")
    text = "\n".join(line for line in (CASES / "typical.log").read_text().splitlines() if "cp_f" not in line)
    with pytest.raises(SimulationError, match="no value for cp_f"):
        loop_margin.read_values(text)


def test_negative_capacitance_fails():
    print("log with C_p of the wrong sign")
    text = (CASES / "typical.log").read_text().replace("cp_f = 2.0042E-12", "cp_f = -2.0042E-12")
    with pytest.raises(SimulationError, match="cp_f reads -2.0042e-12, not a positive value"):
        loop_margin.read_values(text)


def run_with_stub(tmp_path, monkeypatch, capsys, case, status=0):
    """Run the command line with an ngspice that prints one case log"""
    tools = tmp_path / "tools"
    tools.mkdir()
    stub = tools / "ngspice"
    stub.write_text(f"#!/bin/sh\ncat {CASES / case}\nexit {status}\n")
    stub.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    header = tmp_path / "header.lib"
    header.write_text(HEADER)
    status = loop_margin.main(["--header", str(header), "--netlist", str(ROOT / "cells" / "lf_filter.spice"),
                               "--out", str(tmp_path / "run")])
    return status, capsys.readouterr()


def test_command_prints_the_margins(tmp_path, monkeypatch, capsys):
    print("command line on three typical logs")
    status, output = run_with_stub(tmp_path, monkeypatch, capsys, "typical.log")
    assert status == 0
    assert "pm_isel0_rsel0_typ_deg = 55.6" in output.out
    assert "stable_isel1_rsel0_wcs = 0" in output.out
    assert "isel=1 rsel=0 at typ: unstable" in output.out
    assert "pm_isel1_rsel0_typ_deg" not in output.out
    assert ".temp -40" in (tmp_path / "run" / "wcs" / "corner.lib").read_text()


@pytest.mark.parametrize("case, status", [("garbled.log", 0), ("typical.log", 1)])
def test_command_fails_on_a_bad_run(tmp_path, monkeypatch, capsys, case, status):
    print(f"command line with {case} and exit status {status}")
    code, output = run_with_stub(tmp_path, monkeypatch, capsys, case, status)
    assert code != 0
    assert "error at wcs" in output.err
    assert "pm_" not in output.out


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_filter_values_from_the_kit(tmp_path, monkeypatch):
    print("lf_filter at the typical corner in ngspice")
    monkeypatch.setenv("SPICE_USERINIT_DIR", os.environ.get("SPICE_USERINIT_DIR", str(ROOT / "build" / "spice")))
    netlist = ROOT / "cells" / "lf_filter.spice"
    values = loop_margin.simulate(tmp_path / "typ", HEADER, netlist, "typ", 25, 1.2)

    # expect 4 x 1250 squares of 260 Ohm and the filter capacitors of the cell
    assert values["rz_rsel2_ohm"] == pytest.approx(2.6e6, rel=0.05)
    assert values["rz_rsel0_ohm"] / values["rz_rsel2_ohm"] == pytest.approx(0.5, abs=0.02)
    assert values["rz_rsel1_ohm"] / values["rz_rsel2_ohm"] == pytest.approx(0.25, abs=0.02)
    assert 0 < values["rloop_rsel0_ohm"] - values["rz_rsel0_ohm"] < 40e3
    assert values["ci_f"] == pytest.approx(30e-12, rel=0.03)
    assert values["cp_f"] == pytest.approx(2e-12, rel=0.05)

    # lose the node between C_I and R_z, so the test current finds no path
    renamed = tmp_path / "renamed.spice"
    renamed.write_text(re.sub(r"\bci\b", "inner", netlist.read_text()))
    with pytest.raises(SimulationError, match="no value for rz_rsel0_ohm"):
        loop_margin.simulate(tmp_path / "renamed", HEADER, renamed, "typ", 25, 1.2)
