import json
import os

import klayout.db as db
import pytest

from patlo import cli
from patlo.kit import Kit

NAME = "mim_ab_ba"
TILE = ["tile", "array", "--dev", "cap_cmim", "--units", "4", "--pattern", "AB/BA",
        "--dummies", "1"]

# the pattern's first line on top, ringed one slot deep by dummies (V) on the rail
GRID = ["VVVV",
        "VABV",
        "VBAV",
        "VVVV"]
NETS = {"A": ("AP", "AM"), "B": ("BP", "BM"), "V": ("VSS", "VSS")}

CONDUCTORS = ("Metal4", "Via4", "Metal5", "TopVia1", "TopMetal1", "TopVia2", "TopMetal2")
CUTS = (("Metal4", "Via4", "Metal5"), ("Metal5", "TopVia1", "TopMetal1"),
        ("TopMetal1", "TopVia2", "TopMetal2"))
LABELLED = ("Metal5", "TopMetal2")


def tile(out, *extra):
    gds, spice = out / "gds", out / "spice"
    gds.mkdir(exist_ok=True)
    spice.mkdir(exist_ok=True)
    rc = cli.main(TILE + list(extra) + ["--name", NAME, "--gds-dir", str(gds),
                                        "--spice-dir", str(spice)])
    return rc, gds, spice


@pytest.fixture(scope="module")
def ab_ba(tmp_path_factory):
    rc, gds, spice = tile(tmp_path_factory.mktemp("mim"))
    assert rc == 0
    return gds / (NAME + ".gds"), gds / (NAME + ".json"), spice / (NAME + ".spice")


def plate_nets(path, name):
    """(x, y, top plate net, bottom plate net) of every cmim instance, the nets extracted from
    the flattened cell through the metal and cut layers and named by the port labels."""
    kit = Kit()
    layout = db.Layout()
    layout.read(str(path))
    top = layout.cell(name)

    def index(layer, purpose="drawing"):
        return layout.layer(*kit.layer(layer, purpose))

    spots = []
    for inst in top.each_inst():
        cell = inst.cell
        assert cell.name.startswith("cmim"), cell.name
        plus = inst.dcplx_trans * cell.dbbox_per_layer(index("TopMetal1")).center()
        minus = inst.dcplx_trans * cell.dbbox_per_layer(index("Metal5")).center()
        spots.append((plus, minus))

    # the PCell's Vmim cut is left out on purpose, so that the plates stay apart
    top.flatten(True)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    regions = {n: l2n.make_layer(index(n), n) for n in CONDUCTORS}
    for region in regions.values():
        l2n.connect(region)
    for lower, cut, upper in CUTS:
        l2n.connect(regions[lower], regions[cut])
        l2n.connect(regions[cut], regions[upper])
    for n in LABELLED:
        l2n.connect(regions[n], l2n.make_text_layer(index(n, "text"), n + "_text"))
    l2n.extract_netlist()

    out = []
    for plus, minus in spots:
        top_net = l2n.probe_net(regions["TopMetal1"], plus)
        bottom_net = l2n.probe_net(regions["Metal5"], minus)
        out.append((minus.x, minus.y, top_net and top_net.name, bottom_net and bottom_net.name))
    return out


def rows_of(units):
    """Units grouped into rows, top row first, each row left to right."""
    ys = sorted({round(y, 3) for _, y, _, _ in units}, reverse=True)
    return [sorted((u for u in units if round(u[1], 3) == y), key=lambda u: u[0]) for y in ys]


# placement read back

def test_gds_plates_follow_pattern_and_dummy_ring(ab_ba):
    gds, _, _ = ab_ba
    units = plate_nets(gds, NAME)
    assert len(units) == 16
    rows = rows_of(units)
    assert [len(r) for r in rows] == [4, 4, 4, 4]
    found = [[(plus, minus) for _, _, plus, minus in row] for row in rows]
    expected = [[NETS[letter] for letter in line] for line in GRID]
    assert found == expected


def test_description_beside_gds_matches_pattern(ab_ba):
    _, desc, _ = ab_ba
    d = json.loads(desc.read_text())
    letters = {dev["name"]: dev["name"][-1] for dev in d["devices"]}
    nets = {dev["name"][-1]: (dev["nets"]["plus"], dev["nets"]["minus"]) for dev in d["devices"]}
    assert nets == {"A": NETS["A"], "B": NETS["B"]}
    nrows = len(GRID)
    grid = [["?"] * len(GRID[0]) for _ in GRID]
    for s in d["slots"]:
        if s["dummy"]:
            assert s["rail"] == "VSS"
        grid[nrows - 1 - s["row"]][s["col"]] = "V" if s["dummy"] else letters[s["device"]]
    assert ["".join(r) for r in grid] == GRID


# the netlist against the layout and the kit

def test_spice_lists_top_plate_first(ab_ba):
    gds, _, spice = ab_ba
    kit_lib = os.path.join(Kit().root, "libs.tech", "ngspice", "models", "capacitors_mod.lib")
    with open(kit_lib) as f:
        heads = [line.split() for line in f if line.lower().startswith(".subckt cap_cmim")]
    assert heads == [[".subckt", "cap_cmim", "PLUS", "MINUS"]]

    on_gds = {}
    for _, _, plus, minus in plate_nets(gds, NAME):
        on_gds[(plus, minus)] = on_gds.get((plus, minus), 0) + 1
    in_spice = {}
    for line in spice.read_text().splitlines():
        fields = line.split()
        if fields and fields[0].startswith("X"):
            assert fields[3] == "cap_cmim", line
            key = (fields[1], fields[2])
            in_spice[key] = in_spice.get(key, 0) + 1
    assert in_spice == on_gds


# sizes either side of the limits

REFUSED = {
    "under_least": (["--w", "2.395", "--l", "2.395"], "top plate"),
    "under_wmin": (["--w", "1.135", "--l", "20"], "Wmin"),
    "off_grid": (["--w", "20.002", "--l", "20"], "grid"),
    "under_mim_f": (["--w", "1.14", "--l", "1.14"], "1.2996 um2"),
    "over_mim_g": (["--w", "75", "--l", "75.005"], "5625.375 um2"),
    "ring": (["--ring", "ptap"], "ring"),
}


@pytest.mark.parametrize("case", sorted(REFUSED))
def test_refused_writes_nothing(case, tmp_path, capfd):
    extra, words = REFUSED[case]
    rc, gds, spice = tile(tmp_path, *extra)
    out, err = capfd.readouterr()
    assert rc == 2
    lines = err.splitlines()
    assert len(lines) == 1 and lines[0].startswith("patlo: error:") and words in lines[0], lines
    assert out == ""
    assert list(gds.iterdir()) == [] and list(spice.iterdir()) == []


@pytest.mark.parametrize("w, l", [("2.4", "2.4"), ("75", "75"), ("2.4", "75")])
def test_limits_tile(w, l, tmp_path, capfd):
    rc, gds, spice = tile(tmp_path, "--w", w, "--l", l)
    assert rc == 0, capfd.readouterr().err
    assert sorted(p.name for p in gds.iterdir()) == [NAME + ".gds", NAME + ".json"]
    assert [p.name for p in spice.iterdir()] == [NAME + ".spice"]
