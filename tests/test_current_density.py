# Current density of the drawn strips

import json

import pytest

from layout import current_density, draw

LEF = """LAYER li1
  TYPE ROUTING ;
END li1

LAYER mcon
  TYPE CUT ;
  DCCURRENTDENSITY AVERAGE 0.36 ; # mA per via
END mcon

LAYER met1
  TYPE ROUTING ;
  DCCURRENTDENSITY AVERAGE 2.8 ; # mA/um
  ACCURRENTDENSITY RMS 6.1 ; # mA/um
END met1

LAYER via
  TYPE CUT ;
  DCCURRENTDENSITY AVERAGE 0.29 ;
END via

LAYER met3
  TYPE ROUTING ;
  DCCURRENTDENSITY AVERAGE 6.8 ;
  ACCURRENTDENSITY RMS 14.9 ;
END met3
"""


@pytest.fixture
def figures(tmp_path):
    path = tmp_path / "nokit.tlef"
    path.write_text(LEF)
    return current_density.lef_figures(str(path))


def test_figures_read_per_layer(figures, tmp_path):
    print("checking the LEF's figures per layer, and a LEF without them")
    assert figures["met1"] == {"average": 2.8, "rms": 6.1}
    assert figures["via"] == {"average": 0.29}
    assert "li1" not in figures
    bare = tmp_path / "bare.tlef"
    bare.write_text("LAYER met1\n  TYPE ROUTING ;\nEND met1\n")
    with pytest.raises(SystemExit):
        current_density.lef_figures(str(bare))
    with pytest.raises(SystemExit):
        current_density.lef_figures(str(tmp_path / "missing.tlef"))


def test_ratios_of_strips_and_cuts(figures):
    print("checking parallel metals, cut arrays and an unrated li strip")
    currents = {"stage": 10.0}
    strip = {"current": "stage", "share": 0.5, "metals": [["met1", 1.0], ["met3", 1.0]], "cuts": []}
    average, by_average, by_rms = current_density.ratios(strip, figures, currents)
    assert average == pytest.approx(5.0)
    assert by_average == pytest.approx(5.0 / (2.8 + 6.8))
    assert by_rms == pytest.approx(5.0 * current_density.RMS_OVER_AVERAGE / (6.1 + 14.9))
    cuts = {"current": "stage", "share": 0.1, "metals": [], "cuts": [["via", 4]]}
    assert current_density.ratios(cuts, figures, currents)[1] == pytest.approx(1.0 / (4 * 0.29))
    local = {"current": "stage", "share": 0.1, "metals": [["li", 0.17]], "cuts": []}
    assert current_density.ratios(local, figures, currents)[1:] == (None, None)
    with pytest.raises(SystemExit):
        current_density.ratios(dict(strip, current="driver"), figures, currents)
    with pytest.raises(SystemExit):
        current_density.ratios(dict(cuts, cuts=[["via", 0]]), figures, currents)


def test_report_names_the_worst_strip(figures, tmp_path, monkeypatch, capsys):
    print("checking that the report picks the worst strip in either order")
    monkeypatch.setattr(current_density, "ROOT", str(tmp_path))
    folder = tmp_path / "build" / "gds"
    folder.mkdir(parents=True)
    low = {"current": "stage", "share": 0.01, "metals": [["met1", 1.0]], "cuts": []}
    high = {"current": "stage", "share": 0.2, "metals": [["met1", 1.0]], "cuts": []}
    for order in ((("low", low), ("high", high)), (("high", high), ("low", low))):
        (folder / "blk.rated.json").write_text(json.dumps(dict(order)))
        worst = current_density.report("blk", figures)
        assert worst == pytest.approx(60.4 * 0.2 / 2.8)
        assert "worst average 431% (high)" in capsys.readouterr().out
    with pytest.raises(SystemExit):
        current_density.report("other", figures)


def test_crowding_of_a_strip():
    print("checking the share of a strip's current along its met1 and its li")
    # strap over the upper half of a fully contacted finger: half the current crosses the middle
    metal, local = draw.crowding((0.0, 10.0), (0.0, 10.0), (5.0, 10.0))
    assert metal == pytest.approx(0.5, abs=0.01)
    assert local == 0.0
    # met1 only over the upper half, strap over it: li brings the lower half up
    metal, local = draw.crowding((0.0, 10.0), (5.0, 10.0), (5.0, 10.0))
    assert local == pytest.approx(0.5)
    assert metal == pytest.approx(0.5, abs=0.01)
    with pytest.raises(ValueError):
        draw.crowding((0.0, 10.0), (0.0, 10.0), (11.0, 12.0))
