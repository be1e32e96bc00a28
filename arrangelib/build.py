from __future__ import annotations

import argparse
import json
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
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError, RecursionError) as error:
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
        if not entries:
            raise CaseError(f"{path}: {generator} has no cases")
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
        # mkstemp makes the file private; a built view gets the mode any new file would
        umask = os.umask(0)
        os.umask(umask)
        os.chmod(temporary, 0o666 & ~umask)
        os.replace(temporary, path)
    except BaseException:
        os.unlink(temporary)
        raise


def write_cell(out: Path, layout, circuit) -> str:
    for folder in ("gds", "spice", "reports"):
        (out / folder).mkdir(parents=True, exist_ok=True)
    _write(out / "gds" / f"{layout.name}.gds", layout.write)
    _write(out / "spice" / f"{layout.name}.spice", lambda name: Path(name).write_text(circuit.text()))
    if layout.report is not None:
        text = json.dumps(layout.report, indent=1) + "\n"
        _write(out / "reports" / f"{layout.name}.json", lambda name: Path(name).write_text(text))
    return layout.name


def build_cell(devices: DeviceCache, out: Path, generator: str, params: dict) -> str:
    return write_cell(out, *GENERATORS[generator].build(devices, **params))


def one_line(error: BaseException) -> str:
    """An error's message on one line; only an unforeseen kind of error is named."""
    text = " ".join(str(error).split()) or "no message"
    known = isinstance(error, (ValueError, KitError, OSError))
    return text if known else f"{type(error).__name__}: {text}"


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m arrangelib.build")
    parser.add_argument("cases", type=Path)
    parser.add_argument("--out", type=Path, default=Path("build"))
    parser.add_argument("--kit", default=None)
    parser.add_argument("--sensitive", action="store_true",
                        help="print the cells whose generator carries its own ring, and build nothing")
    arguments = parser.parse_args(argv)
    try:
        cases = read_cases(arguments.cases)
        if arguments.sensitive:
            for generator, params in cases:
                if GENERATORS[generator].sensitive:
                    print(GENERATORS[generator].cell_name(**params))
            return 0
        devices = DeviceCache(arguments.out / "devices", find_kit(arguments.kit))
        devices.remove_leftovers()
    except Exception as error:
        print(f"error: {one_line(error)}", file=sys.stderr)
        return 1

    # every cell is built before any is written, so that a failed case leaves no cell of this run
    built, counts = [], {}
    for generator, params in cases:
        counts[generator] = counts.get(generator, 0) + 1
        try:
            built.append(GENERATORS[generator].build(devices, **params))
        except Exception as error:
            print(f"error: {arguments.cases}: {generator} case {counts[generator]}: {one_line(error)}",
                  file=sys.stderr)
            return 1

    try:
        for layout, circuit in built:
            print(write_cell(arguments.out, layout, circuit))
            for note in layout.notes:
                print(f"note: {layout.name}: {note}", file=sys.stderr)
    except Exception as error:
        print(f"error: {one_line(error)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
