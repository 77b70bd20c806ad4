"""patlo check rings on the pair cell of `make gds`, intact and cut by hand in a copy.
Run: python -m pytest -q tests/test_checks.py
"""
import json
import random
import shutil

import pytest
import klayout.db as db

from patlo import checks, cli
from patlo import primitives as P
from patlo.kit import Kit
from patlo.tiler import Tiler

SIDES = ("bottom", "top", "left", "right")
RING_LAYERS = ("Activ", "Metal1", "Cont", "pSD")


@pytest.fixture(scope="module")
def pair(tmp_path_factory):
    """The pair of the Makefile's PAIR_CMD, written as pair.gds and pair.json."""
    d = tmp_path_factory.mktemp("pair")
    desc = P.Pair("sg13_hv_nmos", 4, 1, 8, "ABBA/BAAB", 1, "ptap", name="pair")
    Tiler().place(desc).write(str(d / "pair.gds"))
    (d / "pair.json").write_text(desc.to_json())
    return d / "pair.gds", d / "pair.json"


def _layer(ly, name, purpose="drawing"):
    return ly.layer(*Kit().layer(name, purpose))


def _sides(ly, top):
    """The ring's four Activ side boxes: the tiler draws no other Activ in the top cell."""
    boxes = [s.bbox() for s in top.shapes(_layer(ly, "Activ")).each()]
    assert len(boxes) == 4
    horiz = sorted((b for b in boxes if b.width() > b.height()), key=lambda b: b.bottom)
    vert = sorted((b for b in boxes if b.width() <= b.height()), key=lambda b: b.left)
    return dict(zip(SIDES, horiz + vert))


def _edited(pair, tmp_path, edit, name="pair"):
    """A copy of the pair with `edit(layout, top)` applied, and its description beside it."""
    gds, js = pair
    ly = db.Layout()
    ly.read(str(gds))
    edit(ly, ly.cell("pair"))
    out = tmp_path / (name + ".gds")
    ly.write(str(out))
    shutil.copy(js, tmp_path / (name + ".json"))
    return str(out), str(tmp_path / (name + ".json"))


def _cut(side, layers=RING_LAYERS):
    """Take out the shapes of one ring side on `layers` (its implant box holds the side's centre)."""
    def edit(ly, top):
        box = _sides(ly, top)[side]
        for name in layers:
            shapes = top.shapes(_layer(ly, name))
            if name == "pSD":
                doomed = [s for s in shapes.each() if s.bbox().contains(box.center())]
            else:
                doomed = [s for s in shapes.each() if s.bbox().inside(box)]
            assert doomed, "no %s shape on the %s side" % (name, side)
            for s in doomed:
                shapes.erase(s)
    return edit


def _gap(layer):
    """Split the top side's box on `layer` in two, a gap of the ring width between them."""
    def edit(ly, top):
        box = _sides(ly, top)["top"]
        shapes = top.shapes(_layer(ly, layer))
        doomed = [s for s in shapes.each() if s.bbox() == box]
        assert len(doomed) == 1
        shapes.erase(doomed[0])
        g, cx = box.height(), box.center().x
        shapes.insert(db.Box(box.left, box.bottom, cx - g, box.top))
        shapes.insert(db.Box(cx + g, box.bottom, box.right, box.top))
    return edit


def _check(paths, cell="pair"):
    return checks.check_rings(paths[0], cell, paths[1])


def test_intact_ring_passes(pair):
    lines = dict(l.split(" = ") for l in _check([str(p) for p in pair]))
    desc = json.loads(pair[1].read_text())
    assert lines["ring_0_net"] == "VSS"
    assert int(lines["ring_0_units"]) == len(desc["slots"])
    assert all(int(lines["ring_0_contacts_" + s]) > 0 for s in SIDES)


@pytest.mark.parametrize("side", SIDES)
def test_side_taken_out_fails(pair, tmp_path, side):
    with pytest.raises(checks.CheckError, match="no closed Activ loop"):
        _check(_edited(pair, tmp_path, _cut(side)))


@pytest.mark.parametrize("side", SIDES)
def test_contacts_taken_out_of_one_side_fail(pair, tmp_path, side):
    with pytest.raises(checks.CheckError, match="no contact on its %s side" % side):
        _check(_edited(pair, tmp_path, _cut(side, ("Cont",))))


