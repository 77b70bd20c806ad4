import json
import sys
import tomllib
from pathlib import Path

import pytest

from patlo import cli, sweep
from patlo.sweep import Result, SweepError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "sweep.txt"
CONFIG = ROOT / "signoff" / "sweep.toml"

PAIR_ARGS = "pair --dev sg13_hv_nmos --w 1 --l 1 --units 2 --pattern AB --ring ptap"


def write(path, text):
    path.write_text(text)
    return path


# the case file and the signoff configuration

def test_toml_cells_are_the_clean_cases():
    with open(CONFIG, "rb") as f:
        config = tomllib.load(f)
    clean = [c.name for c in sweep.read_cases(CASES) if c.expect == "clean"]
    assert config["library"]["cells"] == clean


def test_case_file_parses_with_unique_names():
    cases = sweep.read_cases(CASES)
    names = [c.name for c in cases]
    assert len(names) == len(set(names))
    assert {c.expect for c in cases} == {"clean", "refused"}
    assert all(c.args[0] in ("pair", "array", "mirror") for c in cases)


BAD_FILES = {
    "one_word": ("lonely\n", "line 1"),
    "no_arguments": ("pair_x clean\n", "line 1"),
    "flag_for_kind": ("pair_x clean --dev sg13_hv_nmos\n", "line 1"),
    "upper_case_name": ("Pair_X clean %s\n" % PAIR_ARGS, "Pair_X"),
    "unknown_expect": ("pair_x passes %s\n" % PAIR_ARGS, "passes"),
    "duplicate_name": ("pair_x clean %s\n# again\npair_x refused %s\n" % (PAIR_ARGS, PAIR_ARGS),
                       "line 3"),
    "name_given": ("pair_x clean %s --name other\n" % PAIR_ARGS, "--name"),
    "only_comments": ("# nothing here\n\n", "no cases"),
    "empty": ("", "no cases"),
}


@pytest.mark.parametrize("case", sorted(BAD_FILES))
def test_bad_case_file_fails(case, tmp_path):
    text, names = BAD_FILES[case]
    with pytest.raises(SweepError) as e:
        sweep.read_cases(write(tmp_path / "cases.txt", text))
    assert names in str(e.value)


def test_missing_case_file_fails_with_one_line(tmp_path, capfd):
    rc = sweep.main([str(tmp_path / "absent.txt"), "--out", str(tmp_path / "out")])
    err = capfd.readouterr().err.splitlines()
    assert rc == 2
    assert len(err) == 1 and "absent.txt" in err[0], err
    assert not (tmp_path / "out").exists()


# misses and the pending list

def test_misses():
    results = [Result("a", "clean", "tiled", ""),
               Result("b", "clean", "refused", "patlo: error: x"),
               Result("c", "clean", "crashed", "KeyError: w"),
               Result("d", "refused", "refused", "patlo: error: y"),
               Result("e", "refused", "tiled", ""),
               Result("f", "refused", "crashed", "exit 1")]
    assert [r.name for r in results if sweep.is_miss(r)] == ["b", "c", "e", "f"]


def test_listed_miss_does_not_fail(tmp_path):
    cases = sweep.read_cases(write(tmp_path / "cases.txt",
                                   "pair_a clean %s\npair_b refused %s\n" % (PAIR_ARGS, PAIR_ARGS)))
    pending = write(tmp_path / "pending",
                    "# comment\nldo:spec:startup  not signoff's row for the sweep\n"
                    "patlo:sweep:pair_a   the tiler refuses it for now\n")
    listed = sweep.read_pending(pending, cases)
    assert listed == {"pair_a": "the tiler refuses it for now"}
    results = [Result("pair_a", "clean", "refused", "patlo: error: x"),
               Result("pair_b", "refused", "tiled", "")]
    unlisted, excused = sweep.judge(results, listed)
    assert [r.name for r in unlisted] == ["pair_b"]
    assert [r.name for r in excused] == ["pair_a"]
    assert sweep.judge(results[:1], listed)[0] == []


