# ==============================================================================
# test_flow_report.py  -  tests of the flow report reader
# ==============================================================================
"""The case in cases/flow is a trimmed copy of one flow run: the timing report
with three inputs kept, the router's iteration lines and some final metrics,
and the pins section of a later run, on the controller that gates its input
latches by cs. The expected figures were worked out by hand from its rows.
"""

import re
import shutil
from pathlib import Path

import pytest

from kemram import flow_report
from kemram.flow_report import FlowReportError

CASE = Path(__file__).parent / "cases" / "flow"


@pytest.fixture
def case(tmp_path):
    for path in CASE.iterdir():
        shutil.copy(path, tmp_path / path.name)
    return tmp_path


def edit(folder, name, old, new, count=1):
    path = folder / name
    text = path.read_text()
    assert text.count(old) >= count, f"{old!r} is not in {name}"
    path.write_text(text.replace(old, new, count))


def figures(folder):
    return flow_report.figures(folder, folder, seconds=90)


# ------------------------------------------------------------------------------
# Known answer
# ------------------------------------------------------------------------------

def test_known_answer(case):
    result, corners = figures(case)
    assert result["route_violations"] == 0
    assert result["worst_slack_ns"] == pytest.approx(0.0516, abs=1e-6)
    assert result["period_ns"] == pytest.approx(10.0)
    # 0.053101 on the path against 0.055895 alone, at fast
    assert result["derate_pct"] == pytest.approx(4.9987, abs=0.001)
    assert result["cell_count"] == 91
    assert result["area_um2"] == pytest.approx(1199.32)
    # addr[0] at fast: 10 - (2.1789 + 2.7372)
    assert result["input_setup_ns"] == pytest.approx(5.0839, abs=1e-6)
    assert corners["input_setup_ns"] == "fast"
    # cs at slow: 0.4918 - 0.1914
    assert result["input_hold_ns"] == pytest.approx(0.3004, abs=1e-6)
    assert corners["input_hold_ns"] == "slow"
    assert result["flow_minutes"] == pytest.approx(1.5)


