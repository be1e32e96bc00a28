from __future__ import annotations

from dataclasses import dataclass

from ..devices import DeviceCache, DeviceError, number_name
from ..geometry import Instance, Layout, Rect, snap, snap_out
from ..spice import Subcircuit
from .placement import capacitor_grid
from .rows import Routes, device_shape
from .tile import CLEARANCE, draw_ring

# Metal4 keeps 0.4 um from any plate, since a top plate is wide metal (met4.5b) and a dummy's bar on
# the bottom plate is tied to one (met4.5a). The same figure serves between straps.
SPACE = 0.4
STRAP = 0.4
BUS = 0.6
STUB = 0.8
TIE = 0.8

# capm.2a
CAPACITOR_SPACE = 0.84

# columns stand this far apart on met3, which leaves each bottom-plate bar 0.8 um from the next top plate
COLUMN_GAP = 0.4

MOST_GROUPS = 2


def top_ports(groups: int) -> list[str]:
    return ["top"] if groups == 1 else [f"top{group + 1}" for group in range(groups)]


def caparray_name(w: float, l: float, rows: int, columns: int, groups: tuple[int, ...], dummies: bool) -> str:
    split = f"_g{'x'.join(str(count) for count in groups)}" if len(groups) > 1 else ""
    return (f"caparray_w{number_name(w)}_l{number_name(l)}_{rows}x{columns}{split}"
            f"{'_dummies' if dummies else ''}")


def check_groups(rows: int, columns: int, groups: tuple[int, ...], **_) -> None:
    if len(groups) > MOST_GROUPS:
        raise ValueError(f"groups: {len(groups)} groups cannot all be joined on met4 without crossing; "
                         f"at most {MOST_GROUPS} are drawn")
    if groups and sum(groups) != rows * columns:
        raise ValueError(f"groups: {'+'.join(str(count) for count in groups)} units do not fill "
                         f"{rows} x {columns} = {rows * columns} sites")


@dataclass
class Site:
    """One unit of the array: its group, or None for a dummy, and where its shapes landed."""

    group: int | None
    row: int
    column: int
    instance: Instance
    capacitor: Rect

    @property
    def top(self) -> Rect:
        return self.instance.port("top").rect

    @property
    def bottom(self) -> Rect:
        return self.instance.port("bottom").rect

    @property
    def plate(self) -> Rect:
        return self.instance.port("plate").rect


