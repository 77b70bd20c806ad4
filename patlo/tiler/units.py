from .. import kit as kitmod
from ..placement import DescriptionError
from .draw import Box, on_grid, near_grid

# the largest width or length of a unit, in um
MAX_SIZE_UM = 1000.0

# Same-layer space rule of each layer a unit may draw (rule names of the kit's rule file).
# Thick oxide and n-well are not here: one cover of each is drawn over the whole array, so the
# units' own shapes merge (TGO.e and NW.b would otherwise ask 0.86 and 0.62 um between units).
SPACE_RULE = {"Activ": "Act_b", "GatPoly": "Gat_b", "Metal1": "M1_b",
              "EXTBlock": "EXTB_b", "SalBlock": "Sal_b", "pSD": "pSD_b", "Cont": "Cnt_b"}
COVER_LAYERS = ("ThickGateOx", "NWell")


class Unit:
    """One PCell variant and what the tiler needs of it, in the unit's own coordinates.
    pins: terminal -> (Metal1 box, exit side); a MOS gate's box is its contact pad.
    gate: the poly extension and contact that the tiler adds above a MOS unit's gate.
    active: a MOS unit's diffusion, which the latch-up rules keep near a tie."""

    __slots__ = ("cell", "bbox", "pins", "gap", "gate", "active")

    def __init__(self, cell, bbox, pins, gap, gate, active=None):
        self.cell, self.bbox, self.pins, self.gap, self.gate = cell, bbox, pins, gap, gate
        self.active = active


def si_um(text):
    """'4u' -> 4.0, '600n' -> 0.6 (um); None where the string is no size."""
    scale = {"u": 1.0, "n": 1e-3, "m": 1e3}
    t = str(text).strip()
    try:
        if t and t[-1] in scale:
            return float(t[:-1]) * scale[t[-1]]
        return float(t) * 1e6
    except ValueError:
        return None


def check_size(kit, dev):
    """Refuse sizes the PCell draws broken (signoff help drawn, traps): a width or length
    under the PCell's own Wmin or Lmin, or off the kit's grid."""
    decl = kit.library.layout().pcell_declaration(kit.pcell(dev.kind))
    defaults = {p.name: p.default for p in decl.get_parameters()}
    grid = kit.rule("grid")
    for key, least in (("w", "Wmin"), ("l", "Lmin")):
        if key not in dev.params:
            raise DescriptionError("devices: %s has no %s" % (dev.name, key))
        v = si_um(dev.params[key])
        lo = si_um(defaults.get(least, "0"))
        if v is None or lo is None:
            raise DescriptionError("devices: %s.%s = '%s' is not a size" % (dev.name, key, dev.params[key]))
        if v > MAX_SIZE_UM:
            raise DescriptionError("devices: %s.%s = %.10gu is over the tiler's %g um"
                                   % (dev.name, key, v, MAX_SIZE_UM))
        if v < lo - 1e-9:
            raise DescriptionError("devices: %s.%s = %.10gu is under the PCell's %s of %gu"
                                   % (dev.name, key, v, least, lo))
        if abs(v / grid - round(v / grid)) > 1e-6:
            raise DescriptionError("devices: %s.%s = %.10gu is off the %g um grid" % (dev.name, key, v, grid))
    if dev.kind in kitmod.MOS and dev.params.get("ng", "1") != "1":
        raise DescriptionError("devices: %s units are drawn with ng = 1 only" % dev.name)
    if dev.kind in kitmod.RESISTORS and dev.params.get("b", "0") != "0":
        raise DescriptionError("devices: %s units are drawn straight (b = 0) only" % dev.name)


def pcell(canvas, dev):
    cell = canvas.layout.create_cell(canvas.kit.pcell(dev.kind), "SG13_dev", dict(dev.params))
    if cell is None:
        raise DescriptionError("devices: the kit's PCell for %s did not build" % dev.kind)
    return cell


