import subprocess
from pathlib import Path

import pytest
from benchlib import HANG_S

ROOT = Path(__file__).resolve().parents[1]


def make(*args):
    return subprocess.run(["make", "-C", str(ROOT), "--no-print-directory", *args], capture_output=True,
                          text=True, timeout=HANG_S)


@pytest.mark.parametrize("target, command", [("drc", "signoff run signoff/ldo.toml --only drc"),
                                             ("lvs", "signoff run signoff/ldo.toml --only lvs"),
                                             ("pex", "signoff run signoff/ldo.toml --only pex"),
                                             ("corners", "signoff run signoff/ldo.toml --only spec"),
                                             ("sim", "signoff sim signoff/ldo.toml $b --corner tt")])
def test_each_part_of_the_sign_off(target, command):
    run = make("-n", target)
    assert run.returncode == 0, run.stderr
    lines = run.stdout.splitlines()
    assert any(command in line for line in lines)
    # a fresh make gds first, the LDO's layout with it
    assert any("build ldo" in line and "--layout" in line for line in lines)


@pytest.mark.parametrize("target", ["drcc", "lvs_", "corner"])
def test_misspelt_target_fails_with_one_line(target):
    run = make(target)
    assert run.returncode != 0
    assert len(run.stderr.splitlines()) == 1 and target in run.stderr
