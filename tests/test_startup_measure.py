import re
import shutil
from dataclasses import dataclass, field

import numpy as np
import pytest

from arrangelib.measure import (MeasureError, crossings, deviation_pct, falling_edges, late_frequency,
                                release_time, steady_start, value_at)
from post_scripts import figures, post, refused, wrdata

VDD = 1.8
LEVEL = VDD / 2
RAMP = 1e-6
EDGE = 2e-9
STEP = 5e-9
END = RAMP + 6e-6
FIGURES = ["t_steady_us", "settled_difference_pct", "release_capacitor_mv", "release_window_mv", "release_line_pct",
           "release_amplifier_mv"]

# The power-up run's preset pulses during the ramp and lets go at RELEASE, and its output first rises at
# FIRST. The reference run lets go at REFERENCE_RELEASE and runs settled from REFERENCE_FIRST.
PULSE = (0.2e-6, 0.5e-6, 0.6e-6)
RELEASE = 1.3e-6
FIRST = 1.4e-6
REFERENCE_RELEASE = 0.2e-6
REFERENCE_FIRST = 0.3e-6

# Every vector but the output and the preset drifts, so that a value read at any time but the release
# reads wrong. At the preset's first fall in the power-up run the drift is 16 mV.
DRIFT = 0.02 / 1e-6

REFERENCE = {"v(xvfc.c)": 0.88, "v(xvfc.vl)": 0.875, "v(xvfc.vh)": 1.275, "v(xvfc.gate)": 0.95,
             "v(xvfc.bias_amplifier)": 0.62, "v(xvfc.ncas)": 0.71, "v(xvfc.pcas)": 1.08, "v(xvfc.ptat)": 0.52,
             "v(xvfc.ctat)": 0.64, "v(xvfc.divided)": 0.45, "v(xvfc.discharge_reference)": 0.875,
             "v(xvfc.lower_bias)": 0.55, "v(xvfc.upper_bias)": 1.21, "v(xvfc.y)": 0.35}
LINES = [name for name in REFERENCE if name not in ("v(xvfc.c)", "v(xvfc.vl)", "v(xvfc.vh)", "v(xvfc.gate)")]
REFERENCE_AMPLIFIER = 0.4e-3


@dataclass
class Step:
    """One step of the synthetic bench: the power-up run's periods after its first rising edge, in settled
    periods, the settling ones first and then every later one, and its state at release against the
    reference run's."""

    vi: float
    settling: tuple[float, ...] = (1.5, 1.2, 1.05)
    late: float = 1.0
    capacitor_mv: float = 4.0
    low_mv: float = 0.0
    high_mv: float = 0.0
    amplifier_mv: float = 0.0
    gate: float = 0.96
    lines_pct: dict[str, float] = field(default_factory=dict)
    release: float = RELEASE
    end: float = END

    @property
    def frequency(self):
        return 1e6 + 1.5e6 * self.vi

    @property
    def steady_us(self):
        return 1e6 * (FIRST - RAMP + sum(self.settling) / self.frequency)

    @property
    def tag(self):
        return f"vi{round(self.vi * 1000):04d}"


def steps(changes=None):
    """The three steps, each changed by the keywords given under its input in volts."""
    return [Step(vi, **(changes or {}).get(vi, {})) for vi in (0.6, 1.2, 1.8)]


def edges_of(first, periods, end):
    """Rising edges from first, one after each period given, up to the first two past the end."""
    edges = first + np.concatenate([[0.0], np.cumsum(periods)])
    return edges[:np.searchsorted(edges, end) + 2]


def square(rising):
    """Corners of an output from 0 to VDD that rises through mid-supply at each edge given and falls
    halfway to the next."""
    times, levels = [], []
    for up, after in zip(rising[:-1], rising[1:]):
        down = (up + after) / 2
        times += [up - EDGE / 2, up + EDGE / 2, down - EDGE / 2, down + EDGE / 2]
        levels += [0.0, VDD, VDD, 0.0]
    return np.array(times), np.array(levels)


def preset(high, changes):
    """Corners of a preset line that starts high or low and changes at each time given."""
    times, levels, level = [0.0], [VDD if high else 0.0], VDD if high else 0.0
    for moment in changes:
        times += [moment - EDGE / 2, moment + EDGE / 2]
        levels += [level, VDD - level]
        level = VDD - level
    return np.array(times), np.array(levels)


