import os
import subprocess
import sys
from pathlib import Path

import pytest

from patlo import cli
from benchlib import HANG_S

ROOT = Path(__file__).resolve().parents[1]

PAIR = ["tile", "pair", "--dev", "sg13_hv_nmos", "--w", "4", "--l", "1", "--units", "8",
        "--pattern", "ABBA/BAAB", "--dummies", "1", "--ring", "ptap"]


def with_arg(args, flag, value):
    """args with flag set to value (replaced where present, else added)."""
    out = list(args)
    if flag in out:
        out[out.index(flag) + 1] = value
    else:
        out += [flag, value]
    return out


# case: (arguments, what the one error line must name)
BAD = {
    "unknown_device": (with_arg(PAIR, "--dev", "nokit"), "nokit"),
    "pattern_not_dividing_units": (with_arg(PAIR, "--units", "6"), "units = 6"),
    "w_zero": (with_arg(PAIR, "--w", "0"), "--w"),
    "w_negative": (with_arg(PAIR, "--w", "-1"), "--w"),
    "w_nan": (with_arg(PAIR, "--w", "nan"), "--w"),
    "units_zero": (with_arg(PAIR, "--units", "0"), "--units"),
    "dummies_negative": (with_arg(PAIR, "--dummies", "-1"), "--dummies"),
    "ring_unknown": (with_arg(PAIR, "--ring", "nring"), "nring"),
    "ring_missing": ([a for a in PAIR if a not in ("--ring", "ptap")], "ptap ring"),
    "ring_of_the_wrong_kind": (with_arg(PAIR, "--ring", "ntap"), "ntap ring"),
    "pmos_length_under_lmin": (with_arg(with_arg(with_arg(PAIR, "--dev", "sg13_hv_pmos"), "--ring", "ntap"),
                                        "--l", "0.395"), "Lmin"),
    "width_over_the_largest": (with_arg(PAIR, "--w", "1000.005"), "1000.005u"),
    "units_over_the_slots": (with_arg(with_arg(PAIR, "--units", "16386"), "--pattern", "AB"), "16384"),
    "diffusion_past_latchup": (with_arg(with_arg(with_arg(PAIR, "--w", "9.5"), "--units", "72"),
                                        "--pattern", "ABBAAB/BAABBA/ABBAAB"), "LU.b"),
    "name_of_a_kit_device": (with_arg(PAIR, "--name", "SG13_HV_NMOS"), "kit device"),
    "name_not_ascii": (with_arg(PAIR, "--name", "pa\u00efr"), "cell name"),
    "mim_ring": (["tile", "array", "--dev", "cap_cmim", "--units", "2", "--pattern", "AB", "--ring", "ptap"],
                 "take no ring"),
    "mim_small": (["tile", "array", "--dev", "cap_cmim", "--w", "2", "--l", "2", "--units", "2", "--pattern", "AB"],
                  "top plate"),
}


@pytest.fixture
def outdirs(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    gds, spice = tmp_path / "gds", tmp_path / "spice"
    gds.mkdir()
    spice.mkdir()
    return gds, spice


def dirs_args(gds, spice):
    return ["--gds-dir", str(gds), "--spice-dir", str(spice)]


def nothing_written(tmp_path):
    return sorted(str(p.relative_to(tmp_path)) for p in tmp_path.rglob("*")) == ["gds", "spice"]


@pytest.mark.parametrize("case", sorted(BAD))
def test_bad_input_one_line_no_files(case, outdirs, tmp_path, capfd):
    gds, spice = outdirs
    args, names = BAD[case]
    # capfd, not capsys: the kit's PCell code writes to the process's own files
    rc = cli.main(args + dirs_args(gds, spice))
    cap = capfd.readouterr()
    assert rc != 0
    assert len(cap.err.splitlines()) == 1, cap.err
    assert names in cap.err, cap.err
    assert cap.out == "", cap.out                  # figures are printed only for a good cell
    assert nothing_written(tmp_path)


def test_bad_input_through_python_m(outdirs, tmp_path):
    gds, spice = outdirs
    env = dict(os.environ, PYTHONPATH=str(ROOT) + os.pathsep + os.environ.get("PYTHONPATH", ""))
    r = subprocess.run([sys.executable, "-m", "patlo.cli"] + BAD["unknown_device"][0]
                       + dirs_args(gds, spice), cwd=tmp_path, env=env, capture_output=True,
                       text=True, timeout=HANG_S)
    assert r.returncode != 0
    assert len(r.stderr.splitlines()) == 1, r.stderr
    assert "nokit" in r.stderr
    assert r.stdout == ""
    assert nothing_written(tmp_path)


def test_good_pair_writes_three_files(outdirs, capsys):
    gds, spice = outdirs
    rc = cli.main(PAIR + dirs_args(gds, spice))
    out = capsys.readouterr().out
    assert rc == 0
    assert sorted(p.name for p in gds.iterdir()) == ["pair.gds", "pair.json"]
    assert sorted(p.name for p in spice.iterdir()) == ["pair.spice"]
    assert all((d / f).stat().st_size > 0 for d, f in
               ((gds, "pair.gds"), (gds, "pair.json"), (spice, "pair.spice")))
    lines = out.splitlines()
    area = [l for l in lines if l.startswith("area_um2 = ")]
    assert len(area) == 1 and float(area[0].split("=")[1]) > 0, out
    assert "centroid_err_a_um = 0.0000" in lines, out
    assert "centroid_err_b_um = 0.0000" in lines, out


def test_width_under_pcell_minimum_fails(tmp_path, capfd):
    """A finger of 0.25 um is under the PCell's Wmin (0.30u) and would be drawn without
    contacts (signoff help drawn, traps); the tiler refuses it and writes nothing."""
    from patlo import cli
    out = tmp_path / "out"
    rc = cli.main(["tile", "pair", "--dev", "sg13_hv_nmos", "--w", "0.25", "--l", "1",
                   "--units", "8", "--pattern", "ABBA/BAAB", "--gds-dir", str(out),
                   "--spice-dir", str(out)])
    err = capfd.readouterr().err.strip().splitlines()
    assert rc != 0
    assert len(err) == 1 and "Wmin" in err[0]
    assert not out.exists() or not any(out.iterdir())


def test_width_off_grid_fails(tmp_path, capfd):
    from patlo import cli
    out = tmp_path / "out"
    rc = cli.main(["tile", "pair", "--dev", "sg13_hv_nmos", "--w", "4.002", "--l", "1",
                   "--units", "8", "--pattern", "ABBA/BAAB", "--gds-dir", str(out),
                   "--spice-dir", str(out)])
    err = capfd.readouterr().err.strip().splitlines()
    assert rc != 0
    assert len(err) == 1 and "grid" in err[0]
