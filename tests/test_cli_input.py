import os
import shlex
import shutil
import signal
import subprocess
import sys
import tempfile
import time
from pathlib import Path

import psutil
import pytest
from benchlib import HANG_S

from patlo import cli

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "cli_input.txt"
SPEC = ROOT / "specs" / "ldo_ssr.yaml"
PAIR = "--dev sg13_hv_nmos --w 4 --l 1 --units 8 --pattern ABBA/BAAB --dummies 1 --ring ptap"
ARRAY = ["tile", "array", "--dev", "rhigh", "--units", "26", "--pattern", "ABCDEFGHIJKLMNOPQRSTUVWXYZ"]


def read_cases():
    cases = []
    for line in CASES.read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            name, args = line.split(None, 1)
            cases.append(pytest.param(args, id=name))
    return cases


def tree(root):
    """Every path under ROOT, with the size, mode and time of each file."""
    out = {}
    for folder, dirs, files in os.walk(root):
        for n in dirs:
            out[os.path.relpath(os.path.join(folder, n), root)] = "folder"
        for n in files:
            st = os.lstat(os.path.join(folder, n))
            out[os.path.relpath(os.path.join(folder, n), root)] = (st.st_size, st.st_mode, st.st_mtime_ns)
    return out


@pytest.fixture
def place(tmp_path, monkeypatch):
    work = tmp_path / "work"
    (work / "tmp").mkdir(parents=True)
    (work / "afile").write_text("a file, not a folder\n")
    shutil.copytree(ROOT / "cells", work / "views")
    (work / "blocked" / "blocked.json").mkdir(parents=True)
    cwd = tmp_path / "cwd"
    cwd.mkdir()
    monkeypatch.chdir(cwd)
    (tmp_path / "temp").mkdir()
    monkeypatch.setenv("TMPDIR", str(tmp_path / "temp"))
    monkeypatch.setattr(tempfile, "tempdir", str(tmp_path / "temp"))
    return tmp_path, {"file": str(work / "afile"), "tmp": str(work / "tmp"), "pair": PAIR,
                      "long": "x" * 250, "views": str(work / "views"), "spec": str(SPEC),
                      "blocked": str(work / "blocked")}


@pytest.mark.parametrize("args", read_cases())
def test_bad_input_gives_one_line_and_writes_nothing(args, place, capsys):
    tmp_path, fields = place
    argv = shlex.split(args.format(**fields))
    before = tree(tmp_path)
    rc = cli.main(argv)
    out, err = capsys.readouterr()
    assert rc != 0
    assert len(err.splitlines()) == 1 and err.startswith("patlo: error: "), err
    assert tree(tmp_path) == before


def test_the_same_command_replaces_its_own_view(place, capsys):
    tmp_path, fields = place
    views = fields["views"]
    argv = ["tile", "pair", *PAIR.split(), "--gds-dir", fields["tmp"], "--spice-dir", views]
    assert cli.main(argv) == 0
    assert cli.main(["tile", "pair", *PAIR.replace("--w 4", "--w 5").split(), "--gds-dir", fields["tmp"],
                     "--spice-dir", views]) == 0
    assert "--w 5" in Path(views, "pair.spice").read_text().splitlines()[0]


@pytest.mark.parametrize("mask", [0o022, 0o077])
def test_written_files_follow_the_umask(place, capsys, mask):
    tmp_path, fields = place
    old = os.umask(mask)
    try:
        rc = cli.main(["tile", "pair", *PAIR.split(), "--gds-dir", fields["tmp"] + "/g",
                       "--spice-dir", fields["tmp"] + "/s"])
    finally:
        os.umask(old)
    assert rc == 0
    for path in ("g/pair.gds", "g/pair.json", "s/pair.spice"):
        assert os.stat(os.path.join(fields["tmp"], path)).st_mode & 0o777 == 0o666 & ~mask
    assert os.stat(os.path.join(fields["tmp"], "g")).st_mode & 0o777 == 0o777 & ~mask


def run_patlo(argv, tmp_path, python=("-m", "patlo.cli"), **kw):
    env = dict(os.environ, TMPDIR=str(tmp_path / "temp"), PYTHONPATH=str(ROOT))
    return subprocess.Popen([sys.executable, *python, *argv], cwd=tmp_path / "cwd", env=env,
                            stderr=subprocess.PIPE, text=True, start_new_session=True, **kw)


def finish(p):
    """(stdout, stderr) of p; a child that outlives the bound is killed with its group, and fails."""
    try:
        return p.communicate(timeout=HANG_S)
    except subprocess.TimeoutExpired:
        os.killpg(p.pid, signal.SIGKILL)
        p.communicate(timeout=HANG_S)
        pytest.fail("patlo still running after %d s; taken to hang" % HANG_S)


def test_closed_standard_output(place):
    tmp_path, fields = place
    read, write = os.pipe()
    os.close(read)
    p = run_patlo([*ARRAY, "--gds-dir", fields["tmp"] + "/g", "--spice-dir", fields["tmp"] + "/s"],
                  tmp_path, stdout=write)
    os.close(write)
    _, err = finish(p)
    assert p.returncode != 0
    assert len(err.splitlines()) == 1 and err.startswith("patlo: error: "), err
    assert os.listdir(fields["tmp"]) == []