def run(output, line, release, values, end, seed):
    """A run's vectors on a simulator's uneven grid that holds every corner."""
    rng = np.random.default_rng(seed)
    grid = np.cumsum(rng.uniform(0.3, 1.5, int(2 * end / STEP)) * STEP)
    time = np.unique(np.concatenate([[0.0, end], grid, output[0], line[0]]))
    time = time[(time >= 0) & (time <= end)]
    # the file keeps nine digits, so a point that close to a corner would repeat its time
    time = time[np.concatenate([[True], np.diff(time) > 1e-12])]
    vectors = {"v(fout)": np.interp(time, *output), "v(xvfc.preset)": np.interp(time, *line)}
    vectors |= {name: value + DRIFT * (time - release) for name, value in values.items()}
    return time, vectors


def write_step(folder, step, drop=()):
    period = 1 / step.frequency
    reference = REFERENCE | {"v(xvfc.x)": step.vi + REFERENCE_AMPLIFIER}
    end = REFERENCE_FIRST + 10.25 * period
    time, vectors = run(square(edges_of(REFERENCE_FIRST, np.full(20, period), end)),
                        preset(True, [REFERENCE_RELEASE]), REFERENCE_RELEASE, reference, end, seed=1)
    (folder / f"startup_{step.tag}_reference.data").write_text(wrdata(time, vectors))

    low = reference["v(xvfc.vl)"] + step.low_mv / 1e3
    powerup = reference | {name: reference[name] * (1 + step.lines_pct.get(name, 0.1) / 100) for name in LINES}
    powerup |= {"v(xvfc.vl)": low, "v(xvfc.vh)": reference["v(xvfc.vh)"] + step.high_mv / 1e3,
                "v(xvfc.c)": low + step.capacitor_mv / 1e3, "v(xvfc.gate)": step.gate,
                "v(xvfc.x)": reference["v(xvfc.x)"] + step.amplifier_mv / 1e3}
    periods = period * np.concatenate([step.settling, np.full(40, step.late)])
    time, vectors = run(square(edges_of(FIRST, periods, step.end)), preset(False, [*PULSE, step.release]),
                        step.release, powerup, step.end, seed=2)
    for name in drop:
        del vectors[name]
    (folder / f"startup_{step.tag}_powerup.data").write_text(wrdata(time, vectors))


def bench(folder, bench_steps):
    folder.mkdir(exist_ok=True)
    for step in bench_steps:
        write_step(folder, step)
    return folder


def startup(folder, **environment):
    return post("startup_post.py", folder, VDD, **environment)


def settled_edges(factor, settled=1.0):
    """Rising edges from 1.2 us to 10 us: periods of 1.5 and 1.2 us, one of ``factor`` us, then periods of
    ``settled`` us, against a settled period of 1 us."""
    edges = 1.2 + np.concatenate([[0.0], np.cumsum([1.5, 1.2, factor, *np.full(10, settled)])])
    return edges[edges <= 10.0] * 1e-6


@pytest.mark.parametrize("factor, inside", [(1.0101, False), (1.0099, True), (0.9899, False), (0.9901, True)],
                         ids=["long past", "long inside", "short past", "short inside"])
def test_a_period_just_past_one_percent_delays_the_steady_start(factor, inside):
    edges = settled_edges(factor)
    start = steady_start(edges, 1e-6, RAMP, 10e-6, 4e-6, 1.0, 3)
    assert start == pytest.approx((1.2 + 2.7 + (0 if inside else factor)) * 1e-6, abs=1e-15)


def test_edges_before_the_ramp_are_not_counted():
    edges = 0.3e-6 + 1e-6 * np.arange(7)
    assert steady_start(edges, 1e-6, RAMP, 6.5e-6, 4e-6, 1.0, 3) == pytest.approx(1.3e-6, abs=1e-15)


