import math
import tomllib

import numpy as np
import pytest

from arrangelib.measure import (MeasureError, count_frequency, difference_pct, fft_frequency, greatest_difference_pct,
                                nonlinearity_pct, read_waveform, rising_edges, slope)
from arrangelib.measure.frequency import peak_offset
from conftest import ROOT

VDD = 1.8
LEVEL = VDD / 2
FREQUENCY = 2.5e6
EDGE = 2e-9
LEAD = 0.25
CYCLES = [round(4.0 + 0.05 * step, 2) for step in range(81)]


def square_wave(frequency, cycles, duty=0.5, seed=0):
    """A square wave from 0 to VDD whose first rising edge crosses mid-supply a quarter period after the
    record starts, with ``cycles`` periods from there to the record's end.

    Edges take EDGE from rail to rail. The samples fall as a simulator's do: a dozen unevenly spaced
    across each edge, and steps of a fifth to the whole of T/500 between edges.
    """
    rng = np.random.default_rng(seed)
    period = 1 / frequency
    first = LEAD * period
    end = first + cycles * period
    rising = first + period * np.arange(-1, math.ceil(cycles) + 2)
    falling = rising + duty * period
    corners_time, corners_value = [], []
    for up, down in zip(rising, falling):
        corners_time += [up - EDGE / 2, up + EDGE / 2, down - EDGE / 2, down + EDGE / 2]
        corners_value += [0.0, VDD, VDD, 0.0]
    steps = rng.uniform(0.2, 1.0, math.ceil(1000 * (cycles + 1))) * period / 500
    between = np.cumsum(steps)
    across = (np.concatenate([rising, falling])[:, None]
              + EDGE * (np.linspace(-0.6, 0.6, 12) + rng.uniform(-0.04, 0.04, (2 * len(rising), 12))))
    time = np.unique(np.concatenate([[0.0, end], between, across.ravel()]))
    time = time[(time >= 0) & (time <= end)]
    return time, np.interp(time, corners_time, corners_value), rising[1:]


def whole_periods(cycles):
    """The whole periods that a record of this many periods from its first rising edge surely holds."""
    return math.ceil(cycles - 1e-9) - 1


def limit(name):
    rows = [row for row in tomllib.loads((ROOT / "signoff" / "vfc.limits.toml").read_text())["spec"]
            if row["name"] == name]
    assert len(rows) == 1
    return rows[0]["max"]


@pytest.mark.parametrize("cycles", CYCLES)
def test_four_to_eight_periods_read_within_a_tenth_of_a_percent(cycles):
    time, value, _ = square_wave(FREQUENCY, cycles, seed=round(cycles * 100))
    periods = whole_periods(cycles)
    assert count_frequency(time, value, LEVEL, 0, periods) == pytest.approx(FREQUENCY, rel=1e-3)
    assert fft_frequency(time, value, LEVEL, 0, periods) == pytest.approx(FREQUENCY, rel=1e-3)


# The second harmonic, absent at half duty, is 0.59 of the fundamental at 30 % duty, and its leakage
# through the Hann window moves the peak by up to 0.13 % when the record is shortest.
SHORT_AT_THIRTY = {4.0, 4.05, 4.1, 4.15}


@pytest.mark.parametrize("cycles", [
    pytest.param(cycles, marks=pytest.mark.xfail(strict=True, reason="second harmonic of a 30 % duty wave"))
    if cycles in SHORT_AT_THIRTY else cycles for cycles in CYCLES])
def test_thirty_percent_duty_reads_within_a_tenth_of_a_percent(cycles):
    time, value, _ = square_wave(FREQUENCY, cycles, duty=0.3, seed=round(cycles * 100))
    periods = whole_periods(cycles)
    assert count_frequency(time, value, LEVEL, 0, periods) == pytest.approx(FREQUENCY, rel=1e-3)
    assert fft_frequency(time, value, LEVEL, 0, periods) == pytest.approx(FREQUENCY, rel=1e-3)


def test_twice_the_frequency_reads_twice():
    time, value, _ = square_wave(FREQUENCY, 6.3)
    doubled_time, doubled_value, _ = square_wave(2 * FREQUENCY, 6.3)
    for method in (count_frequency, fft_frequency):
        once = method(time, value, LEVEL, 0, 6)
        twice = method(doubled_time, doubled_value, LEVEL, 0, 6)
        assert once == pytest.approx(FREQUENCY, rel=1e-3)
        assert twice == pytest.approx(2 * FREQUENCY, rel=1e-3)


