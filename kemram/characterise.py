# ==============================================================================
# characterise.py  -  pin setup and hold on the transistor macro
# ==============================================================================
"""Setup and hold of addr, din, we and cs against the rising clk edge.

Each test runs a few cycles of the whole macro (transistors, extracted core,
co-simulated controller) in which one pin group takes its value at an offset
from an edge: for setup the value of the test cycle arrives s before its
rising edge, for hold the value of the next cycle arrives h after it. Reads
that follow show whether the test cycle did what it should. Each offset is
found by bisection between a failing and a passing bound; every test of one
kind runs in the same deck, each at its own offset, so one deck a step serves
them all.

The bits of a group change STAGGER_NS apart, bit 0 at the offset itself and
the others earlier (setup) or later (hold), because d_cosim loses the output
change of the first of two input events in one analog time step. The figure
is therefore that of bit 0 of addr and din.

`python3 -m kemram.characterise clock_to_dout` times the fastest and the
slowest dout bit over reads that move all eight, with the controller's output
delays of the fast Liberty corner in place of the slow ones that the other
benches use, for the hold of the register that captures dout.

Both run as benches of sweeps/kemram_sweeps.toml, which sets SIGNOFF_HEADER,
SIGNOFF_NETLIST and SIGNOFF_DIR. Every step's offsets and verdicts go to
setup_hold.log in the run folder, failures too.
"""

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from kemram import benches, model


GROUPS = {"addr": [f"addr{bit}" for bit in range(5)], "din": [f"din{bit}" for bit in range(benches.BITS)],
          "we": ["we"], "cs": ["cs"]}
STAGGER_NS = 0.15
BOUNDS_NS = {"setup": (-0.4, 1.6), "hold": (-0.6, 1.0)}   # (failing, passing)
RESOLUTION_NS = 0.0625
SAMPLE_BEFORE_EDGE_NS = 0.3
HIGH_SHARE, LOW_SHARE = 0.7, 0.3

# Fast Liberty corner (1.32 V, -40 C), at the entry of the slow values in
# benches/controller.inc (input slew 0.0966 ns, load 0.0234 pF): sg13g2_lgcp_1
# CLK to GCLK, and sg13g2_a21oi_1 B1 to Y (0.1489 ns rising) before
# sg13g2_dlhq_1 GATE to Q (0.1704 ns rising, 0.1741 ns falling).
FAST_DELAYS_NS = {"kemram_ctrl_strobe": (0.1206, 0.1096), "kemram_ctrl_latch": (0.3193, 0.3230)}
DOUT_WORDS = (9, 22)
DOUT_READS = 4


# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------

class Step:
    """Pin values of one cycle; pins not named keep the value of the cycle before."""

    def __init__(self, cs, we=None, addr=None, din=None, expect=None):
        self.cs, self.we, self.addr, self.din, self.expect = cs, we, addr, din, expect


class Test:
    """Cycles of one test; steps[under] is the cycle whose edge the offset counts from."""

    def __init__(self, name, kind, group, steps, under):
        self.name, self.kind, self.group, self.steps, self.under = name, kind, group, steps, under


def stored(word):
    """Power-up content of every word: unequal bytes, so a wrong row reads wrong."""
    return (0x5A ^ (word * 37)) & 0xFF


def flipped(word):
    return stored(word) ^ 0xFF


def read(word, din=None, expect=None):
    return Step(1, 0, word, din, stored(word) if expect is None else expect)


def write(word, data):
    return Step(1, 1, word, data)


def tests(kind):
    """Setup tests move the group into the test cycle late, hold tests move it out early."""
    if kind == "setup":
        return [
            Test("addr", "setup", "addr", [read(9), write(22, flipped(22)), read(22, expect=flipped(22)), read(9)], 1),
            Test("din", "setup", "din", [write(26, stored(5)), write(5, flipped(5)), read(5, expect=flipped(5))], 1),
            Test("we_rise", "setup", "we", [read(19, din=flipped(12)), write(12, flipped(12)),
                                            read(12, expect=flipped(12))], 1),
            Test("we_fall", "setup", "we", [write(17, flipped(17)), read(14, din=flipped(14)), read(14)], 1),
            Test("cs_rise", "setup", "cs", [Step(0), write(3, flipped(3)), read(3, expect=flipped(3))], 1),
            Test("cs_fall", "setup", "cs", [write(24, flipped(24)), Step(0, 1, 7, flipped(7)), read(7),
                                            read(24, expect=flipped(24))], 1),
        ]
    return [
        Test("addr", "hold", "addr", [write(22, flipped(22)), read(9), read(22, expect=flipped(22))], 0),
        Test("din", "hold", "din", [write(5, flipped(5)), write(26, stored(5)), read(5, expect=flipped(5))], 0),
        Test("we_fall", "hold", "we", [write(12, flipped(12)), read(19), read(12, expect=flipped(12))], 0),
        Test("we_rise", "hold", "we", [read(14, din=flipped(14)), write(17, flipped(14)), read(14)], 0),
        Test("cs_fall", "hold", "cs", [write(3, flipped(3)), Step(0), read(3, expect=flipped(3))], 0),
    ]


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def pin_values(step, pin, last):
    if pin == "cs":
        return step.cs
    if pin == "we":
        return last if step.we is None else step.we
    if pin.startswith("addr"):
        return last if step.addr is None else (step.addr >> int(pin[4:])) & 1
    return last if step.din is None else (step.din >> int(pin[3:])) & 1


