# ==============================================================================
# benches.py  -  types out the whole-macro and row-path benches
# ==============================================================================
"""Write benches/macro_rw.sp, rw_power.sp, read_access.sp, model_access.sp, the
standby decks and row_path.sp.

Run as `python3 -m kemram.benches` from the project root. Each whole-macro deck
drives the macro pins from PWL sources through kit sg13g2_buf_2 cells, runs the
controller in d_cosim, and measures the analog macro on its own supply.
row_path drives the row path alone with the controller's outputs as PWL sources.
"""

import re
import sys
from pathlib import Path

from kemram import netlists

ROWS = 16
BITS = 8
WORDS = 32
PERIOD_NS = 10.0
EDGE_NS = 0.1
FIRST_EDGE_NS = 10.0
RESET_RELEASE_NS = 2.0
SYNC_CYCLES = 3
INPUT_CHANGE_NS = 1.0
STEP_NS = 0.05
MAX_STEP_NS = 0.5

LEAVES = ["bitcell", "precharge", "column_mux", "write_driver", "sense_amp", "output_latch",
          "row_decoder", "wordline_enable", "wordline_driver", "sense_delay", "write_enable", "ctrl_buffer",
          "ctrl_hold"]
LEVELS = ["column_cells", "column_wires", "column", "column_core", "slice", "array", "row_path", "kemram_analog"]
PINS = ["rst_n", "cs", "we"] + [f"addr{bit}" for bit in reversed(range(5))] + [f"din{bit}" for bit in reversed(range(BITS))]

BANNER = "* " + "=" * 78


# ------------------------------------------------------------------------------
# Cycles
# ------------------------------------------------------------------------------

class Cycle:
    """One clock cycle: kind is write, read or idle. reset_at_ns pulls rst_n low inside it."""

    def __init__(self, kind, address=0, data=0, reset_at_ns=None, release_at_ns=None):
        self.kind, self.address, self.data = kind, address, data
        self.reset_at_ns, self.release_at_ns = reset_at_ns, release_at_ns

    @property
    def row(self):
        return self.address >> 1

    @property
    def column(self):
        return self.address & 1


def edge(index):
    """The rising clk edge of cycle index, in ns."""
    return FIRST_EDGE_NS + index * PERIOD_NS


def checkerboard(row, column):
    """Physical checkerboard: bit b of word (row, column) sits in column 2b + column."""
    return 0xFF if (row + column) % 2 else 0x00


def write_order(first_column):
    """One column of every row before the other, so no write rewrites a half-selected neighbour.

    A write to one column that upsets the other column's cell in its row is
    then read back, not written over. Each pass of macro_rw starts on another
    column, so both directions are read.
    """
    return [row * 2 + column for column in (first_column, 1 - first_column) for row in range(ROWS)]


def read_order(data):
    """Every word once, consecutive words with different data and rows far apart."""
    left, order = list(range(WORDS)), []
    while left:
        last = order[-1] if order else None
        candidates = [word for word in left if last is None or data[word] != data[last]] or left
        if last is None:
            choice = candidates[0]
        else:
            choice = max(candidates, key=lambda word: (bin((word >> 1) ^ (last >> 1)).count("1"), -word))
        order.append(choice)
        left.remove(choice)
    return order


def start():
    return [Cycle("idle") for _ in range(SYNC_CYCLES)]


def macro_rw_cycles():
    cycles = start()
    for first_column, inverse in ((0, False), (1, True)):
        data = {word: checkerboard(word >> 1, word & 1) ^ (0xFF if inverse else 0) for word in range(WORDS)}
        cycles += [Cycle("write", word, data[word]) for word in write_order(first_column)]
        cycles += [Cycle("read", word, data[word]) for word in read_order(data)]
    return cycles


def own_byte(word):
    """Each word its own byte: the address in the low bits, its complement above."""
    return (word | ((~word & 0x7) << 5)) & 0xFF


def rw_power_cycles():
    cycles = start()
    for word in range(WORDS):
        cycles.append(Cycle("write", word, own_byte(word)))
        if word:
            cycles.append(Cycle("read", word - 1, own_byte(word - 1)))
    cycles.append(Cycle("read", WORDS - 1, own_byte(WORDS - 1)))
    return cycles


FAR_WORD = ROWS * 2 - 1  # row 15, column 1: bit 7 of it is column 15


