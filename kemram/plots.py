# ==============================================================================
# plots.py  -  datasheet plots from sign-off run folders
# ==============================================================================
"""Draw the datasheet's plots from the files that the benches left in a run.

Run as `python3 -m kemram.plots RUN_FOLDER [OUT_FOLDER]` after `signoff run`,
with RUN_FOLDER the spec folder of the run (build/signoff/kemram/spec), as
`python3 -m kemram.plots offset OUT_FOLDER... PNG` after the offset sweeps, or as
`python3 -m kemram.plots access PNG OUT_FOLDER LABEL [OUT_FOLDER LABEL]...` over
the read_access runs of sign-off and crossing sweeps. OUT_FOLDER holds spec/.
"""

import math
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


def footnote(figure, source):
    """Name the run that made a plot at its foot."""
    if not source:
        raise ValueError("a plot must name the run that made it")
    figure.text(0.01, 0.005, f"run: {source}", fontsize=6, ha="left", va="bottom")


def column_read(run, out, source):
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
    footnote(figure, source)
    figure.savefig(Path(out, "column_read.png"), dpi=90)
    plt.close(figure)


def butterfly(run, out, source, folder="ss_cold_temp_125_vdd_1.08_sample_1"):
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
    footnote(figure, source)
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


def offset_histogram(outs, path, source):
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
    footnote(figure, source)
    figure.savefig(path, dpi=90)
    plt.close(figure)
    return corners


# ------------------------------------------------------------------------------
# Read access over corners
# ------------------------------------------------------------------------------

ACCESS_LINE  = re.compile(r"^\s*t_access_ns\b(.*)$", re.MULTILINE)
ACCESS_VALUE = re.compile(r"^\s*=\s*(\S+)\s*$")
RUN_HEADER   = re.compile(r"^\*\s*run at (\w+), (\S+) V, (\S+) C\b")

PROCESS_MARKERS = {"tt": "o", "ss": "v", "ff": "^", "sf": "s", "fs": "D"}
SUPPLY_COLOURS  = {1.08: "tab:red", 1.2: "tab:blue", 1.32: "tab:green"}
RUN_FILLS       = (("full", "filled"), ("none", "open"))
ACCESS_LIMIT_NS = 4.5


def access_time(log):
    """t_access_ns from one read_access run.log, a positive number printed exactly once."""
    found = ACCESS_LINE.findall(Path(log).read_text(errors="replace"))
    if len(found) != 1:
        raise ValueError(f"{log}: expected one t_access_ns line, found {len(found)}")
    match = ACCESS_VALUE.match(found[0])
    try:
        value = float(match.group(1)) if match else math.nan
    except ValueError:
        value = math.nan
    if not math.isfinite(value) or value <= 0:
        raise ValueError(f"{log}: t_access_ns line is garbled: t_access_ns{found[0]}")
    return value


def run_conditions(deck):
    """Process, supply in V and temperature in C from the title line of a run.sp."""
    with open(deck, errors="replace") as stream:
        title = stream.readline()
    match = RUN_HEADER.match(title)
    if not match:
        raise ValueError(f"{deck}: title line names no process, supply and temperature: {title.strip()}")
    return match.group(1), float(match.group(2)), float(match.group(3))


def access_points(out):
    """(corner, process, supply, temperature, t_access_ns) of each read_access run in an out folder."""
    points = []
    for folder in sorted(Path(out, "spec", "read_access").iterdir()):
        if not folder.is_dir():
            continue
        process, supply, temperature = run_conditions(folder / "run.sp")
        points.append((folder.name, process, supply, temperature, access_time(folder / "run.log")))
    if not points:
        raise ValueError(f"{out}: no read_access runs")
    return points