def schedule(test_list, offsets):
    """Cycles of the deck and, for every pin, its (ns, value) changes; checks as (cycle, byte, test)."""
    steps = [Step(0) for _ in range(benches.SYNC_CYCLES)]
    moved, owner = {}, {}
    for test in test_list:
        moved[len(steps) + test.under] = (test, offsets[test.name])
        owner.update({len(steps) + index: test.name for index in range(len(test.steps))})
        steps += test.steps
    steps.append(Step(0))
    pins = benches.PINS[1:]
    changes = {pin: [] for pin in pins}
    for pin in pins:
        level = 0
        for index, step in enumerate(steps):
            value = pin_values(step, pin, level)
            if value != level:
                changes[pin].append((change_ns(index, pin, moved), value))
            level = value
    checks = [(index, step.expect, owner[index]) for index, step in enumerate(steps) if step.expect is not None]
    return steps, changes, checks


def change_ns(index, pin, moved):
    """When pin takes the value of cycle index: 1 ns after the edge before, unless a test moves it."""
    normal = benches.edge(index) - benches.PERIOD_NS + benches.INPUT_CHANGE_NS
    if index in moved:
        test, offset = moved[index]
        group = GROUPS[test.group]
        if test.kind == "setup" and pin in group:
            return benches.edge(index) - offset - group.index(pin) * STAGGER_NS
    if index - 1 in moved:
        test, offset = moved[index - 1]
        group = GROUPS[test.group]
        if test.kind == "hold" and pin in group:
            return benches.edge(index - 1) + offset + group.index(pin) * STAGGER_NS
    return normal


def deck(kind, offsets):
    test_list = tests(kind)
    steps, changes, checks = schedule(test_list, offsets)
    stop = benches.edge(len(steps))
    lines = benches.header("setup_hold", f"{kind} of the pins at set offsets")
    lines += benches.rule("Stimulus and macro")
    lines += benches.pin_sources(changes, [(benches.RESET_RELEASE_NS, 1)])
    lines += benches.macro_body({word: stored(word) for word in range(benches.WORDS)})
    lines += [""] + benches.rule("Analysis")
    lines += [f".save {' '.join(benches.outputs())}", ".control"]
    lines += [benches.XSPICE_TRTOL, f"tran {benches.STEP_NS:g}n {stop:g}n 0 {benches.MAX_STEP_NS:g}n"]
    for index, _, _ in checks:
        at = benches.edge(index + 1) - SAMPLE_BEFORE_EDGE_NS
        lines += [f"meas tran c{index}_b{bit} find v(dout{bit}) at={at:g}n" for bit in range(benches.BITS)]
    lines += [".endc", "", ".end"]
    return "\n".join(lines) + "\n", checks


# ------------------------------------------------------------------------------
# Verdicts and search
# ------------------------------------------------------------------------------

def read_byte(found, index, vdd):
    """The byte on dout at the check of cycle index; a missing or middling bit raises."""
    value = 0
    for bit in range(benches.BITS):
        name = f"c{index}_b{bit}"
        if name not in found:
            raise RuntimeError(f"setup_hold: no sample {name}")
        level = found[name] / vdd
        if level > HIGH_SHARE:
            value |= 1 << bit
        elif level >= LOW_SHARE:
            return None
    return value


def verdicts(found, checks, vdd):
    """Pass or fail of every test: each of its reads must give its byte."""
    passed = {}
    for index, expected, name in checks:
        passed[name] = passed.get(name, True) and read_byte(found, index, vdd) == expected
    return passed


def bisect(bounds, passed_at):
    """Narrow (failing, passing) by one verdict at their middle."""
    failing, passing = bounds
    middle = (failing + passing) / 2
    return (failing, middle) if passed_at else (middle, passing)


def narrow(bounds, offset, passed_at):
    """Take a verdict at any offset between the bounds, so no run is lost."""
    failing, passing = bounds
    if passed_at and failing < offset < passing:
        return failing, offset
    if not passed_at and failing < offset < passing:
        return offset, passing
    return bounds


