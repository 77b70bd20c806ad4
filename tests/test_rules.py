import json
import math
from pathlib import Path

import klayout.db as db
import pytest

from patlo import cli, rules
from patlo import primitives as P
from patlo.checks import CheckError
from patlo.kit import Kit
from patlo.tiler import Tiler

ROOT = Path(__file__).resolve().parents[1]
SPEC = str(ROOT / "specs" / "ldo_ssr.yaml")


def draw(path, shapes, cell="case"):
    """A GDS of boxes given in um as (layer, x0, y0, x1, y1)."""
    kit = Kit()
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell(cell)
    for layer, *box in shapes:
        top.shapes(ly.layer(*kit.layer(layer))).insert(db.DBox(*box))
    ly.write(str(path))
    return str(path)


def tie(x0, y0, x1, y1):
    """A contacted ptap on the substrate."""
    cx, cy = (x0 + x1) / 2, (y0 + y1) / 2
    return [("Activ", x0, y0, x1, y1), ("pSD", x0 - 0.03, y0 - 0.03, x1 + 0.03, y1 + 0.03),
            ("Cont", cx - 0.08, cy - 0.08, cx + 0.08, cy + 0.08)]


def nplus(x0, y0, x1, y1):
    return [("Activ", x0, y0, x1, y1)]


def measure(tmp_path, shapes, name="case"):
    return rules.measure(draw(tmp_path / (name + ".gds"), shapes, name), name)


def space_of(result, rule):
    return next(s for s in result.spaces if s.rule == rule)


def failing(result):
    return sorted({r for r, _ in result.failures()})


# LU.b

@pytest.mark.parametrize("d, ok", [(19.9, True), (20.0, True), (20.005, False), (20.1, False)])
def test_nplus_beside_its_tie(tmp_path, d, ok):
    r = measure(tmp_path, tie(0, 0, 1, 10) + nplus(1 + d - 0.5, 0, 1 + d, 10))
    assert r.lu.largest == pytest.approx(d, abs=1e-9)
    assert failing(r) == ([] if ok else ["LU.b"])


@pytest.mark.parametrize("dy, ok", [(15.9, True), (16.1, False)])
def test_nplus_off_the_corner_of_its_tie(tmp_path, dy, ok):
    r = measure(tmp_path, tie(0, 0, 1, 1) + nplus(12.5, 0.5 + dy, 13, 1 + dy))
    assert r.lu.largest == pytest.approx(math.hypot(12, dy), abs=0.003)
    assert r.lu.at == pytest.approx((12.75, 0.75 + dy), abs=0.3)
    assert failing(r) == ([] if ok else ["LU.b"])


def test_nplus_exactly_20_um_off_the_corner(tmp_path):
    # a 3-4-5 triangle: the farthest point lies exactly 20 um from the tie's corner
    r = measure(tmp_path, tie(0, 0, 1, 1) + nplus(12.5, 16.5, 13, 17))
    assert failing(r) == []


def test_long_strip_is_measured_at_its_far_end(tmp_path):
    r = measure(tmp_path, tie(0, 0, 1, 1) + nplus(1.5, 0, 30, 0.5))
    assert r.lu.largest == pytest.approx(29.0, abs=0.003)
    assert r.lu.at[0] == pytest.approx(30.0, abs=0.01)
    assert failing(r) == ["LU.b"]


@pytest.mark.parametrize("first", ["near", "far"])
@pytest.mark.parametrize("side", [1, -1])
def test_farthest_area_is_picked(tmp_path, first, side):
    near = nplus(1 + side * 12 - 0.5, 0, 1 + side * 12, 1) if side > 0 else nplus(-12, 0, -11.5, 1)
    far = nplus(-15, 0, -14.5, 1) if side > 0 else nplus(16 - 0.5, 0, 16, 1)
    parts = near + far if first == "near" else far + near
    r = measure(tmp_path, tie(0, 0, 1, 1) + parts)
    assert r.lu.largest == pytest.approx(15.0, abs=1e-9)
    assert r.lu.at[0] == pytest.approx(-15.0 if side > 0 else 16.0, abs=0.002)


