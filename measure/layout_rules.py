# Latch-up and wide-line spacing on a drawn layout

import argparse
import contextlib
import math
import os
import sys
from pathlib import Path

import klayout.db as db

LAYERS = {
    "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "metal1": (8, 0), "metal2": (10, 0), "metal3": (30, 0), "metal4": (50, 0), "metal5": (67, 0),
    "topmetal2": (134, 0),
}
METALS = ("metal2", "metal3", "metal4", "metal5")

TIE_REACH_UM = 20.0
CIRCLE_POINTS = 256

# rule, layers, width above, least space, parallel run above (um)
WIDE_RULES = (
    ("m1_e", ("metal1",), 0.3, 0.22, 1.0),
    ("m1_f", ("metal1",), 10.0, 0.6, 10.0),
    ("mn_e", METALS, 0.39, 0.24, 1.0),
    ("mn_f", METALS, 10.0, 0.6, 10.0),
    ("tm2_br", ("topmetal2",), 5.0, 5.0, 50.0),
)


class LayoutError(Exception):
    pass


def progress(message):
    print(message, file=sys.stderr, flush=True)


@contextlib.contextmanager
def warnings_to_stderr():
    # KLayout writes reader warnings to file descriptor 1, where only figures may go
    sys.stdout.flush()
    saved = os.dup(1)
    os.dup2(2, 1)
    try:
        yield
    finally:
        os.dup2(saved, 1)
        os.close(saved)


def load(path):
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path}: no such layout")
    layout = db.Layout()
    try:
        with warnings_to_stderr():
            layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{path}: cannot read ({str(error).splitlines()[0]})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise LayoutError(f"{path}: {len(tops)} top cells, expected one")
    top = tops[0]
    if top.bbox().empty():
        raise LayoutError(f"{path}: top cell {top.name} holds no shapes")
    return layout, top


def region(layout, top, name):
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return db.Region()
    shapes = db.Region(top.begin_shapes_rec(index))
    shapes.merge()
    return shapes


def dbu(layout, microns):
    return int(round(microns / layout.dbu))


def latch_up(layout, top):
    """N+ areas outside a well with some part farther than 20 um from every substrate tie."""
    activ = region(layout, top, "activ")
    psd = region(layout, top, "psd")
    nwell = region(layout, top, "nwell")
    n_active = (activ - psd) - nwell
    ties = ((activ & psd) - nwell - region(layout, top, "gatpoly")).interacting(region(layout, top, "cont"))

    # Grow the ties by an inscribed circle, so the reach errs short by under 2 nm
    radius = dbu(layout, TIE_REACH_UM)
    circle = db.Polygon.ellipse(db.Box(-radius, -radius, radius, radius), CIRCLE_POINTS)
    reach = db.Region()
    for tie in ties.each():
        reach.insert(db.Region(tie).minkowski_sum(circle))
    uncovered = n_active - reach.merged()
    far = n_active.interacting(uncovered)
    progress(f"LU.b: {n_active.count()} N+ areas outside a well, {ties.count()} substrate ties, "
             f"{far.count()} with a part beyond {TIE_REACH_UM:g} um")
    return far.count()


def wide_spacing(layout, top, layers, width, space, run):
    """Neighbours closer than space to a line wider than width, over a parallel run above run."""
    count = 0
    half = math.floor(dbu(layout, width) / 2) + 1
    for name in layers:
        metal = region(layout, top, name)
        if metal.is_empty():
            continue
        wide = metal.sized(-half).sized(half) & metal
        if wide.is_empty():
            continue
        pairs = metal.space_check(dbu(layout, space), False, db.Metrics.Projection, None,
                                  dbu(layout, run) + 1)

        # Keep a pair only where one of its edges runs along the wide part for more than the run
        limit = dbu(layout, run)
        for pair in pairs.each():
            along = max((db.Edges([edge]) & wide).length() for edge in (pair.first, pair.second))
            if along > limit:
                count += 1
    return count


def check(path):
    layout, top = load(path)
    progress(f"read {path}: top cell {top.name}, {top.bbox().width() * layout.dbu:.1f} um by "
             f"{top.bbox().height() * layout.dbu:.1f} um")
    figures = [("lu_b", latch_up(layout, top))]
    for name, layers, width, space, run in WIDE_RULES:
        found = wide_spacing(layout, top, layers, width, space, run)
        progress(f"{name}: {found} spaces under {space:g} um beside lines wider than {width:g} um "
                 f"over runs above {run:g} um on {', '.join(layers)}")
        figures.append((name, found))
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.layout_rules",
                                     description="Count LU.b and wide-line spacing violations in a GDS.")
    parser.add_argument("gds", help="layout to check, with one top cell")
    arguments = parser.parse_args(argv)
    try:
        figures = check(arguments.gds)
    except LayoutError as error:
        print(f"measure.layout_rules: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
