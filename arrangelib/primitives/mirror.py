from __future__ import annotations

from ..devices import DeviceCache, number_name
from ..geometry import Rect
from ..spice import Subcircuit
from .placement import mirror_row
from .rows import FIRST, PITCH, Array, Unit, rail_of

POLARITIES = ("nfet", "pfet")


def mirror_name(polarity: str, w: float, l: float, ratios: tuple[int, ...], cascode: bool, dummies: int,
                gate: bool) -> str:
    ratio = "x".join(str(count) for count in ratios)
    suffix = ("_cascode" if cascode else "") + ("_gate" if gate else "")
    return f"mirror_{polarity}_r{ratio}_w{number_name(w)}_l{number_name(l)}_d{dummies}{suffix}"


def build_mirror(devices: DeviceCache, polarity: str, w: float, l: float, ratios: tuple[int, ...],
                 cascode: bool = False, dummies: int = 1, gate: bool = False):
    """A ratioed mirror, with a low-voltage cascode row above it when asked, in its own guard ring."""
    name = mirror_name(polarity, w, l, ratios, cascode, dummies, gate)
    kind = f"{polarity}_01v8"
    ring_kind, rail = rail_of(polarity)
    rules = devices.kit.rules
    device = devices.mos(kind, w, l, 1, top=False, bottom=True)
    array = Array(name, rules, device, ring_kind, rules.space["diff"])
    labels = mirror_row(tuple(ratios), dummies)
    drains = [f"d{branch}" for branch in range(len(ratios))]
    common = "g" if gate else "d0"

    # mirror row, with the gate track below and the drain tracks above
    lower = array.place_row(labels, 0.0)
    gate_y = array.row_edge(lower, "bottom") - FIRST
    start = array.row_edge(lower, "top") + FIRST
    drain_y = {net: round(start + index * PITCH, 6) for index, net in enumerate(drains)}
    active = [unit for unit in lower if unit.label is not None]
    for unit in active:
        array.stub(common, unit.gate.cx, unit.gate.y0, gate_y)
    rail_y = array.over_diffusion(rail, active, 1)

    # the cascode row is the mirror row flipped, so that each cascode stands over its own mirror device
    upper: list[Unit] = []
    if cascode:
        bottom = drain_y[drains[-1]] + FIRST
        upper = array.place_row(labels, bottom + array.diffusion.y1, "flip")
        vcas_y = array.row_edge(upper, "top") + FIRST
        for below, above in zip(lower, upper):
            if below.label is None:
                continue
            source, drain = below.column(0), above.column(0)
            array.layout.rect("met1", Rect(source.x0, source.y1, source.x1, drain.y0))
            outlet = above.column(1)
            array.stub(drains[above.label], outlet.cx, outlet.y0, drain_y[drains[above.label]])
            array.stub("vcas", above.gate.cx, above.gate.y1, vcas_y)
    else:
        for unit in active:
            outlet = unit.column(0)
            array.stub(drains[unit.label], outlet.cx, outlet.y1, drain_y[drains[unit.label]])

    # ring, tracks, the diode tie and dummies
    ring = array.close()
    layout = array.layout
    tracks = {net: array.track(net, y) for net, y in drain_y.items()}
    gate_track = array.track(common, gate_y)
    if gate:
        tracks["g"] = gate_track
    array.track(rail, rail_y)
    array.rail_via(rail_y)
    if cascode:
        tracks["vcas"] = array.track("vcas", vcas_y)
    if not gate:
        array.link("d0", array.end("left"), gate_y, drain_y["d0"])
    array.tie_dummies()

    signals = drains + (["g"] if gate else []) + (["vcas"] if cascode else [])
    for net in signals:
        layout.label(net, "met2", tracks[net])
    layout.label(rail, "met1", ring.metal[0])

    circuit = Subcircuit(name, signals + [rail])
    for unit in lower:
        if unit.label is None:
            circuit.mos(kind, rail, rail, rail, rail, w, l)
        elif cascode:
            circuit.mos(kind, f"mid{unit.slot}", common, rail, rail, w, l)
        else:
            circuit.mos(kind, drains[unit.label], common, rail, rail, w, l)
    for unit in upper:
        if unit.label is None:
            circuit.mos(kind, rail, rail, rail, rail, w, l)
        else:
            circuit.mos(kind, drains[unit.label], "vcas", f"mid{unit.slot}", rail, w, l)
    return layout, circuit
