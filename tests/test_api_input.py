import json
from pathlib import Path

import pytest

from patlo import patterns
from patlo import primitives as P
from patlo.kit import Kit
from patlo.placement import MAX_SLOTS, Child, Description, DescriptionError, validate
from patlo.patterns import PatternError

CELLS = Path(__file__).resolve().parent.parent / "cells"
LATCHUP_RULE = {"ptap": "LU_b", "ntap": "LU_a"}
RING_DEVICE = {"ptap": "sg13_hv_nmos", "ntap": "sg13_hv_pmos"}


@pytest.fixture(scope="module")
def kit():
    return Kit()


def refused(call, *names, error=DescriptionError):
    """The one-line message of the error `call` raises; it must hold every name given."""
    with pytest.raises(error) as e:
        call()
    msg = str(e.value)
    assert "\n" not in msg, msg
    for name in names:
        assert name in msg, msg
    return msg


def pair(kind="ptap"):
    return P.Pair(RING_DEVICE[kind], 4, 1, 4, "ABBA")


# ring size

@pytest.mark.parametrize("field", ["spacing", "width"])
@pytest.mark.parametrize("value", [0, 0.0, -0.34, float("nan"), float("inf"), True, "0.5", [0.5]],
                         ids=["zero", "zero_float", "negative", "nan", "inf", "bool", "string", "list"])
def test_ring_size_not_a_positive_length_is_refused(field, value):
    refused(lambda: P.GuardRing("ptap", pair(), **{field: value}), field, repr(value))


@pytest.mark.parametrize("kind", ["ptap", "ntap"])
def test_ring_size_none_is_the_kits_least(kit, kind):
    least = kit.ring_size(kind)
    ring = P.GuardRing(kind, pair(kind), spacing=None, width=None).rings[0]
    assert (ring.spacing, ring.width) == least
    zero = lambda: P.GuardRing(kind, pair(kind), spacing=0, width=0)
    refused(zero, "spacing")


@pytest.mark.parametrize("field", ["spacing", "width"])
@pytest.mark.parametrize("kind", ["ptap", "ntap"])
def test_ring_size_at_the_kits_least_and_a_step_under(kit, kind, field):
    least = kit.ring_size(kind)[("spacing", "width").index(field)]
    ring = P.GuardRing(kind, pair(kind), **{field: least}).rings[0]
    assert getattr(ring, field) == least
    under = round(least - kit.rule("grid"), 6)
    refused(lambda: P.GuardRing(kind, pair(kind), **{field: under}), field, "%g" % under)


@pytest.mark.parametrize("field", ["spacing", "width"])
@pytest.mark.parametrize("kind", ["ptap", "ntap"])
def test_ring_size_at_the_latchup_rule_and_a_step_over(kit, kind, field):
    rule = LATCHUP_RULE[kind]
    most = kit.rule(rule)
    ring = P.GuardRing(kind, pair(kind), **{field: most}).rings[0]
    assert getattr(ring, field) == most
    over = round(most + kit.rule("grid"), 6)
    refused(lambda: P.GuardRing(kind, pair(kind), **{field: over}), field, rule.replace("_", "."))


@pytest.mark.parametrize("value", [1e4, 1e6], ids=["20mm_ring", "2m_ring"])
def test_ring_spacing_of_the_probe_is_refused(value):
    refused(lambda: P.GuardRing("ptap", pair(), spacing=value), "spacing")


@pytest.mark.parametrize("field, value", [("spacing", 1e4), ("width", 0.295)])
def test_ring_size_read_back_from_json_is_held_to_the_bounds(field, value):
    d = P.Pair("sg13_hv_nmos", 4, 1, 4, "ABBA", ring="ptap").to_dict()
    d["rings"][0][field] = value
    refused(lambda: Description.from_json(json.dumps(d)), "rings[0].%s" % field)


# unit parameters

