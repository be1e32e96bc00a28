import copy
import re
import tomllib

import pytest

from arrangelib.blocks import BlockError, check_block, read_block, read_sized, subcircuit
from arrangelib.primitives import GENERATORS
from conftest import ROOT

BENCH = ROOT / "benches" / "amplifier.sp"
CONFIG = ROOT / "signoff" / "vfc.toml"


@pytest.fixture(scope="module")
def built(block_cells):
    """vtoi and every cell below it, the primitives drawn from the device cache that make layout fills."""
    return subcircuit("vtoi", block_cells)


def bodies(text):
    """Each subcircuit's instance lines, by name."""
    found = {}
    for name, body in re.findall(r"^\.subckt (\S+)[^\n]*\n(.*?)^\.ends", text, flags=re.M | re.S):
        found[name] = body.splitlines()
    return found


def test_the_amplifier_holds_its_pair_pass_device_and_miller_capacitor():
    block = read_block("amplifier")
    cells = {instance.name: instance for instance in block.instances}
    assert set(block.ports) == {"vin", "sense", "x", "gate", "bias", "pbias", "ncas", "pcas", "vdd", "vss"}
    pair = cells["pair"]
    assert pair.cell == "diffpair" and pair.params["polarity"] == "nfet"
    assert pair.params["pattern"] == "abba_baab" and pair.params["units"] % 4 == 0
    assert cells["pass_device"].params["polarity"] == "pfet"
    assert cells["pass_device"].nets == {"d0": "x", "g": "gate", "vdd": "vdd"}
    assert cells["miller"].cell == "caparray" and cells["miller"].nets["bot"] == "x"
    assert cells["bias_mirror"].nets["d0"] == "bias"


def test_vtoi_takes_r1_and_the_mirror_ratio_from_the_sizing_file():
    sized = read_sized()
    block = read_block("vtoi", sized=sized)
    r1 = next(instance for instance in block.instances if instance.name == "r1")
    assert (r1.params["width"], r1.params["length"], r1.params["units"]) == (
        sized["resarray"]["width"], sized["resarray"]["length"], sized["resarray"]["units"])
    sink = next(instance for instance in block.instances if instance.name == "sink")
    assert sink.params["ratios"] == (sized["point"]["mirror_ratio"], 1)

    other = copy.deepcopy(sized)
    other["resarray"]["length"] = 20.0
    other["point"]["mirror_ratio"] = 3
    changed = {instance.name: instance for instance in read_block("vtoi", sized=other).instances}
    assert changed["r1"].params["length"] == 20.0
    assert changed["sink"].params["ratios"] == (3, 1)


def test_a_sized_entry_in_a_list_must_exist():
    data = {"ports": ["d", "vss"], "instance": [{
        "name": "sink", "cell": "mirror", "polarity": "nfet", "w": 1, "l": 1,
        "ratios": [{"sized": "point.no_such_ratio"}, 1], "nets": {"d0": "d", "d1": "d", "vss": "vss"}}]}
    with pytest.raises(BlockError, match="no 'point.no_such_ratio'"):
        check_block("broken", data, read_sized())
    data["instance"][0]["ratios"] = [{"sized": "point"}, 1]
    with pytest.raises(BlockError, match="is a table of the sizing file"):
        check_block("broken", data, read_sized())


def test_vtoi_builds_from_primitive_cells_only(built):
    text = built.text()
    found = bodies(text)
    assert {"vtoi", "amplifier"} <= set(found)
    for block in ("vtoi", "amplifier"):
        for line in found[block]:
            model = line.split()[-1]
            assert model in found and not model.startswith("sky130_fd_pr__"), line
            assert "m=" not in line.lower(), line
    assert re.search(r"^Xamplifier .* amplifier$", "\n".join(found["vtoi"]), flags=re.M)
    sized = read_sized()["resarray"]
    r1 = next(line for line in found["vtoi"] if line.startswith("Xr1 "))
    assert r1.split()[1:3] == ["x", "y"]
    assert r1.split()[-1] == GENERATORS["resarray"].cell_name(
        width=sized["width"], length=sized["length"], units=sized["units"], connection="series", taps=(), dummies=1)


def test_every_amplifier_row_is_printed_by_the_bench():
    config = tomllib.loads(CONFIG.read_text())
    figures = [row["figure"].split(".", 1)[1] for row in config["spec"] if row["figure"].startswith("amplifier.")]
    assert figures
    deck = BENCH.read_text()
    printed = re.findall(r"^\s*echo (\w+) = \$&(\w+)$", deck, flags=re.M)
    assert sorted(name for name, _ in printed) == sorted(figures)
    assert all(name == vector for name, vector in printed)