def test_nearest_tie_is_taken(tmp_path):
    # the farthest point lies inside the strip, halfway between the two ties
    shapes = tie(0, 0, 1, 1) + tie(40, 0, 41, 1) + nplus(18, 0, 23, 1)
    r = measure(tmp_path, shapes)
    assert r.lu.largest == pytest.approx(19.5, abs=1e-9)
    assert r.lu.at[0] == pytest.approx(20.5, abs=0.002)
    assert r.lu.ties == 2


def test_tie_without_contact_is_no_tie(tmp_path):
    bare = [("Activ", 10, 0, 11, 1), ("pSD", 9.97, -0.03, 11.03, 1.03)]
    r = measure(tmp_path, tie(0, 0, 1, 1) + bare + nplus(11.5, 0, 25, 1))
    assert r.lu.ties == 1
    assert r.lu.largest == pytest.approx(24.0, abs=1e-9)


def test_nwell_holds_no_nplus_and_no_tie(tmp_path):
    shapes = tie(0, 0, 1, 1) + nplus(30, 0, 31, 1) + [("NWell", 29, -1, 32, 2)]
    r = measure(tmp_path, shapes)
    assert (r.lu.nplus, r.lu.largest) == (0, None)
    in_well = tie(0, 0, 1, 1) + [("NWell", -1, -1, 2, 2)] + nplus(5, 0, 6, 1)
    r = measure(tmp_path, in_well, "well")
    assert r.lu.ties == 0
    assert failing(r) == ["LU.b"]


def test_no_nplus_passes_and_says_so(tmp_path):
    r = measure(tmp_path, tie(0, 0, 1, 1))
    assert r.lu.largest is None
    assert "lu_b_um = none" in r.lines()


# space beside wide lines

def lines_x(width, gap, run, neighbour=0.2, layer="Metal2", y=0.0):
    """A line `width` wide and a narrow neighbour `gap` to its right, both `run` long."""
    return [(layer, 0, y, width, y + run), (layer, width + gap, y, width + gap + neighbour, y + run)]


@pytest.mark.parametrize("gap, ok", [(0.23, False), (0.25, True)])
def test_metal2_wide_line_neighbours(tmp_path, gap, ok):
    r = measure(tmp_path, lines_x(0.40, gap, 1.1))
    s = space_of(r, "M2.e")
    assert s.least == pytest.approx(gap, abs=1e-9)
    assert s.at == pytest.approx((0.40 + gap / 2, 0.55), abs=1e-6)
    assert failing(r) == ([] if ok else ["M2.e"])


@pytest.mark.parametrize("width, run", [(0.39, 1.1), (0.40, 1.0)])
def test_metal2_just_inside_width_and_run(tmp_path, width, run):
    r = measure(tmp_path, lines_x(width, 0.23, run))
    assert space_of(r, "M2.e").least is None
    assert failing(r) == []


@pytest.mark.parametrize("gap, ok", [(0.59, False), (0.61, True)])
def test_metal2_line_over_10_um(tmp_path, gap, ok):
    r = measure(tmp_path, lines_x(10.1, gap, 10.1))
    assert space_of(r, "M2.f").least == pytest.approx(gap, abs=1e-9)
    assert space_of(r, "M2.e").least == pytest.approx(gap, abs=1e-9)
    assert failing(r) == ([] if ok else ["M2.f"])


@pytest.mark.parametrize("width, gap, run, bad", [(0.31, 0.21, 2.0, ["M1.e"]), (0.30, 0.21, 2.0, []),
                                                  (0.31, 0.23, 2.0, []), (10.1, 0.59, 10.1, ["M1.f"]),
                                                  (10.0, 0.59, 10.1, []), (10.1, 0.59, 10.0, [])])
def test_metal1_wide_line(tmp_path, width, gap, run, bad):
    r = measure(tmp_path, lines_x(width, gap, run, neighbour=0.16, layer="Metal1"))
    assert failing(r) == bad


@pytest.mark.parametrize("layer", ["Metal3", "Metal4", "Metal5"])
def test_upper_metals_take_the_metal2_rule(tmp_path, layer):
    r = measure(tmp_path, lines_x(0.40, 0.23, 1.1, layer=layer))
    assert failing(r) == ["M%s.e" % layer[-1]]


