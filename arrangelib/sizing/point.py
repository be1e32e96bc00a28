import math
import re
import tomllib
from dataclasses import dataclass, replace
from pathlib import Path

from ..checks.values import (HEAD_NOMINAL, MODEL_FILES, Coefficients, ValuesError, read_coefficients,
                             read_shifted, subcircuit_text)
from ..kit import DRAWN_GRID, MIM_LIMITS, XHIGH_PO_WIDTHS
from ..params import ParameterError
from ..primitives import GENERATORS


class SizingError(ValueError):
    pass


NUMBERS = {
    "published": ("is1_ua", "r1_kohm", "mirror_ratio", "c_pf", "vl_v", "vh_v"),
    "loop": ("sensitivity_mhz_per_v", "input_low_v", "input_high_v", "frequency_low_mhz", "frequency_high_mhz",
             "mirror_ratio", "window_width_v", "window_width_tc_per_k", "follower_v", "least_current_ua",
             "r1_kohm", "other_error", "delay_loss", "delay_loss_least", "delay_loss_most",
             "comparator_input_ff", "node_ff"),
    "resistor": ("width_um", "units"),
    "capacitor": ("units",),
}
COUNTS = {("published", "mirror_ratio"), ("loop", "mirror_ratio"), ("resistor", "units"), ("capacitor", "units")}

CORNER_FILES = {
    "res": {"low": "parameters_res_low.spice", "typical": "parameters_res_nom.spice",
            "high": "parameters_res_high.spice"},
    "cap": {"low": "parameters_cap_low.spice", "typical": "parameters_cap_nom.spice",
            "high": "parameters_cap_high.spice"},
}
PASSIVE_CORNERS = ("low", "typical", "high")
NUMBER = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"
BODY_MODEL = re.compile(rf"\.model resbody r tc1 = \{{({NUMBER})({NUMBER})\*sw_sky130_fd_pr__res_xhigh_po_rs\}} "
                        rf"tc2 = ({NUMBER}) tnom = ({NUMBER})")
MODELS = ("simulated", "silicon")


def positive(value, where: str) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise SizingError(f"{where} must be a number, not {value!r}")
    number = float(value)
    if not math.isfinite(number) or number <= 0:
        raise SizingError(f"{where} must be a positive number, not {value!r}")
    return number


def read_targets(path: Path) -> dict[str, dict[str, float]]:
    """Every target of the sizing, each a positive number and the counts whole, refused when one is missing,
    unknown, or out of order with another."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise SizingError(f"cannot read the sizing targets {path}: {error}") from None
    targets: dict[str, dict[str, float]] = {}
    for section, names in NUMBERS.items():
        given = data.get(section)
        if not isinstance(given, dict):
            raise SizingError(f"{path} has no [{section}] table")
        unknown = sorted(set(given) - set(names))
        if unknown:
            raise SizingError(f"{path}: [{section}] has unknown targets {', '.join(unknown)}")
        targets[section] = {}
        for name in names:
            where = f"{path}: {section}.{name}"
            if name not in given:
                raise SizingError(f"{where} is missing")
            value = positive(given[name], where)
            if (section, name) in COUNTS and value != int(value):
                raise SizingError(f"{where} must be a whole number, not {given[name]!r}")
            targets[section][name] = value
    unknown = sorted(set(data) - set(NUMBERS))
    if unknown:
        raise SizingError(f"{path} has unknown tables {', '.join(unknown)}")
    check_order(targets, path)
    return targets


def check_order(targets: dict[str, dict[str, float]], path) -> None:
    loop = targets["loop"]
    ordered = [("published", "vl_v", "vh_v"), ("loop", "input_low_v", "input_high_v"),
               ("loop", "frequency_low_mhz", "frequency_high_mhz")]
    for section, low, high in ordered:
        if not targets[section][low] < targets[section][high]:
            raise SizingError(f"{path}: {section}.{low} = {targets[section][low]:g} must be below "
                              f"{section}.{high} = {targets[section][high]:g}")
    if not loop["delay_loss_least"] <= loop["delay_loss"] <= loop["delay_loss_most"]:
        raise SizingError(f"{path}: loop.delay_loss = {loop['delay_loss']:g} must be between "
                          f"loop.delay_loss_least and loop.delay_loss_most")
    for name in ("delay_loss_most", "other_error"):
        if loop[name] >= 1:
            raise SizingError(f"{path}: loop.{name} = {loop[name]:g} must be a fraction below 1")
    width = targets["resistor"]["width_um"]
    if width not in XHIGH_PO_WIDTHS:
        raise SizingError(f"{path}: resistor.width_um = {width:g} is not a kit width of res_xhigh_po "
                          f"({', '.join(f'{allowed:g}' for allowed in XHIGH_PO_WIDTHS)})")


@dataclass(frozen=True)
class Corner:
    name: str
    res: str
    cap: str
    temperature: float


def read_limits(path: Path) -> tuple[list[Corner], float, float]:
    """The lock's corners and its sensitivity row's limits."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise SizingError(f"cannot read the specification {path}: {error}") from None
    corners = []
    for entry in data.get("corner", []):
        try:
            corner = Corner(entry["name"], entry.get("res", "typical"), entry.get("cap", "typical"),
                            float(entry["temp"]))
        except (KeyError, TypeError, ValueError):
            raise SizingError(f"{path}: a corner lacks a name or a temperature: {entry!r}") from None
        for passive in (corner.res, corner.cap):
            if passive not in PASSIVE_CORNERS:
                raise SizingError(f"{path}: corner {corner.name} asks for passives {passive!r}")
        corners.append(corner)
    if not any(corner.name == "tt" for corner in corners):
        raise SizingError(f"{path} has no corner tt")
    rows = [row for row in data.get("spec", []) if row.get("name") == "sensitivity"]
    if len(rows) != 1:
        raise SizingError(f"{path} holds the row sensitivity {len(rows)} times, not once")
    try:
        least, most = float(rows[0]["min"]), float(rows[0]["max"])
    except (KeyError, TypeError, ValueError):
        raise SizingError(f"{path}: the row sensitivity lacks a min or a max") from None
    return corners, least, most


