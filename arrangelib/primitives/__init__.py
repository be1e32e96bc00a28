from __future__ import annotations

from dataclasses import dataclass
from typing import Callable

from ..kit import MOS_LIMITS
from ..params import Choice, Count, Counts, Flag, Length, ParameterError
from .diffpair import build_diffpair, diffpair_name
from .guardring import build_guardring, ring_name
from .mirror import POLARITIES, build_mirror, mirror_name
from .placement import PATTERNS
from .tgate import WIRINGS, build_tgate, check_wiring, tgate_name
from .tile import KINDS


@dataclass(frozen=True)
class Generator:
    """A primitive generator, the types and ranges of its parameters, and whether it carries its own ring."""

    build: Callable
    cell_name: Callable
    params: dict
    sensitive: bool
    combination: Callable | None = None

    def check(self, entry: dict) -> dict:
        """The parameters of one case, each of its declared type and in range, with defaults filled in."""
        unknown = sorted(set(entry) - set(self.params))
        if unknown:
            raise ParameterError(f"unknown key {unknown[0]!r}; known are {', '.join(self.params)}")
        checked = {}
        for key, kind in self.params.items():
            if key in entry:
                try:
                    checked[key] = kind.check(entry[key])
                except ParameterError as error:
                    raise ParameterError(f"key {key!r} {error}") from None
            elif kind.default is None:
                raise ParameterError(f"key {key!r} is missing")
            else:
                checked[key] = kind.default
        if self.combination is not None:
            try:
                self.combination(**checked)
            except ValueError as error:
                raise ParameterError(str(error)) from None
        return checked


NFET, PFET = MOS_LIMITS["nfet_01v8"], MOS_LIMITS["pfet_01v8"]

GENERATORS = {
    "guardring": Generator(build_guardring, ring_name, sensitive=False, params={
        "kind": Choice(tuple(KINDS)),
        "width": Length(0.005, 1000.0),
        "height": Length(0.005, 1000.0),
    }),
    "tgate": Generator(build_tgate, tgate_name, sensitive=False, params={
        "wiring": Choice(WIRINGS),
        "wn": Length(NFET["wmin"], 100.0, drawn=True),
        "wp": Length(PFET["wmin"], 100.0, drawn=True),
        "l": Length(max(NFET["lmin"], PFET["lmin"]), 100.0, drawn=True),
        "well": Flag(default=False),
    }, combination=lambda wiring, well, **sizes: check_wiring(wiring, well)),
    "mirror": Generator(build_mirror, mirror_name, sensitive=True, params={
        "polarity": Choice(POLARITIES),
        "w": Length(max(NFET["wmin"], PFET["wmin"]), 100.0, drawn=True),
        "l": Length(max(NFET["lmin"], PFET["lmin"]), 100.0, drawn=True),
        "ratios": Counts(1, 16, 1, 8),
        "cascode": Flag(default=False),
        "dummies": Count(0, 4, default=1),
        "gate": Flag(default=False),
    }),
    "diffpair": Generator(build_diffpair, diffpair_name, sensitive=True, params={
        "polarity": Choice(POLARITIES),
        "w": Length(max(NFET["wmin"], PFET["wmin"]), 100.0, drawn=True),
        "l": Length(max(NFET["lmin"], PFET["lmin"]), 100.0, drawn=True),
        "units": Count(2, 32, even=True),
        "pattern": Choice(PATTERNS),
        "dummies": Count(0, 4, default=1),
    }),
}


def generator_for(cell_name: str) -> str | None:
    """The generator whose cells are named like this one, or None for a cell of no generator."""
    for name in GENERATORS:
        if cell_name.startswith(f"{name}_"):
            return name
    return None
