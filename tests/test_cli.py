import argparse
import os
import re
import shutil
from pathlib import Path

import pytest

from clinc.cli import RunError, main, named_noise_tasks

ROOT = Path(__file__).parent.parent
SHIPPED = {
    "sky130": "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib",
    "ihp": "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib",
}
MODELS = {
    "sky130": "sky130A/libs.tech/combined/corners/tt.spice",
    "ihp": "ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib",
}


@pytest.fixture
def root(tmp_path):
    """A working folder with the repository's locked tables and configurations, and nothing built."""
    folder = tmp_path / "root"
    shutil.copytree(ROOT / "signoff", folder / "signoff")
    return folder


def stopped(root, capsys, *arguments):
    """Runs clinc and returns its one line of complaint, after checking that nothing was built."""
    code = main(["--root", str(root), *arguments])
    out, err = capsys.readouterr()
    assert code == 2
    assert out == ""
    lines = err.splitlines()
    assert len(lines) == 1 and lines[0].startswith("clinc: ")
    assert not (root / "build").exists()
    return lines[0]


def test_unknown_kit(root, capsys):
    line = stopped(root, capsys, "run", "--kit", "nokit")
    assert line == "clinc: unknown kit 'nokit'; the kits are sky130, ihp"


def test_unknown_cell(root, capsys):
    line = stopped(root, capsys, "run", "--cell", "sky130_fd_sc_hd__nokit_1")
    assert line.startswith("clinc: unknown cell sky130_fd_sc_hd__nokit_1 for sky130; its cells are ")
    assert "sky130_fd_sc_hd__nand3_4" in line


def test_cell_of_the_other_kit(root, capsys):
    line = stopped(root, capsys, "run", "--kit", "ihp", "--cell", "sky130_fd_sc_hd__inv_1")
    assert line.startswith("clinc: unknown cell sky130_fd_sc_hd__inv_1 for ihp")


@pytest.mark.parametrize("kit", ["sky130", "ihp"])
def test_corner_missing_from_the_table(root, capsys, kit):
    line = stopped(root, capsys, "run", "--kit", kit, "--corner", "xx")
    assert line == f"clinc: {root}/signoff/{kit}.limits.toml: corner 'xx' is not in the table (tt, sf, fs, ll, hh)"


def test_missing_table(root, capsys):
    (root / "signoff" / "ihp.limits.toml").unlink()
    line = stopped(root, capsys, "run", "--kit", "ihp")
    assert line == f"clinc: {root}/signoff/ihp.limits.toml: no corner table"


@pytest.mark.parametrize("kit", ["sky130", "ihp"])
def test_missing_model_file(root, capsys, damaged_pdk, kit):
    missing = damaged_pdk(MODELS[kit])
    line = stopped(root, capsys, "run", "--kit", kit)
    assert line.startswith(f"clinc: missing model file {missing}")


@pytest.mark.parametrize("kit", ["sky130", "ihp"])
def test_garbled_liberty_header(root, capsys, damaged_pdk, kit):
    real = Path(os.environ["PDK_ROOT"], SHIPPED[kit]).read_text()
    header = real[:re.search(r"(?m)^[ \t]*cell\s*\(", real).start()]
    line_number = header[:header.index("time_unit")].count("\n") + 1
    garbled = damaged_pdk(SHIPPED[kit])
    garbled.write_text(re.sub(r'time_unit\s*:\s*"1ns"', 'time_unit : "1 fortnight"', header, count=1)
                       + "  cell (x) {\n  }\n}\n")
    line = stopped(root, capsys, "run", "--kit", kit)
    assert line == f"clinc: {garbled}:{line_number}: time_unit '1 fortnight' is not a unit of s"


@pytest.mark.parametrize("kit", ["sky130", "ihp"])
def test_missing_shipped_liberty(root, capsys, damaged_pdk, kit):
    missing = damaged_pdk(SHIPPED[kit])
    line = stopped(root, capsys, "run", "--kit", kit)
    assert line == f"clinc: {kit}: no shipped Liberty at {missing}"


