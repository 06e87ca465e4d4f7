import math
import os
import shutil
import subprocess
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


def moving_measure(root, kit_name, cell_name, folder, runs, batch_points, corner_name):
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


def test_points_alone_without_before(root, capsys):
    line = stopped(root, capsys, "--no-points")
    assert line == "clinc: --no-points leaves nothing to do without --before"


def test_before_with_an_unknown_kit(root, capsys):
    line = stopped(root, capsys, "--before", "HEAD", "--kit", "nokit")
    assert line == "clinc: unknown kit 'nokit'; the kits are sky130, ihp"


def test_before_with_an_unknown_corner(root, capsys):
    line = stopped(root, capsys, "--before", "HEAD", "--kit", "ihp", "--corner", "xx")
    assert line.startswith("clinc: ") and "corner 'xx' is not in the table" in line
    assert not (root / "build").exists()


# before and after, on planted trees

CASES = Path(__file__).parent / "cases" / "benchmark"


def planted(tmp_path, name):
    tree = tmp_path / name
    shutil.copytree(CASES / name, tree / "build")
    return tree


@pytest.fixture
def trees(tmp_path):
    return planted(tmp_path, "before"), planted(tmp_path, "after")


@pytest.mark.parametrize("values, middle", [([3, 1, 2], 2), ([7], 7), ([4, 1, 3, 2], 2.5), ([9000, 7000], 8000)])
def test_median_of_odd_and_even_counts(values, middle):
    assert benchmark.median(values) == middle


@pytest.mark.parametrize("values", [[12000, 9000], [9000, 12000], [7000, 12000, 8000]])
def test_largest_in_either_order(values):
    assert benchmark.largest(values) == 12000


@pytest.mark.parametrize("function", [benchmark.median, benchmark.largest])
def test_no_values(function):
    with pytest.raises(benchmark.BenchmarkError, match="no values"):
        function([])


def noise_row(band, error, bound, cell="sg13g2_inv_1"):
    from clinc.verify import Row

    return Row("ihp", "tt", cell, "noise", "noise_immunity_low", "A-Y rest low", "width 1e-10 s", 0.6, 0.6, error,
               bound, "V", band, True, "", "d")


@pytest.mark.parametrize("order", [1, -1])
def test_worst_in_either_order(order):
    rows = [noise_row("accuracy", 0.009, 0.02), noise_row("accuracy", -0.012, 0.02, "sg13g2_nor2_1"),
            noise_row("safe", 0.03, 0.015), noise_row("narrow", -0.02, 0.0), noise_row("narrow", -0.005, 0.0),
            noise_row("accuracy", None, None), noise_row("accuracy", 2e-12, math.inf)][::order]
    found = benchmark.worst_noise(rows)
    score, row = found["worst"]
    assert score == pytest.approx(0.6) and row.cell == "sg13g2_nor2_1"
    assert found["narrow"].error == -0.005
    assert (found["unjudged"], found["rows"]) == (1, 7)


def test_safe_side_counts_a_table_below_the_run():
    score, row = benchmark.worst_noise([noise_row("accuracy", 0.01, 0.02), noise_row("safe", -0.012, 0.015)])["worst"]
    assert row.band == "safe" and score == pytest.approx(0.8)


@pytest.mark.parametrize("after, before, met", [(100.0, 300.0, True), (99.999, 300.0, True), (100.001, 300.0, False),
                                                (1.0, 3.0, True), (1.0000001, 3.0, False)])
def test_goal_of_a_third(after, before, met):
    assert benchmark.within_goal(after, before) is met


def test_ratio_needs_a_figure_before():
    assert benchmark.ratio(100.0, 300.0) == pytest.approx(1 / 3)
    with pytest.raises(benchmark.BenchmarkError, match="no ratio"):
        benchmark.ratio(100.0, 0.0)


def test_part_of_an_old_commit_records_no_phases():
    part = benchmark.read_part(CASES / "before" / "shards" / "ihp" / "tt" / "sg13g2_inv_1" / "A-Y_low.json")
    assert part["runs"] == 9000 and part["phases"] is None and part["lengths"] is None


def test_part_with_phases():
    part = benchmark.read_part(CASES / "after" / "shards" / "ihp" / "tt" / "sg13g2_inv_1" / "A-Y_low.json")
    assert part["phases"]["immunity plane"] == {"runs": 1800, "seconds": 56.0, "points": 900000}
    assert list(part["lengths"]) == ["<=250", "<=500", ">4000"]


