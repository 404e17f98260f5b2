import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "doc"))

import tables  # noqa: E402
from benches import compression, detector as detector_bench, runlog  # noqa: E402
from kowda import detector, spectrum, stability  # noqa: E402

PLOTS = ROOT / "doc" / "plots"
RESULTS = ROOT / "doc" / "results"
CORNERS = ("tt", "ss_cold", "ff_hot")
STYLE = {"tt": "-", "ss_cold": "--", "ff_hot": ":"}
USAGE = """usage:
    python3 doc/plots.py RUN_SPEC_FOLDER   every figure (for example build/signoff/kowda/spec)
    python3 doc/plots.py trap-study        the trap study's figure alone"""


def figure(title, width=6.0, height=3.6):
    fig, axis = plt.subplots(figsize=(width, height), dpi=100)
    axis.set_title(title, fontsize=10)
    axis.grid(True, alpha=0.3)
    return fig, axis


def save(fig, name, source):
    fig.text(0.99, 0.01, source, ha="right", va="bottom", fontsize=6, color="0.4")
    fig.tight_layout()
    fig.savefig(PLOTS / f"{name}.png")
    plt.close(fig)


def run_folder(spec, bench, corner):
    folder = spec / bench / corner
    if not folder.is_dir():
        raise SystemExit(f"{folder}: no run folder")
    return folder


def read_table(path):
    lines = [line for line in path.read_text().splitlines() if line and not line.startswith("#")]
    return list(csv.DictReader(lines))


def gain_and_k(spec, source):
    fig, (gain_axis, k_axis) = plt.subplots(2, 1, figsize=(6.0, 5.0), dpi=100, sharex=True)
    for corner in CORNERS:
        network = stability.read_s2p(run_folder(spec, "sparam", corner) / "sparam.s2p")
        f_ghz = network.f / 1e9
        gain_axis.plot(f_ghz, 20 * np.log10(np.abs(network.s[:, 1, 0])), STYLE[corner], label=corner)
        k, _ = stability.rollett(network)
        k_axis.plot(f_ghz, k, STYLE[corner], label=corner)
    gain_axis.axvspan(1.4, 2.0, color="0.9")
    gain_axis.set_ylabel("S21 (dB)")
    gain_axis.set_title("Gain and Rollett K", fontsize=10)
    k_axis.axhline(1.0, color="r", linewidth=0.8)
    k_axis.set_ylim(0, 5)
    k_axis.set_ylabel("K")
    k_axis.set_xlabel("frequency (GHz)")
    for axis in (gain_axis, k_axis):
        axis.grid(True, alpha=0.3)
        axis.legend(fontsize=8)
    save(fig, "gain_k", source)


def compression_curve(spec, source):
    fig, axis = figure("Output power and gain at 1.85 GHz")
    gain_axis = axis.twinx()
    for corner in CORNERS:
        folder = run_folder(spec, "compression", corner)
        deck = runlog.figures(["p_first_dbm", "steps", "t_step_ns", "vdd_v", "vddpa_v"], log=folder / "run.log")
        t, (v_out, i_vdd, i_vddpa) = spectrum.read_wrdata(folder / "compression_rfout.txt")
        p_in, p_out, _ = compression.staircase(t, v_out, i_vdd, i_vddpa, deck)
        axis.plot(p_in, p_out, STYLE[corner], color="C0", label=f"output {corner}")
        gain_axis.plot(p_in, p_out - p_in, STYLE[corner], color="C1", label=f"gain {corner}")
    axis.set_xlabel("available input power (dBm)")
    axis.set_ylabel("output power (dBm)", color="C0")
    gain_axis.set_ylabel("gain (dB)", color="C1")
    axis.legend(fontsize=7, loc="upper left")
    gain_axis.legend(fontsize=7, loc="lower right")
    save(fig, "compression", source)


def imd3_sweep(source):
    rows = read_table(RESULTS / "imd3_sweep.csv")
    total = np.array([float(row["total_out_dbm"]) for row in rows])
    fig, axis = figure("IMD3 against output power, 50 MHz spacing at 1.85 GHz")
    axis.plot(total, [float(row["imd3_lower_dbc"]) for row in rows], "o-", label="lower (2f1-f2)")
    axis.plot(total, [float(row["imd3_upper_dbc"]) for row in rows], "s-", label="upper (2f2-f1)")
    axis.set_xlabel("total two-tone output power (dBm)")
    axis.set_ylabel("IMD3 (dBc)")
    axis.legend(fontsize=8)
    save(fig, "imd3", source)


def cg_impedance(spec, source):
    fig, axis = figure("CG gate impedance, even mode")
    for corner in CORNERS:
        # a log sweep, which the transient reader refuses for its uneven step
        data = np.loadtxt(run_folder(spec, "zcg", corner) / "zcg_sweep.txt")
        if data.ndim != 2 or data.shape[1] != 4 or not np.all(np.isfinite(data)):
            raise SystemExit(f"{spec}/zcg/{corner}/zcg_sweep.txt: expected four finite columns")
        f, z_p, z_n = data[:, 0], data[:, 1], data[:, 3]
        axis.loglog(f, np.maximum(z_p, z_n), STYLE[corner], label=corner)
    axis.axhline(8.0, color="r", linewidth=0.8)
    axis.axvspan(1e6, 100e6, color="0.9")
    axis.axvspan(2.8e9, 4.0e9, color="0.9")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("|Z| of the worse half (ohm)")
    axis.legend(fontsize=8)
    save(fig, "cg_impedance", source)


