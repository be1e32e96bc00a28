import sys

import numpy as np
import pytest

from arrangelib.kit import find_kit
from arrangelib.measure import nonlinearity_pct
from conftest import ROOT
from post_scripts import wrdata

sys.path.insert(0, str(ROOT / "benches"))
from vfc_steps import StepError  # noqa: E402
from convergence import (NONLINEARITY_POINTS, POINTS, REFERENCE, SETTINGS, STEPS_MV, TRANSFER_CORNER,  # noqa: E402
                         Result, Setting, StudyError, cheapest, deck, header, judge,
                         simulate)

CORNER = {"name": "ss_hot", "process": "ss", "vdd": 1.8, "temp": 125, "res": "high", "cap": "high"}


@pytest.fixture(scope="module")
def library():
    return find_kit().spice_library.parent


def test_a_corner_loads_its_own_process_and_passives(library):
    text = header(CORNER, library)
    assert f".include {library}/continuous/parameters_fet_ss.spice" in text
    assert f".include {library}/continuous/parameters_res_high.spice" in text
    assert f".include {library}/rescap/res_high__cap_high__lin.spice" in text
    assert ".temp 125\n.param vdd=1.8" in text
    typical = header({"name": "tt", "process": "tt", "vdd": 1.8, "temp": 27}, library)
    assert "parameters_res_nom.spice" in typical and "res_typical__cap_typical.spice" in typical


@pytest.mark.parametrize("change, message", [({"process": "xx"}, "no process the kit's library knows"),
                                             ({"res": "medium"}, "sets res = 'medium', not high or low")])
def test_a_corner_the_kit_lacks_fails(library, change, message):
    with pytest.raises(StudyError, match=message):
        header(CORNER | change, library)


def test_a_missing_kit_file_fails(tmp_path):
    with pytest.raises(StudyError, match="the kit has no .*parameters_fet_ss.spice"):
        header(CORNER, tmp_path)


def test_the_deck_is_the_transfer_bench_at_one_step_and_one_setting(library, tmp_path):
    text = deck((ROOT / "benches" / "settled_step.sp").read_text(), header(CORNER, library),
                tmp_path / "vfc.spice", Setting("trap", 1e-4, 250), 1400)
    assert ".options method=trap reltol=0.0001 noinit" in text and "\noption reltol=0.0001\n" in text
    assert "\nlet limit = (third - second) / 250\n" in text
    assert ".param vi = 1.4\n" in text
    assert f".include {tmp_path / 'vfc.spice'}\n" in text
    assert ".lib " not in text and text.count(".param vdd=") == 1


@pytest.mark.parametrize("line", [".options method=gear reltol=1e-4 noinit", "option reltol=1e-4",
                                  "let limit = (third - second) / 1000", ".param vi = 0.6"])
def test_a_template_without_a_line_to_replace_fails(library, tmp_path, line):
    template = (ROOT / "benches" / "settled_step.sp").read_text().replace(line + "\n", "")
    with pytest.raises((StudyError, StepError), match="times, not once"):
        deck(template, header(CORNER, library), tmp_path / "vfc.spice", REFERENCE, 600)


def reference_results():
    table = {point: Result(1.2e6, 600.0) for point in POINTS}
    for step in STEPS_MV:
        table[(TRANSFER_CORNER, step)] = Result(1.0e6 + 2.5e6 * (step / 1000 - 0.6), 600.0)
    return table


def changed(table, change, cpu_seconds=100.0):
    return {point: Result(change(point, result.frequency), cpu_seconds) for point, result in table.items()}


def test_a_setting_equal_to_the_reference_meets_the_criterion():
    figures = judge(reference_results(), changed(reference_results(), lambda point, frequency: frequency))
    assert figures["meets"] and figures["frequency_pct"] == 0 and figures["cpu_seconds"] == 900


@pytest.mark.parametrize("error, meets", [(0.301, False), (0.299, True), (-0.301, False), (-0.299, True)])
def test_one_frequency_just_past_the_criterion_fails(error, meets):
    reference = reference_results()
    figures = judge(reference, changed(reference, lambda point, frequency:
                                       frequency * (1 + error / 100) if point == ("ss_hot", 600) else frequency))
    assert figures["frequency_pct"] == pytest.approx(error, rel=1e-9)
    assert figures["meets"] is meets