@pytest.mark.parametrize("name, words", [
    ("part_not_json.json", "not a noise part"),
    ("part_runs_text.json", "runs is 'many', not a count"),
    ("part_negative_runs.json", "runs is -1, not a count"),
    ("part_no_seconds.json", "seconds is None, not a number of seconds"),
    ("part_phase_without_seconds.json", "phases 'domain' is .* not runs, seconds and points"),
    ("part_phases_alone.json", "phases recorded alone, without lengths"),
])
def test_garbled_part_fails(name, words):
    with pytest.raises(benchmark.BenchmarkError, match=words):
        benchmark.read_part(CASES / "garbled" / name)


@pytest.mark.parametrize("name, words", [
    ("tasks_cpu_text.csv", "cannot read"),
    ("tasks_no_cpu_column.csv", "lack"),
    ("tasks_no_cpu.csv", "A-Y_low \\(noise\\) has no CPU figure"),
    ("tasks_failed.csv", "A-Y_low \\(noise, failed\\) did not finish"),
    ("tasks_unknown_kind.csv", "kind clinc.extra.task"),
    ("missing.csv", "missing"),
])
def test_garbled_tasks_fail(name, words):
    with pytest.raises(benchmark.BenchmarkError, match=words):
        benchmark.read_cpu(CASES / "garbled" / name)


def test_cpu_of_each_task():
    cpu = benchmark.read_cpu(CASES / "before" / "report" / "tasks.csv")
    assert cpu[("noise", "ihp/tt/sg13g2_inv_1/A-Y_low")] == 300.0
    assert cpu[("verify noise", "ihp/tt/sg13g2_nor2_1")] == 50.0
    assert len(cpu) == 8


def test_tree_figures(trees):
    before, after = (benchmark.read_tree(tree) for tree in trees)
    old, new = benchmark.group_figures(before, "ihp", "tt"), benchmark.group_figures(after, "ihp", "tt")
    assert (old["tables"], old["median"], old["largest"]) == (4, 8500, 12000)
    assert (new["tables"], new["median"], new["largest"]) == (4, 3450, 4100)
    assert (old["noise"], old["characterise"], old["verify"]) == (1220.0, 1270.0, 90.0)
    assert (new["noise"], new["characterise"], new["verify"]) == (409.0, 459.0, 85.0)
    assert old["phases"] is None and old["lengths"] is None
    assert new["phases"]["immunity plane"] == {"runs": 9100, "seconds": 243.0, "points": 3800000}
    assert benchmark.ordered(new["lengths"], "lengths") == ["<=250", "<=500", "<=1000", ">4000"]
    assert benchmark.ordered(new["phases"], "phases") == ["rejection widths", "domain", "immunity plane", "table fill"]
    score, row = before["groups"][("ihp", "tt")]["noise"]["worst"]
    assert score == pytest.approx(0.8) and row.cell == "sg13g2_nor2_1" and row.band == "safe"


def test_report_of_the_planted_trees(trees):
    text = benchmark.render(*(benchmark.read_tree(tree) for tree in trees))
    lines = text.splitlines()
    assert lines[0] == "clinc benchmark: fc65c44aaaaa before, 08de0f4bbbbb after"
    assert lines[7].split() == ["ihp/tt/sg13g2_inv_1/A-Y_low", "9000", "3000", "0.333", "300.0", "100.0", "0.333"]
    assert "only before: ihp/tt/sg13g2_nor2_1/B-Y_low, 8000 runs, 280.0 s of CPU" in lines
    assert "only after: ihp/tt/sg13g2_nor2_1/B-Y_high, 3900 runs, 90.0 s of CPU" in lines
    assert not any(line.startswith("ihp/tt/sg13g2_nor2_1/B-Y") for line in lines)
    start = lines.index("ihp/tt")
    assert lines[start + 3].split()[-3:] == ["8500", "3450", "0.406"]
    assert lines[start + 4].split()[-3:] == ["12000", "4100", "0.342"]
    assert lines[start + 7].split()[-3:] == ["1270.0", "459.0", "0.361"]
    assert ("  CPU of the noise tasks of the 3 tables in both trees: 940.0 s before, 319.0 s after, ratio 0.339, "
            "above a third") in lines
    assert ("  worst noise error after: 0.900 of its bound, sg13g2_inv_1 A-Y rest low noise_immunity_low accuracy at "
            "width 1.2e-10 s, load 2e-15 F") in lines
    assert "  least narrow margin before: table -9.5 mV against the run, sg13g2_inv_1 A-Y rest low at " \
           "width 8e-12 s, load 3e-15 F" in lines
    assert "  verify noise rows: 5 before, 0 without a verdict; 5 after, 1 without a verdict" in lines
    assert "  phases before: not recorded" in lines and "  run lengths before: not recorded" in lines
    start = lines.index("  phases after:")
    assert lines[start + 1].split() == ["phase", "runs", "share", "seconds", "share", "points", "a", "run"]
    assert lines[start + 2].split() == ["rejection", "widths", "300", "2.2%", "8.0", "2.1%", "300"]
    assert lines[start + 6].split() == ["total", "13500", "100.0%", "374.0", "100.0%", "381"]
    assert "points per second" not in text


