import math

import numpy as np
import pytest

from kowda.spectrum import read_wrdata, single_tone, tone_powers, two_tone

STEP = 10e-12
STOP = 100e-9
START = 20e-9
WINDOW = 80e-9


def dbm(amplitude, r_load=50.0):
    return 10 * math.log10(amplitude**2 / (2 * r_load) / 1e-3)


def tones(t, parts):
    return sum(amplitude * np.cos(2 * np.pi * frequency * t + phase) for frequency, amplitude, phase in parts)


def two_tone_signal(imd3_lower, imd3_upper):
    t = np.arange(round(STOP / STEP) + 1) * STEP
    v = 0.3 + tones(t, [
        (1.825e9, 1.0, 0.4),
        (1.875e9, 0.8, -1.1),
        (1.775e9, imd3_lower, 2.0),
        (1.925e9, imd3_upper, 0.7),
        (3.7e9, 0.2, 0.0),
    ])
    return t, v


def write_wrdata(path, t, *vectors):
    with open(path, "w") as stream:
        for index, time in enumerate(t):
            stream.write("".join(f" {time:.8e}  {vector[index]:.8e} " for vector in vectors) + "\n")


# known answers

def test_one_volt_peak_is_10_dbm():
    t = np.arange(10001) * STEP
    v = np.cos(2 * np.pi * 1.85e9 * t)
    assert tone_powers((t, v), [1.85e9], START, WINDOW)[0] == pytest.approx(10.0, abs=0.05)
    assert tone_powers((t, v), [1.85e9], START, WINDOW, r_load=100.0)[0] == pytest.approx(6.99, abs=0.05)


def test_two_tone_known_answer():
    result = two_tone(two_tone_signal(0.01, 0.03), START, WINDOW)

    assert result.tone_lower_dbm == pytest.approx(10.0, abs=0.05)
    assert result.tone_upper_dbm == pytest.approx(dbm(0.8), abs=0.05)
    assert result.imd3_lower_dbm == pytest.approx(dbm(0.01), abs=0.05)
    assert result.imd3_upper_dbm == pytest.approx(dbm(0.03), abs=0.05)
    assert result.imd3_lower_dbc == pytest.approx(-40.0, abs=0.05)
    assert result.imd3_upper_dbc == pytest.approx(20 * math.log10(0.03 / 0.8), abs=0.05)
    assert result.total_dbm == pytest.approx(10 * math.log10(10 + 6.4), abs=0.05)


@pytest.mark.parametrize("lower, upper", [(0.01, 0.03), (0.03, 0.01)])
def test_sidebands_not_swapped(lower, upper):
    result = two_tone(two_tone_signal(lower, upper), START, WINDOW)

    lower_dbc = dbm(lower) - 10.0
    upper_dbc = dbm(upper) - dbm(0.8)
    assert result.imd3_lower_dbc == pytest.approx(lower_dbc, abs=0.05)
    assert result.imd3_upper_dbc == pytest.approx(upper_dbc, abs=0.05)
    assert result.asym_db == pytest.approx(upper_dbc - lower_dbc, abs=0.05)
    assert result.imd3_worst_dbc == pytest.approx(max(lower_dbc, upper_dbc), abs=0.05)


def test_equal_products_against_unequal_tones():
    result = two_tone(two_tone_signal(0.01, 0.01), START, WINDOW)
    assert result.asym_db == pytest.approx(20 * math.log10(1.0 / 0.8), abs=0.05)
    assert result.imd3_worst_dbc == pytest.approx(result.imd3_upper_dbc)


def test_differential_pair_from_file(tmp_path):
    t, v = two_tone_signal(0.01, 0.03)
    path = tmp_path / "pair.txt"
    write_wrdata(path, t, 1.2 + v / 2, 1.2 - v / 2)

    time, (positive, negative) = read_wrdata(path)
    result = two_tone((time, positive - negative), START, WINDOW)
    assert result.tone_lower_dbm == pytest.approx(10.0, abs=0.05)
    assert result.imd3_upper_dbm == pytest.approx(dbm(0.03), abs=0.05)


def test_single_vector_file(tmp_path):
    t, v = two_tone_signal(0.01, 0.03)
    path = tmp_path / "rfout.txt"
    write_wrdata(path, t, v)
    assert two_tone(path, START, WINDOW).imd3_lower_dbm == pytest.approx(dbm(0.01), abs=0.05)