@pytest.mark.parametrize("gap, ok", [(4.9, False), (5.1, True)])
def test_topmetal2(tmp_path, gap, ok):
    r = measure(tmp_path, lines_x(5.1, gap, 50.1, neighbour=2.0, layer="TopMetal2"))
    assert space_of(r, "TM2.bR").least == pytest.approx(gap, abs=1e-9)
    assert failing(r) == ([] if ok else ["TM2.bR"])


@pytest.mark.parametrize("width, run", [(5.0, 50.1), (5.1, 50.0)])
def test_topmetal2_just_inside_width_and_run(tmp_path, width, run):
    r = measure(tmp_path, lines_x(width, 4.9, run, neighbour=2.0, layer="TopMetal2"))
    assert failing(r) == []


def test_horizontal_lines(tmp_path):
    shapes = [("Metal2", 0, 0, 1.1, 0.40), ("Metal2", 0, 0.63, 1.1, 0.83)]
    r = measure(tmp_path, shapes)
    s = space_of(r, "M2.e")
    assert s.least == pytest.approx(0.23, abs=1e-9)
    assert s.at == pytest.approx((0.55, 0.515), abs=1e-6)


@pytest.mark.parametrize("first", ["left", "right"])
def test_least_space_is_picked(tmp_path, first):
    left = [("Metal2", -0.30 - 0.2, 0, -0.30, 2)]
    right = [("Metal2", 0.4 + 0.26, 0, 0.4 + 0.46, 2)]
    wide = [("Metal2", 0, 0, 0.4, 2)]
    shapes = wide + (left + right if first == "left" else right + left)
    s = space_of(measure(tmp_path, shapes), "M2.e")
    assert s.least == pytest.approx(0.26, abs=1e-9)
    assert s.runs == 2
    assert s.at[0] == pytest.approx(0.53, abs=1e-6)


def test_narrow_neighbour_of_wide_stub_counts_over_the_wide_part_only(tmp_path):
    # a 0.2 um line whose first 0.9 um is 0.5 um wide: the wide run is too short for Mn.e
    shapes = [("Metal2", 0, 0, 0.5, 0.9), ("Metal2", 0.3, 0.9, 0.5, 5), ("Metal2", 0.73, 0, 0.93, 5)]
    assert failing(measure(tmp_path, shapes)) == []
    shapes[0] = ("Metal2", 0, 0, 0.5, 1.1)
    assert failing(measure(tmp_path, shapes, "longer")) == ["M2.e"]


def test_notch_of_one_shape(tmp_path):
    # a U whose wide arms face each other across 0.23 um
    shapes = [("Metal2", 0, 0, 1.63, 0.5), ("Metal2", 0, 0.5, 0.7, 2.5), ("Metal2", 0.93, 0.5, 1.63, 2.5)]
    assert failing(measure(tmp_path, shapes)) == ["M2.e"]


def test_shape_in_between_hides_the_far_one(tmp_path):
    shapes = lines_x(0.40, 0.5, 2.0) + [("Metal2", 0.40 + 0.25, 0, 0.40 + 0.45, 2.0)]
    s = space_of(measure(tmp_path, shapes), "M2.e")
    assert s.least == pytest.approx(0.25, abs=1e-9)


def test_non_manhattan_metal_fails(tmp_path):
    kit = Kit()
    ly = db.Layout()
    top = ly.create_cell("case")
    poly = db.DPolygon([db.DPoint(0, 0), db.DPoint(1, 1), db.DPoint(2, 0)])
    top.shapes(ly.layer(*kit.layer("Metal2"))).insert(poly)
    ly.write(str(tmp_path / "case.gds"))
    with pytest.raises(CheckError, match="not Manhattan"):
        rules.measure(str(tmp_path / "case.gds"), "case")


# the tile cells against a hand measure

