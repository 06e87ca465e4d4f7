import re
import shutil
from dataclasses import replace
from pathlib import Path

import pytest

from clinc import rcx
from clinc.verify import paths
from clinc.verify.rows import RowError, read_rows, replace_rows

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "paths"
LIBRARY = CASES / "cells.lib"
MUX2 = CASES / "mux2.lib"
GROUPS = CASES / "groups.lib"

# the design of report.txt, built from the synthetic cells of cells.lib
TEST = paths.Design(
    kit="test",
    stages=(
        paths.Stage("u1", "clinc_inv", "A", "Y", True),
        paths.Stage("u2", "clinc_nand3", "A", "Y", True, {"B": 1, "C": 1}),
        paths.Stage("u3", "clinc_buf", "A", "X", False),
        paths.Stage("u4", "clinc_nor2", "A", "Y", True, {"B": 0}),
    ),
    lengths_um=(5.0, 40.0, 200.0, 25.0, 30.0), layer="met1", sections=3, slew_ns=0.05, load_pf=0.005)
ROUND = rcx.Layer("met1", 0.14, 0.14, 1.25, 0.2e-15)


# comparator

@pytest.mark.parametrize("sta, passed", [(110.02, False), (89.98, False), (109.98, True), (90.02, True),
                                         (110.0, True), (90.0, True)])
def test_limit_in_both_signs(sta, passed):
    row = paths.compare("sky130", "tt", "rise", sta, 100.0)
    assert row.passed is passed
    assert row.error == pytest.approx(sta - 100.0)


@pytest.mark.parametrize("value", [None, float("nan"), float("inf"), 0.0, -5.0, "12"])
def test_missing_or_garbled_delay_fails(value):
    with pytest.raises(paths.PathError):
        paths.compare("ihp", "tt", "fall", value, 100.0)
    with pytest.raises(paths.PathError):
        paths.compare("ihp", "tt", "fall", 100.0, value)


def test_worst_in_both_orders():
    rise = paths.compare("ihp", "tt", "rise", 105.0, 100.0)
    fall = paths.compare("ihp", "tt", "fall", 92.0, 100.0)
    assert paths.worst([rise, fall]) is fall
    assert paths.worst([fall, rise]) is fall
    slower = paths.compare("ihp", "tt", "rise", 111.0, 100.0)
    assert paths.worst([slower, fall]) is slower
    assert paths.worst([fall, slower]) is slower
    with pytest.raises(paths.PathError):
        paths.worst([])


# report reading

def test_report_gives_both_launches():
    delays = paths.sta_delays((CASES / "report.txt").read_text(), TEST)
    assert delays == {"rise": pytest.approx(147.528), "fall": pytest.approx(151.869)}


def edited(old, new, count=1):
    text = (CASES / "report.txt").read_text()
    assert old in text
    return text.replace(old, new, count)


@pytest.mark.parametrize("text, message", [
    ("", "no fall or rise launch"),
    ("Error: cannot open path.v\n", "no fall or rise launch"),
    (edited("launch fall", "launch other"), "no fall launch"),
    (edited("0.151869   data arrival time", "0.151869   arrival"), "fall launch report has no data arrival time"),
    (edited("0.147528   data arrival time", "0.1x7528   data arrival time"),
     "rise launch report has no data arrival time"),
    (edited("Endpoint: out", "Endpoint: u4/Y"), "not a path from in to out"),
    (edited("v out (out)", "^ out (out)"), "rise launch arrives at out with the wrong sense"),
    (edited("0.147528   data arrival time", "0.000000   data arrival time"), "delay of 0.0 ps"),
])
def test_garbled_report_fails(text, message):
    with pytest.raises(paths.PathError, match=message):
        paths.sta_delays(text, TEST, "report.txt")


# netlist, SPEF and OpenSTA

