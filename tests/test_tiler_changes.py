import json
from pathlib import Path

import klayout.db as db
import pytest

from patlo import cli
from patlo.kit import Kit
from patlo.tiler.draw import Box, Canvas
from patlo.tiler.routing import RoutingError, check_space

ROOT = Path(__file__).resolve().parents[1]
SPEC = str(ROOT / "specs" / "ldo_ssr.yaml")

# the rail's TopVia1 cut is centred 2.59 um under the array (TM1.b plus half the 1.90 um
# TopMetal1 pad), so its lower edge lies at y = -2.80 um and the edge of its Metal5 pad,
# TV1.c lower, at -2.90 um
DUMMY_RAIL_BOTTOM = -2.90


@pytest.fixture(scope="module")
def kit():
    return Kit()


def flat_cell(path, name):
    layout = db.Layout()
    layout.read(str(path))
    top = layout.cell(name)
    top.flatten(True)
    return layout, top


def region(kit, layout, top, layer):
    return db.Region(top.shapes(layout.layer(*kit.layer(layer))))


def enclosed(metal, cut, dx, dy):
    return (db.Region(cut.enlarged(dx, dy)) - metal).is_empty()


def test_stack_join_bars_hold_their_via3_cuts(kit, tmp_path):
    rc = cli.main(["build", "part", "--spec", SPEC, "--part", "vg_filter",
                   "--gds-dir", str(tmp_path), "--spice-dir", str(tmp_path)])
    assert rc == 0
    layout, top = flat_cell(tmp_path / "vg_filter.gds", "vg_filter")

    def um(x):
        return round(x / layout.dbu)

    cuts = region(kit, layout, top, "Via3")
    bars = region(kit, layout, top, "Metal4").merged().interacting(cuts)

    # one bar for each net that both children bring out
    children = json.loads((tmp_path / "vg_filter.json").read_text())["children"]
    lower, upper = (set(c["description"]["ports"]) for c in children)
    assert bars.count() == len(lower & upper) == 2
    assert bars.width_check(um(kit.rule("Mn_a"))).is_empty()

    # the rule file gives no endcap rule for the metal over a cut, so Vn_c1 is taken for it
    side, cap = um(kit.rule("Mn_c")), um(kit.rule("Vn_c1"))
    assert cuts.count() == bars.count()
    for cut in cuts.each():
        box = cut.bbox()
        assert enclosed(bars, box, cap, side) or enclosed(bars, box, side, cap), \
            box.to_dtype(layout.dbu)


def test_dummy_rail_metal5_ends_at_its_topvia1_pad(kit, tmp_path):
    rc = cli.main(["tile", "array", "--dev", "cap_cmim", "--units", "4", "--pattern", "AB",
                   "--dummies", "1", "--name", "mim_ab", "--gds-dir", str(tmp_path),
                   "--spice-dir", str(tmp_path)])
    assert rc == 0
    layout, top = flat_cell(tmp_path / "mim_ab.gds", "mim_ab")

    # the rail's lift to TopMetal1 is the array's only TopVia1 cut
    lift = region(kit, layout, top, "TopVia1")
    assert lift.count() == 1
    rail = region(kit, layout, top, "Metal5").merged().interacting(lift)
    assert rail.count() == 1

    # nothing of the rail hangs below its pad
    bottom = rail.bbox().bottom * layout.dbu
    assert bottom == pytest.approx(lift.bbox().bottom * layout.dbu - kit.rule("TV1_c"))
    assert bottom == pytest.approx(DUMMY_RAIL_BOTTOM)


def facing_pair(kit, gap, axis, x, y):
    """Two 0.2 um Metal2 lines of nets A and B, 2 um long, whose facing edges lie at x (or y)
    and gap um beyond it."""
    w, run = kit.rule("Mn_a"), 2.0
    if axis == "x":
        a, b = Box(x - w, y, x, y + run), Box(x + gap, y, x + gap + w, y + run)
    else:
        a, b = Box(x, y - w, x + run, y), Box(x, y + gap, x + run, y + gap + w)
    canvas = Canvas(kit, "t")
    canvas.box("Metal2", a, "A")
    canvas.box("Metal2", b, "B")
    return canvas


@pytest.mark.parametrize("gap, ok", [("touch", False), ("under", False), ("at", True)])
@pytest.mark.parametrize("axis", ["x", "y"])
@pytest.mark.parametrize("x, y", [(10.0, 10.0), (10.0, -10.0), (-10.0, 10.0), (-10.0, -10.0),
                                  (0.0, -1.0), (-1.0, 0.0)])
def test_space_check_on_both_sides_of_zero(kit, x, y, axis, gap, ok):
    space = kit.rule("Mn_b")
    distance = {"touch": 0.0, "under": space - kit.rule("grid"), "at": space}[gap]
    canvas = facing_pair(kit, distance, axis, x, y)
    if ok:
        check_space(canvas)
    else:
        with pytest.raises(RoutingError, match="A and B"):
            check_space(canvas)
