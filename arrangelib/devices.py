from __future__ import annotations

import hashlib
import json
import os
import shutil
import subprocess
import sys
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

import gdstk

from .geometry import Port, Rect
from .kit import (LAYERS, MIM_LIMITS, MOS_LIMITS, XHIGH_PO_LEAST, XHIGH_PO_WIDTHS, Kit, check_drawable, find_kit,
                  find_magic)
from .params import ParameterError, number


class DeviceError(ValueError):
    pass


def number_name(value: float) -> str:
    text = f"{value:.3f}".rstrip("0").rstrip(".")
    return text.replace(".", "p")


def column_port(index: int) -> str:
    """Source and drain columns are numbered from the left; Magic puts a drain first."""
    return f"column{index}"


def gate_port(finger: int, side: str) -> str:
    return f"gate{finger}_{side}"


@dataclass
class Device:
    """A device cell drawn by Magic, with the places its terminals land."""

    name: str
    kind: str
    params: dict
    gds: Path
    digest: str
    bbox: Rect
    ports: dict[str, Port] = field(default_factory=dict)
    _cell: gdstk.Cell | None = None

    @property
    def cell(self) -> gdstk.Cell:
        if self._cell is None:
            cells = {cell.name: cell for cell in gdstk.read_gds(str(self.gds)).cells}
            if self.name not in cells:
                raise DeviceError(f"{self.gds} holds no cell {self.name}")
            self._cell = cells[self.name]
        return self._cell

    def to_json(self) -> dict:
        return {
            "name": self.name,
            "kind": self.kind,
            "params": self.params,
            "sha256": self.digest,
            "bbox": self.bbox.as_list(),
            "ports": [{"name": port.name, "layer": port.layer, "rect": port.rect.as_list()}
                      for port in self.ports.values()],
        }


def mos_name(kind: str, w: float, l: float, nf: int, top: bool, bottom: bool) -> str:
    contacts = ("t" if top else "") + ("b" if bottom else "")
    return f"{kind}_w{number_name(w)}_l{number_name(l)}_nf{nf}_{contacts}"


def check_mos(kind: str, w: float, l: float, nf: int) -> None:
    if kind not in MOS_LIMITS:
        known = ", ".join(sorted(MOS_LIMITS))
        raise DeviceError(f"unknown device {kind!r}; known devices are {known}")
    limits = MOS_LIMITS[kind]
    for value, what in ((w, "width"), (l, "length")):
        try:
            number(value)
        except ParameterError as error:
            raise DeviceError(f"{kind} {what} {error}") from None
    if w < limits["wmin"] - 1e-9:
        raise DeviceError(f"{kind} width {w} um is below the kit's minimum of {limits['wmin']} um")
    if l < limits["lmin"] - 1e-9:
        raise DeviceError(f"{kind} length {l} um is below the kit's minimum of {limits['lmin']} um")
    try:
        check_drawable(w, f"{kind} width")
        check_drawable(l, f"{kind} length")
    except ValueError as error:
        raise DeviceError(str(error)) from None
    if isinstance(nf, bool) or not isinstance(nf, int) or nf < 1:
        raise DeviceError(f"{kind} finger count {nf!r} must be a whole number of at least 1")


def check_mim(w: float, l: float) -> None:
    for value, what in ((w, "width"), (l, "length")):
        try:
            number(value)
        except ParameterError as error:
            raise DeviceError(f"cap_mim_m3_1 {what} {error}") from None
        if not MIM_LIMITS["least"] - 1e-9 <= value <= MIM_LIMITS["most"] + 1e-9:
            raise DeviceError(f"cap_mim_m3_1 {what} {value} um is outside {MIM_LIMITS['least']:g} to "
                              f"{MIM_LIMITS['most']:g} um")
        try:
            check_drawable(value, f"cap_mim_m3_1 {what}")
        except ValueError as error:
            raise DeviceError(str(error)) from None


