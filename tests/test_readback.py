import json
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from clinc.header import read_header
from clinc.liberty import write_library
from clinc.verify import read_rows, write_rows
from clinc.verify.readback import ReadbackError, expected_tables, readback

ROOT = Path(__file__).resolve().parents[1]
HEADER = ROOT / "tests" / "cases" / "liberty" / "header.lib"
SHARDS = sorted((ROOT / "tests" / "cases" / "readback").glob("*.json"))
FAULT = ROOT / "tests" / "faults" / "noise_width_ps.patch"
LIBRARY = "clinc_case_tt_025C_1v80.lib"
COMMIT = "0123456789abcdef0123456789abcdef01234567"
WIDTH = ("case_inv", "Y", "A", None, "propagated_noise_width_high")
WRITE = """
import json
import sys
from pathlib import Path

import clinc
from clinc.header import read_header
from clinc.liberty import write_library

shards = [json.loads(Path(name).read_text()) for name in sys.argv[3:]]
write_library(read_header(sys.argv[1]), shards, sys.argv[2], "clinc liberty", "0" * 40)
print(clinc.__file__)
"""


@pytest.fixture(scope="module")
def header():
    return read_header(HEADER)


def shards():
    return [json.loads(path.read_text()) for path in SHARDS]


def write(header, folder, chosen=None):
    path = folder / LIBRARY
    assert write_library(header, chosen or shards(), path, "clinc liberty", COMMIT) == []
    return path


def check(path, header, expected=None):
    return readback(path, header, expected or expected_tables(shards()), "sky130", "tt")


def failures(rows):
    return [row for row in rows if not row.passed]


def edit(path, group, old, new):
    """Replaces the first old after the first group of that name."""
    text = path.read_text()
    start = text.index(f"{group} (")
    at = text.index(old, start)
    path.write_text(text[:at] + new + text[at + len(old):])


def flat(table):
    for item in table:
        if isinstance(item, list):
            yield from flat(item)
        else:
            yield item


def test_round_trip(header, tmp_path):
    path = write(header, tmp_path)
    expected = expected_tables(shards())
    rows = check(path, header, expected)
    assert len(expected) == 16
    assert sorted((row.cell, row.table, row.item) for row in rows) == sorted(
        (cell, name, f"{related}-{pin}") for cell, pin, related, _, name in expected)
    assert failures(rows) == []
    assert {row.check for row in rows} == {"readback"}
    units = {row.table: row.unit for row in rows}
    assert units["noise_immunity_low"] == "V" and units["propagated_noise_width_low"] == "s"
    assert units["propagated_noise_height_high"] == "V" and units["propagated_noise_peak_time_ratio_low"] == ""
    write_rows(tmp_path / "readback.csv", rows)
    assert read_rows(tmp_path / "readback.csv") == rows


def test_case_values_all_differ():
    numbers = []
    for shard in shards():
        for entry in shard["noise"]:
            numbers += list(flat(entry["immunity"]["values"]))
            numbers += [v for key in ("height", "width", "peak_time_ratio")
                        for v in flat(entry["propagation"][key])]
    assert len(numbers) == len(set(numbers)) == 4 * 6 + 12 * 18


@pytest.mark.parametrize("sign", [1, -1])
def test_sixth_written_digit_fails(header, tmp_path, sign):
    path = write(header, tmp_path)
    value = shards()[0]["noise"][0]["immunity"]["values"][1][0]
    written = format(value, ".6g")
    changed = format(float(written) + sign * 10 ** (math.floor(math.log10(value)) - 5), ".6g")
    assert len(written) == len(changed) == 8 and written[:-1] == changed[:-1]
    edit(path, "noise_immunity_low", written, changed)
    (row,) = failures(check(path, header))
    assert (row.cell, row.table, row.item, row.unit) == ("case_inv", "noise_immunity_low", "A-Y", "V")
    assert row.note.endswith("values[1][0] differs") and str(path) in row.note
    assert row.model == float(changed) and row.direct == value


