import os

import pytest
from benchlib import HANG_S

from patlo import kit as K
from patlo.kit import KitError


def one_line(e):
    msg = str(e.value)
    assert msg and "\n" not in msg, msg
    return msg


def test_pdk_root_unset(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError) as e:
        K.Kit()
    assert "PDK_ROOT" in one_line(e)


def test_pdk_root_empty_string(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "")
    with pytest.raises(KitError) as e:
        K.Kit()
    assert "PDK_ROOT" in one_line(e)


def test_pdk_root_without_kit(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError) as e:
        K.Kit()
    msg = one_line(e)
    assert K.KIT_NAME in msg and "not found" in msg, msg


def test_kit_folder_without_files(monkeypatch, tmp_path):
    (tmp_path / K.KIT_NAME).mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    kit = K.Kit()
    with pytest.raises(KitError) as e:
        kit.rule("M1_a")
    assert "sg13g2_tech_default.json" in one_line(e)


def test_unknown_device():
    with pytest.raises(KitError) as e:
        K.check_device("nokit")
    assert "nokit" in one_line(e)


@pytest.mark.parametrize("text", [
    "garbled \x00 text; LAYER ; END",
    "LAYER Metal1\n  DCCURRENTDENSITY AVERAGE lots ;\nEND Metal1\n",
    "DCCURRENTDENSITY AVERAGE 1.0 ;\n",
    "",
], ids=["garbled", "no_number", "outside_layer", "empty"])
def test_parse_lef_density_garbled(text):
    with pytest.raises(KitError) as e:
        K.parse_lef_density(text, "test.lef")
    one_line(e)


def test_parse_lef_density_reads_layers():
    text = ("LAYER Metal1\n TYPE ROUTING ;\n DCCURRENTDENSITY AVERAGE 1.0 ;\nEND Metal1\n"
            "LAYER Via1\n TYPE CUT ;\n DCCURRENTDENSITY AVERAGE 0.4 ;\nEND Via1\n")
    assert K.parse_lef_density(text) == {"Metal1": 1.0, "Via1": 0.4}


def test_unknown_rule():
    with pytest.raises(KitError) as e:
        K.Kit().rule("nokit_rule")
    assert "nokit_rule" in one_line(e)


def test_pcells_load_in_a_folder_of_their_own(tmp_path):
    # the kit's loader writes and deletes fixed names in the temporary folder
    import subprocess
    import sys
    shared = tmp_path / "tmp"
    shared.mkdir()
    (shared / "SVaricap_code_pre.py").write_text("# another process's file\n")
    env = dict(os.environ, TMPDIR=str(shared))
    r = subprocess.run([sys.executable, "-c", "from patlo.kit import Kit; Kit().library; print('ok')"],
                       env=env, capture_output=True, text=True, timeout=HANG_S)
    assert r.returncode == 0 and r.stdout.strip().endswith("ok"), r.stdout + r.stderr
    assert sorted(p.name for p in shared.iterdir()) == ["SVaricap_code_pre.py"]
