import numpy as np
import pytest

import relaxation
from arrangelib.measure import count_frequency, fft_frequency, read_waveform
from relaxation import CAPACITANCE, DELAY, HIGH, LOW, PERIODS, SETTLE, STEPS_MV, VDD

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
