import pytest

from kowda import replica


def test_trim_known_answer():
    # 90 uA forced into the nominal 11.2 kohm string reads 1.008 V
    assert replica.sense_ohm(1.008, 90.0) == pytest.approx(11.2e3)


def test_law_at_nominal():
    # 1 V across 11.2 kohm is 89.3 uA, times 640
    assert replica.array_current_ma(1.0, 11.2e3) == pytest.approx(57.142857, rel=1e-6)


def test_trim_follows_the_string():
    # a string 20% high reads 20% more REP for the same current, and the trim takes it out
    nominal = replica.array_current_ma(1.0, replica.sense_ohm(1.008, 90.0))
    high = replica.array_current_ma(1.2, replica.sense_ohm(1.2 * 1.008, 90.0))
    assert high == pytest.approx(nominal)
    assert replica.array_current_ma(1.0, 13.44e3) == pytest.approx(nominal / 1.2)


def test_law_is_linear():
    assert replica.array_current_ma(0.5, 11.2e3) == pytest.approx(replica.array_current_ma(1.0, 11.2e3) / 2)


def test_error_sign_both_ways():
    nominal = replica.array_current_ma(1.0, 11.2e3)
    assert replica.error_pct(1.0, 11.2e3, nominal / 1.1) == pytest.approx(10.0)
    assert replica.error_pct(1.0, 11.2e3, nominal / 0.9) == pytest.approx(-10.0)


@pytest.mark.parametrize("rep_v", [0.0, -0.2])
def test_dead_replica_fails(rep_v):
    with pytest.raises(ValueError, match="no current"):
        replica.array_current_ma(rep_v, 11.2e3)


@pytest.mark.parametrize("trim_v", [0.0, -0.01])
def test_open_trim_fails(trim_v):
    with pytest.raises(ValueError, match="not selected"):
        replica.sense_ohm(trim_v, 90.0)


@pytest.mark.parametrize("trim_ua", [0.0, -90.0])
def test_bad_trim_current_fails(trim_ua):
    with pytest.raises(ValueError, match="trim current"):
        replica.sense_ohm(1.0, trim_ua)


def test_garbled_trim_fails():
    with pytest.raises(ValueError):
        replica.sense_ohm("1.0x", 90.0)


def test_bad_sense_fails():
    with pytest.raises(ValueError, match="sense string"):
        replica.array_current_ma(1.0, 0.0)


def test_bad_measured_current_fails():
    with pytest.raises(ValueError, match="not positive"):
        replica.error_pct(1.0, 11.2e3, 0.0)
