# ==============================================================================
# rules.py  -  latch-up tie reach and wide-metal spacing on a GDS
# ==============================================================================
"""Two IHP SG13G2 layout rules that the project measures itself.

LU.b asks that every part of an N+ area outside NWell lies within 20 um of a
substrate tie (pSD Activ outside NWell with a contact on it). The ties are
grown by 20 um with round corners and the N+ area left uncovered is the
violation. The distance reported is that of the farthest sampled point of
each shape, taken on its corners, along its edges and on a grid inside it.

The wide-metal rules ask for extra space beside a line wider than a threshold
where the two run side by side for more than a given length. The wide part of
a layer is found by shrinking it by half the threshold and growing it back.
Its boundary edges are then paired with facing metal edges of the same layer.
The pairing assumes Manhattan shapes, so a checked metal layer with any other
edge stops the run. Metal between the two edges is not taken as a shield, so
a pair is reported even when a third shape lies in the gap.

Layer numbers are read from the kit's DRC layer definitions under $PDK_ROOT
and the rule values are those of the kit's default rule table. TM2.bR is a
recommended rule in the kit.
"""

import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import gdstk
import numpy as np

# ------------------------------------------------------------------------------
# Kit layers
# ------------------------------------------------------------------------------

LAYER_DECK = Path("ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/layers_def.drc")

LAYERS = {
    "Activ":     "activ_drw",
    "pSD":       "psd_drw",
    "nSD.block": "nsd_block",
    "NWell":     "nwell_drw",
    "Cont":      "cont_drw",
    "Metal1":    "metal1_drw",
    "Metal2":    "metal2_drw",
    "Metal3":    "metal3_drw",
    "Metal4":    "metal4_drw",
    "Metal5":    "metal5_drw",
    "TopMetal2": "topmetal2_drw",
}

# ------------------------------------------------------------------------------
# Rule values
# ------------------------------------------------------------------------------

LU_B_REACH = 20.0      # um, N+ to the nearest substrate tie


@dataclass(frozen=True)
class WideRule:
    name:  str
    layer: str
    width: float       # um, the line is wider than this
    run:   float       # um, the parallel run is longer than this
    space: float       # um, least space beside the wide line


WIDE_RULES = (
    WideRule("M1.e",   "Metal1",     0.30,  1.0, 0.22),
    WideRule("M1.f",   "Metal1",    10.0,  10.0, 0.60),
    WideRule("M2.e",   "Metal2",     0.39,  1.0, 0.24),
    WideRule("M2.f",   "Metal2",    10.0,  10.0, 0.60),
    WideRule("M3.e",   "Metal3",     0.39,  1.0, 0.24),
    WideRule("M3.f",   "Metal3",    10.0,  10.0, 0.60),
    WideRule("M4.e",   "Metal4",     0.39,  1.0, 0.24),
    WideRule("M4.f",   "Metal4",    10.0,  10.0, 0.60),
    WideRule("M5.e",   "Metal5",     0.39,  1.0, 0.24),
    WideRule("M5.f",   "Metal5",    10.0,  10.0, 0.60),
    WideRule("TM2.bR", "TopMetal2",  5.0,  50.0, 5.00),
)

# ------------------------------------------------------------------------------
# Geometry settings
# ------------------------------------------------------------------------------

GRID          = 1e-4     # um, grid of boolean results and of edge comparisons
ARC_TOLERANCE = 1e-3     # um, gdstk tolerance of the round corners of grown ties
REACH_SLACK   = 2e-4     # um, grown past 20 um so the arc chords still cover 20 um
SAMPLE_STEP   = 0.1      # um, spacing of sampled points on and inside N+ shapes
SAMPLE_LIMIT  = 40000    # inside points per shape before the step is widened
TIE_WINDOW    = 2 * LU_B_REACH   # um, ties searched first around each shape


class RulesError(Exception):
    """The layout or the kit cannot be read, so no rule was measured."""


