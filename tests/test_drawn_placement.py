from dataclasses import dataclass
from statistics import fmean

import gdstk
import pytest

from arrangelib.kit import LABELS
from arrangelib.primitives import GENERATORS
from conftest import MetalNets, middle, shapes_of, swept_cases

SIDES = (("inp", "outp"), ("inn", "outn"))
STRAY = "stray"

# Drawn positions lie on the 1 nm grid, and any real miss is a fraction of a unit pitch, far above this.
NEAR = 1e-6

MIRRORS = swept_cases("mirror")
PAIRS = swept_cases("diffpair")


def cell_of(generator, params):
    return GENERATORS[generator].cell_name(**params)


def rail_net(params):
    return "vss" if params["polarity"] == "nfet" else "vdd"


@dataclass(eq=False)
class DrawnUnit:
    """A placed transistor as the layout shows it.

    Its place is the middle of its diffusion in um. Its terminals are the gate contact, then the left
    and right source and drain columns, each with the traced net it lands on and that net's label.
    """

    x: float
    y: float
    nets: tuple[int, int, int]
    reached: tuple[str | None, str | None, str | None]
    row: int = 0
    slot: int = 0
    label: int | str | None = None
    partner: "DrawnUnit | None" = None

    @property
    def dummy(self):
        return self.label is None


def drawn_rows(path):
    """The units of a cell in rows, bottom row first and each row from the left.

    Nets are traced through met1 to met3, device met1 included, merged on each layer and joined where
    a via's centre lies inside the metal above and below it. They are named by the met1 and met2 labels.
    """
    (top,) = gdstk.read_gds(str(path)).top_level()
    traced = MetalNets(lambda layer: shapes_of(top, layer))
    find, holding = traced.find, traced.holding

    names = {}
    for label in top.labels:
        for layer in ("met1", "met2"):
            if (label.layer, label.texttype) == LABELS[layer][0]:
                names.setdefault(find(holding(layer, label.origin)), set()).add(label.text)
    assert all(len(texts) == 1 for texts in names.values()), (path.name, "short", names)

    # met1 within the diffusion's height is a column, beyond it the gate contact
    units = []
    for reference in top.references:
        (diffusion,) = shapes_of(reference, "diff")
        (x0, y0), (x1, y1) = diffusion.bounding_box()
        columns, gates = [], []
        for metal in shapes_of(reference, "met1"):
            (_, bottom), (_, top_edge) = metal.bounding_box()
            inside = bottom >= y0 - 0.1 and top_edge <= y1 + 0.1
            (columns if inside else gates).append(middle(metal))
        assert len(columns) == 2 and len(gates) == 1, (path.name, reference.origin)
        nets = tuple(find(holding("met1", point)) for point in gates + sorted(columns))
        reached = tuple(next(iter(names.get(net, {None}))) for net in nets)
        units.append(DrawnUnit(round((x0 + x1) / 2, 6), round((y0 + y1) / 2, 6), nets, reached))

    levels = sorted({unit.y for unit in units})
    rows = [sorted((unit for unit in units if unit.y == y), key=lambda unit: unit.x) for y in levels]
    for index, row in enumerate(rows):
        for slot, unit in enumerate(row):
            unit.row, unit.slot = index, slot
    return rows


def read_mirror(out, params):
    """The rows of a drawn mirror, each unit labelled with the branch its output reaches, or None for a dummy.

    A mirror device has its gate on the common gate, one column on the rail and the other on an output
    track. With a cascode that column instead meets one column of the cascode, whose other column is the
    output. A cascode takes the branch of the mirror device it meets. Any other unit is a stray.
    """
    rows = drawn_rows(out / "gds" / f"{cell_of('mirror', params)}.gds")
    rail = rail_net(params)
    common = "g" if params["gate"] else "d0"
    outputs = [f"d{branch}" for branch in range(len(params["ratios"]))]
    everything = [unit for row in rows for unit in row]
    for unit in everything:
        if set(unit.reached) != {rail}:
            unit.label = STRAY

    for unit in rows[0]:
        gate, *columns = unit.reached
        if unit.dummy or gate != common or columns.count(rail) != 1:
            continue
        drain = 2 if columns[0] == rail else 1
        output = unit.reached[drain]
        if output is None and params["cascode"]:
            joined = [(other, column) for other in everything for column in (1, 2)
                      if other is not unit and other.nets[column] == unit.nets[drain]]
            if len(joined) == 1:
                unit.partner, column = joined[0]
                output = unit.partner.reached[3 - column]
        if output in outputs:
            unit.label = outputs.index(output)

    for row in rows[1:]:
        for unit in row:
            below = [other for other in rows[0] if other.partner is unit]
            if not unit.dummy and len(below) == 1:
                unit.label = below[0].label
    return rows


def read_pair(out, params):
    """The rows of a drawn diff pair, each unit labelled 0 for the side of inp and 1 for inn, or None for a dummy.

    A unit belongs to a side when its gate reaches that side's input, one column its output and the other
    the tail. Any other unit is a stray.
    """
    rows = drawn_rows(out / "gds" / f"{cell_of('diffpair', params)}.gds")
    rail = rail_net(params)
    for row in rows:
        for unit in row:
            gate, *columns = unit.reached
            if set(unit.reached) != {rail}:
                unit.label = STRAY
            for side, (own_gate, output) in enumerate(SIDES):
                if gate == own_gate and set(columns) == {output, "tail"}:
                    unit.label = side
    return rows


