from __future__ import annotations

from dataclasses import dataclass, field

from ..devices import Device, DeviceError, column_port, layer_rects
from ..geometry import Instance, Layout, Rect, snap, snap_out, turned
from .tile import BAND, CLEARANCE, Ring, check_reach, draw_ring

TRACK = 0.28
TRACK_SPACE = 0.14
PITCH = TRACK + TRACK_SPACE
STUB = 0.23
LANDING = 0.32
LINK = 0.33

# A track's centre stands this far from the row edge that its stubs leave: half of the via1 landing
# on a stub, the 0.14 um met1 space to whatever ends at that edge, and 0.02 um to spare.
FIRST = 0.32


@dataclass
class Unit:
    """One device of a row, labelled with its branch or side, or with None for a dummy."""

    label: int | None
    row: int
    slot: int
    instance: Instance
    diffusion: Rect

    @property
    def gate(self) -> Rect:
        (name,) = [name for name in self.instance.ports if name.startswith("gate")]
        return self.instance.port(name).rect

    def column(self, index: int) -> Rect:
        return self.instance.port(column_port(index)).rect

    @property
    def gate_side(self) -> str:
        return "top" if self.gate.cy > self.diffusion.cy else "bottom"

    def edge(self, side: str) -> float:
        """The outer edge of the unit on one side: its gate contact on the gate side, else its diffusion."""
        if side == self.gate_side:
            return self.gate.y1 if side == "top" else self.gate.y0
        return self.diffusion.y1 if side == "top" else self.diffusion.y0


def rail_of(polarity: str) -> tuple[str, str]:
    """The guard ring's kind and the rail that it, the bulk and the dummies are tied to."""
    return ("ptap", "vss") if polarity == "nfet" else ("ntap", "vdd")


def device_shape(device: Device, layer: str) -> Rect:
    found = layer_rects(device.cell, layer)
    if len(found) != 1:
        raise DeviceError(f"{device.name}: expected one {layer} shape, found {len(found)}")
    return found[0]


@dataclass
class Routes:
    """What each net's wiring is made of outside the devices: drawn length of wire and count of cuts."""

    lengths: dict[str, float] = field(default_factory=dict)
    cuts: dict[str, int] = field(default_factory=dict)

    def add(self, net: str, length: float = 0.0, cuts: int = 0) -> None:
        self.lengths[net] = round(self.lengths.get(net, 0.0) + length, 6)
        self.cuts[net] = self.cuts.get(net, 0) + cuts

    def report(self) -> dict:
        return {net: {"length_um": self.lengths[net], "cuts": self.cuts[net]} for net in sorted(self.lengths)}


