"""Wake-step model: equations, deck assembly and log reading"""

import dataclasses
import math

import pytest

from model import bench, spice, wake

PICO = 1e-12


def plain_blocks(**changes):
    """A network with round numbers and every error source at zero"""
    values = dict(
        error_level=0.0, error_reference=0.0, gate=0.0,
        proportional=2 * PICO, integrating=30 * PICO, autozero=8 * PICO,
        summing_total=40 * PICO, control_total=2 * PICO, island_total=30 * PICO, inverting_total=8 * PICO,
        entry_control=0.0, entry_island=0.0, entry_summing=0.0, held_control=0.0, held_island=0.0,
        charge_wake=0.0, autozero_step=0.0,
        leak_control=0.0, leak_island=0.0, leak_summing=0.0, drift_rate=0.0,
        relax_resistance=150e3, hold_noise=0.0, temperature=25.0,
    )
    values.update(changes)
    return wake.Blocks(**values)


def test_quiet_network_has_no_step():
    print("checking a network with no error source")
    assert wake.total(wake.wake_step(plain_blocks())) == pytest.approx(0.0, abs=1e-12)


def test_charge_spreads_over_both_feedback_capacitors():
    print("checking 1 fC on 32 pF")
    terms = wake.wake_step(plain_blocks(charge_wake=1e-15))
    assert terms["injection"] == pytest.approx(1e-15 / 32e-12)
    assert wake.total(terms) == pytest.approx(31.25e-6, rel=1e-3)


def test_negative_charge_lowers_the_step():
    terms = wake.wake_step(plain_blocks(charge_wake=-1e-15))
    assert terms["injection"] == pytest.approx(-31.25e-6)


def test_entry_islands_replace_the_held_ones():
    # t 1 mV up and the island 0.1 mV down after a real hold entry, against 2 mV and 0 with x held
    print("checking the hold-entry islands")
    blocks = plain_blocks(entry_control=1e-3, entry_island=-0.1e-3, held_control=2e-3, held_island=0.0)
    expected = (2e-12 * 1e-3 - 30e-12 * 0.1e-3 - 2e-12 * 2e-3) / 32e-12
    assert wake.wake_step(blocks)["injection"] == pytest.approx(expected)


def test_entry_offset_is_taken_back():
    # the entry deck tracked at x - vref = 0.2 mV, which the islands followed whole
    blocks = plain_blocks(entry_control=-0.2e-3, entry_island=-0.2e-3, entry_summing=0.2e-3)
    assert wake.wake_step(blocks)["injection"] == pytest.approx(0.0, abs=1e-12)


def test_offset_cancels_when_the_islands_follow_x():
    # t and the island follow x whole and x has nothing to ground, so the same offset before and
    # after leaves no step
    print("checking that an unchanged offset cancels")
    blocks = plain_blocks(autozero_step=-1e-3)
    assert wake.wake_step(blocks)["offset"] == pytest.approx(0.0, abs=1e-12)


def test_offset_through_summing_and_control_capacitance():
    # C_s = 3.2 pF and t follows x by 2 / 2.5, so 1 mV of offset leaves 1 mV (0.1 + 0.4 / 32)
    print("checking the offset share")
    blocks = plain_blocks(autozero_step=-1e-3, summing_total=43.2 * PICO, control_total=2.5 * PICO)
    expected = 1e-3 * (3.2 / 32 + 2 * (1 - 2 / 2.5) / 32)
    assert wake.wake_step(blocks)["offset"] == pytest.approx(expected, rel=1e-9)


def test_residual_offset_signs():
    # S_az pulls n down, so x settles above vref; charge into n moves x down while tracking
    blocks = plain_blocks(autozero_step=-0.2e-3)
    assert wake.residual_offset(blocks, 0.0) == pytest.approx(0.2e-3)
    blocks = plain_blocks(drift_rate=0.5)
    assert wake.residual_offset(blocks, 10e-6) == pytest.approx(-5e-6)
    blocks = plain_blocks(error_level=30e-6, error_reference=10e-6)
    assert wake.residual_offset(blocks, 0.0) == pytest.approx(20e-6)


def test_gate_capacitance_scales_the_offset():
    blocks = plain_blocks(autozero_step=-1e-3, autozero=80e-15, inverting_total=85e-15, gate=25e-15)
    assert wake.residual_offset(blocks, 0.0) == pytest.approx(1e-3 * 110 / 80)


def test_drift_before_hold_and_before_read():
    # x falls 0.5 mV/ms: 25 us before hold and 6.25 us before the read, islands following whole
    print("checking the drift term")
    blocks = plain_blocks(drift_rate=0.5)
    expected = 0.5 * 25e-6 - 0.5 * 6.25e-6 * (1 + 0.0)
    assert wake.wake_step(blocks)["drift"] == pytest.approx(expected)


