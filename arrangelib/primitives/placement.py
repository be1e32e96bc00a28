from __future__ import annotations

from fractions import Fraction

DUMMY = None
PATTERNS = ("abba", "abba_baab")


def mirror_row(ratios: tuple[int, ...], dummies: int = 0) -> list[int | None]:
    """The branch of each slot of a mirror row, the input being branch 0, with dummies (None) at both ends.

    Units go in mirror pairs about the centre. The single unit of an odd branch takes the centre slot of
    an odd row, the input's first, and any other singles share the innermost pairs. The other pairs are
    dealt out from the centre in proportion to each branch's count.
    """
    if not ratios or any(count < 1 for count in ratios):
        raise ValueError(f"ratios must be counts of at least 1 unit, not {list(ratios)}")
    if dummies < 0:
        raise ValueError(f"dummies must not be negative, not {dummies}")
    total = sum(ratios)
    slots: list[int | None] = [DUMMY] * total

    # slots by distance from the centre, the centre itself alone when the row is odd
    pairs = [(total // 2 - 1 - step, (total + 1) // 2 + step) for step in range(total // 2)]
    singles = [branch for branch, count in enumerate(ratios) if count % 2]
    if total % 2:
        slots[total // 2] = singles.pop(0)
    for left, right in zip(singles[0::2], singles[1::2]):
        inner_left, inner_right = pairs.pop(0)
        slots[inner_left], slots[inner_right] = left, right

    # pairs dealt out in proportion, ties to the lower branch
    wanted = [count // 2 for count in ratios]
    dealt = [0] * len(ratios)
    share = sum(wanted)
    for step, (left, right) in enumerate(pairs):
        open_branches = [b for b in range(len(ratios)) if dealt[b] < wanted[b]]
        branch = max(open_branches, key=lambda b: (Fraction(wanted[b] * (step + 1), share) - dealt[b], -b))
        dealt[branch] += 1
        slots[left] = slots[right] = branch
    return [DUMMY] * dummies + slots + [DUMMY] * dummies


def diffpair_rows(units: int, pattern: str, dummies: int = 0) -> list[list[int | None]]:
    """Rows of sides, 0 for the side of inp and 1 for inn, bottom row first, with dummies at both ends."""
    if units < 2 or units % 2:
        raise ValueError(f"a diff pair needs an even number of units per side, not {units}")
    if dummies < 0:
        raise ValueError(f"dummies must not be negative, not {dummies}")
    cycle = [0, 1, 1, 0]
    if pattern == "abba":
        rows = [[cycle[index % 4] for index in range(2 * units)]]
    elif pattern == "abba_baab":
        lower = [cycle[index % 4] for index in range(units)]
        rows = [lower, [1 - side for side in lower]]
    else:
        raise ValueError(f"unknown diff pair pattern {pattern!r}; use one of {', '.join(PATTERNS)}")
    return [[DUMMY] * dummies + row + [DUMMY] * dummies for row in rows]


def centroids(rows: list[list[int | None]]) -> dict[int, tuple[Fraction, Fraction]]:
    """The centroid of each label over all rows, in slot pitches and row pitches."""
    sums: dict[int, list] = {}
    for y, row in enumerate(rows):
        for x, label in enumerate(row):
            if label is not DUMMY:
                entry = sums.setdefault(label, [0, 0, 0])
                entry[0] += x
                entry[1] += y
                entry[2] += 1
    return {label: (Fraction(sx, n), Fraction(sy, n)) for label, (sx, sy, n) in sorted(sums.items())}


def capacitor_grid(rows: int, columns: int, groups: tuple[int, ...]) -> list[list[int]]:
    """The group of each active unit, bottom row first, so that each group's centroid falls on the centre.

    Units go in pairs that mirror each other through the centre, and the centre site of an odd array takes
    a unit of an odd group. Pairs are dealt out along a serpentine through the lower half in proportion to
    each group's count, which for two equal groups gives a checkerboard. When two groups are left with a
    single unit each, those two units share a pair, the last ones dealt, and their centroids miss the centre.
    """
    if rows < 1 or columns < 1:
        raise ValueError(f"a capacitor array needs at least one row and one column, not {rows} x {columns}")
    if not groups or any(count < 1 for count in groups):
        raise ValueError(f"groups must be counts of at least 1 unit, not {list(groups)}")
    total = rows * columns
    if sum(groups) != total:
        raise ValueError(f"groups of {'+'.join(str(count) for count in groups)} units do not fill "
                         f"{rows} x {columns} = {total} sites")
    grid: list[list[int | None]] = [[None] * columns for _ in range(rows)]
    order = [(row, column if row % 2 == 0 else columns - 1 - column)
             for row in range(rows) for column in range(columns)]
    lower = order[:total // 2]

    left = list(groups)
    if total % 2:
        centre = next(group for group, count in enumerate(left) if count % 2)
        grid[rows // 2][columns // 2] = centre
        left[centre] -= 1
    singles = [group for group, count in enumerate(left) if count % 2]
    wanted = [count // 2 for count in left]
    share = sum(wanted)

    # whole pairs dealt in proportion, ties to the lower group
    dealt = [0] * len(groups)
    for step, (row, column) in enumerate(lower[:share]):
        open_groups = [group for group in range(len(groups)) if dealt[group] < wanted[group]]
        group = max(open_groups, key=lambda g: (Fraction(wanted[g] * (step + 1), share) - dealt[g], -g))
        dealt[group] += 1
        grid[row][column] = grid[rows - 1 - row][columns - 1 - column] = group

    # split pairs last
    for (row, column), first, second in zip(lower[share:], singles[0::2], singles[1::2]):
        grid[row][column], grid[rows - 1 - row][columns - 1 - column] = first, second
    return grid
