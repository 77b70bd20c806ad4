"""Wire width and via count from a net's DC current and the kit's DCCURRENTDENSITY.

    width = max(W_min, ceil_grid(I / J))      J in mA/um of width (routing layer, tech LEF)
    vias  = max(1, ceil(I / J_cut))           J_cut in mA per cut (via layer, tech LEF)

The tech LEF gives one AVERAGE figure per layer; patlo reads a cut layer's figure as mA per cut
(the kit's Via1 to Via4 carry 0.4, TopVia2 10). Rule names for the least width: M1_a (Metal1),
Mn_a (Metal2 to Metal5), from the kit's rule file.
"""
import math

MIN_WIDTH_RULE = {"Metal1": "M1_a", "Metal2": "Mn_a", "Metal3": "Mn_a", "Metal4": "Mn_a",
                  "Metal5": "Mn_a"}


class MetalError(ValueError):
    pass


def _grid_up(x, grid):
    n = math.ceil(round(x / grid, 6))
    return n * grid


def _current(i_ma):
    if isinstance(i_ma, bool) or not isinstance(i_ma, (int, float)) or not math.isfinite(i_ma) \
            or i_ma < 0:
        raise MetalError("current must be a number of mA >= 0, not %r" % (i_ma,))
    return float(i_ma)


def width_um(kit, layer, i_ma):
    """Least width of `layer` that carries i_ma at the kit's average current density."""
    i = _current(i_ma)
    if layer not in MIN_WIDTH_RULE:
        raise MetalError("no width rule for layer %s" % layer)
    wmin = kit.rule(MIN_WIDTH_RULE[layer])
    j = kit.density(layer)
    grid = kit.rule("grid")
    return round(max(wmin, _grid_up(i / j, grid)), 6)


def via_count(kit, via_layer, i_ma):
    """Least number of cuts of `via_layer` that carry i_ma."""
    i = _current(i_ma)
    if not (via_layer.startswith("Via") or via_layer.startswith("TopVia")):
        raise MetalError("%s is not a via layer" % via_layer)
    j = kit.density(via_layer)
    return max(1, math.ceil(round(i / j, 9)))