@dataclass(frozen=True)
class Passives:
    """The kit's xhigh_po and MIM figures at each passive corner, and the body coefficient that ngspice drops."""

    typical: Coefficients
    res: dict[str, tuple[float, float]]
    cap: dict[str, tuple[float, float]]
    body_tc1: tuple[float, float]
    body_tc2: float

    def coefficients(self, res: str = "typical", cap: str = "typical") -> Coefficients:
        rsheet, head = self.res[res]
        ca, dw = self.cap[cap]
        return replace(self.typical, rsheet=rsheet, head=head, mim_ca=ca, mim_dw=dw)

    def body_coefficient(self, res: str) -> tuple[float, float]:
        constant, per_sheet = self.body_tc1
        return constant + per_sheet * self.res[res][0], self.body_tc2


def read_passives(root: Path) -> Passives:
    try:
        typical = read_coefficients(root)
        folder = root / MODEL_FILES["res"].rsplit("/", 1)[0]
        res, cap = {}, {}
        for corner, name in CORNER_FILES["res"].items():
            text = (folder / name).read_text()
            res[corner] = tuple(sum(read_shifted(text, parameter, name)) for parameter in
                                ("sw_sky130_fd_pr__res_xhigh_po_rs", "sw_poly_head_res"))
        for corner, name in CORNER_FILES["cap"].items():
            text = (folder / name).read_text()
            ca, dw = (sum(read_shifted(text, parameter, name)) for parameter in ("sw_cap_mim_ca", "sw_cap_mim_dw"))
            cap[corner] = (ca * 1e15, dw * 1e6)
        card = subcircuit_text((root / MODEL_FILES["resistors"]).read_text(), "sky130_fd_pr__res_xhigh_po",
                               MODEL_FILES["resistors"])
    except (ValuesError, OSError, UnicodeDecodeError) as error:
        raise SizingError(f"cannot read the kit's passive cards: {error}") from None
    if res["typical"] != (typical.rsheet, typical.head) or cap["typical"] != (typical.mim_ca, typical.mim_dw):
        raise SizingError("the typical resistor and capacitor cards disagree with the library's tt section")
    found = BODY_MODEL.search(card)
    if found is None:
        raise SizingError(f"the xhigh_po card in {MODEL_FILES['resistors']} no longer writes its body "
                          f"coefficient as a constant plus a multiple of the sheet resistance")
    if float(found.group(4)) != float(HEAD_NOMINAL):
        raise SizingError(f"the xhigh_po body's coefficient is about {found.group(4)} C, not the heads' "
                          f"{HEAD_NOMINAL} C")
    return Passives(typical, res, cap, (float(found.group(1)), float(found.group(2))), float(found.group(3)))


