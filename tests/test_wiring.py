import copy
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from clinc import corners, netlists, wiring
from clinc.cli import main
from clinc.verify.rows import read_rows
from clinc.wiring import WiringError

ROOT = Path(__file__).parent.parent
EXTRACTED = ROOT / "tests" / "cases" / "core" / "extracted.spice"
FAULT = ROOT / "tests" / "faults" / "wiring_min_max.patch"
CORNERS = ("tt", "sf", "fs", "ll", "hh")
CELLS = {"sky130": ("sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__buf_1"), "ihp": ("sg13g2_inv_1", "sg13g2_buf_1")}
# the case holds four capacitors
CAPACITORS = 4
WRITE = """
import sys
from pathlib import Path

import clinc
from clinc import corners, netlists

root, extracted = Path(sys.argv[1]), Path(sys.argv[2])
for kit_name in ("sky130", "ihp"):
    cells = {cell: extracted for cell in sys.argv[3:] if cell.startswith(corners.kit(kit_name).library[:6])}
    for name in ("tt", "sf", "fs", "ll", "hh"):
        netlists.write(corners.resolve(kit_name, name, root), cells, root)
print(clinc.__file__)
"""


def project(folder):
    (folder / "signoff").mkdir(parents=True)
    for name in ("sky130", "ihp"):
        shutil.copy(ROOT / "signoff" / f"{name}.limits.toml", folder / "signoff")
    return folder


def write_all(root):
    """Netlists of both kits at every corner, as the resolver and the netlist writer give them."""
    for kit_name, cells in CELLS.items():
        for name in CORNERS:
            netlists.write(corners.resolve(kit_name, name, root), {cell: EXTRACTED for cell in cells}, root)


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    root = project(tmp_path_factory.mktemp("wiring") / "root")
    write_all(root)
    return root


@pytest.fixture
def root(written, tmp_path):
    folder = tmp_path / "root"
    shutil.copytree(written, folder)
    return folder


def netlist(root, kit_name, corner, cell):
    return root / "build" / "netlists" / kit_name / corner / f"{cell}.sp"


def set_capacitor(path, name, value):
    lines = path.read_text().splitlines()
    for number, line in enumerate(lines):
        words = line.split()
        if words and words[0] == name:
            lines[number] = " ".join([*words[:3], repr(value)])
    path.write_text("\n".join(lines) + "\n")


def row(rows, corner, cell, name):
    found = [each for each in rows if (each.corner, each.cell, each.item) == (corner, cell, name)]
    assert len(found) == 1
    return found[0]


# the resolver's netlists

@pytest.mark.parametrize("kit_name", ["sky130", "ihp"])
def test_written_netlists_pass(root, kit_name):
    rows = wiring.check(kit_name, root)
    assert len(rows) == 4 * 2 * CAPACITORS and all(each.passed for each in rows)
    assert read_rows(root / "build" / "wiring" / f"{kit_name}.csv") == rows
    assert {each.corner for each in rows} == {"sf", "fs", "ll", "hh"}


@pytest.mark.parametrize("kit_name, low, high", [("sky130", 0.87324167, 1.13712852), ("ihp", 0.89116262, 1.11067384)])
def test_ratios_are_read_from_the_rules(kit_name, low, high):
    path, entries = corners.table(kit_name, ROOT)
    found = wiring.ratios(kit_name, path, entries)
    assert found["tt"] == found["sf"] == found["fs"] == 1.0
    assert found["ll"] == pytest.approx(low, abs=1e-8) and found["hh"] == pytest.approx(high, abs=1e-8)


def test_ratio_of_a_corner_whose_resistor_and_capacitor_part_fails(tmp_path):
    root = project(tmp_path / "root")
    path = root / "signoff" / "ihp.limits.toml"
    path.write_text(path.read_text().replace('res = "wcs"\ncap = "wcs"', 'res = "wcs"\ncap = "bcs"'))
    _, entries = corners.table("ihp", root)
    with pytest.raises(WiringError, match="corner hh has res 'wcs' and cap 'bcs', which name no wiring corner"):
        wiring.ratios("ihp", path, entries)


