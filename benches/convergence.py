import argparse
import re
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

# Import the measurement code of this checkout first, since the installed arrangelib may be another clone's.
ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from arrangelib.kit import OTHER_MODELS, find_kit  # noqa: E402
from arrangelib.measure import (MeasureError, count_frequency, nonlinearity_pct, read_waveform,  # noqa: E402
                                slope)
from vfc_steps import StepError, check_log, compose, run_ngspice  # noqa: E402

TEMPLATE = ROOT / "benches" / "settled_step.sp"
LIMITS = ROOT / "signoff" / "vfc.limits.toml"
NETLIST = ROOT / "build" / "spice" / "vfc.spice"
FOLDER = ROOT / "build" / "convergence"
SETTLE = 2
PERIODS = 6
STEPS_MV = (600, 800, 1000, 1200, 1400, 1600, 1800)
TRANSFER_CORNER = "ff_cold"
POINTS = (("ss_hot", 600), ("tt", 1200)) + tuple((TRANSFER_CORNER, step) for step in STEPS_MV)

# the criterion of the design description, section Bench cost
FREQUENCY_PCT = 0.3
SENSITIVITY_PCT = 0.3
NONLINEARITY_POINTS = 0.02


class StudyError(Exception):
    pass


@dataclass(frozen=True)
class Setting:
    method: str
    reltol: float
    share: int

    @property
    def name(self) -> str:
        return f"{self.method}_reltol{self.reltol:g}_period{self.share}"

    @property
    def label(self) -> str:
        return f"{self.method}, reltol {self.reltol:g}, period/{self.share}"


REFERENCE = Setting("gear", 1e-5, 4000)
SETTINGS = (Setting("gear", 1e-3, 1000), Setting("gear", 1e-4, 1000), Setting("trap", 1e-4, 1000),
            Setting("gear", 1e-3, 250), Setting("gear", 1e-4, 250), Setting("gear", 1e-4, 100),
            Setting("trap", 1e-4, 250), Setting("trap", 1e-3, 250))


@dataclass(frozen=True)
class Result:
    frequency: float
    cpu_seconds: float | None


def header(corner: dict, library: Path) -> str:
    """The corner's models from the kit's combined library, file by file as its .lib sections list them,
    with the resistor and capacitor corners that the specification names."""
    process = corner.get("process")
    if process not in ("tt", "ss", "ff", "sf", "fs"):
        raise StudyError(f"corner {corner.get('name')!r} has no process the kit's library knows: {process!r}")
    passive = {}
    for kind in ("res", "cap"):
        level = corner.get(kind, "typical")
        if level not in ("typical", "high", "low"):
            raise StudyError(f"corner {corner['name']!r} sets {kind} = {level!r}, not high or low")
        passive[kind] = level
    nominal = {level: "nom" if level == "typical" else level for level in passive.values()}
    rescap = f"res_{passive['res']}__cap_{passive['cap']}"
    files = [f"continuous/parameters_fet_{process}.spice", f"continuous/parameters_res_{nominal[passive['res']]}.spice",
             f"continuous/parameters_cap_{nominal[passive['cap']]}.spice", "continuous/models_global.spice",
             "continuous/models_fet.spice", "continuous/models_bjt.spice", "continuous/models_diodes.spice",
             "continuous/models_resistors.spice", "continuous/models_capacitors.spice", f"corners/{process}.spice",
             f"corners/{process}/specialized_cells.spice", f"rescap/{rescap}.spice", f"rescap/{rescap}__lin.spice"]
    lines = [f".param {name}={value}" for name, value in (("MC_MM_SWITCH", 0), ("MC_PR_SWITCH", 0),
                                                           ("corner_factor", 1), ("process_mc_factor", 1),
                                                           ("mismatch_factor", 1))]
    for name in files:
        if not (library / name).is_file():
            raise StudyError(f"the kit has no {library / name}")
        lines.append(f".include {library / name}")
    lines += [f".temp {corner['temp']:g}", f".param vdd={corner['vdd']:g}"]
    return "\n".join(lines)


def substitute(text: str, pattern: str, replacement: str, what: str) -> str:
    found = re.findall(pattern, text, re.MULTILINE)
    if len(found) != 1:
        raise StudyError(f"the transfer deck holds {what} {len(found)} times, not once")
    return re.sub(pattern, lambda _: replacement, text, flags=re.MULTILINE)


def deck(template: str, corner_header: str, netlist: Path, setting: Setting, step_mv: int) -> str:
    """The transfer bench's step at one VI, with the setting's method, reltol and step bound."""
    text = compose(template, corner_header, f".include {netlist}", {"vi": f"{step_mv / 1000:g}"})
    text = substitute(text, r"^\.options method=\S+ reltol=\S+ noinit$",
                      f".options method={setting.method} reltol={setting.reltol:g} noinit", "the solver options")
    text = substitute(text, r"^option reltol=1e-4$", f"option reltol={setting.reltol:g}", "the measured run's reltol")
    text = substitute(text, r"^let limit = \(third - second\) / 1000$",
                      f"let limit = (third - second) / {setting.share}", "the step bound")
    for other in OTHER_MODELS:
        if other in text:
            raise StudyError(f"the deck names {other}, outside the kit's combined library")
    return text