def test_verilog_ties_side_inputs():
    text = paths.verilog(paths.DESIGNS["sky130"]["path"])
    assert "sky130_fd_sc_hd__nand2_1 u2 (.A(n1), .B(1'b1), .Y(n2));" in text
    text = paths.verilog(paths.DESIGNS["sky130"]["select"])
    assert "module select (in, out);" in text
    assert "sky130_fd_sc_hd__mux2_1 u2 (.S(n1), .A0(1'b0), .A1(1'b1), .X(n2));" in text
    text = paths.verilog(paths.DESIGNS["ihp"]["path"])
    assert "sg13g2_nor2_1 u2 (.A(n1), .B(1'b0), .Y(n2));" in text
    text = paths.verilog(paths.DESIGNS["ihp"]["parity"])
    assert "sg13g2_xor2_1 u2 (.A(n1), .B(1'b1), .X(n2));" in text
    assert paths.DESIGNS["sky130"]["select"].inverting() and not paths.DESIGNS["ihp"]["parity"].inverting()


def test_path_designs_keep_their_stages():
    def listed(design):
        return [(stage.instance, stage.cell, stage.input, stage.output, stage.inverting, stage.ties)
                for stage in design.stages]

    sky130, ihp = paths.DESIGNS["sky130"]["path"], paths.DESIGNS["ihp"]["path"]
    assert listed(sky130) == [("u1", "sky130_fd_sc_hd__inv_1", "A", "Y", True, {}),
                              ("u2", "sky130_fd_sc_hd__nand2_1", "A", "Y", True, {"B": 1}),
                              ("u3", "sky130_fd_sc_hd__buf_1", "A", "X", False, {}),
                              ("u4", "sky130_fd_sc_hd__inv_1", "A", "Y", True, {}),
                              ("u5", "sky130_fd_sc_hd__buf_1", "A", "X", False, {})]
    assert sky130.lengths_um == (5.0, 40.0, 200.0, 25.0, 60.0, 30.0)
    assert listed(ihp) == [("u1", "sg13g2_inv_1", "A", "Y", True, {}),
                           ("u2", "sg13g2_nor2_1", "A", "Y", True, {"B": 0}),
                           ("u3", "sg13g2_buf_1", "A", "X", False, {}),
                           ("u4", "sg13g2_inv_1", "A", "Y", True, {})]
    assert ihp.lengths_um == (5.0, 20.0, 40.0, 60.0, 20.0)
    assert sky130.sdf_judged and ihp.sdf_judged and sky130.inverting() and ihp.inverting()
    assert {kit: list(chosen) for kit, chosen in paths.DESIGNS.items()} == {"sky130": ["path", "select"],
                                                                           "ihp": ["path", "parity"]}
    assert not paths.DESIGNS["sky130"]["select"].sdf_judged and not paths.DESIGNS["ihp"]["parity"].sdf_judged
    assert all(name == design.top for chosen in paths.DESIGNS.values() for name, design in chosen.items())


def written(folder, design=TEST, layer=ROUND):
    nets = paths.parasitics(design, layer)
    (folder / "path.v").write_text(paths.verilog(design))
    (folder / "path.spef").write_text(paths.spef(design, nets, "test"))
    return {"liberty": LIBRARY, "verilog": folder / "path.v", "top": design.top, "input": design.input,
            "output": design.output, "slew": design.slew_ns, "load": design.load_pf}


def wire_delay(report, edge, pin):
    """Delay column of an input pin line in one launch of a report, in ps."""
    body = report.split(f"launch {edge}")[1]
    line = re.search(rf"^\s+([0-9.]+)\s+([0-9.]+)\s+([0-9.]+)\s+[v^] {re.escape(pin)} ", body, re.M)
    return float(line.group(2)) * 1e3


