import copy
import math

from . import kit as kitmod
from . import patterns
from .placement import (Description, Device, Slot, Ring, Net, validate, DescriptionError, RING_KINDS,
                        MAX_SLOTS, check_net, check_ring_size)


def _um(v, what):
    if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v) or v <= 0:
        raise DescriptionError("%s must be a positive size in um, not %r" % (what, v))
    # ten digits, so that a size off the grid stays off it and is refused, not rounded
    return "%.10gu" % v


# PCell parameters a unit takes besides w and l
UNIT_EXTRAS = {"sg13_hv_nmos": ("ng",), "sg13_hv_pmos": ("ng",), "rhigh": ("b",), "rppd": ("b",),
               "cap_cmim": ()}


def unit_params(dev, w=None, l=None, **extra):
    """PCell strings for one unit. MOS: w, l, ng; resistors: w, l, b; MIM: w, l."""
    kitmod.check_device(dev)
    for k in extra:
        if k == "m":
            raise DescriptionError("m: %s units are repeated as instances and never given m; "
                                   "ask for more units instead" % dev)
        if k not in UNIT_EXTRAS[dev]:
            raise DescriptionError("%s: not a parameter of %s units, which take %s"
                                   % (k, dev, ", ".join(("w", "l") + UNIT_EXTRAS[dev])))
    p = {}
    if w is not None:
        p["w"] = _um(w, "w")
    if l is not None:
        p["l"] = _um(l, "l")
    if dev in kitmod.MOS:
        p.setdefault("ng", "1")
    if dev in kitmod.RESISTORS:
        p.setdefault("b", "0")   # one straight body: the kit's LVS and the PCell agree on l
    for k, v in extra.items():
        p[k] = v if isinstance(v, str) else "%g" % v
    for k in ("w", "l"):
        if k not in p:
            raise DescriptionError("%s needs %s" % (dev, k))
    return p


def default_nets(dev, letter, bulk):
    if dev in kitmod.MOS:
        return {"d": "D" + letter, "g": "G" + letter, "s": "S" + letter, "b": bulk}
    if dev in kitmod.RESISTORS:
        return {"1": letter + "1", "2": letter + "2", "bn": bulk}
    return {"plus": letter + "P", "minus": letter + "M"}


def default_bulk(dev):
    return "VDD" if dev == "sg13_hv_pmos" else "VSS"


PREFIX = {"sg13_hv_nmos": "M", "sg13_hv_pmos": "M", "rhigh": "R", "rppd": "R", "cap_cmim": "C"}


def UnitArray(dev, units, pattern, dummies=0, name="array", ring=None, nets=None, bulk=None,
              currents=None, rail=None, **params):
    """N units of one device kind split among A, B, ... by `pattern`: MOS and MIM units of a
    device in parallel, resistor units in series in slot order.

    nets: {letter: {terminal: net}} to join devices (a shared source, a chain); default one set of
    nets a letter. bulk: the body or substrate net; rail: where dummies go (default bulk)."""
    kitmod.check_device(dev)
    up = unit_params(dev, **params)
    check_slots(pattern, units, dummies)
    grid = patterns.fill(pattern, units)
    full = patterns.with_dummies(grid, dummies)
    if bulk is None:
        bulk = default_bulk(dev)
    if rail is None:
        rail = bulk
    letters = patterns.letters(grid)
    for L, joined in (nets or {}).items():
        if L not in letters:
            raise DescriptionError("nets: the pattern '%s' has no device %s" % (pattern, L))
        if not isinstance(joined, dict):
            raise DescriptionError("nets.%s: a mapping of terminal to net, not %r" % (L, joined))
    devices = []
    for L in letters:
        n = default_nets(dev, L, bulk)
        if nets and L in nets:
            n.update(nets[L])
        devices.append(Device(name=PREFIX[dev] + L, kind=dev, params=dict(up), nets=n))
    slots = []
    nrows = len(full)
    for r, row in enumerate(full):
        for c, ch in enumerate(row):
            # row 0 of the pattern is drawn on top
            rr = nrows - 1 - r
            if ch is None:
                slots.append(Slot(row=rr, col=c, device=devices[0].name, dummy=True, rail=rail))
            else:
                slots.append(Slot(row=rr, col=c, device=PREFIX[dev] + ch))
    desc = Description(name=name, devices=devices, slots=slots)
    desc.nets = _nets(desc, currents or {})
    desc.ports = _ports(desc)
    if ring:
        desc = GuardRing(ring, desc, net=bulk)
    return validate(desc)


def check_slots(pattern, units, dummies):
    """Refuse a grid of more than MAX_SLOTS from the counts alone, before any pattern is expanded."""
    if patterns.check_units(units) > MAX_SLOTS:
        raise DescriptionError("units: %d is over the %d slots a primitive may hold" % (units, MAX_SLOTS))
    rows, cols = patterns.shape(pattern, units, dummies)
    if rows * cols > MAX_SLOTS:
        raise DescriptionError("dummies: %d units with %d dummies deep take %d slots, over the %d "
                               "a primitive may hold" % (units, dummies, rows * cols, MAX_SLOTS))


