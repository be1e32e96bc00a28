from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

SCALE = "time"
RAW_FIELDS = ("Title", "Date", "Command", "Plotname", "Flags", "No. Variables", "No. Points", "Variables")


class MeasureError(ValueError):
    pass


@dataclass(frozen=True)
class Waveform:
    """One vector of a transient run against time, in seconds and in the vector's own unit."""

    time: np.ndarray
    value: np.ndarray
    name: str
    path: Path


def read_waveform(path: Path | str, vector: str, written: tuple[str, ...] | None = None) -> Waveform:
    """Read one vector against time from an ngspice raw file, binary or ascii, or from a wrdata file.

    A wrdata file written without wr_vecnames names no vector, so for it ``written`` gives the vectors
    in the order that the wrdata line wrote them. Names are compared as ngspice does, without case.
    """
    return read_waveforms(path, (vector,), written)[vector]


def read_waveforms(path: Path | str, vectors, written: tuple[str, ...] | None = None) -> dict[str, Waveform]:
    """Read several vectors of one file as read_waveform reads one, parsing the file once, keyed by the
    names asked for."""
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise MeasureError(f"cannot read the waveform {path}: {error.strerror or error}") from None
    if data.startswith(b"Title:"):
        names, columns = read_raw(data, path)
    else:
        names, columns = read_wrdata(data, path, written)
    waves = {}
    for vector in vectors:
        wanted = vector.lower()
        found = [index for index, name in enumerate(names) if name.lower() == wanted]
        if len(found) != 1:
            raise MeasureError(f"{path} holds {vector} {len(found)} times, not once (it holds {', '.join(names)})")
        time, value = columns[0], columns[found[0]]
        check_record(time, value, f"{path}: {vector}")
        waves[vector] = Waveform(time, value, vector, path)
    return waves


def check_record(time: np.ndarray, value: np.ndarray, what: str) -> None:
    if time.ndim != 1 or time.shape != value.shape:
        raise MeasureError(f"{what}: time and value differ in shape ({time.shape} and {value.shape})")
    if len(time) < 2:
        raise MeasureError(f"{what}: the record holds {len(time)} points")
    for name, column in ((SCALE, time), ("value", value)):
        bad = np.flatnonzero(~np.isfinite(column))
        if len(bad):
            raise MeasureError(f"{what}: {name} at point {bad[0]} is {column[bad[0]]}")
    steps = np.flatnonzero(np.diff(time) <= 0)
    if len(steps):
        point = steps[0] + 1
        raise MeasureError(f"{what}: time does not increase at point {point} "
                           f"({time[point - 1]:.9g} s, then {time[point]:.9g} s)")


def is_number(token: str) -> bool:
    try:
        float(token)
    except ValueError:
        return False
    return True


def parse_number(token: str, where: str) -> float:
    try:
        value = float(token)
    except ValueError:
        raise MeasureError(f"{where}: {token!r} is not a number") from None
    if not math.isfinite(value):
        raise MeasureError(f"{where}: {token}")
    return value


