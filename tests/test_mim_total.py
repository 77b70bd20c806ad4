from pathlib import Path

import klayout.db as db
import pytest

from patlo import checks, cli
from patlo.kit import Kit, KitError

ROOT = Path(__file__).resolve().parents[1]
SPEC = str(ROOT / "specs" / "ldo_ssr.yaml")
LIMIT = 174800.0


def plates(path, name, boxes):
    """A cell of MIM boxes (x, y, w, h in um), written to PATH."""
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell(name)
    layer = ly.layer(*Kit().layer("MIM"))
    for x, y, w, h in boxes:
        top.shapes(layer).insert(db.DBox(x, y, x + w, y + h))
    ly.write(str(path))
    return str(path)


def test_kit_value():
    assert Kit().rule("Mim_gR") == LIMIT


@pytest.mark.parametrize("height, over", [(437.0, False), (437.005, True)])
def test_one_cell_at_and_just_past_the_rule(tmp_path, height, over):
    gds = plates(tmp_path / "big.gds", "big", [(0, 0, 400, height)])
    lines, failures = checks.check_mim([(gds, "big")])
    assert "mim_um2 = %.3f" % (400 * height) in lines
    assert bool(failures) == over


def test_overlapping_plates_counted_once(tmp_path):
    gds = plates(tmp_path / "two.gds", "two", [(0, 0, 20, 20), (10, 0, 20, 20)])
    lines, _ = checks.check_mim([(gds, "two")])
    assert "mim_um2 = 600.000" in lines


@pytest.mark.parametrize("order", [("small", "large"), ("large", "small")])
def test_sum_of_cells_and_each_alone(tmp_path, order):
    sizes = {"small": (400, 187.0), "large": (400, 250.0)}
    cells = [(plates(tmp_path / (n + ".gds"), n, [(0, 0, *sizes[n])]), n) for n in order]
    lines, failures = checks.check_mim(cells)
    assert "mim_um2 = %.3f" % (400 * 437.0) in lines
    assert failures == []

    bigger = {"small": (400, 187.005), "large": (400, 250.0)}
    cells = [(plates(tmp_path / (n + ".gds"), n, [(0, 0, *bigger[n])]), n) for n in order]
    _, failures = checks.check_mim(cells)
    assert len(failures) == 1 and failures[0].startswith("the block of %s holds" % ", ".join(order))
    assert checks.check_mim(cells, each=True)[1] == []

    over = {"small": (400, 100.0), "large": (400, 440.0)}
    cells = [(plates(tmp_path / (n + ".gds"), n, [(0, 0, *over[n])]), n) for n in order]
    _, failures = checks.check_mim(cells, each=True)
    assert len(failures) == 1 and failures[0].startswith("large holds 176000.000 um2")


def test_cell_without_mim_holds_none(tmp_path):
    ly = db.Layout()
    ly.create_cell("bare").shapes(ly.layer(*Kit().layer("Metal1"))).insert(db.Box(0, 0, 1000, 1000))
    ly.write(str(tmp_path / "bare.gds"))
    lines, failures = checks.check_mim([(str(tmp_path / "bare.gds"), "bare")])
    assert "mim_um2 = 0.000" in lines and failures == []


def test_garbled_or_missing_inputs_fail(tmp_path, monkeypatch):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58 not a stream")
    with pytest.raises(checks.CheckError, match="cannot read"):
        checks.check_mim([(str(garbled), "garbled")])
    with pytest.raises(checks.CheckError, match="not found"):
        checks.check_mim([(str(tmp_path / "none.gds"), "none")])
    gds = plates(tmp_path / "a.gds", "a", [(0, 0, 10, 10)])
    with pytest.raises(checks.CheckError, match="no cell 'b'"):
        checks.check_mim([(gds, "b")])
    with pytest.raises(checks.CheckError, match="no cell to measure"):
        checks.check_mim([])

    def no_layer(self, name, purpose="drawing"):
        raise KitError("layer %s.%s not in the kit's layer map" % (name, purpose))
    monkeypatch.setattr(Kit, "layer", no_layer)
    with pytest.raises(checks.CheckError, match="MIM.drawing"):
        checks.check_mim([(gds, "a")])


def test_missing_rule_value_fails(tmp_path, monkeypatch):
    gds = plates(tmp_path / "a.gds", "a", [(0, 0, 10, 10)])
    real = Kit.rule
    monkeypatch.setattr(Kit, "rule", lambda self, name: real(self, "Mim_gX" if name == "Mim_gR" else name))
    with pytest.raises(checks.CheckError, match="Mim_gX"):
        checks.check_mim([(gds, "a")])


def test_command_line(tmp_path, capsys):
    small = plates(tmp_path / "small.gds", "small", [(0, 0, 400, 100)])
    large = plates(tmp_path / "large.gds", "large", [(0, 0, 400, 400)])
    assert cli.main(["check", "mim", small, large, "--each"]) == 0
    assert "mim = PASS" in capsys.readouterr().out
    assert cli.main(["check", "mim", small, large]) == 1
    out, err = capsys.readouterr()
    assert "mim_um2 = 200000.000" in out and err.count("\n") == 1 and "MIM.gR" in err
    assert cli.main(["check", "mim", small, "--cell", "small"]) == 0
    capsys.readouterr()
    for argv in (["check", "mim", small, large, "--cell", "small"], ["check", "rings", small, large, "--cell", "x"],
                 ["check", "rules", small], ["check", "rings", small, "--cell", "small", "--each"]):
        assert cli.main(argv) == 2
        assert capsys.readouterr().err.startswith("patlo: error: ")


def test_miller_cap_against_its_plates(tmp_path, capsys):
    # 20 plates of 20 x 20 um
    assert cli.main(["build", "part", "--spec", SPEC, "--part", "miller_cap", "--gds-dir", str(tmp_path),
                     "--spice-dir", str(tmp_path)]) == 0
    capsys.readouterr()
    lines, failures = checks.check_mim([(str(tmp_path / "miller_cap.gds"), "miller_cap")])
    assert "mim_um2 = 8000.000" in lines and failures == []