def test_spef_reads_back_in_opensta_and_sdf_agrees(tmp_path):
    common = written(tmp_path)
    parasitic = paths.run_sta(tmp_path, "spef", common | {"spef": tmp_path / "path.spef",
                                                          "sdf_out": tmp_path / "path.sdf", "sdf_in": ""})
    annotated = paths.run_sta(tmp_path, "sdf", common | {"spef": "", "sdf_out": "", "sdf_in": tmp_path / "path.sdf"})
    timed, back = paths.sta_delays(parasitic, TEST), paths.sta_delays(annotated, TEST)
    for edge in ("rise", "fall"):
        assert back[edge] == pytest.approx(timed[edge], abs=paths.SDF_AGREEMENT_PS)

    # net n2 is 200 um at 1.25 ohm/um and 0.2 fF/um into a 1.5 fF pin: 250 ohm x (40 fF / 2 + 1.5 fF)
    hand = 250 * (20e-15 + 1.5e-15)
    net = paths.read_spef(tmp_path / "path.spef")["n2"]
    assert net.total() == pytest.approx(40.0)
    assert paths.elmore(net, "u3:A", {"u3:A": 1.5}) == pytest.approx(hand, rel=1e-9)
    # OpenSTA's wire delay depends a little on the driving waveform, so it only lies close to Elmore
    for edge in ("rise", "fall"):
        assert wire_delay(parasitic, edge, "u3/A") == pytest.approx(hand * 1e12, rel=0.02)


def test_opensta_warning_fails(tmp_path):
    common = written(tmp_path)
    spef = tmp_path / "path.spef"
    spef.write_text(spef.read_text().replace("*I u3:A I", "*I u9:A I"))
    with pytest.raises(paths.PathError, match=r"spef.log: OpenSTA reports .*(Warning|Error)"):
        paths.run_sta(tmp_path, "spef", common | {"spef": spef, "sdf_out": "", "sdf_in": ""})


def select(ties):
    return paths.Design(kit="test", stages=(paths.Stage("u1", "clinc_mux2", "S", "X", ties["A0"] == 1, ties),),
                        lengths_um=(5.0, 5.0), layer="met1", sections=1, slew_ns=0.05, load_pf=0.005)


# the S groups of clinc_mux2 are flat tables of 30 and 34 ps for "!A0&A1", 25 and 28 ps for "A0&!A1"
# and 30 and 34 ps without when (rise, fall)
@pytest.mark.parametrize("ties, expected", [({"A0": 0, "A1": 1}, {"rise": 30.0, "fall": 34.0}),
                                            ({"A0": 1, "A1": 0}, {"rise": 28.0, "fall": 25.0})])
def test_opensta_takes_the_when_group_of_the_tied_state(tmp_path, ties, expected):
    design = select(ties)
    (tmp_path / "path.v").write_text(paths.verilog(design))
    common = {"liberty": MUX2, "verilog": tmp_path / "path.v", "top": design.top, "input": design.input,
              "output": design.output, "slew": design.slew_ns, "load": design.load_pf}
    report = paths.run_sta(tmp_path, "liberty", common | {"spef": "", "sdf_out": tmp_path / "path.sdf", "sdf_in": ""})
    assert paths.sta_delays(report, design) == pytest.approx(expected, abs=1e-3)

    # without sdf_cond every S group is an IOPATH without COND, and the last one, without when, is read back
    assert (tmp_path / "path.sdf").read_text().count("(IOPATH S X ") == 3
    annotated = paths.run_sta(tmp_path, "sdf", common | {"spef": "", "sdf_out": "", "sdf_in": tmp_path / "path.sdf"})
    slower = {"rise": 30.0, "fall": 34.0} if ties["A0"] == 0 else {"rise": 34.0, "fall": 30.0}
    assert paths.sta_delays(annotated, design) == pytest.approx(slower, abs=1e-3)


@pytest.mark.parametrize("ties", [{"A0": 0, "A1": 1}, {"A0": 1, "A1": 0}])
def test_sdf_run_equals_the_slower_groups(tmp_path, ties):
    design = select(ties)
    (tmp_path / "path.v").write_text(paths.verilog(design))
    common = {"liberty": MUX2, "verilog": tmp_path / "path.v", "top": design.top, "input": design.input,
              "output": design.output, "slew": design.slew_ns, "load": design.load_pf, "spef": ""}
    state = paths.run_sta(tmp_path, "state", common | {"sdf_out": tmp_path / "path.sdf", "sdf_in": ""})
    annotated = paths.run_sta(tmp_path, "sdf", common | {"sdf_out": "", "sdf_in": tmp_path / "path.sdf"})
    dropped = paths.slower_library(MUX2, tmp_path / "slower.lib")
    assert paths.conditional_stages(design, dropped) == ["u1"]
    assert paths.conditional_stages(TEST, dropped) == []
    slower = paths.run_sta(tmp_path, "slower", common | {"liberty": tmp_path / "slower.lib", "sdf_out": "",
                                                         "sdf_in": ""})

    back = paths.sta_delays(annotated, design)
    assert all(agreed for _, agreed in paths.sdf_agreement(back, paths.sta_delays(slower, design)).values())
    # the "!A0&A1" group equals the one without when, the "A0&!A1" group is 6 and 5 ps faster
    against_state = paths.sdf_agreement(back, paths.sta_delays(state, design))
    assert [agreed for _, agreed in against_state.values()] == ([True, True] if ties["A0"] == 0 else [False, False])


