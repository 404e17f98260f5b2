import math
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from benches import envelope as envelope_bench
from benches import kick as kick_bench
from benches import twotone
from kowda import envelope
from kowda.spectrum import read_wrdata

F0 = 1.85e9
STEP = 1 / (F0 * 108)

# fundamental of |cos| at twice its frequency, so the envelope of two unit tones
FULL_WAVE = 8 / (3 * math.pi)


def write_wrdata(path, t, *vectors):
    columns = []
    for vector in vectors:
        columns += [t, vector]
    np.savetxt(path, np.column_stack(columns), fmt=" %.9e")


def times(start, stop):
    return start + np.arange(round((stop - start) / STEP) + 1) * STEP


def two_tone(t, spacing, amplitude=1.0):
    return amplitude * (np.sin(2 * np.pi * (F0 - spacing / 2) * t) + np.sin(2 * np.pi * (F0 + spacing / 2) * t))


def full_wave_gate(t, spacing, gain, lag, rest=1.98):
    """A gate that follows the two-tone envelope's fundamental, delayed by lag seconds, plus carrier ripple."""
    ripple = 0.05 * np.cos(2 * np.pi * F0 * t + 0.3) + 0.02 * np.cos(4 * np.pi * F0 * t)
    return rest + gain * FULL_WAVE * np.cos(2 * np.pi * spacing * (t - lag)) + ripple


# envelope transfer

@pytest.mark.parametrize("spacing", [10e6, 50e6])
@pytest.mark.parametrize("gain", [0.05, 0.1])
def test_transfer_known_answer(spacing, gain):
    t = times(0, 20e-9 + 2 / spacing + 1 / F0)
    lag = 2e-9
    result = envelope.transfer(t, two_tone(t, spacing), full_wave_gate(t, spacing, gain, lag), F0, spacing, 20e-9, 2)

    assert result.envelope_v == pytest.approx(FULL_WAVE, rel=2e-3)
    assert result.gate_v == pytest.approx(gain * FULL_WAVE, rel=2e-3)
    assert result.gain == pytest.approx(gain, rel=2e-3)
    assert result.phase_deg == pytest.approx(360 * spacing * lag, abs=0.2)


@pytest.mark.parametrize("lag, sign", [(3e-9, 1), (-3e-9, -1)])
def test_transfer_lag_is_positive(lag, sign):
    t = times(0, 60e-9 + 1 / F0)
    result = envelope.transfer(t, two_tone(t, 50e6), full_wave_gate(t, 50e6, 0.1, lag), F0, 50e6, 20e-9, 2)
    assert result.phase_deg == pytest.approx(sign * 54.0, abs=0.2)


def test_transfer_inverted_gate():
    t = times(0, 60e-9 + 1 / F0)
    gate = 4.0 - full_wave_gate(t, 50e6, 0.1, 0.0)
    result = envelope.transfer(t, two_tone(t, 50e6), gate, F0, 50e6, 20e-9, 2)
    assert abs(result.phase_deg) == pytest.approx(180.0, abs=0.2)
    assert result.gain == pytest.approx(0.1, rel=2e-3)


@pytest.mark.parametrize("phase", [0.0, 1.0, 2.5])
def test_envelope_ignores_carrier_phase(phase):
    t = times(0, 50e-9 + 1 / F0)
    modulation = 1 + 0.4 * np.cos(2 * np.pi * 50e6 * t)
    middle, output = envelope.envelope(t, modulation * np.cos(2 * np.pi * F0 * t + phase), F0)
    assert abs(envelope.component(middle, output, 50e6, 10e-9, 2)) == pytest.approx(0.4, rel=2e-3)


def test_transfer_window_starts_at_start():
    # the gate swings three times as far before the window, so a window placed early reads high
    spacing = 50e6
    t = times(0, 60e-9 + 1 / F0)
    gate = full_wave_gate(t, spacing, 0.1, 0.0)
    early = t < 20e-9 - 1 / F0
    gate[early] = 1.98 + 3 * (gate[early] - 1.98)
    result = envelope.transfer(t, two_tone(t, spacing), gate, F0, spacing, 20e-9 + STEP, 2)
    assert result.gain == pytest.approx(0.1, rel=2e-3)


