from . import kit as kitmod
from .placement import TERMINALS, validate, DescriptionError

# Parameters each kit subcircuit takes from the PCell strings (resistors: w, l, b; MOS: w, l, ng).
SPICE_PARAMS = {
    "sg13_hv_nmos": ("w", "l", "ng"),
    "sg13_hv_pmos": ("w", "l", "ng"),
    "rhigh": ("w", "l", "b"),
    "rppd": ("w", "l", "b"),
    "cap_cmim": ("w", "l"),
}


def _params(dev):
    return " ".join("%s=%s" % (k, dev.params[k]) for k in SPICE_PARAMS[dev.kind] if k in dev.params)


def subckt(desc, header=None):
    validate(desc)
    lines = []
    if header:
        lines += ["* " + h for h in header]
    lines.append(".subckt %s %s" % (desc.name, " ".join(desc.ports)))
    for dev in desc.devices:
        units = desc.units(dev.name)
        terms = TERMINALS[dev.kind]
        p = _params(dev)
        if dev.kind in kitmod.RESISTORS:
            nodes = desc.series_nodes(dev.name)
            for i in range(len(units)):
                lines.append("X%s_%d %s %s %s %s %s" % (dev.name, i + 1, nodes[i], nodes[i + 1],
                                                         dev.nets["bn"], dev.kind, p))
        else:
            for i in range(len(units)):
                lines.append("X%s_%d %s %s %s" % (dev.name, i + 1,
                                                  " ".join(dev.nets[t] for t in terms), dev.kind, p))
    dummies = [s for s in desc.slots if s.dummy]
    for i, s in enumerate(sorted(dummies, key=lambda s: (s.row, s.col))):
        dev = desc.device(s.device)
        nodes = " ".join(s.rail for _ in TERMINALS[dev.kind])
        lines.append("XDUM_%d %s %s %s" % (i + 1, nodes, dev.kind, _params(dev)))
    for c in desc.children:
        lines.append("X%s %s %s" % (c.instance(), " ".join(c.net_of(p) for p in c.description.ports),
                                     c.description.name))
    lines.append(".ends %s" % desc.name)
    return "\n".join(lines) + "\n"


def netlist(desc, header=None):
    """Every subcircuit of the tree, children first, each once; the header heads the file.
    MOS units are one instance each, in parallel; resistor units a series string in slot order;
    MIM units in parallel, top plate first. A dummy has every terminal on its rail, and a ring
    adds only its net, since LVS reads ptap1 and ntap1 as wires."""
    out, seen = [], {}
    _walk(desc, out, seen)
    text = "\n".join(out)
    if header:
        text = "".join("* " + h + "\n" for h in header) + text
    return text


def _walk(desc, out, seen):
    for c in desc.children:
        _walk(c.description, out, seen)
    body = subckt(desc)
    if desc.name in seen:
        if seen[desc.name] != body:
            raise DescriptionError("children: two different cells named '%s'" % desc.name)
        return
    seen[desc.name] = body
    out.append(body)
