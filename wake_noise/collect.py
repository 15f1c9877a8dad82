"""Wake-noise table"""

import argparse
import datetime
import json
import math
import shlex
import sys
from pathlib import Path

END = "Not a sign-off."
GROUPS = ("seeds", "zero", "model")


class CollectError(Exception):
    pass


def read_log(path):
    """Command line at the top of a signoff sim log and its --at settings; the log must be complete"""
    try:
        lines = Path(path).read_text(errors="replace").splitlines()
    except OSError as error:
        raise CollectError(f"cannot read {path}: {error}") from None
    if not lines or not lines[0].startswith("$ "):
        raise CollectError(f"{path} does not begin with its command line")
    if not any(line.startswith(END) for line in lines):
        raise CollectError(f"{path} has no closing line of signoff sim, so the run stopped early")
    words = shlex.split(lines[0][2:])
    if len(words) < 4 or words[1] != "sim":
        raise CollectError(f"{path} does not begin with a signoff sim command: {lines[0]}")
    settings = {}
    for index, word in enumerate(words[:-1]):
        if word == "--at" and "=" in words[index + 1]:
            name, values = words[index + 1].split("=", 1)
            settings[name] = values.split(",")
        if word == "--corner":
            settings["corner"] = words[index + 1].split(",")
    return lines[0][2:], settings


