#!/usr/bin/env python3
"""Datasheet figures of the loop filter"""

import argparse
import csv
import io
import json
import math
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.loop_margin import PUMP_CURRENTS, Loop  # noqa: E402

CORNERS = ("typ_1p20V_25C", "slow_1p08V_m40C", "fast_1p32V_85C")
COLOURS = {"typ_1p20V_25C": "tab:blue", "slow_1p08V_m40C": "tab:green", "fast_1p32V_85C": "tab:red"}
LEVELS = ("0p4", "0p6", "0p8")
LEVEL_COLOURS = {0.4: "tab:purple", 0.6: "tab:orange", 0.8: "tab:brown"}

# rows the figures read, with their units and corners
UNITS = {"wake_step": "mV", "hold_droop": "mV", "pump_mismatch": "%", "pump_mismatch_isel2": "%",
         "increment_up": "%", "increment_down": "%", "increment_up_isel2": "%", "increment_down_isel2": "%",
         "drift_rate": "mV/ms"}
ROW_CORNERS = {"hold_droop": ("fast_1p32V_85C",)}
SAMPLED_ROWS = {"wake_step"}
STATISTIC = re.compile(r"^3sigma of (\d+) samples$")

DRIFT_BUDGET_MV = 0.3
INCREMENT_LIMIT_PCT = 5.0
TRACK_LENGTH_MS = 2.0
HOLD_TIME_US = 200.0
HOLD_BENCH_US = 50.0

# nominal filter of lf_filter
INTEGRATING = 30e-12
PROPORTIONAL = 2e-12
ZERO_RESISTORS = {0: 1.3e6, 1: 0.65e6, 2: 2.6e6}

SIZE_INCHES = (6.4, 4.0)
DPI = 100


class InputError(RuntimeError):
    pass


def parse_where(where):
    """Corner, parameters and sample count of a where field; samples is 0 without a statistic"""
    head, _, statistic = where.partition(",")
    tokens = head.split()
    if not tokens:
        raise InputError(f"empty where field {where!r}")
    params = {}
    for token in tokens[1:]:
        name, equals, text = token.partition("=")
        if not equals:
            raise InputError(f"where field {where!r} holds {token!r}, not name=value")
        params[name] = number(text, f"parameter {name} in {where!r}")
    samples = 0
    if statistic.strip():
        match = STATISTIC.match(statistic.strip())
        if not match:
            raise InputError(f"where field {where!r} holds an unknown statistic")
        samples = int(match.group(1))
    return tokens[0], params, samples


def number(text, what):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise InputError(f"{what} reads {text!r}, not a number") from None
    if not math.isfinite(value):
        raise InputError(f"{what} reads {text!r}, not a finite number")
    return value


def read_values(path):
    """Records of a signoff values.csv, as {row: [(corner, params, samples, value, unit)]}"""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"no values file at {path}")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
            raise InputError(f"{path} has no header row,where,value,unit")
        rows = {}
        for line, record in enumerate(reader, start=2):
            if None in record.values() or None in record:
                raise InputError(f"{path}:{line} does not have the columns of the header")
            corner, params, samples = parse_where(record["where"])
            value = number(record["value"], f"{path}:{line} value of {record['row']}")
            rows.setdefault(record["row"], []).append((corner, params, samples, value, record["unit"]))
    return rows


def points(rows, name):
    """[(corner, params, values)] of one row, checked for unit, corners and count"""
    if name not in rows:
        raise InputError(f"row {name} is missing")
    grouped = {}
    for corner, params, samples, value, unit in rows[name]:
        if unit != UNITS[name]:
            raise InputError(f"row {name} is in {unit}, not {UNITS[name]}")
        if (samples > 0) != (name in SAMPLED_ROWS):
            raise InputError(f"row {name} at {corner} {params} has an unexpected statistic")
        grouped.setdefault((corner, tuple(sorted(params.items()))), []).append(value)

    # check the corners and the number of values at each point
    found = {corner for corner, _ in grouped}
    missing = [corner for corner in ROW_CORNERS.get(name, CORNERS) if corner not in found]
    if missing:
        raise InputError(f"row {name} has no value at {', '.join(missing)}")
    expected = 2 if name in SAMPLED_ROWS else 1
    for (corner, params), values in grouped.items():
        if len(values) != expected:
            raise InputError(f"row {name} at {corner} {dict(params)} has {len(values)} values, not {expected}")
    return [(corner, dict(params), values) for (corner, params), values in grouped.items()]


def by_params(rows, name, wanted):
    """{(corner, *wanted parameters): values} of one row"""
    found = {}
    for corner, params, values in points(rows, name):
        if any(parameter not in params for parameter in wanted):
            raise InputError(f"row {name} at {corner} {params} lacks one of {', '.join(wanted)}")
        key = (corner,) + tuple(params[parameter] for parameter in wanted)
        if key in found:
            raise InputError(f"row {name} has two points at {key}")
        found[key] = values
    return found


