import json
import re

import gdstk
import pytest

from arrangelib.devices import DeviceError, read_mim, read_resistor
from arrangelib.geometry import Rect
from arrangelib.kit import LABELS, LAYERS
from arrangelib.primitives import GENERATORS
from arrangelib.primitives.caparray import build_caparray, top_ports
from arrangelib.primitives.placement import capacitor_grid
from arrangelib.primitives.resarray import build_resarray, check_taps, node_names
from arrangelib.spice import value
from conftest import swept_cases


def cell_name(generator, params):
    return GENERATORS[generator].cell_name(**params)


def flat(path):
    (top,) = gdstk.read_gds(str(path)).top_level()
    return top, top.copy("flat").flatten()


def merged(cell, layer):
    """One polygon for each set of shapes that overlap or touch; the boolean alone leaves some touching edges apart."""
    number, datatype = LAYERS[layer]
    return gdstk.offset(cell.get_polygons(layer=number, datatype=datatype), 0.001, precision=1e-4, use_union=True)


def box(polygon):
    (x0, y0), (x1, y1) = polygon.bounding_box()
    return Rect(x0, y0, x1, y1)


def holding(polygons, rect):
    """The merged polygons that hold the centre of a rectangle."""
    return [index for index, polygon in enumerate(polygons) if gdstk.inside([(rect.cx, rect.cy)], polygon)[0]]


def labelled(cell, polygons, layer):
    text = LABELS[layer][0]
    found = {}
    for label in cell.labels:
        if (label.layer, label.texttype) == text:
            (index,) = [index for index, polygon in enumerate(polygons) if gdstk.inside([label.origin], polygon)[0]]
            found[label.text] = index
    return found


def placed_ports(top, device):
    """Each placed unit's ports where they landed, in placing order."""
    units = []
    for reference in top.references:
        (x, y) = reference.origin
        units.append({name: port.rect.moved(x, y) for name, port in device.ports.items()})
    return units


def subcircuit_lines(out, cell, prefix):
    return [line.split() for line in (out / "spice" / f"{cell}.spice").read_text().splitlines()
            if line.startswith(prefix)]


def swept_array(swept, device_cache, params):
    """A swept capacitor array's name, top cell, flat copy, placed units and subcircuit lines, in one order."""
    out, _ = swept
    cell = cell_name("caparray", params)
    top, flattened = flat(out / "gds" / f"{cell}.gds")
    units = placed_ports(top, device_cache.mim(params["w"], params["l"]))
    return cell, top, flattened, units, subcircuit_lines(out, cell, "XC")


@pytest.mark.parametrize("params", swept_cases("caparray"), ids=lambda params: cell_name("caparray", params))
def test_each_top_plate_reaches_its_own_port_and_each_dummy_the_bottom(swept, device_cache, params):
    cell, top, flattened, units, lines = swept_array(swept, device_cache, params)
    assert len(lines) == len(units)
    assert all(line[3:] == ["sky130_fd_pr__cap_mim_m3_1", f"W={value(params['w'])}", f"L={value(params['l'])}"]
               for line in lines)

    metal4 = merged(flattened, "met4")
    ports = labelled(top, metal4, "met4")
    tops = top_ports(len(params["groups"]) or 1)
    assert sorted(ports) == sorted(tops) and len(set(ports.values())) == len(tops)
    for unit, line in zip(units, lines):
        (plate,) = holding(metal4, unit["top"])
        (bar,) = holding(metal4, unit["bottom"])
        if line[1] == "bot":
            assert plate == bar and plate not in ports.values()
        else:
            assert plate == ports[line[1]] and bar != plate
            assert line[2] == "bot"

    # every bar on the bottom plate stands on the one met3 sheet that carries bot
    metal3 = merged(flattened, "met3")
    (sheet,) = labelled(top, metal3, "met3").values()
    assert all(holding(metal3, unit["bottom"]) == [sheet] for unit in units)


