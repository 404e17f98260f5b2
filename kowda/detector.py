import numpy as np

TRIM_DBM = 10.0

# power goes as (v - v_zero)**n, so n is 1 for a square-law detector and 2 for a
# linear one. The source followers sit between the two over 0 to 14 dBm, and 1.3
# fits them at all three corners. The one value serves every corner.
LAW_EXPONENT = 1.3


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

