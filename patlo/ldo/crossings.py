import argparse
import math
import os
import shutil
import sys
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor

from . import design, sim
from ..netlist import netlist
from ..placement import DescriptionError

Corner = sim.Corner
CROSSINGS = (
    Corner("ss_cold_bcs_2v7", "ss", 2.7, -40, "bcs", "bcs"),
    Corner("ss_cold_bcs_3v6", "ss", 3.6, -40, "bcs", "bcs"),
    Corner("ss_cold_wcs_3v6", "ss", 3.6, -40, "wcs", "wcs"),
    Corner("ff_hot_bcs_2v7", "ff", 2.7, 125, "bcs", "bcs"),
    Corner("ff_hot_wcs_2v7", "ff", 2.7, 125, "wcs", "wcs"),
    Corner("sf_cold_typ_2v7", "sf", 2.7, -40, "typ", "typ"),
    Corner("sf_cold_typ_3v6", "sf", 3.6, -40, "typ", "typ"),
    Corner("sf_hot_typ_2v7", "sf", 2.7, 125, "typ", "typ"),
    Corner("sf_hot_typ_3v6", "sf", 3.6, 125, "typ", "typ"),
    Corner("fs_cold_typ_2v7", "fs", 2.7, -40, "typ", "typ"),
    Corner("fs_cold_typ_3v6", "fs", 3.6, -40, "typ", "typ"),
    Corner("fs_hot_typ_2v7", "fs", 2.7, 125, "typ", "typ"),
    Corner("fs_hot_typ_3v6", "fs", 3.6, 125, "typ", "typ"),
    Corner("sf_cold_wcs_2v7", "sf", 2.7, -40, "wcs", "wcs"),
    Corner("sf_cold_wcs_3v6", "sf", 3.6, -40, "wcs", "wcs"),
    Corner("sf_hot_bcs_2v7", "sf", 2.7, 125, "bcs", "bcs"),
    Corner("sf_hot_bcs_3v6", "sf", 3.6, 125, "bcs", "bcs"),
    Corner("fs_cold_wcs_2v7", "fs", 2.7, -40, "wcs", "wcs"),
    Corner("fs_cold_wcs_3v6", "fs", 3.6, -40, "wcs", "wcs"),
    Corner("fs_hot_bcs_2v7", "fs", 2.7, 125, "bcs", "bcs"),
    Corner("fs_hot_bcs_3v6", "fs", 3.6, 125, "bcs", "bcs"),
)
VDD_RANGE = (2.7, 3.6)
TEMP_RANGE = (-40, 125)

# limits of iq_zero_load, ratio_error and startup
IQ_MAX_UA = 12.0
RATIO_ERR_PCT = (-2.0, 2.0)
START_ERR_PCT = (-2.0, 2.0)

LOADS = ("0", "2m")
CLOAD = "20p"
RAMPS = ("1m", "10u")
RESTARTS = (0, 1)
OP_FIGURES = ("iq_ua", "ratio_err_pct")
START_FIGURES = ("vout_end_err_pct", "t_start_us")
WORKERS = 4
BENCH_DIR = os.path.join(os.path.dirname(__file__), "..", "..", "benches")


class CrossingError(RuntimeError):
    pass


def check_table(crossings):
    """Every crossing must name the kit's sections, lie in the operating range and differ from
    the seven corners; else CrossingError, before anything runs."""
    corners = {tuple(v) for v in sim.CORNERS.values()}
    names = set()
    for c in crossings:
        try:
            c = sim.resolve(c)
        except sim.SimError as e:
            raise CrossingError(str(e))
        if c.name in names or c.name in sim.CORNERS:
            raise CrossingError("crossing %s: name used twice" % c.name)
        names.add(c.name)
        if not VDD_RANGE[0] <= c.vdd <= VDD_RANGE[1]:
            raise CrossingError("crossing %s: vdd %g V is outside %g to %g V" % ((c.name, c.vdd) + VDD_RANGE))
        if not TEMP_RANGE[0] <= c.temp <= TEMP_RANGE[1]:
            raise CrossingError("crossing %s: %g C is outside %g to %g C" % ((c.name, c.temp) + TEMP_RANGE))
        if tuple(c[1:]) in corners:
            raise CrossingError("crossing %s is one of the seven corners" % c.name)


