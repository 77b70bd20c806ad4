import json
import os
from collections import namedtuple

EXPECTS = ("clean", "refused")
OUTCOMES = ("tiled", "refused", "crashed")
TABLE = "table.txt"
TABLE_HEAD = ("name", "expect", "outcome", "reason")

Result = namedtuple("Result", "name expect outcome reason")


class ReportError(Exception):
    """An input that cannot be read as what it should be; the message is one line."""


def pending_rows(path, prefix):
    """{NAME: reason} of the rows PREFIX+NAME of a pending list."""
    try:
        with open(path) as f:
            text = f.read()
    except OSError as e:
        raise ReportError("%s: cannot read the pending list (%s)" % (path, e.strerror or e))
    listed = {}
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) < 2:
            raise ReportError("%s line %d: want KEY REASON, not '%s'" % (path, number, line))
        key, reason = parts
        if key.startswith(prefix):
            listed[key[len(prefix):]] = (reason.strip(), number)
    return listed


def format_table(rows, head=TABLE_HEAD):
    rows = [tuple(head)] + [tuple(r) for r in rows]
    widths = [max(len(r[i]) for r in rows) for i in range(len(head) - 1)]
    out = []
    for r in rows:
        cells = [r[i].ljust(widths[i]) for i in range(len(head) - 1)] + [r[-1]]
        out.append("  ".join(cells).rstrip())
    return "\n".join(out) + "\n"


def read_table(out):
    path = os.path.join(out, TABLE)
    try:
        with open(path) as f:
            lines = f.read().splitlines()
    except OSError as e:
        raise ReportError("%s: cannot read the sweep's table (%s)" % (path, e.strerror or e))
    if not lines or tuple(lines[0].split()) != TABLE_HEAD:
        raise ReportError("%s: no '%s' header" % (path, " ".join(TABLE_HEAD)))
    results = []
    for number, line in enumerate(lines[1:], 2):
        parts = line.split(None, 3)
        if len(parts) < 3 or parts[1] not in EXPECTS or parts[2] not in OUTCOMES:
            raise ReportError("%s line %d: garbled row '%s'" % (path, number, line))
        results.append(Result(parts[0], parts[1], parts[2], parts[3] if len(parts) > 3 else ""))
    if not results:
        raise ReportError("%s: no rows" % path)
    return results


def read_report(path):
    try:
        with open(path) as f:
            report = json.load(f)
    except OSError as e:
        raise ReportError("%s: cannot read signoff's report (%s)" % (path, e.strerror or e))
    except ValueError as e:
        raise ReportError("%s: signoff's report is no JSON (%s)" % (path, e))
    checks = report.get("checks") if isinstance(report, dict) else None
    if not isinstance(checks, dict):
        raise ReportError("%s: no checks in signoff's report" % path)
    for name in ("drc", "lvs"):
        check = checks.get(name)
        if not isinstance(check, dict) or "status" not in check:
            raise ReportError("%s: the %s check did not run" % (path, name))
        items = check.get("items", [])
        if not isinstance(items, list) or not all(isinstance(i, dict) and "name" in i for i in items):
            raise ReportError("%s: garbled %s items" % (path, name))
    return checks


def drc_status(checks, cell, where):
    """pass, fail or signoff's other status (error), and the failing rules."""
    check = checks["drc"]
    items = check.get("items", [])
    own = [i for i in items if str(i.get("name", "")).split("/")[0] == cell]
    bad = [i for i in own if i.get("status") != "pass"]
    if bad:
        status = "fail" if any(i.get("status") == "fail" for i in bad) else str(bad[0].get("status"))
        return status, [i["name"].partition("/")[2] or str(i.get("status")) for i in bad]
    if own:
        return "pass", []

    # a cell with no drc item of its own is taken as clean only when the check passed as a whole
    # or failed other cells, which shows the run reached the cells. A cell left out of the run
    # has no lvs item either, and lvs_status refuses that.
    others = [i for i in items if i.get("status") == "fail"]
    if check["status"] == "pass" or others:
        return "pass", []
    raise ReportError("%s: no drc item for %s, and the drc check (%s) judged no cell"
                     % (where, cell, check["status"]))


def lvs_status(checks, cell, where):
    own = [i for i in checks["lvs"].get("items", []) if i.get("name") == cell]
    if not own:
        raise ReportError("%s: no lvs item for %s" % (where, cell))
    if all(i.get("status") == "pass" for i in own):
        return "pass"
    return next(str(i.get("status")) for i in own if i.get("status") != "pass")
