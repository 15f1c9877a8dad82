"""Seeded noise source, wake netlists and wake-noise table"""

import json
import math
import shutil
from pathlib import Path

import numpy
import pytest

from model import spice
from wake_noise import bench, collect, netlist, source

CASES = Path(__file__).parent / "cases" / "wake_noise"
STEP = 10e-9


def flat_table(level, top=1e9):
    frequency = numpy.geomspace(1, top, 100)
    density = numpy.full(frequency.size, level)
    return frequency, density


def band_power(values, step, low, high):
    """Power of a sampled signal between low and high from its spectrum"""
    spectrum = numpy.fft.rfft(values)
    bins = numpy.fft.rfftfreq(values.size, step)
    inside = (bins >= low) & (bins < high)
    return 2 * numpy.sum(numpy.abs(spectrum[inside]) ** 2) / values.size ** 2


# density table

def test_density_table_is_read():
    print("reading the case density table")
    table = source.read_density(CASES / "density.txt")
    assert table["frequency"].size == 181
    assert table["input"][0] == pytest.approx(40e-9 * math.sqrt(1 + 1e4))
    assert table["gain"][-1] == pytest.approx(1 / (1 + (1e9 / 4e6) ** 2))


def test_density_rows_in_either_order(tmp_path):
    print("reading the case table with its rows reversed")
    lines = (CASES / "density.txt").read_text().splitlines()
    reversed_path = tmp_path / "density.txt"
    reversed_path.write_text("\n".join(reversed(lines)) + "\n")
    forward = source.read_density(CASES / "density.txt")
    backward = source.read_density(reversed_path)
    assert numpy.array_equal(forward["frequency"], backward["frequency"])
    assert numpy.array_equal(forward["input"], backward["input"])


@pytest.mark.parametrize("change", [
    lambda lines: lines[:5],
    lambda lines: [lines[0].replace("4.00020000e-06", "4.0x020000e-06", 1)] + lines[1:],
    lambda lines: [" ".join(lines[0].split()[:4])] + lines[1:],
    lambda lines: [lines[0].replace("1.00000000e+00", "2.00000000e+00", 1)] + lines[1:],
    lambda lines: [lines[0].replace("4.00020000e-06", "-4.00020000e-06", 1)] + lines[1:],
    lambda lines: lines + [lines[-1]],
], ids=["short", "garbled", "columns", "frequencies", "negative", "repeated"])
def test_bad_density_table_fails(tmp_path, change):
    lines = (CASES / "density.txt").read_text().splitlines()
    path = tmp_path / "density.txt"
    path.write_text("\n".join(change(lines)) + "\n")
    with pytest.raises(source.NoiseError):
        source.read_density(path)


def test_missing_density_table_fails(tmp_path):
    with pytest.raises(source.NoiseError):
        source.read_density(tmp_path / "density.txt")


# band and loop

def test_loop_bandwidth_known_answer():
    print("loop bandwidth of a second-order gain with f0 = 4 MHz")
    table = source.read_density(CASES / "density.txt")
    expected = 4e6 * math.sqrt(math.sqrt(2) - 1)
    assert source.loop_bandwidth(table["frequency"], table["gain"]) == pytest.approx(expected, rel=0.01)
    reverse = source.loop_bandwidth(table["frequency"][::-1], table["gain"][::-1])
    assert reverse == pytest.approx(expected, rel=0.01)


def test_loop_bandwidth_without_a_fall_fails():
    frequency, gain = flat_table(1.0)
    with pytest.raises(source.NoiseError):
        source.loop_bandwidth(frequency, gain)


def test_band_power_known_answer():
    print("integrating white plus 1/f from 1 kHz to 1 MHz")
    table = source.read_density(CASES / "density.txt")
    expected = 1.6e-15 * (999e3 + 1e4 * math.log(1000))
    assert source.band_power(table["frequency"], table["input"], 1e3, 1e6) == pytest.approx(expected, rel=0.002)


def test_band_of_the_wake_deck():
    count, low, high = source.band(103.8e-6, STEP)
    assert count == 10381
    assert low == pytest.approx(9633, rel=1e-3)
    assert high == pytest.approx(50e6)


def test_band_edge_below_the_loop_fails():
    print("checking the band against the case table")
    table = source.read_density(CASES / "density.txt")
    assert source.check_band(table, 1e4, 50e6) < 0.001
    with pytest.raises(source.NoiseError):
        source.check_band(table, 1e4, 2e6)


