from pathlib import Path

import pytest

from patlo.kit import Kit
from patlo.ldo import design
from patlo.placement import Child, Description, DescriptionError, validate
from patlo.tiler import Tiler

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def spec():
    return design.load(str(ROOT / "specs" / "ldo_ssr.yaml"))


@pytest.fixture(scope="module")
def ea(spec):
    return Tiler().place(design.part(spec, "ea"))


def unit_ys(placed, names):
    return [y for name in names for points in placed.parts[name].values() for _, y in points]


def row(spec, rows):
    ldo = {c.name: c for c in design.build(spec).children}
    children = [Child(description=design.part(spec, p), nets=dict(ldo[p].nets), name=p, y=y)
                for p, y in rows]
    ports = list(dict.fromkeys(c.net_of(port) for c in children for port in c.description.ports))
    return validate(Description(name="rows", children=children, ports=ports))


def test_cascode_ea_is_as_wide_as_its_wider_row(spec, ea):
    kit = Kit()
    gap = kit.rule("NW_b1")
    widths = {False: [], True: []}
    for c in ea.description.children:
        widths[c.y > 0].append(Tiler(kit).place(c.description).bbox.w)
    assert len(widths[True]) == 2 and len(widths[False]) == 4
    width = max(sum(w) + gap * (len(w) - 1) for w in widths.values())
    assert ea.bbox.w == pytest.approx(width, abs=0.01)


def test_bars_lie_between_the_rows(ea):
    top = [c.instance() for c in ea.description.children if c.y > 0]
    bottom = [c.instance() for c in ea.description.children if c.y == 0]
    bars = [b for layer, _, b in ea.canvas.metal if layer == "Metal4"]
    assert top and bottom and bars
    assert max(unit_ys(ea, bottom)) < min(b.y0 for b in bars)
    assert max(b.y1 for b in bars) < min(unit_ys(ea, top))


def test_ports_are_labelled_on_the_bottom_row(ea):
    kit = Kit()
    top = [c.instance() for c in ea.description.children if c.y > 0]
    index = ea.layout.layer(*kit.layer("Metal3", "text"))
    texts = {s.text.string: s.text.y * ea.layout.dbu for s in ea.cell.shapes(index).each()}
    assert top and sorted(texts) == sorted(ea.description.ports)
    assert max(texts.values()) < min(unit_ys(ea, top))


def test_port_only_on_the_top_row_is_refused():
    spec = design.load(str(ROOT / "specs" / "ldo_ssr.yaml"))
    with pytest.raises(DescriptionError, match="VIN is on no array of the bottom row"):
        Tiler().place(row(spec, [("pass_array", 0.0), ("follower", 1.0)]))


def test_three_rows_are_refused():
    spec = design.load(str(ROOT / "specs" / "ldo_ssr.yaml"))
    with pytest.raises(DescriptionError, match="holds two rows, not 3"):
        Tiler().place(row(spec, [("pass_array", 0.0), ("follower", 1.0), ("vg_discharge", 2.0)]))
