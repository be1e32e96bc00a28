from __future__ import annotations

import json
import os
import shutil
import subprocess
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

import gdstk

from .geometry import Rect
from .kit import LAYERS, MOS_LIMITS, Kit, check_grid, find_kit, find_magic


class DeviceError(ValueError):
    pass


def number_name(value: float) -> str:
    text = f"{value:.3f}".rstrip("0").rstrip(".")
    return text.replace(".", "p")


@dataclass(frozen=True)
class Pin:
    rect: Rect
    layer: str
    finger: int | None = None
    side: str | None = None


@dataclass
class Device:
    """A device cell drawn by Magic, with the places its terminals land."""

    name: str
    kind: str
    params: dict
    gds: Path
    bbox: Rect
    pins: dict[str, list[Pin]] = field(default_factory=dict)
    _cell: gdstk.Cell | None = None

    @property
    def model(self) -> str:
        return f"sky130_fd_pr__{self.kind}"

    @property
    def columns(self) -> list[Pin]:
        """Source and drain columns from left to right; Magic puts a drain first."""
        return sorted(self.pins["drain"] + self.pins["source"], key=lambda pin: pin.rect.cx)

    def gate(self, finger: int, side: str) -> Pin:
        for pin in self.pins["gate"]:
            if pin.finger == finger and pin.side == side:
                return pin
        raise DeviceError(f"{self.name}: finger {finger} has no gate contact on the {side}")

    @property
    def cell(self) -> gdstk.Cell:
        if self._cell is None:
            library = gdstk.read_gds(str(self.gds))
            cells = {cell.name: cell for cell in library.cells}
            if self.name not in cells:
                raise DeviceError(f"{self.gds} holds no cell {self.name}")
            self._cell = cells[self.name]
        return self._cell

    def to_json(self) -> dict:
        return {
            "name": self.name,
            "kind": self.kind,
            "params": self.params,
            "bbox": self.bbox.as_list(),
            "pins": {
                terminal: [{"rect": pin.rect.as_list(), "layer": pin.layer, "finger": pin.finger, "side": pin.side}
                           for pin in pins]
                for terminal, pins in self.pins.items()
            },
        }

    @classmethod
    def from_json(cls, data: dict, gds: Path) -> "Device":
        pins = {
            terminal: [Pin(Rect(*item["rect"]), item["layer"], item["finger"], item["side"]) for item in items]
            for terminal, items in data["pins"].items()
        }
        return cls(data["name"], data["kind"], data["params"], gds, Rect(*data["bbox"]), pins)


def mos_name(kind: str, w: float, l: float, nf: int, top: bool, bottom: bool) -> str:
    contacts = ("t" if top else "") + ("b" if bottom else "")
    return f"{kind}_w{number_name(w)}_l{number_name(l)}_nf{nf}_{contacts}"