def read_access_cycles():
    cycles = start()
    # dout starts at 0, so the 1 is read first and each read moves dout7
    cycles += [Cycle("write", FAR_WORD - 1, 0x00), Cycle("write", FAR_WORD, 0xFF), Cycle("read", FAR_WORD, 0xFF),
               Cycle("write", FAR_WORD, 0x00), Cycle("write", FAR_WORD - 1, 0xFF), Cycle("read", FAR_WORD, 0x00)]
    # reset 2.5 ns into a write of word 1; word 0 of the same row must keep its data
    cycles += [Cycle("write", 0, 0xA5), Cycle("write", 1, 0x00, reset_at_ns=2.5, release_at_ns=7.0)]
    cycles += [Cycle("idle") for _ in range(SYNC_CYCLES)]
    cycles += [Cycle("read", 0, 0xA5)]
    return cycles


# ------------------------------------------------------------------------------
# Power-up state
# ------------------------------------------------------------------------------
# A symmetric cell solves to its metastable point in the operating point and
# stays there in a transient with no noise, drawing crowbar current. Every cell
# and output latch therefore gets an initial condition. High nodes start at 1.0 V,
# below the lowest supply, and settle to the rail in the first nanosecond.

IC_HIGH_V = 1.0


def cell_nodes(word, bit, extracted_core=True):
    """Storage nodes q and qb of one cell.

    The core's cells are named as in its extracted netlist, which is flat
    (xcol/xb3/q becomes xcol_xb3_q); the other column keeps its hierarchy.
    """
    row, column = word >> 1, word & 1
    if column == 1 and not extracted_core:
        cell = f"xdut.xarray.xs{bit}.xcore.xcol.xb{row}."
    elif column == 1:
        cell = f"xdut.xarray.xs{bit}.xcore.xcol_xb{row}_"
    else:
        cell = f"xdut.xarray.xs{bit}.xother.xcells.xb{row}."
    return cell + "q", cell + "qb"


def initial_state(words, extracted_core=True):
    """.ic lines that store words[word] in every cell and 0 in every output latch."""
    settings = []
    for word in range(WORDS):
        for bit in range(BITS):
            value = (words[word] >> bit) & 1
            q, qb = cell_nodes(word, bit, extracted_core)
            settings += [f"v({q})={IC_HIGH_V if value else 0}", f"v({qb})={0 if value else IC_HIGH_V}"]
    for bit in range(BITS):
        settings += [f"v(xdut.xarray.xs{bit}.xol.q)=0", f"v(xdut.xarray.xs{bit}.xol.qb)={IC_HIGH_V}"]
    return [".ic " + " ".join(settings[start:start + 4]) for start in range(0, len(settings), 4)]


def inverse_checkerboard():
    return {word: checkerboard(word >> 1, word & 1) ^ 0xFF for word in range(WORDS)}


# ------------------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------------------

def levels(cycles):
    """Each pin's value for every cycle; a pin takes its new value INPUT_CHANGE_NS after the previous edge.

    An idle cycle holds addr and din at 0, a bus cycle is idle with its
    address and data on the pins.
    """
    values = {pin: [] for pin in PINS}
    for cycle in cycles:
        active = cycle.kind in ("read", "write")
        driven = active or cycle.kind == "bus"
        values["cs"].append(int(active))
        values["we"].append(int(cycle.kind == "write"))
        for bit in range(5):
            values[f"addr{bit}"].append((cycle.address >> bit) & 1 if driven else 0)
        for bit in range(BITS):
            values[f"din{bit}"].append((cycle.data >> bit) & 1 if cycle.kind in ("write", "bus") else 0)
    return values


def pwl(points, edge_ns=EDGE_NS):
    """points are (ns, 0 or 1) from 0; each change gets a ramp of edge_ns."""
    words, level = ["0", "0"], 0
    for time, value in points:
        if value != level:
            words += [f"{time:g}n", "{vdd}" if level else "0", f"{time + edge_ns:g}n", "{vdd}" if value else "0"]
            level = value
    return " ".join(words)


def reset_points(cycles):
    points = [(RESET_RELEASE_NS, 1)]
    for index, cycle in enumerate(cycles):
        if cycle.reset_at_ns is not None:
            points += [(edge(index) + cycle.reset_at_ns, 0), (edge(index) + cycle.release_at_ns, 1)]
    return points


def stimulus(cycles, clock=True):
    values = levels(cycles)
    changes = {pin: [(edge(index) - PERIOD_NS + INPUT_CHANGE_NS if index else 0.0, value)
                     for index, value in enumerate(values[pin])] for pin in PINS[1:]}
    return pin_sources(changes, reset_points(cycles), clock)


