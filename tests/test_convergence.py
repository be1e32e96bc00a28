import sys

import pytest

from arrangelib.kit import find_kit
from arrangelib.measure import nonlinearity_pct
from conftest import ROOT

sys.path.insert(0, str(ROOT / "benches"))
from convergence import (NONLINEARITY_POINTS, POINTS, REFERENCE, SETTINGS, STEPS_MV, TRANSFER_CORNER,  # noqa: E402
                         Result, Setting, StudyError, cheapest, deck, header, judge)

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
    text = deck((ROOT / "benches" / "transfer.sp").read_text(), header(CORNER, library), tmp_path / "vfc.spice",
                Setting("trap", 1e-4, 250), 1400)
    assert ".options method=trap reltol=0.0001 noinit" in text
    assert "  let limit = (third - second) / 250\n" in text
    assert 'foreach step "1400"\n' in text
    assert f".include {tmp_path / 'vfc.spice'}\n" in text
    assert ".lib " not in text and text.count(".param vdd=") == 1


@pytest.mark.parametrize("line", [".options method=gear noinit", "  let limit = (third - second) / 1000",
                                  "foreach step $steps"])
def test_a_template_without_a_line_to_replace_fails(library, tmp_path, line):
    template = (ROOT / "benches" / "transfer.sp").read_text().replace(line + "\n", "")
    with pytest.raises(StudyError, match="times, not once"):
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
