import contextlib
import copy
import functools
import math

import yaml

from .. import kit as kitmod
from ..patterns import PatternError, parse
from ..placement import Description, Child, DescriptionError, validate, MAX_SLOTS
from ..primitives import UnitArray, Pair, Mirror
from ..tiler import mim, units as unitmod

PORTS = ["VIN", "VSS", "VREF", "VOUT", "VSENSE"]
# Current in the supply path at the specification's largest load, for metal sizing (mA).
I_LOAD_MAX_MA = 2.0

PARTS = ("pass_array", "follower", "vg_discharge", "vg_filter_r", "vg_filter_c", "miller_cap", "divider",
         "bias_r", "bias_p", "bias_n", "startup_p", "startup_n", "ea_pair", "ea_load_a",
         "ea_load_b", "ea_top")
# cells of more than one part: the filter's resistor string under its MIM plates, and the Miller
# plates over the divider's strips
STACKS = {"vg_filter": ("vg_filter_r", "vg_filter_c"), "miller_divider": ("divider", "miller_cap")}
# stacks built for the area study alone, not cells of the LDO
STUDY_STACKS = {"miller_pass": ("pass_array", "miller_cap")}
# arrays drawn side by side as one cell, each in its own ring: the EA pair with its loads and
# top mirror, and the bias core with the start-up. bias_r stays a cell of its own, since its
# 50 um strips would set the height of the whole row.
GROUPS = {"ea": ("ea_pair", "ea_load_a", "ea_load_b", "ea_top"),
          "bias": ("bias_p", "bias_n", "startup_p", "startup_n")}
# parts of the cascode compensation (compensation: cascode), a common-gate NMOS between the EA's
# output sink and VGP and its gate bias; the Miller capacitor then ends on the cascode's source
CASCODE_PARTS = ("ea_cascode", "cascode_bias")
COMPENSATIONS = ("miller", "cascode")
# the class-B load-step detector: coupling plates from VOUT, the fast NMOS and PMOS units of its
# common-gate stages and mirrors, and its bias sinks and sources on NB and PB
DETECTOR_PARTS = ("detector_cap", "detector_n", "detector_p", "detector_sink", "detector_source")
# adaptive bias: a sense copy of one pass unit, mirrored into the EA's tail
ADAPTIVE_PARTS = ("adaptive_sense", "adaptive_n", "adaptive_p")
# optional parts, each set whole or not at all
OPTIONS = {"detector": DETECTOR_PARTS, "adaptive bias": ADAPTIVE_PARTS}
# parts a group holds only where the design point has them; the tiler puts a MIM array only over
# one other array, so the detector's plates sit over its sinks as a cell of their own
GROUP_EXTRAS = {"ea": CASCODE_PARTS + ADAPTIVE_PARTS, "bias": ("detector_n", "detector_p", "detector_source")}
DETECTOR_STACK = {"detector_plates": ("detector_sink", "detector_cap")}
EXTRA_PARTS = CASCODE_PARTS + DETECTOR_PARTS + ADAPTIVE_PARTS
# the keys `patlo build part` takes
CELLS = PARTS + EXTRA_PARTS + tuple(STACKS) + tuple(DETECTOR_STACK) + tuple(STUDY_STACKS) + tuple(GROUPS)
FOLLOWER_PARTS = ("follower", "vg_discharge", "vg_filter_r", "vg_filter_c")
MIRRORS = ("ea_load_a", "ea_load_b", "ea_top")

# keys of the file
TOP_KEYS = ("name", "ports", "ea_top_supply", "compensation") + PARTS + EXTRA_PARTS
ARRAY_KEYS = ("dev", "w", "l", "units", "pattern", "dummies")
MIRROR_KEYS = ("dev", "w", "l", "ratio", "dummies")
ARRAY_NEEDS = ("dev", "w", "l", "pattern")
PAIR_NEEDS = ("dev", "w", "l", "units", "pattern")
MIRROR_NEEDS = ("dev", "w", "l", "ratio")

