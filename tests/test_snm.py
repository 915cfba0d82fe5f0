# ==============================================================================
# test_snm.py  -  tests of the SNM extractor and its post scripts
# ==============================================================================
"""The butterflies here are piecewise linear, so their squares are known.

Both curves follow f(x) = vdd - g (x - a), clipped to the rails. Along a line
qb = q + c the square's lower corner sits on curve 2 and its upper corner on
curve 1. While both corners are on the sloped parts the side grows with c,
and once either reaches a flat part it shrinks, so the largest square sits at
c = min(vdd - a1, a2 + vdd / g2), where

    side = (vdd + g1 a1 - c) / (1 + g1) - (vdd + g2 a2 - g2 c) / (1 + g2).

The other lobe is the same with the two curves exchanged.
"""

import math

import numpy as np
import pytest

from kemram import read_snm_post, retention_post
from kemram.snm import (NotBistableError, SnmError, lobe_squares, read_wrdata,
                        static_noise_margin)

VDD = 1.2


def transfer(x, a, g, vdd=VDD):
    return np.clip(vdd - g * (x - a), 0.0, vdd)


def upper_lobe_side(a1, g1, a2, g2, vdd=VDD):
    c = min(vdd - a1, a2 + vdd / g2)
    return (vdd + g1 * a1 - c) / (1 + g1) - (vdd + g2 * a2 - g2 * c) / (1 + g2)


def sweep(points=1601, vdd=VDD):
    # off the grid of the curves' corners on purpose
    return np.linspace(-0.0317, vdd + 0.0291, points)


def butterfly(a1, g1, a2, g2, vdd=VDD, points=1601):
    x = sweep(points, vdd)
    return x, transfer(x, a1, g1, vdd), x, transfer(x, a2, g2, vdd)


# Lobes of 100 mV and 60 mV: with g = 15/13 the centred curves have
# a = 80 mV, and moving a1 up and a2 down by 20 mV adds 20 mV to one lobe
# and takes it from the other.
G_SKEW  = 15 / 13
A1_SKEW = 0.100
A2_SKEW = 0.060


# ------------------------------------------------------------------------------
# Known squares
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("gain, vdd", [(4.0, 1.2), (2.0, 1.08), (8.0, 1.32)])
def test_symmetric_butterfly(gain, vdd):
    a = vdd * (gain - 1) / (2 * gain)
    expected = vdd * (gain - 1) / (2 * gain)
    assert upper_lobe_side(a, gain, a, gain, vdd) == pytest.approx(expected)

    margin = lobe_squares(*butterfly(a, gain, a, gain, vdd), vdd)
    assert margin.lobe1 == pytest.approx(expected, abs=1e-3)
    assert margin.lobe2 == pytest.approx(expected, abs=1e-3)
    assert margin.snm == pytest.approx(expected, abs=1e-3)


def test_square_is_not_the_diagonal():
    # 450 mV side; its diagonal would read 636 mV and half of it 225 mV
    snm = static_noise_margin(*butterfly(0.45, 4.0, 0.45, 4.0), VDD)
    assert abs(snm - 0.450) < 1e-3


def test_skewed_case_has_100_and_60_mv_lobes():
    assert upper_lobe_side(A1_SKEW, G_SKEW, A2_SKEW, G_SKEW) == pytest.approx(0.100)
    assert upper_lobe_side(A2_SKEW, G_SKEW, A1_SKEW, G_SKEW) == pytest.approx(0.060)


def test_skewed_butterfly_gives_smaller_lobe():
    margin = lobe_squares(*butterfly(A1_SKEW, G_SKEW, A2_SKEW, G_SKEW), VDD)
    assert margin.lobe1 == pytest.approx(0.100, abs=1e-3)
    assert margin.lobe2 == pytest.approx(0.060, abs=1e-3)
    assert margin.snm == pytest.approx(0.060, abs=1e-3)


def test_skewed_butterfly_curves_swapped():
    x1, y1, x2, y2 = butterfly(A1_SKEW, G_SKEW, A2_SKEW, G_SKEW)
    margin = lobe_squares(x2, y2, x1, y1, VDD)
    assert margin.lobe1 == pytest.approx(0.060, abs=1e-3)
    assert margin.lobe2 == pytest.approx(0.100, abs=1e-3)
    assert margin.snm == pytest.approx(0.060, abs=1e-3)


def test_unequal_gains():
    a1, g1, a2, g2 = 0.40, 3.0, 0.30, 5.0
    margin = lobe_squares(*butterfly(a1, g1, a2, g2), VDD)
    assert margin.lobe1 == pytest.approx(upper_lobe_side(a1, g1, a2, g2), abs=1e-3)
    assert margin.lobe2 == pytest.approx(upper_lobe_side(a2, g2, a1, g1), abs=1e-3)


