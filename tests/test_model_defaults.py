# Model defaults against the typical fit

import json
import re

import pytest

from model import spice

DEFAULT = re.compile(r"^\s*parameter real (\w+) = ([0-9.eE+-]+)", re.MULTILINE)


def test_defaults_are_the_typical_fit():
    print("checking the defaults of bpa_pa.va against model/params_tt.json")
    defaults = {name: float(value) for name, value in DEFAULT.findall((spice.ROOT / "model" / "bpa_pa.va").read_text())}
    fitted = json.loads((spice.ROOT / "model" / "params_tt.json").read_text())["parameters"]
    missing = sorted(set(fitted) - set(defaults))
    assert not missing, f"bpa_pa.va has no default for {missing}"
    for name, value in fitted.items():
        assert defaults[name] == pytest.approx(value, rel=2e-4, abs=1e-9), f"{name}: {defaults[name]} against {value}"
