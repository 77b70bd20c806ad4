"""Wire width and via count from DC current (patlo/metal.py), against hand numbers.

Kit figures (sg13g2_tech.lef DCCURRENTDENSITY AVERAGE; sg13g2_tech_default.json):
  Metal1 1 mA/um, Metal2 2 mA/um, Via1 0.4 mA per cut, Mn_a 0.2 um, M1_a 0.16 um, grid 0.005 um.
"""
import pytest

from patlo import metal
from patlo.kit import Kit, KitError
from patlo.metal import MetalError


@pytest.fixture(scope="module")
def kit():
    return Kit()


def test_kit_figures_are_the_hand_numbers(kit):
    # the hand calculations below use these; if the kit changes, they must be redone
    assert kit.density("Metal1") == 1.0
    assert kit.density("Metal2") == 2.0
    assert kit.density("Via1") == 0.4
    assert kit.rule("grid") == 0.005
    assert kit.rule("Mn_a") == 0.2


def test_metal2_no_current_gives_least_width(kit):
    assert metal.width_um(kit, "Metal2", 0) == kit.rule("Mn_a")


def test_metal2_2ma(kit):
    # W = I / J = 2 mA / 2 mA/um = 1.0 um (above Mn_a = 0.2 um)
    j = kit.density("Metal2")
    assert metal.width_um(kit, "Metal2", 2.0) == pytest.approx(2.0 / j, abs=1e-9)
    assert metal.width_um(kit, "Metal2", 2.0) == pytest.approx(1.0, abs=1e-9)


def test_metal1_1ma(kit):
    # W = 1 mA / 1 mA/um = 1.0 um (above M1_a = 0.16 um)
    assert metal.width_um(kit, "Metal1", 1.0) == pytest.approx(1.0, abs=1e-9)


@pytest.mark.parametrize("w_um", [0.2, 1.0], ids=["least_width", "one_um"])
def test_one_grid_step_more_current_one_grid_step_more_width(kit, w_um):
    # Metal2, J = 2 mA/um: W carries J W; J (W + grid) needs W + grid, and so does anything
    # just above J W.  W = 0.2: 0.4 mA -> 0.2, 0.41 mA -> 0.205, 0.4001 mA -> 0.205.
    # W = 1.0: 2 mA -> 1.0, 2.01 mA -> 1.005, 2.0001 mA -> 1.005.
    j = kit.density("Metal2")
    g = kit.rule("grid")
    assert metal.width_um(kit, "Metal2", j * w_um) == pytest.approx(w_um, abs=1e-9)
    assert metal.width_um(kit, "Metal2", j * (w_um + g)) == pytest.approx(w_um + g, abs=1e-9)
    assert metal.width_um(kit, "Metal2", j * w_um + 1e-4) == pytest.approx(w_um + g, abs=1e-9)


@pytest.mark.parametrize("i_ma, cuts", [
    (0.0, 1),      # at least one cut
    (0.4, 1),      # 0.4 / 0.4 = 1
    (0.4001, 2),   # just above one cut's 0.4 mA
    (2.0, 5),      # 2 / 0.4 = 5
])
def test_via1_cuts(kit, i_ma, cuts):
    assert metal.via_count(kit, "Via1", i_ma) == cuts


@pytest.mark.parametrize("i_ma", [-0.1, float("nan"), "1", None, True],
                         ids=["negative", "nan", "string", "none", "bool"])
@pytest.mark.parametrize("fn, layer", [(metal.width_um, "Metal2"), (metal.via_count, "Via1")],
                         ids=["width", "vias"])
def test_bad_current_fails(kit, fn, layer, i_ma):
    with pytest.raises(MetalError):
        fn(kit, layer, i_ma)


@pytest.mark.parametrize("fn, layer", [(metal.width_um, "Metal2"), (metal.via_count, "Via1")],
                         ids=["width", "vias"])
def test_infinite_current_fails_with_metal_error(kit, fn, layer):
    with pytest.raises(MetalError):
        fn(kit, layer, float("inf"))


def test_unknown_layer_fails(kit):
    with pytest.raises(MetalError):
        metal.width_um(kit, "Metal9", 1.0)
    with pytest.raises((MetalError, KitError)):
        metal.via_count(kit, "Via9", 1.0)


def test_via_count_refuses_a_routing_layer(kit):
    # Metal2's figure is mA per um of width, not mA per cut
    with pytest.raises((MetalError, KitError)):
        metal.via_count(kit, "Metal2", 1.0)