def read_wrdata(data: bytes, path: Path, written: tuple[str, ...] | None) -> tuple[list[str], list[np.ndarray]]:
    try:
        lines = data.decode("ascii").splitlines()
    except UnicodeDecodeError:
        raise MeasureError(f"{path} is neither an ngspice raw file nor a wrdata text file") from None
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise MeasureError(f"{path} is empty")
    first = lines[0].split()
    header = None if all(is_number(token) for token in first) else first
    rows = lines[1:] if header else lines
    width = len(header) if header else len(rows[0].split()) if rows else 0

    # with wr_singlescale the scale comes once; without it, before each vector
    if header:
        if header[0].lower() != SCALE:
            raise MeasureError(f"{path}: the first column is {header[0]}, not {SCALE}")
        repeated = len(header) % 2 == 0 and all(name.lower() == SCALE for name in header[::2])
        names = [SCALE] + (header[1::2] if repeated else header[1:])
        if written is not None and [name.lower() for name in names[1:]] != [name.lower() for name in written]:
            raise MeasureError(f"{path} holds {', '.join(names[1:])}, not {', '.join(written)}")
    else:
        if written is None:
            raise MeasureError(f"{path} names none of its columns; say which vectors its wrdata line wrote")
        if width == 1 + len(written):
            repeated = False
        elif width == 2 * len(written):
            repeated = True
        else:
            raise MeasureError(f"{path} has {width} columns, which fit neither one scale and {len(written)} "
                               f"vectors nor a scale before each")
        names = [SCALE] + list(written)

    table = np.empty((len(rows), width))
    for row, line in enumerate(rows):
        where = f"{path}, line {row + (2 if header else 1)}"
        tokens = line.split()
        if len(tokens) != width:
            raise MeasureError(f"{where} has {len(tokens)} columns, not {width}: {line.strip()!r}")
        table[row] = [parse_number(token, where) for token in tokens]
    if repeated:
        for column in range(2, width, 2):
            differ = np.flatnonzero(table[:, column] != table[:, 0])
            if len(differ):
                raise MeasureError(f"{path}, line {differ[0] + (2 if header else 1)}: the scale before vector "
                                   f"{column // 2 + 1} differs from the first")
        columns = [table[:, 0]] + [table[:, column] for column in range(1, width, 2)]
    else:
        columns = [table[:, column] for column in range(width)]
    return names, columns


def read_raw(data: bytes, path: Path) -> tuple[list[str], list[np.ndarray]]:
    fields: dict[str, str] = {}
    names: list[str] = []
    position = 0
    body = None
    while position < len(data):
        end = data.find(b"\n", position)
        if end < 0:
            raise MeasureError(f"{path}: the header ends before its data")
        line = data[position:end].decode("ascii", errors="replace").rstrip("\r")
        position = end + 1
        if line in ("Binary:", "Values:"):
            body = line
            break
        if "Variables" in fields and line.startswith(("\t", " ")):
            parts = line.split()
            if len(parts) < 3 or parts[0] != str(len(names)):
                raise MeasureError(f"{path}: cannot read the variable line {line!r}")
            names.append(parts[1])
            continue
        key, colon, text = line.partition(":")
        if not colon or key not in RAW_FIELDS or key in fields:
            raise MeasureError(f"{path}: cannot read the header line {line!r}")
        fields[key] = text.strip()
    if body is None:
        raise MeasureError(f"{path}: the header ends before its data")
    for key in ("Flags", "No. Variables", "No. Points", "Variables"):
        if key not in fields:
            raise MeasureError(f"{path}: the header has no {key} line")
    if "real" not in fields["Flags"].split() or "complex" in fields["Flags"].split():
        raise MeasureError(f"{path}: flags {fields['Flags']!r}; only real transient data are read")
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except ValueError:
        raise MeasureError(f"{path}: cannot read the counts of variables and points") from None
    if len(names) != count:
        raise MeasureError(f"{path}: the header lists {len(names)} variables against No. Variables: {count}")
    if not names or names[0].lower() != SCALE:
        raise MeasureError(f"{path}: the scale is {names[0] if names else 'missing'}, not {SCALE}")

    rest = data[position:]
    if body == "Binary:":
        size = 8 * count * points
        if len(rest) != size:
            raise MeasureError(f"{path}: {len(rest)} bytes of data where {points} points of {count} "
                               f"variables take {size}")
        table = np.frombuffer(rest, dtype="<f8").reshape(points, count)
    else:
        tokens = rest.decode("ascii", errors="replace").split()
        if len(tokens) != (count + 1) * points:
            raise MeasureError(f"{path}: {len(tokens)} values where {points} points of {count} "
                               f"variables and their indices take {(count + 1) * points}")
        table = np.empty((points, count))
        for point in range(points):
            row = tokens[point * (count + 1):(point + 1) * (count + 1)]
            if row[0] != str(point):
                raise MeasureError(f"{path}: point {point} is numbered {row[0]!r}")
            table[point] = [parse_number(token, f"{path}, point {point}") for token in row[1:]]
    bad = np.argwhere(~np.isfinite(table))
    if len(bad):
        point, column = bad[0]
        raise MeasureError(f"{path}: {names[column]} at point {point} is {table[point, column]}")
    return names, [table[:, column].copy() for column in range(count)]
