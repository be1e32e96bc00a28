import math
import random
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

from arrangelib.checks import ring
from arrangelib.checks.ring import (RingError, check_cell, is_sensitive, main, sensitive_placements, tap_holes,
                                    unringed_devices)
from arrangelib.geometry import Rect
from arrangelib.kit import LABELS, LAYERS, SKY130_RULES
from arrangelib.primitives.tile import BAND

ROOT = Path(__file__).resolve().parent.parent
PTAP = "guardring_ptap_4x6"
NTAP = "guardring_ntap_5x4"
TGATE = "tgate_inverter_n1_p2_l0p15"
PFET_CELLS = ("mirror_pfet_r1_w4_l0p5_d1_gate", "diffpair_pfet_abba_u2_w1_l0p15_d1")
CORNERS = ("bottom left", "bottom right", "top left", "top right")


def top_cell(path):
    (top,) = gdstk.read_gds(str(path)).top_level()
    return top


def swept_cell(swept, name):
    out, cells = swept
    assert name in cells
    return top_cell(out / "gds" / f"{name}.gds")


def flat_copy(swept, source, name):
    """A flat copy of a swept cell under a new name; a name of a sensitive generator makes it count as sensitive."""
    return swept_cell(swept, source).copy(name).flatten()


def bounds(polygon):
    (x0, y0), (x1, y1) = polygon.bounding_box()
    return Rect(x0, y0, x1, y1)


def on_layer(cell, layer):
    number, datatype = LAYERS[layer]
    return [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == (number, datatype)]


def without(cell, layer, box):
    """A flat copy of the cell with one layer cut away inside box."""
    flat = cell.copy(f"{cell.name}_cut").flatten()
    number, datatype = LAYERS[layer]
    shapes = on_layer(flat, layer)
    flat.remove(*shapes)
    cut = gdstk.rectangle(*box)
    flat.add(*gdstk.boolean(shapes, cut, "not", layer=number, datatype=datatype))
    return flat


def ring_hole(cell):
    outer = Rect.bounding(bounds(polygon) for polygon in on_layer(cell, "tap"))
    return outer.grow(-BAND)


def corner_box(cell, corner, size):
    """A square of the given size inside one outer corner of the ring, reaching out past the ring."""
    outer = ring_hole(cell).grow(BAND)
    x0, x1 = (outer.x0 - 1, outer.x0 + size) if corner.endswith("left") else (outer.x1 - size, outer.x1 + 1)
    y0, y1 = (outer.y0 - 1, outer.y0 + size) if corner.startswith("bottom") else (outer.y1 - size, outer.y1 + 1)
    return (x0, y0), (x1, y1)


def ring_well(cell):
    """The n-well drawn with the ring, the largest on the layer."""
    return max(on_layer(cell, "nwell"), key=lambda polygon: polygon.area())


def add_well(cell, box):
    number, datatype = LAYERS["nwell"]
    cell.add(gdstk.rectangle((box.x0, box.y0), (box.x1, box.y1), layer=number, datatype=datatype))
    return cell


def diffusion_count(cell):
    return len(gdstk.boolean(on_layer(cell, "diff"), [], "or"))


def beside(hole, side):
    """Whether a shape's centre lies beside one side of the hole, the ring's corners left out."""
    def lies_beside(box):
        across = hole.x0 < box.cx < hole.x1
        along = hole.y0 < box.cy < hole.y1
        return {"bottom": across and box.cy < hole.y0, "top": across and box.cy > hole.y1,
                "left": along and box.cx < hole.x0, "right": along and box.cx > hole.x1}[side]
    return lies_beside


def drop(cell, layer, where):
    doomed = [polygon for polygon in on_layer(cell, layer) if where(bounds(polygon))]
    assert doomed
    cell.remove(*doomed)
    return cell


def supply_label(cell, name):
    (label,) = [label for label in cell.labels if label.text == name]
    return label


def write(folder, *cells):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    held = {}
    for cell in cells:
        for member in (cell, *cell.dependencies(True)):
            held.setdefault(member.name, member)
    library.add(*held.values())
    path = folder / f"{cells[0].name}.gds"
    library.write_gds(str(path))
    return path


def run(capsys, *argv):
    code = main([str(argument) for argument in argv])
    out, err = capsys.readouterr()
    return code, out.splitlines(), err.splitlines()