@pytest.mark.parametrize("cpu, verdict", [("73.000", "313.0 s after, ratio 0.333, within a third"),
                                          ("74.000", "314.0 s after, ratio 0.334, above a third")])
def test_tables_around_a_third(trees, cpu, verdict):
    tasks = trees[1] / "build" / "report" / "tasks.csv"
    tasks.write_text(tasks.read_text().replace("79.000", cpu))
    text = benchmark.render(*(benchmark.read_tree(tree) for tree in trees))
    assert f"  CPU of the noise tasks of the 3 tables in both trees: 940.0 s before, {verdict}" in text.splitlines()


def test_missing_part_fails(trees):
    part = trees[1] / "build" / "shards" / "ihp" / "tt" / "sg13g2_inv_1" / "A-Y_high.json"
    part.unlink()
    with pytest.raises(benchmark.BenchmarkError, match=f"{part}: missing"):
        benchmark.read_tree(trees[1])


def test_parts_of_two_commits_fail(trees):
    shutil.copy(CASES / "before" / "shards" / "ihp" / "tt" / "sg13g2_inv_1" / "A-Y_high.json",
                trees[1] / "build" / "shards" / "ihp" / "tt" / "sg13g2_inv_1" / "A-Y_high.json")
    after = benchmark.read_tree(trees[1])
    with pytest.raises(benchmark.BenchmarkError, match="1 of 4 noise parts record no phases"):
        benchmark.group_figures(after, "ihp", "tt")


@pytest.mark.parametrize("source, target, words", [
    ("tasks_cpu_text.csv", "report/tasks.csv", "cannot read"),
    ("noise_wrong_header.csv", "verify/noise_ihp_tt.csv", "header"),
    ("run_no_corners.json", "report/run.json", "no commit, command, chosen cells and corners"),
    ("part_not_json.json", "shards/ihp/tt/sg13g2_nor2_1/A-Y_low.json", "not a noise part"),
])
def test_garbled_tree_fails(trees, source, target, words):
    shutil.copy(CASES / "garbled" / source, trees[0] / "build" / target)
    with pytest.raises(benchmark.BenchmarkError, match=words):
        benchmark.read_tree(trees[0])


@pytest.mark.parametrize("target", ["report/tasks.csv", "report/run.json", "verify/noise_ihp_tt.csv"])
def test_missing_tree_file_fails(trees, target):
    (trees[0] / "build" / target).unlink()
    with pytest.raises(benchmark.BenchmarkError, match="missing"):
        benchmark.read_tree(trees[0])


def test_cell_without_verify_task_fails(trees):
    tasks = trees[0] / "build" / "report" / "tasks.csv"
    tasks.write_text("".join(line for line in tasks.read_text().splitlines(True)
                             if not line.startswith("ihp/tt/sg13g2_nor2_1,clinc.verify")))
    with pytest.raises(benchmark.BenchmarkError, match="no verify noise task of ihp/tt/sg13g2_nor2_1"):
        benchmark.read_tree(trees[0])


def test_points_in_the_report(trees):
    found = {"kit": "ihp", "corner": "tt", "cell": "sg13g2_inv_1", "runs": 50, "batch_points": 4,
             "shared_load_s": 0.51, "shared_points_per_s": 48.25, "shared_memory_100_mb": None,
             "shared_memory_end_mb": 121.4, "batch_points_per_s": 3.125}
    lines = benchmark.render(*(benchmark.read_tree(tree) for tree in trees), found).splitlines()
    assert lines[-2:] == [
        "points per second, ihp sg13g2_inv_1 at tt: 48.2 in one session over 50 runs, 3.12 with ngspice -b per point "
        "over 4 points",
        "peak memory of the session process: not read after 100 runs, because fewer ran, 121 MB after 50 runs; "
        "deck load 0.51 s"]


def test_run_arguments():
    assert benchmark.run_arguments(None, None, ["tt"], 2) == ["run", "--sample", "--corner", "tt", "--jobs", "2"]
    assert benchmark.run_arguments(["ihp"], ["sg13g2_inv_1"], ["tt", "hh"], 4) == [
        "run", "--kit", "ihp", "--cell", "sg13g2_inv_1", "--corner", "tt", "--corner", "hh", "--jobs", "4"]


# work trees and runs, with a stand-in for clinc run

def git(folder, *arguments):
    return subprocess.run(["git", *arguments], cwd=folder, capture_output=True, text=True, check=True).stdout.strip()


