# LEF abstract writer

import klayout.db as db
import pytest

from layout import write_lef

TABLE = {"a": ("INPUT", "ANALOG"), "vss": ("INOUT", "GROUND")}


def block(root, ports="a vss", labels=(("a", 1.0), ("vss", 5.0)), pin_on_metal=True):
    (root / "cells").mkdir(exist_ok=True)
    (root / "cells" / "blk.sp").write_text(f"* blk\n.subckt blk {ports}\n.ends blk\n")

    # draw two met1 strips, a met2 strip over both and the pin labels
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("blk")
    met1, met2 = layout.layer(68, 20), layout.layer(69, 20)
    pin, text = layout.layer(68, 16), layout.layer(68, 5)
    cell.shapes(met1).insert(db.Box(-1000, -2000, 2000, 8000))
    cell.shapes(met1).insert(db.Box(4000, -2000, 6000, 8000))
    cell.shapes(met2).insert(db.Box(-1000, 9000, 6000, 10000))
    for name, x in labels:
        centre = int(x * 1000) if pin_on_metal else int(x * 1000) + 1500
        cell.shapes(pin).insert(db.Box(centre - 500, 0, centre + 500, 1000))
        for index in (pin, text):
            cell.shapes(index).insert(db.Text(name, db.Trans(centre, 500)))
    (root / "build" / "gds").mkdir(parents=True, exist_ok=True)
    layout.write(str(root / "build" / "gds" / "blk.gds"))


def test_pins_obstructions_and_size(tmp_path, monkeypatch):
    print("checking a two-pin block's abstract")
    monkeypatch.setitem(write_lef.PORTS, "blk", TABLE)
    block(tmp_path)
    write_lef.write_lef("blk", str(tmp_path))
    text = (tmp_path / "build" / "lef" / "blk.lef").read_text()
    assert "CLASS BLOCK ;" in text
    assert "ORIGIN 1.000 2.000 ;" in text
    assert "SIZE 7.000 BY 12.000 ;" in text
    assert "PIN a\n    DIRECTION INPUT ;\n    USE ANALOG ;" in text
    assert "PIN vss\n    DIRECTION INOUT ;\n    USE GROUND ;" in text
    assert "LAYER met1 ;\n        RECT -1.000 -2.000 2.000 8.000 ;" in text
    assert "LAYER met1 ;\n        RECT 4.000 -2.000 6.000 8.000 ;" in text

    # the met2 strip carries no label, so it is an obstruction
    obstruction = text.split("  OBS\n")[1]
    assert "LAYER met2 ;\n      RECT -1.000 9.000 6.000 10.000 ;" in obstruction
    assert "met1" not in obstruction
    assert text.endswith("END blk\n\nEND LIBRARY\n")


def test_port_without_entry_fails(tmp_path, monkeypatch):
    print("checking that a port with no direction and use stops the writer")
    monkeypatch.setitem(write_lef.PORTS, "blk", {"a": TABLE["a"]})
    block(tmp_path)
    with pytest.raises(SystemExit, match="vss have no direction"):
        write_lef.write_lef("blk", str(tmp_path))
    assert not (tmp_path / "build" / "lef" / "blk.lef").exists()


def test_port_without_label_fails(tmp_path, monkeypatch):
    print("checking that an unlabelled port stops the writer")
    monkeypatch.setitem(write_lef.PORTS, "blk", TABLE)
    block(tmp_path, labels=(("a", 1.0),))
    with pytest.raises(SystemExit, match="vss has no labelled shape"):
        write_lef.write_lef("blk", str(tmp_path))


def test_label_of_no_port_fails(tmp_path, monkeypatch):
    print("checking that a label the schematic lacks stops the writer")
    monkeypatch.setitem(write_lef.PORTS, "blk", {"a": TABLE["a"]})
    block(tmp_path, ports="a")
    with pytest.raises(SystemExit, match="label vss on met1 is no port"):
        write_lef.write_lef("blk", str(tmp_path))


def test_pin_off_metal_fails(tmp_path, monkeypatch):
    print("checking that a pin shape beside its metal stops the writer")
    monkeypatch.setitem(write_lef.PORTS, "blk", TABLE)
    block(tmp_path, pin_on_metal=False)
    with pytest.raises(SystemExit, match="not wholly on drawn metal"):
        write_lef.write_lef("blk", str(tmp_path))


def test_two_pins_on_one_piece_fail(tmp_path, monkeypatch):
    print("checking that two ports on one piece of metal stop the writer")
    monkeypatch.setitem(write_lef.PORTS, "blk", TABLE)
    block(tmp_path, labels=(("a", 1.0), ("vss", 0.5)))
    with pytest.raises(SystemExit, match="share metal on met1"):
        write_lef.write_lef("blk", str(tmp_path))
