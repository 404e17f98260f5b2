# eight cells, each 40 replicas, and a 2:1 pfet mirror into the sense string
CELLS = 8
CELL_RATIO = 40
MIRROR_RATIO = 2
R_SENSE_OHM = 11.2e3


def array_current_ma(rep_v):
    """Array quiescent current in mA inferred from REP in volts."""
    rep_v = float(rep_v)
    if not rep_v > 0:
        raise ValueError(f"REP of {rep_v:.4g} V is not above VSS, so the replica carries no current")
    return CELLS * CELL_RATIO * MIRROR_RATIO * rep_v / R_SENSE_OHM * 1e3


def error_pct(rep_v, array_ma):
    """Inferred against measured array current, in percent of the measured."""
    array_ma = float(array_ma)
    if not array_ma > 0:
        raise ValueError(f"measured array current of {array_ma:.4g} mA is not positive")
    return (array_current_ma(rep_v) / array_ma - 1) * 100
