from __future__ import annotations

import math
from dataclasses import dataclass

from .kit import check_drawable, check_grid


class ParameterError(ValueError):
    pass


def number(value) -> float:
    # TOML's true is an int to Python, so booleans are refused by name
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ParameterError(f"must be a number, not {value!r}")
    try:
        converted = float(value)
    except OverflowError:
        raise ParameterError(f"is far out of range, at {len(str(abs(value)))} digits") from None
    if not math.isfinite(converted):
        raise ParameterError(f"must be finite, not {value!r}")
    return converted


@dataclass(frozen=True)
class Length:
    """A size in um, on the layout grid, or on the drawn-device grid when drawn is set."""

    least: float
    most: float
    drawn: bool = False
    default: float | None = None

    def check(self, value) -> float:
        size = number(value)
        if size <= 0:
            raise ParameterError(f"must be positive, not {value!r}")
        if not self.least <= size <= self.most:
            raise ParameterError(f"{value} um is outside {self.least:g} to {self.most:g} um")
        try:
            checked = check_drawable(size) if self.drawn else check_grid(size)
        except ValueError as error:
            raise ParameterError(str(error)) from None
        return checked


@dataclass(frozen=True)
class Choice:
    values: tuple[str, ...]
    default: str | None = None

    def check(self, value) -> str:
        if not isinstance(value, str) or value not in self.values:
            raise ParameterError(f"must be one of {', '.join(self.values)}, not {value!r}")
        return value


@dataclass(frozen=True)
class Flag:
    default: bool | None = None

    def check(self, value) -> bool:
        if not isinstance(value, bool):
            raise ParameterError(f"must be true or false, not {value!r}")
        return value