def sample_count(rows, name):
    counts = {samples for _, _, samples, _, _ in rows[name]}
    if len(counts) != 1:
        raise InputError(f"row {name} mixes sample counts {sorted(counts)}")
    return counts.pop()


def wake_bands(rows):
    """{corner: [(level, low, mean, high)]} in mV, from the mean minus and plus 3 sigma"""
    bands = {corner: [] for corner in CORNERS}
    for (corner, level), values in by_params(rows, "wake_step", ("vhold",)).items():
        low, high = min(values), max(values)
        bands.setdefault(corner, []).append((level, low, (low + high) / 2, high))
    return {corner: sorted(band) for corner, band in bands.items()}


def droop_points(rows):
    """[(level, droop mV)] of the fast corner"""
    return sorted((level, values[0]) for (_, level), values in by_params(rows, "hold_droop", ("vhold",)).items())


def mismatch_curves(rows):
    """{(corner, isel): [(vout, mismatch %)]}"""
    curves = {}
    for name in ("pump_mismatch", "pump_mismatch_isel2"):
        for (corner, isel, vout), values in by_params(rows, name, ("isel", "vout")).items():
            curves.setdefault((corner, int(isel)), []).append((vout, values[0]))
    order = sorted(curves, key=lambda key: (CORNERS.index(key[0]) if key[0] in CORNERS else len(CORNERS), key))
    return {key: sorted(curves[key]) for key in order}


def increment_errors(rows):
    """{(direction, corner, isel): error %}"""
    errors = {}
    for direction in ("up", "down"):
        for name in (f"increment_{direction}", f"increment_{direction}_isel2"):
            for (corner, isel), values in by_params(rows, name, ("isel",)).items():
                errors[direction, corner, int(isel)] = values[0]
    return errors


def drift_rates(rows):
    """{corner: [(level, rate mV/ms)]}"""
    rates = {corner: [] for corner in CORNERS}
    for (corner, level), values in by_params(rows, "drift_rate", ("vhold",)).items():
        rates.setdefault(corner, []).append((level, values[0]))
    return {corner: sorted(by_level) for corner, by_level in rates.items()}


def longest_track_us(rates):
    """Longest TRACK that keeps the drift within the budget, at the fastest level of each corner"""
    longest = {}
    for corner, by_level in rates.items():
        worst = max(abs(rate) for _, rate in by_level)
        longest[corner] = math.inf if worst == 0 else DRIFT_BUDGET_MV / worst * 1e3
    return longest


def read_model(path):
    """Corner, and per held level the model's wake step and droop rates of t and t' in mV/us"""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"no model record at {path}")
    try:
        record = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise InputError(f"{path} is not JSON: {error}") from None

    def field(container, key, where):
        if not isinstance(container, dict) or key not in container:
            raise InputError(f"{path} has no {where}{key}")
        return container[key]

    corner = field(record, "corner", "")
    levels = field(record, "levels", "")
    model = {"corner": str(corner), "levels": {}}
    for name in LEVELS:
        entry = field(levels, name, "levels.")
        blocks = field(entry, "blocks", f"levels.{name}.")

        def figure(container, key, prefix):
            return number(field(container, key, prefix), f"{path} {prefix}{key}")

        island = figure(blocks, "island_total", f"levels.{name}.blocks.")
        control = figure(blocks, "control_total", f"levels.{name}.blocks.")
        if island <= 0 or control <= 0:
            raise InputError(f"{path} level {name} has a held capacitance that is not positive")
        level = float(name.replace("p", "."))
        model["levels"][level] = {
            "model_mv": figure(entry, "model_mv", f"levels.{name}."),
            "island_mv_per_us": figure(blocks, "leak_island", f"levels.{name}.blocks.") / island * 1e-3,
            "control_mv_per_us": figure(blocks, "leak_control", f"levels.{name}.blocks.") / control * 1e-3,
        }
    return model


def nominal_loops():
    """[(isel, rsel, Loop)] of every pairing with the nominal filter"""
    return [(isel, rsel, Loop(PUMP_CURRENTS[isel], ZERO_RESISTORS[rsel], INTEGRATING, PROPORTIONAL))
            for isel in PUMP_CURRENTS for rsel in ZERO_RESISTORS]


def loop_phase_deg(response):
    # Keep the phase within -360 to 0 degrees, as the margin module does, because of the two integrators.
    phase = np.angle(response)
    return np.degrees(np.where(phase > 0, phase - 2 * np.pi, phase))


def pyplot():
    # Import matplotlib only to draw, because the tests read the inputs on machines without it.
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot
    return pyplot


