import dataclasses
import os
import re
import shutil
from pathlib import Path

import pytest

from clinc import corners
from clinc.corners import CornerError, condition, kit, resolve, table

ROOT = Path(__file__).parent.parent
PDK_ROOT = Path(os.environ["PDK_ROOT"])
SKY130_LIBRARY = "sky130A/libs.tech/combined/sky130.lib.spice"

# what the wiring scale reads besides the models
RCX_FILES = {
    "sky130": ["sky130A/libs.tech/openlane/rules.openrcx.sky130A.nom.calibre",
               "sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef"],
    "ihp": ["ihp-sg13g2/libs.tech/librelane/openrcx/ihp-sg13g2.nom.magic.rules",
            "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"],
}


def limits(tmp_path, name, text):
    folder = tmp_path / "signoff"
    folder.mkdir(exist_ok=True)
    (folder / f"{name}.limits.toml").write_text(text)
    return tmp_path


def linked(fake, names):
    for name in names:
        target = fake / name
        target.parent.mkdir(parents=True, exist_ok=True)
        target.symlink_to(PDK_ROOT / name)


# kits and names

def test_unknown_kit_raises_naming_it():
    with pytest.raises(CornerError, match="unknown kit 'nokit'; the kits are sky130, ihp"):
        kit("nokit")
    with pytest.raises(CornerError, match="'nokit'"):
        resolve("nokit", "tt", ROOT)


def test_library_names():
    assert resolve("sky130", "tt", ROOT).library_name == "clinc_sky130_fd_sc_hd__tt_025C_1v80"
    assert resolve("ihp", "tt", ROOT).library_name == "clinc_sg13g2_stdcell_tt_1p20V_25C"


def test_operating_conditions():
    assert resolve("sky130", "tt", ROOT).operating_conditions == "tt_025C_1v80"
    assert resolve("ihp", "tt", ROOT).operating_conditions == "1p20V_25C"


