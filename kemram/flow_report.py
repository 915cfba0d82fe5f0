# ==============================================================================
# flow_report.py  -  figures of the controller's OpenROAD run
# ==============================================================================
"""Read the figures of the controller's flow run from its own reports and logs.

The reports directory holds 6_kemram.rpt, which flow/report.tcl writes at the
end of the flow (timing, and the load of every input pin; a bus prints its
largest bit), and the logs directory holds the router's log and the final
metrics. Any report that is missing, or any part of one that does not read as
expected, raises FlowReportError, and no figure is printed for it.
"""

import argparse
import json
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

TIMING_REPORT = "6_kemram.rpt"
ROUTE_LOG = "5_2_route.log"
FINAL_METRICS = "6_report.json"

# Slack in the timing report is printed to 4 decimals, and the metrics keep
# full precision.
SLACK_AGREEMENT_NS = 0.001

# Inputs whose load is printed; a bus by its largest bit
INPUT_PORTS = ("clk", "rst_n", "cs", "we", "addr", "din")


class FlowReportError(Exception):
    pass


# ------------------------------------------------------------------------------
# Report sections
# ------------------------------------------------------------------------------

def sections(text):
    """Split the timing report at its '#### NAME' headings."""
    found = {}
    name = None
    for line in text.splitlines():
        if line.startswith("#### "):
            name = line[5:].strip()
            if name in found:
                raise FlowReportError(f"section '{name}' appears twice")
            found[name] = []
        elif name is not None:
            found[name].append(line)
    return {name: "\n".join(lines) for name, lines in found.items()}


def section(found, name):
    if name not in found:
        raise FlowReportError(f"the timing report has no section '{name}'")
    return found[name]


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise FlowReportError(f"{what}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise FlowReportError(f"{what}: '{text}' is not finite")
    return value


# ------------------------------------------------------------------------------
# Paths (OpenSTA report_checks -format full)
# ------------------------------------------------------------------------------

# The delay column is blank where a clock reaches an output as data
ROW = re.compile(r"^\s*(?:(-?\d+\.\d+)\s+)?(-?\d+\.\d+)\s+([\^v])\s+(\S+)\s+\(([^)]+)\)\s*$")
SLACK = re.compile(r"^\s*(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)\s*$")
HEADER = re.compile(r"^(Startpoint|Endpoint|Path Group|Path Type|Corner): (\S+)")


@dataclass
class Row:
    delay: float | None
    time: float
    edge: str
    pin: str
    cell: str


@dataclass
class TimingPath:
    startpoint: str
    endpoint: str
    group: str
    kind: str
    corner: str
    slack: float
    rows: list = field(default_factory=list)

    def row(self, pin):
        matches = [row for row in self.rows if row.pin == pin]
        if len(matches) != 1:
            raise FlowReportError(f"path to {self.endpoint}: pin {pin} appears {len(matches)} times")
        return matches[0]


def parse_paths(text):
    """Every path in a block of report_checks output, with its data rows."""
    if "No paths found" in text:
        raise FlowReportError("OpenSTA found no path where the report asked for one")
    blocks = re.split(r"^(?=Startpoint: )", text, flags=re.MULTILINE)
    paths = []
    for block in blocks:
        if not block.startswith("Startpoint: "):
            if block.strip():
                raise FlowReportError(f"text outside a path: '{block.strip().splitlines()[0]}'")
            continue
        paths.append(parse_path(block))
    return paths


def parse_path(block):
    headers = {}
    rows = []
    slack = None
    in_data = True
    for line in block.splitlines():
        match = HEADER.match(line)
        if match and match.group(1) not in headers:
            headers[match.group(1)] = match.group(2)
            continue
        if "data arrival time" in line:
            in_data = False
            continue
        match = ROW.match(line)
        if match and in_data:
            delay = None if match.group(1) is None else number(match.group(1), "delay")
            rows.append(Row(delay, number(match.group(2), "time"),
                            match.group(3), match.group(4), match.group(5)))
            continue
        match = SLACK.match(line)
        if match:
            if slack is not None:
                raise FlowReportError("a path with two slack lines")
            slack = number(match.group(1), "slack")
            if (match.group(2) == "VIOLATED") != (slack < 0):
                raise FlowReportError(f"slack {slack} marked {match.group(2)}")
    missing = [name for name in ("Startpoint", "Endpoint", "Path Group", "Path Type", "Corner")
               if name not in headers]
    if missing:
        raise FlowReportError(f"a path without {', '.join(missing)}")
    if slack is None:
        raise FlowReportError(f"the path to {headers['Endpoint']} has no slack")
    if headers["Path Type"] not in ("max", "min"):
        raise FlowReportError(f"path type '{headers['Path Type']}'")
    if not rows:
        raise FlowReportError(f"the path to {headers['Endpoint']} has no data rows")
    return TimingPath(headers["Startpoint"], headers["Endpoint"], headers["Path Group"],
                      headers["Path Type"], headers["Corner"], slack, rows)


# ------------------------------------------------------------------------------
# Clock period
# ------------------------------------------------------------------------------

def clock_period(text, clock="clk"):
    """The period of one clock in report_clock_properties."""
    periods = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0] == clock:
            if len(words) < 2:
                raise FlowReportError(f"clock line '{line.strip()}' has no period")
            periods.append(number(words[1], f"period of {clock}"))
    if len(periods) != 1:
        raise FlowReportError(f"clock {clock} appears {len(periods)} times in the clock report")
    if periods[0] <= 0:
        raise FlowReportError(f"clock {clock} has period {periods[0]}")
    return periods[0]


