import shutil
from pathlib import Path

import gdstk
import pytest

from arrangelib.blocks import cell_builder
from arrangelib.build import build_cell, read_cases
from arrangelib.devices import DeviceCache
from arrangelib.kit import CUTS, LAYERS
from arrangelib.primitives import GENERATORS

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "primitives.toml"
BUILD = ROOT / "build"
METALS = ("met1", "met2", "met3")
VIAS = ("via1", "via2")


def swept_cases(generator: str) -> list[dict]:
    """The parameters of every swept case of one generator."""
    return [params for name, params in read_cases(CASES) if name == generator]


def files_under(folder: Path) -> list[Path]:
    return [path for path in folder.rglob("*") if path.is_file()] if folder.exists() else []


def newest_source() -> float:
    checks = ROOT / "arrangelib" / "checks"
    sources = [path for path in (ROOT / "arrangelib").rglob("*.py") if checks not in path.parents] + [CASES]
    return max(path.stat().st_mtime for path in sources)


def shapes_of(owner, layer: str) -> list[gdstk.Polygon]:
    """A cell's or a reference's polygons on one layer, those of placed cells included."""
    return owner.get_polygons(layer=LAYERS[layer][0], datatype=LAYERS[layer][1])


def middle(polygon) -> tuple[float, float]:
    (x0, y0), (x1, y1) = polygon.bounding_box()
    return (x0 + x1) / 2, (y0 + y1) / 2


class MetalNets:
    """Metal traced from drawn shapes alone: merged on each of met1 to met3, and joined where a via's
    centre lies inside the metal below and above it."""

    def __init__(self, shapes):
        self.pieces = [(layer, polygon) for layer in METALS for polygon in gdstk.boolean(shapes(layer), [], "or")]
        self.parent = list(range(len(self.pieces)))
        self.cuts = []
        for via in VIAS:
            lower, upper = CUTS[via]
            for polygon in shapes(via):
                below, above = self.holding(lower, middle(polygon)), self.holding(upper, middle(polygon))
                self.parent[self.find(below)] = self.find(above)
                self.cuts.append((via, below))

    def find(self, index: int) -> int:
        while self.parent[index] != index:
            self.parent[index] = self.parent[self.parent[index]]
            index = self.parent[index]
        return index

    def holding(self, layer: str, point) -> int:
        """The one merged piece of a layer that holds the point."""
        found = [index for index, (on, polygon) in enumerate(self.pieces)
                 if on == layer and gdstk.inside([point], polygon)[0]]
        assert len(found) == 1, (layer, point, len(found))
        return found[0]


@pytest.fixture(scope="session")
def device_cache():
    return DeviceCache(BUILD / "devices")


@pytest.fixture(scope="session")
def block_cells(device_cache):
    """The block tables' cells, each built once from the device cache for every test that writes a block."""
    return cell_builder(device_cache)


@pytest.fixture(scope="session")
def swept(device_cache):
    """Every case of the size sweep, as make layout left it in build/, rebuilt there only when missing or stale."""
    cases = read_cases(CASES)
    cells = [GENERATORS[generator].cell_name(**params) for generator, params in cases]
    views = [BUILD / folder / f"{cell}.{folder}" for cell in cells for folder in ("gds", "spice")]
    source = newest_source()
    if not all(view.is_file() and view.stat().st_mtime >= source for view in views):
        cells = [build_cell(device_cache, BUILD, generator, params) for generator, params in cases]
    return BUILD, cells


@pytest.fixture
def fake_magic(tmp_path):
    def make(body: str) -> Path:
        script = tmp_path / "fake-magic"
        script.write_text("#!/bin/sh\n" + body + "\n")
        script.chmod(0o755)
        return script
    return make


@pytest.fixture
def magic_on_path():
    if shutil.which("magic") is None:
        pytest.fail("Magic is not installed; the device export cannot be tested")
