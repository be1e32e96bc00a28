import re
import sys
from contextlib import contextmanager
from dataclasses import dataclass
from pathlib import Path

# Import the measurement code of this checkout first, since the installed arrangelib may be another clone's.
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from arrangelib.measure import (MeasureError, count_frequency, crossings, deviation_pct, late_frequency,  # noqa: E402
                                mid_supply, read_waveforms, release_time, rising_edges, run_folder, steady_start,
                                switch, Unsettled, value_at)

STEPS_MV = (600, 1200, 1800)
LOWEST_STEP_MV = (600,)
RUNS = ("reference", "powerup")
SETTLE = 2
PERIODS = 6
RAMP = 1e-6
LEAST_RUN = 4e-6
TOLERANCE_PCT = 1.0
LEAST_PERIODS = 3
LATE_PERIODS = 3
FIRST_EDGES = 3
FILE_NAME = re.compile(r"startup_vi(\d{4})_(reference|powerup)\.data")

OUTPUT = "v(fout)"
CAPACITOR = "v(xvfc.c)"
LOW = "v(xvfc.vl)"
HIGH = "v(xvfc.vh)"
PRESET = "v(xvfc.preset)"
AMPLIFIER = "v(xvfc.x)"
GATE = "v(xvfc.gate)"
LINES = ("v(xvfc.bias_amplifier)", "v(xvfc.ncas)", "v(xvfc.pcas)", "v(xvfc.ptat)", "v(xvfc.ctat)",
         "v(xvfc.divided)", "v(xvfc.discharge_reference)", "v(xvfc.lower_bias)", "v(xvfc.upper_bias)", "v(xvfc.y)")
VECTORS = (OUTPUT, CAPACITOR, LOW, HIGH, PRESET, AMPLIFIER, GATE) + LINES


class PostError(Exception):
    pass


@dataclass(frozen=True)
class Step:
    """One step's figures, in seconds, hertz and volts, with the lines' differences in percent."""

    vi: float
    settled: float
    steady: float
    late_pct: float
    release: float
    reference_release: float
    capacitor: float
    low: float
    high: float
    amplifier: float
    reference_amplifier: float
    gate: float
    reference_gate: float
    lines_pct: dict[str, float]
    edges: tuple[float, ...]
    unsettled: str = ""

    def line(self) -> str:
        lines = ", ".join(f"{short(name)} {pct:+.3f} %" for name, pct in self.lines_pct.items())
        edges = ", ".join(f"{edge * 1e6:.4f}" for edge in self.edges)
        steady = (f"not steady by the end of the run ({self.unsettled}), so {self.steady * 1e6:.4f} us after "
                  f"the ramp is a lower bound" if self.unsettled else f"steady {self.steady * 1e6:.4f} us after the ramp")
        return (f"step at VI {self.vi:.1f} V: settled {self.settled / 1e6:.6f} MHz, "
                f"{steady}, last {LATE_PERIODS} periods off by "
                f"{self.late_pct:.4f} %, released {(self.release - RAMP) * 1e6:.4f} us after the ramp "
                f"(reference at {self.reference_release * 1e6:.4f} us), "
                f"at release C - VL {self.capacitor * 1e3:+.2f} mV, "
                f"VL {self.low * 1e3:+.2f} mV and VH {self.high * 1e3:+.2f} mV off the reference, "
                f"X - VI {self.amplifier * 1e3:+.2f} mV against {self.reference_amplifier * 1e3:+.2f} mV, "
                f"gate {self.gate:.4f} V against {self.reference_gate:.4f} V, lines {lines}, "
                f"first edges {edges} us after the ramp")


def short(vector: str) -> str:
    return vector.removeprefix("v(xvfc.").removesuffix(")")


def chosen_steps() -> tuple[int, ...]:
    """The start-up bench's steps in mV, or its lowest alone where the row sets lowest_step."""
    return LOWEST_STEP_MV if switch("lowest_step") else STEPS_MV


