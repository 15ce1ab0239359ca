# Band gain extremes

import math

import numpy as np
import pytest
import skrf

from measure import MeasurementError, stability


def two_port(s21, f):
    s = np.zeros((len(f), 2, 2), dtype=complex)
    s[:, 1, 0] = s21
    s[:, 0, 1] = 0.01
    return skrf.Network(frequency=skrf.Frequency.from_f(f, unit="hz"), s=s, z0=50)


@pytest.mark.parametrize("order", ["rising", "falling"])
def test_greatest_and_least_gain_in_both_orders(order):
    print(f"checking the band's gain extremes on a {order} S21")
    f = [1.8e9, 1.9e9, 2.0e9, 2.1e9]
    s21 = np.array([3.0, 5.0, 8.0, 20.0])
    if order == "falling":
        s21 = s21[::-1]
    network = two_port(s21, f)

    # Only the points inside 1.85 to 2.05 GHz count
    greatest = stability.greatest_s21_db(network, 1.85e9, 2.05e9)
    least = stability.least_s21_db(network, 1.85e9, 2.05e9)
    assert greatest.value == pytest.approx(20 * math.log10(8.0))
    assert least.value == pytest.approx(20 * math.log10(5.0))
    assert greatest.frequency_hz == (2.0e9 if order == "rising" else 1.9e9)
    assert least.frequency_hz == (1.9e9 if order == "rising" else 2.0e9)


def test_gain_rejects_a_band_outside_the_data():
    print("checking that a band beyond the data fails")
    network = two_port(np.array([2.0, 2.0]), [1e9, 2e9])
    with pytest.raises(MeasurementError, match="does not span"):
        stability.greatest_s21_db(network, 1.5e9, 2.5e9)
