import copy
import shutil
from pathlib import Path
from string import Template

import pytest

from clinc import witness
from clinc.cli import main
from clinc.verify.rows import read_rows
from clinc.witness import WitnessError

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases" / "witness"
DECLARED = {"sky130": {"tt": 325.0, "sf": 325.0, "fs": 325.0, "ll": 277.0, "hh": 370.0},
            "ihp": {"tt": 260.0, "sf": 260.0, "fs": 260.0, "ll": 234.0, "hh": 286.0}}
# the witness sheets read at tt, which differ from the declared value by the model's width offset and temperature
TYPICAL = {"sky130": 347.878081, "ihp": 253.818149}
NAMES = {"sky130": "clinc_sky130_fd_sc_hd__{corner}_025C_1v80.lib", "ihp": "clinc_sg13g2_stdcell_{corner}_1p20V_25C.lib"}
CELLS = {"sky130": "sky130_fd_sc_hd__inv_1", "ihp": "sg13g2_inv_1"}
# the one noise part that the CI sample builds at tt
NOISE_PART = {"sky130": "B-Y_high", "ihp": "A-Y_low"}


def limits(folder):
    (folder / "signoff").mkdir(parents=True)
    for name in ("sky130", "ihp"):
        shutil.copy(ROOT / "signoff" / f"{name}.limits.toml", folder / "signoff")
    return folder


@pytest.fixture(scope="module")
def sessions(tmp_path_factory):
    """The sheet of the tt witness session of each kit, run once for the module."""
    folder = limits(tmp_path_factory.mktemp("reference"))
    return {kit_name: witness.reference(kit_name, folder) for kit_name in ("sky130", "ihp")}


@pytest.fixture
def root(tmp_path, monkeypatch, sessions):
    monkeypatch.setattr(witness, "reference", lambda kit_name, root=".": sessions[kit_name])
    return limits(tmp_path / "root")


def library(kit_name, corner, inv, buf=None):
    return Template((CASES / f"{kit_name}.lib").read_text()).substitute(
        corner=corner, inv=format(inv, ".9g"), buf=format(inv if buf is None else buf, ".9g"))


def noise_library(corner, sheet, part=None):
    """The sky130 case whose inv_1 holds the noise tables of A at rest low, with that part's own witness."""
    return Template((CASES / "sky130_noise.lib").read_text()).substitute(
        corner=corner, inv=format(sheet, ".9g"), buf=format(sheet, ".9g"),
        part=format(sheet if part is None else part, ".9g"))


def write_noise(root, found, parts=None, edit=None):
    texts = {corner: noise_library(corner, sheet, (parts or {}).get(corner)) for corner, sheet in found.items()}
    if edit:
        texts["hh"] = edit(texts["hh"])
    return write(root, "sky130", found, texts)


def sheets(kit_name, ratios=None):
    """Witness sheets of every corner at the declared ratio to tt, with some ratios replaced."""
    declared = DECLARED[kit_name]
    found = {name: TYPICAL[kit_name] * value / declared["tt"] for name, value in declared.items()}
    for name, ratio in (ratios or {}).items():
        found[name] = TYPICAL[kit_name] * ratio
    return found


def write(root, kit_name, found, texts=None):
    folder = root / "build" / "lib" / kit_name
    folder.mkdir(parents=True, exist_ok=True)
    for corner, sheet in found.items():
        text = (texts or {}).get(corner) or library(kit_name, corner, sheet)
        (folder / NAMES[kit_name].format(corner=corner)).write_text(text)
    return folder


def rows_of(rows, corner):
    return [row for row in rows if row.corner == corner]


# declared sheets

def test_declared_sheets_come_from_the_corner_files():
    assert [witness.declared_sheet("sky130", res) for res in ("low", "typ", "high")] == [277.0, 325.0, 370.0]
    assert [witness.declared_sheet("ihp", res) for res in ("bcs", "typ", "wcs")] == [234.0, 260.0, 286.0]


def test_unknown_resistor_corner_fails():
    with pytest.raises(WitnessError, match="sky130 has no resistor parameter file for res 'wcs'"):
        witness.declared_sheet("sky130", "wcs")
    with pytest.raises(WitnessError, match="ihp has no resistor section for res 'high'"):
        witness.declared_sheet("ihp", "high")


def test_sky130_sheet_in_another_form_fails(planted_pdk):
    planted_pdk({"sky130A/libs.tech/combined/continuous/parameters_res_high.spice":
                 CASES / "parameters_res_high_plain.spice"})
    with pytest.raises(WitnessError, match="parameters_res_high.spice: .* is not nominal \\+ corner_factor \\* step"):
        witness.declared_sheet("sky130", "high")