def jobs():
    """(key, bench, params, figures owed) of every run at a crossing."""
    out = []
    for iload in LOADS:
        out.append(("op_%s" % iload, "op", {"iload": iload, "cload": CLOAD}, OP_FIGURES))
    for iload in LOADS:
        for tramp in RAMPS:
            for restart in RESTARTS:
                out.append(("startup_%s_%s_r%d" % (iload, tramp, restart), "startup",
                            {"iload": iload, "cload": CLOAD, "tramp": tramp, "restart": restart},
                            START_FIGURES))
    return out


def _value(figures, key, name):
    run = figures.get(key)
    if not isinstance(run, dict):
        raise CrossingError("%s did not run" % key)
    if name not in run or not isinstance(run[name], (int, float)) or not math.isfinite(run[name]):
        raise CrossingError("%s printed no %s" % (key, name))
    return run[name]


def worst(values):
    """The value farthest from zero; the first of equal ones."""
    if not values:
        raise CrossingError("no value to pick from")
    return max(values, key=abs)


def summary(figures):
    """The judged figures of one crossing from {job key: {figure: value}}; CrossingError if a run
    or a figure is missing."""
    starts = [k for k, bench, _, _ in jobs() if bench == "startup"]
    iq = _value(figures, "op_0", "iq_ua")
    # a zero or negative Iq is no DC solution (ngspice's transient-op fallback can return one)
    if not iq > 0:
        raise CrossingError("op_0 iq_ua %.4g is not positive: no DC solution" % iq)
    return {"iq_ua": iq,
            "ratio_err_pct_0": _value(figures, "op_0", "ratio_err_pct"),
            "ratio_err_pct_2m": _value(figures, "op_2m", "ratio_err_pct"),
            "start_err_pct_worst": worst([_value(figures, k, "vout_end_err_pct") for k in starts]),
            "t_start_us_worst": max(_value(figures, k, "t_start_us") for k in starts)}


def judge(figures):
    """(verdict, reasons, summary): FAIL if a run or figure is missing, MISS past a limit, else PASS."""
    try:
        s = summary(figures)
    except CrossingError as e:
        return "FAIL", [str(e)], None
    misses = []
    if not s["iq_ua"] <= IQ_MAX_UA:
        misses.append("iq_ua %.4g above %g" % (s["iq_ua"], IQ_MAX_UA))
    for key in ("ratio_err_pct_0", "ratio_err_pct_2m"):
        if not RATIO_ERR_PCT[0] <= s[key] <= RATIO_ERR_PCT[1]:
            misses.append("%s %.4g outside %g to %g" % ((key, s[key]) + RATIO_ERR_PCT))
    starts = [k for k, bench, _, _ in jobs() if bench == "startup"]
    for key in starts:
        err = figures[key]["vout_end_err_pct"]
        if not START_ERR_PCT[0] <= err <= START_ERR_PCT[1]:
            misses.append("%s vout_end_err_pct %.4g outside %g to %g" % ((key, err) + START_ERR_PCT))
    return ("MISS" if misses else "PASS"), misses, s


def settled(folder):
    """SimError if the .op in folder fell back to ngspice's transient op or left no output."""
    try:
        with open(os.path.join(folder, "run.out")) as f:
            text = f.read()
    except OSError as e:
        raise sim.SimError("no ngspice output in %s: %s" % (folder, e.strerror))
    # the fallback's end state need not be an operating point: once it left VG_F at 16 mV,
    # VOUT near 0 V and Iq negative
    if "Transient op started" in text:
        raise sim.SimError("the .op in %s did not converge (ngspice fell back to a transient op)" % folder)


def run_all(crossings, cells, root, workers=WORKERS, run=None):
    """{crossing name: {job key: figures or SimError}}; one folder per run under root."""
    run = run or sim.run_bench
    check_table(crossings)
    if not 1 <= workers <= WORKERS:
        raise CrossingError("workers: 1 to %d, not %d" % (WORKERS, workers))
    tasks = []
    for c in crossings:
        for key, bench, params, want in jobs():
            tasks.append((c, key, bench, params, want))

    def one(task):
        c, key, bench, params, want = task
        folder = os.path.join(root, c.name, key)
        try:
            figures, _ = run(os.path.join(BENCH_DIR, bench + ".sp"), tuple(c), params, [cells], want,
                             workdir=folder)
            if bench == "op":
                settled(folder)
            return figures
        except sim.SimError as e:
            return e

    with ThreadPoolExecutor(max_workers=workers) as ex:
        done = list(ex.map(one, tasks))
    out = {c.name: {} for c in crossings}
    for (c, key, _, _, _), result in zip(tasks, done):
        out[c.name][key] = result
    return out