# source waveform

def test_white_source_rms():
    print("rms of a white 40 nV/rtHz source with 10 ns samples")
    frequency, density = flat_table(40e-9)
    values = source.waveform(frequency, density, 20001, STEP, seed=1)
    assert numpy.sqrt(numpy.mean(values ** 2)) == pytest.approx(40e-9 / math.sqrt(2 * STEP), rel=0.03)
    assert abs(numpy.mean(values)) < 1e-9


def test_shaped_source_follows_the_density():
    print("band powers of a source of 80 nV/rtHz below 1 MHz and 20 nV/rtHz above")
    frequency = numpy.array([1.0, 1e6, 1.0001e6, 1e9])
    density = numpy.array([80e-9, 80e-9, 20e-9, 20e-9])
    values = source.waveform(frequency, density, 200001, STEP, seed=4)
    assert band_power(values, STEP, 1e3, 0.99e6) == pytest.approx(6.4e-15 * 0.989e6, rel=0.1)
    assert band_power(values, STEP, 1.01e6, 49e6) == pytest.approx(4e-16 * 47.99e6, rel=0.1)


def test_seeds_repeat_and_differ():
    frequency, density = flat_table(40e-9)
    first = source.waveform(frequency, density, 1001, STEP, seed=3)
    assert numpy.array_equal(first, source.waveform(frequency, density, 1001, STEP, seed=3))
    assert not numpy.allclose(first, source.waveform(frequency, density, 1001, STEP, seed=4))
    assert not numpy.any(source.waveform(frequency, density, 1001, STEP, seed=3, scale=0.0))


def test_band_outside_the_table_fails():
    frequency, density = flat_table(40e-9, top=1e7)
    with pytest.raises(source.NoiseError):
        source.waveform(frequency, density, 1001, STEP, seed=1)


def test_subcircuit_text():
    text = source.subcircuit([1e-4, -2e-4, 3e-4], STEP)
    assert text.startswith(".subckt input_noise plus minus\nvnoise plus minus pwl(")
    assert source.subcircuit([0.0], STEP, "seed 2").startswith("* seed 2\n.subckt input_noise")
    assert "+ 0.000000e+00 1.000000e-04 1.000000e-08 -2.000000e-04 2.000000e-08 3.000000e-04\n" in text
    assert text.endswith("+ )\n.ends input_noise\n")


# deck reading

def test_stop_time_of_the_wake_deck():
    assert source.stop_time((CASES / "root" / "benches" / "wake.sp").read_text()) == pytest.approx(103.8e-6)
    assert source.spice_number("2meg") == pytest.approx(2e6)
    assert source.spice_number("5n") == pytest.approx(5e-9)


@pytest.mark.parametrize("deck", ["title\n.op\n", "title\n.tran 1n 1u\n.tran 1n 2u\n", "title\n.tran 1n 1x2u\n"])
def test_bad_tran_line_fails(deck):
    with pytest.raises(source.NoiseError):
        source.stop_time(deck)


def test_source_goes_ahead_of_the_control_block():
    body = bench.with_source("title\nr1 a 0 1\n.control\nrun\n.endc\n", ".subckt input_noise plus minus\n.ends input_noise\n")
    lines = body.splitlines()
    assert lines.index(".ends input_noise") < lines.index(".control")
    with pytest.raises(source.NoiseError):
        bench.with_source("title\nr1 a 0 1\n", "")


def test_parameters(monkeypatch):
    monkeypatch.setenv("SIGNOFF_NOISE_SEED", "3.0")
    monkeypatch.delenv("SIGNOFF_NOISE_SCALE", raising=False)
    assert bench.parameter("noise_seed") == 3.0
    assert bench.parameter("noise_scale", 1.0) == 1.0
    monkeypatch.setenv("SIGNOFF_NOISE_SCALE", "half")
    with pytest.raises(source.NoiseError):
        bench.parameter("noise_scale", 1.0)
    monkeypatch.delenv("SIGNOFF_NOISE_SEED")
    with pytest.raises(source.NoiseError):
        bench.parameter("noise_seed")


