import re
import subprocess

import pytest

from arrangelib.blocks import read_block, read_sized, subcircuit
from arrangelib.primitives import generator_for
from conftest import ROOT

PORTS = ["vdd", "vss", "vin", "fout"]
BLOCKS = {"bias", "window", "vtoi", "comparator"}
FAULTS = ROOT / "tests" / "faults"


@pytest.fixture(scope="module")
def vfc(block_cells):
    return subcircuit("vfc", block_cells)


def instances():
    return {instance.name: instance for instance in read_block("vfc").instances}


def every_line(circuit):
    yield circuit, circuit.lines
    for child in circuit.children.values():
        yield from every_line(child)


def test_the_vfc_holds_only_blocks_and_primitive_cells(vfc):
    assert vfc.ports == PORTS
    for line in vfc.lines:
        cell = line.split()[-1]
        assert cell in BLOCKS or generator_for(cell) in ("mirror", "diffpair", "tgate", "caparray", "resarray"), line


def test_no_ideal_element_lies_anywhere_inside(vfc):
    for circuit, lines in every_line(vfc):
        for line in lines:
            model = [word for word in line.split() if "=" not in word][-1]
            assert line.startswith("X"), f"{circuit.name}: {line}"
            assert model.startswith("sky130_fd_pr__") or model in circuit.children, f"{circuit.name}: {line}"


def test_the_integrating_capacitor_comes_from_the_sizing_file():
    sized = read_sized()["caparray"]
    integrator = instances()["integrator"]
    assert integrator.nets == {"top": "c", "bot": "vss", "vss": "vss"}
    for key in ("w", "l", "rows", "columns", "dummies"):
        assert integrator.params[key] == sized[key]


def test_the_preset_holds_both_switches_open_and_the_latch_set():
    table = instances()
    assert table["preset_switch"].nets["a"] == "vl" and table["preset_switch"].nets["b"] == "c"
    assert table["preset_switch"].nets["en"] == "preset"
    for drive, latch in (("charge_drive", "q_off"), ("discharge_drive", "q")):
        assert sorted((table[drive].nets["a"], table[drive].nets["b"])) == sorted((latch, "preset"))
        assert table[drive].params["wiring"] == "nor2"
    assert sorted((table["set_gate"].nets["a"], table["set_gate"].nets["b"])) == ["below", "preset"]
    assert table["boost_switch"].nets["b"] == table["vtoi"].nets["bias"]


def test_the_boost_ends_on_its_own_timer_started_with_the_preset():
    table = instances()
    assert table["boost_switch"].nets["en"] == "boost_on" == table["boost_inverter"].nets["y"]
    assert table["boost_switch"].nets["en_b"] == "boost_off" == table["boost_off_inverter"].nets["y"]
    assert table["boost_off_inverter"].nets["a"] == "boost_timer" == table["boost_timer_reset"].nets["b"]
    for key in ("en", "en_b"):
        assert table["boost_timer_reset"].nets[key] == table["timer_reset"].nets[key]
    assert "boost_timer" in table["boost_sink"].nets.values()
    assert table["boost_timer_capacitor"].nets["top"] == "boost_timer"


def test_the_switch_drives_open_the_right_gates():
    table = instances()
    assert table["charge_switch"].nets["en"] == "charge_on" == table["charge_drive"].nets["y"]
    assert table["discharge_switch"].nets["en"] == "discharge_on" == table["discharge_drive"].nets["y"]
    assert table["charge_switch"].nets["en_b"] == table["charge_drive_off"].nets["y"]
    assert table["discharge_switch"].nets["en_b"] == table["discharge_drive_off"].nets["y"]


def test_both_halves_of_the_preset_gate_take_the_preset_through_short_gates():
    table = instances()
    gate, sharp = table["preset_switch"], table["preset_sharp_inverter"]
    assert gate.nets["en_b"] == sharp.nets["y"] and sharp.nets["a"] == "preset"
    assert table["preset_inverter"].nets["y"] == "preset"
    assert sharp.params["l"] == table["preset_inverter"].params["l"] == 0.15


def test_the_window_is_shorted_only_until_bias_good():
    table = instances()
    short = table["window_short"]
    assert {short.nets["a"], short.nets["b"]} == {"vh", "vl"}
    assert short.nets["en_b"] == "bias_good"
    assert short.nets["en"] == table["timer_hold_inverter"].nets["y"]
    assert table["timer_hold_inverter"].nets["a"] == "bias_good"


@pytest.mark.parametrize("name", ["mirror_output_width", "caparray_tripled", "startup_slow_line"])
def test_each_fault_patch_says_it_is_a_test_bug_and_applies(name):
    path = FAULTS / f"{name}.patch"
    assert path.read_text().startswith(f"Deliberate test bug for the {name} fault")
    result = subprocess.run(["patch", "-p1", "--dry-run", "-i", str(path)], cwd=ROOT, capture_output=True,
                            text=True)
    assert result.returncode == 0, result.stdout + result.stderr
