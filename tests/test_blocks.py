import tomllib

import pytest

from arrangelib.blocks import BlockError, check_block, read_block, subcircuit
from arrangelib.primitives import GENERATORS
from arrangelib.spice import Subcircuit

SIZED = {"resarray": {"width": 0.69, "length": 15.85, "units": 8}, "point": {"mirror_ratio": 2}}

PAIR = """
ports = ["inp", "inn", "out", "bias", "vdd", "vss"]

[[instance]]
name = "pair"
cell = "diffpair"
polarity = "nfet"
w = 4.0
l = 0.5
units = 4
pattern = "abba_baab"
nets = {inp = "inp", inn = "inn", outp = "out", outn = "mirror", tail = "tail", vss = "vss"}

[[instance]]
name = "load"
cell = "mirror"
polarity = "pfet"
w = 2.0
l = 1.0
ratios = [1, 1]
nets = {d0 = "mirror", d1 = "out", vdd = "vdd"}

[[instance]]
name = "tail"
cell = "mirror"
polarity = "nfet"
w = 2.0
l = 1.0
ratios = [1, 3]
nets = {d0 = "bias", d1 = "tail", vss = "vss"}
"""

STRING = """
ports = ["a", "b", "vss"]

[[instance]]
name = "string"
cell = "resarray"
width = {sized = "resarray.width"}
length = {sized = "resarray.length"}
units = {sized = "resarray.units"}
nets = {a = "a", b = "b", vss = "vss"}
"""


def stand_in(generator, params):
    """The subcircuit a generator writes, with its ports alone, so that no device is drawn."""
    name = GENERATORS[generator].cell_name(**params)
    if generator == "diffpair":
        ports = ["inp", "inn", "outp", "outn", "tail", "vss" if params["polarity"] == "nfet" else "vdd"]
    elif generator == "mirror":
        ports = [f"d{branch}" for branch in range(len(params["ratios"]))]
        ports += ["g"] * params["gate"] + ["vcas"] * params["cascode"]
        ports.append("vss" if params["polarity"] == "nfet" else "vdd")
    elif generator == "resarray":
        ports = ["a", "b"] + [f"tap{tap}" for tap in params["taps"]] + ["vss"]
    else:
        raise AssertionError(generator)
    circuit = Subcircuit(name, ports)
    circuit.lines.append("* stand-in")
    return circuit


@pytest.fixture
def folder(tmp_path):
    (tmp_path / "pair.toml").write_text(PAIR)
    (tmp_path / "string.toml").write_text(STRING)
    return tmp_path


def write(folder, name, text):
    (folder / f"{name}.toml").write_text(text)
    return name


def test_a_block_is_written_from_its_table(folder):
    circuit = subcircuit("pair", stand_in, folder, SIZED)
    text = circuit.text()
    assert ".subckt pair inp inn out bias vdd vss" in text
    assert "Xpair inp inn out mirror tail vss diffpair_nfet_abba_baab_u4_w4_l0p5_d1" in text
    assert "Xload mirror out vdd mirror_pfet_r1x1_w2_l1_d1" in text
    assert "Xtail bias tail vss mirror_nfet_r1x3_w2_l1_d1" in text
    assert text.index(".subckt mirror_pfet_r1x1_w2_l1_d1") < text.index(".subckt pair ")
    assert " m=" not in text.lower()


def test_sizes_are_read_from_the_sizing_file(folder):
    block = read_block("string", folder, SIZED)
    assert block.instances[0].params["length"] == 15.85 and block.instances[0].params["units"] == 8
    assert "resarray_w0p69_l15p85_s8_d1" in subcircuit("string", stand_in, folder, SIZED).text()


@pytest.mark.parametrize("reference, message", [
    ("resarray.depth", "has no 'resarray.depth'"),
    ("resarray", "is a table of the sizing file"),
    ("nothing.length", "has no 'nothing.length'"),
])
def test_a_missing_sizing_entry_is_refused(folder, reference, message):
    write(folder, "string", STRING.replace('"resarray.length"', f'"{reference}"'))
    with pytest.raises(BlockError, match=message):
        read_block("string", folder, SIZED)