def single_failure(capsys, path):
    code, lines, err = run(capsys, path)
    assert code == 1 and err == []
    assert len(lines) == 2 and lines[0].startswith("ring: FAIL ")
    assert lines[1] == "ring: FAIL 1 of 1 sensitive instance"
    return lines[0]


def assert_error(capsys, *argv):
    code, lines, err = run(capsys, *argv)
    assert code == 2 and lines == []
    assert len(err) == 1 and err[0].startswith("ring: error: ")
    return err[0]


def test_every_swept_device_lies_in_a_closed_ring(swept):
    out, cells = swept
    for name in cells:
        cell = top_cell(out / "gds" / f"{name}.gds")
        assert tap_holes(cell), name
        assert unringed_devices(cell) == [], name


def test_gap_in_one_of_two_rings_is_found(swept):
    cell = swept_cell(swept, TGATE)
    (x0, y0), (x1, y1) = cell.bounding_box()
    opened = without(cell, "tap", ((x1 - 1.0, y1 - 3.0), (x1 + 1, y1 - 2.8)))
    missing = unringed_devices(opened)
    assert len(missing) == 1 and missing[0].y0 > (y0 + y1) / 2


def test_cell_with_no_device_cannot_pass():
    with pytest.raises(RingError, match="no device diffusion"):
        unringed_devices(gdstk.Cell("empty"))
    assert check_cell(gdstk.Cell("mirror_empty")).failures == [
        "no device diffusion, resistor body or MIM plate to check"]


@pytest.mark.parametrize("source, kind, supply", [(PTAP, "ptap", "vss"), (NTAP, "ntap", "vdd")])
def test_ringed_sensitive_cell_passes(swept, tmp_path, capsys, source, kind, supply):
    path = write(tmp_path, flat_copy(swept, source, "mirror_ringtest"))
    code, lines, err = run(capsys, path)
    assert (code, err) == (0, [])
    assert lines == [f"ring: pass mirror_ringtest: {kind} ring tied to {supply}, contacted on four sides, "
                     f"around 1 device diffusion", "ring: PASS 1 sensitive instance"]


def test_every_swept_sensitive_cell_passes(swept, capsys):
    out, cells = swept
    sensitive = [name for name in cells if is_sensitive(name)]
    assert sensitive, "the sweep holds no cell of a sensitive generator"
    for name in sensitive:
        code, lines, err = run(capsys, out / "gds" / f"{name}.gds")
        assert (code, err) == (0, []), lines
        assert lines[-1].startswith("ring: PASS ") and all(line.startswith("ring: pass ") for line in lines[:-1])


def test_ring_opened_by_one_gap_fails(swept, tmp_path, capsys):
    cell = flat_copy(swept, PTAP, "mirror_ringtest")
    hole = ring_hole(cell)
    opened = without(cell, "tap", ((hole.cx - 0.1, hole.y0 - 1.0), (hole.cx + 0.1, hole.y0 + 0.1)))
    opened.name = "mirror_ringtest"
    line = single_failure(capsys, write(tmp_path, opened))
    assert line.startswith("ring: FAIL mirror_ringtest: 1 of 1 device diffusion lies in no closed tap ring, the first ")


@pytest.mark.parametrize("size", [0.41, 0.415])
@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("source", [PTAP, NTAP])
def test_ring_cut_at_a_corner_fails(swept, tmp_path, capsys, source, corner, size):
    # a 0.41 um cut leaves the two bands meeting at one point, which gdstk's boolean joins
    cell = flat_copy(swept, source, "mirror_ringtest")
    opened = without(cell, "tap", corner_box(cell, corner, size))
    opened.name = "mirror_ringtest"
    line = single_failure(capsys, write(tmp_path, opened))
    assert line.startswith("ring: FAIL mirror_ringtest: 1 of 1 device diffusion lies in no closed tap ring, the first ")


@pytest.mark.parametrize("size, found", [(0.26, "pass mirror_ringtest: "),
                                         (0.265, "FAIL mirror_ringtest: 1 of 1 device diffusion lies in no closed")])