@pytest.mark.parametrize("error, meets", [(0.302, False), (0.298, True)])
def test_a_slope_just_past_the_criterion_fails_with_every_frequency_inside(error, meets):
    # a tilt about 0.84 V errs least at both ends, 0.24 of the slope's share at 0.6 V
    tilt = error / 100 * 2.5e6
    reference = reference_results()
    figures = judge(reference, changed(reference, lambda point, frequency: frequency + tilt * (point[1] / 1000 - 0.84)
                                       if point[0] == TRANSFER_CORNER else frequency))
    assert figures["sensitivity_pct"] == pytest.approx(error, rel=1e-6)
    assert abs(figures["frequency_pct"]) < 0.3
    assert figures["meets"] is meets


@pytest.mark.parametrize("points, meets", [(1.005 * NONLINEARITY_POINTS, False), (0.995 * NONLINEARITY_POINTS, True)])
def test_a_nonlinearity_just_past_the_criterion_fails(points, meets):
    inputs = [step / 1000 for step in STEPS_MV]
    line = [1.0e6 + 2.5e6 * (vi - 0.6) for vi in inputs]
    middle = STEPS_MV.index(1200)
    unit = nonlinearity_pct(inputs, [value + (index == middle) for index, value in enumerate(line)])
    bump = points / unit
    reference = reference_results()
    figures = judge(reference, changed(reference, lambda point, frequency: frequency + bump
                                       if point == (TRANSFER_CORNER, 1200) else frequency))
    assert figures["nonlinearity_points"] == pytest.approx(points, rel=1e-4)
    assert figures["meets"] is meets


def test_a_missing_point_fails():
    reference = reference_results()
    results = changed(reference, lambda point, frequency: frequency)
    del results[("tt", 1200)]
    with pytest.raises(StudyError, match="no result at tt and VI = 1.2 V"):
        judge(reference, results)


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)], ids=["cheapest first", "cheapest last"])
def test_the_cheapest_setting_that_meets_the_criterion_is_chosen_in_either_order(order):
    figures = [{"meets": True, "cpu_seconds": 300.0}, {"meets": False, "cpu_seconds": 50.0},
               {"meets": True, "cpu_seconds": 200.0}]
    judged = {SETTINGS[index]: figures[index] for index in order}
    assert cheapest(judged) == SETTINGS[2]


def test_no_setting_that_meets_the_criterion_fails():
    with pytest.raises(StudyError, match="no setting meets"):
        cheapest({SETTINGS[0]: {"meets": False, "cpu_seconds": 1.0}})


def test_every_setting_is_coarser_than_the_reference():
    assert REFERENCE not in SETTINGS
    assert all(setting.share < REFERENCE.share and setting.reltol > REFERENCE.reltol for setting in SETTINGS)
    assert len({setting.name for setting in SETTINGS}) == len(SETTINGS)


GOOD_LOG = "Note: Simulation executed from .control section\nstep at VI 1.4 V: 3.16 MHz by the deck's count\n"


def recorded_run(folder, text, cost="123.5\n"):
    """A finished step at VI = 1.4 V: its deck, a clean log, a square wave of 3 MHz and its CPU seconds."""
    folder.mkdir()
    (folder / "run.sp").write_text(text)
    (folder / "run.log").write_text(GOOD_LOG)
    time = np.linspace(0, 4e-6, 4001)
    wave = np.where((time * 3e6) % 1 < 0.5, 0.0, 1.8)
    (folder / "step.data").write_text(wrdata(time, {"v(fout)": wave}))
    if cost is not None:
        (folder / "cpu_seconds").write_text(cost)
    return folder


def test_a_recorded_run_is_read_again_without_ngspice(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    result = simulate(recorded_run(tmp_path / "run", "deck\n"), "deck\n", 1400, 1.8)
    assert result.cpu_seconds == 123.5
    assert result.frequency == pytest.approx(3e6, rel=1e-3)


def test_a_reference_run_without_its_seconds_is_read_again(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    result = simulate(recorded_run(tmp_path / "run", "deck\n", cost=None), "deck\n", 1400, 1.8, costed=False)
    assert result.cpu_seconds is None


@pytest.mark.parametrize("deck_text, cost", [("another deck\n", "123.5\n"), ("deck\n", None)],
                         ids=["changed deck", "setting without seconds"])
def test_a_changed_or_uncosted_run_is_simulated_again(tmp_path, monkeypatch, deck_text, cost):
    monkeypatch.setenv("PATH", str(tmp_path))
    folder = recorded_run(tmp_path / "run", "deck\n", cost=cost)
    with pytest.raises(FileNotFoundError):
        simulate(folder, deck_text, 1400, 1.8)


def test_garbled_seconds_fail(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(StudyError, match="holds no number of seconds"):
        simulate(recorded_run(tmp_path / "run", "deck\n", cost="fast\n"), "deck\n", 1400, 1.8)