def search(kind, header, netlist, folder, vdd, record):
    """Bisect every test of one kind, one deck at a time; returns {test: (failing, passing)}."""
    names = [test.name for test in tests(kind)]
    failing, passing = BOUNDS_NS[kind]

    def evaluate(label, offsets):
        text, checks = deck(kind, offsets)
        found = model.simulate(folder, f"{kind}_{label}", benches.localise(text, header, netlist, folder))
        result = verdicts(found, checks, vdd)
        for name in names:
            record(f"{kind} {name} offset {offsets[name]:+.4f} ns: {'pass' if result[name] else 'FAIL'} ({label})")
        return result

    wide = evaluate("pass_bound", dict.fromkeys(names, passing))
    narrow = evaluate("fail_bound", dict.fromkeys(names, failing))
    bounds, open_tests = {}, []
    for name in names:
        if not wide[name]:
            record(f"{kind} {name}: fails at {passing:+.4f} ns, the passing bound; no figure")
        elif narrow[name]:
            record(f"{kind} {name}: passes at {failing:+.4f} ns, the failing bound; the figure is that bound")
            bounds[name] = (failing, failing)
        else:
            bounds[name] = (failing, passing)
            open_tests.append(name)
    step = 0
    while any(bounds[name][1] - bounds[name][0] > RESOLUTION_NS for name in open_tests):
        offsets = {name: (sum(bounds[name]) / 2 if name in open_tests else passing) for name in names}
        result = evaluate(f"step{step}", offsets)
        for name in open_tests:
            bounds[name] = narrow(bounds[name], offsets[name], result[name])
        step += 1
    return bounds


# ------------------------------------------------------------------------------
# Clock to dout with the fast controller
# ------------------------------------------------------------------------------

def dout_deck():
    """Reads that alternate between two words whose bytes differ in every bit."""
    first, second = DOUT_WORDS
    words = {word: stored(word) for word in range(benches.WORDS)}
    words[second] = words[first] ^ 0xFF
    reads = [benches.Cycle("read", (second, first)[index % 2], words[(second, first)[index % 2]])
             for index in range(DOUT_READS + 1)]
    cycles = benches.start() + reads + [benches.Cycle("idle")]
    lines = benches.header("clock_to_dout", "fastest and slowest dout bit")
    lines += benches.macro(cycles, words)
    lines += [""] + benches.rule("Analysis and figures")
    lines += [f".save v(clk_i) {' '.join(benches.outputs())}", ".control", benches.XSPICE_TRTOL,
              f"tran {benches.STEP_NS:g}n {benches.stop_ns(cycles):g}n 0 {benches.MAX_STEP_NS:g}n"]
    for read in range(1, DOUT_READS + 1):
        start = benches.edge(benches.SYNC_CYCLES + read)
        for bit in range(benches.BITS):
            lines += [f"meas tran t_r{read}_b{bit} trig v(clk_i) val=$&half rise=1 td={start - 1:g}n "
                      f"targ v(dout{bit}) val=$&half cross=1 td={start:g}n",
                      f"print t_r{read}_b{bit}"]
    lines += [".endc", "", ".end"]
    return "\n".join(lines) + "\n"


def dout_times(found):
    """Fastest and slowest clk-to-dout over every counted read and bit, in ns; a missing one raises."""
    times = []
    for read in range(1, DOUT_READS + 1):
        for bit in range(benches.BITS):
            name = f"t_r{read}_b{bit}"
            if name not in found:
                raise RuntimeError(f"clock_to_dout: no measure {name}")
            times.append(found[name] * 1e9)
    return min(times), max(times)


def clock_to_dout(header, netlist, folder):
    text = benches.localise(dout_deck(), header, netlist, folder, FAST_DELAYS_NS)
    return dout_times(model.simulate(folder, "clock_to_dout", text))


def main(argv):
    if argv[1:] not in (["setup_hold"], ["clock_to_dout"]):
        print("usage: python3 -m kemram.characterise setup_hold|clock_to_dout", file=sys.stderr)
        return 2
    try:
        header, netlist, folder, vdd = model.bench_environment()
    except ValueError as error:
        print(f"{argv[1]}: {error}", file=sys.stderr)
        return 1
    model.write_spiceinit(folder)
    if argv[1] == "clock_to_dout":
        try:
            fastest, slowest = clock_to_dout(header, netlist, folder)
        except (RuntimeError, OSError, ValueError) as error:
            print(error, file=sys.stderr)
            return 1
        print("* controller output delays of the fast Liberty corner")
        print(f"t_dout_min_ns = {fastest:.4f}")
        print(f"t_dout_max_ns = {slowest:.4f}")
        return 0
    log = Path(folder, "setup_hold.log")
    log.write_text("")

    def record(line):
        with log.open("a") as handle:
            handle.write(line + "\n")

    try:
        with ThreadPoolExecutor(max_workers=2) as pool:
            found = dict(zip(("setup", "hold"), pool.map(
                lambda kind: search(kind, header, netlist, folder, vdd, record), ("setup", "hold"))))
    except (RuntimeError, OSError, ValueError) as error:
        print(error, file=sys.stderr)
        return 1
    print(log.read_text(), end="")
    status = 0
    for kind, bounds in found.items():
        for test in tests(kind):
            if test.name in bounds:
                print(f"{kind}_{test.name}_ns = {bounds[test.name][1]:.4f}")
            else:
                status = 1
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv))
