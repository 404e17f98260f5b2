import csv
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

# one blas thread for the newton solves, set before numpy loads, because ngspice holds the shared cores
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np

from benches import runlog, twotone
from kowda import model

CENTRE = 1.85e9
SPACING = 50e6
BACKOFF_DB = 3.0

# the stretch row covers spacings up to 50 MHz, and the grid file adds 25 and 100 MHz and the
# nominal centre for make sweep
SWEEP_CENTRES = tuple(1.4e9 + 0.1e9 * index for index in range(7))
ROW_SPACINGS = (10e6, 20e6, 30e6, 40e6, 50e6)
GRID_SPACINGS = (10e6, 20e6, 25e6, 30e6, 40e6, 50e6, 100e6)

# every mixing product of the plan lies on this grid, so one linear .ac sweep holds them exactly.
# .ac needs a non-zero frequency, so the zero-frequency response is read at ZERO_HZ.
AC_GRID_HZ = 2.5e6
ZERO_HZ = 100e3

NOISE_BANDWIDTH_HZ = 1e6
R_LOAD = 50.0

# dc sweep points on each side of the bias, and the margin over the swing of (u, w).
# the drain voltages get no margin, because the cg drain already swings into triode at 3 dB back-off.
SWEEP_STEPS = (20, 10)
MARGIN = (1.5, 1.0)
MINIMUM_SWING_V = 0.05

# polynomial degrees: fifth in the gate voltage, with drain terms up to drain_degree
CS_DEGREES = (5, 2)
CG_DEGREES = (5, 3)

# the bench solves with the sweep tables at large signal, and the polynomials serve the order-by-order solve
SOLVER = model.solve_large

# cg capacitances over a (u, w) grid, read from .ac runs low enough that every reactance is a capacitance
CHARGE_GRID = (13, 9)
CHARGE_HZ = 10e6

CHIP_GROUND = "xb.vss_p"
HALVES = {
    "p": {"cs_gate": "xb.xdut.inp", "cs_drain": [f"xb.xdut.xcore.xcell{k}_mid" for k in range(4)],
          "cg_gate": "xb.xdut.cgp", "cg_drain": "xb.xdut.outp"},
    "n": {"cs_gate": "xb.xdut.inn", "cs_drain": [f"xb.xdut.xcore.xcell{k}_mid" for k in range(4, 8)],
          "cg_gate": "xb.xdut.cgn", "cg_drain": "xb.xdut.outn"},
}
HALF_NODES = model.NODES[:4]
AC_VECTORS = [f"{node}_{half}" for half in HALVES for node in HALF_NODES] + ["v(rfout)"]

# unit excitations of the .ac runs: generator volts, then amps into the p and n ports
EXCITATIONS = {
    ("drive", "odd"): {"ac_drive": 1},
    ("cs", "odd"): {"ac_cs": 1, "ac_cs_n": -1},
    ("cs", "even"): {"ac_cs": 1, "ac_cs_n": 1},
    ("cg", "odd"): {"ac_cg": 1, "ac_cg_n": -1},
    ("cg", "even"): {"ac_cg": 1, "ac_cg_n": 1},
    ("cgg", "odd"): {"ac_cgg": 1, "ac_cgg_n": -1},
    ("cgg", "even"): {"ac_cgg": 1, "ac_cgg_n": 1},
}
AC_SOURCES = ("ac_drive", "ac_cs", "ac_cs_n", "ac_cg", "ac_cg_n", "ac_cgg", "ac_cgg_n")
CHARGE = re.compile(r"^charge_(source|drain)\s+(\d+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$")

PRINTED = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*(\S+)\s*$")
PARALLEL = 2


class Simulator:
    def __init__(self):
        self.root = Path.cwd()
        self.folder = runlog.folder()
        self.header = os.environ["SIGNOFF_HEADER"]
        self.netlist = os.environ["SIGNOFF_NETLIST"]

    def run(self, name, body):
        """Run one deck in the run folder and return its log, raising on any failure."""
        text = f"kowda model {name}\n.include {self.header}\n.include {self.netlist}\n{body}.end\n"
        return twotone.run_deck(self.folder, name, text, self.root)