# limits

@pytest.mark.parametrize("kit_name", ["sky130", "ihp"])
@pytest.mark.parametrize("corner", ["ll", "hh"])
def test_capacitor_just_past_the_rounding_fails(root, kit_name, corner):
    cell = CELLS[kit_name][0]
    path, entries = corners.table(kit_name, root)
    ratio = wiring.ratios(kit_name, path, entries)[corner]
    typical = 2e-16 * ratio
    bound = wiring.rounding(typical) + ratio * wiring.rounding(2e-16)
    for share, passed in ((0.99, True), (-0.99, True), (1.01, False), (-1.01, False)):
        set_capacitor(netlist(root, kit_name, corner, cell), "Cw0", typical + share * bound)
        rows = wiring.check(kit_name, root)
        assert row(rows, corner, cell, "Cw0").passed is passed
        assert sum(not each.passed for each in rows) == (0 if passed else 1)


def test_rounding_is_half_a_unit_in_the_sixth_digit():
    assert wiring.rounding(1.5e-17) == pytest.approx(5e-23)
    assert wiring.rounding(9.99999e-17) == pytest.approx(5e-22)
    assert wiring.rounding(1e-16) == pytest.approx(5e-22)
    assert wiring.rounding(0.0) == 0.0


def test_nominal_corner_scaled_fails(root):
    cell = CELLS["sky130"][1]
    typical = netlist(root, "sky130", "tt", cell).read_text()
    netlist(root, "sky130", "sf", cell).write_text(netlists.scale(typical, 1.0001))
    failed = [each for each in wiring.check("sky130", root) if not each.passed]
    assert {(each.corner, each.cell) for each in failed} == {("sf", cell)} and len(failed) == CAPACITORS


@pytest.mark.parametrize("kit_name", ["sky130", "ihp"])
def test_swapped_ll_and_hh_fail(root, kit_name):
    folder = root / "build" / "netlists" / kit_name
    (folder / "ll").rename(folder / "swap")
    (folder / "hh").rename(folder / "ll")
    (folder / "swap").rename(folder / "hh")
    rows = wiring.check(kit_name, root)
    failed = [each for each in rows if not each.passed]
    assert {each.corner for each in failed} == {"ll", "hh"} and len(failed) == 2 * 2 * CAPACITORS


@pytest.mark.parametrize("kit_name", ["sky130", "ihp"])
def test_one_corner_at_the_other_ratio_fails_in_both_orders(root, kit_name):
    cell = CELLS[kit_name][0]
    for wrong, right in (("ll", "hh"), ("hh", "ll")):
        scratch = root.parent / f"{wrong}-root"
        shutil.copytree(root, scratch)
        shutil.copy(netlist(root, kit_name, right, cell), netlist(scratch, kit_name, wrong, cell))
        failed = {(each.corner, each.cell) for each in wiring.check(kit_name, scratch) if not each.passed}
        assert failed == {(wrong, cell)}


def test_worst_is_picked_in_either_order(root):
    rows = wiring.check("ihp", root)
    small, large = copy.copy(rows[0]), copy.copy(rows[1])
    small.error, small.bound, large.error, large.bound = 1e-23, 5e-23, 4e-23, 5e-23
    assert wiring.worst([small, large]) is large
    assert wiring.worst([large, small]) is large
    with pytest.raises(WiringError):
        wiring.worst([])


# missing and garbled netlists

@pytest.mark.parametrize("corner", ["tt", "hh"])
def test_missing_netlist_fails(root, corner):
    netlist(root, "ihp", corner, "sg13g2_buf_1").unlink()
    with pytest.raises(WiringError, match="cells sg13g2_buf_1 are not in both"):
        wiring.check("ihp", root)


def test_missing_corner_fails(root):
    shutil.rmtree(root / "build" / "netlists" / "sky130" / "ll")
    with pytest.raises(WiringError, match="netlists/sky130/ll: no netlists"):
        wiring.check("sky130", root)