@pytest.mark.parametrize("steps, passed", [(2, True), (4, False)])
def test_seventh_judged_digit(header, tmp_path, steps, passed):
    path = write(header, tmp_path)
    expected = expected_tables(shards())
    value = expected[WIDTH]["values"][2][1][0]
    changed = value + steps * 10 ** (math.floor(math.log10(value)) - 6)
    assert (format(changed / 1e-9, ".6g") == format(value / 1e-9, ".6g")) is passed
    expected[WIDTH]["values"][2][1][0] = changed
    rows = check(path, header, expected)
    if passed:
        assert failures(rows) == []
    else:
        (row,) = failures(rows)
        assert (row.table, row.unit) == ("propagated_noise_width_high", "s")
        assert row.note.endswith("values[2][1][0] differs")
        assert row.direct == changed and row.model == pytest.approx(value, rel=1e-5)


def test_index_fails(header, tmp_path):
    path = write(header, tmp_path)
    edit(path, "propagated_noise_height_high", "0.002, 0.016", "0.002, 0.0160001")
    (row,) = failures(check(path, header))
    assert (row.cell, row.table, row.unit) == ("case_inv", "propagated_noise_height_high", "F")
    assert row.note.endswith("index_3[1] differs")
    assert row.model == pytest.approx(1.60001e-14) and row.direct == 1.6e-14


def test_written_but_not_judged(header, tmp_path):
    path = write(header, tmp_path)
    expected = expected_tables(shards())
    del expected[WIDTH]
    (row,) = failures(check(path, header, expected))
    assert (row.cell, row.table, row.item) == ("case_inv", "propagated_noise_width_high", "A-Y")
    assert row.note.endswith("written but not judged")


def test_judged_but_not_written(header, tmp_path):
    chosen = shards()
    del chosen[1]["noise"][1]["immunity"]
    path = write(header, tmp_path, chosen)
    (row,) = failures(check(path, header))
    assert (row.cell, row.table, row.item) == ("case_nand2", "noise_immunity_high", "B-Y")
    assert row.note.endswith("judged but not written")
    assert failures(check(path, header, expected_tables(chosen))) == []


def test_left_out_cell_is_not_expected():
    expected = expected_tables(shards(), [("case_nand2", "timing failed")])
    assert {cell for cell, *_ in expected} == {"case_inv"}
    assert len(expected) == 8


@pytest.mark.parametrize("group, old, new, note", [
    ("noise_immunity_low", "values (", 'values ("0.1, 0.2, 0.3", ', "values row 0 holds 3 values, index_2 2"),
    ("noise_immunity_low", 'values ("', 'values ("0.8x, 0.1", "', "values row 0 '0.8x, 0.1' is not a list"),
    ("propagated_noise_width_high", "index_2 (\"0.18,", "index_2 (\"0.18, 0.5,", "index_2 holds 4 values"),
    ("noise_immunity_low", "index_1 (", "index_1 (\"1, 2, 3\");\n index_1 (", "index_1 is not written once"),
    ("noise_immunity_low", '("noise_3x2")', '("propagation_3x3x2")', "template propagation_3x3x2 is"),
])
def test_garbled_group_fails(header, tmp_path, group, old, new, note):
    path = write(header, tmp_path)
    edit(path, group, old, new)
    (row,) = failures(check(path, header))
    assert row.table == group and row.cell == "case_inv" and note in row.note


def test_values_row_missing_fails(header, tmp_path):
    path = write(header, tmp_path)
    text = path.read_text()
    start = text.index("noise_immunity_low (")
    first = text.index('values ("', start) + len("values (")
    second = text.index('"', text.index(", \\", first) + 3)
    path.write_text(text[:first] + text[second:])
    (row,) = failures(check(path, header))
    assert row.table == "noise_immunity_low" and "values hold 4 numbers, the indices 3x2" in row.note


