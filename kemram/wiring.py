# ==============================================================================
# wiring.py  -  extracted wiring on the corner's capacitance factor
# ==============================================================================
"""Type the copy of Magic's extraction that the whole-macro benches simulate.

Every capacitor keeps its value and gains scale={cap_cpara}, which the kit's
CAP section sets to 0.9 at bcs, 1.0 at typ and 1.1 at wcs, so the drawn wiring
follows the corner as the kit's own capacitors do. The copy is typed at build
time and never committed:

    python3 -m kemram.wiring build/extracted/column_core.spice build/extracted/column_core_corner.spice
"""

import re
import sys
from pathlib import Path

SCALE = "scale={cap_cpara}"
NUMBER = r"[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?[fpnum]?"


def scale_capacitors(text):
    """The netlist with scale={cap_cpara} on every capacitor inside its subcircuits."""
    lines, inside, subcircuits, capacitors = [], False, 0, 0
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt":
            inside, subcircuits = True, subcircuits + 1
        elif head == ".ends":
            inside = False
        elif head.startswith("c"):
            if not inside:
                raise ValueError(f"wiring: line {number}: capacitor outside a subcircuit")
            if len(words) != 4 or not re.fullmatch(NUMBER, words[3]):
                raise ValueError(f"wiring: line {number}: cannot read the capacitor {line.strip()!r}")
            line = f"{line.rstrip()} {SCALE}"
            capacitors += 1
        lines.append(line)
    if not subcircuits or inside:
        raise ValueError("wiring: the netlist has no complete subcircuit")
    if not capacitors:
        raise ValueError("wiring: the netlist has no capacitor")
    return "\n".join(lines) + "\n"


def cap_factor(header_text):
    """cap_cpara of the CAP section that a simulation header selects."""
    match = re.search(r"^\s*\.lib\s+(\S*cornerCAP\.lib)\s+(\S+)", header_text, re.M | re.I)
    if not match:
        raise ValueError("wiring: the header selects no CAP section")
    path, section = Path(match.group(1)), match.group(2)
    library = path.read_text()
    block = re.search(rf"^\.lib\s+{re.escape(section)}\s*$(.*?)^\.endl", library, re.M | re.S | re.I)
    if not block:
        raise ValueError(f"wiring: no section {section} in {path}")
    value = re.search(r"^\.param\s+cap_cpara\s*=\s*([0-9.]+)\s*$", block.group(1), re.M | re.I)
    if not value:
        raise ValueError(f"wiring: section {section} sets no cap_cpara")
    return float(value.group(1))


def main(source, target):
    text = scale_capacitors(Path(source).read_text())
    Path(target).write_text(text)
    print(f"wiring: {target}, {text.count(SCALE)} capacitors on scale={{cap_cpara}}")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 3:
        print("usage: python3 -m kemram.wiring EXTRACTED COPY", file=sys.stderr)
        sys.exit(2)
    try:
        sys.exit(main(*sys.argv[1:]))
    except (OSError, ValueError) as error:
        print(error, file=sys.stderr)
        sys.exit(1)