def test_transfer_truncated_record():
    t = times(0, 55e-9)
    with pytest.raises(ValueError, match="truncated"):
        envelope.transfer(t, two_tone(t, 50e6), full_wave_gate(t, 50e6, 0.1, 0.0), F0, 50e6, 20e-9, 2)


def test_transfer_window_before_record():
    t = times(20e-9, 80e-9 + 1 / F0)
    with pytest.raises(ValueError, match="before the record"):
        envelope.transfer(t, two_tone(t, 50e6), full_wave_gate(t, 50e6, 0.1, 0.0), F0, 50e6, 10e-9, 2)


def test_transfer_step_off_the_carrier():
    t = np.arange(0, 60e-9, 5e-12)
    with pytest.raises(ValueError, match="not a whole number"):
        envelope.transfer(t, two_tone(t, 50e6), full_wave_gate(t, 50e6, 0.1, 0.0), F0, 50e6, 20e-9, 2)


def test_transfer_needs_an_envelope():
    t = times(0, 60e-9 + 1 / F0)
    with pytest.raises(ValueError, match="no component"):
        envelope.transfer(t, np.sin(2 * np.pi * F0 * t), full_wave_gate(t, 50e6, 0.1, 0.0), F0, 50e6, 20e-9, 2)


def test_transfer_nan():
    t = times(0, 60e-9 + 1 / F0)
    gate = full_wave_gate(t, 50e6, 0.1, 0.0)
    gate[100] = np.nan
    with pytest.raises(ValueError, match="nan"):
        envelope.transfer(t, two_tone(t, 50e6), gate, F0, 50e6, 20e-9, 2)


# kick

KICK = 80e-9
TAU = 5e-9


def alpha(t, peak):
    """A smooth kick answer that peaks at peak, TAU after the kick."""
    x = np.clip((t - KICK) / TAU, 0, None)
    return peak * x * np.exp(1 - x)


def rail(t, answer, level=2.145):
    return level + answer + 0.03 * np.cos(2 * np.pi * F0 * t) + 0.01 * np.sin(4 * np.pi * F0 * t + 1)


def settle_of(peak, band=5e-3):
    x = np.linspace(1, 40, 400001)
    outside = x[np.abs(peak) * x * np.exp(1 - x) > band]
    return outside[-1] * TAU


@pytest.mark.parametrize("peak", [0.05, -0.05, 0.1])
def test_kick_known_answer(peak):
    t = times(58e-9, 190e-9)
    result = envelope.kick(t, rail(t, alpha(t, peak)), F0, KICK, 10e-9, 10e-9, 30e-9, 110e-9)

    assert result.level_v == pytest.approx(2.145, abs=1e-6)
    assert result.first_peak_v == pytest.approx(peak, rel=1e-3)
    assert result.ring_ratio == pytest.approx(6 * math.exp(-5), rel=1e-2)
    assert result.settle_s == pytest.approx(settle_of(peak), abs=2 * STEP)


@pytest.mark.parametrize("first, second", [(0.03, -0.05), (0.05, -0.03), (-0.05, 0.03)])
def test_kick_first_peak_is_the_larger_swing(first, second):
    t = times(58e-9, 190e-9)
    answer = alpha(t, first) + alpha(t - 8 * TAU, second)
    result = envelope.kick(t, rail(t, answer), F0, KICK, 10e-9, 60e-9, 80e-9, 110e-9)
    larger = first if abs(first) > abs(second) else second
    assert result.first_peak_v == pytest.approx(larger, rel=1e-2)


@pytest.mark.parametrize("growth, ringing", [(40e-9, True), (-10e-9, False)])
def test_kick_growing_ring_reads_high(growth, ringing):
    t = times(58e-9, 190e-9)
    x = np.clip(t - KICK, 0, None)
    ring = 0.3e-3 * np.sin(2 * np.pi * 60e6 * x) * np.exp(x / growth)
    result = envelope.kick(t, rail(t, alpha(t, 0.02) + ring), F0, KICK, 10e-9, 10e-9, 30e-9, 110e-9)
    assert (result.ring_ratio > 0.1) == ringing


