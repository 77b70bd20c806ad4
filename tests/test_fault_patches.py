import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

from patlo import cli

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
                       cwd=tmp_path, capture_output=True, text=True)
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
                       cwd=ROOT, capture_output=True, text=True)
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
                       capture_output=True, text=True)
    assert p.returncode != 0
