#!/usr/bin/python3
"""Crossings table"""

import argparse
import datetime
import re
import shlex
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RUN = re.compile(r"^(\w+) (\w+)((?: \w+=\S+)*)( mismatch)?: (.*)$")
FIGURE = re.compile(r"^(\w+)=(\S+)$")
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")
END = "Not a sign-off."


class CollectError(Exception):
    pass


def read_corners(path, root, seen=()):
    """Corners of a configuration and of every file that it includes."""
    if path in seen:
        raise CollectError(f"{path} includes itself")
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CollectError(f"cannot read {path}: {error}") from None
    corners = []
    included = data.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        corners += read_corners(root / name, root, (*seen, path))
    return corners + data.get("corner", [])


def read_command(line):
    """Config, benches and corners of the signoff sim line at the top of a log."""
    if not line.startswith("$ "):
        raise CollectError("the log does not begin with its command line")
    words = shlex.split(line[2:])
    if len(words) < 4 or words[1] != "sim":
        raise CollectError(f"not a signoff sim command: {line.strip()}")
    benches = []
    for word in words[3:]:
        if word.startswith("-"):
            break
        benches.append(word)
    if "--corner" not in words:
        raise CollectError(f"the command names no corner: {line.strip()}")
    corners = words[words.index("--corner") + 1].split(",")
    return {"config": words[2], "benches": benches, "corners": corners,
            "schematic": "--schematic" in words, "cores": words[words.index("-j") + 1] if "-j" in words else ""}


def read_value(text):
    """(low, high, as printed) of one figure; one printed more than once comes as low..high."""
    parts = text.split("..")
    if len(parts) > 2 or not all(NUMBER.match(part) for part in parts):
        return None
    ordered = sorted(parts, key=float)
    return float(ordered[0]), float(ordered[-1]), " to ".join(ordered)


def read_log(path):
    lines = path.read_text(errors="replace").splitlines()
    if not lines:
        raise CollectError(f"{path} is empty")
    command = read_command(lines[0])
    if not any(line.startswith(END) for line in lines):
        raise CollectError(f"{path} has no closing line of signoff sim, so the run stopped early: {lines[-1]}")
    runs, verdicts = [], []
    for line in lines[1:]:
        if line.startswith("row "):
            verdicts.append(line[4:])
            continue
        match = RUN.match(line)
        if not match or match[1] not in command["benches"]:
            continue
        if match[4]:
            raise CollectError(f"{path}: a run with mismatch samples, where the crossings have none: {line}")
        params = dict(word.split("=", 1) for word in match[3].split())
        items = match[5].split(", ")
        if FIGURE.match(items[0]) and re.search(r" and \d+ more$", items[-1]):
            raise CollectError(f"{path}: signoff cut the figures of {match[1]} at {match[2]} short")
        figures = {}
        for item in items:
            figure = FIGURE.match(item)
            if not figure:
                figures = None
                break
            figures[figure[1]] = read_value(figure[2])
        runs.append({"bench": match[1], "corner": match[2], "params": params,
                     "figures": figures, "fault": None if figures is not None else match[5]})
    for bench in command["benches"]:
        points = {}
        for run in runs:
            if run["bench"] == bench:
                points.setdefault(run["corner"], set()).add(tuple(sorted(run["params"].items())))
        for corner in command["corners"]:
            if corner not in points:
                raise CollectError(f"{path}: no run of {bench} at {corner}")
            if points[corner] != set().union(*points.values()):
                raise CollectError(f"{path}: {bench} at {corner} lacks some of the parameter sets of the other crossings")
    return command, runs, verdicts


def collect(runs):
    """Table lines of every bench: parameters, figure, and one cell per crossing, as printed."""
    tables, names = {}, {}
    for run in runs:
        bench = tables.setdefault(run["bench"], {"corners": [], "lines": {}})
        if run["corner"] not in bench["corners"]:
            bench["corners"].append(run["corner"])
        run["label"] = " ".join(f"{name}={value}" for name, value in run["params"].items())
        found = names.setdefault((run["bench"], run["label"]), [])
        found += [figure for figure in run["figures"] or [] if figure not in found]
    for run in runs:
        lines = tables[run["bench"]]["lines"]
        for figure in names[(run["bench"], run["label"])] or [""]:
            lines.setdefault((run["label"], figure), {})[run["corner"]] = cell(run, figure)
    return tables


