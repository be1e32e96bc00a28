from __future__ import annotations

from dataclasses import dataclass, field


def value(number: float) -> str:
    return f"{number:.4g}"


@dataclass
class Subcircuit:
    """A SPICE subcircuit written from a generator's parameters, apart from its layout."""

    name: str
    ports: list[str]
    lines: list[str] = field(default_factory=list)
    counts: dict[str, int] = field(default_factory=dict)

    def _instance_name(self, prefix: str) -> str:
        self.counts[prefix] = self.counts.get(prefix, 0) + 1
        return f"X{prefix}{self.counts[prefix]}"

    def mos(self, kind: str, drain: str, gate: str, source: str, bulk: str,
            w: float, l: float, prefix: str | None = None) -> None:
        for net in (drain, gate, source, bulk):
            if not net or any(character.isspace() for character in net):
                raise ValueError(f"{self.name}: bad net name {net!r}")
        name = self._instance_name(prefix or ("MN" if kind.startswith("nfet") else "MP"))
        self.lines.append(f"{name} {drain} {gate} {source} {bulk} sky130_fd_pr__{kind} L={value(l)} W={value(w)}")

    def text(self) -> str:
        body = "\n".join(self.lines)
        return f".subckt {self.name} {' '.join(self.ports)}\n{body}\n.ends {self.name}\n"
