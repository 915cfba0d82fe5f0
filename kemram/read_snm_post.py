# ==============================================================================
# read_snm_post.py  -  read SNM figures from the read_snm run
# ==============================================================================
"""Print the read noise margin of the butterfly that benches/read_snm.sp wrote.

Run as ``python3 -m kemram.read_snm_post [FOLDER]``; without a folder it
reads $SIGNOFF_DIR, or else the current folder.
"""

import os
import sys

from kemram.snm import SnmError, column, lobe_squares, read_wrdata, supply_of

CURVE1 = "snm_curve1.txt"
CURVE2 = "snm_curve2.txt"


def load(path, swept, response):
    blocks = read_wrdata(path)
    if len(blocks) != 1:
        raise SnmError(f"{path}: {len(blocks)} sweeps, expected one")
    block = blocks[0]
    return column(block, swept, path), column(block, response, path), supply_of(block, path)


def butterfly(folder):
    sweep1, response1, vdd1 = load(os.path.join(folder, CURVE1), "v(xcell.q)", "v(xcell.qb)")
    sweep2, response2, vdd2 = load(os.path.join(folder, CURVE2), "v(xcell.qb)", "v(xcell.q)")
    if abs(vdd1 - vdd2) > 1e-6:
        raise SnmError(f"the curves were swept at {vdd1} V and {vdd2} V")
    return lobe_squares(sweep1, response1, sweep2, response2, vdd1)


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        margin = butterfly(folder)
    except SnmError as error:
        sys.stderr.write(f"read_snm_post: {error}\n")
        return 1
    print(f"snm_mv = {margin.snm * 1e3:.2f}")
    print(f"snm_lobe1_mv = {margin.lobe1 * 1e3:.2f}")
    print(f"snm_lobe2_mv = {margin.lobe2 * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
