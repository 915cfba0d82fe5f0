# ==============================================================================
# plots.py  -  datasheet plots from sign-off run folders
# ==============================================================================
"""Draw the datasheet's plots from the files that the benches left in a run.

Run as `python3 -m kemram.plots RUN_FOLDER [OUT_FOLDER]` after `signoff run`,
with RUN_FOLDER the spec folder of the run (build/signoff/kemram/spec).
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from kemram import read_snm_post  # noqa: E402


def columns(path):
    with open(path) as stream:
        names = [name.lower() for name in stream.readline().split()]
        values = np.loadtxt(stream, ndmin=2)
    return {name: values[:, index] for index, name in enumerate(names)}


def column_read(run, out):
    """The second and fourth cycles of column_read at tt: reading 0 and 1 through the sense amplifier."""
    waves = columns(Path(run, "column_read", "tt", "column_read.txt"))
    time = waves["time"] * 1e9
    figure, axes = plt.subplots(2, 2, figsize=(8, 4.6), sharex="col", constrained_layout=True)
    for column, (start, label) in enumerate(((12.5, "read 0"), (32.5, "read 1"))):
        window = (time > start) & (time < start + 2.0)
        top, bottom = axes[0, column], axes[1, column]
        for name, text in (("v(wl5)", "wl"), ("v(se)", "se"), ("v(dout)", "dout")):
            top.plot(time[window], waves[name][window], label=text)
        for name, text in (("v(dl)", "dl"), ("v(dlb)", "dlb"), ("v(sa)", "sa"), ("v(sab)", "sab")):
            bottom.plot(time[window], waves[name][window], label=text)
        top.set_title(f"column_read, tt, schematic: {label}")
        bottom.set_xlabel("time (ns)")
        for axis in (top, bottom):
            axis.set_ylabel("V")
            axis.grid(alpha=0.3)
            axis.legend(fontsize=7, loc="lower left")
    figure.savefig(Path(out, "column_read.png"), dpi=90)
    plt.close(figure)


def butterfly(run, out, folder="ss_cold_temp_125_vdd_1.08_sample_1"):
    """The read butterfly of one mismatch sample at ss, 1.08 V, 125 C, with both lobes' squares."""
    place = Path(run, "read_snm", folder)
    q_swept, qb_response, _ = read_snm_post.load(place / read_snm_post.CURVE1, "v(xcell.q)", "v(xcell.qb)")
    qb_swept, q_response, _ = read_snm_post.load(place / read_snm_post.CURVE2, "v(xcell.qb)", "v(xcell.q)")
    figure, axis = plt.subplots(figsize=(4.6, 4.6), constrained_layout=True)
    axis.plot(q_swept, qb_response, label="qb against q")
    axis.plot(q_response, qb_swept, label="q against qb")
    result = read_snm_post.butterfly(place)
    axis.set_title(f"read butterfly, ss 1.08 V 125 C, sample 1\nlobes {result.lobe1 * 1e3:.0f} and "
                   f"{result.lobe2 * 1e3:.0f} mV (schematic)", fontsize=9)
    axis.set_xlabel("v(q) (V)")
    axis.set_ylabel("v(qb) (V)")
    axis.set_aspect("equal")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8)
    figure.savefig(Path(out, "read_butterfly.png"), dpi=90)
    plt.close(figure)


def main(argv):
    run = argv[0] if argv else "build/signoff/kemram/spec"
    out = argv[1] if len(argv) > 1 else "doc"
    column_read(run, out)
    butterfly(run, out)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
