# Touchstone views

import json
from pathlib import Path

import pytest

from benches import views
from measure import stability

CASES = Path(__file__).parent / "cases"
GOOD = "1.0e8 0 0 0.5 0 0.5 0 0 0\n1.9e9 0 0 0.5 0 0.5 0 0 0\n"
FACTS = {"corner": "ss_hot", "process": "ss", "vddpa_v": 3.0, "vdd18_v": 1.71, "temp_c": 85,
         "res": "high", "cap": "high"}


def test_reads_a_two_port():
    print("checking that the 6 dB attenuator reads as five ascending rows")
    rows = views.read_touchstone(CASES / "attenuator_6db.s2p")
    assert [frequency for frequency, _ in rows] == [1e8, 1e9, 1.9e9, 3e9, 6e9]
    assert rows[2][1] == ["0.0", "0.0", "0.5", "0.0", "0.5", "0.0", "0.0", "0.0"]


def test_scales_the_frequency_unit(tmp_path):
    print("checking that a GHz option line scales the frequencies")
    path = tmp_path / "ghz.s2p"
    path.write_text("# GHz S RI R 50\n1.9 0 0 0.5 0 0.5 0 0 0\n")
    assert views.read_touchstone(path)[0][0] == pytest.approx(1.9e9)


@pytest.mark.parametrize("text, message", [
    ("", "no option line"),
    ("# Hz S RI R 50\n", "no data"),
    ("# Hz S MA R 50\n" + GOOD, "option line"),
    ("# Hz Y RI R 50\n" + GOOD, "option line"),
    ("# Hz S RI R 75\n" + GOOD, "reference impedance"),
    ("# Hz S RI R 50\n# Hz S RI R 50\n" + GOOD, "out of place"),
    (GOOD + "# Hz S RI R 50\n", "before the option line"),
    ("# Hz S RI R 50\n1.9e9 0 0 0.5 0 0.5 0 0 0\n1.0e8 0 0 0.5 0 0.5 0 0 0\n", "does not ascend"),
    ("# Hz S RI R 50\n1.9e9 0 0 0.5 0 0.5 0 0 0\n1.9e9 0 0 0.5 0 0.5 0 0 0\n", "does not ascend"),
    ("# Hz S RI R 50\n1.9e9 0 0 0.5 0 0.5 0 0\n", "8 numbers"),
    ("# Hz S RI R 50\n1.9e9 0 0 0.5 0 0.5 0 0 nan\n", "non-finite"),
    ("# Hz S RI R 50\n1.9e9 0 0 0.5 0 0.5 0 0 zero\n", "could not convert"),
])
def test_rejects_what_is_not_touchstone(tmp_path, text, message):
    print(f"checking that a file with '{message}' raises")
    path = tmp_path / "bad.s2p"
    path.write_text(text)
    with pytest.raises(views.ViewError, match=message):
        views.read_touchstone(path)


def test_rejects_missing_and_garbled_files(tmp_path):
    print("checking that a missing or garbled file raises")
    with pytest.raises(views.ViewError, match="no Touchstone file"):
        views.read_touchstone(tmp_path / "missing.s2p")
    with pytest.raises(views.ViewError, match="garbled.s2p:4: 5 numbers"):
        views.read_touchstone(CASES / "garbled.s2p")


def test_copy_keeps_the_data_and_names_the_corner(tmp_path):
    print("checking that a copied view holds its header and the same S-parameters")
    target = tmp_path / "view.s2p"
    views.write_s2p(CASES / "attenuator_6db.s2p", target, FACTS, "backoff", 15, "abc1234-dirty")
    text = target.read_text().splitlines()
    header = [line for line in text if line.startswith("!")]
    assert "! corner ss_hot: process ss, VDDPA 3 V, VDD18 1.71 V, 85 C, resistors high, capacitors high" in header
    assert "! code 15: BIAS[3:0] = 1111" in header
    assert "! commit abc1234-dirty" in header
    assert [line for line in text if not line.startswith("!")][0] == views.OPTION
    network = stability.read_two_port(target)
    assert abs(network.s[:, 1, 0]) == pytest.approx([0.5] * 5)
    assert abs(network.s[:, 0, 0]) == pytest.approx([0.0] * 5)


def test_parameters_carry_the_header(tmp_path):
    print("checking that a fit's parameters are copied with the corner's facts, and that a bad fit raises")
    source = tmp_path / "params.json"
    target = tmp_path / "view.json"
    record = {"corner": "ss_hot", "vdd": 3.0, "vdd18": 1.71, "parameters": {"f0": 1.84e9, "qb": 3.5}}
    source.write_text(json.dumps(record))
    assert views.write_params(source, target, FACTS, "abc1234") == 2
    view = json.loads(target.read_text())
    assert view["parameters"] == record["parameters"]
    assert view["header"]["temp_c"] == 85 and view["header"]["commit"] == "abc1234"

    with pytest.raises(views.ViewError, match="fit failed"):
        views.write_params(tmp_path / "missing.json", target, FACTS, "abc1234")
    for change, message in (({"corner": "tt"}, "holds corner tt"), ({"vdd": 3.3}, "fitted at 3.3 V"),
                            ({"parameters": {}}, "no parameters"), ({"parameters": {"qb": None}}, "qb is None")):
        source.write_text(json.dumps({**record, **change}))
        with pytest.raises(views.ViewError, match=message):
            views.write_params(source, target, FACTS, "abc1234")
