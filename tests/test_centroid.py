# -----------------------------------------------------------------------------
# test_centroid.py      common-centroid pattern generator
# -----------------------------------------------------------------------------

import pytest

from pohl.centroid import DUMMY, OUTER, SOURCE, arrange, centroids, interleave
from pohl.errors import DesignError


def check_legal(row):
    """Alternating source and drain, drains shared only within one device."""
    assert len(row.diffusions) == len(row.fingers) + 1
    active = [index for index, finger in enumerate(row.fingers) if finger is not DUMMY]
    first, last = active[0], active[-1]
    for index in range(first, last + 2):
        net = row.diffusions[index]
        if index in (first, last + 1):
            continue
        left, right = row.fingers[index - 1], row.fingers[index]
        if net != SOURCE:
            assert left == right == net, f"drain {net} shared by {left} and {right}"
    kinds = [net == SOURCE for net in row.diffusions[first:last + 2]]
    assert all(a != b for a, b in zip(kinds, kinds[1:])), "sources and drains must alternate"


def check_dummies(row, dummies):
    """Dummies at both ends, outside them only the supply."""
    assert row.fingers[:dummies] == [DUMMY] * dummies
    assert row.fingers[-dummies:] == [DUMMY] * dummies
    assert DUMMY not in row.fingers[dummies:-dummies]
    assert row.diffusions[:dummies] == [OUTER] * dummies
    assert row.diffusions[-dummies:] == [OUTER] * dummies
    assert OUTER not in row.diffusions[dummies:-dummies]


def ends(row):
    """Diffusions next to the end dummies."""
    return row.diffusions[1], row.diffusions[-2]


# -----------------------------------------------------------------------------
# Patterns that centre
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("counts", [
    {"A": 2, "B": 10}, {"A": 10, "B": 2}, {"A": 4, "B": 4}, {"A": 2, "B": 2},
    {"A": 2, "B": 4}, {"A": 6, "B": 2}, {"A": 4, "B": 20}, {"A": 2, "B": 2, "C": 4},
])
def test_one_row_centres(counts):
    pattern = arrange(counts, rows=1)
    assert len(pattern) == 1
    row = pattern[0]
    assert row.fingers == row.fingers[::-1]
    check_legal(row)
    check_dummies(row, 1)
    for device, count in counts.items():
        assert row.fingers.count(device) == count
    for x, y in centroids(pattern).values():
        assert x == pytest.approx(0) and y == pytest.approx(0)


def test_example_of_the_mirror():
    row = arrange({"A": 2, "B": 10}, dummies=1)[0]
    assert row.fingers[1:-1] == list("BBBBBAABBBBB")
    assert row.diffusions[1:-1] == ["B", "", "B", "", "B", "", "A", "", "B", "", "B", "", "B"]


def test_smaller_group_sits_in_the_centre_in_both_orders():
    for counts in ({"A": 2, "B": 10}, {"B": 10, "A": 2}):
        fingers = arrange(counts)[0].fingers[1:-1]
        assert fingers[5:7] == ["A", "A"]


def test_abba():
    assert arrange({"a": 4, "b": 4}, rows=1)[0].fingers[1:-1] == list("aabbbbaa")
    assert arrange({"a": 2, "b": 2}, rows=1)[0].fingers[1:-1] == list("abba")


@pytest.mark.parametrize("counts", [{"A": 2, "B": 2}, {"A": 4, "B": 4}, {"A": 2, "B": 10}, {"A": 6, "B": 2}])
def test_two_rows_centre(counts):
    pattern = arrange(counts, rows=2)
    assert len(pattern) == 2
    assert pattern[1].fingers == pattern[0].fingers[::-1]
    for row in pattern:
        check_legal(row)
        check_dummies(row, 1)
    for x, y in centroids(pattern).values():
        assert x == pytest.approx(0) and y == pytest.approx(0)


def test_two_dummies_at_both_ends():
    for row in arrange({"A": 2, "B": 2}, rows=2, dummies=2):
        check_dummies(row, 2)


