import json
import shutil
from pathlib import Path

import pytest

from clinc.verify import map as mapping
from clinc.verify.rows import RowError, read_rows, replace_rows

ROOT = Path(__file__).resolve().parents[1]
CELLS = Path(__file__).parent / "cases" / "paths" / "cells.lib"
MUX2 = Path(__file__).parent / "cases" / "paths" / "mux2.lib"
NAND3 = Path(__file__).parent / "cases" / "map" / "nand3.lib"
KNOWN = {"clinc_inv", "clinc_buf", "clinc_nor2"}
GOOD_NETLIST = "module parity4(a, y);\n  clinc_inv _1_ (.A(a[0]), .Y(y));\n  assign x = _1_;\nendmodule\n"
PARITY = mapping.MapDesign("parity4", mapping.REPOSITORY / "tcl" / "parity4.v", "clinc_nor2")
SELECT = mapping.MapDesign("select4", mapping.REPOSITORY / "tcl" / "select4.v", "clinc_mux2")


def stat(folder, counts):
    path = folder / "stat.json"
    path.write_text(json.dumps({"design": {"num_cells": sum(counts.values()), "num_cells_by_type": counts}}))
    netlist = folder / "mapped.v"
    netlist.write_text(GOOD_NETLIST)
    return path, netlist


def test_library_maps_and_links(tmp_path):
    row = mapping.map_library(CELLS, tmp_path, PARITY, "test", "tt")
    assert row.passed, row.note
    assert row.direct > 0 and row.model == row.direct and row.error == 0
    # a passing row lists the mapped cells by type
    by_type = dict(entry.split() for entry in row.note.split(", "))
    assert set(by_type) <= {"clinc_inv", "clinc_buf", "clinc_nand3", "clinc_nor2"}
    assert sum(int(count) for count in by_type.values()) == row.direct


def test_library_without_two_input_cell_fails(tmp_path):
    row = mapping.map_library(NAND3, tmp_path, mapping.MapDesign("parity4", PARITY.source, "clinc_nand3"))
    assert not row.passed
    assert row.note.startswith("Yosys failed")


def test_mux_design_maps_onto_the_mux(tmp_path):
    row = mapping.map_library(MUX2, tmp_path, SELECT, "test", "tt")
    assert row.passed, row.note
    assert row.cell == "select4" and "clinc_mux2 4" in row.note


def test_mapping_without_the_required_cell_fails(tmp_path):
    # parity on these cells takes nand gates and no mux
    row = mapping.map_library(MUX2, tmp_path, mapping.MapDesign("parity4", PARITY.source, "clinc_mux2"))
    assert not row.passed
    assert row.note == f"{tmp_path / 'mapped.v'}: no instance of clinc_mux2"


def test_library_without_the_required_cell_fails(tmp_path):
    row = mapping.map_library(CELLS, tmp_path, SELECT)
    assert not row.passed and row.note == f"{CELLS}: no cell clinc_mux2"
    assert not (tmp_path / "yosys.log").exists()


def test_kit_designs():
    assert mapping.design("sky130").cell == "sky130_fd_sc_hd__mux2_1"
    assert mapping.design("ihp").cell == "sg13g2_xor2_1"
    for chosen in mapping.DESIGNS.values():
        assert f"module {chosen.top} " in chosen.source.read_text()
    with pytest.raises(mapping.MapError, match="nokit"):
        mapping.design("nokit")


def test_good_run_passes(tmp_path):
    path, netlist = stat(tmp_path, {"clinc_inv": 4, "clinc_nor2": 15})
    counts, reason = mapping.judge_yosys(0, "", path, netlist, KNOWN, "clinc_inv")
    assert reason == "" and counts == {"clinc_inv": 4, "clinc_nor2": 15}


@pytest.mark.parametrize("line", ["  clinc_nor2 _1_ (.A(a[0]), .B(a[1]), .Y(y));",
                                  "  clinc_inv_1 _1_ (.A(a[0]), .Y(y));",
                                  "  // clinc_inv _1_ (.A(a[0]), .Y(y));"])
def test_netlist_without_required_cell_fails(tmp_path, line):
    path, netlist = stat(tmp_path, {"clinc_inv": 1})
    netlist.write_text(GOOD_NETLIST.replace("  clinc_inv _1_ (.A(a[0]), .Y(y));", line))
    counts, reason = mapping.judge_yosys(0, "", path, netlist, KNOWN, "clinc_inv")
    assert reason == f"{netlist}: no instance of clinc_inv"


@pytest.mark.parametrize("code, log, message", [
    (1, "", "Yosys failed; exit 1"),
    (0, "ERROR: ABC failed with status 6\n", "ERROR: ABC failed"),
])
def test_yosys_error_fails(tmp_path, code, log, message):
    path, netlist = stat(tmp_path, {"clinc_inv": 1})
    assert message in mapping.judge_yosys(code, log, path, netlist, KNOWN, "clinc_inv")[1]


