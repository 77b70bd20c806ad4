import bisect
import json
import math
import os
import sys
from collections import namedtuple

from . import kit as kitmod
from .checks import CheckError, Shapes, read_layout
from .reports import ReportError, drc_status, format_table, pending_rows, read_report, read_table

# the figures the specification states, by their names in the kit's rule file
STATED = {
    "LU_b": 20.0,
    "M1_e": 0.22, "M1_e_w": 0.3, "M1_e_cr": 1.0,
    "M1_f": 0.6, "M1_f_w": 10.0, "M1_f_cr": 10.0,
    "Mn_e": 0.24, "Mn_e_w": 0.39, "Mn_e_cr": 1.0,
    "Mn_f": 0.6, "Mn_f_w": 10.0, "Mn_f_cr": 10.0,
    "TM2_bR": 5.0, "TM2_bR_w": 5.0, "TM2_bR_cr": 50.0,
}

# (rule as the kit's deck names it, layer, rule in the kit's rule file)
SPACE_CLASSES = [("M1.e", "Metal1", "M1_e"), ("M1.f", "Metal1", "M1_f")]
for _n in (2, 3, 4, 5):
    SPACE_CLASSES += [("M%d.e" % _n, "Metal%d" % _n, "Mn_e"), ("M%d.f" % _n, "Metal%d" % _n, "Mn_f")]
SPACE_CLASSES.append(("TM2.bR", "TopMetal2", "TM2_bR"))
RULES = ["LU.b"] + [c[0] for c in SPACE_CLASSES]

# the least space is looked for out to the rule and 1 um more
SEARCH_UM = 1.0
DISK_SIDES = 256

Latchup = namedtuple("Latchup", "largest low at nplus ties limit")
Space = namedtuple("Space", "rule layer limit width run least at runs under")


def key(rule):
    return rule.lower().replace(".", "_")


def read_rules(kit):
    values = {}
    for name, stated in STATED.items():
        try:
            v = kit.rule(name)
        except kitmod.KitError as e:
            raise CheckError(str(e))
        if abs(v - stated) > 1e-9:
            raise CheckError("the kit's rule file gives %s = %g um where the specification states %g um"
                             % (name, v, stated))
        values[name] = v
    return values


# latch-up

def _disk(r):
    """A polygon inside the circle of radius r (dbu) with its vertices on the axes exact, so a
    straight tie edge is grown by exactly r."""
    import klayout.db as db
    points = []
    for i in range(DISK_SIDES):
        a = 2 * math.pi * i / DISK_SIDES
        points.append(db.Point(math.trunc(r * math.cos(a)), math.trunc(r * math.sin(a))))
    return db.Polygon(points)


def _band(edge, r):
    """The edge swept r along its normal to both sides, the offset rounded towards the edge."""
    import klayout.db as db
    dx, dy = edge.dx(), edge.dy()
    length = math.hypot(dx, dy)
    ox, oy = math.trunc(-dy * r / length), math.trunc(dx * r / length)
    p, q = edge.p1, edge.p2
    return db.Polygon([db.Point(p.x + ox, p.y + oy), db.Point(q.x + ox, q.y + oy),
                       db.Point(q.x - ox, q.y - oy), db.Point(p.x - ox, p.y - oy)])


def _uncovered(nplus, ties, r):
    """The N+ left out by the ties grown by r: each tie with a band along every edge and a disk
    on every vertex, which is the tie's Minkowski sum with the disk."""
    import klayout.db as db
    grown = db.Region()
    grown += ties
    if r > 0:
        disk = _disk(r)
        for poly in ties.each():
            for e in poly.each_edge():
                grown.insert(disk.moved(db.Vector(e.p1.x, e.p1.y)))
                grown.insert(_band(e, r))
    return nplus - grown


def _inner_radius(r):
    # the disk polygon holds the circle of r cos(pi/n), less the truncation and 1 dbu of rounding
    return r * math.cos(math.pi / DISK_SIDES) - 2.5


