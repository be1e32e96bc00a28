from __future__ import annotations

from ..devices import DeviceCache, DeviceError, number_name
from ..geometry import Rect, snap
from ..kit import check_grid
from ..spice import Subcircuit
from .tile import KINDS, new_tile


def ring_name(kind: str, width: float, height: float) -> str:
    return f"guardring_{kind}_{number_name(width)}x{number_name(height)}"


def build_guardring(devices: DeviceCache, kind: str, width: float, height: float):
    """A swept guard-ring case: the ring around one small device whose bulk is the ring's net."""
    check_grid(width, "guard ring inner width")
    check_grid(height, "guard ring inner height")
    if kind not in KINDS:
        raise DeviceError(f"unknown guard ring kind {kind!r}; use ptap or ntap")
    name = ring_name(kind, width, height)
    device_kind, net = ("nfet_01v8", "vss") if kind == "ptap" else ("pfet_01v8", "vdd")
    device = devices.mos(device_kind, 1.0, 0.15, 1, top=True, bottom=False)

    # device and its pads, centred in the inner box
    tile = new_tile(name, devices.kit.rules, device, kind)
    tile.column_pad("d", 0)
    tile.column_pad("s", 1)
    tile.gate_pad("g", 0, "top")
    content = tile.finish()
    x0, y0 = snap(content.cx - width / 2), snap(content.cy - height / 2)
    tile.close(Rect(x0, y0, round(x0 + width, 6), round(y0 + height, 6)))

    layout = tile.layout
    for port in ("d", "s", "g"):
        layout.label(port)
    layout.label(net, "met1", layout.ports["ring_bottom"].rect)
    circuit = Subcircuit(name, ["d", "g", "s", net])
    circuit.mos(device_kind, "d", "g", "s", net, 1.0, 0.15)
    return layout, circuit
