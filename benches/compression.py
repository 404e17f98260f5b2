import sys

import numpy as np

from benches import runlog
from kowda import spectrum

F0 = 1.85e9
WINDOW_PERIODS = 20
PAST_COMPRESSION_DB = 3.0

# ports of the record, and the half that each of the eight cells sits in
PORTS = ("inp", "inn", "outp", "outn", "cgp", "cgn")
HALF = np.repeat([0, 1], 4)


def staircase(t, v_out, i_vdd, i_vddpa, deck):
    """Input, output and dc supply power of each step, all from the step's last 20 periods."""
    steps = int(deck["steps"])
    t_step = deck["t_step_ns"] * 1e-9
    window = WINDOW_PERIODS / F0
    sample = spectrum.uniform_step(t)

    p_in = deck["p_first_dbm"] + np.arange(steps)
    p_out = np.empty(steps)
    p_dc = np.empty(steps)
    for step in range(steps):
        start = (step + 1) * t_step - window
        p_out[step] = spectrum.single_tone((t, v_out), start, window, F0)

        # half a sample of slack keeps the mean on the tone's whole periods
        inside = (t >= start - sample / 2) & (t < start + window - sample / 2)
        p_dc[step] = -np.mean(deck["vdd_v"] * i_vdd[inside] + deck["vddpa_v"] * i_vddpa[inside])
    return p_in, p_out, p_dc


def stress(t, mids, ports, until):
    """Worst terminal voltages of the eight cells before until, each as a magnitude."""
    if t[-1] < until:
        raise ValueError(f"the record stops at {t[-1] * 1e9:.2f} ns, short of {until * 1e9:.2f} ns")
    keep = t < until
    mid = mids[:, keep]
    cs_gate = ports[HALF, :][:, keep]
    cg_drain = ports[2 + HALF, :][:, keep]
    cg_gate = ports[4 + HALF, :][:, keep]
    return {
        "vds_cs": float(mid.max()),
        "vds_cg": float(np.abs(cg_drain - mid).max()),
        "vgs_cg": float(np.abs(cg_gate - mid).max()),
        "vdg_cs": float(np.abs(mid - cs_gate).max()),
        "vgd_cg": float(np.abs(cg_drain - cg_gate).max()),
    }


def figures(p_in, p_out, p_dc, driven, off, deck):
    """Figures of both staircases, and a note when one of them cannot be given.

    driven and off are (t, mids, ports) of the runs with BIAS_EN high and low.
    """
    gain = p_out - p_in
    compression = gain[0] - gain
    # the cs-off run starts from its operating point
    found = {"gain_ss_db": gain[0], "vds_cs_rest_v": float(off[1][:, 0].max())}

    # 1 dB point between the steps around it
    over = np.nonzero(compression >= 1.0)[0]
    if over.size == 0:
        return found, "the staircase never crossed 1 dB of compression, so no op1db is given"
    high = over[0]
    low = high - 1
    share = (1.0 - compression[low]) / (compression[high] - compression[low])
    op1db_in = p_in[low] + share * (p_in[high] - p_in[low])
    op1db_out = p_out[low] + share * (p_out[high] - p_out[low])
    dc_at_op1db = p_dc[low] + share * (p_dc[high] - p_dc[low])
    found["op1db_in_dbm"] = op1db_in
    found["op1db_dbm"] = op1db_out
    found["pae_pct"] = (10 ** (op1db_out / 10) - 10 ** (op1db_in / 10)) * 1e-3 / dc_at_op1db * 100

    # device peaks through the step 3 dB past the 1 dB input, in both runs
    last_in = op1db_in + PAST_COMPRESSION_DB
    if last_in > p_in[-1]:
        return found, f"the staircase ends at {p_in[-1]:.1f} dBm, short of {last_in:.1f} dBm, so no device peaks are given"
    last_step = int(np.searchsorted(p_in, last_in))
    peaks = {}
    for run, record in (("drive", driven), ("off", off)):
        until = (last_step + 1) * deck["t_step_ns"] * 1e-9 - spectrum.uniform_step(record[0]) / 2
        peaks[run] = stress(*record, until)
    for name in peaks["drive"]:
        found[f"{name}_drive_v"] = peaks["drive"][name]
        found[f"{name}_off_v"] = peaks["off"][name]
        found[f"{name}_max_v"] = max(peaks["drive"][name], peaks["off"][name])
    return found, None


def read_cells(run, name):
    """(t, mids, ports) of one run, with the cs drains and the core ports on one time scale."""
    t, mids = spectrum.read_wrdata(run / f"{name}_mid.txt")
    t_ports, ports = spectrum.read_wrdata(run / f"{name}_ports.txt")
    if mids.shape[0] != 8 or ports.shape[0] != len(PORTS):
        raise ValueError(f"{name}: {mids.shape[0]} cs drains and {ports.shape[0]} ports, expected 8 and {len(PORTS)}")
    if not np.array_equal(t, t_ports):
        raise ValueError(f"{name}: the cs drains and the ports are not on one time scale")
    return t, mids, ports


def main():
    run = runlog.folder()
    deck = runlog.figures(["p_first_dbm", "steps", "t_step_ns", "vdd_v", "vddpa_v"])
    t, (v_out, i_vdd, i_vddpa) = spectrum.read_wrdata(run / "compression_rfout.txt")
    driven = read_cells(run, "compression")
    off = read_cells(run, "compression_off")

    p_in, p_out, p_dc = staircase(t, v_out, i_vdd, i_vddpa, deck)
    for step, gain in enumerate(p_out - p_in):
        print(f"step_{step:02d}: pin {p_in[step]:.1f} dBm, pout {p_out[step]:.3f} dBm, gain {gain:.3f} dB, pdc {p_dc[step] * 1e3:.1f} mW")

    found, note = figures(p_in, p_out, p_dc, driven, off, deck)
    runlog.report(found, note, digits=4)
    return 0


if __name__ == "__main__":
    sys.exit(main())
