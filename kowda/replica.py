# eight cells, each 20 replicas, and a 4:1 pfet mirror into the sense string
CELLS = 8
CELL_RATIO = 20
MIRROR_RATIO = 4


def sense_ohm(trim_v, trim_ua):
    """Sense string resistance from the tester's forced current and the TEST reading it gives."""
    trim_v = float(trim_v)
    trim_ua = float(trim_ua)
    if not trim_ua > 0:
        raise ValueError(f"trim current of {trim_ua:.4g} uA is not positive")
    if not trim_v > 0:
        raise ValueError(f"trim reading of {trim_v:.4g} V is not above VSS, so the sense string is open or not selected")
    return trim_v / (trim_ua * 1e-6)


def array_current_ma(rep_v, sense):
    """Array quiescent current in mA inferred from REP in volts over the trimmed sense string in ohms."""
    rep_v = float(rep_v)
    if not rep_v > 0:
        raise ValueError(f"REP of {rep_v:.4g} V is not above VSS, so the replica carries no current")
    if not float(sense) > 0:
        raise ValueError(f"sense string of {float(sense):.4g} ohm is not positive")
    return CELLS * CELL_RATIO * MIRROR_RATIO * rep_v / float(sense) * 1e3


def error_pct(rep_v, sense, array_ma):
    """Inferred against measured array current, in percent of the measured."""
    array_ma = float(array_ma)
    if not array_ma > 0:
        raise ValueError(f"measured array current of {array_ma:.4g} mA is not positive")
    return (array_current_ma(rep_v, sense) / array_ma - 1) * 100
