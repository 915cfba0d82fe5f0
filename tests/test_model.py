# ==============================================================================
# test_model.py  -  known answers of the access and failure model
# ==============================================================================

import math
from pathlib import Path

import pytest

from kemram import model, wiring

CASES = Path(__file__).parent / "cases" / "model"
ROOT = Path(__file__).parent.parent


# ------------------------------------------------------------------------------
# Equations
# ------------------------------------------------------------------------------

def test_wordline_sums_driver_and_wire_terms():
    # 1 kOhm into 16 x 2 fF is 32 ps, the wire 2 Ohm x 2 fF x 136 is 0.544 ps
    assert model.elmore_wordline_ns(1.0, 2.0, 2.0, 16, 0.1) == pytest.approx(0.1 + 32.544e-3 * math.log(2), rel=1e-9)


def test_distributed_line_meets_its_closed_form():
    # many segments of a 1 kOhm, 1 pF line with no driver: RC/2 to the far end
    tau = model.elmore_wordline_ns(1e-9, 1.0, 1.0, 1000, 0.0, fraction=1 - math.exp(-1))
    assert tau == pytest.approx(0.5, rel=2e-3)


def test_bitline_tau_is_the_cell_resistance_times_the_line():
    # 1.2 V over 50 uA is 24 kOhm, into 50 fF is 1.2 ns; the wire adds nothing here
    assert model.bitline_tau_ns(1.2, 50.0, 50.0, 1e-9, 1e-9, 16) == pytest.approx(1.2, rel=1e-6)


def test_wordline_wire_is_the_distributed_elmore_term():
    # 2 Ohm x 2 fF x 136 is 0.544 ps, and the driver adds 1 kOhm x 32 fF
    assert model.wordline_wire_ns(2.0, 2.0, 16) == pytest.approx(0.544e-3, rel=1e-9)
    assert model.wordline_tau_ns(1.0, 2.0, 2.0, 16) == pytest.approx(32.544e-3, rel=1e-9)


def test_wordline_waveform_meets_its_crossings():
    # an exponential of 50 ps from 1 ns, given at its tenths
    tau = 0.05
    crossings = {tenth / 10: 1.0 + tau * math.log(1 / (1 - tenth / 10)) for tenth in range(1, 10)}
    voltage, t_zero = model.wordline_waveform(crossings, 1.2)
    for fraction, time in crossings.items():
        assert voltage(time) == pytest.approx(1.2 * fraction, rel=1e-9)
    # linear between crossings, and the first segment runs back to 0 V
    middle = (crossings[0.5] + crossings[0.6]) / 2
    assert voltage(middle) == pytest.approx(0.66, rel=1e-9)
    slope = 0.1 / (crossings[0.2] - crossings[0.1])
    assert t_zero == pytest.approx(crossings[0.1] - 0.1 / slope, rel=1e-12)
    assert voltage(t_zero - 0.01) == 0.0
    # the tail through the last two crossings is the exponential itself
    assert voltage(1.0 + 4 * tau) == pytest.approx(1.2 * (1 - math.exp(-4)), rel=1e-9)
    assert voltage(5.0) == pytest.approx(1.2, rel=1e-9)


def test_wordline_waveform_ignores_the_order_of_its_table():
    crossings = {0.9: 1.3, 0.1: 1.0, 0.5: 1.1}
    voltage, t_zero = model.wordline_waveform(crossings, 1.0)
    assert t_zero == pytest.approx(1.0 - 0.1 * 0.1 / 0.4)
    assert voltage(1.2) == pytest.approx(0.7)


@pytest.mark.parametrize("crossings", [{}, {0.5: 1.0}, {0.1: 1.1, 0.5: 1.0}, {0.1: 1.0, 0.5: 1.0},
                                       {0.1: 1.0, 0.5: float("nan")}, {0.1: 1.0, 1.0: 1.2},
                                       {0.0: 0.9, 0.5: 1.0}, {0.1: 1.0, 0.5: "1.1"}])
