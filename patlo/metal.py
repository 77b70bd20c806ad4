import math

MIN_WIDTH_RULE = {"Metal1": "M1_a", "Metal2": "Mn_a", "Metal3": "Mn_a", "Metal4": "Mn_a",
                  "Metal5": "Mn_a", "TopMetal1": "TM1_a", "TopMetal2": "TM2_a"}
# space rules of a layer: plain, then (space, wider than, parallel run over) for wide lines
SPACE_RULES = {"Metal1": ("M1_b", ("M1_e", "M1_e_w", "M1_e_cr"), ("M1_f", "M1_f_w", "M1_f_cr"))}
for _m in ("Metal2", "Metal3", "Metal4", "Metal5"):
    SPACE_RULES[_m] = ("Mn_b", ("Mn_e", "Mn_e_w", "Mn_e_cr"), ("Mn_f", "Mn_f_w", "Mn_f_cr"))
SPACE_RULES["TopMetal1"] = ("TM1_b",)
SPACE_RULES["TopMetal2"] = ("TM2_b", ("TM2_bR", "TM2_bR_w", "TM2_bR_cr"))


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
    """Least width of `layer` that carries i_ma at the kit's average current density
    (DCCURRENTDENSITY AVERAGE of the tech LEF, mA/um): max(M1_a or Mn_a, I / J on the grid)."""
    i = _current(i_ma)
    if layer not in MIN_WIDTH_RULE:
        raise MetalError("no width rule for layer %s" % layer)
    wmin = kit.rule(MIN_WIDTH_RULE[layer])
    j = kit.density(layer)
    grid = kit.rule("grid")
    return round(max(wmin, _grid_up(i / j, grid)), 6)


def via_count(kit, via_layer, i_ma):
    """Least number of cuts of `via_layer` that carry i_ma. The tech LEF gives one AVERAGE
    figure for a cut layer, read here as mA per cut (0.4 for Via1 to Via4, 10 for TopVia2)."""
    i = _current(i_ma)
    if not (via_layer.startswith("Via") or via_layer.startswith("TopVia")):
        raise MetalError("%s is not a via layer" % via_layer)
    j = kit.density(via_layer)
    return max(1, math.ceil(round(i / j, 9)))


def space_um(kit, layer, width, run=float("inf")):
    """Least space beside a line of `layer` that is `width` wide, over a parallel run of `run`
    um (the wider of the two lines sets the rule)."""
    if layer not in SPACE_RULES:
        raise MetalError("no space rule for layer %s" % layer)
    plain, *wide = SPACE_RULES[layer]
    space = kit.rule(plain)
    for rule, over_width, over_run in wide:
        if width > kit.rule(over_width) + 1e-9 and run > kit.rule(over_run) + 1e-9:
            space = max(space, kit.rule(rule))
    return space
