"""Netlister: SPICE subcircuits of a pair, a resistor array and a MIM array (patlo/netlist.py)."""
import pytest

from patlo import primitives as P
from patlo.netlist import subckt


def lines_of(text):
    return [l for l in text.splitlines() if l and not l.startswith("*")]


def instances(text, prefix):
    """{instance name: (nodes, model, params)} of instances whose name starts with prefix."""
    out = {}
    for l in lines_of(text):
        f = l.split()
        if not f[0].startswith(prefix):
            continue
        model_at = next(i for i, x in enumerate(f) if i > 0 and "=" not in x and
                        x in ("sg13_hv_nmos", "sg13_hv_pmos", "rhigh", "rppd", "cap_cmim"))
        out[f[0]] = (f[1:model_at], f[model_at], " ".join(f[model_at + 1:]))
    return out


@pytest.fixture(scope="module")
def pair_spice():
    return subckt(P.Pair("sg13_hv_nmos", 4, 1, 8, "ABBA/BAAB", 1, "ptap"))


@pytest.fixture(scope="module")
def array_spice():
    return subckt(P.UnitArray("rhigh", 12, "ABBBBA", 2, ring="ptap", w=0.5, l=50))


def test_pair_port_order(pair_spice):
    assert lines_of(pair_spice)[0] == ".subckt pair DA DB GA GB S VSS"
    assert lines_of(pair_spice)[-1] == ".ends pair"


@pytest.mark.parametrize("letter", ["A", "B"])
def test_pair_active_units(pair_spice, letter):
    inst = instances(pair_spice, "XM" + letter + "_")
    assert len(inst) == 4
    for nodes, model, params in inst.values():
        # kit subcircuit sg13_hv_nmos d g s b
        assert nodes == ["D" + letter, "G" + letter, "S", "VSS"]
        assert model == "sg13_hv_nmos"
        assert params == "w=4u l=1u ng=1"


def test_pair_dummies_on_vss(pair_spice):
    # 2 x 4 active grid ringed one deep: 4 x 6 = 24 slots, 8 active -> 16 dummies
    inst = instances(pair_spice, "XDUM_")
    assert len(inst) == 16
    for nodes, model, params in inst.values():
        assert nodes == ["VSS"] * 4
        assert model == "sg13_hv_nmos"
        assert params == "w=4u l=1u ng=1"


def test_array_ports(array_spice):
    assert lines_of(array_spice)[0] == ".subckt array A1 A2 B1 B2 VSS"


@pytest.mark.parametrize("letter, n", [("A", 4), ("B", 8)])
def test_array_series_string(array_spice, letter, n):
    inst = instances(array_spice, "XR" + letter + "_")
    assert len(inst) == n
    chain = [inst["XR%s_%d" % (letter, i + 1)][0] for i in range(n)]
    # kit subcircuit rhigh 1 2 bn: bulk on VSS
    assert all(len(c) == 3 and c[2] == "VSS" for c in chain)
    assert chain[0][0] == letter + "1"
    assert chain[-1][1] == letter + "2"
    for a, b in zip(chain, chain[1:]):
        assert a[1] == b[0]                        # one unit's end is the next one's start
    inner = [c[1] for c in chain[:-1]]
    assert len(set(inner)) == n - 1                # every inner node distinct
    ports = lines_of(array_spice)[0].split()[2:]
    assert not set(inner) & set(ports)
    for other in ("A1", "A2", "B1", "B2", "VSS"):
        assert other not in inner


def test_array_dummies_on_vss(array_spice):
    # 1 x 12 active grid ringed two deep: 5 x 16 = 80 slots, 12 active -> 68 dummies
    inst = instances(array_spice, "XDUM_")
    assert len(inst) == 68
    assert all(nodes == ["VSS"] * 3 for nodes, _, _ in inst.values())


def test_mim_top_plate_first_units_parallel():
    spice = subckt(P.UnitArray("cap_cmim", 4, "ABBA", w=20, l=20))
    for letter in ("A", "B"):
        inst = instances(spice, "XC" + letter + "_")
        assert len(inst) == 2
        for nodes, model, params in inst.values():
            # kit subcircuit cap_cmim PLUS MINUS: the top plate (PLUS) first
            assert nodes == [letter + "P", letter + "M"]
            assert model == "cap_cmim"
            assert params == "w=20u l=20u"
