import argparse
import contextlib
import glob
import io
import os
import re
import sys
from collections import namedtuple

from .reports import (EXPECTS, TABLE, ReportError, Result, drc_status, format_table, lvs_status,
                      pending_rows, read_report, read_table)

NAME_RE = re.compile(r"[a-z][a-z0-9_]*$")
SWEEP_SET = ("--name", "--gds-dir", "--spice-dir")
OUTPUTS = (".gds", ".json", ".spice")
PENDING_PREFIX = "patlo:sweep:"

Case = namedtuple("Case", "name expect args number")

# every input the sweep reads fails the same way
SweepError = ReportError


def read_cases(path):
    try:
        with open(path) as f:
            text = f.read()
    except OSError as e:
        raise SweepError("%s: cannot read the case file (%s)" % (path, e.strerror or e))
    cases = []
    first = {}
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("#"):
            continue
        fields = line.split()
        where = "%s line %d" % (path, number)
        if len(fields) < 3 or fields[2].startswith("-"):
            raise SweepError("%s: want NAME EXPECT KIND ARGUMENTS, not '%s'" % (where, line))
        name, expect, args = fields[0], fields[1], fields[2:]
        if not NAME_RE.match(name):
            raise SweepError("%s: '%s' is no cell name (lower case letters, digits, _)"
                             % (where, name))
        if expect not in EXPECTS:
            raise SweepError("%s: expect '%s' is neither clean nor refused" % (where, expect))
        if name in first:
            raise SweepError("%s: %s is already the case of line %d" % (where, name, first[name]))
        for arg in args:
            if arg.split("=")[0] in SWEEP_SET:
                raise SweepError("%s: %s is set by the sweep" % (where, arg.split("=")[0]))
        first[name] = number
        cases.append(Case(name, expect, args, number))
    if not cases:
        raise SweepError("%s: no cases" % path)
    return cases


def read_pending(path, cases):
    """Reasons of the patlo:sweep:NAME rows; a row naming no case is an error."""
    names = {c.name for c in cases}
    listed = {}
    for name, (reason, number) in pending_rows(path, PENDING_PREFIX).items():
        if name not in names:
            raise SweepError("%s line %d: %s%s names no case" % (path, number, PENDING_PREFIX, name))
        listed[name] = reason
    return listed


# tiling

def clear_outputs(out):
    os.makedirs(out, exist_ok=True)
    for suffix in OUTPUTS:
        for path in glob.glob(os.path.join(glob.escape(out), "*" + suffix)):
            os.unlink(path)
    table = os.path.join(out, TABLE)
    if os.path.exists(table):
        os.unlink(table)


def run_case(case, out):
    from . import cli
    argv = ["tile", *case.args, "--name", case.name, "--gds-dir", out, "--spice-dir", out]
    err = io.StringIO()

    # the figures the CLI prints, and the PCells' own prints, are not part of the table
    try:
        with contextlib.redirect_stderr(err), contextlib.redirect_stdout(io.StringIO()):
            rc = cli.main(argv)
    except (Exception, SystemExit) as e:
        text = str(e).splitlines()[0] if str(e) else ""
        return Result(case.name, case.expect, "crashed", "%s: %s" % (type(e).__name__, text))

    lines = err.getvalue().splitlines()
    written = [s for s in OUTPUTS if os.path.exists(os.path.join(out, case.name + s))]
    if rc == 0:
        missing = [case.name + s for s in OUTPUTS if s not in written]
        if missing:
            return Result(case.name, case.expect, "crashed", "exit 0 without %s" % ", ".join(missing))
        return Result(case.name, case.expect, "tiled", "")
    if rc == 2 and len(lines) == 1 and lines[0].startswith("patlo: error: "):
        if written:
            return Result(case.name, case.expect, "crashed",
                          "refused but wrote %s" % ", ".join(case.name + s for s in written))
        return Result(case.name, case.expect, "refused", lines[0])
    detail = " | ".join(lines) if lines else "nothing on stderr"
    return Result(case.name, case.expect, "crashed",
                  "exit %s, %d lines on stderr: %s" % (rc, len(lines), detail))