def test_three_odd_halves_fail_in_both_forms():
    for rows in (None, 1, 2):
        with pytest.raises(DesignError, match="counts A=2, B=2, C=2 cannot be centred"):
            arrange({"A": 2, "B": 2, "C": 2}, rows=rows)
    assert arrange({"A": 2, "B": 2, "C": 4}, rows=1)


# -----------------------------------------------------------------------------
# Rows that end on drains
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("counts", [{"in": 2, "out": 10}, {"in": 4, "out": 20}, {"in": 4, "out": 10},
                                    {"in": 8, "out": 20}])
def test_one_row_ends_on_the_larger_device(counts):
    row = arrange(counts, rows=1, drain_ends=True)[0]
    check_legal(row)
    check_dummies(row, 1)
    assert ends(row) == ("out", "out")
    assert row.fingers == row.fingers[::-1]


@pytest.mark.parametrize("counts, end", [({"a": 10, "b": 2}, "a"), ({"a": 2, "b": 10}, "b")])
def test_drain_end_is_the_larger_device_in_both_orders(counts, end):
    assert ends(arrange(counts, rows=1, drain_ends=True)[0]) == (end, end)


def test_source_ends_where_drains_are_not_asked():
    assert ends(arrange({"in": 4, "out": 10}, rows=1)[0]) == (SOURCE, SOURCE)
    assert ends(arrange({"in": 4, "out": 10}, rows=1, drain_ends=True)[0]) == ("out", "out")


@pytest.mark.parametrize("count", [2, 4, 6, 8, 10, 12])
def test_two_rows_end_on_drains_at_every_count(count):
    pattern = arrange({"a": count, "b": count}, rows=2, drain_ends=True)
    for row in pattern:
        check_legal(row)
        check_dummies(row, 1)
    # the end dummies see each drain twice, whatever the count
    assert sorted(ends(pattern[0]) + ends(pattern[1])) == ["a", "a", "b", "b"]
    for device in ("a", "b"):
        assert sum(row.fingers.count(device) for row in pattern) == count
    for x, y in centroids(pattern).values():
        assert x == pytest.approx(0) and y == pytest.approx(0)


@pytest.mark.parametrize("counts", [{"a": 4, "b": 2}, {"a": 2, "b": 4}, {"a": 3, "b": 3}, {"a": 2, "b": 2, "c": 2}])
def test_two_drain_ended_rows_need_two_equal_even_counts(counts):
    with pytest.raises(DesignError, match="cannot be centred in two rows ending on drains"):
        arrange(counts, rows=2, drain_ends=True)


def test_interleave_spreads_units():
    assert interleave({"A": 2, "B": 2}) == ["A", "B", "A", "B"]
    assert interleave({"A": 1, "B": 3}).count("A") == 1


# -----------------------------------------------------------------------------
# Patterns that cannot centre
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("counts, rows", [
    ({"in": 1, "out": 1}, None), ({"in": 1, "out": 5}, None), ({"in": 3, "out": 3}, None),
    ({"in": 1, "out": 1}, 1), ({"in": 2, "out": 2, "x": 2}, 1), ({"in": 1, "out": 1}, 2),
])
def test_uncentrable_counts_fail(counts, rows):
    with pytest.raises(DesignError, match=r"counts in=\d, out=\d.* cannot be centred"):
        arrange(counts, rows=rows)


def test_just_inside_the_uncentrable_case():
    assert arrange({"in": 2, "out": 10})
    assert arrange({"in": 2, "out": 2})


@pytest.mark.parametrize("counts", [{"A": 0, "B": 2}, {"A": 2.0, "B": 2}, {}])
def test_bad_counts_fail(counts):
    with pytest.raises(DesignError, match="must be whole numbers of at least 1"):
        arrange(counts)


def test_zero_dummies_fail():
    with pytest.raises(DesignError, match="dummies = 0 is below the minimum 1"):
        arrange({"A": 2, "B": 2}, dummies=0)
    assert arrange({"A": 2, "B": 2}, dummies=1)


def test_three_rows_fail():
    with pytest.raises(DesignError, match="rows = 3 is not 1 or 2"):
        arrange({"A": 2, "B": 2}, rows=3)