@pytest.mark.parametrize("centre", [-0.45, -0.1, 0.0, 0.3, 0.49])
def test_the_peak_fit_finds_a_gaussian_peak_exactly(centre):
    # With zero padding by 8 the parabola on linear magnitude moves the square waves' FFT figures by
    # under 0.003 %, so only this check sees the logarithm go. On linear magnitude, a peak at 0.3 here is
    # found at 0.227.
    magnitudes = np.exp(-((np.array([-1.0, 0.0, 1.0]) - centre) ** 2) / (2 * 0.8 ** 2))
    assert peak_offset(magnitudes) == pytest.approx(centre, abs=1e-12)


@pytest.mark.parametrize("magnitudes", [[0.0, 1.0, 0.5], [1.0, 0.5, 0.2], [0.5, 0.5, 0.5]],
                         ids=["zero beside", "falling", "flat"])
def test_three_magnitudes_with_no_peak_fail(magnitudes):
    with pytest.raises(MeasureError, match="no peak to fit"):
        peak_offset(magnitudes)


def test_rising_edges_are_found_where_they_were_put():
    time, value, rising = square_wave(FREQUENCY, 5.5, duty=0.3)
    edges = rising_edges(time, value, LEVEL)
    # the falling edges lie 0.3 T after these, 120 ns away
    put = rising[rising < time[-1]]
    assert len(edges) == len(put) == 6
    assert np.max(np.abs(edges - put)) < 1e-12
    assert count_frequency(time, value, LEVEL, 0, 5) == pytest.approx(FREQUENCY, rel=1e-9)


def test_settling_periods_are_skipped():
    # periods of 400 ns, then 300 ns: only the measured ones may count
    rising = np.concatenate([[100e-9, 500e-9], 500e-9 + 300e-9 * np.arange(1, 5)])
    corners_time = np.sort(np.concatenate([rising - EDGE / 2, rising + EDGE / 2, rising + 100e-9 - EDGE / 2,
                                           rising + 100e-9 + EDGE / 2]))
    corners_value = np.tile([0.0, VDD, VDD, 0.0], len(rising))
    time = np.linspace(0, rising[-1] + 150e-9, 20001)
    value = np.interp(time, corners_time, corners_value)
    assert count_frequency(time, value, LEVEL, 1, 4) == pytest.approx(1 / 300e-9, rel=1e-6)
    assert count_frequency(time, value, LEVEL, 0, 1) == pytest.approx(1 / 400e-9, rel=1e-6)
    with pytest.raises(MeasureError, match="holds 6 rising edges, and 2 settling and 4 measured periods need 7"):
        count_frequency(time, value, LEVEL, 2, 4)


def test_a_quadratic_transfer_gives_its_nonlinearity_by_hand():
    # F = 1.1 MHz + 2.6 MHz/V (VI - 0.6) - 0.05 MHz/V2 (VI - 0.6)^2. About the middle input, u = VI - 1.2,
    # the square u^2 has mean 0.16 V2 over the seven steps and no slope, so the line's slope is
    # 2.6 - 0.05 x 2 x 0.6 = 2.54 MHz/V and the steps stray from it by 0.05 x (0.36 - 0.16) = 0.01 MHz at
    # both ends, over a span of 2.54 x 1.2 MHz
    inputs = np.round(np.arange(0.6, 1.81, 0.2), 6)
    frequencies = 1.1e6 + 2.6e6 * (inputs - 0.6) - 0.05e6 * (inputs - 0.6) ** 2
    assert slope(inputs, frequencies) == pytest.approx(2.54e6, rel=1e-9)
    assert nonlinearity_pct(inputs, frequencies) == pytest.approx(100 * 0.01 / (2.54 * 1.2), rel=1e-9)
    assert nonlinearity_pct(inputs, frequencies) == pytest.approx(0.328084, abs=1e-6)


# deviations with no mean and no slope of their own, so the line through the steps stays where it was
DEVIATIONS = np.array([0.6, -0.45, 0.0, -0.45, 0.0, 0.0, 0.3]) * 1e4


