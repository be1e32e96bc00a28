import inspect
import re
import tomllib

import gdstk
import pytest

from arrangelib import build
from arrangelib.build import read_cases
from arrangelib.devices import DeviceError
from arrangelib.geometry import Rect
from arrangelib.kit import SKY130_RULES
from arrangelib.primitives import GENERATORS
from arrangelib.primitives.guardring import build_guardring
from arrangelib.primitives.tgate import build_tgate
from arrangelib.primitives.tile import new_tile
from conftest import CASES, ROOT, files_under


def subcircuit_ports(path):
    match = re.search(r"^\.subckt\s+(\S+)\s+(.*)$", path.read_text(), re.MULTILINE)
    assert match, f"{path} holds no subcircuit"
    return match.group(1), match.group(2).split()


def top_labels(path):
    library = gdstk.read_gds(str(path))
    (top,) = library.top_level()
    texts = {(label.text, label.layer) for label in top.labels if label.texttype == 5}
    pins = [(polygon.layer, polygon.bounding_box()) for polygon in top.polygons if polygon.datatype == 16]
    return top, texts, pins


def test_every_case_has_three_sizes():
    counts = {}
    for generator, params in read_cases(CASES):
        key = (generator, params.get("wiring") or params.get("kind"))
        counts[key] = counts.get(key, 0) + 1
    assert all(counts.get(key, 0) >= 3 for key in [("guardring", "ptap"), ("guardring", "ntap"), ("tgate", "tgate"),
                                                   ("tgate", "inverter"), ("tgate", "nor2")]), counts
    assert any(params.get("well") for _, params in read_cases(CASES))
    assert any(0.26 <= params["l"] <= 0.40 for generator, params in read_cases(CASES)
               if generator == "tgate" and params["wiring"] == "nor2")


def test_mirror_and_diffpair_sweeps_cover_the_vfc():
    cases = read_cases(CASES)
    mirrors = [params for generator, params in cases if generator == "mirror"]
    pairs = [params for generator, params in cases if generator == "diffpair"]
    assert len(mirrors) >= 3 and len(pairs) >= 3
    for found in (mirrors, pairs):
        assert {params["polarity"] for params in found} == {"nfet", "pfet"}
    assert any(params["cascode"] for params in mirrors)
    assert any(params["gate"] for params in mirrors)
    assert any(len(set(params["ratios"])) > 1 for params in mirrors)
    assert {params["pattern"] for params in pairs} == {"abba", "abba_baab"}

    # the 1/M mirror, a comparator pair near 16/0.5 a side and an A1 pair near 40/1 a side
    assert any(params["polarity"] == "nfet" and params["ratios"] == (2, 1) for params in mirrors)
    sides = {(params["polarity"], params["units"] * params["w"], params["l"]) for params in pairs}
    assert ("nfet", 16.0, 0.5) in sides and ("nfet", 40.0, 1.0) in sides


def test_subcircuit_ports_equal_layout_labels(swept):
    out, cells = swept
    for cell in cells:
        name, ports = subcircuit_ports(out / "spice" / f"{cell}.spice")
        top, texts, pins = top_labels(out / "gds" / f"{cell}.gds")
        assert name == cell == top.name
        assert sorted(text for text, _ in texts) == sorted(ports), cell
        for text, layer in texts:
            label = next(label for label in top.labels if label.text == text)
            x, y = label.origin
            assert any(pin_layer == layer and box[0][0] <= x <= box[1][0] and box[0][1] <= y <= box[1][1]
                       for pin_layer, box in pins), f"{cell}: label {text} sits on no pin shape"


def test_signoff_lists_every_swept_cell(swept):
    _, cells = swept
    config = tomllib.loads((ROOT / "signoff" / "vfc.toml").read_text())
    assert sorted(config["library"]["cells"]) == sorted(cells)


def test_no_subcircuit_of_ours_carries_m(swept):
    out, cells = swept
    for cell in cells:
        for line in (out / "spice" / f"{cell}.spice").read_text().splitlines():
            assert not re.search(r"\bm\s*=", line, re.IGNORECASE), line


def test_guard_ring_just_too_small_is_refused(tmp_path, device_cache):
    with pytest.raises(DeviceError, match=r"it needs (\S+) x (\S+) um") as refused:
        build_guardring(device_cache, "ptap", 1.0, 1.0)
    width, height = (float(value) for value in re.search(r"needs (\S+) x (\S+) um", str(refused.value)).groups())
    build_guardring(device_cache, "ptap", width, height)
    with pytest.raises(DeviceError, match="cannot hold its device"):
        build_guardring(device_cache, "ptap", round(width - 0.005, 3), height)
    with pytest.raises(DeviceError, match="cannot hold its device"):
        build_guardring(device_cache, "ptap", width, round(height - 0.005, 3))


