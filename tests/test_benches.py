import math
import subprocess
import tomllib
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from benches import compression, detector, runlog, system, twotone
from kowda.detector import LAW_EXPONENT
from kowda.spectrum import TwoTone

F0 = 1.85e9


def amplitude(dbm):
    """Peak volts of a tone of this power in 50 ohm."""
    return math.sqrt(2 * 50 * 1e-3 * 10 ** (dbm / 10))


def rapp_dbm(p_in, gain_db, op1db_in, smoothness=2):
    """Output of a Rapp limiter whose 1 dB point sits at op1db_in, in dBm."""
    drive = (10 ** (smoothness / 10) - 1) * 10 ** (smoothness * (np.asarray(p_in) - op1db_in) / 10)
    return p_in + gain_db - 10 / smoothness * np.log10(1 + drive)


def write_wrdata(path, t, *vectors):
    columns = []
    for vector in vectors:
        columns += [t, vector]
    np.savetxt(path, np.column_stack(columns), fmt=" %.9e")


def write_log(folder, deck):
    (folder / "run.log").write_text("".join(f"{name} = {value:.6e}\n" for name, value in deck.items()))


def printed(text):
    figures = {}
    for line in text.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            figures[name] = float(value)
    return figures


# run log

def test_run_log_figures(tmp_path):
    (tmp_path / "run.log").write_text("ngspice banner\nsteps = 2.600000e+01\n  vdd_v = 1.8\nvddpa_v = 3.3 V\n")
    assert runlog.figures(["steps", "vdd_v"], tmp_path / "run.log") == {"steps": 26.0, "vdd_v": 1.8}


def test_run_log_missing(tmp_path):
    with pytest.raises(SystemExit, match="no run log"):
        runlog.figures(["steps"], tmp_path / "run.log")


def test_run_log_missing_figure(tmp_path):
    (tmp_path / "run.log").write_text("steps = 26\n")
    with pytest.raises(SystemExit, match="printed no vdd_v"):
        runlog.figures(["steps", "vdd_v"], tmp_path / "run.log")


@pytest.mark.parametrize("text", ["abc", "1.8V", "nan", "-nan", "inf"])
def test_run_log_non_numeric_figure(tmp_path, text):
    (tmp_path / "run.log").write_text(f"vds_cs_off_v = {text}\n")
    with pytest.raises(SystemExit, match="vds_cs_off_v is not a number"):
        runlog.figures(["vds_cs_off_v"], tmp_path / "run.log")


def test_run_log_needs_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit, match="SIGNOFF_DIR"):
        runlog.figures(["steps"])


# compression

SAMPLE = 1 / (F0 * 54)
SAMPLES_PER_STEP = 1998
GAIN_DB = 14.0
OP1DB_IN = 2.5
I_VDD = 0.010
I_VDDPA_IDLE = 0.020
I_VDDPA_STEP = 0.001
MID_DC = 0.9
MID_SWING_STEP = 0.02

# quiet cells: cs gates, cg drains and cg gates of each half, and the cs drains
QUIET_PORTS = (0.5, 0.5, 3.3, 3.3, 2.3, 2.3)
QUIET_MID = 1.0

# BIAS_EN falls 20 ns into a 160 ns run
T_FALL_NS = 20.0
FALL_SAMPLES = round(160e-9 / SAMPLE) + 1
FALL_EDGE = round(T_FALL_NS * 1e-9 / SAMPLE)

# cs drain currents: each step adds 0.2 mA of mean and 0.5 mA of carrier, and rest is apart
ID_MEAN = 7e-3
ID_MEAN_STEP = 0.2e-3
ID_SWING = 4e-3
ID_SWING_STEP = 0.5e-3
ID_CELL = 0.1e-3
ID_REST = 5e-3


def compression_deck(steps=26):
    return {"p_first_dbm": -16.0, "steps": float(steps), "t_step_ns": 20.0, "vdd_v": 1.8, "vddpa_v": 3.3,
            "adapt": 0.0, "fall_p_in_dbm": 6.0, "t_fall_ns": T_FALL_NS}


