# Compiled model against its fitted law

import json
import math
import sys

import pytest

from measure import rf
from model import fit, spice

TYPICAL = json.loads((spice.ROOT / "model" / "params_tt.json").read_text())["parameters"]


def test_source_emf_for_available_power():
    print("checking the EMF of a 6 dBm source")
    assert spice.emf_peak(6.0) == pytest.approx(1.2619, rel=1e-4)
    assert spice.emf_peak(-14.0) == pytest.approx(0.1262, rel=1e-3)


def test_staircase_levels_and_ramps():
    print("checking a three-level staircase")
    points, ends = spice.staircase([-10, 0, 10], 30e-9)
    assert ends == pytest.approx([30e-9, 60e-9, 90e-9])
    assert [t for t, _ in points] == pytest.approx([0, 30e-9, 30.5e-9, 60e-9, 60.5e-9, 90e-9])
    assert points[2][1] == pytest.approx(spice.emf_peak(0))


def test_run_fails_on_exit_code(tmp_path):
    print("checking that a tool's non-zero exit fails")
    with pytest.raises(spice.ToolError):
        spice.run([sys.executable, "-c", "raise SystemExit(3)"], tmp_path, "tool.log")


def test_run_fails_on_error_line(tmp_path):
    print("checking that an error line fails a run that exits 0")
    with pytest.raises(spice.ToolError):
        spice.run([sys.executable, "-c", "print('Error: no such vector')"], tmp_path, "tool.log")


def test_run_fails_on_missing_or_stale_output(tmp_path):
    print("checking that an output left from an earlier run is not taken")
    (tmp_path / "out.dat").write_text("old")
    with pytest.raises(spice.ToolError):
        spice.run([sys.executable, "-c", "print('done')"], tmp_path, "tool.log", ["out.dat"])


@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    return spice.compile_model(tmp_path_factory.mktemp("model"))


@pytest.mark.parametrize("drive_dbm", [-20.0, 6.0])
def test_compiled_model_follows_its_law(osdi, tmp_path, drive_dbm):
    print(f"comparing the compiled model with its law at {drive_dbm:g} dBm in full mode")
    point = spice.model_point(tmp_path, osdi, {}, 3.3, 1.8, drive_dbm, spice.F_RF, True, "law")
    amplitude = spice.emf_peak(drive_dbm) * abs(fit.resonator(spice.F_RF, TYPICAL["f0"], TYPICAL["qb"]))
    law = (TYPICAL["g_full"], TYPICAL["vsat_full"], TYPICAL["p_full"])
    v_out = fit.rapp_fundamental(amplitude, *law)[0]

    # Compare gains, since sampling takes the same 0.01 dB from the measured input and output
    gain = rf.dbm(point["pout_w"]) - rf.dbm(point["pin_w"])
    assert gain == pytest.approx(rf.dbm(v_out**2 / 100) - drive_dbm, abs=0.02)

    # Check the supply law at the model's own power
    power = fit.rapp_power(amplitude, *law)[0]
    ipa = TYPICAL["iq_full"] + TYPICAL["a1_full"] * math.sqrt(power) + TYPICAL["a2_full"] * power
    assert point["ipa_a"] == pytest.approx(ipa, rel=2e-3)
    assert point["i18_a"] == pytest.approx(TYPICAL["i18_full"], rel=1e-3)


def test_compiled_model_back_off_gain(osdi, tmp_path):
    print("checking the small-signal gain of the compiled model in back-off")
    point = spice.model_point(tmp_path, osdi, {}, 3.3, 1.8, -20.0, spice.F_RF, False, "back")
    at_rf = abs(fit.resonator(spice.F_RF, TYPICAL["f0"], TYPICAL["qb"]))
    expected = 10 * math.log10(4 * (TYPICAL["g_back"] * at_rf) ** 2)
    assert rf.dbm(point["pout_w"]) - rf.dbm(point["pin_w"]) == pytest.approx(expected, abs=0.02)