def pin_sources(changes, resets, clock=True):
    """Supplies, clock, rst_n from its (ns, level) points, the other pins from theirs, and the pin drivers."""
    lines = ["VDD      vdd    0  {vdd}",
             "VMACRO   vdd    vdd_macro  0"]
    if clock:
        lines.append(f"Vclk     clk_pin 0 pulse(0 {{vdd}} {FIRST_EDGE_NS:g}n {EDGE_NS:g}n {EDGE_NS:g}n "
                     f"{PERIOD_NS / 2 - EDGE_NS:g}n {PERIOD_NS:g}n)")
    else:
        lines.append("Vclk     clk_pin 0 0")
    lines.append(f"Vrst_n   rst_n_pin 0 pwl({pwl(resets)})")
    lines += [f"V{pin:<7} {pin}_pin 0 pwl({pwl(changes[pin])})" for pin in PINS[1:]]
    lines += ["", "* pin drivers"]
    lines += [f"XBIN{pin:<7} {pin}_i {pin}_pin vdd 0 sg13g2_buf_2" for pin in ["clk"] + PINS]
    return lines


def controller_delays(text, delays):
    """controller.inc with the rise and fall delays of the named d_buffer models replaced, in ns."""
    for name, (rise, fall) in delays.items():
        pattern = rf"(^\.model\s+{name}\s+d_buffer\s+)rise_delay=\S+\s+fall_delay=\S+"
        text, count = re.subn(pattern, rf"\g<1>rise_delay={rise:g}n fall_delay={fall:g}n", text, flags=re.M)
        if count != 1:
            raise ValueError(f"benches: controller.inc has no d_buffer model {name}")
    return text


def localise(text, header, netlist, folder, delays=None):
    """A generated deck with a sign-off run's corner header and netlist in place of its models and cells.

    Cells that the netlist holds are dropped from the includes, the others are
    taken from cells/, and the controller's bridges are copied into folder
    with the project's root filled in and, if given, other output delays.
    """
    root = Path(__file__).resolve().parent.parent
    cells = set(re.findall(r"^\.subckt\s+(\w+)", Path(netlist).read_text(), re.M | re.I))
    controller = Path(folder, "controller.inc")
    bridges = Path(root, "benches", "controller.inc").read_text().replace("$ROOT", str(root))
    controller.write_text(controller_delays(bridges, delays or {}))
    lines, placed = [], False
    for line in text.splitlines():
        include = re.match(r"\.include\s+\.\./cells/(\w+)\.sp", line)
        if line.startswith(".lib ") or line.startswith(".param vdd="):
            if not placed:
                lines += [f".include {header}", f".include {netlist}"]
                placed = True
        elif include and include.group(1) in cells:
            continue
        elif include:
            lines.append(f".include {root / 'cells' / include.group(1)}.sp")
        elif line.strip() == ".include controller.inc":
            lines.append(f".include {controller}")
        else:
            lines.append(line)
    if not placed:
        raise ValueError("benches: the deck has no model lines to replace")
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

# Options. KLU and reltol 1e-3 halve the time of the long runs, and reltol
# 1e-4 failed the operating point of the whole macro. XSPICE drops
# trtol to 1 for the whole circuit when any code model is present, which
# doubled the time points with no change of figure, so it is set back to 7.
# With the extracted core's coupling capacitors, KLU kept its first pivots
# and lost accuracy, so Newton took about 30 iterations a time point against
# 3 on the schematic; pivrel=1 makes it pivot on the largest entry again.
# The operating point at ss_cold failed its gmin and source stepping once the
# sense-delay chain was shortened by the planted fault; 300 Newton iterations
# a step in place of 100 let the dynamic gmin stepping converge. The direct
# Newton solve that comes first spent its 300 iterations and failed at tt and
# at ss_cold, so noopiter goes to gmin stepping at once: about 30 s less for
# every whole-macro run, with the same transient.
LONG_RUN = "noopiter method=gear reltol=1e-3 klu pivrel=1 itl1=300"
XSPICE_TRTOL = "set xtrtol=7"

# The model bench's cut runs at every corner of every model fault. With the
# last sense-delay pair at minimum length every stepping failed at ss_cold on
# a singular matrix; 1 pS from each node to ground (rshunt) lets dynamic gmin
# stepping converge and left t_access and the split at ss_cold unchanged. The
# run stops in the clock-high half of the last read, but the pins still change
# 1 ns into it, because those break points set the time steps of the read and
# removing them moved t_read1 by 6 ps at tt.
MODEL_RUN = LONG_RUN + " rshunt=1e12"


