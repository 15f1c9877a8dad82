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


def read_config(path, root, seen=()):
    """Rows and corners of a configuration and of every file that it includes."""
    if path in seen:
        raise CollectError(f"{path} includes itself")
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CollectError(f"cannot read {path}: {error}") from None
    rows, corners = [], []
    included = data.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        more_rows, more_corners = read_config(root / name, root, (*seen, path))
        rows += more_rows
        corners += more_corners
    return rows + data.get("spec", []), corners + data.get("corner", [])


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
    runs = []
    for line in lines[1:]:
        match = RUN.match(line)
        if not match or match[1] == "row" or match[1] not in command["benches"]:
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
    return command, runs


def matches(row, bench, figure, params):
    if row.get("figure") != f"{bench}.{figure}":
        return False
    for name, allowed in row.get("at", {}).items():
        if name in params:
            allowed = allowed if isinstance(allowed, list) else [allowed]
            if not any(same(params[name], value) for value in allowed):
                return False
    return True


def same(printed, value):
    try:
        return abs(float(printed) - float(value)) < 1e-9
    except ValueError:
        return str(printed) == str(value)


def limit_text(low, high, unit):
    unit = f" {unit}" if unit else ""
    if low is not None and high is not None:
        return f"{low:g} to {high:g}{unit}"
    if low is not None:
        return f"at least {low:g}{unit}"
    if high is not None:
        return f"at most {high:g}{unit}"
    return "reported"


def within(value, low, high):
    least, most, _ = value
    if low is not None and least < low:
        return False
    if high is not None and most > high:
        return False
    # A lone upper bound is met only by a value of at least zero, as signoff judges it.
    return not (low is None and high is not None and least < 0)


def limit_groups(rows, bench, figure, params):
    """The binding rows as one group with their tightest bounds, then each stretch row."""
    found = [row for row in rows if matches(row, bench, figure, params)]
    bounded = [row for row in found if "min" in row or "max" in row]
    binding = [row for row in bounded if not row.get("stretch")]
    groups = []
    if binding:
        lows = [row["min"] for row in binding if "min" in row]
        highs = [row["max"] for row in binding if "max" in row]
        groups.append({"rows": ", ".join(row["name"] for row in binding), "stretch": False,
                       "low": max(lows) if lows else None, "high": min(highs) if highs else None,
                       "unit": binding[0].get("unit", "")})
    for row in bounded:
        if row.get("stretch"):
            groups.append({"rows": row["name"], "stretch": True, "low": row.get("min"), "high": row.get("max"),
                           "unit": row.get("unit", "")})
    if not groups:
        reported = ", ".join(row["name"] for row in found)
        groups.append({"rows": reported, "stretch": False, "low": None, "high": None, "unit": ""})
    return groups


def collect(runs, rows):
    """Table lines of every bench: parameters, figure, limit group, and one cell per crossing."""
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
            for group in limit_groups(rows, run["bench"], figure, run["params"]) if figure else [None]:
                line = lines.setdefault((run["label"], figure, group["rows"] if group else ""), {"group": group, "cells": {}})
                line["cells"][run["corner"]] = cell(run, figure, group)
    return tables


def cell(run, figure, group):
    """(text, mark) of one figure at one crossing."""
    if run["fault"] is not None:
        return "run failed", "failed"
    if figure not in run["figures"]:
        return "not printed", "failed"
    value = run["figures"][figure]
    if value is None:
        return "none", "failed"
    if group["low"] is None and group["high"] is None:
        return value[2], "reported"
    if within(value, group["low"], group["high"]):
        return value[2], "pass"
    return value[2] + " (miss)", "miss"


def status(line, corners):
    marks = {corner: line["cells"][corner][1] for corner in corners if corner in line["cells"]}
    failed = [corner for corner, mark in marks.items() if mark == "failed"]
    missed = [corner for corner, mark in marks.items() if mark == "miss"]
    stretch = " (stretch)" if line["group"] and line["group"]["stretch"] else ""
    if failed:
        return "failed at " + ", ".join(failed)
    if missed:
        return "miss at " + ", ".join(missed) + stretch
    return "reported" if all(mark == "reported" for mark in marks.values()) else "pass" + stretch


def csv_table(header, lines, indent="   "):
    def row(cells):
        return indent + ", ".join('"' + str(cell).replace('"', '""') + '"' for cell in cells)

    return [".. csv-table::", f"{indent}:header: " + row(header).strip(), "", *map(row, lines), ""]


def render(runs, tables, corners, made):
    text = [".. Generated by crossings/collect.py from the logs of make crossings. Edit the script, not this file.", "",
            made, ""]
    header = ["Crossing", "Process", "Supply", "Temperature", "Resistors", "Capacitors"]
    text += csv_table(header, [[corner["name"], corner["process"], f"{corner['vdd']:.2f} V", f"{corner['temp']:g} C",
                                 corner.get("res", "typ"), corner.get("cap", "typ")] for corner in corners])
    misses = [[run["bench"], run["corner"], run["label"], "(run)", "run failed: " + re.sub(r";? see \S+$", "", run["fault"]), "", ""]
              for run in runs if run["fault"] is not None]
    for bench, table in sorted(tables.items()):
        for (params, figure, rows), line in table["lines"].items():
            if line["group"] is None or line["group"]["stretch"]:
                continue
            for corner in table["corners"]:
                text_mark = line["cells"].get(corner)
                if text_mark and text_mark[1] in ("miss", "failed") and text_mark[0] != "run failed":
                    group = line["group"]
                    misses.append([bench, corner, params, figure, text_mark[0], rows, limit_text(group["low"], group["high"], group["unit"])])
    text += ["Misses", "~~~~~~", ""]
    if misses:
        text += csv_table(["Bench", "Crossing", "Parameters", "Figure", "Value", "Row", "Limit"], misses)
    else:
        text += ["Every binding row is met at every crossing, and every run finished.", ""]
    for bench, table in sorted(tables.items()):
        text += [bench, "~" * len(bench), ""]
        header = ["Parameters", "Figure", "Row", "Limit", *table["corners"], "Status"]
        lines = []
        for (params, figure, rows), line in table["lines"].items():
            group = line["group"]
            limit = limit_text(group["low"], group["high"], group["unit"]) if group else ""
            cells = [line["cells"].get(corner, ("", ""))[0] for corner in table["corners"]]
            lines.append([params, figure or "(run)", rows, limit, *cells, status(line, table["corners"])])
        text += csv_table(header, lines)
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
        runs, commands = [], []
        for path in paths:
            print(f"reading {path}")
            command, found = read_log(path)
            commands.append(command)
            runs += found
        configs = {command["config"] for command in commands}
        if len(configs) != 1:
            raise CollectError(f"the logs name more than one configuration: {', '.join(sorted(configs))}")
        rows, corners = read_config(args.root / configs.pop(), args.root)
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
        tables = collect(runs, rows)
        text = render(runs, tables, [known[name] for name in used], made + ".")
    except CollectError as error:
        print(f"collect.py: {error}", file=sys.stderr)
        return 1
    args.output.write_text(text + "\n")
    count = sum(len(table["lines"]) for table in tables.values())
    print(f"wrote {count} lines of {len(tables)} benches to {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