@pytest.mark.parametrize("source", [PTAP, NTAP])
def test_corner_must_keep_the_tap_width(swept, tmp_path, capsys, source, size, found):
    # a cut of 0.26 um leaves 0.15 um of tap between its inner corner and the hole's
    cell = flat_copy(swept, source, "mirror_ringtest")
    narrowed = without(cell, "tap", corner_box(cell, "bottom left", size))
    narrowed.name = "mirror_ringtest"
    code, lines, _ = run(capsys, write(tmp_path, narrowed))
    assert code == (0 if found.startswith("pass") else 1)
    assert lines[0].startswith(f"ring: {found}")


def test_ring_drawn_from_abutting_pieces_passes(swept, tmp_path, capsys):
    cell = flat_copy(swept, PTAP, "mirror_ringtest")
    outer = ring_hole(cell).grow(BAND)
    taps = on_layer(cell, "tap")
    cell.remove(*taps)
    columns = [outer.x0 + 0.25 * step for step in range(1, int(outer.width / 0.25))]
    rows = [outer.y0 + 0.25 * step for step in range(1, int(outer.height / 0.25))]
    pieces = [piece for strip in gdstk.slice(taps, columns, "x") for piece in strip]
    pieces = [piece for strip in gdstk.slice(pieces, rows, "y") for piece in strip]

    # every other piece goes into a placed subcell, drawn back at its origin, so its edges pick up rounding
    shift = (0.1, 0.3)
    holder = gdstk.Cell("ringtest_taps")
    for piece in pieces[1::2]:
        holder.add(piece.translate(-shift[0], -shift[1]))
    cell.add(*pieces[::2], gdstk.Reference(holder, shift))
    code, lines, err = run(capsys, write(tmp_path, cell))
    assert (code, err) == (0, []), lines
    assert lines[0].startswith("ring: pass mirror_ringtest: ptap ring tied to vss")


@pytest.mark.parametrize("source", PFET_CELLS)
def test_ringed_pfet_cell_passes(swept, tmp_path, capsys, source):
    cell = flat_copy(swept, source, "mirror_ringtest")
    code, lines, err = run(capsys, write(tmp_path, cell))
    assert (code, err) == (0, [])
    assert lines[0] == (f"ring: pass mirror_ringtest: ntap ring tied to vdd, contacted on four sides, "
                        f"around {diffusion_count(cell)} device diffusions")


@pytest.mark.parametrize("source", PFET_CELLS)
def test_ntap_ring_without_its_well_fails(swept, tmp_path, capsys, source):
    cell = drop(flat_copy(swept, source, "mirror_ringtest"), "nwell", lambda box: True)
    line = single_failure(capsys, write(tmp_path, cell))
    assert line == "ring: FAIL mirror_ringtest: the ntap ring sits in no n-well"


@pytest.mark.parametrize("sides", ["all", "right"])
@pytest.mark.parametrize("source", PFET_CELLS)
def test_ntap_ring_partly_outside_its_well_fails(swept, tmp_path, capsys, source, sides):
    # the well pulled in to the middle of the band
    cell = flat_copy(swept, source, "mirror_ringtest")
    well = ring_well(cell)
    drawn, middle = bounds(well), ring_hole(cell).grow(BAND / 2)
    cell.remove(well)
    add_well(cell, middle if sides == "all" else Rect(drawn.x0, drawn.y0, middle.x1, drawn.y1))
    line = single_failure(capsys, write(tmp_path, cell))
    assert line == "ring: FAIL mirror_ringtest: part of the ntap ring lies outside its n-well"


@pytest.mark.parametrize("own_well", [False, True])
@pytest.mark.parametrize("source", PFET_CELLS)
def test_pfet_outside_the_rings_well_fails(swept, tmp_path, capsys, source, own_well):
    # the well is cut 0.2 um round the leftmost pfet, short of its neighbour 0.27 um away
    cell = flat_copy(swept, source, "mirror_ringtest")
    pfet = min((bounds(polygon) for polygon in on_layer(cell, "diff")), key=lambda box: box.x0)
    cut = pfet.grow(0.2, 0.5)
    cut_out = without(cell, "nwell", ((cut.x0, cut.y0), (cut.x1, cut.y1)))
    cut_out.name = "mirror_ringtest"
    if own_well:
        add_well(cut_out, pfet.grow(0.1))
    line = single_failure(capsys, write(tmp_path, cut_out))
    assert line == (f"ring: FAIL mirror_ringtest: 1 of {diffusion_count(cell)} pfet diffusions lies outside "
                    f"the ring's n-well")