@pytest.mark.parametrize("counts, message", [
    ({}, "zero cells"),
    ({"$_AND_": 2, "clinc_inv": 1}, r"unmapped cells left: $_AND_"),
    ({"clinc_xor2": 1}, "unmapped cells left: clinc_xor2"),
])
def test_zero_or_generic_cells_fail(tmp_path, counts, message):
    path, netlist = stat(tmp_path, counts)
    assert message in mapping.judge_yosys(0, "", path, netlist, KNOWN, "clinc_inv")[1]


def test_logic_left_as_expression_fails(tmp_path):
    path, netlist = stat(tmp_path, {"clinc_inv": 1})
    netlist.write_text(GOOD_NETLIST.replace("assign x = _1_;", "assign x = a[1] & a[2];"))
    assert "logic left as an expression" in mapping.judge_yosys(0, "", path, netlist, KNOWN, "clinc_inv")[1]


def test_missing_or_garbled_statistics_fail(tmp_path):
    path, netlist = stat(tmp_path, {"clinc_inv": 1})
    path.write_text("{\"design\": ")
    assert "no cell statistics" in mapping.judge_yosys(0, "", path, netlist, KNOWN, "clinc_inv")[1]
    assert "no cell statistics" in mapping.judge_yosys(0, "", tmp_path / "absent.json", netlist, KNOWN, "clinc_inv")[1]
    path, _ = stat(tmp_path, {"clinc_inv": 1})
    assert "cannot read" in mapping.judge_yosys(0, "", path, tmp_path / "absent.v", KNOWN, "clinc_inv")[1]


@pytest.mark.parametrize("code, log, message", [
    (0, "Warning: mapped.v line 3, module clinc_xor2 not found.\ninstances 3\n", "OpenSTA reports"),
    (0, "Error: mapped.v, 4 syntax error\n", "OpenSTA reports"),
    (1, "instances 3\n", "exited with 1"),
    (0, "", "no instance count"),
])
def test_opensta_problems_fail(code, log, message):
    count, reason = mapping.judge_sta(code, log)
    assert message in reason and count == 0


def test_opensta_count():
    assert mapping.judge_sta(0, "instances 19\n") == (19, "")


def test_library_without_cells_fails(tmp_path):
    empty = tmp_path / "empty.lib"
    empty.write_text("library (empty) {\n}\n")
    with pytest.raises(mapping.MapError, match=rf"{empty}: no cell group"):
        mapping.library_cells(empty)
    with pytest.raises(mapping.MapError, match="cannot read"):
        mapping.library_cells(tmp_path / "absent.lib")


def test_verify_without_written_liberty_fails(tmp_path):
    (tmp_path / "signoff").mkdir()
    shutil.copy(ROOT / "signoff" / "sky130.limits.toml", tmp_path / "signoff")
    with pytest.raises(mapping.MapError, match=r"clinc_sky130_fd_sc_hd__tt_025C_1v80.lib: no written Liberty"):
        mapping.verify_map("sky130", "tt", tmp_path)


@pytest.mark.parametrize("yosys, sta, passed", [(19, 19, True), (19, 18, False), (18, 19, False)])
def test_instance_counts_must_agree(yosys, sta, passed):
    row = mapping.map_row("ihp", "tt", "parity4", yosys, sta, "", {"sg13g2_nor2_1": yosys})
    assert row.passed is passed and row.error == sta - yosys and row.bound == 0
    assert row.note == ("sg13g2_nor2_1 19" if passed else f"OpenSTA links {sta} instances, Yosys wrote {yosys}")


@pytest.mark.parametrize("yosys, sta", [(None, 19), (19, None), (None, None)])
def test_missing_count_fails(yosys, sta):
    row = mapping.map_row("ihp", "tt", "parity4", yosys, sta, "")
    assert not row.passed and row.error is None
    assert row.note == "no instance count from Yosys or OpenSTA"


def test_csv_keeps_other_kits(tmp_path):
    target = tmp_path / "map.csv"
    replace_rows(target, [mapping.map_row("sky130", "tt", "select4", None, None, "Yosys failed")])
    replace_rows(target, [mapping.map_row("ihp", "tt", "parity4", 19, 19, "", {"sg13g2_nor2_1": 15, "sg13g2_inv_1": 4})])
    replace_rows(target, [mapping.map_row("ihp", "tt", "parity4", 19, 19, "", {"sg13g2_nor2_1": 16, "sg13g2_inv_1": 3})])
    found = [(row.kit, row.corner, row.cell, row.model, row.direct, row.passed, row.note) for row in read_rows(target)]
    assert found == [("sky130", "tt", "select4", None, None, False, "Yosys failed"),
                     ("ihp", "tt", "parity4", 19.0, 19.0, True, "sg13g2_inv_1 3, sg13g2_nor2_1 16")]
    target.write_text(target.read_text().splitlines()[0] + "\nihp,tt\n")
    with pytest.raises(RowError, match=rf"{target}:2: 2 fields, 16 expected"):
        replace_rows(target, [mapping.map_row("ihp", "tt", "parity4", None, None, "Yosys failed")])