def test_pair_farthest_diffusion_against_hand_measure(tmp_path):
    desc = P.Pair("sg13_hv_nmos", 4, 1, 8, "ABBA/BAAB", 1, "ptap", name="pair")
    Tiler().place(desc).write(str(tmp_path / "pair.gds"))
    r = rules.measure(str(tmp_path / "pair.gds"), "pair")

    # the ring's hole, and the point of each N+ box nearest its centre
    kit = Kit()
    ly = db.Layout()
    ly.read(str(tmp_path / "pair.gds"))
    top = ly.cell("pair")
    region = lambda name: db.Region(top.begin_shapes_rec(ly.layer(*kit.layer(name)))).merged()
    ring = (region("Activ") & region("pSD")).merged()
    assert ring.count() == 1
    ring_poly = next(ring.each())
    hole = db.Polygon(list(ring_poly.each_point_hole(0))).bbox()
    cx, cy = hole.center().x, hole.center().y
    hand = 0
    for p in (region("Activ") - region("pSD")).each():
        b = p.bbox()
        x, y = min(max(cx, b.left), b.right), min(max(cy, b.bottom), b.top)
        hand = max(hand, min(x - hole.left, hole.right - x, y - hole.bottom, hole.top - y))
    assert r.lu.largest == pytest.approx(hand * ly.dbu, abs=0.001)
    assert 2 < r.lu.largest < 20


def test_pass_array_track_space_against_hand_measure(tmp_path):
    rc = cli.main(["build", "part", "--spec", SPEC, "--part", "pass_array", "--gds-dir", str(tmp_path),
                   "--spice-dir", str(tmp_path)])
    assert rc == 0
    r = rules.measure(str(tmp_path / "pass_array.gds"), "pass_array")
    s = space_of(r, "M2.e")

    # the 1.0 um track of the 2 mA net and its neighbour, read as boxes
    kit = Kit()
    ly = db.Layout()
    ly.read(str(tmp_path / "pass_array.gds"))
    m2 = db.Region(ly.cell("pass_array").begin_shapes_rec(ly.layer(*kit.layer("Metal2")))).merged()
    boxes = sorted((p.bbox() for p in m2.each()), key=lambda b: b.bottom)
    x, y = s.at
    below = [b for b in boxes if b.top * ly.dbu < y and b.left * ly.dbu < x < b.right * ly.dbu]
    above = [b for b in boxes if b.bottom * ly.dbu > y and b.left * ly.dbu < x < b.right * ly.dbu]
    hand = (above[0].bottom - below[-1].top) * ly.dbu
    assert s.least == pytest.approx(hand, abs=1e-9)
    assert max(above[0].height(), below[-1].height()) * ly.dbu > 0.39


# the kit's rule file and unreadable inputs

class OtherKit(Kit):
    def __init__(self, changed):
        super().__init__()
        self.changed = changed

    def rule(self, name):
        return self.changed.get(name, super().rule(name))


@pytest.mark.parametrize("name, value", [("M1_e", 0.2), ("Mn_e_w", 0.4), ("LU_b", 25.0), ("TM2_bR_cr", 40.0)])
def test_kit_that_disagrees_fails(tmp_path, name, value):
    gds = draw(tmp_path / "case.gds", tie(0, 0, 1, 1))
    with pytest.raises(CheckError, match=r"gives %s = %g um where the specification states" % (name, value)):
        rules.measure(gds, "case", OtherKit({name: value}))


def test_kit_rule_missing_fails(tmp_path, monkeypatch):
    gds = draw(tmp_path / "case.gds", tie(0, 0, 1, 1))
    kit = Kit()
    rules_file = {k: v for k, v in kit.rules.items() if k != "Mn_f_cr"}
    monkeypatch.setattr(kit, "_rules", rules_file)
    with pytest.raises(CheckError, match="Mn_f_cr"):
        rules.measure(gds, "case", kit)


def test_unreadable_inputs_fail(tmp_path):
    with pytest.raises(CheckError, match="not found"):
        rules.measure(str(tmp_path / "none.gds"), "case")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x00\x05" + bytes(range(200)))
    with pytest.raises(CheckError, match="cannot read"):
        rules.measure(str(garbled), "case")
    empty = tmp_path / "empty.gds"
    empty.write_bytes(b"")
    with pytest.raises(CheckError):
        rules.measure(str(empty), "case")
    gds = draw(tmp_path / "case.gds", tie(0, 0, 1, 1))
    with pytest.raises(CheckError, match="no cell 'other'"):
        rules.measure(gds, "other")


# the command line

