# ==============================================================================
# test_row_path_measures.py  -  row_path figures on known word lines
# ==============================================================================
"""The control lines of row_path run in ngspice on PWL stand-ins for the sixteen
word lines, whose openings and peaks are known."""

import shutil

import pytest

import spice_run

from kemram import benches

VDD = 1.2

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is needed")


def ramp(points):
    return " ".join(f"{time:.4f}n {value:g}" for time, value in points)


def pulse(start, peak):
    """A line that rises to peak 1.3 ns after the edge and closes after the falling edge."""
    return [(start + 1.2, 0), (start + 1.4, peak), (start + 5.5, peak), (start + 5.7, 0)]


def deck(openings, missing=()):
    """openings maps (address, row) to the line's peak in that address's cycle."""
    lines = ["row path measure test", ".param vdd=1.2", ".csparam supply={vdd}"]
    for row in range(benches.ROWS):
        if row in missing:
            continue
        points = [(0, 0)]
        for address in range(benches.ROWS):
            if (address, row) in openings:
                points += pulse(benches.row_edge(address), openings[address, row])
        lines.append(f"Vwl{row} wl{row} 0 pwl({ramp(points)})")
    lines += [".control", f"tran 0.05n {benches.row_stop_ns():g}n 0 0.1n"]
    lines += benches.row_path_measures() + [".endc", ".end"]
    return "\n".join(lines) + "\n"


def correct(**changes):
    openings = {(address, address): VDD for address in range(benches.ROWS)}
    openings.update(changes.get("extra", {}))
    for key in changes.get("drop", ()):
        del openings[key]
    return openings


def run(tmp_path, text):
    return spice_run.run(tmp_path, text, ("rows_single", "wl_other_pct"))


def test_every_address_opens_its_own_line(tmp_path):
    values, _ = run(tmp_path, deck(correct(extra={(6, 2): 0.06})))
    assert values["rows_single"] == 16
    assert values["wl_other_pct"] == pytest.approx(5.0, abs=0.01)


def test_address_that_opens_two_lines(tmp_path):
    values, output = run(tmp_path, deck(correct(extra={(5, 1): VDD})))
    assert values["rows_single"] == 15
    assert values["wl_other_pct"] == pytest.approx(100, abs=0.01)
    assert "address 5: 2 lines open" in output


def test_address_that_opens_the_wrong_line(tmp_path):
    values, output = run(tmp_path, deck(correct(drop=[(9, 9)], extra={(9, 13): VDD})))
    assert values["rows_single"] == 15
    assert values["wl_other_pct"] == pytest.approx(100, abs=0.01)
    assert "address 9: 1 lines open, its own 0" in output


@pytest.mark.parametrize("peak", [0.0, 0.55])
def test_line_that_never_opens(tmp_path, peak):
    values, output = run(tmp_path, deck(correct(extra={(12, 12): peak})))
    assert values["rows_single"] == 15
    assert values["wl_other_pct"] == pytest.approx(0, abs=0.01)
    assert "address 12: 0 lines open" in output


@pytest.mark.parametrize("first, second", [(0.12, 0.36), (0.36, 0.12)])
def test_highest_other_line_in_either_order(tmp_path, first, second):
    values, _ = run(tmp_path, deck(correct(extra={(2, 7): first, (11, 4): second})))
    assert values["rows_single"] == 16
    assert values["wl_other_pct"] == pytest.approx(30.0, abs=0.01)


def test_missing_word_line_leaves_no_figures(tmp_path):
    values, output = run(tmp_path, deck(correct(), missing=(3,)))
    assert values == {}
    assert "error: address 0: no peak of wl3" in output
