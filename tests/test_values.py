import re
import shutil
import subprocess

import pytest

from arrangelib.build import check_cases
from arrangelib.checks import values
from arrangelib.checks.values import (MODEL_FILES, TEMPERATURES, Figure, ValuesError, deck, hand_figures, probe_name,
                                      read_coefficients, read_output)
from arrangelib.kit import KitError, check_deck, find_kit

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


def figure(hand, simulated=None, probe="r0"):
    """A figure whose hand value is the same at every temperature."""
    return Figure("cell", "a to b", "kOhm", {temperature: hand for temperature in TEMPERATURES}, probe,
                  dict(simulated or {}))


def printed(values_by_probe, thermometer=True):
    """What ngspice prints for these probes, each at every temperature, with the thermometer's readings."""
    lines = []
    for index, temperature in enumerate(TEMPERATURES):
        if thermometer:
            lines.append(f"thermometer_t{index} = {1000.0 * (1 + 1e-3 * (temperature - 27.0)):.6e}")
        for probe, value in values_by_probe.items():
            reading = value[temperature] if isinstance(value, dict) else value
            lines.append(f"{probe}_t{index} = {reading}")
    return "\n".join(lines) + "\n"


def test_coefficients_are_the_typical_model_cards(coefficients):
    assert coefficients.mim_ca == pytest.approx(2.0) and coefficients.mim_dw == pytest.approx(0.15)
    assert coefficients.rsheet == 2000.0 and coefficients.head == 1.0 and coefficients.polycd == 0.0


def test_one_unit_of_each_matches_a_hand_calculation(coefficients):
    # 7 x 7 um drawn is 7.15 um a side after sw_cap_mim_dw, at 2 fF/um2 with no edge term
    assert coefficients.mim(7.0, 7.0) == pytest.approx(2.0 * 7.15 ** 2, rel=1e-12)
    assert coefficients.mim(7.0, 7.0) == pytest.approx(102.245, abs=0.001)

    # 17.0408 um of 2 kOhm squares 0.634 um wide, and two heads of 188.2 / (0.634 + 1.41) Ohm, which
    # alone move with temperature: by 1 - 4.3e-4 x 2 - 1.3e-5 x 4 at 27 C and 1 - 0.043 - 0.13 at 125 C
    body, heads = 2000 * 17.0408 / 0.634, 2 * 188.2 / 2.044
    assert coefficients.xhigh_po(0.69, 17.1) == pytest.approx(body + heads * 0.999088, abs=0.01)
    assert coefficients.xhigh_po(0.69, 17.1, 125.0) == pytest.approx(body + heads * 0.827, abs=0.01)
    assert coefficients.xhigh_po(0.69, 17.1, -40.0) == pytest.approx(body + heads * (1 + 0.02795 - 0.054925), abs=0.01)

    # a 0.35 um unit loses a further 0.0672 x 0.34 = 0.022848 um to current crowding
    assert coefficients.xhigh_po(0.35, 4.0) == pytest.approx(
        2000 * 3.9408 / 0.271152 + 2 * 188.2 / 1.681152 * 0.999088, abs=0.01)