UNIT = {
    "sg13_hv_nmos": {"w": 1, "l": 1, "ng": 1},
    "sg13_hv_pmos": {"w": 1, "l": 1, "ng": 1},
    "rhigh": {"w": 0.5, "l": 50, "b": 0},
    "rppd": {"w": 0.5, "l": 50, "b": 0},
    "cap_cmim": {"w": 20, "l": 20},
}


@pytest.mark.parametrize("dev, bad", [
    ("sg13_hv_nmos", "foo"), ("sg13_hv_nmos", "m"), ("sg13_hv_pmos", "b"), ("rhigh", "ng"),
    ("rhigh", "m"), ("rppd", "foo"), ("cap_cmim", "b"), ("cap_cmim", "m"),
])
def test_unit_parameter_the_kind_does_not_take_is_refused(dev, bad):
    P.UnitArray(dev, 2, "AB", **UNIT[dev])
    params = dict(UNIT[dev], **{bad: 4 if bad == "m" else 3})
    msg = refused(lambda: P.UnitArray(dev, 2, "AB", **params), dev)
    assert msg.startswith(bad + ":"), msg
    if bad == "m":
        assert "instance" in msg, msg


# net names

BAD_NETS = ["my net", "", " VSS", "VSS\n", "1N", "0", "a-b", "a.b", "V(1)", "n+", "VÄ", None, 3]
BAD_NET_IDS = ["space", "empty", "leading_space", "newline", "leading_digit", "ground", "dash", "dot",
               "parens", "plus", "non_ascii", "none", "int"]


@pytest.mark.parametrize("net", BAD_NETS, ids=BAD_NET_IDS)
def test_bad_net_name_form_is_refused(net):
    call = lambda: P.UnitArray("rhigh", 2, "AB", nets={"A": {"2": net}}, w=0.5, l=50)
    refused(call, repr(net), "node name")


def committed_nodes():
    """Every node of the committed netlists (subcircuit ports and instance nodes)."""
    out = set()
    for path in sorted(CELLS.glob("*.spice")):
        for line in path.read_text().splitlines():
            words = [w for w in line.split() if "=" not in w]
            if line.lower().startswith(".subckt"):
                out.update(words[2:])
            elif line[:1] in "XMRC" and line.strip():
                out.update(words[1:-1])
    return sorted(out)


def test_every_committed_node_name_is_accepted():
    nodes = committed_nodes()
    assert {"VGP", "VMID", "VG_F", "ra_1", "VSS"} <= set(nodes)
    for net in nodes:
        P.UnitArray("rhigh", 2, "AB", nets={"A": {"2": net}}, w=0.5, l=50)


def _pair_bulk(net):
    return P.Pair("sg13_hv_nmos", 4, 1, 4, "ABBA", bulk=net)


def _mirror_bulk(net):
    return P.Mirror("sg13_hv_nmos", 2, 2, ratio=(1, 2), bulk=net)


def _array_bulk(net):
    return P.UnitArray("rhigh", 2, "AB", bulk=net, w=0.5, l=50)


def _array_rail(net):
    return P.UnitArray("rhigh", 2, "AB", 1, rail=net, w=0.5, l=50)


def _array_terminal(net):
    return P.UnitArray("sg13_hv_nmos", 2, "AB", nets={"B": {"g": net}}, w=1, l=1)


def _ring_net(net):
    return P.GuardRing("ptap", P.UnitArray("rhigh", 2, "AB", w=0.5, l=50), net=net)


def _child_net(net):
    top = Description(name="top", children=[Child(description=pair(), nets={"DA": net}, name="XP")])
    return validate(top)


def _port(net):
    d = P.UnitArray("sg13_hv_nmos", 2, "AB", nets={"A": {"g": "VG_F"}}, w=1, l=1)
    d.ports[d.ports.index("VG_F")] = net
    return validate(d)


def _read_back(d):
    return Description.from_json(json.dumps(d))


