from __future__ import annotations

from ..devices import DeviceCache, number_name
from ..spice import Subcircuit
from .placement import diffpair_rows
from .rows import FIRST, LINK, PITCH, Array, rail_of

GATES = ("inp", "inn")
DRAINS = ("outp", "outn")


def diffpair_name(polarity: str, w: float, l: float, units: int, pattern: str, dummies: int) -> str:
    return f"diffpair_{polarity}_{pattern}_u{units}_w{number_name(w)}_l{number_name(l)}_d{dummies}"


def build_diffpair(devices: DeviceCache, polarity: str, w: float, l: float, units: int, pattern: str,
                   dummies: int = 1):
    """A common-centroid pair in its own guard ring, with equal gate and drain wiring on both sides."""
    name = diffpair_name(polarity, w, l, units, pattern, dummies)
    kind = f"{polarity}_01v8"
    ring_kind, rail = rail_of(polarity)
    rules = devices.kit.rules
    device = devices.mos(kind, w, l, 1, top=False, bottom=True)
    array = Array(name, rules, device, ring_kind, rules.space["diff"])
    rows = diffpair_rows(units, pattern, dummies)
    wire = _one_row if len(rows) == 1 else _two_rows
    tracks = wire(array, rows)

    ring = array.close()
    layout = array.layout
    drawn = {}
    for net, y in tracks:
        rect = array.track(net, y)
        drawn.setdefault(net, rect)
    array.tie_dummies()
    for net, (x, lower, upper) in _links(array, rows, tracks).items():
        array.link(net, x, lower, upper)
    for net in GATES + DRAINS + ("tail",):
        layout.label(net, "met2", drawn[net])
    layout.label(rail, "met1", ring.metal[0])
    layout.report = {"routes": array.routes.report()}

    circuit = Subcircuit(name, list(GATES + DRAINS) + ["tail", rail])
    for unit in array.units:
        if unit.label is None:
            circuit.mos(kind, rail, rail, rail, rail, w, l)
        else:
            circuit.mos(kind, DRAINS[unit.label], GATES[unit.label], "tail", rail, w, l)
    return layout, circuit


def _one_row(array: Array, rows) -> list[tuple[str, float]]:
    row = array.place_row(rows[0], 0.0)
    bottom, top = array.row_edge(row, "bottom"), array.row_edge(row, "top")
    gate_y = {"inn": bottom - FIRST, "inp": bottom - FIRST - PITCH}
    drain_y = {"outp": top + FIRST, "outn": top + FIRST + PITCH}

    # Each stub of the nearer track runs on to the farther one, so that both sides have the same
    # length of wire and each crosses the other side's track once.
    for unit in row:
        if unit.label is None:
            continue
        gate, drain = GATES[unit.label], DRAINS[unit.label]
        array.stub(gate, unit.gate.cx, unit.gate.y0, gate_y[gate], end=gate_y["inp"])
        outlet = unit.column(0)
        array.stub(drain, outlet.cx, outlet.y1, drain_y[drain], end=drain_y["outn"])
    tail_y = array.over_diffusion("tail", [unit for unit in row if unit.label is not None], 1)
    return [*gate_y.items(), *drain_y.items(), ("tail", tail_y)]


def _two_rows(array: Array, rows) -> list[tuple[str, float]]:
    # The upper row is turned half round, so its drains leave on the right of each unit and its
    # gates on top, and every stub of the shared drain channel has a column of its own.
    lower = array.place_row(rows[0], 0.0)
    top = array.row_edge(lower, "top")
    drain_y = {"outp": top + FIRST, "outn": top + FIRST + PITCH}
    upper = array.place_row(rows[1], top + 2 * FIRST + PITCH + array.diffusion.y1, "rotate")
    bottom, ceiling = array.row_edge(lower, "bottom"), array.row_edge(upper, "top")

    # the nearer gate track of one row is the farther of the other, which evens out the stubs
    lower_gate = {"inp": bottom - FIRST, "inn": bottom - FIRST - PITCH}
    upper_gate = {"inn": ceiling + FIRST, "inp": ceiling + FIRST + PITCH}
    for row, gate_y in ((lower, lower_gate), (upper, upper_gate)):
        for unit in row:
            if unit.label is None:
                continue
            gate, drain = GATES[unit.label], DRAINS[unit.label]
            gate_below = unit.gate_side == "bottom"
            array.stub(gate, unit.gate.cx, unit.gate.y0 if gate_below else unit.gate.y1, gate_y[gate])
            outlet = unit.column(0)
            array.stub(drain, outlet.cx, outlet.y1 if gate_below else outlet.y0, drain_y[drain])
    tails = [array.over_diffusion("tail", [unit for unit in row if unit.label is not None], 1)
             for row in (lower, upper)]
    return [*lower_gate.items(), *drain_y.items(), *upper_gate.items(), ("tail", tails[0]), ("tail", tails[1])]


def _links(array: Array, rows, tracks) -> dict[str, tuple[float, float, float]]:
    """The met3 links between the two tracks of each gate and of the tail, in the two-row pattern."""
    if len(rows) == 1:
        return {}
    found: dict[str, list[float]] = {}
    for net, y in tracks:
        found.setdefault(net, []).append(y)
    left, right = array.end("left"), array.end("right")
    middle = (left + right) / 2

    # a short row leaves the gate links too near the tail link, so they move out over the ring
    apart = LINK + array.layout.rules.space["met3"]
    left, right = min(left, middle - apart), max(right, middle + apart)
    return {
        "inp": (left, *sorted(found["inp"])),
        "inn": (right, *sorted(found["inn"])),
        "tail": (middle, *sorted(found["tail"])),
    }
