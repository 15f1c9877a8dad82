"""Deck assembly and ngspice runs for the model's block simulations"""

import os
import pathlib
import re
import shutil
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECKS = ROOT / "model" / "decks"
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+(?: \S+)*)\s*$")


class SimulationError(RuntimeError):
    pass


def stdcell_library():
    kit = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    return kit / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"


def subcircuits(text):
    return set(re.findall(r"^\.subckt\s+(\S+)", text, re.IGNORECASE | re.MULTILINE))


def defined_cells(netlist):
    return subcircuits(pathlib.Path(netlist).read_text())


def inline(path, cells):
    """A project deck with its project includes written in, less the cells that the netlist defines

    Models, the kit's standard cells and cells of the netlist are dropped, so that the deck runs on
    the corner's header and netlist alone.
    """
    path = pathlib.Path(path)
    lines = []
    for line in path.read_text().splitlines():
        include = re.match(r"\s*\.include\s+(\S+)", line, re.IGNORECASE)
        if re.match(r"\s*\.lib\b", line, re.IGNORECASE):
            continue
        if include:
            target = (path.parent / include.group(1)).resolve()
            if include.group(1) == "sg13g2_stdcell.spice":
                continue
            if not target.is_file():
                raise SimulationError(f"{path.name} includes {include.group(1)}, which does not exist")
            defined = subcircuits(target.read_text())
            if defined and defined <= cells:
                continue
            lines += inline(target, cells).splitlines()
            continue
        lines.append(line.replace("$ROOT", str(ROOT)))
    return "\n".join(lines) + "\n"


def localize(body, folder):
    """Copy each co-simulation that the deck loads into its run folder, under a lower-case name

    ngspice reads the netlist in lower case, so a path with capitals, such as a temporary clone,
    would not be found.
    """
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    sources = re.findall(r'(?:sim_args=\[|simulation=)"([^"]+)"', body)
    sources = [source for source in dict.fromkeys(sources) if "/" in source]
    for index, source in enumerate(sources):
        if not pathlib.Path(source).is_file():
            raise SimulationError(f"the co-simulation {source} does not exist: run make rtl")
        local = f"cosim{index}{pathlib.Path(source).suffix.lower()}"
        shutil.copyfile(source, folder / local)
        body = body.replace(f'"{source}"', f'"./{local}"')
    return body


def bench(name, path, header, netlist, folder, params, expected):
    """Run a deck of benches/ on the corner's header and netlist"""
    body = localize(inline(ROOT / path, defined_cells(netlist)), folder)
    return run(name, assemble(body, header, netlist, params), folder, expected)


def assemble(body, header, netlist, params):
    """Deck text: the body's title, the corner's header and cells, the body, then the parameters."""
    lines = body.splitlines()
    title, rest = lines[0], lines[1:]
    kept = [line for line in rest if not re.match(r"\s*\.(lib|end)\b", line, re.IGNORECASE)]
    text = [title, f".include {header}", f".include {netlist}", f".include {stdcell_library()}"]
    text += kept

    # restate the corner's parameters, because a deck's own .param lines come after the header
    restated = [line for line in pathlib.Path(header).read_text().splitlines()
                if re.match(r"\s*\.param\b", line, re.IGNORECASE)]
    text += restated
    text += [f".param {name}={value}" for name, value in params.items()]
    text.append(".end")
    return "\n".join(text) + "\n"


def parse(log, expected):
    """Figures printed as 'name = value' lines; every expected name must be there and numeric."""
    figures = {}
    for line in log.splitlines():
        match = FIGURE.match(line.strip().strip('"'))
        if not match:
            continue
        name, text = match.groups()
        try:
            values = [float(word) for word in text.split()]
        except ValueError:
            continue
        figures[name] = values[0] if len(values) == 1 else values
    missing = [name for name in expected if name not in figures]
    if missing:
        raise SimulationError(f"no figure {', '.join(missing)} in the simulation log")
    for name in expected:
        values = figures[name] if isinstance(figures[name], list) else [figures[name]]
        if any(value != value or abs(value) == float("inf") for value in values):
            raise SimulationError(f"figure {name} is not a number")
    return figures


def run(name, deck, folder, expected):
    """Run one deck in its own folder and return its figures."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    print(f"model: running {name}", flush=True)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise SimulationError(f"ngspice failed on {name} (exit {result.returncode}), see {folder / name}.log")
    if re.search(r"^\s*(Error|error:)", log, re.MULTILINE):
        raise SimulationError(f"ngspice reported an error on {name}, see {folder / name}.log")
    return parse(log, expected)


def block(name, header, netlist, folder, params, expected):
    """Run a deck of model/decks at the corner that the header sets."""
    body = inline(DECKS / f"{name}.sp", defined_cells(netlist))
    return run(name, assemble(body, header, netlist, params), folder, expected)