def _json_terminal(net):
    d = P.Pair("sg13_hv_nmos", 4, 1, 4, "ABBA", ring="ptap").to_dict()
    for dev in d["devices"]:
        if dev["nets"]["d"] == "DA":
            dev["nets"]["d"] = net
    d["nets"] = [dict(n, name=net) if n["name"] == "DA" else n for n in d["nets"]]
    d["ports"] = [net if p == "DA" else p for p in d["ports"]]
    return _read_back(d)


def _json_rail(net):
    d = P.Pair("sg13_hv_nmos", 4, 1, 4, "ABBA", 1, ring="ptap").to_dict()
    for s in d["slots"]:
        if s["dummy"]:
            s["rail"] = net
    return _read_back(d)


def _json_ring(net):
    d = P.Pair("sg13_hv_nmos", 4, 1, 4, "ABBA", ring="ptap").to_dict()
    d["rings"][0]["net"] = net
    return _read_back(d)


ROUTES = [_pair_bulk, _mirror_bulk, _array_bulk, _array_rail, _array_terminal, _ring_net, _child_net,
          _port, _json_terminal, _json_rail, _json_ring]


@pytest.mark.parametrize("route", ROUTES, ids=[r.__name__.strip("_") for r in ROUTES])
def test_net_name_is_checked_on_every_route(route):
    route("VG_F")
    refused(lambda: route("my net"), "'my net'", "node name")


@pytest.mark.parametrize("route", [_pair_bulk, _mirror_bulk, _array_rail, _ring_net],
                         ids=["pair_bulk", "mirror_bulk", "array_rail", "ring_net"])
def test_empty_net_is_refused_not_taken_for_the_default(route):
    refused(lambda: route(""), "''", "node name")


# slot count

@pytest.fixture
def no_expansion(monkeypatch):
    """Make the pattern expansions fail the test if they are called."""
    def boom(*args, **kwargs):
        raise AssertionError("a pattern was expanded before the slot count was checked")
    for name in ("fill", "with_dummies"):
        monkeypatch.setattr(patterns, name, boom)
    return boom


HUGE = 10 ** 9


@pytest.mark.parametrize("call", [
    lambda: P.Pair("sg13_hv_nmos", 4, 1, HUGE, "ABBA/BAAB"),
    lambda: P.Pair("sg13_hv_nmos", 4, 1, MAX_SLOTS + 1, "ABBA/BAAB"),
    lambda: P.Pair("sg13_hv_nmos", 4, 1, MAX_SLOTS + 8, "ABBA/BAAB"),
    lambda: P.UnitArray("rhigh", HUGE, "AB", w=0.5, l=50),
    lambda: P.UnitArray("rhigh", MAX_SLOTS + 1, "A", w=0.5, l=50),
], ids=["pair_huge", "pair_one_over", "pair_pattern_over", "array_huge", "array_one_over"])
def test_units_over_max_slots_are_refused_unexpanded(no_expansion, call):
    refused(call, "units", str(MAX_SLOTS))


@pytest.mark.parametrize("call", [
    lambda: P.Pair("sg13_hv_nmos", 4, 1, 8, "ABBA/BAAB", HUGE),
    lambda: P.UnitArray("rhigh", 12, "ABBBBA", HUGE, w=0.5, l=50),
    lambda: P.Mirror("sg13_hv_nmos", 2, 2, ratio=(1, 4), dummies=HUGE),
], ids=["pair", "array", "mirror"])
def test_huge_dummies_are_refused_unexpanded(no_expansion, call):
    refused(call, "dummies", str(MAX_SLOTS))


@pytest.mark.parametrize("ratio", [(HUGE, 1), (1, MAX_SLOTS)], ids=["huge", "one_over"])
def test_mirror_ratio_over_max_slots_is_refused_unexpanded(no_expansion, monkeypatch, ratio):
    monkeypatch.setattr(patterns, "ratio_pattern", no_expansion)
    monkeypatch.setattr(patterns, "balanced_row", no_expansion)
    refused(lambda: P.Mirror("sg13_hv_nmos", 2, 2, ratio=ratio), "ratio", str(MAX_SLOTS))