def latchup(shapes, limit):
    dbu = shapes.layout.dbu
    activ, psd, nwell = shapes.region("Activ"), shapes.region("pSD"), shapes.region("NWell")
    nplus = (activ - psd - nwell).merged()
    ties = ((activ & psd) - nwell).merged().overlapping(shapes.region("Cont"))
    if nplus.is_empty():
        return Latchup(None, None, None, 0, ties.count(), limit)
    if ties.is_empty():
        return Latchup(math.inf, math.inf, None, nplus.count(), 0, limit)

    # the least r that grows the ties over every N+ area, by bisection in dbu
    span = nplus.bbox() + ties.bbox()
    hi = int(math.ceil(1.01 * math.hypot(span.width(), span.height()))) + 4
    if not _uncovered(nplus, ties, hi).is_empty():
        raise CheckError("LU.b: the ties grown by the cell's diagonal do not cover its N+ areas")
    lo = 0
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if _uncovered(nplus, ties, mid).is_empty():
            hi = mid
        else:
            lo = mid

    # the place: the corner of what is left at lo that lies farthest from every tie
    rest = _uncovered(nplus, ties, lo)
    edges = [e for poly in ties.each() for e in poly.each_edge()]
    corners = [p for poly in rest.each() for p in poly.each_point_hull()]
    reach, at = max((min(_to_edge(p, e) for e in edges), (p.x, p.y)) for p in corners)
    low = max(_inner_radius(lo), reach - 1)
    return Latchup(hi * dbu, low * dbu, (at[0] * dbu, at[1] * dbu), nplus.count(), ties.count(), limit)


def _to_edge(p, e):
    dx, dy = e.dx(), e.dy()
    t = ((p.x - e.p1.x) * dx + (p.y - e.p1.y) * dy) / float(dx * dx + dy * dy)
    t = min(1.0, max(0.0, t))
    return math.hypot(p.x - e.p1.x - t * dx, p.y - e.p1.y - t * dy)


# space beside wide lines

def faces(region, layer, dbu):
    """Boundary edges of merged metal by the side they face: east and west as (x, y0, y1),
    north and south as (y, x0, x1). Metal lies to the right of a KLayout edge."""
    east, west, north, south = [], [], [], []
    for poly in region.each():
        for e in poly.each_edge():
            if e.x1 == e.x2:
                (west if e.y2 > e.y1 else east).append((e.x1, min(e.y1, e.y2), max(e.y1, e.y2)))
            elif e.y1 == e.y2:
                (north if e.x2 > e.x1 else south).append((e.y1, min(e.x1, e.x2), max(e.x1, e.x2)))
            else:
                raise CheckError("%s: the edge from (%.3f, %.3f) to (%.3f, %.3f) um is not Manhattan, and "
                                 "wide spaces are measured on Manhattan shapes only"
                                 % (layer, e.x1 * dbu, e.y1 * dbu, e.x2 * dbu, e.y2 * dbu))
    return east, west, north, south