@pytest.mark.parametrize("deviations", [DEVIATIONS, DEVIATIONS[::-1], -DEVIATIONS, -DEVIATIONS[::-1]],
                         ids=["low end", "high end", "low end below", "high end below"])
def test_the_greatest_deviation_is_found_at_either_end(deviations):
    inputs = np.round(np.arange(0.6, 1.81, 0.2), 6)
    frequencies = 1.1e6 + 2.6e6 * (inputs - 0.6) + deviations
    assert slope(inputs, frequencies) == pytest.approx(2.6e6, rel=1e-9)
    assert nonlinearity_pct(inputs, frequencies) == pytest.approx(100 * 0.6e4 / (2.6e6 * 1.2), rel=1e-9)


@pytest.mark.parametrize("inputs, frequencies, message", [
    ([0.6, 1.2], [1e6, 2e6], "at least 3"),
    ([0.6, 1.2, 1.2], [1e6, 2e6, 2.1e6], "share one input"),
    ([0.6, 1.2, 1.8], [1e6, 1e6, 1e6], "line is flat"),
    ([0.6, 1.2, 1.8], [1e6, float("nan"), 3e6], "not a finite number"),
    ([0.6, 1.2, 1.8], [1e6, 2e6], "3 inputs against 2 frequencies"),
])
def test_a_transfer_that_cannot_be_fitted_fails(inputs, frequencies, message):
    with pytest.raises(MeasureError, match=message):
        nonlinearity_pct(inputs, frequencies)


def test_two_steps_give_their_own_slope():
    assert slope([0.6, 1.8], [1.1e6, 4.22e6]) == pytest.approx(2.6e6, rel=1e-9)
    assert slope([1.8, 0.6], [4.22e6, 1.1e6]) == pytest.approx(2.6e6, rel=1e-9)


@pytest.mark.parametrize("inputs, frequencies, message", [
    ([0.6], [1e6], "1 step makes no line; at least 2 are needed"),
    ([0.6, 0.6], [1e6, 2e6], "share one input"),
    ([0.6, 1.8], [1e6, float("inf")], "not a finite number"),
])
def test_a_slope_that_cannot_be_fitted_fails(inputs, frequencies, message):
    with pytest.raises(MeasureError, match=message):
        slope(inputs, frequencies)


@pytest.mark.parametrize("sign", [1, -1], ids=["FFT high", "FFT low"])
def test_a_crosscheck_just_past_the_specification_fails(sign):
    most = limit("frequency_crosscheck")
    count = 2.5e6
    over = greatest_difference_pct([count], [count * (1 + sign * 1.001 * most / 100)])
    under = greatest_difference_pct([count], [count * (1 + sign * 0.999 * most / 100)])
    assert over > most
    assert under <= most
    assert difference_pct(count, count * (1 + sign * 0.999 * most / 100)) == pytest.approx(sign * 0.999 * most)


@pytest.mark.parametrize("differences", [(0.6, -0.2, 0.3), (0.3, -0.2, 0.6), (-0.6, 0.2, 0.3), (0.3, 0.2, -0.6)],
                         ids=["first", "last", "first below", "last below"])
def test_the_greatest_crosscheck_is_taken_in_either_order(differences):
    counts = [1e6, 2e6, 3e6]
    ffts = [count * (1 + difference / 100) for count, difference in zip(counts, differences)]
    assert greatest_difference_pct(counts, ffts) == pytest.approx(0.6)


def test_too_few_edges_fail():
    time, value, _ = square_wave(FREQUENCY, 4.5)
    assert count_frequency(time, value, LEVEL, 0, 4) == pytest.approx(FREQUENCY, rel=1e-3)
    for method in (count_frequency, fft_frequency):
        with pytest.raises(MeasureError, match="holds 5 rising edges, and 2 settling and 6 measured periods need 9"):
            method(time, value, LEVEL, 2, 6)


@pytest.mark.parametrize("value", [0.0, VDD, LEVEL], ids=["low", "high", "at the level"])
def test_a_flat_wave_fails(value):
    time = np.linspace(0, 4e-6, 4001)
    for method in (count_frequency, fft_frequency):
        with pytest.raises(MeasureError, match="never rises through 0.9 V"):
            method(time, np.full_like(time, value), LEVEL, 0, 1)