def test_descending_sweep_is_accepted():
    x1, y1, x2, y2 = butterfly(A1_SKEW, G_SKEW, A2_SKEW, G_SKEW)
    margin = lobe_squares(x1[::-1], y1[::-1], x2, y2, VDD)
    assert margin.snm == pytest.approx(0.060, abs=1e-3)


# ------------------------------------------------------------------------------
# Truncated input
# ------------------------------------------------------------------------------

def test_sweep_stops_short_of_vdd():
    x1, y1, x2, y2 = butterfly(0.45, 4.0, 0.45, 4.0)
    keep = x1 < 0.8 * VDD
    with pytest.raises(SnmError, match="covers"):
        lobe_squares(x1[keep], y1[keep], x2, y2, VDD)


def test_sweep_starts_above_zero():
    x1, y1, x2, y2 = butterfly(0.45, 4.0, 0.45, 4.0)
    keep = x2 > 0.1
    with pytest.raises(SnmError, match="covers"):
        lobe_squares(x1, y1, x2[keep], y2[keep], VDD)


def test_too_few_points():
    with pytest.raises(SnmError, match="points"):
        lobe_squares(*butterfly(0.45, 4.0, 0.45, 4.0, points=30), VDD)


def test_coarse_sweep():
    x = np.linspace(0, VDD, 241)
    x = np.concatenate([x[:100], x[120:]])
    y = transfer(x, 0.45, 4.0)
    x2 = sweep()
    with pytest.raises(SnmError, match="coarser"):
        lobe_squares(x, y, x2, transfer(x2, 0.45, 4.0), VDD)


def test_empty_curve():
    x1, y1, _, _ = butterfly(0.45, 4.0, 0.45, 4.0)
    with pytest.raises(SnmError):
        lobe_squares(x1, y1, [], [], VDD)


# ------------------------------------------------------------------------------
# Garbled input
# ------------------------------------------------------------------------------

def test_nan_in_response():
    x1, y1, x2, y2 = butterfly(0.45, 4.0, 0.45, 4.0)
    y1 = y1.copy()
    y1[300] = math.nan
    with pytest.raises(SnmError, match="NaN"):
        lobe_squares(x1, y1, x2, y2, VDD)


def test_non_numeric():
    x1, y1, x2, y2 = butterfly(0.45, 4.0, 0.45, 4.0)
    text = [str(v) for v in y2]
    text[100] = "1.2V"
    with pytest.raises(SnmError, match="not numeric"):
        lobe_squares(x1, y1, x2, text, VDD)


def test_non_monotonic_sweep():
    x1, y1, x2, y2 = butterfly(0.45, 4.0, 0.45, 4.0)
    x1 = x1.copy()
    x1[[200, 201]] = x1[[201, 200]]
    with pytest.raises(SnmError, match="monotonic"):
        lobe_squares(x1, y1, x2, y2, VDD)


def test_unequal_lengths():
    x1, y1, x2, y2 = butterfly(0.45, 4.0, 0.45, 4.0)
    with pytest.raises(SnmError, match="points"):
        lobe_squares(x1, y1[:-1], x2, y2, VDD)


def test_single_crossing_is_not_bistable():
    # gain below one everywhere: one crossing only
    with pytest.raises(NotBistableError):
        lobe_squares(*butterfly(0.0, 0.8, 0.0, 0.8), VDD)


def test_non_inverting_curve():
    x1, y1, x2, y2 = butterfly(0.45, 4.0, 0.45, 4.0)
    with pytest.raises(SnmError):
        lobe_squares(x1, VDD - y1, x2, y2, VDD)


def test_response_in_millivolts():
    x1, y1, x2, y2 = butterfly(0.45, 4.0, 0.45, 4.0)
    with pytest.raises(SnmError, match="response leaves"):
        lobe_squares(x1, y1 * 1e3, x2, y2, VDD)


def test_bad_supply():
    with pytest.raises(SnmError):
        lobe_squares(*butterfly(0.45, 4.0, 0.45, 4.0), "vdd")
    with pytest.raises(SnmError):
        lobe_squares(*butterfly(0.45, 4.0, 0.45, 4.0), -1.2)


# ------------------------------------------------------------------------------
# wrdata files and post scripts
# ------------------------------------------------------------------------------

def write_curve(path, swept, response, swept_name, response_name, vdd, append=False):
    with open(path, "a" if append else "w") as handle:
        handle.write(f" v-sweep {swept_name} {response_name} v(vdd)\n")
        for s, r in zip(swept, response):
            handle.write(f" {s:.8e} {s:.8e} {r:.8e} {vdd:.8e}\n")


def write_read_butterfly(folder, a1, g1, a2, g2):
    x1, y1, x2, y2 = butterfly(a1, g1, a2, g2)
    write_curve(folder / "snm_curve1.txt", x1, y1, "v(xcell.q)", "v(xcell.qb)", VDD)
    write_curve(folder / "snm_curve2.txt", x2, y2, "v(xcell.qb)", "v(xcell.q)", VDD)


