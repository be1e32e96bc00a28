import json
import re

import gdstk
import pytest

from arrangelib.kit import LABELS, LAYERS
from arrangelib.primitives import GENERATORS
from arrangelib.primitives.diffpair import build_diffpair
from arrangelib.primitives.mirror import build_mirror
from arrangelib.primitives.placement import diffpair_rows, mirror_row
from arrangelib.primitives.rows import FIRST, PITCH, TRACK
from arrangelib.spice import value
from conftest import METALS, VIAS, MetalNets, swept_cases



def devices_of(text):
    """Each transistor line of a subcircuit as (drain, gate, source, bulk)."""
    return [tuple(line.split()[1:5]) for line in text.splitlines() if line.startswith("XM")]


def wiring(path):
    """The top cell's own wiring as nets, each with its metal area per layer and its cuts per kind.

    Nets are traced from the top cell's own shapes and named by the labels on met2.
    """
    (top,) = gdstk.read_gds(str(path)).top_level()
    traced = MetalNets(lambda layer: [polygon for polygon in top.polygons
                                      if (polygon.layer, polygon.datatype) == LAYERS[layer]])
    find = traced.find
    text_layer = LABELS["met2"][0]
    nets = {label.text: find(traced.holding("met2", label.origin))
            for label in top.labels if (label.layer, label.texttype) == text_layer}
    measured = {}
    for name, root in nets.items():
        areas = {layer: 0.0 for layer in METALS}
        members = []
        for index, (layer, polygon) in enumerate(traced.pieces):
            if find(index) == root:
                areas[layer] += polygon.area()
                members.append(polygon)
        counts = {via: sum(1 for kind, index in traced.cuts if kind == via and find(index) == root) for via in VIAS}
        measured[name] = {"areas": areas, "cuts": counts, "shapes": members}
    return measured


def unit_diffusions(out, cell):
    """The diffusion of every placed unit with the drain net that the subcircuit gives it, in placing order."""
    (top,) = gdstk.read_gds(str(out / "gds" / f"{cell}.gds")).top_level()
    drains = [device[0] for device in devices_of((out / "spice" / f"{cell}.spice").read_text())]
    assert len(top.references) == len(drains)
    found = []
    for reference, drain in zip(top.references, drains):
        placed = gdstk.Cell("placed")
        placed.add(gdstk.Reference(reference.cell, reference.origin, reference.rotation,
                                   x_reflection=reference.x_reflection))
        (diffusion,) = placed.get_polygons(layer=LAYERS["diff"][0], datatype=LAYERS["diff"][1])
        found.append((drain, diffusion))
    return found


@pytest.mark.parametrize("params", swept_cases("mirror"), ids=lambda params: GENERATORS["mirror"].cell_name(**params))
def test_mirror_subcircuit_repeats_every_unit(swept, params):
    out, _ = swept
    cell = GENERATORS["mirror"].cell_name(**params)
    text = (out / "spice" / f"{cell}.spice").read_text()
    rail = "vss" if params["polarity"] == "nfet" else "vdd"
    branches = len(params["ratios"])
    common = "g" if params["gate"] else "d0"
    devices = devices_of(text)
    labels = mirror_row(params["ratios"], params["dummies"])
    rows = 2 if params["cascode"] else 1
    assert len(devices) == rows * len(labels)
    assert devices.count((rail,) * 4) == rows * 2 * params["dummies"]
    assert all(re.search(rf"L={value(params['l'])} W={value(params['w'])}$", line)
               for line in text.splitlines() if line.startswith("XM"))

    # mirror devices on the common gate, cascodes on vcas, each cascode over its own mirror device
    active = [device for device in devices if device != (rail,) * 4]
    mirrors = [device for device in active if device[2] == rail]
    assert all(device[1] == common and device[3] == rail for device in mirrors)
    assert len(mirrors) == sum(params["ratios"])
    if params["cascode"]:
        cascodes = [device for device in active if device[1] == "vcas"]
        assert len(cascodes) == len(mirrors)
        assert sorted(device[2] for device in cascodes) == sorted(device[0] for device in mirrors)
        assert len({device[0] for device in mirrors}) == len(mirrors)
        outputs = [device[0] for device in cascodes]
    else:
        outputs = [device[0] for device in mirrors]
    assert [outputs.count(f"d{branch}") for branch in range(branches)] == list(params["ratios"])
    ports = text.splitlines()[0].split()[2:]
    expected = [f"d{branch}" for branch in range(branches)] + ["g"] * params["gate"] + ["vcas"] * params["cascode"]
    assert ports == expected + [rail]


@pytest.mark.parametrize("params", swept_cases("diffpair"),
                         ids=lambda params: GENERATORS["diffpair"].cell_name(**params))
def test_diffpair_subcircuit_has_equal_sides(swept, params):
    out, _ = swept
    cell = GENERATORS["diffpair"].cell_name(**params)
    text = (out / "spice" / f"{cell}.spice").read_text()
    rail = "vss" if params["polarity"] == "nfet" else "vdd"
    devices = devices_of(text)
    rows = diffpair_rows(params["units"], params["pattern"], params["dummies"])
    assert len(devices) == sum(len(row) for row in rows)
    assert devices.count(("outp", "inp", "tail", rail)) == params["units"]
    assert devices.count(("outn", "inn", "tail", rail)) == params["units"]
    assert devices.count((rail,) * 4) == 2 * params["dummies"] * len(rows)
    assert text.splitlines()[0].split()[2:] == ["inp", "inn", "outp", "outn", "tail", rail]


@pytest.mark.parametrize("params", swept_cases("diffpair"),
                         ids=lambda params: GENERATORS["diffpair"].cell_name(**params))
