"""Wake step with a seeded noise source at the op-amp input"""

import json
import math
import os
import pathlib
import re
import sys

import numpy

from model import spice
from wake_noise import source

DECK = spice.ROOT / "build" / "wake_noise" / "netlist" / "wake.sp"
DENSITY_DECK = spice.ROOT / "wake_noise" / "input_noise.sp"
WAKE_FIGURES = ["step_mv", "droop_mv", "enable_step_mv", "offset_raw_mv", "offset_residual_mv"]


def parameter(name, default=None):
    """A run parameter that signoff passes as SIGNOFF_<NAME>"""
    text = os.environ.get(f"SIGNOFF_{name.upper()}", "")
    if not text:
        if default is None:
            raise source.NoiseError(f"no parameter {name}: give it with --at {name}=VALUE")
        return default
    try:
        return float(text)
    except ValueError:
        raise source.NoiseError(f"parameter {name} is not a number: {text}") from None


def header_params(header):
    """Parameters that the corner's header sets, as given"""
    params = {}
    for line in pathlib.Path(header).read_text().splitlines():
        match = re.match(r"\s*\.param\s+(\w+)\s*=\s*(\S+)", line, re.IGNORECASE)
        if match:
            params[match[1]] = match[2]
    return params


def with_source(body, text):
    """Deck body with the source's subcircuit placed ahead of its control block"""
    lines = body.splitlines()
    starts = [index for index, line in enumerate(lines) if line.strip().lower() == ".control"]
    if len(starts) != 1:
        raise source.NoiseError(f"the wake deck has {len(starts)} control blocks, not one")
    lines[starts[0]:starts[0]] = ["* seeded noise source", *text.splitlines(), ""]
    return "\n".join(lines) + "\n"


def main():
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "build/wake_noise/by_hand")).resolve()
    if not header or not netlist:
        raise source.NoiseError("no header or netlist: run this bench through signoff sim")
    if not DECK.is_file():
        raise source.NoiseError(f"{DECK} does not exist: run make wake-noise")
    seed = parameter("noise_seed")
    scale = parameter("noise_scale", 1.0)
    if seed != int(seed) or seed < 1:
        raise source.NoiseError(f"noise_seed must be a whole number from 1 up, not {seed:g}")
    cells = spice.defined_cells(netlist)

    # read the input density in HOLD at this corner
    body = spice.inline(DENSITY_DECK, cells)
    figures = spice.run("input_noise", spice.assemble(body, header, netlist, {}), folder, ["noise_uv"])
    table = source.read_density(folder / "density.txt")

    # size the band and check that it holds the noise on n
    deck = DECK.read_text()
    count, low, high = source.band(source.stop_time(deck))
    above = source.check_band(table, low, high)
    bandwidth = source.loop_bandwidth(table["frequency"], table["gain"])
    values = source.waveform(table["frequency"], table["input"], count, source.STEP, int(seed), scale)
    expected = scale * math.sqrt(source.band_power(table["frequency"], table["output"], low, high))
    print(f"wake_noise: seed {int(seed)}, scale {scale:g}, {count} samples {source.STEP * 1e9:g} ns apart", flush=True)

    # run the wake deck with the source in place
    comment = (f"seed {int(seed)}, scale {scale:g}, {count} points shaped to the .noise input density, "
               f"{low / 1e3:.2f} kHz to {high / 1e6:g} MHz")
    body = with_source(spice.inline(DECK, cells), source.subcircuit(values, source.STEP, comment))
    body = spice.localize(body, folder)
    wake = spice.run("wake", spice.assemble(body, header, netlist, {}), folder, WAKE_FIGURES)

    results = {
        "density_1mhz_nv": float(source.density_at(table["frequency"], table["input"], [1e6])[0]) * 1e9,
        "loop_bandwidth_mhz": bandwidth / 1e6,
        "band_low_khz": low / 1e3,
        "band_high_mhz": high / 1e6,
        "above_band_pct": above * 100,
        "source_rms_uv": float(numpy.sqrt(numpy.mean(values ** 2))) * 1e6,
        "noise_n_uv": figures["noise_uv"],
        "noise_n_band_uv": expected * 1e6,
    }
    results.update({name: wake[name] for name in WAKE_FIGURES})
    record = {"corner": os.environ.get("SIGNOFF_CORNER", "by hand"), "seed": int(seed), "scale": scale,
              "params": header_params(header), "figures": results}
    (folder / "wake_noise.json").write_text(json.dumps(record, indent=1) + "\n")
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (source.NoiseError, spice.SimulationError) as error:
        print(f"wake_noise: {error}", file=sys.stderr)
        sys.exit(1)