def plan(order=model.ORDER):
    """Every (centre, spacing) that the bench solves, the nominal one first."""
    points = [(CENTRE, SPACING)]
    points += [(centre, spacing) for centre in sorted(SWEEP_CENTRES + (CENTRE,)) for spacing in GRID_SPACINGS
               if (centre, spacing) != (CENTRE, SPACING)]
    top = 0.0
    for centre, spacing in points:
        for _, frequency in model.frequencies(centre - spacing / 2, centre + spacing / 2, order):
            if frequency and not float(frequency / AC_GRID_HZ).is_integer():
                raise ValueError(f"{frequency / 1e6:.6g} MHz is not on the {AC_GRID_HZ / 1e6:g} MHz grid of the .ac sweep")
            top = max(top, frequency)
    return points, round(top / AC_GRID_HZ)


def half_vectors():
    lines = []
    for half, nodes in HALVES.items():
        ground = f"v({CHIP_GROUND})"
        lines.append(f"let cs_gate_{half} = v({nodes['cs_gate']}) - {ground}")
        drains = " + ".join(f"v({node})" for node in nodes["cs_drain"])
        lines.append(f"let cs_drain_{half} = ({drains}) / {len(nodes['cs_drain'])} - {ground}")
        lines.append(f"let cg_gate_{half} = v({nodes['cg_gate']}) - {ground}")
        lines.append(f"let cg_drain_{half} = v({nodes['cg_drain']}) - {ground}")
    return "\n".join(lines) + "\n"


def ac_deck(sources, points, record):
    params = "".join(f".param {name} = {sources.get(name, 0)}\n" for name in AC_SOURCES)
    return (
        f"{params}.include $ROOT/benches/model_ac.spice\n"
        ".control\nset num_threads=1\n"
        "op\n" + half_vectors() +
        "print " + " ".join(f"{node}_p" for node in HALF_NODES) + "\n"
        f"ac lin {points} {AC_GRID_HZ:.6e} {points * AC_GRID_HZ:.6e}\n" + half_vectors() +
        f"wrdata {record} {' '.join(AC_VECTORS)}\n"
        "set appendwrite\n"
        f"ac lin 1 {ZERO_HZ:.6e} {ZERO_HZ:.6e}\n" + half_vectors() +
        f"wrdata {record} {' '.join(AC_VECTORS)}\n"
        ".endc\n"
    )


def noise_deck(frequency):
    # KLU breaks .noise, so this run takes the sparse solver whatever the default is
    params = "".join(f".param {name} = {1 if name == 'ac_drive' else 0}\n" for name in AC_SOURCES)
    return (
        f".option sparse\n{params}.include $ROOT/benches/model_ac.spice\n"
        ".control\nset num_threads=1\n"
        f"noise v(rfout) vgen lin 1 {frequency:.6e} {frequency:.6e} 1\n"
        "setplot noise1\nprint all\n.endc\n"
    )


def read_printed(log):
    """Every name = number line of an ngspice log."""
    found = {}
    for line in Path(log).read_text(errors="replace").splitlines():
        match = PRINTED.match(line)
        if match:
            try:
                value = float(match.group(2))
            except ValueError:
                value = math.nan
            if not math.isfinite(value):
                raise ValueError(f"{log}: {match.group(1)} is not a number: {match.group(2)!r}")
            found[match.group(1).lower()] = value
    return found


def read_ac(path, count):
    """Rows of a wrdata file of count complex vectors, as {frequency: complex array}."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: record not found")
    table = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 3 * count:
            raise ValueError(f"{path}:{number}: {len(fields)} fields where {count} complex vectors need {3 * count}")
        try:
            values = np.array([float(field) for field in fields]).reshape(count, 3)
        except ValueError:
            raise ValueError(f"{path}:{number}: non-numeric field in {line.strip()!r}") from None
        if not np.all(np.isfinite(values)):
            raise ValueError(f"{path}:{number}: nan or inf")
        if np.any(values[:, 0] != values[0, 0]):
            raise ValueError(f"{path}:{number}: the vectors are not on one frequency")
        table[float(values[0, 0])] = values[:, 1] + 1j * values[:, 2]
    if not table:
        raise ValueError(f"{path}: empty record")
    return table


def read_sweep(path, count):
    """A wrdata file of a dc sweep as an array shaped (count, points) of the value columns."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: record not found")
    rows = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2 * count:
            raise ValueError(f"{path}:{number}: {len(fields)} fields where {count} vectors need {2 * count}")
        try:
            rows.append([float(field) for field in fields[1::2]])
        except ValueError:
            raise ValueError(f"{path}:{number}: non-numeric field in {line.strip()!r}") from None
    if not rows:
        raise ValueError(f"{path}: empty record")
    data = np.array(rows).T
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: nan or inf")
    return data