def check_resistor(width: float, l: float) -> None:
    if width not in XHIGH_PO_WIDTHS:
        known = ", ".join(f"{known:g}" for known in XHIGH_PO_WIDTHS)
        raise DeviceError(f"res_xhigh_po has no width {width!r}; the kit's widths are {known} um")
    try:
        number(l)
    except ParameterError as error:
        raise DeviceError(f"res_xhigh_po length {error}") from None
    if l < XHIGH_PO_LEAST - 1e-9:
        raise DeviceError(f"res_xhigh_po length {l} um is below the least of {XHIGH_PO_LEAST:g} um")
    try:
        check_drawable(l, "res_xhigh_po length")
    except ValueError as error:
        raise DeviceError(str(error)) from None


MAGIC_SCRIPT = """\
if {{[catch {{
    cellname rename (UNNAMED) {name}
    set parameters [dict merge [sky130::sky130_fd_pr__{kind}_defaults] {{{params}}}]
    sky130::sky130_fd_pr__{kind}_draw $parameters
    gds write {name}.gds
}} message]}} {{
    puts "arrangelib: magic failed: $message"
}}
quit -noprompt
"""


class DeviceCache:
    """Device cells drawn once per parameter set and kept under build/devices."""

    def __init__(self, folder: Path | str, kit: Kit | None = None):
        self.folder = Path(folder)
        self.kit = kit or find_kit()
        self.loaded: dict[str, Device] = {}

    def remove_leftovers(self) -> list[Path]:
        """Remove the hidden work folders that draws cut short left behind, which no later draw reuses."""
        removed = []
        if self.folder.is_dir():
            for path in sorted(self.folder.glob(".*")):
                if path.is_dir() and not path.is_symlink():
                    shutil.rmtree(path)
                    removed.append(path)
        return removed

    def mos(self, kind: str, w: float, l: float, nf: int = 1, top: bool = True, bottom: bool = True) -> Device:
        check_mos(kind, w, l, nf)
        if not (top or bottom):
            raise DeviceError(f"{kind}: a gate needs a contact on the top or the bottom")
        w, l = float(w), float(l)
        name = mos_name(kind, w, l, nf, top, bottom)
        if name in self.loaded:
            return self.loaded[name]
        params = {"w": w, "l": l, "nf": nf, "m": 1, "guard": 0, "topc": int(top), "botc": int(bottom),
                  "full_metal": 1}
        return self._get(name, kind, params, read_mos)

    def mim(self, w: float, l: float) -> Device:
        """One cap_mim_m3_1 unit with its top plate contacted on met4 and its bottom plate brought up beside it."""
        check_mim(w, l)
        w, l = float(w), float(l)
        name = f"cap_mim_m3_1_w{number_name(w)}_l{number_name(l)}"
        params = {"w": w, "l": l, "nx": 1, "ny": 1, "dummy": 0, "square": 0, "dc": 0, "ccov": 100}
        return self._get(name, "cap_mim_m3_1", params, read_mim)

    def resistor(self, width: float, l: float) -> Device:
        """One res_xhigh_po unit of a kit width, with its body l um long and both heads on met1."""
        check_resistor(width, l)
        width, l = float(width), float(l)
        kind = f"res_xhigh_po_{width:.2f}".replace(".", "p")
        name = f"{kind}_l{number_name(l)}"
        params = {"w": width, "l": l, "nx": 1, "m": 1, "guard": 0, "snake": 0, "full_metal": 1, "dummy": 0}
        return self._get(name, kind, params, read_resistor)

    def _get(self, name: str, kind: str, params: dict, reader) -> Device:
        if name in self.loaded:
            return self.loaded[name]
        device = self._load(name, kind, params, reader) or self._draw(name, kind, params, reader)
        self.loaded[name] = device
        return device

    def _load(self, name: str, kind: str, params: dict, reader) -> Device | None:
        """A cached device, or None when there is none or it is damaged."""
        gds, record = self.folder / f"{name}.gds", self.folder / f"{name}.json"
        if not (gds.exists() or record.exists()):
            return None
        try:
            data = json.loads(record.read_text())
        except (OSError, ValueError) as error:
            return self._discard(record, error, gds)
        try:
            device = reader(name, kind, params, gds)
        except (OSError, ValueError) as error:
            return self._discard(gds, error, record)
        if json.loads(json.dumps(device.to_json())) != data:
            return self._discard(record, f"it does not match {gds.name}", gds)
        return device

    @staticmethod
    def _discard(path: Path, reason, partner: Path) -> None:
        """Remove a damaged pair, whatever now stands at its paths, and name the file at fault."""
        reason = str(reason).splitlines()[0] if str(reason) else type(reason).__name__
        print(f"arrangelib: replacing the cached {path}, which cannot be used: {reason}", file=sys.stderr)
        for stale in (path, partner):
            if stale.is_dir() and not stale.is_symlink():
                shutil.rmtree(stale)
            elif stale.exists() or stale.is_symlink():
                stale.unlink()
        return None

    def _draw(self, name: str, kind: str, params: dict, reader) -> Device:
        magic = find_magic()
        self.folder.mkdir(parents=True, exist_ok=True)
        work = Path(tempfile.mkdtemp(prefix=f".{name}.", dir=self.folder))
        try:
            text = " ".join(f"{key} {value}" for key, value in params.items())
            (work / "draw.tcl").write_text(MAGIC_SCRIPT.format(name=name, kind=kind, params=text))
            result = subprocess.run(
                [magic, "-dnull", "-noconsole", "-rcfile", str(self.kit.magicrc), "draw.tcl"],
                cwd=work, capture_output=True, text=True, timeout=120, stdin=subprocess.DEVNULL,
                env={**os.environ, "PDK_ROOT": str(self.kit.root)})

            output = result.stdout + result.stderr
            drawn = work / f"{name}.gds"
            if result.returncode != 0 or "arrangelib: magic failed" in output or not drawn.is_file():
                tail = "; ".join(output.strip().splitlines()[-3:])
                raise DeviceError(f"Magic could not draw {name} (exit {result.returncode}): {tail}")
            device = reader(name, kind, params, drawn)

            # the record goes in last, so that a run cut short leaves a pair that _load refuses
            gds, record = self.folder / f"{name}.gds", self.folder / f"{name}.json"
            os.replace(drawn, gds)
            device.gds = gds
            written = work / f"{name}.json"
            written.write_text(json.dumps(device.to_json(), indent=1))
            os.replace(written, record)
            return device
        finally:
            shutil.rmtree(work, ignore_errors=True)


