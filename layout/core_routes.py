"""Drop and current-density tables of the drawn core, from the layout's route figures and the compression bench's cell currents."""

import math
import os
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RESULTS = ROOT / "doc" / "results"
ROUTES = ROOT / "build" / "layout" / "pa_array_routes.txt"
TLEF = "sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef"
USAGE = """usage: python3 layout/core_routes.py [--runs "WHAT RAN"] RUN [RUN ...]
    RUN is a compression run folder, build/signoff/CONFIG/spec/compression/CORNER, whose post.log
    holds cell{k}_id_rest_ma, cell{k}_id_avg_ma and cell{k}_id_rms_ma; the tables go to
    doc/results/core_drop.csv and doc/results/core_density.csv, whose first line names the runs
    (or WHAT RAN)"""

CELLS = 8
HALF = 4
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
STEP = re.compile(r"^step_(\d+): pin (\S+) dBm, pout (\S+) dBm, gain \S+ dB, pdc (\S+) mW$")

# the kit's limits hold at a junction temperature of 90 C, and are derated above it by Black's law
# with a current exponent of 2 and an activation energy of 0.9 eV, which derates more than the
# 0.7 eV often quoted for aluminium
LIMIT_TJ_C = 90.0
ACTIVATION_EV = 0.9
CURRENT_EXPONENT = 2.0
BOLTZMANN_EV = 8.617e-5

# junction to ambient of the packaged die, an estimate for a small exposed-pad package soldered to the board
THETA_JA_C_PER_W = 40.0

# gm/ID of the cs device at its rest current, from a scratch operating point of one merged cs device
GM_OVER_ID = {"tt": 4.71, "ss_cold": 5.41, "ff_hot": 4.38}

# route names on the layout side, and the limit names in the kit's technology LEF
LEF_LAYER = {"via1": "via"}


def read_routes(path):
    """Straps, via arrays, each cell's own path and the rail segments printed by layout/pa_array.tcl."""
    path = Path(path)
    if not path.is_file():
        raise SystemExit(f"{path}: no route figures; run make layout first")
    routes = {"strap": [], "own": {}, "rail": {"vss": {}, "out": {}}}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        try:
            if fields[0] in ("strap", "vias") and len(fields) == 5:
                name, layer, size, share = fields[1], fields[2], float(fields[3]), float(fields[4])
                routes["strap"].append({"route": name, "layer": layer, "size": size, "share": share,
                                        "cut": fields[0] == "vias"})
            elif fields[0] == "own" and len(fields) == 3:
                routes["own"][fields[1]] = float(fields[2])
            elif fields[0] == "rail" and len(fields) == 4:
                routes["rail"][fields[1]][int(fields[2])] = float(fields[3])
            elif fields[0] not in ("port", "gate"):
                raise ValueError(line)
        except (KeyError, ValueError):
            raise SystemExit(f"{path}: line {number} is not a route figure: {line!r}")
    for net in ("vss", "out"):
        if net not in routes["own"] or sorted(routes["rail"][net]) != list(range(HALF)):
            raise SystemExit(f"{path}: the {net} path needs its own resistance and {HALF} rail segments")
    if not routes["strap"]:
        raise SystemExit(f"{path}: no straps or via arrays")
    bad = [strap["route"] for strap in routes["strap"] if strap["size"] <= 0 or strap["share"] <= 0]
    if bad:
        raise SystemExit(f"{path}: {', '.join(bad)} have no width, cuts or share")
    return routes


def read_limits(path):
    """Average and RMS limits of each layer of the technology LEF, in mA/um or mA per cut."""
    path = Path(path)
    if not path.is_file():
        raise SystemExit(f"{path}: no technology LEF")
    limits, layer = {}, None
    for line in path.read_text().splitlines():
        fields = line.split()
        if fields[:1] == ["LAYER"] and len(fields) >= 2:
            layer = fields[1]
        elif fields[:1] == ["END"]:
            layer = None
        elif layer and fields[:2] in (["DCCURRENTDENSITY", "AVERAGE"], ["ACCURRENTDENSITY", "RMS"]):
            limits.setdefault(layer, {})["average" if fields[1] == "AVERAGE" else "rms"] = float(fields[2])
    if not limits:
        raise SystemExit(f"{path}: no current-density limits")
    return limits


