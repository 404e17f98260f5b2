import csv
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
WORK = ROOT / "build" / "tap_study"
TABLE = ROOT / "doc" / "results" / "tap_study.csv"

# the cg rails moved from the divider's tap, as a fraction of VDDPA, while the VCG pin, and with
# it the cs bias and the replica, stay on the tap. a dc source in series keeps the pin's
# decoupling on the rails, so only the rails' static level changes.
OFFSETS = (-0.10, -0.05, 0.0, 0.05, 0.10)

# the locked corners from the project's configuration, the split supplies from the crossings'
CORNERS = {
    "tt": "signoff/kowda.toml",
    "ss_cold": "signoff/kowda.toml",
    "ff_hot": "signoff/kowda.toml",
    "tt_high_low": "studies/crossings.toml",
    "ff_hot_low_high": "studies/crossings.toml",
}
BENCHES = {"compression": "post.log", "twotone": "command.log"}
FIGURES = {
    "compression": ("op1db_dbm", "pae_pct", "gain_ss_db", "vds_cs_max_v", "vdg_cs_max_v", "vds_cg_max_v"),
    "twotone": ("op1db_out_dbm", "asym_db", "imd3_lower_3db_dbc", "imd3_upper_3db_dbc", "imd3_6db_dbc"),
}
COLUMNS = ("offset", "bench", "figure", "corner", "value")

PARALLEL = int(os.environ.get("TAP_STUDY_WORKERS", "4"))
STEP = re.compile(r"^step_\d+: pin (\S+) dBm, pout (\S+) dBm, gain (\S+) dB")
RUN_NOTE = WORK / "run.txt"
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
# the rails hang from the VCG pin directly or, with cg_track present, from the handback switch's strap
RAILS = re.compile(r"^(rcg[pn]) (VCG|vcg_rail) (cg[pn]) ", re.MULTILINE)


def variant_name(offset):
    return f"offset_{round(offset * 100):+03d}"


def copy_project(offset):
    """A copy of the project whose cg rails sit offset x VDDPA from the tap."""
    folder = WORK / variant_name(offset)
    shutil.rmtree(folder, ignore_errors=True)
    shutil.copytree(ROOT, folder, ignore=lambda path, names: [
        name for name in names if Path(path) == ROOT and name in ("build", ".git")]
        + [name for name in names if name in ("__pycache__", ".pytest_cache")])
    (folder / "build").mkdir()
    (folder / "build" / "venv").symlink_to(os.path.relpath(ROOT / "build" / "venv", folder / "build"))
    for built in ("layout", "extracted"):
        if (ROOT / "build" / built).is_dir():
            shutil.copytree(ROOT / "build" / built, folder / "build" / built)
    if not (folder / "build" / "layout" / "pa_array.merged.spice").is_file():
        raise RuntimeError("build/layout/pa_array.merged.spice is missing, run make layout first")

    top = folder / "circuits" / "kowda.spice"
    text, count = RAILS.subn(r"\1 vcg_offset \3 ", top.read_text())
    if count != 2:
        raise RuntimeError(f"{top}: found {count} cg rail resistors on VCG or vcg_rail, expected 2")
    feed = RAILS.search(top.read_text()).group(2)
    shift = f"vrails_offset vcg_offset {feed} dc {{{offset}*vddpa}}\n"
    text, count = re.subn(r"^(xcg_bias VDDPA VCG .*cg_bias\n)", lambda match: match.group(1) + shift, text, count=1, flags=re.MULTILINE)
    if count != 1:
        raise RuntimeError(f"{top}: no cg_bias instance to put the offset beside")
    top.write_text(text)
    return folder


def run_folder(bench, corner):
    """One bench at one corner, in its own folder of the variant's copy."""
    return Path("build") / "signoff" / f"{bench}.{corner}" / "spec" / bench / corner