# ------------------------------------------------------------------------------
# Kit and layout input
# ------------------------------------------------------------------------------

def kit_layers(pdk_root=None):
    """Layer and datatype of each checked layer, from the kit's DRC deck."""
    root = pdk_root or os.environ.get("PDK_ROOT")
    if not root:
        raise RulesError("PDK_ROOT is not set, so the kit's layer map cannot be found")

    deck = Path(root) / LAYER_DECK
    try:
        text = deck.read_text()
    except OSError as error:
        raise RulesError(f"cannot read the kit's layer map {deck}: {error.strerror}") from None

    found = re.findall(r"^(\w+)\s*=\s*get_polygons\((\d+),\s*(\d+)\)", text, re.MULTILINE)
    numbers = {name: (int(layer), int(datatype)) for name, layer, datatype in found}
    missing = [layer for layer, name in LAYERS.items() if name not in numbers]
    if missing:
        raise RulesError(f"the layer map {deck} lacks {', '.join(missing)}")
    return {layer: numbers[name] for layer, name in LAYERS.items()}


def load_cell(path, name=None):
    path = Path(path)
    if not path.is_file():
        raise RulesError(f"{path} does not exist")

    try:
        library = gdstk.read_gds(str(path), unit=1e-6)
    except (OSError, ValueError, RuntimeError) as error:
        raise RulesError(f"{path} is not a readable GDS file ({error})") from None
    if not library.cells:
        raise RulesError(f"{path} holds no cell")

    if name:
        cells = [cell for cell in library.cells if cell.name == name]
        if not cells:
            raise RulesError(f"{path} holds no cell named {name}")
        cell = cells[0]
    else:
        tops = library.top_level()
        if len(tops) != 1:
            names = ", ".join(sorted(top.name for top in tops))
            raise RulesError(f"{path} has {len(tops)} top cells ({names}), so name one")
        cell = tops[0]

    if not cell.get_polygons():
        raise RulesError(f"cell {cell.name} of {path} holds no shapes")
    return cell


def shapes(cell, layer):
    number, datatype = layer
    return cell.get_polygons(layer=number, datatype=datatype)


def merged(polygons):
    return gdstk.boolean(polygons, [], "or", precision=GRID)


# ------------------------------------------------------------------------------
# LU.b  N+ within reach of a substrate tie
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class LatchupFinding:
    area:     float      # um2 of N+ beyond reach
    box:      tuple      # corners of that area
    point:    tuple      # its farthest sampled point
    distance: float      # um from that point to the nearest tie

    def line(self):
        return (f"LU.b    N+ area of {self.area:.3f} um2 beyond {LU_B_REACH:g} um of a tie "
                f"at {place(self.box)}, farthest point {point(self.point)} "
                f"at {distance(self.distance)}")


class TieEdges:
    """Edges of the substrate ties, for distances from points outside them."""

    def __init__(self, ties):
        starts = [tie.points for tie in ties]
        ends = [np.roll(tie.points, -1, axis=0) for tie in ties]
        self.start = np.vstack(starts) if ties else np.empty((0, 2))
        self.end = np.vstack(ends) if ties else np.empty((0, 2))
        keep = np.any(self.start != self.end, axis=1)
        self.start, self.end = self.start[keep], self.end[keep]
        self.low = np.minimum(self.start, self.end)
        self.high = np.maximum(self.start, self.end)

    def distance(self, points, box):
        # search the ties around the shape first, then all ties for any point left
        # farther than the window, since a tie outside it cannot be nearer
        (left, bottom), (right, top) = box
        near = ((self.high[:, 0] >= left - TIE_WINDOW) & (self.low[:, 0] <= right + TIE_WINDOW)
                & (self.high[:, 1] >= bottom - TIE_WINDOW) & (self.low[:, 1] <= top + TIE_WINDOW))
        result = segment_distance(points, self.start[near], self.end[near])
        far = result > TIE_WINDOW
        if far.any():
            result[far] = segment_distance(points[far], self.start, self.end)
        return result