def test_head_of_the_figures(place):
    tmp_path, fields = place
    p = run_patlo([*ARRAY, "--gds-dir", fields["tmp"] + "/g", "--spice-dir", fields["tmp"] + "/s"],
                  tmp_path, stdout=subprocess.PIPE)
    first = p.stdout.readline()
    p.stdout.close()
    _, err = finish(p)
    assert first == "cell = array\n"
    assert "Traceback" not in err
    written = sorted(os.path.relpath(os.path.join(d, f), fields["tmp"])
                     for d, _, files in os.walk(fields["tmp"]) for f in files)
    if p.returncode == 0:
        assert err == "" and written == ["g/array.gds", "g/array.json", "s/array.spice"]
    else:
        assert len(err.splitlines()) == 1 and written == []


def test_analyse_without_ngspice_leaves_no_folder(place, monkeypatch, capsys):
    tmp_path, _ = place
    monkeypatch.setenv("PATH", str(tmp_path / "cwd"))
    rc = cli.main(["analyse", "ldo", "--spec", str(SPEC), "--corner", "tt"])
    err = capsys.readouterr().err
    assert rc != 0 and "ngspice not found" in err and len(err.splitlines()) == 1
    assert os.listdir(tmp_path / "temp") == []


def ngspice_children(p):
    try:
        return [c for c in psutil.Process(p.pid).children(recursive=True) if c.name() == "ngspice"]
    except psutil.NoSuchProcess:
        return []


@pytest.mark.parametrize("sig", [signal.SIGTERM, signal.SIGINT])
def test_stopped_analyse_leaves_no_folder_and_no_ngspice(place, sig):
    tmp_path, _ = place
    p = run_patlo(["analyse", "ldo", "--spec", str(SPEC), "--corner", "tt"], tmp_path,
                  stdout=subprocess.DEVNULL)
    seen = []
    for _ in range(3000):
        seen = ngspice_children(p)
        if seen or p.poll() is not None:
            break
        time.sleep(0.01)
    assert seen, "analyse ran no ngspice"
    p.send_signal(sig)
    _, err = finish(p)
    assert p.returncode != 0
    assert len(err.splitlines()) == 1 and err.startswith("patlo: "), err
    assert not any(c.is_running() and c.status() != psutil.STATUS_ZOMBIE for c in seen)
    assert os.listdir(tmp_path / "temp") == []


# patlo in a child Python whose Nth ngspice launch is preceded by the signal to itself, so that
# the stop lands inside sim.run as ngspice starts
SIGNAL_AT_LAUNCH = """
import itertools, os, subprocess, sys
n, sig, pids = int(sys.argv[1]), int(sys.argv[2]), sys.argv[3]
launches = itertools.count(1)
real = subprocess.Popen

class Popen(real):
    def __init__(self, args, *a, **k):
        if os.path.basename(str(args[0])) == "ngspice" and next(launches) == n:
            os.kill(os.getpid(), sig)
        super().__init__(args, *a, **k)
        with open(pids, "a") as f:
            f.write("%d\\n" % self.pid)

subprocess.Popen = Popen
from patlo import cli
sys.exit(cli.main(sys.argv[4:]))
"""


def live_ngspice(pids):
    out = []
    for pid in pids:
        try:
            c = psutil.Process(pid)
            if c.name() == "ngspice" and c.status() != psutil.STATUS_ZOMBIE:
                out.append(pid)
        except psutil.NoSuchProcess:
            pass
    return out


@pytest.mark.parametrize("launch", [1, 2, 5])
@pytest.mark.parametrize("sig", [signal.SIGINT, signal.SIGTERM], ids=["SIGINT", "SIGTERM"])
def test_signal_as_ngspice_starts(place, sig, launch):
    tmp_path, _ = place
    pids = tmp_path / "pids"
    p = run_patlo([str(launch), str(int(sig)), str(pids), "analyse", "ldo", "--spec", str(SPEC),
                   "--corner", "tt"], tmp_path, python=("-c", SIGNAL_AT_LAUNCH), stdout=subprocess.DEVNULL)
    _, err = finish(p)
    launched = [int(x) for x in pids.read_text().split()] if pids.exists() else []
    assert len(launched) >= launch
    assert p.returncode == 128 + sig, err
    assert err == "patlo: stopped by %s\n" % signal.Signals(sig).name, err
    assert live_ngspice(launched) == []
    assert os.listdir(tmp_path / "temp") == []


def test_hung_ngspice_is_killed_and_fails(tmp_path, monkeypatch):
    from patlo.ldo import sim
    fake = tmp_path / "bin" / "ngspice"
    fake.parent.mkdir()
    fake.write_text("#!/bin/sh\necho $$ > %s\nexec sleep 120\n" % (tmp_path / "pid"))
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", str(fake.parent) + os.pathsep + os.environ["PATH"])
    monkeypatch.setattr(sim, "HANG_S", 1)
    with pytest.raises(sim.SimError, match="still running after 1 s"):
        sim.run("hang\n.end\n", workdir=str(tmp_path / "run"))
    pid = int((tmp_path / "pid").read_text())
    assert not psutil.pid_exists(pid) or psutil.Process(pid).status() == psutil.STATUS_ZOMBIE