# ------------------------------------------------------------------------------
# Derates
# ------------------------------------------------------------------------------

ARC = re.compile(r"^(\S+) ([\^v]) -> (\S+) ([\^v])\s*$")
DCALC_DELAY = re.compile(r"^Delay = (\S+)\s*$")


def dcalc_delays(text):
    """{(from, edge, to, edge): delay} from report_dcalc, before any derate."""
    delays = {}
    arc = None
    for line in text.splitlines():
        match = ARC.match(line)
        if match:
            arc = match.groups()
            continue
        match = DCALC_DELAY.match(line)
        if match and arc is not None:
            if arc in delays:
                raise FlowReportError(f"arc {' '.join(arc)} has two delays")
            delays[arc] = number(match.group(1), "arc delay")
            arc = None
    return delays


def applied_derate(heading, text):
    """The derate in percent on one cell arc: (corner, kind, percent).

    The heading names the arc as 'derate CORNER KIND INPUT OUTPUT'. The path's
    increment at the output pin is the derated arc delay, and report_dcalc gives
    the same arc without derate. Late derates count above 1 and early ones
    below it, so both read as a positive percentage when applied.
    """
    words = heading.split()
    if len(words) != 5 or words[0] != "derate":
        raise FlowReportError(f"derate heading '{heading}'")
    _, corner, kind, source, sink = words
    paths = parse_paths(text.split("Library:")[0])
    if len(paths) != 1:
        raise FlowReportError(f"{heading}: {len(paths)} paths")
    path = paths[0]
    if (path.corner, path.kind) != (corner, kind):
        raise FlowReportError(f"{heading}: the path is {path.kind} at {path.corner}")
    before, after = path.row(source), path.row(sink)
    key = (source.rsplit("/", 1)[-1], before.edge, sink.rsplit("/", 1)[-1], after.edge)
    delays = dcalc_delays(text)
    if key not in delays:
        raise FlowReportError(f"{heading}: no report_dcalc delay for arc {' '.join(key)}")
    if after.delay is None:
        raise FlowReportError(f"{heading}: the path shows no delay at {sink}")
    if delays[key] <= 0:
        raise FlowReportError(f"{heading}: arc delay {delays[key]}")
    ratio = after.delay / delays[key]
    percent = (ratio - 1) * 100 if kind == "max" else (1 - ratio) * 100
    return corner, kind, percent


# ------------------------------------------------------------------------------
# Input window
# ------------------------------------------------------------------------------

def input_window(paths, period):
    """Latest and earliest arrivals that OpenSTA allows at each input pin.

    Each input path starts at the rising clk edge at time zero. The latest
    allowed arrival is the arrival at the pin plus the setup slack, so the
    setup is what remains of the period. The earliest allowed arrival is the
    arrival less the hold slack, which is the hold. Returns the worst setup
    and hold over every input, each with its corner.
    """
    setup = {}
    hold = {}
    for path in paths:
        pin = path.row(path.startpoint)
        if path.kind == "max":
            value = period - (pin.time + path.slack)
            table = setup
        else:
            value = pin.time - path.slack
            table = hold
        key = (path.startpoint, path.corner)
        table[key] = max(value, table.get(key, -math.inf))
    if not setup or not hold:
        raise FlowReportError("the input report lacks setup or hold paths")
    if {port for port, _ in setup} != {port for port, _ in hold}:
        raise FlowReportError("some inputs have a setup path and no hold path, or the reverse")
    worst_setup = max(setup.items(), key=lambda item: item[1])
    worst_hold = max(hold.items(), key=lambda item: item[1])
    return worst_setup[1], worst_setup[0][1], worst_hold[1], worst_hold[0][1]


# ------------------------------------------------------------------------------
# Router log and final metrics
# ------------------------------------------------------------------------------

VIOLATIONS = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$")


def pin_loads(text):
    """Total capacitance of each input port's net, the larger end of its range, in fF."""
    loads, net = {}, None
    for line in text.splitlines():
        heading = re.match(r"^Net\s+(\S+)\s*$", line)
        if heading:
            net = heading.group(1)
            continue
        total = re.match(r"^\s*Total capacitance:\s*(\S+)\s*$", line)
        if total:
            if net is None or net in loads:
                raise FlowReportError(f"pins: a total capacitance without its net ({line.strip()})")
            ends = total.group(1).split("-")
            if len(ends) > 2:
                raise FlowReportError(f"pins: capacitance '{total.group(1)}' of {net}")
            loads[net] = 1000 * max(number(end, f"capacitance of {net}") for end in ends)
            net = None
    if not loads or net is not None:
        raise FlowReportError("pins: no net with its total capacitance")
    return loads


