import copy
import math

from . import kit as kitmod
from . import patterns
from .placement import (Description, Device, Slot, Ring, Net, validate, DescriptionError, RING_KINDS,
                        MAX_SLOTS)


def _um(v, what):
    if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v) or v <= 0:
        raise DescriptionError("%s must be a positive size in um, not %r" % (what, v))
    # ten digits, so that a size off the grid stays off it and is refused, not rounded
    return "%.10gu" % v


def unit_params(dev, w=None, l=None, **extra):
    """PCell strings for one unit. MOS: w, l, ng; resistors: w, l, b; MIM: w, l."""
    kitmod.check_device(dev)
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
    if isinstance(units, int) and units > MAX_SLOTS:
        raise DescriptionError("units: %d is over the %d slots a primitive may hold" % (units, MAX_SLOTS))
    grid = patterns.fill(pattern, units)
    if isinstance(dummies, int) and dummies >= 0:
        slots = (len(grid) + 2 * dummies) * (len(grid[0]) + 2 * dummies)
        if slots > MAX_SLOTS:
            raise DescriptionError("dummies: %d units with %d dummies deep take %d slots, over the %d "
                                   "a primitive may hold" % (units, dummies, slots, MAX_SLOTS))
    full = patterns.with_dummies(grid, dummies)
    bulk = bulk or default_bulk(dev)
    rail = rail or bulk
    up = unit_params(dev, **params)
    letters = patterns.letters(grid)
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
    grid = patterns.fill(pattern, units)
    if len(patterns.letters(grid)) != 2:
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
    pattern = patterns.ratio_pattern(tuple(ratio))
    units = sum(len(r) for r in pattern.split("/"))
    desc = UnitArray(dev, units, pattern, dummies, name=name, ring=None,
                     nets={"A": {"s": "S", "g": "DA"}, "B": {"s": "S", "g": "DA"}},
                     bulk=bulk, currents=currents, w=w, l=l)
    bulk = desc.device("MA").nets["b"]
    desc.ports = ["DA", "DB", "S", bulk]
    if ring:
        desc = GuardRing(ring, desc, net=bulk)
    return validate(desc)


def GuardRing(kind, around, spacing=None, width=None, net=None):
    """A closed tap ring around every device of `around`. spacing (um, from the units' drawn
    outline to the ring's diffusion) and width (um of diffusion) default to the least the
    kit's rules allow (Kit.ring_size)."""
    if kind not in RING_KINDS:
        raise DescriptionError("ring: unknown ring kind '%s' (ptap or ntap)" % kind)
    dspace, dwidth = kitmod.Kit().ring_size(kind)
    desc = copy.deepcopy(around)
    net = net or (desc.ports[-1] if desc.ports else "VSS")
    desc.rings.append(Ring(kind=kind, net=net, spacing=float(spacing or dspace),
                           width=float(width or dwidth), encloses=[d.name for d in desc.devices]))
    if not desc.net(net):
        desc.nets.append(Net(name=net, pins=[]))
    if net not in desc.ports:
        desc.ports.append(net)
    return validate(desc)
