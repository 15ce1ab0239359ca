# Settling of RF records

import math

import numpy as np
import pytest

from measure import MeasurementError, settling
from waveforms import random_times

F0 = 1.9e9
PERIOD = 1 / F0
SPAN = settling.WINDOW_CYCLES * PERIOD
TAU = 25e-9


def window_mean_of_decay(t_from, t_to, tau):
    """Mean of exp(-t / tau) from t_from to t_to."""
    return tau / (t_to - t_from) * (math.exp(-t_from / tau) - math.exp(-t_to / tau))


# Exponential fit

def test_to_come_of_known_series():
    print("checking the extrapolation on halving, alternating and flat series")
    assert settling.to_come(0.0, 0.5, 0.75) == pytest.approx(0.25)
    assert settling.to_come(2.0, 1.0, 0.5) == pytest.approx(-0.5)
    assert settling.to_come(1.0, 1.8, 2.12) == pytest.approx(0.32 * 0.4 / 0.6)
    assert settling.to_come(1.0, 2.0, 1.5) == pytest.approx(-0.5)
    assert settling.to_come(1.0, 1.0, 1.0) == 0.0


@pytest.mark.parametrize("series", [(1.0, 2.0, 3.0), (1.0, 1.1, 1.3), (1.0, 1.0, 1.2), (3.0, 2.0, 0.5)])
def test_to_come_rejects_a_series_that_does_not_converge(series):
    print(f"checking that {series} raises instead of giving a change to come")
    with pytest.raises(MeasurementError, match="does not converge"):
        settling.to_come(*series)


def test_to_come_under_the_floor():
    print("checking that differences under the floor give the slowest approach, and raise without it")
    gain = settling.SLOWEST_RATIO / (1 - settling.SLOWEST_RATIO)
    assert gain == pytest.approx(18.5, abs=0.1)
    assert settling.to_come(1.0, 1.0002, 1.0005, floor=1e-3) == pytest.approx(3e-4 * gain)
    assert settling.to_come(1.0, 0.9998, 0.9995, floor=1e-3) == pytest.approx(-3e-4 * gain)
    with pytest.raises(MeasurementError, match="does not converge"):
        settling.to_come(1.0, 1.0002, 1.0005)
    with pytest.raises(MeasurementError, match="does not converge"):
        settling.to_come(1.0, 1.002, 1.005, floor=1e-3)
    assert settling.POWER_FLOOR_DB * gain == pytest.approx(settling.POWER_LIMIT_DB)
    assert settling.CURRENT_FLOOR_PCT * gain == pytest.approx(settling.CURRENT_LIMIT_PCT)


def test_windows_are_ten_whole_cycles_at_the_end():
    print("checking three windows of exactly 10 cycles that end at the record's end")
    t = np.linspace(0, 40e-9, 20001)
    spans = settling.windows(t, F0)
    assert len(spans) == 3
    assert spans[-1][1] == pytest.approx(40e-9, abs=1e-18)
    for start, stop in spans:
        assert stop - start == pytest.approx(SPAN, rel=1e-12)
    assert spans[1][0] == pytest.approx(spans[0][1], abs=1e-18)
    assert spans[2][0] == pytest.approx(spans[1][1], abs=1e-18)
    assert settling.windows(t, F0, t_end=40e-9 * (1 + 1e-15))[-1][1] == t[-1]
    with pytest.raises(MeasurementError, match="after the record"):
        settling.windows(t, F0, t_end=41e-9)


# Output power

@pytest.mark.parametrize("direction", [1, -1], ids=["rising", "falling"])
def test_power_to_come_of_exponential_amplitude(direction):
    print(f"checking the change to come of a {'rising' if direction == 1 else 'falling'} amplitude (tau 25 ns)")
    final, share, duration = 0.8, 0.4 * direction, 100e-9
    t = random_times(duration, 400, seed=11 + direction)
    amplitude = final * (1 - share * np.exp(-t / TAU))
    x = amplitude * np.cos(2 * np.pi * F0 * t + 0.7) + 0.05
    last = final * (1 - share * window_mean_of_decay(duration - SPAN, duration, TAU))
    expected = 20 * math.log10(final / last)
    assert abs(expected) > 0.05
    result = settling.amplitude_to_come_db(t, x, F0)
    assert math.copysign(1, result) == direction
    assert result == pytest.approx(expected, rel=0.02)