def timing_groups(path):
    library = paths.liberty_groups(Path(path).read_text())
    return [(cell.argument, pin.argument, group.attributes["related_pin"], group.attributes.get("when"))
            for cell in library.children("cell") for pin in cell.children("pin") for group in pin.children("timing")]


def test_slower_library_drops_only_when_groups_with_a_plain_sibling(tmp_path):
    dropped = paths.slower_library(GROUPS, tmp_path / "slower.lib")
    assert dropped == [("clinc_mux2", "X", "S", "!A0&A1"), ("clinc_mux2", "X", "S", "A0&!A1"),
                       ("clinc_mux2", "X", "A1", "S")]
    # both A0 groups carry when, the plain A group of clinc_pair is on another pin and the latch's plain
    # group is a hold check, so all of those stay
    kept = [group for group in timing_groups(GROUPS) if group not in dropped]
    assert timing_groups(tmp_path / "slower.lib") == kept
    assert ("clinc_mux2", "X", "A0", "!A1&!S") in kept and ("clinc_mux2", "X", "A0", "A1&!S") in kept
    assert ("clinc_pair", "X", "A", "B") in kept and ("clinc_latch", "D", "G", "EN") in kept

    dropped = paths.slower_library(MUX2, tmp_path / "mux2.lib")
    assert dropped == [("clinc_mux2", "X", "S", "!A0&A1"), ("clinc_mux2", "X", "S", "A0&!A1")]
    assert timing_groups(tmp_path / "mux2.lib") == [group for group in timing_groups(MUX2) if group not in dropped]
    assert ("clinc_mux2", "X", "A0", "!S") in timing_groups(tmp_path / "mux2.lib")


@pytest.mark.parametrize("old, new, message", [
    ("    }\n  }\n}\n", "    }\n  }\n", "is not closed"),
    ("  }\n}\n", "  }\n}\n}\n", "unexpected closing brace"),
    ("/* timing groups", "/ timing groups", "opens without a name"),
    ("attributes only, no tables", "attributes only\n", "unterminated string"),
    ("  delay_model : table_lookup;\n", "  /* delay_model : table_lookup;\n", "unterminated comment"),
    ('        related_pin : "A1";\n        timing_sense : positive_unate;\n      }',
     "        timing_sense : positive_unate;\n      }", "a timing group has no related_pin"),
    ("library (clinc_test_groups)", "cell (clinc_test_groups)", "no single library group"),
    ("  }\n}\n", "  }\n}\nlibrary", "text after the last statement"),
])
def test_garbled_library_fails(tmp_path, old, new, message):
    text = GROUPS.read_text()
    assert old in text
    garbled = tmp_path / "garbled.lib"
    garbled.write_text(text.replace(old, new, 1))
    with pytest.raises(paths.PathError, match=message):
        paths.slower_library(garbled, tmp_path / "slower.lib")
    assert not (tmp_path / "slower.lib").exists()


def test_missing_or_empty_library_fails(tmp_path):
    with pytest.raises(paths.PathError, match="cannot read"):
        paths.slower_library(tmp_path / "absent.lib", tmp_path / "slower.lib")
    (tmp_path / "empty.lib").write_text("")
    with pytest.raises(paths.PathError, match="no single library group"):
        paths.slower_library(tmp_path / "empty.lib", tmp_path / "slower.lib")