# The device kinds each part may take. A MOS part's nets, bulk and ring are those of its polarity.
PMOS = ("sg13_hv_pmos",)
NMOS = ("sg13_hv_nmos",)
KINDS = {"pass_array": PMOS, "follower": NMOS, "vg_discharge": PMOS, "vg_filter_r": kitmod.RESISTORS,
         "vg_filter_c": kitmod.CAPACITORS, "miller_cap": kitmod.CAPACITORS, "divider": kitmod.RESISTORS,
         "bias_r": kitmod.RESISTORS, "bias_p": PMOS, "bias_n": NMOS, "startup_p": PMOS,
         "startup_n": NMOS, "ea_pair": PMOS, "ea_load_a": NMOS, "ea_load_b": NMOS, "ea_top": PMOS,
         "ea_cascode": NMOS, "cascode_bias": NMOS, "detector_cap": kitmod.CAPACITORS,
         "detector_n": NMOS, "detector_p": PMOS, "detector_sink": NMOS, "detector_source": PMOS,
         "adaptive_sense": PMOS, "adaptive_n": NMOS, "adaptive_p": PMOS}
EA_TOP_SUPPLIES = ("VIN", "pass_source")


class _Loader(yaml.SafeLoader):
    pass


def _mapping(loader, node):
    # YAML keeps the last of two equal keys without a word; a design point must not
    keys = set()
    for key_node, _ in node.value:
        key = loader.construct_object(key_node)
        if key in keys:
            raise DescriptionError("spec: key '%s' is given twice (line %d)"
                                   % (key, key_node.start_mark.line + 1))
        keys.add(key)
    return loader.construct_mapping(node)


_Loader.add_constructor(yaml.resolver.BaseResolver.DEFAULT_MAPPING_TAG, _mapping)


def load(path):
    """The design point of the file at `path`. Every field is checked, and the tree is built once
    with the tiler's size checks, so a bad file is refused before any netlist, layout or run."""
    try:
        with open(path) as f:
            spec = yaml.load(f, Loader=_Loader)
    except OSError as e:
        raise DescriptionError("spec: cannot read %s (%s)" % (path, e.strerror))
    except UnicodeDecodeError:
        raise DescriptionError("spec: %s is not UTF-8 text" % path)
    except yaml.YAMLError as e:
        raise DescriptionError("spec: %s is not YAML (%s)" % (path, str(e).splitlines()[0]))
    if not isinstance(spec, dict):
        raise DescriptionError("spec: %s holds no mapping" % path)
    build(spec)
    return spec


def _shown(v):
    text = repr(v)
    return text if len(text) <= 40 else text[:37] + "..."


def _size(v):
    try:
        return isinstance(v, (int, float)) and not isinstance(v, bool) and math.isfinite(v) and v > 0
    except OverflowError:
        return False


def _whole(v):
    return isinstance(v, int) and not isinstance(v, bool)


def check(spec):
    """Refuse a design point with a missing, unknown or mistyped field, naming it."""
    if not isinstance(spec, dict):
        raise DescriptionError("spec: holds no mapping")
    for key in spec:
        if key not in TOP_KEYS:
            raise DescriptionError("spec: unknown key '%s' (name, ports, ea_top_supply and the parts %s)"
                                   % (key, ", ".join(PARTS)))
    missing = [p for p in PARTS if p not in spec]
    if missing:
        raise DescriptionError("spec: needs %s" % ", ".join(missing))
    if "name" not in spec:
        raise DescriptionError("spec: needs name")
    try:
        validate(Description(name=spec["name"]))
    except DescriptionError as e:
        raise DescriptionError("spec.%s" % e)
    if spec.get("ports") != PORTS:
        raise DescriptionError("spec.ports: want %s" % " ".join(PORTS))
    if spec.get("ea_top_supply") not in EA_TOP_SUPPLIES:
        raise DescriptionError("spec.ea_top_supply: VIN or pass_source, not %s"
                               % _shown(spec.get("ea_top_supply")))
    compensation = spec.get("compensation", "miller")
    if compensation not in COMPENSATIONS:
        raise DescriptionError("spec.compensation: miller or cascode, not %s" % _shown(compensation))
    if compensation == "cascode":
        missing = [p for p in CASCODE_PARTS if p not in spec]
        if missing:
            raise DescriptionError("spec: compensation cascode needs %s" % ", ".join(missing))
    else:
        extra = [p for p in CASCODE_PARTS if p in spec]
        if extra:
            raise DescriptionError("spec: %s only with compensation: cascode" % ", ".join(extra))
    for option, parts in OPTIONS.items():
        given = [p for p in parts if p in spec]
        if given and len(given) < len(parts):
            raise DescriptionError("spec: the %s needs %s as well"
                                   % (option, ", ".join(p for p in parts if p not in spec)))
    for key in PARTS + EXTRA_PARTS:
        if key in spec:
            _check_part(key, spec[key])
    # the sense is a copy of a pass unit, so that it shares the pass device's VSG and VSD law
    if adaptive(spec) and spec["adaptive_sense"]["l"] != spec["pass_array"]["l"]:
        raise DescriptionError("spec.adaptive_sense.l: the pass unit's %g um, not %s"
                               % (spec["pass_array"]["l"], _shown(spec["adaptive_sense"]["l"])))
    return spec