def test_single_tone_whole_periods():
    period = 1 / 1.85e9
    step = period / 64
    t = np.arange(64 * 60 + 1) * step
    v = tones(t, [(1.85e9, 0.5, 0.3), (3.7e9, 0.1, 0.0), (5.55e9, 0.05, 1.0)])

    assert single_tone((t, v), 10 * period, 37 * period, 1.85e9) == pytest.approx(dbm(0.5), abs=0.05)
    assert single_tone((t, v), 10 * period, 37 * period, 3.7e9, grid=1.85e9) == pytest.approx(dbm(0.1), abs=0.05)
    with pytest.raises(ValueError, match="whole multiple"):
        single_tone((t, v), 10 * period, 36.5 * period, 1.85e9)


# window errors

def test_truncated_record_raises():
    t, v = two_tone_signal(0.01, 0.03)
    keep = t < 90e-9
    with pytest.raises(ValueError, match="truncated"):
        two_tone((t[keep], v[keep]), START, WINDOW)


def test_truncated_file_raises(tmp_path):
    t, v = two_tone_signal(0.01, 0.03)
    path = tmp_path / "cut.txt"
    write_wrdata(path, t[:6000], v[:6000])
    with pytest.raises(ValueError, match="truncated"):
        two_tone(path, START, WINDOW)


def test_non_coherent_window_raises():
    with pytest.raises(ValueError, match="not a whole multiple of the 40 ns grid period"):
        two_tone(two_tone_signal(0.01, 0.03), START, 50e-9)


def test_tone_off_grid_raises():
    with pytest.raises(ValueError, match="not on the 25 MHz grid"):
        two_tone(two_tone_signal(0.01, 0.03), START, WINDOW, f_low=1.83e9)


def test_window_not_whole_samples_raises():
    t = np.arange(7001) * 13e-12
    v = np.cos(2 * np.pi * 1.85e9 * t)
    with pytest.raises(ValueError, match="whole number of 13 ps samples"):
        tone_powers((t, v), [1.85e9], 0.0, 40e-9)


def test_window_before_record_raises():
    t, v = two_tone_signal(0.01, 0.03)
    with pytest.raises(ValueError, match="before the record"):
        two_tone((t[100:], v[100:]), 0.0, WINDOW)


# record errors

def test_non_uniform_step_raises(tmp_path):
    t, v = two_tone_signal(0.01, 0.03)
    t = t.copy()
    t[5000:] += 0.5 * STEP
    path = tmp_path / "raw.txt"
    write_wrdata(path, t, v)
    with pytest.raises(ValueError, match="not uniform"):
        read_wrdata(path)
    with pytest.raises(ValueError, match="not uniform"):
        two_tone((t, v), START, WINDOW)


def test_missing_file_raises(tmp_path):
    with pytest.raises(ValueError, match="not found"):
        read_wrdata(tmp_path / "absent.txt")
    with pytest.raises(ValueError, match="not found"):
        two_tone(tmp_path / "absent.txt", START, WINDOW)


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("\n\n", "empty"),
    (" 0.0 1.0\n 1e-11 abc\n", "non-numeric"),
    (" 0.0 1.0\n 1e-11 2.0 3.0\n", "columns"),
    (" 0.0 1.0 0.0\n 1e-11 2.0 1e-11\n", "time and value pairs"),
    (" 0.0 1.0 0.0 2.0\n 1e-11 2.0 2e-11 3.0\n", "time column"),
    (" 0.0 1.0\n 1e-11 nan\n", "nan"),
    (" 0.0 1.0\n", "two time points"),
])
def test_garbled_file_raises(tmp_path, text, message):
    path = tmp_path / "garbled.txt"
    path.write_text(text)
    with pytest.raises(ValueError, match=message):
        read_wrdata(path)


def test_file_with_two_vectors_needs_a_choice(tmp_path):
    t, v = two_tone_signal(0.01, 0.03)
    path = tmp_path / "pair.txt"
    write_wrdata(path, t, v, -v)
    with pytest.raises(ValueError, match="2 vectors"):
        two_tone(path, START, WINDOW)