def test_missing_rcx_rules(root, capsys, damaged_pdk):
    missing = damaged_pdk("sky130A/libs.tech/openlane/rules.openrcx.sky130A.nom.calibre")
    line = stopped(root, capsys, "run", "--kit", "sky130")
    assert str(missing) in line


def test_unset_pdk_root(root, capsys, monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    line = stopped(root, capsys, "run", "--kit", "sky130")
    assert "PDK_ROOT is not set" in line


def test_pending_of_the_repository(root, capsys):
    assert main(["--root", str(root), "pending"]) == 0
    assert capsys.readouterr().out.startswith("pending: ")


def test_pending_with_a_malformed_row(root, capsys):
    pending = root / "signoff" / "pending"
    pending.write_text(pending.read_text() + "clinc:ring too short\n")
    number = len(pending.read_text().splitlines())
    assert main(["--root", str(root), "pending"]) == 1
    assert capsys.readouterr().err == f"clinc: {pending}:{number}: clinc:ring needs a reason of three words or more\n"


def test_pending_with_an_accuracy_row(root, capsys):
    pending = root / "signoff" / "pending"
    pending.write_text(pending.read_text() + "sky130:second:tt energy misses its bound\n")
    number = len(pending.read_text().splitlines())
    assert main(["--root", str(root), "pending"]) == 1
    assert f"{pending}:{number}: sky130:second:tt is an accuracy gate and can't be pending" in capsys.readouterr().out


def parsers(monkeypatch):
    """The parser of main() and of each sub-command, caught before any argument is read."""
    caught = []

    def catch(parser, *arguments, **options):
        caught.append(parser)
        raise SystemExit(0)

    monkeypatch.setattr(argparse.ArgumentParser, "parse_args", catch)
    with pytest.raises(SystemExit):
        main([])
    top = caught[0]
    commands = next(action for action in top._actions if isinstance(action, argparse._SubParsersAction))
    return {"clinc": top, **commands.choices}


def test_every_option_has_help(monkeypatch):
    found = parsers(monkeypatch)
    assert sorted(found) == ["benchmark", "check", "clinc", "liberty", "pending", "record", "report", "run", "verify"]
    bare = [f"{name} {'/'.join(action.option_strings) or action.dest}"
            for name, parser in found.items() for action in parser._actions
            if not (action.help or "").strip() or action.help == argparse.SUPPRESS]
    assert bare == []


@pytest.mark.parametrize("command, option, shown", [
    ("clinc", "--root", "for example"),
    ("run", "--kit", "sky130, ihp"),
    ("run", "--corner", "for example tt"),
    ("run", "--corner", "every corner of signoff/<kit>.limits.toml"),
    ("liberty", "--corner", "for example hh"),
    ("verify", "--corner", "for example hh"),
    ("report", "--corner", "for example hh"),
    ("run", "--cell", "for example sky130_fd_sc_hd__inv_1"),
    ("run", "--jobs", "worker processes"),
    ("verify", "--kit", "sky130, ihp"),
    ("verify", "--jobs", "worker processes"),
    ("benchmark", "--kit", "sky130, ihp"),
    ("benchmark", "--cell", "for example sg13g2_inv_1"),
    ("benchmark", "--runs", "transient runs"),
])
def test_option_help_gives_a_unit_or_example(monkeypatch, command, option, shown):
    parser = parsers(monkeypatch)[command]
    action = next(action for action in parser._actions if option in action.option_strings)
    assert shown in action.help


# corners

def test_default_corners_are_those_of_the_locked_tables(root):
    from clinc.cli import locked_corners

    assert locked_corners(ROOT, ["sky130", "ihp"]) == ["tt", "sf", "fs", "ll", "hh"]
    assert locked_corners(ROOT, ["ihp"], ["hh", "tt"]) == ["hh", "tt"]
    path = root / "signoff" / "ihp.limits.toml"
    path.write_text(path.read_text().split('[[corner]]\nname = "sf"')[0])
    assert locked_corners(root, ["ihp"]) == ["tt"]
    assert locked_corners(root, ["ihp", "sky130"]) == ["tt", "sf", "fs", "ll", "hh"]


def test_default_corners_of_a_missing_table_stop_the_run(root, capsys):
    (root / "signoff" / "ihp.limits.toml").unlink()
    assert stopped(root, capsys, "run", "--kit", "ihp").endswith("signoff/ihp.limits.toml: no corner table")


# the fixed CI sample

def test_sample_comes_from_the_sample_configurations():
    from clinc.cli import selection

    chosen = selection(ROOT, ["sky130", "ihp"], sample=True)
    assert chosen == {"sky130": ["sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__nand2_1",
                                 "sky130_fd_sc_hd__mux2_1"],
                      "ihp": ["sg13g2_inv_1", "sg13g2_buf_1", "sg13g2_nor2_1", "sg13g2_xor2_1"]}
    assert selection(ROOT, ["ihp"])["ihp"] == ["sg13g2_nor2_1", "sg13g2_inv_1", "sg13g2_buf_1", "sg13g2_xor2_1"]


@pytest.mark.parametrize("text, words", [
    (None, "no \\[library\\] cells"),
    ("[library]\nnetlist = 'x'\n", "no \\[library\\] cells"),
    ("[library\ncells = ['sg13g2_inv_1']\n", "no \\[library\\] cells"),
    ("[library]\ncells = 'sg13g2_inv_1'\n", "not a list of cell names"),
    ("[library]\ncells = []\n", "not a list of cell names"),
    ("[library]\ncells = ['sg13g2_inv_1', 'nokit_inv_1']\n", "unknown cell nokit_inv_1"),
])
def test_missing_or_garbled_sample_stops_the_run(root, capsys, text, words):
    path = root / "signoff" / "ihp-sample.toml"
    if text is None:
        path.unlink()
    else:
        path.write_text(text)
    assert re.search(words, stopped(root, capsys, "run", "--kit", "ihp", "--sample"))


def test_named_noise_task_narrows_every_chosen_cell():
    noise = {"sky130/hh/inv_1": [("A", "Y", False, None), ("A", "Y", True, None)],
             "sky130/hh/nand2_1": [("A", "Y", False, None), ("B", "Y", False, None)],
             "sky130/hh/buf_1": [("A", "X", False, None)],
             "sky130/hh/mux2_1": [("S", "X", False, "A0=0,A1=1"), ("S", "X", False, "A0=1,A1=0")]}
    assert named_noise_tasks(noise, ["A-Y_low"]) == {"sky130/hh/inv_1": [("A", "Y", False, None)],
                                                     "sky130/hh/nand2_1": [("A", "Y", False, None)],
                                                     "sky130/hh/buf_1": [], "sky130/hh/mux2_1": []}
    assert named_noise_tasks(noise, ["S-X_low@A0=1,A1=0"])["sky130/hh/mux2_1"] == [("S", "X", False, "A0=1,A1=0")]
    with pytest.raises(RunError, match="no chosen cell has the noise task A-Y_middle, B-X_low"):
        named_noise_tasks(noise, ["A-Y_low", "A-Y_middle", "B-X_low"])


def test_noise_task_with_timing_only_stops_the_run(root, capsys):
    line = stopped(root, capsys, "run", "--kit", "sky130", "--timing-only", "--noise-task", "A-Y_low")
    assert line == "clinc: --timing-only builds no noise task, so --noise-task has nothing to name"


def test_left_out_list_holds_noise_tables_and_no_timing_arc():
    from clinc.cli import left_out_tables

    shard = {"cell": "sky130_fd_sc_hd__mux2_1",
             "noise_tables": ["S-X@A0=1,A1=0/noise_immunity_low", "S-X@A0=1,A1=0/propagated_noise_high"],
             "failed": [{"what": "S-X/fall", "reason": "does not settle"},
                        {"what": "S-X@A0=1,A1=0/noise_immunity_low", "reason": "bracket still wider"}]}
    assert left_out_tables("sky130", "sf", [shard]) == {
        "clinc:omitted:sky130/sf/sky130_fd_sc_hd__mux2_1/S-X@A0=1,A1=0/noise_immunity_low": "bracket still wider"}
    assert left_out_tables("sky130", "sf", [{**shard, "noise_tables": []}]) == {}
