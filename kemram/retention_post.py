# ==============================================================================
# retention_post.py  -  retention supply from the retention run
# ==============================================================================
"""Print the lowest supply at which the cell of benches/retention.sp still
holds its data.

Run as ``python3 -m kemram.retention_post [FOLDER]``; without a folder it
reads $SIGNOFF_DIR, or else the current folder. The figure is the lowest
supply of the unbroken run of bistable steps that starts at the top of the
grid, so a cell that loses its data and seems to regain it lower down is
judged at the upper loss.
"""

import os
import sys

from kemram.snm import (NotBistableError, SnmError, column, lobe_squares,
                        read_wrdata, supply_of)

CURVE1   = "hold_curve1.txt"
CURVE2   = "hold_curve2.txt"
MAX_GRID = 0.010 + 1e-6     # V, coarsest supply step that gives 10 mV resolution


def hold_margins(folder):
    """(supply, hold SNM) for every supply step, the SNM 0 where not bistable."""
    path1, path2 = os.path.join(folder, CURVE1), os.path.join(folder, CURVE2)
    blocks1, blocks2 = read_wrdata(path1), read_wrdata(path2)
    if len(blocks1) != len(blocks2):
        raise SnmError(f"{len(blocks1)} sweeps of curve 1 against {len(blocks2)} of curve 2")

    result = []
    for block1, block2 in zip(blocks1, blocks2):
        supply = supply_of(block1, path1)
        if abs(supply - supply_of(block2, path2)) > 1e-6:
            raise SnmError("the two files step through different supplies")
        try:
            margin = lobe_squares(column(block1, "v(xcell.q)", path1),
                                  column(block1, "v(xcell.qb)", path1),
                                  column(block2, "v(xcell.qb)", path2),
                                  column(block2, "v(xcell.q)", path2),
                                  supply).snm
        except NotBistableError:
            margin = 0.0
        result.append((supply, margin))
    return result


def retention_supply(margins):
    """Lowest supply of the unbroken bistable run from the top of the grid."""
    steps = sorted(margins, reverse=True)
    if len(steps) < 2:
        raise SnmError("fewer than two supply steps")
    for (upper, _), (lower, _) in zip(steps[:-1], steps[1:]):
        if upper - lower > MAX_GRID or upper - lower <= 0:
            raise SnmError(f"supply step from {upper:.4g} V to {lower:.4g} V "
                           "is not a 10 mV grid")
    if steps[0][1] <= 0:
        raise SnmError(f"the cell holds no data even at {steps[0][0]:.3f} V")

    lowest = steps[0][0]
    for supply, margin in steps[1:]:
        if margin <= 0:
            break
        lowest = supply
    if lowest == steps[-1][0]:
        raise SnmError(f"the cell still holds at {lowest:.3f} V, the foot of the grid")
    return lowest


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        supply = retention_supply(hold_margins(folder))
    except SnmError as error:
        sys.stderr.write(f"retention_post: {error}\n")
        return 1
    print(f"v_retention_mv = {supply * 1e3:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
