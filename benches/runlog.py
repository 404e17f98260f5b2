import math
import os
import re
import sys
from pathlib import Path

LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def folder():
    if "SIGNOFF_DIR" not in os.environ:
        raise SystemExit("SIGNOFF_DIR is not set, so there is no run folder to read")
    return Path(os.environ["SIGNOFF_DIR"])


def figures(names, log=None):
    """The deck's own figures from its run.log, each of which must be there and a finite number."""
    log = Path(log) if log else folder() / "run.log"
    if not log.is_file():
        raise SystemExit(f"{log}: no run log")

    found = {}
    for line in log.read_text(errors="replace").splitlines():
        match = LINE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            value = math.nan
        # ngspice prints nan for a failed expression, and float() takes it
        if not math.isfinite(value):
            raise SystemExit(f"{log}: {name} is not a number: {text!r}")
        found[name] = value

    missing = [name for name in names if name not in found]
    if missing:
        raise SystemExit(f"{log}: the deck printed no {', '.join(missing)}")
    return found


def report(found, note=None, digits=4):
    """Print figures as the benches' name = number lines, and a note on what was left out."""
    for name, value in found.items():
        print(f"{name} = {value:.{digits}f}")
    if note:
        print(f"note: {note}", file=sys.stderr)