def test_read_snm_post(tmp_path, capsys):
    write_read_butterfly(tmp_path, A1_SKEW, G_SKEW, A2_SKEW, G_SKEW)
    assert read_snm_post.main(["read_snm_post", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["snm_mv"]) == pytest.approx(60.0, abs=1.0)
    assert float(printed["snm_lobe1_mv"]) == pytest.approx(100.0, abs=1.0)
    assert float(printed["snm_lobe2_mv"]) == pytest.approx(60.0, abs=1.0)


def test_read_snm_post_uses_signoff_dir(tmp_path, capsys, monkeypatch):
    write_read_butterfly(tmp_path, A2_SKEW, G_SKEW, A1_SKEW, G_SKEW)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert read_snm_post.main(["read_snm_post"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["snm_mv"]) == pytest.approx(60.0, abs=1.0)
    assert float(printed["snm_lobe1_mv"]) == pytest.approx(60.0, abs=1.0)


def test_read_snm_post_missing_file(tmp_path, capsys):
    assert read_snm_post.main(["read_snm_post", str(tmp_path)]) == 1
    assert "cannot read" in capsys.readouterr().err


def test_read_snm_post_truncated_file(tmp_path, capsys):
    write_read_butterfly(tmp_path, 0.45, 4.0, 0.45, 4.0)
    path = tmp_path / "snm_curve2.txt"
    lines = path.read_text().splitlines(keepends=True)
    path.write_text("".join(lines[: len(lines) // 2]))
    assert read_snm_post.main(["read_snm_post", str(tmp_path)]) == 1
    assert "covers" in capsys.readouterr().err


def test_wrdata_garbled_line(tmp_path):
    path = tmp_path / "curve.txt"
    path.write_text(" v-sweep v(a) v(vdd)\n 0.0 1.2 1.2\n 0.1 1.1\n")
    with pytest.raises(SnmError, match="values"):
        read_wrdata(path)
    path.write_text(" v-sweep v(a) v(vdd)\n 0.0 1.2 1.2\n 0.1 nan 1.2\n")
    with pytest.raises(SnmError, match="NaN"):
        read_wrdata(path)
    path.write_text(" v-sweep v(a) v(vdd)\n 0.0 1.2 1.2\n 0.1 1.1x 1.2\n")
    with pytest.raises(SnmError, match="garbled"):
        read_wrdata(path)
    path.write_text("")
    with pytest.raises(SnmError, match="no data"):
        read_wrdata(path)


def write_hold_grid(folder, supplies, gain_of):
    """Hold butterflies whose gain is gain_of(supply), one block per supply."""
    for index, supply in enumerate(supplies):
        gain = gain_of(supply)
        a = supply * (gain - 1) / (2 * gain)
        x = np.linspace(-0.05 * supply, 1.05 * supply, 221)
        y = transfer(x, a, gain, supply)
        append = index > 0
        write_curve(folder / "hold_curve1.txt", x, y, "v(xcell.q)", "v(xcell.qb)", supply, append)
        write_curve(folder / "hold_curve2.txt", x, y, "v(xcell.qb)", "v(xcell.q)", supply, append)


SUPPLIES = [k / 1000 for k in range(600, 90, -10)]


def test_retention_post(tmp_path, capsys):
    # gain passes one at 0.255 V, so 0.26 V is the lowest bistable step
    write_hold_grid(tmp_path, SUPPLIES, lambda v: 1 + 4 * (v - 0.255))
    assert retention_post.main(["retention_post", str(tmp_path)]) == 0
    assert capsys.readouterr().out.strip() == "v_retention_mv = 260"


def test_retention_post_takes_upper_loss(tmp_path, capsys):
    # bistable again below a loss at 0.40 V: the loss decides
    def gain(v):
        return 0.8 if abs(v - 0.40) < 0.004 else 1 + 4 * (v - 0.255)
    write_hold_grid(tmp_path, SUPPLIES, gain)
    assert retention_post.main(["retention_post", str(tmp_path)]) == 0
    assert capsys.readouterr().out.strip() == "v_retention_mv = 410"


def test_retention_post_coarse_grid(tmp_path, capsys):
    write_hold_grid(tmp_path, SUPPLIES[::2], lambda v: 1 + 4 * (v - 0.255))
    assert retention_post.main(["retention_post", str(tmp_path)]) == 1
    assert "10 mV grid" in capsys.readouterr().err


def test_retention_post_unequal_files(tmp_path, capsys):
    write_hold_grid(tmp_path, SUPPLIES, lambda v: 1 + 4 * (v - 0.255))
    path = tmp_path / "hold_curve2.txt"
    blocks = path.read_text().split(" v-sweep")
    path.write_text(" v-sweep".join(blocks[:-3]))
    assert retention_post.main(["retention_post", str(tmp_path)]) == 1
    assert "sweeps" in capsys.readouterr().err
