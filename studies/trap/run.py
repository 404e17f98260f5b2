import csv
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
STUDY = ROOT / "studies" / "trap"
WORK = ROOT / "build" / "trap_study"
TABLE = ROOT / "doc" / "results" / "trap_study.csv"

# the capacitor patches change pa_cell, which the extracted core replaces, so they run on the schematic alone
VARIANTS = {
    "baseline": ("schematic", "extracted"),
    "removed": ("schematic",),
    "detuned_low": ("schematic",),
    "detuned_high": ("schematic",),
    "open": ("schematic", "extracted"),
}
BENCHES = ("twotone", "zcg")
CORNERS = ("tt", "ss_cold", "ff_hot")
COLUMNS = ("variant", "bench", "row", "where", "value", "unit", "netlist")

# the two sidebands behind the asymmetry, which no row holds
SIDEBANDS = {"imd3_lower_3db_dbc": "dBc", "imd3_upper_3db_dbc": "dBc"}

# at most two simulations at once on the shared machine
PARALLEL = 2

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
EXTRACTED = "pa_array, extracted by the project"


def copy_project(variant, work=WORK):
    """A copy of the project with the variant's patch applied, sharing the venv."""
    folder = work / variant
    shutil.rmtree(folder, ignore_errors=True)
    cache = shutil.ignore_patterns("__pycache__", ".pytest_cache")
    shutil.copytree(ROOT, folder, ignore=lambda path, names: [
        name for name in names if Path(path) == ROOT and name in ("build", ".git")] + list(cache(path, names)))
    (folder / "build").mkdir()
    (folder / "build" / "venv").symlink_to(os.path.relpath(ROOT / "build" / "venv", folder / "build"))

    # the drawn core and its merged extraction from make layout
    for built in ("layout", "extracted"):
        if (ROOT / "build" / built).is_dir():
            shutil.copytree(ROOT / "build" / built, folder / "build" / built)
        elif "extracted" in VARIANTS[variant]:
            raise RuntimeError(f"{variant}: build/{built} is missing, run make layout first")

    if variant != "baseline":
        with open(STUDY / f"{variant}.patch") as patch:
            subprocess.run(["patch", "-p1", "--quiet"], cwd=folder, stdin=patch, check=True)
    return folder


def run_folder(netlist, bench, corner):
    """Each run's own --out folder inside its copy, so no two runs share one."""
    return Path("build") / "signoff" / f"{netlist}.{bench}.{corner}"


def printed_figures(log):
    """The command bench's own name = number lines."""
    found = {}
    for line in Path(log).read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = match.group(2)
    return found


def netlist_ran(cells):
    """schematic or extracted, from the labels of the cells that signoff handed the run."""
    cells = Path(cells)
    if not cells.is_file():
        raise RuntimeError(f"{cells}: no cells file")
    labels = [line[1:].strip() for line in cells.read_text(errors="replace").splitlines() if line.startswith("*")]
    if EXTRACTED in labels:
        return "extracted"
    if "pa_array" in labels and not any("extracted" in label for label in labels):
        return "schematic"
    raise RuntimeError(f"{cells}: names neither the schematic of pa_array nor its extraction by the project")


def simulate(variant, folder, netlist, bench, corner):
    """Rows of one signoff sim run, and the sidebands for twotone."""
    name = f"{variant} {netlist} {bench} {corner}"
    out = run_folder(netlist, bench, corner)
    shutil.rmtree(folder / out, ignore_errors=True)

    # no mismatch samples: signoff would run all ten of them at once
    command = ["signoff", "sim", "signoff/kowda.toml", bench, "--corner", corner, "--samples", "0", "--out", str(out)]
    if netlist == "schematic":
        command.append("--schematic")
    log = WORK / f"{variant}.{netlist}.{bench}.{corner}.log"
    with open(log, "w") as stream:
        # a missed row exits non-zero too, so success is judged by the values written
        subprocess.run(command, cwd=folder, stdout=stream, stderr=subprocess.STDOUT)

    spec = folder / out / "spec"
    if not (spec / "values.csv").is_file():
        raise RuntimeError(f"{name}: no values.csv, see {log}")
    with open(spec / "values.csv") as stream:
        rows = [{"variant": variant, "bench": bench, **row} for row in csv.DictReader(stream)]
    if not rows or any(row["where"] != corner for row in rows):
        raise RuntimeError(f"{name}: values.csv does not hold this corner, see {log}")

    # signoff marks every run of a models configuration schematic, so the cells file decides
    ran = netlist_ran(spec / bench / corner / "cells.spice")
    if ran != netlist:
        raise RuntimeError(f"{name}: simulated on the {ran} netlist, see {log}")
    for row in rows:
        row["netlist"] = ran

    if bench == "twotone":
        figures = printed_figures(spec / bench / corner / "command.log")
        for figure, unit in SIDEBANDS.items():
            if figure not in figures:
                raise RuntimeError(f"{name}: the bench printed no {figure}, see {log}")
            rows.append({"variant": variant, "bench": bench, "row": figure, "where": corner,
                         "value": figures[figure], "unit": unit, "netlist": ran})
    print(f"{name}: " + ", ".join(f"{row['row']} {row['value']}" for row in rows), flush=True)
    return rows


def commit():
    """The commit that the copies were taken from, and whether the work tree differed from it."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True, check=True)
    status = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT, capture_output=True, text=True, check=True)
    return head.stdout.strip(), bool(status.stdout.strip())


def main():
    head, changed = commit()
    WORK.mkdir(parents=True, exist_ok=True)
    folders = {variant: copy_project(variant) for variant in VARIANTS}
    jobs = [(variant, folders[variant], netlist, bench, corner)
            for variant, netlists in VARIANTS.items() for netlist in netlists for bench in BENCHES for corner in CORNERS]
    with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        futures = [pool.submit(simulate, *job) for job in jobs]
        try:
            results = [future.result() for future in futures]
        except Exception:
            pool.shutdown(cancel_futures=True)
            raise

    # the tone records are large and no longer needed
    for record in WORK.rglob("tone_*_rfout.txt"):
        record.unlink()

    TABLE.parent.mkdir(parents=True, exist_ok=True)
    with open(TABLE, "w", newline="") as stream:
        stream.write(f"# generated by studies/trap/run.py (make trap-study) at commit {head}"
                     + (" with local changes" if changed else "") + "\n")
        writer = csv.DictWriter(stream, fieldnames=COLUMNS, lineterminator="\n")
        writer.writeheader()
        for rows in results:
            writer.writerows(rows)
    print(f"wrote {TABLE.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