def compression_record(deck, op1db_in=OP1DB_IN):
    """Staircase through a Rapp limiter, supply currents that rise 1 mA a step, and eight cs drains."""
    steps = int(deck["steps"])
    t = np.arange(steps * SAMPLES_PER_STEP + 1) * SAMPLE
    step = np.minimum(np.arange(t.size) // SAMPLES_PER_STEP, steps - 1)
    p_out = rapp_dbm(deck["p_first_dbm"] + step, GAIN_DB, op1db_in)
    carrier = np.cos(2 * np.pi * F0 * t)
    v_out = np.sqrt(2 * 50 * 1e-3 * 10 ** (p_out / 10)) * carrier
    i_vdd = np.full(t.size, -I_VDD)
    i_vddpa = -(I_VDDPA_IDLE + I_VDDPA_STEP * step) * (1 + 0.8 * np.cos(4 * np.pi * F0 * t))
    mids = np.array([MID_DC + MID_SWING_STEP * step * (1 - 0.05 * cell) * carrier for cell in range(8)])
    ports = np.array([np.full(t.size, level) for level in QUIET_PORTS])
    return t, v_out, i_vdd, i_vddpa, mids, ports


def quiet_record(samples, spikes=()):
    """Cells at rest, with single-sample spikes given as (cell, sample, cs drain volts)."""
    t = np.arange(samples) * SAMPLE
    mids = np.full((8, samples), QUIET_MID)
    ports = np.array([np.full(samples, level) for level in QUIET_PORTS])
    for cell, sample, level in spikes:
        mids[cell, sample] = level
    return t, mids, ports


def off_record(deck, spikes=()):
    return quiet_record(int(deck["steps"]) * SAMPLES_PER_STEP + 1, spikes)


def fall_record(spikes=()):
    return quiet_record(FALL_SAMPLES, spikes)


def current_record(deck):
    """Cs drain currents of the eight cells through the staircase, with the operating point first."""
    steps = int(deck["steps"])
    t = np.arange(steps * SAMPLES_PER_STEP + 1) * SAMPLE
    step = np.minimum(np.arange(t.size) // SAMPLES_PER_STEP, steps - 1)
    carrier = np.cos(2 * np.pi * F0 * t)
    ids = np.array([ID_MEAN + ID_CELL * cell + ID_MEAN_STEP * step + (ID_SWING + ID_SWING_STEP * step) * carrier
                    for cell in range(8)])
    ids[:, 0] = ID_REST + ID_CELL * np.arange(8)
    return t, ids


def compression_figures(deck, op1db_in=OP1DB_IN, off=None, fall=None, currents=None):
    t, v_out, i_vdd, i_vddpa, mids, ports = compression_record(deck, op1db_in)
    p_in, p_out, p_dc = compression.staircase(t, v_out, i_vdd, i_vddpa, deck)
    return compression.figures(p_in, p_out, p_dc, (t, mids, ports), off or off_record(deck),
                               fall or fall_record(), currents or current_record(deck), deck)


def test_compression_steps():
    deck = compression_deck()
    t, v_out, i_vdd, i_vddpa, _, _ = compression_record(deck)
    p_in, p_out, p_dc = compression.staircase(t, v_out, i_vdd, i_vddpa, deck)
    assert p_in[[0, 25]] == pytest.approx([-16.0, 9.0])
    assert p_out[0] == pytest.approx(-2.0, abs=0.01)
    assert p_dc[0] == pytest.approx(1.8 * I_VDD + 3.3 * I_VDDPA_IDLE, rel=1e-4)
    assert p_dc[10] == pytest.approx(1.8 * I_VDD + 3.3 * (I_VDDPA_IDLE + 10 * I_VDDPA_STEP), rel=1e-4)


def test_compression_known_answer():
    found, note = compression_figures(compression_deck())
    assert note is None
    assert found["gain_ss_db"] == pytest.approx(GAIN_DB, abs=0.01)
    assert found["op1db_in_dbm"] == pytest.approx(OP1DB_IN, abs=0.05)
    assert found["op1db_dbm"] == pytest.approx(OP1DB_IN + GAIN_DB - 1, abs=0.05)

    # 33.70 mW of rf added from 145.05 mW of dc, 18.5 steps up the staircase
    p_dc = 1.8 * I_VDD + 3.3 * (I_VDDPA_IDLE + 18.5 * I_VDDPA_STEP)
    p_rf = 10 ** ((OP1DB_IN + GAIN_DB - 1) / 10) - 10 ** (OP1DB_IN / 10)
    assert found["pae_pct"] == pytest.approx(p_rf * 1e-3 / p_dc * 100, rel=0.015)


def test_compression_peaks_through_step_3_db_past():
    found, _ = compression_figures(compression_deck())

    # 2.5 + 3 dBm is reached at the +6 dBm step, number 22, where cell 0 swings 0.44 V
    swing = 22 * MID_SWING_STEP
    assert found["vds_cs_drive_v"] == pytest.approx(MID_DC + swing, abs=1e-6)
    assert found["vds_cg_drive_v"] == pytest.approx(3.3 - MID_DC + swing, abs=1e-6)
    assert found["vgs_cg_drive_v"] == pytest.approx(2.3 - MID_DC + swing, abs=1e-6)
    assert found["vdg_cs_drive_v"] == pytest.approx(MID_DC + swing - 0.5, abs=1e-6)
    assert found["vgd_cg_drive_v"] == pytest.approx(1.0, abs=1e-6)


@pytest.mark.parametrize("port, level, expected", [(2, 8.0, 5.7), (3, -2.0, 4.3), (4, 7.8, 4.5), (5, -1.2, 4.5)])
def test_stress_cg_gate_to_drain(port, level, expected):
    t, mids, ports = quiet_record(100)
    ports[port, 40] = level
    assert compression.stress(t, mids, ports, t[-1])["vgd_cg"] == pytest.approx(expected)


@pytest.mark.parametrize("cell", range(8))
@pytest.mark.parametrize("name, level, expected", [
    ("vds_cg", -2.7, 6.0), ("vds_cg", 9.3, 6.0),
    ("vgs_cg", -1.7, 4.0), ("vgs_cg", 6.3, 4.0),
    ("vdg_cs", 2.5, 2.0), ("vdg_cs", -1.5, 2.0),
])
def test_stress_peak_in_each_cell_both_ways(cell, name, level, expected):
    t, mids, ports = quiet_record(100, [(cell, 40, level)])
    assert compression.stress(t, mids, ports, t[-1])[name] == pytest.approx(expected)


@pytest.mark.parametrize("port, level, name, expected", [
    (0, -2.0, "vdg_cs", 3.0), (1, -2.0, "vdg_cs", 3.2),
    (2, 8.0, "vds_cg", 7.0), (3, 8.0, "vds_cg", 6.8),
    (4, 6.0, "vgs_cg", 5.0), (5, 6.0, "vgs_cg", 4.8),
])
def test_stress_port_reaches_its_own_half(port, level, name, expected):
    # the n half's cs drains sit 0.2 V above the p half's, so a port read against the wrong half misses
    t, mids, ports = quiet_record(100)
    mids[4:] += 0.2
    ports[port, 40] = level
    assert compression.stress(t, mids, ports, t[-1])[name] == pytest.approx(expected)


def test_stress_ignores_what_comes_after():
    t, mids, ports = quiet_record(100, [(3, 60, 9.3)])
    assert compression.stress(t, mids, ports, t[50])["vds_cg"] == pytest.approx(3.3 - QUIET_MID)


def test_stress_record_stops_short():
    t, mids, ports = quiet_record(100)
    with pytest.raises(ValueError, match="short of"):
        compression.stress(t, mids, ports, t[-1] + SAMPLE)


@pytest.mark.parametrize("step, counted", [(22, True), (23, False)])
def test_compression_off_run_through_step_3_db_past(step, counted):
    deck = compression_deck()
    sample = step * SAMPLES_PER_STEP + SAMPLES_PER_STEP // 2
    found, _ = compression_figures(deck, off=off_record(deck, [(6, sample, -2.5)]))
    assert found["vdg_cs_off_v"] == pytest.approx(3.0 if counted else 0.5)
    assert found["vdg_cs_max_v"] == pytest.approx(3.0 if counted else found["vdg_cs_drive_v"])


def test_compression_off_run_rest_and_drive():
    deck = compression_deck()
    rest = off_record(deck, [(5, 0, 1.67)])
    found, _ = compression_figures(deck, off=rest)
    assert found["vds_cs_rest_v"] == pytest.approx(1.67)
    assert found["vds_cs_off_v"] == pytest.approx(1.67)
    assert found["vds_cs_max_v"] == pytest.approx(1.67)

    _, mids, _ = rest
    mids[5, 0] = 1.2
    found, _ = compression_figures(deck, off=rest)
    assert found["vds_cs_max_v"] == pytest.approx(MID_DC + 22 * MID_SWING_STEP, abs=1e-6)


def test_compression_off_record_stops_short():
    deck = compression_deck()
    t, mids, ports = off_record(deck)
    keep = t < 22 * deck["t_step_ns"] * 1e-9
    with pytest.raises(ValueError, match="short of"):
        compression_figures(deck, off=(t[keep], mids[:, keep], ports[:, keep]))


@pytest.mark.parametrize("cell", range(8))
def test_compression_cell_currents(cell):
    found, note = compression_figures(compression_deck())
    assert note is None

    # rest from the operating point, mean and rms from the last 20 periods of step 22
    mean = ID_MEAN + ID_CELL * cell + 22 * ID_MEAN_STEP
    swing = ID_SWING + 22 * ID_SWING_STEP
    assert found[f"cell{cell}_id_rest_ma"] == pytest.approx((ID_REST + ID_CELL * cell) * 1e3, rel=1e-9)
    assert found[f"cell{cell}_id_avg_ma"] == pytest.approx(mean * 1e3, rel=1e-6)
    assert found[f"cell{cell}_id_rms_ma"] == pytest.approx(math.sqrt(mean**2 + swing**2 / 2) * 1e3, rel=1e-6)


@pytest.mark.parametrize("offset, counted", [(-1, False), (0, True), (1079, True), (1080, False)])
def test_cell_currents_window_edges(offset, counted):
    t = np.arange(4000) * SAMPLE
    ids = np.full((8, t.size), 1e-3)
    ids[3, 2000 + offset] = 1e-3 + 1080 * 1e-3
    found = compression.cell_currents(t, ids, 2000 * SAMPLE, 20 / F0)
    assert found["cell3_id_avg_ma"] == pytest.approx(2.0 if counted else 1.0)
    assert found["cell2_id_avg_ma"] == pytest.approx(1.0)


def test_cell_currents_record_stops_short():
    t = np.arange(3000) * SAMPLE
    with pytest.raises(ValueError, match="short of"):
        compression.cell_currents(t, np.full((8, t.size), 1e-3), 2000 * SAMPLE, 20 / F0)


@pytest.mark.parametrize("sample, counted", [(FALL_EDGE - 1, False), (FALL_EDGE, True), (FALL_SAMPLES - 1, True)])
def test_compression_fall_counts_from_the_edge(sample, counted):
    found, note = compression_figures(compression_deck(), fall=fall_record([(2, sample, 2.6)]))
    if sample == FALL_SAMPLES - 1:
        # a peak in the last sample is also a peak that has not settled
        assert "still moved" in note and "vdg_cs_max_v" not in found
        assert found["vdg_cs_fall_v"] == pytest.approx(2.1)
        return
    assert note is None
    assert found["vdg_cs_fall_v"] == pytest.approx(2.1 if counted else QUIET_MID - 0.5)
    assert found["vdg_cs_max_v"] == pytest.approx(2.1 if counted else found["vdg_cs_drive_v"])
    assert found["vds_cs_max_v"] == pytest.approx(2.6 if counted else MID_DC + 22 * MID_SWING_STEP, abs=1e-6)


@pytest.mark.parametrize("rise, settled", [(0.004, True), (0.006, False)])
def test_compression_fall_must_settle(rise, settled):
    # the cs drains of the n half creep up through the last window
    t, mids, ports = fall_record()
    last = t >= t[-1] - 20e-9
    mids[4:, last] += rise
    found, note = compression_figures(compression_deck(), fall=(t, mids, ports))
    assert found["fall_drift_mv"] == pytest.approx(rise * 1e3)
    assert ("vdg_cs_max_v" in found) == settled
    assert (note is None) == settled


def test_compression_fall_under_another_step():
    deck = compression_deck()
    deck["fall_p_in_dbm"] = 5.0
    found, note = compression_figures(deck)
    assert "5.0 dBm" in note and "6.0 dBm" in note
    assert "vdg_cs_fall_v" in found
    assert not any(name.endswith("_max_v") for name in found)


def test_compression_fall_record_too_short():
    t, mids, ports = fall_record()
    keep = t < 55e-9
    with pytest.raises(ValueError, match="too soon after the edge"):
        compression_figures(compression_deck(), fall=(t[keep], mids[:, keep], ports[:, keep]))


def test_read_currents(tmp_path):
    t, ids = current_record(compression_deck(steps=2))
    write_wrdata(tmp_path / "compression_id.txt", t, *ids)
    # the output's record is written with the same digits
    t_written = np.loadtxt(tmp_path / "compression_id.txt")[:, 0]
    t_read, ids_read = compression.read_currents(tmp_path, t_written)
    assert ids_read.shape == (8, t.size)
    assert ids_read[5, 0] == pytest.approx(ID_REST + 5 * ID_CELL)


def test_read_currents_missing(tmp_path):
    with pytest.raises(ValueError, match="no cs drain currents.*extracted core only"):
        compression.read_currents(tmp_path, np.arange(10) * SAMPLE)


def test_read_currents_seven_cells(tmp_path):
    t, ids = current_record(compression_deck(steps=2))
    write_wrdata(tmp_path / "compression_id.txt", t, *ids[:7])
    with pytest.raises(ValueError, match="7 cs drain currents, expected 8"):
        compression.read_currents(tmp_path, t)


def test_read_currents_other_time_scale(tmp_path):
    t, ids = current_record(compression_deck(steps=2))
    write_wrdata(tmp_path / "compression_id.txt", t, *ids)
    with pytest.raises(ValueError, match="not on the time scale"):
        compression.read_currents(tmp_path, t[:-1])


def test_read_currents_garbled(tmp_path):
    t, ids = current_record(compression_deck(steps=2))
    write_wrdata(tmp_path / "compression_id.txt", t, *ids)
    text = (tmp_path / "compression_id.txt").read_text().splitlines()
    text[7] = text[7].replace("e-03", "e-0x", 1)
    (tmp_path / "compression_id.txt").write_text("\n".join(text))
    with pytest.raises(ValueError, match="non-numeric"):
        compression.read_currents(tmp_path, t)


def test_compression_never_compresses():
    found, note = compression_figures(compression_deck(), op1db_in=40.0)
    assert found["gain_ss_db"] == pytest.approx(GAIN_DB, abs=0.01)
    assert found["cell7_id_rest_ma"] == pytest.approx((ID_REST + 7 * ID_CELL) * 1e3)
    assert "op1db_dbm" not in found and "pae_pct" not in found
    assert "cell0_id_avg_ma" not in found
    assert not any(name.endswith("_max_v") for name in found)
    assert "never crossed" in note


@pytest.mark.parametrize("steps, given", [(22, False), (23, True)])
def test_compression_staircase_short_of_3_db_past(steps, given):
    # the last step is at +5 or +6 dBm, either side of 5.5 dBm
    found, note = compression_figures(compression_deck(steps=steps))
    assert found["op1db_dbm"] == pytest.approx(OP1DB_IN + GAIN_DB - 1, abs=0.05)
    for name in ("vds_cs_max_v", "vds_cg_max_v", "vgs_cg_max_v", "vdg_cs_max_v"):
        assert (name in found) == given
    assert (note is None) == given


def write_compression_run(folder, deck, leave_out=()):
    """Every record of a compression run, with a spike in the off staircase and one after BIAS_EN falls."""
    t, v_out, i_vdd, i_vddpa, mids, ports = compression_record(deck)
    t_off, mids_off, ports_off = off_record(deck, [(2, 100, 3.5)])
    t_fall, mids_fall, ports_fall = fall_record([(6, FALL_EDGE + 500, 2.1)])
    t_ids, ids = current_record(deck)
    write_log(folder, deck)
    records = {
        "compression_rfout.txt": (t, v_out, i_vdd, i_vddpa),
        "compression_mid.txt": (t, *mids),
        "compression_ports.txt": (t, *ports),
        "compression_id.txt": (t_ids, *ids),
        "compression_off_mid.txt": (t_off, *mids_off),
        "compression_off_ports.txt": (t_off, *ports_off),
        "compression_fall_mid.txt": (t_fall, *mids_fall),
        "compression_fall_ports.txt": (t_fall, *ports_fall),
    }
    for name, record in records.items():
        if name not in leave_out:
            write_wrdata(folder / name, *record)


def test_compression_command(tmp_path, monkeypatch, capsys):
    write_compression_run(tmp_path, compression_deck())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))

    assert compression.main() == 0
    figures = printed(capsys.readouterr().out)
    assert figures["op1db_dbm"] == pytest.approx(OP1DB_IN + GAIN_DB - 1, abs=0.05)
    assert figures["vds_cs_max_v"] == pytest.approx(3.5, abs=1e-3)
    assert figures["vds_cg_max_v"] == pytest.approx(3.3 - MID_DC + 22 * MID_SWING_STEP, abs=1e-3)
    assert figures["vdg_cs_max_v"] == pytest.approx(3.0, abs=1e-3)
    assert figures["vds_cs_fall_v"] == pytest.approx(2.1, abs=1e-3)
    assert figures["vgs_cg_fall_v"] == pytest.approx(2.3 - QUIET_MID, abs=1e-3)
    assert figures["cell4_id_rest_ma"] == pytest.approx((ID_REST + 4 * ID_CELL) * 1e3, abs=1e-3)
    assert figures["cell4_id_avg_ma"] == pytest.approx((ID_MEAN + 4 * ID_CELL + 22 * ID_MEAN_STEP) * 1e3, abs=1e-3)


