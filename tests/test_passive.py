import copy
import shutil
from pathlib import Path

import pytest

from clinc import corners, passive
from clinc.cli import main
from clinc.corners import CornerError
from clinc.passive import PassiveError
from clinc.verify.rows import read_rows

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases" / "passive"
SECTIONS = {"sky130": {"tt": ("typ", "typ"), "ll": ("low", "low"), "hh": ("high", "high")},
            "ihp": {"tt": ("typ", "typ"), "ll": ("bcs", "bcs"), "hh": ("wcs", "wcs")}}


def measured(kit_name):
    return {name: passive.figures((CASES / f"{kit_name}_{name}.out").read_text(), name) for name in passive.CORNERS}


def hands(kit_name):
    return {name: passive.expected(kit_name, *sections) for name, sections in SECTIONS[kit_name].items()}


def row(rows, corner, cell, table):
    found = [each for each in rows if (each.corner, each.cell, each.table) == (corner, cell, table)]
    assert len(found) == 1, (corner, cell, table)
    return found[0]


# model lines

def test_sky130_passive_lines_take_the_r_and_c_sections_of_the_ngspice_library():
    for name, section in (("tt", "tt"), ("ll", "ll"), ("hh", "hh")):
        corner = corners.passive("sky130", name, ROOT)
        assert len(corner.model_lines) == 1
        assert corner.model_lines[0].endswith(f"sky130A/libs.tech/ngspice/sky130.lib.spice {section}")
        assert "combined" not in corner.model_lines[0]
        assert corner.init == ("set ngbehavior=hsa",)


def test_ihp_passive_lines_take_the_resistor_and_capacitor_sections():
    for name, section in (("tt", "typ"), ("ll", "bcs"), ("hh", "wcs")):
        lines = corners.passive("ihp", name, ROOT).model_lines
        assert [line.split()[-1] for line in lines] == [f"res_{section}", f"cap_{section}"]
        assert not any("cornerMOS" in line for line in lines)


def test_sky130_section_missing_from_the_library_raises(planted_pdk):
    planted_pdk({"sky130A/libs.tech/ngspice/sky130.lib.spice": CASES / "sky130" / "sky130_lib_no_hh.spice"})
    corners.passive("sky130", "ll", ROOT)
    with pytest.raises(CornerError, match="no section hh"):
        corners.passive("sky130", "hh", ROOT)


def test_decks_fill_every_placeholder():
    for kit_name, temp in (("sky130", ".temp 27"), ("ihp", ".temp 25")):
        text = passive.deck(corners.passive(kit_name, "hh", ROOT))
        assert "$" not in text
        assert temp in text.splitlines()


# ngspice output

def test_figures_read_from_the_output():
    figures = measured("sky130")["tt"]
    assert figures == {"r_a": 3.550442677173e+03, "r_b": 1.306703642668e+04, "c_mim": 2.065822500000e-13,
                       "f3db": 2.154097105646e+08}


def test_missing_figure_fails_naming_it():
    with pytest.raises(PassiveError, match="no f3db"):
        passive.figures((CASES / "sky130_tt_no_f3db.out").read_text(), "tt")


def test_garbled_figure_fails_with_its_line():
    with pytest.raises(PassiveError, match="'c_mim = 2.0658225OOOOOe-13' is not a positive number"):
        passive.figures((CASES / "sky130_tt_garbled.out").read_text(), "tt")


# kit files

def test_numbers_of_the_kit_files():
    assert passive.number("0.9*1.5E-15", "x") == pytest.approx(1.35e-15, rel=1e-15)
    assert passive.number("-0.0455u", "x") == pytest.approx(-4.55e-8, rel=1e-15)
    for garbled in ("0,125", "0.9*l.5E-15", "", "1e-15x"):
        with pytest.raises(PassiveError, match="is not a number"):
            passive.number(garbled, "x")


def test_expected_ratios_come_from_the_corner_files():
    sky130, ihp = hands("sky130"), hands("ihp")
    assert (sky130["ll"]["resistor scale"], sky130["tt"]["resistor scale"], sky130["hh"]["resistor scale"]) == \
        (0.875, 1.0, 1.125)
    assert (ihp["ll"]["resistor scale"], ihp["tt"]["resistor scale"], ihp["hh"]["resistor scale"]) == (234, 260, 286)


