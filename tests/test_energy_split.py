# ==============================================================================
# test_energy_split.py  -  split copy of the macro and its energy table
# ==============================================================================

from pathlib import Path

import pytest

from kemram import energy_split
from kemram.energy_split import NetlistError

ROOT = Path(__file__).resolve().parents[1]


def flatten(subcircuits, name, nets, path=""):
    """Leaf instances as (path, model, nodes, parameters), nets named from the top."""
    level = subcircuits[name]
    leaves = []
    for instance in level.instances:
        nodes = [nets.get(node, f"{path}{node}") for node in instance.nodes]
        model = subcircuits.get(instance.model)
        here = f"{path}{instance.name.lower()}."
        if model is not None and energy_split.is_level(model, subcircuits):
            leaves += flatten(subcircuits, instance.model, dict(zip(model.ports, nodes)), here)
        else:
            leaves.append((here[:-1], instance.model.removesuffix(energy_split.SUFFIX), tuple(nodes),
                           tuple(instance.parameters)))
    return leaves


def top_flat(subcircuits, name):
    ports = subcircuits[name].ports
    return flatten(subcircuits, name, {port: port for port in ports})


@pytest.fixture(scope="module")
def cells():
    return energy_split.read_cells(ROOT)


@pytest.fixture(scope="module")
def copy():
    text = (ROOT / "benches" / energy_split.SPLIT_FILE).read_text()
    subcircuits = energy_split.read_cells(ROOT)
    subcircuits.update(energy_split.parse(text))
    return subcircuits


# ------------------------------------------------------------------------------
# Generated files
# ------------------------------------------------------------------------------

def test_committed_copy_is_current():
    text = (ROOT / "benches" / energy_split.SPLIT_FILE).read_text()
    assert text == "\n".join(energy_split.split_netlist(ROOT)) + "\n"


def test_committed_bench_is_current():
    text = (ROOT / "benches" / "energy_split.sp").read_text()
    assert text == "\n".join(energy_split.bench(ROOT)) + "\n"


# ------------------------------------------------------------------------------
# Copy against the IP
# ------------------------------------------------------------------------------

def test_copy_holds_the_ip_devices_with_supplies_joined(cells, copy):
    ip = top_flat(cells, "kemram_analog")
    split = top_flat(copy, "kemram_analog" + energy_split.SUFFIX)
    paths = {path for path, _, _, _ in ip}
    added = [leaf for leaf in split if leaf[0] not in paths]
    assert {path.split(".")[-1] for path, _, _, _ in added} <= {"xcorew", "xcdl", "xcdlb"}
    assert all(model in ("column_wires", "cparasitic") for _, model, _, _ in added)
    split = [leaf for leaf in split if leaf[0] in paths]
    joined = [(path, model, tuple("vdd" if node.startswith("vdd_") else node for node in nodes), parameters)
              for path, model, nodes, parameters in split]
    assert len(ip) > 300
    assert sorted(joined) == sorted(ip)


def test_every_group_supply_is_a_port_and_vdd_is_gone(copy):
    ports = copy["kemram_analog" + energy_split.SUFFIX].ports
    assert "vdd" not in ports
    assert [port for port in ports if port.startswith("vdd_")] == \
        [energy_split.supply(group) for group in energy_split.GROUP_NAMES]


@pytest.mark.parametrize("path_start, model, group", [
    ("xarray.xs0.xother.xcells.xb3", "bitcell", "columns"),
    ("xarray.xs7.xcore.xcol.xmux", "column_mux", "columns"),
    ("xarray.xs2.xcore.xdpre", "precharge", "data_precharge"),
    ("xarray.xs5.xcore.xsa", "sense_amp", "sense_amps"),
    ("xarray.xs1.xol", "output_latch", "output_latches"),
    ("xrow.xdec", "row_decoder", "decoder"),
    ("xrow.xwld9", "wordline_driver", "wordline_drivers"),
    ("xrow.xwle", "wordline_enable", "wordline_enable"),
    ("xsed", "sense_delay", "sense_delay"),
    ("xwren", "write_enable", "write_enable"),
    ("xbpre", "ctrl_buffer", "strobe_buffers"),
    ("xrow.xbrow2", "ctrl_buffer", "row_rail_buffers"),
    ("xhd4", "ctrl_hold", "holds"),
])
def test_leaf_supply_reaches_its_group_port(copy, cells, path_start, model, group):
    leaves = {path: (name, nodes) for path, name, nodes, _ in top_flat(copy, "kemram_analog" + energy_split.SUFFIX)}
    name, nodes = leaves[path_start]
    assert name == model
    pin = cells[model].ports.index("vdd")
    assert nodes[pin] == energy_split.supply(group)
    assert sum(node.startswith("vdd_") for node in nodes) == 1


