from __future__ import annotations

from dataclasses import dataclass, field

from ..devices import Device, DeviceError, column_port, gate_port
from ..geometry import Instance, Layout, Rect, layer_polygons, snap, snap_out
from ..kit import check_grid

BAND = 0.41
CLEARANCE = 0.3
KINDS = {"ptap": ("psdm", None), "ntap": ("nsdm", "nwell")}


@dataclass(frozen=True)
class Ring:
    kind: str
    inner: Rect
    outer: Rect
    metal: tuple[Rect, ...]


def _centres(start: float, stop: float, size: float, space: float) -> list[float]:
    count = int((stop - start + space + 1e-9) // (size + space))
    if count < 1:
        return []
    total = count * size + (count - 1) * space
    first = snap(start + (stop - start - total) / 2 + size / 2)
    return [round(first + index * (size + space), 6) for index in range(count)]


def draw_ring(layout: Layout, kind: str, inner: Rect) -> Ring:
    """A closed tap ring around inner, contacted on li1 and met1 along all four sides."""
    if kind not in KINDS:
        raise DeviceError(f"unknown guard ring kind {kind!r}; use ptap or ntap")
    rules = layout.rules
    for edge in inner.as_list():
        check_grid(edge, f"{layout.name}: guard ring inner edge")

    # bands, bottom, top, left and right
    outer = inner.grow(BAND)
    bands = [
        Rect(outer.x0, outer.y0, outer.x1, inner.y0),
        Rect(outer.x0, inner.y1, outer.x1, outer.y1),
        Rect(outer.x0, inner.y0, inner.x0, inner.y1),
        Rect(inner.x1, inner.y0, outer.x1, inner.y1),
    ]
    implant, well = KINDS[kind]
    for band in bands:
        layout.rect("tap", band)
        layout.rect("li1", band)
        layout.rect("met1", band)
        layout.rect(implant, band.grow(rules.implant_enclosure).snapped())
    if well:
        layout.rect("nwell", outer.grow(rules.well_enclosure).snapped())

    # contacts along every side
    for cut, lower_clear in (("licon", rules.below["licon"][0]), ("mcon", rules.above["mcon"][1])):
        size, space = rules.cut[cut], rules.cut_space[cut]
        middle = BAND / 2
        for y in (outer.y0 + middle, outer.y1 - middle):
            for x in _centres(outer.x0 + lower_clear, outer.x1 - lower_clear, size, space):
                layout.rect(cut, Rect.centred(x, snap(y), size, size))
        for x in (outer.x0 + middle, outer.x1 - middle):
            for y in _centres(inner.y0 + space, inner.y1 - space, size, space):
                layout.rect(cut, Rect.centred(snap(x), y, size, size))
    return Ring(kind, inner, outer, tuple(bands))


def farthest_from_ring(inner: Rect, box: Rect) -> float:
    """How far the point of box that lies deepest inside inner is from the nearest edge of inner."""
    x = min(max(inner.cx, box.x0), box.x1)
    y = min(max(inner.cy, box.y0), box.y1)
    return min(x - inner.x0, inner.x1 - x, y - inner.y0, inner.y1 - y)


def check_reach(layout: Layout, inner: Rect) -> None:
    """Refuse a ring around inner that leaves any diffusion of the layout beyond the kit's latch-up reach."""
    # Magic grows the latch-up reach from the ring's contacts, so it is taken here from the middle of
    # the band, which refuses boxes about 0.1 um short of what Magic's own check allows
    reach, contacts = layout.rules.tap_reach, inner.grow(BAND / 2)
    for polygon in layer_polygons(layout.cell, "diff"):
        (x0, y0), (x1, y1) = polygon.bounding_box()
        distance = farthest_from_ring(contacts, Rect(x0, y0, x1, y1))
        if distance >= reach - 1e-9:
            raise DeviceError(f"{layout.name}: an inner box of {inner.width:g} x {inner.height:g} um puts "
                              f"diffusion {distance:.3f} um from the ring's contacts, and the latch-up rules "
                              f"LU.2 and LU.3 need under {reach:g} um")


def terminal_pad(layout: Layout, column: Rect) -> Rect:
    """A via from a source or drain column up to a met2 pad at its centre."""
    _, upper = layout.via("via1", snap(column.cx), snap(column.cy), vertical=True)
    return upper


def gate_landing(layout: Layout, contact: Rect, side: str, upper: str = "met2") -> Rect:
    """A via stack just beyond a gate contact, joined to it on met1."""
    # 0.1 um out from the contact's edge puts the 0.15 um via1 cut wholly beyond the contact's own metal
    reach = 0.1
    x = snap(contact.cx)
    y = snap(contact.y1 + reach) if side == "top" else snap(contact.y0 - reach)
    pads = layout.stack("met1", upper, x, y, vertical=True)
    layout.rect("met1", Rect.bounding([contact, pads["met1"]]).snapped())
    return pads[upper]


def side_landing(layout: Layout, contact: Rect, x: float, upper: str) -> Rect:
    """A via stack beside a gate contact, at its height, joined to it by a met1 bar."""
    y = snap(contact.cy)
    pads = layout.stack("met1", upper, snap(x), y, vertical=False)
    bar = Rect(min(contact.x0, pads["met1"].x0), contact.y0, max(contact.x1, pads["met1"].x1), contact.y1)
    layout.rect("met1", bar.snapped())
    return pads[upper]


@dataclass
class Tile:
    """One device in its own guard ring, drawn as a cell of its own with ports for the level above."""

    layout: Layout
    device: Instance
    kind: str
    straps: list[tuple[int, str]] = field(default_factory=list)
    used: set[str] = field(default_factory=set)
    finished: bool = False
    ring: Ring | None = None

    def column(self, index: int) -> Rect:
        return self.device.port(column_port(index)).rect

    def column_pad(self, name: str, column: int) -> None:
        self.layout.add_port(name, "met2", terminal_pad(self.layout, self.column(column)))

    def column_strap(self, column: int, side: str) -> None:
        self.straps.append((column, side))

    def gate_pad(self, name: str, finger: int, side: str, upper: str = "met2", x: float | None = None) -> None:
        if self.finished:
            raise ValueError(f"{self.layout.name}: gate pad {name} asked for after the tile was finished")
        contact_name = gate_port(finger, side)
        contact = self.device.port(contact_name).rect
        if x is None:
            pad = gate_landing(self.layout, contact, side, upper)
        else:
            pad = side_landing(self.layout, contact, x, upper)
        self.layout.add_port(name, upper, pad)
        self.used.add(contact_name)

    def finish(self) -> Rect:
        """Bring every unused gate contact up to the met1 minimum area, and return what the ring must clear."""
        if not self.finished:
            least = self.layout.rules.area["met1"]
            for name, port in self.device.ports.items():
                contact = port.rect
                if not name.startswith("gate") or name in self.used or contact.width * contact.height >= least:
                    continue
                # grown away from the diffusion, where nothing else is drawn
                height = snap_out(least / contact.width, True)
                if name.endswith("_top"):
                    grown = Rect(contact.x0, contact.y0, contact.x1, contact.y0 + height)
                else:
                    grown = Rect(contact.x0, contact.y1 - height, contact.x1, contact.y1)
                self.layout.rect("met1", grown.snapped())
            self.finished = True
        return self.layout.bbox

    def close(self, inner: Rect) -> Ring:
        """Draw the ring around inner, tie the strapped columns to it on met1, and add its ports."""
        content = self.finish()
        if not inner.contains(content.grow(CLEARANCE - 1e-9)):
            least = content.grow(CLEARANCE)
            raise DeviceError(f"{self.layout.name}: an inner box of {inner.width:g} x {inner.height:g} um cannot "
                              f"hold its device; it needs {least.width:.3f} x {least.height:.3f} um")

        check_reach(self.layout, inner)
        self.ring = draw_ring(self.layout, self.kind, inner)

        # a strap is as tall as the 0.23 um column it leaves
        for column, side in self.straps:
            rect = self.column(column)
            edge = inner.x0 - BAND / 2 if side == "left" else inner.x1 + BAND / 2
            x0, x1 = sorted((snap(edge), snap(rect.cx)))
            self.layout.rect("met1", Rect(x0, snap(rect.cy - 0.115), x1, snap(rect.cy + 0.115)))

        self.layout.add_port("ring_bottom", "met1", self.ring.metal[0])
        self.layout.add_port("ring_top", "met1", self.ring.metal[1])
        return self.ring


def new_tile(name: str, rules, device: Device, kind: str) -> Tile:
    layout = Layout(name, rules)
    return Tile(layout, layout.place(device), kind)


def stack_tiles(lower: Tile, upper: Tile, gap: float = 0.3) -> tuple[float, Rect, Rect]:
    """Ring boxes of equal width for two tiles, and the y offset of the upper tile above the lower."""
    low, high = lower.finish().grow(CLEARANCE), upper.finish().grow(CLEARANCE)
    x0, x1 = snap_out(min(low.x0, high.x0), False), snap_out(max(low.x1, high.x1), True)
    low_inner = Rect(x0, low.y0, x1, low.y1).snapped()
    high_inner = Rect(x0, high.y0, x1, high.y1).snapped()

    # p+ implant of the lower ring against the n-well of the upper one
    rules = lower.layout.rules
    lower_extent = low_inner.grow(BAND + rules.implant_enclosure)
    upper_extent = high_inner.grow(BAND + rules.well_enclosure)
    offset = snap_out(lower_extent.y1 + gap - upper_extent.y0, True)
    return offset, low_inner, high_inner
