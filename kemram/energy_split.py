# ==============================================================================
# energy_split.py  -  supply energy of the macro by block group
# ==============================================================================
"""Type out a copy of the analog macro with one supply port for each block group,
the bench that measures them, and the table of its figures.

    python3 -m kemram.energy_split                  writes benches/energy_split/ and benches/energy_split.sp
    python3 -m kemram.energy_split bits [FOLDER]    correct bits of the bench's reads (its post script)
    python3 -m kemram.energy_split table LOG CSV    the figures printed in LOG as a CSV table

The copy is read from the IP's own level netlists in cells/, so it follows them.
Only the supply connection of each instance changes.
"""

import fnmatch
import math
import os
import re
import sys
from pathlib import Path

from kemram import benches, macro_post

ROOT = Path(__file__).resolve().parents[1]
SUFFIX = "_split"
SPLIT_FILE = "energy_split/kemram_split.sp"

# ------------------------------------------------------------------------------
# Block groups
# ------------------------------------------------------------------------------
# Each group: its supply name, its words for the table, and the leaf instances
# on that supply, as (level, instance pattern).

GROUPS = [
    ("columns",          "16 columns: cells, bit-line precharge and equalize, mux",
     [("column_cells", "XB*"), ("column_cells", "XPRE"), ("column_cells", "XMUX")]),
    ("data_precharge",   "precharge of dl and dlb, 8 slices",
     [("column_core", "XDPRE")]),
    ("sense_amps",       "8 sense_amp",
     [("column_core", "XSA")]),
    ("output_latches",   "8 output_latch with the dout drivers and their loads",
     [("slice", "XOL")]),
    ("decoder",          "row_decoder",
     [("row_path", "XDEC")]),
    ("wordline_drivers", "16 wordline_driver",
     [("row_path", "XWLD*")]),
    ("wordline_enable",  "wordline_enable",
     [("row_path", "XWLE")]),
    ("sense_delay",      "sense_delay",
     [("kemram_analog", "XSED")]),
    ("write_enable",     "write_enable",
     [("kemram_analog", "XWREN")]),
    ("strobe_buffers",   "ctrl_buffer of pre_n, wl_en, we_en, se_launch",
     [("kemram_analog", "XBPRE"), ("kemram_analog", "XBWLEN"), ("kemram_analog", "XBWEEN"),
      ("kemram_analog", "XBSEL")]),
    ("row_rail_buffers", "4 ctrl_buffer of the row rails",
     [("row_path", "XBROW*")]),
    ("holds",            "9 ctrl_hold of col and wdata",
     [("kemram_analog", "XH*")]),
]

GROUP_NAMES = [name for name, _, _ in GROUPS]
SUPPLY = "vdd"
TOP = "kemram_analog"


def supply(group):
    return f"vdd_{group}"


class NetlistError(ValueError):
    """A netlist that the copy can't follow, or a bench log that can't be read."""


# ------------------------------------------------------------------------------
# Netlist reading
# ------------------------------------------------------------------------------

class Instance:
    def __init__(self, name, nodes, model, parameters):
        self.name, self.nodes, self.model, self.parameters = name, nodes, model, parameters

    def line(self, nodes=None, model=None):
        return " ".join([self.name] + (nodes or self.nodes) + [model or self.model] + self.parameters)


class Subcircuit:
    def __init__(self, name, ports):
        self.name, self.ports, self.instances, self.elements = name, ports, [], []