@pytest.mark.parametrize("text, names", [
    ("patlo:sweep:pair_z  no such case\n", "pair_z"),
    ("patlo:sweep:pair_a\n", "line 1"),
])
def test_bad_pending_row_fails(text, names, tmp_path):
    cases = sweep.read_cases(write(tmp_path / "cases.txt", "pair_a clean %s\n" % PAIR_ARGS))
    with pytest.raises(SweepError) as e:
        sweep.read_pending(write(tmp_path / "pending", text), cases)
    assert names in str(e.value)


# outcome of one case, with the CLI stood in for

def fake_main(rc, err="", files=()):
    def main(argv):
        out = argv[argv.index("--gds-dir") + 1]
        name = argv[argv.index("--name") + 1]
        for suffix in files:
            (Path(out) / (name + suffix)).write_text("x")
        if err:
            print(err, file=sys.stderr)
        return rc
    return main


def raising_main(argv):
    raise RuntimeError("routing went wrong")


@pytest.mark.parametrize("main, outcome", [
    (fake_main(0, files=(".gds", ".json", ".spice")), "tiled"),
    (fake_main(0, files=(".gds", ".json")), "crashed"),
    (fake_main(2, err="patlo: error: too thin"), "refused"),
    (fake_main(2, err="patlo: error: too thin", files=(".gds",)), "crashed"),
    (fake_main(2, err="patlo: error: one\npatlo: error: two"), "crashed"),
    (fake_main(1, err="patlo: check failed: x"), "crashed"),
    (raising_main, "crashed"),
])
def test_outcome(main, outcome, tmp_path, monkeypatch):
    monkeypatch.setattr(cli, "main", main)
    case = sweep.Case("pair_a", "clean", PAIR_ARGS.split(), 1)
    result = sweep.run_case(case, str(tmp_path))
    assert result.outcome == outcome, result
    if outcome == "refused":
        assert result.reason == "patlo: error: too thin"


# summary after signoff

SUMMARY_TABLE = [Result("cell_a", "clean", "tiled", ""),
                 Result("cell_b", "clean", "tiled", ""),
                 Result("cell_c", "clean", "tiled", ""),
                 Result("cell_d", "clean", "tiled", ""),
                 Result("cell_e", "clean", "crashed", "KeyError: w"),
                 Result("cell_r", "refused", "refused", "patlo: error: devices: too thin")]


def report(drc_items, lvs_items, drc_status="fail"):
    return {"verdict": "FAIL", "checks": {
        "drc": {"status": drc_status, "items": drc_items},
        "lvs": {"status": "fail", "items": lvs_items}}}


def lvs(*failing):
    cells = ("cell_a", "cell_b", "cell_c", "cell_d")
    return [{"name": c, "status": "fail" if c in failing else "pass", "text": ""} for c in cells]


# signoff gives a clean cell a pass item; cell_b has none and is judged by the check as a whole
DRC_C = [{"name": "cell_a", "status": "pass", "text": "no violation"},
         {"name": "cell_c/M1.b", "status": "fail", "text": "2 errors"},
         {"name": "cell_c/Gat.a", "status": "fail", "text": "1 error"},
         {"name": "cell_d", "status": "pass", "text": "no violation"}]


@pytest.fixture
def summary_dirs(tmp_path):
    out = tmp_path / "sweep"
    out.mkdir()
    write(out / "table.txt", sweep.format_table(SUMMARY_TABLE))
    return out, tmp_path / "report.json"


def run_summary(out, report_path, capfd):
    rc = sweep.main(["summary", "--out", str(out), "--report", str(report_path)])
    cap = capfd.readouterr()
    rows = {line.split()[0]: line.split() for line in cap.out.splitlines()[1:] if " = " not in line}
    totals = dict(line.split(" = ") for line in cap.out.splitlines() if " = " in line)
    return rc, rows, totals, cap.err.splitlines()