def test_pair_of_max_slots_units_and_one_more():
    d = P.Pair("sg13_hv_nmos", 4, 1, MAX_SLOTS, "ABBA/BAAB")
    assert len(d.slots) == MAX_SLOTS
    refused(lambda: P.Pair("sg13_hv_nmos", 4, 1, MAX_SLOTS + 1, "ABBA/BAAB"), "units")


def test_array_with_dummies_filling_max_slots_and_one_ring_more():
    # 126 x 126 units in a ring of dummies one deep fill 128 x 128 = MAX_SLOTS
    rows = "/".join(["A"] * 126)
    d = P.UnitArray("rhigh", 126 * 126, rows, 1, w=0.5, l=50)
    assert len(d.slots) == MAX_SLOTS
    refused(lambda: P.UnitArray("rhigh", 126 * 126, rows, 2, w=0.5, l=50), "dummies")


def test_mirror_of_max_slots_units_and_one_more():
    d = P.Mirror("sg13_hv_nmos", 2, 2, ratio=(2, MAX_SLOTS - 2))
    assert len(d.slots) == MAX_SLOTS
    refused(lambda: P.Mirror("sg13_hv_nmos", 2, 2, ratio=(3, MAX_SLOTS - 2)), "ratio")


def test_mirror_ratio_whose_two_rows_exceed_max_slots_names_the_ratio():
    # two odd counts have no palindromic row, so 1:9001 takes two rows of 9002 units
    refused(lambda: P.Mirror("sg13_hv_nmos", 2, 2, ratio=(1, 9001)), "ratio", "18004")


@pytest.mark.parametrize("units, dummies, name", [
    (0, 0, "units"), (8.0, 0, "units"), (True, 0, "units"),
    (8, -1, "dummies"), (8, True, "dummies"), (8, 1.0, "dummies"),
], ids=["zero_units", "float_units", "bool_units", "negative_dummies", "bool_dummies", "float_dummies"])
def test_bad_count_is_refused_unexpanded(no_expansion, units, dummies, name):
    refused(lambda: P.Pair("sg13_hv_nmos", 4, 1, units, "ABBA/BAAB", dummies), name, error=PatternError)


def test_nets_for_a_letter_the_pattern_lacks_are_refused():
    with pytest.raises(DescriptionError, match="has no device C"):
        P.UnitArray("rppd", 4, "AB", nets={"C": {"1": "X"}}, ring="ptap", w=0.5, l=5)
    with pytest.raises(DescriptionError, match="nets.A: a mapping"):
        P.UnitArray("rppd", 4, "AB", nets={"A": "X"}, ring="ptap", w=0.5, l=5)


@pytest.mark.parametrize("nets", [{"A": {"2": "X"}, "B": {"1": "x"}}, {"A": {"2": "x"}, "B": {"1": "X"}}])
def test_nets_apart_only_in_case_are_refused(nets):
    with pytest.raises(DescriptionError, match="differ only in case"):
        P.UnitArray("rppd", 4, "AB", nets=nets, ring="ptap", w=0.5, l=5)


def test_net_on_an_inner_node_of_a_string_is_refused():
    # two units of RA in series make the inner node ra_1
    with pytest.raises(DescriptionError, match="'RA_1' is the name of an inner node of the string RA"):
        P.UnitArray("rppd", 4, "AB", nets={"B": {"1": "RA_1"}}, ring="ptap", w=0.5, l=5)
    P.UnitArray("rppd", 4, "AB", nets={"B": {"1": "RA_2"}}, ring="ptap", w=0.5, l=5)


def test_device_name_must_be_a_spice_name():
    desc = P.UnitArray("rppd", 2, "AB", ring="ptap", w=0.5, l=5)
    text = desc.to_json().replace('"RA"', '"R A"')
    with pytest.raises(DescriptionError, match="SPICE device name"):
        Description.from_json(text)