def pitch_of(row):
    steps = {round(right.x - left.x, 6) for left, right in zip(row, row[1:])}
    assert len(steps) == 1, steps
    return steps.pop()


def centroid(units):
    return fmean(unit.x for unit in units), fmean(unit.y for unit in units)


def readout(rows):
    return [[unit.label if unit.label != STRAY else unit.reached for unit in row] for row in rows]


READERS = {"mirror": read_mirror, "diffpair": read_pair}
ARRAYS = [pytest.param(generator, params, id=cell_of(generator, params))
          for generator, cases in (("mirror", MIRRORS), ("diffpair", PAIRS)) for params in cases]


@pytest.mark.parametrize("generator, params", ARRAYS)
def test_dummies_stand_at_both_ends_of_every_drawn_row(swept, generator, params):
    out, _ = swept
    rows = READERS[generator](out, params)
    dummies = params["dummies"]
    for row in rows:
        ends = [True] * dummies + [False] * (len(row) - 2 * dummies) + [True] * dummies
        assert [unit.dummy for unit in row] == ends, readout(rows)


@pytest.mark.parametrize("params", MIRRORS, ids=lambda params: cell_of("mirror", params))
def test_each_drawn_branch_holds_its_ratio(swept, params):
    out, _ = swept
    rows = read_mirror(out, params)
    assert len(rows) == (2 if params["cascode"] else 1)
    for row in rows:
        found = [unit.label for unit in row if not unit.dummy]
        assert STRAY not in found, readout(rows)
        assert [found.count(branch) for branch in range(len(params["ratios"]))] == list(params["ratios"])


@pytest.mark.parametrize("params", MIRRORS, ids=lambda params: cell_of("mirror", params))
def test_each_drawn_branch_shares_the_input_centroid(swept, params):
    out, _ = swept
    ratios = params["ratios"]
    row = read_mirror(out, params)[0]
    pitch = pitch_of(row)
    middle = (row[0].x + row[-1].x) / 2
    found = {branch: centroid([unit for unit in row if unit.label == branch])[0] for branch in range(len(ratios))}
    if sum(count % 2 for count in ratios) <= 1:
        assert found[0] == pytest.approx(middle, abs=NEAR)
        assert all(x == pytest.approx(found[0], abs=NEAR) for x in found.values()), found
        return

    # Two or more odd branches leave singles that cannot all take the middle. The misses allowed are
    # those of test_placement.py, in um.
    for branch, count in enumerate(ratios):
        allowed = 0.0 if count % 2 == 0 else len(ratios) * pitch / (2 * count)
        assert abs(found[branch] - middle) <= allowed + NEAR, (branch, found, middle)
    if ratios[0] % 2:
        assert min(abs(unit.x - middle) for unit in row if unit.label == 0) <= pitch / 2 + NEAR


@pytest.mark.parametrize("params", [params for params in MIRRORS if params["cascode"]],
                         ids=lambda params: cell_of("mirror", params))
def test_each_drawn_cascode_stands_over_its_own_mirror_device(swept, params):
    out, _ = swept
    lower, upper = read_mirror(out, params)
    mirrors = [unit for unit in lower if not unit.dummy]
    for unit in mirrors:
        cascode = unit.partner
        assert cascode is not None and cascode.row == 1, (unit.slot, unit.reached)
        assert cascode.x == pytest.approx(unit.x, abs=NEAR)
        assert cascode.reached[0] == "vcas"
    assert {unit.partner for unit in mirrors} == {unit for unit in upper if not unit.dummy}
    assert len({unit.partner for unit in mirrors}) == len(mirrors)


@pytest.mark.parametrize("params", PAIRS, ids=lambda params: cell_of("diffpair", params))
def test_each_drawn_side_holds_its_units(swept, params):
    out, _ = swept
    rows = read_pair(out, params)
    found = [unit.label for row in rows for unit in row if not unit.dummy]
    assert STRAY not in found, readout(rows)
    assert found.count(0) == found.count(1) == params["units"]


@pytest.mark.parametrize("params", PAIRS, ids=lambda params: cell_of("diffpair", params))
def test_drawn_rows_read_as_the_pattern_is_named(swept, params):
    # a is the side of inp and b of inn, and the pattern names the bottom row first
    out, _ = swept
    rows = read_pair(out, params)
    words = params["pattern"].split("_")
    assert len(rows) == len(words)
    length = 2 * params["units"] // len(words)
    for row, word in zip(rows, words):
        drawn = "".join({0: "a", 1: "b"}.get(unit.label, "?") for unit in row if not unit.dummy)
        assert drawn == (word * length)[:length], readout(rows)


@pytest.mark.parametrize("params", PAIRS, ids=lambda params: cell_of("diffpair", params))
def test_both_drawn_sides_share_one_centroid(swept, params):
    out, _ = swept
    units = [unit for row in read_pair(out, params) for unit in row]
    plus, minus = (centroid([unit for unit in units if unit.label == side]) for side in (0, 1))
    assert plus == pytest.approx(minus, abs=NEAR)