@pytest.mark.parametrize("old, new, words", [
    ("Cw1 Y VPWR", "Cw1 Y VPWR 2 x", "capacitor .* is not name, two nodes and a value"),
    ("Cw3 Y VGND 0.", "Cw3 Y VGND z0.", "'z0.* is not a number"),
    ("Cw3 Y VGND", "Cw4 Y VGND", "capacitors Cw3, Cw4 are not in both netlists"),
    ("Cw3 Y VGND", "Cw1 Y VGND", "capacitor Cw1 twice"),
    ("Cw3 Y VGND", "Cw3 A VGND", "Cw3 joins A VGND, at tt Y VGND"),
    ("R0 A a_in 12.5", "R0 A a_in 13", "the lines other than capacitors differ from tt"),
    ("Rw1 Y", "+ m=2\nRw1 Y", "a capacitor card continues on this line"),
    ("* sg13g2_inv_1 at hh", "sg13g2_inv_1 at hh", "no title line"),
], ids=["extra word", "value", "renamed", "twice", "other node", "resistor", "continued", "no title"])
def test_garbled_netlist_fails(root, old, new, words):
    path = netlist(root, "ihp", "hh", "sg13g2_inv_1")
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(WiringError, match=words):
        wiring.check("ihp", root)


def test_netlist_without_capacitors_fails(root):
    for corner in CORNERS:
        path = netlist(root, "ihp", corner, "sg13g2_buf_1")
        path.write_text("".join(line + "\n" for line in path.read_text().splitlines() if not line.startswith(("C", "c"))))
    with pytest.raises(WiringError, match="sg13g2_buf_1.sp: no capacitors"):
        wiring.check("ihp", root)


def test_command_line_fails_on_a_miss_and_on_a_check_that_cannot_run(root, capsys):
    assert main(["--root", str(root), "check", "wiring"]) == 0
    out = capsys.readouterr().out.splitlines()
    assert [line.split(",")[0] for line in out] == ["wiring sky130: pass", "wiring ihp: pass"]
    set_capacitor(netlist(root, "sky130", "hh", CELLS["sky130"][0]), "Cw0", 2e-16)
    assert main(["--root", str(root), "check", "wiring", "--kit", "sky130"]) == 1
    out = capsys.readouterr().out
    assert "wiring sky130: FAIL" in out and "FAIL wiring sky130/hh sky130_fd_sc_hd__inv_1 capacitance Cw0" in out
    shutil.rmtree(root / "build" / "netlists" / "ihp" / "tt")
    assert main(["--root", str(root), "check", "wiring", "--kit", "ihp"]) == 1
    assert "FAIL wiring ihp: " in capsys.readouterr().out


# planted fault

def write_with(tree, root):
    cells = [cell for names in CELLS.values() for cell in names]
    done = subprocess.run([sys.executable, "-c", WRITE, str(root), str(EXTRACTED), *cells], cwd=tree,
                          env=dict(os.environ, PYTHONPATH=str(tree)), capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stderr
    assert Path(done.stdout.strip()).is_relative_to(tree)


def test_planted_min_max_swap_fails(tmp_path):
    tree = tmp_path / "tree"
    shutil.copytree(ROOT / "clinc", tree / "clinc", ignore=shutil.ignore_patterns("__pycache__"))
    with FAULT.open() as patch_file:
        done = subprocess.run(["patch", "-p1", "--batch"], cwd=tree, stdin=patch_file, capture_output=True,
                              text=True, timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr

    root = project(tmp_path / "root")
    write_with(tree, root)
    for kit_name in CELLS:
        rows = wiring.check(kit_name, root)
        failed = [each for each in rows if not each.passed]
        assert {each.corner for each in failed} == {"ll", "hh"}
        assert len(failed) == 2 * 2 * CAPACITORS
        assert all(each.passed for each in rows if each.corner in ("sf", "fs"))