@pytest.mark.parametrize("record", ["compression_off_mid.txt", "compression_fall_mid.txt", "compression_fall_ports.txt"])
def test_compression_command_needs_every_record(tmp_path, monkeypatch, record):
    write_compression_run(tmp_path, compression_deck(), leave_out=[record])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(ValueError, match=f"{record}: record not found"):
        compression.main()


def test_compression_command_needs_the_currents(tmp_path, monkeypatch):
    write_compression_run(tmp_path, compression_deck(), leave_out=["compression_id.txt"])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(ValueError, match="no cs drain currents"):
        compression.main()


@pytest.mark.parametrize("name", ["fall_p_in_dbm", "t_fall_ns"])
def test_compression_command_needs_the_fall_figures(tmp_path, monkeypatch, name):
    deck = compression_deck()
    write_compression_run(tmp_path, deck)
    del deck[name]
    write_log(tmp_path, deck)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit, match=f"printed no {name}"):
        compression.main()


# adaptive mode beside the fixed mode

RAIL_REST = 1.8
RAIL_STEP = 0.01
DRIVER_REST = 11e-3
DRIVER_STEP = 0.1e-3


def driver_record(deck):
    """The rail rising 10 mV a step from rest, its rest level, and four supply currents of either sign
    that add up to 11 mA plus 0.1 mA a step, with carrier ripple on the rail."""
    steps = int(deck["steps"])
    t = np.arange(steps * SAMPLES_PER_STEP + 1) * SAMPLE
    step = np.minimum(np.arange(t.size) // SAMPLES_PER_STEP, steps - 1)
    carrier = np.cos(2 * np.pi * F0 * t)
    rail = RAIL_REST + RAIL_STEP * step + 0.02 * carrier
    rest = np.full(t.size, RAIL_REST)
    total = DRIVER_REST + DRIVER_STEP * step
    currents = np.array([0.5 * total, -0.25 * total, 0.25 * total, np.zeros(t.size)])
    return t, np.vstack([rail, rest, currents])


def adaptive_case(fixed_op1db_in):
    deck = compression_deck()
    t, v_out, i_vdd, i_vddpa, _, _ = compression_record(deck)
    p_in, p_out, _ = compression.staircase(t, v_out, i_vdd, i_vddpa, deck)
    fixed = compression.staircase(*compression_record(deck, fixed_op1db_in)[:4], deck)
    return compression.adaptive_figures(p_in, p_out, driver_record(deck), fixed, deck)


@pytest.mark.parametrize("fixed_op1db_in", [OP1DB_IN - 1.0, OP1DB_IN + 1.0])
def test_adaptive_against_fixed(fixed_op1db_in):
    found, note = adaptive_case(fixed_op1db_in)
    assert note is None
    assert found["op1db_gain_db"] == pytest.approx(OP1DB_IN - fixed_op1db_in, abs=0.05)
    assert found["fixed_op1db_dbm"] == pytest.approx(fixed_op1db_in + GAIN_DB - 1, abs=0.05)
    assert found["gain_ss_change_db"] == pytest.approx(0.0, abs=1e-3)

    # both through the same limiter shape, 3 dB past the fixed mode's 1 dB input
    drive = fixed_op1db_in + 3.0
    expected = rapp_dbm(drive, GAIN_DB, OP1DB_IN) - rapp_dbm(drive, GAIN_DB, fixed_op1db_in)
    assert found["pout_gain_db"] == pytest.approx(expected, abs=0.05)
    assert (found["pout_gain_db"] > 0) == (fixed_op1db_in < OP1DB_IN)


def test_adaptive_lower_small_signal_gain():
    deck = compression_deck()
    t, v_out, i_vdd, i_vddpa, _, _ = compression_record(deck)
    p_in, p_out, _ = compression.staircase(t, v_out, i_vdd, i_vddpa, deck)
    fixed = compression.staircase(*compression_record(deck)[:4], deck)
    found, _ = compression.adaptive_figures(p_in, p_out - 0.2, driver_record(deck), fixed, deck)
    assert found["gain_ss_change_db"] == pytest.approx(-0.2, abs=1e-9)
    assert found["pout_gain_db"] == pytest.approx(-0.2, abs=1e-9)


def test_adaptive_driver_and_rail():
    found, _ = adaptive_case(OP1DB_IN)

    # the adaptive 1 dB point lies 18.5 steps up the staircase
    assert found["driver_rest_ma"] == pytest.approx(DRIVER_REST * 1e3, abs=1e-3)
    assert found["driver_op1db_ma"] == pytest.approx((DRIVER_REST + 18.5 * DRIVER_STEP) * 1e3, abs=0.01)
    assert found["rail_rise_op1db_v"] == pytest.approx(18.5 * RAIL_STEP, abs=1e-3)
    assert found["rail_rest_offset_v"] == pytest.approx(0.0, abs=1e-6)


def test_adaptive_fixed_never_compresses():
    deck = compression_deck()
    t, v_out, i_vdd, i_vddpa, _, _ = compression_record(deck)
    p_in, p_out, p_dc = compression.staircase(t, v_out, i_vdd, i_vddpa, deck)
    flat = (p_in, p_in + GAIN_DB, p_dc)
    found, note = compression.adaptive_figures(p_in, p_out, driver_record(deck), flat, deck)
    assert "op1db_gain_db" not in found
    assert "never crossed" in note


def test_adaptive_driver_record_without_currents():
    deck = compression_deck()
    t, rows = driver_record(deck)
    t_out, v_out, i_vdd, i_vddpa, _, _ = compression_record(deck)
    staircase = compression.staircase(t_out, v_out, i_vdd, i_vddpa, deck)
    with pytest.raises(ValueError, match="driver record holds 2 rows"):
        compression.adaptive_figures(*staircase[:2], (t, rows[:2]), staircase, deck)


def test_adaptive_command_needs_the_fixed_staircase(tmp_path, monkeypatch):
    deck = dict(compression_deck(), adapt=1.0)
    write_compression_run(tmp_path, deck)
    t, rows = driver_record(deck)
    write_wrdata(tmp_path / "compression_driver.txt", t, *rows)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(ValueError, match="compression_fixed_rfout.txt: record not found"):
        compression.main()


def test_adaptive_command(tmp_path, monkeypatch, capsys):
    deck = dict(compression_deck(), adapt=1.0)
    write_compression_run(tmp_path, deck)
    t, rows = driver_record(deck)
    write_wrdata(tmp_path / "compression_driver.txt", t, *rows)
    fixed = compression_record(deck, OP1DB_IN - 2.0)
    write_wrdata(tmp_path / "compression_fixed_rfout.txt", *fixed[:4])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))

    assert compression.main() == 0
    figures = printed(capsys.readouterr().out)
    assert figures["op1db_gain_db"] == pytest.approx(2.0, abs=0.05)
    assert figures["driver_op1db_ma"] == pytest.approx((DRIVER_REST + 18.5 * DRIVER_STEP) * 1e3, abs=0.01)


