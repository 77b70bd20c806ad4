from pathlib import Path

import pytest

from benchlib import spec_row
from patlo.ldo import sim

ROOT = Path(__file__).resolve().parent.parent

# bench: its figure, the row that reads it, parameters, the peak window's start and end
BENCHES = {"step": ("release_peak_v", "release_peak", {"cload": 20e-12}, 210e-6, 410e-6),
           "startup": ("vout_peak_v", "restart_peak",
                       {"iload": 0, "cload": 20e-12, "tramp": 10e-6, "restart": 1}, 21e-6, 20e-3)}


def waveform_cell(points):
    # VOUT is forced by a PWL source; vg_f stands for the follower's gate the startup deck reads
    pwl = " ".join("%.9g %.9g" % point for point in points)
    return ("* waveform stand-in\n.subckt ldo VIN VSS VREF VOUT VSENSE\n"
            "VOUT VOUT VSS pwl(%s)\nRGF vg_f VSS 1k\n.ends\n" % pwl)


def peak(tmp_path, name, cell_text):
    figure, _, params = BENCHES[name][:3]
    cell = tmp_path / "cell.spice"
    cell.write_text(cell_text)
    figures = sim.run_bench(str(ROOT / "benches" / (name + ".sp")), "tt", params, [str(cell)],
                            want=(figure,), workdir=str(tmp_path / ("run_" + name)))[0]
    return figures[figure], figures


# two bumps in the window, in either order: a first bump higher than the second sits on the
# window's first point, a second bump higher than the first on the transient's last point
def two_bumps(name, first, second):
    start, end = BENCHES[name][3], BENCHES[name][4]
    if first > second:
        return [(0, 1.2), (start - 1e-6, 1.2), (start, first), (start + 20e-6, 1.2),
                (start + 60e-6, 1.2), (start + 80e-6, second), (start + 100e-6, 1.2)]
    return [(0, 1.2), (start, 1.2), (start + 20e-6, first), (start + 40e-6, 1.2),
            (start + 100e-6, 1.2), (end, second)]


@pytest.mark.parametrize("name", sorted(BENCHES))
@pytest.mark.parametrize("bumps", [(1.31, 1.28), (1.28, 1.31)], ids=["peak_first", "peak_last"])
def test_peak_picks_the_higher_bump(tmp_path, name, bumps):
    got, _ = peak(tmp_path, name, waveform_cell(two_bumps(name, *bumps)))
    assert got == pytest.approx(1.31, abs=1e-6)


@pytest.mark.parametrize("name", sorted(BENCHES))
def test_peak_before_the_window_is_not_counted(tmp_path, name):
    # 1.5 V at 3 us before the window (on the 1 mA plateau, or with VIN off), 1.2 V again 1 us
    # before it, and 1.25 V inside it
    start = BENCHES[name][3]
    points = [(0, 1.2), (start - 3e-6, 1.5), (start - 1e-6, 1.2), (start + 30e-6, 1.25),
              (start + 50e-6, 1.2)]
    got, _ = peak(tmp_path, name, waveform_cell(points))
    assert got == pytest.approx(1.25, abs=1e-6)


def test_overshoot_follows_the_release_peak(tmp_path):
    # v0 = 1.2 V, so 1.31 V is 110 mV of overshoot
    _, figures = peak(tmp_path, "step", waveform_cell(two_bumps("step", 1.31, 1.28)))
    assert figures["overshoot_mv"] == pytest.approx(110.0, abs=1e-3)


@pytest.mark.parametrize("name", sorted(BENCHES))
@pytest.mark.parametrize("level,inside", [(1.3213, False), (1.3187, True)])
def test_row_just_past_its_limit(tmp_path, name, level, inside):
    limit = spec_row(BENCHES[name][1])
    got, _ = peak(tmp_path, name, waveform_cell(two_bumps(name, level, 1.25)))
    assert limit["max"] == 1.32 and "min" not in limit
    assert (got <= limit["max"]) is inside


@pytest.mark.parametrize("name", sorted(BENCHES))
def test_row_reads_a_printed_figure(name):
    figure, row_name = BENCHES[name][:2]
    spec = spec_row(row_name)
    assert spec["figure"] == name + "." + figure
    assert spec["cell"] == "ldo"
    text = (ROOT / "benches" / (name + ".sp")).read_text()
    assert any(line.startswith("print ") and figure in line.split() for line in text.splitlines())


GARBLED = {"time_without_value": ("0.001 1.2)", "0.001)"),
           "word_for_value": ("0.001 1.2)", "0.001 high)"),
           "no_ldo": (".subckt ldo ", ".subckt ldo_core ")}


@pytest.mark.parametrize("name", sorted(BENCHES))
@pytest.mark.parametrize("garble", sorted(GARBLED))
def test_garbled_cell_fails(tmp_path, name, garble):
    plain = waveform_cell([(0, 1.2), (1e-3, 1.2)])
    cell = plain.replace(*GARBLED[garble])
    assert cell != plain
    with pytest.raises(sim.SimError) as error:
        peak(tmp_path, name, cell)
    assert "\n" not in str(error.value)


@pytest.mark.parametrize("name", sorted(BENCHES))
def test_missing_cell_fails(tmp_path, name):
    figure, _, params = BENCHES[name][:3]
    with pytest.raises(sim.SimError) as error:
        sim.run_bench(str(ROOT / "benches" / (name + ".sp")), "tt", params,
                      [str(tmp_path / "absent.spice")], want=(figure,),
                      workdir=str(tmp_path / "run"))
    assert "\n" not in str(error.value)