def test_summary_judges_drc_and_lvs(summary_dirs, capfd):
    out, path = summary_dirs
    write(path, json.dumps(report(DRC_C, lvs("cell_d"))))
    rc, rows, totals, err = run_summary(out, path, capfd)
    assert rc == 0, err
    assert rows["cell_a"][3:5] == ["pass", "pass"]
    assert rows["cell_c"][3:] == ["fail", "pass", "M1.b", "Gat.a"]
    assert rows["cell_d"][3:5] == ["pass", "fail"]
    assert rows["cell_e"][2:5] == ["crashed", "-", "-"]
    assert totals == {"sweep_cases": "6", "sweep_clean": "2", "sweep_refused": "1",
                      "sweep_missed": "3"}


def test_summary_drc_error_is_not_clean(summary_dirs, capfd):
    out, path = summary_dirs
    drc = DRC_C + [{"name": "cell_b", "status": "error", "text": "no file build/sweep/cell_b.gds"}]
    write(path, json.dumps(report(drc, lvs())))
    rc, rows, totals, err = run_summary(out, path, capfd)
    assert rc == 0, err
    assert rows["cell_b"][3:] == ["error", "pass", "error"]
    assert totals["sweep_clean"] == "2"


def test_summary_fails_on_tiled_case_without_lvs_item(summary_dirs, capfd):
    out, path = summary_dirs
    write(path, json.dumps(report(DRC_C, lvs("cell_d")[:3])))
    rc, _, _, err = run_summary(out, path, capfd)
    assert rc == 1
    assert len(err) == 1 and "no lvs item for cell_d" in err[0], err


def test_summary_fails_when_drc_judged_no_cell(summary_dirs, capfd):
    out, path = summary_dirs
    write(path, json.dumps(report([], lvs())))
    rc, _, _, err = run_summary(out, path, capfd)
    assert rc == 1
    assert len(err) == 1 and "no drc item for cell_a" in err[0], err


def test_summary_takes_drc_pass_without_items(summary_dirs, capfd):
    out, path = summary_dirs
    write(path, json.dumps(report([], lvs(), drc_status="pass")))
    rc, _, totals, err = run_summary(out, path, capfd)
    assert rc == 0, err
    assert totals["sweep_clean"] == "4"


@pytest.mark.parametrize("text", [
    None,
    "{not json",
    json.dumps({"checks": {"lvs": {"status": "pass", "items": []}}}),
    json.dumps(report(["cell_a/M1.b"], lvs())),
])
def test_summary_fails_on_missing_or_unreadable_report(text, summary_dirs, capfd):
    out, path = summary_dirs
    if text is not None:
        write(path, text)
    rc, _, _, err = run_summary(out, path, capfd)
    assert rc == 1
    assert len(err) == 1 and "report.json" in err[0], err


# the real sweep on two small cases

def test_sweep_tiles_and_refuses(tmp_path, capfd):
    cases = write(tmp_path / "cases.txt",
                  "# one of each\n"
                  "pair_thin  refused  pair --dev sg13_hv_nmos --w 0.25 --l 1 --units 2 --pattern AB --ring ptap\n"
                  "pair_small clean    %s\n" % PAIR_ARGS)
    out = tmp_path / "out"
    out.mkdir()
    write(out / "stale.gds", "old")
    rc = sweep.main([str(cases), "--out", str(out)])
    printed = capfd.readouterr().out
    assert rc == 0, printed
    table = sweep.read_table(str(out))
    assert [(r.name, r.outcome) for r in table] == [("pair_thin", "refused"), ("pair_small", "tiled")]
    assert "Wmin" in table[0].reason
    assert sorted(p.name for p in out.iterdir()) == ["pair_small.gds", "pair_small.json",
                                                     "pair_small.spice", "table.txt"]
    assert "sweep_misses = 0" in printed.splitlines()
