import itertools
from pathlib import Path

import pytest

from clinc.cells import FUNCTIONS, Cell, CellError, Expression, common, describe, label, lef_area, subckt_ports, when
from clinc.corners import KITS

CASES = Path(__file__).parent / "cases" / "core"
SKY130_SUPPLIES = {"VGND": "0", "VNB": "0", "VPB": "vdd", "VPWR": "vdd"}


def truth(text, pins):
    function = Expression(text)
    return [function(dict(zip(pins, values))) for values in itertools.product((0, 1), repeat=len(pins))]


def same(text, reference, pins="ABC"):
    expected = [bool(reference(*values)) for values in itertools.product((0, 1), repeat=len(pins))]
    return truth(text, pins) == expected


# functions

@pytest.mark.parametrize("text, reference", [
    ("!A&B", lambda a, b, c: (not a) and b),
    ("!A|B", lambda a, b, c: (not a) or b),
    ("A'&B", lambda a, b, c: (not a) and b),
    ("A&B'", lambda a, b, c: a and not b),
    ("!(A&B)'", lambda a, b, c: a and b),
    ("!!A", lambda a, b, c: a),
    ("A''", lambda a, b, c: a),
    ("A|B&C", lambda a, b, c: a or (b and c)),
    ("A&B|C", lambda a, b, c: (a and b) or c),
    ("A+B*C", lambda a, b, c: a or (b and c)),
    ("A*B+C", lambda a, b, c: (a and b) or c),
    ("A|B^C", lambda a, b, c: a or (b != c)),
    ("A^B|C", lambda a, b, c: (a != b) or c),
    ("!A^B", lambda a, b, c: (not a) != b),
    ("A^B^C", lambda a, b, c: (a != b) != c),
], ids=lambda value: value if isinstance(value, str) else "")
def test_precedence(text, reference):
    assert same(text, reference)


@pytest.mark.parametrize("text, reference", [
    ("A^B&C", lambda a, b, c: (a != b) and c),
    ("A&B^C", lambda a, b, c: a and (b != c)),
    ("A*B^C", lambda a, b, c: a and (b != c)),
], ids=["xor then and", "and then xor", "star then xor"])
def test_xor_binds_tighter_than_and(text, reference):
    # the Liberty Reference Manual inverts first, then takes XOR, then AND, then OR, as OpenSTA reads it
    assert same(text, reference)


@pytest.mark.parametrize("text, reference", [
    ("(A|B)&C", lambda a, b, c: (a or b) and c),
    ("A&(B|C)", lambda a, b, c: a and (b or c)),
    ("!(A|B)&C", lambda a, b, c: (not (a or b)) and c),
    ("(A^B)&C", lambda a, b, c: (a != b) and c),
    ("((A))", lambda a, b, c: a),
    (" ( A + B ) * C ", lambda a, b, c: (a or b) and c),
])
def test_parentheses(text, reference):
    assert same(text, reference)


def test_space_is_and():
    assert same("A B", lambda a, b, c: a and b)
    assert same("A B|C", lambda a, b, c: (a and b) or c)


@pytest.mark.parametrize("text", ["(A&B", "((A|B)", "A&B)", "A)|(B", "", "()", "A&", "&A", "A&&B", "A|", "A#B",
                                  "!", "A!", "1A"])
def test_garbled_function_raises(text):
    with pytest.raises(CellError, match="function|parentheses"):
        Expression(text)


def test_unbalanced_parenthesis_is_named():
    with pytest.raises(CellError, match="unbalanced parentheses in '!\\(A&B'"):
        Expression("!(A&B")


def test_pins_and_missing_values():
    assert Expression("!(A1&B_2)|C'").pins() == {"A1", "B_2", "C"}
    assert Expression("D[0]^D[1]").pins() == {"D[0]", "D[1]"}
    with pytest.raises(CellError, match="no value for B"):
        Expression("A&B")({"A": 1})


def test_when():
    assert when({"A": 1, "B": 0, "C": 1}) == "A&!B&C"
    assert when({"B": 0}) == "!B"
    assert when({}) == ""


# arcs

def cell(name, inputs, function, output="Y", supplies=SKY130_SUPPLIES):
    return Cell(name=name, ports=[*inputs, *supplies, output], inputs=list(inputs), outputs={output: function},
                supplies=dict(supplies), area=1.0)


def test_nand3_arcs_are_negative_with_one_side_state():
    nand3 = cell("sky130_fd_sc_hd__nand3_4", "ABC", "!(A&B&C)")
    assert nand3.arcs("Y") == [
        ("A", "negative_unate", [{"B": 1, "C": 1}]),
        ("B", "negative_unate", [{"A": 1, "C": 1}]),
        ("C", "negative_unate", [{"A": 1, "B": 1}]),
    ]


def test_nor2_arcs_hold_the_other_input_low():
    nor2 = cell("sg13g2_nor2_1", "AB", "!(A|B)", supplies={"VDD": "vdd", "VSS": "0"})
    assert nor2.arcs("Y") == [("A", "negative_unate", [{"B": 0}]), ("B", "negative_unate", [{"A": 0}])]


def test_buf_arc_is_positive():
    buf = cell("sky130_fd_sc_hd__buf_1", "A", "A", output="X")
    assert buf.arcs("X") == [("A", "positive_unate", [{}])]


def test_xor2_arcs_are_non_unate_with_two_side_states():
    xor2 = cell("sg13g2_xor2_1", "AB", "A^B", output="X", supplies={"VDD": "vdd", "VSS": "0"})
    assert xor2.arcs("X") == [("A", "non_unate", [{"B": 0}, {"B": 1}]), ("B", "non_unate", [{"A": 0}, {"A": 1}])]