# detector

DETECTOR_STEP = 10e-12
V_ZERO = 0.35
V_AT_1MW = 0.2
DETECTOR_DECK = {"p_first_dbm": -18.0, "p_step_db": 2.0, "steps": 11.0, "t_step_ns": 200.0}


def law(dbm):
    return V_ZERO + V_AT_1MW * (10 ** (np.asarray(dbm) / 10)) ** (1 / LAW_EXPONENT)


def detector_record(first_dbm=-3.5, scale=None):
    """RF off, then ten 2 dB steps from first_dbm at RFOUT, and TEST settling onto the law in 5 ns.

    scale multiplies the rise of the named steps, as {step: factor}.
    """
    t_step = DETECTOR_DECK["t_step_ns"] * 1e-9
    per_step = round(t_step / DETECTOR_STEP)
    t = np.arange(11 * per_step + 1) * DETECTOR_STEP
    step = np.minimum(np.arange(t.size) // per_step, 10)

    powers = first_dbm + 2.0 * (np.arange(11) - 1)
    levels = law(powers)
    levels[0] = V_ZERO
    for index, factor in (scale or {}).items():
        levels[index] = V_ZERO + factor * (levels[index] - V_ZERO)

    tone = np.sqrt(2 * 50 * 1e-3 * 10 ** (powers / 10))
    tone[0] = 0.0
    v_out = tone[step] * np.cos(2 * np.pi * F0 * t)
    settling = np.exp(-(t - step * t_step) / 5e-9)
    previous = levels[np.maximum(step - 1, 0)]
    v_test = levels[step] + (previous - levels[step]) * settling + 0.01 * np.cos(4 * np.pi * F0 * t)
    return t, v_out, v_test


def detector_figures(**options):
    return detector.figures(*detector.staircase(*detector_record(**options), DETECTOR_DECK))


def test_detector_steps():
    true_dbm, readings = detector.staircase(*detector_record(), DETECTOR_DECK)
    assert true_dbm[0] is None
    assert true_dbm[1:] == pytest.approx(-3.5 + 2.0 * np.arange(10), abs=1e-6)
    assert readings == pytest.approx([V_ZERO] + list(law(-3.5 + 2.0 * np.arange(10))), abs=1e-6)


def test_detector_exact_law():
    found, note = detector_figures()
    assert note is None
    assert found["v_zero_v"] == pytest.approx(V_ZERO, abs=1e-6)
    assert found["v_trim_v"] == pytest.approx(law(10.0), abs=1e-6)
    assert found["err_db"] == pytest.approx(0.0, abs=1e-3)


@pytest.mark.parametrize("factor", [2.0, math.sqrt(2)])
def test_detector_one_reading_scaled(factor):
    # step 5 sits at 4.5 dBm, away from the trim
    found, _ = detector_figures(scale={5: factor})
    assert found["err_db"] == pytest.approx(10 * LAW_EXPONENT * math.log10(factor), abs=0.01)
    assert found["err_at_dbm"] == pytest.approx(4.5, abs=0.01)


def test_detector_trim_step_scaled():
    # 10 dBm lies three quarters of the way from 8.5 to 10.5 dBm, so doubling
    # the 10.5 dBm rise lifts the trim rise by 2**0.75
    found, _ = detector_figures(scale={8: 2.0})
    assert found["v_trim_v"] == pytest.approx(V_ZERO + 2**0.75 * (law(10.0) - V_ZERO), abs=1e-6)
    assert found["err_db"] == pytest.approx(7.5 * LAW_EXPONENT * math.log10(2), abs=0.01)


def test_detector_all_readings_scaled_are_trimmed_out():
    found, _ = detector_figures(scale={step: 1.7 for step in range(1, 11)})
    assert found["err_db"] == pytest.approx(0.0, abs=1e-3)


@pytest.mark.parametrize("first_dbm", [-5.5, 0.5])
def test_detector_staircase_short_of_range(first_dbm):
    found, note = detector_figures(first_dbm=first_dbm)
    assert "err_db" not in found
    assert "short of 0 to 14 dBm" in note


@pytest.mark.parametrize("first_dbm", [-4.1, 0.1])
def test_detector_range_edges_missed(first_dbm):
    powers = [None] + list(first_dbm + np.arange(0.0, 20.0, 2.0))
    found, note = detector.figures(powers, [V_ZERO] + list(law(powers[1:])))
    assert "err_db" not in found
    assert "short of 0 to 14 dBm" in note


def test_detector_range_edges_exactly():
    powers = [None] + list(np.arange(0.0, 16.0, 2.0))
    readings = [V_ZERO] + list(law(powers[1:]))
    found, note = detector.figures(powers, readings)
    assert note is None
    assert found["err_db"] == pytest.approx(0.0, abs=1e-9)


def test_detector_reading_below_zero():
    found, note = detector_figures(scale={3: -0.5})
    assert "err_db" not in found
    assert "not above the rf-off zero" in note


def test_detector_reading_at_zero():
    powers = [None] + list(np.arange(-4.0, 16.0, 2.0))
    readings = [V_ZERO] + list(law(powers[1:]))
    readings[4] = V_ZERO
    found, note = detector.figures(powers, readings)
    assert "err_db" not in found
    assert "not above the rf-off zero" in note


def test_detector_step_above_range_not_judged():
    found, note = detector_figures(scale={10: 2.0})
    assert note is None
    assert found["err_db"] == pytest.approx(0.0, abs=1e-3)


def test_detector_weak_steps_below_range_may_read_zero():
    found, note = detector_figures(scale={1: 0.0, 2: -0.5})
    assert note is None
    assert found["err_db"] == pytest.approx(0.0, abs=1e-3)


def test_detector_command(tmp_path, monkeypatch, capsys):
    t, v_out, v_test = detector_record(scale={5: 2.0})
    write_log(tmp_path, DETECTOR_DECK)
    write_wrdata(tmp_path / "detector_record.txt", t, v_out, v_test)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))

    assert detector.main() == 0
    figures = printed(capsys.readouterr().out)
    assert figures["err_db"] == pytest.approx(10 * LAW_EXPONENT * math.log10(2), abs=0.01)
    assert figures["err_at_dbm"] == pytest.approx(4.5, abs=0.01)