def logical_lines(text):
    """Lines with comments dropped and '+' continuations joined."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise NetlistError(f"continuation with nothing before it: {raw}")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def parse(text):
    """The subcircuits of a netlist, by lower-case name."""
    subcircuits, current = {}, None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise NetlistError(f"{words[1]} opens inside {current.name}")
            current = Subcircuit(words[1].lower(), [word.lower() for word in words[2:] if "=" not in word])
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(".ends with no .subckt")
            subcircuits[current.name] = current
            current = None
        elif current is None:
            continue
        elif keyword.startswith("x"):
            positional = [word for word in words[1:] if "=" not in word]
            parameters = [word for word in words[1:] if "=" in word]
            if len(positional) < 2:
                raise NetlistError(f"instance with no nodes: {line}")
            current.instances.append(Instance(words[0], [node.lower() for node in positional[:-1]],
                                              positional[-1].lower(), parameters))
        else:
            current.elements.append(line)
    if current is not None:
        raise NetlistError(f"{current.name} is never closed")
    return subcircuits


def read_cells(root=ROOT):
    """Every subcircuit of the leaves and levels that the whole-macro benches include."""
    subcircuits = {}
    for cell in benches.LEAVES + benches.LEVELS:
        subcircuits.update(parse(Path(root, "cells", f"{cell}.sp").read_text()))
    return subcircuits


# ------------------------------------------------------------------------------
# Copy with group supplies
# ------------------------------------------------------------------------------

def group_of(level, instance):
    for group, _, members in GROUPS:
        if any(level == owner and fnmatch.fnmatchcase(instance.upper(), pattern)
               for owner, pattern in members):
            return group
    return None


def split(subcircuits, top=TOP):
    """The levels above the leaves with one supply port per group beneath them.

    Returns {level: (ports, lines)}. A leaf instance on the supply that no
    group claims, or the supply on any other pin, stops the copy.
    """
    groups_below, copies = {}, {}

    def visit(name):
        if name in groups_below:
            return groups_below[name]
        level = subcircuits[name]
        found, lines = [], []
        for instance in level.instances:
            model = subcircuits.get(instance.model)
            if model is None or SUPPLY not in model.ports:
                if SUPPLY in instance.nodes:
                    raise NetlistError(f"{name}.{instance.name}: {SUPPLY} on a pin that is not a supply")
                lines.append(instance.line(model=rename(instance.model, copies)))
                continue
            if len(instance.nodes) != len(model.ports):
                raise NetlistError(f"{name}.{instance.name}: {len(instance.nodes)} nodes for "
                                   f"{len(model.ports)} ports of {model.name}")
            pin = model.ports.index(SUPPLY)
            if any(node == SUPPLY for index, node in enumerate(instance.nodes) if index != pin):
                raise NetlistError(f"{name}.{instance.name}: {SUPPLY} on a pin that is not a supply")
            if instance.nodes[pin] != SUPPLY:
                raise NetlistError(f"{name}.{instance.name}: supply pin on {instance.nodes[pin]}")
            if is_level(model, subcircuits):
                below = visit(model.name)
                supplies = [supply(group) for group in below]
                found += [group for group in below if group not in found]
                nodes = instance.nodes[:pin] + supplies + instance.nodes[pin + 1:]
                lines.append(instance.line(nodes, model.name + SUFFIX))
            else:
                group = group_of(name, instance.name)
                if group is None:
                    raise NetlistError(f"{name}.{instance.name} ({model.name}) belongs to no group")
                if group not in found:
                    found.append(group)
                nodes = instance.nodes[:pin] + [supply(group)] + instance.nodes[pin + 1:]
                lines.append(instance.line(nodes))
        if level.elements:
            raise NetlistError(f"{name}: elements other than instances ({level.elements[0]})")
        found = [group for group in GROUP_NAMES if group in found]
        pin = level.ports.index(SUPPLY)
        ports = level.ports[:pin] + [supply(group) for group in found] + level.ports[pin + 1:]
        groups_below[name] = found
        copies[name] = (ports, lines)
        return found

    visit(top)
    return copies


def is_level(model, subcircuits):
    """A level holds project subcircuits; a leaf holds only kit devices."""
    return any(child.model in subcircuits for child in model.instances)


def rename(model, copies):
    return model + SUFFIX if model in copies else model


# ------------------------------------------------------------------------------
# Generated files
# ------------------------------------------------------------------------------

BANNER = "* " + "=" * 78
GENERATED = "* Generated by kemram/energy_split.py; edit the generator, not this file."


def wrap(words, first, width=100):
    """Netlist words as one line and '+' continuations."""
    lines, line = [], first
    for word in words:
        if len(line) + len(word) + 1 > width and line.strip() not in ("", "+"):
            lines.append(line)
            line = "+"
        line += " " + word
    return lines + [line]


# The drawn core's wiring comes from its extraction, which has one supply and
# can't be split, so the copy keeps the core's schematic with the estimates
# that the slice carried before the core was drawn.
CORE_ESTIMATES = [f"XCOREW bl blb {' '.join(f'wl{row}' for row in range(benches.ROWS))} vss column_wires",
                  "XCDL dl vss cparasitic c=2f",
                  "XCDLB dlb vss cparasitic c=2f"]


def with_core_estimates(copies):
    ports, lines = copies["slice"]
    copies["slice"] = (ports, lines + CORE_ESTIMATES)
    return copies


def split_copies(root=ROOT):
    return with_core_estimates(split(read_cells(root)))


def split_netlist(root=ROOT):
    copies = split_copies(root)
    lines = [BANNER, "* kemram_split.sp  -  macro levels with a supply per block group", BANNER, GENERATED, "",
             "* A copy of the IP's levels for the energy bench alone. Every instance is the",
             "* IP's, and each leaf's supply pin goes to the port of its block group.", ""]
    order = [name for name in benches.LEVELS if name in copies]
    for name in order:
        ports, body = copies[name]
        lines += wrap(ports, f".subckt {name}{SUFFIX}")
        lines += body + [f".ends {name}{SUFFIX}", ""]
    return lines


def top_ports(root=ROOT):
    return split_copies(root)[TOP][0]


def level_includes(lines):
    """The bench header with the IP's levels replaced by the split copy."""
    copied = set(split(read_cells()).keys())
    out, placed = [], False
    for line in lines:
        match = re.fullmatch(r"\.include \.\./cells/(\w+)\.sp", line)
        if match and match.group(1) in copied:
            if not placed:
                out.append(f".include {SPLIT_FILE}")
                placed = True
            continue
        out.append(line)
    if not placed:
        raise NetlistError("the bench header includes none of the IP's levels")
    return out


