from __future__ import annotations

from ..devices import DeviceCache, DeviceError, number_name
from ..geometry import Instance, Layout, Rect, snap
from ..spice import Subcircuit
from .tile import Tile, new_tile, stack_tiles

WIRINGS = ("tgate", "inverter", "nor2")


def tgate_name(wiring: str, wn: float, wp: float, l: float, well: bool) -> str:
    suffix = "_well" if well else ""
    return f"tgate_{wiring}_n{number_name(wn)}_p{number_name(wp)}_l{number_name(l)}{suffix}"


def check_wiring(wiring: str, well: bool) -> None:
    if wiring not in WIRINGS:
        raise DeviceError(f"unknown tgate wiring {wiring!r}; use one of {', '.join(WIRINGS)}")
    if well and wiring != "tgate":
        raise DeviceError(f"well = true, a separate n-well port, is offered for the tgate wiring only, not for {wiring}")


def build_tgate(devices: DeviceCache, wiring: str, wn: float, wp: float, l: float, well: bool = False):
    """A complementary pair, nfet below in a p-tap ring and pfet above in an n-well ring, wired as asked."""
    check_wiring(wiring, well)
    name = tgate_name(wiring, wn, wp, l, well)
    rules = devices.kit.rules

    # one tile for each device
    if wiring == "nor2":
        nfet = devices.mos("nfet_01v8", wn, l, 2)
        pfet = devices.mos("pfet_01v8", wp, l, 2)
    else:
        nfet = devices.mos("nfet_01v8", wn, l, 1, top=False, bottom=True)
        pfet = devices.mos("pfet_01v8", wp, l, 1, top=True, bottom=False)
    lower = new_tile(f"{name}_nfet", rules, nfet, "ptap")
    upper = new_tile(f"{name}_pfet", rules, pfet, "ntap")

    # pads inside the tiles, then rings of one width
    wire = {"tgate": _wire_tgate, "inverter": _wire_inverter, "nor2": _wire_nor2}[wiring]
    ports, finish = wire(lower, upper)
    offset, low_inner, high_inner = stack_tiles(lower, upper)
    lower.close(low_inner)
    upper.close(high_inner)

    # both tiles placed, joined and labelled
    top = Layout(name, rules)
    low = top.place(lower.layout, 0, 0)
    high = top.place(upper.layout, 0, offset)
    finish(top, low, high)
    supply = "well" if well else "vdd"
    top.label("vss", "met1", low.port("ring_bottom").rect)
    top.label(supply, "met1", high.port("ring_top").rect)

    circuit = Subcircuit(name, [supply if port == "vdd" else port for port in ports])
    _devices(circuit, wiring, wn, wp, l, supply)
    return top, circuit


def _devices(circuit: Subcircuit, wiring: str, wn: float, wp: float, l: float, supply: str) -> None:
    if wiring == "tgate":
        circuit.mos("nfet_01v8", "a", "en", "b", "vss", wn, l)
        circuit.mos("pfet_01v8", "a", "en_b", "b", supply, wp, l)
    elif wiring == "inverter":
        circuit.mos("nfet_01v8", "y", "a", "vss", "vss", wn, l)
        circuit.mos("pfet_01v8", "y", "a", "vdd", "vdd", wp, l)
    else:
        circuit.mos("nfet_01v8", "y", "a", "vss", "vss", wn, l)
        circuit.mos("nfet_01v8", "y", "b", "vss", "vss", wn, l)
        circuit.mos("pfet_01v8", "mid", "a", "vdd", "vdd", wp, l)
        circuit.mos("pfet_01v8", "y", "b", "mid", "vdd", wp, l)


def _vertical(top: Layout, layer: str, low: Instance, high: Instance, port: str, width: float) -> Rect:
    lower, upper = low.port(port).rect, high.port(port).rect
    x = snap(lower.cx)
    return top.wire(layer, [(x, snap(lower.cy)), (x, snap(upper.cy))], width)[0]


def _wire_tgate(lower: Tile, upper: Tile):
    for tile in (lower, upper):
        tile.column_pad("a", 0)
        tile.column_pad("b", 1)
    lower.gate_pad("en", 0, "bottom")
    upper.gate_pad("en_b", 0, "top")

    def finish(top: Layout, low: Instance, high: Instance) -> None:
        for port in ("a", "b"):
            top.label(port, "met2", _vertical(top, "met2", low, high, port, 0.2))
        top.label("en", "met2", low.port("en").rect)
        top.label("en_b", "met2", high.port("en_b").rect)

    return ["a", "b", "en", "en_b", "vdd", "vss"], finish


def _wire_inverter(lower: Tile, upper: Tile):
    for tile in (lower, upper):
        tile.column_strap(0, "left")
        tile.column_pad("y", 1)
    lower.gate_pad("a", 0, "bottom", upper="met3")
    upper.gate_pad("a", 0, "top", upper="met3")

    def finish(top: Layout, low: Instance, high: Instance) -> None:
        top.label("y", "met2", _vertical(top, "met2", low, high, "y", 0.2))
        top.label("a", "met3", _vertical(top, "met3", low, high, "a", 0.3))

    return ["a", "y", "vdd", "vss"], finish


def _wire_nor2(lower: Tile, upper: Tile):
    # The gate stacks stand 0.35 um beyond the outer columns: half of the 0.32 um via1 landing
    # and the 0.14 um met1 space, with 0.05 um to spare.
    columns = [tile.column(index) for tile in (lower, upper) for index in range(3)]
    left = snap(min(column.x0 for column in columns) - 0.35)
    right = snap(max(column.x1 for column in columns) + 0.35)

    lower.column_strap(0, "left")
    lower.column_strap(2, "right")
    lower.column_pad("y", 1)
    upper.column_strap(0, "left")
    upper.column_pad("y", 2)
    for tile in (lower, upper):
        tile.gate_pad("a", 0, "bottom", upper="met3", x=left)
        tile.gate_pad("b", 1, "top", upper="met3", x=right)

    def finish(top: Layout, low: Instance, high: Instance) -> None:
        for port in ("a", "b"):
            top.label(port, "met3", _vertical(top, "met3", low, high, port, 0.3))
        start, end = low.port("y").rect, high.port("y").rect
        points = [(snap(start.cx), snap(start.cy)), (snap(start.cx), snap(end.cy)), (snap(end.cx), snap(end.cy))]
        top.label("y", "met2", top.wire("met2", points, 0.2)[0])

    return ["a", "b", "y", "vdd", "vss"], finish