def test_bench_sets_the_copy_s_own_cell_nodes():
    text = (ROOT / "benches" / "energy_split.sp").read_text()
    assert "xcol_xb" not in text
    assert "v(xdut.xarray.xs7.xcore.xcol.xb15.q)=" in text
    assert "v(xdut.xarray.xs0.xother.xcells.xb0.q)=" in text


def test_write_driver_draws_from_no_group(copy):
    leaves = {path: nodes for path, _, nodes, _ in top_flat(copy, "kemram_analog" + energy_split.SUFFIX)}
    assert not any(node.startswith("vdd") for node in leaves["xarray.xs3.xcore.xwd"])


# ------------------------------------------------------------------------------
# Copy refuses what it can't place
# ------------------------------------------------------------------------------

LEAF = """
.subckt inv a y vdd vss
XP y a vdd vdd sg13_lv_pmos w=1u l=0.13u
XN y a vss vss sg13_lv_nmos w=1u l=0.13u
.ends inv
"""


def test_unclaimed_leaf_stops_the_copy():
    netlist = energy_split.parse(LEAF + """
.subckt kemram_analog a y vdd vss
XSED a y vdd vss inv
XSTRAY a y vdd vss inv
.ends kemram_analog
""")
    with pytest.raises(NetlistError, match="XSTRAY"):
        energy_split.split(netlist)


def test_supply_on_a_signal_pin_stops_the_copy():
    netlist = energy_split.parse(LEAF + """
.subckt kemram_analog a y vdd vss
XSED vdd y vdd vss inv
.ends kemram_analog
""")
    with pytest.raises(NetlistError, match="not a supply"):
        energy_split.split(netlist)


def test_claimed_leaf_moves_to_its_group():
    netlist = energy_split.parse(LEAF + """
.subckt kemram_analog a y vdd vss
XSED a y vdd vss inv
.ends kemram_analog
""")
    ports, lines = energy_split.split(netlist)["kemram_analog"]
    assert ports == ["a", "y", "vdd_sense_delay", "vss"]
    assert lines == ["XSED a y vdd_sense_delay vss inv"]


def test_unclosed_subcircuit_fails():
    with pytest.raises(NetlistError):
        energy_split.parse(".subckt inv a y vdd vss\nXP y a vdd vdd sg13_lv_pmos w=1u\n")


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

def log_text(energies, total=None, extra=""):
    lines = [f"e_{group}_pj = {value:.6e}" for group, value in energies.items()]
    total = sum(energies.values()) if total is None else total
    return "\n".join(["Doing analysis at TEMP = 27", *lines, f"e_total_pj = {total:.6e}", extra])


def energies(values):
    return dict(zip(energy_split.GROUP_NAMES, values))


def test_known_table():
    values = [0.5, 0.25, 0.125, 0.0625, 0.03125, 0.015625, 0.0078125, 0.00390625, 0.001953125,
              0.0009765625, 0.00048828125, 0.00048828125]
    rows = energy_split.table(energy_split.figures(log_text(energies(values))))
    total = sum(values)
    assert rows[-1][0] == "total"
    assert rows[-1][2] == pytest.approx(total)
    assert rows[0][0] == "columns"
    assert rows[0][3] == pytest.approx(100 * 0.5 / total)
    assert sum(row[3] for row in rows[:-1]) == pytest.approx(100)