@pytest.mark.parametrize("layer", ["Activ", "Metal1"])
def test_gap_in_loop_fails(pair, tmp_path, layer):
    with pytest.raises(checks.CheckError, match="no closed %s loop" % layer):
        _check(_edited(pair, tmp_path, _gap(layer)))


def test_label_of_another_net_fails(pair, tmp_path):
    def edit(ly, top):
        texts = [s for s in top.shapes(_layer(ly, "Metal3", "text")).each() if s.text_string == "VSS"]
        assert len(texts) == 1
        texts[0].text_string = "VDD"
    with pytest.raises(checks.CheckError, match="reaches no label VSS"):
        _check(_edited(pair, tmp_path, edit))


def test_ring_without_its_via1_drops_fails(pair, tmp_path):
    def edit(ly, top):
        box = _sides(ly, top)["right"]
        shapes = top.shapes(_layer(ly, "Via1"))
        doomed = [s for s in shapes.each() if s.bbox().inside(box)]
        assert doomed
        for s in doomed:
            shapes.erase(s)
    with pytest.raises(checks.CheckError, match=r"reaches no label VSS \(labels reached: none\)"):
        _check(_edited(pair, tmp_path, edit))


def test_unit_outside_hole_fails(pair, tmp_path):
    def edit(ly, top):
        inst = next(top.each_inst())
        inst.transform(db.Trans(db.Vector(2 * top.bbox().width(), 0)))
    with pytest.raises(checks.CheckError, match="outside the Activ loop's hole"):
        _check(_edited(pair, tmp_path, edit))


def test_description_without_ring_fails(pair, tmp_path):
    d = json.loads(pair[1].read_text())
    d["rings"] = []
    js = tmp_path / "pair.json"
    js.write_text(json.dumps(d))
    with pytest.raises(checks.CheckError, match="no ring"):
        _check((str(pair[0]), str(js)))


def test_unreadable_inputs_fail(pair, tmp_path):
    gds, js = str(pair[0]), str(pair[1])
    garbled_gds = tmp_path / "garbled.gds"
    garbled_gds.write_bytes(random.Random(1).randbytes(4096))
    garbled_js = tmp_path / "garbled.json"
    garbled_js.write_text(pair[1].read_text()[:200])
    with pytest.raises(checks.CheckError, match="GDS file not found"):
        _check((str(tmp_path / "none.gds"), js))
    with pytest.raises(checks.CheckError, match="cannot read .* as a layout"):
        _check((str(garbled_gds), js))
    with pytest.raises(checks.CheckError, match="no cell 'nosuch'"):
        _check((gds, js), cell="nosuch")
    with pytest.raises(checks.CheckError, match="cannot read the description"):
        _check((gds, str(garbled_js)))
    with pytest.raises(checks.CheckError, match="description not found"):
        _check((gds, str(tmp_path / "none.json")))


def test_missing_cell_names_the_top_cell(pair):
    with pytest.raises(checks.CheckError, match=r"\(top cells: pair\)$"):
        checks.read_layout(str(pair[0]), "nosuch")


def test_cli(pair, tmp_path, capsys):
    assert cli.main(["check", "rings", str(pair[0]), "--cell", "pair"]) == 0
    assert "rings = PASS" in capsys.readouterr().out
    cut, _ = _edited(pair, tmp_path, _cut("top"), name="cut")
    assert cli.main(["check", "rings", cut, "--cell", "pair"]) != 0
    assert "check failed" in capsys.readouterr().err


def test_ring_around_one_unit(tmp_path, capsys):
    argv = ["tile", "array", "--dev", "rhigh", "--units", "1", "--pattern", "A", "--dummies", "0",
            "--gds-dir", str(tmp_path), "--spice-dir", str(tmp_path)]
    assert cli.main(argv) == 0
    capsys.readouterr()
    assert cli.main(["check", "rings", str(tmp_path / "array.gds"), "--cell", "array"]) == 0
    assert "rings = PASS" in capsys.readouterr().out
    desc = checks._read_description(str(tmp_path / "array.json"), "array")
    assert len(desc.rings) == 1 and len(desc.units("RA")) == 1
