from pathlib import Path

import klayout.db as db
import pytest

from benchlib import bare_cuts
from patlo import cli, metal
from patlo.kit import Kit
from patlo.ldo import design, floorplan
from patlo.placement import DescriptionError
from patlo.tiler import Tiler
from patlo.tiler.routing import RoutingError

ROOT = Path(__file__).resolve().parents[1]
SPEC = ROOT / "specs" / "ldo_ssr.yaml"
CASES = ROOT / "tests" / "cases" / "ldo_cells"


@pytest.fixture(scope="module")
def ldo(tmp_path_factory):
    out = tmp_path_factory.mktemp("ldo")
    assert cli.main(["build", "ldo", "--spec", str(SPEC), "--layout", "--gds-dir", str(out),
                     "--spice-dir", str(out)]) == 0
    layout = db.Layout()
    layout.read(str(out / "ldo.gds"))
    return out, layout, layout.cell("ldo")


def labels(layout, cell):
    kit = Kit()
    out = {}
    for name in floorplan.LABELS:
        index = layout.layer(*kit.layer(name, "text"))
        for s in cell.shapes(index).each():
            out.setdefault(s.text.string, []).append(name)
    return out


def test_pins_are_the_ports_of_the_description(ldo):
    out, layout, cell = ldo
    desc = design.build(design.load(str(SPEC)))
    assert labels(layout, cell) == {p: ["Metal3"] for p in desc.ports}
    first = (out / "ldo.spice").read_text().split(".subckt ldo ", 1)[1].splitlines()[0]
    assert first.split() == ["VIN", "VSS", "VREF", "VOUT", "VSENSE"] == desc.ports


@pytest.fixture(scope="module")
def placed():
    return floorplan.place(design.load(str(SPEC)))


@pytest.mark.parametrize("net", ["VIN", "VMID", "VOUT"])
def test_two_milliamp_wires_against_a_hand_figure(placed, net):
    # 2 mA over the kit's 2 mA/um of Metal4, and 2 mA at 0.4 mA a cut: five cuts at every drop
    kit = Kit()
    assert floorplan.currents(placed.description)[net] == 2.0
    hand = 2.0 / kit.density("Metal4")
    low, high = placed.channel
    bars = [b for layer, n, b in placed.canvas.metal
            if layer == "Metal4" and n == net and low <= b.y0 and b.y1 <= high]
    assert len(bars) == 1
    # five cuts in a column where a trunk holds one: 5 x 0.19 + 4 x 0.22 + 2 x 0.05 = 1.93 um
    column = 5 * kit.rule("Vn_a") + 4 * kit.rule("Vn_b") + 2 * kit.rule("Vn_c1")
    assert column == pytest.approx(1.93)
    assert bars[0].h == pytest.approx(max(hand, column), abs=0.006)
    cuts = [b for layer, n, b in placed.canvas.metal if layer in ("Via3", "Via4") and n == net
            and bars[0].y0 <= b.cy <= bars[0].y1]
    drops = len(placed.drops[net])
    assert len(cuts) == 5 * drops


CUT_METALS = [("Cont", "Metal1", None), ("Via1", "Metal1", None), ("Via1", "Metal2", None),
              ("Via2", "Metal2", None), ("Via2", "Metal3", None), ("Via3", "Metal3", None),
              ("Via3", "Metal4", None), ("Via4", "Metal4", None), ("Via4", "Metal5", None),
              ("TopVia1", "Metal5", "TV1_c"), ("TopVia1", "TopMetal1", "TV1_d"),
              ("TopVia2", "TopMetal1", "TV2_c"), ("TopVia2", "TopMetal2", "TV2_d")]


@pytest.mark.parametrize("cut, layer, rule", CUT_METALS, ids=lambda v: v or "")
def test_every_cut_lies_in_its_metals(ldo, cut, layer, rule):
    # the kit deck's TV2.d measures only the via edges that TopMetal2 covers
    _, layout, cell = ldo
    kit = Kit()
    bare = bare_cuts(kit, layout, cell, cut, layer, kit.rule(rule) if rule else 0.0)
    assert bare.is_empty(), [str(p.bbox().to_dtype(layout.dbu)) for p in list(bare.each())[:3]]


def test_a_missing_cell_in_the_shelves_fails(monkeypatch):
    monkeypatch.setattr(floorplan, "SHELVES", (("pass_array",), ("ea",)))
    with pytest.raises(design.DescriptionError, match="the shelves hold pass_array, ea"):
        floorplan.place(design.load(str(SPEC)))