def test_leakage_signs():
    # current into the island raises the held level; current into x during WAKE lowers the step
    blocks = plain_blocks(leak_island=2e-12)
    assert wake.wake_step(blocks)["droop"] == pytest.approx(2e-12 * 50e-6 / 32e-12)
    blocks = plain_blocks(leak_summing=4e-12)
    assert wake.wake_step(blocks)["pump_leakage"] == pytest.approx(-4e-12 * 6.25e-6 / 32e-12)


def test_relaxation_decays():
    blocks = plain_blocks(autozero_step=-1e-3, summing_total=43.2 * PICO)
    quick = wake.wake_step(blocks)["relaxation"]
    slow = wake.wake_step(dataclasses.replace(blocks, relax_resistance=1.5e6))["relaxation"]
    assert abs(quick) < abs(slow)
    assert abs(quick) < 1e-6


def test_noise_through_both_auto_zeros():
    blocks = plain_blocks(hold_noise=100e-6)
    assert wake.noise_estimate(blocks) == pytest.approx(100e-6 * math.sqrt(2))
    assert wake.ktc(plain_blocks()) == pytest.approx(math.sqrt(1.380649e-23 * 298.15 / 8e-12))


def test_interpolation_in_either_order():
    print("checking the op-amp sweep interpolation")
    assert bench.interpolate([0.4, 0.6, 0.8], [10.0, 20.0, 40.0], 0.7) == pytest.approx(30.0)
    assert bench.interpolate([0.8, 0.4, 0.6], [40.0, 10.0, 20.0], 0.7) == pytest.approx(30.0)
    with pytest.raises(spice.SimulationError):
        bench.interpolate([0.4, 0.8], [1.0, 2.0], 0.9)


def test_log_figures():
    log = 'Circuit: x\n"c_p_pf = 2.004"\nleak_pa = -1.5e-1\nlevels = 0.4 0.6\nstep = text\n'
    figures = spice.parse(log, ["c_p_pf", "leak_pa", "levels"])
    assert figures["c_p_pf"] == pytest.approx(2.004)
    assert figures["leak_pa"] == pytest.approx(-0.15)
    assert figures["levels"] == [0.4, 0.6]


def test_missing_or_garbled_figure_fails():
    print("checking that a missing, garbled or void figure fails")
    with pytest.raises(spice.SimulationError):
        spice.parse("c_p_pf = 2.0\n", ["c_p_pf", "c_i_pf"])
    with pytest.raises(spice.SimulationError):
        spice.parse("c_p_pf = two\n", ["c_p_pf"])
    with pytest.raises(spice.SimulationError):
        spice.parse("c_p_pf = nan\n", ["c_p_pf"])
    with pytest.raises(spice.SimulationError):
        spice.parse("", ["c_p_pf"])


def test_inline_drops_netlist_cells(tmp_path):
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "lf_cell.spice").write_text(".subckt lf_cell a b\n.ends lf_cell\n")
    (tmp_path / "fixture.spice").write_text("* fixture\nr1 a $ROOT 1k\n")
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.lib models.lib tt\n.include cells/lf_cell.spice\n.include fixture.spice\n"
                    ".include sg13g2_stdcell.spice\nx1 a b lf_cell\n")
    text = spice.inline(deck, {"lf_cell"})
    assert ".lib" not in text and "lf_cell.spice" not in text and "sg13g2_stdcell" not in text
    assert f"r1 a {spice.ROOT} 1k" in text
    assert "x1 a b lf_cell" in text


def test_inline_missing_include_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.include nothing_here.spice\n")
    with pytest.raises(spice.SimulationError):
        spice.inline(deck, set())


@pytest.mark.parametrize("name, card, local", [
    ("Seq.vvp", 'simulation="ivlng" sim_args=["{}"]', 'sim_args=["./cosim0.vvp"]'),
    ("Seq_VL.so", 'simulation="{}" delay=10p', 'simulation="./cosim0.so"'),
])
def test_cosimulation_is_copied_under_a_lower_case_name(tmp_path, name, card, local):
    print(f"checking the co-simulation copy of {name}")
    source = tmp_path / "Build" / name
    source.parent.mkdir()
    source.write_text("compiled")
    body = f"aseq [a] [b] m\n.model m d_cosim {card.format(source)}\n"
    copied = spice.localize(body, tmp_path / "run")
    assert local in copied
    assert str(source) not in copied
    assert (tmp_path / "run" / local.split('"./')[1].rstrip('"]')).read_text() == "compiled"
    with pytest.raises(spice.SimulationError):
        spice.localize(card.format("/nowhere/" + name.lower()), tmp_path / "run")


def test_cosimulation_by_name_is_left_alone(tmp_path):
    print("checking a co-simulation named by its loader")
    card = '.model m d_cosim simulation="ivlng"'
    assert spice.localize(card, tmp_path / "run") == card