def corner_temperatures(config=ROOT / "signoff" / "kowda.limits.toml"):
    data = tomllib.loads(Path(config).read_text())
    return {corner["name"]: float(corner["temp"]) for corner in data.get("corner", [])}


def read_run(folder):
    """The corner, the eight cells' currents in mA and the dissipation in mW 3 dB past compression."""
    folder = Path(folder)
    log = folder / "post.log"
    if not log.is_file():
        raise SystemExit(f"{log}: no post log of the compression bench")
    figures, steps = {}, []
    for line in log.read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                figures[match.group(1)] = math.nan
        match = STEP.match(line.strip())
        if match:
            steps.append(tuple(float(value) for value in match.groups()[1:]))

    names = [f"cell{k}_id_{kind}_ma" for k in range(CELLS) for kind in ("rest", "avg", "rms")] + ["op1db_in_dbm"]
    missing = [name for name in names if name not in figures]
    if missing:
        raise SystemExit(f"{log}: the bench printed no {', '.join(missing[:3])}{' and more' if len(missing) > 3 else ''}")
    bad = [name for name in names[:-1] if not math.isfinite(figures[name]) or figures[name] <= 0]
    if bad or not math.isfinite(figures["op1db_in_dbm"]):
        raise SystemExit(f"{log}: {', '.join(bad) or 'op1db_in_dbm'} is not a positive number")
    currents = {kind: [figures[f"cell{k}_id_{kind}_ma"] for k in range(CELLS)] for kind in ("rest", "avg", "rms")}
    if any(rms < avg for rms, avg in zip(currents["rms"], currents["avg"])):
        raise SystemExit(f"{log}: an RMS current below its average")

    # the step that the bench's device peaks end on
    last = [step for step in steps if step[0] >= figures["op1db_in_dbm"] + 3.0]
    if not last:
        raise SystemExit(f"{log}: no staircase step 3 dB past compression")
    p_in, p_out, p_dc = last[0]
    dissipation = p_dc + 10 ** (p_in / 10) - 10 ** (p_out / 10)
    return folder.name, currents, dissipation


def drops(routes, net, currents):
    """Each cell's drop in mV from its own path and its half's rail, under the given cell currents in mA."""
    found = []
    for cell in range(CELLS):
        half = range(HALF) if cell < HALF else range(HALF, CELLS)
        place = cell % HALF
        drop = routes["own"][net] * currents[cell]
        for segment in range(place + 1):
            drop += routes["rail"][net][segment] * sum(currents[other] for other in half if other % HALF >= segment)
        found.append(drop)
    return found


def derating(junction_c):
    if junction_c <= LIMIT_TJ_C:
        return 1.0
    inverse = 1 / (junction_c + 273.15) - 1 / (LIMIT_TJ_C + 273.15)
    return math.exp(ACTIVATION_EV / (CURRENT_EXPONENT * BOLTZMANN_EV) * inverse)


def drop_rows(routes, runs):
    """Rows of the drop table: each cell's resistance with every cell at one current, its source drop and
    current change at rest at each corner, and both drops under drive at the corner of the most current."""
    equal = [1.0] * CELLS
    rows = []
    for cell, (vss, out) in enumerate(zip(drops(routes, "vss", equal), drops(routes, "out", equal))):
        rows.append((cell, "Source to VSS", vss, "ohm"))
        rows.append((cell, "Drain to OUT", out, "ohm"))
    for corner, currents, _ in runs:
        if corner not in GM_OVER_ID:
            raise SystemExit(f"no gm/ID of the cs device at {corner}")
        vss_rest = drops(routes, "vss", currents["rest"])
        for cell in range(CELLS):
            rows.append((cell, f"VSS drop at rest ({corner})", vss_rest[cell], "mV"))
            rows.append((cell, f"Current change at rest ({corner})", -GM_OVER_ID[corner] * vss_rest[cell] * 0.1, "%"))
    corner, currents, _ = max(runs, key=lambda run: max(run[1]["avg"]))
    for net, name in (("vss", "VSS"), ("out", "OUT")):
        for cell, drop in enumerate(drops(routes, net, currents["avg"])):
            rows.append((cell, f"{name} drop driven ({corner})", drop, "mV"))
    return rows