@pytest.mark.parametrize("reach", [BAND + SKY130_RULES.well_enclosure, BAND / 2])
def test_ptap_ring_in_a_well_fails(swept, tmp_path, capsys, reach):
    # a well past the ring's outer edge, or one ending in the middle of its band
    cell = flat_copy(swept, PTAP, "mirror_ringtest")
    add_well(cell, ring_hole(cell).grow(reach))
    line = single_failure(capsys, write(tmp_path, cell))
    assert line == "ring: FAIL mirror_ringtest: the ptap ring overlaps an n-well"


NFET_CELL = "mirror_nfet_r2x1_w4_l1_d1"
RAIL = {NFET_CELL: "vss", PFET_CELLS[0]: "vdd"}


def relabel(cell, old, new):
    label = supply_label(cell, old)
    cell.remove(label)
    cell.add(gdstk.Label(new, label.origin, layer=label.layer, texttype=label.texttype))
    return cell


def swap_implant(cell, old, new):
    """Draw every shape of one implant on the other instead."""
    number, datatype = LAYERS[new]
    shapes = on_layer(cell, old)
    cell.remove(*shapes)
    cell.add(*[gdstk.Polygon(shape.points, layer=number, datatype=datatype) for shape in shapes])
    return cell


@pytest.mark.parametrize("source, implant", [(NFET_CELL, "psdm"), (PFET_CELLS[0], "nsdm")])
def test_ring_with_no_implant_fails(swept, tmp_path, capsys, source, implant):
    cell = drop(flat_copy(swept, source, "mirror_ringtest"), implant, lambda box: True)
    line = single_failure(capsys, write(tmp_path, cell))
    assert line == "ring: FAIL mirror_ringtest: the ring has neither n+ nor p+ implant"


@pytest.mark.parametrize("source, other", [(NFET_CELL, "nsdm"), (PFET_CELLS[0], "psdm")])
def test_ring_under_both_implants_fails(swept, tmp_path, capsys, source, other):
    cell = flat_copy(swept, source, "mirror_ringtest")
    outer = ring_hole(cell).grow(BAND)
    number, datatype = LAYERS[other]
    cell.add(gdstk.rectangle((outer.x0, outer.y0), (outer.x1, outer.y0 + BAND), layer=number, datatype=datatype))
    line = single_failure(capsys, write(tmp_path, cell))
    assert line == "ring: FAIL mirror_ringtest: the ring has both n+ and p+ implant"


@pytest.mark.parametrize("source, kind, other", [(NFET_CELL, "ptap", "vdd"), (PFET_CELLS[0], "ntap", "vss")])
def test_ring_tied_to_the_other_supply_fails(swept, tmp_path, capsys, source, kind, other):
    cell = relabel(flat_copy(swept, source, "mirror_ringtest"), RAIL[source], other)
    line = single_failure(capsys, write(tmp_path, cell))
    assert line == f"ring: FAIL mirror_ringtest: the {kind} ring is tied to {other}, not {RAIL[source]}"


def test_pfets_in_a_ptap_ring_fail(swept, tmp_path, capsys):
    # the pfet mirror's ring made a p-tap ring on vss with no well, which leaves its pfets untied
    cell = flat_copy(swept, PFET_CELLS[0], "mirror_ringtest")
    count = diffusion_count(cell)
    cell = relabel(drop(swap_implant(cell, "nsdm", "psdm"), "nwell", lambda box: True), "vdd", "vss")
    line = single_failure(capsys, write(tmp_path, cell))
    assert line == f"ring: FAIL mirror_ringtest: {count} of {count} device diffusions are pfets inside a ptap ring"


def test_nfets_in_an_ntap_ring_fail(swept, tmp_path, capsys):
    # the nfet mirror's ring made an n-tap ring on vdd in a well over everything, which puts its nfets in the well
    cell = flat_copy(swept, NFET_CELL, "mirror_ringtest")
    count = diffusion_count(cell)
    cell = relabel(swap_implant(cell, "psdm", "nsdm"), "vss", "vdd")
    add_well(cell, ring_hole(cell).grow(BAND + SKY130_RULES.well_enclosure))
    line = single_failure(capsys, write(tmp_path, cell))
    assert line == f"ring: FAIL mirror_ringtest: {count} of {count} device diffusions are nfets inside an ntap ring"


