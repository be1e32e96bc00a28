from __future__ import annotations

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from ..build import CaseError, read_cases
from ..kit import KitError, find_kit
from ..primitives import GENERATORS
from ..primitives.caparray import top_ports
from ..primitives.resarray import node_names

TOLERANCE = 2.0
FREQUENCY = 1e6

# Resistors are read at 10 mV, where the body and end voltage terms of the model move the value by
# under 0.05 %. A series string of eight units sees barely a millivolt a unit.
PROBE = 0.01

MODEL_FILES = {
    "passives": "libs.tech/ngspice/r+c/res_typical__cap_typical__lin.spice",
    "tolerances": "libs.tech/ngspice/r+c/res_typical__cap_typical.spice",
    "wiring": "libs.tech/ngspice/sky130_fd_pr__model__r+c.model.spice",
    "mim": "libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_mim_m3_1.model.spice",
    "xhigh_po": "libs.ref/sky130_fd_pr/spice/sky130_fd_pr__res_xhigh_po__base.model.spice",
}

# the expressions of the model card that the hand figures below are written from
EXPRESSIONS = {
    "mim": ["wc = 'w+m3_dw*1e6+tol_m3*1e6'", "lc = 'l+m3_dw*1e6+tol_m3*1e6'",
            "carea = 'camimc*(wc)*(lc)'", "cperim = 'cpmimc*((wc)+(lc))*2'"],
    "xhigh_po": ["rbody = {(l*rsheet+rbody_var)*(1+res_match)/w}", "rend = {(rcon+rend_var)*"],
}


class ValuesError(ValueError):
    pass


@dataclass(frozen=True)
class Coefficients:
    """The tt figures of the kit's model cards that a MIM unit and an xhigh_po unit are computed from.

    Capacitance is in fF and um, and m3_dw and tol_m3 in um, as the model card uses them after its factor of 1e6.
    """

    camimc: float
    cpmimc: float
    m3_dw: float
    tol_m3: float
    rsheet: float
    rcon: tuple[float, float, float]
    variation: float

    def mim(self, w: float, l: float) -> float:
        """One unit's capacitance in fF, from its area and perimeter terms."""
        wc, lc = w + self.m3_dw + self.tol_m3, l + self.m3_dw + self.tol_m3
        return self.camimc * wc * lc + self.cpmimc * 2 * (wc + lc)

    def xhigh_po(self, w: float, l: float) -> float:
        """One unit's resistance in ohms, body and end, with the variation terms that are zero at tt."""
        quadratic, linear, constant = self.rcon
        end = quadratic / (w * w) + linear / w + constant
        return (l * self.rsheet) / w + end


SCALE = {"": 1.0, "u": 1e-6, "n": 1e-9, "f": 1e-15}


def read_parameter(text: str, name: str, where: str) -> float:
    found = re.findall(rf"^(?:\.param\s+|\+\s*)?{re.escape(name)}\s*=\s*([-+0-9.eE]+)([unf]?)(?![\w.])", text, re.MULTILINE)
    if len(found) != 1:
        raise ValuesError(f"{where} gives {name} {len(found)} times, not once")
    number, suffix = found[0]
    try:
        value = float(number) * SCALE[suffix]
    except ValueError:
        raise ValuesError(f"{where}: {name} = {number}{suffix} is not a number") from None
    return value