def test_kick_drift_before_the_kick():
    t = times(58e-9, 190e-9)
    ramp = np.where(t < KICK, 1e-3 * (t - KICK) / 10e-9, 0)
    result = envelope.kick(t, rail(t, alpha(t, 0.05) + ramp), F0, KICK, 10e-9, 10e-9, 30e-9, 110e-9)
    assert result.drift_v == pytest.approx(0.5e-3, rel=0.05)


def test_kick_not_settled_at_the_end():
    t = times(58e-9, 190e-9)
    answer = np.where(t > KICK, 0.02, 0.0) + alpha(t, 0.05)
    with pytest.raises(ValueError, match="still"):
        envelope.kick(t, rail(t, answer), F0, KICK, 10e-9, 10e-9, 30e-9, 110e-9)


def test_kick_record_too_short():
    t = times(58e-9, 150e-9)
    with pytest.raises(ValueError, match="truncated"):
        envelope.kick(t, rail(t, alpha(t, 0.05)), F0, KICK, 10e-9, 10e-9, 30e-9, 110e-9)


def test_kick_record_starts_late():
    t = times(75e-9, 190e-9)
    with pytest.raises(ValueError, match="too late"):
        envelope.kick(t, rail(t, alpha(t, 0.05)), F0, KICK, 10e-9, 10e-9, 30e-9, 110e-9)


def test_kick_without_an_answer():
    t = times(58e-9, 190e-9)
    with pytest.raises(ValueError, match="did not move"):
        envelope.kick(t, np.full(t.size, 2.0), F0, KICK, 10e-9, 10e-9, 30e-9, 110e-9)


# tone runs with probes

def probe_bench(tmp_path, monkeypatch, writes_probes=True):
    decks = []

    def run(command, cwd, env, stdout, stderr, timeout):
        decks.append((Path(cwd) / command[-1]).read_text())
        t = np.arange(3) * 5e-12
        write_wrdata(Path(cwd) / "tone_rfout.txt", t, np.zeros(3))
        if writes_probes:
            write_wrdata(Path(cwd) / "tone_probes.txt", t, np.ones(3), np.ones(3))
        return SimpleNamespace(returncode=0)

    (tmp_path / "header.spice").write_text("* models\n")
    (tmp_path / "cells.spice").write_text("")
    monkeypatch.setattr(twotone.subprocess, "run", run)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.chdir(Path(__file__).resolve().parent.parent)
    return decks


def test_plain_run_saves_rfout_alone(tmp_path, monkeypatch):
    decks = probe_bench(tmp_path, monkeypatch)
    bench = twotone.Bench(adapt=True)
    assert bench.run(2, 0.0, 10e-9, 60e-9, 5e-12) == tmp_path / "tone_01_rfout.txt"
    assert ".save" not in decks[0] and ".control" not in decks[0]


def test_probed_run_keeps_both_records(tmp_path, monkeypatch):
    decks = probe_bench(tmp_path, monkeypatch)
    bench = twotone.Bench(adapt=True, probes=envelope_bench.GATES)
    records = bench.record(2, 0.0, 10e-9, 60e-9, 5e-12, spacing=10e6, lines="ikick 0 x 0\n")
    assert records == (tmp_path / "tone_01_rfout.txt", tmp_path / "tone_01_probes.txt")

    deck = decks[0]
    assert ".save v(xb.xdut.cgp) v(xb.xdut.cgn)" in deck
    assert "wrdata tone_probes.txt v(xb.xdut.cgp) v(xb.xdut.cgn)" in deck
    assert ".param f_low = 1.845000e+09" in deck and ".param f_high = 1.855000e+09" in deck
    assert "ikick 0 x 0" in deck
    assert deck.index("wrdata tone_rfout.txt") < deck.index("wrdata tone_probes.txt")