def step_files() -> list[tuple[float, dict[str, Path]]]:
    """Each step's input in volts and its two runs, exactly the chosen steps of the start-up bench."""
    folder = run_folder()
    steps = chosen_steps()
    found: dict[int, dict[str, Path]] = {}
    for path in sorted(folder.glob("startup_vi*.data")):
        match = FILE_NAME.fullmatch(path.name)
        if match is None:
            raise PostError(f"{path.name} in {folder} is not named "
                            f"startup_vi<VI in mV, four digits>_<reference or powerup>.data")
        found.setdefault(int(match.group(1)), {})[match.group(2)] = path
    for run in RUNS:
        missing = [f"{step / 1000:g}" for step in steps if run not in found.get(step, {})]
        if missing:
            raise PostError(f"no {run} run for VI = {', '.join(missing)} V in {folder}")
    extra = [f"{step / 1000:g}" for step in sorted(found) if step not in steps]
    if extra:
        raise PostError(f"runs for VI = {', '.join(extra)} V in {folder}, which is no step of the bench")
    return [(step / 1000, found[step]) for step in steps]


def at_release(waves, moment: float) -> dict[str, float]:
    return {name: value_at(wave.time, wave.value, moment) for name, wave in waves.items()}


@contextmanager
def judging(path: Path):
    """Name the run in any error met while measuring it."""
    try:
        yield
    except (MeasureError, PostError) as error:
        raise PostError(f"{path.name}: {error}") from None


def measure_step(vi: float, paths: dict[str, Path], level: float) -> Step:
    reference = read_waveforms(paths["reference"], VECTORS)
    powerup = read_waveforms(paths["powerup"], VECTORS)

    # settled frequency, release and state in the reference run
    with judging(paths["reference"]):
        output = reference[OUTPUT]
        settled = count_frequency(output.time, output.value, level, SETTLE, PERIODS)
        preset = reference[PRESET]
        reference_release = release_time(preset.time, preset.value, level)
        then = at_release(reference, reference_release)

    with judging(paths["powerup"]):
        # settling after the ramp
        output = powerup[OUTPUT]
        rising = rising_edges(output.time, output.value, level)
        # A run that ends before it settles is reported by its length after the ramp, a lower bound, so
        # that a slow line fails the start-up row instead of stopping the bench.
        try:
            start = steady_start(rising, 1 / settled, RAMP, float(output.time[-1]), LEAST_RUN, TOLERANCE_PCT,
                                 LEAST_PERIODS)
            unsettled = ""
        except Unsettled as error:
            start = float(output.time[-1])
            unsettled = str(error)
        late = late_frequency(rising, LATE_PERIODS)

        # release and state at release
        preset = powerup[PRESET]
        release = release_time(preset.time, preset.value, level, last=True)
        if release <= RAMP:
            raise PostError(f"the preset last falls {release * 1e6:.4f} us into the run, within the "
                            f"{RAMP * 1e6:g} us ramp")
        edges = crossings(output.time, output.value, level)
        edges = edges[edges > release][:FIRST_EDGES]
        if len(edges) < FIRST_EDGES:
            raise PostError(f"the output crosses mid-supply {len(edges)} times after the release, "
                            f"not {FIRST_EDGES}")
        now = at_release(powerup, release)
        lines_pct = {name: deviation_pct(now[name], then[name]) for name in LINES}

    return Step(
        vi=vi, settled=settled, steady=start - RAMP, late_pct=abs(deviation_pct(late, settled)),
        release=release, reference_release=reference_release,
        capacitor=now[CAPACITOR] - now[LOW], low=now[LOW] - then[LOW], high=now[HIGH] - then[HIGH],
        amplifier=now[AMPLIFIER] - vi, reference_amplifier=then[AMPLIFIER] - vi,
        gate=now[GATE], reference_gate=then[GATE], lines_pct=lines_pct,
        edges=tuple(float(edge) - RAMP for edge in edges), unsettled=unsettled)


def main() -> int:
    try:
        level = mid_supply()
        steps = []
        for vi, paths in step_files():
            steps.append(measure_step(vi, paths, level))
            print(steps[-1].line())
    except (MeasureError, PostError) as error:
        print(f"startup_post: error: {error}", file=sys.stderr)
        return 1
    print(f"t_steady_us = {max(step.steady for step in steps) * 1e6:.4f}")
    print(f"settled_difference_pct = {max(step.late_pct for step in steps):.4f}")
    print(f"release_capacitor_mv = {max(step.capacitor for step in steps) * 1e3:.3f}")
    print(f"release_window_mv = {max(max(abs(step.low), abs(step.high)) for step in steps) * 1e3:.3f}")
    print(f"release_line_pct = {max(abs(pct) for step in steps for pct in step.lines_pct.values()):.4f}")
    print(f"release_amplifier_mv = "
          f"{max(abs(step.amplifier - step.reference_amplifier) for step in steps) * 1e3:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
