# ==============================================================================
# model.py  -  access-time and read-failure model of the macro
# ==============================================================================
"""Access time, data-line split, read failure and f_max of the kemram macro.

The read path has two branches that meet at se. The sense branch sets the
sense instant, and the access time is the sum of its stages:

    t_se     = t_ctrl + t_buffer_se + t_chain
    t_access = t_se + t_sense(dV)
    t_sense  = t_large + tau * ln(dV_large / dV)

with t_ctrl the co-simulated controller's delay, t_buffer_se the control
buffer, t_chain the sense-enable chain, and t_sense the sense amplifier's
regeneration (its time constant tau and the logarithm of its swing ratio)
together with the output latch and driver.

The word-line branch sets how long the cell current has had to split the
data lines by then. The Elmore forms of the word line and the bit line
(thesis on a high-speed 2-kb SRAM, chapter 4, equations 3 to 6) are

    tau_WL = R_drv * N * C_wl + R_wl * C_wl * N (N + 1) / 2
    T_WL   = t_ctrl + t_enable + t_0 + ln 2 * tau_WL
    tau_BL = (vdd / I_cell) * C_line + R_bl * C_bl * N (N + 1) / 2

with t_enable the control buffer, the decoder's evaluation, its replica and
the word-line enable, R_drv and t_0 the driver's resistance and intrinsic
delay, C_wl and R_wl a segment of word line (wire and access gates), and
C_line the lumped line (bit line, mux and data line, with the partner line
held). T_WL is the far end's 50% point. The split does not start there but
where the access device turns on, so the word line's own waveform is used:

    V_WL(t)  from the path deck's crossings of each tenth of vdd by the
             selected line under its lumped load, delayed by the wire term
             R_wl * C_wl * N (N + 1) / 2, linear between crossings and
             exponential above the last one
    g(V_WL)  cell current over I_cell against the word line, read in a slow
             ramp at tenths of vdd; zero below the access threshold, so
             the development starts at turn-on
    h(dV)    cell current over I_cell against the fall dV of bl with the
             word line at vdd; the access device stays saturated, so h
             falls far more slowly than the (vdd - dV) / vdd of a resistor

The lumped line falls by dV_line, the data line behind the mux by dV_DL,
and the partner data line follows a share k of the fall, so the split is

    d(dV_line)/dt = g(V_WL(t)) * h(dV_line) * vdd / tau_BL
    d(dV_DL)/dt   = (dV_line - dV_DL) / tau_mux
    tau_mux       = tau_d * tau_b / (tau_d + tau_b)
    dV            = dV_DL(t_se) / (1 + k)

from the time at which V_WL leaves 0 V, with tau_d the lag of the data line
behind a ramped bit line and tau_b that of the bit line behind a ramped data
line (the mux resistance times the far capacitance each time). vdd / tau_BL
is I_cell / C_line with the small wire term added, so the line falls at the
cell current over its capacitance while the cell is saturated. The same
integration gives t_dev, the time at the full cell current that moves the
charge of the rising current, as a printed diagnostic.

The read failure probability weighs dV against the sense amplifier's offset
(kit mismatch coefficients over the drawn pair areas, root sum of squares)
and its noise (an estimate from .noise). f_max is the highest clock at which
the access and the restore after a write fit their half periods at 50% duty.

Run as `python3 -m kemram.model` by the model bench of signoff, which sets
SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR and SIGNOFF_VDD. The parameters
come from the short decks in benches/model, run at the same corner, and the
line capacitances from the extracted netlist.
"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

from scipy.stats import norm

from kemram import benches, tables, wiring

ROOT = Path(__file__).resolve().parent.parent

# ------------------------------------------------------------------------------
# Array, layout and kit figures
# ------------------------------------------------------------------------------

ROWS = 16
COLUMNS = 16
SLICES = 8

# Word line on Metal1 across a cell, bit line on Metal2 along it, as drawn in
# layout/column_core.py; sheet resistance from the kit's Magic extraction rules.
CELL_WIDTH_UM = 2.72
CELL_HEIGHT_UM = 2.54
WORDLINE_WIDTH_UM = 0.16
BITLINE_WIDTH_UM = 0.20
METAL1_OHM_SQ = 0.135
METAL2_OHM_SQ = 0.103

# threshold mismatch of one lv device, mV um (the plan's kit figures)
AVT_NMOS_MV_UM = 3.9
AVT_PMOS_MV_UM = 2.2

# splits of the regeneration runs, V
SPLIT_SMALL_V = 0.06
SPLIT_LARGE_V = 0.24

# the restore ends within this much of vdd, V
RESTORE_SETTLED_V = 0.01

LN2 = math.log(2.0)


# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------

def require(values, *names):
    """The named parameters, each a finite number above zero."""
    found = []
    for name in names:
        if name not in values:
            raise ValueError(f"model: parameter {name} is missing")
        value = values[name]
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise ValueError(f"model: parameter {name} = {value!r} is not a positive number")
        found.append(float(value))
    return found


# ------------------------------------------------------------------------------
# Equations
# ------------------------------------------------------------------------------

def wordline_wire_ns(c_segment_ff, r_segment_ohm, segments):
    """Elmore delay of the word-line wire alone, from the driver to the far end."""
    require(locals(), "c_segment_ff", "r_segment_ohm", "segments")
    return r_segment_ohm * c_segment_ff * 1e-6 * segments * (segments + 1) / 2


def wordline_tau_ns(r_driver_kohm, c_segment_ff, r_segment_ohm, segments):
    """Elmore time constant at the far end of a word line of equal segments."""
    require(locals(), "r_driver_kohm", "c_segment_ff", "r_segment_ohm", "segments")
    return (r_driver_kohm * segments * c_segment_ff * 1e-3
            + wordline_wire_ns(c_segment_ff, r_segment_ohm, segments))


def elmore_wordline_ns(r_driver_kohm, c_segment_ff, r_segment_ohm, segments, t_intrinsic_ns, fraction=0.5):
    """Time for the far end of a word line of equal segments to reach fraction of vdd."""
    require(locals(), "fraction")
    if not 0 < fraction < 1 or not math.isfinite(t_intrinsic_ns):
        raise ValueError("model: bad word-line fraction or intrinsic delay")
    tau_ns = wordline_tau_ns(r_driver_kohm, c_segment_ff, r_segment_ohm, segments)
    return t_intrinsic_ns + tau_ns * math.log(1 / (1 - fraction))


def wordline_waveform(crossings_ns, vdd):
    """Word-line voltage against time, from the times at which the line crosses fractions of vdd.

    crossings_ns maps fractions of vdd to times, rising with the fraction. The
    line is linear between crossings, runs back to 0 V on the slope of its
    first segment and settles to vdd as an exponential through its last two
    crossings. Returns the waveform and the time at which it leaves 0 V.
    """
    require(locals(), "vdd")
    if len(crossings_ns) < 2:
        raise ValueError("model: the word line needs two crossings")
    points = sorted(crossings_ns.items())
    for fraction, time in points:
        if not isinstance(time, (int, float)) or not math.isfinite(time) or not 0 < fraction < 1:
            raise ValueError(f"model: bad word-line crossing {time!r} at {fraction!r} of vdd")
    if any(later[1] <= earlier[1] for earlier, later in zip(points, points[1:])):
        raise ValueError("model: the word-line crossings do not rise with the level")
    (f_first, t_first), (f_second, t_second) = points[0], points[1]
    t_zero = t_first - f_first * (t_second - t_first) / (f_second - f_first)
    (f_before, t_before), (f_last, t_last) = points[-2], points[-1]
    tau_tail = (t_last - t_before) / math.log((1 - f_before) / (1 - f_last))
    knots = [(t_zero, 0.0)] + [(time, fraction) for fraction, time in points]

    def voltage(t_ns):
        if t_ns <= t_zero:
            return 0.0
        if t_ns >= t_last:
            return vdd * (1 - (1 - f_last) * math.exp(-(t_ns - t_last) / tau_tail))
        for (t_low, f_low), (t_high, f_high) in zip(knots, knots[1:]):
            if t_ns <= t_high:
                return vdd * (f_low + (f_high - f_low) * (t_ns - t_low) / (t_high - t_low))
        return vdd * f_last

    return voltage, t_zero


def current_ratio(currents_ua):
    """Cell current over its value at vdd, as a function of the word line's fraction of vdd.

    currents_ua maps fractions of vdd to read currents, the largest being 1.
    The curve is linear between points and runs to zero at 0 V. A small
    negative reading below threshold is the ramp coupling through the access
    device and is taken as zero.
    """
    if not currents_ua or 1.0 not in currents_ua:
        raise ValueError("model: the cell current at vdd is missing")
    points = [(0.0, 0.0)]
    for fraction in sorted(currents_ua):
        current = currents_ua[fraction]
        if not isinstance(current, (int, float)) or not math.isfinite(current) or not 0 < fraction <= 1:
            raise ValueError(f"model: bad cell current {current!r} at {fraction!r} of vdd")
        points.append((float(fraction), max(0.0, float(current))))
    full = points[-1][1]
    if full <= 0:
        raise ValueError("model: the cell current at vdd is not positive")

    def ratio(fraction):
        if fraction >= 1:
            return 1.0
        for (low, i_low), (high, i_high) in zip(points, points[1:]):
            if fraction <= high:
                return (i_low + (i_high - i_low) * (fraction - low) / (high - low)) / full if fraction > low else i_low / full
        return 1.0

    return ratio


def drive_ratio(currents_ua):
    """Cell current over its value with bl at vdd, as a function of the fall of bl as a fraction of vdd.

    currents_ua maps falls of bl to read currents with the word line at vdd,
    the fall 0 giving the full current. The curve is linear between points
    and runs to zero at a fall of vdd, where no drain voltage is left.
    """
    if not currents_ua or 0.0 not in currents_ua:
        raise ValueError("model: the cell current with bl at vdd is missing")
    points = []
    for fall in sorted(currents_ua):
        current = currents_ua[fall]
        if not isinstance(current, (int, float)) or not math.isfinite(current) or not 0 <= fall < 1 or current <= 0:
            raise ValueError(f"model: bad cell current {current!r} at a fall of {fall!r} of vdd")
        points.append((float(fall), float(current)))
    points.append((1.0, 0.0))
    full = points[0][1]

    def ratio(fall):
        if fall <= 0:
            return 1.0
        for (low, i_low), (high, i_high) in zip(points, points[1:]):
            if fall <= high:
                return (i_low + (i_high - i_low) * (fall - low) / (high - low)) / full
        return 0.0

    return ratio


def resistive_drive(fall):
    """The cell taken as a resistor: its current falls with the voltage left across it."""
    return max(0.0, 1.0 - fall)


def line_split_v(vdd, tau_bl_ns, tau_mux_ns, t_open_ns, t_se_ns, ratio, drive, steps=4000):
    """Fall of the lumped line and of the data line behind the mux at se, V, and the development time, ns.

    ratio gives the cell current against time as the word line rises and
    drive its share as bl comes down, each over the full read current. The
    development time is the time at the full current that moves the charge
    of the rising current alone.
    """
    require(locals(), "vdd", "tau_bl_ns", "tau_mux_ns", "steps")
    if not math.isfinite(t_open_ns) or not math.isfinite(t_se_ns):
        raise ValueError("model: bad development window")
    if t_se_ns <= t_open_ns:
        return 0.0, 0.0, 0.0
    step = (t_se_ns - t_open_ns) / steps
    line = data = develop = 0.0
    for index in range(steps):
        # midpoint step of the line, then the exact step of the data line
        # with the line taken as straight across the step
        gain = ratio(t_open_ns + (index + 0.5) * step)
        develop += gain * step
        start = line
        middle = line + gain * drive(line / vdd) * vdd / tau_bl_ns * step / 2
        line = line + gain * drive(middle / vdd) * vdd / tau_bl_ns * step
        lag = (line - start) / step * tau_mux_ns
        data = line - lag + (data - start + lag) * math.exp(-step / tau_mux_ns)
    return line, data, develop


def bitline_tau_ns(vdd, i_cell_ua, c_line_ff, r_segment_ohm, c_segment_ff, segments):
    """Elmore time constant of a bit line discharged by one cell."""
    require(locals(), "vdd", "i_cell_ua", "c_line_ff", "r_segment_ohm", "c_segment_ff", "segments")
    r_cell_ohm = vdd / (i_cell_ua * 1e-6)
    tau_s = r_cell_ohm * c_line_ff * 1e-15 + r_segment_ohm * c_segment_ff * 1e-15 * segments * (segments + 1) / 2
    return tau_s * 1e9


def regeneration_tau_ns(t_small_ns, t_large_ns, split_small_v=SPLIT_SMALL_V, split_large_v=SPLIT_LARGE_V):
    """Time constant of the latch from its delays at two splits."""
    require(locals(), "t_small_ns", "t_large_ns", "split_small_v", "split_large_v")
    if t_small_ns <= t_large_ns or split_small_v >= split_large_v:
        raise ValueError("model: the smaller split must give the longer delay")
    return (t_small_ns - t_large_ns) / math.log(split_large_v / split_small_v)


def sense_ns(t_large_ns, tau_ns, split, split_large_v=SPLIT_LARGE_V):
    """se to dout for a split, from the delay at the large split and the time constant."""
    require(locals(), "t_large_ns", "tau_ns", "split", "split_large_v")
    return t_large_ns + tau_ns * math.log(split_large_v / split)


def pair_sigma_mv(avt_mv_um, width_um, length_um):
    """Threshold sigma of the difference of a matched pair."""
    require(locals(), "avt_mv_um", "width_um", "length_um")
    return math.sqrt(2) * avt_mv_um / math.sqrt(width_um * length_um)


def offset_sigma_mv(pair_sigmas_mv):
    if not pair_sigmas_mv:
        raise ValueError("model: no matched pair")
    require({f"pair{index}": sigma for index, sigma in enumerate(pair_sigmas_mv)},
            *[f"pair{index}" for index in range(len(pair_sigmas_mv))])
    return math.sqrt(sum(sigma ** 2 for sigma in pair_sigmas_mv))


def log10_failure(split_mv, sigma_mv):
    """Base-10 logarithm of the chance that offset and noise outweigh the split."""
    require(locals(), "sigma_mv")
    if not math.isfinite(split_mv):
        raise ValueError("model: bad split")
    return norm.logsf(split_mv / sigma_mv) / math.log(10)


def restore_ns(vdd, c_line_ff, i_zero_ua, r_linear_kohm, settled_v=RESTORE_SETTLED_V):
    """Precharge of a line from 0 V to within settled_v of vdd.

    The precharge gives about its full current until the line is within
    i_zero * r_linear of vdd, and then settles as an RC.
    """
    require(locals(), "vdd", "c_line_ff", "i_zero_ua", "r_linear_kohm", "settled_v")
    knee_v = min(vdd, i_zero_ua * 1e-6 * r_linear_kohm * 1e3)
    if knee_v <= settled_v:
        raise ValueError("model: the precharge has no linear region above the settling band")
    c_f = c_line_ff * 1e-15
    return (c_f * (vdd - knee_v) / (i_zero_ua * 1e-6) + r_linear_kohm * 1e3 * c_f * math.log(knee_v / settled_v)) * 1e9


def f_max_mhz(access_ns, restore_ns_):
    require(locals(), "access_ns", "restore_ns_")
    return 1e3 / (2 * max(access_ns, restore_ns_))


# ------------------------------------------------------------------------------
# Netlists and decks
# ------------------------------------------------------------------------------

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def subcircuit(text, name):
    """Lines of one .subckt of a netlist, continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    match = re.search(rf"^\.subckt\s+{name}\b.*?^\.ends\b", joined, re.M | re.S | re.I)
    if not match:
        raise ValueError(f"model: no subcircuit {name} in the netlist")
    return match.group(0).splitlines()


