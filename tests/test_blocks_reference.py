import re

import pytest

from arrangelib.blocks import BlockError, check_block, read_block, read_sized, subcircuit
from arrangelib.primitives import generator_for

BIAS_PORTS = ("bias_amplifier", "bias_follower", "ncas", "pcas", "bias_good", "ptat", "ctat", "vdd", "vss")
WINDOW_PORTS = ("vl", "vh", "ptat", "ctat", "pcas", "vdd", "vss")


@pytest.fixture(scope="module")
def circuits(block_cells):
    return {name: subcircuit(name, block_cells) for name in ("bias", "window")}


def instances(block):
    return {instance.name: instance for instance in block.instances}


def top_lines(text, name):
    body = re.search(rf"^\.subckt {name} .*?^\.ends {name}$", text, re.MULTILINE | re.DOTALL)
    assert body, f"no subcircuit {name}"
    return body.group(0).splitlines()[1:-1]


@pytest.mark.parametrize("name, ports", [("bias", BIAS_PORTS), ("window", WINDOW_PORTS)])
def test_the_tables_read_with_their_ports(name, ports):
    block = read_block(name)
    assert block.ports == ports


@pytest.mark.parametrize("name, ports", [("bias", BIAS_PORTS), ("window", WINDOW_PORTS)])
def test_each_block_holds_only_primitive_cells(circuits, name, ports):
    text = circuits[name].text()
    header = re.search(rf"^\.subckt {name} (.*)$", text, re.MULTILINE).group(1).split()
    assert tuple(header) == ports
    lines = top_lines(text, name)
    assert lines and all(line.startswith("X") for line in lines)
    for line in lines:
        cell = line.split()[-1]
        assert generator_for(cell) is not None, line
        assert not cell.startswith("sky130_fd_pr__"), line
    # kit devices appear only inside the primitive cells' own subcircuits
    for match in re.finditer(r"^\.subckt (\S+)", text, re.MULTILINE):
        assert match.group(1) == name or generator_for(match.group(1)) is not None


def test_the_core_pair_is_one_to_eight():
    block = instances(read_block("bias"))
    single, eight = block["core_single"], block["core_eight"]
    assert single.params["ratios"][0] == 2
    assert eight.params["units"] * 2 == 8 * single.params["ratios"][0]
    assert (single.params["w"], single.params["l"]) == (eight.params["w"], eight.params["l"])
    assert single.nets["d0"] == "core_gate" == eight.nets["inp"] == eight.nets["inn"]
    assert eight.nets["outp"] == eight.nets["outn"] and eight.nets["tail"] == "core_source"


def test_the_window_string_is_one_tapped_array_fed_through_cascodes():
    block = instances(read_block("window"))
    string = block["string"]
    (tap,) = string.params["taps"]
    assert string.nets["a"] == "vh" and string.nets[f"tap{tap}"] == "vl" and string.nets["b"] == "vss"
    for feed in ("ptat_feed", "ctat_feed"):
        assert block[feed].params["cascode"] and block[feed].nets["vcas"] == "pcas"
    assert block["ptat_feed"].nets["g"] == "ptat" and block["ctat_feed"].nets["g"] == "ctat"


def test_the_pcas_diode_is_set_by_a_copy_that_does_not_hang_on_pcas():
    block = instances(read_block("bias"))
    copy, sink, diode = block["ctat_copy"], block["pcas_sink"], block["pcas_pfet"]
    assert copy.params["gate"] and not copy.params.get("cascode", False) and copy.nets["g"] == "ctat"
    assert {copy.nets["d0"], copy.nets["d1"]} == {"pcas_reference", "ready"}
    assert "pcas_reference" not in block["ctat_pfet"].nets.values()
    assert "ready" not in block["ctat_pfet"].nets.values()
    assert sink.nets["d0"] == "pcas_reference" and sink.nets["d1"] == "pcas_core"
    assert diode.nets["d0"] == "pcas" and tuple(diode.params["ratios"]) == (sink.params["ratios"][1],)
    drops = [item for item in block.values() if item.name.startswith("pcas_drop")]
    assert len(drops) == diode.params["ratios"][0]
    assert all(item.nets == {"a": "pcas", "b": "pcas_core", "vss": "vss"} for item in drops)


def test_a_kit_device_in_a_block_table_is_refused():
    data = {"ports": ["a", "vss"], "instance": [{"name": "m1", "cell": "nfet_01v8", "nets": {"d": "a"}}]}
    with pytest.raises(BlockError, match="unknown cell 'nfet_01v8'"):
        check_block("probe", data, read_sized())