def test_sky130_missing_parameter_file_fails(planted_pdk):
    planted_pdk({"sky130A/libs.tech/combined/continuous/parameters_res_low.spice": None})
    with pytest.raises(WitnessError, match="missing file .*parameters_res_low.spice"):
        witness.declared_sheet("sky130", "low")


def test_ihp_section_without_the_sheet_fails(planted_pdk):
    planted_pdk({"ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib": CASES / "cornerRES_no_rppd.lib"})
    assert witness.declared_sheet("ihp", "bcs") == 234.0
    with pytest.raises(WitnessError, match="section res_wcs: no rsh_rppd"):
        witness.declared_sheet("ihp", "wcs")


# libraries

@pytest.mark.parametrize("kit_name", ["sky130", "ihp"])
def test_committed_tt_library_is_read(kit_name):
    path = ROOT / "lib" / kit_name / NAMES[kit_name].format(corner="tt")
    kit, corner, found = witness.read_library(path)
    assert (kit, corner) == (kit_name, "tt")
    # the cells in the order of the header, each timing part followed by its noise parts
    parts = {"sky130": [None, None, None, "A0-X_high@A1=0,S=0", None, "B-Y_high"],
             "ihp": [None, None, None, "A-Y_low", None]}
    assert [part for _, part in found] == parts[kit_name]
    assert set(found.values()) == {TYPICAL[kit_name]}


@pytest.mark.parametrize("kit_name", ["sky130", "ihp"])
def test_libraries_at_the_declared_ratios_pass(root, kit_name):
    write(root, kit_name, sheets(kit_name))
    rows = witness.check(kit_name, root)
    assert len(rows) == 10 and all(row.passed for row in rows)
    assert {row.corner for row in rows} == set(DECLARED[kit_name])
    assert read_rows(root / "build" / "witness" / f"{kit_name}.csv") == rows
    hh = rows_of(rows, "hh")[0]
    assert hh.direct == DECLARED[kit_name]["hh"] / DECLARED[kit_name]["tt"]


@pytest.mark.parametrize("kit_name", ["sky130", "ihp"])
@pytest.mark.parametrize("corner", ["ll", "hh", "sf"])
def test_ratio_just_past_1e4_fails(root, kit_name, corner):
    expected = DECLARED[kit_name][corner] / DECLARED[kit_name]["tt"]
    for offset, passed in ((0.99e-4, True), (-0.99e-4, True), (1.01e-4, False), (-1.01e-4, False)):
        write(root, kit_name, sheets(kit_name, {corner: expected + offset}))
        rows = witness.check(kit_name, root)
        assert all(row.passed is passed for row in rows_of(rows, corner))
        assert all(row.passed for row in rows if row.corner != corner)


@pytest.mark.parametrize("kit_name", ["sky130", "ihp"])
def test_swapped_ll_and_hh_fail(root, kit_name):
    found = sheets(kit_name)
    found["ll"], found["hh"] = found["hh"], found["ll"]
    write(root, kit_name, found)
    rows = witness.check(kit_name, root)
    assert {row.corner for row in rows if not row.passed} == {"ll", "hh"}


@pytest.mark.parametrize("kit_name", ["sky130", "ihp"])
def test_typical_sheet_at_hh_fails(root, kit_name):
    write(root, kit_name, sheets(kit_name, {"hh": 1.0}))
    failed = [row for row in witness.check(kit_name, root) if not row.passed]
    assert {row.corner for row in failed} == {"hh"} and len(failed) == 2
    assert failed[0].error == pytest.approx(DECLARED[kit_name]["hh"] / DECLARED[kit_name]["tt"] - 1)


def test_wrong_tt_library_fails_at_tt_alone(root):
    write(root, "ihp", sheets("ihp", {"tt": 286.0 / 260.0}))
    failed = {row.corner for row in witness.check("ihp", root) if not row.passed}
    assert failed == {"tt"}


@pytest.mark.parametrize("corner", ["hh", "tt"])
def test_missing_library_fails(root, corner):
    folder = write(root, "sky130", sheets("sky130"))
    (folder / NAMES["sky130"].format(corner=corner)).unlink()
    with pytest.raises(WitnessError, match=f"no library of corner {corner}"):
        witness.check("sky130", root)


def test_no_libraries_fail(root):
    with pytest.raises(WitnessError, match="build/lib/ihp: no library of corner tt, sf, fs, ll, hh"):
        witness.check("ihp", root)


