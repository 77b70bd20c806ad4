"""Unit patterns: parsing, filling, dummy rings, centroid error, ratio patterns (patlo/patterns.py)."""
import re

import pytest

from patlo import patterns as P
from patlo.patterns import PatternError


def counts(pattern):
    out = {}
    for ch in pattern.replace("/", ""):
        out[ch] = out.get(ch, 0) + 1
    return out


@pytest.mark.parametrize("pattern, rows", [
    ("ABBA/BAAB", ["ABBA", "BAAB"]),
    ("ABBBBA", ["ABBBBA"]),
])
def test_parse_valid(pattern, rows):
    assert P.parse(pattern) == rows


def test_pattern_not_dividing_units_names_both_numbers():
    # ABBA holds 4 units; 6 units is not a whole number of patterns
    with pytest.raises(PatternError) as e:
        P.fill("ABBA", 6)
    msg = str(e.value)
    assert "\n" not in msg
    assert re.search(r"\b4\b", msg) and re.search(r"\b6\b", msg), msg


@pytest.mark.parametrize("pattern", ["AB1A", "abba"], ids=["digit", "lower_case"])
def test_unknown_letter_fails(pattern):
    with pytest.raises(PatternError, match="not a device letter"):
        P.parse(pattern)


@pytest.mark.parametrize("pattern", ["", "   ", "AB//BA", "ABBA/"],
                         ids=["empty", "blank", "empty_middle_row", "empty_last_row"])
def test_empty_pattern_or_row_fails(pattern):
    with pytest.raises(PatternError, match="empty"):
        P.parse(pattern)


def test_rows_of_unequal_length_fail():
    with pytest.raises(PatternError, match="differ in length"):
        P.parse("ABBA/BAA")


def test_fill_repeats_pattern_along_rows():
    assert P.fill("ABBA", 8) == ["ABBAABBA"]
    assert P.fill("ABBA/BAAB", 16) == ["ABBAABBA", "BAABBAAB"]


@pytest.mark.parametrize("units", [0, -4, 4.0, True], ids=["zero", "negative", "float", "bool"])
def test_fill_needs_positive_whole_units(units):
    with pytest.raises(PatternError):
        P.fill("ABBA", units)


@pytest.mark.parametrize("dummies", [0, 1, 2])
def test_with_dummies_rings_grid(dummies):
    grid = P.fill("ABBA/BAAB", 8)                  # 2 rows x 4 columns
    full = P.with_dummies(grid, dummies)
    d = dummies
    assert len(full) == 2 + 2 * d
    assert all(len(r) == 4 + 2 * d for r in full)
    for r, row in enumerate(full):
        for c, ch in enumerate(row):
            inside = d <= r < 2 + d and d <= c < 4 + d
            if inside:
                assert ch == grid[r - d][c - d]
            else:
                assert ch is None, (r, c)


def test_with_dummies_negative_fails():
    with pytest.raises(PatternError):
        P.with_dummies(["AB"], -1)


def test_common_centroid_error_is_zero():
    err = P.centroid_error(P.grid_places(P.parse("ABBA/BAAB")))
    assert err == {"A": 0.0, "B": 0.0}


@pytest.mark.parametrize("pattern, want", [
    # Hand sum, pitch 2 um, one row at x = 0, 2, 4, 6 um:
    #   array centre (0+2+4+6)/4 = 3 um; A at 0 -> 3 um; B mean (2+4+6)/3 = 4 -> 1 um
    ("ABBB", {"A": 3.0, "B": 1.0}),
    # the same row mirrored: A at 6 -> 3 um; B mean (0+2+4)/3 = 2 -> 1 um
    ("BBBA", {"A": 3.0, "B": 1.0}),
])
def test_centroid_error_against_hand_sum(pattern, want):
    err = P.centroid_error(P.grid_places(P.parse(pattern), pitch_x=2.0))
    assert err.keys() == want.keys()
    for k in want:
        assert err[k] == pytest.approx(want[k], abs=1e-12)


def test_centroid_places_follow_letters():
    # places, not just distances: catches A and B swapped
    c = P.centroids(P.grid_places(P.parse("ABBB"), pitch_x=2.0))
    assert c["A"] == pytest.approx((0.0, 0.0))
    assert c["B"] == pytest.approx((4.0, 0.0))


@pytest.mark.parametrize("ratio", [(1, 4), (1, 3), (2, 3)])
def test_ratio_pattern_is_balanced_with_right_counts(ratio):
    pattern = P.ratio_pattern(ratio)
    rows = P.parse(pattern)
    n = counts(pattern)
    m_a, m_b = ratio
    # a whole number k of the ratio: A = k m, B = k n
    assert set(n) == {"A", "B"}
    assert n["A"] % m_a == 0 and n["A"] * m_b == n["B"] * m_a, (pattern, n)
    err = P.centroid_error(P.grid_places(rows))
    assert err["A"] == pytest.approx(0.0, abs=1e-12), pattern
    assert err["B"] == pytest.approx(0.0, abs=1e-12), pattern


@pytest.mark.parametrize("ratio", [(0, 4), (-1, 3), (1,), (1, 2, 3), (1.5, 2), (True, 2), ("1", 4)],
                         ids=["zero", "negative", "one_number", "three_numbers", "float", "bool",
                              "string"])
def test_bad_ratio_fails(ratio):
    with pytest.raises(PatternError):
        P.ratio_pattern(ratio)
