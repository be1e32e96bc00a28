import tomllib

import pytest

from arrangelib.blocks import FOLDER, BlockError, block_names, check_block, read_block, subcircuit
from arrangelib.primitives import GENERATORS
from arrangelib.primitives.caparray import top_ports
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
    elif generator == "tgate":
        ports = {"tgate": ["a", "b", "en", "en_b"], "inverter": ["a", "y"], "nor2": ["a", "b", "y"]}[params["wiring"]]
        ports = ports + ["well" if params["well"] else "vdd", "vss"]
    elif generator == "caparray":
        ports = top_ports(len(params["groups"]) or 1) + ["bot", "vss"]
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


def test_the_vfc_blocks_are_committed():
    assert {"bias", "window", "comparator", "amplifier", "vtoi"} <= set(block_names())


@pytest.mark.parametrize("name", block_names())
def test_every_committed_block_is_wired_within_its_cells(name):
    text = subcircuit(name, stand_in, FOLDER).text()
    assert f".subckt {name} " in text and " m=" not in text.lower()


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


PROBED = """
ports = ["a", "vss"]
probes = ["middle"]
[[instance]]
name = "first"
block = "string"
nets = {a = "a", b = "middle", vss = "vss"}
[[instance]]
name = "second"
cell = "resarray"
width = 0.69
length = 5.0
units = 1
nets = {a = "a", b = "vss", vss = "vss"}
"""


def test_a_probe_left_on_an_inner_block_port_is_kept(folder):
    write(folder, "outer", PROBED)
    assert "Xfirst a middle vss string" in subcircuit("outer", stand_in, folder, SIZED).text()


@pytest.mark.parametrize("old, new", [
    ('probes = ["middle"]', 'probes = ["middle", "elsewhere"]'),
    ('nets = {a = "a", b = "vss", vss = "vss"}', 'nets = {a = "middle", b = "vss", vss = "vss"}'),
    ('b = "middle", vss = "vss"}\n[[instance]]\nname = "second"\ncell = "resarray"\nwidth = 0.69\nlength = 5.0\n'
     'units = 1\nnets = {a = "a"',
     'b = "a", vss = "vss"}\n[[instance]]\nname = "second"\ncell = "resarray"\nwidth = 0.69\nlength = 5.0\n'
     'units = 1\nnets = {a = "middle"'),
])
def test_a_probe_that_is_not_one_inner_block_port_is_refused(folder, old, new):
    assert old in PROBED
    write(folder, "outer", PROBED.replace(old, new))
    with pytest.raises(BlockError, match="must reach exactly one pin, a port of an inner block"):
        subcircuit("outer", stand_in, folder, SIZED)


def test_a_garbled_probe_list_is_refused(folder):
    write(folder, "outer", PROBED.replace('probes = ["middle"]', 'probes = "middle"'))
    with pytest.raises(BlockError, match="probes must be a list"):
        subcircuit("outer", stand_in, folder, SIZED)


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


DECK = """operating point
vvin vin 0 1.0
xunder inp inn out bias vdd 0 pair
{begin}
old probes
{end}
.end
"""


def kit_devices(generator, params):
    """A generator's subcircuit with kit transistors in it: one dummy, and a device for each drain port."""
    circuit = stand_in(generator, params)
    kind = f"{params.get('polarity', 'nfet')}_01v8"
    rail = circuit.ports[-1]
    circuit.mos(kind, rail, rail, rail, rail, 1.0, 1.0)
    for port in circuit.ports[:-1]:
        if port.startswith(("d", "out")):
            circuit.mos(kind, port, "g", rail, rail, 1.0, 1.0)
    return circuit


def probed(folder, deck=None):
    from arrangelib.blocks import headroom
    text = (deck or DECK).format(begin=headroom.BEGIN, end=headroom.END)
    return headroom.rewrite(text, kit_devices, folder, SIZED)


def test_the_headroom_probes_cover_every_device_but_dummies(folder):
    text = probed(folder)
    assert "old probes" not in text and text.endswith(".end\n")
    assert "@m.xunder.xpair.xmn2.msky130_fd_pr__nfet_01v8[vdsat]" in text
    assert "@m.xunder.xload.xmp3.msky130_fd_pr__pfet_01v8[vds]" in text
    assert ".xmn1." not in text and ".xmp1." not in text
    # two drains of the pair, two of the load and two of the tail, at each point
    assert text.count("echo \"headroom vi0600") == 6 and text.count("echo \"headroom vi1800") == 6
    assert "compose heads_vi0600 values h1 h2 h3 h4 h5 h6" in text
    assert "print least_headroom_mv" in text
    assert text.index(".control\n") < text.index("set num_threads = 1\n") < text.index("alter ")


def test_a_device_meant_to_be_in_triode_is_left_out_of_the_least_there_only(folder):
    write(folder, "pair", PAIR.replace('name = "load"', 'name = "load"\ntriode = ["vi1800"]'))
    text = probed(folder)
    vi0600, vi1800 = text.split("alter vvin dc=1.8")
    assert "compose heads_vi0600 values h1 h2 h3 h4 h5 h6" in vi0600
    assert "compose heads_vi1800 values h1 h2 h5 h6" in vi1800
    assert vi1800.count("(meant to be in triode)") == 2 and "(meant to be in triode)" not in vi0600