def replace_macro(lines, ports):
    """The bench's macro instance on the group supplies, each fed through its own zero-volt source."""
    supplies = [port for port in ports if port.startswith("vdd_")]
    pattern = re.compile(r"^(\+ .*) vdd_macro 0 kemram_analog$")
    found = [index for index, line in enumerate(lines) if pattern.match(line)]
    if len(found) != 1:
        raise NetlistError(f"expected one kemram_analog instance on vdd_macro, found {len(found)}")
    index = found[0]
    lines = list(lines)
    lines[index:index + 1] = wrap(supplies + ["0", TOP + SUFFIX], pattern.match(lines[index]).group(1))
    source = [index for index, line in enumerate(lines) if line.startswith("VMACRO ")]
    if len(source) != 1:
        raise NetlistError("expected one VMACRO source")
    feeds = [f"VE_{group:<18} vdd_macro  {supply(group):<22} 0" for group in group_names(supplies)]
    lines[source[0] + 1:source[0] + 1] = feeds
    return lines


def group_names(supplies):
    return [port[len("vdd_"):] for port in supplies]


def bench(root=ROOT):
    cycles = benches.rw_power_cycles()
    steady = (benches.edge(benches.SYNC_CYCLES + 2), benches.edge(len(cycles) - 1))
    groups = group_names([port for port in top_ports(root) if port.startswith("vdd_")])
    words = {word: benches.own_byte(word) ^ 0xFF for word in range(benches.WORDS)}
    outputs = " ".join(benches.outputs())

    header = [GENERATED if line.startswith("* Generated by") else line
              for line in benches.header("energy_split", "supply energy per cycle by block group")]
    lines = level_includes(header)
    lines += ["* rw_power's pattern and steady window. The macro is the copy in",
              "* energy_split/, where each block group draws from vdd through a zero-volt",
              "* source of its own, so the sum of the groups is the current of VMACRO.", ""]
    lines += replace_macro(benches.macro(cycles, words, extracted_core=False), top_ports(root))
    lines += [""] + benches.rule("Analysis and figures")
    sources = " ".join(f"i(ve_{group})" for group in groups)
    lines += [f".save v(vdd) {outputs} i(vmacro) {sources}", ".control"] + benches.transient(cycles)
    lines += [f"meas tran v_supply avg v(vdd) from={steady[0]:g}n to={steady[1]:g}n",
              f"meas tran i_macro avg i(vmacro) from={steady[0]:g}n to={steady[1]:g}n"]
    for group in groups:
        lines.append(f"meas tran i_{group} avg i(ve_{group}) from={steady[0]:g}n to={steady[1]:g}n")
    lines += ["* energy a cycle"]
    for group in groups:
        lines.append(f"let e_{group}_pj = 1e12 * v_supply * i_{group} * {benches.PERIOD_NS:g}e-9")
    lines.append(f"let e_total_pj = 1e12 * v_supply * i_macro * {benches.PERIOD_NS:g}e-9")
    lines.append("let p_avg_uw = 1e6 * v_supply * i_macro")
    lines += [f"print e_{group}_pj" for group in groups] + ["print e_total_pj", "print p_avg_uw"]
    lines += benches.waveform_file("energy_split", benches.outputs()) + [".endc", "", ".end"]
    return lines


def write(root=ROOT):
    Path(root, "benches", "energy_split").mkdir(exist_ok=True)
    Path(root, "benches", SPLIT_FILE).write_text("\n".join(split_netlist(root)) + "\n")
    Path(root, "benches", "energy_split.sp").write_text("\n".join(bench(root)) + "\n")


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