def number(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise CollectError(f"{what} is not a number: {value!r}")
    return float(value)


def read_records(folder):
    """Records of the wake_noise runs under one signoff sim folder"""
    paths = sorted(Path(folder).glob("spec/wake_noise/*/wake_noise.json"))
    if not paths:
        raise CollectError(f"no wake_noise record under {folder}")
    records = []
    for path in paths:
        try:
            data = json.loads(path.read_text())
        except (OSError, json.JSONDecodeError) as error:
            raise CollectError(f"cannot read {path}: {error}") from None
        try:
            figures = data["figures"]
            record = {"seed": int(number(data["seed"], f"{path} seed")),
                      "scale": number(data["scale"], f"{path} scale"),
                      "corner": data["corner"], "vhold": data["params"].get("vhold"),
                      "figures": {name: number(value, f"{path} {name}") for name, value in figures.items()}}
        except (KeyError, TypeError, AttributeError) as error:
            raise CollectError(f"{path} lacks {error}") from None
        for name in ("step_mv", "offset_raw_mv", "enable_step_mv"):
            if name not in record["figures"]:
                raise CollectError(f"{path} has no {name}")
        records.append(record)
    return records


def statistics(steps):
    """Mean, sample standard deviation and 3 sigma of the wake steps"""
    if len(steps) < 2:
        raise CollectError("a spread needs at least two seeds")
    mean = sum(steps) / len(steps)
    sigma = math.sqrt(sum((step - mean) ** 2 for step in steps) / (len(steps) - 1))
    return mean, sigma, 3 * sigma


def level_name(level):
    return f"{float(level):.1f}".replace(".", "p")


def read_model(folder, corner, vhold):
    """Noise term of the model, 3 sigma in mV, and the integrated noise on n in uV"""
    path = Path(folder) / "spec" / "noise_model" / corner / "model.json"
    try:
        data = json.loads(path.read_text())
        entry = data["levels"][level_name(vhold)]
        return (number(entry["noise_3sigma_mv"], f"{path} noise_3sigma_mv"),
                number(entry["blocks"]["hold_noise"], f"{path} hold_noise") * 1e6)
    except (OSError, json.JSONDecodeError) as error:
        raise CollectError(f"cannot read the model record {path}: {error}") from None
    except (KeyError, TypeError, ValueError) as error:
        raise CollectError(f"{path} has no noise term at {vhold} V: {error}") from None


def gather(folder):
    """Every figure of the table from the three runs of make wake-noise"""
    folder = Path(folder)
    commands, settings = {}, {}
    for group in GROUPS:
        commands[group], settings[group] = read_log(folder / f"{group}.log")

    # seeds, each exactly once and at full density
    seeds = read_records(folder / "seeds")
    wanted = sorted(int(float(seed)) for seed in settings["seeds"].get("noise_seed", []))
    found = sorted(record["seed"] for record in seeds)
    if not wanted or found != wanted:
        raise CollectError(f"the seed runs hold seeds {found}, where the command asks for {wanted}")
    if any(record["scale"] != 1 for record in seeds):
        raise CollectError("a seed run has a scaled source")

    # one run at zero density at the same point
    zero = read_records(folder / "zero")
    if len(zero) != 1 or zero[0]["scale"] != 0:
        raise CollectError("the zero run must be one run with noise_scale=0")
    points = {(record["corner"], record["vhold"]) for record in seeds + zero}
    if len(points) != 1:
        raise CollectError(f"the runs differ in corner or held level: {sorted(points, key=str)}")
    corner, vhold = points.pop()
    if vhold is None:
        raise CollectError("the runs do not name their held level: give --at vhold=...")

    seeds.sort(key=lambda record: record["seed"])
    steps = [record["figures"]["step_mv"] for record in seeds]
    mean, sigma, three_sigma = statistics(steps)
    _, stored_sigma, _ = statistics([record["figures"]["offset_raw_mv"] for record in seeds])
    _, enable_sigma, _ = statistics([record["figures"]["enable_step_mv"] for record in seeds])
    model_mv, model_noise_uv = read_model(folder / "model", corner, vhold)
    return {"commands": commands, "corner": corner, "vhold": vhold,
            "seeds": [(record["seed"], record["figures"]["step_mv"]) for record in seeds],
            "noiseless_mv": zero[0]["figures"]["step_mv"], "mean_mv": mean, "sigma_mv": sigma,
            "three_sigma_mv": three_sigma, "stored_sigma_uv": stored_sigma * 1e3,
            "enable_sigma_mv": enable_sigma, "model_mv": model_mv, "model_noise_uv": model_noise_uv,
            "band": seeds[0]["figures"], "band_seed": seeds[0]["seed"]}


def list_table(header, rows, indent="   "):
    lines = [".. list-table::", f"{indent}:header-rows: 1", ""]
    for cells in [header, *rows]:
        lines.append(f"{indent}* - " + f"\n{indent}  - ".join(str(cell) for cell in cells))
    return lines + [""]


def render(result, made):
    noiseless = result["noiseless_mv"]
    band = result["band"]
    text = [".. Generated by wake_noise/collect.py from the runs of make wake-noise. Edit the script, not this file.", "",
            made, ""]
    for command in result["commands"].values():
        text += [f"   ``{command}``", ""]
    text += list_table(["Seed", "Wake step (mV)", "Minus noiseless (mV)"],
                       [[seed, f"{step:.4f}", f"{step - noiseless:+.4f}"] for seed, step in result["seeds"]])
    count = len(result["seeds"])
    rows = [
        ["Noiseless wake step, source at zero density", f"{noiseless:.4f} mV"],
        [f"Mean of the {count} seeds", f"{result['mean_mv']:.4f} mV"],
        ["Mean minus noiseless", f"{result['mean_mv'] - noiseless:+.4f} mV"],
        ["Standard deviation of the seeds", f"{result['sigma_mv']:.4f} mV"],
        ["Transient, 3 sigma", f"{result['three_sigma_mv']:.3f} mV"],
        ["Model noise term, 3 sigma", f"{result['model_mv']:.3f} mV"],
        ["Transient over model", f"{result['three_sigma_mv'] / result['model_mv']:.2f}"],
        ["Source band", f"{band['band_low_khz']:.1f} kHz to {band['band_high_mhz']:.0f} MHz"],
        ["Auto-zero loop bandwidth, -3 dB", f"{band['loop_bandwidth_mhz']:.2f} MHz"],
        ["Input density at 1 MHz", f"{band['density_1mhz_nv']:.1f} nV/rtHz"],
        [f"Source rms at inp, seed {result['band_seed']}", f"{band['source_rms_uv']:.0f} uV"],
        ["Enable step (two reads of vctrl 9 us apart), standard deviation of the seeds", f"{result['enable_sigma_mv']:.4f} mV"],
        ["Stored offset (n - x at the end of HOLD), standard deviation of the seeds", f"{result['stored_sigma_uv']:.1f} uV"],
        ["Noise on n in HOLD, source band", f"{band['noise_n_band_uv']:.1f} uV"],
        ["Noise on n in HOLD, 1 Hz to 10 GHz (the model's)", f"{result['model_noise_uv']:.1f} uV"],
    ]
    text += list_table(["Figure", f"{result['corner']}, {result['vhold']} V held"], rows)
    return "\n".join(text)


def main(argv=None):
    parser = argparse.ArgumentParser(description="collect the wake-noise runs into a table")
    parser.add_argument("folder", type=Path, help="folder of the wake-noise runs and their logs")
    parser.add_argument("output", type=Path, help="reStructuredText table to write")
    args = parser.parse_args(argv)
    try:
        print(f"collect: reading the runs under {args.folder}")
        result = gather(args.folder)
        newest = max((args.folder / f"{group}.log").stat().st_mtime for group in GROUPS)
        day = datetime.date.fromtimestamp(newest).isoformat()
        made = f"Made by make wake-noise with the extracted op-amp core and the other cells on the schematic, {day}, from:"
        text = render(result, made)
    except CollectError as error:
        print(f"collect: {error}", file=sys.stderr)
        return 1
    args.output.write_text(text + "\n")
    print(f"collect: {len(result['seeds'])} seeds, 3 sigma {result['three_sigma_mv']:.3f} mV against "
          f"{result['model_mv']:.3f} mV from the model; wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