def is_miss(result):
    if result.expect == "clean":
        return result.outcome != "tiled"
    return result.outcome != "refused"


def judge(results, listed):
    """(unlisted misses, listed misses), each a list of results in case order."""
    misses = [r for r in results if is_miss(r)]
    return ([r for r in misses if r.name not in listed],
            [r for r in misses if r.name in listed])


def sweep(cases_path, out, pending_path=None):
    cases = read_cases(cases_path)
    listed = read_pending(pending_path, cases) if pending_path else {}
    clear_outputs(out)
    results = [run_case(c, out) for c in cases]
    table = format_table(results)
    with open(os.path.join(out, TABLE), "w") as f:
        f.write(table)

    unlisted, listed_misses = judge(results, listed)
    sys.stdout.write(table)
    for r in unlisted:
        print("sweep_miss = %s (expect %s, %s)" % (r.name, r.expect, r.outcome))
    for r in listed_misses:
        print("sweep_listed_miss = %s (expect %s, %s; %s%s: %s)"
              % (r.name, r.expect, r.outcome, PENDING_PREFIX, r.name, listed[r.name]))
    print("sweep_cases = %d" % len(results))
    print("sweep_tiled = %d" % sum(r.outcome == "tiled" for r in results))
    print("sweep_refused = %d" % sum(r.outcome == "refused" for r in results))
    print("sweep_misses = %d" % (len(unlisted) + len(listed_misses)))
    return 1 if unlisted else 0


# summary after signoff

def summarize(out, report_path):
    results = read_table(out)
    checks = read_report(report_path)
    rows = []
    clean = missed = 0
    for r in results:
        drc = lvs = "-"
        rules = []

        # a tiled case that should be refused is not in sweep.toml, so signoff never saw it
        if r.outcome == "tiled" and r.expect == "clean":
            drc, rules = drc_status(checks, r.name, report_path)
            lvs = lvs_status(checks, r.name, report_path)
        good = r.outcome == "tiled" and drc == "pass" and lvs == "pass"
        clean += good
        if (r.expect == "clean" and not good) or (r.expect == "refused" and r.outcome != "refused"):
            missed += 1
        rows.append((r.name, r.expect, r.outcome, drc, lvs, " ".join(rules)))
    sys.stdout.write(format_table(rows, head=("name", "expect", "outcome", "drc", "lvs",
                                              "failing rules")))
    print("sweep_cases = %d" % len(results))
    print("sweep_clean = %d" % clean)
    print("sweep_refused = %d" % sum(r.outcome == "refused" for r in results))
    print("sweep_missed = %d" % missed)
    return 0


# command line

def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    if argv[:1] == ["summary"]:
        p = argparse.ArgumentParser(prog="python -m patlo.sweep summary",
                                    description="the sweep's table beside signoff's DRC and LVS")
        p.add_argument("--out", required=True, help="the sweep's folder (table.txt)")
        p.add_argument("--report", required=True, help="signoff's report.json")
        args = p.parse_args(argv[1:])
        try:
            return summarize(args.out, args.report)
        except SweepError as e:
            print("patlo.sweep: summary failed: %s" % e, file=sys.stderr)
            return 1

    p = argparse.ArgumentParser(prog="python -m patlo.sweep",
                                description="tile every case of a case file (or: summary --help)")
    p.add_argument("cases", help="case file, one NAME EXPECT ARGUMENTS a line")
    p.add_argument("--out", required=True, help="folder for the cells and table.txt")
    p.add_argument("--pending", help="pending list whose patlo:sweep:NAME rows excuse a miss")
    args = p.parse_args(argv)
    try:
        return sweep(args.cases, args.out, args.pending)
    except SweepError as e:
        print("patlo.sweep: error: %s" % e, file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
