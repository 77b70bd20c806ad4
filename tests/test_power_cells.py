from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest

from patlo import cli
from patlo.kit import Kit

ROOT = Path(__file__).resolve().parents[1]
SPEC = str(ROOT / "specs" / "ldo_ssr.yaml")

# hand calculation from the kit's tech LEF (DCCURRENTDENSITY AVERAGE): Metal2 and Metal3 carry
# 2.0 mA/um, a Via1 or Via2 cut 0.4 mA
LOAD_MA = 2.0
TRACK_UM = LOAD_MA / 2.0                 # 1.00 um of Metal2
CUTS_AT_TRUNK = 5                        # ceil(2.0 / 0.4) Via2 cuts where a track meets its trunk
# a 1.00 um track holds two rows of 0.19 um cuts at 0.22 um space (with 0.005 um of Metal2 each
# side), so the five cuts take three columns: 3 x 0.19 + 2 x 0.22 + 2 x 0.005 = 1.02 um of Metal3
TRUNK_UM = 1.02


@pytest.fixture(scope="module")
def cells(tmp_path_factory):
    out = tmp_path_factory.mktemp("parts")
    for part in ("pass_array", "follower"):
        rc = cli.main(["build", "part", "--spec", SPEC, "--part", part, "--gds-dir", str(out),
                       "--spice-dir", str(out)])
        assert rc == 0
    return out


class Read:
    def __init__(self, path, name):
        self.layout = db.Layout()
        self.layout.read(str(path))
        self.top = self.layout.cell(name)
        self.kit = Kit()

    def boxes(self, layer, purpose="drawing"):
        li = self.layout.find_layer(*self.kit.layer(layer, purpose))
        if li is None:
            return []
        return [s.dbbox() for s in self.top.shapes(li).each() if s.is_box()]

    def label(self, net):
        li = self.layout.find_layer(*self.kit.layer("Metal3", "text"))
        spots = [s.text.position() for s in self.top.shapes(li).each()
                 if s.is_text() and s.text.string == net]
        assert len(spots) == 1, (net, spots)
        p = spots[0]
        dbu = self.layout.dbu
        return db.DPoint(p.x * dbu, p.y * dbu)

    def trunk(self, net):
        p = self.label(net)
        hits = [b for b in self.boxes("Metal3") if b.contains(p)]
        assert len(hits) == 1, (net, hits)
        return hits[0]

    def junctions(self, net):
        """Via2 cuts in the net's trunk, grouped by the Metal2 track they sit on."""
        trunk = self.trunk(net)
        cuts = [c for c in self.boxes("Via2") if trunk.contains(c.center())]
        tracks = {}
        for c in cuts:
            over = [b for b in self.boxes("Metal2") if b.contains(c.center())]
            assert len(over) == 1, over
            tracks.setdefault((over[0].bottom, over[0].top, over[0].left, over[0].right), []).append(c)
        return trunk, tracks

    def units(self):
        return [i for i in self.top.each_inst()]


@pytest.mark.parametrize("part, nets", [("pass_array", ("VOUT", "VMID")), ("follower", ("VIN", "VMID"))])
def test_load_current_wires_against_hand_figures(cells, part, nets):
    cell = Read(cells / (part + ".gds"), part)
    for net in nets:
        trunk, tracks = cell.junctions(net)
        assert trunk.width() == pytest.approx(TRUNK_UM, abs=1e-6), net
        assert tracks, net
        for (bottom, top, _, _), cuts in tracks.items():
            assert top - bottom == pytest.approx(TRACK_UM, abs=1e-6), net
            assert len(cuts) >= CUTS_AT_TRUNK, (net, len(cuts))


@pytest.mark.parametrize("part, units", [("pass_array", 40), ("follower", 20)])
def test_one_via1_cut_a_unit_on_each_load_net(cells, part, units):
    # each unit carries 2 mA / units (50 or 100 uA), under one cut's 0.4 mA
    cell = Read(cells / (part + ".gds"), part)
    net = "VOUT" if part == "pass_array" else "VIN"
    _, tracks = cell.junctions(net)
    (bottom, top, left, right), = tracks
    track = db.DBox(left, bottom, right, top)
    cuts = [c for c in cell.boxes("Via1") if track.contains(c.center())]
    assert len(cuts) == units


def test_gate_net_is_a_least_wire(cells):
    cell = Read(cells / "pass_array.gds", "pass_array")
    trunk, tracks = cell.junctions("VGP")
    assert trunk.width() == pytest.approx(0.2, abs=1e-6)
    for (bottom, top, _, _), cuts in tracks.items():
        assert top - bottom == pytest.approx(0.2, abs=1e-6)
        assert len(cuts) == 1


@pytest.mark.parametrize("part, pcell, units", [("pass_array", "pmosHV", 40), ("follower", "nmosHV", 20)])
def test_unit_count_and_centroid_from_gds(cells, part, pcell, units):
    cell = Read(cells / (part + ".gds"), part)
    insts = cell.units()
    kinds = Counter(cell.layout.cell(i.cell_index).basic_name() for i in insts)
    assert kinds == {pcell: units}
    centres = [i.dbbox().center() for i in insts]
    cx = sum(p.x for p in centres) / units
    cy = sum(p.y for p in centres) / units
    xs = sorted({round(p.x, 3) for p in centres})
    assert len({round(p.y, 3) for p in centres}) == 1          # one row, pattern A
    assert cx == pytest.approx((xs[0] + xs[-1]) / 2, abs=1e-3)
    assert cy == pytest.approx(centres[0].y, abs=1e-3)
    spice = (cells / (part + ".spice")).read_text()
    assert sum(1 for l in spice.splitlines() if l.startswith("XMA_")) == units


@pytest.mark.parametrize("part, edit, says", [
    ("nopart", None, "pass_array"),
    ("divider", ("divider: {dev: rppd, w: 0.5,", "divider: {dev: rppd, w: 0.45,"), "Wmin"),
    ("miller_cap", ("miller_cap: {dev: cap_cmim, w: 20, l: 20,", "miller_cap: {dev: cap_cmim, w: 2, l: 2,"),
     "top plate"),
    ("vg_filter", ("vg_filter_c: {dev: cap_cmim, w: 20, l: 20,", "vg_filter_c: {dev: cap_cmim, w: 80, l: 80,"),
     "MIM.g")])
def test_part_refused_with_nothing_written(tmp_path, capfd, part, edit, says):
    spec = SPEC
    if edit:
        text = Path(SPEC).read_text()
        assert edit[0] in text
        spec = str(tmp_path / "spec.yaml")
        Path(spec).write_text(text.replace(edit[0], edit[1]))
    out = tmp_path / "out"
    rc = cli.main(["build", "part", "--spec", spec, "--part", part, "--gds-dir", str(out),
                   "--spice-dir", str(out)])
    err = capfd.readouterr().err.strip().splitlines()
    assert rc == 2 and len(err) == 1 and says in err[0], err
    assert not out.exists() or not any(out.iterdir())
