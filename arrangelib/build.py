from __future__ import annotations

import argparse
import os
import sys
import tempfile
import tomllib
from pathlib import Path

from .devices import DeviceCache, DeviceError
from .kit import KitError, find_kit
from .primitives.guardring import build_guardring, ring_name
from .primitives.tgate import build_tgate, tgate_name

GENERATORS = {
    "guardring": (build_guardring, ring_name, ("kind", "width", "height")),
    "tgate": (build_tgate, tgate_name, ("wiring", "wn", "wp", "l", "well")),
}
OPTIONAL = {"well": False}


def read_cases(path: Path) -> list[tuple[str, dict]]:
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ValueError(f"cannot read cases from {path}: {error}") from error
    cases = []
    for generator, entries in data.items():
        if generator not in GENERATORS:
            raise ValueError(f"{path}: unknown generator {generator!r}")
        keys = GENERATORS[generator][2]
        for entry in entries:
            unknown = set(entry) - set(keys)
            missing = [key for key in keys if key not in entry and key not in OPTIONAL]
            if unknown or missing:
                raise ValueError(f"{path}: {generator} case {entry} has unknown keys {sorted(unknown)} "
                                 f"or misses {missing}")
            cases.append((generator, {key: entry.get(key, OPTIONAL.get(key)) for key in keys}))
    return cases


def cell_name(generator: str, params: dict) -> str:
    return GENERATORS[generator][1](**params)


def _write(path: Path, write) -> None:
    handle, temporary = tempfile.mkstemp(prefix=f".{path.name}.", dir=path.parent)
    os.close(handle)
    try:
        write(temporary)
        os.replace(temporary, path)
    except BaseException:
        os.unlink(temporary)
        raise


def build_cell(devices: DeviceCache, out: Path, generator: str, params: dict) -> str:
    layout, circuit = GENERATORS[generator][0](devices, **params)
    for folder in ("gds", "spice"):
        (out / folder).mkdir(parents=True, exist_ok=True)
    _write(out / "gds" / f"{layout.name}.gds", layout.write)
    _write(out / "spice" / f"{layout.name}.spice", lambda name: Path(name).write_text(circuit.text()))
    return layout.name


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m arrangelib.build")
    parser.add_argument("cases", type=Path)
    parser.add_argument("--out", type=Path, default=Path("build"))
    parser.add_argument("--kit", default=None)
    arguments = parser.parse_args(argv)
    try:
        cases = read_cases(arguments.cases)
        devices = DeviceCache(arguments.out / "devices", find_kit(arguments.kit))
        for generator, params in cases:
            print(build_cell(devices, arguments.out, generator, params))
    except (ValueError, KitError, DeviceError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