def density_rows(routes, runs, limits, temperatures):
    """Rows of the density table: each strap's and via array's worst cell at each corner."""
    rows = []
    for corner, currents, dissipation in runs:
        if corner not in temperatures:
            raise SystemExit(f"no temperature for the corner {corner}")
        junction = temperatures[corner] + THETA_JA_C_PER_W * dissipation * 1e-3
        factor = derating(junction)
        for strap in routes["strap"]:
            layer = LEF_LAYER.get(strap["layer"], strap["layer"])
            if layer not in limits or "average" not in limits[layer]:
                raise SystemExit(f"the technology LEF gives no average limit for {layer}")
            unit = "mA/cut" if strap["cut"] else "mA/um"
            for kind, name in (("average", "avg"), ("rms", "rms")):
                if kind not in limits[layer]:
                    continue
                worst = max(currents[name]) * strap["share"] / strap["size"]
                rows.append({"route": strap["route"], "layer": strap["layer"], "size": strap["size"],
                             "share": strap["share"], "corner": corner, "junction_c": junction, "kind": kind,
                             "value": worst, "limit": limits[layer][kind] * factor, "unit": unit})
    return rows


def write_tables(routes, runs, limits, temperatures, source, folder=RESULTS):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    head = f"# generated by layout/core_routes.py from {source}"
    lines = [head, "cell,figure,value,unit"]
    lines += [f"{cell},{figure},{value:.4g},{unit}" for cell, figure, value, unit in drop_rows(routes, runs)]
    (folder / "core_drop.csv").write_text("\n".join(lines) + "\n")
    rows = density_rows(routes, runs, limits, temperatures)
    lines = [head, "route,layer,size,share,corner,junction_c,kind,value,limit,unit"]
    lines += [f"{row['route']},{row['layer']},{row['size']:g},{row['share']:.4g},{row['corner']},{row['junction_c']:.1f},"
              f"{row['kind']},{row['value']:.4g},{row['limit']:.4g},{row['unit']}" for row in rows]
    (folder / "core_density.csv").write_text("\n".join(lines) + "\n")
    return rows


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    what = None
    if argv[:1] == ["--runs"] and len(argv) > 2:
        what, argv = argv[1], argv[2:]
    if not argv or argv[0].startswith("-"):
        print(USAGE, file=sys.stderr)
        return 2
    routes = read_routes(os.environ.get("CORE_ROUTES", ROUTES))
    limits = read_limits(os.environ.get("CORE_TLEF", Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / TLEF))
    runs = [read_run(folder) for folder in argv]
    corners = [run[0] for run in runs]
    if len(set(corners)) != len(corners):
        raise SystemExit(f"two runs of one corner: {', '.join(corners)}")
    source = what or "the compression runs " + ", ".join(str(Path(folder)) for folder in argv) + ", extracted core"
    rows = write_tables(routes, runs, limits, corner_temperatures(), source)
    over = [row for row in rows if row["value"] > row["limit"]]
    for row in over:
        print(f"core_routes: {row['route']} ({row['layer']}) at {row['corner']}: {row['kind']} {row['value']:.3g} "
              f"{row['unit']} over its limit of {row['limit']:.3g}", file=sys.stderr)
    print(f"core_routes: wrote {RESULTS / 'core_drop.csv'} and {RESULTS / 'core_density.csv'}")
    return 1 if over else 0


if __name__ == "__main__":
    sys.exit(main())
