import math
import os
from dataclasses import dataclass
from pathlib import Path

import numpy as np

GRID_HZ = 25e6
F_LOW = 1.825e9
F_HIGH = 1.875e9
R_LOAD = 50.0

# wrdata prints nine significant digits, so the sample times of a long
# record sit up to a fraction of a percent of a step off an exact grid
STEP_TOLERANCE = 0.01

# slack on whole numbers of grid periods and bins
WHOLE_TOLERANCE = 1e-6


@dataclass(frozen=True)
class TwoTone:
    tone_lower_dbm: float
    tone_upper_dbm: float
    imd3_lower_dbm: float
    imd3_upper_dbm: float
    imd3_lower_dbc: float
    imd3_upper_dbc: float
    total_dbm: float
    asym_db: float
    imd3_worst_dbc: float


def read_wrdata(path):
    """Read an ngspice wrdata file into (t, vectors), vectors shaped (count, points)."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: record not found")

    rows = []
    with path.open() as stream:
        for number, line in enumerate(stream, 1):
            fields = line.split()
            if not fields:
                continue
            try:
                row = [float(field) for field in fields]
            except ValueError:
                raise ValueError(f"{path}:{number}: non-numeric field in {line.strip()!r}") from None
            if rows and len(row) != len(rows[0]):
                raise ValueError(f"{path}:{number}: {len(row)} columns where earlier rows have {len(rows[0])}")
            rows.append(row)

    if not rows:
        raise ValueError(f"{path}: empty record")
    data = np.array(rows)
    if data.shape[1] % 2:
        raise ValueError(f"{path}: {data.shape[1]} columns, expected time and value pairs")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: record holds nan or inf")

    # time columns must agree
    t = data[:, 0]
    for column in range(2, data.shape[1], 2):
        if not np.array_equal(data[:, column], t):
            raise ValueError(f"{path}: time column {column + 1} differs from the first, so the vectors are not on one scale")

    uniform_step(t)
    return t, data[:, 1::2].T


def uniform_step(t):
    """Return the time step of t, or raise if the samples are not uniformly spaced."""
    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or t.size < 2:
        raise ValueError("a record needs at least two time points")

    step = (t[-1] - t[0]) / (t.size - 1)
    if not step > 0:
        raise ValueError("time does not increase through the record")

    drift = np.abs(t - (t[0] + step * np.arange(t.size)))
    if drift.max() > STEP_TOLERANCE * step:
        steps = np.diff(t)
        worst = int(np.argmax(np.abs(steps - step)))
        raise ValueError(
            f"time step is not uniform ({steps[worst]:.4g} s at t = {t[worst]:.6g} s against "
            f"a mean of {step:.4g} s), so linearize the record before writing it"
        )
    return step


def tone_powers(record, frequencies, start, window, grid=GRID_HZ, r_load=R_LOAD):
    """Coherent power in dBm of each tone, from a rectangular window starting at start."""
    t, v = _signal(record)
    step = uniform_step(t)
    frequencies = np.atleast_1d(np.asarray(frequencies, dtype=float))

    # coherence
    periods = window * grid
    if round(periods) < 1 or not _whole(periods):
        raise ValueError(
            f"window of {window * 1e9:.6g} ns is not a whole multiple of the "
            f"{1e9 / grid:.6g} ns grid period"
        )
    for frequency in frequencies:
        if frequency <= 0 or not _whole(frequency / grid):
            raise ValueError(f"tone at {frequency / 1e9:.6g} GHz is not on the {grid / 1e6:.6g} MHz grid")
    samples = window / step
    if not _whole(samples, tolerance=STEP_TOLERANCE):
        raise ValueError(
            f"window of {window * 1e9:.6g} ns is not a whole number of {step * 1e12:.6g} ps samples"
        )
    samples = round(samples)
    bins = np.rint(frequencies * window)
    if bins.max() >= samples / 2:
        raise ValueError(f"tone at {frequencies.max() / 1e9:.6g} GHz is at or above the Nyquist frequency")

    # window placement
    if start < t[0] - STEP_TOLERANCE * step:
        raise ValueError(f"window starts at {start * 1e9:.6g} ns, before the record at {t[0] * 1e9:.6g} ns")
    first = max(0, math.ceil((start - t[0]) / step - STEP_TOLERANCE))
    if first + samples > t.size:
        raise ValueError(
            f"record ends at {t[-1] * 1e9:.6g} ns, before the window from {start * 1e9:.6g} ns "
            f"to {(start + window) * 1e9:.6g} ns (truncated record)"
        )
    segment = v[first:first + samples]

    # dft at the exact bins
    phase = np.outer(bins, np.arange(samples)) * (2 * np.pi / samples)
    amplitude = 2 * np.abs(np.exp(-1j * phase) @ segment) / samples
    with np.errstate(divide="ignore"):
        return 10 * np.log10(amplitude**2 / (2 * r_load) / 1e-3)


def two_tone(record, start, window, f_low=F_LOW, f_high=F_HIGH, grid=GRID_HZ, r_load=R_LOAD):
    """Tones and IMD3 products of a two-tone record.

    asym_db is signed (upper minus lower dBc) and imd3_worst_dbc is the
    larger of the two sidebands in dBc.
    """
    if not 0 < f_low < f_high or 2 * f_low - f_high <= 0:
        raise ValueError(f"tones at {f_low:.6g} and {f_high:.6g} Hz do not give a lower IMD3 product above zero")

    frequencies = [f_low, f_high, 2 * f_low - f_high, 2 * f_high - f_low]
    tone_lower, tone_upper, imd3_lower, imd3_upper = tone_powers(
        record, frequencies, start, window, grid, r_load
    )

    lower_dbc = imd3_lower - tone_lower
    upper_dbc = imd3_upper - tone_upper
    total = 10 * math.log10(10 ** (tone_lower / 10) + 10 ** (tone_upper / 10))
    return TwoTone(
        tone_lower_dbm=float(tone_lower),
        tone_upper_dbm=float(tone_upper),
        imd3_lower_dbm=float(imd3_lower),
        imd3_upper_dbm=float(imd3_upper),
        imd3_lower_dbc=float(lower_dbc),
        imd3_upper_dbc=float(upper_dbc),
        total_dbm=float(total),
        asym_db=float(upper_dbc - lower_dbc),
        imd3_worst_dbc=float(max(lower_dbc, upper_dbc)),
    )


def single_tone(record, start, window, frequency, grid=None, r_load=R_LOAD):
    """Power in dBm of a CW tone. The grid defaults to the tone, so the window is whole periods."""
    grid = frequency if grid is None else grid
    return float(tone_powers(record, [frequency], start, window, grid, r_load)[0])


def _signal(record):
    if isinstance(record, (str, os.PathLike)):
        t, vectors = read_wrdata(record)
        if len(vectors) != 1:
            raise ValueError(f"{record}: holds {len(vectors)} vectors, so pass (t, v) with the one to measure")
        return t, vectors[0]

    t, v = record
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise ValueError(f"time and value must be 1-D and of equal length, not {t.shape} and {v.shape}")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("record holds nan or inf")
    return t, v


def _whole(value, tolerance=WHOLE_TOLERANCE):
    return abs(value - round(value)) <= tolerance
