# ==============================================================================
# macro_post.py  -  figures of the whole-macro benches from their waveforms
# ==============================================================================
"""Read the waveform file that a whole-macro bench wrote and print its figures.

Run as `python3 -m kemram.macro_post BENCH [FOLDER]`, where BENCH is macro_rw,
rw_power or read_access and FOLDER holds BENCH.txt (default $SIGNOFF_DIR). The
cycle schedule is taken from kemram.benches, the generator of the decks.
"""

import os
import sys
from pathlib import Path

import numpy as np

from kemram import benches

EDGE_WINDOW_NS = 1.0
SAMPLE_BEFORE_EDGE_NS = 0.5


class WaveformError(ValueError):
    """The waveform file is missing, cut short or unreadable."""


# ------------------------------------------------------------------------------
# Waveforms
# ------------------------------------------------------------------------------

class Waveforms:
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""

    def __init__(self, path, stop_ns=None):
        path = Path(path)
        if not path.is_file():
            raise WaveformError(f"{path}: no waveform file")
        with path.open() as stream:
            names = stream.readline().split()
            try:
                values = np.loadtxt(stream, ndmin=2)
            except ValueError as error:
                raise WaveformError(f"{path}: unreadable ({error})") from None
        if len(names) < 2 or values.shape[0] < 2 or values.shape[1] != len(names):
            raise WaveformError(f"{path}: expected a header and rows of {len(names)} numbers")
        if not np.all(np.isfinite(values)):
            raise WaveformError(f"{path}: holds values that are not numbers")
        self.time_ns = values[:, 0] * 1e9
        if np.any(np.diff(self.time_ns) <= 0):
            raise WaveformError(f"{path}: time does not increase")
        if stop_ns is not None and self.time_ns[-1] < stop_ns * 0.999:
            raise WaveformError(f"{path}: ends at {self.time_ns[-1]:.1f} ns, before {stop_ns:.1f} ns")
        self.columns = {name.lower(): values[:, index] for index, name in enumerate(names) if index}
        self.vdd = float(np.median(self["v(vdd)"]))

    def __getitem__(self, name):
        try:
            return self.columns[name.lower()]
        except KeyError:
            raise WaveformError(f"no column {name}") from None

    def at(self, name, time_ns):
        return float(np.interp(time_ns, self.time_ns, self[name]))

    def window(self, name, start_ns, stop_ns):
        """The samples inside the window, with both ends interpolated."""
        inside = (self.time_ns > start_ns) & (self.time_ns < stop_ns)
        return np.concatenate(([self.at(name, start_ns)], self[name][inside], [self.at(name, stop_ns)]))


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def bits_correct(waves, cycles, only=None):
    """Correct dout bits, sampled just before the edge that ends each read cycle."""
    correct = 0
    for index, cycle in enumerate(cycles):
        if cycle.kind != "read" or (only is not None and index not in only):
            continue
        sample = benches.edge(index + 1) - SAMPLE_BEFORE_EDGE_NS
        for bit in range(benches.BITS):
            seen = waves.at(f"v(dout{bit})", sample) > waves.vdd / 2
            correct += seen == bool((cycle.data >> bit) & 1)
    return correct


def highest_unselected_wordline(waves, cycles):
    """Highest word line, as a share of vdd, in a cycle whose row it is not.

    Each cycle is watched from 1 ns before its rising edge until its selected
    word line has closed, and within 1 ns of its falling edge. An idle cycle
    has no selected line and is watched within 1 ns of both edges. A cycle
    whose word line never opens or never closes fails.
    """
    highest = 0.0
    for index, cycle in enumerate(cycles):
        rising = benches.edge(index)
        falling = rising + benches.PERIOD_NS / 2
        windows = [(falling - EDGE_WINDOW_NS, falling + EDGE_WINDOW_NS)]
        if cycle.kind == "idle":
            windows.append((rising - EDGE_WINDOW_NS, rising + EDGE_WINDOW_NS))
        else:
            opened, closed = word_line_pulse(waves, cycle.row, rising, rising + benches.PERIOD_NS, index)
            windows.append((rising - EDGE_WINDOW_NS, max(closed, rising + EDGE_WINDOW_NS)))
        for row in range(benches.ROWS):
            if cycle.kind != "idle" and row == cycle.row:
                continue
            for start, stop in windows:
                peak = waves.window(f"v(xdut.wl{row})", start, stop).max()
                highest = max(highest, peak / waves.vdd)
    return highest