@pytest.mark.parametrize("params", swept_cases("caparray"), ids=lambda params: cell_name("caparray", params))
def test_no_wire_of_the_array_crosses_another_unit(swept, device_cache, params):
    out, _ = swept
    cell = cell_name("caparray", params)
    top, _ = flat(out / "gds" / f"{cell}.gds")
    device = device_cache.mim(params["w"], params["l"])
    capacitor = next(polygon for polygon in device.cell.polygons if (polygon.layer, polygon.datatype) == LAYERS["capm"])
    wires = [polygon for polygon in top.polygons if (polygon.layer, polygon.datatype) == LAYERS["met4"]]
    for reference, unit in zip(top.references, placed_ports(top, device)):
        over = capacitor.copy().translate(*reference.origin)
        plate = unit["top"]
        for wire in wires:
            if gdstk.boolean(wire, over, "and"):
                touching = box(wire).grow(1e-6)
                assert (touching.x1 >= plate.x0 and touching.x0 <= plate.x1
                        and touching.y1 >= plate.y0 and touching.y0 <= plate.y1), (cell, box(wire), plate)


@pytest.mark.parametrize("params", swept_cases("caparray"), ids=lambda params: cell_name("caparray", params))
def test_each_group_is_centred_and_reached_by_equal_stubs(swept, device_cache, params):
    out, _ = swept
    cell, top, _, units, lines = swept_array(swept, device_cache, params)
    groups = params["groups"] or (params["rows"] * params["columns"],)
    active = [(line[1], unit["top"]) for line, unit in zip(lines, units) if line[1] != "bot"]
    centre = (sum(plate.cx for _, plate in active) / len(active), sum(plate.cy for _, plate in active) / len(active))
    for port, count in zip(top_ports(len(groups)), groups):
        plates = [plate for net, plate in active if net == port]
        assert len(plates) == count
        if sum(group % 2 for group in groups) <= 1:
            assert sum(plate.cx for plate in plates) / count == pytest.approx(centre[0], abs=1e-6)
            assert sum(plate.cy for plate in plates) / count == pytest.approx(centre[1], abs=1e-6)

    # a stub crosses the 0.195 um from the plate's edge to the capacitor's, the bar's 0.14 um overhang and 0.4 um
    report = json.loads((out / "reports" / f"{cell}.json").read_text())
    assert report["stub_um"] == pytest.approx(0.195 + 0.14 + 0.4)
    assert report["units"] == dict(zip(top_ports(len(groups)), groups))
    assert report["dummies"] == len(units) - params["rows"] * params["columns"]


def test_a_split_pair_misses_the_centre_and_says_so(device_cache):
    layout, circuit = build_caparray(device_cache, 4.0, 4.0, 1, 2, (1, 1), False)
    assert circuit.ports == ["top1", "top2", "bot", "vss"]
    assert capacitor_grid(1, 2, (1, 1)) == [[0, 1]]
    assert layout.report["units"] == {"top1": 1, "top2": 1}

    # each unit lies half the drawn pitch from the centre
    left, right = sorted(box(polygon).cx for polygon in merged(layout.cell.copy("flat").flatten(), "capm"))
    half = round((right - left) / 2, 3)
    assert half > 2.0
    assert layout.report["centroid_miss_um"] == {"top1": [-half, 0.0], "top2": [half, 0.0]}
    assert layout.notes == [f"the groups cannot share the centre; their centroids miss it, "
                            f"top1 by ({-half:g}, 0) um and top2 by ({half:g}, 0) um"]


def test_unequal_split_groups_miss_in_either_order(device_cache):
    first, _ = build_caparray(device_cache, 4.0, 4.0, 2, 2, (1, 3), False)
    second, _ = build_caparray(device_cache, 4.0, 4.0, 2, 2, (3, 1), False)
    for layout, single, triple in ((first, "top1", "top2"), (second, "top2", "top1")):
        one, three = layout.report["centroid_miss_um"][single], layout.report["centroid_miss_um"][triple]
        assert one[0] != 0 and one[1] != 0
        assert [abs(a) for a in one] == [abs(a) for a in first.report["centroid_miss_um"]["top1"]]
        assert [1 * a + 3 * b for a, b in zip(one, three)] == pytest.approx([0.0, 0.0], abs=2e-3)
        assert len(layout.notes) == 1


