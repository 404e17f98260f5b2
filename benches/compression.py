import sys

import numpy as np

from benches import runlog
from kowda import spectrum

F0 = 1.85e9
WINDOW_PERIODS = 20
PAST_COMPRESSION_DB = 3.0

# the BIAS_EN fall counts once no peak moves by more than this between its last two windows
SETTLE_WINDOW = 20e-9
SETTLE_V = 0.005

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


def stress(t, mids, ports, until=None, since=None):
    """Worst terminal voltages of the eight cells from since to before until, each as a magnitude.

    Without until the record is read to its end, and without since from its start.
    """
    if until is not None and t[-1] < until:
        raise ValueError(f"the record stops at {t[-1] * 1e9:.2f} ns, short of {until * 1e9:.2f} ns")
    keep = np.ones(t.size, dtype=bool)
    if until is not None:
        keep &= t < until
    if since is not None:
        keep &= t >= since
    if not keep.any():
        raise ValueError("no sample lies in the window")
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


def fall_stress(t, mids, ports, t_fall):
    """Peaks from the BIAS_EN edge to the end of the record, and the largest change of a peak
    between the record's last two windows."""
    end = t[-1]
    if end - 2 * SETTLE_WINDOW < t_fall:
        raise ValueError(f"the record stops at {end * 1e9:.2f} ns, too soon after the edge at {t_fall * 1e9:.2f} ns to judge settling")
    peaks = stress(t, mids, ports, since=t_fall)
    last = stress(t, mids, ports, since=end - SETTLE_WINDOW)
    before = stress(t, mids, ports, end - SETTLE_WINDOW, since=end - 2 * SETTLE_WINDOW)
    return peaks, max(abs(last[name] - before[name]) for name in last)


def cell_currents(t, ids, start, window):
    """Each cell's cs drain current, mean and RMS in mA over the window from start."""
    sample = spectrum.uniform_step(t)
    if t[-1] < start + window - sample:
        raise ValueError(f"the current record stops at {t[-1] * 1e9:.2f} ns, short of {(start + window) * 1e9:.2f} ns")
    inside = (t >= start - sample / 2) & (t < start + window - sample / 2)
    if not inside.any():
        raise ValueError("no current sample lies in the window")
    found = {}
    for cell, current in enumerate(ids):
        found[f"cell{cell}_id_avg_ma"] = np.mean(current[inside]) * 1e3
        found[f"cell{cell}_id_rms_ma"] = np.sqrt(np.mean(current[inside] ** 2)) * 1e3
    return found


def one_db_point(p_in, p_out, p_dc):
    """Input and output power at 1 dB of compression, between the steps around it, and the PAE there,
    or None when the staircase never compresses by 1 dB."""
    gain = p_out - p_in
    compression = gain[0] - gain
    over = np.nonzero(compression >= 1.0)[0]
    if over.size == 0:
        return None
    high = over[0]
    low = high - 1
    share = (1.0 - compression[low]) / (compression[high] - compression[low])
    op1db_in = p_in[low] + share * (p_in[high] - p_in[low])
    op1db_out = p_out[low] + share * (p_out[high] - p_out[low])
    dc_at_op1db = p_dc[low] + share * (p_dc[high] - p_dc[low])
    pae = (10 ** (op1db_out / 10) - 10 ** (op1db_in / 10)) * 1e-3 / dc_at_op1db * 100
    return op1db_in, op1db_out, pae


def step_means(t, values, deck):
    """Mean of each row of values over each step's last 20 periods."""
    steps = int(deck["steps"])
    t_step = deck["t_step_ns"] * 1e-9
    window = WINDOW_PERIODS / F0
    sample = spectrum.uniform_step(t)
    means = np.empty((values.shape[0], steps))
    for step in range(steps):
        start = (step + 1) * t_step - window
        inside = (t >= start - sample / 2) & (t < start + window - sample / 2)
        if not inside.any():
            raise ValueError(f"no sample lies in the window of step {step}")
        means[:, step] = values[:, inside].mean(axis=1)
    return means


def adaptive_figures(p_in, p_out, driver, fixed, deck):
    """The adaptive mode's figures beside the fixed mode's from the same deck.

    driver is (t, rows) with the rail, its rest level and the currents of every cg_track device on
    VDDPA; fixed is (p_in, p_out, p_dc) of the same staircase in the fixed mode.
    """
    t, rows = driver
    if rows.shape[0] < 3:
        raise ValueError(f"the driver record holds {rows.shape[0]} rows, expected the rail, its rest level and currents")
    means = step_means(t, np.vstack([rows[:2], np.abs(rows[2:]).sum(axis=0)]), deck)
    rail, rest, supply = means
    found = {"driver_rest_ma": supply[0] * 1e3, "rail_rest_v": rail[0], "rail_rest_offset_v": rail[0] - rest[0]}

    ours = one_db_point(p_in, p_out, np.ones_like(p_in))
    theirs = one_db_point(*fixed)
    if ours is None or theirs is None:
        return found, "a staircase never crossed 1 dB of compression, so the modes are not compared"

    # driver current and rail at the adaptive 1 dB point, between the steps around it
    position = np.interp(ours[0], p_in, np.arange(p_in.size))
    found["driver_op1db_ma"] = np.interp(position, np.arange(p_in.size), supply) * 1e3
    found["rail_rise_op1db_v"] = np.interp(position, np.arange(p_in.size), rail - rail[0])
    found["fixed_op1db_dbm"] = theirs[1]
    found["fixed_pae_pct"] = theirs[2]
    found["op1db_gain_db"] = ours[1] - theirs[1]
    found["gain_ss_change_db"] = (p_out[0] - p_in[0]) - (fixed[1][0] - fixed[0][0])

    # output at one input, 3 dB past the fixed mode's 1 dB point, between the steps around it
    drive = theirs[0] + PAST_COMPRESSION_DB
    if drive > min(p_in[-1], fixed[0][-1]):
        return found, f"the staircases end short of {drive:.1f} dBm, so the outputs are not compared there"
    found["pout_gain_db"] = np.interp(drive, p_in, p_out) - np.interp(drive, fixed[0], fixed[1])
    return found, None


