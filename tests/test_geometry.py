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
        layout.place(Layout("child", SKY130_RULES), 0.0025, 0)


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
    with pytest.raises(ValueError, match="port a is labelled twice"):
        layout.label("a")


def test_defined_port_is_labelled_where_it_lies():
    layout = Layout("port_case", SKY130_RULES)
    layout.add_port("b", "met1", Rect(1, 1, 1.5, 1.2))
    assert layout.cell.labels == []
    layout.label("b")
    (label,) = layout.cell.labels
    assert label.text == "b" and label.origin == pytest.approx((1.25, 1.1))
    ((x0, y0), (x1, y1)), = layer_boxes(layout, 68, 16)
    assert (x0, y0, x1, y1) == pytest.approx((1, 1, 1.5, 1.2))
    with pytest.raises(ValueError, match="port b is defined twice"):
        layout.add_port("b", "met1", Rect(0, 0, 1, 1))
    with pytest.raises(ValueError, match="port c has no shape to label"):
        layout.label("c")


def test_placed_cell_brings_its_ports_moved():
    child = Layout("child_case", SKY130_RULES)
    child.rect("met1", Rect(0, 0, 1, 0.5))
    child.add_port("a", "met1", Rect(0, 0, 0.5, 0.5))
    child.add_port("b", "met1", Rect(0.5, 0, 1, 0.5))
    parent = Layout("parent_case", SKY130_RULES)
    left = parent.place(child)
    right = parent.place(child, 3.0, -1.5)
    assert left.port("a").rect == Rect(0, 0, 0.5, 0.5)
    assert right.port("a").rect == Rect(3.0, -1.5, 3.5, -1.0)
    assert right.port("b").rect == Rect(3.5, -1.5, 4.0, -1.0)
    assert right.bbox == Rect(3.0, -1.5, 4.0, -1.0)
    assert child.ports["a"].rect == Rect(0, 0, 0.5, 0.5)
    assert [reference.origin for reference in parent.cell.references] == [(0, 0), (3.0, -1.5)]
    with pytest.raises(ValueError, match="child_case has no port c; its ports are a, b"):
        right.port("c")


def test_negative_rectangle_is_refused():
    with pytest.raises(ValueError, match="negative size"):
        Rect(1, 0, 0, 1)


def test_placed_device_brings_its_terminals_moved(device_cache):
    device = device_cache.mos("nfet_01v8", 1.0, 0.15, 2)
    layout = Layout("device_case", SKY130_RULES)
    placed = layout.place(device, 2.0, 1.0)
    assert sorted(placed.ports) == sorted(device.ports)
    for name, port in device.ports.items():
        assert placed.port(name).rect == port.rect.moved(2.0, 1.0)
        assert placed.port(name).layer == port.layer
    assert placed.bbox == device.bbox.moved(2.0, 1.0)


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


def test_subcircuit_writes_kit_resistors_and_capacitors():
    circuit = Subcircuit("passive_case", ["a", "b", "vss"])
    circuit.resistor(0.69, "a", "m", "vss", 10.0)
    circuit.resistor(5.73, "m", "b", "vss", 2.5)
    circuit.mim("a", "b", 5.0, 10.0)
    assert circuit.lines == [
        "XR1 a m vss sky130_fd_pr__res_xhigh_po_0p69 L=10",
        "XR2 m b vss sky130_fd_pr__res_xhigh_po_5p73 L=2.5",
        "XC1 a b sky130_fd_pr__cap_mim_m3_1 W=5 L=10",
    ]
    with pytest.raises(ValueError, match="no width 0.7; the kit's widths are 0.35, 0.69, 1.41, 2.85, 5.73 um"):
        circuit.resistor(0.7, "a", "b", "vss", 10.0)
    with pytest.raises(ValueError, match="bad net name"):
        circuit.mim("a", "b c", 5.0, 5.0)


def test_subcircuit_instances_take_the_child_port_order():
    child = Subcircuit("child_case", ["d", "g", "s"])
    child.mos("nfet_01v8", "d", "g", "s", "s", 1.0, 0.15)
    parent = Subcircuit("parent_case", ["in", "out", "vss"])
    parent.instance("first", child, {"s": "vss", "g": "in", "d": "mid"})
    parent.instance("second", child, {"g": "mid", "d": "out", "s": "vss"})
    assert parent.lines == ["Xfirst mid in vss child_case", "Xsecond out mid vss child_case"]
    text = parent.text()
    assert text.count(".subckt child_case d g s") == 1
    assert text.index(".ends child_case") < text.index(".subckt parent_case in out vss")


@pytest.mark.parametrize("size, written", [
    (166.53, "166.53"), (100.01, "100.01"), (199.99, "199.99"), (1234.565, "1234.565"), (0.005, "0.005"),
    (12.0, "12"), (100.0, "100"), (0.15, "0.15"),
])
def test_subcircuit_sizes_keep_every_drawn_digit(size, written):
    circuit = Subcircuit("size_case", ["a", "b", "vss"])
    circuit.resistor(0.69, "a", "b", "vss", size)
    circuit.mim("a", "b", size, size)
    circuit.mos("nfet_01v8", "a", "b", "vss", "vss", size, size)
    assert circuit.lines == [
        f"XR1 a b vss sky130_fd_pr__res_xhigh_po_0p69 L={written}",
        f"XC1 a b sky130_fd_pr__cap_mim_m3_1 W={written} L={written}",
        f"XMN1 a b vss vss sky130_fd_pr__nfet_01v8 L={written} W={written}",
    ]


@pytest.mark.parametrize("size", [166.531, 0.0049, 100.0025])
def test_subcircuit_refuses_a_size_off_the_grid(size):
    circuit = Subcircuit("size_case", ["a", "b", "vss"])
    with pytest.raises(ValueError, match="not on the 0.005 um grid"):
        circuit.resistor(0.69, "a", "b", "vss", size)


@pytest.mark.parametrize("nets, message", [
    ({"d": "a", "g": "b"}, r"leaves \['s'\] unconnected"),
    ({"d": "a", "g": "b", "s": "c", "x": "d"}, r"unknown ports \['x'\]"),
    ({"d": "a", "g": "", "s": "c"}, "bad net name"),
])
def test_subcircuit_instance_must_connect_every_port(nets, message):
    child = Subcircuit("child_case", ["d", "g", "s"])
    parent = Subcircuit("parent_case", ["a"])
    with pytest.raises(ValueError, match=message):
        parent.instance("first", child, nets)


def test_subcircuit_refuses_two_instances_of_one_name_and_two_children_of_one_name():
    child = Subcircuit("child_case", ["a"])
    other = Subcircuit("child_case", ["a", "b"])
    parent = Subcircuit("parent_case", ["a", "b"])
    parent.instance("first", child, {"a": "a"})
    with pytest.raises(ValueError, match="instance Xfirst is named twice"):
        parent.instance("first", child, {"a": "b"})
    with pytest.raises(ValueError, match="two different subcircuits are named child_case"):
        parent.instance("second", other, {"a": "a", "b": "b"})
