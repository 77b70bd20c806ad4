import re
import subprocess
import sys
import tomllib
from pathlib import Path

import klayout.db as db
import pytest
import yaml
from benchlib import HANG_S

from patlo import cli, patterns
from patlo import kit as kitmod
from patlo.ldo import area, design
from patlo.netlist import netlist
from patlo.placement import Description
from patlo.tiler import Tiler

ROOT = Path(__file__).resolve().parents[1]
SPEC = str(ROOT / "specs" / "ldo_ssr.yaml")
LIMITS = ROOT / "signoff" / "ldo.limits.toml"
CASES = ROOT / "tests" / "cases" / "ldo_cells"

# the group's ports by hand from the LDO's netlist: nets that another part or a pin uses
GROUP_PORTS = {
    ("ea", "pass_source"): ["VFB", "VREF", "TAIL", "VGP", "VSS", "VMID"],
    ("ea", "VIN"): ["VFB", "VREF", "TAIL", "VGP", "VSS", "VIN"],
    ("bias", "pass_source"): ["TAIL", "VIN", "RS", "VOUT", "VSS"],
}
# parts whose pattern puts every device's centroid on the array's
COMMON_CENTROID = ("ea_pair", "ea_load_a", "ea_load_b", "ea_top", "bias_p", "bias_n", "divider")


@pytest.fixture(scope="module")
def spec():
    return design.load(SPEC)


@pytest.fixture(scope="module")
def built(spec, tmp_path_factory):
    out = tmp_path_factory.mktemp("ldo_cells")
    for cell in design.LDO_CELLS:
        desc = design.part(spec, cell)
        Tiler().place(desc).write(str(out / (cell + ".gds")))
        (out / (cell + ".json")).write_text(desc.to_json())
    return out


# description

@pytest.mark.parametrize("group", sorted(design.GROUPS))
def test_group_children_are_the_parts_on_the_ldo_nets(spec, group):
    desc = design.part(spec, group)
    ldo = {c.name: c for c in design.build(spec).children}
    assert desc.name == group
    assert [c.name for c in desc.children] == list(design.GROUPS[group])
    for c in desc.children:
        assert c.description.to_dict() == design.part(spec, c.name).to_dict()
        assert c.nets == ldo[c.name].nets


@pytest.mark.parametrize("group, supply", sorted(GROUP_PORTS))
def test_group_ports_are_the_nets_used_outside(spec, group, supply):
    changed = dict(spec, ea_top_supply=supply)
    assert design.part(changed, group).ports == GROUP_PORTS[(group, supply)]


def test_group_netlist_is_one_subckt_a_child_then_the_group(spec):
    text = netlist(design.part(spec, "ea"), header=["test"])
    heads = re.findall(r"^\.subckt (\S+) ?(.*)$", text, re.M)
    assert [h[0] for h in heads] == ["ea_pair", "ea_load_a", "ea_load_b", "ea_top", "ea"]
    assert re.findall(r"^\.ends (\S+)$", text, re.M) == [h[0] for h in heads]
    ports = {name: line.split() for name, line in heads}
    assert ports["ea"] == GROUP_PORTS[("ea", "pass_source")]
    body = text[text.index(".subckt ea VFB"):].splitlines()[1:-1]
    assert body == ["Xea_pair D1 D2 VFB VREF TAIL TAIL ea_pair", "Xea_load_a D1 VGP VSS VSS ea_load_a",
                    "Xea_load_b D2 M6D VSS VSS ea_load_b", "Xea_top M6D VGP VMID VMID ea_top"]
    for line in body:
        words = line.split()
        assert len(words) - 2 == len(ports[words[-1]]), line


def test_cell_lists_agree(spec):
    parts = [p for cell in design.LDO_CELLS for p in design.STACKS.get(cell, design.GROUPS.get(cell, (cell,)))]
    assert sorted(parts) == sorted(design.PARTS)
    assert set(design.GROUPS) <= set(design.CELLS)
    make = re.search(r"^PARTS := (.*)$", (ROOT / "Makefile").read_text(), re.M).group(1).split()
    assert make == list(design.LDO_CELLS)
    with open(ROOT / "signoff" / "ldo.toml", "rb") as f:
        listed = {c["name"]: c["ports"] for c in tomllib.load(f)["cell"]}
    for cell in design.LDO_CELLS:
        assert listed[cell] == " ".join(design.part(spec, cell).ports), cell
    grouped = [p for g in design.GROUPS.values() for p in g]
    assert not set(grouped) & set(listed)


# layout read back

def entry_grid(spec, key):
    """Slot letters of the part's spec entry, top row first, None for a dummy."""
    p = spec[key]
    pattern = patterns.ratio_pattern(p["ratio"]) if "ratio" in p else p["pattern"]
    units = p.get("units", len(pattern.replace("/", "")))
    return patterns.with_dummies(patterns.fill(pattern, units), p.get("dummies", 0))


def pcell_of(spec, key):
    return kitmod.PCELLS[spec[key]["dev"]]


