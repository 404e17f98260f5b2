import sys

import numpy as np

from benches import runlog
from kowda import detector, spectrum

F0 = 1.85e9
GRID = 25e6
WINDOW = 40e-9
RANGE_DBM = (0.0, 14.0)


def staircase(t, v_out, v_test, deck):
    """True output power and mean TEST reading of each step's last 40 ns, with None as the rf-off step's power."""
    t_step = deck["t_step_ns"] * 1e-9
    sample = spectrum.uniform_step(t)
    true_dbm = []
    readings = []
    for step in range(int(deck["steps"])):
        start = (step + 1) * t_step - WINDOW
        inside = (t >= start - sample / 2) & (t < start + WINDOW - sample / 2)
        readings.append(float(np.mean(v_test[inside])))
        true_dbm.append(None if step == 0 else spectrum.single_tone((t, v_out), start, WINDOW, F0, grid=GRID))
    return true_dbm, readings


def figures(true_dbm, readings):
    """Zero, trim and worst error over 0 to 14 dBm, and a note when err_db cannot be given."""
    v_zero = readings[0]
    powers = np.array(true_dbm[1:], dtype=float)
    values = np.array(readings[1:])
    rises = values - v_zero
    if powers.min() > RANGE_DBM[0] or powers.max() < RANGE_DBM[1]:
        return {}, f"the staircase covers {powers.min():.2f} to {powers.max():.2f} dBm, short of 0 to 14 dBm, so no err_db is given"

    # steps below the range are left out, as a weak tone may read at the zero
    judged = powers >= RANGE_DBM[0]
    if np.any(rises[judged] <= 0):
        return {}, "a reading from 0 dBm up is not above the rf-off zero, so no err_db is given"
    if not powers[judged].min() <= detector.TRIM_DBM:
        return {}, "no step from 0 dBm up lies below the 10 dBm trim, so no err_db is given"

    # the tester's trim reading at exactly 10 dBm, between the steps around it
    order = np.argsort(powers[judged])
    v_trim = v_zero + np.exp(np.interp(detector.TRIM_DBM, powers[judged][order], np.log(rises[judged][order])))

    in_range = judged & (powers <= RANGE_DBM[1])
    worst, where = detector.err_db(powers[in_range], values[in_range], v_zero, v_trim)
    return {"v_zero_v": v_zero, "v_trim_v": v_trim, "err_at_dbm": where, "err_db": worst}, None


def main():
    run = runlog.folder()
    deck = runlog.figures(["p_first_dbm", "p_step_db", "steps", "t_step_ns"])
    t, (v_out, v_test) = spectrum.read_wrdata(run / "detector_record.txt")

    true_dbm, readings = staircase(t, v_out, v_test, deck)
    for step, (power, reading) in enumerate(zip(true_dbm, readings)):
        shown = "off" if power is None else f"{power:.3f} dBm"
        print(f"step_{step:02d}: rfout {shown}, test {reading:.5f} V")

    found, note = figures(true_dbm, readings)
    runlog.report(found, note, digits=5)
    return 0


if __name__ == "__main__":
    sys.exit(main())