# system

T_READY = 6420e-9
SYSTEM_DECK = {"tone_start_ns": 6420.0, "pin_dbm": -20.0, "rep_v": 1.0, "rep_trim_v": 1.0, "rep_trim_ua": 90.0, "array_ma": 60.0}


def system_record(stop=T_READY + 260e-9):
    t = T_READY - 300e-9 + np.arange(round((stop - T_READY + 300e-9) / 10e-12) + 1) * 10e-12
    after = np.maximum(t - T_READY, 0.0)

    # -6.5 dBm at 1.85 GHz from READY, with a harmonic and a 2 ns start
    envelope = 1 - np.exp(-after / 2e-9)
    v_out = envelope * (amplitude(-6.5) * np.sin(2 * np.pi * F0 * after) + 0.05 * np.sin(4 * np.pi * F0 * after))
    return t, v_out + 0.02 * np.exp(-(t - t[0]) / 50e-9)


def test_system_gain():
    found = system.figures(*system_record(), SYSTEM_DECK)
    assert found["pout_dbm"] == pytest.approx(-6.5, abs=0.01)
    assert found["gain_db"] == pytest.approx(13.5, abs=0.01)


def test_system_record_cut_short():
    with pytest.raises(ValueError, match="truncated"):
        system.figures(*system_record(stop=T_READY + 50e-9), SYSTEM_DECK)