def test_cli_text_and_json(tmp_path, capsys):
    gds = draw(tmp_path / "case.gds", tie(0, 0, 1, 10) + nplus(10, 0, 12, 10) + lines_x(0.4, 0.25, 1.1))
    assert cli.main(["check", "rules", gds, "--cell", "case"]) == 0
    out = capsys.readouterr().out.splitlines()
    assert "lu_b_um = 11.000" in out
    assert any(l.startswith("lu_b_at = 12.000 ") for l in out)
    assert "space_m2_e_um = 0.250" in out
    assert "space_m2_e_at = 0.525 0.550" in out
    assert out[-1] == "rules = PASS"
    assert cli.main(["check", "rules", gds, "--cell", "case", "--json"]) == 0
    got = json.loads(capsys.readouterr().out)
    assert got["verdict"] == "pass"
    assert got["lu_b"]["largest_um"] == pytest.approx(11.0)
    assert {s["rule"]: s["least_um"] for s in got["space"]}["M2.e"] == pytest.approx(0.25)


def test_cli_failure_is_one_line_and_exit_1(tmp_path, capsys):
    gds = draw(tmp_path / "case.gds", tie(0, 0, 1, 10) + nplus(10, 0, 21.5, 10) + lines_x(0.4, 0.23, 1.1))
    assert cli.main(["check", "rules", gds, "--cell", "case", "--json"]) == 1
    cap = capsys.readouterr()
    assert json.loads(cap.out)["verdict"] == "fail"
    err = cap.err.splitlines()
    assert len(err) == 1
    assert err[0].startswith("patlo: check failed: LU.b: ")
    assert "M2.e: Metal2 space 0.230 um" in err[0]
    assert cli.main(["check", "rules", str(tmp_path / "none.gds"), "--cell", "case"]) == 1
    assert len(capsys.readouterr().err.splitlines()) == 1
    assert cli.main(["check", "rings", gds, "--cell", "case", "--json"]) == 2


# many cells beside the deck's report

def report(path, failing):
    items = []
    for cell, bad in failing.items():
        if bad:
            items += [{"name": "%s/%s" % (cell, r), "status": "fail", "text": "1 violation"} for r in bad]
        else:
            items.append({"name": cell, "status": "pass", "text": "no violation"})
    status = "fail" if any(failing.values()) else "pass"
    path.write_text(json.dumps({"checks": {"drc": {"status": status, "items": items},
                                           "lvs": {"status": "pass", "items": []}}}))
    return str(path)


@pytest.fixture
def two_cells(tmp_path):
    good = draw(tmp_path / "good.gds", tie(0, 0, 1, 1) + nplus(2, 0, 3, 1), "good")
    bad = draw(tmp_path / "bad.gds", tie(0, 0, 1, 1) + nplus(2, 0, 25, 1), "bad")
    return good, bad


def pending(tmp_path, text):
    p = tmp_path / "pending"
    p.write_text("# pending\nldo:spec:x  other row\n" + text)
    return str(p)


def test_table_miss_fails_unless_listed(tmp_path, two_cells, capsys):
    assert rules.main([*two_cells, "--pending", pending(tmp_path, "")]) == 1
    out = capsys.readouterr().out
    assert "rules_miss = bad (LU.b: " in out
    assert "rules_misses = 1" in out
    listed = pending(tmp_path, "patlo:rules:bad  N+ strip 24 um long\n")
    assert rules.main([*two_cells, "--pending", listed]) == 0
    assert "rules_listed = bad" in capsys.readouterr().out


def test_table_stale_row_fails(tmp_path, two_cells, capsys):
    listed = pending(tmp_path, "patlo:rules:bad  x\npatlo:rules:good  nothing fails here\n")
    assert rules.main([*two_cells, "--pending", listed]) == 2
    assert "remove the row" in capsys.readouterr().err
    listed = pending(tmp_path, "patlo:rules:bad  x\npatlo:rules:gone  no such cell\n")
    assert rules.main([*two_cells, "--pending", listed]) == 2
    assert "name no cell" in capsys.readouterr().err


