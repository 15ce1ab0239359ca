# Fit of the amplifier model

import json
import math
import re
from pathlib import Path

import numpy as np
import pytest

from model import fit

ROOT = Path(__file__).resolve().parents[1]


def test_small_drive_is_linear():
    print("checking the saturation law's fundamental and power at small drive")
    amplitude = 1e-4
    assert fit.rapp_fundamental(amplitude, 4.0, 2.0, 1.5)[0] == pytest.approx(4.0 * amplitude, rel=1e-6)
    assert fit.rapp_power(amplitude, 4.0, 2.0, 1.5)[0] == pytest.approx((4.0 * amplitude) ** 2 / 2 / 50, rel=1e-6)


def test_hard_limit_gives_square_wave_fundamental():
    print("checking that a hard limit gives the square wave's fundamental and power")
    vsat = 1.5
    assert fit.rapp_fundamental(100.0, 4.0, vsat, 20.0)[0] == pytest.approx(4 / math.pi * vsat, rel=0.01)
    assert fit.rapp_power(100.0, 4.0, vsat, 20.0)[0] == pytest.approx(vsat**2 / 50, rel=0.01)


@pytest.mark.parametrize("order", ["rising", "falling"])
def test_compression_fit_recovers_its_law(order):
    print(f"fitting a known saturation law from {order} drive levels")
    amplitude = np.array([0.05, 0.2, 0.5, 0.8, 1.3, 1.6])
    if order == "falling":
        amplitude = amplitude[::-1]
    v_out = fit.rapp_fundamental(amplitude, 4.7, 2.3, 2.0)
    law, worst = fit.fit_compression(amplitude, v_out)
    assert law["g"] == pytest.approx(4.7, rel=1e-3)
    assert law["vsat"] == pytest.approx(2.3, rel=1e-3)
    assert law["p"] == pytest.approx(2.0, rel=1e-2)
    assert worst < 1e-3


def test_compression_fit_needs_a_spare_level():
    print("checking that three levels are refused")
    with pytest.raises(fit.FitError):
        fit.fit_compression([0.1, 0.5, 1.0], [0.4, 1.8, 2.2])


def test_band_fit_recovers_centre_and_quality():
    print("fitting a known resonator in two modes of unequal gain")
    frequency = np.linspace(1.8e9, 2.0e9, 41)
    responses = {
        "full": (frequency, 4.8 * fit.resonator(frequency, 1.85e9, 3.2)),
        "back": (frequency, 1.4 * fit.resonator(frequency, 1.85e9, 3.2)),
    }
    band, worst = fit.fit_band(responses)
    assert band["f0"] == pytest.approx(1.85e9, rel=1e-4)
    assert band["qb"] == pytest.approx(3.2, rel=1e-3)
    assert worst < 1e-3


def test_resonator_is_unity_at_centre_and_falls_off_it():
    print("checking the resonator's centre and skirts")
    assert abs(fit.resonator(1.9e9, 1.9e9, 3.0)) == pytest.approx(1.0)
    assert abs(fit.resonator(2.1e9, 1.9e9, 3.0)) < abs(fit.resonator(2.0e9, 1.9e9, 3.0)) < 1.0
    assert abs(fit.resonator(1.7e9, 1.9e9, 3.0)) < abs(fit.resonator(1.8e9, 1.9e9, 3.0)) < 1.0


def test_detector_fit_recovers_its_law():
    print("fitting a known detector law")
    power = np.array([2e-4, 2e-3, 2e-2, 5e-2, 8e-2, 9e-3])
    reading = fit.detector_law(power, 0.01, 2.4, 1.4e-3, 0.42)
    law, worst = fit.fit_detector(power, reading, 0.01)
    assert law["kdet"] == pytest.approx(2.4, rel=1e-3)
    assert law["pknee"] == pytest.approx(1.4e-3, rel=1e-2)
    assert law["qdet"] == pytest.approx(0.42, rel=1e-3)
    assert worst < 1e-3


def test_detector_fit_refuses_a_reading_below_idle():
    print("checking that a reading under the idle level is refused")
    with pytest.raises(fit.FitError):
        fit.fit_detector([1e-3, 1e-2, 3e-2, 5e-2], [0.2, 0.3, 0.005, 0.5], 0.01)


def test_lag_of_an_exponential_approach():
    print("checking the lag of known rising and falling approaches")
    window = 5e-9
    for sign in (1.0, -1.0):
        means = [0.3 + sign * 0.2 * (1 - math.exp(-k * window / 7.5e-9)) for k in (1, 2, 3)]
        assert fit.lag(means, window) == pytest.approx(7.5e-9, rel=1e-9)


def test_lag_is_undecided_when_still_or_diverging():
    print("checking that a still or diverging reading gives no lag")
    assert fit.lag([0.5, 0.5001, 0.5002], 5e-9) is None
    assert fit.lag([0.1, 0.2, 0.4], 5e-9) is None
    assert fit.lag([0.1, 0.2, 0.1], 5e-9) is None


def test_model_defaults_are_the_typical_fit():
    print("comparing the Verilog-A defaults with the typical parameters")
    source = (ROOT / "model" / "bpa_pa.va").read_text()
    defaults = {name: float(value) for name, value in
                re.findall(r"parameter\s+real\s+(\w+)\s*=\s*([-+0-9.eE]+)", source)}
    typical = json.loads((ROOT / "model" / "params_tt.json").read_text())["parameters"]
    for name, value in typical.items():
        assert name in defaults, f"{name} is not a parameter of bpa_pa"
        assert defaults[name] == pytest.approx(value, rel=1e-3, abs=1e-9), name