@dataclass(frozen=True)
class Point:
    """A sized operating point: the R1 string, the integrating MIM units and what else loads C."""

    resistor_width: float
    resistor_length: float
    resistor_units: int
    capacitor_side: float
    capacitor_units: int
    comparator_ff: float
    node_ff: float
    mirror_ratio: int
    window_width: float
    window_tc: float
    follower: float
    is1: float = 0.0

    def r1(self, passives: Passives, res: str = "typical", temperature: float = 27.0,
           model: str = "simulated") -> float:
        """R1 in ohms. The simulated model is what signoff runs, with the body's coefficient dropped; the
        silicon model applies it."""
        coefficient = passives.body_coefficient(res) if model == "silicon" else (0.0, 0.0)
        unit = passives.coefficients(res).xhigh_po(self.resistor_width, self.resistor_length, temperature,
                                                   body_tc=coefficient)
        return self.resistor_units * unit

    def mim(self, passives: Passives, cap: str = "typical") -> float:
        """The MIM part of C in F."""
        coefficients = passives.coefficients(cap=cap)
        return self.capacitor_units * coefficients.mim(self.capacitor_side, self.capacitor_side) * 1e-15

    def capacitance(self, passives: Passives, cap: str = "typical") -> float:
        """Everything on C in F. The comparators' gates and the node's wiring are taken to move with the MIM
        corner, which overstates their spread and keeps both ends of the worst case on the safe side."""
        total = self.mim(passives) + (self.comparator_ff + self.node_ff) * 1e-15
        return total * self.mim(passives, cap) / self.mim(passives)

    def width(self, temperature: float) -> float:
        return self.window_width * (1 + self.window_tc * (temperature - 27.0))

    def sensitivity(self, passives: Passives, res: str = "typical", cap: str = "typical",
                    temperature: float = 27.0, model: str = "simulated", loss: float = 0.0,
                    error: float = 0.0) -> float:
        """The loop's K in MHz/V: the equation's K less the comparator delay's share, then the other error."""
        equation = 1 / (2 * self.mirror_ratio * self.capacitance(passives, cap) * self.width(temperature)
                        * self.r1(passives, res, temperature, model))
        return equation * (1 - loss) * (1 + error) / 1e6

    def frequency(self, passives: Passives, input_voltage: float, res: str = "typical", cap: str = "typical",
                  temperature: float = 27.0, model: str = "simulated", loss: float = 0.0) -> float:
        """F in MHz, with R1 returned to VY, so the equation's Is1 is Is1 - VY/R1."""
        r1 = self.r1(passives, res, temperature, model)
        current = self.is1 - self.follower / r1 + input_voltage / r1
        return (current * (1 - loss) / (2 * self.mirror_ratio * self.capacitance(passives, cap)
                                         * self.width(temperature)) / 1e6)

    def current(self, passives: Passives, input_voltage: float, res: str = "typical", temperature: float = 27.0,
                model: str = "simulated") -> float:
        """I_F in A, the follower's sink current."""
        return self.is1 + (input_voltage - self.follower) / self.r1(passives, res, temperature, model)


def drawn(value: float) -> float:
    return round(round(value / DRAWN_GRID) * DRAWN_GRID, 6)


