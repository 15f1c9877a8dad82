"""gm/ID tables of the kit's low-voltage MOS, read from the log of gmid.sp."""

import math
import re
import sys
from dataclasses import dataclass

ROW = re.compile(r"^row (nmos|pmos) (\S+) (\S+) (\S+) (\S+) (\S+) (\S+) (\S+) (\S+)\s*$")


@dataclass
class Point:
    kind: str
    length_um: float
    vds: float
    vgs: float
    id_per_um: float
    gm_id: float
    gain: float
    ft_hz: float


def read_tables(path):
    """{(kind, L in um, |Vds|): [Point, ...] in rising Vgs}; a log without rows, or with a broken row, raises."""
    tables = {}
    with open(path) as stream:
        for line in stream:
            if not line.startswith("row "):
                continue
            match = ROW.match(line)
            if not match:
                raise ValueError(f"{path}: unreadable table row: {line.strip()}")
            kind, length, vds, vgs, ids, gm, gds, cgg, _ = match.groups()
            ids, gm, gds, cgg = (abs(float(word)) for word in (ids, gm, gds, cgg))
            if ids <= 0 or gds <= 0 or cgg <= 0:
                raise ValueError(f"{path}: non-physical table row: {line.strip()}")
            point = Point(kind, float(length), float(vds), float(vgs), ids, gm / ids, gm / gds, gm / (2 * math.pi * cgg))
            tables.setdefault((kind, float(length), float(vds)), []).append(point)
    if not tables:
        raise ValueError(f"{path}: no table rows")
    for points in tables.values():
        points.sort(key=lambda point: point.vgs)
    return tables


def at_gm_id(tables, kind, length_um, gm_id, vds=0.3):
    """The bias point of a device of this length and |Vds| at the given gm/ID, interpolated in Vgs."""
    points = tables.get((kind, float(length_um), float(vds)))
    if points is None:
        raise KeyError(f"no {kind} table at L = {length_um} um, |Vds| = {vds} V; there are {sorted({key[1:] for key in tables if key[0] == kind})}")
    # use the strong-inversion side of the gm/ID peak, where gm/ID falls monotonically with Vgs
    peak = max(range(len(points)), key=lambda index: points[index].gm_id)
    branch = points[peak:]
    if not branch[-1].gm_id <= gm_id <= branch[0].gm_id:
        raise ValueError(f"{kind} L = {length_um} um reaches gm/ID {branch[-1].gm_id:.1f} to {branch[0].gm_id:.1f}, not {gm_id}")
    for low, high in zip(branch, branch[1:]):
        if high.gm_id <= gm_id <= low.gm_id:
            share = (low.gm_id - gm_id) / (low.gm_id - high.gm_id)
            return Point(kind, float(length_um), float(vds), *(getattr(low, name) + share * (getattr(high, name) - getattr(low, name))
                                                   for name in ("vgs", "id_per_um", "gm_id", "gain", "ft_hz")))
    raise AssertionError("unreachable")


def width_for(tables, kind, length_um, gm_id, current, vds=0.3):
    """Width in um that carries this drain current at this gm/ID, with the bias point."""
    point = at_gm_id(tables, kind, length_um, gm_id, vds)
    return current / point.id_per_um, point


if __name__ == "__main__":
    found = read_tables(sys.argv[1])
    for (kind, length, vds), points in sorted(found.items()):
        best = max(points, key=lambda point: point.gm_id)
        print(f"{kind} L={length:g}um Vds={vds:g}V peak gm/ID {best.gm_id:.1f} at Vgs {best.vgs:.2f} V")
