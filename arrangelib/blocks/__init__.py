from __future__ import annotations

import tomllib
from dataclasses import dataclass
from pathlib import Path

from ..params import ParameterError
from ..primitives import GENERATORS
from ..spice import Subcircuit

FOLDER = Path(__file__).resolve().parent
SIZED = FOLDER.parent / "sizing" / "sized.toml"
INSTANCE_KEYS = ("name", "cell", "block", "nets", "triode")

# the input voltages at which the operating-point bench reads every device
POINTS = {"vi0600": 0.6, "vi1800": 1.8}

# Every p-tap ring lies in the one substrate, so a port that a primitive ties to its ring's p-tap must be
# the block's vss. An n-tap ring closes an n-well of its own, so a pfet cell's vdd may go to any net.
SUBSTRATE = "vss"


class BlockError(ValueError):
    pass


@dataclass(frozen=True)
class Instance:
    name: str
    cell: str
    params: dict
    nets: dict
    block: bool
    triode: tuple = ()


@dataclass(frozen=True)
class Block:
    name: str
    ports: tuple
    instances: tuple
    triode: dict = None
    probes: tuple = ()


def block_names(folder: Path = FOLDER) -> list[str]:
    return sorted(path.stem for path in Path(folder).glob("*.toml"))


def read_sized(path: Path = SIZED) -> dict:
    try:
        return tomllib.loads(Path(path).read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise BlockError(f"cannot read the sizing file {path}: {error}") from None


def read_block(name: str, folder: Path = FOLDER, sized: dict | None = None) -> Block:
    path = Path(folder) / f"{name}.toml"
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise BlockError(f"cannot read block {name} from {path}: {error}") from None
    return check_block(name, data, read_sized() if sized is None else sized)


def _sized_value(value, sized: dict, where: str):
    """A parameter given as {sized = "table.key"} takes that entry of the sizing file, also inside a list."""
    if isinstance(value, list):
        return [_sized_value(item, sized, where) for item in value]
    if not isinstance(value, dict):
        return value
    if set(value) != {"sized"} or not isinstance(value["sized"], str):
        raise BlockError(f"{where}: a table value must be {{sized = \"table.key\"}}, not {value!r}")
    entry = sized
    for key in value["sized"].split("."):
        if not isinstance(entry, dict) or key not in entry:
            raise BlockError(f"{where}: the sizing file has no {value['sized']!r}")
        entry = entry[key]
    if isinstance(entry, dict):
        raise BlockError(f"{where}: {value['sized']!r} is a table of the sizing file, not a value")
    return entry


def check_block(name: str, data: dict, sized: dict) -> Block:
    """The block's ports and instances, each instance's parameters checked against its generator."""
    unknown = sorted(set(data) - {"ports", "instance", "triode", "probes"})
    if unknown:
        raise BlockError(f"block {name}: unknown key {unknown[0]!r}; a block has ports, [[instance]], triode "
                         f"and probes")
    probes = data.get("probes", [])
    if not isinstance(probes, list) or not all(isinstance(net, str) and net for net in probes):
        raise BlockError(f"block {name}: probes must be a list of net names")
    nets_in_triode = data.get("triode", {})
    if not isinstance(nets_in_triode, dict) or any(
            not isinstance(points, list) or any(point not in POINTS for point in points)
            for points in nets_in_triode.values()):
        raise BlockError(f"block {name}: triode must be a table of net = [points of {', '.join(POINTS)}]")
    ports = data.get("ports")
    if not isinstance(ports, list) or not ports or not all(isinstance(port, str) and port for port in ports):
        raise BlockError(f"block {name}: ports must be a list of net names")
    if len(set(ports)) != len(ports):
        raise BlockError(f"block {name}: a port is listed twice")
    if SUBSTRATE not in ports:
        raise BlockError(f"block {name}: every block has a {SUBSTRATE} port, the substrate")
    entries = data.get("instance")
    if not isinstance(entries, list) or not entries or not all(isinstance(entry, dict) for entry in entries):
        raise BlockError(f"block {name}: no instances; write each as [[instance]]")

    instances, names = [], set()
    for number, entry in enumerate(entries, 1):
        where = f"block {name}: instance {entry.get('name', number)!r}"
        label = entry.get("name")
        if not isinstance(label, str) or not label.isidentifier():
            raise BlockError(f"{where}: name must be a word of letters, digits and underscores")
        if label.lower() in names:
            raise BlockError(f"{where}: named twice")
        names.add(label.lower())
        nets = entry.get("nets")
        if not isinstance(nets, dict) or not nets or not all(isinstance(net, str) for net in nets.values()):
            raise BlockError(f"{where}: nets must be a table of port = \"net\"")
        if ("cell" in entry) == ("block" in entry):
            raise BlockError(f"{where}: give either cell (a generator) or block (another block), not both or neither")
        triode = entry.get("triode", [])
        if not isinstance(triode, list) or any(point not in POINTS for point in triode):
            raise BlockError(f"{where}: triode must list points of {', '.join(POINTS)}, not {triode!r}")
        params = {key: _sized_value(value, sized, f"{where}: {key}")
                  for key, value in entry.items() if key not in INSTANCE_KEYS}
        if "block" in entry:
            if params:
                raise BlockError(f"{where}: an instance of a block takes no parameters, not {sorted(params)}")
            if entry["block"] == name:
                raise BlockError(f"{where}: a block cannot hold itself")
            instances.append(Instance(label, entry["block"], {}, dict(nets), True, tuple(triode)))
            continue
        cell = entry["cell"]
        if cell not in GENERATORS:
            raise BlockError(f"{where}: unknown cell {cell!r}; the generators are {', '.join(GENERATORS)}")
        try:
            checked = GENERATORS[cell].check(params)
        except ParameterError as error:
            raise BlockError(f"{where}: {error}") from None
        instances.append(Instance(label, cell, checked, dict(nets), False, tuple(triode)))
    used = {net for instance in instances for net in instance.nets.values()}
    stray = sorted(set(nets_in_triode) - used)
    if stray:
        raise BlockError(f"block {name}: triode names nets {stray} that no instance reaches")
    return Block(name, tuple(ports), tuple(instances), {net: tuple(points) for net, points in nets_in_triode.items()},
                 tuple(probes))


def cell_name(instance: Instance) -> str:
    return instance.cell if instance.block else GENERATORS[instance.cell].cell_name(**instance.params)


def check_nets(block: Block, circuits: dict) -> None:
    """Every port used, no net left on a single pin, and every substrate port on vss."""
    pins: dict[str, int] = {}
    for instance in block.instances:
        child = circuits[cell_name(instance)]
        missing = [port for port in child.ports if port not in instance.nets]
        extra = sorted(set(instance.nets) - set(child.ports))
        if missing or extra:
            raise BlockError(f"block {block.name}: instance {instance.name} of {child.name} leaves {missing} "
                             f"unconnected or names ports {extra} that it does not have")
        for port, net in instance.nets.items():
            pins[net] = pins.get(net, 0) + 1
            if port == SUBSTRATE and not instance.block and net != SUBSTRATE:
                raise BlockError(f"block {block.name}: instance {instance.name} ties its p-tap ring's {port} "
                                 f"to {net}, but the substrate is {SUBSTRATE}")
    unused = [port for port in block.ports if port not in pins]
    if unused:
        raise BlockError(f"block {block.name}: ports {unused} reach no instance")
    single = sorted(net for net, count in pins.items()
                    if count == 1 and net not in block.ports and net not in block.probes)
    if single:
        raise BlockError(f"block {block.name}: nets {single} reach a single pin")
    # a probe is a port of an inner block, left on its one pin so that a bench can read it
    for net in block.probes:
        reached = [instance for instance in block.instances if net in instance.nets.values()]
        if len(reached) != 1 or pins[net] != 1 or not reached[0].block:
            raise BlockError(f"block {block.name}: probe {net} must reach exactly one pin, a port of an inner "
                             f"block, but reaches {pins.get(net, 0)}")


def cell_builder(devices, out: Path | None = None):
    """A function (generator, params) -> the cell's subcircuit, each cell built once and, given out, written
    there beside the swept cells for the layout to come."""
    from ..build import write_cell
    built = {}

    def build_cell(generator: str, params: dict):
        cell = GENERATORS[generator].cell_name(**params)
        if cell not in built:
            layout, circuit = GENERATORS[generator].build(devices, **params)
            if out is not None:
                write_cell(out, layout, circuit)
            built[cell] = circuit
        return built[cell]

    return build_cell


def subcircuit(name: str, build_cell, folder: Path = FOLDER, sized: dict | None = None,
               within: tuple = ()) -> Subcircuit:
    """The block's subcircuit, its instances' cells made by build_cell(generator, params) -> Subcircuit."""
    if name in within:
        raise BlockError(f"block {name} holds itself through {' / '.join(within)}")
    block = read_block(name, folder, sized)
    circuits = {}
    for instance in block.instances:
        if instance.block:
            child = subcircuit(instance.cell, build_cell, folder, sized, within + (name,))
        else:
            child = build_cell(instance.cell, instance.params)
        circuits[child.name] = child
    check_nets(block, circuits)
    circuit = Subcircuit(name, list(block.ports))
    for instance in block.instances:
        circuit.instance(instance.name, circuits[cell_name(instance)], instance.nets)
    return circuit
