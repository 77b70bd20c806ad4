from pathlib import Path

import klayout.db as db
import pytest

from patlo import cli
from patlo.ldo import passives, sim

ROOT = Path(__file__).resolve().parents[1]
SPEC = str(ROOT / "specs" / "ldo_ssr.yaml")
ANALYSIS = str(ROOT / "doc" / "runs" / "analyse-ldo.txt")


# hand values worked from the kit's model files at tt: rhigh 1360 ohm/sq over w - 0.04 um
# (subcircuit) - 0.04 um (model card xw) and two ends of 80 ohm um / w; rppd 260 ohm/sq over
# w + 0.006 um + 0.006 um and two ends of 35 ohm um / w; cap_cmim 1.5 fF/um2 and 40 aF/um of edge
@pytest.mark.parametrize("kind, w, l, value", [("rhigh", 0.5, 50, 1360 * 50 / 0.42 + 2 * 160),
                                               ("rhigh", 2, 10, 1360 * 10 / 1.92 + 2 * 40),
                                               ("rppd", 0.5, 50, 260 * 50 / 0.512 + 2 * 70),
                                               ("rppd", 1, 5, 260 * 5 / 1.012 + 2 * 35),
                                               ("cap_cmim", 20, 20, 1.5e-15 * 400 + 40e-18 * 80)])
def test_hand_values(kind, w, l, value):
    assert passives.hand(kind, w, l) == pytest.approx(value, rel=1e-9)


@pytest.mark.parametrize("kind, w, l", [("rhigh", 0.5, 50), ("rhigh", 2, 10), ("rppd", 0.5, 50),
                                        ("rppd", 1, 5)])
def test_hand_values_beside_the_kit_model(kind, w, l, tmp_path):
    # one strip of the kit's subcircuit at 10 mV, so that neither heating nor field moves it
    deck = ("strip %s\n" % kind + sim.header("tt") +
            "X1 a 0 0 %s w=%gu l=%gu\nVa a 0 dc 0.01\n" % (kind, w, l) +
            ".control\nop\nlet r = 0.01 / abs(i(va))\necho \"r_ohm = $&r\"\n.endc\n.end\n")
    figures, _ = sim.run(deck, want=("r_ohm",), workdir=str(tmp_path))
    assert figures["r_ohm"] / passives.hand(kind, w, l) == pytest.approx(1.0, abs=0.002)


def test_hand_value_without_a_model_card_fails(monkeypatch):
    real = passives._subckt

    def no_card(name):
        body, where = real(name)
        return body.replace(".model", "* model"), where
    monkeypatch.setattr(passives, "_subckt", no_card)
    with pytest.raises(passives.PassiveError, match="0 r3_cmc model cards"):
        passives.hand("rhigh", 0.5, 50)


def test_schematic_views_against_hand_values(tmp_path, capsys):
    # the committed views stand in for extracted netlists: no wiring, so the Miller unit is exact,
    # and the filter's C holds the rhigh string's own capacitance to its body besides
    rc = passives.main(["--netlists", str(ROOT / "cells"), "--spec", SPEC, "--analysis", ANALYSIS,
                        "--workdir", str(tmp_path)])
    out = dict(l.split(" = ", 1) for l in capsys.readouterr().out.splitlines() if " = " in l)
    assert rc == 0
    assert float(out["miller_cap.c_unit_f_ratio"].split()[0]) == pytest.approx(1.0, abs=0.002)
    assert float(out["vg_filter.c_unit_f_ratio"].split()[0]) == pytest.approx(1.0, abs=0.05)
    assert float(out["divider.r_strip_ohm_ratio"].split()[0]) == pytest.approx(1.0, abs=0.002)
    assert float(out["vg_filter.r_strip_ohm_ratio"].split()[0]) == pytest.approx(1.0, abs=0.002)
    assert float(out["vg_filter.corner_hz"]) == pytest.approx(105.4, rel=0.05)


def test_ratio_past_its_bound_fails(tmp_path, monkeypatch, capsys):
    real = passives.hand
    monkeypatch.setattr(passives, "hand", lambda kind, w, l: real(kind, w, l) / 2.05)
    rc = passives.main(["--netlists", str(ROOT / "cells"), "--spec", SPEC, "--analysis", ANALYSIS])
    assert rc == 1
    assert "passives_misses = 4" in capsys.readouterr().out


@pytest.mark.parametrize("name, low, high", [("divider.r_strip_ohm", 0.97, 1.03),
                                             ("miller_cap.c_unit_f", 0.95, 1.10),
                                             ("vg_filter.corner_hz", 0.90, 1.10)])
def test_bounds_just_past_each_side(name, low, high):
    assert passives.within(name, low) and passives.within(name, high)
    assert not passives.within(name, low - 0.001)
    assert not passives.within(name, high + 0.001)
    assert not passives.within(name, float("nan"))
    # a factor of 2 either way, and C read as R's reciprocal, fall outside
    assert not passives.within(name, 2.0) and not passives.within(name, 0.5)


def test_missing_inputs_fail(tmp_path, capsys):
    assert passives.main(["--netlists", str(tmp_path), "--spec", SPEC, "--analysis", ANALYSIS]) == 2
    assert "extracted netlist missing" in capsys.readouterr().err
    bad = tmp_path / "analysis.txt"
    bad.write_text("tt.other = 1\n")
    assert passives.main(["--netlists", str(ROOT / "cells"), "--spec", SPEC, "--analysis", str(bad)]) == 2
    assert "tt.filter_corner_hz" in capsys.readouterr().err


def test_stacked_filter_counts_and_area(tmp_path):
    for part in ("vg_filter", "vg_filter_r", "vg_filter_c"):
        rc = cli.main(["build", "part", "--spec", SPEC, "--part", part, "--gds-dir", str(tmp_path),
                       "--spice-dir", str(tmp_path)])
        assert rc == 0
    ly = db.Layout()
    ly.read(str(tmp_path / "vg_filter.gds"))
    top = ly.cell("vg_filter")
    kinds = {}
    for inst in top.each_inst():
        name = inst.cell.basic_name().split("$")[0]
        kinds[name] = kinds.get(name, 0) + inst.size()
    assert kinds == {"rhigh": 368, "cmim": 42}

    def area(name):
        other = db.Layout()
        other.read(str(tmp_path / (name + ".gds")))
        b = other.cell(name).dbbox()
        return b.width() * b.height()

    stacked, low, high = area("vg_filter"), area("vg_filter_r"), area("vg_filter_c")
    assert max(low, high) <= stacked < 1.1 * max(low, high)