@pytest.mark.parametrize("kind", ["ptap", "ntap"])
def test_ring_too_wide_for_latch_up_is_refused(device_cache, kind):
    for width, height in ((29.58, 29.58), (29.58, 40.0), (40.0, 29.58)):
        build_guardring(device_cache, kind, width, height)
    for width, height in ((29.6, 29.6), (29.6, 40.0), (40.0, 29.6)):
        with pytest.raises(DeviceError, match="15.005 um from the ring's contacts.*LU.2 and LU.3 need under 15 um"):
            build_guardring(device_cache, kind, width, height)


def test_off_grid_ring_is_refused(device_cache):
    with pytest.raises(ValueError, match="not on the 0.005 um grid"):
        build_guardring(device_cache, "ptap", 3.003, 3.0)


def test_unknown_ring_kind_and_wiring_are_refused(device_cache):
    with pytest.raises(DeviceError, match="unknown guard ring kind 'nwell'"):
        build_guardring(device_cache, "nwell", 3.0, 3.0)
    with pytest.raises(DeviceError, match="unknown tgate wiring 'nand2'"):
        build_tgate(device_cache, "nand2", 1.0, 2.0, 0.15)
    with pytest.raises(DeviceError, match="for the tgate wiring only, not for inverter"):
        build_tgate(device_cache, "inverter", 1.0, 2.0, 0.15, well=True)


def test_well_port_replaces_vdd(device_cache):
    _, circuit = build_tgate(device_cache, "tgate", 1.0, 2.0, 0.15, well=True)
    assert circuit.ports == ["a", "b", "en", "en_b", "well", "vss"]
    assert "sky130_fd_pr__pfet_01v8" in next(line for line in circuit.lines if line.startswith("XMP"))
    assert all(line.split()[4] == "well" for line in circuit.lines if line.startswith("XMP"))


def test_nor2_pull_up_is_a_series_stack(device_cache):
    _, circuit = build_tgate(device_cache, "nor2", 1.0, 2.0, 0.15)
    pull_up = [line.split()[1:5] for line in circuit.lines if line.startswith("XMP")]
    assert pull_up == [["mid", "a", "vdd", "vdd"], ["y", "b", "mid", "vdd"]]




def test_wrong_kit_writes_nothing(tmp_path, capsys):
    assert build.main([str(CASES), "--out", str(tmp_path / "build"), "--kit", "nokit"]) == 1
    assert "'nokit' is not supported" in capsys.readouterr().err
    assert files_under(tmp_path / "build") == []


def test_failed_generator_leaves_no_cell(tmp_path, capsys):
    path = tmp_path / "cases.toml"
    path.write_text("[[guardring]]\nkind = 'ptap'\nwidth = 1.0\nheight = 1.0\n")
    assert build.main([str(path), "--out", str(tmp_path / "build")]) == 1
    assert "cannot hold its device" in capsys.readouterr().err
    assert not (tmp_path / "build" / "gds").exists() or files_under(tmp_path / "build" / "gds") == []


def test_registry_declares_every_parameter_of_every_generator():
    for name, generator in GENERATORS.items():
        accepted = list(inspect.signature(generator.build).parameters)[1:]
        assert accepted == list(generator.params), name
        assert list(inspect.signature(generator.cell_name).parameters) == accepted, name
        assert all(hasattr(kind, "check") for kind in generator.params.values()), name
    assert {name: generator.sensitive for name, generator in GENERATORS.items()} == {
        "guardring": False, "tgate": False, "mirror": True, "diffpair": True, "caparray": True, "resarray": True}


@pytest.mark.parametrize("l, grown", [(0.15, 0), (0.26, 2), (0.3, 2), (0.4, 2), (0.42, 0)])
def test_unused_gate_contacts_reach_the_met1_area(device_cache, l, grown):
    device = device_cache.mos("nfet_01v8", 1.0, l, 2)
    tile = new_tile("area_case", SKY130_RULES, device, "ptap")
    tile.gate_pad("a", 0, "bottom", upper="met3", x=-2.0)
    tile.gate_pad("b", 1, "top", upper="met3", x=2.0)
    before = len(tile.layout.cell.polygons)
    tile.finish()
    added = tile.layout.cell.polygons[before:]
    assert len(added) == grown
    least = SKY130_RULES.area["met1"]
    for name in ("gate0_top", "gate1_bottom"):
        if name not in device.ports:
            continue
        contact = device.ports[name].rect
        covers = [polygon for polygon in added if polygon.area() >= least - 1e-9
                  and Rect(*polygon.bounding_box()[0], *polygon.bounding_box()[1]).contains(contact)]
        assert covers or contact.width * contact.height >= least, (l, name)
    with pytest.raises(ValueError, match="after the tile was finished"):
        tile.gate_pad("c", 0, "top")