def edited(kit_name, corner, old, new, count=1):
    text = library(kit_name, corner, sheets(kit_name)[corner])
    assert text.count(old) >= count
    return text.replace(old, new, count)


@pytest.mark.parametrize("old, new, words", [
    (" * witness sky130_fd_sc_hd__inv_1:", " * note sky130_fd_sc_hd__inv_1:", "no witness line of sky130_fd_sc_hd__inv_1"),
    ("sheet 396.", "sheet x396.", "has 'sheet x396.*', not a name, a number and a unit"),
    ("ohm/sq, c_mim 2.06045e-13 F\n * rejection", "ohm, c_mim 2.06045e-13 F\n * rejection",
     "witness of sky130_fd_sc_hd__buf_1 holds no sheet in ohm/sq"),
    (", sheet 396.", ", sheet_ 396.", "witness of sky130_fd_sc_hd__buf_1 holds no sheet"),
    ("sheet 396.", "sheet -396.", "sheet -396.* which is not positive"),
    (" * witness sky130_fd_sc_hd__inv_1: ", " * witness sky130_fd_sc_hd__inv_1 ", "names no cell"),
    ("width 0.35 um, sheet", "width 0.35 um sheet", "not a name, a number and a unit"),
    (" * witness sky130_fd_sc_hd__inv_1", " * witness sky130_fd_sc_hd__buf_1", "two witness lines of sky130_fd_sc_hd__buf_1"),
    ('  cell ("sky130_fd_sc_hd__inv_1") {', '  group ("sky130_fd_sc_hd__inv_1") {',
     "witness of sky130_fd_sc_hd__inv_1, which the library does not hold"),
    (" * kit sky130, corner hh,", " * kit sky130 at hh,", "declares 0 kits and corners"),
    ('library ("clinc_sky130_fd_sc_hd__hh_', 'library ("clinc_sky130_fd_sc_hd__ll_', "is not named for corner hh"),
    (" */\n", "\n", "no header comment"),
], ids=["missing line", "sheet not a number", "sheet in ohm", "no sheet", "negative sheet", "no cell", "no comma",
        "two lines", "witness of no cell", "no corner", "named for another corner", "unclosed comment"])
def test_missing_or_garbled_witness_fails(root, old, new, words):
    write(root, "sky130", sheets("sky130"), {"hh": edited("sky130", "hh", old, new)})
    with pytest.raises(WitnessError, match=words):
        witness.check("sky130", root)


def test_library_of_the_other_kit_fails(root):
    folder = write(root, "sky130", sheets("sky130"))
    (folder / "stray.lib").write_text(library("ihp", "tt", TYPICAL["ihp"]))
    with pytest.raises(WitnessError, match="stray.lib: a library of kit ihp"):
        witness.check("sky130", root)


def test_second_library_of_a_corner_fails(root):
    folder = write(root, "ihp", sheets("ihp"))
    (folder / "copy.lib").write_text(library("ihp", "hh", sheets("ihp")["hh"]))
    with pytest.raises(WitnessError, match="a second library of corner hh"):
        witness.check("ihp", root)


def test_corner_outside_the_table_fails(root):
    folder = write(root, "ihp", sheets("ihp"))
    (folder / NAMES["ihp"].format(corner="ss")).write_text(library("ihp", "ss", TYPICAL["ihp"]))
    with pytest.raises(WitnessError, match="corner ss is not in the locked table"):
        witness.check("ihp", root)


def test_cell_missing_at_tt_leaves_the_other_corners_judged(root):
    text = library("ihp", "tt", TYPICAL["ihp"])
    text = text.replace(" * witness sg13g2_buf_1", " * note sg13g2_buf_1").replace('cell ("sg13g2_buf_1")', 'pin ("x")')
    write(root, "ihp", sheets("ihp"), {"tt": text})
    rows = witness.check("ihp", root)
    assert all(row.passed for row in rows) and len(rows) == 9
    assert {row.corner for row in rows if row.cell == "sg13g2_buf_1"} == {"sf", "fs", "ll", "hh"}


def test_corner_at_another_temperature_fails(root):
    path = root / "signoff" / "ihp.limits.toml"
    path.write_text(path.read_text().replace('res = "wcs"\ncap = "wcs"\nvdd = 1.2\ntemp = 25',
                                             'res = "wcs"\ncap = "wcs"\nvdd = 1.2\ntemp = 125'))
    write(root, "ihp", sheets("ihp"))
    with pytest.raises(WitnessError, match="corner hh is at 125 C and tt at 25 C"):
        witness.check("ihp", root)


