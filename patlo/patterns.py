"""Unit patterns: 'ABBA/BAAB' is two rows (split by '/'), each letter one unit of device A, B, ...
A pattern repeats along its rows to fill `units`; dummies ring the array `dummies` slots deep.
"""
import math


class PatternError(ValueError):
    """A pattern that cannot fill the array; the message is one line."""


def parse(pattern):
    """Rows of letters. Every row has the same length and only letters A to Z."""
    if not isinstance(pattern, str) or not pattern.strip():
        raise PatternError("pattern is empty")
    rows = [r.strip() for r in pattern.split("/")]
    for r in rows:
        if not r:
            raise PatternError("pattern '%s' has an empty row" % pattern)
        for ch in r:
            if not ("A" <= ch <= "Z"):
                raise PatternError("pattern '%s': '%s' is not a device letter A to Z" % (pattern, ch))
    if len({len(r) for r in rows}) != 1:
        raise PatternError("pattern '%s': rows differ in length" % pattern)
    return rows


def letters(rows):
    """Device letters in order of first use; they must be A, B, C, ... with none skipped."""
    seen = []
    for r in rows:
        for ch in r:
            if ch not in seen:
                seen.append(ch)
    want = [chr(ord("A") + i) for i in range(len(seen))]
    if sorted(seen) != want:
        raise PatternError("pattern uses %s; letters must run A, B, ... with none skipped"
                           % "".join(sorted(seen)))
    return want


def _whole(n):
    return isinstance(n, int) and not isinstance(n, bool)


def check_units(units):
    if not _whole(units) or units <= 0:
        raise PatternError("units must be a positive whole number, not %r" % (units,))
    return units


def check_dummies(dummies):
    if not _whole(dummies) or dummies < 0:
        raise PatternError("dummies must be a whole number >= 0, not %r" % (dummies,))
    return dummies


def _repeats(pattern, rows, units):
    per = sum(len(r) for r in rows)
    if units % per:
        raise PatternError("pattern '%s' holds %d units, which does not divide units = %d"
                           % (pattern, per, units))
    return units // per


def shape(pattern, units, dummies=0):
    """(rows, columns) of the grid that fill and with_dummies would give, found without
    building it, so a caller can bound a count before anything is expanded."""
    check_units(units)
    check_dummies(dummies)
    rows = parse(pattern)
    k = _repeats(pattern, rows, units)
    letters(rows)
    return len(rows) + 2 * dummies, len(rows[0]) * k + 2 * dummies


def fill(pattern, units):
    """The active grid: the pattern's rows repeated side by side until they hold `units`."""
    check_units(units)
    rows = parse(pattern)
    k = _repeats(pattern, rows, units)
    grid = [r * k for r in rows]
    letters(grid)
    return grid


def with_dummies(grid, dummies):
    """Grid with a border `dummies` slots deep; dummy places hold None."""
    check_dummies(dummies)
    w = len(grid[0]) + 2 * dummies
    out = [[None] * w for _ in range(dummies)]
    for r in grid:
        out.append([None] * dummies + list(r) + [None] * dummies)
    out += [[None] * w for _ in range(dummies)]
    return out


def centroids(places):
    """places: {letter: [(x, y), ...]} in um -> {letter: (x, y)} centroid of each device."""
    out = {}
    for k, pts in places.items():
        if not pts:
            raise PatternError("device %s has no unit" % k)
        out[k] = (sum(p[0] for p in pts) / len(pts), sum(p[1] for p in pts) / len(pts))
    return out


def centroid_error(places):
    """Distance in um from each device's centroid to the centroid of all active units.
    0 for every device of a common-centroid pattern."""
    allpts = [p for pts in places.values() for p in pts]
    if not allpts:
        raise PatternError("no active unit")
    cx = sum(p[0] for p in allpts) / len(allpts)
    cy = sum(p[1] for p in allpts) / len(allpts)
    return {k: math.hypot(x - cx, y - cy) for k, (x, y) in centroids(places).items()}


def grid_places(grid, pitch_x=1.0, pitch_y=1.0):
    """{letter: [(x, y)]} of a letter grid with the given pitches (row 0 at the bottom)."""
    out = {}
    for r, row in enumerate(grid):
        for c, ch in enumerate(row):
            if ch is not None:
                out.setdefault(ch, []).append((c * pitch_x, r * pitch_y))
    return out


def balanced_row(counts):
    """A palindromic row with the given unit count per letter, or None where none exists
    (more than one odd count, or an odd count in an even length). A palindrome puts every
    device's centroid on the row's centre."""
    odd = [k for k, n in counts.items() if n % 2]
    if len(odd) > 1:
        return None
    half = []
    left = {k: n // 2 for k, n in counts.items()}
    # interleave the half-row: the device with most units left goes next, ties by letter
    while any(left.values()):
        k = max(sorted(left), key=lambda x: (left[x], -ord(x)))
        if half and half[-1] == k and sum(v for x, v in left.items() if x != k):
            k = max((x for x in sorted(left) if x != k and left[x]), key=lambda x: left[x])
        half.append(k)
        left[k] -= 1
    mid = odd[0] if odd else ""
    return "".join(half) + mid + "".join(reversed(half))


def check_ratio(ratio):
    """The ratio, a tuple or list of two positive whole numbers, as a tuple."""
    if (not isinstance(ratio, (tuple, list)) or len(ratio) != 2
            or any(not _whole(x) or x <= 0 for x in ratio)):
        raise PatternError("ratio must be two positive whole numbers, not %r" % (ratio,))
    return tuple(ratio)


def ratio_pattern(ratio):
    """Centroid-balanced pattern for a ratio (m, n) of A to B units: one palindromic row where one
    exists, else two rows, the second the first reversed (a 2-D common centroid)."""
    ratio = check_ratio(ratio)
    counts = {"A": ratio[0], "B": ratio[1]}
    row = balanced_row(counts)
    if row is not None:
        return row
    row = "A" * ratio[0] + "B" * ratio[1]
    # spread A through B: place A's units at evenly spaced places
    n = sum(ratio)
    places = {round((i + 0.5) * n / ratio[0] - 0.5) for i in range(ratio[0])}
    row = "".join("A" if i in places else "B" for i in range(n))
    return row + "/" + row[::-1]
