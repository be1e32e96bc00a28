from pathlib import Path

import pytest

import relaxation
from arrangelib.build import read_cases
from arrangelib.checks import values
from arrangelib.kit import COMBINED_LIBRARY, KitError, check_deck, find_kit
from conftest import CASES, ROOT

DECK_SUFFIXES = (".cir", ".sp", ".spice")


def written_decks(swept):
    """Every deck the project writes or keeps: the values check's own, the measurement tests' oscillator,
    and each committed bench deck."""
    out, _ = swept
    kit = find_kit()
    cases = [(generator, params) for generator, params in read_cases(CASES) if generator in ("caparray", "resarray")]
    figures = values.hand_figures(cases, values.read_coefficients(kit.root / kit.name))
    decks = {"values": values.deck(figures, cases, out / "spice", kit.spice_library),
             "relaxation": relaxation.deck(relaxation.transfer_cases())}
    benches = ROOT / "benches"
    for path in sorted(benches.rglob("*")) if benches.exists() else []:
        if path.suffix in DECK_SUFFIXES:
            decks[str(path.relative_to(ROOT))] = path.read_text()
    return decks


def test_every_deck_loads_the_combined_library(swept):
    decks = written_decks(swept)
    assert "values" in decks and "relaxation" in decks
    for name, text in decks.items():
        check_deck(text)
        assert COMBINED_LIBRARY in text, name


@pytest.mark.parametrize("line, message", [
    (".lib /kit/sky130A/libs.tech/ngspice/sky130.lib.spice tt", "names libs.tech/ngspice"),
    (".include /kit/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_mim_m3_1.model.spice", "names libs.ref/"),
    (".lib /kit/nokit/models.lib tt", "loads /kit/nokit/models.lib"),
    ("* no library at all", "loads no model library"),
])
def test_a_deck_with_other_models_is_refused(line, message):
    with pytest.raises(KitError, match=message):
        check_deck(f"a deck\n{line}\n.end\n")


def test_a_deck_with_both_libraries_is_refused():
    combined = f".lib /kit/sky130A/{COMBINED_LIBRARY} tt"
    check_deck(f"a deck\n{combined}\n.end\n")
    with pytest.raises(KitError, match="names libs.tech/ngspice"):
        check_deck(f"a deck\n{combined}\n.lib /kit/sky130A/libs.tech/ngspice/sky130.lib.spice tt\n.end\n")


def test_the_values_check_refuses_the_older_library_before_running(tmp_path, monkeypatch, fake_magic):
    # a stand-in ngspice that would print agreeing figures, so only the deck check can stop the run
    readings = []
    for index, temperature in enumerate(values.TEMPERATURES):
        readings += [f"thermometer_t{index} = {1000 * (1 + 1e-3 * (temperature - 27)):.6e}", f"r0_t{index} = 13.49"]
    monkeypatch.setenv("NGSPICE", str(fake_magic("cat <<'END'\n" + "\n".join(readings) + "\nEND")))
    spice = tmp_path / "spice"
    spice.mkdir()
    (spice / "resarray_w0p69_l17p1_p4_d1.spice").write_text(".subckt resarray_w0p69_l17p1_p4_d1 a b vss\n.ends\n")
    hand = {temperature: 13.49 for temperature in values.TEMPERATURES}
    figures = [values.Figure("resarray_w0p69_l17p1_p4_d1", "a to b", "kOhm", hand, "r0")]
    cases = [("resarray", {"width": 0.69, "length": 17.1, "units": 4, "connection": "parallel", "taps": (),
                           "dummies": 1})]
    kit = find_kit()
    older = kit.root / kit.name / "libs.tech" / "ngspice" / "sky130.lib.spice"
    with pytest.raises(KitError, match="names libs.tech/ngspice"):
        values.simulate(figures, cases, spice, older, tmp_path / "run")
    assert figures[0].simulated == {}
    values.simulate(figures, cases, spice, kit.spice_library, tmp_path / "run")
    assert figures[0].simulated == hand and figures[0].passed