def cascode(spec):
    return spec.get("compensation", "miller") == "cascode"


def detector(spec):
    return DETECTOR_PARTS[0] in spec


def adaptive(spec):
    return ADAPTIVE_PARTS[0] in spec


def _check_part(key, p):
    if key in MIRRORS:
        allowed, needs = MIRROR_KEYS, MIRROR_NEEDS
    else:
        allowed, needs = ARRAY_KEYS, PAIR_NEEDS if key == "ea_pair" else ARRAY_NEEDS
    if not isinstance(p, dict):
        raise DescriptionError("spec.%s: a mapping of %s, not %s" % (key, ", ".join(allowed), _shown(p)))
    for k in p:
        if k not in allowed:
            raise DescriptionError("spec.%s: unknown key '%s' (%s)" % (key, k, ", ".join(allowed)))
    for k in needs:
        if k not in p:
            raise DescriptionError("spec.%s: needs %s" % (key, k))

    def bad(field, want):
        text = "the text " if isinstance(p[field], str) and field != "dev" else ""
        return DescriptionError("spec.%s.%s: %s, not %s%s" % (key, field, want, text, _shown(p[field])))

    if p["dev"] not in KINDS[key]:
        raise bad("dev", " or ".join(KINDS[key]))
    for k in ("w", "l"):
        if not _size(p[k]):
            raise bad(k, "a positive size in um")
    if "units" in p and not (_whole(p["units"]) and p["units"] > 0):
        raise bad("units", "a positive whole number")
    if "dummies" in p and not (_whole(p["dummies"]) and p["dummies"] >= 0):
        raise bad("dummies", "a whole number, 0 or more")
    if "pattern" in p and not isinstance(p["pattern"], str):
        raise bad("pattern", "letters in rows")
    if "ratio" in p:
        r = p["ratio"]
        if not (isinstance(r, list) and len(r) == 2 and all(_whole(x) and x > 0 for x in r)):
            raise bad("ratio", "two positive whole numbers")
        # a mirror's pattern is worked out unit by unit, so a huge ratio would hang
        if sum(r) > MAX_SLOTS:
            raise DescriptionError("spec.%s.ratio: %d units, over the %d slots a primitive may hold"
                                   % (key, sum(r), MAX_SLOTS))


@contextlib.contextmanager
def _naming(key):
    """Errors of the primitives and the tiler's checks, prefixed with the part."""
    try:
        yield
    except (DescriptionError, PatternError) as e:
        raise DescriptionError("spec.%s: %s" % (key, e)) from None


def _letters(key, pattern, want):
    with _naming(key):
        used = set("".join(parse(pattern)))
    extra = sorted(used - set(want))
    lacking = sorted(set(want) - used)
    faults = []
    if extra:
        faults.append("has %s, which the part does not use" % ", ".join(extra))
    if lacking:
        faults.append("lacks %s" % ", ".join(lacking))
    if faults:
        raise DescriptionError("spec.%s.pattern: '%s' %s (the part's letters: %s)"
                               % (key, pattern, " and ".join(faults), ", ".join(sorted(want))))


@functools.lru_cache(maxsize=None)
def _kit():
    return kitmod.Kit()


def _check_sizes(key, desc):
    """The tiler's own size checks on every device of a part, so that a netlist is never written
    for a unit that the tiler would refuse to draw."""
    kit = _kit()
    with _naming(key):
        for d in desc.devices:
            if d.kind in kitmod.CAPACITORS:
                mim.check_size(kit, d)
            else:
                unitmod.check_size(kit, d)
    return desc


def _array(spec, key, top, nets, bulk, ring=None, currents=None):
    p = spec[key]
    _letters(key, p["pattern"], nets)
    units = p.get("units", len(p["pattern"].replace("/", "")))
    with _naming(key):
        return UnitArray(p["dev"], units, p["pattern"], p.get("dummies", 0), name="%s_%s" % (top, key),
                         ring=ring, nets=nets, bulk=bulk, currents=currents, w=p["w"], l=p["l"])