def mode_table(raw, mode, expected):
    """The half's node voltages and the output in one mode, from both halves' records."""
    sign = -1 if mode == "odd" else 1
    table = {}
    for frequency, values in raw.items():
        p, n, rfout = values[:4], values[4:8], values[8]
        key = 0.0 if frequency == ZERO_HZ else frequency
        table[key] = np.append((p + sign * n) / 2, rfout)
    have = {round(frequency) for frequency in table}
    missing = sorted(f for f in expected if round(f) not in have)
    if missing:
        raise ValueError(f"the .ac record lacks {len(missing)} frequencies, the first {missing[0] / 1e6:.6g} MHz")
    return table


def small_signal(simulator, points):
    """The .ac responses in both modes and the bias point, from the whole circuit."""
    needed = {}
    for centre, spacing in plan()[0]:
        for mode, frequency in model.frequencies(centre - spacing / 2, centre + spacing / 2):
            needed.setdefault(mode, set()).add(frequency)

    def one(item):
        (source, mode), sources = item
        name = f"model_ac_{source}_{mode}"
        log = simulator.run(name, ac_deck(sources, points, f"{name}.txt"))
        raw = read_ac(simulator.folder / f"{name}.txt", len(AC_VECTORS))
        return (source, mode), mode_table(raw, mode, needed[mode]), log

    # one at a time, since they run beside the cw search
    results = [one(item) for item in EXCITATIONS.items()]

    tables = {key: table for key, table, _ in results}
    printed = read_printed(results[0][2])
    bias = {}
    for node in HALF_NODES:
        if f"{node}_p" not in printed:
            raise ValueError(f"{results[0][2]}: no operating point of {node}")
        bias[node] = printed[f"{node}_p"]
    return model.TableNetwork(tables), bias


def noise(simulator, frequency=CENTRE):
    return read_noise(simulator.run("model_noise", noise_deck(frequency)))


def read_noise(log):
    """Output noise density at RFOUT in V/sqrt(Hz), and the share of its power from the poly resistors."""
    if not Path(log).is_file():
        raise ValueError(f"{log}: no noise log")
    if "Using KLU" in Path(log).read_text(errors="replace"):
        raise ValueError(f"{log}: .noise ran on KLU, which breaks it")
    printed = read_printed(log)
    if "onoise_spectrum" not in printed:
        raise ValueError(f"{log}: no onoise_spectrum")
    total = printed["onoise_spectrum"]
    if not total > 0:
        raise ValueError(f"{log}: output noise {total} is not positive")
    poly = sum(value**2 for name, value in printed.items()
               if name.startswith("onoise_r.") and name.endswith((".rbody", ".rhead")))
    if not poly > 0:
        raise ValueError(f"{log}: the poly resistors make no noise, so the noise run cannot be trusted")
    return total, poly / total**2


def waveform(spectrum, f_low, f_high, order, samples=4096):
    """Samples over two envelope periods of a signal held as a mixing spectrum."""
    t = np.arange(samples) * (2 / (f_high - f_low)) / samples
    k = np.arange(-order, order + 1)
    frequency = (k[:, None] * f_low + k[None, :] * f_high).ravel()
    return np.real(np.exp(2j * np.pi * np.outer(t, frequency)) @ spectrum.ravel())


def paths(spectra, devices, f_low, f_high, order):
    """Each device's (u, w) trajectory under the drive."""
    return [tuple(waveform(np.tensordot(getattr(device, axis), spectra, axes=1), f_low, f_high, order)
                  for axis in ("u", "w")) for device in devices]


def sweep_values(span, steps):
    """Sweep start, stop and step about zero covering span, with the bias on the grid."""
    low, high = span
    step = max(-low, high) / steps
    return -math.ceil(-low / step - 1e-9) * step, math.ceil(high / step - 1e-9) * step, step