def test_ihp_section_missing_from_the_corner_file_fails(planted_pdk):
    planted_pdk({"ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib":
                                    CASES / "ihp" / "cornerRES_no_wcs.lib"})
    passive.expected("ihp", "bcs", "bcs")
    with pytest.raises(PassiveError, match="no section res_wcs"):
        passive.expected("ihp", "wcs", "wcs")


def test_ihp_garbled_capacitance_fails(planted_pdk):
    planted_pdk({"ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib":
                                    CASES / "ihp" / "cornerCAP_garbled.lib"})
    with pytest.raises(PassiveError, match=r"cap_carea: '0.9\*l.5E-15' is not a number"):
        passive.expected("ihp", "bcs", "bcs")


def test_sky130_garbled_resistor_variation_fails(planted_pdk):
    planted_pdk({"sky130A/libs.tech/ngspice/r+c/res_high__cap_high__lin.spice":
                                    CASES / "sky130" / "res_high__cap_high__lin_garbled.spice"})
    with pytest.raises(PassiveError, match="sky130_fd_pr__res_high_po__var: '0,125' is not a number"):
        passive.expected("sky130", "high", "high")


def test_sky130_missing_corner_file_fails(planted_pdk):
    planted_pdk({"sky130A/libs.tech/ngspice/r+c/res_low__cap_low.spice": None})
    with pytest.raises(PassiveError, match="missing kit file .*res_low__cap_low.spice"):
        passive.expected("sky130", "low", "low")


def test_check_that_cannot_run_fails_on_the_command_line(planted_pdk, capsys):
    planted_pdk({"ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib":
                                    CASES / "ihp" / "cornerRES_no_wcs.lib"})
    assert main(["--root", str(ROOT), "check", "passive", "--kit", "ihp"]) == 1
    assert "FAIL passive ihp:" in capsys.readouterr().out


# judgement

@pytest.mark.parametrize("kit_name", ["sky130", "ihp"])
def test_recorded_runs_pass(kit_name):
    rows = passive.judge(kit_name, measured(kit_name), hands(kit_name))
    assert rows and all(each.passed for each in rows)
    assert len(rows) == (32 if kit_name == "sky130" else 18)


def test_reference_digits_bound_a_figure():
    figures = measured("sky130")
    figures["tt"]["r_a"] = 3550.443 + 0.0004
    assert row(passive.judge("sky130", figures, hands("sky130")), "tt", "r_a", "r_a").passed
    figures["tt"]["r_a"] = 3550.443 + 0.0006
    assert not row(passive.judge("sky130", figures, hands("sky130")), "tt", "r_a", "r_a").passed


@pytest.mark.parametrize("corner, expected", [("ll", 0.875), ("hh", 1.125)])
def test_sky130_resistor_ratio_just_past_1e6_fails(corner, expected):
    figures = measured("sky130")
    for offset, passed in ((0.99e-6, True), (1.01e-6, False), (-1.01e-6, False)):
        figures[corner]["r_b"] = figures["tt"]["r_b"] * (expected + offset)
        assert row(passive.judge("sky130", figures, hands("sky130")), corner, "r_b", "R ratio").passed is passed


@pytest.mark.parametrize("corner, expected", [("ll", 234 / 260), ("hh", 286 / 260)])
def test_ihp_sheet_ratio_just_past_1e4_fails(corner, expected):
    figures = measured("ihp")
    typical = figures["tt"]["r_b"] - figures["tt"]["r_a"]
    for offset, passed in ((0.99e-4, True), (1.01e-4, False), (-1.01e-4, False)):
        figures[corner]["r_b"] = figures[corner]["r_a"] + typical * (expected + offset)
        assert row(passive.judge("ihp", figures, hands("ihp")), corner, "r_b - r_a", "sheet ratio").passed is passed


@pytest.mark.parametrize("kit_name", ["sky130", "ihp"])
def test_capacitor_ratio_just_past_1e4_fails(kit_name):
    figures, expected = measured(kit_name), hands(kit_name)
    ratio = expected["hh"]["c_mim"] / expected["tt"]["c_mim"]
    for offset, passed in ((0.99e-4, True), (1.01e-4, False)):
        figures["hh"]["c_mim"] = figures["tt"]["c_mim"] * (ratio + offset)
        assert row(passive.judge(kit_name, figures, expected), "hh", "c_mim", "C ratio").passed is passed