def route_violations(text):
    """The detailed router's count after its last iteration."""
    if "[INFO DRT-0198] Complete detail routing." not in text:
        raise FlowReportError("the router log does not show detailed routing complete")
    counts = []
    for line in text.splitlines():
        if "DRT-0199" in line:
            match = VIOLATIONS.match(line)
            if not match:
                raise FlowReportError(f"router line '{line.strip()}' does not read as a count")
            counts.append(int(match.group(1)))
    if not counts:
        raise FlowReportError("the router log has no violation count")
    return counts[-1]


def metric(metrics, key):
    if key not in metrics:
        raise FlowReportError(f"the final metrics have no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FlowReportError(f"metric {key} is '{value}'")
    return number(str(value), key)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def read(path):
    path = Path(path)
    if not path.is_file():
        raise FlowReportError(f"{path} is missing")
    return path.read_text()


def figures(reports, logs, corners=("slow", "fast"), seconds=None):
    found = sections(read(Path(reports) / TIMING_REPORT))
    metrics_text = read(Path(logs) / FINAL_METRICS)
    try:
        metrics = json.loads(metrics_text)
    except json.JSONDecodeError as error:
        raise FlowReportError(f"{FINAL_METRICS}: {error}") from None

    period = clock_period(section(found, "clock"))

    slacks = []
    for corner in corners:
        paths = parse_paths(section(found, f"paths {corner}"))
        kinds = {path.kind for path in paths}
        if kinds != {"max", "min"} or {path.corner for path in paths} != {corner}:
            raise FlowReportError(f"section 'paths {corner}' lacks setup or hold paths at {corner}")
        slacks += [path.slack for path in paths]
    worst_slack = min(slacks)
    stock = min(metric(metrics, "finish__timing__setup__ws"), metric(metrics, "finish__timing__hold__ws"))
    if abs(stock - worst_slack) > SLACK_AGREEMENT_NS:
        raise FlowReportError(f"worst slack {worst_slack} against {stock} in the final metrics")

    derates = {}
    for heading, text in found.items():
        if heading.startswith("derate "):
            corner, kind, percent = applied_derate(heading, text)
            derates[(corner, kind)] = percent
    wanted = {(corner, kind) for corner in corners for kind in ("max", "min")}
    if set(derates) != wanted:
        raise FlowReportError(f"derates read for {sorted(derates)}, wanted {sorted(wanted)}")

    inputs = []
    for corner in corners:
        paths = parse_paths(section(found, f"inputs {corner}"))
        if {path.corner for path in paths} != {corner}:
            raise FlowReportError(f"section 'inputs {corner}' holds paths of another corner")
        inputs += paths
    setup, setup_corner, hold, hold_corner = input_window(inputs, period)

    result = {
        "route_violations": route_violations(read(Path(logs) / ROUTE_LOG)),
        "worst_slack_ns": worst_slack,
        "period_ns": period,
        "derate_pct": min(derates.values()),
        "cell_count": int(metric(metrics, "finish__design__instance__count__stdcell")),
        "area_um2": metric(metrics, "finish__design__instance__area__stdcell"),
        "input_setup_ns": setup,
        "input_hold_ns": hold,
    }
    loads = pin_loads(section(found, "pins"))
    for port in INPUT_PORTS:
        nets = [net for net in loads if re.fullmatch(rf"{port}(\[\d+\])?", net)]
        if not nets:
            raise FlowReportError(f"pins: no load of {port}")
        result[f"pin_{port}_ff"] = max(loads[net] for net in nets)
    if seconds is not None:
        result["flow_minutes"] = seconds / 60
    corners_of = {"input_setup_ns": setup_corner, "input_hold_ns": hold_corner}
    return result, corners_of


FORMATS = {
    "route_violations": "{:d}",
    "worst_slack_ns": "{:.4f}",
    "period_ns": "{:.2f}",
    "derate_pct": "{:.1f}",
    "cell_count": "{:d}",
    "area_um2": "{:.1f}",
    "flow_minutes": "{:.2f}",
    "input_setup_ns": "{:.3f}",
    "input_hold_ns": "{:.3f}",
    **{f"pin_{port}_ff": "{:.2f}" for port in INPUT_PORTS},
}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kemram.flow_report")
    parser.add_argument("reports", help="the flow's reports directory")
    parser.add_argument("logs", help="the flow's logs directory")
    parser.add_argument("--seconds", type=float, help="wall time of the flow run")
    args = parser.parse_args(argv)
    try:
        result, corners_of = figures(args.reports, args.logs, seconds=args.seconds)
    except FlowReportError as error:
        print(f"flow_report: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {FORMATS[name].format(value)}")
    for name, corner in corners_of.items():
        print(f"flow_report: {name} is worst at the {corner} corner", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