def header(name, description, options=LONG_RUN):
    lines = [f"{name}  -  {description}", BANNER, f"* {name}.sp  -  {description}", BANNER,
             "* Generated by kemram/benches.py; edit the generator, not this file.", "",
             ".lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt",
             ".lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ",
             ".include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"]
    lines += [f".include ../cells/{cell}.sp" for cell in LEAVES + LEVELS]
    lines += [".include controller.inc", "", ".param vdd=1.2", ".csparam half={vdd/2}",
              f".options {options}", ""]
    return lines


def macro(cycles, words, clock=True, extracted_core=True):
    return rule("Stimulus and macro") + stimulus(cycles, clock) + macro_body(words, extracted_core)


def macro_body(words, extracted_core=True):
    """The analog macro on its own supply, its dout loads and its power-up state."""
    data = " ".join(f"wdata{bit}_c" for bit in reversed(range(BITS)))
    read_pins = " ".join(f"dout{bit}" for bit in reversed(range(BITS)))
    lines = ["", f"XDUT pre_n_c row3_c row2_c row1_c row0_c col_c wl_en_c we_en_c {data}",
             f"+ se_launch_c {read_pins} vdd_macro 0 kemram_analog", "", "* dout loads: 20 fF, a kit buffer and its wire"]
    for bit in range(BITS):
        lines += [f"CDOUT{bit}   dout{bit} 0 20f",
                  f"XCWDOUT{bit} dout{bit} 0 cparasitic c=5f",
                  f"XBOUT{bit}   dout{bit}_load dout{bit} vdd 0 sg13g2_buf_2"]
    lines += ["", "* power-up state"] + initial_state(words, extracted_core)
    return lines


def stop_ns(cycles):
    return edge(len(cycles))


def word_lines():
    return [f"v(xdut.wl{row})" for row in range(ROWS)]


def half_selected_lines():
    """Both bit lines of both columns of every slice: the post script picks the half-selected pair."""
    return [f"v(xdut.xarray.xs{bit}.{line})" for bit in range(BITS) for line in ("obl", "oblb", "bl", "blb")]


def outputs():
    return [f"v(dout{bit})" for bit in range(BITS)]


def rule(title):
    return [BANNER[:2] + "-" * 78, f"* {title}", BANNER[:2] + "-" * 78]


def waveform_file(name, vectors):
    """Control lines that write the measured nodes for the post script, on the simulator's own time points."""
    return ["set wr_singlescale", "set wr_vecnames", f"wrdata {name}.txt v(vdd) {' '.join(vectors)}"]


def transient(cycles, stop=None):
    return [XSPICE_TRTOL, f"tran {STEP_NS:g}n {stop or stop_ns(cycles):g}n 0 {MAX_STEP_NS:g}n"]


def macro_rw():
    cycles = macro_rw_cycles()
    vectors = outputs() + word_lines() + half_selected_lines()
    lines = header("macro_rw", "checkerboard written and read at 100 MHz")
    lines += ["* The physical checkerboard and its inverse are written to all 32 words,",
              "* column 0 of every row before column 1 in the first pass and column 1",
              "* first in the second, so a half-select upset in either direction is read",
              "* back. The pins change 1 ns after each rising edge. Words are read in an",
              "* order where consecutive words and rows differ. kemram/macro_post.py",
              "* counts the correct bits and finds the",
              "* highest unselected word line near each clock edge and the lowest",
              "* half-selected bit line before its word line is half open.", ""]
    lines += macro(cycles, inverse_checkerboard())
    lines += [""] + rule("Analysis")
    lines += [f".save v(vdd) {' '.join(vectors)}", ".control"] + transient(cycles)
    lines += waveform_file("macro_rw", vectors) + [".endc", "", ".end"]
    return lines


def rw_power():
    cycles = rw_power_cycles()
    steady = (edge(SYNC_CYCLES + 2), edge(len(cycles) - 1))
    lines = header("rw_power", "supply power at 100 MHz, writes and reads alternating")
    lines += ["* Every word gets its own byte. Writes alternate with reads of the word",
              "* written before. The power of the analog macro alone (the controller and",
              "* the pin drivers are on another supply) is averaged over the steady cycles.",
              "* kemram/macro_post.py counts the correct bits. Every cell starts with the",
              "* complement of its word's byte, so each write flips all eight bits.", ""]
    lines += macro(cycles, {word: own_byte(word) ^ 0xFF for word in range(WORDS)})
    lines += [""] + rule("Analysis and figures")
    lines += [f".save v(vdd) {' '.join(outputs())} i(vmacro)", ".control"] + transient(cycles)
    lines += [f"meas tran i_macro avg i(vmacro) from={steady[0]:g}n to={steady[1]:g}n",
              f"meas tran v_supply avg v(vdd) from={steady[0]:g}n to={steady[1]:g}n",
              "let p_avg_uw = 1e6 * v_supply * i_macro",
              "print p_avg_uw"]
    lines += waveform_file("rw_power", outputs()) + [".endc", "", ".end"]
    return lines