def read_units(spec, path, cell):
    """The layout, and {part: [(unit cell, x, y)]} of its top cell's PCell instances. Parts of one
    PCell stand left to right in the order of the cell's children, each as wide as its entry's
    columns."""
    layout = db.Layout()
    layout.read(str(path))
    top = layout.cell(cell)
    keys = design.STACKS.get(cell, design.GROUPS.get(cell, (cell,)))
    found = {}
    for inst in top.each_inst():
        unit = layout.cell(inst.cell_index)
        c = inst.dbbox().center()
        found.setdefault(unit.basic_name().split("$")[0], []).append((unit, round(c.x, 3), round(c.y, 3)))
    out = {}
    for pcell, units in found.items():
        xs = sorted({x for _, x, _ in units})
        for key in (k for k in keys if pcell_of(spec, k) == pcell):
            cols = len(entry_grid(spec, key)[0])
            own, xs = set(xs[:cols]), xs[cols:]
            out[key] = [u for u in units if u[1] in own]
        assert not xs, (cell, pcell, "columns left over")
    assert sorted(out) == sorted(keys)
    return layout, out


def gate_size(unit, kit, kind):
    """(w, l) in um of one unit: the gate of a MOS, the body of a resistor, the MIM of a plate."""
    layout = unit.layout()

    def region(name):
        return db.Region(unit.begin_shapes_rec(layout.layer(*kit.layer(name))))

    if kind in kitmod.MOS:
        polygons = list((region("Activ") & region("GatPoly")).merged().each())
        assert len(polygons) == 1
        b = polygons[0].bbox().to_dtype(layout.dbu)
        return b.height(), b.width()
    b = region("PolyRes" if kind in kitmod.RESISTORS else "MIM").bbox().to_dtype(layout.dbu)
    return b.width(), b.height()


def placed_letters(spec, key, units):
    """{letter: [(x, y)]} of the active units, each unit's letter taken from its grid place."""
    grid = entry_grid(spec, key)
    xs = sorted({x for _, x, _ in units})
    ys = sorted({y for _, _, y in units}, reverse=True)
    assert (len(ys), len(xs)) == (len(grid), len(grid[0]))
    out = {}
    for _, x, y in units:
        letter = grid[ys.index(y)][xs.index(x)]
        if letter:
            out.setdefault(letter, []).append((x, y))
    return out


PLACED = [(design.cell_of(p), p) for p in design.PARTS]


@pytest.mark.parametrize("cell, key", PLACED, ids=["%s.%s" % c for c in PLACED])
def test_units_sizes_and_centroids_from_gds(spec, built, cell, key):
    layout, found = read_units(spec, built / (cell + ".gds"), cell)
    units = found[key]
    grid = entry_grid(spec, key)
    assert len(units) == len(grid) * len(grid[0])

    kit = kitmod.Kit()
    p = spec[key]
    for w, l in {gate_size(u, kit, p["dev"]) for u, _, _ in units}:
        assert (w, l) == (pytest.approx(p["w"], abs=1e-3), pytest.approx(p["l"], abs=1e-3))

    places = placed_letters(spec, key, units)
    want = {}
    for row in grid:
        for letter in filter(None, row):
            want[letter] = want.get(letter, 0) + 1
    assert {k: len(v) for k, v in places.items()} == want

    # each device's centroid error as the pattern gives it on the drawn pitches
    xs = sorted({x for _, x, _ in units})
    ys = sorted({y for _, _, y in units})
    pitch_x = (xs[-1] - xs[0]) / (len(xs) - 1) if len(xs) > 1 else 0.0
    pitch_y = (ys[-1] - ys[0]) / (len(ys) - 1) if len(ys) > 1 else 0.0
    drawn = patterns.centroid_error(places)
    planned = patterns.centroid_error(patterns.grid_places(grid[::-1], pitch_x, pitch_y))
    for letter in want:
        assert drawn[letter] == pytest.approx(planned[letter], abs=1e-3), letter
        if key in COMMON_CENTROID:
            assert drawn[letter] < 1e-3, letter


@pytest.mark.parametrize("group", sorted(design.GROUPS))
def test_group_gds_holds_every_unit_of_its_description(built, group):
    layout = db.Layout()
    layout.read(str(built / (group + ".gds")))
    desc = Description.from_json((built / (group + ".json")).read_text())
    assert sum(1 for _ in layout.cell(group).each_inst()) == sum(len(c.description.slots)
                                                                 for c in desc.children)


# area

def figures(text):
    return {k.strip(): float(v) for k, v in (line.split("=") for line in text.splitlines())}


def box_area(path, cell):
    """Area of the box round every shape of the cell, gathered shape by shape."""
    layout = db.Layout()
    layout.read(str(path))
    box = db.Box()
    for layer in layout.layer_indexes():
        shapes = layout.cell(cell).begin_shapes_rec(layer)
        while not shapes.at_end():
            box += shapes.shape().bbox().transformed(shapes.trans())
            shapes.next()
    return box.width() * box.height() * layout.dbu ** 2