@pytest.mark.parametrize("edges, end, message", [
    (settled_edges(1.0)[:4], 4.9e-6, "the run ends 3.900 us after the ramp, and settling is judged only on a "
                                     "run of at least 4 us"),
    (settled_edges(1.0, settled=1.0101), 10e-6, r"the last period, 1010.100 ns, is \+1.010 % off the settled "
                                                r"1000.000 ns, so the run never settles within 1 %"),
    (np.append(settled_edges(1.0)[:-1], settled_edges(1.0)[-1] + 0.02e-6), 10e-6,
     r"the last period, 1020.000 ns, is \+2.000 % off"),
    (1e-6 * np.array([1.2, 2.7, 4.2, 5.7, 7.2, 8.2, 9.2]), 10e-6,
     r"2 whole periods follow the start of settling at 7.2000 us, and at least 3 are needed"),
    (np.array([0.5e-6, 2e-6]), 10e-6, "the output rises only once after the ramp, so no whole period follows it"),
    (np.array([0.5e-6]), 10e-6, "the output never rises after the ramp"),
], ids=["short run", "never settles", "last period long", "two periods", "one edge", "no edge"])
def test_a_run_that_cannot_show_its_settling_fails(edges, end, message):
    with pytest.raises(MeasureError, match=message):
        steady_start(edges, 1e-6, RAMP, end, 4e-6, 1.0, 3)


def test_the_preset_lets_go_at_its_first_or_last_fall():
    time = np.linspace(0, 2e-6, 2001)
    line = np.interp(time, *preset(False, [*PULSE, RELEASE]))
    assert release_time(time, line, LEVEL) == pytest.approx(PULSE[1], abs=1e-13)
    assert release_time(time, line, LEVEL, last=True) == pytest.approx(RELEASE, abs=1e-13)
    assert falling_edges(time, line, LEVEL) == pytest.approx([PULSE[1], RELEASE], abs=1e-13)
    assert crossings(time, line, LEVEL) == pytest.approx([PULSE[0], PULSE[1], PULSE[2], RELEASE], abs=1e-13)
    with pytest.raises(MeasureError, match=r"the preset never falls through 0.9 V \(it spans 0 to 0.5 V\)"):
        release_time(time, 0.5 * time / time[-1], LEVEL)


def test_a_value_is_read_between_samples_and_not_outside():
    time = np.array([0.0, 1e-6, 3e-6])
    value = np.array([0.2, 0.4, 1.2])
    assert value_at(time, value, 2.5e-6) == pytest.approx(1.0, abs=1e-12)
    with pytest.raises(MeasureError, match="lies outside the record"):
        value_at(time, value, 3.1e-6)


def test_the_late_frequency_takes_the_last_periods():
    edges = np.array([0.0, 2.0, 3.1, 4.1, 5.0, 6.0]) * 1e-6
    assert late_frequency(edges, 3) == pytest.approx(3 / 2.9e-6, rel=1e-12)
    with pytest.raises(MeasureError, match="6 rising edges hold no 6 whole periods"):
        late_frequency(edges, 6)


def test_a_difference_from_a_zero_reference_fails():
    assert deviation_pct(0.606, 0.6) == pytest.approx(1.0, rel=1e-9)
    with pytest.raises(MeasureError, match="against a reference of 0 in percent"):
        deviation_pct(0.1, 0.0)


def test_the_post_script_reads_the_figures_by_hand(tmp_path):
    # Settled at 1.9, 2.8 and 3.7 MHz, so that the first rising edge 0.4 us after the ramp and the
    # settling periods give 0.4 + 3.75 / 1.9 = 2.3737 us, 0.4 + 1.3 / 2.8 = 0.8643 us and
    # 0.4 + 3.1 / 3.7 = 1.2378 us. The last periods run 1.004 and 0.998 of the settled ones at 1.2 and
    # 1.8 V, 0.398 % and 0.200 % in frequency.
    folder = bench(tmp_path / "run", steps({
        0.6: dict(capacitor_mv=4.0, low_mv=-2.0, high_mv=1.0, amplifier_mv=0.5),
        1.2: dict(settling=(1.3,), late=1.004, capacitor_mv=-3.0, low_mv=0.5, high_mv=-0.5, amplifier_mv=-1.5,
                  lines_pct={"v(xvfc.ptat)": -0.8}),
        1.8: dict(settling=(2.0, 1.1), late=0.998, capacitor_mv=2.5, amplifier_mv=1.0),
    }))
    result = startup(folder)
    found = figures(result, FIGURES)
    assert found["t_steady_us"] == pytest.approx(2.3737, abs=1e-4)
    assert found["settled_difference_pct"] == pytest.approx(0.3984, abs=1e-4)
    assert found["release_capacitor_mv"] == pytest.approx(4.0, abs=1e-3)
    assert found["release_window_mv"] == pytest.approx(2.0, abs=1e-3)
    assert found["release_line_pct"] == pytest.approx(0.8, abs=1e-4)
    assert found["release_amplifier_mv"] == pytest.approx(1.5, abs=1e-3)

    lines = result.stdout.splitlines()[:3]
    assert [line.split(":")[0] for line in lines] == ["step at VI 0.6 V", "step at VI 1.2 V", "step at VI 1.8 V"]
    assert "settled 1.900000 MHz, steady 2.3737 us after the ramp" in lines[0]
    assert "released 0.3000 us after the ramp (reference at 0.2000 us)" in lines[0]
    assert "C - VL +4.00 mV, VL -2.00 mV and VH +1.00 mV off the reference" in lines[0]
    assert "X - VI +0.90 mV against +0.40 mV, gate 0.9600 V against 0.9500 V" in lines[0]
    assert "ptat -0.800 %" in lines[1] and "y +0.100 %" in lines[1]
    # the output rises 0.4 us after the ramp and falls 0.75 of a settled period later, at 1.9 MHz
    assert lines[0].endswith(f"first edges 0.4000, {0.4 + 0.75 / 1.9:.4f}, {0.4 + 1.5 / 1.9:.4f} us after the ramp")


