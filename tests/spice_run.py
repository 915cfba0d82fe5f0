# ==============================================================================
# spice_run.py  -  runs a measure deck in ngspice for the tests
# ==============================================================================

import re
import subprocess


def run(folder, text, names):
    """Run text as deck.sp in folder; the named 'name = number' lines it printed, and its whole output."""
    (folder / "deck.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    output = done.stdout + done.stderr
    pattern = rf"(?m)^({'|'.join(names)}) = (\S+)"
    return {name: float(value) for name, value in re.findall(pattern, output)}, output