def test_discharge_diode_beside_the_filter_fails_on_its_drop(monkeypatch):
    # its VG_F drop would run up through the bias cell's VIN drop on Metal3
    lower = ("miller_divider", "vg_filter", "vg_discharge", "bias_r", "follower", "pass_array")
    monkeypatch.setattr(floorplan, "SHELVES", (lower, ("ea", "bias")))
    with pytest.raises(RoutingError, match="Metal3 of VIN and VG_F touch"):
        floorplan.place(design.load(str(SPEC)))


def test_discharge_diode_hangs_between_the_bias_resistor_and_the_follower(placed):
    low, _ = placed.channel
    [(x, y)] = placed.parts["vg_discharge"]["A"]
    resistor = [px for px, _ in placed.parts["bias_r"]["A"]]
    follower = [px for px, _ in placed.parts["follower"]["A"]]
    assert max(resistor) < x < min(follower) and y < low


def test_unplaceable_part_fails_with_one_line(tmp_path, capsys):
    rc = cli.main(["build", "ldo", "--spec", str(CASES / "ea_pair_pattern_abb.yaml"), "--layout",
                   "--gds-dir", str(tmp_path), "--spice-dir", str(tmp_path)])
    err = capsys.readouterr().err
    assert rc == 2 and len(err.splitlines()) == 1 and "spec.ea_pair" in err
    assert list(tmp_path.iterdir()) == []


def test_shelves_are_the_least_split(placed):
    kit = Kit()
    tiler = Tiler(kit)
    spec = design.load(str(SPEC))
    outlines = {}
    for name in design.LDO_CELLS:
        b = tiler.place(design.part(spec, name)).bbox
        outlines[name] = (b.w, b.h)
    low, high = placed.channel
    best = floorplan.splits(outlines, 2 * kit.rule("NW_b1"), high - low)[0]
    assert {frozenset(best[1]), frozenset(best[2])} == {frozenset(s) for s in floorplan.spec_shelves(spec)}
    lower, upper = floorplan.spec_shelves(spec)
    b = placed.bbox
    assert low == pytest.approx(b.y0 + max(outlines[n][1] for n in lower), abs=1e-9)
    assert high == pytest.approx(b.y1 - max(outlines[n][1] for n in upper), abs=1e-9)
    assert b.w * b.h == pytest.approx(best[0], rel=1e-9)


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_splits_by_hand(order):
    # three 10 x 10 cells side by side, 1 um apart, 32 um wide on one shelf, the 30 x 2 pass
    # array alone on the other, about a 5 um channel: 32 x (10 + 5 + 2) = 544
    outlines = {"ea": (10.0, 10.0), "pass_array": (30.0, 2.0)}
    outlines.update({n: (10.0, 10.0) for n in order})
    best = floorplan.splits(outlines, 1.0, 5.0)[0]
    assert best[0] == pytest.approx(32 * 17)
    assert sorted(best[1] + best[2]) == sorted(outlines) and len(best[2 if "pass_array" in best[2] else 1]) == 1
    assert "pass_array" in best[1] + best[2]
    assert ("ea" in best[1]) != ("pass_array" in best[1])


@pytest.mark.parametrize("name, extra", [("ldo_ssr_detector", ["detector_plates"]), ("ldo_ssr_adaptive", [])])
def test_the_attempts_cells_are_placed(name, extra):
    spec = design.load(str(ROOT / "specs" / (name + ".yaml")))
    assert design.ldo_cells(spec) == design.LDO_CELLS + tuple(extra)
    placed = floorplan.place(spec)
    assert sorted(placed.parts) == sorted(design.ldo_cells(spec))
    # the detector's MOS units sit in the bias cell, the adaptive bias's in the EA's
    inside = {"ldo_ssr_detector": ("bias", "detector_n_C"), "ldo_ssr_adaptive": ("ea", "adaptive_sense_A")}[name]
    assert inside[1] in placed.parts[inside[0]]


def test_a_shelf_without_the_design_points_cell_is_refused(monkeypatch):
    monkeypatch.setattr(floorplan, "SHELVES", (floorplan.SHELVES[0], ("ea", "bias")))
    with pytest.raises(DescriptionError, match="floorplan: the shelves hold"):
        floorplan.place(design.load(str(ROOT / "specs" / "ldo_ssr_detector.yaml")))