def detector_reading(spec, source):
    fig, (reading_axis, error_axis) = plt.subplots(2, 1, figsize=(6.0, 5.0), dpi=100, sharex=True)
    for corner in CORNERS:
        folder = run_folder(spec, "detector", corner)
        deck = runlog.figures(["p_first_dbm", "p_step_db", "steps", "t_step_ns"], log=folder / "run.log")
        t, (v_out, v_test) = spectrum.read_wrdata(folder / "detector_record.txt")
        true_dbm, readings = detector_bench.staircase(t, v_out, v_test, deck)
        found, note = detector_bench.figures(true_dbm, readings)
        if note:
            raise SystemExit(f"{folder}: {note}")
        powers = np.array(true_dbm[1:], dtype=float)
        values = np.array(readings[1:])
        reading_axis.plot(powers, values - found["v_zero_v"], STYLE[corner], label=corner)
        shown = (powers >= 0) & (values > found["v_zero_v"])
        inferred = detector.infer_dbm(values[shown], found["v_zero_v"], found["v_trim_v"])
        error_axis.plot(powers[shown], inferred - powers[shown], STYLE[corner], label=corner)
    reading_axis.set_ylabel("TEST above the zero (V)")
    reading_axis.set_title("Detector reading and error after the 10 dBm trim", fontsize=10)
    error_axis.axhline(1.5, color="r", linewidth=0.8)
    error_axis.axhline(-1.5, color="r", linewidth=0.8)
    error_axis.set_xlabel("output power (dBm)")
    error_axis.set_ylabel("inferred minus true (dB)")
    for axis in (reading_axis, error_axis):
        axis.grid(True, alpha=0.3)
        axis.legend(fontsize=8)
    save(fig, "detector", source)


def asymmetry_sweep(source):
    rows = read_table(RESULTS / "sweep.csv")
    for row in rows:
        for name in ("centre_hz", "spacing_hz", "asym_signed_db"):
            row[name] = float(row[name])
    fig, (spacing_axis, centre_axis) = plt.subplots(1, 2, figsize=(8.0, 3.6), dpi=100)

    curves = [("model", "baseline", "extracted", "o-"), ("model", "baseline", "schematic", "o--"),
              ("twotone", "baseline", "schematic", "s--"), ("model", "removed", "schematic", "o:"),
              ("twotone", "removed", "schematic", "s:")]
    for source_name, variant, netlist, style in curves:
        points = sorted((row["spacing_hz"] / 1e6, row["asym_signed_db"]) for row in rows
                        if (row["source"], row["variant"], row["netlist"]) == (source_name, variant, netlist)
                        and row["centre_hz"] == 1.85e9)
        if points:
            label = f"{'transistors' if source_name == 'twotone' else 'model'}, {netlist}" + (", no trap" if variant == "removed" else "")
            spacing_axis.plot(*zip(*points), style, label=label)
    spacing_axis.set_xlabel("tone spacing (MHz) at 1.85 GHz")
    spacing_axis.set_ylabel("upper minus lower IMD3 (dB)")
    spacing_axis.legend(fontsize=7)

    for spacing in sorted({row["spacing_hz"] for row in rows}):
        points = sorted((row["centre_hz"] / 1e9, row["asym_signed_db"]) for row in rows
                        if (row["source"], row["variant"], row["netlist"]) == ("model", "baseline", "extracted")
                        and row["spacing_hz"] == spacing)
        if len(points) > 1:
            centre_axis.plot(*zip(*points), "o-", label=f"{spacing / 1e6:g} MHz")
    centre_axis.set_xlabel("centre frequency (GHz), model, extracted")
    centre_axis.legend(fontsize=7)
    for axis in (spacing_axis, centre_axis):
        axis.grid(True, alpha=0.3)
    fig.suptitle("IMD3 asymmetry at 3 dB back-off against spacing and centre frequency", fontsize=10)
    save(fig, "asymmetry", source)


def trap_study():
    path = RESULTS / "trap_study.csv"
    source = tables.study_run(path)
    rows = [row for row in read_table(path) if row["row"] == "imd3_asym"]
    groups = list(dict.fromkeys((row["variant"], row["netlist"]) for row in rows))
    fig, axis = figure("IMD3 asymmetry with and without the trap", width=7.0)
    width = 0.8 / len(CORNERS)
    for index, corner in enumerate(CORNERS):
        values = []
        for variant, netlist in groups:
            found = [float(row["value"]) for row in rows
                     if (row["variant"], row["netlist"]) == (variant, netlist) and tables.corner_of(row["where"]) == corner]
            if len(found) != 1:
                raise SystemExit(f"{path}: {len(found)} imd3_asym values for {variant} on the {netlist} netlist at {corner}")
            values.append(found[0])
        axis.bar(np.arange(len(groups)) + (index - 1) * width, values, width, label=corner)
    axis.axhline(1.5, color="r", linewidth=0.8)
    axis.set_xticks(np.arange(len(groups)), [f"{variant}\n{netlist}" for variant, netlist in groups], fontsize=8)
    axis.set_ylabel("|upper - lower| (dB)")
    axis.legend(fontsize=8)
    save(fig, "trap_study", source)


def main(argv):
    if len(argv) != 1:
        print(USAGE, file=sys.stderr)
        return 2
    if argv == ["trap-study"]:
        PLOTS.mkdir(parents=True, exist_ok=True)
        trap_study()
        return 0
    spec = Path(argv[0])
    if not spec.is_dir():
        raise SystemExit(f"{spec}: no such folder")
    PLOTS.mkdir(parents=True, exist_ok=True)
    run = "signoff run signoff/kowda.toml, extracted core"
    gain_and_k(spec, run)
    compression_curve(spec, run)
    cg_impedance(spec, run)
    detector_reading(spec, run)
    imd3_sweep("signoff sim studies/datasheet.toml imd3_sweep --corner tt, extracted core")
    asymmetry_sweep("make sweep, tt, model and transistors")
    trap_study()
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