@pytest.mark.parametrize("deck, disagree", [({"good": [], "bad": ["LU.b"]}, []),
                                            ({"good": ["LU.b"], "bad": ["LU.b"]}, ["good"]),
                                            ({"good": ["M2.e"], "bad": ["LU.b"]}, ["good"]),
                                            ({"good": [], "bad": ["LU.b", "M1.e"]}, ["bad"]),
                                            ({"good": [], "bad": []}, ["bad"]),
                                            ({"good": ["M1.b"], "bad": ["LU.b"]}, [])])
def test_table_against_the_deck(tmp_path, two_cells, capsys, deck, disagree):
    listed = pending(tmp_path, "")
    rep = report(tmp_path / "report.json", deck)
    rc = rules.main([*two_cells, "--pending", listed, "--report", rep])
    out = capsys.readouterr().out
    assert rc == 1
    assert [l.split()[2] for l in out.splitlines() if l.startswith("rules_disagree =")] == disagree
    assert [l.split()[2] for l in out.splitlines() if l.startswith("rules_miss =")] == ["bad"]


def test_table_listed_cell_excuses_its_disagreement(tmp_path, two_cells, capsys):
    listed = pending(tmp_path, "patlo:rules:bad  N+ strip past LU.b, which the deck passes\n")
    rep = report(tmp_path / "report.json", {"good": [], "bad": []})
    assert rules.main([*two_cells, "--pending", listed, "--report", rep]) == 0
    assert "rules_listed = bad" in capsys.readouterr().out


def test_table_unreadable_report_or_cell_missing_from_it(tmp_path, two_cells, capsys):
    listed = pending(tmp_path, "patlo:rules:bad  N+ strip\n")
    assert rules.main([*two_cells, "--pending", listed, "--report", str(tmp_path / "none.json")]) == 2
    rep = report(tmp_path / "report.json", {"good": []})
    assert rules.main([*two_cells, "--pending", listed, "--report", rep]) == 2
    assert "no drc item" in capsys.readouterr().err
    garbled = tmp_path / "garbled.json"
    garbled.write_text("{not json")
    assert rules.main([*two_cells, "--pending", listed, "--report", str(garbled)]) == 2


def test_table_bad_pending_line_and_no_cells(tmp_path, two_cells, capsys):
    assert rules.main([*two_cells, "--pending", pending(tmp_path, "patlo:rules:bad\n")]) == 2
    assert rules.main(["--pending", pending(tmp_path, "")]) == 2
    assert rules.main([*two_cells, "--pending", str(tmp_path / "none")]) == 2


@pytest.mark.parametrize("order", [("M2.e", "M3.e"), ("M3.e", "M2.e")])
def test_summary_column_names_the_layer_of_a_group(order):
    # pass_array's Mn.e column reads 0.285 M2; a column of one rule needs no layer
    least = {"M2.e": 0.285, "M3.e": 0.3, "M1.e": 0.22}
    result = rules.Result("x.gds", "x", {}, None, [rules.Space(r, None, None, None, None, least[r], None, 1, None)
                                                     for r in order + ("M1.e",)])
    assert rules._least(result, ("M2.e", "M3.e", "M4.e", "M5.e")) == "0.285 M2"
    assert rules._least(result, ("M1.e",)) == "0.220"
    assert rules._least(result, ("M1.f",)) == "none"


def test_table_row_names_the_layer_of_a_group(tmp_path, capsys):
    # a Metal2 line 0.4 um wide beside another 0.23 um away (M2.e), and a Metal1 pair the same
    shapes = [("Metal2", 0, 0, 1.1, 0.40), ("Metal2", 0, 0.63, 1.1, 0.83),
              ("Metal1", 0, 5, 1.1, 5.40), ("Metal1", 0, 5.62, 1.1, 5.82)]
    gds = draw(tmp_path / "wide.gds", shapes, "wide")
    assert rules.main([gds, "--pending", pending(tmp_path, "patlo:rules:wide  M2.e under 0.24 um\n")]) == 0
    row = next(line.split() for line in capsys.readouterr().out.splitlines() if line.startswith("wide "))
    head = list(rules.TABLE_HEAD)
    assert row[head.index("M1.e")] == "0.220"
    assert row[head.index("Mn.e"):head.index("Mn.e") + 2] == ["0.230", "M2"]