FIGURE = re.compile(r"^\s*([a-z_]\w*)\s*=\s*(\S+)\s*$")
SIM_LINE = re.compile(r"^energy_split (\w+): (.*)$")


def number(name, text):
    try:
        return float(text)
    except ValueError:
        raise NetlistError(f"{name}: {text} is not a number") from None


def figures(text):
    """The bench's figures from ngspice's 'name = number' lines or the
    'energy_split CORNER: name=number, ...' line of `signoff sim`.

    A name printed twice with two values is refused.
    """
    pairs = []
    for line in text.splitlines():
        summary = SIM_LINE.match(line)
        if summary:
            for item in summary.group(2).split(","):
                name, _, value = item.strip().partition("=")
                pairs.append((name.strip().lower(), value.strip()))
            continue
        match = FIGURE.match(line)
        if match and match.group(1).lower().startswith(("e_", "p_avg", "i_", "v_supply", "bits")):
            pairs.append((match.group(1).lower(), match.group(2)))
    values = {}
    for name, text in pairs:
        value = number(name, text)
        if name in values and not math.isclose(values[name], value, rel_tol=1e-4):
            raise NetlistError(f"{name} printed twice, {values[name]} and {value}")
        values[name] = value
    return values


def table(values, tolerance=0.01):
    """Rows of group, instances, pJ a cycle and share, largest first, then the total.

    Every group must be there, no energy may be negative, and the groups must
    add up to the macro's total within the tolerance.
    """
    rows, energies = [], {}
    for group, about, _ in GROUPS:
        name = f"e_{group}_pj"
        if name not in values:
            raise NetlistError(f"no figure {name}")
        if values[name] < 0:
            raise NetlistError(f"{name} is negative ({values[name]})")
        energies[group] = (values[name], about)
    if "e_total_pj" not in values:
        raise NetlistError("no figure e_total_pj")
    total = values["e_total_pj"]
    if total <= 0:
        raise NetlistError(f"e_total_pj is not positive ({total})")
    if "p_avg_uw" in values:
        cycle_pj = values["p_avg_uw"] * benches.PERIOD_NS * 1e-3
        if not math.isclose(cycle_pj, total, rel_tol=1e-3):
            raise NetlistError(f"e_total_pj {total:.4g} is not p_avg_uw over one {benches.PERIOD_NS:g} ns cycle "
                               f"({cycle_pj:.4g})")
    parts = sum(energy for energy, _ in energies.values())
    if abs(parts - total) > tolerance * total:
        raise NetlistError(f"the groups add up to {parts:.4g} pJ, the macro draws {total:.4g} pJ")
    for group, (energy, about) in sorted(energies.items(), key=lambda item: (-item[1][0], item[0])):
        rows.append((group, about, energy, 100 * energy / total))
    rows.append(("total", "kemram_analog", total, 100.0))
    return rows


def csv_text(rows, source):
    lines = [f"# generated by kemram/energy_split.py from {source}",
             "group,instances,energy_pj,share_pct"]
    lines += [f"{group},\"{about}\",{energy:.3f},{share:.1f}" for group, about, energy, share in rows]
    return "\n".join(lines) + "\n"


def bits(folder):
    """Correct dout bits of the bench's reads, as rw_power counts them."""
    cycles = benches.rw_power_cycles()
    waves = macro_post.Waveforms(Path(folder) / "energy_split.txt", benches.stop_ns(cycles))
    return macro_post.bits_correct(waves, cycles)


def main(argv):
    if not argv:
        write()
        return 0
    if argv[0] == "bits":
        folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
        try:
            print(f"bits_correct = {bits(folder)}")
        except macro_post.WaveformError as error:
            print(f"energy_split: {error}", file=sys.stderr)
            return 1
        return 0
    if argv[0] != "table" or len(argv) != 3:
        print("usage: python3 -m kemram.energy_split [bits [FOLDER] | table LOG CSV]", file=sys.stderr)
        return 2
    log = Path(argv[1])
    try:
        if not log.is_file():
            raise NetlistError(f"{log}: no such file")
        rows = table(figures(log.read_text(errors="replace")))
    except NetlistError as error:
        print(f"energy_split: {error}", file=sys.stderr)
        return 1
    Path(argv[2]).write_text(csv_text(rows, "the energy_split bench at tt, schematic"))
    for group, _, energy, share in rows:
        print(f"{group:<18} {energy:7.3f} pJ {share:5.1f} %")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