def simulate(offset, folder, bench, corner):
    """Run one bench at one corner on the extracted core, and read its figures."""
    out = Path("build") / "signoff" / f"{bench}.{corner}"
    shutil.rmtree(folder / out, ignore_errors=True)
    command = ["signoff", "sim", CORNERS[corner], bench, "--corner", corner, "--samples", "0", "--out", str(out)]
    log = WORK / f"{variant_name(offset)}.{bench}.{corner}.log"
    with open(log, "w") as stream:
        # a missed row exits non-zero too, so the printed figures decide
        subprocess.run(command, cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    rows = collect(offset, folder, bench, corner)

    # the tone records are large and no longer needed
    for record in (folder / out).rglob("*.txt"):
        record.unlink()
    return rows


def collect(offset, folder, bench, corner):
    """The figures that one bench at one corner printed, on the extracted core."""
    name = f"{variant_name(offset)} {bench} {corner}"
    log = WORK / f"{variant_name(offset)}.{bench}.{corner}.log"
    printed = folder / run_folder(bench, corner) / BENCHES[bench]
    if not printed.is_file():
        raise RuntimeError(f"{name}: no {BENCHES[bench]}, see {log}")
    cells = (folder / run_folder(bench, corner) / "cells.spice").read_text(errors="replace")
    if "extracted by the project" not in cells:
        raise RuntimeError(f"{name}: did not run on the extracted core, see {log}")
    found = {}
    for line in printed.read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = match.group(2)
    missing = [figure for figure in FIGURES[bench] if figure not in found]
    if missing:
        raise RuntimeError(f"{name}: printed no {', '.join(missing)}, see {log}")
    print(f"{name}: " + ", ".join(f"{figure} {found[figure]}" for figure in FIGURES[bench]), flush=True)
    return [{"offset": f"{offset:+.2f}", "bench": bench, "figure": figure, "corner": corner, "value": found[figure]}
            for figure in FIGURES[bench]]


def staircase(post_log):
    """Input power and gain of each step of a compression run's staircase."""
    steps = [STEP.match(line) for line in Path(post_log).read_text(errors="replace").splitlines()]
    steps = [match for match in steps if match]
    if len(steps) < 3:
        raise ValueError(f"{post_log}: {len(steps)} staircase steps, expected the whole staircase")
    p_in = [float(match.group(1)) for match in steps]
    gain = [float(match.group(3)) for match in steps]
    return p_in, gain


def one_db_output(p_in, gain, reference):
    """Output power where the gain first falls 1 dB below reference, between the steps around it."""
    for step in range(1, len(gain)):
        if reference - gain[step] >= 1.0:
            share = (reference - 1.0 - gain[step - 1]) / (gain[step] - gain[step - 1])
            return p_in[step - 1] + share * (p_in[step] - p_in[step - 1]) + reference - 1.0
    return None


def rising_law(staircases, rest):
    """OP1dB of the best rail law that starts at rest and only rises: at each step the highest gain of
    any offset at or above rest, against rest's own small-signal gain."""
    offsets = sorted(offset for offset in staircases if offset >= rest - 1e-9)
    p_in = staircases[rest][0]
    if any(staircases[offset][0] != p_in for offset in offsets):
        raise ValueError("the staircases do not share their input steps")
    best = [max(staircases[offset][1][step] for offset in offsets) for step in range(len(p_in))]
    return one_db_output(p_in, best, staircases[rest][1][0])


def law_rows(staircases, corner):
    """The rising law's OP1dB from each rest offset, and its gain over the divider tap held fixed."""
    fixed = one_db_output(*staircases[0.0], staircases[0.0][1][0])
    rows = []
    for rest in sorted(staircases):
        rising = rising_law(staircases, rest)
        if rising is None or fixed is None:
            raise ValueError(f"{corner}: a staircase never compressed by 1 dB")
        rows.append({"offset": f"{rest:+.2f}", "bench": "law", "figure": "rising_op1db_dbm", "corner": corner, "value": f"{rising:.4f}"})
        rows.append({"offset": f"{rest:+.2f}", "bench": "law", "figure": "rising_gain_db", "corner": corner, "value": f"{rising - fixed:.4f}"})
    return rows


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv not in ([], ["--collect"]):
        raise SystemExit("usage: run.py [--collect], where --collect tables the runs already in build/tap_study")
    jobs = [(offset, WORK / variant_name(offset), bench, corner) for bench in BENCHES for corner in CORNERS for offset in OFFSETS]
    if argv:
        if not RUN_NOTE.is_file():
            raise SystemExit(f"{RUN_NOTE}: no record of the run to collect")
        results = [collect(*job) for job in jobs]
    else:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True, check=True)
        status = subprocess.run(["git", "status", "--porcelain", "circuits", "benches", "signoff"], cwd=ROOT,
                                capture_output=True, text=True, check=True)
        WORK.mkdir(parents=True, exist_ok=True)
        RUN_NOTE.write_text(f"at commit {head.stdout.strip()}"
                            + (" with local changes to the circuits or benches" if status.stdout.strip() else "") + "\n")
        for offset in OFFSETS:
            copy_project(offset)
        with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
            futures = [pool.submit(simulate, *job) for job in jobs]
            try:
                results = [future.result() for future in futures]
            except Exception:
                pool.shutdown(cancel_futures=True)
                raise

    # the best rising law, from each offset's staircase
    for corner in CORNERS:
        staircases = {offset: staircase(WORK / variant_name(offset) / run_folder("compression", corner) / "post.log")
                      for offset in OFFSETS}
        results.append(law_rows(staircases, corner))

    TABLE.parent.mkdir(parents=True, exist_ok=True)
    with open(TABLE, "w", newline="") as stream:
        stream.write(f"# generated by studies/tap/run.py (make tap-study) {RUN_NOTE.read_text().strip()}, extracted core\n")
        writer = csv.DictWriter(stream, fieldnames=COLUMNS, lineterminator="\n")
        writer.writeheader()
        for rows in results:
            writer.writerows(rows)
    print(f"wrote {TABLE.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