def test_a_bad_wordline_table_fails(crossings):
    with pytest.raises(ValueError):
        model.wordline_waveform(crossings, 1.2)


def test_current_ratio_interpolates_to_zero_at_0_v():
    ratio = model.current_ratio({0.5: 10.0, 1.0: 40.0})
    assert ratio(1.0) == 1.0
    assert ratio(0.75) == pytest.approx(0.625)
    assert ratio(0.25) == pytest.approx(0.125)
    assert ratio(0.0) == 0.0
    # ramp coupling below threshold reads as no current
    assert model.current_ratio({0.3: -0.05, 1.0: 40.0})(0.3) == 0.0


@pytest.mark.parametrize("currents", [{}, {0.5: 10.0}, {0.5: 10.0, 1.0: -40.0}, {0.5: float("nan"), 1.0: 40.0},
                                      {0.5: "10", 1.0: 40.0}, {1.5: 10.0, 1.0: 40.0}, {1.0: 0.0}])
def test_a_bad_current_table_fails(currents):
    with pytest.raises(ValueError):
        model.current_ratio(currents)


def test_drive_ratio_falls_with_the_bit_line():
    drive = model.drive_ratio({0.6: 30.0, 0.0: 50.0, 0.2: 45.0})
    assert drive(0.0) == 1.0
    assert drive(-0.01) == 1.0
    assert drive(0.1) == pytest.approx(0.95)
    assert drive(0.4) == pytest.approx(0.75)
    # from the last point the current runs to zero at a fall of vdd
    assert drive(0.8) == pytest.approx(0.3)
    assert drive(1.0) == 0.0
    assert model.resistive_drive(0.25) == pytest.approx(0.75)


@pytest.mark.parametrize("currents", [{}, {0.2: 45.0}, {0.0: 50.0, 0.2: -1.0}, {0.0: 50.0, 0.2: float("nan")},
                                      {0.0: 50.0, 1.0: 10.0}, {0.0: "50", 0.2: 45.0}, {0.0: 0.0}])
def test_a_bad_drive_table_fails(currents):
    with pytest.raises(ValueError):
        model.drive_ratio(currents)


def test_full_current_develops_for_the_whole_window():
    assert model.line_split_v(1.2, 1.5, 0.1, 1.0, 1.4, lambda time: 1.0, model.resistive_drive)[2] == \
        pytest.approx(0.4, rel=1e-9)
    assert model.line_split_v(1.2, 1.5, 0.1, 1.0, 1.4, lambda time: 0.5, model.resistive_drive)[2] == \
        pytest.approx(0.2, rel=1e-9)


def test_a_threshold_delays_the_start_by_its_crossing():
    # the current is full once the line passes 60% of vdd, so development starts at the crossing
    tau = 0.05
    ratio = model.current_ratio({0.59999: 0.0, 0.6: 30.0, 1.0: 30.0})
    crossings = {tenth / 10: 1.0 + tau * math.log(1 / (1 - tenth / 10)) for tenth in range(1, 10)}
    voltage, t_zero = model.wordline_waveform(crossings, 1.2)
    assert t_zero < 1.0
    t_develop = model.line_split_v(1.2, 1.5, 0.1, t_zero, 1.4, lambda time: ratio(voltage(time) / 1.2),
                                   model.resistive_drive)[2]
    assert t_develop == pytest.approx(1.4 - crossings[0.6], abs=2e-4)