def test_cells_are_judged_one_by_one(root):
    found = sheets("ihp")
    write(root, "ihp", found, {"ll": library("ihp", "ll", found["ll"], buf=found["tt"])})
    failed = [row for row in witness.check("ihp", root) if not row.passed]
    assert [(row.corner, row.cell) for row in failed] == [("ll", "sg13g2_buf_1")]


def test_worst_is_picked_in_either_order(root):
    write(root, "ihp", sheets("ihp"))
    rows = witness.check("ihp", root)
    small, large = copy.copy(rows[0]), copy.copy(rows[1])
    small.error, large.error = 1e-6, 3e-6
    assert witness.worst([small, large]) is large
    assert witness.worst([large, small]) is large
    with pytest.raises(WitnessError):
        witness.worst([])


def test_command_line_fails_on_a_miss_and_on_a_check_that_cannot_run(root, capsys):
    write(root, "ihp", sheets("ihp"))
    write(root, "sky130", sheets("sky130", {"ll": 370.0 / 325.0}))
    assert main(["--root", str(root), "check", "witness", "--kit", "ihp"]) == 0
    assert capsys.readouterr().out.startswith("witness ihp: pass, 10 figures, worst ")
    assert main(["--root", str(root), "check", "witness"]) == 1
    out = capsys.readouterr().out
    assert "witness sky130: FAIL, 10 figures, worst ll" in out
    assert out.count("FAIL witness sky130/ll sky130_fd_sc_hd__") == 2
    (root / "build" / "lib" / "ihp" / NAMES["ihp"].format(corner="tt")).unlink()
    assert main(["--root", str(root), "check", "witness", "--kit", "ihp"]) == 1
    assert "FAIL witness ihp: " in capsys.readouterr().out


# tt session

@pytest.mark.parametrize("kit_name", ["sky130", "ihp"])
def test_tt_session_reads_the_sheet_of_the_cell_sessions(sessions, kit_name):
    assert sessions[kit_name] == pytest.approx(TYPICAL[kit_name], rel=1e-8)


def test_tt_session_that_cannot_run_fails(tmp_path, damaged_pdk):
    damaged_pdk("ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib")
    with pytest.raises(WitnessError, match="ihp: the tt witness session failed and wrote nothing"):
        witness.reference("ihp", limits(tmp_path / "root"))


# noise parts

def test_noise_parts_are_judged_with_the_timing(root):
    write_noise(root, sheets("sky130"))
    rows = witness.check("sky130", root)
    assert len(rows) == 15 and all(row.passed for row in rows)
    assert [row.table for row in rows_of(rows, "hh")] == ["sheet ratio", "sheet ratio", "A-Y_low sheet ratio"]


@pytest.mark.parametrize("offset, passed", [(0.99e-4, True), (-0.99e-4, True), (1.01e-4, False), (-1.01e-4, False)])
def test_noise_part_just_past_1e4_fails(root, offset, passed):
    found = sheets("sky130")
    write_noise(root, found, {"hh": TYPICAL["sky130"] * (DECLARED["sky130"]["hh"] / DECLARED["sky130"]["tt"] + offset)})
    rows = witness.check("sky130", root)
    assert [row.table for row in rows if not row.passed] == ([] if passed else ["A-Y_low sheet ratio"])
    assert len(rows) == 15


def test_typical_noise_part_at_hh_prints_its_pin_and_rest(root, capsys):
    write_noise(root, sheets("sky130"), {"hh": TYPICAL["sky130"]})
    assert main(["--root", str(root), "check", "witness", "--kit", "sky130"]) == 1
    failed = [line for line in capsys.readouterr().out.splitlines() if line.startswith("FAIL")]
    assert len(failed) == 1
    assert failed[0].startswith("FAIL witness sky130/hh sky130_fd_sc_hd__inv_1 A-Y_low sheet ratio hh/tt: 1 against ")


def without_part(text):
    return text.replace(" * witness sky130_fd_sc_hd__inv_1 A-Y_low:", " * note sky130_fd_sc_hd__inv_1 A-Y_low:")


def without_immunity(text):
    start = text.index("        noise_immunity_low (")
    return text[:start] + text[text.index("        propagated_noise_height_high ("):]


