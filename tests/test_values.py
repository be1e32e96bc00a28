import shutil

import pytest

from arrangelib.build import check_cases
from arrangelib.checks import values
from arrangelib.checks.values import (MODEL_FILES, Figure, ValuesError, deck, hand_figures, read_coefficients,
                                      read_output)
from arrangelib.kit import find_kit

CAPS = {"caparray": [{"w": 7.0, "l": 7.0, "rows": 2, "columns": 2, "groups": [1, 3]}]}
SERIES = {"resarray": [{"width": 0.69, "length": 17.1, "units": 4, "taps": [1, 2]}]}
PARALLEL = {"resarray": [{"width": 0.69, "length": 17.1, "units": 4, "connection": "parallel"}]}


@pytest.fixture(scope="module")
def kit_root():
    kit = find_kit()
    return kit.root / kit.name


@pytest.fixture(scope="module")
def coefficients(kit_root):
    return read_coefficients(kit_root)


def copied_cards(tmp_path, kit_root):
    for relative in MODEL_FILES.values():
        (tmp_path / relative).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(kit_root / relative, tmp_path / relative)
    return tmp_path


def test_coefficients_are_the_typical_model_cards(coefficients):
    assert coefficients.camimc == pytest.approx(2.0) and coefficients.cpmimc == pytest.approx(0.19)
    assert coefficients.m3_dw == pytest.approx(-0.025) and coefficients.tol_m3 == 0.0
    assert coefficients.rsheet == 2000.0 and coefficients.rcon == (-46.62, 331.73, 20.576)
    assert coefficients.variation == 0.0


def test_one_unit_of_each_matches_a_hand_calculation(coefficients):
    # 7 x 7 um drawn is 6.975 um a side after m3_dw: 2 fF/um2 on the area and 0.19 fF/um on the edge
    assert coefficients.mim(7.0, 7.0) == pytest.approx(2.0 * 6.975 ** 2 + 0.19 * 4 * 6.975, rel=1e-12)
    assert coefficients.mim(7.0, 7.0) == pytest.approx(102.60, abs=0.01)
    # 17.1 um of 2 kOhm squares 0.69 um wide, and one end term of 403.42 Ohm for both heads
    assert coefficients.xhigh_po(0.69, 17.1) == pytest.approx(49565.22 + 403.42, abs=0.05)


def test_series_parallel_and_taps_differ_as_they_should(coefficients):
    unit = coefficients.xhigh_po(0.69, 17.1) / 1e3
    series = hand_figures(check_cases(SERIES, "series"), coefficients)
    parallel = hand_figures(check_cases(PARALLEL, "parallel"), coefficients)
    assert [(figure.terminals, figure.hand) for figure in series] == [
        ("a to tap1", pytest.approx(unit)), ("a to tap2", pytest.approx(2 * unit)), ("a to b", pytest.approx(4 * unit))]
    assert [(figure.terminals, figure.hand) for figure in parallel] == [("a to b", pytest.approx(unit / 4))]
    caps = hand_figures(check_cases(CAPS, "caps"), coefficients)
    assert [(figure.terminals, figure.unit) for figure in caps] == [("top1 to bot", "fF"), ("top2 to bot", "fF")]
    assert caps[1].hand == pytest.approx(3 * caps[0].hand)


@pytest.mark.parametrize("simulated, passed", [(102.001, False), (101.999, True), (97.999, False), (98.001, True),
                                               (200.0, False), (50.0, False), (100.0, True)])
def test_two_percent_holds_on_either_side(simulated, passed):
    figure = Figure("cell", "a to b", "kOhm", 100.0, "r0", simulated)
    assert figure.passed is passed


def test_a_figure_never_simulated_fails():
    with pytest.raises(ValuesError, match="no simulated value"):
        Figure("cell", "a to b", "kOhm", 100.0, "r0").passed


@pytest.mark.parametrize("text, message", [
    ("r1 = 2.0\n", "printed r0 .* 0 times"),
    ("r0 = 1.0\nr0 = 1.0\nr1 = 2.0\n", "printed r0 .* 2 times"),
    ("r0 = abc\nr1 = 2.0\n", "'abc', which is not a number"),
    ("r0 = nan\nr1 = 2.0\n", "printed r0 = nan"),
    ("", "0 times"),
])
def test_missing_repeated_or_garbled_output_fails(text, message):
    figures = [Figure("cell", "a to b", "kOhm", 1.0, "r0"), Figure("cell", "a to c", "kOhm", 2.0, "r1")]
    with pytest.raises(ValuesError, match=message):
        read_output(text, figures)


def test_output_is_read_in_full():
    figures = [Figure("cell", "a to b", "kOhm", 1.0, "r0"), Figure("cell", "top to bot", "fF", 2.0, "c1")]
    read_output("Circuit: x\nr0 = 1.010000e+00\nc1 = 1.990000e+00\n", figures)
    assert [figure.simulated for figure in figures] == [1.01, 1.99]


