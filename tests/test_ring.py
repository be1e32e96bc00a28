import gdstk
import pytest

from arrangelib.checks.ring import RingError, tap_holes, unringed_devices
from arrangelib.kit import LAYERS


def top_cell(path):
    (top,) = gdstk.read_gds(str(path)).top_level()
    return top


def without_tap(cell, box):
    """A flat copy of the cell with the tap layer cut away inside box."""
    flat = cell.copy(f"{cell.name}_cut").flatten()
    layer, datatype = LAYERS["tap"]
    taps = [polygon for polygon in flat.polygons if (polygon.layer, polygon.datatype) == (layer, datatype)]
    for polygon in taps:
        flat.remove(polygon)
    cut = gdstk.rectangle(*box)
    flat.add(*gdstk.boolean(taps, cut, "not", layer=layer, datatype=datatype))
    return flat


def test_every_swept_device_lies_in_a_closed_ring(swept):
    out, cells = swept
    for name in cells:
        cell = top_cell(out / "gds" / f"{name}.gds")
        assert tap_holes(cell), name
        assert unringed_devices(cell) == [], name


def test_ring_opened_by_one_gap_fails(swept):
    out, _ = swept
    cell = top_cell(out / "gds" / "guardring_ptap_3x3.gds")
    (x0, y0), (x1, y1) = cell.bounding_box()
    middle = (x0 + x1) / 2
    opened = without_tap(cell, ((middle - 0.1, y0 - 1), (middle + 0.1, y0 + 1.0)))
    assert tap_holes(opened) == []
    assert len(unringed_devices(opened)) == 1


def test_gap_in_one_of_two_rings_is_found(swept):
    out, _ = swept
    cell = top_cell(out / "gds" / "tgate_inverter_n1_p2_l0p15.gds")
    (x0, y0), (x1, y1) = cell.bounding_box()
    opened = without_tap(cell, ((x1 - 1.0, y1 - 3.0), (x1 + 1, y1 - 2.8)))
    missing = unringed_devices(opened)
    assert len(missing) == 1 and missing[0].y0 > (y0 + y1) / 2


def test_cell_with_no_ring_fails(swept):
    out, _ = swept
    cell = top_cell(out / "gds" / "guardring_ntap_5x4.gds")
    bare = without_tap(cell, ((-100, -100), (100, 100)))
    assert tap_holes(bare) == []
    assert len(unringed_devices(bare)) == 1


def test_cell_with_no_device_cannot_pass():
    with pytest.raises(RingError, match="no device diffusion"):
        unringed_devices(gdstk.Cell("empty"))