def build(canvas, dev):
    kit = canvas.kit
    check_size(kit, dev)
    layout = canvas.layout
    cell = pcell(canvas, dev)
    b = cell.dbbox()
    bbox = Box(b.left, b.bottom, b.right, b.top)

    shapes = {}
    for li in layout.layer_indexes():
        info = layout.get_info(li)
        boxes = [s.dbbox() for s in cell.shapes(li).each()]
        if boxes:
            shapes[(info.layer, info.datatype)] = [Box(x.left, x.bottom, x.right, x.top) for x in boxes]
    gap = 0.0
    for name, rule in SPACE_RULE.items():
        if kit.layer(name) in shapes:
            gap = max(gap, kit.rule(rule))

    # units stand side by side at the outline of what they do not share, since one cover of
    # thick oxide and one of n-well spans the array
    covers = {kit.layer(name) for name in COVER_LAYERS}
    spans = [(b.x0, b.x1) for key, boxes in shapes.items() if key not in covers
             for b in boxes if b.w > 0]
    bbox = Box(min(x for x, _ in spans), bbox.y0, max(x for _, x in spans), bbox.y1)

    m1 = sorted(shapes.get(kit.layer("Metal1"), []), key=lambda x: (x.x0, x.y0))
    gate = active = None
    if dev.kind in kitmod.MOS:
        if len(m1) != 2:
            raise DescriptionError("devices: %s unit has %d Metal1 shapes, not 2" % (dev.name, len(m1)))
        poly = max(shapes[kit.layer("GatPoly")], key=lambda x: x.h)
        active = max(shapes[kit.layer("Activ")], key=lambda x: x.w * x.h)
        gate = _gate(kit, poly, active)
        pins = {"s": (m1[0], "bottom"), "d": (m1[1], "top"), "g": (gate["pad"], "top")}
    elif dev.kind in kitmod.RESISTORS:
        if len(m1) != 2:
            raise DescriptionError("devices: %s unit has %d contacts" % (dev.name, len(m1)))
        lo, hi = sorted(m1, key=lambda x: x.y0)
        pins = {"bot": (lo, "bottom"), "top": (hi, "top")}
    else:
        raise DescriptionError("devices: no pins known for %s" % dev.kind)
    return Unit(cell, bbox, pins, on_grid(kit, gap), gate, active)


def _gate(kit, poly, active):
    """Poly extension, contact and Metal1 pad above a MOS unit's gate: the contact Cnt_e above
    the diffusion, Cnt_d of poly round it, Metal1 with the endcap M1_c1 above and below and
    M1_c at the sides, so the pad is no wider than a least Metal1 line."""
    c = kit.rule("Cnt_a")
    x0 = near_grid(kit, poly.cx - c / 2)
    y0 = on_grid(kit, active.y1 + kit.rule("Cnt_e"))
    cont = Box(x0, y0, x0 + c, y0 + c)
    ext = Box(poly.x0, active.y1, poly.x1, cont.y1 + kit.rule("Cnt_d"))
    side, cap = kit.rule("M1_c"), kit.rule("M1_c1")
    pad = Box(cont.x0 - side, cont.y0 - cap, cont.x1 + side, cont.y1 + cap)
    if pad.w < kit.rule("M1_a"):
        grow = (kit.rule("M1_a") - pad.w) / 2
        pad = Box(pad.x0 - grow, pad.y0, pad.x1 + grow, pad.y1)
    return {"poly": ext, "cont": cont, "pad": pad}


def draw(canvas, unit, x, y, nets):
    """One unit at (x, y): its PCell, a MOS gate's contact, and its pins kept for the space
    check under their nets. Returns terminal -> (pin box placed, exit side)."""
    canvas.instance(unit.cell, x, y)
    if unit.gate:
        canvas.box("GatPoly", unit.gate["poly"].moved(x, y))
        canvas.box("Cont", unit.gate["cont"].moved(x, y))
    out = {}
    for term, (box, side) in unit.pins.items():
        placed = box.moved(x, y)
        if term == "g":
            canvas.box("Metal1", placed, nets[term])
        else:
            canvas.keep("Metal1", nets[term], placed)
        out[term] = (placed, side)
    return out


def covers(canvas):
    """One box of each cover layer over all unit shapes of that layer, so units merge."""
    for name in COVER_LAYERS:
        li = canvas.layer(name)
        b = canvas.top.dbbox_per_layer(li)
        if not b.empty():
            canvas.box(name, Box(b.left, b.bottom, b.right, b.top))