def figures(p_in, p_out, p_dc, driven, off, fall, currents, deck):
    """Figures of the staircases and of the BIAS_EN fall, and a note when some cannot be given.

    driven and off are (t, mids, ports) of the staircases with BIAS_EN high and low, fall is the
    same for the run in which BIAS_EN falls under the input of the step 3 dB past compression,
    and currents is (t, ids) of the eight cs devices in the driven staircase.
    """
    gain = p_out - p_in
    # the cs-off run starts from its operating point
    found = {"gain_ss_db": gain[0], "vds_cs_rest_v": float(off[1][:, 0].max())}
    # the driven run starts from its operating point too
    for cell, current in enumerate(currents[1]):
        found[f"cell{cell}_id_rest_ma"] = current[0] * 1e3

    point = one_db_point(p_in, p_out, p_dc)
    if point is None:
        return found, "the staircase never crossed 1 dB of compression, so no op1db is given"
    op1db_in, op1db_out, pae = point
    found["op1db_in_dbm"] = op1db_in
    found["op1db_dbm"] = op1db_out
    found["pae_pct"] = pae

    # step 3 dB past the 1 dB input
    last_in = op1db_in + PAST_COMPRESSION_DB
    if last_in > p_in[-1]:
        return found, f"the staircase ends at {p_in[-1]:.1f} dBm, short of {last_in:.1f} dBm, so no device peaks are given"
    last_step = int(np.searchsorted(p_in, last_in))
    t_step = deck["t_step_ns"] * 1e-9
    window = WINDOW_PERIODS / F0

    # cs drain currents over that step's last 20 periods
    found.update(cell_currents(*currents, (last_step + 1) * t_step - window, window))

    # device peaks through that step in both staircases, and from the BIAS_EN edge on
    peaks = {}
    for run, record in (("drive", driven), ("off", off)):
        until = (last_step + 1) * t_step - spectrum.uniform_step(record[0]) / 2
        peaks[run] = stress(*record, until)
    peaks["fall"], drift = fall_stress(*fall, deck["t_fall_ns"] * 1e-9)
    found["fall_drift_mv"] = drift * 1e3
    for name in peaks["drive"]:
        for run in peaks:
            found[f"{name}_{run}_v"] = peaks[run][name]

    # the fall run holds the step that the deck found, which must be this one
    if abs(deck["fall_p_in_dbm"] - p_in[last_step]) > 1e-6:
        return found, (f"BIAS_EN fell under {deck['fall_p_in_dbm']:.1f} dBm, not under the {p_in[last_step]:.1f} dBm "
                       "step 3 dB past compression, so no worst peaks are given")
    if drift > SETTLE_V:
        return found, (f"a peak still moved {drift * 1e3:.1f} mV between the last two windows after BIAS_EN fell, "
                       "so no worst peaks are given")
    for name in peaks["drive"]:
        found[f"{name}_max_v"] = max(peaks[run][name] for run in peaks)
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


def read_currents(run, t):
    """(t, ids) of the eight cs devices, on the time scale of the driven staircase."""
    path = run / "compression_id.txt"
    if not path.is_file():
        raise ValueError(f"{path}: no cs drain currents, which the deck reads inside the extracted core's merged "
                         "devices (xcore.Xxcell0_mid_INP_VSS and the like), so it runs on the extracted core only")
    t_ids, ids = spectrum.read_wrdata(path)
    if ids.shape[0] != 8:
        raise ValueError(f"{path}: {ids.shape[0]} cs drain currents, expected 8")
    if not np.array_equal(t_ids, t):
        raise ValueError(f"{path}: the cs drain currents are not on the time scale of the output")
    return t_ids, ids


def main():
    run = runlog.folder()
    deck = runlog.figures(["p_first_dbm", "steps", "t_step_ns", "vdd_v", "vddpa_v", "adapt", "fall_p_in_dbm", "t_fall_ns"])
    t, (v_out, i_vdd, i_vddpa) = spectrum.read_wrdata(run / "compression_rfout.txt")
    currents = read_currents(run, t)
    driven = read_cells(run, "compression")
    off = read_cells(run, "compression_off")
    fall = read_cells(run, "compression_fall")

    p_in, p_out, p_dc = staircase(t, v_out, i_vdd, i_vddpa, deck)
    for step, gain in enumerate(p_out - p_in):
        print(f"step_{step:02d}: pin {p_in[step]:.1f} dBm, pout {p_out[step]:.3f} dBm, gain {gain:.3f} dB, pdc {p_dc[step] * 1e3:.1f} mW")

    found, note = figures(p_in, p_out, p_dc, driven, off, fall, currents, deck)
    if deck["adapt"] > 0:
        driver = spectrum.read_wrdata(run / "compression_driver.txt")
        t_fixed, (v_fixed, i_vdd_fixed, i_vddpa_fixed) = spectrum.read_wrdata(run / "compression_fixed_rfout.txt")
        fixed = staircase(t_fixed, v_fixed, i_vdd_fixed, i_vddpa_fixed, deck)
        extra, extra_note = adaptive_figures(p_in, p_out, driver, fixed, deck)
        found.update(extra)
        note = note or extra_note
    runlog.report(found, note, digits=4)
    return 0


if __name__ == "__main__":
    sys.exit(main())