def build(spec, follower=True):
    """The description tree: top cell `ldo` with one child a part. A filtered NMOS follower
    makes the quiet rail VMID, the source and n-well of the PMOS pass array, and the error
    amplifier's top mirror sits on it too, so the pass gate follows the pass source (the first
    reference's high-PSR regulator, section 3). With follower=False the same parts make
    `ldo_nofollower`, with the pass source, n-well and top mirror on VIN and no follower or
    filter."""
    check(spec)
    top = spec["name"] if follower else spec["name"] + "_nofollower"
    src = "VMID" if follower else "VIN"
    ch = []

    def add(key, desc, nets=None):
        ch.append(Child(description=_check_sizes(key, desc), nets=nets or {}, name=key))

    add("pass_array", _array(spec, "pass_array", top, {"A": {"d": "VOUT", "g": "VGP", "s": src}},
                             bulk=src, ring="ntap", currents={"VOUT": I_LOAD_MAX_MA, src: I_LOAD_MAX_MA}))
    if follower:
        add("follower", _array(spec, "follower", top, {"A": {"d": "VIN", "g": "VG_F", "s": "VMID"}},
                               bulk="VSS", ring="ptap",
                               currents={"VIN": I_LOAD_MAX_MA, "VMID": I_LOAD_MAX_MA}))
        add("vg_discharge", _array(spec, "vg_discharge", top, {"A": {"d": "VIN", "g": "VIN", "s": "VG_F"}},
                                   bulk="VIN", ring="ntap"))
        add("vg_filter_r", _array(spec, "vg_filter_r", top, {"A": {"1": "VIN", "2": "VG_F"}}, bulk="VSS",
                                  ring="ptap"))
        add("vg_filter_c", _array(spec, "vg_filter_c", top, {"A": {"plus": "VG_F", "minus": "VSS"}},
                                  bulk="VSS"))
    # the EA's sink drives VGP directly, or through the cascode from its source VC
    sink = "VC" if cascode(spec) else "VGP"
    add("miller_cap", _array(spec, "miller_cap", top, {"A": {"plus": sink, "minus": "VOUT"}}, bulk="VSS"))
    add("divider", _array(spec, "divider", top, {"A": {"1": "VSENSE", "2": "VFB"},
                                                 "B": {"1": "VFB", "2": "VSS"}}, bulk="VSS", ring="ptap"))
    add("bias_r", _array(spec, "bias_r", top, {"A": {"1": "RS", "2": "VSS"}}, bulk="VSS", ring="ptap"))
    bias_p = {"A": {"d": "PB", "g": "PB", "s": "VIN"}, "B": {"d": "NB", "g": "PB", "s": "VIN"},
              "C": {"d": "TAIL", "g": "PB", "s": "VIN"}}
    if cascode(spec):
        bias_p["D"] = {"d": "VCN", "g": "PB", "s": "VIN"}
    add("bias_p", _array(spec, "bias_p", top, bias_p, bulk="VIN", ring="ntap"))
    add("bias_n", _array(spec, "bias_n", top, {"A": {"d": "NB", "g": "NB", "s": "VSS"},
                                               "B": {"d": "PB", "g": "NB", "s": "RS"},
                                               "C": {"d": "VOUT", "g": "NB", "s": "VSS"}},
                         bulk="VSS", ring="ptap"))
    add("startup_p", _array(spec, "startup_p", top, {"A": {"d": "SU", "g": "VSS", "s": "VIN"}},
                            bulk="VIN", ring="ntap"))
    add("startup_n", _array(spec, "startup_n", top, {"A": {"d": "SU", "g": "NB", "s": "VSS"},
                                                     "B": {"d": "PB", "g": "SU", "s": "VSS"}},
                            bulk="VSS", ring="ptap"))
    p = spec["ea_pair"]
    _letters("ea_pair", p["pattern"], "AB")
    with _naming("ea_pair"):
        pair = Pair(p["dev"], p["w"], p["l"], p["units"], p["pattern"], p.get("dummies", 0),
                    ring="ntap", name="%s_ea_pair" % top, bulk="TAIL")
    add("ea_pair", pair, {"DA": "D1", "DB": "D2", "GA": "VFB", "GB": "VREF", "S": "TAIL"})
    # the EA's output stage: its top mirror on VIN (the output tracks VIN) or on the pass source
    ea_src = "VIN" if spec["ea_top_supply"] == "VIN" else src
    for key, da, db, s, bulk, ring in (("ea_load_a", "D1", sink, "VSS", "VSS", "ptap"),
                                       ("ea_load_b", "D2", "M6D", "VSS", "VSS", "ptap"),
                                       ("ea_top", "M6D", "VGP", ea_src, ea_src, "ntap")):
        p = spec[key]
        with _naming(key):
            m = Mirror(p["dev"], p["w"], p["l"], ratio=tuple(p["ratio"]), dummies=p.get("dummies", 0),
                       ring=ring, name="%s_%s" % (top, key), bulk=bulk)
        add(key, m, {"DA": da, "DB": db, "S": s, bulk: bulk})
    if cascode(spec):
        add("ea_cascode", _array(spec, "ea_cascode", top, {"A": {"d": "VGP", "g": "VCN", "s": "VC"}},
                                 bulk="VSS", ring="ptap"))
        # B holds VCN still: without it the cascode's gate follows VC through its cgs, and at
        # zero load a second 0 dB crossing near 1.3 MHz left -47 deg of margin (ss_cold, 20 pF)
        add("cascode_bias", _array(spec, "cascode_bias", top, {"A": {"d": "VCN", "g": "VCN", "s": "VSS"},
                                                               "B": {"d": "VSS", "g": "VCN", "s": "VSS"}},
                                   bulk="VSS", ring="ptap"))
    if detector(spec):
        _detector(spec, top, src, add)
    if adaptive(spec):
        # the sense unit's drain sits on a diode, near the pass device's own VSD
        add("adaptive_sense", _array(spec, "adaptive_sense", top, {"A": {"d": "SN", "g": "VGP", "s": src}},
                                     bulk=src, ring="ntap"))
        add("adaptive_n", _array(spec, "adaptive_n", top, {"A": {"d": "SN", "g": "SN", "s": "VSS"},
                                                           "B": {"d": "AP", "g": "SN", "s": "VSS"}},
                                 bulk="VSS", ring="ptap"))
        add("adaptive_p", _array(spec, "adaptive_p", top, {"A": {"d": "AP", "g": "AP", "s": "VIN"},
                                                           "B": {"d": "TAIL", "g": "AP", "s": "VIN"}},
                                 bulk="VIN", ring="ntap"))
    return validate(Description(name=top, children=ch, ports=list(PORTS)))


