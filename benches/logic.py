import re
import subprocess
import sys
from pathlib import Path

from benches import runlog

ROOT = Path(__file__).resolve().parents[1]
SOURCES = ["rtl/kowda_ctrl.sv", "rtl/kowda_ctrl_tb.sv"]
FIGURES = ["failures", "unknown_outputs"]
LINE = re.compile(r"^(\w+) = (\d+)$")


def parse(text):
    """The bench's two figures, each printed exactly once as a whole number."""
    found = {}
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if not match or match.group(1) not in FIGURES:
            continue
        name, value = match.groups()
        if name in found:
            raise SystemExit(f"the bench printed {name} twice")
        found[name] = int(value)

    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise SystemExit(f"the bench printed no {', '.join(missing)}")
    return found


def run(command, log):
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        sys.stderr.write(result.stdout + result.stderr)
        raise SystemExit(f"{command[0]} exited with {result.returncode}")
    return result.stdout


def main():
    folder = runlog.folder()
    image = folder / "kowda_ctrl_tb.vvp"

    run(["iverilog", "-g2012", "-o", str(image), *SOURCES], folder / "iverilog.log")
    output = run(["vvp", "-n", str(image)], folder / "vvp.log")

    # the bench's own lines (mismatches, coverage) go to the log, the figures to stdout
    for line in output.splitlines():
        if not LINE.match(line.strip()):
            print(line, file=sys.stderr)
    for name, value in parse(output).items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