def segment_distance(points, start, end):
    result = np.full(len(points), np.inf)
    if len(start) == 0:
        return result

    span = end - start
    length2 = np.sum(span * span, axis=1)
    chunk = max(1, 2_000_000 // len(start))
    for first in range(0, len(points), chunk):
        block = points[first:first + chunk, None, :]
        along = np.clip(np.sum((block - start) * span, axis=2) / length2, 0.0, 1.0)
        nearest = start + along[..., None] * span
        result[first:first + chunk] = np.hypot(*np.moveaxis(block - nearest, 2, 0)).min(axis=1)
    return result


def sample_points(polygon):
    corners = polygon.points
    following = np.roll(corners, -1, axis=0)
    edges = [np.linspace(a, b, max(2, math.ceil(np.hypot(*(b - a)) / SAMPLE_STEP) + 1))
             for a, b in zip(corners, following)]

    (left, bottom), (right, top) = polygon.bounding_box()
    step = max(SAMPLE_STEP, math.sqrt((right - left) * (top - bottom) / SAMPLE_LIMIT))
    xs = np.arange(left + step / 2, right, step)
    ys = np.arange(bottom + step / 2, top, step)
    grid = np.stack(np.meshgrid(xs, ys), axis=-1).reshape(-1, 2)
    if len(grid):
        grid = grid[np.array(gdstk.inside(grid, [polygon]), dtype=bool)]
    return np.vstack(edges + [grid])


def farthest(polygon, ties):
    points = sample_points(polygon)
    reach = ties.distance(points, polygon.bounding_box())
    index = int(np.argmax(reach))
    return tuple(points[index]), float(reach[index])


def contacted(ties, contacts):
    boxes = np.array([contact.bounding_box() for contact in contacts]).reshape(-1, 2, 2)
    kept = []
    for tie in ties:
        (left, bottom), (right, top) = tie.bounding_box()
        near = np.flatnonzero((boxes[:, 1, 0] > left) & (boxes[:, 0, 0] < right)
                              & (boxes[:, 1, 1] > bottom) & (boxes[:, 0, 1] < top))
        if len(near) and gdstk.boolean(tie, [contacts[i] for i in near], "and", precision=GRID):
            kept.append(tie)
    return kept


def latchup(cell, layers):
    activ = shapes(cell, layers["Activ"])
    nwell = shapes(cell, layers["NWell"])
    contacts = shapes(cell, layers["Cont"])

    # N+ and ties outside NWell, as the kit's deck derives them
    nactiv = gdstk.boolean(activ, shapes(cell, layers["pSD"]) + shapes(cell, layers["nSD.block"]),
                           "not", precision=GRID)
    nplus = gdstk.boolean(nactiv, nwell, "not", precision=GRID)
    pactiv = gdstk.boolean(activ, shapes(cell, layers["pSD"]), "and", precision=GRID)
    ptap = gdstk.boolean(pactiv, nwell, "not", precision=GRID)
    ties = contacted(ptap, contacts)

    # coverage by the grown ties
    reach = gdstk.offset(ties, LU_B_REACH + REACH_SLACK, join="round",
                         tolerance=ARC_TOLERANCE, precision=GRID) if ties else []
    uncovered = gdstk.boolean(nplus, reach, "not", precision=GRID)

    # farthest points
    edges = TieEdges(ties)
    worst = max((farthest(shape, edges)[1] for shape in nplus), default=0.0)
    findings = [LatchupFinding(piece.area(), tuple(map(tuple, piece.bounding_box())),
                               *farthest(piece, edges))
                for piece in uncovered]
    findings.sort(key=lambda finding: (-finding.distance, finding.box))
    return findings, sum(finding.area for finding in findings), worst


# ------------------------------------------------------------------------------
# Manhattan boundary edges
# ------------------------------------------------------------------------------

@dataclass
class Edges:
    """Boundary segments along one axis, in grid units.

    Axis 0 holds horizontal edges (line is y, extent along x), axis 1 vertical
    ones. Side is +1 where the outside lies toward the larger line coordinate.
    """

    line: np.ndarray
    low:  np.ndarray
    high: np.ndarray
    side: np.ndarray

    @classmethod
    def of(cls, rows):
        table = np.array(rows, dtype=np.int64).reshape(-1, 4)
        return cls(*table.T)

    def rows(self):
        return zip(self.line, self.low, self.high, self.side)


def boundary(polygons, layer):
    pieces = ([], [])
    for polygon in polygons:
        corners = np.round(polygon.points / GRID).astype(np.int64)
        x, y = corners.T
        if np.sum(x * np.roll(y, -1) - np.roll(x, -1) * y) < 0:
            corners = corners[::-1]
        following = np.roll(corners, -1, axis=0)
        dx, dy = (following - corners).T

        slanted = (dx != 0) & (dy != 0)
        if slanted.any():
            corner = corners[np.argmax(slanted)] * GRID
            raise RulesError(f"{layer} has an edge that is not Manhattan at {point(corner)}")

        # counter-clockwise, so an edge drawn toward +x has the outside below it
        across = dy == 0
        pieces[0].append(np.column_stack([corners[across, 1],
                                          np.minimum(corners[across, 0], following[across, 0]),
                                          np.maximum(corners[across, 0], following[across, 0]),
                                          -np.sign(dx[across])]))
        along = dx == 0
        pieces[1].append(np.column_stack([corners[along, 0],
                                          np.minimum(corners[along, 1], following[along, 1]),
                                          np.maximum(corners[along, 1], following[along, 1]),
                                          np.sign(dy[along])]))
    return tuple(net_edges(np.vstack(axis) if axis else np.empty((0, 4), np.int64))
                 for axis in pieces)


def net_edges(table):
    # gdstk joins a hole to its outline by a cut drawn out and back, so edges on
    # one line are summed by side and the cut's two halves cancel
    table = table[table[:, 1] < table[:, 2]]
    table = table[np.argsort(table[:, 0], kind="stable")]
    rows = []
    for group in np.split(table, np.flatnonzero(np.diff(table[:, 0])) + 1):
        if len(group):
            rows += [(group[0, 0], *run) for run in net_runs(group[:, 1], group[:, 2], group[:, 3])]
    return Edges.of(rows)


def net_runs(low, high, side):
    coords = np.concatenate([low, high])
    weights = np.concatenate([side, -side])
    order = np.argsort(coords, kind="stable")
    coords, weights = coords[order], weights[order]
    stops, first = np.unique(coords, return_index=True)
    totals = np.cumsum(np.add.reduceat(weights, first))

    runs = []
    for start, stop, total in zip(stops[:-1], stops[1:], totals[:-1]):
        if total == 0:
            continue
        if runs and runs[-1][1] == start and runs[-1][2] == np.sign(total):
            runs[-1][1] = stop
        else:
            runs.append([start, stop, np.sign(total)])
    return runs


def shared(wide, metal):
    """Parts of the wide boundary that are also metal boundary."""
    outline = {}
    for line, low, high, side in metal.rows():
        outline.setdefault((line, side), []).append((low, high))

    rows = []
    for line, low, high, side in wide.rows():
        for start, stop in outline.get((line, side), ()):
            if min(high, stop) > max(low, start):
                rows.append((line, max(low, start), min(high, stop), side))
    return Edges.of(rows)


# ------------------------------------------------------------------------------
# Wide-metal spacing
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class SpacingFinding:
    rule:  WideRule
    space: float         # um between the facing edges
    run:   float         # um of parallel run beside the wide part
    box:   tuple         # corners of the gap

    def line(self):
        return (f"{self.rule.name:<7} space {self.space:.3f} um < {self.rule.space:g} um "
                f"beside a line wider than {self.rule.width:g} um over a run of "
                f"{self.run:.3f} um, gap {place(self.box)}")


def opening(metal, width):
    inner = gdstk.offset(metal, -width / 2, join="miter", precision=GRID)
    return gdstk.offset(inner, width / 2, join="miter", precision=GRID) if inner else []


def gap_box(axis, line, other, start, stop):
    across = sorted((line, other))
    corners = ((start, across[0]), (stop, across[1])) if axis == 0 else \
              ((across[0], start), (across[1], stop))
    return tuple(tuple(round(value * GRID, 4) for value in corner) for corner in corners)


def spacing(wide, metal, rule):
    least_run = round(rule.run / GRID)
    least_space = round(rule.space / GRID)
    findings = {}
    nearest = math.inf

    for axis in (0, 1):
        facing = metal[axis]
        for line, low, high, side in wide[axis].rows():
            gap = side * (facing.line - line)
            run = np.minimum(facing.high, high) - np.maximum(facing.low, low)
            beside = (facing.side == -side) & (gap > 0) & (run > least_run)
            if not beside.any():
                continue
            nearest = min(nearest, int(gap[beside].min()))

            for index in np.flatnonzero(beside & (gap < least_space)):
                start = max(low, facing.low[index])
                stop = min(high, facing.high[index])
                box = gap_box(axis, line, facing.line[index], start, stop)
                findings[box] = SpacingFinding(rule, gap[index] * GRID, run[index] * GRID, box)

    return list(findings.values()), nearest * GRID - rule.space


def wide_metal(cell, layers):
    findings = []
    margins = []
    for layer in dict.fromkeys(rule.layer for rule in WIDE_RULES):
        metal = merged(shapes(cell, layers[layer]))
        edges = boundary(metal, layer)
        for rule in (rule for rule in WIDE_RULES if rule.layer == layer):
            wide = boundary(opening(metal, rule.width), layer)
            beside = tuple(shared(wide[axis], edges[axis]) for axis in (0, 1))
            found, margin = spacing(beside, edges, rule)
            findings += sorted(found, key=lambda finding: (finding.space, finding.box))
            margins.append(margin)
    return findings, min(margins, default=math.inf)


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def number(value):
    if math.isinf(value):
        return "inf" if value > 0 else "-inf"
    text = f"{value:.3f}".rstrip("0").rstrip(".")
    return "0" if text == "-0" else text


def point(xy):
    return f"({xy[0]:.3f}, {xy[1]:.3f})"


def place(box):
    return f"{point(box[0])} to {point(box[1])}"


def distance(value):
    return "no tie" if math.isinf(value) else f"{value:.3f} um"


def check(path, cell_name=None, pdk_root=None):
    """Measure both rules, returning the summary lines and the violations."""
    layers = kit_layers(pdk_root)
    cell = load_cell(path, cell_name)

    latchup_findings, uncovered, worst_reach = latchup(cell, layers)
    spacing_findings, worst_margin = wide_metal(cell, layers)

    summary = [
        ("lub_uncovered_um2", uncovered),
        ("lub_worst_distance_um", worst_reach),
        ("wide_metal_violations", len(spacing_findings)),
        ("wide_metal_worst_margin_um", worst_margin),
    ]
    return summary, latchup_findings + spacing_findings


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) not in (1, 2):
        print("usage: python3 -m kemram.rules FILE.gds [CELL]", file=sys.stderr)
        return 2

    try:
        summary, findings = check(*argv)
    except RulesError as error:
        print(f"rules: error: {error}", file=sys.stderr)
        return 2

    for name, value in summary:
        print(f"{name} = {number(value)}")
    for finding in findings:
        print(f"violation {finding.line()}")
    return 1 if findings else 0


if __name__ == "__main__":
    sys.exit(main())
