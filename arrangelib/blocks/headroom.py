from __future__ import annotations

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from . import FOLDER, POINTS, BlockError, cell_builder, read_block, read_sized

BEGIN = "* probes written by python3 -m arrangelib.blocks.headroom from the block tables; do not edit below"
END = "* end of probes"
SOURCE = "vvin"
KIT_MOS = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__([np]fet_\w+)\s", re.IGNORECASE)


@dataclass(frozen=True)
class Device:
    path: str
    kind: str
    triode: tuple


def top_instances(deck: str) -> list[tuple[str, str]]:
    """The deck's own instances of blocks, as (instance, block), from the part above the probes."""
    found = []
    for line in deck.split("\n"):
        words = line.split()
        if words and words[0].lower().startswith("x") and not line.startswith("*"):
            found.append((words[0].lower(), words[-1]))
    return found


def branch_nets(lines: list[str]) -> dict[str, str]:
    """The net each transistor's branch drives: its drain, or for the lower device of a cascode, the drain of the
    device standing on it."""
    parsed = [match.groups() for match in map(KIT_MOS.match, lines) if match]
    above = {source: drain for _, drain, _, source, _, _ in parsed}
    return {name: above.get(drain, drain) for name, drain, _, _, _, _ in parsed}


def devices_of(block_name: str, path: str, circuits, folder: Path, sized: dict, triode: tuple = ()) -> list[Device]:
    """Every kit transistor under a block, named as ngspice names it, with the points where it is meant to be
    in triode: those of its instance, and those of the block net its branch drives. A dummy, whose drain, gate
    and source share one net, carries no current and is left out."""
    block = read_block(block_name, folder, sized)
    found = []
    for instance in block.instances:
        where = f"{path}.x{instance.name.lower()}"
        meant = tuple(sorted(set(triode) | set(instance.triode)))
        if instance.block:
            found += devices_of(instance.cell, where, circuits, folder, sized, meant)
            continue
        lines = circuits(instance.cell, instance.params).lines
        branches = branch_nets(lines)
        for line in lines:
            match = KIT_MOS.match(line)
            if match is None:
                continue
            name, drain, gate, source, _, kind = match.groups()
            if drain == gate == source:
                continue
            net = instance.nets.get(branches[name])
            points = tuple(sorted(set(meant) | set((block.triode or {}).get(net, ()))))
            found.append(Device(f"{where}.{name.lower()}.msky130_fd_pr__{kind.lower()}", kind.lower(), points))
    return found


def analysis(deck: str) -> str:
    """The analysis that each point runs, from a line '* each point runs: ...' of the deck; op by default."""
    found = re.findall(r"^\*\s*each point runs:\s*(\S.*?)\s*$", deck, re.MULTILINE)
    if len(found) > 1:
        raise BlockError("the deck names the analysis of each point more than once")
    return found[0] if found else "op"


def probes(devices: list[Device], command: str = "op") -> str:
    """The deck's control part: at each point, |Vds| - |Vdsat| of every device, the least of those not meant
    to be in triode printed in mV, and every device's figure echoed with its name for reading."""
    if not devices:
        raise BlockError("the operating-point deck holds no transistor of a block")
    lines = [BEGIN, ".control", "* one thread a run, since ngspice otherwise takes two for the device models",
             "set num_threads = 1"]
    for point, volts in POINTS.items():
        lines += [f"alter {SOURCE} dc={volts:g}", command]
        names = []
        for number, device in enumerate(devices, 1):
            probe = f"@m{device.path}"
            variable = f"h{number}"
            lines.append(f"let {variable} = 1000 * (abs({probe}[vds]) - abs({probe}[vdsat]))")
            lines.append(f"echo \"headroom {point} $&{variable} mV {device.path}"
                         f"{' (meant to be in triode)' if point in device.triode else ''}\"")
            if point not in device.triode:
                names.append(variable)
        if not names:
            raise BlockError(f"at {point} every device is meant to be in triode, so nothing is held")
        lines.append(f"compose heads_{point} values {' '.join(names)}")
        lines.append(f"let least_{point}_mv = vecmin(heads_{point})")
        lines.append(f"print least_{point}_mv")
        lines.append(f"set least_{point} = \"$&least_{point}_mv\"")
    # Each op makes a plot of its own, so the points' figures are carried to the last one as variables.
    kept = []
    for point in POINTS:
        lines.append(f"let kept_{point} = $least_{point}")
        kept.append(f"kept_{point}")
    lines += [f"compose leasts values {' '.join(kept)}", "let least_headroom_mv = vecmin(leasts)",
              "print least_headroom_mv", ".endc", END]
    return "\n".join(lines) + "\n"


def rewrite(deck: str, circuits, folder: Path = FOLDER, sized: dict | None = None) -> str:
    """The deck with its probe part written afresh from the block tables."""
    sized = read_sized() if sized is None else sized
    head, begin, rest = deck.partition(BEGIN)
    if not begin or END not in rest:
        raise BlockError(f"the deck has no probe part between '{BEGIN}' and '{END}'")
    tail = rest.split(END, 1)[1]
    found = []
    for instance, block in top_instances(head):
        if (Path(folder) / f"{block}.toml").exists():
            found += devices_of(block, f".{instance}", circuits, folder, sized)
    return head + probes(found, analysis(head)) + tail.lstrip("\n")


def main(argv: list[str] | None = None) -> int:
    from ..build import one_line
    from ..devices import DeviceCache
    from ..kit import find_kit

    parser = argparse.ArgumentParser(prog="python3 -m arrangelib.blocks.headroom")
    parser.add_argument("deck", type=Path)
    parser.add_argument("--check", action="store_true", help="fail if the committed probes differ from the tables")
    parser.add_argument("--out", type=Path, default=Path("build"))
    arguments = parser.parse_args(argv)
    try:
        circuits = cell_builder(DeviceCache(arguments.out / "devices", find_kit()))
        text = arguments.deck.read_text()
        fresh = rewrite(text, circuits)
        if arguments.check:
            if fresh != text:
                print(f"error: {arguments.deck} is out of date; run python3 -m arrangelib.blocks.headroom "
                      f"{arguments.deck}", file=sys.stderr)
                return 1
            return 0
        arguments.deck.write_text(fresh)
    except Exception as error:
        print(f"error: {one_line(error)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