def test_a_wave_that_only_falls_fails():
    time = np.linspace(0, 4e-6, 4001)
    with pytest.raises(MeasureError, match="never rises through 0.9 V"):
        count_frequency(time, VDD * (1 - time / time[-1]), LEVEL, 0, 1)


def wrdata(time, vectors, names=True, single=True):
    """Text as ngspice's wrdata writes it, with or without wr_vecnames and wr_singlescale."""
    lines = []
    if names:
        header = ["time"] + list(vectors) if single else [name for vector in vectors for name in ("time", vector)]
        lines.append(" " + "".join(f"{name:<16s}" for name in header))
    for point, moment in enumerate(time):
        row = [moment] if single else []
        for column in vectors.values():
            row += [column[point]] if single else [moment, column[point]]
        lines.append("".join(f"{number: .8e} " for number in row))
    return "\n".join(lines) + "\n"


def raw(time, vectors, binary=True):
    """Bytes as ngspice's write command writes them, binary or ascii."""
    names = ["time"] + list(vectors)
    header = ["Title: a test", "Date: none", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(time)}", "Variables:"]
    header += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    table = np.column_stack([time] + list(vectors.values()))
    if binary:
        return ("\n".join(header + ["Binary:"]) + "\n").encode() + table.astype("<f8").tobytes()
    values = []
    for point, row in enumerate(table):
        values.append(f" {point}\t{row[0]:.15e}")
        values += [f"\t{number:.15e}" for number in row[1:]]
        values.append("")
    return ("\n".join(header + ["Values:"] + values) + "\n").encode()


@pytest.fixture
def record():
    time, value, _ = square_wave(FREQUENCY, 4.3)
    return time, {"v(fout)": value, "v(c)": 0.4 + 0.1 * value}


@pytest.mark.parametrize("kind", ["names single", "names repeated", "nameless single", "nameless repeated",
                                  "raw binary", "raw ascii"])
def test_each_format_reads_the_same_record(tmp_path, record, kind):
    time, vectors = record
    path = tmp_path / "wave"
    if kind.startswith("raw"):
        path.write_bytes(raw(time, vectors, binary=kind.endswith("binary")))
    else:
        path.write_text(wrdata(time, vectors, names=kind.startswith("names"), single=kind.endswith("single")))
    written = ("v(fout)", "v(c)") if kind.startswith("nameless") else None
    for name, value in vectors.items():
        wave = read_waveform(path, name.upper(), written)
        assert np.allclose(wave.time, time, rtol=1e-8, atol=0) and np.allclose(wave.value, value, rtol=1e-8, atol=1e-15)
    wave = read_waveform(path, "v(fout)", written)
    assert count_frequency(wave.time, wave.value, LEVEL, 0, 4) == pytest.approx(FREQUENCY, rel=1e-6)


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="cannot read the waveform .*none.data: No such file"):
        read_waveform(tmp_path / "none.data", "v(fout)")


def test_a_vector_not_in_the_file_fails(tmp_path, record):
    time, vectors = record
    (tmp_path / "wave.data").write_text(wrdata(time, vectors))
    with pytest.raises(MeasureError, match=r"holds v\(out\) 0 times, not once \(it holds time, v\(fout\), v\(c\)\)"):
        read_waveform(tmp_path / "wave.data", "v(out)")
    with pytest.raises(MeasureError, match="holds v.fout., v.c., not v.c., v.fout."):
        read_waveform(tmp_path / "wave.data", "v(fout)", ("v(c)", "v(fout)"))


def test_a_nameless_file_needs_its_vectors(tmp_path, record):
    time, vectors = record
    (tmp_path / "wave.data").write_text(wrdata(time, vectors, names=False))
    with pytest.raises(MeasureError, match="names none of its columns"):
        read_waveform(tmp_path / "wave.data", "v(fout)")
    with pytest.raises(MeasureError, match="has 3 columns, which fit neither"):
        read_waveform(tmp_path / "wave.data", "v(fout)", ("v(fout)", "v(c)", "v(x)"))