@pytest.mark.parametrize("offset, agreed", [(0.06, False), (-0.06, False), (0.04, True), (-0.04, True),
                                            (0.0, True)])
def test_sdf_agreement_limit_in_both_signs(offset, agreed):
    expected = {"rise": 1319.727, "fall": 780.595}
    found = paths.sdf_agreement({"rise": 1319.727 + offset, "fall": 780.595}, expected)
    assert found["rise"] == (pytest.approx(offset, abs=1e-9), agreed)
    assert found["fall"] == (0.0, True)
    found = paths.sdf_agreement({"rise": 1319.727, "fall": 780.595 + offset}, expected)
    assert found["fall"][1] is agreed and found["rise"][1]


@pytest.mark.parametrize("value", [None, float("nan"), float("inf"), 0.0, -5.0, "12", True])
def test_sdf_agreement_without_a_delay_fails(value):
    with pytest.raises(paths.PathError, match="rise launch has no pair"):
        paths.sdf_agreement({"rise": value, "fall": 100.0}, {"rise": 100.0, "fall": 100.0})
    with pytest.raises(paths.PathError, match="fall launch has no pair"):
        paths.sdf_agreement({"rise": 100.0, "fall": 100.0}, {"rise": 100.0})


# the figures of the sky130 select design at tt, with the SDF run off the SPEF run by tens of ps
SELECT_RUN = {"timed": {"rise": 577.3, "fall": 504.2}, "back": {"rise": 603.2, "fall": 558.0},
              "slower": {"rise": 577.3, "fall": 593.5}}


def test_conditional_rows_note_that_the_sdf_is_not_judged():
    design = paths.DESIGNS["sky130"]["select"]
    rows, failures, line = paths.design_rows(design, "tt", SELECT_RUN["timed"], {"rise": 577.3, "fall": 506.9},
                                             SELECT_RUN["back"], SELECT_RUN["slower"], ["u2"])
    assert failures == [] and all(row.passed for row in rows)
    assert [(row.cell, row.item) for row in rows] == [("select", "rise"), ("select", "fall")]
    for row in rows:
        assert "SDF agreement not judged because OpenSTA's SDF holds one delay per output edge of a non_unate " \
               "group (stage u2 sky130_fd_sc_hd__mux2_1 S)" in row.note
    assert "SDF run 603.200" in rows[0].note and "+25.900 from the slower groups 577.300" in rows[0].note
    assert "-35.500 from the slower groups 593.500, +53.800 from the SPEF run" in rows[1].note
    assert line.startswith("paths: sky130/tt select: SDF agreement not judged because OpenSTA's SDF holds")
    assert "less slower groups rise +25.900 fall -35.500 ps, less SPEF run rise +25.900 fall +53.800 ps" in line
    with pytest.raises(paths.PathError, match="no slower-group run"):
        paths.design_rows(design, "tt", SELECT_RUN["timed"], SELECT_RUN["timed"], SELECT_RUN["back"])
    with pytest.raises(paths.PathError, match="fall launch has no pair"):
        paths.design_rows(design, "tt", SELECT_RUN["timed"], SELECT_RUN["timed"], SELECT_RUN["back"],
                          {"rise": 577.3}, ["u2"])


@pytest.mark.parametrize("kit, name", [("sky130", "select"), ("ihp", "parity")])
@pytest.mark.parametrize("sta, passed", [(110.02, False), (89.98, False), (109.98, True), (90.02, True)])
def test_accuracy_gate_on_a_conditional_design(kit, name, sta, passed):
    design = paths.DESIGNS[kit][name]
    timed = {"rise": sta, "fall": 100.0}
    rows, failures, _ = paths.design_rows(design, "tt", timed, {"rise": 100.0, "fall": 100.0},
                                          {"rise": 100.0, "fall": 100.0}, timed, ["u2"])
    assert [row.passed for row in rows] == [passed, True]
    assert rows[0].error == pytest.approx(sta - 100.0) and rows[0].bound == paths.LIMIT_PCT
    assert failures == []
    rows, _, _ = paths.design_rows(design, "tt", {"rise": 100.0, "fall": sta}, {"rise": 100.0, "fall": 100.0},
                                   {"rise": 100.0, "fall": 100.0}, timed, ["u2"])
    assert [row.passed for row in rows] == [True, passed]


