from pathlib import Path

import pytest

from benchlib import bare_cuts
from patlo import metal
from patlo.kit import Kit
from patlo.ldo import design
from patlo.placement import Device, Ring
from patlo.placement import DescriptionError
from patlo.tiler import Tiler, channel, rings, units
from patlo.tiler.draw import Box, Canvas
from patlo.tiler.routing import Cuts, RoutingError, check_space

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def kit():
    return Kit()


@pytest.mark.parametrize("layer, width, run, want", [
    ("Metal1", 0.30, 5.0, 0.18),        # M1_e asks a line wider than 0.3 um
    ("Metal1", 0.305, 1.0, 0.18),       # and a run over 1 um
    ("Metal1", 0.305, 1.005, 0.22),
    ("Metal1", 10.0, 20.0, 0.22),
    ("Metal1", 10.005, 10.005, 0.6),
    ("Metal2", 0.39, 5.0, 0.21),
    ("Metal2", 0.395, 1.005, 0.24),
    ("Metal3", 10.005, 10.0, 0.24),
    ("Metal3", 10.005, 10.005, 0.6),
])
def test_space_beside_a_wide_line(kit, layer, width, run, want):
    assert metal.space_um(kit, layer, width, run) == pytest.approx(want)


def test_space_of_an_unknown_layer_fails(kit):
    with pytest.raises(metal.MetalError):
        metal.space_um(kit, "Metal9", 1.0, 1.0)


# the Metal4 bar is the floorplan's, so Via4 is held to Metal5 alone
DROP_CUTS = [("TopVia2", "TopMetal2", "TV2_d"), ("TopVia2", "TopMetal1", "TV2_c"),
             ("TopVia1", "TopMetal1", "TV1_d"), ("TopVia1", "Metal5", "TV1_c"), ("Via4", "Metal5", None)]


@pytest.mark.parametrize("width", [0.29, 1.895, 1.9, 2.5])
@pytest.mark.parametrize("above", [False, True], ids=["trunk_below", "trunk_above"])
def test_drop_from_topmetal2_encloses_its_cuts(kit, width, above):
    c = Canvas(kit, "t")
    trunk = Box(0, 10, 2.0, 30) if above else Box(0, -20, 2.0, 0)
    channel.drop(c, "A", "TopMetal2", trunk, 5.0, width, 1)
    for cut, layer, rule in DROP_CUTS:
        bare = bare_cuts(kit, c.layout, c.top, cut, layer, kit.rule(rule) if rule else 0.0)
        assert bare.area() == 0, (cut, layer)
    check_space(c)


def canvas_with(kit, shapes):
    c = Canvas(kit, "t")
    for layer, net, box in shapes:
        c.box(layer, box, net)
    return c


def pair(gap, width=0.16, run=2.0, nets=("A", "B"), layer="Metal1"):
    a = (layer, nets[0], Box(0, 0, width, run))
    b = (layer, nets[1], Box(width + gap, 0, 2 * width + gap, run))
    return [a, b]


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("shapes, ok", [
    (pair(0.18), True),
    (pair(0.175), False),
    (pair(0.21, width=0.31), False),            # wide line, 2 um run: 0.22 um
    (pair(0.22, width=0.31), True),
    (pair(0.21, width=0.31, run=1.0), True),    # the wide rule needs a run over 1 um
    (pair(0.0), False),                          # two nets touch
    (pair(0.1, nets=("A", "A")), False),         # one net, a gap under the rule is a notch
    (pair(0.0, nets=("A", "A")), True),
    (pair(0.21, layer="Metal2"), True),
    (pair(0.205, layer="Metal2"), False),
    (pair(0.215, width=0.19, run=0.19, nets=("A", "A"), layer="Via1"), False),
    (pair(0.22, width=0.19, run=0.19, nets=("A", "A"), layer="Via1"), True),
], ids=lambda v: str(v) if isinstance(v, bool) else None)
def test_space_check(kit, shapes, ok, order):
    c = canvas_with(kit, shapes[::order])
    if ok:
        check_space(c)
    else:
        with pytest.raises(RoutingError):
            check_space(c)