def garble_line(text, line, new):
    lines = text.splitlines()
    lines[line] = new
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("change, message", [
    (lambda text: garble_line(text, 40, "ngspice stopped here"), "line 41: 'ngspice' is not a number"),
    (lambda text: garble_line(text, 40, " 1.0e-7  1.8x  0.5"), "line 41: '1.8x' is not a number"),
    (lambda text: garble_line(text, 40, " 1.0e-7  1.8"), "line 41 has 2 columns, not 3"),
    (lambda text: garble_line(text, 40, " 1.0e-7  1.8  0.5  0.5"), "line 41 has 4 columns, not 3"),
    (lambda text: garble_line(text, 40, text.splitlines()[38]), "time does not increase at point 39"),
    (lambda text: garble_line(text, 40, " 1e-3  nan  0.5"), "line 41: nan"),
    (lambda text: garble_line(text, 40, " 1e-3  0.5  -inf"), "line 41: -inf"),
    (lambda text: garble_line(text, 40, ""), "line 41 has 0 columns, not 3"),
    (lambda text: garble_line(text, 0, " frequency  v(fout)  v(c)"), "first column is frequency, not time"),
    (lambda text: text.splitlines()[0] + "\n", "the record holds 0 points"),
    (lambda text: "", "is empty"),
], ids=["unparsed line", "not a number", "a column short", "a column more", "time repeated", "nan", "infinite",
        "blank line", "other scale", "header alone", "empty"])
def test_a_garbled_wrdata_file_fails(tmp_path, record, change, message):
    time, vectors = record
    path = tmp_path / "wave.data"
    path.write_text(change(wrdata(time, vectors)))
    with pytest.raises(MeasureError, match=message):
        read_waveform(path, "v(fout)")


def test_a_repeated_scale_that_differs_fails(tmp_path, record):
    time, vectors = record
    lines = wrdata(time, vectors, single=False).splitlines()
    columns = lines[20].split()
    columns[2] = "9.99e-01"
    lines[20] = "  ".join(columns)
    (tmp_path / "wave.data").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="line 21: the scale before vector 2 differs from the first"):
        read_waveform(tmp_path / "wave.data", "v(fout)")


def replace_once(data, old, new):
    assert data.count(old) == 1
    return data.replace(old, new)


@pytest.mark.parametrize("binary, change, message", [
    (True, lambda data: data[:-8], "bytes of data where"),
    (True, lambda data: data + data, "bytes of data where"),
    (True, lambda data: replace_once(data, b"No. Points: ", b"No. Points: 1"), "bytes of data where"),
    (True, lambda data: replace_once(data, b"Flags: real", b"Flags: complex"), "only real transient data"),
    (True, lambda data: replace_once(data, b"No. Variables: 3", b"No. Variables: 2"), "lists 3 variables"),
    (True, lambda data: replace_once(data, b"\t0\ttime\ttime", b"\t0\tfrequency\tfrequency"),
     "the scale is frequency, not time"),
    (True, lambda data: replace_once(data, b"Plotname:", b"Plot name:"), "cannot read the header line"),
    (True, lambda data: replace_once(data, b"Binary:\n", b"Data:\n"), "cannot read the header line 'Data:'"),
    (True, lambda data: replace_once(data, b"\t2\tv(c)", b"\t3\tv(c)"), "cannot read the variable line"),
    (True, lambda data: data.split(b"Binary:")[0], "the header ends before its data"),
    (True, lambda data: data[:-8] + np.array([np.nan]).tobytes(), r"v\(c\) at point \d+ is nan"),
    (False, lambda data: data[:data.rindex(b"\t")], "values where"),
    (False, lambda data: replace_once(data, b"\n 7\t", b"\n 8\t"), "point 7 is numbered '8'"),
    (False, lambda data: data[:data.rindex(b"\t") + 1] + b"abc\n", "'abc' is not a number"),
], ids=["a value short", "two plots", "more points", "complex", "fewer variables", "other scale",
        "unknown header line", "no data line", "variables misnumbered", "no data", "nan", "ascii value short",
        "ascii misnumbered", "ascii not a number"])
def test_a_garbled_raw_file_fails(tmp_path, record, binary, change, message):
    time, vectors = record
    path = tmp_path / "wave.raw"
    path.write_bytes(change(raw(time, vectors, binary)))
    with pytest.raises(MeasureError, match=message):
        read_waveform(path, "v(fout)")


def test_a_time_that_runs_back_fails_in_the_measurement_too():
    time, value, _ = square_wave(FREQUENCY, 4.3)
    time = time.copy()
    time[30], time[31] = time[31], time[30]
    with pytest.raises(MeasureError, match="time does not increase at point 31"):
        count_frequency(time, value, LEVEL, 0, 4)