def crossing(waves, name, start_ns, stop_ns, rising):
    """First time in the window at which a line crosses vdd/2 in the given direction, or None."""
    inside = np.flatnonzero((waves.time_ns >= start_ns) & (waves.time_ns <= stop_ns))
    line = waves[name]
    beyond = inside[(line[inside] > waves.vdd / 2) == rising]
    beyond = beyond[beyond > 0]
    if not len(beyond):
        return None
    after = beyond[0]
    before = after - 1
    fraction = (waves.vdd / 2 - line[before]) / (line[after] - line[before])
    return waves.time_ns[before] + fraction * (waves.time_ns[after] - waves.time_ns[before])


def word_line_opens(waves, row, start_ns, stop_ns):
    """First time after start_ns at which the word line crosses vdd/2, or None."""
    return crossing(waves, f"v(xdut.wl{row})", start_ns, stop_ns, rising=True)


def word_line_pulse(waves, row, start_ns, stop_ns, index):
    """Times at which the word line opens and closes again, both at vdd/2."""
    opened = word_line_opens(waves, row, start_ns, stop_ns)
    if opened is None:
        raise WaveformError(f"the word line of row {row} never opened in cycle {index}")
    closed = crossing(waves, f"v(xdut.wl{row})", opened, stop_ns, rising=False)
    if closed is None:
        raise WaveformError(f"the word line of row {row} never closed in cycle {index}")
    return opened, closed


def half_selected(column):
    """The two bit lines of a slice that the column select leaves out."""
    return ("obl", "oblb") if column == 1 else ("bl", "blb")


def lowest_half_selected_bitline(waves, cycles):
    """Largest drop below vdd of a half-selected bit line between the edge and its word line at vdd/2.

    A cycle whose word line never opens fails, because the figure would then say nothing.
    """
    drop = 0.0
    for index, cycle in enumerate(cycles):
        if cycle.kind == "idle":
            continue
        start = benches.edge(index)
        opened = word_line_opens(waves, cycle.row, start, start + benches.PERIOD_NS / 2)
        if opened is None:
            raise WaveformError(f"the word line of row {cycle.row} never opened in cycle {index}")
        for bit in range(benches.BITS):
            for line in half_selected(cycle.column):
                lowest = waves.window(f"v(xdut.xarray.xs{bit}.{line})", start, opened).min()
                drop = max(drop, waves.vdd - lowest)
    return drop


# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------

def figures(bench, folder):
    cycles = {"macro_rw": benches.macro_rw_cycles, "rw_power": benches.rw_power_cycles,
              "read_access": benches.read_access_cycles}[bench]()
    waves = Waveforms(Path(folder) / f"{bench}.txt", benches.stop_ns(cycles))
    if bench == "macro_rw":
        return {"bits_correct": bits_correct(waves, cycles),
                "wl_unselected_pct": 100 * highest_unselected_wordline(waves, cycles),
                "bl_half_drop_mv": 1000 * lowest_half_selected_bitline(waves, cycles)}
    if bench == "rw_power":
        return {"bits_correct": bits_correct(waves, cycles)}
    last_read = max(index for index, cycle in enumerate(cycles) if cycle.kind == "read")
    return {"reset_neighbour_bits": bits_correct(waves, cycles, only={last_read})}


def main(argv):
    if not argv or argv[0] not in ("macro_rw", "rw_power", "read_access"):
        print("usage: python3 -m kemram.macro_post macro_rw|rw_power|read_access [FOLDER]", file=sys.stderr)
        return 2
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        values = figures(argv[0], folder)
    except WaveformError as error:
        print(f"macro_post: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