def test_group_twice_or_outside_timing_fails(header, tmp_path):
    path = write(header, tmp_path)
    text = path.read_text()
    start = text.index("    noise_immunity_low (")
    end = text.index("}", start) + 1
    group = text[start:end]
    pin = text.index('pin ("A") {')
    path.write_text(text[:pin + 12] + "\n" + group + text[pin + 12:end] + "\n" + group + text[end:])
    rows = failures(check(path, header))
    assert [(row.table, row.item) for row in rows] == [("noise_immunity_low", ""), ("noise_immunity_low", "A-Y")]
    assert "placed in cell/pin, not in cell/pin/timing" in rows[0].note
    assert rows[1].note.endswith("written 2 times")


@pytest.mark.parametrize("damage, words", [
    (lambda text: text[:len(text) // 2], "does not parse"),
    (lambda text: "", "does not parse"),
    (lambda text: text.replace('time_unit : "1ns"', 'time_unit : "1ps"'), 'time_unit is "1ps"'),
    (lambda text: text.replace("capacitive_load_unit (1, pf)", "capacitive_load_unit (1, ff)"),
     "capacitive_load_unit is"),
])
def test_garbled_library_raises(header, tmp_path, damage, words):
    path = write(header, tmp_path)
    path.write_text(damage(path.read_text()))
    with pytest.raises(ReadbackError, match=LIBRARY) as error:
        check(path, header)
    assert words in str(error.value)


def test_missing_library_raises(header, tmp_path):
    with pytest.raises(ReadbackError, match="nokit.lib: cannot read"):
        check(tmp_path / "nokit.lib", header)


@pytest.mark.parametrize("change, words", [
    (lambda s: s["noise"][0]["immunity"].update(values=[[1.0, 2.0]]), "values have shape (1, 2), the indices (3, 2)"),
    (lambda s: s["noise"][0]["propagation"].pop("index_3"), "index_3 is not a list of numbers"),
    (lambda s: s["noise"][0]["immunity"]["values"][0].__setitem__(0, "high"), "values are not a table"),
    (lambda s: s["noise"].append(s["noise"][0]), "is given twice"),
])
def test_garbled_shard_raises(change, words):
    chosen = shards()
    change(chosen[0])
    with pytest.raises(ReadbackError, match="case_inv") as error:
        expected_tables(chosen)
    assert words in str(error.value)


def copy_writer(folder):
    tree = folder / "tree"
    shutil.copytree(ROOT / "clinc", tree / "clinc", ignore=shutil.ignore_patterns("__pycache__"))
    return tree


def write_with(tree, path):
    done = subprocess.run([sys.executable, "-c", WRITE, str(HEADER), str(path), *map(str, SHARDS)],
                          cwd=tree, env=dict(os.environ, PYTHONPATH=str(tree)),
                          capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stderr
    assert Path(done.stdout.strip()).is_relative_to(tree)


def test_planted_width_in_ps_fails(header, tmp_path):
    tree = copy_writer(tmp_path)
    clean = tmp_path / "clean" / LIBRARY
    write_with(tree, clean)
    assert failures(check(clean, header)) == []

    before = (tree / "clinc" / "liberty.py").read_text()
    with FAULT.open() as patch_file:
        done = subprocess.run(["patch", "-p1", "--batch"], cwd=tree, stdin=patch_file, capture_output=True,
                              text=True, timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr
    assert (tree / "clinc" / "liberty.py").read_text() != before

    faulty = tmp_path / "faulty" / LIBRARY
    write_with(tree, faulty)
    rows = check(faulty, header)
    failed = failures(rows)
    assert len(rows) == 16
    assert sorted((row.cell, row.table) for row in failed) == [
        ("case_inv", "propagated_noise_width_high"), ("case_inv", "propagated_noise_width_low"),
        ("case_nand2", "propagated_noise_width_high"), ("case_nand2", "propagated_noise_width_low")]
    for row in failed:
        assert row.note.endswith("values[0][0][0] differs") and row.unit == "s"
        assert row.model / row.direct == pytest.approx(1000, rel=1e-5)