@pytest.mark.parametrize("offset, agreed", [(0.06, False), (-0.06, False), (0.04, True)])
def test_path_design_judges_its_sdf_run(offset, agreed):
    design = paths.DESIGNS["ihp"]["path"]
    timed = {"rise": 820.1, "fall": 607.0}
    rows, failures, line = paths.design_rows(design, "tt", timed, {"rise": 832.5, "fall": 634.9},
                                             {"rise": 820.1, "fall": 607.0 + offset})
    assert bool(failures) is not agreed and all(row.passed for row in rows)
    assert rows[1].note.endswith(f"against the SPEF run 607.000 ({offset:+.3f}, {'within' if agreed else 'over'} 0.05)")
    assert "not judged" not in rows[0].note + rows[1].note + line
    assert line == f"paths: ihp/tt path: SDF run less SPEF run rise +0.000 fall {offset:+.3f} ps, limit 0.05 ps"


def test_judged_stages_match_the_design(tmp_path):
    dropped = paths.slower_library(MUX2, tmp_path / "slower.lib")
    assert paths.judged_stages(replace(select({"A0": 0, "A1": 1}), sdf_judged=False), dropped) == ["u1"]
    with pytest.raises(paths.PathError, match="stage u1 has when groups .* can't be judged"):
        paths.judged_stages(select({"A0": 0, "A1": 1}), dropped)
    assert paths.judged_stages(TEST, dropped) == []
    with pytest.raises(paths.PathError, match="must be judged"):
        paths.judged_stages(replace(TEST, sdf_judged=False), dropped)


def test_spef_pi_sections_hold_the_whole_wire():
    net = paths.wire("n1", "u1:Y", "u2:A", ROUND, 40.0, 4)
    assert len(net.resistors) == 4
    assert sum(value for _, _, value in net.resistors) == pytest.approx(50.0)
    assert net.total() == pytest.approx(8.0)
    assert net.capacitors["u1:Y"] == pytest.approx(1.0) and net.capacitors["n1:2"] == pytest.approx(2.0)
    with pytest.raises(paths.PathError):
        paths.wire("n1", "u1:Y", "u2:A", ROUND, 0.0, 3)


def test_garbled_spef_names_line(tmp_path):
    written(tmp_path)
    spef = tmp_path / "path.spef"
    spef.write_text(spef.read_text().replace("2 n2:1 n2:2 83.3333333", "2 n2:1 n2:2 eighty"))
    with pytest.raises(paths.PathError, match=rf"{spef}:\d+: cannot read"):
        paths.read_spef(spef)
    with pytest.raises(paths.PathError, match="cannot read"):
        paths.read_spef(tmp_path / "absent.spef")


def test_elmore_needs_a_reachable_node():
    net = paths.wire("n1", "u1:Y", "u2:A", ROUND, 40.0, 2)
    with pytest.raises(paths.PathError, match="does not reach"):
        paths.elmore(net, "u7:A")


# inputs of the verify step

def test_thresholds_of_a_header(tmp_path):
    found = paths.thresholds(LIBRARY)
    assert found["input_threshold_pct_rise"] == 0.5
    assert found["slew_upper_threshold_pct_fall"] == 0.8
    assert found["derate"] == 1.0
    cut = tmp_path / "cut.lib"
    cut.write_text(LIBRARY.read_text().replace("  output_threshold_pct_fall : 50;\n", ""))
    with pytest.raises(paths.PathError, match="no output_threshold_pct_fall"):
        paths.thresholds(cut)


def scratch_root(tmp_path):
    (tmp_path / "signoff").mkdir()
    for name in ("sky130", "ihp"):
        shutil.copy(ROOT / "signoff" / f"{name}.limits.toml", tmp_path / "signoff")
    return tmp_path