def new_figure(panels=1, sharex=False):
    figure, axes = pyplot().subplots(panels if sharex else 1, 1 if sharex else panels,
                                figsize=SIZE_INCHES, dpi=DPI, sharex=sharex, squeeze=False)
    return figure, list(axes.flat)


def save(figure, path, note):
    from PIL import Image

    figure.text(0.01, 0.01, note, fontsize=7, ha="left", va="bottom", wrap=True)
    figure.tight_layout(rect=(0, 0.06, 1, 1))
    buffer = io.BytesIO()
    figure.savefig(buffer, dpi=DPI, format="png")
    pyplot().close(figure)

    # store a palette image, about a fifth the size of the RGBA one
    buffer.seek(0)
    Image.open(buffer).convert("RGB").quantize(colors=64).save(path, optimize=True)
    print(f"plots: wrote {path} ({path.stat().st_size // 1024} kB)", flush=True)


def plot_wake(rows, model, run, folder):
    bands = wake_bands(rows)
    samples = sample_count(rows, "wake_step")
    figure, (axes,) = new_figure()

    # draw each corner's band and mean, then the model
    for corner, band in bands.items():
        levels = [point[0] for point in band]
        axes.fill_between(levels, [point[1] for point in band], [point[3] for point in band],
                          color=COLOURS.get(corner, "black"), alpha=0.2, linewidth=0)
        axes.plot(levels, [point[2] for point in band], "o-", color=COLOURS.get(corner, "black"), label=corner)
    levels = sorted(model["levels"])
    axes.plot(levels, [model["levels"][level]["model_mv"] for level in levels], "kx", markersize=8,
              label=f"model, {model['corner']}")

    axes.set_xlabel("held level (V)")
    axes.set_ylabel("wake step (mV)")
    axes.set_title("Wake step after a 50 us hold")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    save(figure, folder / "wake_step.png",
         f"Extracted core, mean and band of 3 sigma over {samples} samples, {run}. Crosses: model, same run.")


def plot_droop(rows, model, run, folder):
    measured = droop_points(rows)
    figure, (axes,) = new_figure()
    time_us = np.linspace(0, HOLD_TIME_US, 2)

    # draw the model's droop of t' and t, then the measured points
    for level, rates in sorted(model["levels"].items()):
        colour = LEVEL_COLOURS.get(level, "black")
        axes.plot(time_us, rates["island_mv_per_us"] * time_us, "-", color=colour, label=f"t', {level:.1f} V")
        axes.plot(time_us, rates["control_mv_per_us"] * time_us, "--", color=colour, label=f"t, {level:.1f} V")
    for level, droop in measured:
        axes.plot([HOLD_BENCH_US], [droop], "o", color=LEVEL_COLOURS.get(level, "black"))

    axes.set_xlabel("hold time (us)")
    axes.set_ylabel("change of the held voltage (mV)")
    axes.set_title("Droop in HOLD")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, ncol=3)
    save(figure, folder / "hold_droop.png",
         f"Lines: model leakage at {model['corner']}, {run}. "
         f"Points: t' on the extracted core at fast_1p32V_85C, same run.")


def plot_loop(folder):
    figure, (gain_axes, phase_axes) = new_figure(2, sharex=True)
    frequency = np.geomspace(1e3, 80e3, 200)
    omega = 2 * np.pi * frequency

    # draw the sampled and continuous loop of each recommended pairing
    matched = [(isel, rsel, loop) for isel, rsel, loop in nominal_loops() if isel == rsel]
    for index, (isel, rsel, loop) in enumerate(matched):
        colour = f"C{index}"
        label = f"isel={isel} rsel={rsel}, {loop.current * 1e6:.0f} uA, {loop.resistance / 1e6:.2g} MOhm"
        if not loop.stable():
            label += ", unstable"
        sampled = loop.sampled(omega)
        continuous = loop.continuous(omega)
        gain_axes.semilogx(frequency / 1e3, 20 * np.log10(np.abs(sampled)), "-", color=colour, label=label)
        gain_axes.semilogx(frequency / 1e3, 20 * np.log10(np.abs(continuous)), ":", color=colour)
        phase_axes.semilogx(frequency / 1e3, loop_phase_deg(sampled), "-", color=colour)
        phase_axes.semilogx(frequency / 1e3, loop_phase_deg(continuous), ":", color=colour)

    gain_axes.axhline(0, color="black", linewidth=0.8)
    phase_axes.axhline(-180, color="black", linewidth=0.8)
    gain_axes.set_ylabel("gain (dB)")
    phase_axes.set_ylabel("phase (deg)")
    phase_axes.set_xlabel("frequency (kHz), up to half the reference")
    gain_axes.set_title("Open loop of the clock multiplier")
    for axes in (gain_axes, phase_axes):
        axes.grid(alpha=0.3, which="both")
    gain_axes.legend(fontsize=7)
    save(figure, folder / "loop_gain.png",
         "Model with the nominal filter (C_I 30 pF, C_p 2 pF), not from a simulation run. "
         "Solid: sampled loop. Dotted: continuous loop. Pairings with isel = rsel.")