def size(targets: dict[str, dict[str, float]], passives: Passives) -> Point:
    """The R1 string nearest the plan's R1, then the MIM that gives the loop's K at tt with the delay loss and
    the other capacitance on C counted, then Is1 that puts the line through the middle of the F range."""
    loop, resistor, capacitor = targets["loop"], targets["resistor"], targets["capacitor"]
    typical = passives.typical
    width, units = resistor["width_um"], int(resistor["units"])
    unit_target = loop["r1_kohm"] * 1e3 / units
    # a unit's resistance is linear in its length
    per_um = typical.xhigh_po(width, 2.0) - typical.xhigh_po(width, 1.0)
    length = drawn(1.0 + (unit_target - typical.xhigh_po(width, 1.0)) / per_um)
    point = Point(width, length, units, 0.0, int(capacitor["units"]), loop["comparator_input_ff"],
                  loop["node_ff"], int(loop["mirror_ratio"]), loop["window_width_v"],
                  loop["window_width_tc_per_k"], loop["follower_v"])
    r1 = point.r1(passives)
    effective = (1 - loop["delay_loss"]) / (2 * point.mirror_ratio * point.window_width * r1
                                            * loop["sensitivity_mhz_per_v"] * 1e6)
    mim = effective - (point.comparator_ff + point.node_ff) * 1e-15
    if mim <= 0:
        raise SizingError(f"the comparators' and node's {point.comparator_ff + point.node_ff:g} fF already exceed "
                          f"the {effective * 1e15:.1f} fF that C may hold")
    unit = mim * 1e15 / point.capacitor_units
    side = drawn(math.sqrt(unit / typical.mim_ca) - typical.mim_dw)
    if not MIM_LIMITS["least"] <= side <= MIM_LIMITS["most"]:
        raise SizingError(f"a MIM unit of {unit:.1f} fF needs a side of {side:g} um, outside Magic's "
                          f"{MIM_LIMITS['least']:g} to {MIM_LIMITS['most']:g} um; change capacitor.units")
    point = replace(point, capacitor_side=side)
    middle_input = (loop["input_low_v"] + loop["input_high_v"]) / 2
    middle_frequency = (loop["frequency_low_mhz"] + loop["frequency_high_mhz"]) / 2 * 1e6
    charge = 2 * point.mirror_ratio * point.capacitance(passives) * point.window_width
    is1 = middle_frequency * charge / (1 - loop["delay_loss"]) - (middle_input - point.follower) / r1
    if is1 <= 0:
        raise SizingError(f"the F range needs Is1 = {is1 * 1e6:.3f} uA, which is not positive")
    point = replace(point, is1=is1)
    for generator, entry in generator_entries(point).items():
        try:
            GENERATORS[generator].check(entry)
        except ParameterError as error:
            raise SizingError(f"the sized {generator} is not drawable: {error}") from None
    return point


def generator_entries(point: Point) -> dict[str, dict]:
    """The R1 string and the integrating capacitor as the generators' parameters. The capacitor matches
    nothing, so its units are one row with no dummy ring."""
    return {
        "resarray": {"width": point.resistor_width, "length": point.resistor_length, "units": point.resistor_units},
        "caparray": {"w": point.capacitor_side, "l": point.capacitor_side, "rows": 1,
                     "columns": point.capacitor_units, "dummies": False},
    }


@dataclass(frozen=True)
class Extreme:
    value: float
    res: str
    cap: str
    temperature: float

    def where(self) -> str:
        return f"res {self.res}, cap {self.cap}, {self.temperature:g} C"


def extremes(point: Point, passives: Passives, loop: dict[str, float], temperatures,
             model: str) -> tuple[Extreme, Extreme]:
    """The least K, with the greatest delay loss and the other error taken off, and the greatest K, with the
    least loss and the error added, over every passive corner and temperature."""
    least = greatest = None
    for res in PASSIVE_CORNERS:
        for cap in PASSIVE_CORNERS:
            for temperature in temperatures:
                low, high = corner_sensitivity(point, passives, loop, Corner("", res, cap, temperature), model)
                if least is None or low < least.value:
                    least = Extreme(low, res, cap, temperature)
                if greatest is None or high > greatest.value:
                    greatest = Extreme(high, res, cap, temperature)
    if least is None or greatest is None:
        raise SizingError("no temperature to judge the worst case at")
    return least, greatest


def judge(least: float, greatest: float, low_limit: float, high_limit: float, what: str) -> list[str]:
    """What fails the sensitivity row's limits, each in a sentence."""
    failures = []
    if not least >= low_limit:
        failures.append(f"{what}: least K {least:.4f} MHz/V is below the row's {low_limit:g} MHz/V")
    if not greatest <= high_limit:
        failures.append(f"{what}: greatest K {greatest:.4f} MHz/V is above the row's {high_limit:g} MHz/V")
    return failures


def corner_sensitivity(point: Point, passives: Passives, loop: dict[str, float], corner: Corner,
                       model: str = "simulated") -> tuple[float, float]:
    """The least and greatest K at one corner of the lock."""
    arguments = (passives, corner.res, corner.cap, corner.temperature, model)
    return (point.sensitivity(*arguments, loop["delay_loss_most"], -loop["other_error"]),
            point.sensitivity(*arguments, loop["delay_loss_least"], loop["other_error"]))
