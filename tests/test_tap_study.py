import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def load_study():
    spec = importlib.util.spec_from_file_location("tap_study", ROOT / "studies" / "tap" / "run.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


study = load_study()
P_IN = [float(step) for step in range(-4, 4)]


def staircases(low_first):
    """Two rail levels: the lower one starts 0.2 dB down and compresses later, the upper one the other way."""
    low = (P_IN, [15.8, 15.8, 15.8, 15.7, 15.4, 15.0, 14.5, 14.0])
    high = (P_IN, [16.0, 16.0, 15.9, 15.6, 15.1, 14.6, 14.0, 13.4])
    return {-0.1: low, 0.0: high} if low_first else {0.0: high, -0.1: low}


def test_one_db_output_between_steps():
    # 1 dB under 16.0 is 15.0, crossed halfway from the 0 to the 1 dBm step
    assert study.one_db_output(P_IN, [16.0, 16.0, 15.9, 15.6, 15.4, 15.2, 14.8, 14.0], 16.0) == pytest.approx(1.5 + 15.0)


def test_one_db_output_never_compressed():
    assert study.one_db_output(P_IN, [16.0] * len(P_IN), 16.0) is None


@pytest.mark.parametrize("low_first", [True, False])
def test_rising_law_from_the_lower_rest(low_first):
    found = staircases(low_first)

    # from the low rest the best gain falls to 14.8 dB, 1 dB under the low level's own, at 1.4 dBm
    assert study.rising_law(found, -0.1) == pytest.approx(1.4 + 14.8)
    # from the upper rest the law cannot fall, so the upper level alone reaches 15.0 dB at 0.2 dBm
    assert study.rising_law(found, 0.0) == pytest.approx(0.2 + 15.0)


def test_law_rows_gain_over_the_fixed_tap():
    rows = {(row["offset"], row["figure"]): float(row["value"]) for row in study.law_rows(staircases(True), "tt")}
    assert rows[("-0.10", "rising_gain_db")] == pytest.approx(16.2 - 15.2, abs=1e-9)
    assert rows[("+0.00", "rising_gain_db")] == pytest.approx(0.0, abs=1e-9)


def test_rising_law_needs_one_staircase():
    found = staircases(True)
    found[0.0] = ([step + 1 for step in P_IN], found[0.0][1])
    with pytest.raises(ValueError, match="do not share"):
        study.rising_law(found, -0.1)


def test_staircase_read(tmp_path):
    log = tmp_path / "post.log"
    log.write_text("step_00: pin -16.0 dBm, pout -0.1 dBm, gain 15.9 dB, pdc 190.0 mW\n"
                   "step_01: pin -15.0 dBm, pout 0.9 dBm, gain 15.9 dB, pdc 190.1 mW\n"
                   "step_02: pin -14.0 dBm, pout 1.8 dBm, gain 15.8 dB, pdc 190.2 mW\nop1db_dbm = 17.0\n")
    assert study.staircase(log) == ([-16.0, -15.0, -14.0], [15.9, 15.9, 15.8])


def test_staircase_garbled(tmp_path):
    log = tmp_path / "post.log"
    log.write_text("step_00: pin x dBm\nop1db_dbm = 17.0\n")
    with pytest.raises(ValueError, match="0 staircase steps"):
        study.staircase(log)


def test_main_refuses_other_arguments():
    with pytest.raises(SystemExit, match="usage"):
        study.main(["--all"])
