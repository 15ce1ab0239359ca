# Detector error over the judged range

from pathlib import Path

import numpy as np
import pytest

from measure import MeasurementError, detector

CASES = Path(__file__).parent / "cases"


@pytest.fixture
def law():
    return detector.load_law(CASES / "detector_law_test.json")


def readings(pout, error):
    """Readings that the test law (pout = 40 + 20 log10(reading)) turns into pout + error."""
    return 10 ** ((np.asarray(pout, dtype=float) + np.asarray(error, dtype=float) - 40) / 20)


# Full mode

def test_full_mode_judges_levels_and_interpolated_ends(law):
    print("checking the levels inside 7 to 17 dBm and the errors interpolated at both ends")
    pout = [5.0, 9.0, 13.0, 16.0, 17.5]
    error = [0.2, 0.6, -0.3, 0.1, 0.5]
    judged = detector.judge_full(pout, readings(pout, error), [-20, -15, -10, -5, 6], law)
    assert [p for p, _ in judged.points] == pytest.approx([7.0, 9.0, 13.0, 16.0, 17.0])
    assert [e for _, e in judged.points] == pytest.approx([0.4, 0.6, -0.3, 0.1, 0.1 + 0.4 / 1.5])
    assert judged.error_db == pytest.approx(0.6)
    assert (judged.low_dbm, judged.high_dbm) == (7.0, 17.0)


def test_full_mode_below_17_dbm_at_rated_drive(law):
    print("checking that a corner that tops out at 16 dBm with 6 dBm of drive is judged up to 16 dBm")
    pout = [4.0, 10.0, 14.0, 16.0]
    error = [-0.2, -0.4, 0.3, 0.9]
    judged = detector.judge_full(pout, readings(pout, error), [-20, -12, -4, 5.95], law)
    assert judged.high_dbm == pytest.approx(16.0)
    assert judged.points[0] == pytest.approx((7.0, -0.3))
    assert judged.points[-1] == pytest.approx((16.0, 0.9))
    assert judged.error_db == pytest.approx(0.9)


def test_full_mode_that_misses_7_dbm_fails(law):
    print("checking that a staircase whose lowest level gives 8 dBm fails")
    pout = [8.0, 12.0, 16.0, 17.5]
    with pytest.raises(MeasurementError, match="misses the range"):
        detector.judge_full(pout, readings(pout, [0, 0, 0, 0]), [-14, -10, -5, 6], law)


def test_full_mode_that_misses_17_dbm_below_rated_drive_fails(law):
    print("checking that a staircase which stops at 16 dBm with 0 dBm of drive fails")
    pout = [5.0, 10.0, 16.0]
    with pytest.raises(MeasurementError, match="neither 17 dBm nor the rated drive"):
        detector.judge_full(pout, readings(pout, [0, 0, 0]), [-20, -10, 0], law)


def test_output_that_does_not_rise_fails(law):
    print("checking that a level whose output falls below the one before fails")
    pout = [5.0, 12.0, 11.0, 17.5]
    with pytest.raises(MeasurementError, match="does not rise"):
        detector.judge_full(pout, readings(pout, [0, 0, 0, 0]), [-20, -10, 0, 6], law)


@pytest.mark.parametrize("low, high", [(-1.5, 0.8), (0.8, -1.5)], ids=["worst at 7 dBm", "worst at 17 dBm"])
def test_full_mode_picks_the_worst(law, low, high):
    print(f"checking that the worst of {low:+} dB at 7 dBm and {high:+} dB at 17 dBm is 1.5 dB")
    pout = [5.0, 9.0, 13.0, 17.0, 18.0]
    error = [low, low, 0.3, high, high]
    judged = detector.judge_full(pout, readings(pout, error), [-20, -16, -12, -8, 6], law)
    assert judged.error_db == pytest.approx(1.5)


# Back-off

def test_backoff_interpolates_at_7_dbm(law):
    print("checking the back-off error interpolated at 7 dBm between 5 and 9 dBm")
    pout = [5.0, 9.0]
    judged = detector.judge_backoff(pout, readings(pout, [-0.2, 1.0]), law)
    assert len(judged.points) == 1
    assert judged.points[0] == pytest.approx((7.0, 0.4))
    assert judged.error_db == pytest.approx(0.4)


def test_backoff_that_misses_7_dbm_fails(law):
    print("checking that back-off levels at 7.5 and 9 dBm fail")
    pout = [7.5, 9.0]
    with pytest.raises(MeasurementError, match="bracket 7 dBm"):
        detector.judge_backoff(pout, readings(pout, [0, 0]), law)


@pytest.mark.parametrize("full_error, backoff_error", [(1.2, -0.7), (0.7, -1.2)], ids=["full worse", "back-off worse"])
def test_worst_of_full_and_backoff(law, full_error, backoff_error):
    print(f"checking that the run's error is the worse of {full_error:+} dB (full) and {backoff_error:+} dB (back-off)")
    full_pout = [5.0, 9.0, 17.5]
    full = detector.judge_full(full_pout, readings(full_pout, [full_error] * 3), [-20, -15, 6], law)
    backoff_pout = [5.0, 9.0]
    backoff = detector.judge_backoff(backoff_pout, readings(backoff_pout, [backoff_error] * 2), law)
    assert detector.worst(full, backoff) == pytest.approx(1.2)
    assert detector.worst(backoff, full) == pytest.approx(1.2)
