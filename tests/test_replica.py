import pytest

from kowda import replica


def test_law_at_nominal():
    # 1 V across 11.2 kohm is 89.3 uA, times 640
    assert replica.array_current_ma(1.0) == pytest.approx(57.142857, rel=1e-6)


def test_law_is_linear():
    assert replica.array_current_ma(0.5) == pytest.approx(replica.array_current_ma(1.0) / 2)


def test_error_sign_both_ways():
    nominal = replica.array_current_ma(1.0)
    assert replica.error_pct(1.0, nominal / 1.1) == pytest.approx(10.0)
    assert replica.error_pct(1.0, nominal / 0.9) == pytest.approx(-10.0)


@pytest.mark.parametrize("rep_v", [0.0, -0.2])
def test_dead_replica_fails(rep_v):
    with pytest.raises(ValueError, match="no current"):
        replica.array_current_ma(rep_v)


def test_bad_measured_current_fails():
    with pytest.raises(ValueError, match="not positive"):
        replica.error_pct(1.0, 0.0)