def test_diffpair_sides_are_wired_alike(swept, params):
    out, _ = swept
    cell = GENERATORS["diffpair"].cell_name(**params)
    report = json.loads((out / "reports" / f"{cell}.json").read_text())["routes"]
    measured = wiring(out / "gds" / f"{cell}.gds")
    for first, second in (("inp", "inn"), ("outp", "outn")):
        assert report[first] == report[second], (first, second)
        assert measured[first]["cuts"] == measured[second]["cuts"]
        for layer in METALS:
            assert measured[first]["areas"][layer] == pytest.approx(measured[second]["areas"][layer], abs=1e-6), layer
        assert measured[first]["cuts"]["via1"] == params["units"]
        assert report[first]["cuts"] == sum(measured[first]["cuts"].values())

        # every track crosses the whole ring, and the met2 is nothing but tracks
        tracks = measured[first]["areas"]["met2"] / TRACK
        assert tracks == pytest.approx(round(tracks / ring_width(out, cell)) * ring_width(out, cell), abs=1e-6)


@pytest.mark.parametrize("params", swept_cases("diffpair"),
                         ids=lambda params: GENERATORS["diffpair"].cell_name(**params))
def test_no_gate_or_drain_wire_crosses_the_other_side(swept, params):
    out, _ = swept
    cell = GENERATORS["diffpair"].cell_name(**params)
    measured = wiring(out / "gds" / f"{cell}.gds")
    units = unit_diffusions(out, cell)
    rail = "vss" if params["polarity"] == "nfet" else "vdd"
    assert {"outp", "outn"} <= {drain for drain, _ in units} <= {"outp", "outn", rail}
    for own, other in (("p", "n"), ("n", "p")):
        theirs = [diffusion for drain, diffusion in units if drain == f"out{other}"]
        for net in (f"in{own}", f"out{own}"):
            assert not gdstk.boolean(measured[net]["shapes"], theirs, "and"), (cell, net)
    assert gdstk.boolean(measured["tail"]["shapes"], [diffusion for _, diffusion in units], "and")


@pytest.mark.parametrize("params", swept_cases("mirror"), ids=lambda params: GENERATORS["mirror"].cell_name(**params))
def test_no_drain_wire_crosses_another_branch(swept, params):
    out, _ = swept
    cell = GENERATORS["mirror"].cell_name(**params)
    measured = wiring(out / "gds" / f"{cell}.gds")
    labels = mirror_row(params["ratios"], params["dummies"])
    units = unit_diffusions(out, cell)
    assert len(units) == len(labels) * (2 if params["cascode"] else 1)
    branches = [labels[index % len(labels)] for index in range(len(units))]
    for branch in range(len(params["ratios"])):
        others = [diffusion for (_, diffusion), found in zip(units, branches) if found not in (branch, None)]
        if others:
            assert not gdstk.boolean(measured[f"d{branch}"]["shapes"], others, "and"), (cell, branch)


def ring_width(out, cell):
    (top,) = gdstk.read_gds(str(out / "gds" / f"{cell}.gds")).top_level()
    taps = [polygon for polygon in top.polygons if (polygon.layer, polygon.datatype) == LAYERS["tap"]]
    return max(polygon.bounding_box()[1][0] for polygon in taps) - min(polygon.bounding_box()[0][0] for polygon in taps)


def test_drain_route_length_by_hand(swept):
    # diffpair_nfet_abba_u4_w4_l0p5_d1: each drain has one track across the ring and four stubs, every
    # stub running from its column's end past the nearer track to the farther one
    out, cells = swept
    cell = "diffpair_nfet_abba_u4_w4_l0p5_d1"
    assert cell in cells
    report = json.loads((out / "reports" / f"{cell}.json").read_text())["routes"]
    by_hand = ring_width(out, cell) + 4 * (FIRST + PITCH)
    assert report["outp"]["length_um"] == pytest.approx(by_hand, abs=1e-6)
    assert report["outn"]["length_um"] == pytest.approx(by_hand, abs=1e-6)


def test_an_uneven_route_would_be_seen(device_cache):
    # the same measurement on a pair whose outn track is drawn twice tells the sides apart
    layout, _ = build_diffpair(device_cache, "nfet", 1.0, 0.15, 2, "abba", 1)
    (outn,) = [label for label in layout.cell.labels if label.text == "outn"]
    x, y = outn.origin
    layout.cell.add(gdstk.rectangle((x - 0.5, y + 0.14), (x + 0.5, y + 0.3), *LAYERS["met2"]))
    path = device_cache.folder.parent / "uneven.gds"
    layout.write(path)
    measured = wiring(path)
    assert measured["outn"]["areas"]["met2"] > measured["outp"]["areas"]["met2"] + 0.1


@pytest.mark.parametrize("build, params, message", [
    (build_diffpair, dict(polarity="nfet", w=1.0, l=0.15, units=3, pattern="abba", dummies=1), "even number"),
    (build_diffpair, dict(polarity="nfet", w=1.0, l=0.15, units=2, pattern="abab", dummies=1), "unknown diff pair"),
    (build_mirror, dict(polarity="nfet", w=1.0, l=0.15, ratios=(2, 0), cascode=False, dummies=1, gate=False),
     "at least 1 unit"),
])
def test_bad_arrays_are_refused(device_cache, build, params, message):
    with pytest.raises(ValueError, match=message):
        build(device_cache, **params)


def test_array_past_the_latch_up_reach_is_refused(device_cache):
    with pytest.raises(ValueError, match="LU.2 and LU.3"):
        build_diffpair(device_cache, "nfet", 32.0, 0.15, 16, "abba", 0)
