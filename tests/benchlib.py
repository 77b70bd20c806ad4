import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from patlo.ldo import sim

ROOT = Path(__file__).resolve().parent.parent
# a child process of a test that runs longer is taken to hang, and the test fails
HANG_S = 900


def undefined_parameter_error(tmp_path, deck, cell, params, param):
    """The SimError of a deck composed at tt with `param` left out."""
    with open(deck) as f:
        text = sim.compose(f.read(), "tt", {k: v for k, v in params.items() if k != param}, [cell])
    if param == "vdd":
        line = ".param vdd=%s\n" % sim.CORNERS["tt"][1]
        assert text.count(line) == 1
        text = text.replace(line, "")
    assert ".param %s=" % param not in text
    with pytest.raises(sim.SimError) as err:
        sim.run(text, workdir=str(tmp_path / "run"))
    return str(err.value)


def spec_row(name):
    """The one [[spec]] row of that name in signoff/ldo.toml and the locked limits it includes."""
    rows = []
    for path in ("ldo.toml", "ldo.limits.toml"):
        with open(ROOT / "signoff" / path, "rb") as f:
            rows += [r for r in tomllib.load(f)["spec"] if r["name"] == name]
    assert len(rows) == 1
    return rows[0]


def bare_cuts(kit, layout, cell, cut, layer, enclosure):
    """The cuts of CELL, grown by the enclosure, where LAYER does not cover them."""
    def region(name):
        return db.Region(cell.begin_shapes_rec(layout.layer(*kit.layer(name)))).merged()
    cuts = region(cut)
    assert not cuts.is_empty(), "no %s drawn" % cut
    return cuts.sized(round(enclosure / layout.dbu)) - region(layer)