def test_power_to_come_at_a_level_inside_the_record():
    print("checking the change to come at the end of one level of a staircase")
    level_start, level_end = 30e-9, 90e-9
    t = random_times(120e-9, 400, seed=13)
    later = np.clip(t - level_start, 0, None)
    amplitude = np.where(t < level_start, 0.3, 1.0 - 0.5 * np.exp(-later / TAU))
    amplitude = np.where(t > level_end + 1e-9, 2.0, amplitude)
    x = amplitude * np.cos(2 * np.pi * F0 * t)
    decay = window_mean_of_decay(level_end - level_start - SPAN, level_end - level_start, TAU)
    expected = -20 * math.log10(1 - 0.5 * decay)
    result = settling.amplitude_to_come_db(t, x, F0, t_end=level_end, t_begin=level_start)
    assert result == pytest.approx(expected, rel=0.02)
    with pytest.raises(MeasurementError, match="windows of 10 cycles"):
        settling.amplitude_to_come_db(t, x, F0, t_end=level_start + 2.5 * SPAN, t_begin=level_start)


# Supply current

@pytest.mark.parametrize("direction", [1, -1], ids=["rising", "falling"])
def test_current_to_come_of_exponential_mean(direction):
    print(f"checking the change to come of a {'rising' if direction == 1 else 'falling'} mean current")
    final, share, duration = 0.05, 0.3 * direction, 90e-9
    t = random_times(duration, 400, seed=21 + direction)
    phase = 2 * np.pi * F0 * t
    current = final * (1 - share * np.exp(-t / TAU)) * (1 + 0.5 * np.cos(phase) + 0.2 * np.cos(2 * phase + 1.0))
    last = final * (1 - share * window_mean_of_decay(duration - SPAN, duration, TAU))
    expected = 100 * (final - last) / final
    assert abs(expected) > 0.5
    result = settling.mean_to_come_pct(t, current, F0)
    assert math.copysign(1, result) == direction
    assert result == pytest.approx(expected, rel=0.02)


def test_settled_record_reads_small_change():
    print("checking that a record 8 time constants long reads under the settled limits")
    duration = 200e-9
    t = random_times(duration, 100, seed=31)
    decay = np.exp(-t / TAU)
    x = (1 - 0.5 * decay) * np.cos(2 * np.pi * F0 * t)
    current = 0.05 * (1 + 0.2 * decay)
    assert abs(settling.amplitude_to_come_db(t, x, F0)) < settling.POWER_LIMIT_DB
    assert abs(settling.mean_to_come_pct(t, current, F0)) < settling.CURRENT_LIMIT_PCT


def test_flat_record_with_a_slight_wobble_reads_settled():
    print("checking that a record flat to 1e-4 with an accelerating wobble reads settled, not failed")
    duration = 60e-9
    t = np.linspace(0, duration, int(duration / PERIOD * 64) + 1)
    wobble = 1e-4 * (t / duration) ** 4
    x = (1 + wobble) * np.cos(2 * np.pi * F0 * t)
    current = 0.05 * (1 + wobble)
    power = settling.amplitude_to_come_db(t, x, F0)
    assert 0 < power < settling.POWER_LIMIT_DB
    assert 0 < settling.mean_to_come_pct(t, current, F0) < settling.CURRENT_LIMIT_PCT
    with pytest.raises(MeasurementError, match="does not converge"):
        settling.amplitude_to_come_db(t, x, F0, floor_db=0)


# Records that cannot be judged

def test_short_record_fails():
    print("checking that a record shorter than three windows raises")
    t = random_times(2.9 * SPAN, 100, seed=41)
    x = np.cos(2 * np.pi * F0 * t)
    with pytest.raises(MeasurementError, match="windows of 10 cycles"):
        settling.amplitude_to_come_db(t, x, F0)
    with pytest.raises(MeasurementError, match="windows of 10 cycles"):
        settling.mean_to_come_pct(t, 0.05 + 0 * t, F0)


def test_growing_record_fails():
    print("checking that an amplitude that keeps growing raises")
    t = random_times(60e-9, 100, seed=42)
    x = np.exp(t / 40e-9) * np.cos(2 * np.pi * F0 * t)
    with pytest.raises(MeasurementError, match="does not converge"):
        settling.amplitude_to_come_db(t, x, F0)


def test_missing_or_garbled_waveform_fails():
    print("checking that an empty, non-finite or silent waveform raises")
    t = random_times(40e-9, 100, seed=43)
    with pytest.raises(MeasurementError, match="empty"):
        settling.amplitude_to_come_db([], [], F0)
    x = np.cos(2 * np.pi * F0 * t)
    x[len(x) // 2] = np.nan
    with pytest.raises(MeasurementError, match="not finite"):
        settling.amplitude_to_come_db(t, x, F0)
    with pytest.raises(MeasurementError, match="zero"):
        settling.amplitude_to_come_db(t, 0 * t, F0)
    with pytest.raises(MeasurementError, match="zero"):
        settling.mean_to_come_pct(t, 0 * t, F0)
