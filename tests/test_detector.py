import math

import numpy as np
import pytest

from kowda.detector import LAW_EXPONENT, err_db, infer_dbm

V_ZERO = 0.35
STAIRCASE_DBM = [0.0, 2.0, 4.0, 6.0, 8.0, 10.0, 12.0, 14.0]


def detector(true_dbm, exponent, gain=0.2):
    """Readings of a detector that follows the law exactly, gain in V at 1 mW."""
    return V_ZERO + gain * (10 ** (np.asarray(true_dbm) / 10)) ** (1 / exponent)


def trim(exponent):
    return float(detector(10.0, exponent))


# the law

@pytest.mark.parametrize("exponent", [1.0, 2.0])
def test_law_at_trim_and_double_reading(exponent):
    v_trim = trim(exponent)
    double = V_ZERO + 2 * (v_trim - V_ZERO)
    assert infer_dbm(v_trim, V_ZERO, v_trim, exponent) == pytest.approx(10.0, abs=1e-9)
    assert infer_dbm(double, V_ZERO, v_trim, exponent) == pytest.approx(10 + exponent * 3.0103, abs=1e-3)


def test_linear_detector_doubles_reading_per_6_db():
    v_trim = trim(2.0)
    readings = detector([4.0, 10.0, 16.0], 2.0)
    assert (readings[2] - V_ZERO) / (v_trim - V_ZERO) == pytest.approx(2.0, abs=0.01)
    assert infer_dbm(readings, V_ZERO, v_trim, 2.0) == pytest.approx([4.0, 10.0, 16.0], abs=1e-9)


@pytest.mark.parametrize("exponent", [1.0, 2.0])
def test_exact_detector_gives_zero_error(exponent):
    error, _ = err_db(STAIRCASE_DBM, detector(STAIRCASE_DBM, exponent), V_ZERO, trim(exponent), exponent)
    assert error == pytest.approx(0.0, abs=1e-9)


def test_default_exponent_is_used():
    error, _ = err_db(STAIRCASE_DBM, detector(STAIRCASE_DBM, LAW_EXPONENT), V_ZERO, trim(LAW_EXPONENT))
    assert error == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("exponent", [1.0, 2.0])
def test_factor_in_reading_gives_expected_error(exponent):
    readings = detector(STAIRCASE_DBM, exponent)
    readings[1] = V_ZERO + 2 * (readings[1] - V_ZERO)

    error, at_dbm = err_db(STAIRCASE_DBM, readings, V_ZERO, trim(exponent), exponent)
    assert error == pytest.approx(10 * exponent * math.log10(2), abs=1e-6)
    assert at_dbm == 2.0


def test_wrong_exponent_gives_expected_error():
    # a square-law detector read as linear doubles every dB away from the trim
    error, at_dbm = err_db(STAIRCASE_DBM, detector(STAIRCASE_DBM, 1.0), V_ZERO, trim(1.0), 2.0)
    assert error == pytest.approx(10.0, abs=1e-6)
    assert at_dbm == 0.0


# worst pick, both orders

@pytest.mark.parametrize("low_factor, high_factor, expected_at", [(1.1, 1.3, 14.0), (1.3, 1.1, 0.0)])
def test_worst_step_both_orders(low_factor, high_factor, expected_at):
    readings = detector(STAIRCASE_DBM, 2.0)
    readings[0] = V_ZERO + low_factor * (readings[0] - V_ZERO)
    readings[-1] = V_ZERO + high_factor * (readings[-1] - V_ZERO)

    error, at_dbm = err_db(STAIRCASE_DBM, readings, V_ZERO, trim(2.0), 2.0)
    assert error == pytest.approx(20 * math.log10(1.3), abs=1e-6)
    assert at_dbm == expected_at


# errors

@pytest.mark.parametrize("reading", [V_ZERO, V_ZERO - 0.01])
def test_reading_at_or_below_zero_raises(reading):
    with pytest.raises(ValueError, match="at or below the RF-off zero"):
        infer_dbm(reading, V_ZERO, trim(2.0))
    with pytest.raises(ValueError, match="at or below the RF-off zero"):
        err_db([0.0, 14.0], [reading, float(detector(14.0, 2.0))], V_ZERO, trim(2.0))


def test_trim_at_zero_raises():
    with pytest.raises(ValueError, match="not above the RF-off zero"):
        infer_dbm(0.5, V_ZERO, V_ZERO)


def test_length_mismatch_raises():
    with pytest.raises(ValueError, match="3 true powers against 2 readings"):
        err_db([0.0, 10.0, 14.0], [0.4, 0.5], V_ZERO, trim(2.0))

