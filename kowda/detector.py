import numpy as np

TRIM_DBM = 10.0

# power goes as (v - v_zero)**n, so n is 1 for a square-law detector and 2 for a
# linear one. The source followers sit between the two over 0 to 14 dBm, and 1.3
# fits them at all three corners. The one value serves every corner.
LAW_EXPONENT = 1.3

# a staircase step within this distance of 10 dBm is taken as the trim step
TRIM_SEARCH_DB = 0.5


def infer_dbm(v, v_zero, v_trim, exponent=LAW_EXPONENT):
    """Output power in dBm inferred from TEST readings v after the zero and the 10 dBm trim."""
    if not v_trim > v_zero:
        raise ValueError(f"trim reading {v_trim:.6g} V is not above the RF-off zero {v_zero:.6g} V")
    v = np.asarray(v, dtype=float)
    if np.any(v <= v_zero):
        raise ValueError(
            f"reading {v.min():.6g} V is at or below the RF-off zero {v_zero:.6g} V, "
            "so no output power can be inferred from it"
        )

    power = TRIM_DBM + 10 * exponent * np.log10((v - v_zero) / (v_trim - v_zero))
    return float(power) if power.ndim == 0 else power


def err_db(true_dbm, v, v_zero, v_trim, exponent=LAW_EXPONENT):
    """Worst |inferred - true| in dB over a staircase, and the true power of that step."""
    true_dbm = np.atleast_1d(np.asarray(true_dbm, dtype=float))
    v = np.atleast_1d(np.asarray(v, dtype=float))
    if true_dbm.size == 0 or true_dbm.shape != v.shape:
        raise ValueError(f"{true_dbm.size} true powers against {v.size} readings")

    error = np.abs(infer_dbm(v, v_zero, v_trim, exponent) - true_dbm)
    worst = int(np.argmax(error))
    return float(error[worst]), float(true_dbm[worst])


def staircase_err_db(true_dbm, readings, exponent=LAW_EXPONENT):
    """Worst error of a staircase whose RF-off step has true power None, and where it occurs.

    The step nearest 10 dBm is the trim and counts as exactly 10 dBm, as on
    the tester, so any miss of the bench's own level shows in the error.
    """
    if len(true_dbm) != len(readings):
        raise ValueError(f"{len(true_dbm)} true powers against {len(readings)} readings")
    off = [index for index, power in enumerate(true_dbm) if power is None]
    if len(off) != 1:
        raise ValueError(f"staircase needs exactly one RF-off step (true power None), found {len(off)}")

    on = [index for index, power in enumerate(true_dbm) if power is not None]
    powers = np.array([true_dbm[index] for index in on], dtype=float)
    values = np.array([readings[index] for index in on], dtype=float)
    if powers.size == 0:
        raise ValueError("staircase has no step with RF on")

    trim = int(np.argmin(np.abs(powers - TRIM_DBM)))
    if abs(powers[trim] - TRIM_DBM) > TRIM_SEARCH_DB:
        raise ValueError(f"no step within {TRIM_SEARCH_DB} dB of the {TRIM_DBM:g} dBm trim")
    return err_db(powers, values, float(readings[off[0]]), values[trim], exponent)
