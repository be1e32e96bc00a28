from __future__ import annotations

from dataclasses import dataclass

from ..devices import DeviceCache, DeviceError, number_name
from ..geometry import Layout, Rect, snap
from ..kit import check_grid
from ..spice import Subcircuit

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


def ring_name(kind: str, width: float, height: float) -> str:
    return f"guardring_{kind}_{number_name(width)}x{number_name(height)}"


def build_guardring(devices: DeviceCache, kind: str, width: float, height: float):
    """A swept guard-ring case: the ring around one small device whose bulk is the ring's net."""
    check_grid(width, "guard ring inner width")
    check_grid(height, "guard ring inner height")
    if kind not in KINDS:
        raise DeviceError(f"unknown guard ring kind {kind!r}; use ptap or ntap")
    name = ring_name(kind, width, height)
    layout = Layout(name, devices.kit.rules)
    device_kind, net = ("nfet_01v8", "vss") if kind == "ptap" else ("pfet_01v8", "vdd")
    device = devices.mos(device_kind, 1.0, 0.15, 1, top=True, bottom=False)
    layout.place(device.cell, 0, 0)
    pads = [terminal_pad(layout, device.columns[0].rect),
            terminal_pad(layout, device.columns[1].rect),
            gate_landing(layout, device.gate(0, "top").rect, "top")]
    content = Rect.bounding([device.bbox] + pads)
    x0, y0 = snap(content.cx - width / 2), snap(content.cy - height / 2)
    inner = Rect(x0, y0, round(x0 + width, 6), round(y0 + height, 6))
    if not inner.contains(content.grow(CLEARANCE - 1e-9)):
        least = content.grow(CLEARANCE)
        raise DeviceError(f"{name}: an inner box of {width} x {height} um cannot hold its device; "
                          f"it needs {least.width:.3f} x {least.height:.3f} um")
    ring = draw_ring(layout, kind, inner)
    for port, pad in zip(("d", "s", "g"), pads):
        layout.label(port, "met2", pad)
    layout.label(net, "met1", ring.metal[0])
    circuit = Subcircuit(name, ["d", "g", "s", net])
    circuit.mos(device_kind, "d", "g", "s", net, 1.0, 0.15)
    return layout, circuit


def terminal_pad(layout: Layout, column: Rect) -> Rect:
    """A via from a source or drain column up to a met2 pad at its centre."""
    _, upper = layout.via("via1", snap(column.cx), snap(column.cy), vertical=True)
    return upper


def gate_landing(layout: Layout, pad: Rect, side: str, upper: str = "met2", dx: float = 0.0) -> Rect:
    """A via stack just beyond a gate contact, joined to it on met1."""
    x = snap(pad.cx + dx)
    reach = 0.1
    y = snap(pad.y1 + reach) if side == "top" else snap(pad.y0 - reach)
    pads = layout.stack("met1", upper, x, y, vertical=True)
    layout.rect("met1", Rect.bounding([pad, pads["met1"]]).snapped())
    return pads[upper]
