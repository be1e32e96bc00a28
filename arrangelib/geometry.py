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


def layer_polygons(cell: gdstk.Cell, layer: str) -> list[gdstk.Polygon]:
    """Every polygon of one layer in the cell and all its subcells, paths included."""
    number, datatype = LAYERS[layer]
    return cell.get_polygons(layer=number, datatype=datatype)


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

    def contains(self, other: "Rect") -> bool:
        return (self.x0 <= other.x0 and self.y0 <= other.y0
                and other.x1 <= self.x1 and other.y1 <= self.y1)

    def as_list(self) -> list[float]:
        return [self.x0, self.y0, self.x1, self.y1]


TURNS = {None: (0.0, False), "flip": (0.0, True), "rotate": (math.pi, False)}


def turned(rect: Rect, turn: str | None) -> Rect:
    """A rectangle as it lands when its cell is flipped about the x axis or turned half round."""
    if turn == "flip":
        return Rect(rect.x0, -rect.y1, rect.x1, -rect.y0)
    if turn == "rotate":
        return Rect(-rect.x1, -rect.y1, -rect.x0, -rect.y0)
    return rect


@dataclass(frozen=True)
class Port:
    """A named terminal shape: a device's contact, a pad of a built cell, or a labelled pin."""

    name: str
    layer: str
    rect: Rect

    def moved(self, dx: float, dy: float) -> "Port":
        return Port(self.name, self.layer, self.rect.moved(dx, dy))


@dataclass(frozen=True)
class Instance:
    """A device or built cell placed in a layout, with its ports where they landed."""

    cell: gdstk.Cell
    bbox: Rect
    ports: dict[str, Port]

    def port(self, name: str) -> Port:
        if name not in self.ports:
            raise ValueError(f"{self.cell.name} has no port {name}; its ports are {', '.join(sorted(self.ports))}")
        return self.ports[name]


class Layout:
    """A gdstk cell with the kit's layers, wires, via stacks, ports and placed instances."""

    def __init__(self, name: str, rules: Rules):
        self.cell = gdstk.Cell(name)
        self.rules = rules
        self.ports: dict[str, Port] = {}
        self.labelled: set[str] = set()
        self.report: dict | None = None
        self.notes: list[str] = []

    @property
    def name(self) -> str:
        return self.cell.name

    @property
    def bbox(self) -> Rect:
        (x0, y0), (x1, y1) = self.cell.bounding_box()
        return Rect(x0, y0, x1, y1)

    def rect(self, layer: str, rect: Rect) -> Rect:
        layer_number, datatype = LAYERS[layer]
        for value in rect.as_list():
            check_grid(value, f"{self.name}: {layer} edge")
        self.cell.add(gdstk.rectangle((rect.x0, rect.y0), (rect.x1, rect.y1),
                                      layer=layer_number, datatype=datatype))
        return rect

    def place(self, item, x: float = 0.0, y: float = 0.0, turn: str | None = None) -> Instance:
        """Place a device or a built layout, flipped top for bottom or turned half round when asked.

        Anything with a cell, a bbox and ports will do. Ports keep their names when the item is turned.
        """
        cell = item.cell
        check_grid(x, f"{self.name}: placement x of {cell.name}")
        check_grid(y, f"{self.name}: placement y of {cell.name}")
        if turn not in TURNS:
            raise ValueError(f"{self.name}: unknown turn {turn!r} for {cell.name}")
        rotation, reflection = TURNS[turn]
        self.cell.add(gdstk.Reference(cell, (x, y), rotation=rotation, x_reflection=reflection))
        ports = {name: Port(name, port.layer, turned(port.rect, turn).moved(x, y))
                 for name, port in item.ports.items()}
        return Instance(cell, turned(item.bbox, turn).moved(x, y), ports)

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

    def via(self, cut: str, x: float, y: float, vertical: bool = True,
            upper_vertical: bool | None = None) -> tuple[Rect, Rect]:
        """One cut with its landing pads, the wider enclosure along y when vertical.

        The upper pad follows the lower one unless upper_vertical says otherwise, as where a vertical
        stub meets a horizontal track.
        """
        lower, upper = CUTS[cut]
        size = self.rules.cut[cut]
        cut_rect = Rect.centred(x, y, size, size).snapped()
        self.rect(cut, cut_rect)
        pads = []
        upper_vertical = vertical if upper_vertical is None else upper_vertical
        for layer, (all_sides, one_axis), along_y in ((lower, self.rules.below[cut], vertical),
                                                      (upper, self.rules.above[cut], upper_vertical)):
            ex, ey = (all_sides, one_axis) if along_y else (one_axis, all_sides)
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

    def add_port(self, name: str, layer: str, rect: Rect) -> Port:
        """A port that the level above can reach, with no label drawn."""
        if name in self.ports:
            raise ValueError(f"{self.name}: port {name} is defined twice")
        self.ports[name] = Port(name, layer, rect.snapped())
        return self.ports[name]

    def label(self, name: str, layer: str | None = None, rect: Rect | None = None) -> Port:
        """Draw the text and pin of a port, defining it first when a layer and shape are given."""
        if name in self.labelled:
            raise ValueError(f"{self.name}: port {name} is labelled twice")
        if layer is not None and rect is not None:
            self.add_port(name, layer, rect)
        elif name not in self.ports:
            raise ValueError(f"{self.name}: port {name} has no shape to label")
        port = self.ports[name]
        (text_layer, text_type), (pin_layer, pin_type) = LABELS[port.layer]
        box = port.rect
        self.cell.add(gdstk.Label(name, (snap(box.cx), snap(box.cy)), layer=text_layer, texttype=text_type))
        self.cell.add(gdstk.rectangle((box.x0, box.y0), (box.x1, box.y1), layer=pin_layer, datatype=pin_type))
        self.labelled.add(name)
        return port

    def write(self, path) -> None:
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(self.cell, *self.cell.dependencies(True))
        library.write_gds(str(path))
