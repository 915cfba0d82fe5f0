# ==============================================================================
# test_access_measures.py  -  read_access figures on known waveforms
# ==============================================================================
"""The control lines of read_access run in ngspice on PWL stand-ins for clk_i,
dout7, the data lines and se, whose delays and splits are known."""

import re
import shutil

import pytest

import spice_run

from kemram import benches

VDD = 1.2
CLOCK_HALF_NS = 0.05  # clk_i crosses vdd/2 half way up its 0.1 ns ramp

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is needed")


def ramp(points):
    return " ".join(f"{time:.4f}n {value:g}" for time, value in points)


def deck(delays_ns, splits_v, dout_moves=True):
    cycles = benches.read_access_cycles()
    reads = [index for index, cycle in enumerate(cycles) if cycle.kind == "read"][:2]
    clock, dout, data_line, strobe = [(0, 0)], [(0, 0)], [(0, VDD)], [(0, 0)]
    level = 0.0
    for index, delay, split in zip(reads, delays_ns, splits_v):
        edge = benches.edge(index)
        clock += [(edge, 0), (edge + 0.1, VDD), (edge + 5, VDD), (edge + 5.1, 0)]
        strobe += [(edge + 1.45, 0), (edge + 1.55, VDD), (edge + 5, VDD), (edge + 5.1, 0)]
        data_line += [(edge + 1.0, VDD), (edge + 1.5, VDD - split), (edge + 5, VDD - split), (edge + 5.5, VDD)]
        target = 0.0 if cycles[index].data & 0x80 == 0 else VDD
        if dout_moves:
            dout += [(edge + delay - 0.05, level), (edge + delay + 0.05, target)]
        level = target
    stop = benches.stop_ns(cycles)
    lines = ["access measure test", ".param vdd=1.2", ".csparam half={vdd/2}",
             f"Vclk clk_i 0 pwl({ramp(clock)})", f"Vdout dout7 0 pwl({ramp(dout)})",
             f"Vdl xdut.xarray.xs7.dl 0 pwl({ramp(data_line)})", "Vdlb xdut.xarray.xs7.dlb 0 {vdd}",
             f"Vse xdut.se 0 pwl({ramp(strobe)})", ".control", f"tran 0.01n {stop:g}n 0 0.05n"]
    lines += benches.access_measures(cycles) + ["print t_access_ns", "print bl_diff_mv", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run(tmp_path, text):
    return spice_run.run(tmp_path, text, ("t_access_ns", "bl_diff_mv"))


@pytest.mark.parametrize("delays, splits", [((2.0, 2.6), (0.15, 0.09)), ((2.6, 2.0), (0.09, 0.15))])
def test_worse_read_in_either_order(tmp_path, delays, splits):
    values, _ = run(tmp_path, deck(delays, splits))
    assert values["t_access_ns"] == pytest.approx(2.6 - CLOCK_HALF_NS, abs=0.01)
    assert values["bl_diff_mv"] == pytest.approx(90, abs=1)


def test_dout_that_never_moves_fails_its_measure(tmp_path):
    _, output = run(tmp_path, deck((2.0, 2.6), (0.15, 0.09), dout_moves=False))
    assert re.search(r"(?i)meas.*t_read0.*failed|t_read0\s*=\s*failed|no such vector t_read0", output)