def read_coefficients(root: Path) -> Coefficients:
    texts = {}
    for key, relative in MODEL_FILES.items():
        path = root / relative
        try:
            texts[key] = path.read_text()
        except (OSError, UnicodeDecodeError) as error:
            raise ValuesError(f"cannot read the kit's model card {path}: {error}") from None
    for key, expressions in EXPRESSIONS.items():
        flat = " ".join(texts[key].split())
        for expression in expressions:
            if expression not in flat:
                raise ValuesError(f"{root / MODEL_FILES[key]} no longer holds {expression!r}, "
                                  f"which the hand figures are written from")
    rcon = re.findall(r"rcon = \{(-?[0-9.]+)/\(w\*w\)\+([0-9.]+)/w\+([0-9.]+)\}", texts["xhigh_po"])
    if len(rcon) != 1:
        raise ValuesError(f"{root / MODEL_FILES['xhigh_po']} gives no end resistance rcon of the known form")
    variation = read_parameter(texts["passives"], "sky130_fd_pr__res_high_po__var_mult", MODEL_FILES["passives"])
    return Coefficients(
        camimc=read_parameter(texts["passives"], "camimc", MODEL_FILES["passives"]) * 1e15,
        cpmimc=read_parameter(texts["passives"], "cpmimc", MODEL_FILES["passives"]) * 1e15,
        m3_dw=read_parameter(texts["wiring"], "m3_dw", MODEL_FILES["wiring"]) * 1e6,
        tol_m3=read_parameter(texts["tolerances"], "tol_m3", MODEL_FILES["tolerances"]) * 1e6,
        rsheet=read_parameter(texts["xhigh_po"], "rsheet", MODEL_FILES["xhigh_po"]),
        rcon=tuple(float(part) for part in rcon[0]),
        variation=variation,
    )


@dataclass
class Figure:
    """One value of one swept cell: between which ports, by hand, and as simulated."""

    cell: str
    terminals: str
    unit: str
    hand: float
    probe: str
    simulated: float | None = None

    @property
    def difference(self) -> float:
        if self.simulated is None or not math.isfinite(self.simulated):
            raise ValuesError(f"{self.cell} {self.terminals}: no simulated value")
        return 100.0 * (self.simulated - self.hand) / self.hand

    @property
    def passed(self) -> bool:
        return abs(self.difference) < TOLERANCE


def hand_figures(cases, coefficients: Coefficients) -> list[Figure]:
    """What each swept capacitor and resistor array should measure, in fF and kOhm, with its probe's name."""
    if coefficients.variation != 0.0:
        raise ValuesError("the typical corner's xhigh_po variation is not zero, so the hand figures do not hold")
    figures: list[Figure] = []
    for generator, params in cases:
        cell = GENERATORS[generator].cell_name(**params)
        if generator == "caparray":
            unit = coefficients.mim(params["w"], params["l"])
            groups = params["groups"] or (params["rows"] * params["columns"],)
            for port, count in zip(top_ports(len(groups)), groups):
                figures.append(Figure(cell, f"{port} to bot", "fF", count * unit, f"c{len(figures)}"))
        elif generator == "resarray":
            unit = coefficients.xhigh_po(params["width"], params["length"]) / 1e3
            if params["connection"] == "parallel":
                figures.append(Figure(cell, "a to b", "kOhm", unit / params["units"], f"r{len(figures)}"))
                continue
            nodes = node_names(params["units"], params["taps"])
            for node in [f"tap{tap}" for tap in params["taps"]] + ["b"]:
                figures.append(Figure(cell, f"a to {node}", "kOhm", nodes.index(node) * unit, f"r{len(figures)}"))
    if not figures:
        raise ValuesError("the cases hold no capacitor or resistor array")
    return figures


def deck(figures: list[Figure], cases, spice: Path, library: Path) -> str:
    """One ngspice deck that measures every figure: each on its own instance of its cell's subcircuit."""
    ports = {}
    for generator, params in cases:
        cell = GENERATORS[generator].cell_name(**params)
        text = (spice / f"{cell}.spice").read_text()
        match = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*)$", text, re.MULTILINE)
        if match:
            ports[cell] = match.group(1).split()
    lines = ["passive values at tt", f".lib {library} tt"]
    for cell in dict.fromkeys(figure.cell for figure in figures):
        if cell not in ports:
            raise ValuesError(f"{spice / (cell + '.spice')} holds no subcircuit {cell}")
        lines.append(f".include {spice / (cell + '.spice')}")
    control = ["op"]
    ac = []
    for number, figure in enumerate(figures):
        start, end = figure.terminals.split(" to ")
        net = f"n{number}"
        nets = []
        for port in ports[figure.cell]:
            if port == start:
                nets.append(net)
            elif figure.unit == "fF" or port in (end, "vss"):
                nets.append("0")
            else:
                nets.append(f"open{number}_{port}")
        lines.append(f"x{number} {' '.join(nets)} {figure.cell}")
        if figure.unit == "fF":
            lines.append(f"v{number} {net} 0 dc 0 ac 1")
            ac.append(f"let {figure.probe} = -imag(i(v{number}))/(2*pi*{FREQUENCY:g})*1e15")
        else:
            lines.append(f"v{number} {net} 0 dc {PROBE:g}")
            control.append(f"let {figure.probe} = {PROBE:g}/(-i(v{number}))/1e3")
    for figure in figures:
        if figure.unit == "kOhm":
            control.append(f"print {figure.probe}")
    if ac:
        control += [f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}"] + ac
        control += [f"print {figure.probe}" for figure in figures if figure.unit == "fF"]
    return "\n".join(lines + [".control"] + control + [".endc", ".end", ""])


