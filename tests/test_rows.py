import math
from pathlib import Path

import klayout.db as db
import pytest

from patlo import metal
from patlo.kit import Kit
from patlo.ldo import design
from patlo.placement import Child, Description, DescriptionError, validate
from patlo.tiler import Tiler

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def spec():
    return design.load(str(ROOT / "specs" / "ldo_ssr.yaml"))


def row(spec, name, parts, ports):
    ldo = {c.name: c for c in design.build(spec).children}
    children = [Child(description=design.part(spec, p), nets=dict(ldo[p].nets), name=p) for p in parts]
    return validate(Description(name=name, children=children, ports=ports))


def shapes(placed, layer, purpose="drawing"):
    kit = Kit()
    index = placed.layout.layer(*kit.layer(layer, purpose))
    return db.Region(placed.cell.begin_shapes_rec(index))


def test_power_row_carries_its_current(spec):
    # VMID: 2 mA from the follower into the pass array, 0.4 mA a Via3 cut, so five cuts a trunk
    desc = row(spec, "power", ("pass_array", "follower"), ["VOUT", "VGP", "VMID", "VIN", "VG_F", "VSS"])
    placed = Tiler().place(desc)
    kit = Kit()
    bars = shapes(placed, "Metal4").merged()
    assert bars.count() == 1
    bar = next(iter(bars.each())).bbox()
    dbu = placed.layout.dbu
    assert bar.height() * dbu >= metal.width_um(kit, "Metal4", 2.0) - 1e-9
    cuts = shapes(placed, "Via3")
    cuts.merged_semantics = False
    assert metal.via_count(kit, "Via3", 2.0) == 5
    assert cuts.count() == 2 * 5
    assert all(bar.contains(c.bbox().center()) for c in cuts.each())


def test_only_the_row_ports_keep_labels(spec):
    desc = design.part(spec, "ea")
    placed = Tiler().place(desc)
    kit = Kit()
    texts = []
    for layer in ("Metal1", "Metal2", "Metal3"):
        index = placed.layout.layer(*kit.layer(layer, "text"))
        texts += [s.text.string for s in placed.cell.shapes(index).each()]
    assert sorted(texts) == sorted(desc.ports)
    assert "D1" not in texts and "M6D" not in texts


def test_row_centroids_are_per_array(spec):
    errors = Tiler().place(design.part(spec, "ea")).centroid_error_um()
    assert set(errors) == {"%s_%s" % (p, letter) for p in design.GROUPS["ea"] for letter in "AB"}
    assert all(math.isclose(e, 0.0, abs_tol=1e-6) for e in errors.values())


def test_row_of_one_array_is_refused(spec):
    with pytest.raises(DescriptionError, match="two arrays or more"):
        Tiler().place(row(spec, "alone", ("pass_array",), ["VOUT", "VGP", "VMID"]))


def test_row_port_on_no_array_is_refused(spec):
    desc = row(spec, "stray", ("pass_array", "follower"), ["VOUT", "VGP", "VMID"])
    desc.ports.append("VREF")
    with pytest.raises(DescriptionError):
        Tiler().place(desc)
