import math
import re
from pathlib import Path

import pytest

from egret.paths.design import PathError, read_constants, read_verilog, trace
from egret.paths.sta import parse_points
from egret.paths.wires import (METAL2_FF_PER_UM, METAL2_OHM_PER_UM, SEGMENTS, WIRE_UM, Net, nets_of, spef_text,
                               spice_lines, wire)
from path_cells import six_cells

ROOT = Path(__file__).resolve().parents[1]
PATHS = ROOT / "paths"

# metal2 wire of 100 um, 2.53519 ohm/um and 0.169121 fF/um
WIRE_OHM = 253.519
WIRE_FF = 16.9121


def load(name, cells=None):
    design = read_verilog(PATHS / f"{name}.v")
    constants = read_constants(PATHS / f"{name}.sdc")
    return trace(design, constants, cells or six_cells())


def edited(tmp_path, old, new, name="p5"):
    text = (PATHS / f"{name}.v").read_text()
    assert old in text
    netlist = tmp_path / f"{name}.v"
    netlist.write_text(text.replace(old, new))
    return netlist


def written(tmp_path, text, name="bad.v"):
    target = tmp_path / name
    target.write_text(text)
    return target


# READING

def test_p5_netlist_and_constants():
    design = read_verilog(PATHS / "p5.v")
    assert design.name == "p5"
    assert design.inputs == ["in", "tie_hi", "tie_lo"]
    assert design.outputs == ["out"]
    assert design.wires == ["n1", "n2", "n3", "n4"]
    assert [(inst.name, inst.cell) for inst in design.instances] == [
        ("u1", "sg13g2_inv_8"), ("u2", "sg13g2_nand3_1"), ("u3", "sg13g2_nor2b_1"), ("u4", "sg13g2_a21oi_2"),
        ("u5", "sg13g2_xor2_1")]
    assert design.instance("u4").pins == {"A1": "n3", "A2": "tie_hi", "B1": "tie_lo", "Y": "n4"}
    assert read_constants(PATHS / "p5.sdc") == {"tie_hi": 1, "tie_lo": 0}


@pytest.mark.parametrize("name, stages", [
    ("x4", [("sg13g2_a21oi_2", "B1@A10A20"), ("sg13g2_nand3_1", "B@A1C1")] * 4),
    ("x1", [("sg13g2_inv_8", "A@-"), ("sg13g2_nand3_1", "A@B1C1")] * 3),
    ("x5", [("sg13g2_nand3_1", "B@A1C1"), ("sg13g2_a21oi_2", "B1@A10A20")] * 4),
    ("x1e", [("sg13g2_inv_8", "A@-"), ("sg13g2_nand3_1", "A@B1C1")] * 4),
    ("x1f", [("sg13g2_nand3_1", "A@B1C1"), ("sg13g2_inv_8", "A@-")] * 4),
])
def test_chains_of_inverting_stages(name, stages):
    path = load(name)
    assert [(stage.cell, stage.arc) for stage in path.stages] == stages
    assert [stage.instance for stage in path.stages] == [f"u{number}" for number in range(1, len(stages) + 1)]


def test_constants_in_braces(tmp_path):
    sdc = written(tmp_path, "set_case_analysis 1 [get_ports {tie_hi side}]\n"
                            "# set_case_analysis 1 [get_ports ignored]\n"
                            "set_case_analysis 0 [get_ports tie_lo]\n", "held.sdc")
    assert read_constants(sdc) == {"tie_hi": 1, "side": 1, "tie_lo": 0}


# TRACE

def stage_rows(path):
    return [(stage.instance, stage.arc, stage.sense, stage.when) for stage in path.stages]


def test_trace_p5():
    assert stage_rows(load("p5")) == [
        ("u1", "A@-", "negative_unate", None),
        ("u2", "A@B1C1", "negative_unate", None),
        ("u3", "A@B_N1", "negative_unate", None),
        ("u4", "A1@A21B10", "negative_unate", None),
        ("u5", "A@B0", "positive_unate", "!B"),
    ]


def test_trace_p6():
    assert stage_rows(load("p6")) == [
        ("u1", "B@A1C1", "negative_unate", None),
        ("u2", "B1@A10A21", "negative_unate", "!A1&A2"),
        ("u3", "A0@A11S0", "positive_unate", "A1&!S"),
        ("u4", "B@A1", "negative_unate", "A"),
        ("u5", "B_N@A0", "positive_unate", None),
        ("u6", "A@-", "negative_unate", None),
    ]