def _nets(desc, currents):
    out = {}
    for d in desc.devices:
        for t, n in d.nets.items():
            out.setdefault(n, []).append("%s.%s" % (d.name, t))
    for s in desc.slots:
        if s.dummy:
            out.setdefault(s.rail, [])
    bad = set(currents) - set(out)
    if bad:
        raise DescriptionError("currents: no net %s" % ", ".join(sorted(bad)))
    return [Net(name=n, pins=p, current_ma=float(currents.get(n, 0.0))) for n, p in out.items()]


def _ports(desc):
    """Signal nets in order of first use, then the bulk and dummy rails."""
    rails = {s.rail for s in desc.slots if s.dummy}
    rails |= {d.nets[t] for d in desc.devices for t in ("b", "bn") if t in d.nets}
    sig = [n.name for n in desc.nets if n.name not in rails]
    return sig + [n.name for n in desc.nets if n.name in rails]


def Pair(dev, w, l, units, pattern, dummies=0, ring=None, name="pair", currents=None, bulk=None):
    """Two matched MOS devices with a common source S, common-centroid by `pattern`.
    Ports: DA DB GA GB S and the bulk net."""
    if dev not in kitmod.MOS:
        kitmod.check_device(dev)
        raise DescriptionError("Pair takes a MOS device, not %s" % dev)
    check_slots(pattern, units, dummies)
    if len(patterns.letters(patterns.parse(pattern))) != 2:
        raise DescriptionError("pattern: a pair needs the letters A and B")
    desc = UnitArray(dev, units, pattern, dummies, name=name, ring=None,
                     nets={"A": {"s": "S"}, "B": {"s": "S"}}, bulk=bulk, currents=currents,
                     w=w, l=l)
    bulk = desc.device("MA").nets["b"]
    desc.ports = ["DA", "DB", "GA", "GB", "S", bulk]
    if ring:
        desc = GuardRing(ring, desc, net=bulk)
    return validate(desc)


def Mirror(dev, w, l, ratio=(1, 4), dummies=0, ring=None, name="mirror", currents=None, bulk=None):
    """A current mirror A:B = ratio, A diode-connected, common source S; the pattern is derived
    from the ratio and centroid-balanced. Ports: DA (the input) DB S and the bulk net."""
    if dev not in kitmod.MOS:
        kitmod.check_device(dev)
        raise DescriptionError("Mirror takes a MOS device, not %s" % dev)
    ratio = patterns.check_ratio(ratio)
    # bound the ratio before its pattern is built, then the pattern, whose two rows hold it twice
    _check_ratio_units(ratio, sum(ratio))
    pattern = patterns.ratio_pattern(ratio)
    units = sum(len(r) for r in pattern.split("/"))
    _check_ratio_units(ratio, units)
    desc = UnitArray(dev, units, pattern, dummies, name=name, ring=None,
                     nets={"A": {"s": "S", "g": "DA"}, "B": {"s": "S", "g": "DA"}},
                     bulk=bulk, currents=currents, w=w, l=l)
    bulk = desc.device("MA").nets["b"]
    desc.ports = ["DA", "DB", "S", bulk]
    if ring:
        desc = GuardRing(ring, desc, net=bulk)
    return validate(desc)


def _check_ratio_units(ratio, units):
    if units > MAX_SLOTS:
        raise DescriptionError("ratio: %d:%d takes %d units, over the %d slots a primitive may hold"
                               % (ratio[0], ratio[1], units, MAX_SLOTS))


def GuardRing(kind, around, spacing=None, width=None, net=None):
    """A closed tap ring around every device of `around`. spacing (um, from the units' drawn
    outline to the ring's diffusion) and width (um of diffusion) default to the least the
    kit's rules allow (Kit.ring_size), and neither may pass the latch-up rule of the ring's kind
    (placement.ring_limits)."""
    if kind not in RING_KINDS:
        raise DescriptionError("ring: unknown ring kind '%s' (ptap or ntap)" % kind)
    if not isinstance(around, Description):
        raise DescriptionError("around: a ring goes around a description, not a %s" % type(around).__name__)
    dspace, dwidth = kitmod.Kit().ring_size(kind)
    spacing = dspace if spacing is None else check_ring_size(kind, "spacing", spacing, "spacing")
    width = dwidth if width is None else check_ring_size(kind, "width", width, "width")
    desc = copy.deepcopy(around)
    if net is None:
        net = desc.ports[-1] if desc.ports else "VSS"
    check_net(net, "net")
    desc.rings.append(Ring(kind=kind, net=net, spacing=spacing, width=width,
                           encloses=[d.name for d in desc.devices]))
    if not desc.net(net):
        desc.nets.append(Net(name=net, pins=[]))
    if net not in desc.ports:
        desc.ports.append(net)
    return validate(desc)