def test_line_split_with_constant_current_meets_the_closed_forms():
    # one stage alone is the exponential form, two stages the two-pole step response
    line, data, _ = model.line_split_v(1.2, 1.5, 1e-6, 1.0, 1.4, lambda time: 1.0, model.resistive_drive)
    assert line == pytest.approx(1.2 * (1 - math.exp(-0.4 / 1.5)), rel=1e-6)
    assert data == pytest.approx(line, rel=1e-4)
    line, data, _ = model.line_split_v(1.2, 1.5, 0.1, 1.0, 1.4, lambda time: 1.0, model.resistive_drive)
    expected = 1.2 * (1 - (1.5 * math.exp(-0.4 / 1.5) - 0.1 * math.exp(-0.4 / 0.1)) / (1.5 - 0.1))
    assert data == pytest.approx(expected, rel=1e-4)
    assert 0 < data < line
    assert model.line_split_v(1.2, 1.5, 0.1, 1.4, 1.0, lambda time: 1.0, model.resistive_drive) == (0.0, 0.0, 0.0)


def test_a_saturated_cell_discharges_the_line_at_a_constant_rate():
    # the full current on its own: vdd x 0.4 / 1.5 = 0.32 V, against 0.2765 V through a resistor
    line = model.line_split_v(1.2, 1.5, 1e-6, 1.0, 1.4, lambda time: 1.0, lambda fall: 1.0)[0]
    assert line == pytest.approx(0.32, rel=1e-6)
    drive = model.drive_ratio({0.0: 50.0, 0.5: 40.0})
    measured = model.line_split_v(1.2, 1.5, 1e-6, 1.0, 1.4, lambda time: 1.0, drive)[0]
    resistor = model.line_split_v(1.2, 1.5, 1e-6, 1.0, 1.4, lambda time: 1.0, model.resistive_drive)[0]
    assert resistor < measured < line


def test_line_split_follows_the_current_ratio():
    half = model.line_split_v(1.2, 1.5, 0.05, 1.0, 1.4, lambda time: 0.5, model.resistive_drive)[0]
    assert half == pytest.approx(1.2 * (1 - math.exp(-0.2 / 1.5)), rel=1e-6)


@pytest.mark.parametrize("bad", [None, float("nan"), -0.1, 0.0])
def test_a_bad_line_parameter_fails(bad):
    with pytest.raises(ValueError):
        model.line_split_v(1.2, 1.5, bad, 1.0, 1.4, lambda time: 1.0, model.resistive_drive)
    with pytest.raises(ValueError):
        model.wordline_waveform({0.1: 1.0, 0.5: 1.1}, bad)


def test_a_bad_development_window_fails():
    with pytest.raises(ValueError):
        model.line_split_v(1.2, 1.5, 0.1, float("nan"), 1.4, lambda time: 1.0, model.resistive_drive)
    with pytest.raises(ValueError):
        model.line_split_v(1.2, 1.5, 0.1, 1.0, float("inf"), lambda time: 1.0, model.resistive_drive)


def test_regeneration_time_constant_and_sense_delay():
    tau = model.regeneration_tau_ns(0.8, 0.7)
    assert tau == pytest.approx(0.1 / math.log(4), rel=1e-9)
    assert model.sense_ns(0.7, tau, 0.12) == pytest.approx(0.7 + tau * math.log(2), rel=1e-9)
    with pytest.raises(ValueError):
        model.regeneration_tau_ns(0.7, 0.8)


def test_offset_is_root_sum_square_of_pairs():
    pair = model.pair_sigma_mv(3.9, 2.0, 0.5)
    assert pair == pytest.approx(math.sqrt(2) * 3.9, rel=1e-9)
    assert model.offset_sigma_mv([3.0, 4.0]) == pytest.approx(5.0)
    assert model.offset_sigma_mv([4.0, 3.0]) == pytest.approx(5.0)


def test_failure_probability_matches_the_normal_tail():
    # 10 mV against 4 mV is 2.5 sigma: 0.5 erfc(2.5 / sqrt 2) = 6.21e-3
    expected = math.log10(0.5 * math.erfc(2.5 / math.sqrt(2)))
    assert model.log10_failure(10.0, 4.0) == pytest.approx(expected, rel=1e-6)
    assert model.log10_failure(10.0, 4.0) == pytest.approx(-2.207, abs=2e-3)
    assert model.log10_failure(197.0, 4.26) < -400


