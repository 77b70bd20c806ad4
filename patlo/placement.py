import json
import math
import re
from dataclasses import dataclass, field, asdict
from typing import Dict, List, Optional

from . import kit as kitmod

RING_KINDS = kitmod.RING_KINDS
# the most slots (units and dummies) a description may hold
MAX_SLOTS = 16384
ORIENTS = ("R0", "MX", "MY", "R180")
TERMINALS = {
    "sg13_hv_nmos": ("d", "g", "s", "b"),
    "sg13_hv_pmos": ("d", "g", "s", "b"),
    "rhigh": ("1", "2", "bn"),
    "rppd": ("1", "2", "bn"),
    "cap_cmim": ("plus", "minus"),
}


class DescriptionError(ValueError):
    """A description that cannot be drawn or netlisted; the message names the field."""


@dataclass
class Device:
    name: str
    kind: str                      # kit device name
    params: Dict[str, str]         # the kit's PCell strings, one unit
    nets: Dict[str, str]           # terminal -> net


@dataclass
class Slot:
    row: int
    col: int
    device: str                    # device name; a dummy copies this device's unit
    dummy: bool = False
    rail: str = ""                 # a dummy's every terminal goes here
    orient: str = "R0"


@dataclass
class Ring:
    kind: str                      # ptap or ntap
    net: str
    spacing: float                 # um from the enclosed devices' outline to the ring's diffusion
    width: float                   # um of diffusion
    encloses: List[str]            # device names


@dataclass
class Net:
    name: str
    pins: List[str]                # 'device.terminal'
    current_ma: float = 0.0        # DC current, for metal sizing


@dataclass
class Child:
    description: "Description"
    x: float = 0.0
    y: float = 0.0
    nets: Dict[str, str] = field(default_factory=dict)   # child port -> parent net; default same name
    name: str = ""                                        # instance name; default the child's name

    def net_of(self, port):
        return self.nets.get(port, port)

    def instance(self):
        return self.name or self.description.name


@dataclass
class Description:
    name: str
    devices: List[Device] = field(default_factory=list)
    slots: List[Slot] = field(default_factory=list)
    rings: List[Ring] = field(default_factory=list)
    nets: List[Net] = field(default_factory=list)
    children: List[Child] = field(default_factory=list)
    ports: List[str] = field(default_factory=list)

    # -- helpers ------------------------------------------------------------
    def device(self, name):
        for d in self.devices:
            if d.name == name:
                return d
        raise DescriptionError("devices: no device named '%s'" % name)

    def units(self, name):
        """Active slots of one device, in row-major order (the order of a series string)."""
        return sorted((s for s in self.slots if s.device == name and not s.dummy),
                      key=lambda s: (s.row, s.col))

    def series_nodes(self, name):
        """Nodes n0..nN of the resistor string of device `name` (N units): n0 on terminal 1,
        nN on terminal 2."""
        dev = self.device(name)
        n = len(self.units(name))
        inner = ["%s_%d" % (dev.name.lower(), i) for i in range(1, n)]
        return [dev.nets["1"]] + inner + [dev.nets["2"]]

    def net(self, name):
        for n in self.nets:
            if n.name == name:
                return n
        return None

    def rows(self):
        return 1 + max(s.row for s in self.slots) if self.slots else 0

    def cols(self):
        return 1 + max(s.col for s in self.slots) if self.slots else 0

    # -- JSON ---------------------------------------------------------------
    def to_dict(self):
        return asdict(self)

    def to_json(self):
        return json.dumps(self.to_dict(), indent=1, sort_keys=True)

    @classmethod
    def from_dict(cls, d):
        try:
            return cls(
                name=d["name"],
                devices=[Device(**x) for x in d.get("devices", [])],
                slots=[Slot(**x) for x in d.get("slots", [])],
                rings=[Ring(**x) for x in d.get("rings", [])],
                nets=[Net(**x) for x in d.get("nets", [])],
                children=[Child(description=cls.from_dict(c["description"]), x=c.get("x", 0.0),
                                y=c.get("y", 0.0), nets=dict(c.get("nets", {})),
                                name=c.get("name", ""))
                          for c in d.get("children", [])],
                ports=list(d.get("ports", [])),
            )
        except (KeyError, TypeError) as e:
            raise DescriptionError("description: unreadable field (%s)" % e)

    @classmethod
    def from_json(cls, text):
        try:
            d = json.loads(text)
        except ValueError as e:
            raise DescriptionError("description: not JSON (%s)" % e)
        desc = cls.from_dict(d)
        validate(desc)
        return desc