@pytest.mark.parametrize("order", [1, -1])
def test_largest_group_first_in_both_orders(order):
    values = [1.0 + index for index in range(len(energy_split.GROUP_NAMES))][::order]
    rows = energy_split.table(energy_split.figures(log_text(energies(values))))
    largest = energy_split.GROUP_NAMES[values.index(max(values))]
    smallest = energy_split.GROUP_NAMES[values.index(min(values))]
    assert rows[0][0] == largest
    assert rows[-2][0] == smallest
    assert [row[2] for row in rows[:-1]] == sorted(values, reverse=True)


def test_missing_group_fails():
    figures = energy_split.figures(log_text(energies([0.1] * len(energy_split.GROUP_NAMES))))
    del figures["e_decoder_pj"]
    with pytest.raises(NetlistError, match="e_decoder_pj"):
        energy_split.table(figures)


def test_groups_that_miss_the_total_fail():
    text = log_text(energies([0.1] * len(energy_split.GROUP_NAMES)), total=1.5)
    with pytest.raises(NetlistError, match="add up"):
        energy_split.table(energy_split.figures(text))


def test_garbled_figure_fails():
    text = log_text(energies([0.1] * len(energy_split.GROUP_NAMES))).replace("e_columns_pj = 1.000000e-01",
                                                                              "e_columns_pj = 1.0.0e-01")
    with pytest.raises(NetlistError, match="e_columns_pj"):
        energy_split.table(energy_split.figures(text))


def test_figure_printed_twice_with_two_values_fails():
    text = log_text(energies([0.1] * len(energy_split.GROUP_NAMES)), extra="e_sense_amps_pj = 0.2")
    with pytest.raises(NetlistError, match="twice"):
        energy_split.figures(text)


def test_table_command_fails_on_a_missing_log(tmp_path):
    assert energy_split.main(["table", str(tmp_path / "absent.log"), str(tmp_path / "out.csv")]) == 1
    assert not (tmp_path / "out.csv").exists()


def test_table_command_writes_a_marked_csv(tmp_path):
    log = tmp_path / "energy.log"
    log.write_text(log_text(energies([0.2] * len(energy_split.GROUP_NAMES))))
    assert energy_split.main(["table", str(log), str(tmp_path / "out.csv")]) == 0
    lines = (tmp_path / "out.csv").read_text().splitlines()
    assert lines[0].startswith("# generated by kemram/energy_split.py")
    assert lines[1] == "group,instances,energy_pj,share_pct"
    assert len(lines) == 2 + len(energy_split.GROUP_NAMES) + 1


def sim_line(energies, total, power):
    items = [f"e_{group}_pj={value:.5g}" for group, value in energies.items()]
    return f"energy_split tt: v_supply=1.2, {', '.join(items)}, e_total_pj={total:.5g}, p_avg_uw={power:.5g}"


def test_signoff_summary_line_reads_as_ngspice_lines():
    values = energies([0.1 + 0.01 * index for index in range(len(energy_split.GROUP_NAMES))])
    total = sum(values.values())
    from_sim = energy_split.table(energy_split.figures(sim_line(values, total, total * 100)))
    from_log = energy_split.table(energy_split.figures(log_text(values)))
    assert [row[0] for row in from_sim] == [row[0] for row in from_log]
    assert [row[2] for row in from_sim] == pytest.approx([row[2] for row in from_log], rel=1e-4)


@pytest.mark.parametrize("power_factor", [0.5, 2.0])
def test_total_that_is_not_one_cycle_of_the_power_fails(power_factor):
    values = energies([0.1] * len(energy_split.GROUP_NAMES))
    total = sum(values.values())
    text = sim_line(values, total, total * 100 * power_factor)
    with pytest.raises(NetlistError, match="cycle"):
        energy_split.table(energy_split.figures(text))


def test_garbled_summary_value_fails():
    values = energies([0.1] * len(energy_split.GROUP_NAMES))
    text = sim_line(values, 1.1, 110).replace("e_decoder_pj=0.1", "e_decoder_pj=0.1x")
    with pytest.raises(NetlistError, match="e_decoder_pj"):
        energy_split.figures(text)
