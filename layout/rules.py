#!/usr/bin/env python3
"""Latch-up tie distance (LU.b) and wide-line space of a Kaudro GDS."""

import argparse
import math
import sys
from pathlib import Path

import klayout.db as db

# kit layers (layer, datatype)
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)

# wide-line rules per layer: (width above, run above, space) in um
WIDE_RULES = {
    "metal1": ((8, 0), [(0.3, 1.0, 0.22), (10.0, 10.0, 0.6)]),
    "metal2": ((10, 0), [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)]),
    "metal3": ((30, 0), [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)]),
    "metal4": ((50, 0), [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)]),
    "metal5": ((67, 0), [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)]),
    "topmetal2": ((134, 0), [(5.0, 50.0, 5.0)]),
}

# We look for neighbours this far beyond the required space; a wide line with
# nothing closer is clear and gets a note instead of a figure.
SEARCH_UM = 1.0

# each a multiple of the one before, so every circle holds the coarser ones
CIRCLE_SIDES = (8, 64, 256)


def fail(message):
    print(f"rules.py: {message}", file=sys.stderr)
    sys.exit(1)


def load(path, top_name):
    path = Path(path)
    if not path.is_file():
        fail(f"no such file: {path}")
    with path.open("rb") as stream:
        if stream.read(4) != b"\x00\x06\x00\x02":
            fail(f"{path} is not a GDS file (no HEADER record)")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        fail(f"cannot read {path}: {error}")

    if top_name:
        top = layout.cell(top_name)
        if top is None:
            fail(f"no cell {top_name} in {path}")
        return layout, top
    tops = layout.top_cells()
    if len(tops) != 1:
        fail(f"{len(tops)} top cells in {path}, name one with --top")
    return layout, tops[0]


def shapes(layout, top, layer):
    index = layout.find_layer(*layer)
    return db.Region() if index is None else db.Region(top.begin_shapes_rec(index))


def circle(radius, sides):
    # Vertices sit on the circle, so the polygon lies inside it and a distance
    # is never understated.
    return db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / sides)),
                                round(radius * math.sin(2 * math.pi * k / sides)))
                       for k in range(sides)])


def farthest(nplus, ties):
    # Bisect on the radius whose grown ties cover every point of N+, which finds
    # the farthest point itself rather than the nearest edge. Coarse circles
    # bracket the radius first because the fine ones are slow on many ties.
    def uncovered(radius, sides):
        return nplus - ties.minkowski_sum(circle(radius, sides))

    box = nplus.bbox() + ties.bbox()
    low, high = 0, math.ceil(math.hypot(box.width(), box.height()))
    for sides in CIRCLE_SIDES:
        while high - low > 1:
            middle = (low + high) // 2
            if uncovered(middle, sides).is_empty():
                high = middle
            else:
                low = middle
        low = max(0, math.floor(high * math.cos(math.pi / sides)) - 2)

    where = uncovered(high - 1, CIRCLE_SIDES[-1]) if high > 1 else nplus
    return high, where.bbox().center()


def latchup(layout, top, out):
    activ = shapes(layout, top, ACTIV)
    psd = shapes(layout, top, PSD)
    outside_wells = (activ - shapes(layout, top, NWELL)) - shapes(layout, top, PWELL_BLOCK)
    nplus = outside_wells - (psd + shapes(layout, top, NSD_BLOCK))
    ties = outside_wells & psd

    if nplus.is_empty():
        out.append("note: no N+ Activ outside NWell, so no LU.b figure")
        return True
    if ties.is_empty():
        # An infinite distance has no printable figure, so we print none and
        # exit non-zero after the other figures.
        out.append("note: N+ Activ outside NWell but no substrate tie at all")
        return False

    distance, where = farthest(nplus, ties)
    out.append(f"lub_max_um = {distance * layout.dbu:.3f}")
    out.append(f"note: farthest N+ point near ({where.x * layout.dbu:.3f}, {where.y * layout.dbu:.3f}) um")
    return True


def wide_space(layout, top, out):
    dbu = layout.dbu
    slacks = []
    for name, (layer, rules) in WIDE_RULES.items():
        metal = shapes(layout, top, layer)
        # A layer's figure is the pair with the least slack, which need not be
        # its smallest space (0.5 um under the 0.6 um rule beats 0.23 um under 0.24 um).
        worst = None
        for width, run, required in rules:
            half = round(width / 2 / dbu)
            wide = metal.sized(-half).sized(half) & metal

            # No shielding, because the wide part's own edges lie on the metal and
            # would shield every neighbour. The run must be above the limit, hence
            # one database unit more than it.
            pairs = wide.separation_check(metal, round((required + SEARCH_UM) / dbu), False,
                                          db.Metrics.Projection, None, round(run / dbu) + 1, None, False)
            for pair in pairs.each():
                space = pair.distance() * dbu
                if worst is None or space - required < worst[0] - worst[1]:
                    worst = (space, required, pair.bbox().center())

        if worst is None:
            out.append(f"note: {name}: no wide line has a neighbour within the search distance")
            continue
        space, required, where = worst
        slacks.append(space - required)
        out.append(f"wide_space_{name}_um = {space:.3f}")
        out.append(f"wide_space_{name}_required_um = {required:.3f}")
        out.append(f"note: {name}: worst space near ({where.x * dbu:.3f}, {where.y * dbu:.3f}) um")

    if slacks:
        out.append(f"wide_space_slack_um = {min(slacks):.3f}")
    else:
        out.append("note: no wide-line space found on any layer")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--top", help="top cell, needed when the file has more than one")
    args = parser.parse_args()

    layout, top = load(args.gds, args.top)
    out = []
    tied = latchup(layout, top, out)
    wide_space(layout, top, out)
    print("\n".join(out))
    if not tied:
        fail("N+ Activ outside NWell has no substrate tie, so LU.b fails")


if __name__ == "__main__":
    main()