DATA_LINE = "v(xdut.xarray.xs7.dl)"
DATA_LINE_BAR = "v(xdut.xarray.xs7.dlb)"


def access_measures(cycles):
    """Control lines for clk to dout7 and the data-line split at se, the worse of the first two reads."""
    reads = [index for index, cycle in enumerate(cycles) if cycle.kind == "read"][:2]
    lines = [f"let split = abs({DATA_LINE} - {DATA_LINE_BAR})", "let t_access_ns = 0", "let bl_diff_mv = 1e6"]
    for number, index in enumerate(reads):
        start = edge(index)
        direction = "fall" if cycles[index].data & 0x80 == 0 else "rise"
        lines += [f"meas tran t_read{number} trig v(clk_i) val=$&half rise=1 td={start - 1:g}n "
                  f"targ v(dout7) val=$&half {direction}=1 td={start:g}n",
                  f"meas tran diff_read{number} find split when v(xdut.se)=$&half rise=1 td={start:g}n",
                  f"if t_read{number} * 1e9 gt t_access_ns",
                  f"  let t_access_ns = t_read{number} * 1e9",
                  "end",
                  f"if diff_read{number} * 1000 lt bl_diff_mv",
                  f"  let bl_diff_mv = diff_read{number} * 1000",
                  "end"]
    return lines


def read_access():
    cycles = read_access_cycles()
    reads = [index for index, cycle in enumerate(cycles) if cycle.kind == "read"]
    lines = header("read_access", "clock to data out on the far column")
    lines += ["* Row 15 of column 15 (bit 7 of word 31) is written 1 and 0 and read, with",
              "* the opposite data in the half-selected word 30. The access time is clk to",
              "* dout7 at vdd/2, the differential is that of the data lines at se, and the",
              "* worse of the two reads is kept. Then a write of word 1 is cut by reset",
              "* 2.5 ns after its edge, and word 0, in the same row, is read back and its",
              "* bits counted by kemram/macro_post.py.", ""]
    lines += macro(cycles, inverse_checkerboard())
    lines += [""] + rule("Analysis and figures")
    lines += [f".save v(vdd) v(clk_i) {' '.join(outputs())} {DATA_LINE} {DATA_LINE_BAR} v(xdut.se)", ".control"]
    lines += transient(cycles)
    lines += access_measures(cycles)
    lines += ["print t_access_ns", "print bl_diff_mv"]
    lines += waveform_file("read_access", outputs()) + [".endc", "", ".end"]
    return lines


def model_access_cycles():
    """The two reads of read_access and the writes before them, without its reset test."""
    return read_access_cycles()[:SYNC_CYCLES + 6] + [Cycle("idle")]


def model_access():
    cycles = model_access_cycles()
    reads = [index for index, cycle in enumerate(cycles) if cycle.kind == "read"]
    lines = header("model_access", "transistor access for the model bench", MODEL_RUN)
    lines += ["* The reads of read_access, run by the model bench with the corner's header",
              "* and netlist in place of the model and cell lines. Besides clk to dout7",
              "* and the split at se it prints when se and the far word line cross vdd/2,",
              "* for the model's stage sums.", ""]
    lines += macro(cycles, inverse_checkerboard())
    lines += [""] + rule("Analysis and figures")
    lines += [f".save v(clk_i) v(dout7) {DATA_LINE} {DATA_LINE_BAR} v(xdut.se) v(xdut.wl15) v(xdut.xrow.wle)", ".control"]
    lines += transient(cycles, stop=edge(reads[-1]) + PERIOD_NS / 2)
    lines += access_measures(cycles)
    for number, index in enumerate(reads):
        start = edge(index)
        for name, node in (("se", "v(xdut.se)"), ("wle", "v(xdut.xrow.wle)"), ("wordline", "v(xdut.wl15)")):
            lines += [f"meas tran t_{name}{number} trig v(clk_i) val=$&half rise=1 td={start - 1:g}n "
                      f"targ {node} val=$&half rise=1 td={start:g}n",
                      f"let t_{name}{number}_ns = t_{name}{number} * 1e9",
                      f"print t_{name}{number}_ns"]
        lines += [f"let t_read{number}_ns = t_read{number} * 1e9", f"print t_read{number}_ns",
                  f"let split{number}_mv = diff_read{number} * 1000", f"print split{number}_mv"]
    lines += ["print t_access_ns", "print bl_diff_mv", ".endc", "", ".end"]
    return lines


