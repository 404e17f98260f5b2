import csv
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
WORK = ROOT / "build" / "sweep"
TABLE = ROOT / "doc" / "results" / "sweep.csv"
NO_TRAP = ROOT / "studies" / "trap" / "removed.patch"

MODEL_SPACINGS = (10e6, 25e6, 50e6, 100e6)
TWO_TONE_SPACINGS = (10e6, 25e6, 50e6)
CORNER = "tt"
COLUMNS = ("source", "variant", "netlist", "centre_hz", "spacing_hz", "imd3_lower_dbc", "imd3_upper_dbc", "asym_signed_db")

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def copy_project(variant):
    """A copy of the project under build, sharing the venv, with the no-trap patch for that variant."""
    folder = WORK / variant
    shutil.rmtree(folder, ignore_errors=True)
    skip = shutil.ignore_patterns("__pycache__", ".pytest_cache")
    shutil.copytree(ROOT, folder, ignore=lambda path, names: [
        name for name in names if Path(path) == ROOT and name in ("build", ".git")] + list(skip(path, names)))
    (folder / "build").mkdir()
    (folder / "build" / "venv").symlink_to(os.path.relpath(ROOT / "build" / "venv", folder / "build"))
    for built in ("layout", "extracted"):
        if (ROOT / "build" / built).is_dir():
            shutil.copytree(ROOT / "build" / built, folder / "build" / built)

    if variant == "removed":
        with open(NO_TRAP) as patch:
            subprocess.run(["patch", "-p1", "--quiet"], cwd=folder, stdin=patch, check=True)
    return folder


def simulate(folder, bench, schematic, spacing=None):
    """One signoff sim run at the corner, and the run folder that it left."""
    command = ["signoff", "sim", "signoff/kowda.toml", bench, "--corner", CORNER, "--samples", "0"]
    if schematic:
        command.append("--schematic")
    environment = dict(os.environ)
    tag = f"{bench}.{'schematic' if schematic else 'extracted'}"
    if spacing:
        environment["KOWDA_SPACING_HZ"] = f"{spacing:.6g}"
        tag += f".{spacing / 1e6:g}mhz"
    log = WORK / f"{folder.name}.{tag}.log"
    with open(log, "w") as stream:
        # a missed row exits non-zero too, so the run is judged by what the bench printed
        subprocess.run(command, cwd=folder, env=environment, stdout=stream, stderr=subprocess.STDOUT)

    run = folder / "build" / "signoff" / f"kowda.sim.{bench}" / "spec" / bench / CORNER
    if not (run / "command.log").is_file():
        raise RuntimeError(f"{folder.name} {tag}: no command log, see {log}")
    return run, log


def printed(run, names, log):
    found = {}
    for line in (run / "command.log").read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = match.group(2)
    missing = [name for name in names if name not in found]
    if missing:
        raise RuntimeError(f"{run}: the bench printed no {', '.join(missing)}, see {log}")
    return found


def model_rows(folder, variant, schematic):
    run, log = simulate(folder, "model", schematic)
    printed(run, ["asym_db"], log)
    grid = run / "model_grid.csv"
    if not grid.is_file():
        raise RuntimeError(f"{run}: no model_grid.csv, see {log}")
    rows = []
    with open(grid) as stream:
        for row in csv.DictReader(stream):
            if float(row["spacing_hz"]) in MODEL_SPACINGS:
                rows.append({"source": "model", "variant": variant, "netlist": "schematic" if schematic else "extracted",
                             "centre_hz": row["centre_hz"], "spacing_hz": row["spacing_hz"],
                             "imd3_lower_dbc": row["imd3_lower_dbc"], "imd3_upper_dbc": row["imd3_upper_dbc"],
                             "asym_signed_db": row["asym_signed_db"]})
    print(f"{variant} model {'schematic' if schematic else 'extracted'}: {len(rows)} points", flush=True)
    return rows


def two_tone_rows(folder, variant):
    rows = []
    names = ["imd3_lower_3db_dbc", "imd3_upper_3db_dbc", "asym_signed_3db_db"]
    for spacing in TWO_TONE_SPACINGS:
        run, log = simulate(folder, "twotone", True, spacing)
        found = printed(run, names, log)
        rows.append({"source": "twotone", "variant": variant, "netlist": "schematic", "centre_hz": "1.85e+09",
                     "spacing_hz": f"{spacing:.6g}", "imd3_lower_dbc": found[names[0]],
                     "imd3_upper_dbc": found[names[1]], "asym_signed_db": found[names[2]]})
        print(f"{variant} twotone {spacing / 1e6:g} MHz: asym {found[names[2]]} dB", flush=True)
        for record in run.glob("tone_*_rfout.txt"):
            record.unlink()
    return rows


def main():
    if not (ROOT / "build" / "layout" / "pa_array.merged.spice").is_file():
        raise SystemExit("no extracted core under build/layout, so run make layout first")
    WORK.mkdir(parents=True, exist_ok=True)
    rows = []

    # one simulation at a time, since the model bench runs two decks at once itself
    baseline = copy_project("baseline")
    rows += model_rows(baseline, "baseline", schematic=False)
    rows += model_rows(baseline, "baseline", schematic=True)
    rows += two_tone_rows(baseline, "baseline")
    removed = copy_project("removed")
    rows += model_rows(removed, "removed", schematic=True)
    rows += two_tone_rows(removed, "removed")

    TABLE.parent.mkdir(parents=True, exist_ok=True)
    with open(TABLE, "w", newline="") as stream:
        stream.write("# generated by studies/sweep/run.py (make sweep), at tt, the trap removed by studies/trap/removed.patch\n")
        writer = csv.DictWriter(stream, fieldnames=COLUMNS, lineterminator="\n")
        writer.writeheader()
        writer.writerows(rows)
    print(f"wrote {TABLE.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
