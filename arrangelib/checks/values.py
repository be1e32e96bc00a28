from __future__ import annotations

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

from ..build import CaseError, read_cases
from ..kit import COMBINED_LIBRARY, XHIGH_PO_WIDTHS, KitError, check_deck, find_kit
from ..primitives import GENERATORS
from ..primitives.caparray import top_ports
from ..primitives.resarray import node_names

TOLERANCE = 0.1
FREQUENCY = 1e6

# Every figure is judged at each of these temperatures. ngspice drops the coefficient of the
# xhigh_po body, whose value is an expression of its own voltage, and keeps that of the two heads,
# so the hand figures do the same, and a library that brings the body's back fails here.
TEMPERATURES = (-40.0, 27.0, 125.0)
NOMINAL_TEMPERATURE = 27.0
THERMOMETER = 1000.0
THERMOMETER_TC = 1e-3

# Resistors are read at 10 mV, where the body's voltage and substrate terms move the value by
# under 0.01 %. A series string of eight units sees barely a millivolt a unit.
PROBE = 0.01

COMBINED = COMBINED_LIBRARY.rsplit("/", 1)[0]
MODEL_FILES = {
    "library": COMBINED_LIBRARY,
    "resistors": f"{COMBINED}/continuous/models_resistors.spice",
    "capacitors": f"{COMBINED}/continuous/models_capacitors.spice",
    "widths": f"{COMBINED}/rescap/sky130_fd_pr__model__res.model.spice",
    "fet": f"{COMBINED}/continuous/parameters_fet_tt.spice",
    "res": f"{COMBINED}/continuous/parameters_res_nom.spice",
    "cap": f"{COMBINED}/continuous/parameters_cap_nom.spice",
}

# where each parameter of the hand figures is set for the typical corner
PARAMETERS = {
    "sw_sky130_fd_pr__res_xhigh_po_rs": "res",
    "sw_poly_head_res": "res",
    "sw_polycd": "fet",
    "sw_cap_mim_ca": "cap",
    "sw_cap_mim_dw": "cap",
}

# what the typical corner of the library must set and include for the hand figures to hold
TYPICAL = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0"] + [
    f".include {relative.removeprefix(COMBINED + '/')}" for relative in
    (MODEL_FILES["fet"], MODEL_FILES["res"], MODEL_FILES["cap"], MODEL_FILES["resistors"],
     MODEL_FILES["capacitors"])]

# The constants of the combined card's xhigh_po body and heads, in um and ohms. Units narrower
# than 0.69 um lose a further 0.0672 um a micron of shortfall to current crowding.
LENGTH_LOSS = 0.0592
WIDTH_LOSS = 0.056
CROWDING = 0.0672
CROWDING_WIDTH = 0.69
HEAD = 188.2
HEAD_WIDTH = 1.41
# the heads' coefficients as the card writes them
HEAD_TC = ("-4.3e-4", "-1.3e-5")
HEAD_NOMINAL = "25"

# the expressions of each device's subcircuit that the hand figures below are written from
EXPRESSIONS = {
    ("resistors", "sky130_fd_pr__res_xhigh_po"): [
        f"leff = {{l-{LENGTH_LOSS}}}",
        f"weff = {{w-{WIDTH_LOSS}+2*sw_polycd}}",
        f"rhead0 = {{{HEAD}/(weff-{CROWDING}*max({CROWDING_WIDTH}-w,0)+{HEAD_WIDTH})}}",
        f"rbody0 = {{sw_sky130_fd_pr__res_xhigh_po_rs*leff/(weff-{CROWDING}*max({CROWDING_WIDTH}-w,0))}}",
        "rhead = {rhead0*sw_poly_head_res*(1+",
        "rbody = {rbody0*(1+",
        "rend1 r0 t1 reshead r = {rhead}",
        "rend2 t2 r1 reshead r = {rhead}",
        "rbody t1 t2 resbody r = {rbody*",
        f".model reshead r tc1 = {HEAD_TC[0]} tc2 = {HEAD_TC[1]} tnom = {HEAD_NOMINAL}",
    ],
    ("capacitors", "sky130_fd_pr__cap_mim_m3_1"): [
        "wc = {w+sw_cap_mim_dw*1e6}",
        "lc = {l+sw_cap_mim_dw*1e6}",
        "carea = {sw_cap_mim_ca*wc*lc*(1+",
        "c1 c0 c1 c = {carea}",
    ],
} | {
    ("widths", f"sky130_fd_pr__res_xhigh_po_{width:.2f}".replace(".", "p")): [
        f"x0 r0 r1 sub sky130_fd_pr__res_xhigh_po l=l w={width:g} mult=mult"] for width in XHIGH_PO_WIDTHS
}