def read_output(text: str, figures: list[Figure]) -> None:
    """Fill in each figure from the lines ngspice printed, refusing a figure missing, repeated or garbled."""
    for figure in figures:
        found = re.findall(rf"^{re.escape(figure.probe)}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise ValuesError(f"ngspice printed {figure.probe} ({figure.cell} {figure.terminals}) "
                              f"{len(found)} times, not once")
        try:
            value = float(found[0])
        except ValueError:
            raise ValuesError(f"ngspice printed {figure.probe} = {found[0]!r}, which is not a number") from None
        if not math.isfinite(value):
            raise ValuesError(f"ngspice printed {figure.probe} = {found[0]}")
        figure.simulated = value


def simulate(figures: list[Figure], cases, spice: Path, library: Path, folder: Path, limit: int = 600) -> None:
    ngspice = shutil.which(os.environ.get("NGSPICE", "ngspice"))
    if ngspice is None:
        raise ValuesError("ngspice is not installed")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "values.cir").write_text(deck(figures, cases, spice.resolve(), library))
    try:
        result = subprocess.run([ngspice, "-b", "values.cir"], cwd=folder, capture_output=True, text=True,
                                timeout=limit, stdin=subprocess.DEVNULL, env={**os.environ, "OMP_NUM_THREADS": "1"})
    except subprocess.TimeoutExpired:
        raise ValuesError(f"ngspice ran past {limit} s on {folder / 'values.cir'}") from None
    (folder / "values.out").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        tail = "; ".join((result.stdout + result.stderr).strip().splitlines()[-3:])
        raise ValuesError(f"ngspice failed (exit {result.returncode}): {tail}")
    read_output(result.stdout, figures)


def table(figures: list[Figure]) -> list[str]:
    rows = [("Cell", "Terminals", "By hand", "Simulated", "Difference")]
    for figure in figures:
        rows.append((figure.cell, figure.terminals, f"{figure.hand:.4g} {figure.unit}",
                     f"{figure.simulated:.4g} {figure.unit}", f"{figure.difference:+.3f} %"))
    widths = [max(len(row[column]) for row in rows) for column in range(5)]
    return ["  ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip() for row in rows]


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m arrangelib.checks.values",
                                     description="Compare each swept capacitor and resistor array's value by hand "
                                                 "from the kit's model cards with a tt simulation of its subcircuit.")
    parser.add_argument("cases", type=Path)
    parser.add_argument("--out", type=Path, default=Path("build"))
    arguments = parser.parse_args(argv)
    try:
        cases = [(generator, params) for generator, params in read_cases(arguments.cases)
                 if generator in ("caparray", "resarray")]
        kit = find_kit()
        figures = hand_figures(cases, read_coefficients(kit.root / kit.name))
        library = kit.root / kit.name / "libs.tech" / "ngspice" / "sky130.lib.spice"
        simulate(figures, cases, arguments.out / "spice", library, arguments.out / "values")
    except (ValueError, KitError, CaseError, OSError) as error:
        print(f"values: error: {error}", file=sys.stderr)
        return 2
    for line in table(figures):
        print(line)
    failed = [figure for figure in figures if not figure.passed]
    if failed:
        print(f"values: FAIL {len(failed)} of {len(figures)} figures differ by {TOLERANCE:g} % or more")
        return 1
    print(f"values: PASS {len(figures)} figures within {TOLERANCE:g} %")
    return 0


if __name__ == "__main__":
    sys.exit(main())
