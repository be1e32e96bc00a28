import argparse
import sys
from fractions import Fraction
from pathlib import Path

from ..kit import KitError, find_kit
from .point import (MODELS, Passives, Point, SizingError, corner_sensitivity, extremes, generator_entries, judge,
                    read_limits, read_passives, read_targets, size)
from .table import FIGURES, TITLE, Row, TableError, equation_mhz, read, truncated

TARGETS = Path("arrangelib/sizing/targets.toml")
SIZED = Path("arrangelib/sizing/sized.toml")
FIXTURE = Path("tests/fixtures/table_3_1.csv")
LIMITS = Path("signoff/vfc.limits.toml")
COMMAND = "python3 -m arrangelib.sizing"


def exact(value: float) -> Fraction:
    # the shortest decimal that reads back as the float, so 0.22 is 22/100 and not its binary neighbour
    return Fraction(repr(value))


def reproduce(rows: list[Row], published: dict[str, float]) -> tuple[list[str], list[str]]:
    """Equation (2) at the paper's point beside the published theoretical column, each cut to four
    significant figures, since the paper cuts rather than rounds (263.88 for 263.888...)."""
    inputs = (exact(published["is1_ua"]) / 10**6, exact(published["r1_kohm"]) * 1000,
              exact(published["mirror_ratio"]), exact(published["c_pf"]) / 10**12, exact(published["vl_v"]),
              exact(published["vh_v"]))
    lines = [f"Table 3.1 of \"{TITLE}\" against equation (2) at the paper's point",
             f"{'VI (V)':<8}{'Equation (MHz)':<16}{'Published (MHz)':<17}{'Four figures':<21}Match"]
    misses = []
    for row in rows:
        computed = equation_mhz(Fraction(row.voltage), *inputs)
        published_value = Fraction(row.theoretical)
        cut = truncated(computed), truncated(published_value)
        match = cut[0] == cut[1]
        figures = f"{float(cut[0]):g} / {float(cut[1]):g}"
        lines.append(f"{row.voltage:<8}{float(computed):<16.4f}{row.theoretical:<17}{figures:<21}"
                     f"{'yes' if match else 'NO'}")
        if not match:
            misses.append(f"VI = {row.voltage} V: the equation gives {float(computed):.4f} MHz, "
                          f"table 3.1 prints {row.theoretical} MHz")
    return lines, misses


def report(point: Point, passives: Passives, targets, corners, low_limit: float,
           high_limit: float) -> tuple[list[str], list[str], dict]:
    loop = targets["loop"]
    low_input, high_input = loop["input_low_v"], loop["input_high_v"]
    r1 = point.r1(passives)
    mim = point.mim(passives)
    effective = point.capacitance(passives)
    figures = {
        "r1_kohm": r1 / 1e3,
        "mim_pf": mim * 1e12,
        "effective_pf": effective * 1e12,
        "charge_fv": 2 * point.mirror_ratio * effective * point.window_width * 1e12,
        "is1_ua": point.is1 * 1e6,
        "equation_is1_ua": (point.is1 - point.follower / r1) * 1e6,
        "sensitivity_mhz_per_v": point.sensitivity(passives, loss=loop["delay_loss"]),
        "equation_sensitivity_mhz_per_v": point.sensitivity(passives),
        "frequency_low_mhz": point.frequency(passives, low_input, loss=loop["delay_loss"]),
        "frequency_high_mhz": point.frequency(passives, high_input, loss=loop["delay_loss"]),
    }
    entries = generator_entries(point)
    resistor, capacitor = entries["resarray"], entries["caparray"]
    lines = [
        "",
        "R1 returns to VY instead of ground, so equation (2) holds with Is1 replaced by Is1 - VY/R1.",
        "",
        "Project point at tt, 27 C",
        f"  R1          {figures['r1_kohm']:.2f} kOhm, {resistor['units']} xhigh_po units of "
        f"{resistor['width']:g} x {resistor['length']:g} um in series",
        f"  C           {figures['effective_pf'] * 1e3:.1f} fF: MIM {figures['mim_pf'] * 1e3:.1f} fF in "
        f"{capacitor['columns']} units of {capacitor['w']:g} x {capacitor['l']:g} um, comparators "
        f"{point.comparator_ff:g} fF, node {point.node_ff:g} fF",
        f"  2MC(VH-VL)  {figures['charge_fv']:.4f}e-12 F.V, with M = {point.mirror_ratio} and VH - VL = "
        f"{point.window_width:g} V",
        f"  Is1         {figures['is1_ua']:.4f} uA; Is1 - VY/R1 = {figures['equation_is1_ua']:.4f} uA with "
        f"VY = {point.follower:g} V",
        f"  K           {figures['sensitivity_mhz_per_v']:.4f} MHz/V as the loop runs, "
        f"{figures['equation_sensitivity_mhz_per_v']:.4f} MHz/V by the equation",
        f"  F           {figures['frequency_low_mhz']:.4f} MHz at {low_input:g} V, "
        f"{figures['frequency_high_mhz']:.4f} MHz at {high_input:g} V",
        "",
        f"Corners of the lock, with {loop['delay_loss_least']:g} to {loop['delay_loss_most']:g} of K lost to "
        f"comparator delay and {loop['other_error']:g} of other error",
        f"  {'Corner':<9}{'Model':<11}{'R1 (kOhm)':<11}{'C (fF)':<8}{'VH-VL (V)':<11}{'K least':<9}"
        f"{'K greatest':<12}{'F low':<8}{'F high':<8}I_F low (uA)",
    ]
    failures = []
    least_current = None
    for corner in corners:
        for model in MODELS:
            least, greatest = corner_sensitivity(point, passives, loop, corner, model)
            arguments = dict(res=corner.res, cap=corner.cap, temperature=corner.temperature, model=model)
            low = point.frequency(passives, low_input, loss=loop["delay_loss"], **arguments)
            high = point.frequency(passives, high_input, loss=loop["delay_loss"], **arguments)
            current = point.current(passives, low_input, corner.res, corner.temperature, model)
            lines.append(f"  {corner.name:<9}{model:<11}"
                         f"{point.r1(passives, corner.res, corner.temperature, model) / 1e3:<11.2f}"
                         f"{point.capacitance(passives, corner.cap) * 1e15:<8.1f}"
                         f"{point.width(corner.temperature):<11.4f}{least:<9.4f}{greatest:<12.4f}"
                         f"{low:<8.4f}{high:<8.4f}{current * 1e6:.4f}")
            failures += judge(least, greatest, low_limit, high_limit, f"{corner.name} ({model})")
    temperatures = sorted({corner.temperature for corner in corners})
    lines += ["", f"Worst case over res and cap low, typical and high at "
                  f"{', '.join(f'{temperature:g}' for temperature in temperatures)} C, "
                  f"against {low_limit:g} to {high_limit:g} MHz/V"]
    for model in MODELS:
        least, greatest = extremes(point, passives, loop, temperatures, model)
        lines.append(f"  {model:<10} K least {least.value:.4f} MHz/V ({least.where()}), greatest "
                     f"{greatest.value:.4f} MHz/V ({greatest.where()})")
        failures += judge(least.value, greatest.value, low_limit, high_limit, f"worst case ({model})")
        figures[f"{model}_least_mhz_per_v"] = least.value
        figures[f"{model}_greatest_mhz_per_v"] = greatest.value
        for temperature in temperatures:
            current = point.current(passives, low_input, "high", temperature, model)
            if least_current is None or current < least_current:
                least_current = current
    figures["least_current_ua"] = least_current * 1e6
    lines.append(f"  I_F at {low_input:g} V is {least_current * 1e6:.4f} uA at least (res high), against "
                 f"{loop['least_current_ua']:g} uA")
    if least_current * 1e6 < loop["least_current_ua"]:
        failures.append(f"I_F falls to {least_current * 1e6:.4f} uA, below {loop['least_current_ua']:g} uA")
    return lines, failures, figures