def test_cell_with_no_ring_fails(swept, tmp_path, capsys):
    bare = drop(flat_copy(swept, NTAP, "diffpair_bare"), "tap", lambda box: True)
    line = single_failure(capsys, write(tmp_path, bare))
    assert line.startswith("ring: FAIL diffpair_bare: 1 of 1 device diffusion lies in no closed tap ring, the first ")


def test_devices_in_two_rings_fail(swept, tmp_path, capsys):
    line = single_failure(capsys, write(tmp_path, flat_copy(swept, TGATE, "mirror_tiles")))
    assert line == "ring: FAIL mirror_tiles: the device diffusions are split over 2 tap rings"


@pytest.mark.parametrize("side", ["bottom", "top", "left", "right"])
@pytest.mark.parametrize("cut", ["licon", "mcon"])
def test_side_without_contact_fails(swept, tmp_path, capsys, cut, side):
    cell = flat_copy(swept, PTAP, "mirror_ringtest")
    drop(cell, cut, beside(ring_hole(cell), side))
    line = single_failure(capsys, write(tmp_path, cell))
    assert line == f"ring: FAIL mirror_ringtest: the {side} band has no {cut}"


def test_supply_label_removed_fails(swept, tmp_path, capsys):
    cell = flat_copy(swept, PTAP, "mirror_ringtest")
    cell.remove(supply_label(cell, "vss"))
    line = single_failure(capsys, write(tmp_path, cell))
    assert line == "ring: FAIL mirror_ringtest: no vdd or vss label on met1"


def test_label_of_another_name_fails(swept, tmp_path, capsys):
    cell = flat_copy(swept, PTAP, "mirror_ringtest")
    supply_label(cell, "vss").text = "d"
    line = single_failure(capsys, write(tmp_path, cell))
    assert line == "ring: FAIL mirror_ringtest: no vdd or vss label on met1"


def test_supply_label_on_another_layer_fails(swept, tmp_path, capsys):
    cell = flat_copy(swept, PTAP, "mirror_ringtest")
    label = supply_label(cell, "vss")
    label.layer, label.texttype = LABELS["li1"][0]
    line = single_failure(capsys, write(tmp_path, cell))
    assert line == "ring: FAIL mirror_ringtest: no vdd or vss label on met1"


def test_supply_label_in_a_subcell_fails(swept, tmp_path, capsys):
    cell = flat_copy(swept, PTAP, "mirror_ringtest")
    label = supply_label(cell, "vss")
    cell.remove(label)
    holder = gdstk.Cell("ringtest_label")
    holder.add(label)
    cell.add(gdstk.Reference(holder))
    line = single_failure(capsys, write(tmp_path, cell))
    assert line == "ring: FAIL mirror_ringtest: no vdd or vss label on met1"


def test_supply_label_off_the_ring_fails(swept, tmp_path, capsys):
    cell = flat_copy(swept, PTAP, "mirror_ringtest")
    supply_label(cell, "vss").origin = supply_label(cell, "g").origin
    line = single_failure(capsys, write(tmp_path, cell))
    assert line == "ring: FAIL mirror_ringtest: no vdd or vss label on met1 that reaches the ring's mcons"


def test_ring_with_both_supplies_fails(swept, tmp_path, capsys):
    cell = flat_copy(swept, PTAP, "mirror_ringtest")
    vss = supply_label(cell, "vss")
    cell.add(gdstk.Label("vdd", (vss.origin[0] + 0.5, vss.origin[1]), layer=vss.layer, texttype=vss.texttype))
    line = single_failure(capsys, write(tmp_path, cell))
    assert line == "ring: FAIL mirror_ringtest: the ring's met1 carries both vdd and vss labels"


def test_several_failures_are_all_named(swept, tmp_path, capsys):
    cell = flat_copy(swept, PTAP, "mirror_ringtest")
    hole = ring_hole(cell)
    drop(cell, "licon", beside(hole, "left"))
    drop(cell, "mcon", beside(hole, "right"))
    cell.remove(supply_label(cell, "vss"))
    line = single_failure(capsys, write(tmp_path, cell))
    assert line == ("ring: FAIL mirror_ringtest: the left band has no licon; the right band has no mcon; "
                    "no vdd or vss label on met1")