class ValuesError(ValueError):
    pass


@dataclass(frozen=True)
class Coefficients:
    """The typical figures of the combined library that a MIM unit and an xhigh_po unit are computed from.

    Capacitance is in fF and um. sw_polycd is added to the width in um as the resistor card adds it.
    """

    mim_ca: float
    mim_dw: float
    rsheet: float
    head: float
    polycd: float

    def mim(self, w: float, l: float) -> float:
        """One unit's capacitance in fF, from its area term alone, as the combined card has no edge term."""
        return self.mim_ca * (w + self.mim_dw) * (l + self.mim_dw)

    def xhigh_po(self, w: float, l: float, temperature: float = NOMINAL_TEMPERATURE,
                 body_tc: tuple[float, float] = (0.0, 0.0)) -> float:
        """One unit's resistance in ohms, body and both heads, with the voltage terms taken as one and
        the heads alone moving with temperature, as ngspice runs the card. A body coefficient about the
        same nominal temperature gives the unit as silicon would have it."""
        width = w - WIDTH_LOSS + 2 * self.polycd - CROWDING * max(CROWDING_WIDTH - w, 0.0)
        rise = temperature - float(HEAD_NOMINAL)
        body = self.rsheet * (l - LENGTH_LOSS) / width * (1 + body_tc[0] * rise + body_tc[1] * rise * rise)
        first, second = (float(coefficient) for coefficient in HEAD_TC)
        head = HEAD / (width + HEAD_WIDTH) * self.head * (1 + first * rise + second * rise * rise)
        return body + 2 * head


def read_shifted(text: str, name: str, where: str) -> tuple[float, float]:
    """A parameter's nominal value and its shift at the card's corner, refused in any other form."""
    found = re.findall(rf"^\.param\s+{re.escape(name)}\s*=\s*\{{([^}}]*)\}}", text, re.MULTILINE)
    if len(found) != 1:
        raise ValuesError(f"{where} gives {name} {len(found)} times, not once")
    match = re.fullmatch(r"\s*([-+0-9.eE]+)\s*\+\s*corner_factor\s*\*\s*([-+0-9.eE]+)\s*", found[0])
    garbled = ValuesError(f"{where}: {name} = {{{found[0]}}} is not a number plus a corner shift")
    if match is None:
        raise garbled
    try:
        nominal, shift = float(match.group(1)), float(match.group(2))
    except ValueError:
        raise garbled from None
    if not (math.isfinite(nominal) and math.isfinite(shift)):
        raise garbled
    return nominal, shift


def read_parameter(text: str, name: str, where: str) -> float:
    """A parameter's typical value, refused when its card shifts it by corner or writes it in any other form."""
    nominal, shift = read_shifted(text, name, where)
    if shift != 0.0:
        raise ValuesError(f"{where} shifts {name} by {shift:g} at its corner, so it is not the typical card")
    return nominal


def subcircuit_text(text: str, name: str, where: str) -> str:
    """The body of one subcircuit of a model card, its whitespace made single."""
    found = re.findall(rf"^\.subckt\s+{re.escape(name)}\s(.*?)^\.ends\s+{re.escape(name)}\b", text,
                       re.MULTILINE | re.DOTALL)
    if len(found) != 1:
        raise ValuesError(f"{where} gives the subcircuit {name} {len(found)} times, not once")
    return " ".join(found[0].split())


def typical_section(text: str, where: str) -> str:
    found = re.findall(r"^\.lib\s+tt\s*$(.*?)^\.endl\s+tt\b", text, re.MULTILINE | re.DOTALL)
    if len(found) != 1:
        raise ValuesError(f"{where} gives the section tt {len(found)} times, not once")
    return "\n".join(" ".join(line.split()) for line in found[0].splitlines())