@pytest.mark.parametrize("edit, words", [
    (without_part, "no witness line of sky130_fd_sc_hd__inv_1 A-Y_low"),
    (lambda text: without_immunity(without_part(text)), "no witness line of sky130_fd_sc_hd__inv_1 A-Y_low"),
    (lambda text: without_part(text).replace("noise_immunity_low (", "noise_immunity_high ("),
     "no witness line of sky130_fd_sc_hd__inv_1 A-Y_high"),
    (lambda text: without_immunity(text).replace("negative_unate;\n        timing_type", "positive_unate;\n        timing_type"),
     "no witness line of sky130_fd_sc_hd__inv_1 A-Y_high"),
    (lambda text: without_immunity(text).replace("negative_unate;\n        timing_type", "non_unate;\n        timing_type"),
     "inv_1 A to Y is non_unate, so the rest level of its propagated_noise_height_high is not known"),
    (lambda text: text.replace('        related_pin : "A";\n        timing_sense', "        timing_sense"),
     "'noise_immunity_low .*' is not in a timing group of a cell pin"),
    (lambda text: text.replace("inv_1 A-Y_low:", "inv_1 A_low:"), "names part 'A_low', not <input>-<output>_<low|high>"),
    (lambda text: text.replace("inv_1 A-Y_low:", "inv_1 A-Y_low sheet:"), "names part 'A-Y_low sheet'"),
    (lambda text: text.replace(" * rejection", " * witness sky130_fd_sc_hd__nand2_1 A-Y_low: sheet 396 ohm/sq\n * rejection"),
     "witness of sky130_fd_sc_hd__nand2_1 A-Y_low, which the library does not hold"),
    (lambda text: text.replace(" * rejection", " * witness sky130_fd_sc_hd__inv_1 A-Y_low: sheet 396 ohm/sq\n * rejection"),
     "two witness lines of sky130_fd_sc_hd__inv_1 A-Y_low"),
    (lambda text: text.replace("A-Y_low: r_short", "A-Y_low: sheet -396.04581 ohm/sq, r_short"),
     "witness of sky130_fd_sc_hd__inv_1 A-Y_low has sheet twice"),
    (lambda text: text.replace("A-Y_low: r_short", "A-Y_low: sheet_ 1 ohm/sq, r_short").replace(
        "A-Y_low: sheet_ 1 ohm/sq, r_short 5932.75298 ohm, r_long 20841.8136 ohm, length_short 5 um, "
        "length_long 20 um, width 0.35 um, sheet", "A-Y_low: r_short 5932.75298 ohm, sheet_"),
     "witness of sky130_fd_sc_hd__inv_1 A-Y_low holds no sheet in ohm/sq"),
], ids=["missing line", "propagated table alone", "immunity high", "positive unate", "non unate", "no related pin",
        "part without output", "part with a space", "part of a cell not held", "two lines of a part", "two sheets",
        "no sheet"])
def test_missing_or_garbled_noise_part_fails(root, edit, words):
    write_noise(root, sheets("sky130"), edit=edit)
    with pytest.raises(WitnessError, match=words):
        witness.check("sky130", root)


def test_negative_sheet_of_a_noise_part_fails(root):
    write_noise(root, sheets("sky130"), {"hh": -TYPICAL["sky130"]})
    with pytest.raises(WitnessError, match="witness of sky130_fd_sc_hd__inv_1 A-Y_low has sheet -347.*, which is not positive"):
        witness.check("sky130", root)


def test_part_whose_tables_were_all_left_out_keeps_its_witness(root):
    start = '        noise_immunity_low ('
    write_noise(root, sheets("sky130"), {"hh": TYPICAL["sky130"]},
                edit=lambda text: text[:text.index(start)] + text[text.index("      }\n      internal_power"):])
    failed = [row for row in witness.check("sky130", root) if not row.passed]
    assert [(row.corner, row.table) for row in failed] == [("hh", "A-Y_low sheet ratio")]


def xor2_text(condition):
    return "\n".join([
        'cell ("sg13g2_xor2_1") {', 'pin ("X") {', "timing () {", 'related_pin : "A";',
        "timing_sense : negative_unate;", f'when : "{condition}";', "noise_immunity_low (noise_3x2) {",
        "propagated_noise_height_high (propagation_3x3x2) {", "}", "timing () {", 'related_pin : "B";',
        "timing_sense : positive_unate;", 'when : "!A";', "propagated_noise_width_low (propagation_3x3x2) {", "}"])


def test_noise_part_of_a_group_with_when_is_named_by_its_side_state():
    assert witness.noise_parts(xor2_text("B"), "x.lib") == {("sg13g2_xor2_1", "A-X_low@B=1"),
                                                            ("sg13g2_xor2_1", "B-X_low@A=0")}


@pytest.mark.parametrize("condition", ["B|A", "B&", "!(B)"])
def test_garbled_when_of_a_noise_group_fails(condition):
    with pytest.raises(witness.WitnessError, match="names no side state"):
        witness.noise_parts(xor2_text(condition), "x.lib")