def layer_rects(cell: gdstk.Cell, layer: str) -> list[Rect]:
    number, datatype = LAYERS[layer]
    found = []
    for polygon in cell.polygons:
        if polygon.layer == number and polygon.datatype == datatype:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            found.append(Rect(round(x0, 4), round(y0, 4), round(x1, 4), round(y1, 4)))
    return found


def read_mos(name: str, kind: str, params: dict, gds: Path) -> Device:
    """Find the terminals of a drawn transistor from its layers, and refuse one not drawn at the size asked."""
    digest, cell = _read_cell(name, gds)

    # one diffusion, crossed by one poly finger per gate
    diffusions = layer_rects(cell, "diff")
    if len(diffusions) != 1:
        raise DeviceError(f"{name}: expected one diffusion, found {len(diffusions)}")
    diff = diffusions[0]
    fingers = sorted((r for r in layer_rects(cell, "poly") if r.y0 < diff.y0 and r.y1 > diff.y1), key=lambda r: r.cx)
    if len(fingers) != params["nf"]:
        raise DeviceError(f"{name}: expected {params['nf']} gate fingers, found {len(fingers)}")

    # drawn size against the request
    if abs(diff.height - params["w"]) > 1e-6:
        raise DeviceError(f"{name}: drawn width {diff.height:g} um differs from the {params['w']:g} um asked")
    for finger in fingers:
        if abs(finger.width - params["l"]) > 1e-6:
            raise DeviceError(f"{name}: drawn length {finger.width:g} um differs from the {params['l']:g} um asked")

    # met1 within the diffusion's height is a column; beyond it, a gate contact
    columns, gates = [], []
    for metal in layer_rects(cell, "met1"):
        if metal.y0 >= diff.y0 - 0.1 and metal.y1 <= diff.y1 + 0.1:
            columns.append(metal)
            continue
        side = "top" if metal.cy > diff.cy else "bottom"
        finger = min(range(len(fingers)), key=lambda index: abs(fingers[index].cx - metal.cx))
        gates.append(Port(gate_port(finger, side), "met1", metal))
    columns.sort(key=lambda r: r.cx)
    if len({port.name for port in gates}) != len(gates):
        raise DeviceError(f"{name}: two gate contacts on one side of one finger")
    if len(columns) != params["nf"] + 1:
        raise DeviceError(f"{name}: expected {params['nf'] + 1} source and drain columns, found {len(columns)}")

    ports = [Port(column_port(index), "met1", rect) for index, rect in enumerate(columns)]
    ports += sorted(gates, key=lambda port: port.name)
    well = MOS_LIMITS[kind]["well"]
    if well:
        ports += [Port("well", well, Rect.bounding(layer_rects(cell, well)))]
    return _device(name, kind, params, gds, digest, cell, ports)


