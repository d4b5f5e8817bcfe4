"""ngspice runs of the model bench, one at a time, and the values they echo."""

import math
import os
import re
import subprocess
from pathlib import Path

from model import ModelError

ECHO = re.compile(r"^(\w+): (\w+) (\S+)\s*$")
FAILURES = ("error", "fatal", "aborted", "timestep too small", "singular matrix")


def run(deck_text, name, folder):
    """Write NAME.sp in folder, run it and return its output and CPU seconds."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / ("%s.sp" % name)
    deck.write_text(deck_text)

    # ngspice reads a .spiceinit in the run folder in place of signoff's start-up file, which sets
    # the models' compatibility mode, so none may be there
    if (folder / ".spiceinit").exists():
        raise ModelError("%s: a .spiceinit there would replace signoff's start-up file" % folder)
    if os.environ.get("SIGNOFF_DIR") and not os.environ.get("SPICE_USERINIT_DIR"):
        raise ModelError("SPICE_USERINIT_DIR is not set, so ngspice would miss signoff's start-up file")
    log = folder / ("%s.log" % name)
    before = os.times()
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, OMP_NUM_THREADS="1"))
    after = os.times()
    output = result.stdout + result.stderr
    log.write_text(output)
    seconds = (after.children_user - before.children_user) + (after.children_system - before.children_system)
    if result.returncode != 0:
        raise ModelError("%s: ngspice exited %d (see %s)" % (deck, result.returncode, log))
    for line in output.lower().splitlines():
        if line.startswith(FAILURES) or "simulation(s) aborted" in line:
            raise ModelError("%s: %s (see %s)" % (deck, line.strip(), log))
    return output, seconds


def echoed(output, names, source="deck", prefix="model"):
    """Values echoed as 'PREFIX: NAME VALUE'; every name must appear once and be finite."""
    values = {}
    for line in output.splitlines():
        match = ECHO.match(line.strip())
        if not match or match.group(1) != prefix:
            continue
        key, text = match.groups()[1:]
        if key in values:
            raise ModelError("%s: %s echoed twice" % (source, key))
        try:
            value = float(text)
        except ValueError:
            raise ModelError("%s: %s is not a number (%r)" % (source, key, text)) from None
        if not math.isfinite(value):
            raise ModelError("%s: %s is %r" % (source, key, text))
        values[key] = value
    missing = [key for key in names if key not in values]
    if missing:
        raise ModelError("%s: no value for %s" % (source, ", ".join(missing)))
    return values


class Clock:
    """CPU seconds of the runs, for the bench's own line."""

    def __init__(self):
        self.runs = {}

    def add(self, name, seconds):
        self.runs[name] = self.runs.get(name, 0.0) + seconds
