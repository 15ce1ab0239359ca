# MIM plate correction of the finger merge

import pytest

from layout import merge_fingers

OVERLAP = 84.03e-18

LINES = [
    ".subckt blk a b c vss\n",
    "X1 a b sky130_fd_pr__cap_mim_m3_1 l=10 w=10\n",
    "X2 b a sky130_fd_pr__cap_mim_m3_1 l=20 w=10\n",
    "X3 c vss sky130_fd_pr__cap_mim_m3_1 l=30 w=30\n",
    "X4 a vss sky130_fd_pr__cap_mim_m3_1 l=5 w=5\n",
    "Cw0 b a 3e-14\n",
    "Cw1 c vss 5e-14\n",
    "Cw2 a c 1e-15\n",
    ".ends blk\n",
]


def test_plates_taken_off_their_own_coupling():
    print("checking that each MIM pair loses its plates' overlap and nothing else moves")
    out, notes = merge_fingers.mim_plates(LINES, OVERLAP)
    values = {tuple(line.split()[1:3]): float(line.split()[3]) for line in out if line.startswith("Cw")}
    # both orientations of the a-b pair add up: 300 um2
    assert values[("b", "a")] == pytest.approx(3e-14 - 300 * OVERLAP)
    # 900 um2 is more than the 50 fF extracted, so it stops at zero
    assert values[("c", "vss")] == 0.0
    assert values[("a", "c")] == pytest.approx(1e-15)
    assert any("clamped" in note for note in notes)
    assert any(note.startswith("a vss") and "no wiring" in note for note in notes)
    assert len(out) == len(LINES)


def test_overlap_figure_read_from_the_tech_file(tmp_path):
    print("checking the overlap figure's parse and a tech file without it")
    tech = tmp_path / "nokit.tech"
    tech.write_text("extract\n defaultoverlap     allm4 metal4 allm3 metal3 84.03\nend\n")
    assert merge_fingers.plate_overlap(str(tech)) == pytest.approx(84.03e-18)
    tech.write_text("extract\n defaultoverlap     allm4 metal4 allm2 metal2 20.33\nend\n")
    with pytest.raises(SystemExit):
        merge_fingers.plate_overlap(str(tech))
    with pytest.raises(SystemExit):
        merge_fingers.plate_overlap(str(tmp_path / "missing.tech"))
