from __future__ import annotations

from ..devices import DeviceCache, number_name
from ..geometry import Layout, Rect, snap, snap_out
from ..spice import Subcircuit
from .rows import device_shape
from .tile import BAND, CLEARANCE, draw_ring

CONNECTIONS = ("series", "parallel")

# xhigh_po bodies keep 0.48 um from any other poly, as Magic's own arrays of them do
SPACE = 0.48


def resarray_name(width: float, length: float, units: int, connection: str, taps: tuple[int, ...],
                  dummies: int) -> str:
    tapped = f"_t{'x'.join(str(tap) for tap in taps)}" if taps else ""
    return (f"resarray_w{number_name(width)}_l{number_name(length)}_{connection[0]}{units}{tapped}"
            f"_d{dummies}")


def check_taps(units: int, connection: str, taps: tuple[int, ...], **_) -> None:
    if not taps:
        return
    if connection != "series":
        raise ValueError("taps: a parallel array has no unit boundaries to tap")
    if list(taps) != sorted(set(taps)):
        raise ValueError(f"taps: {list(taps)} must be in rising order, each named once")
    if taps[0] < 1 or taps[-1] > units - 1:
        if units == 1:
            raise ValueError(f"taps: a string of one unit has no boundary to tap, not {list(taps)}")
        if units == 2:
            raise ValueError(f"taps: a string of 2 units has one boundary, 1, not {list(taps)}")
        raise ValueError(f"taps: a string of {units} units has boundaries 1 to {units - 1}, not {list(taps)}")


def node_names(units: int, taps: tuple[int, ...]) -> list[str]:
    """The nets of a series string from a to b, boundary k being the one after unit k."""
    inner = [f"tap{k}" if k in taps else f"mid{k}" for k in range(1, units)]
    return ["a"] + inner + ["b"]


def build_resarray(devices: DeviceCache, width: float, length: float, units: int, connection: str = "series",
                   taps: tuple[int, ...] = (), dummies: int = 1):
    """A row of xhigh_po units joined in a serpentine or side by side, dummies at both ends, in a p-tap ring."""
    check_taps(units, connection, taps)
    name = resarray_name(width, length, units, connection, taps, dummies)
    unit = devices.resistor(width, length)
    poly = device_shape(unit, "poly")
    layout = Layout(name, devices.kit.rules)
    pitch = snap_out(poly.width + SPACE, True)

    # one row with the xhigh_po mark drawn over the whole of it
    slots = dummies + units + dummies
    placed = [layout.place(unit, round(slot * pitch, 6), 0.0) for slot in range(slots)]
    mark = device_shape(unit, "urpm")
    layout.rect("urpm", Rect(mark.x0, mark.y0, snap(mark.x1 + (slots - 1) * pitch), mark.y1).snapped())
    active = placed[dummies:dummies + units]
    heads = [{side: instance.port(side).rect for side in ("top", "bottom")} for instance in active]

    joins: list[float] = []
    ports: dict[str, Rect] = {}
    if connection == "series":
        # unit k is joined to unit k + 1 at the top when k is even, so that a starts at the bottom
        for k in range(units - 1):
            side = "top" if k % 2 == 0 else "bottom"
            left, right = heads[k][side], heads[k + 1][side]
            bar = layout.rect("met1", Rect(left.x0, left.y0, right.x1, left.y1))
            joins.append(round(right.x0 - left.x1, 6))
            if k + 1 in taps:
                ports[f"tap{k + 1}"] = bar
        ports["a"] = heads[0]["bottom"]
        ports["b"] = heads[-1]["top" if units % 2 else "bottom"]
    else:
        for net, side in (("a", "top"), ("b", "bottom")):
            first, last = heads[0][side], heads[-1][side]
            ports[net] = layout.rect("met1", Rect(first.x0, first.y0, last.x1, first.y1))

    # ring, then each end's dummies tied to its side band at both heads
    # The p+ implant is drawn over the ring and all it holds. The row's own implant would stand
    # closer to the ring's than psdm.1 allows.
    ring = draw_ring(layout, "ptap", layout.bbox.grow(CLEARANCE).snapped())
    inner = ring.inner
    layout.rect("psdm", ring.outer.grow(layout.rules.implant_enclosure).snapped())
    for run, edge in ((placed[:dummies], inner.x0 - BAND / 2), (placed[dummies + units:], inner.x1 + BAND / 2)):
        for side in ("top", "bottom"):
            shapes = [instance.port(side).rect for instance in run]
            if shapes:
                span = Rect.bounding(shapes)
                x0, x1 = sorted((snap(edge), span.x1 if edge < span.x0 else span.x0))
                layout.rect("met1", Rect(x0, span.y0, x1, span.y1))

    signals = ["a", "b"] + [f"tap{tap}" for tap in taps]
    for net in signals:
        layout.label(net, "met1", ports[net])
    layout.label("vss", "met1", ring.metal[0])

    circuit = Subcircuit(name, signals + ["vss"])
    nodes = node_names(units, taps)
    for slot in range(slots):
        index = slot - dummies
        if not 0 <= index < units:
            circuit.resistor(width, "vss", "vss", "vss", length)
        elif connection == "series":
            circuit.resistor(width, nodes[index], nodes[index + 1], "vss", length)
        else:
            circuit.resistor(width, "a", "b", "vss", length)
    layout.report = {"join_um": sorted(set(joins)), "pitch_um": pitch, "units": units, "dummies": 2 * dummies}
    return layout, circuit
