from __future__ import annotations

from dataclasses import dataclass, field

from .kit import GRID, XHIGH_PO_WIDTHS, on_grid


def value(number: float) -> str:
    """A size in um with every digit it was drawn with, which on the 0.005 um grid is at most three decimals."""
    if not on_grid(number):
        raise ValueError(f"size {number!r} um is not on the {GRID} um grid, so it cannot be stated as drawn")
    return f"{round(number / GRID) * GRID:.3f}".rstrip("0").rstrip(".")


@dataclass
class Subcircuit:
    """A SPICE subcircuit written from a generator's parameters or a block's table, apart from its layout."""

    name: str
    ports: list[str]
    lines: list[str] = field(default_factory=list)
    counts: dict[str, int] = field(default_factory=dict)
    children: dict[str, "Subcircuit"] = field(default_factory=dict)
    names: set[str] = field(default_factory=set)

    def _check_nets(self, *nets: str) -> None:
        for net in nets:
            if not isinstance(net, str) or not net or any(character.isspace() for character in net):
                raise ValueError(f"{self.name}: bad net name {net!r}")

    def _next_name(self, prefix: str) -> str:
        self.counts[prefix] = self.counts.get(prefix, 0) + 1
        return self._claim(f"X{prefix}{self.counts[prefix]}")

    def _claim(self, name: str) -> str:
        if name.lower() in self.names:
            raise ValueError(f"{self.name}: instance {name} is named twice")
        self.names.add(name.lower())
        return name

    def mos(self, kind: str, drain: str, gate: str, source: str, bulk: str, w: float, l: float) -> None:
        self._check_nets(drain, gate, source, bulk)
        name = self._next_name("MN" if kind.startswith("nfet") else "MP")
        self.lines.append(f"{name} {drain} {gate} {source} {bulk} sky130_fd_pr__{kind} L={value(l)} W={value(w)}")

    def resistor(self, width: float, a: str, b: str, bulk: str, length: float) -> None:
        """One res_xhigh_po unit of a kit width, its body length in um."""
        self._check_nets(a, b, bulk)
        if width not in XHIGH_PO_WIDTHS:
            known = ", ".join(f"{known:g}" for known in XHIGH_PO_WIDTHS)
            raise ValueError(f"{self.name}: res_xhigh_po has no width {width!r}; the kit's widths are {known} um")
        model = f"sky130_fd_pr__res_xhigh_po_{width:.2f}".replace(".", "p")
        self.lines.append(f"{self._next_name('R')} {a} {b} {bulk} {model} L={value(length)}")

    def mim(self, top: str, bottom: str, w: float, l: float) -> None:
        """One cap_mim_m3_1 unit, top plate first."""
        self._check_nets(top, bottom)
        self.lines.append(f"{self._next_name('C')} {top} {bottom} sky130_fd_pr__cap_mim_m3_1 W={value(w)} L={value(l)}")

    def instance(self, name: str, child: "Subcircuit", nets: dict[str, str]) -> None:
        """An instance of another subcircuit, every one of its ports given a net by name."""
        unknown = sorted(set(nets) - set(child.ports))
        missing = [port for port in child.ports if port not in nets]
        if unknown or missing:
            raise ValueError(f"{self.name}: instance {name} of {child.name} has unknown ports {unknown} "
                             f"or leaves {missing} unconnected")
        self._check_nets(*nets.values())
        known = self.children.get(child.name)
        if known is not None and known.text() != child.text():
            raise ValueError(f"{self.name}: two different subcircuits are named {child.name}")
        self.children[child.name] = child
        self.lines.append(f"{self._claim('X' + name)} {' '.join(nets[port] for port in child.ports)} {child.name}")

    def text(self) -> str:
        """The subcircuit after those of its children, each written once."""
        written: dict[str, str] = {}
        self._collect(written)
        return "".join(written.values())

    def _collect(self, written: dict[str, str]) -> None:
        for child in self.children.values():
            child._collect(written)
        body = "\n".join(self.lines)
        written.setdefault(self.name, f".subckt {self.name} {' '.join(self.ports)}\n{body}\n.ends {self.name}\n")
