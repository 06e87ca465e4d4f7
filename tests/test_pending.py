import json
import re
from pathlib import Path

import pytest

from clinc.pending import ACCURACY, PendingError, accuracy_rows, compare_left_out, report, rows

ROOT = Path(__file__).parent.parent
PENDING = ROOT / "signoff" / "pending"

REASON = "corner not characterised yet"


def written(tmp_path, *lines):
    path = tmp_path / "pending"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_real_list_holds_no_accuracy_row(capsys):
    found = rows(PENDING)
    assert len(found) > 0
    assert accuracy_rows(found) == []
    assert report(PENDING) == 0
    printed = capsys.readouterr().out.splitlines()
    assert printed[0] == f"pending: {len(found)} rows in {PENDING}"
    assert len(printed) == len(found) + 1


def test_rows_keep_line_numbers_and_skip_comments(tmp_path):
    path = written(tmp_path, "# comment", "", "sky130:liberty:sf/present   corner sf not built yet",
                   "  # indented comment", "clinc:ring:ihp ring oscillator not built")
    assert rows(path) == [(3, "sky130:liberty:sf/present", "corner sf not built yet"),
                          (5, "clinc:ring:ihp", "ring oscillator not built")]


@pytest.mark.parametrize("check", sorted(ACCURACY))
def test_accuracy_row_is_reported(tmp_path, capsys, check):
    path = written(tmp_path, f"clinc:cells:sg13g2_xor2_1 {REASON}", f"sky130:{check}:tt {REASON}")
    assert accuracy_rows(rows(path)) == [(2, f"sky130:{check}:tt")]
    assert report(path) == 1
    assert f"{path}:2: sky130:{check}:tt is an accuracy gate and can't be pending" in capsys.readouterr().out


def test_accuracy_rows_in_both_orders(tmp_path):
    path = written(tmp_path, f"ihp:noise:tt {REASON}", f"clinc:ring:ihp {REASON}", f"sky130:arcs {REASON}")
    assert accuracy_rows(rows(path)) == [(1, "ihp:noise:tt"), (3, "sky130:arcs")]


def test_check_that_only_starts_like_an_accuracy_gate_is_not_one(tmp_path):
    path = written(tmp_path, f"clinc:noises:tt {REASON}", f"clinc:arcs2 {REASON}", f"paths:liberty {REASON}")
    assert accuracy_rows(rows(path)) == []


@pytest.mark.parametrize("reason", ["", "not built", "  two   words "])
def test_reason_of_fewer_than_three_words_raises(tmp_path, reason):
    path = written(tmp_path, f"clinc:ring:ihp {REASON}", f"clinc:ring:sky130 {reason}")
    with pytest.raises(PendingError, match=re.escape(f"{path}:2: clinc:ring:sky130 needs a reason of three words")):
        rows(path)


def test_reason_of_three_words_is_enough(tmp_path):
    assert rows(written(tmp_path, "clinc:ring:sky130 not built yet"))[0][2] == "not built yet"


@pytest.mark.parametrize("key", ["clinc", "clinc:", ":ring", "clinc::ring", "clinc:ri/ng", "cl/inc:ring",
                                 "clinc:ring:"], ids=str)
def test_malformed_key_raises(tmp_path, key):
    path = written(tmp_path, "", f"{key} {REASON}")
    with pytest.raises(PendingError, match=re.escape(f"{path}:2: {key!r} is not NAME:CHECK or NAME:CHECK:ITEM")):
        rows(path)


def test_missing_list_raises(tmp_path):
    with pytest.raises(PendingError, match=re.escape(f"{tmp_path / 'pending'}: no pending list")):
        rows(tmp_path / "pending")
    with pytest.raises(PendingError, match="no pending list"):
        report(tmp_path / "pending")


EVERY = ("noise_immunity_low", "noise_immunity_high", "propagated_noise_low", "propagated_noise_high",
         "propagated_noise_height_high", "propagated_noise_height_low")


def listed(folder, tables, kit="sky130", corner="tt", cells=("inv",), attempted=None):
    folder.mkdir(parents=True, exist_ok=True)
    if attempted is None:
        attempted = [f"{cell}/A-Y/{name}" for cell in cells for name in EVERY]
    (folder / f"left_out_{kit}_{corner}.json").write_text(json.dumps({"cells": list(cells), "tables": tables,
                                                                      "attempted": attempted}))