def sized_text(point: Point, figures: dict, targets) -> str:
    entries = generator_entries(point)
    lines = [f"# generated by `{COMMAND}` from {TARGETS} and the kit's combined library cards; do not edit", ""]
    for generator, entry in entries.items():
        lines.append(f"[{generator}]")
        for name, value in entry.items():
            text = str(value).lower() if isinstance(value, bool) else f"{value:g}"
            lines.append(f"{name} = {text}")
        lines.append("")
    loop = targets["loop"]
    lines += ["[point]",
              f"mirror_ratio = {point.mirror_ratio}",
              f"window_width_v = {point.window_width:g}",
              f"window_width_tc_per_k = {point.window_tc:g}",
              f"follower_v = {point.follower:g}",
              f"comparator_input_ff = {point.comparator_ff:g}",
              f"node_ff = {point.node_ff:g}",
              f"delay_loss = {loop['delay_loss']:g}"]
    lines += [f"{name} = {value:.6g}" for name, value in figures.items()]
    return "\n".join(lines) + "\n"


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog=COMMAND, description="Reproduce table 3.1 from equation (2), then size "
                                                              "the project's operating point and write it.")
    parser.add_argument("--targets", type=Path, default=TARGETS)
    parser.add_argument("--fixture", type=Path, default=FIXTURE)
    parser.add_argument("--limits", type=Path, default=LIMITS)
    parser.add_argument("--out", type=Path, default=SIZED)
    parser.add_argument("--check", action="store_true", help="compare with the written file instead of writing")
    arguments = parser.parse_args(argv)
    try:
        targets = read_targets(arguments.targets)
        rows = read(arguments.fixture)
        lines, misses = reproduce(rows, targets["published"])
        for line in lines:
            print(line)
        if misses:
            for miss in misses:
                print(f"sizing: error: {miss}", file=sys.stderr)
            print(f"sizing: error: equation (2) misses table 3.1 in {len(misses)} rows at {FIGURES} significant "
                  f"figures, so nothing is sized", file=sys.stderr)
            return 1
        print(f"table 3.1: all {len(rows)} rows match to {FIGURES} significant figures")
        corners, low_limit, high_limit = read_limits(arguments.limits)
        kit = find_kit()
        passives = read_passives(kit.root / kit.name)
        point = size(targets, passives)
        lines, failures, figures = report(point, passives, targets, corners, low_limit, high_limit)
    except (SizingError, TableError, KitError) as error:
        print(f"sizing: error: {error}", file=sys.stderr)
        return 2
    for line in lines:
        print(line)
    if failures:
        for failure in failures:
            print(f"sizing: FAIL {failure}")
        return 1
    text = sized_text(point, figures, targets)
    if arguments.check:
        try:
            written = arguments.out.read_text()
        except OSError as error:
            print(f"sizing: error: cannot read {arguments.out}: {error}", file=sys.stderr)
            return 2
        if written != text:
            print(f"sizing: FAIL {arguments.out} is not what {COMMAND} writes now; run it and commit the file")
            return 1
        print(f"sizing: PASS {arguments.out} is current")
        return 0
    arguments.out.write_text(text)
    print(f"sizing: PASS, wrote {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
