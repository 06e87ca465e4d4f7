import os
import shutil
from pathlib import Path

import pytest

from clinc import benchmark
from clinc.cli import main

ROOT = Path(__file__).parent.parent
CELLS = Path(__file__).parent / "cases" / "core" / "cells.spice"


@pytest.fixture
def root(tmp_path):
    folder = tmp_path / "root"
    shutil.copytree(ROOT / "signoff", folder / "signoff")
    return folder


@pytest.fixture
def elsewhere(tmp_path, monkeypatch):
    folder = tmp_path / "elsewhere"
    folder.mkdir()
    monkeypatch.chdir(folder)
    return folder


def moving_measure(root, kit_name, cell_name, folder, runs, batch_points):
    # a session changes the working folder, as the engine's Session does
    (folder / "shared").mkdir(parents=True, exist_ok=True)
    os.chdir(folder / "shared")
    return {"kit": kit_name, "cell": cell_name, "runs": runs, "shared_points_per_s": 123.456}


def test_output_paths_are_absolute(root, elsewhere):
    folder, report = benchmark.output_paths(os.path.relpath(root), "ihp")
    os.chdir(root / "signoff")
    assert folder == root / "build" / "run" / "benchmark_ihp"
    assert report == root / "build" / "report" / "benchmark_ihp.txt"


def test_report_under_the_root_after_the_session_moves(root, elsewhere, monkeypatch, capsys):
    monkeypatch.setattr(benchmark, "measure", moving_measure)
    code = main(["--root", os.path.relpath(root), "benchmark", "--kit", "ihp", "--runs", "7"])
    assert code == 0
    assert Path.cwd() == root / "build" / "run" / "benchmark_ihp" / "shared"
    text = "kit ihp\ncell sg13g2_nor2_1\nruns 7\nshared_points_per_s 123.5\n"
    assert (root / "build" / "report" / "benchmark_ihp.txt").read_text() == text
    assert capsys.readouterr().out == text
    assert sorted(path.name for path in root.rglob("*.txt")) == ["benchmark_ihp.txt"]


def stopped(root, capsys, *arguments):
    code = main(["--root", str(root), "benchmark", *arguments])
    out, err = capsys.readouterr()
    assert code == 2
    assert out == ""
    assert not (root / "build" / "report").exists()
    return err.strip()


def test_unknown_kit(root, capsys):
    assert stopped(root, capsys, "--kit", "nokit") == "clinc: unknown kit 'nokit'; the kits are sky130, ihp"


def test_cell_of_the_other_kit(root, capsys):
    line = stopped(root, capsys, "--kit", "ihp", "--cell", "sky130_fd_sc_hd__inv_1")
    assert line.startswith("clinc: unknown cell sky130_fd_sc_hd__inv_1 for ihp; its cells are sg13g2_nor2_1")


def test_missing_netlist(root, capsys):
    line = stopped(root, capsys, "--kit", "sky130", "--cell", "sky130_fd_sc_hd__inv_1")
    netlist = root / "build" / "netlists" / "sky130" / "tt" / "sky130_fd_sc_hd__inv_1.sp"
    assert line.startswith(f"clinc: no netlist {netlist}; ")


@pytest.mark.parametrize("cell, complaint", [
    ("sky130_fd_sc_hd__inv_1", "do not fit the function of sky130_fd_sc_hd__inv_1"),
    ("sky130_fd_sc_hd__buf_1", "no .subckt sky130_fd_sc_hd__buf_1"),
])
def test_garbled_netlist(root, capsys, cell, complaint):
    netlist = root / "build" / "netlists" / "sky130" / "tt" / f"{cell}.sp"
    netlist.parent.mkdir(parents=True)
    shutil.copy(CELLS, netlist)
    line = stopped(root, capsys, "--kit", "sky130", "--cell", cell)
    assert line.startswith(f"clinc: {netlist}") and line.endswith(complaint)
    assert not (root / "build" / "run").exists()