def read_coefficients(root: Path) -> Coefficients:
    texts = {}
    for key, relative in MODEL_FILES.items():
        path = root / relative
        try:
            texts[key] = path.read_text()
        except (OSError, UnicodeDecodeError) as error:
            raise ValuesError(f"cannot read the kit's model card {path}: {error}") from None
    section = typical_section(texts["library"], MODEL_FILES["library"]).splitlines()
    for line in TYPICAL:
        if line not in section:
            raise ValuesError(f"the section tt of {root / MODEL_FILES['library']} no longer holds {line!r}, "
                              f"which the hand figures rely on")
    for (key, name), expressions in EXPRESSIONS.items():
        body = subcircuit_text(texts[key], name, MODEL_FILES[key])
        for expression in expressions:
            if expression not in body:
                raise ValuesError(f"{name} in {root / MODEL_FILES[key]} no longer holds {expression!r}, "
                                  f"which the hand figures are written from")
    found = {name: read_parameter(texts[key], name, MODEL_FILES[key]) for name, key in PARAMETERS.items()}
    return Coefficients(
        mim_ca=found["sw_cap_mim_ca"] * 1e15,
        mim_dw=found["sw_cap_mim_dw"] * 1e6,
        rsheet=found["sw_sky130_fd_pr__res_xhigh_po_rs"],
        head=found["sw_poly_head_res"],
        polycd=found["sw_polycd"],
    )


@dataclass
class Figure:
    """One value of one swept cell: between which ports, by hand, and as simulated at each temperature."""

    cell: str
    terminals: str
    unit: str
    hand: dict[float, float]
    probe: str
    simulated: dict[float, float] = field(default_factory=dict)

    def difference_at(self, temperature: float) -> float:
        value = self.simulated.get(temperature)
        if value is None or not math.isfinite(value):
            raise ValuesError(f"{self.cell} {self.terminals}: no simulated value at {temperature:g} C")
        return 100.0 * (value - self.hand[temperature]) / self.hand[temperature]

    @property
    def difference(self) -> float:
        """The difference of greatest magnitude over the temperatures, in percent of the hand figure."""
        return max((self.difference_at(temperature) for temperature in TEMPERATURES), key=abs)

    @property
    def passed(self) -> bool:
        return abs(self.difference) < TOLERANCE


def hand_figures(cases, coefficients: Coefficients) -> list[Figure]:
    """What each swept capacitor and resistor array should measure, in fF and kOhm, with its probe's name."""
    figures: list[Figure] = []
    for generator, params in cases:
        cell = GENERATORS[generator].cell_name(**params)
        if generator == "caparray":
            unit = coefficients.mim(params["w"], params["l"])
            groups = params["groups"] or (params["rows"] * params["columns"],)
            for port, count in zip(top_ports(len(groups)), groups):
                hand = {temperature: count * unit for temperature in TEMPERATURES}
                figures.append(Figure(cell, f"{port} to bot", "fF", hand, f"c{len(figures)}"))
        elif generator == "resarray":
            unit = {temperature: coefficients.xhigh_po(params["width"], params["length"], temperature) / 1e3
                    for temperature in TEMPERATURES}
            if params["connection"] == "parallel":
                hand = {temperature: value / params["units"] for temperature, value in unit.items()}
                figures.append(Figure(cell, "a to b", "kOhm", hand, f"r{len(figures)}"))
                continue
            nodes = node_names(params["units"], params["taps"])
            for node in [f"tap{tap}" for tap in params["taps"]] + ["b"]:
                hand = {temperature: nodes.index(node) * value for temperature, value in unit.items()}
                figures.append(Figure(cell, f"a to {node}", "kOhm", hand, f"r{len(figures)}"))
    if not figures:
        raise ValuesError("the cases hold no capacitor or resistor array")
    return figures


def probe_name(probe: str, temperature: float) -> str:
    return f"{probe}_t{TEMPERATURES.index(temperature)}"


