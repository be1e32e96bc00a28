import os
import re
import shutil
import subprocess
import sys

import numpy as np
import pytest

import relaxation
from arrangelib.measure import count_frequency, fft_frequency, read_waveform
from conftest import ROOT
from relaxation import CAPACITANCE, DELAY, GAIN, HIGH, LOW, OFFSET, PERIODS, SETTLE, STEPS_MV, VDD

LEVEL = VDD / 2
TOLERANCE = 5e-3
CASES = relaxation.transfer_cases()
FORMATS_AFTER = CASES[STEPS_MV.index(1200)]


@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    """One ngspice run of every case, at seven inputs without delay and with it."""
    folder = tmp_path_factory.mktemp("relaxation")
    for name in ("plain", "delayed", "formats"):
        (folder / name).mkdir()
    relaxation.run(folder, relaxation.deck(CASES, FORMATS_AFTER))
    return folder


def measured(folder, case):
    wave = read_waveform(folder / case.path, "v(fout)")
    return (count_frequency(wave.time, wave.value, LEVEL, SETTLE, PERIODS),
            fft_frequency(wave.time, wave.value, LEVEL, SETTLE, PERIODS))


@pytest.mark.parametrize("case", CASES[:len(STEPS_MV)], ids=lambda case: f"{case.current * 1e6:.1f} uA")
def test_the_oscillator_runs_at_the_equation(simulated, case):
    expected = case.current / (2 * CAPACITANCE * (HIGH - LOW))
    for frequency in measured(simulated, case):
        assert frequency == pytest.approx(expected, rel=TOLERANCE)


@pytest.mark.parametrize("case", CASES[len(STEPS_MV):], ids=lambda case: f"{case.current * 1e6:.1f} uA")
def test_a_fixed_delay_adds_four_delays_to_the_period(simulated, case):
    ideal = relaxation.ideal_frequency(case.current)
    expected = 1 / (1 / ideal + 4 * DELAY)
    # two delays a period, as the plan first counted, lie outside the tolerance at every step
    assert abs(1 / (1 / ideal + 2 * DELAY) / expected - 1) > TOLERANCE
    for frequency in measured(simulated, case):
        assert frequency == pytest.approx(expected, rel=TOLERANCE)


@pytest.mark.parametrize("name, written", [
    ("binary.raw", None), ("ascii.raw", None), ("single.data", None), ("repeated.data", None),
    ("repeated_nameless.data", ("v(fout)", "v(c)")), ("single_nameless.data", ("v(fout)", "v(c)"))])
def test_every_format_of_ngspice_reads_alike(simulated, name, written):
    reference = read_waveform(simulated / FORMATS_AFTER.path, "v(fout)")
    wave = read_waveform(simulated / "formats" / name, "v(fout)", written)
    assert np.allclose(wave.time, reference.time, rtol=1e-8, atol=0)
    assert np.allclose(wave.value, reference.value, rtol=1e-8, atol=1e-14)
    counted = count_frequency(wave.time, wave.value, LEVEL, SETTLE, PERIODS)
    assert counted == pytest.approx(count_frequency(reference.time, reference.value, LEVEL, SETTLE, PERIODS),
                                    rel=1e-7)
    capacitor = read_waveform(simulated / "formats" / name, "v(c)", written)
    assert np.min(capacitor.value) == pytest.approx(LOW, abs=1e-3)
    assert np.max(capacitor.value) == pytest.approx(HIGH, abs=1e-3)


def post(folder, **environment):
    """Run the transfer bench's post script as signoff does, from the project's root."""
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    env |= {"SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": f"{VDD:g}"}
    env |= environment
    for key in [key for key, value in env.items() if value is None]:
        del env[key]
    return subprocess.run([sys.executable, "benches/transfer_post.py"], cwd=ROOT, env=env, capture_output=True,
                          text=True, timeout=120, stdin=subprocess.DEVNULL)


def figures(result):
    assert result.returncode == 0, result.stderr
    found = re.findall(r"^\s*(\w+)\s*=\s*(\S+)\s*$", result.stdout, re.MULTILINE)
    assert [name for name, _ in found] == ["sensitivity_mhz_per_v", "nonlinearity_pct", "count_fft_diff_pct"]
    assert all("=" not in line for line in result.stdout.splitlines()[:len(STEPS_MV)])
    assert len(re.findall(r"^step at VI \d\.\d V: count ", result.stdout, re.MULTILINE)) == len(STEPS_MV)
    return {name: float(value) for name, value in found}


def transfer_by_formula(delay):
    inputs = np.array(STEPS_MV) / 1000
    ideal = GAIN * (inputs - OFFSET) / (2 * CAPACITANCE * (HIGH - LOW))
    frequencies = 1 / (1 / ideal + 4 * delay)
    slope, intercept = np.linalg.lstsq(np.column_stack([inputs, np.ones_like(inputs)]), frequencies, rcond=None)[0]
    deviation = np.max(np.abs(frequencies - (slope * inputs + intercept)))
    return slope, 100 * deviation / (slope * (inputs[-1] - inputs[0]))


def test_the_post_script_reads_the_oscillator_without_delay(simulated):
    found = figures(post(simulated / "plain"))
    assert found["sensitivity_mhz_per_v"] == pytest.approx(GAIN / (2 * CAPACITANCE * (HIGH - LOW)) / 1e6,
                                                           rel=TOLERANCE)
    assert found["nonlinearity_pct"] < 0.01
    assert found["count_fft_diff_pct"] < 0.1