def cell(run, figure):
    """Text of one figure at one crossing."""
    if run["fault"] is not None:
        return "run failed"
    if figure not in run["figures"]:
        return "not printed"
    value = run["figures"][figure]
    return "unreadable" if value is None else value[2]


def csv_table(header, lines, indent="   "):
    def row(cells):
        return indent + ", ".join('"' + str(cell).replace('"', '""') + '"' for cell in cells)

    return [".. csv-table::", f"{indent}:header: " + row(header).strip(), "", *map(row, lines), ""]


def render(runs, verdicts, tables, corners, made):
    text = [".. Generated by crossings/collect.py from the logs of make crossings. Edit the script, not this file.", "",
            made, ""]
    header = ["Crossing", "Process", "Supply", "Temperature", "Resistors", "Capacitors"]
    text += csv_table(header, [[corner["name"], corner["process"], f"{corner['vdd']:.2f} V", f"{corner['temp']:g} C",
                                 corner.get("res", "typ"), corner.get("cap", "typ")] for corner in corners])
    failed = [[run["bench"], run["corner"], run["label"], re.sub(r";? see \S+$", "", run["fault"])]
              for run in runs if run["fault"] is not None]
    missed = [verdict for verdict in verdicts if ", met " not in verdict and ", measured " not in verdict]
    text += ["Misses", "~~~~~~", ""]
    if missed:
        text += csv_table(["Verdict of signoff sim"], [[verdict] for verdict in missed])
    if failed:
        text += csv_table(["Bench", "Crossing", "Parameters", "Failed run"], failed)
    if not missed and not failed:
        text += ["signoff sim met every row at every crossing, and every run finished.", ""]
    text += ["Rows", "~~~~", ""]
    text += csv_table(["Verdict of signoff sim"], [[verdict] for verdict in verdicts])
    for bench, table in sorted(tables.items()):
        text += [bench, "~" * len(bench), ""]
        lines = [[params, figure or "(run)", *[cells.get(corner, "") for corner in table["corners"]]]
                 for (params, figure), cells in table["lines"].items()]
        text += csv_table(["Parameters", "Figure", *table["corners"]], lines)
    return "\n".join(text)


def main():
    parser = argparse.ArgumentParser(description="collect the figures of make crossings into a table")
    parser.add_argument("logs", type=Path, help="folder of the crossings logs")
    parser.add_argument("output", type=Path, help="reStructuredText table to write")
    parser.add_argument("--root", type=Path, default=ROOT, help="project root for the configuration")
    args = parser.parse_args()
    try:
        paths = sorted(args.logs.glob("*.log"))
        if not paths:
            raise CollectError(f"no log in {args.logs}")
        runs, verdicts, commands = [], [], []
        for path in paths:
            print(f"reading {path}")
            command, found, said = read_log(path)
            commands.append(command)
            runs += found
            verdicts += said
        configs = {command["config"] for command in commands}
        if len(configs) != 1:
            raise CollectError(f"the logs name more than one configuration: {', '.join(sorted(configs))}")
        corners = read_corners(args.root / configs.pop(), args.root)
        used = list(dict.fromkeys(corner for command in commands for corner in command["corners"]))
        known = {corner["name"]: corner for corner in corners}
        if absent := [name for name in used if name not in known]:
            raise CollectError(f"the configuration has no corner {', '.join(absent)}")
        newest = max(path.stat().st_mtime for path in paths)
        day = datetime.date.fromtimestamp(newest).isoformat()
        netlists = "on the schematic" if all(command["schematic"] for command in commands) else "with the extracted op-amp core and the other cells on the schematic"
        made = f"Made by make crossings {netlists}, {day}"
        started = args.logs / "started"
        if started.exists():
            cores = {command["cores"] for command in commands}
            made += f", in {newest - started.stat().st_mtime:.0f} s of wall time" + (f" with -j {cores.pop()}" if len(cores) == 1 else "")
        tables = collect(runs)
        text = render(runs, verdicts, tables, [known[name] for name in used], made + ".")
    except CollectError as error:
        print(f"collect.py: {error}", file=sys.stderr)
        return 1
    args.output.write_text(text + "\n")
    count = sum(len(table["lines"]) for table in tables.values())
    print(f"wrote {count} lines of {len(tables)} benches to {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