def test_a_centred_array_says_nothing(device_cache):
    layout, _ = build_caparray(device_cache, 4.0, 4.0, 2, 2, (2, 2), False)
    assert layout.notes == []
    assert layout.report["centroid_miss_um"] == {"top1": [0.0, 0.0], "top2": [0.0, 0.0]}


@pytest.mark.parametrize("groups, message", [
    ((2, 1, 1), "3 groups cannot all be joined on met4 without crossing"),
    ((2, 1), "2\\+1 units do not fill 2 x 2 = 4 sites"),
])
def test_groups_that_cannot_be_drawn_are_refused(device_cache, groups, message):
    with pytest.raises(ValueError, match=message):
        build_caparray(device_cache, 4.0, 4.0, 2, 2, groups)


@pytest.mark.parametrize("params", swept_cases("resarray"), ids=lambda params: cell_name("resarray", params))
def test_units_join_in_a_serpentine_or_side_by_side(swept, device_cache, params):
    out, _ = swept
    cell = cell_name("resarray", params)
    top, flattened = flat(out / "gds" / f"{cell}.gds")
    units = placed_ports(top, device_cache.resistor(params["width"], params["length"]))
    dummies, count = params["dummies"], params["units"]
    assert len(units) == count + 2 * dummies
    metal1 = merged(flattened, "met1")
    nets = labelled(top, metal1, "met1")

    def net_of(unit, side):
        (index,) = holding(metal1, units[unit][side])
        return index

    for unit in list(range(dummies)) + list(range(dummies + count, len(units))):
        assert net_of(unit, "top") == net_of(unit, "bottom") == nets["vss"]
    active = range(dummies, dummies + count)
    if params["connection"] == "parallel":
        assert {net_of(unit, "top") for unit in active} == {nets["a"]}
        assert {net_of(unit, "bottom") for unit in active} == {nets["b"]}
        return

    # walking the string from a must pass every unit once, in order, and end on b
    at = nets["a"]
    assert net_of(dummies, "bottom") == at
    for step, unit in enumerate(active):
        entered = "bottom" if step % 2 == 0 else "top"
        assert net_of(unit, entered) == at
        at = net_of(unit, "top" if entered == "bottom" else "bottom")
        heads = [(other, side) for other in range(len(units)) for side in ("top", "bottom") if net_of(other, side) == at]
        if step < count - 1:
            assert heads == sorted([(unit, heads[0][1]), (unit + 1, heads[0][1])])
            if step + 1 in params["taps"]:
                assert nets[f"tap{step + 1}"] == at
    assert at == nets["b"] and at not in {nets["a"], nets["vss"]}

    report = json.loads((out / "reports" / f"{cell}.json").read_text())
    head = units[dummies]["top"]
    assert report["pitch_um"] == pytest.approx(params["width"] + 0.48)
    assert report["join_um"] == ([pytest.approx(report["pitch_um"] - head.width)] if count > 1 else [])


@pytest.mark.parametrize("params", swept_cases("resarray"), ids=lambda params: cell_name("resarray", params))
def test_resistor_subcircuit_follows_the_string(swept, params):
    out, _ = swept
    cell = cell_name("resarray", params)
    lines = subcircuit_lines(out, cell, "XR")
    model = f"sky130_fd_pr__res_xhigh_po_{params['width']:.2f}".replace(".", "p")
    assert all(line[4:] == [model, f"L={value(params['length'])}"] and line[3] == "vss" for line in lines)
    dummies = params["dummies"]
    ends = lines[:dummies] + lines[len(lines) - dummies:]
    assert all(line[1:3] == ["vss", "vss"] for line in ends)
    active = [line[1:3] for line in lines[dummies:len(lines) - dummies]]
    if params["connection"] == "parallel":
        assert active == [["a", "b"]] * params["units"]
    else:
        nodes = node_names(params["units"], params["taps"])
        assert active == [[low, high] for low, high in zip(nodes, nodes[1:])]


@pytest.mark.parametrize("length", [100.01, 166.53, 199.99])
def test_long_resistor_bodies_are_stated_as_drawn(device_cache, length):
    layout, circuit = build_resarray(device_cache, 0.69, length, 2, "series", (), 0)
    stated = [line.split()[-1] for line in circuit.lines]
    assert stated == [f"L={length:.2f}"] * 2
    assert device_cache.resistor(0.69, length).params["l"] == length