def test_trace_p8_skips_side_branches():
    path = load("p8")
    assert stage_rows(path) == [
        ("u1", "A@B1", "negative_unate", "B"),
        ("u2", "S@A00A11", "positive_unate", "!A0&A1"),
        ("u3", "C@A1B1", "negative_unate", None),
        ("u4", "A@-", "negative_unate", None),
        ("u5", "A2@A11B10", "negative_unate", None),
        ("u6", "A@B_N1", "negative_unate", None),
        ("u7", "A1@A00S1", "positive_unate", "!A0&S"),
        ("u8", "B@A0", "positive_unate", "!A"),
    ]
    assert [(stage.input_net, stage.output_net) for stage in path.stages[3:5]] == [("n3", "n4"), ("n4", "n5")]
    assert not {"s1", "s2"} & {stage.instance for stage in path.stages}


def test_p5_edges():
    stages = load("p5").stages
    for launch, expected in (("rise", ["fall", "rise", "fall", "rise", "rise"]),
                             ("fall", ["rise", "fall", "rise", "fall", "fall"])):
        edges, edge = [], launch
        for stage in stages:
            edge = stage.output_edge(edge)
            edges.append(edge)
        assert edges == expected, launch


def test_non_unate_edge_raises():
    cells = six_cells()
    cells["sg13g2_xor2_1"]["arcs"][0]["sense"] = "non_unate"
    stage = load("p5", cells).stages[-1]
    with pytest.raises(PathError, match="non_unate"):
        stage.output_edge("rise")


# REJECTED NETLISTS

def test_missing_netlist(tmp_path):
    with pytest.raises(PathError, match="missing"):
        read_verilog(tmp_path / "absent.v")


@pytest.mark.parametrize("old, new, message", [
    (".A(in), .Y(n1)", "in, n1", "not by name"),
    ("wire n1, n2, n3, n4;", "wire n1, n2, n3;", "undeclared"),
    ("sg13g2_nand3_1 u2 (", "sg13g2_nand3_1 u1 (", "share a name"),
    ("  sg13g2_inv_8 u1", "  assign n1 = !in;\n  sg13g2_inv_8 u1", "unparsed statement"),
    ("endmodule", "", "endmodule"),
    ("endmodule", "sg13g2_inv_8 u9 (.A(in), .Y(n1))", "after the last statement"),
], ids=["positional", "undeclared", "twin-instance", "assign", "no-endmodule", "tail"])
def test_bad_netlist(tmp_path, old, new, message):
    with pytest.raises(PathError, match=message):
        read_verilog(edited(tmp_path, old, new))


# REJECTED TRACES

TWO_DRIVERS = """module twin (in, out);
  input in;
  output out;

  sg13g2_inv_8 u1 (.A(in), .Y(out));
  sg13g2_inv_8 u2 (.A(in), .Y(out));
endmodule
"""

UNREACHED = """module apart (in, tie_hi, out);
  input in;
  input tie_hi;
  output out;
  wire n1;

  sg13g2_inv_8 u1 (.A(in), .Y(n1));
  sg13g2_inv_8 u2 (.A(tie_hi), .Y(out));
endmodule
"""


def test_side_input_without_case(tmp_path):
    with pytest.raises(PathError, match="no case analysis holds"):
        trace(read_verilog(PATHS / "p5.v"), {"tie_hi": 1}, six_cells())
    design = read_verilog(edited(tmp_path, ".B(tie_hi), .C(tie_hi)", ".B(n1), .C(tie_hi)"))
    with pytest.raises(PathError, match="no case analysis holds"):
        trace(design, {"tie_hi": 1, "tie_lo": 0}, six_cells())


def test_side_state_not_sensitised(tmp_path):
    design = read_verilog(edited(tmp_path, ".B_N(tie_hi)", ".B_N(tie_lo)"))
    with pytest.raises(PathError, match="not sensitised"):
        trace(design, {"tie_hi": 1, "tie_lo": 0}, six_cells())


def test_two_routes(tmp_path):
    with pytest.raises(PathError, match="2 routes"):
        trace(read_verilog(written(tmp_path, TWO_DRIVERS)), {}, six_cells())


def test_no_route(tmp_path):
    with pytest.raises(PathError, match="0 routes"):
        trace(read_verilog(written(tmp_path, UNREACHED)), {"tie_hi": 1}, six_cells())


@pytest.mark.parametrize("port", ["out", "n1"])
def test_case_on_non_input(port):
    with pytest.raises(PathError, match="no input port"):
        trace(read_verilog(PATHS / "p5.v"), {"tie_hi": 1, "tie_lo": 0, port: 0}, six_cells())