def test_one_unit_by_hand_agrees_with_a_combined_run(tmp_path, coefficients):
    # generic and width-specific names alike, at 27 C
    kit = find_kit()
    text = "\n".join([
        "xhigh_po unit", f".lib {kit.spice_library} tt",
        "x1 a 0 0 sky130_fd_pr__res_xhigh_po_0p69 l=100",
        "x2 b 0 0 sky130_fd_pr__res_xhigh_po w=0.69 l=100",
        f"va a 0 dc {values.PROBE:g}", f"vb b 0 dc {values.PROBE:g}",
        ".control", "op", f"let ra = {values.PROBE:g}/(-i(va))", f"let rb = {values.PROBE:g}/(-i(vb))", "print ra",
        "print rb", ".endc", ".end", ""])
    check_deck(text)
    (tmp_path / "unit.cir").write_text(text)
    result = subprocess.run(["ngspice", "-b", "unit.cir"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stderr
    found = [float(number) for number in re.findall(r"^r[ab] = (\S+)$", result.stdout, re.MULTILINE)]
    assert len(found) == 2
    hand = coefficients.xhigh_po(0.69, 100.0)
    assert hand == pytest.approx(315454.6, abs=0.1)
    for simulated in found:
        assert abs(simulated - hand) / hand < 1e-3
        assert figure(hand / 1e3, {temperature: simulated / 1e3 for temperature in TEMPERATURES}).passed

    # the older library's reading of the width-specific name
    assert not figure(hand / 1e3, {temperature: 290.26 for temperature in TEMPERATURES}).passed


@pytest.mark.parametrize("simulated, passed", [
    (100.0, True), (100.0999, True), (99.9001, True), (100.1001, False), (99.8999, False),
    (100.5, False), (99.5, False), (200.0, False), (50.0, False)])
def test_a_tenth_of_a_percent_holds_on_either_side(simulated, passed):
    assert figure(100.0, {-40.0: 100.0, 27.0: simulated, 125.0: 100.0}).passed is passed
    assert figure(100.0, {-40.0: simulated, 27.0: 100.0, 125.0: 100.0}).passed is passed


@pytest.mark.parametrize("readings", [(100.05, 100.0, 99.8), (99.8, 100.0, 100.05)])
def test_the_greatest_difference_is_taken_in_either_order(readings):
    found = figure(100.0, dict(zip(TEMPERATURES, readings)))
    assert found.difference == pytest.approx(-0.2)
    assert not found.passed


def test_a_figure_never_simulated_fails():
    with pytest.raises(ValuesError, match="no simulated value at -40 C"):
        figure(100.0).passed
    with pytest.raises(ValuesError, match="no simulated value at 125 C"):
        figure(100.0, {-40.0: 100.0, 27.0: 100.0}).passed


@pytest.mark.parametrize("text, message", [
    (printed({"r1": 2.0}), "printed r0_t0 .* 0 times"),
    (printed({"r0": 1.0, "r1": 2.0}) + "r0_t1 = 1.0\n", "printed r0_t1 .* 2 times"),
    (printed({"r0": {-40.0: 1.0, 27.0: "abc", 125.0: 1.0}, "r1": 2.0}), "'abc', which is not a number"),
    (printed({"r0": {-40.0: 1.0, 27.0: 1.0, 125.0: "nan"}, "r1": 2.0}), "printed r0_t2 = nan"),
    (printed({"r0": 1.0, "r1": 2.0}, thermometer=False), "printed thermometer_t0 .* 0 times"),
    (printed({"r0": 1.0, "r1": 2.0}).replace("thermometer_t2 = 1.098000e+03", "thermometer_t2 = 1.000000e+03"),
     "the thermometer read 1000 Ohm against 1098 Ohm, so the run was not at 125 C"),
    ("", "0 times"),
])
def test_missing_repeated_or_garbled_output_fails(text, message):
    figures = [figure(1.0), figure(2.0, probe="r1")]
    with pytest.raises(ValuesError, match=message):
        read_output(text, figures)


def test_output_is_read_in_full():
    figures = [figure(1.0), figure(2.0, probe="c1")]
    read_output("Circuit: x\n" + printed({"r0": {-40.0: 1.02, 27.0: 1.01, 125.0: 1.0}, "c1": 1.99}), figures)
    assert figures[0].simulated == {-40.0: 1.02, 27.0: 1.01, 125.0: 1.0}
    assert figures[1].simulated == {temperature: 1.99 for temperature in TEMPERATURES}


@pytest.mark.parametrize("key, old, new, message", [
    ("capacitors", "carea = {sw_cap_mim_ca*wc*lc*", "carea = {sw_cap_mim_ca*wc*wc*", "no longer holds"),
    ("resistors", "rhead0 = {188.2/", "rhead0 = {198.2/", "no longer holds"),
    ("resistors", "leff = {l-0.0592}", "leff = {l-0.0692}", "no longer holds"),
    ("resistors", "rend2 t2 r1 reshead r = {rhead}", "rend2 t2 r1 reshead r = {2*rhead}", "no longer holds"),
    ("widths", "sky130_fd_pr__res_xhigh_po l=l w=0.69 mult=mult", "sky130_fd_pr__res_xhigh_po l=l w=0.7 mult=mult",
     "no longer holds"),
    ("widths", ".ends sky130_fd_pr__res_xhigh_po_2p85", "", "subcircuit sky130_fd_pr__res_xhigh_po_2p85 0 times"),
    ("res", "{2000.0+corner_factor*0.0}", "{2000.0+corner_factor*300.0}", "shifts sw_sky130_fd_pr__res_xhigh_po_rs"),
    ("res", "{2000.0+corner_factor*0.0}", "{two+corner_factor*0.0}", "is not a number plus a corner shift"),
    ("cap", ".param sw_cap_mim_ca = ", ".param sw_cap_mim_ca_old = ", "sw_cap_mim_ca 0 times"),
    ("cap", ".param sw_cap_mim_dw = {1.5e-07+corner_factor*0.0}",
     ".param sw_cap_mim_dw = {1.5e-07+corner_factor*0.0}\n.param sw_cap_mim_dw = {2e-07+corner_factor*0.0}",
     "sw_cap_mim_dw 2 times"),
    ("library", ".param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n.param corner_factor=1",
     ".param MC_MM_SWITCH=1\n.param MC_PR_SWITCH=0\n.param corner_factor=1", "no longer holds '.param MC_MM_SWITCH=0'"),
    ("library", ".endl tt", ".endl", "section tt 0 times"),
])
def test_changed_model_cards_are_refused(tmp_path, kit_root, key, old, new, message):
    root = copied_cards(tmp_path, kit_root)
    path = root / MODEL_FILES[key]
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(ValuesError, match=re.escape(message)):
        read_coefficients(root)


def test_missing_model_card_is_refused(tmp_path, kit_root):
    root = copied_cards(tmp_path, kit_root)
    (root / MODEL_FILES["capacitors"]).unlink()
    with pytest.raises(ValuesError, match="cannot read the kit's model card"):
        read_coefficients(root)


def test_missing_model_card_is_refused(tmp_path, kit_root):
    root = copied_cards(tmp_path, kit_root)
    (root / MODEL_FILES["capacitors"]).unlink()
    with pytest.raises(ValuesError, match="cannot read the kit's model card"):
        read_coefficients(root)


def test_each_capacitor_is_driven_alone_at_every_temperature(tmp_path, coefficients):
    cases = check_cases(CAPS, "caps")
    (tmp_path / "caparray_w7_l7_2x2_g1x3_dummies.spice").write_text(
        ".subckt caparray_w7_l7_2x2_g1x3_dummies top1 top2 bot vss\n.ends\n")
    text = deck(hand_figures(cases, coefficients), cases, tmp_path, tmp_path / "lib.spice")
    assert "x0 n0 0 0 0 caparray_w7_l7_2x2_g1x3_dummies" in text
    assert "x1 0 n1 0 0 caparray_w7_l7_2x2_g1x3_dummies" in text
    assert "v0 n0 0 dc 0 ac 1" in text
    for index, temperature in enumerate(TEMPERATURES):
        assert f"option temp={temperature:g}" in text
        assert f"let c0_t{index} = -imag(i(v0))/(2*pi*1e+06)*1e15" in text
        assert f"let thermometer_t{index} = 0.01/(-i(vthermometer))" in text
    assert text.index("option temp=-40") < text.index("let c0_t0") < text.index("option temp=27")


def test_taps_are_read_with_the_rest_of_the_string_open(tmp_path, coefficients):
    cases = check_cases(SERIES, "series")
    (tmp_path / "resarray_w0p69_l17p1_s4_t1x2_d1.spice").write_text(
        ".subckt resarray_w0p69_l17p1_s4_t1x2_d1 a b tap1 tap2 vss\n.ends\n")
    figures = hand_figures(cases, coefficients)
    text = deck(figures, cases, tmp_path, tmp_path / "lib.spice")
    assert "x0 n0 open0_b 0 open0_tap2 0 resarray_w0p69_l17p1_s4_t1x2_d1" in text
    assert "x2 n2 0 open2_tap1 open2_tap2 0 resarray_w0p69_l17p1_s4_t1x2_d1" in text
    assert [probe_name(figure.probe, 125.0) for figure in figures] == ["r0_t2", "r1_t2", "r2_t2"]


def test_series_parallel_and_taps_differ_as_they_should(coefficients):
    unit = coefficients.xhigh_po(0.69, 17.1) / 1e3
    series = hand_figures(check_cases(SERIES, "series"), coefficients)
    parallel = hand_figures(check_cases(PARALLEL, "parallel"), coefficients)
    assert [(figure.terminals, figure.hand[27.0]) for figure in series] == [
        ("a to tap1", pytest.approx(unit)), ("a to tap2", pytest.approx(2 * unit)), ("a to b", pytest.approx(4 * unit))]
    assert [(figure.terminals, figure.hand[27.0]) for figure in parallel] == [("a to b", pytest.approx(unit / 4))]
    assert series[2].hand[125.0] == pytest.approx(4 * coefficients.xhigh_po(0.69, 17.1, 125.0) / 1e3)
    caps = hand_figures(check_cases(CAPS, "caps"), coefficients)
    assert [(figure.terminals, figure.unit) for figure in caps] == [("top1 to bot", "fF"), ("top2 to bot", "fF")]
    assert caps[1].hand == {temperature: pytest.approx(3 * caps[0].hand[27.0]) for temperature in TEMPERATURES}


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


def quarter_unit(coefficients, factor=1.0):
    return {temperature: factor * coefficients.xhigh_po(0.69, 17.1, temperature) / 4e3 for temperature in TEMPERATURES}


def test_missing_ngspice_fails(tmp_path, monkeypatch, capsys):
    cases, out = prepared(tmp_path)
    monkeypatch.setenv("NGSPICE", "ngspice-that-is-not-installed")
    assert values.main([str(cases), "--out", str(out)]) == 2
    assert "ngspice is not installed" in capsys.readouterr().err


@pytest.mark.parametrize("output, code, said", [
    (lambda c: printed({"r0": quarter_unit(c)}), 0, "values: PASS 1 figures within 0.1 %"),
    (lambda c: printed({"r0": quarter_unit(c, 2.0)}), 1, "values: FAIL 1 of 1 figures differ by 0.1 % or more"),
    (lambda c: printed({"r0": quarter_unit(c, 1.005)}), 1, "values: FAIL 1 of 1 figures differ by 0.1 % or more"),
    (lambda c: printed({"r0": quarter_unit(c)}) + "EXIT 1", 2, "ngspice failed (exit 1)"),
    (lambda c: "nothing here", 2, "printed thermometer_t0 (the thermometer at -40 C) 0 times"),
    (lambda c: printed({"r1": quarter_unit(c)}), 2, "printed r0_t0 (resarray_w0p69_l17p1_p4_d1 a to b) 0 times"),
], ids=["agrees", "twice the value", "half a percent high", "crashes", "prints nothing", "prints another probe"])
def test_check_passes_only_on_agreement(tmp_path, monkeypatch, capsys, fake_magic, coefficients, output, code, said):
    cases, out = prepared(tmp_path)
    text = output(coefficients)
    body = f"cat <<'END'\n{text.removesuffix('EXIT 1')}\nEND"
    if text.endswith("EXIT 1"):
        body += "\nexit 1"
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