def test_space_check_far_apart_in_many_bins(kit):
    shapes = [("Metal1", "N%d" % i, Box(3.0 * i, 0, 3.0 * i + 0.16, 50)) for i in range(40)]
    check_space(canvas_with(kit, shapes))
    shapes.append(("Metal1", "X", Box(3.0 * 17 + 0.3, 30, 3.0 * 17 + 0.5, 30.2)))
    with pytest.raises(RoutingError, match="N17 and X"):
        check_space(canvas_with(kit, shapes))


def test_space_check_of_a_layer_with_no_rule_fails(kit):
    c = Canvas(kit, "t")
    c.keep("Metal9", "A", Box(0, 0, 1, 1))
    with pytest.raises(metal.MetalError):
        check_space(c)


@pytest.mark.parametrize("n, room, want", [
    (1, 0.2, (1, 1, 0.22)),
    (5, 1.0, (3, 2, 0.22)),
    (2, 0.2, (2, 1, 0.22)),
    (16, 2.0, (4, 4, 0.29)),                     # over three rows and columns: V1_b1
])
def test_cut_arrays(kit, n, room, want):
    c = Cuts(kit, "Via2", n, room)
    assert (c.nx, c.ny, c.space) == want
    assert c.nx * c.ny >= n
    assert c.h + 2 * 0.005 <= room + 1e-9 or c.ny == 1


@pytest.mark.parametrize("order", [1, -1])
def test_farthest_diffusion_picks_the_worst(kit, order):
    inner = Box(0, 0, 100, 30)
    near = Box(1, 1, 2, 29)                     # 2 um from the left side
    far = Box(40, 5, 45, 10)                    # 10 um from the bottom side
    d, x, y = rings.farthest_from(kit, inner, [near, far][::order])
    assert d == pytest.approx(10.0)
    assert (x, y) == (pytest.approx(45), pytest.approx(10))


@pytest.mark.parametrize("half, ok", [(20.0, True), (20.01, False)])
def test_latchup_limit(kit, half, ok):
    inner = Box(0, 0, 2 * half, 2 * half)
    unit = Box(half - 1, half - 1, half + 1, half + 1)
    r = Ring(kind="ptap", net="VSS", spacing=0.34, width=0.3, encloses=[])
    if ok:
        rings.check_latchup(kit, r, inner, [unit])
    else:
        with pytest.raises(DescriptionError, match="LU.b"):
            rings.check_latchup(kit, r, inner, [unit])


def test_latchup_rule_of_an_ntap_ring_is_lu_a(kit):
    r = Ring(kind="ntap", net="VDD", spacing=0.34, width=0.3, encloses=[])
    with pytest.raises(DescriptionError, match="LU.a"):
        rings.check_latchup(kit, r, Box(0, 0, 50, 50), [Box(24, 24, 26, 26)])


def test_strap_is_drawn_at_its_rule_width(kit):
    placed = Tiler(kit).place(design.part(design.load(str(ROOT / "specs" / "ldo_ssr.yaml")), "follower"))
    [strap] = [b for layer, net, b in placed.canvas.metal if layer == "Metal2" and net == "VSS"]
    assert (strap.y0, strap.y1) == (pytest.approx(6.78), pytest.approx(6.98))
    assert strap.h == pytest.approx(kit.rule("Mn_a"))


@pytest.mark.parametrize("under, ok", [(0.5e-9, True), (1.5e-9, False)])
def test_width_just_under_wmin_is_refused(kit, under, ok):
    decl = kit.library.layout().pcell_declaration(kit.pcell("sg13_hv_nmos"))
    wmin = units.si_um({p.name: p.default for p in decl.get_parameters()}["Wmin"])
    dev = Device("MA", "sg13_hv_nmos", {"w": "%.10fu" % (wmin - under), "l": "0.45u", "ng": "1"}, {})
    if ok:
        units.check_size(kit, dev)
    else:
        with pytest.raises(DescriptionError, match="under the PCell's Wmin"):
            units.check_size(kit, dev)