@pytest.mark.parametrize("ringed_first", [True, False])
def test_one_unringed_instance_of_two_fails(swept, tmp_path, capsys, ringed_first):
    ringed = flat_copy(swept, PTAP, "mirror_ringed")
    bare = drop(flat_copy(swept, PTAP, "diffpair_bare"), "tap", lambda box: True)
    first, second = (ringed, bare) if ringed_first else (bare, ringed)
    top = gdstk.Cell("pair")
    top.add(gdstk.Reference(first, (0, 0)), gdstk.Reference(second, (12.5, 3)))
    code, lines, err = run(capsys, write(tmp_path, top))
    assert (code, err) == (1, [])
    expected = {ringed.name: "pass pair/mirror_ringed at {}: ptap ring tied to vss",
                bare.name: "FAIL pair/diffpair_bare at {}: 1 of 1 device diffusion lies in no closed tap ring"}
    for line, cell, origin in zip(lines, (first, second), ("(0.0, 0.0)", "(12.5, 3.0)")):
        assert line.startswith("ring: " + expected[cell.name].format(origin))
    assert lines[2] == "ring: FAIL 1 of 2 sensitive instances"


def test_instance_paths_carry_the_placed_origin(swept, tmp_path, capsys):
    mirror = flat_copy(swept, PTAP, "mirror_ringed")
    block = gdstk.Cell("bias")
    block.add(gdstk.Reference(mirror, (2.5, -2)))
    top = gdstk.Cell("vfc")
    top.add(gdstk.Reference(block, (10, 5)))
    top.add(gdstk.Reference(block, (10, 5), rotation=math.pi / 2))
    top.add(gdstk.Reference(block, (10, 5), rotation=math.pi / 2, x_reflection=True))
    top.add(gdstk.Reference(block, (0, 20), columns=2, rows=1, spacing=(30, 0)))
    code, lines, err = run(capsys, write(tmp_path, top))
    assert (code, err) == (0, [])
    places = [line.removeprefix("ring: pass ").split(": ")[0] for line in lines[:-1]]
    assert places == ["vfc/bias/mirror_ringed at (12.5, 3.0)", "vfc/bias/mirror_ringed at (12.0, 7.5)",
                      "vfc/bias/mirror_ringed at (8.0, 7.5)", "vfc/bias/mirror_ringed at (2.5, 18.0)",
                      "vfc/bias/mirror_ringed at (32.5, 18.0)"]
    assert lines[-1] == "ring: PASS 5 sensitive instances"


def test_each_distinct_cell_is_checked_once(swept, tmp_path, capsys, monkeypatch):
    checked = []
    monkeypatch.setattr(ring, "check_cell", lambda cell: checked.append(cell.name) or check_cell(cell))
    mirror = flat_copy(swept, PTAP, "mirror_ringed")
    top = gdstk.Cell("pair")
    top.add(gdstk.Reference(mirror, (0, 0)), gdstk.Reference(mirror, (10, 0)))
    code, lines, _ = run(capsys, write(tmp_path, top))
    assert code == 0 and len(lines) == 3 and checked == ["mirror_ringed"]


def test_top_cell_with_no_sensitive_instance_fails(swept, capsys):
    out, _ = swept
    code, lines, err = run(capsys, out / "gds" / f"{TGATE}.gds")
    assert (code, err) == (1, [])
    assert lines == [f"ring: FAIL {TGATE}: no sensitive instance to check", "ring: FAIL 0 sensitive instances"]


def test_missing_file_is_an_error(tmp_path, capsys):
    assert "does not exist" in assert_error(capsys, tmp_path / "absent.gds")


def test_random_bytes_are_an_error(tmp_path, capsys):
    path = tmp_path / "noise.gds"
    path.write_bytes(random.Random(7).randbytes(4000))
    assert "cannot be read as GDS" in assert_error(capsys, path)