def _detector(spec, top, src, add):
    # down path: VOUT's fall pulls XD down, the common-gate device A of detector_n passes the
    # plates' current to the PMOS mirror PD, and what exceeds the threshold sink B of
    # detector_sink flows into the diode DN, mirrored onto VGP by the C units
    # up path: the same from XU through the common-gate PMOS C of detector_p into NU, and through
    # NU's mirror and the PMOS diode PU on the pass source onto VGP. F of detector_source holds
    # PU at VIN while NU's mirror is off; left to leakage, PU gave ngspice no operating point at
    # ss_cold, and its current is a second threshold of the up path.
    parts = {
        "detector_cap": _array(spec, "detector_cap", top, {"A": {"plus": "XD", "minus": "VOUT"},
                                                           "B": {"plus": "XU", "minus": "VOUT"}},
                               bulk="VSS"),
        "detector_n": _array(spec, "detector_n", top, {"A": {"d": "PD", "g": "VBD", "s": "XD"},
                                                       "B": {"d": "DN", "g": "DN", "s": "VSS"},
                                                       "C": {"d": "VGP", "g": "DN", "s": "VSS"},
                                                       "D": {"d": "NU", "g": "NU", "s": "VSS"},
                                                       "E": {"d": "PU", "g": "NU", "s": "VSS"}},
                             bulk="VSS", ring="ptap"),
        "detector_p": _array(spec, "detector_p", top, {"A": {"d": "PD", "g": "PD", "s": "VIN"},
                                                       "B": {"d": "DN", "g": "PD", "s": "VIN"},
                                                       "C": {"d": "NU", "g": "VBU", "s": "XU"},
                                                       "D": {"d": "PU", "g": "PU", "s": src},
                                                       "E": {"d": "VGP", "g": "PU", "s": src}},
                             bulk="VIN", ring="ntap"),
        # the gate biases are two diodes in series, so that XD and XU keep their sinks saturated
        "detector_sink": _array(spec, "detector_sink", top, {"A": {"d": "XD", "g": "NB", "s": "VSS"},
                                                             "B": {"d": "DN", "g": "NB", "s": "VSS"},
                                                             "C": {"d": "NU", "g": "NB", "s": "VSS"},
                                                             "D": {"d": "VBU", "g": "NB", "s": "VSS"},
                                                             "E": {"d": "VBD", "g": "VBD", "s": "VBD2"},
                                                             "F": {"d": "VBD2", "g": "VBD2", "s": "VSS"},
                                                             "G": {"d": "VSS", "g": "VBD", "s": "VSS"}},
                                bulk="VSS", ring="ptap"),
        "detector_source": _array(spec, "detector_source", top, {"A": {"d": "XU", "g": "PB", "s": "VIN"},
                                                                 "B": {"d": "VBD", "g": "PB", "s": "VIN"},
                                                                 "C": {"d": "VBU2", "g": "VBU2", "s": "VIN"},
                                                                 "D": {"d": "VBU", "g": "VBU", "s": "VBU2"},
                                                                 "E": {"d": "VIN", "g": "VBU", "s": "VIN"},
                                                                 "F": {"d": "PU", "g": "PB", "s": "VIN"}},
                                  bulk="VIN", ring="ntap")}

    def units(key, letter):
        return len(parts[key].units(parts[key].devices[0].name[0] + letter))
    # at rest PD passes the XD sink's current into DN, and the threshold must take it whole
    rest = units("detector_sink", "A") * units("detector_p", "B") / units("detector_p", "A")
    if not units("detector_sink", "B") > rest:
        raise DescriptionError("spec.detector_sink: the threshold B of %d units is not above the %g units "
                               "of bias that the mirror PD passes, so current enters VGP at rest"
                               % (units("detector_sink", "B"), rest))
    for key in DETECTOR_PARTS:
        add(key, parts[key])


