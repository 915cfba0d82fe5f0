# ==============================================================================
# test_characterise.py  -  setup and hold search on known answers
# ==============================================================================

import pytest

from kemram import benches, characterise

VDD = 1.2


def offsets(kind, value):
    return {test.name: value for test in characterise.tests(kind)}


def moved_change(kind, test_name, pin, value):
    """The time of the one change of pin that the test moves, at the given offset."""
    _, changes, _ = characterise.schedule(characterise.tests(kind), {**offsets(kind, 9.0), test_name: value})
    start = benches.SYNC_CYCLES
    for test in characterise.tests(kind):
        if test.name == test_name:
            edge = benches.edge(start + test.under)
            break
        start += len(test.steps)
    near = [time for time, _ in changes[pin] if abs(time - edge) < 3.0]
    assert len(near) == 1
    return near[0], edge


# ------------------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------------------

def test_setup_moves_bit_zero_to_the_offset_before_the_edge():
    time, edge = moved_change("setup", "addr", "addr0", 0.5)
    assert time == pytest.approx(edge - 0.5)


def test_setup_moves_later_bits_earlier():
    time, edge = moved_change("setup", "din", "din3", 0.25)
    assert time == pytest.approx(edge - 0.25 - 3 * characterise.STAGGER_NS)


def test_hold_moves_the_next_value_to_the_offset_after_the_edge():
    time, edge = moved_change("hold", "cs_fall", "cs", 0.2)
    assert time == pytest.approx(edge + 0.2)
    time, edge = moved_change("hold", "addr", "addr2", -0.3)
    assert time == pytest.approx(edge - 0.3 + 2 * characterise.STAGGER_NS)


def test_pins_outside_the_group_change_one_nanosecond_after_the_edge_before():
    _, changes, _ = characterise.schedule(characterise.tests("setup"), offsets("setup", 0.4))
    first_cs = changes["cs"][0][0]
    assert first_cs == pytest.approx(benches.edge(benches.SYNC_CYCLES - 1) + benches.INPUT_CHANGE_NS)


def test_every_test_reads_back_and_owns_its_reads():
    for kind in ("setup", "hold"):
        _, _, checks = characterise.schedule(characterise.tests(kind), offsets(kind, 0.0))
        owners = {name for _, _, name in checks}
        assert owners == {test.name for test in characterise.tests(kind)}


def test_a_write_under_test_flips_every_bit_of_its_word():
    writes = 0
    for test in characterise.tests("setup") + characterise.tests("hold"):
        step = test.steps[test.under]
        if step.cs == 1 and step.we == 1:
            assert step.din == characterise.stored(step.addr) ^ 0xFF
            writes += 1
    assert writes == 8


# ------------------------------------------------------------------------------
# Verdicts
# ------------------------------------------------------------------------------

def samples(index, byte, middle_bit=None):
    found = {f"c{index}_b{bit}": (VDD if (byte >> bit) & 1 else 0.0) for bit in range(benches.BITS)}
    if middle_bit is not None:
        found[f"c{index}_b{middle_bit}"] = VDD / 2
    return found


def test_read_byte_known_answer():
    assert characterise.read_byte(samples(7, 0xA5), 7, VDD) == 0xA5
    assert characterise.read_byte(samples(7, 0x5A), 7, VDD) == 0x5A


def test_read_byte_middling_bit_is_no_byte():
    assert characterise.read_byte(samples(7, 0xFF, middle_bit=4), 7, VDD) is None


def test_read_byte_missing_sample_raises():
    found = samples(7, 0x0F)
    del found["c7_b6"]
    with pytest.raises(RuntimeError):
        characterise.read_byte(found, 7, VDD)


