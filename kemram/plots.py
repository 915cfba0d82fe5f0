# ==============================================================================
# plots.py  -  datasheet plots from sign-off run folders
# ==============================================================================
"""Draw the datasheet's plots from the files that the benches left in a run.

Run as `python3 -m kemram.plots RUN_FOLDER [OUT_FOLDER]` after `signoff run`,
with RUN_FOLDER the spec folder of the run (build/signoff/kemram/spec), or as
`python3 -m kemram.plots offset OUT_FOLDER... PNG` after the offset sweeps.
"""

import re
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


# ------------------------------------------------------------------------------
# Offset histogram
# ------------------------------------------------------------------------------

OFFSET = re.compile(r"^\s*offset_mv\s*=\s*(\S+)\s*$", re.MULTILINE)
SAMPLE_FOLDER = re.compile(r"^(\w+?)_sample_(\d+)$")


def offset_samples(out):
    """offset_mv of every sample of a `signoff sim` out folder, by corner, in sample order."""
    corners = {}
    for folder in sorted(Path(out, "spec", "sa_offset").iterdir()):
        match = SAMPLE_FOLDER.match(folder.name)
        if not match:
            continue
        log = folder / "run.log"
        found = OFFSET.findall(log.read_text(errors="replace")) if log.is_file() else []
        if len(found) != 1:
            raise ValueError(f"{log}: expected one offset_mv, found {len(found)}")
        corners.setdefault(match.group(1), []).append((int(match.group(2)), float(found[0])))
    if not corners:
        raise ValueError(f"{out}: no sa_offset samples")
    return {corner: np.array([value for _, value in sorted(pairs)]) for corner, pairs in corners.items()}


def offset_histogram(outs, path):
    """Offset of every sample, one histogram per corner, with mean and sigma in the legend."""
    corners = {}
    for out in outs:
        corners.update(offset_samples(out))
    figure, axis = plt.subplots(figsize=(6, 3.6), constrained_layout=True)
    every = np.concatenate(list(corners.values()))
    edges = np.arange(np.floor(every.min()) - 1, np.ceil(every.max()) + 1.5, 1.0)
    for corner, values in sorted(corners.items(), key=lambda item: -len(item[1])):
        axis.hist(values, bins=edges, histtype="step", linewidth=1.4,
                  label=f"{corner}: {len(values)} samples, mean {values.mean():.2f} mV, "
                        f"sigma {values.std(ddof=1):.2f} mV")
    axis.set_title("sense amplifier input offset, schematic under mismatch", fontsize=9)
    axis.set_xlabel("offset (mV)")
    axis.set_ylabel("samples")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7)
    figure.savefig(path, dpi=90)
    plt.close(figure)
    return corners


def main(argv):
    if argv and argv[0] == "offset":
        if len(argv) < 3:
            print("usage: python3 -m kemram.plots offset OUT_FOLDER... PNG", file=sys.stderr)
            return 2
        for corner, values in offset_histogram(argv[1:-1], argv[-1]).items():
            print(f"{corner}: {len(values)} samples, mean {values.mean():.3f} mV, sigma {values.std(ddof=1):.3f} mV")
        return 0
    run = argv[0] if argv else "build/signoff/kemram/spec"
    out = argv[1] if len(argv) > 1 else "doc"
    column_read(run, out)
    butterfly(run, out)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
