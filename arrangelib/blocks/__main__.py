from __future__ import annotations

import argparse
import sys
from pathlib import Path

from ..build import _write, one_line
from ..devices import DeviceCache
from ..kit import find_kit
from . import FOLDER, block_names, cell_builder, subcircuit


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m arrangelib.blocks")
    parser.add_argument("names", nargs="*", help="blocks to write; every block in arrangelib/blocks by default")
    parser.add_argument("--out", type=Path, default=Path("build"))
    parser.add_argument("--folder", type=Path, default=FOLDER)
    arguments = parser.parse_args(argv)
    try:
        names = arguments.names or block_names(arguments.folder)
        if not names:
            raise ValueError(f"no block in {arguments.folder}")
        devices = DeviceCache(arguments.out / "devices", find_kit())
        devices.remove_leftovers()
        build_cell = cell_builder(devices, arguments.out)
        circuits = [subcircuit(name, build_cell, arguments.folder) for name in names]
        (arguments.out / "spice").mkdir(parents=True, exist_ok=True)
        for circuit in circuits:
            text = circuit.text()
            _write(arguments.out / "spice" / f"{circuit.name}.spice", lambda path: Path(path).write_text(text))
            print(circuit.name)
    except Exception as error:
        print(f"error: {one_line(error)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
