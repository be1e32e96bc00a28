import re
import tomllib

import pytest

from arrangelib.blocks import read_block, read_sized, subcircuit
from arrangelib.primitives import generator_for
from conftest import ROOT

DECK = ROOT / "benches" / "comparator.sp"
PORTS = ["inp", "inn", "out", "bias", "vdd", "vss"]


@pytest.fixture(scope="module")
def comparator(block_cells):
    return subcircuit("comparator", block_cells)


def instances(block):
    return {instance.name: instance for instance in block.instances}


def test_the_comparator_builds_from_primitive_cells_only(comparator):
    assert comparator.ports == PORTS
    assert len(comparator.lines) == len(read_block("comparator").instances)
    for line in comparator.lines:
        cell = line.split()[-1]
        assert generator_for(cell) in ("mirror", "diffpair", "tgate"), line
    assert "sky130_fd_pr" not in "\n".join(comparator.lines)
    for child in comparator.children.values():
        assert all(line.startswith("XM") for line in child.lines), child.name


def test_the_tail_is_three_diode_units_and_the_pair_has_equal_coupling():
    block = instances(read_block("comparator"))
    sink, pair = block["sink"], block["pair"]
    assert sink.params["polarity"] == "nfet"
    assert sink.params["ratios"][:2] == (1, 3)
    assert sink.nets["d0"] == "bias" and sink.nets["d1"] == pair.nets["tail"] == "tail"
    assert pair.params["pattern"] == "abba_baab" and pair.params["units"] % 4 == 0
    assert block["lift"].params == block["follower"].params


def deck_parameters():
    return {name: value for name, value in re.findall(r"^\.param (\w+) = (\S+)$", DECK.read_text(), re.M)}


def number(text: str) -> float:
    scale = {"k": 1e3, "u": 1e-6, "p": 1e-12, "m": 1e-3}
    return float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text)


def test_the_bench_takes_its_operating_point_from_the_sizing_file():
    point = read_sized()["point"]
    deck = deck_parameters()
    assert number(deck["is1"]) == pytest.approx(point["is1_ua"] * 1e-6, rel=1e-6)
    assert number(deck["r1"]) == pytest.approx(point["r1_kohm"] * 1e3, rel=1e-6)
    assert number(deck["cint"]) == pytest.approx(point["effective_pf"] * 1e-12, rel=1e-6)
    assert number(deck["vy"]) == point["follower_v"]
    assert number(deck["ratio"]) == point["mirror_ratio"]
    assert number(deck["width"]) == point["window_width_v"]
    assert number(deck["tc"]) == point["window_width_tc_per_k"]


def test_every_comparator_row_names_a_figure_that_the_bench_prints():
    printed = set(re.findall(r"^echo (\w+) = ", DECK.read_text(), re.M))
    config = tomllib.loads((ROOT / "signoff" / "vfc.toml").read_text())
    rows = {row["figure"].split(".", 1)[1] for row in config["spec"] if row["figure"].startswith("comparator.")}
    assert rows == printed
