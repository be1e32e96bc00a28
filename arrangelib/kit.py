import math
import os
import re
import shutil
from dataclasses import dataclass
from pathlib import Path


class KitError(RuntimeError):
    pass


GRID = 0.005

# Magic's device generators draw each device about its centre and snap w/2 and l/2 to the grid,
# so only widths and lengths on this coarser step come out as asked
DRAWN_GRID = 0.01

# gds layer and datatype of each drawn layer
LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "li1": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via1": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "capm": (89, 44),
    "polyres": (66, 13),
    "urpm": (79, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "npc": (95, 20),
}

# text and pin purposes of each routing layer
LABELS = {
    "li1": ((67, 5), (67, 16)),
    "met1": ((68, 5), (68, 16)),
    "met2": ((69, 5), (69, 16)),
    "met3": ((70, 5), (70, 16)),
    "met4": ((71, 5), (71, 16)),
}


@dataclass(frozen=True)
class Rules:
    width: dict
    space: dict
    cut: dict
    cut_space: dict
    below: dict
    above: dict
    area: dict
    implant_enclosure: float = 0.125
    well_enclosure: float = 0.18
    tap_reach: float = 15.0


# cut name -> (lower layer, upper layer); enclosures below and above are (all sides, one axis)
CUTS = {
    "licon": ("tap", "li1"),
    "mcon": ("li1", "met1"),
    "via1": ("met1", "met2"),
    "via2": ("met2", "met3"),
}

SKY130_RULES = Rules(
    width={"li1": 0.17, "met1": 0.14, "met2": 0.14, "met3": 0.3, "met4": 0.3, "tap": 0.15},
    space={"li1": 0.17, "met1": 0.14, "met2": 0.14, "met3": 0.3, "met4": 0.3, "tap": 0.27, "diff": 0.27},
    cut={"licon": 0.17, "mcon": 0.17, "via1": 0.15, "via2": 0.2},
    cut_space={"licon": 0.17, "mcon": 0.19, "via1": 0.17, "via2": 0.2},
    below={"licon": (0.12, 0.12), "mcon": (0.0, 0.0), "via1": (0.055, 0.085), "via2": (0.04, 0.085)},
    above={"licon": (0.0, 0.08), "mcon": (0.03, 0.06), "via1": (0.055, 0.085), "via2": (0.065, 0.065)},
    area={"li1": 0.0561, "met1": 0.083, "met2": 0.0676, "met3": 0.24},
)

XHIGH_PO_WIDTHS = (0.35, 0.69, 1.41, 2.85, 5.73)

# Magic's own bounds for one cap_mim_m3_1 unit, in um
MIM_LIMITS = {"least": 2.0, "most": 30.0}

# Magic draws xhigh_po bodies down to 0.5 um, but a unit of exactly 0.5 um fails its own P+ poly.1a
# check at every kit width, so the shortest body allowed is one drawn step longer
XHIGH_PO_LEAST = 0.51

MOS_LIMITS = {
    "nfet_01v8": {"wmin": 0.42, "lmin": 0.15, "well": None},
    "pfet_01v8": {"wmin": 0.42, "lmin": 0.15, "well": "nwell"},
}


@dataclass(frozen=True)
class Kit:
    name: str
    root: Path

    @property
    def magicrc(self) -> Path:
        return self.root / self.name / "libs.tech" / "magic" / f"{self.name}.magicrc"

    @property
    def rules(self) -> Rules:
        return SKY130_RULES

    @property
    def spice_library(self) -> Path:
        return self.root / self.name / COMBINED_LIBRARY


# Every deck loads the combined library, as signoff does. The older ngspice library reads the
# width-specific xhigh_po models about 8 % lower and keeps a temperature coefficient that the
# combined one drops, so no figure from it or from the reference cards carries over.
COMBINED_LIBRARY = "libs.tech/combined/sky130.lib.spice"
OTHER_MODELS = ("libs.tech/ngspice", "libs.ref/")


def check_deck(text: str) -> None:
    """Refuse an ngspice deck that loads models from anywhere but the kit's combined library."""
    for other in OTHER_MODELS:
        if other in text:
            raise KitError(f"the deck names {other}; every deck loads {COMBINED_LIBRARY} alone")
    libraries = re.findall(r"^\s*\.lib\s+(\S+)", text, re.MULTILINE | re.IGNORECASE)
    if not libraries:
        raise KitError(f"the deck loads no model library; every deck loads {COMBINED_LIBRARY}")
    for library in libraries:
        if not library.strip("\"'").endswith(COMBINED_LIBRARY):
            raise KitError(f"the deck loads {library}; every deck loads {COMBINED_LIBRARY} alone")


def find_kit(name: str | None = None) -> Kit:
    name = name or os.environ.get("PDK", "sky130A")
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    if not name.startswith("sky130"):
        raise KitError(f"kit {name!r} is not supported: arrangelib draws for sky130 only")
    kit = Kit(name, Path(root))
    if not kit.magicrc.is_file():
        raise KitError(f"kit {name!r} is not installed: {kit.magicrc} is missing")
    return kit


def find_magic() -> str:
    magic = os.environ.get("MAGIC", "magic")
    path = shutil.which(magic)
    if path is None:
        raise KitError(f"Magic was not found ({magic!r} is not on PATH)")
    return path


def on_grid(value: float, grid: float = GRID) -> bool:
    steps = value / grid
    return abs(steps - round(steps)) < 1e-6


def check_grid(value: float, what: str = "") -> float:
    if not on_grid(value):
        raise ValueError(f"{what} {value} um is not on the {GRID} um grid".lstrip())
    return round(round(value / GRID) * GRID, 6)


def check_drawable(value: float, what: str = "") -> float:
    if not on_grid(value, DRAWN_GRID):
        steps = value / DRAWN_GRID
        below, above = (round(step * DRAWN_GRID, 6) for step in (math.floor(steps), math.ceil(steps)))
        raise ValueError(f"{what} {value} um cannot be drawn exactly, since Magic draws device sizes on a "
                         f"{DRAWN_GRID} um grid; the nearest drawable values are {below:g} and {above:g} um".lstrip())
    return round(round(value / DRAWN_GRID) * DRAWN_GRID, 6)