def test_probed_run_without_probe_record(tmp_path, monkeypatch):
    probe_bench(tmp_path, monkeypatch, writes_probes=False)
    bench = twotone.Bench(adapt=True, probes=envelope_bench.GATES)
    with pytest.raises(RuntimeError, match="no probe record"):
        bench.record(2, 0.0, 10e-9, 60e-9, 5e-12)


# envelope bench

def write_pair(folder, name, spacing, gain, lag, settle=20e-9, periods=2, cgp_offset=0.0):
    t = times(settle - 2e-9, settle + periods / spacing + 1 / F0)
    gate = full_wave_gate(t, spacing, gain, lag)
    rfout = folder / f"{name}_rfout.txt"
    probes = folder / f"{name}_probes.txt"
    write_wrdata(rfout, t, two_tone(t, spacing))
    write_wrdata(probes, t, gate + cgp_offset, gate - cgp_offset)
    return rfout, probes


def test_envelope_measure_from_files(tmp_path):
    rfout, probes = write_pair(tmp_path, "a", 10e6, 0.08, 5e-9, cgp_offset=0.2)
    result = envelope_bench.measure(rfout, probes, 10e6, 20e-9, 2)
    assert result.gain == pytest.approx(0.08, rel=2e-3)
    assert result.phase_deg == pytest.approx(18.0, abs=0.2)


def test_envelope_gate_is_the_mean_of_both(tmp_path):
    rfout, probes = write_pair(tmp_path, "a", 50e6, 0.08, 0.0)
    t, (cgp, cgn) = read_wrdata(probes)
    write_wrdata(probes, t, cgp, np.full(t.size, 1.98))
    assert envelope_bench.measure(rfout, probes, 50e6, 20e-9, 2).gain == pytest.approx(0.04, rel=2e-3)


def test_envelope_missing_probes(tmp_path):
    rfout, probes = write_pair(tmp_path, "a", 50e6, 0.08, 0.0)
    probes.unlink()
    with pytest.raises(ValueError, match="not found"):
        envelope_bench.measure(rfout, probes, 50e6, 20e-9, 2)


def test_envelope_one_gate_only(tmp_path):
    rfout, probes = write_pair(tmp_path, "a", 50e6, 0.08, 0.0)
    t = times(18e-9, 60e-9 + 1 / F0)
    write_wrdata(probes, t, np.ones(t.size))
    with pytest.raises(ValueError, match="expected 2 cg gates"):
        envelope_bench.measure(rfout, probes, 50e6, 20e-9, 2)


def test_envelope_garbled_probes(tmp_path):
    rfout, probes = write_pair(tmp_path, "a", 50e6, 0.08, 0.0)
    lines = probes.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    probes.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match="non-numeric"):
        envelope_bench.measure(rfout, probes, 50e6, 20e-9, 2)


def test_envelope_other_time_points(tmp_path):
    rfout, _ = write_pair(tmp_path, "a", 50e6, 0.08, 0.0)
    _, probes = write_pair(tmp_path, "b", 50e6, 0.08, 0.0, settle=21e-9)
    with pytest.raises(ValueError, match="time points differ"):
        envelope_bench.measure(rfout, probes, 50e6, 20e-9, 2)


class FakeToneBench:
    """Stands in for twotone.Bench: a Rapp limiter for the searches, and synthetic records."""

    def __init__(self, folder, gains, lags):
        self.folder = folder
        self.gains = gains
        self.lags = lags
        self.runs = 0
        self.probes = ()
        self.adapt = True
        self.spacings = []

    def cw_gain(self, p_in):
        self.runs += 1
        drive = (10 ** 0.2 - 1) * 10 ** (2 * (p_in - 3.0) / 10)
        p_out = p_in + 15.0 - 5 * math.log10(1 + drive)
        return p_out - p_in, p_out

    def two_tone(self, p_tone):
        gain, _ = self.cw_gain(p_tone + 10 * math.log10(2))
        return SimpleNamespace(total_dbm=p_tone + 10 * math.log10(2) + gain)

    def record(self, tones, p_tone, t_start, t_stop, t_step, spacing=50e6, lines=""):
        self.runs += 1
        self.spacings.append(spacing)
        assert self.probes == envelope_bench.GATES
        t = t_start + np.arange(round((t_stop - t_start) / t_step) + 1) * t_step
        name = f"tone_{self.runs:02d}"
        rfout = self.folder / f"{name}_rfout.txt"
        probes = self.folder / f"{name}_probes.txt"
        gate = full_wave_gate(t, spacing, self.gains[spacing], self.lags[spacing])
        write_wrdata(rfout, t, two_tone(t, spacing))
        write_wrdata(probes, t, gate, gate)
        return rfout, probes


