import math
from dataclasses import dataclass

import numpy as np

from kowda.spectrum import uniform_step

# slack on whole numbers of samples a period, as wrdata rounds the times
WHOLE_TOLERANCE = 1e-3

SETTLE_BAND = 5e-3


@dataclass(frozen=True)
class Transfer:
    envelope_v: float
    gate_v: float
    gain: float
    phase_deg: float


@dataclass(frozen=True)
class Kick:
    level_v: float
    drift_v: float
    first_peak_v: float
    late_peak_v: float
    ring_ratio: float
    settle_s: float


def samples_per_period(step, frequency):
    """Samples in one period of frequency, which must be a whole number at this step."""
    samples = 1.0 / (frequency * step)
    if round(samples) < 2 or abs(samples - round(samples)) > WHOLE_TOLERANCE:
        raise ValueError(
            f"one period at {frequency / 1e6:.6g} MHz is {samples:.6g} samples of {step * 1e12:.6g} ps, "
            "not a whole number"
        )
    return round(samples)


def carrier_average(t, values, carrier):
    """Running mean over exactly one carrier period, at the middle of each span."""
    t = np.asarray(t, dtype=float)
    step = uniform_step(t)
    samples = samples_per_period(step, carrier)
    if t.size < samples:
        raise ValueError(f"record of {t.size} samples is shorter than one carrier period")

    total = np.concatenate(([0], np.cumsum(values)))
    mean = (total[samples:] - total[:-samples]) / samples
    middle = t[: t.size - samples + 1] + (samples - 1) / 2 * step
    return middle, mean


def envelope(t, v, carrier):
    """Magnitude of the complex envelope of v about the carrier, carrier ripple removed."""
    t = np.asarray(t, dtype=float)
    baseband = 2 * np.asarray(v, dtype=float) * np.exp(-2j * np.pi * carrier * t)
    middle, mean = carrier_average(t, baseband, carrier)
    return middle, np.abs(mean)


def component(t, values, frequency, start, periods):
    """Complex amplitude at frequency over whole periods from start, on the record's own samples."""
    step = uniform_step(t)
    samples = periods * samples_per_period(step, frequency)
    first = math.ceil((start - t[0]) / step - WHOLE_TOLERANCE)
    if first < 0:
        raise ValueError(f"window starts at {start * 1e9:.6g} ns, before the record at {t[0] * 1e9:.6g} ns")
    if first + samples > t.size:
        raise ValueError(
            f"record ends at {t[-1] * 1e9:.6g} ns, short of {periods} periods at {frequency / 1e6:.6g} MHz "
            f"from {start * 1e9:.6g} ns (truncated record)"
        )
    span = slice(first, first + samples)
    return 2 * np.mean(values[span] * np.exp(-2j * np.pi * frequency * t[span]))


def transfer(t, rfout, gate, carrier, spacing, start, periods):
    """The gate's component at the spacing over the output envelope's, and its lag in degrees."""
    t = np.asarray(t, dtype=float)
    rfout = np.asarray(rfout, dtype=float)
    gate = np.asarray(gate, dtype=float)
    if not (t.shape == rfout.shape == gate.shape) or t.ndim != 1:
        raise ValueError(f"time, rfout and gate must be 1-D and of equal length, not {t.shape}, {rfout.shape} and {gate.shape}")
    if not (np.all(np.isfinite(rfout)) and np.all(np.isfinite(gate))):
        raise ValueError("record holds nan or inf")

    # one carrier-period mean on both, so the filter's delay cancels
    middle, output = envelope(t, rfout, carrier)
    _, gate_mean = carrier_average(t, gate, carrier)
    envelope_component = component(middle, output, spacing, start, periods)
    gate_component = component(middle, gate_mean, spacing, start, periods)
    if abs(envelope_component) <= 1e-6 * np.mean(output):
        raise ValueError(f"the output envelope has no component at {spacing / 1e6:.6g} MHz")

    lag = math.degrees(np.angle(envelope_component * np.conj(gate_component)))
    return Transfer(
        envelope_v=float(abs(envelope_component)),
        gate_v=float(abs(gate_component)),
        gain=float(abs(gate_component) / abs(envelope_component)),
        phase_deg=float(lag),
    )


def kick(t, rail, carrier, kick_start, rest, first, late, after, band=SETTLE_BAND):
    """The rail's answer to a kick at kick_start, carrier ripple removed.

    The settled level is the mean over rest seconds before the kick. The first peak is the largest
    departure, signed, within first seconds of the kick, and the late peak the largest from late
    seconds after it to the end of the record.
    """
    t = np.asarray(t, dtype=float)
    rail = np.asarray(rail, dtype=float)
    if t.shape != rail.shape or t.ndim != 1:
        raise ValueError(f"time and rail must be 1-D and of equal length, not {t.shape} and {rail.shape}")
    if not np.all(np.isfinite(rail)):
        raise ValueError("record holds nan or inf")
    if not 0 < first < late < after:
        raise ValueError("the first window must end before the late window starts, and that before the record ends")
    step = uniform_step(t)
    period = 1 / carrier
    if t[0] > kick_start - rest - period + step / 2:
        raise ValueError(f"record starts at {t[0] * 1e9:.6g} ns, too late for {rest * 1e9:.6g} ns of rest before the kick")
    if t[-1] < kick_start + after - step / 2:
        raise ValueError(f"record ends at {t[-1] * 1e9:.6g} ns, short of {after * 1e9:.6g} ns after the kick (truncated record)")

    middle, mean = carrier_average(t, rail, carrier)

    # settled level from spans that end before the kick
    before = (middle >= kick_start - rest) & (middle + period / 2 <= kick_start)
    level = float(np.mean(mean[before]))
    drift = float(np.max(np.abs(mean[before] - level)))

    deviation = mean - level
    early = (middle >= kick_start) & (middle <= kick_start + first)
    index = np.flatnonzero(early)[np.argmax(np.abs(deviation[early]))]
    first_peak = float(deviation[index])
    if first_peak == 0:
        raise ValueError("the kick did not move the rail")
    late_peak = float(np.max(np.abs(deviation[middle >= kick_start + late])))

    outside = np.flatnonzero((middle >= kick_start) & (np.abs(deviation) > band))
    if outside.size and outside[-1] == middle.size - 1:
        raise ValueError(f"the rail is still {deviation[-1] * 1e3:.3g} mV off its settled level at the end of the record")
    settle = float(middle[outside[-1] + 1] - kick_start) if outside.size else 0.0

    return Kick(
        level_v=level,
        drift_v=drift,
        first_peak_v=first_peak,
        late_peak_v=late_peak,
        ring_ratio=late_peak / abs(first_peak),
        settle_s=settle,
    )