def test_a_test_fails_when_any_of_its_reads_is_wrong_in_either_order():
    checks = [(4, 0x11, "addr"), (5, 0x22, "addr"), (8, 0x33, "din")]
    good = {**samples(4, 0x11), **samples(5, 0x22), **samples(8, 0x33)}
    assert characterise.verdicts(good, checks, VDD) == {"addr": True, "din": True}
    first_wrong = {**samples(4, 0x10), **samples(5, 0x22), **samples(8, 0x33)}
    assert characterise.verdicts(first_wrong, checks, VDD) == {"addr": False, "din": True}
    second_wrong = {**samples(4, 0x11), **samples(5, 0x23), **samples(8, 0x33)}
    assert characterise.verdicts(second_wrong, checks, VDD) == {"addr": False, "din": True}


# ------------------------------------------------------------------------------
# Search
# ------------------------------------------------------------------------------

def test_bisect_moves_the_passing_bound_on_a_pass():
    assert characterise.bisect((-0.4, 1.6), True) == pytest.approx((-0.4, 0.6))


def test_bisect_moves_the_failing_bound_on_a_fail():
    assert characterise.bisect((-0.4, 1.6), False) == pytest.approx((0.6, 1.6))


def test_bisection_finds_a_known_threshold():
    bounds = characterise.BOUNDS_NS["setup"]
    while bounds[1] - bounds[0] > characterise.RESOLUTION_NS:
        bounds = characterise.bisect(bounds, sum(bounds) / 2 >= 0.37)
    assert bounds[0] < 0.37 <= bounds[1]
    assert bounds[1] - 0.37 <= characterise.RESOLUTION_NS


def test_main_needs_its_bench_environment(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert characterise.main(["characterise", "setup_hold"]) == 1
    assert characterise.main(["characterise"]) == 2


# ------------------------------------------------------------------------------
# Clock to dout
# ------------------------------------------------------------------------------

def dout_found(times_ns):
    return {f"t_r{read}_b{bit}": times_ns[(read - 1) * benches.BITS + bit] * 1e-9
            for read in range(1, characterise.DOUT_READS + 1) for bit in range(benches.BITS)}


def test_dout_times_picks_the_fastest_and_slowest_in_both_orders():
    count = characterise.DOUT_READS * benches.BITS
    rising = [1.0 + 0.01 * index for index in range(count)]
    assert characterise.dout_times(dout_found(rising)) == pytest.approx((1.0, 1.0 + 0.01 * (count - 1)))
    assert characterise.dout_times(dout_found(rising[::-1])) == pytest.approx((1.0, 1.0 + 0.01 * (count - 1)))


def test_dout_times_missing_measure_raises():
    found = dout_found([1.2] * (characterise.DOUT_READS * benches.BITS))
    del found["t_r3_b5"]
    with pytest.raises(RuntimeError):
        characterise.dout_times(found)


def test_dout_reads_move_every_bit():
    first, second = characterise.DOUT_WORDS
    deck = characterise.dout_deck()
    assert deck.count("meas tran t_r") == characterise.DOUT_READS * benches.BITS
    assert first ^ second == 0x1F


def test_fast_delays_replace_the_slow_ones():
    text = open("benches/controller.inc").read()
    fast = benches.controller_delays(text, characterise.FAST_DELAYS_NS)
    assert "rise_delay=0.1206n fall_delay=0.1096n" in fast
    assert "rise_delay=0.3193n fall_delay=0.323n" in fast
    assert fast.count("d_buffer") == text.count("d_buffer")


def test_delays_of_an_unknown_model_raise():
    with pytest.raises(ValueError):
        benches.controller_delays(open("benches/controller.inc").read(), {"kemram_ctrl_nothing": (0.1, 0.1)})


def test_a_late_verdict_inside_the_bounds_still_narrows_them():
    assert characterise.narrow((0.0375, 0.1), 0.0688, True) == pytest.approx((0.0375, 0.0688))
    assert characterise.narrow((0.0375, 0.1), 0.0688, False) == pytest.approx((0.0688, 0.1))
    assert characterise.narrow((0.0375, 0.1), 0.2, False) == pytest.approx((0.0375, 0.1))
