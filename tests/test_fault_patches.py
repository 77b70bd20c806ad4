import json
import os
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from patlo import cli
from benchlib import HANG_S

ROOT = Path(__file__).resolve().parents[1]
FAULTS = ROOT / "tests" / "cases" / "faults"


def config_faults():
    with open(ROOT / "signoff" / "ldo.toml", "rb") as f:
        return tomllib.load(f)["fault"]


def patched_copy(tmp_path, name, files):
    for rel in files:
        (tmp_path / rel).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / rel, tmp_path / rel)
    p = subprocess.run(["patch", "-p1", "-s", "-i", str(FAULTS / (name + ".patch"))],
                       cwd=tmp_path, capture_output=True, text=True, timeout=HANG_S)
    assert p.returncode == 0, p.stdout + p.stderr
    return tmp_path


def test_every_listed_patch_exists_and_says_so():
    patches = [f["patch"] for f in config_faults() if "patch" in f]
    assert sorted(Path(p).name for p in patches) == sorted(p.name for p in FAULTS.glob("*.patch"))
    for rel in patches:
        first = (ROOT / rel).read_text().splitlines()[0]
        assert first.lower().startswith("deliberate test bug"), rel


@pytest.mark.parametrize("name", sorted(p.stem for p in FAULTS.glob("*.patch")))
def test_patch_applies_to_the_tree(name):
    p = subprocess.run(["patch", "-p1", "--dry-run", "-s", "-i", str(FAULTS / (name + ".patch"))],
                       cwd=ROOT, capture_output=True, text=True, timeout=HANG_S)
    assert p.returncode == 0, p.stdout + p.stderr


def pass_units(spice):
    lines = spice.splitlines()
    start = lines.index(".subckt ldo_pass_array VOUT VGP VMID")
    end = lines.index(".ends ldo_pass_array")
    return [l for l in lines[start + 1:end] if l.startswith("X")]


def test_half_pass_array_halves_the_built_netlist(tmp_path, monkeypatch, capsys):
    copy = patched_copy(tmp_path, "half_pass_array", ["specs/ldo_ssr.yaml"])
    monkeypatch.chdir(copy)
    rc = cli.main(["build", "ldo", "--spec", "specs/ldo_ssr.yaml", "--spice-dir", "cells"])
    assert rc == 0, capsys.readouterr().err
    units = pass_units((copy / "cells" / "ldo.spice").read_text())
    assert len(units) == 20
    assert len(pass_units((ROOT / "cells" / "ldo.spice").read_text())) == 40
    assert all(u.endswith("sg13_hv_pmos w=10u l=0.45u ng=1") for u in units)


def test_garbled_patch_fails_to_apply(tmp_path):
    text = (FAULTS / "half_pass_array.patch").read_text().replace("units: 40", "units: 41")
    bad = tmp_path / "bad.patch"
    bad.write_text(text)
    (tmp_path / "specs").mkdir()
    shutil.copy(ROOT / "specs" / "ldo_ssr.yaml", tmp_path / "specs")
    p = subprocess.run(["patch", "-p1", "--dry-run", "-s", "-i", str(bad)], cwd=tmp_path,
                       capture_output=True, text=True, timeout=HANG_S)
    assert p.returncode != 0


# the floorplan of a patched copy, read back in a process of its own: the bars of the channel
# by net, and the cuts and pin labels on them
READ_BACK = """
import json, sys
import patlo
from patlo.ldo import design, floorplan
assert patlo.__file__.startswith(sys.argv[1])
placed = floorplan.place(design.load(sys.argv[2]))
low, high = placed.channel
bars = {n: [b.y0, b.y1] for layer, n, b in placed.canvas.metal
        if layer == "Metal4" and low <= b.y0 and b.y1 <= high}
cuts = [[layer, n, b.cx, b.cy] for layer, n, b in placed.canvas.metal if layer in ("Via3", "Via4")
        and low <= b.cy <= high]
kit = placed.canvas.kit
pins = {}
for s in placed.cell.shapes(placed.layout.layer(*kit.layer("Metal3", "text"))).each():
    pins[s.text.string] = [s.text.x * placed.layout.dbu, s.text.y * placed.layout.dbu]
from patlo.netlist import netlist
miller = [line for line in netlist(placed.description).splitlines() if line.startswith("Xmiller_cap ")]
print(json.dumps({"bars": bars, "cuts": cuts, "pins": pins, "miller": miller}))
"""


def read_back(tmp_path, name=None):
    copy = tmp_path / (name or "clean")
    shutil.copytree(ROOT / "patlo", copy / "patlo")
    if name:
        p = subprocess.run(["patch", "-p1", "-s", "-i", str(FAULTS / (name + ".patch"))],
                           cwd=copy, capture_output=True, text=True, timeout=HANG_S)
        assert p.returncode == 0, p.stdout + p.stderr
    run = subprocess.run([sys.executable, "-c", READ_BACK, str(copy), str(ROOT / "specs" / "ldo_ssr.yaml")],
                         cwd=copy, env=dict(os.environ, PYTHONPATH=str(copy)), capture_output=True, text=True,
                         timeout=HANG_S)
    assert run.returncode == 0, run.stderr
    return json.loads(run.stdout)


def on_bar(facts, net, owner=None):
    y0, y1 = facts["bars"][net]
    return [c for c in facts["cuts"] if y0 <= c[3] <= y1 and (owner is None or c[1] == owner)]


@pytest.fixture(scope="module")
def clean(tmp_path_factory):
    return read_back(tmp_path_factory.mktemp("clean"))


def test_filter_short_drops_vg_f_onto_the_vin_bar(tmp_path, clean):
    fault = read_back(tmp_path, "filter_short")
    assert on_bar(clean, "VIN", "VG_F") == []
    assert len(on_bar(fault, "VIN", "VG_F")) == 5


def test_miller_open_leaves_the_plates_off_the_vout_bar(tmp_path, clean):
    # netlist and layout both leave the plates' VOUT side on a net of its own
    fault = read_back(tmp_path, "miller_open")
    assert clean["miller"] == ["Xmiller_cap VGP VOUT ldo_miller_cap"]
    assert fault["miller"] == ["Xmiller_cap VGP MILLER_OFF ldo_miller_cap"]
    assert len([c for c in on_bar(clean, "VOUT") if c[0] == "Via4"]) == 5
    assert [c for c in on_bar(fault, "VOUT") if c[0] == "Via4"] == []
    assert len(on_bar(fault, "VOUT")) == len(on_bar(clean, "VOUT")) - 5


def test_swapped_input_pair_crosses_the_ea_inputs(tmp_path, clean):
    fault = read_back(tmp_path, "swapped_input_pair")
    ea_vfb = [c for c in on_bar(clean, "VFB") if abs(c[2] - clean["pins"]["VREF"][0]) > 0.05]
    moved = [c for c in on_bar(fault, "VFB") if c[1] == "VREF"]
    assert len(moved) == 1 and abs(moved[0][2] - clean["pins"]["VREF"][0]) < 0.05
    assert fault["pins"]["VREF"] != clean["pins"]["VREF"]
    assert any(abs(c[2] - fault["pins"]["VREF"][0]) < 0.05 for c in ea_vfb)
