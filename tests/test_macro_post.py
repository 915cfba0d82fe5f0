# ==============================================================================
# test_macro_post.py  -  known answers for the whole-macro figures
# ==============================================================================

import numpy as np
import pytest

from kemram import benches, macro_post
from kemram.benches import Cycle

VDD = 1.2
STEP_NS = 0.05


def write_waves(path, cycles, levels):
    """A waveform file over the cycles: levels maps a column name to a function of time in ns."""
    time_ns = np.arange(0.0, benches.stop_ns(cycles) + STEP_NS, STEP_NS)
    names = ["time", "v(vdd)"] + list(levels)
    rows = [time_ns * 1e-9, np.full_like(time_ns, VDD)] + [np.vectorize(levels[name])(time_ns) for name in levels]
    with open(path, "w") as stream:
        stream.write(" ".join(names) + "\n")
        np.savetxt(stream, np.column_stack(rows))
    return macro_post.Waveforms(path, benches.stop_ns(cycles))


def quiet(_time):
    return 0.0


def high(_time):
    return VDD


def word_lines(cycles, extra=None):
    """Each row's word line high from 0.5 ns to 4.5 ns of its own cycles, plus extra pulses."""
    extra = extra or {}

    def line(row):
        def level(time):
            index = int((time - benches.FIRST_EDGE_NS) // benches.PERIOD_NS)
            offset = time - benches.edge(index)
            if 0 <= index < len(cycles) and cycles[index].kind != "idle" and cycles[index].row == row and 0.5 <= offset <= 4.5:
                return VDD
            return extra.get(row, quiet)(time)
        return level

    return {f"v(xdut.wl{row})": line(row) for row in range(benches.ROWS)}


# ------------------------------------------------------------------------------
# Correct bits
# ------------------------------------------------------------------------------

READS = [Cycle("idle"), Cycle("read", 4, 0xA5), Cycle("read", 9, 0x3C)]


def dout_levels(words):
    """dout holds each read's word from 3 ns into its cycle until the next read."""
    def bit_line(bit):
        def level(time):
            value = 0
            for index, word in words.items():
                if time >= benches.edge(index) + 3:
                    value = (word >> bit) & 1
            return VDD * value
        return level
    return {f"v(dout{bit})": bit_line(bit) for bit in range(benches.BITS)}


def test_all_bits_of_two_reads(tmp_path):
    waves = write_waves(tmp_path / "w.txt", READS, dout_levels({1: 0xA5, 2: 0x3C}))
    assert macro_post.bits_correct(waves, READS) == 16


def test_one_wrong_bit_and_an_inverted_word(tmp_path):
    waves = write_waves(tmp_path / "w.txt", READS, dout_levels({1: 0xA5 ^ 0x10, 2: 0x3C ^ 0xFF}))
    assert macro_post.bits_correct(waves, READS) == 7


def test_a_read_that_leaves_dout_unchanged_loses_its_bits(tmp_path):
    waves = write_waves(tmp_path / "w.txt", READS, dout_levels({1: 0xA5}))
    assert macro_post.bits_correct(waves, READS) == 8 + 8 - bin(0xA5 ^ 0x3C).count("1")


def test_only_counts_the_named_read(tmp_path):
    waves = write_waves(tmp_path / "w.txt", READS, dout_levels({1: 0x00, 2: 0x3C}))
    assert macro_post.bits_correct(waves, READS, only={2}) == 8


# ------------------------------------------------------------------------------
# Unselected word lines
# ------------------------------------------------------------------------------

CYCLES = [Cycle("idle"), Cycle("write", 6, 0xFF), Cycle("read", 17, 0x00)]


def pulse(start_ns, stop_ns, level):
    return lambda time: level if start_ns <= time <= stop_ns else 0.0


def test_unselected_word_line_near_an_edge(tmp_path):
    rising = benches.edge(1)
    extra = {5: pulse(rising + 0.2, rising + 0.4, 0.3 * VDD)}
    waves = write_waves(tmp_path / "w.txt", CYCLES, word_lines(CYCLES, extra))
    assert macro_post.highest_unselected_wordline(waves, CYCLES) == pytest.approx(0.3, abs=1e-6)


@pytest.mark.parametrize("first, second", [(0.2, 0.05), (0.05, 0.2)])
def test_highest_of_two_unselected_lines_in_either_order(tmp_path, first, second):
    falling = benches.edge(2) + benches.PERIOD_NS / 2
    extra = {0: pulse(falling - 0.5, falling, first * VDD), 15: pulse(falling, falling + 0.5, second * VDD)}
    waves = write_waves(tmp_path / "w.txt", CYCLES, word_lines(CYCLES, extra))
    assert macro_post.highest_unselected_wordline(waves, CYCLES) == pytest.approx(0.2, abs=1e-6)


def test_a_line_that_rises_before_the_selected_line_closes(tmp_path):
    # 2 ns after the edge, past the old 1 ns window, while row 3 is still open
    rising = benches.edge(1)
    extra = {9: pulse(rising + 1.9, rising + 2.1, 0.25 * VDD)}
    waves = write_waves(tmp_path / "w.txt", CYCLES, word_lines(CYCLES, extra))
    assert macro_post.highest_unselected_wordline(waves, CYCLES) == pytest.approx(0.25, abs=1e-6)


def test_selected_line_and_far_pulses_do_not_count(tmp_path):
    # a full pulse in the middle of the idle cycle, and the selected line itself
    middle = benches.edge(0) + 2.5
    extra = {4: pulse(middle - 0.2, middle + 0.2, VDD)}
    waves = write_waves(tmp_path / "w.txt", CYCLES, word_lines(CYCLES, extra))
    assert macro_post.highest_unselected_wordline(waves, CYCLES) == pytest.approx(0.0, abs=1e-9)


def test_a_pulse_after_the_selected_line_closed_does_not_count(tmp_path):
    # row 3 closes 4.5 ns after the edge; the falling-edge window starts at 4 ns
    rising = benches.edge(1)
    extra = {9: pulse(rising + 7.0, rising + 7.5, VDD)}
    waves = write_waves(tmp_path / "w.txt", CYCLES, word_lines(CYCLES, extra))
    assert macro_post.highest_unselected_wordline(waves, CYCLES) == pytest.approx(0.0, abs=1e-9)


def test_a_selected_line_that_never_closes_fails(tmp_path):
    rising = benches.edge(1)
    extra = {3: pulse(rising + 4.5, rising + 20.0, VDD)}
    waves = write_waves(tmp_path / "w.txt", CYCLES, word_lines(CYCLES, extra))
    with pytest.raises(macro_post.WaveformError):
        macro_post.highest_unselected_wordline(waves, CYCLES)


# ------------------------------------------------------------------------------
# Half-selected bit lines
# ------------------------------------------------------------------------------

def bit_lines(drops):
    """Every bit line at vdd, less the drops: (bit, line) -> level function."""
    levels = {}
    for bit in range(benches.BITS):
        for line in ("obl", "oblb", "bl", "blb"):
            levels[f"v(xdut.xarray.xs{bit}.{line})"] = drops.get((bit, line), high)
    return levels


def dip(start_ns, stop_ns, drop):
    return lambda time: VDD - drop if start_ns <= time <= stop_ns else VDD


def test_half_selected_drop_before_the_word_line_opens(tmp_path):
    rising = benches.edge(1)  # word 6: row 3, column 0, so the core column is half selected
    levels = word_lines(CYCLES) | bit_lines({(2, "blb"): dip(rising + 0.1, rising + 0.3, 0.15)})
    waves = write_waves(tmp_path / "w.txt", CYCLES, levels)
    assert macro_post.lowest_half_selected_bitline(waves, CYCLES) == pytest.approx(0.15, abs=1e-6)


def test_selected_column_and_drops_after_opening_do_not_count(tmp_path):
    rising = benches.edge(1)
    levels = word_lines(CYCLES) | bit_lines({(2, "obl"): dip(rising + 0.1, rising + 0.3, 0.5),
                                            (3, "bl"): dip(rising + 1.0, rising + 4.0, 1.2)})
    waves = write_waves(tmp_path / "w.txt", CYCLES, levels)
    assert macro_post.lowest_half_selected_bitline(waves, CYCLES) == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("first, second", [(0.08, 0.02), (0.02, 0.08)])
def test_largest_drop_of_two_cycles_in_either_order(tmp_path, first, second):
    levels = word_lines(CYCLES) | bit_lines({
        (0, "bl"): dip(benches.edge(1) + 0.1, benches.edge(1) + 0.3, first),
        (7, "obl"): dip(benches.edge(2) + 0.1, benches.edge(2) + 0.3, second)})  # word 17: column 1
    waves = write_waves(tmp_path / "w.txt", CYCLES, levels)
    assert macro_post.lowest_half_selected_bitline(waves, CYCLES) == pytest.approx(0.08, abs=1e-6)


def test_a_word_line_that_never_opens_fails(tmp_path):
    levels = {f"v(xdut.wl{row})": quiet for row in range(benches.ROWS)} | bit_lines({})
    waves = write_waves(tmp_path / "w.txt", CYCLES, levels)
    with pytest.raises(macro_post.WaveformError):
        macro_post.lowest_half_selected_bitline(waves, CYCLES)


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

def test_missing_file_fails(tmp_path):
    with pytest.raises(macro_post.WaveformError):
        macro_post.Waveforms(tmp_path / "absent.txt")


def test_run_cut_short_fails(tmp_path):
    write_waves(tmp_path / "w.txt", READS, dout_levels({1: 0xA5}))
    with pytest.raises(macro_post.WaveformError):
        macro_post.Waveforms(tmp_path / "w.txt", benches.stop_ns(READS) + 10)


def test_garbled_rows_fail(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text("time v(vdd) v(dout0)\n0 1.2 0\n1e-9 1.2 x\n2e-9 1.2 0\n")
    with pytest.raises(macro_post.WaveformError):
        macro_post.Waveforms(path)


def test_missing_column_fails(tmp_path):
    waves = write_waves(tmp_path / "w.txt", READS, {"v(dout0)": quiet})
    with pytest.raises(macro_post.WaveformError):
        macro_post.bits_correct(waves, READS)


def test_command_line_fails_without_its_file(tmp_path, capsys):
    assert macro_post.main(["macro_rw", str(tmp_path)]) == 1
    assert "no waveform file" in capsys.readouterr().err
