import math
import os
import re
import shutil
import subprocess
from pathlib import Path

DESIGN = "kowda_ctrl"
PLATFORM = "sky130hd"
THREADS = 2
CORNERS = {"slow": "ss_n40C_1v60", "fast": "ff_n40C_1v95"}

DRC_ENTRY = re.compile(r"^\s*violation type:", re.MULTILINE)
ANTENNA_LINE = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations")
SLACK_LINE = re.compile(r"^worst_(setup|hold)_ns (\S+)\s*$", re.MULTILINE)

# OpenSTA reports a slack of about 1e30 when no path is constrained
LARGEST_SLACK_NS = 1e6


def run(command, log, environment, folder):
    """Run a tool into its own log and return the log's text, or stop on a failure."""
    with open(log, "w") as stream:
        result = subprocess.run(
            [str(part) for part in command], cwd=folder, env=environment,
            stdout=stream, stderr=subprocess.STDOUT,
        )
    if result.returncode != 0:
        raise SystemExit(f"{Path(command[0]).name} failed with exit code {result.returncode}, see {log}")
    return Path(log).read_text(errors="replace")


def require(path):
    if not path.is_file():
        raise SystemExit(f"{path}: the flow wrote no such file")
    return path


def read(path):
    return require(path).read_text(errors="replace")


def violations(reports, logs):
    """Routing DRC violations plus antenna net violations after the last repair."""
    drc = len(DRC_ENTRY.findall(read(reports / "5_route_drc.rpt")))

    require(reports / "drt_antennas.log")
    counts = ANTENNA_LINE.findall(read(logs / "5_2_route.log"))
    if not counts:
        raise SystemExit(f"{logs / '5_2_route.log'}: no antenna count")
    return drc + int(counts[-1])


def slacks(root, folder, results):
    """Worst setup and hold slack at each corner, timed in a session of its own."""
    openroad = shutil.which("openroad")
    if openroad is None:
        raise SystemExit("openroad is not on the path")
    liberty = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/lib"

    found = {}
    for corner, library in CORNERS.items():
        environment = dict(
            os.environ,
            TIMING_LIBERTY=str(liberty / f"sky130_fd_sc_hd__{library}.lib"),
            TIMING_RESULTS=str(results),
            TIMING_SDC=str(root / "flow/constraint.sdc"),
            TIMING_REPORTS=str(folder / f"timing_{corner}"),
        )
        log = folder / f"timing_{corner}.log"
        text = run(
            [openroad, "-no_init", "-threads", THREADS, "-exit", root / "flow/timing.tcl"],
            log, environment, folder,
        )

        values = dict(SLACK_LINE.findall(text))
        for check in ("setup", "hold"):
            try:
                value = float(values[check])
            except (KeyError, ValueError):
                raise SystemExit(f"{log}: no {check} slack")
            if not math.isfinite(value) or abs(value) > LARGEST_SLACK_NS:
                raise SystemExit(f"{log}: {check} slack {values[check]} means nothing was timed")
            found[corner, check] = value
    return found


def main():
    root = Path.cwd()
    folder = Path(os.environ.get("SIGNOFF_DIR", root / "build/flow")).resolve()
    work = folder / "orfs"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)

    # run from the work folder, because the parasitic extraction writes a scratch file into the current one
    flow_home = Path(os.environ["FLOW_HOME"])
    environment = dict(
        os.environ,
        DESIGN_CONFIG=str(root / "flow/config.mk"),
        WORK_HOME=str(work),
        NUM_CORES=str(THREADS),
    )
    run(["make", "-f", flow_home / "Makefile", "finish"], folder / "flow.log", environment, work)

    results = work / "results" / PLATFORM / DESIGN / "base"
    for name in ("6_final.odb", "6_final.spef"):
        require(results / name)
    count = violations(work / "reports" / PLATFORM / DESIGN / "base", work / "logs" / PLATFORM / DESIGN / "base")
    found = slacks(root, folder, results)

    for corner, library in CORNERS.items():
        print(f"{corner} corner ({library}): setup slack {found[corner, 'setup']:.3f} ns, hold slack {found[corner, 'hold']:.3f} ns")
    print(f"setup_slack_ns = {min(found[corner, 'setup'] for corner in CORNERS):.3f}")
    print(f"hold_slack_ns = {min(found[corner, 'hold'] for corner in CORNERS):.3f}")
    print(f"violations = {count}")


if __name__ == "__main__":
    main()