# ------------------------------------------------------------------------------
# Row path alone
# ------------------------------------------------------------------------------

# Controller output delays after the clock edge at the slow Liberty corner,
# each with the 20 ps of the bridges and the library: the clock gate for the
# strobes (0.256 ns rising, 0.224 ns falling, as in benches/controller.inc)
# and the ungated latch for the row bits (0.44 ns). The gated latch of
# benches/controller.inc gives the row bits 0.69 ns; either way they settle
# more than 4 ns before the rising edge that the bench times.
ROW_FIRST_EDGE_NS = 5.0
STROBE_RISE_NS = 0.276
STROBE_FALL_NS = 0.244
ROW_BIT_NS = 0.46
BRIDGE_EDGE_NS = 0.05
ROW_BITS = 4
ACCESS_WIDTH_UM = 0.2     # access device of cells/bitcell.sp
COLUMNS = 16


def row_edge(address):
    """The rising clock edge of the cycle that opens address, in ns."""
    return ROW_FIRST_EDGE_NS + address * PERIOD_NS


def row_stop_ns():
    return row_edge(ROWS)


def row_path_stimulus():
    strobe = []
    for address in range(ROWS):
        strobe += [(row_edge(address) + STROBE_RISE_NS, 1), (row_edge(address) + PERIOD_NS / 2 + STROBE_FALL_NS, 0)]
    lines = ["VDD     vdd      0  pwl(0 0 0.2n {vdd})",
             f"VPRE    pre_n_c  0  pwl({pwl(strobe, BRIDGE_EDGE_NS)})",
             f"VWLEN   wl_en_c  0  pwl({pwl(strobe, BRIDGE_EDGE_NS)})"]
    for bit in reversed(range(ROW_BITS)):
        changes = [(row_edge(address) - PERIOD_NS / 2 + ROW_BIT_NS, (address >> bit) & 1) for address in range(ROWS)]
        lines.append(f"VROW{bit}   row{bit}_c   0  pwl({pwl(changes, BRIDGE_EDGE_NS)})")
    return lines


def row_path_loads():
    gates = ACCESS_WIDTH_UM * COLUMNS
    lines = ["* pre_n: the bit-line and data-line precharge gates of 16 columns and",
             "* 8 slices (1.3 um of PMOS each) and the wire across the array",
             "XLPRE   vdd  pre_n  vdd  vdd  sg13_lv_pmos  w=31.2u  l=0.13u  ng=24",
             "XCWPRE  pre_n  0  cparasitic c=9f", "",
             "* hold: the clock gates of the nine holds (0.9 um of PMOS and 0.3 um of",
             "* NMOS each) and the wire across the array",
             "XLHOLDP vdd  hold   vdd  vdd  sg13_lv_pmos  w=8.1u   l=0.13u  ng=9",
             "XLHOLDN 0    hold   0    0    sg13_lv_nmos  w=2.7u   l=0.13u  ng=9",
             "XCWHOLD hold  0  cparasitic c=9f", "",
             "* done: the write enable at rest, as in a read",
             "XWREN   vdd  done  wr_en  vdd 0 write_enable",
             "XCWWREN wr_en  0  cparasitic c=9f", "",
             "* Word lines: in each column one access gate sees its cell node at 0 and the",
             "* other at vdd. Each group of 16 is one device of 16 fingers, with its",
             "* source and drain on the rail of the cell node so that no bit-line current",
             "* flows. The wire is the extracted figure of the partner column, taken for",
             "* all 16 columns (the drawn core's own lines read 0.93 to 0.96 fF a column)."]
    for row in range(ROWS):
        wire = COLUMNS * netlists.WORDLINE_FF[row]
        lines += [f"XLZ{row:<3} 0    wl{row:<3} 0    0    sg13_lv_nmos  w={gates:g}u  l=0.13u  ng={COLUMNS}",
                  f"XLO{row:<3} vdd  wl{row:<3} vdd  0    sg13_lv_nmos  w={gates:g}u  l=0.13u  ng={COLUMNS}",
                  f"XCWL{row:<2} wl{row:<3} 0  cparasitic c={wire:.2f}f"]
    return lines