@pytest.mark.parametrize("taps, connection, message", [
    ((2,), "parallel", "a parallel array has no unit boundaries to tap"),
    ((3, 2), "series", "must be in rising order"),
    ((2, 2), "series", "must be in rising order"),
    ((0,), "series", "boundaries 1 to 3"),
    ((4,), "series", "boundaries 1 to 3"),
])
def test_taps_that_do_not_exist_are_refused(device_cache, taps, connection, message):
    with pytest.raises(ValueError, match=message):
        build_resarray(device_cache, 0.69, 2.0, 4, connection, taps)


@pytest.mark.parametrize("units, taps, message", [
    (1, (1,), "a string of one unit has no boundary to tap, not [1]"),
    (2, (2,), "a string of 2 units has one boundary, 1, not [2]"),
    (3, (3,), "a string of 3 units has boundaries 1 to 2, not [3]"),
])
def test_short_strings_name_their_boundaries(units, taps, message):
    with pytest.raises(ValueError, match=re.escape(message)):
        check_taps(units, "series", taps)


def test_drawn_passive_sizes_must_equal_the_request(device_cache):
    unit = device_cache.mim(4.0, 5.0)
    for key, asked in (("w", 4.01), ("w", 3.99), ("l", 5.01), ("l", 4.99)):
        with pytest.raises(DeviceError, match="drawn capacitor .* differs from the"):
            read_mim(unit.name, unit.kind, {**unit.params, key: asked}, unit.gds)
    resistor = device_cache.resistor(0.69, 2.0)
    for key, asked in (("w", 0.7), ("l", 2.01), ("l", 1.99)):
        with pytest.raises(DeviceError, match="drawn body .* differs from the"):
            read_resistor(resistor.name, resistor.kind, {**resistor.params, key: asked}, resistor.gds)
    assert set(unit.ports) == {"top", "bottom", "plate"} and set(resistor.ports) == {"top", "bottom"}


@pytest.mark.parametrize("make, message", [
    (lambda cache: cache.mim(1.99, 4.0), "width 1.99 um is outside 2 to 30 um"),
    (lambda cache: cache.mim(4.0, 30.01), "length 30.01 um is outside 2 to 30 um"),
    (lambda cache: cache.mim(4.005, 4.0), "cannot be drawn exactly"),
    (lambda cache: cache.mim("4", 4.0), "must be a number"),
    (lambda cache: cache.resistor(0.7, 4.0), "no width 0.7; the kit's widths are 0.35, 0.69, 1.41, 2.85, 5.73 um"),
    (lambda cache: cache.resistor(0.69, 0.5), "below the least of 0.51 um"),
    (lambda cache: cache.resistor(0.69, 4.005), "cannot be drawn exactly"),
])
def test_passive_units_out_of_range_are_refused(device_cache, make, message):
    with pytest.raises(DeviceError, match=re.escape(message)):
        make(device_cache)


def test_passive_sweeps_cover_the_vfc(device_cache):
    caps = swept_cases("caparray")
    resistors = swept_cases("resarray")
    assert len(caps) >= 3 and len(resistors) >= 3
    assert {params["dummies"] for params in caps} == {True, False}
    assert any(len(params["groups"]) == 2 and len(set(params["groups"])) == 2 for params in caps)

    # the integrating capacitor near 0.5 pF at 2 fF/um2, in units of 25 to 100 um2
    assert any(25 <= params["w"] * params["l"] <= 100 and len(params["groups"]) <= 1
               and 0.45 <= 2e-3 * params["w"] * params["l"] * params["rows"] * params["columns"] <= 0.55
               for params in caps)

    # R1 near 400 kOhm at 2 kOhm a square, parallel units, a tapped divider and every kit width
    assert any(params["connection"] == "series" and 380 <= 2 * params["units"] * params["length"] / params["width"] <= 420
               for params in resistors)
    assert any(params["connection"] == "parallel" for params in resistors)
    assert any(params["taps"] for params in resistors)
    assert {params["width"] for params in resistors} == {0.35, 0.69, 1.41, 2.85, 5.73}