def _num(v):
    return isinstance(v, (int, float)) and not isinstance(v, bool) and math.isfinite(v)


# node names as the committed netlists write them, read alike by ngspice and the LVS
NET_NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")


def check_net(net, where):
    if not isinstance(net, str) or not NET_NAME.fullmatch(net):
        raise DescriptionError("%s: %r is not a SPICE node name (a letter or _, then letters, digits, _)"
                               % (where, net))
    return net


def ring_limits(kind):
    """(least spacing, least width, most, rule) in um for a ring of `kind`. The least are the kit's
    (Kit.ring_size). The most is the latch-up rule of the kind (LU_a for ntap, LU_b for ptap), the
    farthest a tie may lie from the diffusion it serves, and the ring is the tile's one tie."""
    kit = kitmod.Kit()
    spacing, width = kit.ring_size(kind)
    rule = "LU_a" if kind == "ntap" else "LU_b"
    return spacing, width, kit.rule(rule), rule


def check_ring_size(kind, field, value, where):
    """Refuse a ring spacing or width that is no length, under the kit's least or past the
    latch-up rule."""
    if not _num(value) or value <= 0:
        raise DescriptionError("%s: %r must be a positive length in um" % (where, value))
    least_spacing, least_width, most, rule = ring_limits(kind)
    least = least_spacing if field == "spacing" else least_width
    if value < least - 1e-9:
        raise DescriptionError("%s: %g um is under the least %g um of a %s ring" % (where, value, least, kind))
    if value > most + 1e-9:
        name = rule.replace("_", ".")
        if field == "spacing":
            raise DescriptionError("%s: %g um is past latch-up rule %s (%g um), beyond which a %s ring "
                                   "ties no diffusion inside it" % (where, value, name, most, kind))
        # the ring draws one row of contacts a side at any width
        raise DescriptionError("%s: %g um is over the %g um a ring may be wide (latch-up rule %s), "
                               "since a wider ring adds area and no tie" % (where, value, most, name))
    return float(value)