class Array:
    """Rows of equal units at one slot pitch inside one guard ring, wired by stubs to horizontal tracks."""

    def __init__(self, name: str, rules, device: Device, kind: str, space: float):
        self.layout = Layout(name, rules)
        self.device = device
        self.kind = kind
        self.diffusion = device_shape(device, "diff")
        self.implant_layer = "nsdm" if device.kind.startswith("nfet") else "psdm"
        self.implant = device_shape(device, self.implant_layer)
        self.pitch = snap_out(self.diffusion.width + space, True)
        self.units: list[Unit] = []
        self.routes = Routes()
        self.ring: Ring | None = None
        self.inner: Rect | None = None

    def place_row(self, labels: list[int | None], y: float, turn: str | None = None) -> list[Unit]:
        row = 1 + max((unit.row for unit in self.units), default=-1)
        units, y = [], snap(y)
        xs = [round(slot * self.pitch, 6) for slot in range(len(labels))]
        for slot, (x, label) in enumerate(zip(xs, labels)):
            instance = self.layout.place(self.device, x, y, turn)
            units.append(Unit(label, row, slot, instance, turned(self.diffusion, turn).moved(x, y)))
        self.units += units

        # one implant over the row, since the units' own implants stand closer than the implant space
        implant = turned(self.implant, turn)
        ends = [implant.moved(xs[0], y), implant.moved(xs[-1], y)]
        self.layout.rect(self.implant_layer, Rect.bounding(ends).snapped())
        return units

    def row_edge(self, units: list[Unit], side: str) -> float:
        edges = [unit.edge(side) for unit in units]
        return max(edges) if side == "top" else min(edges)

    def stub(self, net: str, x: float, start: float, track: float, end: float | None = None) -> None:
        """A met1 stub from a terminal's edge to a track, with a via1 onto it, running on to end if given."""
        far = track if end is None else end
        reach = LANDING / 2 if far > start else -LANDING / 2
        y0, y1 = sorted((start, far + reach))
        x = snap(x)
        self.layout.rect("met1", Rect(snap(x - STUB / 2), snap(y0), snap(x + STUB / 2), snap(y1)))
        self.layout.via("via1", x, snap(track), vertical=True, upper_vertical=False)
        self.routes.add(net, round(abs(far - start), 6), 1)

    def over_diffusion(self, net: str, units: list[Unit], column: int) -> float:
        """A track across a row at the middle of its diffusion, with a via1 on one column of each unit."""
        y = snap(units[0].diffusion.cy)
        for unit in units:
            rect = unit.column(column)
            self.layout.via("via1", snap(rect.cx), y, vertical=True, upper_vertical=False)
            self.routes.add(net, 0.0, 1)
        return y

    def end(self, side: str) -> float:
        """Where a link may run across the rows at one end without crossing a unit other than a dummy."""
        index = 0 if side == "left" else -1
        ends = [[unit for unit in self.units if unit.row == row][index] for row in {unit.row for unit in self.units}]
        if all(unit.label is None for unit in ends):
            return snap(ends[0].instance.bbox.cx)
        if side == "left":
            return snap_out(min(unit.diffusion.x0 for unit in ends) - LINK / 2, False)
        return snap_out(max(unit.diffusion.x1 for unit in ends) + LINK / 2, True)

    def close(self) -> Ring:
        """The ring around everything drawn so far, with the latch-up reach checked first."""
        inner = self.layout.bbox.grow(CLEARANCE).snapped()
        check_reach(self.layout, inner)
        self.inner = inner
        self.ring = draw_ring(self.layout, self.kind, inner)
        return self.ring

    def track(self, net: str, y: float) -> Rect:
        """A met2 track across the whole ring, so that the level above may reach it from either side."""
        outer = self.ring.outer
        rect = self.layout.rect("met2", Rect(outer.x0, snap(y - TRACK / 2), outer.x1, snap(y + TRACK / 2)))
        self.routes.add(net, round(rect.width, 6), 0)
        return rect

    def rail_via(self, y: float) -> None:
        """Tie a track to the ring's met1 on its left and right bands."""
        for x in (self.ring.outer.x0 + BAND / 2, self.ring.outer.x1 - BAND / 2):
            self.layout.via("via1", snap(x), snap(y), vertical=True, upper_vertical=False)

    def link(self, net: str, x: float, lower: float, upper: float) -> None:
        """A met3 link between two tracks, with a via2 onto each."""
        x = snap(x)
        for y in (lower, upper):
            self.layout.via("via2", x, snap(y), vertical=False)
        half = LINK / 2
        self.layout.rect("met3", Rect(snap(x - half), snap(lower - half), snap(x + half), snap(upper + half)))
        self.routes.add(net, round(upper - lower, 6), 2)

    def tie_dummies(self) -> None:
        """Join each run of dummies at a row end to the ring's side band by one met1 bar on the gate side.

        The bar runs from the gate contacts to just over the ends of the source and drain columns. A block
        over whole dummies would be wide metal, with its larger spacing, once the units pass 3 um.
        """
        overlap = 0.1
        for row in sorted({unit.row for unit in self.units}):
            units = [unit for unit in self.units if unit.row == row]
            for run, side in ((_run(units), "left"), (_run(units[::-1]), "right")):
                if not run:
                    continue
                columns = Rect.bounding([unit.column(index) for unit in run for index in (0, 1)])
                gates = Rect.bounding([unit.gate for unit in run])
                if run[0].gate_side == "bottom":
                    y0, y1 = gates.y0, columns.y0 + overlap
                else:
                    y0, y1 = columns.y1 - overlap, gates.y1
                if side == "left":
                    x0, x1 = self.inner.x0 - BAND / 2, columns.x1
                else:
                    x0, x1 = columns.x0, self.inner.x1 + BAND / 2
                self.layout.rect("met1", Rect(x0, y0, x1, y1).snapped())


def _run(units: list[Unit]) -> list[Unit]:
    run = []
    for unit in units:
        if unit.label is not None:
            break
        run.append(unit)
    return run
