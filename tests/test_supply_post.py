import numpy as np
import pytest

from arrangelib.measure import MeasureError, average_between
from post_scripts import figures, post, refused, wrdata

VDD = 1.8
PERIOD = 400e-9
FIRST = 250e-9
EDGE = 2e-9
STEP = 5e-9
MEAN = 25e-6
RIPPLE = 10e-6
OUTSIDE = 75e-6


def uneven_grid(end, corners=(), seed=0):
    """Steps of 0.3 to 1.5 STEP from 0 to end, as a simulator takes them, with every corner as a point."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.3, 1.5, int(2 * end / STEP)) * STEP
    grid = np.unique(np.concatenate([[0.0, end], np.cumsum(steps), *corners]))
    grid = grid[grid <= end]
    # the file keeps nine digits, so a point that close to a corner would repeat its time
    return grid[np.concatenate([[True], np.diff(grid) > 1e-12])]


def supply_run(periods=10.5, sign=-1):
    """An output of PERIOD whose rising edges fall at FIRST + k PERIOD, and a supply current of MEAN with
    a sine ripple of one period, raised by OUTSIDE away from the six measured periods.

    The raise ends a quarter period before the first measured edge and starts again a quarter period
    after the last, so that an average over any span but the measured one reads far from MEAN.
    """
    rising = FIRST + PERIOD * np.arange(int(periods) + 2)
    end = FIRST + periods * PERIOD
    output_corners = np.concatenate([[up - EDGE / 2, up + EDGE / 2, up + PERIOD / 2 - EDGE / 2,
                                      up + PERIOD / 2 + EDGE / 2] for up in rising])
    output_levels = np.tile([0.0, VDD, VDD, 0.0], len(rising))
    low, high = rising[2] - PERIOD / 4, rising[8] + PERIOD / 4
    raise_corners = np.array([low - EDGE / 2, low + EDGE / 2, high - EDGE / 2, high + EDGE / 2])
    time = uneven_grid(end, (output_corners, raise_corners), seed=1)
    output = np.interp(time, output_corners, output_levels)
    current = (MEAN + RIPPLE * np.sin(2 * np.pi * (time - FIRST) / PERIOD)
               + OUTSIDE * np.interp(time, raise_corners, [1.0, 0.0, 0.0, 1.0]))
    return time, {"v(fout)": output, "i(vsupply)": sign * current}


def supply(folder, **run):
    folder.mkdir(exist_ok=True)
    time, vectors = supply_run(**run)
    (folder / "supply.data").write_text(wrdata(time, vectors))
    return folder


def test_a_straight_line_averages_to_its_middle_between_samples():
    # The trapezoid rule is exact on a line, so only the interpolation at both ends can move the figure.
    time = uneven_grid(2e-6)
    value = 3.0 + 2e6 * time
    start, stop = 0.3012e-6, 1.7377e-6
    assert start not in time and stop not in time
    assert average_between(time, value, start, stop) == pytest.approx(3.0 + 1e6 * (start + stop), rel=1e-12)


@pytest.mark.parametrize("start, stop", [(-1e-9, 1e-6), (0.5e-6, 2.1e-6), (1e-6, 1e-6), (1.2e-6, 1e-6)],
                         ids=["before", "after", "empty", "backwards"])
def test_an_average_outside_the_record_fails(start, stop):
    time = uneven_grid(2e-6)
    with pytest.raises(MeasureError, match="cannot average from"):
        average_between(time, np.ones_like(time), start, stop)


def test_the_supply_current_reads_its_mean_over_the_measured_periods(tmp_path):
    result = post("supply_post.py", supply(tmp_path / "run"), VDD)
    assert figures(result, ["idd_avg_ua"])["idd_avg_ua"] == pytest.approx(25.0, abs=0.01)
    first, last = FIRST + 2 * PERIOD, FIRST + 8 * PERIOD
    assert result.stdout.splitlines()[0] == (f"6 periods from {first * 1e6:.4f} to {last * 1e6:.4f} us, "
                                             f"at 2.500000 MHz")


def test_a_supply_that_takes_current_in_fails(tmp_path):
    refused(post("supply_post.py", supply(tmp_path / "run", sign=1), VDD),
            r"i\(vsupply\) averages \+25 uA .*, so the supply takes current in")


def test_a_missing_file_fails(tmp_path):
    (tmp_path / "run").mkdir()
    refused(post("supply_post.py", tmp_path / "run", VDD), "cannot read the waveform .*supply.data: No such file")


def test_a_missing_vector_fails(tmp_path):
    folder = tmp_path / "run"
    folder.mkdir()
    time, vectors = supply_run()
    del vectors["i(vsupply)"]
    (folder / "supply.data").write_text(wrdata(time, vectors))
    refused(post("supply_post.py", folder, VDD), r"holds i\(vsupply\) 0 times, not once")


def test_a_garbled_file_fails(tmp_path):
    path = supply(tmp_path / "run") / "supply.data"
    lines = path.read_text().splitlines()
    lines[200] = lines[200].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    refused(post("supply_post.py", tmp_path / "run", VDD), r"supply.data, line 201: '\S+' is not a number")


def test_a_run_cut_short_fails(tmp_path):
    refused(post("supply_post.py", supply(tmp_path / "run", periods=7.5), VDD),
            "holds 8 rising edges, and 2 settling and 6 measured periods need 9")


def test_a_missing_supply_voltage_fails(tmp_path):
    refused(post("supply_post.py", supply(tmp_path / "run"), VDD, SIGNOFF_VDD=None), "SIGNOFF_VDD is not set")