@pytest.mark.parametrize("worst", [0.6, 1.8])
def test_the_worst_step_is_taken_in_either_order(tmp_path, worst):
    mild = dict(settling=(1.2,), late=1.001, capacitor_mv=1.0, low_mv=0.5, amplifier_mv=0.2,
                lines_pct={"v(xvfc.ncas)": 0.2})
    bad = dict(settling=(2.5, 1.5), late=1.005, capacitor_mv=6.0, low_mv=-3.0, amplifier_mv=-2.0,
               lines_pct={"v(xvfc.ncas)": -0.7})
    bench_steps = steps({vi: bad if vi == worst else mild for vi in (0.6, 1.2, 1.8)})
    found = figures(startup(bench(tmp_path / "run", bench_steps)), FIGURES)
    assert found["t_steady_us"] == pytest.approx(bench_steps[[0.6, 1.2, 1.8].index(worst)].steady_us, abs=1e-4)
    assert found["settled_difference_pct"] == pytest.approx(100 * (1 - 1 / 1.005), abs=1e-4)
    assert found["release_capacitor_mv"] == pytest.approx(6.0, abs=1e-3)
    assert found["release_window_mv"] == pytest.approx(3.0, abs=1e-3)
    assert found["release_line_pct"] == pytest.approx(0.7, abs=1e-4)
    assert found["release_amplifier_mv"] == pytest.approx(2.0, abs=1e-3)


@pytest.mark.parametrize("lines_pct", [{"v(xvfc.bias_amplifier)": 0.5, "v(xvfc.y)": -0.3},
                                       {"v(xvfc.bias_amplifier)": 0.3, "v(xvfc.y)": -0.5}],
                         ids=["first line", "last line"])
def test_the_worst_line_is_taken_in_either_order(tmp_path, lines_pct):
    found = figures(startup(bench(tmp_path / "run", steps({1.2: dict(lines_pct=lines_pct)}))), FIGURES)
    assert found["release_line_pct"] == pytest.approx(0.5, abs=1e-4)


@pytest.mark.parametrize("low_mv, high_mv", [(-3.0, 1.0), (1.0, -3.0)], ids=["VL", "VH"])
def test_the_worse_of_vl_and_vh_is_taken(tmp_path, low_mv, high_mv):
    found = figures(startup(bench(tmp_path / "run", steps({1.2: dict(low_mv=low_mv, high_mv=high_mv)}))),
                    FIGURES)
    assert found["release_window_mv"] == pytest.approx(3.0, abs=1e-3)


def test_a_capacitor_below_vl_keeps_its_sign(tmp_path):
    folder = bench(tmp_path / "run", steps({0.6: dict(capacitor_mv=-5.0), 1.2: dict(capacitor_mv=-2.0),
                                              1.8: dict(capacitor_mv=-8.0)}))
    assert figures(startup(folder), FIGURES)["release_capacitor_mv"] == pytest.approx(-2.0, abs=1e-3)


@pytest.fixture
def written(tmp_path):
    return bench(tmp_path / "run", steps())


def test_a_missing_file_fails(written):
    (written / "startup_vi1200_powerup.data").unlink()
    refused(startup(written), "no powerup run for VI = 1.2 V in")


def test_an_extra_step_fails(written):
    shutil.copy(written / "startup_vi1800_reference.data", written / "startup_vi2000_reference.data")
    refused(startup(written), "runs for VI = 2 V in .*, which is no step of the bench")


