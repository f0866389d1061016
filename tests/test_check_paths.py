"""The path check on the drawn spiral and on spirals with a planted open or short."""
import klayout.db as db
import pytest

from dowlq.check import paths
from dowlq.inductor import geometry
from dowlq.layout import spiral

SP = geometry.Spiral(250e-6, 12e-6, 2e-6, 2.5)


def drawn(tmp_path, name, edit=None):
    ly = spiral.draw(geometry.check(SP))
    if edit:
        top = ly.cell(spiral.CELL)
        li = ly.layer(*spiral.TM2)
        r = db.Region(top.shapes(li))
        top.shapes(li).clear()
        top.shapes(li).insert(edit(r).merged())
    out = tmp_path / f"{name}.gds"
    ly.write(str(out))
    return str(out)


def box(x0, y0, x1, y1):
    return db.Region(db.DBox(x0, y0, x1, y1).to_itype(spiral.DBU))


def test_clean_spiral_is_one_path(tmp_path, capsys):
    assert paths.main([drawn(tmp_path, "clean"), "spiral"]) == 0
    out = capsys.readouterr().out.strip().splitlines()
    assert len(out) == 1 and "one path from LA to LB" in out[0]


def test_cut_turn_is_an_open(tmp_path, capsys):
    # The outer turn's east side runs at x = 238..250 um; a 1 um slot cuts it at y = 125 um.
    gds = drawn(tmp_path, "cut", lambda r: r - box(237, 125, 251, 126))
    assert paths.main([gds, "spiral"]) == 1
    err = capsys.readouterr().err
    assert "open between LA and LB" in err and "(244.00, 125.50) um" in err


def test_bridged_turns_are_a_short(tmp_path, capsys):
    # The two outer turns' east sides (224..236 and 238..250 um) bridged at y = 125 um.
    gds = drawn(tmp_path, "bridge", lambda r: r + box(235, 125, 239, 130))
    assert paths.main([gds, "spiral"]) == 1
    assert "short" in capsys.readouterr().err


def test_pad_touching_the_outer_turn_is_a_short(tmp_path, capsys):
    # The underpass's outer pad (252..264 um) joined to the outer turn (238..250 um).
    gds = drawn(tmp_path, "pad", lambda r: r + box(249, 214, 253, 218))
    assert paths.main([gds, "spiral"]) == 1
    assert "TopVia2 array" in capsys.readouterr().err


def test_missing_label_fails(tmp_path, capsys):
    ly = spiral.draw(geometry.check(SP))
    top = ly.cell(spiral.CELL)
    shapes = top.shapes(ly.layer(*spiral.TM2_TEXT))
    for sh in list(shapes.each()):
        if sh.text_string == "LB":
            shapes.erase(sh)
    gds = str(tmp_path / "nolabel.gds")
    ly.write(gds)
    assert paths.main([gds, "spiral"]) == 1
    assert "no LB label" in capsys.readouterr().err


def test_missing_gds_fails(tmp_path, capsys):
    assert paths.main([str(tmp_path / "absent.gds"), "spiral"]) == 2
    assert "no such file" in capsys.readouterr().err


def test_garbled_gds_fails(tmp_path, capsys):
    bad = tmp_path / "garbled.gds"
    bad.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream" * 4)
    assert paths.main([str(bad), "spiral"]) == 2
    assert "not a readable GDS" in capsys.readouterr().err


def test_wrong_cell_fails(tmp_path, capsys):
    assert paths.main([drawn(tmp_path, "clean"), "qbpf"]) == 2
    assert "no cell qbpf" in capsys.readouterr().err


@pytest.mark.parametrize("argv", [[], ["one.gds"], ["a", "b", "c"]])
def test_usage(argv):
    assert paths.main(argv) == 2