def test_cell_not_in_table():
    cells = six_cells()
    del cells["sg13g2_a21oi_2"]
    with pytest.raises(PathError, match="sg13g2_a21oi_2"):
        load("p5", cells)


@pytest.mark.parametrize("line", [
    "set_case_analysis 1 tie_hi",
    "set_case_analysis high [get_ports tie_hi]",
    "set_case_analysis 1 [get_pins u1/A]",
    "set_case_analysis 1 [get_ports tie_hi",
    "set_case_analysis 1 [get_ports {tie_hi]",
    "set_case_analysis 1 [get_ports tie_hi}]",
])
def test_bad_case_line(tmp_path, line):
    sdc = written(tmp_path, f"set_case_analysis 0 [get_ports tie_lo]\n{line}\n", "bad.sdc")
    with pytest.raises(PathError, match=r"bad\.sdc:2"):
        read_constants(sdc)


# WIRES

def branch_to(net, sink):
    """Resistors from the driver to sink, found by a walk of the wire tree."""
    links = {}
    for first, second, ohms in net.resistors:
        links.setdefault(first, []).append((second, ohms))
        links.setdefault(second, []).append((first, ohms))
    route = {net.driver: []}
    pending = [net.driver]
    while pending:
        node = pending.pop()
        for other, ohms in links[node]:
            if other not in route:
                route[other] = route[node] + [(node, other, ohms)]
                pending.append(other)
    return route[sink]


def test_single_sink_wire():
    assert METAL2_OHM_PER_UM * WIRE_UM == pytest.approx(WIRE_OHM, rel=1e-9)
    assert METAL2_FF_PER_UM * WIRE_UM == pytest.approx(WIRE_FF, rel=1e-9)

    net = wire(Net("n1", "u1:Y", ["u2:A"]))
    assert len(net.resistors) == SEGMENTS
    assert sum(ohms for _, _, ohms in net.resistors) == pytest.approx(WIRE_OHM, rel=1e-9)
    assert net.total_ff == pytest.approx(WIRE_FF, rel=1e-9)
    assert branch_to(net, "u2:A") == net.resistors
    assert net.caps["u1:Y"] == pytest.approx(net.caps["u2:A"])
    assert net.caps["u1:Y"] == pytest.approx(WIRE_FF / SEGMENTS / 2, rel=1e-9)


def test_three_sink_net():
    nets = {net.name: net for net in nets_of(load("p8"), six_cells())}
    net = nets["n4"]
    assert net.driver == "u4:Y"
    assert sorted(net.sinks) == ["s1:A", "s2:A", "u5:A2"]
    assert len(net.resistors) == 3 * SEGMENTS
    assert net.total_ff == pytest.approx(3 * WIRE_FF, rel=1e-9)
    shared = None
    for sink in net.sinks:
        branch = branch_to(net, sink)
        assert len(branch) == SEGMENTS, sink
        assert sum(ohms for _, _, ohms in branch) == pytest.approx(WIRE_OHM, rel=1e-9), sink
        nodes = {node for first, second, _ in branch for node in (first, second)} - {net.driver}
        assert shared is None or not nodes & shared, sink
        shared = nodes | (shared or set())


def read_spef(text):
    nets, current, section = {}, None, None
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "*D_NET":
            assert words[1] not in nets, f"{words[1]} twice"
            current = nets[words[1]] = {"total": float(words[2]), "conn": [], "caps": [], "res": []}
        elif words[0] in ("*CONN", "*CAP", "*RES"):
            section = words[0]
        elif words[0] == "*END":
            current, section = None, None
        elif current is not None and section == "*CONN":
            current["conn"].append(words[1])
        elif current is not None and section == "*CAP":
            current["caps"].append((words[1], float(words[2])))
        elif current is not None and section == "*RES":
            current["res"].append((words[1], words[2], float(words[3])))
    return nets


def test_p5_spef():
    path = load("p5")
    cells = six_cells()
    nets = read_spef(spef_text(path, nets_of(path, cells), cells))
    assert sorted(nets) == ["in", "n1", "n2", "n3", "n4", "out"]
    for name, net in nets.items():
        nodes = net["conn"] + [node for node, _ in net["caps"]]
        assert not [node for node in nodes if node.startswith("tie_")], name
        assert len(net["conn"]) == 2, name
        assert sum(value for _, value in net["caps"]) == pytest.approx(WIRE_FF, rel=1e-5), name
        assert net["total"] == pytest.approx(WIRE_FF, rel=1e-5), name
        assert sum(ohms for _, _, ohms in net["res"]) == pytest.approx(WIRE_OHM, rel=1e-5), name
    assert nets["n1"]["conn"] == ["u1:Y", "u2:A"]
    assert nets["in"]["conn"] == ["in", "u1:A"]
    assert nets["out"]["conn"] == ["u5:X", "out"]