def access_corners(runs, path):
    """Clock-to-dout access against temperature; marker by process, colour by supply, fill by run."""
    if len(runs) > len(RUN_FILLS):
        raise ValueError(f"at most {len(RUN_FILLS)} runs fit one plot, got {len(runs)}")
    figure, axis = plt.subplots(figsize=(7.8, 5.0))
    footnote = []
    for (out, label), (fill, fill_name) in zip(runs, RUN_FILLS):
        for corner, process, supply, temperature, access_ns in access_points(out):
            axis.plot(temperature, access_ns, marker=PROCESS_MARKERS.get(process, "x"), markersize=8,
                      linestyle="none", color=SUPPLY_COLOURS.get(round(supply, 2), "tab:gray"),
                      fillstyle=fill)
            axis.annotate(corner, (temperature, access_ns), xytext=(7, -3), textcoords="offset points",
                          fontsize=7)
        footnote.append(f"{fill_name}: {label}")
    axis.axhline(ACCESS_LIMIT_NS, color="black", linestyle="--", linewidth=1.0)
    axis.annotate(f"limit {ACCESS_LIMIT_NS} ns", (1.0, ACCESS_LIMIT_NS), xycoords=("axes fraction", "data"),
                  xytext=(-4, 4), textcoords="offset points", ha="right", fontsize=7)

    # legends
    processes = [plt.Line2D([], [], marker=marker, linestyle="none", color="dimgray", label=process)
                 for process, marker in PROCESS_MARKERS.items()]
    supplies = [plt.Line2D([], [], marker="o", linestyle="none", color=colour, label=f"{supply:.2f} V")
                for supply, colour in SUPPLY_COLOURS.items()]
    first = axis.legend(handles=processes, title="process", fontsize=7, title_fontsize=7, ncols=5,
                        loc="lower left")
    axis.add_artist(first)
    axis.legend(handles=supplies, title="supply", fontsize=7, title_fontsize=7, ncols=3, loc="lower right")

    axis.set_title("read_access, clock to dout, extracted column core", fontsize=9)
    axis.set_xlabel("temperature (°C)")
    axis.set_ylabel("access time (ns)")
    axis.set_xlim(-60, 160)
    axis.set_ylim(0, 5.0)
    axis.grid(alpha=0.3)
    figure.text(0.01, 0.01, "\n".join(footnote), fontsize=7, ha="left", va="bottom")
    figure.subplots_adjust(left=0.08, right=0.98, top=0.94, bottom=0.13 + 0.03 * len(footnote))
    figure.savefig(path, dpi=90)
    plt.close(figure)


def main(argv):
    source = None
    if "--run" in argv:
        at = argv.index("--run")
        if at + 1 >= len(argv):
            print("--run needs the name of the run", file=sys.stderr)
            return 2
        source = argv[at + 1]
        argv = argv[:at] + argv[at + 2:]
    if argv and argv[0] == "offset":
        if len(argv) < 3:
            print("usage: python3 -m kemram.plots offset OUT_FOLDER... PNG", file=sys.stderr)
            return 2
        for corner, values in offset_histogram(argv[1:-1], argv[-1], source).items():
            print(f"{corner}: {len(values)} samples, mean {values.mean():.3f} mV, sigma {values.std(ddof=1):.3f} mV")
        return 0
    if argv and argv[0] == "access":
        if len(argv) < 4 or len(argv) % 2:
            print("usage: python3 -m kemram.plots access PNG OUT_FOLDER LABEL [OUT_FOLDER LABEL]...",
                  file=sys.stderr)
            return 2
        runs = list(zip(argv[2::2], argv[3::2]))
        access_corners(runs, argv[1])
        for out, label in runs:
            for corner, process, supply, temperature, access_ns in access_points(out):
                print(f"{label}: {corner} ({process}, {supply} V, {temperature:g} C) {access_ns:.3f} ns")
        return 0
    run = argv[0] if argv else "build/signoff/kemram/spec"
    out = argv[1] if len(argv) > 1 else "doc"
    column_read(run, out, source)
    butterfly(run, out, source)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