def test_system_command(tmp_path, monkeypatch, capsys):
    write_log(tmp_path, SYSTEM_DECK)
    write_wrdata(tmp_path / "system_rfout.txt", *system_record())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))

    assert system.main() == 0
    figures = printed(capsys.readouterr().out)
    assert figures["gain_db"] == pytest.approx(13.5, abs=0.01)
    # 90 uA gave 1 V, so the string is 11.11 kohm and 1 V of REP reads 57.6 mA
    assert figures["rep_trim_kohm"] == pytest.approx(11.111, abs=0.001)
    assert figures["rep_error_pct"] == pytest.approx(100 * (1 - 57.6 / 60.0), abs=0.01)


def test_system_command_without_trim_fails(tmp_path, monkeypatch):
    write_log(tmp_path, {name: value for name, value in SYSTEM_DECK.items() if name != "rep_trim_v"})
    write_wrdata(tmp_path / "system_rfout.txt", *system_record())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))

    with pytest.raises(SystemExit, match="rep_trim_v"):
        system.main()


def test_system_bias_reading_both_ways():
    low = system.bias_figures({"rep_v": 1.0, "rep_trim_v": 1.0, "rep_trim_ua": 90.0, "array_ma": 60.0})
    high = system.bias_figures({"rep_v": 1.1, "rep_trim_v": 1.0, "rep_trim_ua": 90.0, "array_ma": 60.0})
    assert low["rep_error_signed_pct"] < 0 < high["rep_error_signed_pct"]
    assert low["rep_error_pct"] == pytest.approx(-low["rep_error_signed_pct"])
    assert high["rep_error_pct"] == pytest.approx(high["rep_error_signed_pct"])


