import gdstk
import pytest

from arrangelib.devices import DeviceCache, DeviceError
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
    assert [pin.layer for pin in device.pins["bulk"]] == ["nwell"]


def test_off_grid_width_is_refused(tmp_path):
    cache = DeviceCache(tmp_path / "devices")
    with pytest.raises(ValueError, match="not on the 0.005 um grid"):
        cache.mos("nfet_01v8", 1.003, 0.15)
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
    columns = [pin.rect.cx for pin in device.columns]
    assert len(columns) == 3 and len(fingers) == 2
    assert columns[0] < fingers[0] < columns[1] < fingers[1] < columns[2]
    assert [pin.finger for pin in device.pins["drain"]] == [0, 2]
    assert device.gate(0, "bottom").rect.cy < 0 < device.gate(1, "top").rect.cy
    with pytest.raises(DeviceError, match="no gate contact on the top"):
        device.gate(0, "top")


def test_cache_serves_a_drawn_device_without_magic(tmp_path, monkeypatch, magic_on_path):
    first = DeviceCache(tmp_path / "devices").mos("nfet_01v8", 1.0, 0.15)
    monkeypatch.setenv("MAGIC", "magic-that-is-not-installed")
    again = DeviceCache(tmp_path / "devices").mos("nfet_01v8", 1.0, 0.15)
    assert again.pins == first.pins and again.bbox == first.bbox


def test_names_differ_per_parameter_set(tmp_path, magic_on_path):
    cache = DeviceCache(tmp_path / "devices")
    names = {cache.mos("nfet_01v8", 1.0, 0.15).name, cache.mos("nfet_01v8", 1.0, 0.15, 2).name,
             cache.mos("nfet_01v8", 1.0, 0.15, top=False).name, cache.mos("nfet_01v8", 2.0, 0.15).name,
             cache.mos("pfet_01v8", 1.0, 0.15).name}
    assert len(names) == 5