@pytest.mark.parametrize("triode", ['["vi1200"]', '"vi1800"'])
def test_an_unknown_triode_point_is_refused(folder, triode):
    write(folder, "pair", PAIR.replace('name = "load"', f'name = "load"\ntriode = {triode}'))
    with pytest.raises(BlockError, match="triode must list points of vi0600, vi1800"):
        probed(folder)


def test_a_deck_without_a_probe_part_or_a_block_is_refused(folder):
    from arrangelib.blocks import headroom
    with pytest.raises(BlockError, match="has no probe part"):
        headroom.rewrite(DECK.format(begin="", end=""), kit_devices, folder, SIZED)
    with pytest.raises(BlockError, match="holds no transistor"):
        probed(folder, DECK.replace("pair\n", "bandgap\n"))


def test_a_net_meant_to_be_at_a_rail_marks_the_branch_that_drives_it(folder):
    write(folder, "pair", PAIR.replace('ports = ["inp"', 'triode = {out = ["vi0600", "vi1800"]}\nports = ["inp"'))
    text = probed(folder)
    marked = {line.split()[-6] for line in text.split("\n") if line.endswith("(meant to be in triode)\"")}
    # the pair's and the load's devices on out, at each point, and nothing on mirror or the tail
    assert marked == {".xunder.xpair.xmn2.msky130_fd_pr__nfet_01v8", ".xunder.xload.xmp3.msky130_fd_pr__pfet_01v8"}


def test_a_cascode_branch_is_marked_through_its_upper_device():
    from arrangelib.blocks.headroom import branch_nets
    lines = ["XMN1 mid2 g vss vss sky130_fd_pr__nfet_01v8 L=1 W=1",
             "XMN2 d1 vcas mid2 vss sky130_fd_pr__nfet_01v8 L=1 W=1",
             "XMN3 d0 g vss vss sky130_fd_pr__nfet_01v8 L=1 W=1"]
    assert branch_nets(lines) == {"XMN1": "d1", "XMN2": "d1", "XMN3": "d0"}


@pytest.mark.parametrize("table, message", [
    ('triode = {out = ["vi1200"]}', "triode must be a table"),
    ('triode = ["out"]', "triode must be a table"),
    ('triode = {nowhere = ["vi0600"]}', r"names nets \['nowhere'\]"),
])
def test_a_bad_triode_table_is_refused(folder, table, message):
    write(folder, "pair", PAIR.replace('ports = ["inp"', f'{table}\nports = ["inp"'))
    with pytest.raises(BlockError, match=message):
        read_block("pair", folder, SIZED)


def test_each_point_runs_the_analysis_the_deck_names(folder):
    deck = DECK.replace("vvin vin 0 1.0", "vvin vin 0 1.0\n* each point runs: tran 10n 6u uic")
    text = probed(folder, deck)
    assert text.count("tran 10n 6u uic") == 3 and "\nop\n" not in text
    assert "\nop\n" in probed(folder)
    with pytest.raises(BlockError, match="more than once"):
        probed(folder, deck.replace("* each", "* each point runs: op\n* each"))


MIRROR = """
ports = ["reference", "output", "vss"]

[[instance]]
name = "mirror"
cell = "mirror"
polarity = "nfet"
w = 4.0
l = 1.0
ratios = [2, 1]
nets = {d0 = "reference", d1 = "output", vss = "vss"}
"""


def test_the_least_headroom_is_the_least_device_in_either_order(tmp_path, block_cells, swept):
    # The output device has less headroom than the diode at 0.6 V and more at 1.8 V, so each point
    # finds its least at the other end of the probe list.
    import relaxation
    from arrangelib.blocks import headroom
    from arrangelib.kit import find_kit
    write(tmp_path, "pair", MIRROR)
    text = subcircuit("pair", block_cells, tmp_path, SIZED).text()
    deck = (f"headroom order\n.lib {find_kit().spice_library} tt\n{text}"
            "iref 0 reference 20u\nvvin output 0 1.0\nxunder reference output 0 pair\n"
            f"{headroom.BEGIN}\n{headroom.END}\n.end\n")
    printed = relaxation.run(tmp_path, headroom.rewrite(deck, block_cells, tmp_path, SIZED))
    figures = {}
    for line in printed.splitlines():
        words = line.split()
        if words[:1] == ["headroom"]:
            figures.setdefault(words[1], []).append(float(words[2]))
    least = {name: float(value) for name, value in
             (line.replace(" ", "").split("=") for line in printed.splitlines() if line.startswith("least_"))}
    # the mirror row puts the output unit between the diode's two
    low, high = figures["vi0600"], figures["vi1800"]
    output = low[1]
    assert output < min(low[0], low[2]) and least["least_vi0600_mv"] == pytest.approx(output, abs=1e-3)
    assert high[1] > max(high[0], high[2]) and least["least_vi1800_mv"] == pytest.approx(high[0], abs=1e-3)
    assert least["least_headroom_mv"] == pytest.approx(output, abs=1e-3)
    # 0.6 V less the output device's saturation voltage, within what a factor of two would move
    assert 350 < output < 600
