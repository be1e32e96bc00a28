from __future__ import annotations

import gdstk

from ..geometry import Rect
from ..kit import LAYERS


class RingError(ValueError):
    pass


def layer_polygons(cell: gdstk.Cell, layer: str) -> list[gdstk.Polygon]:
    number, datatype = LAYERS[layer]
    flat = cell.copy(f"{cell.name}_flat").flatten()
    return [polygon for polygon in flat.polygons if polygon.layer == number and polygon.datatype == datatype]


def tap_holes(cell: gdstk.Cell) -> list[gdstk.Polygon]:
    """The regions that the merged tap layer closes off from the outside."""
    taps = layer_polygons(cell, "tap")
    if not taps:
        return []
    (x0, y0), (x1, y1) = cell.bounding_box()
    frame = gdstk.rectangle((x0 - 1, y0 - 1), (x1 + 1, y1 + 1))
    merged = gdstk.boolean(taps, [], "or")
    outside = gdstk.boolean(frame, merged, "not")
    holes = []
    for region in outside:
        (rx0, ry0), (rx1, ry1) = region.bounding_box()
        if rx0 > x0 - 1 + 1e-6 and ry0 > y0 - 1 + 1e-6 and rx1 < x1 + 1 - 1e-6 and ry1 < y1 + 1 - 1e-6:
            holes.append(region)
    return holes


def enclosing_hole(cell: gdstk.Cell, box: Rect) -> gdstk.Polygon | None:
    target = gdstk.rectangle((box.x0, box.y0), (box.x1, box.y1))
    for hole in tap_holes(cell):
        if not gdstk.boolean(target, hole, "not"):
            return hole
    return None


def unringed_devices(cell: gdstk.Cell) -> list[Rect]:
    """Every device diffusion that does not lie in a hole of a closed tap ring."""
    diffusions = layer_polygons(cell, "diff")
    if not diffusions:
        raise RingError(f"{cell.name} has no device diffusion to check")
    open_boxes = []
    for polygon in gdstk.boolean(diffusions, [], "or"):
        (x0, y0), (x1, y1) = polygon.bounding_box()
        box = Rect(x0, y0, x1, y1)
        if enclosing_hole(cell, box) is None:
            open_boxes.append(box)
    return open_boxes