def spans(trajectories, bias):
    """Sweep spans of (u, w) for each device, from its trajectory with the margins.

    The drain span stops where the device's drain-source voltage reaches zero. The first-order swing
    overshoots that at 3 dB back-off, and no polynomial follows the device into its reverse region.
    """
    floors = (-bias["cs_drain"], bias["cs_drain"] - bias["cg_drain"])
    found = []
    for trajectory, floor in zip(trajectories, floors):
        (u_low, u_high), (w_low, w_high) = [(values.min() * margin, values.max() * margin)
                                            for values, margin in zip(trajectory, MARGIN)]
        found.append([(min(u_low, -MINIMUM_SWING_V), max(u_high, MINIMUM_SWING_V)),
                      (min(max(w_low, floor), -MINIMUM_SWING_V), max(w_high, MINIMUM_SWING_V))])
    return found


def fit_devices(simulator, bias, cs_span, cg_span, tag):
    """Both devices' polynomials and tables and the cg charges, from dc and capacitance runs of one half over the spans of (u, w)."""
    gate, drain, cg_gate, cg_drain = (bias[node] for node in HALF_NODES)
    common = f".param cg_bias = {cg_gate:.6f}\n.param drain_bias = {cg_drain:.6f}\n.param gate_bias = {gate:.6f}\n"

    # cs: u is the gate, w the drain
    u0, u1, du = sweep_values(cs_span[0], SWEEP_STEPS[0])
    w0, w1, dw = sweep_values(cs_span[1], SWEEP_STEPS[1])
    cs_body = (common + ".include $ROOT/benches/model_cs.spice\n.control\nset num_threads=1\n"
               f"dc vgate {gate + u0:.6f} {gate + u1 + du / 2:.6f} {du:.6f} vdrain {drain + w0:.6f} {drain + w1 + dw / 2:.6f} {dw:.6f}\n"
               f"wrdata model_cs_{tag}.txt v(gate_p) v(drain) i(vdrain)\n.endc\n")

    # cg: u = cg_gate - source, w = drain - source, swept through the source and the drain
    x0, x1, dx = sweep_values(cg_span[0], SWEEP_STEPS[0])
    y0, y1, dy = sweep_values(cg_span[1], SWEEP_STEPS[1])
    source_low, source_high = drain - x1, drain - x0
    drain_step = dy / 2
    reach = math.ceil((x1 - x0) / drain_step - 1e-9) * drain_step
    drain_low = cg_drain + y0 - reach
    drain_high = cg_drain + y1 + reach
    cg_body = (common + ".include $ROOT/benches/model_cg.spice\n.control\nset num_threads=1\n"
               f"dc vsource {source_low:.6f} {source_high + dx / 2:.6f} {dx:.6f} vdrain {drain_low:.6f} {drain_high + drain_step / 2:.6f} {drain_step:.6f}\n"
               f"wrdata model_cg_{tag}.txt v(source) v(drain) i(vdrain)\n.endc\n")

    # cg capacitances over the same span
    u_values = np.linspace(*cg_span[0], CHARGE_GRID[0])
    w_values = np.linspace(*cg_span[1], CHARGE_GRID[1])
    u, w = (grid.ravel() for grid in np.meshgrid(u_values, w_values, indexing="ij"))
    source_v = bias["cs_drain"] - u
    drain_v = source_v + bias["cg_drain"] - bias["cs_drain"] + w
    charge_body = (common + ".include $ROOT/benches/model_cg.spice\n.control\nset num_threads=1\n"
                   + charge_deck(list(zip(source_v, drain_v))) + ".endc\n")

    jobs = [(f"model_cs_{tag}", cs_body), (f"model_cg_{tag}", cg_body), (f"model_charge_{tag}", charge_body)]
    with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        logs = list(pool.map(lambda job: simulator.run(*job), jobs))

    cs_sweep = read_sweep(simulator.folder / f"model_cs_{tag}.txt", 3)
    cg_sweep = read_sweep(simulator.folder / f"model_cg_{tag}.txt", 3)
    charges = cg_charges(read_charges(logs[2], u.size), u_values, w_values)
    return [model.cs_device(cs_polynomial(cs_sweep, bias), cs_table(cs_sweep, bias)),
            model.cg_device(cg_polynomial(cg_sweep, bias, cg_span), cg_table(cg_sweep, bias), *charges)]