def test_verify_without_written_liberty_fails(tmp_path):
    root = scratch_root(tmp_path)
    with pytest.raises(paths.PathError, match=r"build/lib/ihp/clinc_sg13g2_stdcell_tt_1p20V_25C.lib: no written"):
        paths.verify_paths("ihp", "tt", root)


def test_verify_without_netlists_fails(tmp_path):
    root = scratch_root(tmp_path)
    liberty = root / "build/lib/sky130/clinc_sky130_fd_sc_hd__tt_025C_1v80.lib"
    liberty.parent.mkdir(parents=True)
    liberty.write_text(LIBRARY.read_text())
    with pytest.raises(paths.PathError, match="no cell netlist for sky130_fd_sc_hd__inv_1"):
        paths.verify_paths("sky130", "tt", root)


def test_verify_unknown_kit():
    with pytest.raises(paths.PathError, match="nokit"):
        paths.verify_paths("nokit", "tt", ROOT)


def test_row_fields():
    row = paths.compare("ihp", "tt", "fall", 120.0, 100.0, point="slew 0.05 ns, load 0.005 pF")
    assert (row.kit, row.corner, row.cell, row.check, row.table, row.item) == ("ihp", "tt", "path", "paths", "delay",
                                                                                "fall")
    assert (row.model, row.direct, row.bound, row.unit) == (120.0, 100.0, 10.0, "%")
    assert row.error == pytest.approx(20.0) and not row.passed
    assert row.point == "slew 0.05 ns, load 0.005 pF"


def test_csv_keeps_other_corners(tmp_path):
    target = tmp_path / "paths.csv"
    replace_rows(target, [paths.compare("sky130", "tt", "rise", 100.0, 100.0)])
    replace_rows(target, [paths.compare("ihp", "tt", "fall", 120.0, 100.0)])
    replace_rows(target, [paths.compare("ihp", "tt", "rise", 101.0, 100.0)])
    found = [(row.kit, row.corner, row.item, row.model, row.direct, round(row.error, 3), row.passed)
             for row in read_rows(target)]
    assert found == [("sky130", "tt", "rise", 100.0, 100.0, 0.0, True), ("ihp", "tt", "rise", 101.0, 100.0, 1.0, True)]
    target.write_text("kit,corner\n")
    with pytest.raises(RowError, match=rf"{target}:1: header"):
        replace_rows(target, [])


def test_deck_without_a_tie_fails():
    from clinc.corners import resolve

    corner = resolve("sky130", "tt", ROOT)
    design = paths.DESIGNS["sky130"]["select"]
    kit_netlist = rcx.pdk_root() / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    netlists = {stage.cell: kit_netlist for stage in design.stages}
    nets = paths.parasitics(design, rcx.layers("sky130", "nom")["met1"])
    text = paths.deck(design, corner, nets, netlists, "path.spef")
    assert "xu2 0 vdd u2_s 0 0 vdd vdd u2_x sky130_fd_sc_hd__mux2_1" in text

    loose = paths.Stage("u2", "sky130_fd_sc_hd__mux2_1", "S", "X", False, {"A0": 0})
    broken = paths.Design(**{**design.__dict__, "stages": (design.stages[0], loose, design.stages[2])})
    with pytest.raises(paths.PathError, match="port A1 of sky130_fd_sc_hd__mux2_1 has no connection"):
        paths.deck(broken, corner, nets, netlists, "path.spef")


# simulation

def test_ihp_path_simulates(tmp_path):
    from clinc.corners import resolve

    corner = resolve("ihp", "tt", ROOT)
    design = paths.DESIGNS["ihp"]["path"]
    kit_netlist = rcx.pdk_root() / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    netlists = {stage.cell: kit_netlist for stage in design.stages}
    nets = paths.parasitics(design, rcx.layers("ihp", "nom")["Metal2"])
    text = paths.deck(design, corner, nets, netlists, "path.spef")
    assert "xu2 u2_y u2_a 0 vdd 0 sg13g2_nor2_1" in text
    delays = paths.simulate(design, corner, text, tmp_path, LIBRARY)
    assert 50 < delays["rise"] < 2000 and 50 < delays["fall"] < 2000
    assert delays["rise"] != delays["fall"]