def part_units(spec):
    """{(part, letter): units} of every device of the design point, from one build."""
    return {(c.name, d.name[1:]): len(c.description.units(d.name))
            for c in build(spec).children for d in c.description.devices}


def cell_of(key):
    """The cell that draws the part KEY: its stack, its group or its own."""
    for cell, parts in (list(STACKS.items()) + list(DETECTOR_STACK.items()) + list(GROUPS.items())
                        + list(GROUP_EXTRAS.items())):
        if key in parts:
            return cell
    return key


# the LDO's cells as make gds builds them, each part in exactly one
LDO_CELLS = tuple(dict.fromkeys(cell_of(p) for p in PARTS))


def ldo_cells(spec):
    """The cells of the design point: LDO_CELLS, and the detector's plates where it has them."""
    return LDO_CELLS + (tuple(DETECTOR_STACK) if detector(spec) else ())


def part(spec, key):
    """One part of the tree as a cell of its own, named after the part: the description that
    `build` gives the LDO's child, with the same nets and currents. A stack is a cell whose
    children are its parts, on the parts' own nets. A group is a cell whose children are its
    parts on the LDO's nets, and its ports are the nets that the rest of the LDO or its pins
    use, in order of first use."""
    ldo = build(spec)
    stacks = dict(STACKS, **DETECTOR_STACK, **STUDY_STACKS)
    if key in stacks:
        children = [Child(description=_own(ldo, p), name=p) for p in stacks[key]]
        ports = list(dict.fromkeys(n for c in children for n in c.description.ports))
        return validate(Description(name=key, children=children, ports=ports))
    if key in GROUPS:
        nets = {c.name: c.nets for c in ldo.children}
        inside = GROUPS[key] + tuple(p for p in GROUP_EXTRAS.get(key, ()) if p in nets)
        children = [Child(description=_own(ldo, p), nets=dict(nets[p]), name=p) for p in inside]
        outside = {c.net_of(port) for c in ldo.children if c.name not in inside
                   for port in c.description.ports}
        used = dict.fromkeys(c.net_of(port) for c in children for port in c.description.ports)
        ports = [n for n in used if n in outside or n in PORTS]
        return validate(Description(name=key, children=children, ports=ports))
    return _own(ldo, key)


def _own(ldo, key):
    for c in ldo.children:
        if c.name == key:
            desc = copy.deepcopy(c.description)
            desc.name = key
            return validate(desc)
    raise DescriptionError("spec: no part %s in the LDO" % key)