def test_envelope_command(tmp_path, monkeypatch, capsys):
    fake = FakeToneBench(tmp_path, gains={10e6: 0.1, 50e6: 0.06}, lags={10e6: 1e-9, 50e6: -1e-9})
    monkeypatch.setattr(envelope_bench.twotone, "Bench", lambda adapt: fake)
    assert envelope_bench.main([]) == 0

    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["env_gain_10mhz"]) == pytest.approx(0.1, rel=2e-3)
    assert float(figures["env_gain_50mhz"]) == pytest.approx(0.06, rel=2e-3)
    assert float(figures["env_gain_ratio"]) == pytest.approx(0.6, rel=4e-3)
    assert float(figures["env_phase_10mhz_deg"]) == pytest.approx(3.6, abs=0.2)
    assert float(figures["env_phase_50mhz_deg"]) == pytest.approx(-18.0, abs=0.2)
    assert sorted(fake.spacings) == [10e6, 50e6]


def test_envelope_command_unknown_argument():
    with pytest.raises(SystemExit, match="unknown"):
        envelope_bench.main(["--adapt"])


# kick bench

class FakeKickBench:
    def __init__(self, folder, peaks):
        self.folder = folder
        self.peaks = peaks
        self.runs = 0
        self.probes = ()
        self.adapt = None
        self.lines = []

    def cw_gain(self, p_in):
        self.runs += 1
        op1db_in = 3.0 if self.adapt else 0.0
        drive = (10 ** 0.2 - 1) * 10 ** (2 * (p_in - op1db_in) / 10)
        p_out = p_in + 15.0 - 5 * math.log10(1 + drive)
        return p_out - p_in, p_out

    def record(self, tones, p_tone, t_start, t_stop, t_step, spacing=50e6, lines=""):
        self.runs += 1
        self.lines.append(lines)
        assert tones == 1 and self.probes == (kick_bench.RAIL,)
        t = t_start + np.arange(round((t_stop - t_start) / t_step) + 1) * t_step
        x = np.clip((t - kick_bench.KICK_START) / TAU, 0, None)
        path = self.folder / f"tone_{self.runs:02d}_probes.txt"
        write_wrdata(path, t, rail(t, self.peaks[self.adapt] * x * np.exp(1 - x)))
        return self.folder / "unused_rfout.txt", path


def test_kick_command(tmp_path, monkeypatch, capsys):
    fake = FakeKickBench(tmp_path, peaks={True: 0.04, False: -0.02})
    monkeypatch.setattr(kick_bench.twotone, "Bench", lambda: fake)
    assert kick_bench.main([]) == 0

    figures = {name: float(value) for name, value in
               (line.split(" = ") for line in capsys.readouterr().out.splitlines())}
    assert figures["kick_first_peak_mv"] == pytest.approx(40.0, rel=1e-3)
    assert figures["kick_fixed_first_peak_mv"] == pytest.approx(-20.0, rel=1e-3)
    assert figures["kick_ring_ratio"] == pytest.approx(6 * math.exp(-5), rel=1e-2)
    assert figures["kick_p_in_dbm"] == pytest.approx(6.0, abs=0.2)
    assert figures["kick_fixed_p_in_dbm"] == pytest.approx(3.0, abs=0.2)
    assert all(kick_bench.RAIL in lines for lines in fake.lines)


def test_kick_missing_record(tmp_path):
    with pytest.raises(ValueError, match="not found"):
        kick_bench.measure(tmp_path / "tone_03_probes.txt")