def limits_copy(tmp_path, edit):
    text = LIMITS.read_text()
    start = text.index('[[spec]]\nname = "area"\n')
    end = text.find("\n[[", start)
    row = text[start:] if end < 0 else text[start:end + 1]
    path = tmp_path / "limits.toml"
    path.write_text(text.replace(row, edit(row)))
    return path


def run_area(gds_dir, limits=LIMITS):
    return subprocess.run([sys.executable, "-m", "patlo.ldo.area", "--gds-dir", str(gds_dir),
                           "--spec", SPEC, "--limits", str(limits)],
                          cwd=ROOT, capture_output=True, text=True, timeout=HANG_S)


def test_area_is_the_sum_of_the_cells_boxes(built):
    run = run_area(built)
    assert run.returncode == 0, run.stderr
    got = figures(run.stdout)
    boxes = {c: box_area(built / (c + ".gds"), c) for c in design.LDO_CELLS}
    assert sorted(got) == sorted(["area_um2.%s" % c for c in boxes]
                                 + ["area_um2", "area_limit_um2", "area_margin_um2"])
    for c, a in boxes.items():
        assert got["area_um2." + c] == pytest.approx(a, abs=0.01)
    assert got["area_um2"] == pytest.approx(sum(boxes.values()), abs=0.01)
    with open(LIMITS, "rb") as f:
        limit = next(r["max"] for r in tomllib.load(f)["spec"] if r["name"] == "area")
    assert got["area_limit_um2"] == limit
    assert got["area_margin_um2"] == pytest.approx(limit - sum(boxes.values()), abs=0.01)


def test_area_just_past_the_limit_reads_a_negative_margin(built, tmp_path):
    total = sum(box_area(built / (c + ".gds"), c) for c in design.LDO_CELLS)
    limit = round(total - 0.25, 2)
    limits = limits_copy(tmp_path, lambda row: re.sub(r"max = \S+", "max = %.2f" % limit, row))
    run = run_area(built, limits)
    assert run.returncode == 0, run.stderr
    got = figures(run.stdout)
    assert got["area_limit_um2"] == limit
    assert -0.26 < got["area_margin_um2"] < 0


def one_error(capsys, argv):
    rc = area.main(argv)
    out, err = capsys.readouterr()
    lines = err.strip().splitlines()
    assert rc == 2 and out == "" and len(lines) == 1, (rc, out, err)
    assert lines[0].startswith("patlo.ldo.area: error: ")
    return lines[0]


def test_area_without_a_cell_gds_fails(built, tmp_path, capsys):
    for c in design.LDO_CELLS:
        if c != "bias":
            (tmp_path / (c + ".gds")).write_bytes((built / (c + ".gds")).read_bytes())
    line = one_error(capsys, ["--gds-dir", str(tmp_path), "--spec", SPEC, "--limits", str(LIMITS)])
    assert "bias.gds" in line


def test_area_without_the_cell_in_its_gds_fails(built, tmp_path, capsys):
    for c in design.LDO_CELLS:
        (tmp_path / (c + ".gds")).write_bytes((built / (c + ".gds")).read_bytes())
    layout = db.Layout()
    layout.read(str(built / "ea.gds"))
    layout.cell("ea").name = "ea_old"
    layout.write(str(tmp_path / "ea.gds"))
    line = one_error(capsys, ["--gds-dir", str(tmp_path), "--spec", SPEC, "--limits", str(LIMITS)])
    assert "no cell 'ea'" in line


def test_area_without_the_area_row_fails(built, tmp_path, capsys):
    limits = limits_copy(tmp_path, lambda row: "")
    assert run_area(built, limits).returncode == 2
    line = one_error(capsys, ["--gds-dir", str(built), "--spec", SPEC, "--limits", str(limits)])
    assert "area" in line


# refused parts

@pytest.mark.parametrize("case, says", [("no_ea_top", "spec: needs ea_top"),
                                        ("ea_pair_pattern_abb", "spec.ea_pair: pattern 'ABB/BAA'")])
def test_group_of_a_bad_entry_is_refused_with_nothing_written(tmp_path, capsys, case, says):
    path = CASES / (case + ".yaml")
    assert path.read_text().startswith("# ")
    out = tmp_path / "out"
    rc = cli.main(["build", "part", "--spec", str(path), "--part", "ea", "--gds-dir", str(out),
                   "--spice-dir", str(out)])
    err = capsys.readouterr().err.strip().splitlines()
    assert rc == 2 and len(err) == 1 and says in err[0], err
    assert not out.exists()


def test_case_specs_differ_from_the_design_point_in_one_entry():
    base = yaml.safe_load(Path(SPEC).read_text())
    for path in sorted(CASES.glob("*.yaml")):
        case = yaml.safe_load(path.read_text())
        changed = [k for k in set(base) | set(case) if base.get(k) != case.get(k)]
        assert len(changed) == 1, (path.name, changed)
