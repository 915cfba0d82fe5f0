# ==============================================================================
# test_rules.py  -  tests of the LU.b and wide-metal checks
# ==============================================================================
"""Each case in cases/rules lists rectangles by kit layer name, in um, and the
summary values and violation text that the check must print. Every case is
written to a GDS twice, with its shapes in file order and reversed, so a worst
value cannot depend on which shape comes first.
"""

import math
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

from kemram import rules

CASES = Path(__file__).parent / "cases" / "rules"
ROOT = Path(__file__).parent.parent


# ------------------------------------------------------------------------------
# Case files
# ------------------------------------------------------------------------------

def read_case(path):
    rectangles, expected, reports = [], {}, []
    for raw in path.read_text().splitlines():
        line = raw.strip()
        if not line or line.startswith("#"):
            continue
        word, rest = line.split(None, 1)
        if word == "expect":
            name, value = rest.split()
            expected[name] = float(value)
        elif word == "report":
            reports.append(rest)
        else:
            rectangles.append((word, *map(float, rest.split())))
    return rectangles, expected, reports


def write_gds(rectangles, path):
    layers = rules.kit_layers()
    cell = gdstk.Cell("top")
    for layer, left, bottom, right, top in rectangles:
        number, datatype = layers[layer]
        cell.add(gdstk.rectangle((left, bottom), (right, top), layer=number, datatype=datatype))
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell)
    library.write_gds(str(path))
    return path


def summary(text):
    values = {}
    for line in text.splitlines():
        if " = " in line and not line.startswith("violation"):
            name, value = line.split(" = ")
            values[name] = float(value)
    return values


# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("order", ["forward", "reversed"])
@pytest.mark.parametrize("case", sorted(CASES.glob("*.txt")), ids=lambda path: path.stem)
def test_case(case, order, tmp_path, capsys):
    rectangles, expected, reports = read_case(case)
    if order == "reversed":
        rectangles = rectangles[::-1]
    gds = write_gds(rectangles, tmp_path / f"{case.stem}.gds")

    status = rules.main([str(gds), "top"])
    printed = capsys.readouterr().out

    assert status == expected.pop("exit"), printed
    values = summary(printed)
    for name, value in expected.items():
        if math.isinf(value):
            assert values[name] == value, printed
        else:
            assert values[name] == pytest.approx(value, abs=0.005), printed
    for text in reports:
        assert text in printed
    violations = [line for line in printed.splitlines() if line.startswith("violation")]
    assert bool(violations) == (status == 1)


def test_every_rule_prints_a_value(tmp_path, capsys):
    rectangles, _, _ = read_case(CASES / "lub_far_corner_mended.txt")
    rules.main([str(write_gds(rectangles, tmp_path / "mended.gds"))])
    assert list(summary(capsys.readouterr().out)) == [
        "lub_uncovered_um2", "lub_worst_distance_um",
        "wide_metal_violations", "wide_metal_worst_margin_um"]


# ------------------------------------------------------------------------------
# Kit layer map
# ------------------------------------------------------------------------------

def test_layer_numbers_come_from_the_kit():
    layers = rules.kit_layers()
    assert layers["Activ"] == (1, 0)
    assert layers["Metal1"] == (8, 0)
    assert layers["TopMetal2"] == (134, 0)


def test_missing_layer_map_fails(tmp_path, monkeypatch, capsys):
    rectangles, _, _ = read_case(CASES / "lub_far_corner_mended.txt")
    gds = write_gds(rectangles, tmp_path / "mended.gds")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "no_kit"))
    assert rules.main([str(gds)]) == 2
    assert "layer map" in capsys.readouterr().err


# ------------------------------------------------------------------------------
# Unreadable input
# ------------------------------------------------------------------------------

def run_cli(*args):
    return subprocess.run([sys.executable, "-m", "kemram.rules", *map(str, args)],
                          cwd=ROOT, capture_output=True, text=True)


def test_missing_file_fails(tmp_path):
    result = run_cli(tmp_path / "absent.gds")
    assert result.returncode != 0
    assert "does not exist" in result.stderr


def test_garbled_file_fails(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream file " * 20)
    result = run_cli(garbled)
    assert result.returncode != 0
    assert "not a readable GDS" in result.stderr


def test_empty_file_fails(tmp_path):
    empty = tmp_path / "empty.gds"
    empty.write_bytes(b"")
    assert run_cli(empty).returncode != 0


def test_file_without_cells_fails(tmp_path, capsys):
    path = tmp_path / "cellless.gds"
    gdstk.Library(unit=1e-6, precision=1e-9).write_gds(str(path))
    assert rules.main([str(path)]) == 2
    assert "holds no cell" in capsys.readouterr().err


def test_unknown_cell_fails(tmp_path, capsys):
    rectangles, _, _ = read_case(CASES / "lub_far_corner_mended.txt")
    gds = write_gds(rectangles, tmp_path / "mended.gds")
    assert rules.main([str(gds), "column_core"]) == 2
    assert "no cell named column_core" in capsys.readouterr().err


def test_cell_without_shapes_fails(tmp_path, capsys):
    path = tmp_path / "blank.gds"
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(gdstk.Cell("top"))
    library.write_gds(str(path))
    assert rules.main([str(path)]) == 2
    assert "holds no shapes" in capsys.readouterr().err


def test_slanted_metal_fails(tmp_path, capsys):
    path = tmp_path / "slanted.gds"
    number, datatype = rules.kit_layers()["Metal1"]
    cell = gdstk.Cell("top")
    cell.add(gdstk.Polygon([(0, 0), (2, 0), (3, 1), (0, 1)], layer=number, datatype=datatype))
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell)
    library.write_gds(str(path))
    assert rules.main([str(path)]) == 2
    assert "not Manhattan" in capsys.readouterr().err