def value(word):
    match = re.fullmatch(rf"({NUMBER})([fpnum]?)", word.strip().lower())
    if not match:
        raise ValueError(f"model: cannot read the value {word!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


def wire_ff(text, cell, net, factor=1.0):
    """All capacitors of one subcircuit on a net, in fF, coupling ones included.
    A capacitor on scale={cap_cpara} counts factor times its value."""
    total, found = 0.0, False
    for line in subcircuit(text, cell):
        words = line.split()
        if words and words[0][0] in "Cc" and net in (words[1], words[2]):
            if words[4:] not in ([], [wiring.SCALE]):
                raise ValueError(f"model: cannot read the capacitor {line.strip()!r}")
            total += value(words[3]) * (factor if words[4:] else 1.0)
            found = True
    if not found:
        raise ValueError(f"model: no capacitor on {net} in {cell}")
    return total * 1e15


def device_sizes(text, cell):
    """Each MOS of a subcircuit as (drain, gate, source, model, W um, L um)."""
    devices = []
    for line in subcircuit(text, cell):
        words = line.split()
        if not words or words[0][0] not in "Xx" or len(words) < 6 or "mos" not in words[5]:
            continue
        sizes = dict(word.split("=", 1) for word in words[6:] if "=" in word)
        devices.append((words[1], words[2], words[3], words[5],
                        value(sizes["w"]) * 1e6, value(sizes["l"]) * 1e6))
    if not devices:
        raise ValueError(f"model: no device in {cell}")
    return devices


def sense_pairs(text):
    """Pair sigmas of the sense amplifier: input pair, latch NMOS and latch PMOS."""
    devices = device_sizes(text, "sense_amp")
    sigmas = []
    for gates, kind, avt in ((("dl", "dlb"), "nmos", AVT_NMOS_MV_UM), (("sa", "sab"), "nmos", AVT_NMOS_MV_UM),
                             (("sa", "sab"), "pmos", AVT_PMOS_MV_UM)):
        pair = [device for device in devices if device[1] in gates and kind in device[3]]
        if len(pair) != 2 or pair[0][4:] != pair[1][4:]:
            raise ValueError(f"model: the {kind} pair on {gates} is not a matched pair")
        sigmas.append(pair_sigma_mv(avt, pair[0][4], pair[0][5]))
    return sigmas


def controller_delay_ns(edge="rise", path=ROOT / "benches" / "controller.inc"):
    """clk to a strobe at the macro: input bridge, co-simulation, kit cell delay and half the output edge."""
    text = Path(path).read_text()

    def field(model, key):
        match = re.search(rf"\.model\s+{model}\b[^\n]*(?:\n\+[^\n]*)*", text)
        found = match and re.search(rf"\b{key}=({NUMBER}[fpnum]?)", match.group(0))
        if not found:
            raise ValueError(f"model: no {key} of {model} in {path}")
        return value(found.group(1)) * 1e9

    if edge not in ("rise", "fall"):
        raise ValueError(f"model: no edge {edge}")
    return (field("kemram_ctrl_adc", f"{edge}_delay") + field("kemram_ctrl_logic", "delay")
            + field("kemram_ctrl_strobe", f"{edge}_delay") + field("kemram_ctrl_dac", f"t_{edge}") / 2)


def figures(text):
    """name = number lines of an ngspice log."""
    found = {}
    for line in text.splitlines():
        match = re.match(rf"^(\w+)\s*=\s*({NUMBER})\s*$", line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def write_spiceinit(folder):
    """The table builder's .spiceinit, with the kit's OSDI models and one thread."""
    osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
    Path(folder, ".spiceinit").write_text(tables.spiceinit(str(osdi)))


def simulate(folder, name, text, names=None):
    """Run one deck in folder and return the named figures (all that it printed
    without names); any failure raises."""
    deck = Path(folder, f"{name}.sp")
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    Path(folder, f"{name}.log").write_text(log)
    # gmin stepping may fail on the way to an operating point that source
    # stepping then finds; only errors and aborted analyses void a deck
    errors = [line for line in log.splitlines()
              if re.match(r"\s*error", line, re.I) or re.search(r"aborted|analysis failed|no such vector", line, re.I)]
    if result.returncode != 0 or errors:
        raise RuntimeError(f"deck {name} failed: " + "; ".join(errors[:3] or [f"exit {result.returncode}"]))
    found = figures(log)
    if names is None:
        return found
    missing = [figure for figure in names if figure not in found or not math.isfinite(found[figure])]
    if missing:
        raise RuntimeError(f"deck {name} printed no {', '.join(missing)}")
    return {figure: found[figure] for figure in names}


def short_deck(name, tokens):
    text = Path(ROOT, "benches", "model", f"{name}.sp").read_text()
    for token, setting in tokens.items():
        text = text.replace(f"@{token}@", str(setting))
    left = re.findall(r"@\w+@", text)
    if left:
        raise ValueError(f"model: deck {name} has no setting for {', '.join(left)}")
    return text


def access_deck(header, netlist, folder):
    """benches/model_access.sp with the corner's header and netlist in place of its models and cells."""
    return benches.localise(Path(ROOT, "benches", "model_access.sp").read_text(), header, netlist, folder)


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def run(header, netlist, folder, vdd):
    netlist_text = Path(netlist).read_text()
    tokens = {"HEADER": header, "NETLIST": netlist, "CELLS": ROOT / "cells",
              "PDK_ROOT": os.environ.get("PDK_ROOT", "/opt/pdk")}
    write_spiceinit(folder)
    out = {}

    # cell current and loads
    ramp = {tenth / 10: f"i_wl{tenth}0_ua" for tenth in range(2, 11)}
    falls = {tenth / 10: f"i_bl{tenth}0_ua" for tenth in range(1, 7)}
    cell = simulate(folder, "cell", short_deck("cell", tokens),
                    ["i_cell_ua", "c_gate_ff", "c_line_ff", "c_pre_ff", "i_restore_ua", "r_restore_kohm",
                     "lag_data_ps", "lag_bit_ps", "coupling", *ramp.values(), *falls.values()])
    ratio = current_ratio({fraction: cell[name] for fraction, name in ramp.items()})
    drive = drive_ratio({0.0: cell["i_cell_ua"], **{fall: cell[name] for fall, name in falls.items()}})
    # The undrawn column carries the drawn one's loads, and the drawn wiring
    # follows the corner's capacitance factor as the benches simulate it.
    factor = wiring.cap_factor(Path(header).read_text())
    wordline_wire_ff = wire_ff(netlist_text, "column_core", "wl15", factor)
    bitline_wire_ff = wire_ff(netlist_text, "column_core", "bl", factor)
    c_wordline_segment_ff = wordline_wire_ff + cell["c_gate_ff"]
    c_wordline_ff = COLUMNS * c_wordline_segment_ff
    r_wordline_segment = METAL1_OHM_SQ * CELL_WIDTH_UM / WORDLINE_WIDTH_UM
    r_bitline_segment = METAL2_OHM_SQ * CELL_HEIGHT_UM / BITLINE_WIDTH_UM

    # stage delays
    tokens.update(C_WORDLINE=f"{c_wordline_ff:.3f}", C_PRECHARGE=f"{SLICES * cell['c_pre_ff']:.3f}",
                  SPLIT_SMALL=SPLIT_SMALL_V, SPLIT_LARGE=SPLIT_LARGE_V)
    driver = simulate(folder, "driver", short_deck("driver", tokens), ["r_driver_kohm", "t_intrinsic_ns"])
    levels = {tenth / 10: f"t_wl{tenth}0_ns" for tenth in range(1, 10)}
    path = simulate(folder, "path", short_deck("path", tokens),
                    ["t_buffer_se_ns", "t_chain_ns", "t_enable_ns", "t_fall_small_ns", "t_fall_large_ns",
                     "t_rise_small_ns", "t_rise_large_ns", "t_output_ns", "t_buffer_pre_ns", *levels.values()])
    t_ctrl = controller_delay_ns()

    # the two branches
    t_se = t_ctrl + path["t_buffer_se_ns"] + path["t_chain_ns"]
    t_wordline = elmore_wordline_ns(driver["r_driver_kohm"], c_wordline_segment_ff, r_wordline_segment,
                                    COLUMNS, driver["t_intrinsic_ns"])
    t_wl = t_ctrl + path["t_enable_ns"] + t_wordline
    tau_wordline = wordline_tau_ns(driver["r_driver_kohm"], c_wordline_segment_ff, r_wordline_segment, COLUMNS)
    t_wire = wordline_wire_ns(c_wordline_segment_ff, r_wordline_segment, COLUMNS)
    wordline, t_open = wordline_waveform(
        {fraction: t_ctrl + path[name] + t_wire for fraction, name in levels.items()}, vdd)
    tau_bl = bitline_tau_ns(vdd, cell["i_cell_ua"], cell["c_line_ff"], r_bitline_segment,
                            bitline_wire_ff / ROWS, ROWS)

    def gain(time):
        return ratio(wordline(time) / vdd)

    tau_mux = cell["lag_data_ps"] * cell["lag_bit_ps"] / (cell["lag_data_ps"] + cell["lag_bit_ps"]) * 1e-3
    coupling = cell["coupling"]
    if not 0 <= coupling < 1:
        raise RuntimeError(f"model: the pair coupling {coupling:.3g} is out of range")
    split_line, split_data, t_develop_full = line_split_v(vdd, tau_bl, tau_mux, t_open, t_se, gain, drive)
    split = split_data / (1 + coupling)
    if split <= 0:
        raise RuntimeError("model: the word line opens after se, so the data lines never split")

    # sense amplifier, worse polarity
    senses = []
    for edge in ("fall", "rise"):
        tau = regeneration_tau_ns(path[f"t_{edge}_small_ns"], path[f"t_{edge}_large_ns"])
        senses.append((sense_ns(path[f"t_{edge}_large_ns"], tau, split), tau))
    t_sense, tau_latch = max(senses)
    access = t_se + t_sense

    # read failure
    tokens.update(COMMON=f"{split / 2:.4f}", BAND=f"{1 / (4 * tau_latch * 1e-9):.4g}")
    noise = simulate(folder, "noise", short_deck("noise", tokens), ["noise_uv"])
    offset = offset_sigma_mv(sense_pairs(netlist_text))
    sigma = math.hypot(offset, noise["noise_uv"] * 1e-3)

    # restore after a write, and the clock
    restore = (controller_delay_ns("fall") + path["t_buffer_pre_ns"]
               + restore_ns(vdd, cell["c_line_ff"], cell["i_restore_ua"], cell["r_restore_kohm"]))

    out.update(access_model_ns=access, f_max_mhz=f_max_mhz(access, restore), split_model_mv=split * 1e3,
               offset_sigma_mv=offset, noise_estimate_mv=noise["noise_uv"] * 1e-3,
               read_margin_sigma=split * 1e3 / sigma, log10_read_failure=log10_failure(split * 1e3, sigma),
               t_ctrl_ns=t_ctrl, t_buffer_se_ns=path["t_buffer_se_ns"], t_chain_ns=path["t_chain_ns"],
               t_enable_ns=path["t_enable_ns"], t_wordline_ns=t_wordline, tau_wordline_ps=tau_wordline * 1e3,
               t_wordline_deck_ns=t_ctrl + path["t_wl50_ns"] + t_wire, t_open_ns=t_open,
               t_develop_ns=t_se - t_wl, t_develop_full_ns=t_develop_full,
               split_line_mv=split_line * 1e3, tau_mux_ps=tau_mux * 1e3, pair_coupling=coupling,
               t_sense_ns=t_sense, t_output_ns=path["t_output_ns"], tau_latch_ps=tau_latch * 1e3,
               tau_bitline_ns=tau_bl, restore_model_ns=restore,
               i_cell_ua=cell["i_cell_ua"], c_line_ff=cell["c_line_ff"], c_wordline_ff=c_wordline_ff,
               wordline_wire_ff=wordline_wire_ff, bitline_wire_ff=bitline_wire_ff, cap_factor=factor,
               r_driver_kohm=driver["r_driver_kohm"])

    # transistors, for comparison
    transistor = simulate(folder, "access", access_deck(header, netlist, folder),
                          ["t_access_ns", "bl_diff_mv", "t_se0_ns", "t_se1_ns", "t_wordline0_ns", "t_wordline1_ns"])
    out.update(access_transistor_ns=transistor["t_access_ns"], split_transistor_mv=transistor["bl_diff_mv"],
               t_se_transistor_ns=max(transistor["t_se0_ns"], transistor["t_se1_ns"]),
               t_wordline_transistor_ns=max(transistor["t_wordline0_ns"], transistor["t_wordline1_ns"]))
    out["access_error_pct"] = 100 * abs(access - transistor["t_access_ns"]) / transistor["t_access_ns"]
    out["split_error_pct"] = 100 * abs(split * 1e3 - transistor["bl_diff_mv"]) / transistor["bl_diff_mv"]
    return out


def bench_environment():
    """Corner header, netlist, run folder and supply that signoff sets for a command bench."""
    try:
        return (os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_DIR"],
                float(os.environ["SIGNOFF_VDD"]))
    except (KeyError, ValueError) as error:
        raise ValueError(f"the bench environment is incomplete ({error})") from None


def main():
    try:
        header, netlist, folder, vdd = bench_environment()
    except ValueError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    try:
        results = run(header, netlist, folder, vdd)
    except (ValueError, RuntimeError, OSError) as error:
        print(error, file=sys.stderr)
        return 1
    print("* model figures; noise_estimate_mv is an estimate from .noise, and so are")
    print("* read_margin_sigma and log10_read_failure, which use it")
    for name, number in results.items():
        print(f"{name} = {number:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
