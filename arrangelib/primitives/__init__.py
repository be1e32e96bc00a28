from __future__ import annotations

from dataclasses import dataclass
from typing import Callable

from ..kit import MIM_LIMITS, MOS_LIMITS, XHIGH_PO_LEAST, XHIGH_PO_WIDTHS
from ..params import Choice, Count, Counts, Flag, Length, Listed, ParameterError
from .caparray import build_caparray, caparray_name, check_groups
from .diffpair import build_diffpair, diffpair_name
from .guardring import build_guardring, ring_name
from .mirror import POLARITIES, build_mirror, mirror_name
from .placement import PATTERNS
from .resarray import CONNECTIONS, build_resarray, check_taps, resarray_name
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
    "caparray": Generator(build_caparray, caparray_name, sensitive=True, params={
        "w": Length(MIM_LIMITS["least"], MIM_LIMITS["most"], drawn=True),
        "l": Length(MIM_LIMITS["least"], MIM_LIMITS["most"], drawn=True),
        "rows": Count(1, 16),
        "columns": Count(1, 16),
        "groups": Counts(1, 256, 1, 16, default=()),
        "dummies": Flag(default=True),
    }, combination=check_groups),
    "resarray": Generator(build_resarray, resarray_name, sensitive=True, params={
        "width": Listed(XHIGH_PO_WIDTHS),
        "length": Length(XHIGH_PO_LEAST, 200.0, drawn=True),
        "units": Count(1, 64),
        "connection": Choice(CONNECTIONS, default="series"),
        "taps": Counts(1, 63, 0, 63, default=()),
        "dummies": Count(0, 4, default=1),
    }, combination=check_taps),
}


def generator_for(cell_name: str) -> str | None:
    """The generator whose cells are named like this one, or None for a cell of no generator."""
    for name in GENERATORS:
        if cell_name.startswith(f"{name}_"):
            return name
    return None
