#!/usr/bin/env python3
"""Latch-up tie distance (LU.b) and wide-metal spacing measured on a drawn GDS."""
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

ACTIV, GATPOLY, PSD, NWELL = (1, 0), (5, 0), (14, 0), (31, 0)
TIE_DISTANCE = 20.0
CIRCLE_POINTS = 256


class RuleError(Exception):
    """The layout can't be read or measured."""


@dataclass
class WideRule:
    name: str
    layer: tuple
    width: float
    run: float
    space: float


# space beside wide lines, in um
WIDE_RULES = [
    WideRule("Metal1", (8, 0), 0.3, 1.0, 0.22),
    WideRule("Metal1", (8, 0), 10.0, 10.0, 0.6),
    *[rule for number, layer in ((2, (10, 0)), (3, (30, 0)), (4, (50, 0)), (5, (67, 0)))
      for rule in (WideRule(f"Metal{number}", layer, 0.39, 1.0, 0.24),
                   WideRule(f"Metal{number}", layer, 10.0, 10.0, 0.6))],
    WideRule("TopMetal2", (134, 0), 5.0, 50.0, 5.0),
]


def load(path, cell_name=None):
    """The flattened top cell (or the named one) of a GDS file."""
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{path}: no such layout")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"{path}: unreadable: {error}") from None
    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise RuleError(f"{path}: no cell {cell_name}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise RuleError(f"{path}: {len(tops)} top cells, name one")
        cell = tops[0]
    return layout, cell


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def tie_distance(layout, cell):
    """Largest distance in um from any N+ active outside an n-well to a substrate tie, or None without N+."""
    activ, nwell, psd = (region(layout, cell, layer) for layer in (ACTIV, NWELL, PSD))
    n_plus = activ - region(layout, cell, GATPOLY) - psd - nwell
    if n_plus.is_empty():
        return None
    ties = (activ & psd) - nwell
    if ties.is_empty():
        return math.inf
    dbu = layout.dbu
    span = n_plus.bbox() + ties.bbox()
    low, high = 0, int(math.hypot(span.width(), span.height())) + 1

    # The tie area grown by a polygon circle of radius r covers the N+ area once r passes the
    # largest distance. The polygon sits inside the true circle, so the figure errs high.
    def covered(radius):
        circle = db.Polygon.ellipse(db.Box(-radius, -radius, radius, radius), CIRCLE_POINTS)
        return (n_plus - ties.minkowski_sum(circle)).is_empty()

    if not covered(high):
        raise RuleError("tie distance search did not converge")
    while high - low > 1:
        middle = (low + high) // 2
        if covered(middle):
            high = middle
        else:
            low = middle
    return high * dbu


def wide_space(layout, cell, rule, reach=None):
    """Smallest space in um between wide metal and other metal of its layer over the rule's run.

    None where the layer has no wide line, infinity where no neighbour lies within reach.
    """
    metal = region(layout, cell, rule.layer)
    if metal.is_empty():
        return None
    dbu = layout.dbu
    half = int(round(rule.width / 2 / dbu))
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return None
    reach = reach or 4 * rule.space
    pairs = metal.space_check(int(round(reach / dbu)), False, db.Region.Projection, None,
                              int(round(rule.run / dbu)) + 1, None)
    nearest = math.inf
    wide_edges = wide.edges()
    for pair in pairs.each():
        beside = [db.Edges([edge]).interacting(wide_edges) for edge in (pair.first, pair.second)]
        if any(not edges.is_empty() for edges in beside):
            nearest = min(nearest, pair.distance() * dbu)
    return nearest


def measure(path, cell_name=None):
    layout, cell = load(path, cell_name)
    result = {"cell": cell.name, "tie_um": tie_distance(layout, cell), "spaces": []}
    for rule in WIDE_RULES:
        result["spaces"].append((rule, wide_space(layout, cell, rule)))
    return result


def report(result):
    lines = [f"{result['cell']}:"]
    tie = result["tie_um"]
    if tie is None:
        lines.append("  LU.b: no N+ active outside an n-well")
    elif math.isinf(tie):
        lines.append("  LU.b: N+ active outside an n-well and no substrate tie, violated")
    else:
        verdict = "met" if tie <= TIE_DISTANCE else "violated"
        lines.append(f"  LU.b: largest N+ to substrate tie distance {tie:.2f} um (at most {TIE_DISTANCE:g}), {verdict}")
    for rule, space in result["spaces"]:
        what = f"  {rule.name} wider than {rule.width:g} um, run over {rule.run:g} um:"
        if space is None:
            lines.append(f"{what} no such line")
        elif math.isinf(space):
            lines.append(f"{what} no neighbour within {4 * rule.space:g} um")
        else:
            verdict = "met" if space >= rule.space - 1e-9 else "violated"
            lines.append(f"{what} smallest space {space:.3f} um (at least {rule.space:g}), {verdict}")
    return "\n".join(lines)


def violated(result):
    tie = result["tie_um"]
    tie_bad = tie is not None and tie > TIE_DISTANCE
    return tie_bad or any(space is not None and space < rule.space - 1e-9 for rule, space in result["spaces"])


def main(argv):
    if len(argv) < 2:
        raise RuleError("usage: rules.py LAYOUT.gds [LAYOUT.gds ...]")
    bad = False
    for path in argv[1:]:
        result = measure(path)
        print(report(result))
        bad |= violated(result)
    return 1 if bad else 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except RuleError as error:
        sys.exit(f"rules: {error}")