def charge_deck(points):
    """Capacitance runs at each (source, drain) point, ac on the source and then on the drain."""
    lines = []
    for index, (source_v, drain_v) in enumerate(points):
        lines += [f"alter vsource dc = {source_v:.6f}", f"alter vdrain dc = {drain_v:.6f}"]
        for driven, idle in (("source", "drain"), ("drain", "source")):
            lines += [f"alter v{driven} acmag = 1", f"alter v{idle} acmag = 0",
                      f"ac lin 1 {CHARGE_HZ:.6e} {CHARGE_HZ:.6e}",
                      "let cap_gate = imag(i(vcg_p))", "let cap_drain = imag(i(vdrain))", "let cap_source = imag(i(vsource))",
                      f"echo charge_{driven} {index} $&cap_gate $&cap_drain $&cap_source", "destroy all"]
    return "\n".join(lines) + "\n"


def read_charges(log, count):
    """The charge lines of a capacitance run as (source, drain) arrays shaped (3, count) of gate, drain and source."""
    found = {"source": np.full((3, count), np.nan), "drain": np.full((3, count), np.nan)}
    for line in Path(log).read_text(errors="replace").splitlines():
        match = CHARGE.match(line.strip())
        if match:
            index = int(match.group(2))
            if index >= count:
                raise ValueError(f"{log}: charge point {index} is outside the grid of {count}")
            found[match.group(1)][:, index] = [float(value) for value in match.group(3, 4, 5)]
    for driven, values in found.items():
        if not np.all(np.isfinite(values)):
            raise ValueError(f"{log}: {int(np.sum(~np.isfinite(values[0])))} points lack a {driven} run")
    return found["source"], found["drain"]


def cg_charges(measured, u_values, w_values):
    """Gate, drain and source charge tables of one half's cg devices over the (u, w) grid.

    The source charge is that of the whole cs drain node, so it holds the cs drain junctions too.
    """
    # ngspice counts a source's current from its positive node, so the current drawn by a terminal is -i
    omega = 2 * math.pi * CHARGE_HZ
    by_source, by_drain = measured
    shape = (u_values.size, w_values.size)
    c_source, c_drain = (-values.reshape(3, *shape) / omega for values in (by_source, by_drain))
    tables = []
    for k in range(3):
        charge = model.integrate_charge(u_values, w_values, -c_source[k] - c_drain[k], c_drain[k])
        tables.append(model.SweepTable(u_values, w_values, charge, (0.0, 0.0), [[1, 0], [0, 1]]))
    return tables


def grid_of(sweep):
    """A dc sweep of two sources as its two axes and the current over them, indexed [x, y]."""
    x_v, y_v, current = sweep
    x = np.unique(np.round(x_v, 9))
    y = np.unique(np.round(y_v, 9))
    if x.size * y.size != current.size:
        raise ValueError(f"{current.size} sweep points do not fill a {x.size} by {y.size} grid")
    table = np.full((x.size, y.size), np.nan)
    table[np.searchsorted(x, np.round(x_v, 9)), np.searchsorted(y, np.round(y_v, 9))] = current
    if not np.all(np.isfinite(table)):
        raise ValueError("the sweep leaves holes in its grid")
    return x, y, table


def cs_table(sweep, bias):
    gate, drain, current = grid_of(sweep)
    return model.SweepTable(gate, drain, -current, (bias["cs_gate"], bias["cs_drain"]), [[1, 0], [0, 1]])


def cg_table(sweep, bias):
    """The cg current in its own sweep voltages, source = cs drain bias - u and drain = cg drain bias - u + w."""
    source, drain, current = grid_of(sweep)
    return model.SweepTable(source, drain, -current, (bias["cs_drain"], bias["cg_drain"]), [[-1, 0], [-1, 1]])


def cs_polynomial(sweep, bias):
    gate_v, drain_v, current = sweep
    return model.fit_swing(gate_v - bias["cs_gate"], drain_v - bias["cs_drain"], -current, *CS_DEGREES)


def cg_polynomial(sweep, bias, span):
    """The cg fit over the part of its sweep inside span, since the sweep box is sheared in (u, w)."""
    source_v, drain_v, current = sweep
    u = bias["cs_drain"] - source_v
    w = (drain_v - source_v) - (bias["cg_drain"] - bias["cs_drain"])
    (x0, x1, _), (y0, y1, _) = sweep_values(span[0], SWEEP_STEPS[0]), sweep_values(span[1], SWEEP_STEPS[1])
    keep = (u >= x0 - 1e-9) & (u <= x1 + 1e-9) & (w >= y0 - 1e-9) & (w <= y1 + 1e-9)
    return model.fit_swing(u[keep], w[keep], -current[keep], *CG_DEGREES)


