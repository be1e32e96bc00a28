import pytest

from arrangelib.geometry import Layout, Rect, snap_out
from arrangelib.kit import SKY130_RULES
from arrangelib.spice import Subcircuit


def layer_boxes(layout, number, datatype):
    return [polygon.bounding_box() for polygon in layout.cell.polygons
            if (polygon.layer, polygon.datatype) == (number, datatype)]


def test_via_pads_meet_enclosures_in_both_orientations():
    for vertical in (True, False):
        layout = Layout("via_case", SKY130_RULES)
        below, above = layout.via("via1", 1.0, 1.0, vertical=vertical)
        short, long = (below.width, below.height) if vertical else (below.height, below.width)
        assert short == pytest.approx(0.15 + 2 * 0.055)
        assert long == pytest.approx(0.15 + 2 * 0.085)
        assert above == below


def test_stack_reaches_met3_with_a_pad_on_every_layer():
    layout = Layout("stack_case", SKY130_RULES)
    pads = layout.stack("met1", "met3", 0.5, 0.5)
    assert sorted(pads) == ["met1", "met2", "met3"]
    assert pads["met3"].width >= 0.3 and pads["met3"].height >= 0.3
    assert len(layer_boxes(layout, 68, 44)) == 1 and len(layer_boxes(layout, 69, 44)) == 1
    with pytest.raises(ValueError, match="no via stack from met2 up to met1"):
        layout.stack("met2", "met1", 0, 0)


def test_wire_takes_the_minimum_width_and_refuses_diagonals():
    layout = Layout("wire_case", SKY130_RULES)
    (segment,) = layout.wire("met2", [(0, 0), (0, 2)])
    assert segment.width == pytest.approx(0.14)
    with pytest.raises(ValueError, match="not Manhattan"):
        layout.wire("met1", [(0, 0), (1, 1)])


def test_off_grid_shapes_are_refused():
    layout = Layout("grid_case", SKY130_RULES)
    with pytest.raises(ValueError, match="not on the 0.005 um grid"):
        layout.rect("met1", Rect(0, 0, 1.001, 1))
    with pytest.raises(ValueError, match="not on the 0.005 um grid"):
        layout.place(layout.cell, 0.0025, 0)


def test_snapping_never_shrinks_a_shape():
    assert snap_out(0.0026, True) == pytest.approx(0.005)
    assert snap_out(0.0024, False) == pytest.approx(0.0)
    assert snap_out(-0.0026, False) == pytest.approx(-0.005)
    box = Rect(-0.0024, -0.0026, 0.1001, 0.2)
    assert box.snapped().contains(box)


def test_port_is_labelled_once_with_text_and_pin():
    layout = Layout("label_case", SKY130_RULES)
    layout.label("a", "met2", Rect(0, 0, 0.3, 0.3))
    assert [label.text for label in layout.cell.labels] == ["a"]
    assert layer_boxes(layout, 69, 16)
    with pytest.raises(ValueError, match="port a is labelled twice"):
        layout.label("a", "met2", Rect(0, 0, 0.3, 0.3))


def test_negative_rectangle_is_refused():
    with pytest.raises(ValueError, match="negative size"):
        Rect(1, 0, 0, 1)


def test_subcircuit_refuses_a_blank_net():
    circuit = Subcircuit("net_case", ["a"])
    with pytest.raises(ValueError, match="bad net name"):
        circuit.mos("nfet_01v8", "a", "", "vss", "vss", 1.0, 0.15)
    circuit.mos("nfet_01v8", "a", "g", "vss", "vss", 1.0, 0.15)
    assert circuit.text().splitlines() == [
        ".subckt net_case a",
        "XMN1 a g vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1",
        ".ends net_case",
    ]