class Bins:
    def __init__(self, segments, size):
        self.segments, self.size = segments, size
        self.bins = {}
        for i, (x, y0, y1) in enumerate(segments):
            bx = x // size
            for by in range(y0 // size, (y1 - 1) // size + 1):
                self.bins.setdefault((bx, by), []).append(i)

    def query(self, x0, x1, y0, y1):
        """Segments with x0 <= x <= x1 that overlap y0 < y < y1."""
        s = self.size
        found = set()
        for bx in range(x0 // s, x1 // s + 1):
            for by in range(y0 // s, (y1 - 1) // s + 1):
                found.update(self.bins.get((bx, by), ()))
        out = []
        for i in sorted(found):
            x, a, b = self.segments[i]
            if x0 <= x <= x1 and a < y1 and b > y0:
                out.append((i, x, max(a, y0), min(b, y1)))
        return out


def stretches(ahead, behind, width, run, window):
    """Every gap between a face `ahead` (metal on its low side) and the nearest face `behind`
    beyond it, within `window`, over a run longer than `run` along which the metal on one side
    or the other is wider than `width` (all dbu). Yields (space, x, x + space, y0, y1)."""
    size = max(window + width, 2000)
    gaps = Bins(behind, size)
    exits = Bins(ahead, size)
    for xa, ya0, ya1 in ahead:
        near = gaps.query(xa + 1, xa + window, ya0, ya1)
        if not near:
            continue
        back = gaps.query(xa - width, xa - 1, ya0, ya1)
        far = exits.query(xa + 1, xa + window + width, ya0, ya1)
        cuts = sorted({ya0, ya1} | {y for seg in near + back + far for y in seg[2:]})
        slabs = len(cuts) - 1
        best = [None] * slabs
        narrow_a = [False] * slabs
        for i, x, a, b in near:
            for j in range(bisect.bisect_left(cuts, a), bisect.bisect_left(cuts, b)):
                if best[j] is None or x < best[j][0]:
                    best[j] = (x, i)
        for _, x, a, b in back:
            for j in range(bisect.bisect_left(cuts, a), bisect.bisect_left(cuts, b)):
                narrow_a[j] = True
        narrow_b = [False] * slabs
        for _, x, a, b in far:
            for j in range(bisect.bisect_left(cuts, a), bisect.bisect_left(cuts, b)):
                if best[j] is not None and best[j][0] < x <= best[j][0] + width:
                    narrow_b[j] = True

        start = None
        for j in range(slabs + 1):
            wide = j < slabs and best[j] is not None and not (narrow_a[j] and narrow_b[j])
            if start is not None and (not wide or best[j] != best[start]):
                if cuts[j] - cuts[start] > run:
                    xb = best[start][0]
                    yield xb - xa, xa, xb, cuts[start], cuts[j]
                start = None
            if wide and start is None:
                start = j


def space(shapes, rule, layer, name, rules):
    dbu = shapes.layout.dbu
    limit, width, run = rules[name], rules[name + "_w"], rules[name + "_cr"]

    def n(um):
        return int(round(um / dbu))

    east, west, north, south = faces(shapes.region(layer), layer, dbu)
    least, at, runs, under = None, None, 0, 0
    for ahead, behind, swap in ((east, west, False), (north, south, True)):
        for s, x0, x1, y0, y1 in stretches(ahead, behind, n(width), n(run), n(limit + SEARCH_UM)):
            runs += 1
            under += s < n(limit)
            if least is None or s < least:
                least = s
                cx, cy = (x0 + x1) / 2 * dbu, (y0 + y1) / 2 * dbu
                at = (cy, cx) if swap else (cx, cy)
    return Space(rule, layer, limit, width, run, None if least is None else least * dbu, at, runs, under)


# the cell

class Result:
    def __init__(self, gds, cell, rules, lu, spaces):
        self.gds, self.cell, self.rules, self.lu, self.spaces = gds, cell, rules, lu, spaces

    def failures(self):
        out = []
        lu = self.lu
        if lu.largest is not None:
            if lu.ties == 0:
                out.append(("LU.b", "%d N+ areas and no contacted substrate tie" % lu.nplus))
            elif lu.largest > lu.limit + 1e-9:
                if lu.low > lu.limit + 1e-9:
                    out.append(("LU.b", "N+ at (%.3f, %.3f) lies %.3f um from a substrate tie, past %g um"
                                % (lu.at + (lu.largest, lu.limit))))
                else:
                    out.append(("LU.b", "undecided: the farthest N+, at (%.3f, %.3f), lies %.3f to %.3f um "
                                "from a substrate tie, about the %g um limit"
                                % (lu.at + (lu.low, lu.largest, lu.limit))))
        for s in self.spaces:
            if s.under:
                out.append((s.rule, "%s space %.3f um at (%.3f, %.3f) beside a line over %g um over a run "
                            "over %g um, under %g um (%d of %d runs)"
                            % ((s.layer, s.least) + s.at + (s.width, s.run, s.limit, s.under, s.runs))))
        return out

    def lines(self):
        lu = self.lu
        out = ["cell = %s" % self.cell, "lu_b_limit_um = %g" % lu.limit,
               "lu_b_nplus = %d" % lu.nplus, "lu_b_ties = %d" % lu.ties]
        if lu.largest is None:
            out.append("lu_b_um = none")
        elif math.isinf(lu.largest):
            out.append("lu_b_um = inf")
        else:
            out += ["lu_b_um = %.3f" % lu.largest, "lu_b_at = %.3f %.3f" % lu.at]
        for s in self.spaces:
            k = "space_" + key(s.rule)
            out.append("%s_limit_um = %g" % (k, s.limit))
            if s.least is None:
                out.append("%s_um = none" % k)
            else:
                out += ["%s_um = %.3f" % (k, s.least), "%s_at = %.3f %.3f" % ((k,) + s.at)]
            out.append("%s_runs = %d" % (k, s.runs))
        out.append("rules = %s" % ("FAIL" if self.failures() else "PASS"))
        return out

    def to_json(self):
        lu = self.lu
        largest = lu.largest if lu.largest is None or math.isfinite(lu.largest) else "inf"
        low = lu.low if lu.low is None or math.isfinite(lu.low) else "inf"
        return json.dumps({
            "cell": self.cell, "gds": self.gds, "rules": self.rules,
            "lu_b": {"largest_um": largest, "low_um": low, "at_um": lu.at, "nplus": lu.nplus,
                     "ties": lu.ties, "limit_um": lu.limit},
            "space": [{"rule": s.rule, "layer": s.layer, "limit_um": s.limit, "wider_than_um": s.width,
                       "run_over_um": s.run, "least_um": s.least, "at_um": s.at, "runs": s.runs,
                       "under": s.under} for s in self.spaces],
            "failures": [{"rule": r, "text": t} for r, t in self.failures()],
            "verdict": "fail" if self.failures() else "pass",
        }, indent=1)


def measure(gds, cell, kit=None):
    kit = kit or kitmod.Kit()
    rules = read_rules(kit)
    layout, top = read_layout(gds, cell)
    shapes = Shapes(layout, top, kit)
    lu = latchup(shapes, rules["LU_b"])
    spaces = [space(shapes, rule, layer, name, rules) for rule, layer, name in SPACE_CLASSES]
    return Result(gds, cell, rules, lu, spaces)


# every tile cell of a build beside the kit deck's verdict

PENDING_PREFIX = "patlo:rules:"
SUMMARY = (("M1.e",), ("M1.f",), ("M2.e", "M3.e", "M4.e", "M5.e"), ("M2.f", "M3.f", "M4.f", "M5.f"),
           ("TM2.bR",))
TABLE_HEAD = ("cell", "lu_b_um", "M1.e", "M1.f", "Mn.e", "Mn.f", "TM2.bR", "own", "deck")


def read_pending(path):
    try:
        return {name: reason for name, (reason, _) in pending_rows(path, PENDING_PREFIX).items()}
    except ReportError as e:
        raise CheckError(str(e))


def deck_verdicts(report_paths, cells):
    """The kit deck's failing rules of RULES for each cell, from signoff's reports."""
    out = {}
    for path in report_paths:
        try:
            checks = read_report(path)
        except ReportError as e:
            raise CheckError(str(e))
        items = {str(i.get("name", "")).split("/")[0] for i in checks["drc"].get("items", [])}
        for cell in cells:
            if cell in items and cell not in out:
                status, failing = drc_status(checks, cell, path)
                if status not in ("pass", "fail"):
                    raise CheckError("%s: drc of %s is %s, not judged" % (path, cell, status))
                out[cell] = sorted(r for r in failing if r in RULES)
    missing = [c for c in cells if c not in out]
    if missing:
        raise CheckError("no drc item in %s for %s" % (", ".join(report_paths), ", ".join(missing)))
    return out


def _least(result, rules):
    found = [s for s in result.spaces if s.rule in rules and s.least is not None]
    if not found:
        return "none"
    s = min(found, key=lambda s: (s.least, RULES.index(s.rule)))
    text = "%.3f" % s.least
    return text if len(rules) == 1 else "%s %s" % (text, s.rule.split(".")[0])


def table(gds_paths, pending_path, report_paths=()):
    listed = read_pending(pending_path)
    cells = [os.path.splitext(os.path.basename(p))[0] for p in gds_paths]
    if len(set(cells)) != len(cells):
        raise CheckError("a cell name is given twice: %s" % " ".join(sorted(c for c in cells if cells.count(c) > 1)))
    stale = sorted(set(listed) - set(cells))
    if stale:
        raise CheckError("%s: %s name no cell measured here"
                         % (pending_path, ", ".join(PENDING_PREFIX + c for c in stale)))
    deck = deck_verdicts(report_paths, cells) if report_paths else {}
    kit = kitmod.Kit()

    rows, misses, disagree, excused = [], [], [], []
    for path, cell in zip(gds_paths, cells):
        try:
            result = measure(path, cell, kit)
        except CheckError as e:
            own, failing, figures = "error", [], ["-"] * 6
            note = str(e)
        else:
            failing = sorted({r for r, _ in result.failures()})
            own = "fail " + ",".join(failing) if failing else "pass"
            lu = result.lu.largest
            figures = ["none" if lu is None else "%.3f" % lu] + [_least(result, r) for r in SUMMARY]
            note = "; ".join("%s: %s" % f for f in result.failures())
        if cell in deck:
            verdict = "fail " + ",".join(deck[cell]) if deck[cell] else "pass"
        else:
            verdict = "-"
        rows.append([cell] + figures + [own, verdict])
        bad = own != "pass"
        differ = cell in deck and (own == "error" or failing != deck[cell])
        if not (bad or differ):
            if cell in listed:
                raise CheckError("%s: %s%s lists a cell that passes and agrees with the deck; remove the row"
                                 % (pending_path, PENDING_PREFIX, cell))
            continue
        if cell in listed:
            excused.append((cell, listed[cell]))
        else:
            if bad:
                misses.append((cell, note))
            if differ:
                disagree.append((cell, own, verdict))

    sys.stdout.write(format_table(rows, head=TABLE_HEAD))
    for cell, note in misses:
        print("rules_miss = %s (%s)" % (cell, note))
    for cell, own, verdict in disagree:
        print("rules_disagree = %s (own %s, deck %s)" % (cell, own, verdict))
    for cell, reason in excused:
        print("rules_listed = %s (%s%s: %s)" % (cell, PENDING_PREFIX, cell, reason))
    print("rules_cells = %d" % len(rows))
    print("rules_passed = %d" % sum(r[-2] == "pass" for r in rows))
    print("rules_misses = %d" % (len(misses) + len(disagree)))
    return 1 if misses or disagree else 0


def main(argv=None):
    import argparse
    p = argparse.ArgumentParser(prog="python -m patlo.rules",
                                description="patlo check rules on many cells, beside the kit deck's drc")
    p.add_argument("gds", nargs="*", help="GDS files, each holding the cell of its name")
    p.add_argument("--sweep", help="a sweep folder whose tiled cases are measured too")
    p.add_argument("--pending", required=True, help="pending list whose patlo:rules:CELL rows excuse a cell")
    p.add_argument("--report", action="append", default=[], help="signoff's report.json with the cells' drc")
    args = p.parse_args(argv)
    gds = list(args.gds)
    try:
        if args.sweep:
            gds += [os.path.join(args.sweep, r.name + ".gds") for r in read_table(args.sweep)
                    if r.outcome == "tiled"]
        if not gds:
            raise CheckError("no cell to measure")
        return table(gds, args.pending, args.report)
    except (CheckError, ReportError, kitmod.KitError) as e:
        print("patlo.rules: error: %s" % e, file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
