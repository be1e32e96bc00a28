import json
import shutil

import gdstk
import pytest

from arrangelib.devices import DeviceCache, DeviceError, read_mos
from arrangelib.kit import KitError, find_kit, find_magic
from conftest import files_under


def test_unknown_device_is_refused(tmp_path):
    cache = DeviceCache(tmp_path / "devices")
    with pytest.raises(DeviceError, match="unknown device 'nfet_99v9'"):
        cache.mos("nfet_99v9", 1.0, 0.15)
    assert files_under(tmp_path) == []


@pytest.mark.parametrize("w, l, message", [
    (0.415, 0.15, "width 0.415 um is below the kit's minimum of 0.42"),
    (1.0, 0.145, "length 0.145 um is below the kit's minimum of 0.15"),
])
def test_size_just_below_minimum_is_refused(tmp_path, w, l, message):
    cache = DeviceCache(tmp_path / "devices")
    with pytest.raises(DeviceError, match=message):
        cache.mos("nfet_01v8", w, l)
    assert files_under(tmp_path) == []


def test_minimum_size_is_drawn(tmp_path, magic_on_path):
    device = DeviceCache(tmp_path / "devices").mos("pfet_01v8", 0.42, 0.15)
    assert device.gds.is_file()
    assert device.ports["well"].layer == "nwell"
    assert device.ports["well"].rect.contains(device.ports["column0"].rect)


@pytest.mark.parametrize("w, l, message", [
    (1.003, 0.15, "width 1.003 um cannot be drawn exactly.*nearest drawable values are 1 and 1.01 um"),
    (0.555, 0.15, "width 0.555 um cannot be drawn exactly.*nearest drawable values are 0.55 and 0.56 um"),
    (1.0, 0.155, "length 0.155 um cannot be drawn exactly.*nearest drawable values are 0.15 and 0.16 um"),
    (7.035, 1.45, "width 7.035 um cannot be drawn exactly.*nearest drawable values are 7.03 and 7.04 um"),
    (1.0, 1.475, "length 1.475 um cannot be drawn exactly.*nearest drawable values are 1.47 and 1.48 um"),
])
def test_size_off_the_drawn_grid_is_refused(tmp_path, w, l, message):
    cache = DeviceCache(tmp_path / "devices")
    with pytest.raises(DeviceError, match=message):
        cache.mos("nfet_01v8", w, l)
    assert files_under(tmp_path) == []


@pytest.mark.parametrize("w, l, nf", [("1", 0.15, 1), (1.0, True, 1), (1.0, 0.15, True), (1.0, 0.15, 1.0),
                                      (float("inf"), 0.15, 1), (1.0, float("nan"), 1)])
def test_size_of_the_wrong_type_is_refused(tmp_path, w, l, nf):
    with pytest.raises(DeviceError, match="must be a|must be finite"):
        DeviceCache(tmp_path / "devices").mos("nfet_01v8", w, l, nf)
    assert files_under(tmp_path) == []


def test_missing_magic_is_refused(tmp_path, monkeypatch):
    monkeypatch.setenv("MAGIC", "magic-that-is-not-installed")
    with pytest.raises(KitError, match="Magic was not found"):
        find_magic()
    cache = DeviceCache(tmp_path / "devices")
    with pytest.raises(KitError, match="Magic was not found"):
        cache.mos("nfet_01v8", 1.0, 0.15)
    assert files_under(tmp_path) == []


def test_failing_magic_leaves_nothing(tmp_path, monkeypatch, fake_magic):
    monkeypatch.setenv("MAGIC", str(fake_magic("echo 'arrangelib: magic failed: no such layer'")))
    cache = DeviceCache(tmp_path / "devices")
    with pytest.raises(DeviceError, match="Magic could not draw"):
        cache.mos("nfet_01v8", 1.0, 0.15)
    assert files_under(tmp_path / "devices") == []


def test_crashing_magic_leaves_nothing(tmp_path, monkeypatch, fake_magic):
    monkeypatch.setenv("MAGIC", str(fake_magic("echo 'Segmentation fault' >&2; exit 139")))
    cache = DeviceCache(tmp_path / "devices")
    with pytest.raises(DeviceError, match=r"exit 139"):
        cache.mos("nfet_01v8", 1.0, 0.15)
    assert files_under(tmp_path / "devices") == []


def test_unknown_kit_is_refused(monkeypatch):
    with pytest.raises(KitError, match="'nokit' is not supported"):
        find_kit("nokit")
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(KitError, match="'nokit' is not supported"):
        DeviceCache("unused")