def plot_mismatch(rows, run, folder):
    figure, (axes,) = new_figure()
    for (corner, isel), curve in mismatch_curves(rows).items():
        axes.plot([point[0] for point in curve], [point[1] for point in curve], ("o-", "s--", "^-.")[isel],
                  color=COLOURS.get(corner, "black"), label=f"{corner}, isel={isel}")

    axes.set_xlabel("output voltage (V)")
    axes.set_ylabel("up against down current (%)")
    axes.set_title("Pump mismatch")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7)
    save(figure, folder / "pump_mismatch.png", f"Schematic, without mismatch samples, {run}.")


def plot_increment(rows, run, folder):
    errors = increment_errors(rows)
    figure, panels = new_figure(2)
    positions = np.arange(len(CORNERS))

    # draw one panel for each direction, with both currents and the limits
    for axes, (direction, title) in zip(panels, (("up", "UP"), ("down", "DN"))):
        for isel, offset in ((0, -0.27), (1, 0.0), (2, 0.27)):
            heights = [errors.get((direction, corner, isel), np.nan) for corner in CORNERS]
            axes.bar(positions + offset, heights, 0.27, label=f"isel={isel}", color=f"C{isel}")
        for limit in (-INCREMENT_LIMIT_PCT, INCREMENT_LIMIT_PCT):
            axes.axhline(limit, color="tab:red", linestyle="--", linewidth=1)
        axes.set_xticks(positions, [corner.split("_")[0] for corner in CORNERS])
        axes.set_title(f"{title} sequence")
        axes.set_ylim(-1.3 * INCREMENT_LIMIT_PCT, 1.3 * INCREMENT_LIMIT_PCT)
        axes.grid(alpha=0.3, axis="y")

    panels[0].set_ylabel("error against 8 I t / C (%)")
    panels[0].legend(fontsize=8)
    save(figure, folder / "increment.png", f"Extracted core, {run}. Dashed: limits of 5%.")


def plot_drift(rows, run, folder):
    rates = drift_rates(rows)
    longest = longest_track_us(rates)
    figure, (axes,) = new_figure()
    length_ms = np.linspace(0, TRACK_LENGTH_MS, 2)
    styles = {0.4: "-", 0.6: "--", 0.8: ":"}

    # draw the drift at each level and mark where each corner reaches the budget
    for corner, by_level in rates.items():
        colour = COLOURS.get(corner, "black")
        for level, rate in by_level:
            label = corner if level == by_level[0][0] else None
            axes.plot(length_ms, abs(rate) * length_ms, styles.get(level, "-"), color=colour, label=label)
        if math.isfinite(longest[corner]):
            axes.plot([longest[corner] / 1e3], [DRIFT_BUDGET_MV], "o", color=colour)

    axes.axhline(DRIFT_BUDGET_MV, color="black", linewidth=0.8)
    axes.set_xlabel("TRACK length (ms)")
    axes.set_ylabel("drift of the stored offset (mV)")
    axes.set_title("Offset drift while tracking")
    axes.set_xlim(0, TRACK_LENGTH_MS)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7)
    save(figure, folder / "drift.png",
         f"Extracted core, drift rate of {run} times the TRACK length. Lines at 0.4, 0.6 and 0.8 V held "
         "nearly coincide. Points: longest TRACK for 0.3 mV.")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet figures of the loop filter")
    parser.add_argument("--values", required=True, help="values.csv of a signoff run")
    parser.add_argument("--model", required=True, help="model.json of the model bench at typical")
    parser.add_argument("--run", required=True, help="name of the run, printed on every figure")
    parser.add_argument("--out", default=str(ROOT / "doc" / "figures"))
    args = parser.parse_args(argv)

    try:
        # read and check both inputs before drawing
        print(f"plots: reading {args.values}", flush=True)
        rows = read_values(args.values)
        print(f"plots: reading {args.model}", flush=True)
        model = read_model(args.model)
        for name in UNITS:
            points(rows, name)
        for corner, length in longest_track_us(drift_rates(rows)).items():
            print(f"plots: longest TRACK for {DRIFT_BUDGET_MV} mV at {corner}: {length:.0f} us")

        # draw every figure
        folder = Path(args.out)
        folder.mkdir(parents=True, exist_ok=True)
        plot_wake(rows, model, args.run, folder)
        plot_droop(rows, model, args.run, folder)
        plot_loop(folder)
        plot_mismatch(rows, args.run, folder)
        plot_increment(rows, args.run, folder)
        plot_drift(rows, args.run, folder)
    except InputError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    print("plots: done")
    return 0


if __name__ == "__main__":
    sys.exit(main())
