import argparse
import math
import sys

import klayout.db as db

# LAYERS
ACTIV = (1, 0)
PSD = (14, 0)
NSD_BLOCK = (7, 21)
NWELL = (31, 0)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
          "Metal5": (67, 0), "TopMetal2": (134, 0)}

# RULES
LATCHUP_UM = 20.0
# name, layer, line wider than (um), run longer than (um), space (um)
WIDE_SPACING = [
    ("M1.e", "Metal1", 0.3, 1.0, 0.22),
    ("M1.f", "Metal1", 10.0, 10.0, 0.6),
] + [
    (f"M{n}.{suffix}", f"Metal{n}", width, run, space)
    for n in range(2, 6)
    for suffix, width, run, space in (("e", 0.39, 1.0, 0.24), ("f", 10.0, 10.0, 0.6))
] + [
    ("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0),
]

RESOLUTION_UM = 0.01


class LayoutError(Exception):
    pass


def load(path, top_name=None):
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        raise LayoutError(f"{path}: not a readable layout ({error})") from error
    if top_name:
        top = layout.cell(top_name)
        if top is None:
            raise LayoutError(f"{path}: no cell named {top_name}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            names = ", ".join(cell.name for cell in tops) or "none"
            raise LayoutError(f"{path}: expected one top cell, found {names}")
        top = tops[0]
    if top.bbox().empty():
        raise LayoutError(f"{path}: top cell {top.name} is empty")
    return layout, top


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    result = db.Region(top.begin_shapes_rec(index))
    result.merge()
    return result


def disk(radius_dbu, sides=64):
    # Vertices on the circle, so a distance off the axes reads at most 0.12% long, never short.
    points = [db.Point(round(radius_dbu * math.cos(2 * math.pi * k / sides)),
                       round(radius_dbu * math.sin(2 * math.pi * k / sides))) for k in range(sides)]
    return db.Polygon(points)


# LATCH-UP
def latchup(layout, top):
    """Largest distance (um) from any part of N+ active outside a well to a substrate tie."""
    dbu = layout.dbu
    frame = db.Region(top.bbox().enlarged(1, 1))
    pwell = frame - region(layout, top, NWELL)
    activ = region(layout, top, ACTIV)
    psd = region(layout, top, PSD)
    nplus = (activ - psd - region(layout, top, NSD_BLOCK)) & pwell
    ties = activ & psd & pwell
    if nplus.is_empty():
        return None
    if ties.is_empty():
        return math.inf

    def covered(radius_um):
        grown = ties.minkowski_sum(disk(radius_um / dbu))
        return (nplus - grown).is_empty()

    low, high = 0.0, top.bbox().width() * dbu + top.bbox().height() * dbu
    while high - low > RESOLUTION_UM:
        middle = (low + high) / 2
        if covered(middle):
            high = middle
        else:
            low = middle
    return high


# WIDE-LINE SPACING
def wide_spacing(layout, top, layer, width_um, run_um, space_um):
    """Smallest space (um) under space_um beside a line wider than width_um over a run longer than run_um."""
    dbu = layout.dbu
    metal = region(layout, top, layer)
    half = round(width_um / dbu) // 2
    wide = metal.sized(-half).sized(half)
    if wide.is_empty():
        return None
    pairs = metal.separation_check(wide, round(space_um / dbu), False, db.Metrics.Projection,
                                   None, round(run_um / dbu) + 1, None)
    distances = [pair.distance() * dbu for pair in pairs.each()]
    return min(distances) if distances else None


def check(path, top_name=None):
    layout, top = load(path, top_name)
    rows = []

    worst = latchup(layout, top)
    if worst is None:
        rows.append(("LU.b", None, LATCHUP_UM, True, "no N+ active outside a well"))
    else:
        rows.append(("LU.b", worst, LATCHUP_UM, worst <= LATCHUP_UM, "largest distance to a tie"))

    for name, layer, width, run, space in WIDE_SPACING:
        found = wide_spacing(layout, top, METALS[layer], width, run, space)
        if found is None:
            rows.append((name, None, space, True, "no space under the rule"))
        else:
            rows.append((name, found, space, False, "smallest space beside a wide line"))
    return top.name, rows


def main(argv=None):
    parser = argparse.ArgumentParser(description="LU.b and wide-line spacing on a drawn GDS")
    parser.add_argument("gds", nargs="+")
    parser.add_argument("--top", help="top cell, where the file has more than one")
    args = parser.parse_args(argv)

    failed = False
    for path in args.gds:
        try:
            cell, rows = check(path, args.top)
        except LayoutError as error:
            print(f"error: {error}", file=sys.stderr)
            failed = True
            continue
        for name, value, limit, passed, what in rows:
            figure = "-" if value is None else f"{value:.3f} um"
            verdict = "pass" if passed else "FAIL"
            print(f"{cell:16s} {name:7s} {figure:>11s}  limit {limit:g} um  {verdict}  ({what})")
            failed |= not passed
    print("rules: FAIL" if failed else "rules: pass")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
