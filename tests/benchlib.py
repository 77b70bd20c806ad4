import pytest

from patlo.ldo import sim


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