def row_path_measures():
    """Control lines: addresses that open their own line alone, and the highest other line.

    A cycle's window runs from its rising edge to the next one. A line is open
    when it rises above half of vdd. A failed measure prints an error and
    leaves both figures out.
    """
    numbers = " ".join(str(number) for number in range(ROWS))
    return ["let failures = 0", "let rows_single = 0", "let highest_other = 0",
            f"foreach address {numbers}",
            "  let selected = $address",
            f"  let start = {ROW_FIRST_EDGE_NS * 1e-9:g} + selected * {PERIOD_NS * 1e-9:g}",
            f"  let stop = start + {PERIOD_NS * 1e-9:g}",
            "  let lines_open = 0",
            "  let own_open = 0",
            f"  foreach row {numbers}",
            "    let line = $row",
            "    let peak = -1e3",
            "    meas tran peak max v(wl$row) from=$&start to=$&stop",
            "    if peak lt -1",
            "      echo \"error: address $address: no peak of wl$row\"",
            "      let failures = failures + 1",
            "    end",
            "    if peak gt supply/2",
            "      let lines_open = lines_open + 1",
            "    end",
            "    if line eq selected",
            "      if peak gt supply/2",
            "        let own_open = 1",
            "      end",
            "    else",
            "      if peak gt highest_other",
            "        let highest_other = peak",
            "      end",
            "    end",
            "  end",
            "  if (lines_open eq 1) & (own_open eq 1)",
            "    let rows_single = rows_single + 1",
            "  else",
            "    echo \"address $address: $&lines_open lines open, its own $&own_open\"",
            "  end",
            "end",
            "if failures eq 0",
            "  let wl_other_pct = 100 * highest_other / supply",
            "  print rows_single",
            "  print wl_other_pct",
            "else",
            "  echo \"error: $&failures measures failed, no figures\"",
            "end"]


def row_path():
    lines = ["row_path  -  each row address opens its own word line alone", BANNER,
             "* row_path.sp  -  each row address opens its own word line alone", BANNER,
             "* Generated by kemram/benches.py; edit the generator, not this file.", "",
             ".lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt",
             ".lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ"]
    lines += [f".include ../cells/{cell}.sp" for cell in
              ("ctrl_buffer", "row_decoder", "wordline_enable", "wordline_driver", "write_enable", "row_path")]
    lines += ["", ".param vdd=1.2", ".csparam supply={vdd}", ".options method=gear reltol=1e-4", "",
              "* The macro's row path opens the sixteen row addresses in turn at 100 MHz,",
              "* with the strobes and row bits as the controller gives them. Every cycle is",
              "* a write as far as the row path can tell: the sense delay rests, so",
              "* se_early_n stays high and each line is open for the whole access phase.",
              "* The supply ramps from 0 V, because the dynamic rows and keepers have no",
              "* unique operating point at ss_cold.", ""]
    lines += rule("Controller outputs") + row_path_stimulus() + [""]
    lines += rule("Strobe buffers and row path, as in kemram_analog")
    lines += ["XBPRE   pre_n_c  pre_n  pre_n_x  vdd 0 ctrl_buffer fanout=12",
              "XBWLEN  wl_en_c  wl_en  wl_en_x  vdd 0 ctrl_buffer fanout=2 first=1",
              f"XROW    {' '.join(f'row{bit}_c' for bit in reversed(range(ROW_BITS)))} pre_n wl_en vdd "
              f"{' '.join(f'wl{row}' for row in range(ROWS))}",
              "+ done hold vdd 0 row_path", ""]
    lines += rule("Loads of the array") + row_path_loads() + [""]
    lines += rule("Analysis and figures")
    lines += [f".save {' '.join(f'v(wl{row})' for row in range(ROWS))}", ".control",
              f"tran {STEP_NS:g}n {row_stop_ns():g}n 0 {MAX_STEP_NS:g}n"]
    lines += row_path_measures() + [".endc", "", ".end"]
    return lines


TOGGLE_PERIOD_NS = 100
TOGGLED_PINS = ("addr0", "din0")