@pytest.fixture
def repository(tmp_path, monkeypatch):
    for name in ("AUTHOR", "COMMITTER"):
        monkeypatch.setenv(f"GIT_{name}_NAME", "clinc tests")
        monkeypatch.setenv(f"GIT_{name}_EMAIL", "tests@clinc.invalid")
    folder = tmp_path / "repository"
    shutil.copytree(CASES / "fake", folder)
    shutil.copytree(CASES / "before", folder / "planted")
    (folder / ".gitignore").write_text("build/\n__pycache__/\n")
    git(folder, "init", "--quiet")
    git(folder, "add", ".")
    git(folder, "commit", "--quiet", "-m", "before")
    first = git(folder, "rev-parse", "HEAD")
    shutil.rmtree(folder / "planted")
    shutil.copytree(CASES / "after", folder / "planted")
    git(folder, "add", "--all")
    git(folder, "commit", "--quiet", "-m", "after")
    return folder, first


def test_before_and_after_with_a_stand_in(repository):
    folder, first = repository
    path, text = benchmark.compare(folder, first[:9], ["run", "--kit", "ihp", "--jobs", "2"])
    tree = folder / "build" / "benchmark" / git(folder, "rev-parse", "--short", first)
    assert path == folder / "build" / "report" / "benchmark.txt" and path.read_text() == text
    assert text.splitlines()[0] == f"clinc benchmark: {first[:12]} before, {git(folder, 'rev-parse', '--short=12', 'HEAD')} after"
    assert f"before: {first[:12]}, python -m clinc run --kit ihp --jobs 2 in {tree}" in text.splitlines()
    assert (folder / "build" / "benchmark" / f"{tree.name}.log").read_text() == "fake run run --kit ihp --jobs 2\n"
    assert "only before: ihp/tt/sg13g2_nor2_1/B-Y_low, 8000 runs, 280.0 s of CPU" in text

    # the second benchmark reuses the work tree
    again = benchmark.compare(folder, first, ["run", "--kit", "ihp", "--jobs", "2"])[1]
    assert again == text
    assert git(folder, "worktree", "list").count("\n") == 1


def test_folder_in_the_way_is_left_alone(repository):
    folder, first = repository
    tree = folder / "build" / "benchmark" / git(folder, "rev-parse", "--short", first)
    tree.mkdir(parents=True)
    (tree / "notes.txt").write_text("kept\n")
    with pytest.raises(benchmark.BenchmarkError, match="exists and is not a work tree"):
        benchmark.checkout(folder, first)
    assert (tree / "notes.txt").read_text() == "kept\n"


def test_changed_work_tree_is_not_run(repository):
    folder, first = repository
    _, tree = benchmark.checkout(folder, first)
    (tree / "clinc" / "__init__.py").write_text("changed = True\n")
    with pytest.raises(benchmark.BenchmarkError, match="holds changes of its own"):
        benchmark.checkout(folder, first)


def test_unknown_commit(repository):
    with pytest.raises(benchmark.BenchmarkError, match="no commit nokit in"):
        benchmark.checkout(repository[0], "nokit")


def test_failing_run_fails(tmp_path):
    tree = tmp_path / "failing"
    shutil.copytree(CASES / "failing", tree)
    log = tmp_path / "logs" / "failing.log"
    with pytest.raises(benchmark.BenchmarkError) as caught:
        benchmark.run_tree(tree, ["run", "--sample"], log)
    assert str(caught.value).startswith(f"python -m clinc run --sample in {tree} exited 2; its output is in {log}")
    assert "clinc: no netlist for sg13g2_inv_1" in str(caught.value)


def test_run_without_records_fails(tmp_path):
    tree = tmp_path / "quiet"
    shutil.copytree(CASES / "failing", tree)
    (tree / "clinc" / "__main__.py").write_text("")
    with pytest.raises(benchmark.BenchmarkError, match="did not write .*run.json"):
        benchmark.run_tree(tree, ["run"], tmp_path / "quiet.log")


def test_tree_without_its_own_clinc_fails(tmp_path):
    tree = tmp_path / "empty"
    tree.mkdir()
    with pytest.raises(benchmark.BenchmarkError, match="imports clinc from .* in the main process|cannot import clinc"):
        benchmark.check_import(tree)
    assert not (tree / "build").exists()


def test_median_of_two_tables_ends_in_a_half(trees):
    part = trees[1] / "build" / "shards" / "ihp" / "tt" / "sg13g2_inv_1" / "A-Y_low.json"
    part.write_text(part.read_text().replace('"runs": 3000', '"runs": 3001'))
    lines = benchmark.render(*(benchmark.read_tree(tree) for tree in trees)).splitlines()
    start = lines.index("ihp/tt")
    assert lines[start + 3].split()[-3:] == ["8500", "3450.5", "0.406"]