def check_mos(kind: str, w: float, l: float, nf: int) -> None:
    if kind not in MOS_LIMITS:
        known = ", ".join(sorted(MOS_LIMITS))
        raise DeviceError(f"unknown device {kind!r}; known devices are {known}")
    limits = MOS_LIMITS[kind]
    check_grid(w, f"{kind} width")
    check_grid(l, f"{kind} length")
    if w < limits["wmin"] - 1e-9:
        raise DeviceError(f"{kind} width {w} um is below the kit's minimum of {limits['wmin']} um")
    if l < limits["lmin"] - 1e-9:
        raise DeviceError(f"{kind} length {l} um is below the kit's minimum of {limits['lmin']} um")
    if not isinstance(nf, int) or nf < 1:
        raise DeviceError(f"{kind} finger count {nf!r} must be a whole number of at least 1")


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

    def mos(self, kind: str, w: float, l: float, nf: int = 1, top: bool = True, bottom: bool = True) -> Device:
        check_mos(kind, w, l, nf)
        if not (top or bottom):
            raise DeviceError(f"{kind}: a gate needs a contact on the top or the bottom")
        name = mos_name(kind, w, l, nf, top, bottom)
        if name in self.loaded:
            return self.loaded[name]
        params = {"w": w, "l": l, "nf": nf, "m": 1, "guard": 0, "topc": int(top), "botc": int(bottom),
                  "full_metal": 1}
        device = self._load(name) or self._draw(name, kind, params)
        self.loaded[name] = device
        return device

    def _load(self, name: str) -> Device | None:
        gds, record = self.folder / f"{name}.gds", self.folder / f"{name}.json"
        if not (gds.is_file() and record.is_file()):
            return None
        return Device.from_json(json.loads(record.read_text()), gds)

    def _draw(self, name: str, kind: str, params: dict) -> Device:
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
                tail = "\n".join(output.strip().splitlines()[-5:])
                raise DeviceError(f"Magic could not draw {name} (exit {result.returncode}):\n{tail}")
            device = read_mos(name, kind, params, drawn)
            gds, record = self.folder / f"{name}.gds", self.folder / f"{name}.json"
            os.replace(drawn, gds)
            device.gds = gds
            tmp_record = work / f"{name}.json"
            tmp_record.write_text(json.dumps(device.to_json(), indent=1))
            os.replace(tmp_record, record)
            return device
        finally:
            shutil.rmtree(work, ignore_errors=True)


def _rects(cell: gdstk.Cell, layer: str) -> list[Rect]:
    number, datatype = LAYERS[layer]
    found = []
    for polygon in cell.polygons:
        if polygon.layer == number and polygon.datatype == datatype:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            found.append(Rect(round(x0, 4), round(y0, 4), round(x1, 4), round(y1, 4)))
    return found


def read_mos(name: str, kind: str, params: dict, gds: Path) -> Device:
    """Find the gate, source, drain and bulk of a drawn transistor from its layers."""
    library = gdstk.read_gds(str(gds))
    cells = {cell.name: cell for cell in library.cells}
    if name not in cells:
        raise DeviceError(f"Magic wrote no cell {name} into {gds.name}")
    cell = cells[name]
    diffusions = _rects(cell, "diff")
    if len(diffusions) != 1:
        raise DeviceError(f"{name}: expected one diffusion, found {len(diffusions)}")
    diff = diffusions[0]
    fingers = sorted((r for r in _rects(cell, "poly") if r.y0 < diff.y0 and r.y1 > diff.y1), key=lambda r: r.cx)
    if len(fingers) != params["nf"]:
        raise DeviceError(f"{name}: expected {params['nf']} gate fingers, found {len(fingers)}")
    columns, gates = [], []
    for metal in _rects(cell, "met1"):
        if metal.y0 >= diff.y0 - 0.1 and metal.y1 <= diff.y1 + 0.1:
            columns.append(metal)
            continue
        side = "top" if metal.cy > diff.cy else "bottom"
        finger = min(range(len(fingers)), key=lambda index: abs(fingers[index].cx - metal.cx))
        gates.append(Pin(metal, "met1", finger, side))
    columns.sort(key=lambda r: r.cx)
    if len(columns) != params["nf"] + 1:
        raise DeviceError(f"{name}: expected {params['nf'] + 1} source and drain columns, found {len(columns)}")
    pins = {
        "drain": [Pin(rect, "met1", index) for index, rect in enumerate(columns) if index % 2 == 0],
        "source": [Pin(rect, "met1", index) for index, rect in enumerate(columns) if index % 2 == 1],
        "gate": sorted(gates, key=lambda pin: (pin.finger, pin.side)),
    }
    well = MOS_LIMITS[kind]["well"]
    if well:
        pins["bulk"] = [Pin(rect, well) for rect in _rects(cell, well)]
    else:
        pins["bulk"] = [Pin(diff, "substrate")]
    (x0, y0), (x1, y1) = cell.bounding_box()
    return Device(name, kind, dict(params), gds, Rect(x0, y0, x1, y1), pins, cell)