# two tone

class LimiterBench:
    """A Rapp limiter in place of ngspice; the two-tone total follows the cw curve, offset by offset_db."""

    def __init__(self, op1db_in, gain_db=14.0, offset_db=0.0):
        self.op1db_in = op1db_in
        self.gain_db = gain_db
        self.offset_db = offset_db
        self.runs = 0
        self.totals = []

    def cw_gain(self, p_in):
        self.runs += 1
        p_out = float(rapp_dbm(p_in, self.gain_db, self.op1db_in))
        return p_out - p_in, p_out

    def two_tone(self, p_tone):
        self.runs += 1
        total_in = p_tone + 10 * math.log10(2)
        total = float(rapp_dbm(total_in, self.gain_db, self.op1db_in)) + self.offset_db
        self.totals.append(total)
        return SimpleNamespace(total_dbm=total)


class SlopeBench:
    """Two-tone total that moves half a dB per dB of drive, to count the search steps."""

    def __init__(self, total_at_start):
        self.total_at_start = total_at_start
        self.start = None

    def two_tone(self, p_tone):
        if self.start is None:
            self.start = p_tone
        return SimpleNamespace(total_dbm=self.total_at_start + 0.5 * (p_tone - self.start))


@pytest.mark.parametrize("op1db_in", [-8.7, 3.3, 11.2])
def test_op1db_bisection(op1db_in):
    bench = LimiterBench(op1db_in)
    gain_ss, p_in, p_out = twotone.find_op1db(bench)
    resolution = 22.0 / 2**twotone.BISECTION_STEPS

    assert bench.runs == 3 + twotone.BISECTION_STEPS
    assert gain_ss == pytest.approx(14.0, abs=0.01)
    assert p_in == pytest.approx(op1db_in, abs=resolution)
    assert p_out == pytest.approx(op1db_in + 13.0, abs=resolution)


@pytest.mark.parametrize("op1db_in", [-12.0, 14.0])
def test_op1db_outside_bracket(op1db_in):
    with pytest.raises(RuntimeError, match="not between"):
        twotone.find_op1db(LimiterBench(op1db_in))


@pytest.mark.parametrize("backoff", [3, 6])
def test_backoff_search_converges(backoff):
    bench = LimiterBench(3.3)
    p_tone, result = twotone.at_backoff(bench, 16.3, 3.3, backoff)
    assert result.total_dbm == pytest.approx(16.3 - backoff, abs=twotone.BACKOFF_TOLERANCE_DB)
    assert bench.two_tone(p_tone).total_dbm == result.total_dbm

    # each tone starts 3 dB under the back-off input, so the first run lands within the compression
    assert bench.totals[0] == pytest.approx(16.3 - backoff, abs=1.0)


def test_backoff_search_gives_up_when_saturated():
    bench = LimiterBench(3.3, offset_db=-8.0)
    assert twotone.at_backoff(bench, 16.3, 3.3, 3) == (None, None)
    assert bench.runs == twotone.SEARCH_STEPS


@pytest.mark.parametrize("miss, converges", [(3.0, True), (5.0, False)])
def test_backoff_search_step_count(miss, converges):
    # the miss halves a step: 3 dB is within 0.1 dB at the sixth run, 5 dB only at the seventh
    p_tone, result = twotone.at_backoff(SlopeBench(13.3 - miss), 16.3, 3.3, 3)
    assert (result is not None) == converges


