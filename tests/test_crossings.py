"""The crossings table, its verdicts on made-up figures and its failures; no ngspice but one op run.
Run: python -m pytest -q -p no:cacheprovider tests/test_crossings.py
"""
import io
import os
from pathlib import Path

import pytest

from patlo.ldo import crossings, sim

ROOT = Path(__file__).resolve().parent.parent


def good_figures():
    out = {}
    for key, bench, _, _ in crossings.jobs():
        if bench == "op":
            out[key] = {"iq_ua": 5.0, "ratio_err_pct": 0.1, "vout_v": 1.2}
        else:
            out[key] = {"vout_end_err_pct": 0.05, "t_start_us": 100.0, "vout_peak_v": 1.22}
    return out


def start_keys():
    return [key for key, bench, _, _ in crossings.jobs() if bench == "startup"]


# the table

def test_table_is_outside_the_corners_and_inside_the_range():
    corners = {tuple(v) for v in sim.CORNERS.values()}
    vdds = [v[1] for v in sim.CORNERS.values()]
    temps = [v[2] for v in sim.CORNERS.values()]
    assert (min(vdds), max(vdds)) == crossings.VDD_RANGE
    assert (min(temps), max(temps)) == crossings.TEMP_RANGE
    names = [c.name for c in crossings.CROSSINGS]
    assert len(names) == len(set(names))
    for c in crossings.CROSSINGS:
        assert tuple(c[1:]) not in corners, c.name
        assert crossings.VDD_RANGE[0] <= c.vdd <= crossings.VDD_RANGE[1]
        assert crossings.TEMP_RANGE[0] <= c.temp <= crossings.TEMP_RANGE[1]
        assert c.process in sim.PROCESSES and c.res in sim.RES_CAP and c.cap in sim.RES_CAP
    crossings.check_table(crossings.CROSSINGS)


def test_a_seven_corner_entry_is_refused():
    ss_cold = sim.Corner("again", *sim.CORNERS["ss_cold"])
    with pytest.raises(crossings.CrossingError, match="seven corners"):
        crossings.check_table([ss_cold])


@pytest.mark.parametrize("vdd, temp", [(2.69, 27), (3.61, 27), (3.3, -41), (3.3, 126)])
def test_outside_the_range_is_refused(vdd, temp):
    with pytest.raises(crossings.CrossingError, match="outside"):
        crossings.check_table([sim.Corner("out", "tt", vdd, temp, "typ", "typ")])


@pytest.mark.parametrize("corner", [("bad", "nokit", 2.7, 125, "typ", "typ"),
                                    ("bad", "ss", 2.7, 125, "nokit", "typ"),
                                    ("bad", "ss", 2.7, 125, "typ", "nokit"),
                                    ("bad", "ss", "2.7", 125, "typ", "typ"),
                                    ("bad", "ss", 2.7)])
def test_unknown_names_fail_before_running(tmp_path, corner):
    calls = []

    def run(*args, **kwargs):
        calls.append(args)
        return {}, ""

    with pytest.raises(crossings.CrossingError):
        crossings.run_all([crossings.CROSSINGS[0], corner], "cell.spice", str(tmp_path), run=run)
    assert calls == []


# sim.header with a crossing

def test_header_takes_a_corner_tuple_and_keeps_the_names():
    text = sim.header(("ff_hot_wcs_2v7", "ff", 2.7, 125, "wcs", "bcs"), {"iload": 0})
    assert "cornerMOShv.lib' mos_ff\n" in text
    assert "cornerRES.lib' res_wcs\n" in text
    assert "cornerCAP.lib' cap_bcs\n" in text
    assert ".temp 125\n" in text and ".param vdd=2.7\n" in text
    assert sim.header("ss_cold") == sim.header(sim.Corner("ss_cold", *sim.CORNERS["ss_cold"]))
    with pytest.raises(sim.SimError):
        sim.header("nokit")


# verdicts

def test_good_figures_pass():
    verdict, reasons, summary = crossings.judge(good_figures())
    assert (verdict, reasons) == ("PASS", [])
    assert summary["iq_ua"] == 5.0


