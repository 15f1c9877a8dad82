"""Case decks for the measurement includes of the benches"""

import re
import subprocess

FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)


def run_deck(folder, title, params, include):
    """(log, {name: value}) of ngspice on a deck that sets these parameters and includes one file."""
    deck = folder / "case.sp"
    lines = [title, ".param " + " ".join(f"{name}={value}" for name, value in params.items()),
             f".include {include}", ".end", ""]
    deck.write_text("\n".join(lines))
    print(f"running ngspice on {params}")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=60)
    return done.stdout, {name: float(value) for name, value in FIGURE.findall(done.stdout)}
