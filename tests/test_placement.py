from fractions import Fraction

import pytest

from arrangelib.primitives.placement import DUMMY, PATTERNS, capacitor_grid, centroids, diffpair_rows, mirror_row

# at most one odd count, so every branch can share the input's centroid
BALANCED = [(2, 1), (1, 2), (1,), (2,), (2, 2), (4, 4), (4, 2, 2), (8, 1), (2, 3, 4), (1, 2, 2, 6), (3, 2)]
# two or more odd counts, where only the mirror pairs and the centre slot can be matched
UNBALANCED = [(1, 1), (1, 1, 3), (3, 3, 1), (2, 1, 1, 4), (3, 5)]


@pytest.mark.parametrize("ratios", BALANCED + UNBALANCED)
@pytest.mark.parametrize("dummies", [0, 1, 2])
def test_counts_are_kept_and_dummies_end_the_row(ratios, dummies):
    row = mirror_row(ratios, dummies)
    assert len(row) == sum(ratios) + 2 * dummies
    assert [row.count(branch) for branch in range(len(ratios))] == list(ratios)
    assert row[:dummies] == [DUMMY] * dummies and row[len(row) - dummies:] == [DUMMY] * dummies
    assert DUMMY not in row[dummies:len(row) - dummies]


@pytest.mark.parametrize("ratios", BALANCED)
def test_every_centroid_falls_on_the_input(ratios):
    found = centroids([mirror_row(ratios, 1)])
    centre = Fraction(sum(ratios) + 1, 2)
    assert all(x == centre for x, _ in found.values()), (ratios, found)


@pytest.mark.parametrize("ratios", UNBALANCED)
def test_odd_branches_miss_by_little_and_the_input_comes_first(ratios):
    row = mirror_row(ratios, 0)
    found = centroids([row])
    centre = Fraction(sum(ratios) - 1, 2)
    misses = {branch: abs(x - centre) for branch, (x, _) in found.items()}
    if ratios[0] % 2:
        assert min(abs(slot - centre) for slot, branch in enumerate(row) if branch == 0) <= Fraction(1, 2)
    for branch, count in enumerate(ratios):
        if count % 2 == 0:
            assert misses[branch] == 0
        assert misses[branch] <= Fraction(len(ratios), 2 * count)


def test_the_one_over_m_mirror_and_a_three_branch_row():
    assert mirror_row((2, 1), 1) == [DUMMY, 0, 1, 0, DUMMY]
    assert mirror_row((4, 4), 0) == [1, 0, 1, 0, 0, 1, 0, 1]
    assert mirror_row((1, 1, 3), 0) == [2, 1, 0, 2, 2]


def test_pairs_are_dealt_in_proportion_rather_than_nested():
    row = mirror_row((6, 6), 0)
    runs = sum(1 for left, right in zip(row, row[1:]) if left != right)
    assert runs >= 5


@pytest.mark.parametrize("ratios, minor", [((6, 2), 1), ((2, 6), 0)])
def test_a_small_branch_lies_inside_the_large_one_in_either_order(ratios, minor):
    row = mirror_row(ratios, 0)
    slots = [slot for slot, branch in enumerate(row) if branch == minor]
    assert len(slots) == 2 and 0 < slots[0] and slots[1] < len(row) - 1
    assert row[0] == row[-1] == 1 - minor


@pytest.mark.parametrize("ratios, dummies", [((), 0), ((0, 1), 0), ((2, -1), 0), ((2, 1), -1)])
def test_bad_ratios_are_refused(ratios, dummies):
    with pytest.raises(ValueError):
        mirror_row(ratios, dummies)


