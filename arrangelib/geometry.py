from __future__ import annotations

import math
from dataclasses import dataclass

import gdstk

from .kit import CUTS, GRID, LABELS, LAYERS, Rules, check_grid


def snap(value: float) -> float:
    return round(round(value / GRID) * GRID, 6)


def snap_out(value: float, upward: bool) -> float:
    """Round to the grid away from the inside of a shape, so that enclosures never shrink."""
    steps = value / GRID
    nearest = round(steps)
    if abs(steps - nearest) < 1e-6:
        return round(nearest * GRID, 6)
    return round((math.ceil(steps) if upward else math.floor(steps)) * GRID, 6)


@dataclass(frozen=True)
class Rect:
    x0: float
    y0: float
    x1: float
    y1: float

    def __post_init__(self):
        if self.x1 < self.x0 or self.y1 < self.y0:
            raise ValueError(f"rectangle with negative size: {self}")

    @classmethod
    def centred(cls, x: float, y: float, width: float, height: float) -> "Rect":
        return cls(x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    @classmethod
    def bounding(cls, rects) -> "Rect":
        rects = list(rects)
        return cls(min(r.x0 for r in rects), min(r.y0 for r in rects),
                   max(r.x1 for r in rects), max(r.y1 for r in rects))

    @property
    def width(self) -> float:
        return self.x1 - self.x0

    @property
    def height(self) -> float:
        return self.y1 - self.y0

    @property
    def cx(self) -> float:
        return (self.x0 + self.x1) / 2

    @property
    def cy(self) -> float:
        return (self.y0 + self.y1) / 2

    def grow(self, dx: float, dy: float | None = None) -> "Rect":
        dy = dx if dy is None else dy
        return Rect(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)

    def moved(self, dx: float, dy: float) -> "Rect":
        return Rect(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)

    def snapped(self) -> "Rect":
        return Rect(snap_out(self.x0, False), snap_out(self.y0, False),
                    snap_out(self.x1, True), snap_out(self.y1, True))

    def overlaps(self, other: "Rect") -> bool:
        return self.x0 < other.x1 and other.x0 < self.x1 and self.y0 < other.y1 and other.y0 < self.y1

    def contains(self, other: "Rect") -> bool:
        return (self.x0 <= other.x0 and self.y0 <= other.y0
                and other.x1 <= self.x1 and other.y1 <= self.y1)

    def as_list(self) -> list[float]:
        return [self.x0, self.y0, self.x1, self.y1]


class Layout:
    """A gdstk cell with the kit's layers, wires, via stacks and port labels."""

    def __init__(self, name: str, rules: Rules):
        self.cell = gdstk.Cell(name)
        self.rules = rules
        self.ports: dict[str, tuple[str, Rect]] = {}

    @property
    def name(self) -> str:
        return self.cell.name

    def rect(self, layer: str, rect: Rect) -> Rect:
        layer_number, datatype = LAYERS[layer]
        for value in rect.as_list():
            check_grid(value, f"{self.name}: {layer} edge")
        self.cell.add(gdstk.rectangle((rect.x0, rect.y0), (rect.x1, rect.y1),
                                      layer=layer_number, datatype=datatype))
        return rect

    def place(self, cell: gdstk.Cell, x: float, y: float) -> None:
        check_grid(x, f"{self.name}: placement x of {cell.name}")
        check_grid(y, f"{self.name}: placement y of {cell.name}")
        self.cell.add(gdstk.Reference(cell, (x, y)))

    def wire(self, layer: str, points: list[tuple[float, float]], width: float | None = None) -> list[Rect]:
        """A Manhattan wire of rectangles, each segment overlapping the next by half a width."""
        width = width or self.rules.width[layer]
        half = width / 2
        rects = []
        for (xa, ya), (xb, yb) in zip(points, points[1:]):
            if xa != xb and ya != yb:
                raise ValueError(f"{self.name}: {layer} segment {(xa, ya)} to {(xb, yb)} is not Manhattan")
            box = Rect(min(xa, xb) - half, min(ya, yb) - half, max(xa, xb) + half, max(ya, yb) + half)
            rects.append(self.rect(layer, box.snapped()))
        return rects

    def via(self, cut: str, x: float, y: float, vertical: bool = True) -> tuple[Rect, Rect]:
        """One cut with its landing pads, the wider enclosure along y when vertical."""
        lower, upper = CUTS[cut]
        size = self.rules.cut[cut]
        cut_rect = Rect.centred(x, y, size, size).snapped()
        self.rect(cut, cut_rect)
        pads = []
        for layer, (all_sides, one_axis) in ((lower, self.rules.below[cut]), (upper, self.rules.above[cut])):
            ex, ey = (all_sides, one_axis) if vertical else (one_axis, all_sides)
            pad = cut_rect.grow(ex, ey)
            pad = self._widen(layer, pad)
            pads.append(self.rect(layer, pad.snapped()))
        return pads[0], pads[1]

    def stack(self, lower: str, upper: str, x: float, y: float, vertical: bool = True) -> dict[str, Rect]:
        """Cuts from one metal up to another at one point, with a pad on every layer between."""
        order = ["li1", "met1", "met2", "met3"]
        names = {("li1", "met1"): "mcon", ("met1", "met2"): "via1", ("met2", "met3"): "via2"}
        start, stop = order.index(lower), order.index(upper)
        if stop <= start:
            raise ValueError(f"{self.name}: no via stack from {lower} up to {upper}")
        pads: dict[str, list[Rect]] = {}
        for low, high in zip(order[start:stop], order[start + 1:stop + 1]):
            below, above = self.via(names[(low, high)], x, y, vertical)
            pads.setdefault(low, []).append(below)
            pads.setdefault(high, []).append(above)
        return {layer: Rect.bounding(found) for layer, found in pads.items()}

    def _widen(self, layer: str, pad: Rect) -> Rect:
        minimum = self.rules.width.get(layer, 0.0)
        if pad.width < minimum:
            pad = pad.grow((minimum - pad.width) / 2, 0)
        if pad.height < minimum:
            pad = pad.grow(0, (minimum - pad.height) / 2)
        return pad

    def label(self, port: str, layer: str, rect: Rect) -> None:
        if port in self.ports:
            raise ValueError(f"{self.name}: port {port} is labelled twice")
        (text_layer, text_type), (pin_layer, pin_type) = LABELS[layer]
        rect = rect.snapped()
        self.cell.add(gdstk.Label(port, (snap(rect.cx), snap(rect.cy)), layer=text_layer, texttype=text_type))
        self.cell.add(gdstk.rectangle((rect.x0, rect.y0), (rect.x1, rect.y1), layer=pin_layer, datatype=pin_type))
        self.ports[port] = (layer, rect)

    def bounding_box(self) -> Rect:
        (x0, y0), (x1, y1) = self.cell.bounding_box()
        return Rect(x0, y0, x1, y1)

    def write(self, path) -> None:
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(self.cell, *self.cell.dependencies(True))
        library.write_gds(str(path))
