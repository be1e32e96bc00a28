import shutil
from pathlib import Path

import pytest

from arrangelib.build import build_cell, read_cases
from arrangelib.devices import DeviceCache
from arrangelib.primitives import GENERATORS

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "primitives.toml"
BUILD = ROOT / "build"


def swept_cases(generator: str) -> list[dict]:
    """The parameters of every swept case of one generator."""
    return [params for name, params in read_cases(CASES) if name == generator]


def files_under(folder: Path) -> list[Path]:
    return [path for path in folder.rglob("*") if path.is_file()] if folder.exists() else []


def newest_source() -> float:
    checks = ROOT / "arrangelib" / "checks"
    sources = [path for path in (ROOT / "arrangelib").rglob("*.py") if checks not in path.parents] + [CASES]
    return max(path.stat().st_mtime for path in sources)


@pytest.fixture(scope="session")
def device_cache():
    return DeviceCache(BUILD / "devices")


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