def deck(figures: list[Figure], cases, spice: Path, library: Path) -> str:
    """One ngspice deck that measures every figure at each temperature, each on its own instance of its cell."""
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
    dc, ac = [], []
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
            ac.append((figure.probe, f"-imag(i(v{number}))/(2*pi*{FREQUENCY:g})*1e15"))
        else:
            lines.append(f"v{number} {net} 0 dc {PROBE:g}")
            dc.append((figure.probe, f"{PROBE:g}/(-i(v{number}))/1e3"))

    # a plain resistor of known coefficient shows that each temperature was really set
    lines += [f"rthermometer thermometer 0 {THERMOMETER:g} tc1={THERMOMETER_TC:g}",
              f"vthermometer thermometer 0 dc {PROBE:g}"]
    dc.append(("thermometer", f"{PROBE:g}/(-i(vthermometer))"))

    control = []
    for temperature in TEMPERATURES:
        control += [f"option temp={temperature:g}", "op"]
        for analysis, probes in ((None, dc), (f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}", ac)):
            if analysis and probes:
                control.append(analysis)
            for probe, expression in probes:
                name = probe_name(probe, temperature)
                control += [f"let {name} = {expression}", f"print {name}"]
    return "\n".join(lines + [".control", "set num_threads=1"] + control + [".endc", ".end", ""])


def read_value(text: str, name: str, what: str) -> float:
    found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise ValuesError(f"ngspice printed {name} ({what}) {len(found)} times, not once")
    try:
        value = float(found[0])
    except ValueError:
        raise ValuesError(f"ngspice printed {name} = {found[0]!r}, which is not a number") from None
    if not math.isfinite(value):
        raise ValuesError(f"ngspice printed {name} = {found[0]}")
    return value


def read_output(text: str, figures: list[Figure]) -> None:
    """Fill in each figure at each temperature, refusing a value missing, repeated or garbled, and a run
    whose thermometer shows that a temperature was not set."""
    for temperature in TEMPERATURES:
        read = read_value(text, probe_name("thermometer", temperature), f"the thermometer at {temperature:g} C")
        expected = THERMOMETER * (1 + THERMOMETER_TC * (temperature - NOMINAL_TEMPERATURE))
        if abs(read - expected) > 1e-6 * THERMOMETER:
            raise ValuesError(f"the thermometer read {read:g} Ohm against {expected:g} Ohm, "
                              f"so the run was not at {temperature:g} C")
    for figure in figures:
        for temperature in TEMPERATURES:
            name = probe_name(figure.probe, temperature)
            figure.simulated[temperature] = read_value(text, name, f"{figure.cell} {figure.terminals}")


def simulate(figures: list[Figure], cases, spice: Path, library: Path, folder: Path, limit: int = 600) -> None:
    ngspice = shutil.which(os.environ.get("NGSPICE", "ngspice"))
    if ngspice is None:
        raise ValuesError("ngspice is not installed")
    folder.mkdir(parents=True, exist_ok=True)
    text = deck(figures, cases, spice.resolve(), library)
    check_deck(text)
    (folder / "values.cir").write_text(text)
    try:
        result = subprocess.run([ngspice, "-b", "values.cir"], cwd=folder, capture_output=True, text=True,
                                timeout=limit, stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired:
        raise ValuesError(f"ngspice ran past {limit} s on {folder / 'values.cir'}") from None
    (folder / "values.out").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        tail = "; ".join((result.stdout + result.stderr).strip().splitlines()[-3:])
        raise ValuesError(f"ngspice failed (exit {result.returncode}): {tail}")
    read_output(result.stdout, figures)


def table(figures: list[Figure]) -> list[str]:
    rows = [("Cell", "Terminals", "Temperature", "By hand", "Simulated", "Difference")]
    for figure in figures:
        for temperature in TEMPERATURES:
            rows.append((figure.cell, figure.terminals, f"{temperature:g} C",
                         f"{figure.hand[temperature]:.5g} {figure.unit}",
                         f"{figure.simulated[temperature]:.5g} {figure.unit}",
                         f"{figure.difference_at(temperature):+.3f} %"))
    widths = [max(len(row[column]) for row in rows) for column in range(len(rows[0]))]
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
        library = kit.spice_library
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