def test_conditions_follow_the_shipped_file_names():
    sky130, ihp = resolve("sky130", "tt", ROOT), resolve("ihp", "tt", ROOT)
    assert condition(dataclasses.replace(sky130, temp=100.0, vdd=1.6)) == "100C_1v60"
    assert condition(dataclasses.replace(ihp, temp=125.0, vdd=1.08)) == "1p08V_125C"
    assert condition(dataclasses.replace(ihp, temp=-40.0, vdd=1.32)) == "1p32V_m40C"
    assert (PDK_ROOT / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_fast_1p32V_m40C.lib").is_file()


def test_sky130_condition_below_zero():
    sky130 = resolve("sky130", "tt", ROOT)
    assert (PDK_ROOT / "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib").is_file()
    assert condition(dataclasses.replace(sky130, temp=-40.0, vdd=1.95)) == "n40C_1v95"


def test_shipped_liberty():
    assert resolve("sky130", "tt", ROOT).kit.shipped_liberty(resolve("sky130", "tt", ROOT)) == \
        PDK_ROOT / "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
    ihp = resolve("ihp", "tt", ROOT)
    assert ihp.kit.shipped_liberty(ihp) == \
        PDK_ROOT / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
    with pytest.raises(CornerError, match="ihp: no shipped Liberty at .*sg13g2_stdcell_typ_1p20V_99C.lib"):
        ihp.kit.shipped_liberty(dataclasses.replace(ihp, temp=99.0))


# resolved corners

def test_sky130_tt():
    corner = resolve("sky130", "tt", ROOT)
    assert (corner.process, corner.res, corner.cap) == ("tt", "typ", "typ")
    assert corner.vdd == 1.8 and corner.temp == 25
    assert corner.wiring == "nom" and corner.wiring_scale == pytest.approx(1.0, abs=1e-12)
    assert corner.init == ("set ngbehavior=hsa",)
    folder = PDK_ROOT / "sky130A/libs.tech/combined"
    assert f".include {folder}/continuous/parameters_fet_tt.spice" in corner.model_lines
    assert f".include {folder}/corners/tt.spice" in corner.model_lines
    assert f".include {folder}/rescap/res_typical__cap_typical.spice" in corner.model_lines
    assert ".param mismatch_factor=1" in corner.model_lines
    for line in corner.model_lines:
        if line.startswith(".include"):
            assert Path(line.split()[1]).is_file()


def test_ihp_tt():
    corner = resolve("ihp", "tt", ROOT)
    assert corner.vdd == 1.2 and corner.temp == 25
    assert corner.wiring == "nom" and corner.wiring_scale == pytest.approx(1.0, abs=1e-12)
    folder = PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice"
    assert corner.model_lines == (f".lib {folder}/models/cornerMOSlv.lib mos_tt",
                                  f".lib {folder}/models/cornerRES.lib res_typ",
                                  f".lib {folder}/models/cornerCAP.lib cap_typ")
    assert f"osdi {folder}/osdi/psp103.osdi" in corner.init
    assert all(line.startswith("osdi ") and line.endswith(".osdi") for line in corner.init)


@pytest.mark.parametrize("name", ["sky130", "ihp"])
def test_wiring_corners_scale_the_capacitance(name):
    low, high = resolve(name, "ll", ROOT), resolve(name, "hh", ROOT)
    assert (low.wiring, high.wiring) == ("min", "max")
    assert 0.5 < low.wiring_scale < 1 < high.wiring_scale < 1.5
    assert low.process == high.process == "tt"


def test_sky130_wiring_corners_take_their_own_sections():
    folder = PDK_ROOT / "sky130A/libs.tech/combined"
    low, high = resolve("sky130", "ll", ROOT), resolve("sky130", "hh", ROOT)
    assert f".include {folder}/rescap/res_low__cap_low.spice" in low.model_lines
    assert f".include {folder}/rescap/res_high__cap_high.spice" in high.model_lines


def test_ihp_wiring_corners_take_their_own_sections():
    assert resolve("ihp", "ll", ROOT).model_lines[1:] == tuple(
        f".lib {PDK_ROOT}/ihp-sg13g2/libs.tech/ngspice/models/{file} {section}"
        for file, section in (("cornerRES.lib", "res_bcs"), ("cornerCAP.lib", "cap_bcs")))


# the corner table

def test_table_of_the_repository():
    path, entries = table("sky130", ROOT)
    assert path == ROOT / "signoff/sky130.limits.toml"
    assert list(entries) == ["tt", "sf", "fs", "ll", "hh"]


@pytest.mark.parametrize("name", ["sky130", "ihp"])
def test_corner_missing_from_the_table_raises_naming_the_file(name):
    with pytest.raises(CornerError, match=f"signoff/{name}.limits.toml: corner 'xx' is not in the table"):
        resolve(name, "xx", ROOT)


def test_missing_table_raises(tmp_path):
    with pytest.raises(CornerError, match="signoff/sky130.limits.toml: no corner table"):
        table("sky130", tmp_path)


def test_garbled_table_raises(tmp_path):
    root = limits(tmp_path, "sky130", 'kind = "models"\nkit = "sky130"\n[[corner]\nname = "tt"\n')
    with pytest.raises(CornerError, match="signoff/sky130.limits.toml: .*line 3"):
        table("sky130", root)


def test_table_of_the_other_kit_raises(tmp_path):
    root = limits(tmp_path, "sky130", (ROOT / "signoff/ihp.limits.toml").read_text())
    with pytest.raises(CornerError, match="sky130.limits.toml: not a corner table of sky130"):
        resolve("sky130", "tt", root)
    root = limits(tmp_path, "ihp", (ROOT / "signoff/sky130.limits.toml").read_text())
    with pytest.raises(CornerError, match="ihp.limits.toml: not a corner table of ihp-sg13g2"):
        resolve("ihp", "tt", root)


def test_table_without_corners_raises(tmp_path):
    root = limits(tmp_path, "sky130", 'kind = "models"\nkit = "sky130"\n')
    with pytest.raises(CornerError, match="not a corner table of sky130"):
        table("sky130", root)


@pytest.mark.parametrize("entry, message", [
    ('process = "tt"\ntemp = 25', "lacks 'vdd'"),
    ('vdd = 1.8\ntemp = 25', "lacks 'process'"),
    ('process = "tt"\nvdd = "high"\ntemp = 25', "corner tt lacks"),
    ('process = "tt"\nvdd = 1.8\ntemp = 25\nres = "low"\ncap = "high"', "do not move together"),
    ('process = "tt"\nvdd = 1.8\ntemp = 25\nres = "slow"\ncap = "slow"', "res 'slow'"),
], ids=["no vdd", "no process", "vdd not a number", "res and cap apart", "unknown res"])
def test_garbled_corner_raises(tmp_path, entry, message):
    root = limits(tmp_path, "sky130", f'kind = "models"\nkit = "sky130"\n[[corner]]\nname = "tt"\n{entry}\n')
    with pytest.raises(CornerError, match=message):
        resolve("sky130", "tt", root)


# model files

def test_missing_sky130_model_file_raises_naming_it(tmp_path, monkeypatch):
    fake = tmp_path / "pdk"
    linked(fake, RCX_FILES["sky130"])
    (fake / SKY130_LIBRARY).parent.mkdir(parents=True)
    shutil.copy(PDK_ROOT / SKY130_LIBRARY, fake / SKY130_LIBRARY)
    monkeypatch.setenv("PDK_ROOT", str(fake))
    library = fake / SKY130_LIBRARY
    missing = library.parent / "continuous/parameters_fet_tt.spice"
    with pytest.raises(CornerError, match=re.escape(f"missing model file {missing}, named in {library}")):
        resolve("sky130", "tt", ROOT)


def test_missing_sky130_library_raises_naming_it(tmp_path, monkeypatch):
    fake = tmp_path / "pdk"
    linked(fake, RCX_FILES["sky130"])
    monkeypatch.setenv("PDK_ROOT", str(fake))
    with pytest.raises(CornerError, match=re.escape(f"missing model file {fake / SKY130_LIBRARY}")):
        resolve("sky130", "tt", ROOT)


@pytest.mark.parametrize("name", ["models/cornerRES.lib", "models/resistors_mod.lib"])
def test_missing_ihp_model_file_raises_naming_it(damaged_pdk, name):
    missing = damaged_pdk(f"ihp-sg13g2/libs.tech/ngspice/{name}")
    with pytest.raises(CornerError, match=re.escape(f"missing model file {missing}")):
        resolve("ihp", "tt", ROOT)


def test_missing_osdi_modules_raise(tmp_path, monkeypatch):
    fake = tmp_path / "pdk"
    linked(fake, [*RCX_FILES["ihp"], "ihp-sg13g2/libs.tech/ngspice/models"])
    (fake / "ihp-sg13g2/libs.tech/ngspice/osdi").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(fake))
    with pytest.raises(CornerError, match="missing OSDI modules in .*ngspice/osdi"):
        resolve("ihp", "tt", ROOT)


def test_section_missing_from_the_model_file_raises(tmp_path, monkeypatch):
    fake = tmp_path / "pdk"
    linked(fake, RCX_FILES["sky130"])
    library = fake / SKY130_LIBRARY
    library.parent.mkdir(parents=True, exist_ok=True)
    library.write_text("* no sections\n.lib ff\n.endl ff\n")
    monkeypatch.setenv("PDK_ROOT", str(fake))
    with pytest.raises(CornerError, match=re.escape(f"{library}: no section tt")):
        resolve("sky130", "tt", ROOT)


def test_unset_pdk_root_raises(monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(CornerError, match="PDK_ROOT is not set"):
        resolve("sky130", "tt", ROOT)


def test_every_kit_lists_its_cells():
    assert corners.KITS["sky130"].cells[:3] == ("sky130_fd_sc_hd__nand3_4", "sky130_fd_sc_hd__inv_1",
                                                "sky130_fd_sc_hd__buf_1")
    assert corners.KITS["ihp"].cells == ("sg13g2_nor2_1", "sg13g2_inv_1", "sg13g2_buf_1", "sg13g2_xor2_1")