def build_caparray(devices: DeviceCache, w: float, l: float, rows: int, columns: int,
                   groups: tuple[int, ...] = (), dummies: bool = True):
    """A MIM array on one met3 bottom plate, each group's top plates joined on met4, in its own p-tap ring."""
    groups = tuple(groups) or (rows * columns,)
    check_groups(rows, columns, groups)
    name = caparray_name(w, l, rows, columns, groups, dummies)
    unit = devices.mim(w, l)
    capacitor = device_shape(unit, "capm")
    bar, plate = unit.ports["bottom"].rect, unit.ports["plate"].rect
    layout = Layout(name, devices.kit.rules)
    routes = Routes()
    tops = top_ports(len(groups))

    # A strap stands clear of the bottom-plate bars, which reach past the capacitor into the channel.
    # Every channel holds a strap for each group, so that every unit sees the same metal about it.
    margin = round(max(bar.y1 - capacitor.y1, capacitor.y0 - bar.y0, 0.0) + SPACE, 6)
    channel = snap_out(max(2 * margin + len(groups) * STRAP + (len(groups) - 1) * SPACE, CAPACITOR_SPACE), True)
    pitch_x = snap_out(plate.width + COLUMN_GAP, True)
    pitch_y = snap_out(capacitor.height + channel, True)

    # sites, dummies round the edge when asked
    ring_of = 1 if dummies else 0
    grid = capacitor_grid(rows, columns, groups)
    sites: list[Site] = []
    for row in range(rows + 2 * ring_of):
        for column in range(columns + 2 * ring_of):
            inside = ring_of <= row < rows + ring_of and ring_of <= column < columns + ring_of
            group = grid[row - ring_of][column - ring_of] if inside else None
            x, y = round(column * pitch_x, 6), round(row * pitch_y, 6)
            sites.append(Site(group, row, column, layout.place(unit, x, y), capacitor.moved(x, y)))

    # one bottom plate under every unit
    sheet = layout.rect("met3", Rect.bounding(site.plate for site in sites).snapped())

    # group 0 leaves each unit upward and group 1 downward, into straps that run to a bus at each side
    active = [site for site in sites if site.group is not None]
    active_rows = sorted({site.row for site in active})
    left = min(site.top.x0 for site in sites)
    right = max(site.bottom.x1 for site in sites)
    buses = [(snap(left - SPACE - BUS), snap(left - SPACE)), (snap(right + SPACE), snap(right + SPACE + BUS))]
    spans = [(buses[0][0], right), (left, buses[1][1])]
    straps: dict[tuple[int, int], Rect] = {}
    for group in range(len(groups)):
        for row in active_rows:
            edge = row_capacitor(sites, row)
            if group == 0:
                y0 = snap(edge.y1 + margin)
            else:
                y0 = snap(edge.y0 - margin - STRAP)
            x0, x1 = spans[group]
            straps[group, row] = layout.rect("met4", Rect(x0, y0, x1, snap(y0 + STRAP)))
            routes.add(tops[group], round(x1 - x0, 6), 0)
    stubs = []
    for site in active:
        strap = straps[site.group, site.row]
        x0, x1 = snap(site.top.cx - STUB / 2), snap(site.top.cx + STUB / 2)
        if site.group == 0:
            layout.rect("met4", Rect(x0, site.top.y1, x1, strap.y0))
            stubs.append(round(strap.y0 - site.top.y1, 6))
        else:
            layout.rect("met4", Rect(x0, strap.y1, x1, site.top.y0))
            stubs.append(round(site.top.y0 - strap.y1, 6))
        routes.add(tops[site.group], stubs[-1], 0)
    for group in range(len(groups)):
        held = [strap for (strap_group, _), strap in straps.items() if strap_group == group]
        x0, x1 = buses[group]
        bus = Rect(x0, min(strap.y0 for strap in held), x1, max(strap.y1 for strap in held))
        layout.label(tops[group], "met4", layout.rect("met4", bus))
        routes.add(tops[group], round(bus.height, 6), 0)

    # each dummy's top plate joined to its own bar on the bottom plate
    for site in sites:
        if site.group is None:
            layout.rect("met4", Rect(site.top.x1, snap(site.top.cy - TIE / 2), site.bottom.x0,
                                     snap(site.top.cy + TIE / 2)))

    # ring, and the bottom plate's port along its lower edge, where no capacitor lies over it
    ring = draw_ring(layout, "ptap", layout.bbox.grow(CLEARANCE).snapped())
    lowest = min(site.capacitor.y0 for site in sites)
    layout.label("bot", "met3", Rect(sheet.x0, sheet.y0, sheet.x1, snap_out(lowest - 0.005, False)))
    layout.label("vss", "met1", ring.metal[0])

    circuit = Subcircuit(name, tops + ["bot", "vss"])
    for site in sites:
        circuit.mim("bot" if site.group is None else tops[site.group], "bot", w, l)
    if any(stub != stubs[0] for stub in stubs):
        raise DeviceError(f"{name}: units reach their straps by unequal stubs {sorted(set(stubs))}")
    misses = centroid_misses(active, tops)
    if any(dx or dy for dx, dy in misses.values()):
        said = " and ".join(f"{port} by ({dx:g}, {dy:g}) um" for port, (dx, dy) in misses.items())
        layout.notes.append(f"the groups cannot share the centre; their centroids miss it, {said}")
    layout.report = {"routes": routes.report(), "stub_um": stubs[0] if stubs else 0.0,
                     "units": {tops[group]: count for group, count in enumerate(groups)},
                     "dummies": sum(site.group is None for site in sites),
                     "centroid_miss_um": {port: list(miss) for port, miss in misses.items()}}
    return layout, circuit


def centroid_misses(active: list[Site], tops: list[str]) -> dict[str, tuple[float, float]]:
    """How far each group's drawn centroid lies from the centre of all active units, in um."""
    def centre(sites: list[Site]) -> tuple[float, float]:
        return (sum(site.capacitor.cx for site in sites) / len(sites),
                sum(site.capacitor.cy for site in sites) / len(sites))

    x, y = centre(active)
    misses = {}
    for group, port in enumerate(tops):
        gx, gy = centre([site for site in active if site.group == group])
        misses[port] = (round(gx - x, 3) + 0.0, round(gy - y, 3) + 0.0)
    return misses


def row_capacitor(sites: list[Site], row: int) -> Rect:
    return Rect.bounding(site.capacitor for site in sites if site.row == row)