def build(simulator, network, bias, target_dbm, p_start_dbm, order=model.ORDER):
    """Devices fitted over the swing at the nominal two-tone drive, that drive, and the reading there.

    The first fit spans the first-order swing at the starting drive. The model is solved there, and the
    second fit spans the solved swing, which holds the envelope and the harmonics that the first lacks.
    """
    f_low, f_high = CENTRE - SPACING / 2, CENTRE + SPACING / 2
    linear = model.solve(network, [], f_low, f_high, model.generator_amplitude(p_start_dbm), 1)
    probes = [model.cs_device(model.Polynomial({})), model.cg_device(model.Polynomial({}))]
    span = spans(paths(linear, probes, f_low, f_high, 1), bias)

    devices = fit_devices(simulator, bias, span[0], span[1], "first")
    p_tone, _ = model.at_output(network, devices, f_low, f_high, target_dbm, p_start_dbm, order, solver=SOLVER)
    spectra = SOLVER(network, devices, f_low, f_high, model.generator_amplitude(p_tone), order)
    span = spans(paths(spectra, devices, f_low, f_high, order), bias)

    devices = fit_devices(simulator, bias, span[0], span[1], "final")
    p_tone, result = model.at_output(network, devices, f_low, f_high, target_dbm, p_start_dbm, order, solver=SOLVER)
    return devices, p_tone, result


def grid(network, devices, target_dbm, p_start_dbm, order=model.ORDER):
    """The model's two-tone reading at every point of the plan, each at the same total output."""
    rows = []
    for centre, spacing in plan(order)[0]:
        p_tone, result = model.at_output(network, devices, centre - spacing / 2, centre + spacing / 2,
                                         target_dbm, p_start_dbm, order, solver=SOLVER)
        rows.append({"centre_hz": centre, "spacing_hz": spacing, "p_tone_dbm": p_tone,
                     "imd3_lower_dbc": result.imd3_lower_dbc, "imd3_upper_dbc": result.imd3_upper_dbc,
                     "asym_signed_db": result.asym_db})
    return rows


def write_grid(path, rows):
    with open(path, "w", newline="") as stream:
        writer = csv.DictWriter(stream, fieldnames=list(rows[0]), lineterminator="\n")
        writer.writeheader()
        for row in rows:
            writer.writerow({name: f"{value:.6g}" for name, value in row.items()})


def run_model(simulator, bench):
    """The whole model at this corner: figures for the rows, and the grid of the plan."""
    points = plan()[1]
    with ThreadPoolExecutor(max_workers=1) as pool:
        responses = pool.submit(small_signal, simulator, points)
        gain_ss, op1db_in, op1db_out = twotone.find_op1db(bench)
        network, bias = responses.result()

    target = op1db_out - BACKOFF_DB
    devices, p_tone, result = build(simulator, network, bias, target, op1db_in - BACKOFF_DB - 3.0)
    rows = grid(network, devices, target, p_tone)
    write_grid(simulator.folder / "model_grid.csv", rows)
    stretch = [abs(row["asym_signed_db"]) for row in rows if row["spacing_hz"] in ROW_SPACINGS]

    density, poly_share = noise(simulator)
    floor = 10 * math.log10(density**2 / R_LOAD / 1e-3)
    tone = min(result.tone_lower_dbm, result.tone_upper_dbm)

    figures = {
        "gain_ss_db": gain_ss,
        "op1db_in_dbm": op1db_in,
        "op1db_out_dbm": op1db_out,
        "p_tone_in_dbm": p_tone,
        "total_out_dbm": result.total_dbm,
        "imd3_lower_dbc": result.imd3_lower_dbc,
        "imd3_upper_dbc": result.imd3_upper_dbc,
        "asym_signed_db": result.asym_db,
        "asym_db": abs(result.asym_db),
        "asym_sweep_max_db": max(stretch),
        "noise_floor_dbm_hz": floor,
        "noise_poly_share_pct": 100 * poly_share,
        "dynamic_range_db": tone - floor - 10 * math.log10(NOISE_BANDWIDTH_HZ),
    }
    return figures


def main():
    simulator = Simulator()
    figures = run_model(simulator, twotone.Bench())
    for name, value in figures.items():
        print(f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