@pytest.mark.parametrize("pattern", PATTERNS)
@pytest.mark.parametrize("units", [2, 4, 6, 8])
@pytest.mark.parametrize("dummies", [0, 1, 2])
def test_both_sides_share_one_centroid(pattern, units, dummies):
    rows = diffpair_rows(units, pattern, dummies)
    found = centroids(rows)
    assert found[0] == found[1]
    for row in rows:
        assert row[:dummies] == [DUMMY] * dummies and row[len(row) - dummies:] == [DUMMY] * dummies
    assert sum(row.count(0) for row in rows) == sum(row.count(1) for row in rows) == units


def test_the_patterns_read_as_named():
    assert diffpair_rows(2, "abba", 0) == [[0, 1, 1, 0]]
    assert diffpair_rows(4, "abba_baab", 1) == [[DUMMY, 0, 1, 1, 0, DUMMY], [DUMMY, 1, 0, 0, 1, DUMMY]]


@pytest.mark.parametrize("units, pattern", [(3, "abba"), (0, "abba"), (4, "abab"), (5, "abba_baab")])
def test_bad_pairs_are_refused(units, pattern):
    with pytest.raises(ValueError):
        diffpair_rows(units, pattern, 1)


# at most one odd count, so every group's centroid can fall on the centre
CENTRED_GRIDS = [(2, 2, (4,)), (4, 4, (8, 8)), (3, 4, (4, 8)), (3, 3, (4, 5)), (3, 3, (1, 8)), (2, 3, (2, 4)),
                 (4, 4, (4, 12)), (3, 5, (7, 8)), (1, 4, (2, 2)), (5, 5, (12, 13))]
# two odd counts, which leave one pair split between them
SPLIT_GRIDS = [(1, 2, (1, 1)), (2, 2, (1, 3)), (2, 3, (3, 3)), (4, 4, (5, 11))]


@pytest.mark.parametrize("rows, columns, groups", CENTRED_GRIDS + SPLIT_GRIDS)
def test_every_site_is_filled_and_counts_are_kept(rows, columns, groups):
    grid = capacitor_grid(rows, columns, groups)
    assert len(grid) == rows and all(len(row) == columns for row in grid)
    cells = [group for row in grid for group in row]
    assert [cells.count(group) for group in range(len(groups))] == list(groups)


@pytest.mark.parametrize("rows, columns, groups", CENTRED_GRIDS)
def test_every_group_is_centred(rows, columns, groups):
    centre = (Fraction(columns - 1, 2), Fraction(rows - 1, 2))
    assert all(found == centre for found in centroids(capacitor_grid(rows, columns, groups)).values())


@pytest.mark.parametrize("rows, columns, groups", SPLIT_GRIDS)
def test_a_split_pair_misses_the_centre_by_at_most_one_pitch_over_the_count(rows, columns, groups):
    centre = (Fraction(columns - 1, 2), Fraction(rows - 1, 2))
    found = centroids(capacitor_grid(rows, columns, groups))
    for group, (x, y) in found.items():
        assert max(abs(x - centre[0]), abs(y - centre[1])) <= Fraction(max(rows, columns), groups[group])


def test_two_equal_groups_make_a_checkerboard():
    grid = capacitor_grid(4, 4, (8, 8))
    assert grid == [[0, 1, 0, 1], [1, 0, 1, 0], [0, 1, 0, 1], [1, 0, 1, 0]]
    assert capacitor_grid(3, 4, (4, 8)) == [[1, 0, 1, 1], [0, 1, 1, 0], [1, 1, 0, 1]]


@pytest.mark.parametrize("rows, columns, groups, message", [
    (2, 2, (1, 2), "do not fill 2 x 2 = 4 sites"),
    (2, 2, (3, 2), "do not fill"),
    (2, 2, (), "groups must be counts of at least 1 unit"),
    (2, 2, (4, 0), "groups must be counts of at least 1 unit"),
    (0, 2, (0,), "at least one row and one column"),
])
def test_groups_that_do_not_fill_the_array_are_refused(rows, columns, groups, message):
    with pytest.raises(ValueError, match=message):
        capacitor_grid(rows, columns, groups)