@pytest.mark.parametrize("kit_name", ["sky130", "ihp"])
def test_pole_ratio_just_past_two_per_mille_fails(kit_name):
    figures = measured(kit_name)
    pole = figures["tt"]["r_a"] * figures["tt"]["c_mim"] / (figures["ll"]["r_a"] * figures["ll"]["c_mim"])
    for share, passed in ((0.00199, True), (0.00201, False), (-0.00201, False)):
        figures["ll"]["f3db"] = figures["tt"]["f3db"] * pole * (1 + share)
        assert row(passive.judge(kit_name, figures, hands(kit_name)), "ll", "r_a with c_mim", "f3db ratio").passed \
            is passed


def swapped(figures, first, second):
    changed = copy.deepcopy(figures)
    changed[first], changed[second] = figures[second], figures[first]
    return changed


@pytest.mark.parametrize("kit_name", ["sky130", "ihp"])
def test_swapped_corners_fail_in_both_orders(kit_name):
    figures, expected = measured(kit_name), hands(kit_name)
    ratio = "R ratio" if kit_name == "sky130" else "sheet ratio"
    cell = "r_a" if kit_name == "sky130" else "r_b - r_a"
    for changed in (swapped(figures, "ll", "hh"), swapped(figures, "hh", "ll")):
        rows = passive.judge(kit_name, changed, expected)
        for corner in ("ll", "hh"):
            assert not row(rows, corner, cell, ratio).passed
            assert not row(rows, corner, "c_mim", "C ratio").passed
            assert not row(rows, corner, "r_a", "R hand").passed
    # one corner run at the other's sections, each way round
    for wrong, right in (("ll", "hh"), ("hh", "ll")):
        changed = copy.deepcopy(figures)
        changed[wrong] = figures[right]
        rows = passive.judge(kit_name, changed, expected)
        assert not row(rows, wrong, cell, ratio).passed
        assert row(rows, right, cell, ratio).passed


@pytest.mark.parametrize("kit_name", ["sky130", "ihp"])
def test_swapped_corner_files_fail(kit_name):
    rows = passive.judge(kit_name, measured(kit_name), swapped(hands(kit_name), "ll", "hh"))
    judged = [each for each in rows if each.corner != "tt" and each.table in ("R ratio", "sheet ratio", "C ratio", "R hand")]
    assert judged and not any(each.passed for each in judged)


@pytest.mark.parametrize("kit_name", ["sky130", "ihp"])
def test_hand_calculation_catches_a_factor_of_two(kit_name):
    expected = hands(kit_name)
    for name, table in (("r_a", "R hand"), ("r_b", "R hand"), ("c_mim", "C hand")):
        figures = measured(kit_name)
        figures["hh"][name] *= 2
        assert not row(passive.judge(kit_name, figures, expected), "hh", name, table).passed
    figures = measured(kit_name)
    figures["tt"]["f3db"] /= 2
    assert not row(passive.judge(kit_name, figures, expected), "tt", "r_a with c_mim", "f3db hand").passed


def test_corner_not_run_fails():
    figures = measured("ihp")
    del figures["hh"]
    with pytest.raises(PassiveError, match="corner hh was not run"):
        passive.judge("ihp", figures, hands("ihp"))


def test_worst_is_picked_in_either_order():
    rows = passive.judge("ihp", measured("ihp"), hands("ihp"))
    small, large = copy.copy(rows[0]), copy.copy(rows[1])
    small.error, small.bound, large.error, large.bound = 1.0, 10.0, 3.0, 10.0
    assert passive.worst([small, large]) is large
    assert passive.worst([large, small]) is large
    with pytest.raises(PassiveError):
        passive.worst([])


# real decks

def test_ihp_deck_runs_and_passes(tmp_path):
    (tmp_path / "signoff").mkdir()
    shutil.copy(ROOT / "signoff" / "ihp.limits.toml", tmp_path / "signoff")
    rows = passive.check("ihp", tmp_path)
    assert rows and all(each.passed for each in rows)
    assert read_rows(tmp_path / "build" / "passive" / "ihp.csv") == rows
