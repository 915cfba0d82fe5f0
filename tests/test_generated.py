# ==============================================================================
# test_generated.py  -  generated netlists and benches match their generators
# ==============================================================================

from pathlib import Path

import pytest

from kemram import benches, netlists

ROOT = Path(__file__).resolve().parents[1]


@pytest.mark.parametrize("name, lines", [
    ("column_cells", netlists.column_cells()),
    ("column_wires", netlists.column_wires()),
    ("column", netlists.column()),
    ("array", netlists.array()),
    ("row_path", netlists.row_path()),
    ("kemram_analog", netlists.analog()),
    ("slice_pair", netlists.slice_pair()),
])
def test_committed_netlist_is_current(name, lines):
    assert (ROOT / "cells" / f"{name}.sp").read_text() == "\n".join(lines) + "\n"


@pytest.mark.parametrize("name, make", [
    ("macro_rw", benches.macro_rw),
    ("rw_power", benches.rw_power),
    ("read_access", benches.read_access),
    ("standby", benches.standby),
    ("row_path", benches.row_path),
])
def test_committed_bench_is_current(name, make):
    assert (ROOT / "benches" / f"{name}.sp").read_text() == "\n".join(make()) + "\n"


# ------------------------------------------------------------------------------
# Patterns
# ------------------------------------------------------------------------------

def cell_value(word, data, bit):
    """The value that word's data leaves in its bitcell of bit."""
    return (data >> bit) & 1


def test_checkerboard_differs_from_every_neighbour():
    grid = {}
    for word in range(benches.WORDS):
        row, column = word >> 1, word & 1
        for bit in range(benches.BITS):
            grid[row, 2 * bit + column] = cell_value(word, benches.checkerboard(row, column), bit)
    for (row, column), value in grid.items():
        for other in ((row + 1, column), (row, column + 1)):
            if other in grid:
                assert grid[other] != value


@pytest.mark.parametrize("first_column", [0, 1])
def test_writes_fill_one_column_before_the_other(first_column):
    order = benches.write_order(first_column)
    assert sorted(order) == list(range(benches.WORDS))
    assert all(word & 1 == first_column for word in order[:16])
    assert all(word & 1 != first_column for word in order[16:])


def test_the_two_passes_start_on_different_columns():
    writes = [cycle.address for cycle in benches.macro_rw_cycles() if cycle.kind == "write"]
    assert len(writes) == 2 * benches.WORDS
    assert writes[0] & 1 == 0 and writes[benches.WORDS] & 1 == 1


def test_consecutive_reads_differ_in_data_and_row():
    data = {word: benches.checkerboard(word >> 1, word & 1) for word in range(benches.WORDS)}
    order = benches.read_order(data)
    assert sorted(order) == list(range(benches.WORDS))
    for first, second in zip(order, order[1:]):
        assert data[first] != data[second]
        assert first >> 1 != second >> 1


def test_each_word_gets_its_own_byte():
    assert len({benches.own_byte(word) for word in range(benches.WORDS)}) == benches.WORDS


def test_macro_rw_reads_512_bits():
    cycles = benches.macro_rw_cycles()
    assert sum(cycle.kind == "read" for cycle in cycles) * benches.BITS == 512
    assert sum(cycle.kind == "write" for cycle in cycles) == 64


def test_rw_power_reads_the_word_written_before():
    cycles = [cycle for cycle in benches.rw_power_cycles() if cycle.kind != "idle"]
    assert [cycle.kind for cycle in cycles[:4]] == ["write", "write", "read", "write"]
    assert cycles[2].address == cycles[0].address
    assert sum(cycle.kind == "read" for cycle in cycles) == benches.WORDS


def test_inputs_change_while_clock_is_high():
    cycles = benches.macro_rw_cycles()
    lines = benches.stimulus(cycles)
    address = next(line for line in lines if line.startswith("Vaddr0"))
    first_change = float(address.split("pwl(")[1].split()[2].rstrip("n"))
    assert (first_change - benches.FIRST_EDGE_NS) % benches.PERIOD_NS == pytest.approx(benches.INPUT_CHANGE_NS)


def test_standby_toggle_moves_only_addr0_and_din0():
    sources = [line for line in benches.standby_toggle() if line.startswith("V") and "_pin" in line]
    moving = sorted(line.split()[0] for line in sources if "pulse(" in line)
    assert moving == ["Vaddr0", "Vdin0"]
    assert "pulse(0 {vdd} 100n 0.1n 0.1n 49.9n 100n)" in next(line for line in sources if line.startswith("Vdin0"))


# ------------------------------------------------------------------------------
# Power-up state
# ------------------------------------------------------------------------------

def test_core_cells_take_the_extracted_names():
    # word 31 is row 15, column 1: the drawn core of every slice
    assert benches.cell_nodes(31, 7) == ("xdut.xarray.xs7.xcore.xcol_xb15_q", "xdut.xarray.xs7.xcore.xcol_xb15_qb")


def test_other_column_keeps_its_hierarchy():
    assert benches.cell_nodes(30, 0) == ("xdut.xarray.xs0.xother.xcells.xb15.q", "xdut.xarray.xs0.xother.xcells.xb15.qb")


def test_initial_state_stores_each_bit_of_a_word():
    text = " ".join(benches.initial_state({word: 0x01 if word == 3 else 0x00 for word in range(benches.WORDS)}))
    assert "v(xdut.xarray.xs0.xcore.xcol_xb1_q)=1.0" in text
    assert "v(xdut.xarray.xs1.xcore.xcol_xb1_q)=0" in text
    assert "v(xdut.xarray.xs0.xother.xcells.xb1.q)=0" in text