def test_a_block_holding_another_is_written_once_each(folder):
    write(folder, "outer", """
ports = ["a", "vss"]
[[instance]]
name = "first"
block = "string"
nets = {a = "a", b = "middle", vss = "vss"}
[[instance]]
name = "second"
block = "string"
nets = {a = "middle", b = "vss", vss = "vss"}
""")
    text = subcircuit("outer", stand_in, folder, SIZED).text()
    assert text.count(".subckt string ") == 1 and text.count(".subckt resarray_") == 1
    assert "Xfirst a middle vss string" in text and "Xsecond middle vss vss string" in text


@pytest.mark.parametrize("old, new, message", [
    ('b = "b", vss', 'b = "lonely", vss', r"ports \['b'\] reach no instance"),
    ('nets = {a = "a", b = "b", vss = "vss"}', 'nets = {a = "a", b = "b", vss = "b"}', "the substrate is vss"),
    ('nets = {a = "a", b = "b", vss = "vss"}', 'nets = {a = "a", vss = "vss"}', r"leaves \['b'\] unconnected"),
    ('nets = {a = "a", b = "b", vss = "vss"}', 'nets = {a = "a", b = "b", c = "b", vss = "vss"}', r"ports \['c'\]"),
])
def test_bad_wiring_is_refused(folder, old, new, message):
    write(folder, "string", STRING.replace(old, new))
    with pytest.raises(BlockError, match=message):
        subcircuit("string", stand_in, folder, SIZED)


def test_a_net_on_a_single_pin_is_refused(folder):
    write(folder, "pair", PAIR.replace('outn = "mirror"', 'outn = "stray"'))
    with pytest.raises(BlockError, match=r"nets \['mirror', 'stray'\] reach a single pin"):
        subcircuit("pair", stand_in, folder, SIZED)


@pytest.mark.parametrize("old, new, message", [
    ('cell = "diffpair"', 'cell = "bandgap"', "unknown cell 'bandgap'"),
    ("units = 4\n", "units = 3\n", "key 'units'"),
    ('polarity = "nfet"\nw = 4.0', 'polarity = "nfet"\nw = 4.0\nm = 2', "unknown key 'm'"),
    ('name = "load"', 'name = "pair"', "named twice"),
    ('name = "load"', 'name = "load unit"', "name must be a word"),
    ('cell = "diffpair"', 'cell = "diffpair"\nblock = "string"', "either cell"),
    ('ports = ["inp", "inn", "out", "bias", "vdd", "vss"]', 'ports = ["inp", "inn", "out", "bias", "vdd"]',
     "every block has a vss port"),
    ('ports = ["inp", "inn", "out", "bias", "vdd", "vss"]', 'ports = ["inp", "inp", "out", "bias", "vdd", "vss"]',
     "listed twice"),
    ('nets = {d0 = "mirror", d1 = "out", vdd = "vdd"}', 'nets = {d0 = "mirror", d1 = 3, vdd = "vdd"}',
     "nets must be a table"),
])
def test_a_bad_table_is_refused(folder, old, new, message):
    assert old in PAIR
    write(folder, "pair", PAIR.replace(old, new, 1))
    with pytest.raises(BlockError, match=message):
        subcircuit("pair", stand_in, folder, SIZED)


def test_a_missing_or_garbled_table_is_refused(folder):
    with pytest.raises(BlockError, match="cannot read block absent"):
        read_block("absent", folder, SIZED)
    write(folder, "garbled", "ports = [\"a\"\n[[instance]\n")
    with pytest.raises(BlockError, match="cannot read block garbled"):
        read_block("garbled", folder, SIZED)
    with pytest.raises(BlockError, match="no instances"):
        check_block("empty", tomllib.loads('ports = ["vss"]'), SIZED)


def test_a_block_that_holds_itself_is_refused(folder):
    write(folder, "loop", 'ports = ["vss"]\n[[instance]]\nname = "inner"\nblock = "loop"\nnets = {vss = "vss"}\n')
    with pytest.raises(BlockError, match="cannot hold itself"):
        read_block("loop", folder, SIZED)
    write(folder, "first", 'ports = ["vss"]\n[[instance]]\nname = "inner"\nblock = "second"\nnets = {vss = "vss"}\n')
    write(folder, "second", 'ports = ["vss"]\n[[instance]]\nname = "inner"\nblock = "first"\nnets = {vss = "vss"}\n')
    with pytest.raises(BlockError, match="holds itself through"):
        subcircuit("first", stand_in, folder, SIZED)
