from pathlib import Path

import pytest

from clinc.verify.rows import COLUMNS, Row, RowError, read_rows, replace_rows, worst, write_rows

CASE = Path(__file__).parent / "cases" / "verify" / "rows.csv"

ROWS = [
    Row("sky130", "tt", "sky130_fd_sc_hd__inv_1", "second", "capacitance", "A/rise_capacitance",
        "slew 6.667 ps, load 0.5 fF", 1.01e-15, 1e-15, 1.0000000000000009, 2.0, "%", "accuracy", True),
    Row("ihp", "tt", "path", "paths", "delay", "fall", "slew 0.05 ns, load 0.005 pF", 120.0, 100.0, 20.0, 10.0, "%",
        "accuracy", False, "delays in ps"),
    Row("sky130", "tt", "parity4", "map", "mapping", "instances", "", None, None, None, 0.0, "instances", "accuracy",
        False, 'Yosys failed; ERROR: ABC: "map", exit 1'),
]


def edited(tmp_path, old, new):
    text = CASE.read_text()
    assert old in text
    path = tmp_path / "rows.csv"
    path.write_text(text.replace(old, new, 1))
    return path


# round trip

def test_case_file_reads_as_written():
    assert read_rows(CASE) == ROWS


def test_round_trip(tmp_path):
    path = tmp_path / "verify" / "rows.csv"
    write_rows(path, ROWS)
    assert read_rows(path) == ROWS
    assert path.read_text() == CASE.read_text()


def test_numpy_numbers_are_written_as_plain_numbers(tmp_path):
    import numpy as np

    path = tmp_path / "rows.csv"
    row = Row("ihp", "tt", "inv", "noise", "noise_immunity_low", "A-Y rest low", "", np.float64(0.72), np.float32(0.5),
              np.float64(0.22), 0.015, "V", "accuracy", False)
    write_rows(path, [row])
    assert "np.float" not in path.read_text()
    assert read_rows(path)[0].model == 0.72 and read_rows(path)[0].direct == 0.5


def test_keep_holds_rows_before_the_new_ones(tmp_path):
    path = tmp_path / "rows.csv"
    write_rows(path, ROWS)
    write_rows(path, ROWS[:1], keep=lambda row: row.check != "second")
    assert read_rows(path) == [*ROWS[1:], ROWS[0]]


def test_replace_rows_replaces_own_kit_and_corner_only(tmp_path):
    path = tmp_path / "rows.csv"
    write_rows(path, ROWS)
    again = Row("sky130", "tt", "path", "paths", "delay", "rise", "", 101.0, 100.0, 1.0, 10.0, "%", "accuracy", True)
    replace_rows(path, [again])
    assert read_rows(path) == [ROWS[1], again]
    replace_rows(path, [])
    assert read_rows(path) == [ROWS[1], again]


def _replace_many(path, corner):
    row = Row("sky130", corner, "path", "paths", "delay", "rise", "", 101.0, 100.0, 1.0, 10.0, "%", "accuracy", True)
    for _ in range(40):
        replace_rows(path, [row])


def test_workers_of_other_corners_keep_each_other_s_rows(tmp_path):
    import multiprocessing
    from concurrent.futures import ProcessPoolExecutor

    path = tmp_path / "rows.csv"
    corners = ["tt", "sf", "fs", "ll", "hh"]
    with ProcessPoolExecutor(max_workers=5, mp_context=multiprocessing.get_context("spawn")) as pool:
        list(pool.map(_replace_many, [path] * len(corners), corners))
    assert sorted(row.corner for row in read_rows(path)) == sorted(corners)


def test_new_file_without_keep(tmp_path):
    path = tmp_path / "rows.csv"
    write_rows(path, ROWS, keep=lambda row: True)
    assert read_rows(path) == ROWS


# garbled files fail with their line

@pytest.mark.parametrize("old, new, message", [
    (",120.0,", ",12O.0,", r":3: model '12O.0' is not a number"),
    (",100.0,20.0,", ",100.0,", r":3: 15 fields, 16 expected"),
    (",1e-15,", ",nan,", r":2: direct is not a number"),
    (",20.0,10.0,", ",20.0,ten,", r":3: bound 'ten' is not a number"),
])
def test_garbled_number_fails(tmp_path, old, new, message):
    path = edited(tmp_path, old, new)
    with pytest.raises(RowError, match=rf"{path}{message}"):
        read_rows(path)


@pytest.mark.parametrize("old, new", [("digest", "hash"), ("kit,corner,", "corner,kit,"), (",digest", "")])
def test_wrong_header_fails(tmp_path, old, new):
    path = edited(tmp_path, old, new)
    with pytest.raises(RowError, match=rf"{path}:1: header"):
        read_rows(path)


def test_empty_file_fails(tmp_path):
    path = tmp_path / "rows.csv"
    path.write_text("")
    with pytest.raises(RowError, match=rf"{path}:1: header None"):
        read_rows(path)


@pytest.mark.parametrize("old, new, line", [("accuracy,pass", "accuracy,yes", 2), ("accuracy,fail", "accuracy,", 3),
                                            ("accuracy,pass", "accuracy,PASS", 2)])
def test_bad_passed_field_fails(tmp_path, old, new, line):
    path = edited(tmp_path, old, new)
    with pytest.raises(RowError, match=rf"{path}:{line}: passed is '{new.split(',')[1]}', not pass or fail"):
        read_rows(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(RowError, match=rf"{tmp_path / 'absent.csv'}: no rows"):
        read_rows(tmp_path / "absent.csv")


def test_garbled_file_is_not_overwritten(tmp_path):
    path = edited(tmp_path, "accuracy,pass", "accuracy,yes")
    text = path.read_text()
    with pytest.raises(RowError, match=":2: passed"):
        replace_rows(path, ROWS[1:2])
    assert path.read_text() == text


def test_columns_follow_the_row():
    assert COLUMNS[:3] == ("kit", "corner", "cell") and COLUMNS[-3:] == ("passed", "note", "digest")
    assert len(COLUMNS) == 16


def judged(error, bound):
    return Row("sky130", "tt", "inv", "check", "table", "item", "", 1.0, 1.0, error, bound, "", "band", True, "", "")


@pytest.mark.parametrize("order", [1, -1])
def test_worst_takes_the_greatest_share_of_its_bound_in_both_orders(order):
    found = [judged(0.3, 1.0), judged(0.1, 0.2)][::order]
    assert worst(found, RowError, "test").error == 0.1


def test_worst_counts_an_error_against_a_zero_bound_as_infinite():
    assert worst([judged(0.9, 1.0), judged(1e-12, 0.0), judged(0.0, 0.0)], RowError, "test").bound == 0.0


def test_worst_of_no_rows_fails():
    with pytest.raises(RowError, match="no test rows"):
        worst([], RowError, "test")