def validate(desc):
    """Raise DescriptionError naming the first bad field; return desc when sound."""
    if not isinstance(desc.name, str) or not re.fullmatch(r"[A-Za-z][A-Za-z0-9_]*", desc.name):
        raise DescriptionError("name: '%s' is not a cell name (a letter, then letters, digits, _)"
                               % desc.name)
    # SPICE is blind to case, and a subcircuit named after a kit device would replace it
    taken = {n.lower() for n in list(kitmod.PCELLS) + list(kitmod.PCELLS.values()) + ["ptap1", "ntap1"]}
    if desc.name.lower() in taken:
        raise DescriptionError("name: '%s' is the name of a kit device" % desc.name)
    names = set()
    for i, d in enumerate(desc.devices):
        where = "devices[%d]" % i
        if not isinstance(d.name, str) or not isinstance(d.kind, str):
            raise DescriptionError("%s: name and kind must be strings" % where)
        if not isinstance(d.params, dict) or not isinstance(d.nets, dict):
            raise DescriptionError("%s.params/nets: must be mappings" % where)
        if not NET_NAME.fullmatch(d.name):
            raise DescriptionError("%s.name: %r is not a SPICE device name (a letter or _, then letters, "
                                   "digits, _)" % (where, d.name))
        if d.name in names:
            raise DescriptionError("%s.name: '%s' twice" % (where, d.name))
        names.add(d.name)
        try:
            kitmod.check_device(d.kind)
        except kitmod.KitError as e:
            raise DescriptionError("%s.kind: %s" % (where, e))
        for k, v in d.params.items():
            if not isinstance(v, str):
                raise DescriptionError("%s.params.%s: %r is not a PCell string" % (where, k, v))
        terms = TERMINALS[d.kind]
        if sorted(d.nets) != sorted(terms):
            raise DescriptionError("%s.nets: terminals %s, expected %s"
                                   % (where, sorted(d.nets), list(terms)))
        for t, n in d.nets.items():
            check_net(n, "%s.nets.%s" % (where, t))
    seen = set()
    for i, s in enumerate(desc.slots):
        where = "slots[%d]" % i
        if not isinstance(s.device, str) or s.device not in names:
            raise DescriptionError("%s.device: no device '%s'" % (where, s.device))
        if not (isinstance(s.row, int) and isinstance(s.col, int)) or s.row < 0 or s.col < 0:
            raise DescriptionError("%s.row/col: (%r, %r) is not a grid place" % (where, s.row, s.col))
        if (s.row, s.col) in seen:
            raise DescriptionError("%s: place (%d, %d) holds two units" % (where, s.row, s.col))
        seen.add((s.row, s.col))
        if s.orient not in ORIENTS:
            raise DescriptionError("%s.orient: '%s' not one of %s" % (where, s.orient, ORIENTS))
        if s.dummy:
            check_net(s.rail, "%s.rail" % where)
    for d in desc.devices:
        if desc.slots and not desc.units(d.name):
            raise DescriptionError("devices: '%s' has no unit in slots" % d.name)
    for i, r in enumerate(desc.rings):
        where = "rings[%d]" % i
        if r.kind not in RING_KINDS:
            raise DescriptionError("%s.kind: unknown ring kind '%s' (ptap or ntap)" % (where, r.kind))
        check_net(r.net, "%s.net" % where)
        for f in ("spacing", "width"):
            check_ring_size(r.kind, f, getattr(r, f), "%s.%s" % (where, f))
        if not isinstance(r.encloses, list):
            raise DescriptionError("%s.encloses: must be a list of device names" % where)
        for e in r.encloses:
            if not isinstance(e, str) or e not in names:
                raise DescriptionError("%s.encloses: no device '%s'" % (where, e))
    all_nets = {n for d in desc.devices for n in d.nets.values()}
    all_nets |= {s.rail for s in desc.slots if s.dummy}
    all_nets |= {r.net for r in desc.rings}
    for i, n in enumerate(desc.nets):
        where = "nets[%d]" % i
        check_net(n.name, "%s.name" % where)
        if not _num(n.current_ma) or n.current_ma < 0:
            raise DescriptionError("%s.current_ma: %r must be a current >= 0" % (where, n.current_ma))
        if not isinstance(n.pins, list) or not all(isinstance(p, str) for p in n.pins):
            raise DescriptionError("%s.pins: must be a list of 'device.terminal'" % where)
        for p in n.pins:
            dev, _, term = p.partition(".")
            if dev not in names or term not in TERMINALS[desc.device(dev).kind]:
                raise DescriptionError("%s.pins: no pin '%s'" % (where, p))
            if desc.device(dev).nets[term] != n.name:
                raise DescriptionError("%s.pins: '%s' is on net %s" % (where, p, desc.device(dev).nets[term]))
    child_ports = set()
    instances = set()
    for i, c in enumerate(desc.children):
        where = "children[%d]" % i
        validate(c.description)
        if not isinstance(c.nets, dict) or not all(isinstance(k, str) and isinstance(v, str)
                                                   for k, v in c.nets.items()):
            raise DescriptionError("%s.nets: must map child port -> parent net" % where)
        bad = sorted(set(c.nets) - set(c.description.ports))
        if bad:
            raise DescriptionError("%s.nets: '%s' is no port of %s" % (where, bad[0], c.description.name))
        for port, net in c.nets.items():
            check_net(net, "%s.nets.%s" % (where, port))
        inst = c.instance()
        if inst in instances or inst in names:
            raise DescriptionError("%s.name: instance '%s' twice" % (where, inst))
        instances.add(inst)
        child_ports |= {c.net_of(p) for p in c.description.ports}
    for i, p in enumerate(desc.ports):
        check_net(p, "ports[%d]" % i)

    # SPICE is blind to case, and a resistor string names its inner nodes itself
    used = all_nets | child_ports | set(desc.ports) | {n.name for n in desc.nets}
    folded = {}
    for n in sorted(used):
        other = folded.setdefault(n.lower(), n)
        if other != n:
            raise DescriptionError("nets: '%s' and '%s' differ only in case, and SPICE would join them"
                                   % (other, n))
    for d in desc.devices:
        if d.kind in kitmod.RESISTORS and desc.slots:
            inner = {n.lower() for n in desc.series_nodes(d.name)[1:-1]}
            clash = sorted(n for n in used if n.lower() in inner)
            if clash:
                raise DescriptionError("nets: '%s' is the name of an inner node of the string %s"
                                       % (clash[0], d.name))
    if len(set(desc.ports)) != len(desc.ports):
        raise DescriptionError("ports: a port is listed twice")
    for p in desc.ports:
        if p not in all_nets and p not in child_ports:
            raise DescriptionError("ports: '%s' is on no device, dummy or ring" % p)
    return desc