def test_a_misnamed_file_fails(written):
    (written / "startup_vi0600_reference.data").rename(written / "startup_vi0600.data")
    refused(startup(written), r"startup_vi0600.data in .* is not named "
                              r"startup_vi<VI in mV, four digits>_<reference or powerup>.data")


def test_a_missing_vector_fails(tmp_path):
    folder = bench(tmp_path / "run", steps())
    write_step(folder, Step(1.8), drop=["v(xvfc.ctat)"])
    refused(startup(folder), r"startup_vi1800_powerup.data holds v\(xvfc.ctat\) 0 times, not once")


def test_a_garbled_file_fails(written):
    path = written / "startup_vi0600_reference.data"
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    refused(startup(written), r"startup_vi0600_reference.data, line 101: '\S+' is not a number")


def test_a_run_that_ends_too_early_fails(tmp_path):
    folder = bench(tmp_path / "run", steps({1.2: dict(end=RAMP + 3.5e-6)}))
    refused(startup(folder), "startup_vi1200_powerup.data: the run ends 3.500 us after the ramp")


def test_a_run_that_never_settles_reads_its_length_after_the_ramp(tmp_path):
    folder = bench(tmp_path / "run", steps({0.6: dict(late=1.02)}))
    result = startup(folder)
    assert figures(result, FIGURES)["t_steady_us"] == pytest.approx((END - RAMP) * 1e6, abs=1e-3)
    assert re.search(r"step at VI 0.6 V: settled \S+ MHz, not steady by the end of the run \(the last period, "
                     r"\S+ ns, is \+2.000 % off the settled \S+ ns, so the run never settles within 1 %\), so "
                     r"6.0000 us after the ramp is a lower bound", result.stdout)


def test_a_release_during_the_ramp_fails(tmp_path):
    folder = bench(tmp_path / "run", steps({1.8: dict(release=0.8e-6)}))
    refused(startup(folder), "startup_vi1800_powerup.data: the preset last falls 0.8000 us into the run, "
                             "within the 1 us ramp")


@pytest.mark.parametrize("environment, message", [
    ({"SIGNOFF_VDD": None}, "SIGNOFF_VDD is not set"),
    ({"SIGNOFF_VDD": "1.8 V"}, "SIGNOFF_VDD = '1.8 V' is not a number"),
    ({"SIGNOFF_DIR": None}, "SIGNOFF_DIR is not set"),
], ids=["no supply", "garbled supply", "no folder"])
def test_a_missing_or_wrong_environment_fails(written, environment, message):
    refused(startup(written, **environment), message)


def lowest_step_only(folder):
    for step in (1200, 1800):
        for run in ("reference", "powerup"):
            (folder / f"startup_vi{step}_{run}.data").unlink()
    return folder


def test_the_lowest_step_alone_is_read_where_the_row_sets_it(tmp_path):
    mild = dict(settling=(1.2,), capacitor_mv=1.0)
    bad = dict(settling=(2.5, 1.5), capacitor_mv=6.0)
    bench_steps = steps({0.6: mild, 1.2: bad, 1.8: bad})
    folder = lowest_step_only(bench(tmp_path / "run", bench_steps))
    result = startup(folder, SIGNOFF_LOWEST_STEP="1")
    found = figures(result, FIGURES)
    assert found["t_steady_us"] == pytest.approx(bench_steps[0].steady_us, abs=1e-4)
    assert found["release_capacitor_mv"] == pytest.approx(1.0, abs=1e-3)
    assert [line.split(":")[0] for line in result.stdout.splitlines() if line.startswith("step")] == [
        "step at VI 0.6 V"]


def test_the_lowest_step_switch_refuses_the_whole_bench(written):
    refused(startup(written, SIGNOFF_LOWEST_STEP="1"), "runs for VI = 1.2, 1.8 V in .*, which is no step of the bench")


def test_the_whole_bench_refuses_the_lowest_step_alone(written):
    refused(startup(lowest_step_only(written), SIGNOFF_LOWEST_STEP="0"), "no reference run for VI = 1.2, 1.8 V in")


def test_a_garbled_lowest_step_switch_fails(written):
    refused(startup(written, SIGNOFF_LOWEST_STEP="0.5"), "SIGNOFF_LOWEST_STEP = '0.5' is neither 0 nor 1")