def write_cells(spec_path, root):
    spec = design.load(spec_path)
    path = os.path.join(root, "ldo.spice")
    with open(path, "w") as f:
        f.write(netlist(design.build(spec, follower=True),
                        ["generated by: patlo.ldo.crossings --spec %s" % spec_path]))
    return path


def report(crossings, results, out=sys.stdout):
    """Print every figure and a verdict per crossing; return (failed, missed) counts."""
    failed = missed = 0
    rows = []
    for c in crossings:
        runs = results[c.name]
        print("# crossing %s: %s, vdd %g V, %g C, res %s, cap %s" % tuple(c), file=out)
        for key, _, _, _ in jobs():
            r = runs.get(key)
            if isinstance(r, dict):
                for name, value in r.items():
                    print("%s.%s.%s = %.6g" % (c.name, key, name, value), file=out)
            else:
                print("%s.%s.error = %s" % (c.name, key, r if r is not None else "not run"), file=out)
        good = {k: v for k, v in runs.items() if isinstance(v, dict)}
        verdict, reasons, s = judge(good)
        failed += verdict == "FAIL"
        missed += verdict == "MISS"
        print("%s.verdict = %s%s" % (c.name, verdict, "".join("; " + r for r in reasons)), file=out)
        rows.append((c, verdict, s))
    print("# summary: iq_ua at 0 A, ratio_err_pct at 0 and 2 mA, worst start-up vout_end_err_pct "
          "and t_start_us", file=out)
    for c, verdict, s in rows:
        if s is None:
            print("%s = FAIL" % c.name, file=out)
            continue
        print("%s = iq %.3f uA, ratio %+.3f / %+.3f %%, start %+.3f %%, t_start %.1f us, %s"
              % (c.name, s["iq_ua"], s["ratio_err_pct_0"], s["ratio_err_pct_2m"],
                 s["start_err_pct_worst"], s["t_start_us_worst"], verdict), file=out)
    print("crossings_run = %d" % len(crossings), file=out)
    print("crossings_missed = %d" % missed, file=out)
    print("crossings_failed = %d" % failed, file=out)
    return failed, missed


def main(argv=None, out=sys.stdout):
    ap = argparse.ArgumentParser(prog="python -m patlo.ldo.crossings",
                                 description="op and startup benches at the crossings of corners "
                                             "that the seven corners leave out")
    ap.add_argument("--spec", required=True, help="LDO design point, e.g. specs/ldo_ssr.yaml")
    ap.add_argument("--crossing", action="append", help="run this crossing only (repeatable)")
    ap.add_argument("--workers", type=int, default=WORKERS)
    ap.add_argument("--workdir", help="keep the run folders here")
    args = ap.parse_args(argv)

    crossings = list(CROSSINGS)
    if args.crossing:
        known = {c.name: c for c in CROSSINGS}
        unknown = [n for n in args.crossing if n not in known]
        if unknown:
            print("crossings: error: unknown crossing %s" % ", ".join(unknown), file=sys.stderr)
            return 2
        crossings = [known[n] for n in args.crossing]

    print("# generated by: python -m patlo.ldo.crossings --spec %s" % args.spec, file=out)
    root = args.workdir or tempfile.mkdtemp(prefix="patlo-crossings-")
    os.makedirs(root, exist_ok=True)
    start = time.monotonic()
    try:
        cells = write_cells(args.spec, root)
        results = run_all(crossings, cells, root, args.workers)
    except (CrossingError, DescriptionError, sim.SimError) as e:
        print("crossings: error: %s" % e, file=sys.stderr)
        return 1
    failed, missed = report(crossings, results, out)
    print("run_time_s = %.0f" % (time.monotonic() - start), file=out)
    if failed:
        print("crossings: %d crossing(s) failed to run; run folders kept in %s" % (failed, root),
              file=sys.stderr)
    elif not args.workdir:
        shutil.rmtree(root, ignore_errors=True)
    if missed:
        print("crossings: %d crossing(s) miss a row" % missed, file=sys.stderr)
    return 1 if failed or missed else 0


if __name__ == "__main__":
    sys.exit(main())