@pytest.mark.parametrize("iq, verdict", [(11.99, "PASS"), (12.0, "PASS"), (12.01, "MISS")])
def test_iq_limit(iq, verdict):
    figures = good_figures()
    figures["op_0"]["iq_ua"] = iq
    assert crossings.judge(figures)[0] == verdict


@pytest.mark.parametrize("key", ["op_0", "op_2m"])
@pytest.mark.parametrize("err, verdict", [(2.01, "MISS"), (-2.01, "MISS"), (1.99, "PASS"), (-1.99, "PASS")])
def test_ratio_limits(key, err, verdict):
    figures = good_figures()
    figures[key]["ratio_err_pct"] = err
    assert crossings.judge(figures)[0] == verdict


@pytest.mark.parametrize("key", start_keys())
@pytest.mark.parametrize("err, verdict", [(2.01, "MISS"), (-2.01, "MISS"), (1.99, "PASS"), (-1.99, "PASS")])
def test_startup_limits(key, err, verdict):
    figures = good_figures()
    figures[key]["vout_end_err_pct"] = err
    got, reasons, _ = crossings.judge(figures)
    assert got == verdict
    if verdict == "MISS":
        assert key in reasons[0]


def test_worst_start_up_in_both_orders():
    for first, second in ((-1.5, 0.5), (0.5, -1.5)):
        figures = good_figures()
        keys = start_keys()
        figures[keys[0]]["vout_end_err_pct"] = first
        figures[keys[-1]]["vout_end_err_pct"] = second
        figures[keys[0]]["t_start_us"] = 900.0 if first < second else 30.0
        figures[keys[-1]]["t_start_us"] = 30.0 if first < second else 900.0
        summary = crossings.judge(figures)[2]
        assert summary["start_err_pct_worst"] == -1.5
        assert summary["t_start_us_worst"] == 900.0
    assert crossings.worst([0.2, -0.3]) == crossings.worst([-0.3, 0.2]) == -0.3
    with pytest.raises(crossings.CrossingError):
        crossings.worst([])


# missing or garbled figures

@pytest.mark.parametrize("key, name", [("op_0", "iq_ua"), ("op_0", "ratio_err_pct"),
                                       ("op_2m", "ratio_err_pct"),
                                       (start_keys()[0], "vout_end_err_pct"),
                                       (start_keys()[-1], "t_start_us")])
def test_missing_figure_fails(key, name):
    figures = good_figures()
    del figures[key][name]
    verdict, reasons, summary = crossings.judge(figures)
    assert verdict == "FAIL" and summary is None
    assert name in reasons[0]


@pytest.mark.parametrize("iq", [0.0, -6.39])
def test_iq_not_positive_fails(iq):
    figures = good_figures()
    figures["op_0"]["iq_ua"] = iq
    verdict, reasons, _ = crossings.judge(figures)
    assert verdict == "FAIL" and "not positive" in reasons[0]


def test_missing_run_or_garbled_value_fails():
    figures = good_figures()
    del figures["op_2m"]
    assert crossings.judge(figures)[0] == "FAIL"
    figures = good_figures()
    figures["op_0"]["iq_ua"] = float("nan")
    assert crossings.judge(figures)[0] == "FAIL"
    assert crossings.judge({})[0] == "FAIL"


def fake_run(fail_start=False, log="Note: Starting dynamic gmin stepping\n"):
    """A stand-in for sim.run_bench that writes run.out as sim.run does."""
    def run(bench, corner, params, cells, want, workdir):
        os.makedirs(workdir, exist_ok=True)
        with open(os.path.join(workdir, "run.out"), "w") as f:
            f.write(log)
        if fail_start and bench.endswith("startup.sp") and params["tramp"] == "10u" \
                and params["restart"] == 1:
            raise sim.SimError("ngspice printed no vout_end_err_pct")
        figures = good_figures()
        return (figures["op_0"] if bench.endswith("op.sp") else figures[start_keys()[0]]), ""
    return run


def run_and_report(tmp_path, run):
    crossing = crossings.CROSSINGS[:1]
    results = crossings.run_all(crossing, "cell.spice", str(tmp_path), workers=2, run=run)
    out = io.StringIO()
    counts = crossings.report(crossing, results, out)
    return counts, out.getvalue()