def test_restore_has_a_current_and_an_rc_part():
    # knee 300 uA x 1.5 kOhm = 0.45 V: 50 fF x 0.75 V / 300 uA, then 75 ps x ln 45
    expected = 0.125 + 0.075 * math.log(45)
    assert model.restore_ns(1.2, 50.0, 300.0, 1.5) == pytest.approx(expected, rel=1e-9)


def test_f_max_takes_the_longer_half():
    assert model.f_max_mhz(2.5, 2.0) == pytest.approx(200.0)
    assert model.f_max_mhz(2.0, 2.5) == pytest.approx(200.0)


# ------------------------------------------------------------------------------
# Missing and garbled parameters
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("bad", [None, float("nan"), float("inf"), -1.0, 0.0, "1.2"])
def test_a_bad_parameter_fails(bad):
    with pytest.raises(ValueError):
        model.bitline_tau_ns(1.2, bad, 50.0, 1.0, 1.0, 16)


def test_a_missing_parameter_fails():
    with pytest.raises(ValueError, match="missing"):
        model.require({"i_cell_ua": 50.0}, "i_cell_ua", "c_line_ff")


# ------------------------------------------------------------------------------
# Netlists and logs
# ------------------------------------------------------------------------------

def test_wire_capacitance_counts_coupling_to_either_side():
    text = (CASES / "column_core_wires.spice").read_text()
    assert model.wire_ff(text, "column_core", "bl") == pytest.approx(3.0)
    assert model.wire_ff(text, "column_core", "wl15") == pytest.approx(1.75)
    with pytest.raises(ValueError):
        model.wire_ff(text, "column_core", "blb")
    with pytest.raises(ValueError):
        model.wire_ff(text, "column_mux", "bl")


def test_wire_capacitance_on_the_corner_factor():
    text = wiring.scale_capacitors((CASES / "column_core_wires.spice").read_text())
    assert model.wire_ff(text, "column_core", "bl", 1.1) == pytest.approx(3.3)
    assert model.wire_ff(text, "column_core", "wl15", 0.9) == pytest.approx(1.575)
    assert model.wire_ff(text, "column_core", "bl") == pytest.approx(3.0)
    with pytest.raises(ValueError, match="cannot read"):
        model.wire_ff(text.replace("scale={cap_cpara}", "m=2"), "column_core", "bl", 1.1)


def test_sense_pairs_of_the_drawn_amplifier():
    sigmas = model.sense_pairs((ROOT / "cells" / "sense_amp.sp").read_text())
    assert sigmas == pytest.approx([math.sqrt(2) * 3.9, math.sqrt(2) * 3.9, math.sqrt(2) * 2.2])


def test_unequal_pair_fails():
    with pytest.raises(ValueError, match="matched"):
        model.sense_pairs((CASES / "sense_amp_unmatched.spice").read_text())


def test_controller_delay_reads_the_bridges_and_cell():
    # 10 ps bridge, 10 ps co-simulation, 255.9 ps clock gate, half of 50 ps edge
    assert model.controller_delay_ns("rise") == pytest.approx(0.3009, abs=1e-6)
    assert model.controller_delay_ns("fall") == pytest.approx(0.2693, abs=1e-6)
    with pytest.raises(ValueError):
        model.controller_delay_ns("rise", CASES / "column_core_wires.spice")


def test_log_figures_skip_measure_lines():
    text = "t_chain_ns = 9.86e-01\nt_one = 1.6e-10 targ= 1.19e-09 trig= 1.03e-09\nnoise_uv = nan\n"
    assert model.figures(text) == {"t_chain_ns": 0.986}


def test_deck_with_an_unset_token_fails():
    with pytest.raises(ValueError, match="no setting"):
        model.short_deck("driver", {"HEADER": "h", "NETLIST": "n"})