def test_backoff_figures():
    result = TwoTone(tone_lower_dbm=9.0, tone_upper_dbm=9.2, imd3_lower_dbm=-21.0, imd3_upper_dbm=-20.0,
                     imd3_lower_dbc=-30.0, imd3_upper_dbc=-29.2, total_dbm=12.1, asym_db=0.8, imd3_worst_dbc=-29.2)
    low = twotone.backoff_figures(3, 2.4, result)
    assert low["p_tone_in_3db_dbm"] == 2.4
    assert low["asym_db"] == 0.8 and "imd3_6db_dbc" not in low

    result = TwoTone(**{**result.__dict__, "asym_db": -1.2})
    high = twotone.backoff_figures(6, -0.6, result)
    assert high["asym_signed_6db_db"] == -1.2
    assert high["imd3_6db_dbc"] == -29.2 and "asym_db" not in high
    assert twotone.backoff_figures(3, 2.4, result)["asym_db"] == 1.2


def test_cw_window_fits_the_deck_step(tmp_path):
    def run(tones, p_tone, t_start, t_stop, t_step):
        t = t_start + np.arange(round((t_stop - t_start) / t_step) + 1) * t_step
        v = amplitude(p_tone + 14.0) * np.sin(2 * np.pi * F0 * t)
        path = tmp_path / "tone_rfout.txt"
        write_wrdata(path, t, v)
        return path

    bench = twotone.Bench.__new__(twotone.Bench)
    bench.run = run
    gain, p_out = bench.cw_gain(-20.0)
    assert gain == pytest.approx(14.0, abs=0.02)
    assert p_out == pytest.approx(-6.0, abs=0.02)



def test_log_shadowed_subcircuit(tmp_path):
    log = tmp_path / "tone_01.log"
    log.write_text("Warning: redefinition of .subckt pa_cell, ignored\n\nNote: No compatibility mode selected!\n")
    with pytest.raises(RuntimeError, match="subckt pa_cell"):
        twotone.check_log(log)


def test_log_error_line(tmp_path):
    log = tmp_path / "tone_01.log"
    log.write_text("Circuit: kowda tone run 1\nError: no such vector v(rfout)\n")
    with pytest.raises(RuntimeError, match="no such vector"):
        twotone.check_log(log)


def test_log_clean(tmp_path):
    log = tmp_path / "tone_01.log"
    log.write_text("Note: No compatibility mode selected!\nCircuit: kowda tone run 1\n")
    twotone.check_log(log)


LOAD_1K = ".subckt load a b\nr1 a b 1k $ one\n.ends\n"
LOAD_2K = ".subckt load a b\nr1 a b 2k\n.ends\n"


def ngspice_twice(folder, first, second):
    """Run ngspice on a deck that defines load once inline and once through an include."""
    (folder / "second.spice").write_text(second)
    deck = folder / "twice.spice"
    deck.write_text(f"two definitions\n{first}.include {folder}/second.spice\nx1 1 0 load\nv1 1 0 1\n.op\n.end\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=60)
    log = folder / "twice.log"
    log.write_text(result.stdout + result.stderr)
    return log, deck


def test_ngspice_shadowing_fails(tmp_path):
    # the runner looks for ngspice's own words, so check them on a real deck
    log, deck = ngspice_twice(tmp_path, LOAD_1K, LOAD_2K)
    assert "redefinition of .subckt load" in log.read_text()
    with pytest.raises(RuntimeError, match="subckt load"):
        twotone.check_log(log)


def test_ngspice_identical_copies_fail_too(tmp_path):
    log, deck = ngspice_twice(tmp_path, LOAD_1K, LOAD_1K)
    assert "redefinition of .subckt load" in log.read_text()
    with pytest.raises(RuntimeError, match="subckt load"):
        twotone.check_log(log)


def fake_bench(tmp_path, monkeypatch, message, cells=""):
    """A Bench whose ngspice prints message and writes a short record, with cells as its netlist."""
    def run(command, cwd, env, stdout, stderr, timeout):
        stdout.write(message)
        write_wrdata(Path(cwd) / "tone_rfout.txt", np.arange(3) * 5e-12, np.zeros(3))
        return SimpleNamespace(returncode=0)

    (tmp_path / "header.spice").write_text("* models\n")
    (tmp_path / "cells.spice").write_text(cells)
    monkeypatch.setattr(twotone.subprocess, "run", run)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    return twotone.Bench()


PA_ARRAY = ".subckt pa_array INP INN\nX0 INP INN sky130_fd_pr__cap_mim_m3_1 w=23.45 l=23.45\n.ends pa_array\n"


def test_run_stops_on_shadowed_subcircuit(tmp_path, monkeypatch):
    bench = fake_bench(tmp_path, monkeypatch, "Warning: redefinition of .subckt pa_array, ignored\n", PA_ARRAY * 2)
    with pytest.raises(RuntimeError, match="subckt pa_array"):
        bench.run(2, 0.0, 10e-9, 60e-9, 5e-12)


def test_run_keeps_clean_record(tmp_path, monkeypatch):
    bench = fake_bench(tmp_path, monkeypatch, "Circuit: kowda tone run 1\n")
    assert bench.run(2, 0.0, 10e-9, 60e-9, 5e-12) == tmp_path / "tone_01_rfout.txt"


def test_tone_deck_includes_no_supplied_cell():
    root = Path(__file__).resolve().parent.parent
    with open(root / "signoff" / "kowda.toml", "rb") as stream:
        config = tomllib.load(stream)
    bench = next(bench for bench in config["bench"] if bench["name"] == "twotone")
    supplied = {config["library"]["schematic"].format(cell=cell) for cell in bench["cell"]}

    includes = [line.split()[1].replace("$ROOT/", "")
                for line in (root / "benches" / "twotone.spice").read_text().splitlines()
                if line.lower().startswith(".include")]
    assert includes
    assert not supplied & set(includes)


@pytest.mark.parametrize("adapt, level", [(False, 0), (True, 1)])
def test_run_deck_sets_the_mode(tmp_path, monkeypatch, adapt, level):
    bench = fake_bench(tmp_path, monkeypatch, "")
    bench.adapt = adapt
    bench.run(1, -20.0, 0.0, 1e-9, 5e-12)
    assert f".param adapt = {level}\n" in (tmp_path / "tone_01.spice").read_text()


def test_twotone_refuses_an_unknown_argument():
    with pytest.raises(SystemExit, match="unknown arguments: --adaptive"):
        twotone.main(["--adaptive"])
