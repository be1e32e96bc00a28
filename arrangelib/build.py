from __future__ import annotations

import argparse
import os
import sys
import tempfile
import tomllib
from pathlib import Path

from .devices import DeviceCache
from .kit import KitError, find_kit
from .params import ParameterError
from .primitives import GENERATORS


class CaseError(ValueError):
    pass


def read_cases(path: Path) -> list[tuple[str, dict]]:
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise CaseError(f"cannot read cases from {path}: {error}") from error
    return check_cases(data, path)


def check_cases(data: dict, path) -> list[tuple[str, dict]]:
    """Every case, each checked against its generator's parameter types and ranges."""
    cases, names = [], {}
    for generator, entries in data.items():
        if generator not in GENERATORS:
            raise CaseError(f"{path}: unknown generator {generator!r}; known are {', '.join(GENERATORS)}")
        if not isinstance(entries, list) or not all(isinstance(entry, dict) for entry in entries):
            raise CaseError(f"{path}: {generator} must be a list of cases, written [[{generator}]]")
        for number, entry in enumerate(entries, 1):
            where = f"{path}: {generator} case {number}"
            try:
                params = GENERATORS[generator].check(entry)
            except ParameterError as error:
                raise CaseError(f"{where}: {error}") from None
            name = GENERATORS[generator].cell_name(**params)
            if name in names:
                raise CaseError(f"{where}: cell {name} is already made by {names[name]}")
            names[name] = f"{generator} case {number}"
            cases.append((generator, params))
    if not cases:
        raise CaseError(f"{path}: no cases")
    return cases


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
    layout, circuit = GENERATORS[generator].build(devices, **params)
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
    except Exception as error:
        # every failure is one line; only an unforeseen one names its type
        text = " ".join(str(error).split()) or "no message"
        known = isinstance(error, (ValueError, KitError, OSError))
        print(f"error: {text}" if known else f"error: {type(error).__name__}: {text}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