def idle_current(name, description, notes, cycles, figure, stop_ns, toggled=()):
    """An idle macro with the clock stopped; its current averaged from 100 ns to the end."""
    words = {word: checkerboard(word >> 1, word & 1) for word in range(WORDS)}
    lines = header(name, description) + notes + [""]
    body = macro([Cycle("idle") for _ in range(cycles)], words, clock=False)
    for pin in toggled:
        source = next(index for index, line in enumerate(body) if line.startswith(f"V{pin} "))
        half = TOGGLE_PERIOD_NS / 2
        body[source] = (f"V{pin:<7} {pin}_pin 0 pulse(0 {{vdd}} 100n {EDGE_NS:g}n {EDGE_NS:g}n "
                        f"{half - EDGE_NS:g}n {TOGGLE_PERIOD_NS:g}n)")
    lines += body
    lines += [""] + rule("Analysis and figures")
    lines += [".save i(vmacro)", ".control", XSPICE_TRTOL, f"tran 1n {stop_ns}n",
              f"meas tran i_macro avg i(vmacro) from=100n to={stop_ns}n",
              f"let {figure} = i_macro * 1e6", f"print {figure}", ".endc", "", ".end"]
    return lines


def standby():
    notes = ["* The clock is held low and cs low, so every strobe rests, and the cells hold",
             "* the checkerboard. The current of the analog macro is averaged over the",
             "* second 100 ns, after the start-up transient."]
    return idle_current("standby", "idle current with the clock stopped", notes, 20, "i_standby_ua", 200)


def standby_toggle():
    notes = ["* As standby, but addr0 and din0 toggle at 10 MHz from 100 ns, as a shared",
             "* bus might while the macro is idle. The address and data latches follow",
             "* the pins only while cs is high or rst_n is low, so they close when rst_n",
             "* rises at 2 ns and the edges stop at the controller. Only the analog",
             "* macro's current is measured; the controller is co-simulated logic."]
    return idle_current("standby_toggle", "idle current with two inputs toggling", notes, 30,
                        "i_toggle_ua", 300, TOGGLED_PINS)


ENERGY_GROUP = 4


def cycle_energy_cycles():
    """Writes that flip every bit, reads that move every dout bit, idle cycles, idle cycles under a busy bus."""
    first, second = 9, 9 ^ 0x1F
    cycles = start()
    cycles += [Cycle("write", word, own_byte(word)) for word in (first, second, 13, 18)]
    cycles += [Cycle("read", word, own_byte(word)) for word in (second, first, second, first, second)]
    cycles += [Cycle("read", 0, 0x00)]
    cycles += [Cycle("idle") for _ in range(ENERGY_GROUP)]
    cycles += [Cycle("bus", word, 0xFF if index % 2 else 0x00) for index, word in enumerate((31, 0, 31, 0))]
    cycles += [Cycle("idle")]
    return cycles, {word: own_byte(word) ^ 0xFF for word in range(WORDS)} | {0: 0x00}


def cycle_energy():
    cycles, words = cycle_energy_cycles()
    kinds = [cycle.kind for cycle in cycles]
    groups = {"write": kinds.index("write"), "read": kinds.index("read") + 1,
              "idle": kinds.index("idle", SYNC_CYCLES), "bus": kinds.index("bus")}
    lines = header("cycle_energy", "energy of one read, write and idle cycle")
    lines += ["* Four writes that flip all eight bits of their words, then reads that",
              "* alternate between words 9 and 22, whose bytes differ in every bit, so each",
              "* of the four counted reads moves all eight dout bits. A read of word 0",
              "* (0x00) leaves the pins at 0 before four clocked cycles with cs low",
              "* and static pins, and four with cs low while addr and din toggle between",
              "* words 31 and 0 and bytes 0xFF and 0x00. Each group's charge from the",
              "* analog macro's supply, times vdd, over its four cycles gives the energy",
              "* of one cycle of that kind.", ""]
    lines += macro(cycles, words)
    lines += [""] + rule("Analysis and figures")
    lines += [".save v(vdd) i(vmacro)", ".control"] + transient(cycles)
    lines += [f"meas tran v_supply avg v(vdd) from={edge(SYNC_CYCLES):g}n to={stop_ns(cycles):g}n"]
    for name, first in groups.items():
        lines += [f"meas tran q_{name} integ i(vmacro) from={edge(first):g}n to={edge(first + ENERGY_GROUP):g}n",
                  f"let e_{name}_pj = 1e12 * q_{name} * v_supply / {ENERGY_GROUP}",
                  f"print e_{name}_pj"]
    lines += [".endc", "", ".end"]
    return lines


def main(root="."):
    for name, lines in (("macro_rw", macro_rw()), ("rw_power", rw_power()),
                        ("read_access", read_access()), ("model_access", model_access()),
                        ("standby", standby()), ("standby_toggle", standby_toggle()),
                        ("row_path", row_path()), ("cycle_energy", cycle_energy())):
        Path(root, "benches", f"{name}.sp").write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main(*sys.argv[1:])