def test_fake_runs_pass(tmp_path):
    counts, text = run_and_report(tmp_path, fake_run())
    assert counts == (0, 0)
    assert "%s.verdict = PASS" % crossings.CROSSINGS[0].name in text


def test_a_run_that_raises_fails_the_crossing_and_the_exit(tmp_path):
    counts, text = run_and_report(tmp_path, fake_run(fail_start=True))
    assert counts == (1, 0)
    assert "%s.verdict = FAIL" % crossings.CROSSINGS[0].name in text
    assert "error = ngspice printed no vout_end_err_pct" in text
    assert "crossings_failed = 1" in text


def test_an_op_by_the_transient_fallback_fails(tmp_path):
    log = ("Warning: source stepping failed\nNote: Transient op started\n"
           "Note: Transient op finished successfully\n")
    counts, text = run_and_report(tmp_path, fake_run(log=log))
    assert counts == (1, 0)
    assert "op_0.error = the .op in" in text and "transient op" in text


def test_an_op_without_output_fails(tmp_path):
    with pytest.raises(sim.SimError, match="no ngspice output"):
        crossings.settled(str(tmp_path / "nowhere"))


def test_workers_are_capped(tmp_path):
    with pytest.raises(crossings.CrossingError):
        crossings.run_all(crossings.CROSSINGS[:1], "cell.spice", str(tmp_path), workers=5,
                          run=lambda *a, **k: ({}, ""))


# one real op run, so that the tuple reaches the kit

def test_one_op_run_at_a_crossing(tmp_path):
    cells = crossings.write_cells(str(ROOT / "specs" / "ldo_ssr.yaml"), str(tmp_path))
    bench = str(ROOT / "benches" / "op.sp")
    figures, _ = sim.run_bench(bench, crossings.CROSSINGS[0], {"iload": 0, "cload": "20p"}, [cells],
                               crossings.OP_FIGURES, workdir=str(tmp_path / "op"))
    crossings.settled(str(tmp_path / "op"))
    assert 0 < figures["iq_ua"]
    assert "* corner %s" % crossings.CROSSINGS[0].name in (tmp_path / "op" / "deck.sp").read_text()


def test_a_miss_sets_the_exit_status(tmp_path, monkeypatch):
    def run(bench, corner, params, cells, want, workdir):
        figures, text = fake_run()(bench, corner, params, cells, want, workdir)
        return dict(figures, iq_ua=12.01) if bench.endswith("op.sp") else figures, text
    monkeypatch.setattr(crossings, "write_cells", lambda spec, root: "cell.spice")
    monkeypatch.setattr(crossings.sim, "run_bench", run)
    out = io.StringIO()
    name = crossings.CROSSINGS[0].name
    assert crossings.main(["--spec", "x.yaml", "--crossing", name, "--workdir", str(tmp_path)],
                          out=out) == 1
    assert "%s.verdict = MISS" % name in out.getvalue()


def test_sim_refuses_the_transient_fallback():
    text = "Warning: source stepping failed\nNote: Transient op started\n"
    assert "transient fallback" in sim._first_error(text)
    assert sim._first_error("Note: Starting dynamic gmin stepping\n") == ""


@pytest.mark.parametrize("iq, line", [(12.01, "crossings: 1 crossing(s) miss a row"), (5.0, None)])
def test_the_miss_line_on_stderr(tmp_path, monkeypatch, capsys, iq, line):
    def run(bench, corner, params, cells, want, workdir):
        figures, text = fake_run()(bench, corner, params, cells, want, workdir)
        return dict(figures, iq_ua=iq) if bench.endswith("op.sp") else figures, text
    monkeypatch.setattr(crossings, "write_cells", lambda spec, root: "cell.spice")
    monkeypatch.setattr(crossings.sim, "run_bench", run)
    rc = crossings.main(["--spec", "x.yaml", "--crossing", crossings.CROSSINGS[0].name,
                         "--workdir", str(tmp_path)], out=io.StringIO())
    err = capsys.readouterr().err
    assert rc == (1 if line else 0)
    if line:
        assert line in err.splitlines()
    else:
        assert "miss a row" not in err
