from __future__ import annotations

from dataclasses import dataclass, field

from ..devices import Device
from ..geometry import Layout, Rect, snap, snap_out
from .guardring import BAND, CLEARANCE, Ring, draw_ring, gate_landing, terminal_pad


@dataclass
class Tile:
    """One device in its own guard ring, drawn as a cell of its own with pads for the level above."""

    layout: Layout
    device: Device
    kind: str
    pads: dict[str, Rect] = field(default_factory=dict)
    straps: list[tuple[int, str]] = field(default_factory=list)
    ring: Ring | None = None

    def column_pad(self, name: str, column: int) -> None:
        self.pads[name] = terminal_pad(self.layout, self.device.columns[column].rect)

    def column_strap(self, column: int, side: str) -> None:
        self.straps.append((column, side))

    def gate_pad(self, name: str, finger: int, side: str, upper: str = "met2", x: float | None = None) -> None:
        pad = self.device.gate(finger, side).rect
        if x is None:
            self.pads[name] = gate_landing(self.layout, pad, side, upper)
        else:
            self.pads[name] = side_landing(self.layout, pad, x, upper)

    def content(self) -> Rect:
        return Rect.bounding([self.device.bbox] + list(self.pads.values()))

    def close(self, inner: Rect) -> Ring:
        """Draw the ring around inner and tie the strapped columns to it on met1."""
        if not inner.contains(self.content().grow(CLEARANCE - 1e-9)):
            raise ValueError(f"{self.layout.name}: ring inner box {inner} is too tight for its device")
        self.ring = draw_ring(self.layout, self.kind, inner)
        for column, side in self.straps:
            rect = self.device.columns[column].rect
            edge = inner.x0 - BAND / 2 if side == "left" else inner.x1 + BAND / 2
            x0, x1 = sorted((snap(edge), snap(rect.cx)))
            self.layout.rect("met1", Rect(x0, snap(rect.cy - 0.115), x1, snap(rect.cy + 0.115)))
        return self.ring


def new_tile(name: str, rules, device: Device, kind: str) -> Tile:
    layout = Layout(name, rules)
    layout.place(device.cell, 0, 0)
    return Tile(layout, device, kind)


def side_landing(layout: Layout, pad: Rect, x: float, upper: str) -> Rect:
    """A via stack beside a gate contact, at its height, joined to it by a met1 bar."""
    y = snap(pad.cy)
    pads = layout.stack("met1", upper, snap(x), y, vertical=False)
    bar = Rect(min(pad.x0, pads["met1"].x0), pad.y0, max(pad.x1, pads["met1"].x1), pad.y1)
    layout.rect("met1", bar.snapped())
    return pads[upper]


def stack_tiles(lower: Tile, upper: Tile, gap: float = 0.3) -> tuple[float, Rect, Rect]:
    """Ring boxes of equal width for two tiles, and the y offset of the upper tile above the lower."""
    low, high = lower.content().grow(CLEARANCE), upper.content().grow(CLEARANCE)
    x0, x1 = snap_out(min(low.x0, high.x0), False), snap_out(max(low.x1, high.x1), True)
    low_inner = Rect(x0, low.y0, x1, low.y1).snapped()
    high_inner = Rect(x0, high.y0, x1, high.y1).snapped()
    # p+ implant of the lower ring against the n-well of the upper one
    rules = lower.layout.rules
    lower_extent = low_inner.grow(BAND + rules.implant_enclosure)
    upper_extent = high_inner.grow(BAND + rules.well_enclosure)
    offset = snap_out(lower_extent.y1 + gap - upper_extent.y0, True)
    return offset, low_inner, high_inner