def test_printed_figures(case, capsys):
    assert flow_report.main([str(case), str(case), "--seconds", "90"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert printed == {
        "route_violations": "0",
        "worst_slack_ns": "0.0516",
        "period_ns": "10.00",
        "derate_pct": "5.0",
        "cell_count": "91",
        "area_um2": "1199.3",
        "input_setup_ns": "5.084",
        "input_hold_ns": "0.300",
        "pin_clk_ff": "12.10",
        "pin_rst_n_ff": "6.80",
        "pin_cs_ff": "8.40",
        "pin_we_ff": "3.20",
        "pin_addr_ff": "6.00",
        "pin_din_ff": "5.70",
        "flow_minutes": "1.50",
    }


# ------------------------------------------------------------------------------
# Pin loads
# ------------------------------------------------------------------------------

def test_pin_loads_take_the_upper_end_of_each_range(case):
    result, _ = figures(case)
    # addr[4]: 0.0059-0.0060 pF, the largest of the bus; cs 0.0080-0.0084
    assert result["pin_addr_ff"] == pytest.approx(6.0)
    assert result["pin_cs_ff"] == pytest.approx(8.4)


@pytest.mark.parametrize("first, last, expected", [("0.0059-0.0060", "0.0033-0.0035", 6.0),
                                                   ("0.0033-0.0035", "0.0059-0.0060", 6.0)])
def test_largest_bit_of_a_bus_in_both_orders(case, first, last, expected):
    edit(case, "6_kemram.rpt", "Total capacitance: 0.0059-0.0060", "Total capacitance: FIRST")
    edit(case, "6_kemram.rpt", "Net addr[0]\n Pin capacitance: 0.0014-0.0016\n Wire capacitance: 0.0019-0.0019\n"
         " Total capacitance: 0.0033-0.0035", "Net addr[0]\n Pin capacitance: 0.0014-0.0016\n"
         " Wire capacitance: 0.0019-0.0019\n Total capacitance: LAST")
    edit(case, "6_kemram.rpt", "FIRST", first)
    edit(case, "6_kemram.rpt", "LAST", last)
    result, _ = figures(case)
    assert result["pin_addr_ff"] == pytest.approx(expected)


def test_missing_pins_section_fails(case):
    edit(case, "6_kemram.rpt", "#### pins", "#### pin list")
    with pytest.raises(FlowReportError):
        figures(case)


def test_garbled_pin_capacitance_fails(case):
    edit(case, "6_kemram.rpt", "Total capacitance: 0.0080-0.0084", "Total capacitance: 0.0080-x")
    with pytest.raises(FlowReportError):
        figures(case)


def test_missing_port_fails(case):
    edit(case, "6_kemram.rpt", "Net we\n", "Net wx\n")
    with pytest.raises(FlowReportError):
        figures(case)


def test_violated_slack_is_negative(case):
    edit(case, "6_kemram.rpt", "0.0516   slack (MET)", "-0.0516   slack (VIOLATED)")
    edit(case, "6_report.json", "0.0515578", "-0.0515578")
    result, _ = figures(case)
    assert result["worst_slack_ns"] == pytest.approx(-0.0516, abs=1e-6)


def test_missing_early_derate_reads_zero(case):
    # The path increment equals the bare arc delay, as with no early derate
    edit(case, "6_kemram.rpt", "   0.053101    0.260510 ^ output34/X",
         "   0.055895    0.260510 ^ output34/X")
    result, _ = figures(case)
    assert result["derate_pct"] == pytest.approx(0.0, abs=0.001)


# ------------------------------------------------------------------------------
# Worst of unequal values, in both orders
# ------------------------------------------------------------------------------

def reverse_paths(text):
    """Each section's paths in the opposite order, and the sections too."""
    parts = re.split(r"^(?=#### )", text, flags=re.MULTILINE)
    reversed_parts = []
    for part in parts:
        head, *blocks = re.split(r"^(?=Startpoint: )", part, flags=re.MULTILINE)
        if head.startswith("#### derate"):
            reversed_parts.append(part)
            continue
        blocks = [block if block.endswith("\n\n") else block + "\n" for block in blocks]
        reversed_parts.append(head + "".join(reversed(blocks)))
    return "".join(reversed(reversed_parts))


def test_worst_in_both_orders(case):
    forward, _ = figures(case)
    path = case / "6_kemram.rpt"
    path.write_text(reverse_paths(path.read_text()))
    backward, _ = figures(case)
    assert backward == forward


@pytest.mark.parametrize("order", [(0.30, 0.10), (0.10, 0.30)])
def test_worst_slack_of_two_paths(case, order):
    first, second = order
    edit(case, "6_kemram.rpt", "0.3408   slack (MET)", f"{first:.4f}   slack (MET)")
    edit(case, "6_kemram.rpt", "0.1902   slack (MET)", f"{second:.4f}   slack (MET)")
    edit(case, "6_kemram.rpt", "0.0516   slack (MET)", "0.2000   slack (MET)")
    edit(case, "6_report.json", "0.0515578", "0.1")
    result, _ = figures(case)
    assert result["worst_slack_ns"] == pytest.approx(0.10)


@pytest.mark.parametrize("addr_slack, cs_slack, expected", [
    (0.5, 1.5, 10 - (2.1789 + 0.5)),
    (1.5, 0.5, 10 - (2.1787 + 0.5)),
])
def test_input_setup_of_two_ports(case, addr_slack, cs_slack, expected):
    # addr[0] and cs at fast, whose arrivals at the pin are 2.1789 and 2.1787
    edit(case, "6_kemram.rpt", "2.7372   slack (MET)", f"{addr_slack:.4f}   slack (MET)")
    edit(case, "6_kemram.rpt", "2.7390   slack (MET)", f"{cs_slack:.4f}   slack (MET)")
    result, corners = figures(case)
    assert result["input_setup_ns"] == pytest.approx(expected, abs=1e-6)
    assert corners["input_setup_ns"] == "fast"


def test_route_count_is_the_last(case):
    edit(case, "5_2_route.log", "Number of violations = 0.", "Number of violations = 2.")
    result, _ = figures(case)
    assert result["route_violations"] == 2


# ------------------------------------------------------------------------------
# Missing and garbled reports
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["6_kemram.rpt", "5_2_route.log", "6_report.json"])
def test_missing_file(case, name, capsys):
    (case / name).unlink()
    with pytest.raises(FlowReportError, match="missing"):
        figures(case)
    assert flow_report.main([str(case), str(case)]) == 1
    assert capsys.readouterr().out == ""


GARBLED = [
    ("6_kemram.rpt", "0.0516   slack (MET)", "0.05x6   slack (MET)"),
    ("6_kemram.rpt", "0.0516   slack (MET)", "0.0516   slack (VIOLATED)"),
    ("6_kemram.rpt", "clk                      10.00", "clk                      ten"),
    ("6_kemram.rpt", "#### paths fast", "#### path fast"),
    ("6_kemram.rpt", "#### derate fast min", "#### derate fast mid"),
    ("6_kemram.rpt", "Corner: fast\n", ""),
    ("6_kemram.rpt", "Delay = 0.055895", "Delay = nan"),
    ("6_kemram.rpt", "Startpoint: cs (input port clocked by clk)\nEndpoint: cs_latched",
     "No paths found.\nStartpoint: cs (input port clocked by clk)\nEndpoint: cs_latched"),
    ("5_2_route.log", "[INFO DRT-0198] Complete detail routing.", ""),
    ("5_2_route.log", "Number of violations = ", "Number of violations: "),
    ("6_report.json", '"finish__design__instance__count__stdcell"', '"count"'),
    ("6_report.json", "1199.32", '"N/A"'),
    ("6_report.json", "{", "{{"),
    ("6_report.json", "0.0515578", "0.0815578"),
]


@pytest.mark.parametrize("name, old, new", GARBLED)
def test_garbled(case, name, old, new, capsys):
    edit(case, name, old, new)
    with pytest.raises(FlowReportError):
        figures(case)
    assert flow_report.main([str(case), str(case)]) == 1
    assert capsys.readouterr().out == ""