def test_truncated_gds_is_an_error(swept, tmp_path, capsys):
    out, _ = swept
    data = (out / "gds" / f"{PTAP}.gds").read_bytes()
    path = tmp_path / "truncated.gds"
    path.write_bytes(data[:len(data) // 2])
    assert "cannot be read as GDS" in assert_error(capsys, path)


def test_missing_cell_is_an_error(swept, tmp_path, capsys):
    path = write(tmp_path, flat_copy(swept, PTAP, "mirror_ringtest"))
    assert "holds no cell mirror_absent" in assert_error(capsys, path, "mirror_absent")


def test_placement_of_an_absent_cell_is_an_error(tmp_path, capsys):
    top = gdstk.Cell("vfc")
    top.add(gdstk.Reference("mirror_absent"))
    with pytest.raises(RingError, match="vfc places cell mirror_absent, which the GDS does not hold"):
        sensitive_placements(top)
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(top)
    library.write_gds(str(tmp_path / "vfc.gds"))
    assert "Missing referenced cell mirror_absent" in assert_error(capsys, tmp_path / "vfc.gds")


def test_looping_hierarchy_is_an_error(tmp_path, capsys):
    vfc, bias, top = gdstk.Cell("vfc"), gdstk.Cell("bias"), gdstk.Cell("top")
    vfc.add(gdstk.Reference(bias))
    bias.add(gdstk.Reference(vfc))
    top.add(gdstk.Reference(vfc))
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(top, vfc, bias)
    library.write_gds(str(tmp_path / "top.gds"))
    assert "loops back on itself at top/vfc/bias/vfc" in assert_error(capsys, tmp_path / "top.gds")


def test_two_top_cells_need_a_name(swept, tmp_path, capsys):
    path = write(tmp_path, flat_copy(swept, PTAP, "mirror_ringtest"), flat_copy(swept, NTAP, "diffpair_ringtest"))
    assert "2 top cells (diffpair_ringtest, mirror_ringtest)" in assert_error(capsys, path)
    code, lines, _ = run(capsys, path, "diffpair_ringtest")
    assert code == 0 and lines[0].startswith("ring: pass diffpair_ringtest: ntap ring tied to vdd")


def test_no_arguments_is_an_error(capsys):
    assert_error(capsys)


def test_command_exit_codes(swept, tmp_path):
    ringed = write(tmp_path, flat_copy(swept, PTAP, "mirror_ringtest"))
    bare = write(tmp_path, drop(flat_copy(swept, PTAP, "diffpair_bare"), "tap", lambda box: True))
    codes = [subprocess.run([sys.executable, "-m", "arrangelib.checks.ring", str(path)], cwd=ROOT,
                            capture_output=True, text=True).returncode
             for path in (ringed, bare, tmp_path / "absent.gds")]
    assert codes == [0, 1, 2]


@pytest.mark.parametrize("source, noun, count", [("caparray_w5_l5_2x2_dummies", "MIM plates", 16),
                                                 ("resarray_w0p69_l5_s6_t2x4_d1", "resistor bodies", 8)])
def test_passive_arrays_are_checked_by_their_own_bodies(swept, tmp_path, capsys, source, noun, count):
    cell = swept_cell(swept, source)
    code, lines, _ = run(capsys, write(tmp_path, cell))
    assert code == 0 and lines[0].endswith(f"around {count} {noun}")

    # the ring opened on its left side leaves every body outside any closed ring
    hole = ring_hole(cell)
    opened = without(cell, "tap", ((hole.x0 - BAND - 1, hole.cy - 0.5), (hole.x0 + 0.1, hole.cy + 0.5)))
    line = single_failure(capsys, write(tmp_path, opened))
    assert f"{count} of {count} {noun} lie in no closed tap ring" in line


def test_one_mim_plate_outside_the_ring_is_found(swept, tmp_path, capsys):
    cell = flat_copy(swept, "caparray_w5_l5_2x2_dummies", "caparray_stray")
    (x0, y0), (x1, y1) = cell.bounding_box()
    layer, datatype = LAYERS["capm"]
    cell.add(gdstk.rectangle((x1 + 2, y0), (x1 + 4, y0 + 2), layer=layer, datatype=datatype))
    line = single_failure(capsys, write(tmp_path, cell))
    assert "1 of 17 MIM plates lies in no closed tap ring, the first from" in line


def test_mixed_bodies_are_counted_as_device_bodies(swept, tmp_path, capsys):
    cell = flat_copy(swept, "resarray_w0p35_l4_s3_d0", "resarray_mixed")
    (x0, y0), (x1, y1) = cell.bounding_box()
    layer, datatype = LAYERS["diff"]
    cell.add(gdstk.rectangle((x1 + 2, y0), (x1 + 3, y0 + 1), layer=layer, datatype=datatype))
    line = single_failure(capsys, write(tmp_path, cell))
    assert "1 of 4 device bodies lies in no closed tap ring" in line