def _read_cell(name: str, gds: Path) -> tuple[str, gdstk.Cell]:
    digest = hashlib.sha256(gds.read_bytes()).hexdigest()
    cells = {cell.name: cell for cell in gdstk.read_gds(str(gds)).cells}
    if name not in cells:
        raise DeviceError(f"{gds.name} holds no cell {name}")
    return digest, cells[name]


def _device(name: str, kind: str, params: dict, gds: Path, digest: str, cell: gdstk.Cell,
            ports: list[Port]) -> Device:
    (x0, y0), (x1, y1) = cell.bounding_box()
    return Device(name, kind, dict(params), gds, digest, Rect(x0, y0, x1, y1), {port.name: port for port in ports}, cell)


def _check_drawn(name: str, shape: Rect, params: dict, what: str) -> None:
    if abs(shape.width - params["w"]) > 1e-6 or abs(shape.height - params["l"]) > 1e-6:
        raise DeviceError(f"{name}: drawn {what} {shape.width:g} x {shape.height:g} um differs from the "
                          f"{params['w']:g} x {params['l']:g} um asked")


def _one(name: str, found: list[Rect], what: str) -> Rect:
    if len(found) != 1:
        raise DeviceError(f"{name}: expected one {what}, found {len(found)}")
    return found[0]


def read_mim(name: str, kind: str, params: dict, gds: Path) -> Device:
    """Find the two plates of a drawn MIM unit: met4 over the capacitor, and the met4 bar beside it on the bottom plate."""
    digest, cell = _read_cell(name, gds)
    capacitor = _one(name, layer_rects(cell, "capm"), "capm shape")
    _check_drawn(name, capacitor, params, "capacitor")
    plate = _one(name, layer_rects(cell, "met3"), "met3 plate")
    over = [rect for rect in layer_rects(cell, "met4") if capacitor.contains(rect)]
    beside = [rect for rect in layer_rects(cell, "met4") if rect.x0 > capacitor.x1]
    top, bottom = _one(name, over, "met4 top plate"), _one(name, beside, "met4 bar on the bottom plate")
    ports = [Port("top", "met4", top), Port("bottom", "met4", bottom), Port("plate", "met3", plate)]
    return _device(name, kind, params, gds, digest, cell, ports)


def read_resistor(name: str, kind: str, params: dict, gds: Path) -> Device:
    """Find the body and the two met1 heads of a drawn xhigh_po unit, and refuse one not drawn at the size asked."""
    digest, cell = _read_cell(name, gds)
    body = _one(name, layer_rects(cell, "polyres"), "resistor body")
    _check_drawn(name, body, params, "body")
    heads = layer_rects(cell, "met1")
    top = _one(name, [rect for rect in heads if rect.y0 >= body.y1 - 0.1], "met1 head above the body")
    bottom = _one(name, [rect for rect in heads if rect.y1 <= body.y0 + 0.1], "met1 head below the body")
    if len(heads) != 2:
        raise DeviceError(f"{name}: expected two met1 heads, found {len(heads)}")
    return _device(name, kind, params, gds, digest, cell, [Port("top", "met1", top), Port("bottom", "met1", bottom)])