def spice_name(node):
    return node.replace(":", "_").lower()


@pytest.mark.parametrize("name", ["p5", "p8"])
def test_spice_matches_spef(name):
    path = load(name)
    cells = six_cells()
    nets = nets_of(path, cells)
    spef = read_spef(spef_text(path, nets, cells))
    lines = spice_lines(nets)

    resistors, caps = [], []
    for line in lines:
        words = line.split()
        assert len(words) == 4, line
        if words[0].startswith("R"):
            resistors.append((tuple(sorted(words[1:3])), float(words[3])))
        else:
            assert words[0].startswith("C") and words[2] == "0" and words[3].endswith("f"), line
            caps.append((words[1], float(words[3][:-1])))
    assert len({line.split()[0] for line in lines}) == len(lines)

    expected_resistors = [(tuple(sorted((spice_name(first), spice_name(second)))), ohms)
                          for net in spef.values() for first, second, ohms in net["res"]]
    expected_caps = [(spice_name(node), value) for net in spef.values() for node, value in net["caps"]]
    assert sorted(resistors) == sorted(expected_resistors)
    assert sorted(caps) == sorted(expected_caps)
    assert math.fsum(ohms for _, ohms in resistors) == pytest.approx(
        WIRE_OHM * sum(len(net.sinks) for net in nets), rel=1e-5)


# OPENSTA POINTS

PIN_LINE = ("POINT launch=rise pin=u1/Y arrival=0.0412 rise_arrival=0.0398 fall_arrival=0.0412 "
            "rise_slew=0.0211 fall_slew=0.0187")
PORT_LINE = "POINT launch=rise port=in arrival=0"


def test_points():
    points = parse_points(f"Startpoint: in\n{PORT_LINE}\n  some report text\n{PIN_LINE}\nTIMED p5\n")
    assert len(points) == 2
    port, pin = points
    assert (port.launch, port.name, port.port, port.arrival) == ("rise", "in", True, 0.0)
    assert (pin.launch, pin.name, pin.port, pin.arrival) == ("rise", "u1/Y", False, 0.0412)
    assert (pin.rise_arrival, pin.fall_arrival, pin.rise_slew, pin.fall_slew) == (0.0398, 0.0412, 0.0211, 0.0187)


@pytest.mark.parametrize("line", [
    "POINT launch=rise pin=u1/Y",
    "POINT launch=high pin=u1/Y arrival=0.0412",
    "POINT launch=rise net=n1 arrival=0.0412",
    "POINT rise u1/Y 0.0412",
    PORT_LINE + " rise_slew=0.0211",
    "POINT launch=rise port=in arrival=n/a",
    PIN_LINE.replace("rise_slew=0.0211", "rise_slew=-"),
    PIN_LINE + " stray",
], ids=["no-arrival", "launch", "kind", "bare", "port-with-slew", "arrival-text", "slew-text", "stray-word"])
def test_garbled_point(line):
    with pytest.raises(PathError):
        parse_points(line + "\n")


def test_indented_point_line_is_read():
    point, = parse_points("  " + PORT_LINE + "\n")
    assert point.port and point.name == "in"


@pytest.mark.parametrize("field", ["rise_arrival", "fall_arrival", "rise_slew", "fall_slew"])
def test_pin_line_missing_field(field):
    line = re.sub(rf" {field}=\S+", "", PIN_LINE)
    assert field not in line
    with pytest.raises(PathError, match="without"):
        parse_points(line)


def test_slew_follows_arrival():
    falling = parse_points(PIN_LINE)[0]
    assert falling.arrival == falling.fall_arrival != falling.rise_arrival
    assert falling.slew("fall") == 0.0187
    with pytest.raises(PathError):
        falling.slew("rise")

    rising = parse_points(PIN_LINE.replace("arrival=0.0412", "arrival=0.0398", 1))[0]
    assert (rising.arrival, rising.rise_arrival, rising.fall_arrival) == (0.0398, 0.0398, 0.0412)
    assert rising.slew("rise") == 0.0211
    with pytest.raises(PathError):
        rising.slew("fall")

    neither = parse_points(PIN_LINE.replace("arrival=0.0412", "arrival=0.0500", 1))[0]
    assert (neither.arrival, neither.rise_arrival, neither.fall_arrival) == (0.05, 0.0398, 0.0412)
    for edge in ("rise", "fall"):
        with pytest.raises(PathError):
            neither.slew(edge)