def test_left_out_table_needs_its_row(tmp_path):
    key = "clinc:omitted:sky130/tt/inv/A-Y/propagated_noise_height_high"
    listed(tmp_path / "verify", {key: "accuracy band at width 1e-10 s: error +30mV against 15mV"})
    listed(tmp_path / "verify", {}, "ihp")
    missing, stale = compare_left_out(rows(written(tmp_path, f"clinc:ring:sky130 {REASON}")), tmp_path / "verify")
    assert missing == [(key, "accuracy band at width 1e-10 s: error +30mV against 15mV")] and stale == []
    missing, stale = compare_left_out(rows(written(tmp_path, f"{key} {REASON}")), tmp_path / "verify")
    assert missing == [] and stale == []


def test_row_of_a_table_that_is_written_is_stale(tmp_path):
    listed(tmp_path / "verify", {})
    key = "clinc:omitted:sky130/tt/inv/A-Y/propagated_noise_low"
    assert compare_left_out(rows(written(tmp_path, f"{key} {REASON}")), tmp_path / "verify") == ([], [key])


def test_missing_and_stale_rows_in_both_orders(tmp_path):
    first, second = (f"clinc:omitted:sky130/tt/inv/A-Y/noise_immunity_{rest}" for rest in ("low", "high"))
    listed(tmp_path / "verify", {first: "missed by 20 mV"})
    assert compare_left_out(rows(written(tmp_path, f"{second} {REASON}")), tmp_path / "verify") == \
        ([(first, "missed by 20 mV")], [second])
    listed(tmp_path / "verify", {second: "missed by 20 mV"})
    assert compare_left_out(rows(written(tmp_path, f"{first} {REASON}")), tmp_path / "verify") == \
        ([(second, "missed by 20 mV")], [first])


def test_comparison_without_a_left_out_list_fails(tmp_path):
    with pytest.raises(PendingError, match="Liberty stage has not run"):
        compare_left_out([], tmp_path / "verify")


def test_rows_of_cells_that_the_run_did_not_build_are_not_judged(tmp_path):
    built = "clinc:omitted:sky130/tt/inv/A-Y/noise_immunity_low"
    other = "clinc:omitted:sky130/tt/nand3_4/A-Y/noise_immunity_low"
    listed(tmp_path / "verify", {}, cells=["inv"])
    text = f"{built} {REASON}\n{other} {REASON}"
    assert compare_left_out(rows(written(tmp_path, text)), tmp_path / "verify") == ([], [built])
    listed(tmp_path / "verify", {}, cells=["inv", "nand3_4"])
    assert compare_left_out(rows(written(tmp_path, text)), tmp_path / "verify") == ([], [built, other])


def test_rows_of_tables_that_the_run_did_not_try_are_not_judged(tmp_path):
    tried = "clinc:omitted:sky130/tt/inv/A-Y/propagated_noise_high"
    other = "clinc:omitted:sky130/tt/inv/A-Y/propagated_noise_low"
    listed(tmp_path / "verify", {}, attempted=["inv/A-Y/noise_immunity_low", "inv/A-Y/propagated_noise_high"])
    text = f"{tried} {REASON}\n{other} {REASON}"
    assert compare_left_out(rows(written(tmp_path, text)), tmp_path / "verify") == ([], [tried])
    listed(tmp_path / "verify", {}, attempted=["inv/A-Y/noise_immunity_high", "inv/A-Y/propagated_noise_low"])
    assert compare_left_out(rows(written(tmp_path, text)), tmp_path / "verify") == ([], [other])


@pytest.mark.parametrize("text", ['{"cells": [], "tables": ', '["clinc:omitted:a"]',
                                  '{"cells": [], "tables": {"clinc:omitted:a": 3}, "attempted": []}',
                                  '{"tables": {}}', '{"tables": {}, "attempted": "inv/A-Y/noise_immunity_low"}',
                                  '{"tables": {}, "attempted": [3]}'])
def test_garbled_left_out_list_fails(tmp_path, text):
    path = tmp_path / "verify" / "left_out_sky130_tt.json"
    path.parent.mkdir(parents=True)
    path.write_text(text)
    with pytest.raises(PendingError, match="not a list of left-out tables"):
        compare_left_out([], tmp_path / "verify")