def test_missing_pdk_root_is_refused(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT is not set"):
        find_kit("sky130A")


def test_terminals_follow_the_drawing(tmp_path, magic_on_path):
    device = DeviceCache(tmp_path / "devices").mos("nfet_01v8", 1.0, 0.15, 2)
    cell = gdstk.read_gds(str(device.gds)).cells[0]
    assert cell.name == device.name
    polys = sorted((p for p in cell.polygons if (p.layer, p.datatype) == (66, 20)
                    and p.bounding_box()[0][1] < -0.5), key=lambda p: p.bounding_box()[0][0])
    fingers = [(p.bounding_box()[0][0] + p.bounding_box()[1][0]) / 2 for p in polys
               if p.bounding_box()[1][1] > 0.5]
    columns = [device.ports[f"column{index}"].rect.cx for index in range(3)]
    assert "column3" not in device.ports and len(fingers) == 2
    assert columns[0] < fingers[0] < columns[1] < fingers[1] < columns[2]
    assert device.ports["gate0_bottom"].rect.cy < 0 < device.ports["gate1_top"].rect.cy
    assert "gate0_top" not in device.ports and "gate1_bottom" not in device.ports
    assert "well" not in device.ports


def test_cache_serves_a_drawn_device_without_magic(tmp_path, monkeypatch, magic_on_path):
    first = DeviceCache(tmp_path / "devices").mos("nfet_01v8", 1.0, 0.15)
    monkeypatch.setenv("MAGIC", "magic-that-is-not-installed")
    again = DeviceCache(tmp_path / "devices").mos("nfet_01v8", 1.0, 0.15)
    assert again.ports == first.ports and again.bbox == first.bbox


def test_names_differ_per_parameter_set(tmp_path, magic_on_path):
    cache = DeviceCache(tmp_path / "devices")
    names = {cache.mos("nfet_01v8", 1.0, 0.15).name, cache.mos("nfet_01v8", 1.0, 0.15, 2).name,
             cache.mos("nfet_01v8", 1.0, 0.15, top=False).name, cache.mos("nfet_01v8", 2.0, 0.15).name,
             cache.mos("pfet_01v8", 1.0, 0.15).name}
    assert len(names) == 5


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    folder = tmp_path_factory.mktemp("pristine")
    device = DeviceCache(folder).mos("nfet_01v8", 1.0, 0.15)
    return folder, device.name


def damaged_copy(tmp_path, drawn, suffix, damage):
    folder, name = drawn
    cache = tmp_path / "devices"
    shutil.copytree(folder, cache)
    path = cache / f"{name}{suffix}"
    damage(path)
    return cache, name, path


def truncate(path):
    path.write_bytes(path.read_bytes()[: path.stat().st_size // 2])


def resize_diffusion(path):
    library = gdstk.read_gds(str(path))
    for polygon in library.cells[0].polygons:
        if (polygon.layer, polygon.datatype) == (65, 20):
            polygon.scale(1.0, 1.01, polygon.bounding_box()[0])
    library.write_gds(str(path))


def alter_record(path):
    record = json.loads(path.read_text())
    record["params"]["w"] = 1.01
    path.write_text(json.dumps(record))


def add_stray_shape(path):
    library = gdstk.read_gds(str(path))
    library.cells[0].add(gdstk.rectangle((5, 5), (5.5, 5.5), layer=69, datatype=20))
    library.write_gds(str(path))


def make_folder(path):
    path.unlink()
    path.mkdir()
    (path / "inside").write_text("")


@pytest.mark.parametrize("suffix, damage, named", [
    (".gds", lambda path: path.write_bytes(b""), ".gds"),
    (".gds", truncate, ".gds"),
    (".gds", resize_diffusion, ".gds"),
    (".gds", add_stray_shape, ".json"),
    (".gds", make_folder, ".gds"),
    (".gds", lambda path: path.unlink(), ".gds"),
    (".json", lambda path: path.write_text(""), ".json"),
    (".json", truncate, ".json"),
    (".json", alter_record, ".json"),
    (".json", make_folder, ".json"),
    (".json", lambda path: path.unlink(), ".json"),
], ids=["empty gds", "truncated gds", "resized gds", "stray shape in gds", "gds is a folder", "missing gds",
        "empty record", "truncated record", "altered record", "record is a folder", "missing record"])
def test_damaged_cache_entry_is_redrawn_and_named(tmp_path, drawn, capsys, magic_on_path, suffix, damage, named):
    cache, name, path = damaged_copy(tmp_path, drawn, suffix, damage)
    device = DeviceCache(cache).mos("nfet_01v8", 1.0, 0.15)
    said = capsys.readouterr().err
    assert f"replacing the cached {cache / (name + named)}, which cannot be used" in said, said
    assert device.ports == DeviceCache(drawn[0]).mos("nfet_01v8", 1.0, 0.15).ports
    DeviceCache(cache).mos("nfet_01v8", 1.0, 0.15)
    assert "replacing" not in capsys.readouterr().err
    assert sorted(path.name for path in cache.iterdir()) == [f"{name}.gds", f"{name}.json"]


def test_drawn_size_must_equal_the_request(drawn, magic_on_path):
    folder, name = drawn
    device = DeviceCache(folder).mos("nfet_01v8", 1.0, 0.15)
    for key, asked, message in (("w", 1.01, "drawn width 1 um differs from the 1.01 um asked"),
                                ("w", 0.99, "drawn width 1 um differs from the 0.99 um asked"),
                                ("l", 0.16, "drawn length 0.15 um differs from the 0.16 um asked")):
        with pytest.raises(DeviceError, match=message):
            read_mos(name, "nfet_01v8", {**device.params, key: asked}, device.gds)