def simulate(folder: Path, text: str, step_mv: int, vdd: float, costed: bool = True) -> Result:
    # A run whose deck is unchanged is read again, not repeated, so that a setting added later costs only
    # its own runs. A setting's run must also have its CPU seconds recorded; the reference's need not.
    cost = folder / "cpu_seconds"
    deck_file = folder / "run.sp"
    unchanged = deck_file.is_file() and deck_file.read_text() == text and (folder / "run.log").is_file()
    if not (unchanged and (cost.is_file() or not costed)):
        cost.unlink(missing_ok=True)
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "run.sp").write_text(text)
        run_ngspice(folder)
    check_log((folder / "run.log").read_text(), f"step at VI {step_mv / 1000:g} V: ", folder)
    wave = read_waveform(folder / "step.data", "v(fout)")
    try:
        frequency = count_frequency(wave.time, wave.value, vdd / 2, SETTLE, PERIODS)
    except MeasureError as error:
        raise StudyError(f"{folder}: {error}") from None
    if not cost.is_file():
        return Result(frequency, None)
    try:
        cpu_seconds = float(cost.read_text())
    except ValueError:
        raise StudyError(f"{cost} holds no number of seconds") from None
    return Result(frequency, cpu_seconds)


def judge(reference: dict, results: dict) -> dict:
    """Each figure of a setting against the reference: the worst frequency error in percent, the errors of
    K and of the nonlinearity over the transfer corner, its CPU seconds, and whether it meets the criterion."""
    missing = [point for point in reference if point not in results]
    if missing:
        named = ", ".join(f"{corner} and VI = {step / 1000:g} V" for corner, step in missing)
        raise StudyError(f"no result at {named}")
    errors = {point: 100 * (results[point].frequency / reference[point].frequency - 1) for point in reference}
    inputs = [step / 1000 for step in STEPS_MV]

    def transfer(table):
        frequencies = [table[(TRANSFER_CORNER, step)].frequency for step in STEPS_MV]
        return slope(inputs, frequencies), nonlinearity_pct(inputs, frequencies)

    reference_slope, reference_nonlinearity = transfer(reference)
    setting_slope, setting_nonlinearity = transfer(results)
    figures = {
        "frequency_pct": max(errors.values(), key=abs),
        "sensitivity_pct": 100 * (setting_slope / reference_slope - 1),
        "nonlinearity_points": setting_nonlinearity - reference_nonlinearity,
        "cpu_seconds": sum(results[point].cpu_seconds for point in reference),
    }
    figures["meets"] = (abs(figures["frequency_pct"]) <= FREQUENCY_PCT
                        and abs(figures["sensitivity_pct"]) <= SENSITIVITY_PCT
                        and abs(figures["nonlinearity_points"]) <= NONLINEARITY_POINTS)
    return figures


def cheapest(judged: dict) -> Setting:
    meeting = [setting for setting, figures in judged.items() if figures["meets"]]
    if not meeting:
        raise StudyError("no setting meets the criterion")
    return min(meeting, key=lambda setting: judged[setting]["cpu_seconds"])


def table(reference: dict, judged: dict) -> str:
    lines = [f"reference {REFERENCE.label}: "
             + ", ".join(f"{corner} {step / 1000:g} V {reference[(corner, step)].frequency / 1e6:.5f} MHz"
                         for corner, step in POINTS),
             "reference CPU seconds " + (f"{sum(result.cpu_seconds for result in reference.values()):.0f}"
                                         if all(result.cpu_seconds is not None for result in reference.values())
                                         else "not recorded, since some of its runs were read again"),
             "setting | worst F error (%) | K error (%) | nonlinearity error (points) | CPU seconds | meets"]
    for setting, figures in judged.items():
        lines.append(f"{setting.label} | {figures['frequency_pct']:+.3f} | {figures['sensitivity_pct']:+.3f} | "
                     f"{figures['nonlinearity_points']:+.4f} | {figures['cpu_seconds']:.0f} | "
                     f"{'yes' if figures['meets'] else 'no'}")
    lines.append(f"cheapest that meets it: {cheapest(judged).label}")
    return "\n".join(lines) + "\n"


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="convergence", description="the transfer bench under each solver setting")
    parser.add_argument("--jobs", type=int, default=4, help="ngspice runs at once, one thread each")
    args = parser.parse_args(argv)
    try:
        if args.jobs < 1:
            raise StudyError(f"--jobs {args.jobs} runs nothing")
        if not NETLIST.is_file():
            raise StudyError(f"{NETLIST} is missing; run make blocks first")
        corners = {corner["name"]: corner for corner in tomllib.loads(LIMITS.read_text())["corner"]}
        library = find_kit().spice_library.parent
        template = TEMPLATE.read_text()
        headers = {name: header(corners[name], library) for name in dict.fromkeys(corner for corner, _ in POINTS)}
        jobs = [(setting, corner, step) for setting in (REFERENCE, *SETTINGS) for corner, step in POINTS]
        with ThreadPoolExecutor(args.jobs) as pool:
            futures = {job: pool.submit(simulate, FOLDER / job[0].name / f"{job[1]}_vi{job[2]:04d}",
                                        deck(template, headers[job[1]], NETLIST, *job[::2]), job[2],
                                        corners[job[1]]["vdd"], job[0] != REFERENCE) for job in jobs}
            results = {job: future.result() for job, future in futures.items()}
        reference = {(corner, step): results[(REFERENCE, corner, step)] for corner, step in POINTS}
        judged = {setting: judge(reference, {(corner, step): results[(setting, corner, step)]
                                             for corner, step in POINTS}) for setting in SETTINGS}
        text = table(reference, judged)
    except (StudyError, StepError, MeasureError, OSError) as error:
        print(f"convergence: error: {error}", file=sys.stderr)
        return 1
    (FOLDER / "table.txt").write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
