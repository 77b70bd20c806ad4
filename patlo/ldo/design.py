import yaml

from ..placement import Description, Child, DescriptionError, validate
from ..primitives import UnitArray, Pair, Mirror

PORTS = ["VIN", "VSS", "VREF", "VOUT", "VSENSE"]
# Current in the supply path at the specification's largest load, for metal sizing (mA).
I_LOAD_MAX_MA = 2.0

PARTS = ("pass_array", "follower", "vg_filter_r", "vg_filter_c", "miller_cap", "divider",
         "bias_r", "bias_p", "bias_n", "startup_p", "startup_n", "ea_pair", "ea_load_a",
         "ea_load_b", "ea_top")
# cells of more than one part: the filter's resistor string under its MIM plates
STACKS = {"vg_filter": ("vg_filter_r", "vg_filter_c")}
FOLLOWER_PARTS = ("follower", "vg_filter_r", "vg_filter_c")


def load(path):
    try:
        with open(path) as f:
            spec = yaml.safe_load(f)
    except OSError as e:
        raise DescriptionError("spec: cannot read %s (%s)" % (path, e.strerror))
    except yaml.YAMLError as e:
        raise DescriptionError("spec: %s is not YAML (%s)" % (path, str(e).splitlines()[0]))
    if not isinstance(spec, dict):
        raise DescriptionError("spec: %s holds no mapping" % path)
    missing = [p for p in PARTS if p not in spec]
    if missing:
        raise DescriptionError("spec: %s lacks %s" % (path, ", ".join(missing)))
    if spec.get("ports") != PORTS:
        raise DescriptionError("spec.ports: want %s" % " ".join(PORTS))
    return spec


def _part(spec, key):
    p = spec[key]
    if not isinstance(p, dict) or "dev" not in p:
        raise DescriptionError("spec.%s: needs at least dev" % key)
    return p


def _array(spec, key, top, nets, bulk, ring=None, currents=None):
    p = _part(spec, key)
    units = p.get("units", len(p.get("pattern", "").replace("/", "")))
    try:
        return UnitArray(p["dev"], units, p["pattern"], p.get("dummies", 0), name="%s_%s" % (top, key),
                         ring=ring, nets=nets, bulk=bulk, currents=currents, w=p["w"], l=p["l"])
    except KeyError as e:
        raise DescriptionError("spec.%s: needs %s" % (key, e.args[0]))


