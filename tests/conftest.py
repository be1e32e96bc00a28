import shutil
from pathlib import Path

import pytest

from arrangelib.build import build_cell, read_cases
from arrangelib.devices import DeviceCache

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "primitives.toml"


def files_under(folder: Path) -> list[Path]:
    return [path for path in folder.rglob("*") if path.is_file()] if folder.exists() else []


@pytest.fixture(scope="session")
def device_cache(tmp_path_factory):
    return DeviceCache(tmp_path_factory.mktemp("devices"))


@pytest.fixture(scope="session")
def swept(tmp_path_factory, device_cache):
    """Every case of the size sweep, built once into a folder of the test session."""
    out = tmp_path_factory.mktemp("build")
    cells = [build_cell(device_cache, out, generator, params) for generator, params in read_cases(CASES)]
    return out, cells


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
