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
class Listed:
    """A number from a fixed list, such as the kit's resistor widths."""

    values: tuple[float, ...]
    default: float | None = None

    def check(self, value) -> float:
        size = number(value)
        for known in self.values:
            if abs(size - known) < 1e-9:
                return known
        raise ParameterError(f"must be one of {', '.join(f'{known:g}' for known in self.values)}, not {value!r}")


@dataclass(frozen=True)
class Flag:
    default: bool | None = None

    def check(self, value) -> bool:
        if not isinstance(value, bool):
            raise ParameterError(f"must be true or false, not {value!r}")
        return value


def whole(value) -> int:
    if isinstance(value, bool) or not isinstance(value, int):
        raise ParameterError(f"must be a whole number, not {value!r}")
    return value


@dataclass(frozen=True)
class Count:
    """A whole number in a range, and optionally an even one."""

    least: int
    most: int
    even: bool = False
    default: int | None = None

    def check(self, value) -> int:
        count = whole(value)
        if not self.least <= count <= self.most:
            raise ParameterError(f"{count} is outside {self.least} to {self.most}")
        if self.even and count % 2:
            raise ParameterError(f"must be even, not {count}")
        return count


@dataclass(frozen=True)
class Counts:
    """A list of whole numbers, each in a range, with a least and greatest length."""

    least: int
    most: int
    shortest: int
    longest: int
    default: tuple[int, ...] | None = None

    def check(self, value) -> tuple[int, ...]:
        if not isinstance(value, list):
            raise ParameterError(f"must be a list of whole numbers, not {value!r}")
        if not self.shortest <= len(value) <= self.longest:
            raise ParameterError(f"must hold {self.shortest} to {self.longest} numbers, not {len(value)}")
        counts = []
        for index, item in enumerate(value):
            try:
                count = whole(item)
            except ParameterError as error:
                raise ParameterError(f"entry {index + 1} {error}") from None
            if not self.least <= count <= self.most:
                raise ParameterError(f"entry {index + 1} is {count}, outside {self.least} to {self.most}")
            counts.append(count)
        return tuple(counts)