def build(spec, follower=True):
    """The description tree: top cell `ldo` with one child a part. A filtered NMOS follower
    makes the quiet rail VMID, the source and n-well of the PMOS pass array, and the error
    amplifier's top mirror sits on it too, so the pass gate follows the pass source (the first
    reference's high-PSR regulator, section 3). With follower=False the same parts make
    `ldo_nofollower`, with the pass source, n-well and top mirror on VIN and no follower or
    filter."""
    top = spec["name"] if follower else spec["name"] + "_nofollower"
    src = "VMID" if follower else "VIN"
    ch = []

    def add(key, desc, nets=None):
        ch.append(Child(description=desc, nets=nets or {}, name=key))

    add("pass_array", _array(spec, "pass_array", top, {"A": {"d": "VOUT", "g": "VGP", "s": src}},
                             bulk=src, ring="ntap", currents={"VOUT": I_LOAD_MAX_MA, src: I_LOAD_MAX_MA}))
    if follower:
        add("follower", _array(spec, "follower", top, {"A": {"d": "VIN", "g": "VG_F", "s": "VMID"}},
                               bulk="VSS", ring="ptap",
                               currents={"VIN": I_LOAD_MAX_MA, "VMID": I_LOAD_MAX_MA}))
        add("vg_filter_r", _array(spec, "vg_filter_r", top, {"A": {"1": "VIN", "2": "VG_F"}}, bulk="VSS",
                                  ring="ptap"))
        add("vg_filter_c", _array(spec, "vg_filter_c", top, {"A": {"plus": "VG_F", "minus": "VSS"}},
                                  bulk="VSS"))
    add("miller_cap", _array(spec, "miller_cap", top, {"A": {"plus": "VGP", "minus": "VOUT"}}, bulk="VSS"))
    add("divider", _array(spec, "divider", top, {"A": {"1": "VSENSE", "2": "VFB"},
                                                 "B": {"1": "VFB", "2": "VSS"}}, bulk="VSS", ring="ptap"))
    add("bias_r", _array(spec, "bias_r", top, {"A": {"1": "RS", "2": "VSS"}}, bulk="VSS", ring="ptap"))
    add("bias_p", _array(spec, "bias_p", top, {"A": {"d": "PB", "g": "PB", "s": "VIN"},
                                               "B": {"d": "NB", "g": "PB", "s": "VIN"},
                                               "C": {"d": "TAIL", "g": "PB", "s": "VIN"}},
                         bulk="VIN", ring="ntap"))
    add("bias_n", _array(spec, "bias_n", top, {"A": {"d": "NB", "g": "NB", "s": "VSS"},
                                               "B": {"d": "PB", "g": "NB", "s": "RS"},
                                               "C": {"d": "VOUT", "g": "NB", "s": "VSS"}},
                         bulk="VSS", ring="ptap"))
    add("startup_p", _array(spec, "startup_p", top, {"A": {"d": "SU", "g": "VSS", "s": "VIN"}},
                            bulk="VIN", ring="ntap"))
    add("startup_n", _array(spec, "startup_n", top, {"A": {"d": "SU", "g": "NB", "s": "VSS"},
                                                     "B": {"d": "PB", "g": "SU", "s": "VSS"}},
                            bulk="VSS", ring="ptap"))
    p = _part(spec, "ea_pair")
    add("ea_pair", Pair(p["dev"], p["w"], p["l"], p["units"], p["pattern"], p.get("dummies", 0),
                        ring="ntap", name="%s_ea_pair" % top, bulk="TAIL"),
        {"DA": "D1", "DB": "D2", "GA": "VFB", "GB": "VREF", "S": "TAIL"})
    # the EA's output stage: its top mirror on VIN (the output tracks VIN) or on the pass source
    top_supply = spec.get("ea_top_supply")
    if top_supply not in ("VIN", "pass_source"):
        raise DescriptionError("spec.ea_top_supply: VIN or pass_source, not '%s'" % (top_supply,))
    ea_src = "VIN" if top_supply == "VIN" else src
    for key, da, db, s, bulk, ring in (("ea_load_a", "D1", "VGP", "VSS", "VSS", "ptap"),
                                       ("ea_load_b", "D2", "M6D", "VSS", "VSS", "ptap"),
                                       ("ea_top", "M6D", "VGP", ea_src, ea_src, "ntap")):
        p = _part(spec, key)
        m = Mirror(p["dev"], p["w"], p["l"], ratio=tuple(p["ratio"]), dummies=p.get("dummies", 0),
                   ring=ring, name="%s_%s" % (top, key), bulk=bulk)
        add(key, m, {"DA": da, "DB": db, "S": s, bulk: bulk})
    return validate(Description(name=top, children=ch, ports=list(PORTS)))


def part(spec, key):
    """One part of the tree as a cell of its own, named after the part: the description that
    `build` gives the LDO's child, with the same nets and currents. A stack is a cell whose
    children are its parts, on the parts' own nets."""
    import copy
    if key in STACKS:
        children = [Child(description=part(spec, p), name=p) for p in STACKS[key]]
        ports = list(dict.fromkeys(n for c in children for n in c.description.ports))
        return validate(Description(name=key, children=children, ports=ports))
    for c in build(spec).children:
        if c.name == key:
            desc = copy.deepcopy(c.description)
            desc.name = key
            return validate(desc)
    raise DescriptionError("spec: no part %s in the LDO" % key)