def test_header_parameters(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* run\n.option seed=1\n.param vdd=1.2\n.param noise_seed=3.0\n.param vhold = 0.6\n")
    assert bench.header_params(header) == {"vdd": "1.2", "noise_seed": "3.0", "vhold": "0.6"}


# wake netlists

def copy_root(tmp_path):
    root = tmp_path / "root"
    shutil.copytree(CASES / "root", root)
    return root


def test_generated_netlists(tmp_path):
    print("generating the wake netlists of the case project")
    output = tmp_path / "out"
    core, top, deck = netlist.generate(CASES / "root", output)
    core_text, top_text, deck_text = core.read_text(), top.read_text(), deck.read_text()
    assert "xamp vdd vss vref_amp n vout iop lf_opamp_core\n" in core_text
    assert "xnoise vref_amp vref input_noise\n" in core_text
    assert "Generated by wake_noise/netlist.py from cells/lf_core.spice" in core_text
    included = [line.split()[1] for line in core_text.splitlines() if line.startswith(".include")]
    assert [(output / name).resolve() for name in included] == [(CASES / "root" / "cells" / "lf_opamp_core.spice").resolve()]
    assert ".include lf_core.spice\n" in top_text
    assert deck_text.startswith("wake step with a seeded noise source at the op-amp input\n* Generated by")
    assert ".include lf_top.spice\n" in deck_text and ".include sg13g2_stdcell.spice\n" in deck_text
    assert "covers 9.6 kHz to 50 MHz" in deck_text

    # the generated deck resolves to the new core and drops the netlist's cells
    body = spice.inline(deck, {"lf_opamp_core"})
    assert "vref_amp" in body and ".subckt lf_opamp_core" not in body and ".subckt lf_sequencer_ams" in body


@pytest.mark.parametrize("relative, old, new", [
    ("cells/lf_core.spice", "xamp vdd vss vref n vout iop lf_opamp_core", "xamp vdd vss n vref vout iop lf_opamp_core"),
    ("cells/lf_core.spice", "xamp vdd vss vref n vout iop lf_opamp_core",
     "xamp vdd vss vref n vout iop lf_opamp_core\nxamp2 vdd vss vref n vout iop lf_opamp_core"),
    ("cells/lf_core.spice", "xamp vdd vss vref n vout iop lf_opamp_core", "rshort vref n 1"),
    ("cells/lf_core.spice", "rfb vout n 1k", "rfb vout vref_amp 1k"),
    ("benches/wake.sp", ".tran 5n 103.8u 0 100n", ".op"),
    ("cells/lf_opamp_core.spice", " inp ", " in_p "),
], ids=["inp elsewhere", "two op-amps", "no op-amp", "node taken", "deck without tran", "op-amp without inp"])
def test_bad_source_fails(tmp_path, relative, old, new):
    root = copy_root(tmp_path)
    path = root / relative
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    with pytest.raises(netlist.NetlistError):
        netlist.generate(root, tmp_path / "out")


def test_missing_source_file_fails(tmp_path):
    root = copy_root(tmp_path)
    (root / "cells" / "lf_top.spice").unlink()
    with pytest.raises(netlist.NetlistError):
        netlist.generate(root, tmp_path / "out")


# wake-noise table

STEPS = [-0.1, 0.3] * 5
COMMAND = "$ signoff sim wake_noise/azlf_wake_noise.toml {bench} --corner typ_1p20V_25C --samples 0 {at} --out x"


def write_run(folder, seed, step, scale=1.0, vhold="0.6"):
    record = json.loads((CASES / "record.json").read_text())
    record.update({"seed": seed, "scale": scale})
    record["params"]["vhold"] = vhold
    record["figures"]["step_mv"] = step
    record["figures"]["offset_raw_mv"] = 0.17 + step / 10
    record["figures"]["enable_step_mv"] = -step / 2
    path = folder / "spec" / "wake_noise" / f"typ_seed_{seed}_scale_{scale}" / "wake_noise.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(record))


def make_runs(tmp_path, steps=STEPS):
    folder = tmp_path / "runs"
    seeds = ",".join(str(seed) for seed in range(1, len(steps) + 1))
    ats = {"seeds": f"--at noise_seed={seeds} --at vhold=0.6", "zero": "--at noise_seed=1 --at noise_scale=0 --at vhold=0.6",
           "model": ""}
    for group, at in ats.items():
        bench_name = "noise_model" if group == "model" else "wake_noise"
        (folder).mkdir(parents=True, exist_ok=True)
        (folder / f"{group}.log").write_text(COMMAND.format(bench=bench_name, at=at) + "\nruns\nNot a sign-off. Schematic\n")
    for seed, step in enumerate(steps, start=1):
        write_run(folder / "seeds", seed, step)
    write_run(folder / "zero", 1, 0.112, scale=0.0)
    model = folder / "model" / "spec" / "noise_model" / "typ_1p20V_25C" / "model.json"
    model.parent.mkdir(parents=True)
    shutil.copyfile(CASES / "model.json", model)
    return folder


def test_known_spread(tmp_path):
    print("spread of ten seeds that alternate between -0.1 and 0.3 mV")
    result = collect.gather(make_runs(tmp_path))
    sigma = math.sqrt(10 * 0.04 / 9)
    assert result["mean_mv"] == pytest.approx(0.1)
    assert result["sigma_mv"] == pytest.approx(sigma)
    assert result["three_sigma_mv"] == pytest.approx(3 * sigma)
    assert result["stored_sigma_uv"] == pytest.approx(100 * sigma)
    assert result["enable_sigma_mv"] == pytest.approx(sigma / 2)
    assert result["noiseless_mv"] == pytest.approx(0.112)
    assert result["model_mv"] == pytest.approx(0.52)
    assert result["model_noise_uv"] == pytest.approx(116.4)
    text = collect.render(result, "Made by a test.")
    assert text.startswith(".. Generated by wake_noise/collect.py")
    assert "0.632 mV" in text and "1.22" in text and "-0.2120" in text


def test_spread_in_either_order(tmp_path):
    forward = collect.gather(make_runs(tmp_path / "forward", [0.1, 0.5, 0.2, 0.9, 0.3]))
    backward = collect.gather(make_runs(tmp_path / "backward", [0.3, 0.9, 0.2, 0.5, 0.1]))
    assert forward["sigma_mv"] == pytest.approx(backward["sigma_mv"])
    assert forward["mean_mv"] == pytest.approx(backward["mean_mv"])
    assert forward["seeds"][1] == (2, 0.5) and backward["seeds"][1] == (2, 0.9)


def drop_seed(folder):
    shutil.rmtree(next((folder / "seeds" / "spec" / "wake_noise").glob("typ_seed_4_*")))


def garble_step(folder):
    path = next((folder / "seeds" / "spec" / "wake_noise").glob("typ_seed_2_*")) / "wake_noise.json"
    path.write_text(path.read_text().replace('"step_mv": 0.3', '"step_mv": "0.3x"'))


def drop_stored_offset(folder):
    path = next((folder / "seeds" / "spec" / "wake_noise").glob("typ_seed_6_*")) / "wake_noise.json"
    record = json.loads(path.read_text())
    del record["figures"]["offset_raw_mv"]
    path.write_text(json.dumps(record))


def unclosed_log(folder):
    path = folder / "seeds.log"
    path.write_text(path.read_text().replace("Not a sign-off.", "Traceback"))


@pytest.mark.parametrize("change", [
    drop_seed,
    garble_step,
    drop_stored_offset,
    unclosed_log,
    lambda folder: (folder / "zero.log").write_text("runs\nNot a sign-off.\n"),
    lambda folder: (folder / "model.log").unlink(),
    lambda folder: shutil.rmtree(folder / "model" / "spec"),
    lambda folder: shutil.rmtree(folder / "zero" / "spec"),
    lambda folder: write_run(folder / "zero", 1, 0.112, scale=1.0),
    lambda folder: write_run(folder / "seeds", 11, 0.2),
    lambda folder: write_run(folder / "seeds", 3, 0.3, vhold="0.8"),
    lambda folder: (next((folder / "seeds" / "spec" / "wake_noise").glob("typ_seed_5_*")) / "wake_noise.json").write_text("{"),
], ids=["missing seed", "garbled step", "no stored offset", "unclosed log", "no command line", "no model log", "no model record",
        "no zero run", "two zero runs", "extra seed", "other level", "broken record"])
def test_bad_runs_fail(tmp_path, change):
    folder = make_runs(tmp_path)
    change(folder)
    with pytest.raises(collect.CollectError):
        collect.gather(folder)


def test_main_writes_the_table(tmp_path):
    folder = make_runs(tmp_path)
    output = tmp_path / "table.rst"
    assert collect.main([str(folder), str(output)]) == 0
    assert "Transient over model" in output.read_text()
    unclosed_log(folder)
    assert collect.main([str(folder), str(tmp_path / "other.rst")]) == 1
    assert not (tmp_path / "other.rst").exists()
