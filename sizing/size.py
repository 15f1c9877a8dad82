"""Device sizes of the op-amp and the charge pump from the gm/ID tables."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))

import gmid  # noqa: E402
import opamp  # noqa: E402
import pump  # noqa: E402


def main(path):
    tables = gmid.read_tables(path)
    print(f"gm/ID tables from {path}: {len(tables)} sweeps")
    print("\nlf_opamp_core")
    opamp.main(tables)
    print("\nlf_pump and lf_bias")
    pump.main(tables)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/sizing/gmid.log")