@pytest.mark.parametrize("key, old, new, message", [
    ("mim", "carea = 'camimc*(wc)*(lc)'", "carea = 'camimc*(wc)*(wc)'", "no longer holds"),
    ("xhigh_po", "331.73/w", "331.73/l", "rcon of the known form"),
    ("xhigh_po", "rsheet = 2000.0", "rsheet = 2000.0\n+ rsheet = 2100.0", "rsheet 2 times"),
    ("xhigh_po", "rsheet = 2000.0", "rsheet = two", "rsheet 0 times"),
    ("passives", "camimc=  2.00e-15", "camimc_old = 2.00e-15", "camimc 0 times"),
    ("passives", "sky130_fd_pr__res_high_po__var_mult = 0.0", "sky130_fd_pr__res_high_po__var_mult = 0.1", None),
])
def test_changed_model_cards_are_refused(tmp_path, kit_root, key, old, new, message):
    root = copied_cards(tmp_path, kit_root)
    path = root / MODEL_FILES[key]
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    if message is None:
        with pytest.raises(ValuesError, match="variation is not zero"):
            hand_figures(check_cases(SERIES, "series"), read_coefficients(root))
    else:
        with pytest.raises(ValuesError, match=message):
            read_coefficients(root)


def test_missing_model_card_is_refused(tmp_path, kit_root):
    root = copied_cards(tmp_path, kit_root)
    (root / MODEL_FILES["mim"]).unlink()
    with pytest.raises(ValuesError, match="cannot read the kit's model card"):
        read_coefficients(root)


def test_each_capacitor_is_driven_alone(tmp_path, coefficients):
    cases = check_cases(CAPS, "caps")
    (tmp_path / "caparray_w7_l7_2x2_g1x3_dummies.spice").write_text(
        ".subckt caparray_w7_l7_2x2_g1x3_dummies top1 top2 bot vss\n.ends\n")
    text = deck(hand_figures(cases, coefficients), cases, tmp_path, tmp_path / "lib.spice")
    assert "x0 n0 0 0 0 caparray_w7_l7_2x2_g1x3_dummies" in text
    assert "x1 0 n1 0 0 caparray_w7_l7_2x2_g1x3_dummies" in text
    assert "v0 n0 0 dc 0 ac 1" in text and "let c0 = -imag(i(v0))/(2*pi*1e+06)*1e15" in text


def test_taps_are_read_with_the_rest_of_the_string_open(tmp_path, coefficients):
    cases = check_cases(SERIES, "series")
    (tmp_path / "resarray_w0p69_l17p1_s4_t1x2_d1.spice").write_text(
        ".subckt resarray_w0p69_l17p1_s4_t1x2_d1 a b tap1 tap2 vss\n.ends\n")
    text = deck(hand_figures(cases, coefficients), cases, tmp_path, tmp_path / "lib.spice")
    assert "x0 n0 open0_b 0 open0_tap2 0 resarray_w0p69_l17p1_s4_t1x2_d1" in text
    assert "x2 n2 0 open2_tap1 open2_tap2 0 resarray_w0p69_l17p1_s4_t1x2_d1" in text


def write_cases(tmp_path, text):
    path = tmp_path / "cases.toml"
    path.write_text(text)
    return path


CASES_TEXT = "[[resarray]]\nwidth = 0.69\nlength = 17.1\nunits = 4\nconnection = 'parallel'\n"


def prepared(tmp_path):
    out = tmp_path / "build"
    (out / "spice").mkdir(parents=True)
    (out / "spice" / "resarray_w0p69_l17p1_p4_d1.spice").write_text(
        ".subckt resarray_w0p69_l17p1_p4_d1 a b vss\n.ends\n")
    return write_cases(tmp_path, CASES_TEXT), out


def test_missing_ngspice_fails(tmp_path, monkeypatch, capsys):
    cases, out = prepared(tmp_path)
    monkeypatch.setenv("NGSPICE", "ngspice-that-is-not-installed")
    assert values.main([str(cases), "--out", str(out)]) == 2
    assert "ngspice is not installed" in capsys.readouterr().err


@pytest.mark.parametrize("body, code, said", [
    ("echo 'r0 = 12.49'", 0, "values: PASS 1 figures within 2 %"),
    ("echo 'r0 = 24.98'", 1, "values: FAIL 1 of 1 figures differ by 2 % or more"),
    ("echo 'r0 = 12.49'; exit 1", 2, "ngspice failed (exit 1)"),
    ("echo 'nothing here'", 2, "printed r0 (resarray_w0p69_l17p1_p4_d1 a to b) 0 times"),
], ids=["agrees", "twice the value", "crashes", "prints nothing"])
def test_check_passes_only_on_agreement(tmp_path, monkeypatch, capsys, fake_magic, body, code, said):
    cases, out = prepared(tmp_path)
    monkeypatch.setenv("NGSPICE", str(fake_magic(body)))
    assert values.main([str(cases), "--out", str(out)]) == code
    captured = capsys.readouterr()
    assert said in captured.out + captured.err


def test_cases_with_no_passive_array_fail(tmp_path, capsys):
    cases = write_cases(tmp_path, "[[guardring]]\nkind = 'ptap'\nwidth = 3.0\nheight = 3.0\n")
    assert values.main([str(cases), "--out", str(tmp_path)]) == 2
    assert "hold no capacitor or resistor array" in capsys.readouterr().err


def test_missing_subcircuit_fails(tmp_path, capsys):
    cases = write_cases(tmp_path, CASES_TEXT)
    assert values.main([str(cases), "--out", str(tmp_path / "empty")]) == 2
    assert "values: error:" in capsys.readouterr().err