def test_the_post_script_reads_the_oscillator_with_delay(simulated):
    slope, nonlinearity = transfer_by_formula(DELAY)
    assert nonlinearity == pytest.approx(1.55, abs=0.01)
    found = figures(post(simulated / "delayed"))
    assert found["sensitivity_mhz_per_v"] == pytest.approx(slope / 1e6, rel=TOLERANCE)
    assert found["nonlinearity_pct"] == pytest.approx(nonlinearity, abs=0.01)
    assert found["count_fft_diff_pct"] < 0.1


@pytest.fixture
def copied(simulated, tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(simulated / "plain", folder)
    return folder


def refused(result, message):
    assert result.returncode != 0
    assert not re.search(r"^\w+ = ", result.stdout, re.MULTILINE)
    assert re.search(message, result.stderr), result.stderr


def test_a_missing_step_fails(copied):
    (copied / "transfer_vi1000.data").unlink()
    refused(post(copied), "no waveform for VI = 1 V in")


def test_an_extra_step_fails(copied):
    shutil.copy(copied / "transfer_vi1800.data", copied / "transfer_vi2000.data")
    refused(post(copied), "waveforms for VI = 2 V in .*, which is no step of the bench")


def test_a_misnamed_step_fails(copied):
    (copied / "transfer_vi0600.data").rename(copied / "transfer_vi600.data")
    refused(post(copied), r"transfer_vi600.data in .* is not named transfer_vi<VI in mV, four digits>.data")


@pytest.mark.parametrize("environment, message", [
    ({"SIGNOFF_VDD": None}, "SIGNOFF_VDD is not set"),
    ({"SIGNOFF_VDD": "1.8V"}, "SIGNOFF_VDD = '1.8V' is not a number"),
    ({"SIGNOFF_VDD": "nan"}, "SIGNOFF_VDD = 'nan' is not a supply voltage"),
    ({"SIGNOFF_VDD": "4.0"}, r"never rises through 2 V \(it spans"),
    ({"SIGNOFF_DIR": None}, "SIGNOFF_DIR is not set"),
], ids=["no supply", "garbled supply", "nan supply", "level above the wave", "no folder"])
def test_a_missing_or_wrong_environment_fails(copied, environment, message):
    refused(post(copied, **environment), message)


def test_a_missing_folder_fails(tmp_path):
    refused(post(tmp_path / "none"), "the run folder .*none does not exist")


def test_a_garbled_step_fails(copied):
    path = copied / "transfer_vi1400.data"
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    refused(post(copied), r"transfer_vi1400.data, line 101: '\S+' is not a number")


def test_a_step_cut_short_fails(copied):
    path = copied / "transfer_vi0800.data"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:len(lines) // 2]) + "\n")
    refused(post(copied), "holds [0-9] rising edges, and 2 settling and 6 measured periods need 9")


def outer_steps_only(simulated, folder):
    folder.mkdir()
    for step in (600, 1800):
        shutil.copy(simulated / "delayed" / f"transfer_vi{step:04d}.data", folder)
    return folder


def test_the_outer_steps_alone_give_the_two_point_slope(simulated, tmp_path):
    inputs = np.array(STEPS_MV) / 1000
    ideal = GAIN * (inputs - OFFSET) / (2 * CAPACITANCE * (HIGH - LOW))
    frequencies = 1 / (1 / ideal + 4 * DELAY)
    two_point = (frequencies[-1] - frequencies[0]) / (inputs[-1] - inputs[0])
    result = post(outer_steps_only(simulated, tmp_path / "run"), SIGNOFF_OUTER_STEPS="1")
    assert result.returncode == 0, result.stderr
    found = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE))
    assert list(found) == ["sensitivity_mhz_per_v", "count_fft_diff_pct"]
    assert float(found["sensitivity_mhz_per_v"]) == pytest.approx(two_point / 1e6, rel=TOLERANCE)
    counts = dict(re.findall(r"^step at VI (\d\.\d) V: count (\S+) MHz", result.stdout, re.MULTILINE))
    assert list(counts) == ["0.6", "1.8"]
    assert float(found["sensitivity_mhz_per_v"]) == pytest.approx(
        (float(counts["1.8"]) - float(counts["0.6"])) / 1.2, rel=1e-5)
    assert float(found["count_fft_diff_pct"]) < 0.1


def test_the_outer_steps_switch_refuses_the_whole_transfer(copied):
    refused(post(copied, SIGNOFF_OUTER_STEPS="1"),
            "waveforms for VI = 0.8, 1, 1.2, 1.4, 1.6 V in .*, which is no step of the bench")


def test_the_whole_transfer_refuses_the_outer_steps_alone(simulated, tmp_path):
    refused(post(outer_steps_only(simulated, tmp_path / "run"), SIGNOFF_OUTER_STEPS="0"),
            "no waveform for VI = 0.8, 1, 1.2, 1.4, 1.6 V in")


@pytest.mark.parametrize("value, message", [("yes", "SIGNOFF_OUTER_STEPS = 'yes' is not a number"),
                                            ("2", "SIGNOFF_OUTER_STEPS = '2' is neither 0 nor 1")])
def test_a_garbled_outer_steps_switch_fails(copied, value, message):
    refused(post(copied, SIGNOFF_OUTER_STEPS=value), message)