def mux2():
    return cell("sky130_fd_sc_hd__mux2_1", ["A0", "A1", "S"], FUNCTIONS["sky130_fd_sc_hd__mux2_1"]["X"], output="X")


def test_mux2_side_states_come_from_its_function():
    assert mux2().arcs("X") == [
        ("A0", "positive_unate", [{"A1": 0, "S": 0}, {"A1": 1, "S": 0}]),
        ("A1", "positive_unate", [{"A0": 0, "S": 1}, {"A0": 1, "S": 1}]),
        ("S", "non_unate", [{"A0": 0, "A1": 1}, {"A0": 1, "A1": 0}]),
    ]


def test_sense_in_each_side_state():
    assert mux2().sense("X", "S", {"A0": 0, "A1": 1}) == "positive_unate"
    assert mux2().sense("X", "S", {"A0": 1, "A1": 0}) == "negative_unate"
    xor2 = cell("sg13g2_xor2_1", "AB", FUNCTIONS["sg13g2_xor2_1"]["X"], output="X")
    assert [xor2.sense("X", "A", side) for side in ({"B": 0}, {"B": 1})] == ["positive_unate", "negative_unate"]


def test_slower_group_keeps_the_inputs_that_every_state_shares():
    assert when(common([{"A1": 0, "S": 0}, {"A1": 1, "S": 0}])) == "!S"
    assert when(common([{"A0": 0, "A1": 1}, {"A0": 1, "A1": 0}])) == ""
    assert common([{"B": 1}]) == {"B": 1}
    assert label({"A1": 0, "S": 1}) == "A1=0,S=1" and label({}) == ""


@pytest.mark.parametrize("function", ["(A0&!S) | (A1&S", "(A0&!S) | | (A1&S)", "A0 & !"])
def test_garbled_function_of_a_mux_fails_its_side_states(function):
    with pytest.raises(CellError):
        cell("sky130_fd_sc_hd__mux2_1", ["A0", "A1", "S"], function, output="X").arcs("X")


def test_input_that_the_output_ignores_has_no_arc():
    assert cell("ignores", "AB", "!A").arcs("Y") == [("A", "negative_unate", [{"B": 0}, {"B": 1}])]


def test_states_count_in_binary():
    assert list(cell("nand2", "AB", "!(A&B)").states()) == [
        {"A": 0, "B": 0}, {"A": 0, "B": 1}, {"A": 1, "B": 0}, {"A": 1, "B": 1}]


# netlists and LEF

def test_subckt_ports():
    netlist = CASES / "cells.spice"
    assert subckt_ports(netlist, "sky130_fd_sc_hd__nand3_4") == ["A", "B", "C", "VGND", "VNB", "VPB", "VPWR", "Y"]
    assert subckt_ports(netlist, "sg13g2_nor2_1") == ["Y", "A", "B", "VDD", "VSS"]


@pytest.mark.parametrize("name", ["sky130_fd_sc_hd__nand3", "sky130_fd_sc_hd__nand2_1"])
def test_subckt_missing_raises(name):
    with pytest.raises(CellError, match=f"cells.spice: no .subckt {name}$"):
        subckt_ports(CASES / "cells.spice", name)


def test_subckt_of_missing_file_raises(tmp_path):
    with pytest.raises(FileNotFoundError, match="none.spice"):
        subckt_ports(tmp_path / "none.spice", "sky130_fd_sc_hd__inv_1")


def test_lef_area():
    assert lef_area(CASES / "cells.lef", "sky130_fd_sc_hd__inv_1") == pytest.approx(3.7536)
    assert lef_area(CASES / "cells.lef", "sky130_fd_sc_hd__inv_12") == pytest.approx(15.0144)


def test_lef_macro_without_size_raises():
    with pytest.raises(CellError, match="cells.lef: MACRO sg13g2_nor2_1 has no SIZE"):
        lef_area(CASES / "cells.lef", "sg13g2_nor2_1")


def test_lef_missing_macro_raises():
    with pytest.raises(CellError, match="cells.lef: no MACRO sky130_fd_sc_hd__inv_2"):
        lef_area(CASES / "cells.lef", "sky130_fd_sc_hd__inv_2")


def test_describe_with_the_kit_lef():
    nand3 = describe(KITS["sky130"], "sky130_fd_sc_hd__nand3_4", CASES / "cells.spice")
    assert nand3.inputs == ["A", "B", "C"] and nand3.outputs == {"Y": "!(A&B&C)"}
    assert nand3.supplies == SKY130_SUPPLIES
    assert nand3.area == pytest.approx(6.44 * 2.72)
    nor2 = describe(KITS["ihp"], "sg13g2_nor2_1", CASES / "cells.spice")
    assert nor2.inputs == ["A", "B"] and nor2.supplies == {"VDD": "vdd", "VSS": "0"}
    assert nor2.area == pytest.approx(1.92 * 3.78)


def test_describe_of_unknown_cell_raises():
    with pytest.raises(CellError, match="unknown cell 'sky130_fd_sc_hd__nokit_1' for sky130"):
        describe(KITS["sky130"], "sky130_fd_sc_hd__nokit_1", CASES / "cells.spice")


def test_describe_with_ports_that_do_not_fit_raises():
    with pytest.raises(CellError, match="cells.spice: ports .* do not fit the function of sky130_fd_sc_hd__inv_1"):
        describe(KITS["sky130"], "sky130_fd_sc_hd__inv_1", CASES / "cells.spice")
