import copy
import importlib.util
import json
import math
from pathlib import Path

import numpy as np
import pytest

from clinc import noise
from clinc.verify import Row, write_rows
from clinc.verify import noise as noise_check
from clinc.verify.noise import (NoiseCheckError, at_fraction, check_entry, dc_trip, digest, draw_plane, immunity_at,
                                inside, judge, judge_narrow, judge_safe, judge_shape, left_out, off_grid,
                                propagation_at, result_path, strip, summary, tables, verdicts, verify, worst)

CASES = Path(__file__).parent / "cases" / "noise"


def entry():
    return json.loads((CASES / "entry.json").read_text())


def synthetic():
    spec = importlib.util.spec_from_file_location("synthetic", CASES / "synthetic.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def row(kit="sky130", table="noise_immunity_low", error=0.0, bound=0.015, band="accuracy", passed=True,
        item="A-Y rest low", digest_="d1", cell="inv"):
    return Row(kit, "tt", cell, "noise", table, item, "", None if error is None else 0.5 + error,
               None if error is None else 0.5, error, bound, "V", band, passed, "", digest_)


# accuracy band

def test_judge_relative_limit_in_both_signs():
    assert judge(1.05 - 1e-9, 1.0)[2]
    assert not judge(1.05 + 1e-9, 1.0)[2]
    assert judge(0.95 + 1e-9, 1.0)[2]
    assert not judge(0.95 - 1e-9, 1.0)[2]


def test_judge_floor_in_both_signs():
    assert judge(0.1 + 0.015 - 1e-9, 0.1)[2]
    assert not judge(0.1 + 0.015 + 1e-9, 0.1)[2]
    assert not judge(0.1 - 0.015 - 1e-9, 0.1)[2]
    assert judge(0.1, 0.1) == (0.0, 0.015, True)


def test_judge_dc_bound():
    assert judge(0.8 + 0.015 - 1e-9, 0.8, 0.0, 0.015)[2]
    assert not judge(0.8 - 0.015 - 1e-9, 0.8, 0.0, 0.015)[2]


def test_judge_shape_takes_percent_or_floor_share():
    # a 300 mV glitch is held to 5%, a 60 mV glitch to 15 mV / 60 mV = 25%
    assert judge_shape(1.05e-10 - 1e-16, 1e-10, 0.3)[2]
    assert not judge_shape(1.05e-10 + 1e-16, 1e-10, 0.3)[2]
    assert judge_shape(0.75e-10 + 1e-16, 1e-10, 0.06)[2]
    assert not judge_shape(0.75e-10 - 1e-16, 1e-10, 0.06)[2]
    with pytest.raises(NoiseCheckError):
        judge_shape(1e-10, 1e-10, 0.0)


@pytest.mark.parametrize("table, direct", [(None, 1.0), (1.0, None), (math.nan, 1.0), (1.0, math.inf)])
def test_judge_refuses_missing_values(table, direct):
    with pytest.raises(NoiseCheckError):
        judge(table, direct)


# safe-side band

def test_judge_safe_below_the_run_just_past_the_percent_bound():
    assert judge_safe(0.5 * 0.95 + 1e-9, 0.5)[2]
    assert not judge_safe(0.5 * 0.95 - 1e-9, 0.5)[2]


def test_judge_safe_below_the_run_just_past_the_floor():
    assert judge_safe(0.1 - 0.015 + 1e-9, 0.1)[2]
    assert not judge_safe(0.1 - 0.015 - 1e-9, 0.1)[2]


def test_judge_safe_allows_any_reading_above_the_run():
    assert judge_safe(0.5 * 1.05 + 1e-9, 0.5)[2]
    assert judge_safe(1.7, 0.1)[2]
    # the same distances fail the accuracy band, which holds both ways
    assert not judge(0.5 * 1.05 + 1e-9, 0.5)[2]


@pytest.mark.parametrize("table, direct", [(None, 1.0), (1.0, None), (math.nan, 1.0)])
def test_judge_safe_refuses_missing_values(table, direct):
    with pytest.raises(NoiseCheckError):
        judge_safe(table, direct)


def test_judge_narrow_just_past_limit():
    assert judge_narrow(1.2, 1.2)[2]
    assert judge_narrow(1.2 - 1e-12, 1.2)[2]
    assert not judge_narrow(1.2 + 1e-12, 1.2)[2]
    assert judge_narrow(3.0, math.inf)[2]
    with pytest.raises(NoiseCheckError):
        judge_narrow(math.nan, 1.0)


# worst and summary

def test_worst_accuracy_in_both_orders():
    small, large = row(error=0.010), row(error=-0.020)
    assert worst([small, large]) is large
    assert worst([large, small]) is large


def test_worst_relative_to_own_bound():
    tight, loose = row(error=0.010, bound=0.015), row(error=0.030, bound=0.060)
    assert worst([tight, loose]) is tight
    assert worst([loose, tight]) is tight


def test_worst_safe_side_in_both_orders():
    above = row(table="propagated_noise_height_high", band="safe", error=0.02, bound=0.015)
    below = row(table="propagated_noise_height_high", band="safe", error=-0.01, bound=0.015)
    assert worst([above, below]) is below
    assert worst([below, above]) is below


def test_worst_narrow_in_both_orders():
    lower = row(band="narrow", error=-0.3, bound=0.0)
    higher = row(band="narrow", error=-0.1, bound=0.0)
    assert worst([lower, higher]) is higher
    assert worst([higher, lower]) is higher


def test_worst_puts_a_row_that_could_not_run_first():
    broken = row(error=None, bound=None, passed=False)
    assert worst([row(error=0.1), broken]) is broken
    assert worst([broken, row(error=0.1)]) is broken
    with pytest.raises(NoiseCheckError):
        worst([])


def test_summary_groups_by_kit_table_and_band_with_signed_means():
    rows = [row(error=0.010), row(error=-0.004), row(kit="ihp"),
            row(table="propagated_noise_height_low", band="safe", error=0.02),
            row(table="propagated_noise_width_low", error=1e-12), row(band="dc", error=0.003)]
    found = summary(rows)
    assert set(found) == {("sky130", "immunity", "accuracy"), ("ihp", "immunity", "accuracy"),
                          ("sky130", "propagated_noise_height", "safe"),
                          ("sky130", "propagated_noise_width", "accuracy"), ("sky130", "immunity", "dc")}
    worst_row, count, mean = found[("sky130", "immunity", "accuracy")]
    assert count == 2 and mean == pytest.approx(0.003) and worst_row.error == 0.010
    assert summary([row(error=None, bound=None, passed=False)])[("sky130", "immunity", "accuracy")][2] is None


# verdicts and their binding to the tables

def test_digest_moves_with_any_value_and_index():
    table = entry()["immunity"]
    first = digest([table["index_1"], table["index_2"]], table["values"])
    assert first == digest([list(table["index_1"]), list(table["index_2"])], copy.deepcopy(table["values"]))
    moved = copy.deepcopy(table)
    moved["values"][2][1] += 1e-9
    assert digest([moved["index_1"], moved["index_2"]], moved["values"]) != first
    moved = copy.deepcopy(table)
    moved["index_2"][0] *= 1.0001
    assert digest([moved["index_1"], moved["index_2"]], moved["values"]) != first


def test_tables_name_every_liberty_group_of_an_entry():
    assert set(tables(entry())) == {"noise_immunity_low", "propagated_noise_height_high",
                                    "propagated_noise_width_high", "propagated_noise_peak_time_ratio_high"}


def test_a_table_passes_only_when_every_row_passes():
    rows = [row(error=0.01), row(error=0.02, passed=False, table="noise_immunity_low"),
            row(table="noise_immunity_high", item="A-Y rest high", digest_="d2")]
    found = verdicts(rows)
    assert found[("inv", "A-Y rest low", "noise_immunity_low")][0] is False
    assert found[("inv", "A-Y rest low", "noise_immunity_low")][2].error == 0.02
    assert found[("inv", "A-Y rest high", "noise_immunity_high")][:2] == (True, "d2")


def test_rows_of_one_table_with_two_digests_fail():
    with pytest.raises(NoiseCheckError, match="digests"):
        verdicts([row(), row(digest_="other")])
    with pytest.raises(NoiseCheckError, match="digests"):
        verdicts([row(digest_="")])


def shard_of(found):
    return {"kit": "sky130", "corner": "tt", "cell": "inv", "noise": [found], "failed": []}


def verdict_file(tmp_path, found, passed=None):
    rows = []
    for name, table in tables(found).items():
        ok = True if passed is None else passed.get(name, True)
        rows.append(row(table=name, digest_=digest(*table), passed=ok, error=0.0 if ok else 0.03))
    write_rows(result_path(tmp_path, "sky130", "tt"), rows)


def test_left_out_lists_the_tables_that_missed_with_their_error(tmp_path):
    found = entry()
    verdict_file(tmp_path, found, {"propagated_noise_width_high": False})
    missed = left_out(tmp_path, "sky130", "tt", [shard_of(found)])
    key = "clinc:omitted:sky130/tt/inv/A-Y/propagated_noise_width_high"
    assert list(missed) == [key] and "error +30mV" in missed[key]
    kept = strip(shard_of(found), missed)
    assert "width" not in kept["noise"][0]["propagation"] and "height" in kept["noise"][0]["propagation"]
    assert kept["failed"] == [{"what": "A-Y/propagated_noise_width_high", "reason": missed[key]}]
    assert "width" in found["propagation"]


def test_a_table_with_every_figure_left_out_loses_its_propagation(tmp_path):
    found = entry()
    verdict_file(tmp_path, found, {name: False for name in tables(found)})
    kept = strip(shard_of(found), left_out(tmp_path, "sky130", "tt", [shard_of(found)]))
    assert "propagation" not in kept["noise"][0] and "immunity" not in kept["noise"][0]
    assert len(kept["failed"]) == 4


def test_a_stale_verdict_stops_the_liberty_stage(tmp_path):
    found = entry()
    verdict_file(tmp_path, found)
    assert left_out(tmp_path, "sky130", "tt", [shard_of(found)]) == {}
    found["propagation"]["height"][0][0][0] += 1e-6
    with pytest.raises(NoiseCheckError, match="stale"):
        left_out(tmp_path, "sky130", "tt", [shard_of(found)])


def test_a_missing_verdict_stops_the_liberty_stage(tmp_path):
    found = entry()
    with pytest.raises(NoiseCheckError, match="no noise verdict"):
        left_out(tmp_path, "sky130", "tt", [shard_of(found)])
    verdict_file(tmp_path, found)
    other = copy.deepcopy(found)
    other["input_rest"], other["output_rest"] = "high", "low"
    with pytest.raises(NoiseCheckError, match="no verdict for inv/A-Y rest high/noise_immunity_high"):
        left_out(tmp_path, "sky130", "tt", [{**shard_of(found), "noise": [found, other]}])


def test_a_garbled_verdict_file_stops_the_liberty_stage(tmp_path):
    path = result_path(tmp_path, "sky130", "tt")
    path.parent.mkdir(parents=True)
    path.write_text("kit,corner\nsky130,tt\n")
    with pytest.raises(NoiseCheckError, match="header"):
        left_out(tmp_path, "sky130", "tt", [shard_of(entry())])


# entries

def test_check_entry_accepts_the_case():
    check_entry(entry(), "case")


@pytest.mark.parametrize("path, value", [
    (("immunity",), None), (("rejection",), None), (("input_rest",), "middle"), (("output_rest",), None),
    (("immunity", "index_1"), [1e-10, 1e-10, 2e-10]), (("immunity", "index_2"), "loads"),
    (("immunity", "values"), [[1.0, 2.0, 3.0]]), (("immunity", "values"), [[1.0, "x", 3.0]] * 3),
    (("immunity", "values"), [[1.0, math.nan, 3.0]] * 3), (("immunity", "values"), [[1.0, -1.0, 3.0]] * 3),
    (("propagation", "height"), [[[0.1]]]), (("propagation", "index_2"), [0.9, 0.5, 0.1]),
    (("rejection", "widths"), [1e-11]),
])
def test_check_entry_refuses_garbled_input(path, value):
    broken = copy.deepcopy(entry())
    target = broken
    for key in path[:-1]:
        target = target[key]
    if value is None:
        del target[path[-1]]
    else:
        target[path[-1]] = value
    with pytest.raises(NoiseCheckError, match="case"):
        check_entry(broken, "case")


def test_verify_refuses_garbled_list_before_simulating():
    cell = synthetic().cell()
    with pytest.raises(NoiseCheckError, match="no noise entries"):
        verify(None, cell, [])
    broken = entry()
    del broken["immunity"]["values"]
    with pytest.raises(NoiseCheckError, match="noise entry 0"):
        verify(None, cell, [broken])


# unseen points

def test_points_lie_strictly_inside_with_the_last_interval_first():
    rng = np.random.default_rng(1)
    widths, loads = [1.0, 2.0, 4.0, 8.0], [1.0, 3.0, 9.0]
    points = draw_plane(rng, widths, loads, 6)
    assert 4.0 < points[0][0] < 8.0 and 3.0 < points[0][1] < 9.0
    for width, load in points:
        assert width not in widths and load not in loads and 1.0 < width < 8.0 and 1.0 < load < 9.0
    again = draw_plane(np.random.default_rng(1), widths, loads, 6)
    assert again == points
    assert 1.0 < inside(rng, [1.0, 2.0]) < 2.0


def test_points_move_only_when_the_domain_moves():
    points = draw_plane(np.random.default_rng(7), [1.0, 2.0, 4.0, 8.0], [1.0, 3.0, 9.0], 6)
    finer = draw_plane(np.random.default_rng(7), [1.0, 1.5, 2.0, 4.0, 6.0, 8.0], [1.0, 3.0, 5.0, 9.0], 6)
    # only the first, tied to the last interval, and points next to a new grid value may move
    same = [a == b for a, b in zip(points[1:], finer[1:])]
    assert sum(same) >= 3


def test_fraction_of_a_logarithmic_domain():
    assert at_fraction(0.5, [1.0, 3.0, 100.0], True) == pytest.approx(10.0)
    assert at_fraction(0.5, [0.2, 0.5, 1.0], False) == pytest.approx(0.6)


def test_a_point_that_hits_a_grid_value_moves_off_it():
    index = [1.0, 2.0, 4.0]
    assert off_grid(2.0, index, False) == pytest.approx(2.1)
    assert off_grid(2.0 - 1e-9, index, False) == pytest.approx(2.0 - 0.05)
    assert off_grid(3.0, index, False) == 3.0
    assert off_grid(1.0, index, True) == pytest.approx(2.0 ** 0.05)
    assert off_grid(4.0, index, True) == pytest.approx(4.0 / 2.0 ** 0.05)


# interpolation off the grid

def test_immunity_lookup_off_grid_and_in_last_interval():
    table = entry()["immunity"]
    # (1.5e-10, 5.5e-15) lies between all four first corners
    u, v = 0.5, 0.5
    expected = (1 - u) * (1 - v) * 1.30 + u * (1 - v) * 1.05 + (1 - u) * v * 1.55 + u * v * 1.20
    assert immunity_at(table, 1.5e-10, 5.5e-15) == pytest.approx(expected)
    u, v = 0.25, 0.75
    expected = (1 - u) * (1 - v) * 1.20 + u * (1 - v) * 0.98 + (1 - u) * v * 1.70 + u * v * 1.25
    assert immunity_at(table, 2.5e-10, 4e-14) == pytest.approx(expected)


def test_immunity_lookup_clamps_a_narrower_width():
    table = entry()["immunity"]
    assert immunity_at(table, 0.5e-10, 1e-15) == pytest.approx(1.30)
    assert immunity_at(table, 0.5e-10, 5.5e-15) == pytest.approx(immunity_at(table, 1e-10, 5.5e-15))


def test_propagation_lookup_off_grid_and_in_last_interval():
    table = entry()["propagation"]
    values = np.array(table["height"])
    x, y, z = 2.5e-10, 0.72, 3.0e-14
    u, v, w = 0.5, 0.5, (3.0e-14 - 1e-15) / (5e-14 - 1e-15)
    expected = 0.0
    for i, a in ((0, 1 - u), (1, u)):
        for j, b in ((1, 1 - v), (2, v)):
            for k, c in ((0, 1 - w), (1, w)):
                expected += a * b * c * values[i, j, k]
    assert propagation_at(table, "height", x, y, z) == pytest.approx(expected)
    assert propagation_at(table, "width", 1e-10, 0.18, 1e-15) == pytest.approx(1.1e-10)
    assert propagation_at(table, "peak_time_ratio", 4e-10, 0.90, 5e-14) == pytest.approx(0.39)


# dc trip level

def test_dc_trip_falling_and_rising():
    levels = np.linspace(0.0, 1.8, 181)
    falling = 1.8 / (1 + np.exp((levels - 0.8) / 0.02))
    assert dc_trip(levels, falling, 0.9, True) == pytest.approx(0.8, abs=1e-3)
    assert dc_trip(levels[::-1], falling[::-1], 0.9, True) == pytest.approx(0.8, abs=1e-3)
    assert dc_trip(levels, 1.8 - falling, 0.9, False) == pytest.approx(0.8, abs=1e-3)


def test_dc_trip_refuses_a_curve_that_never_crosses():
    levels = np.linspace(0.0, 1.8, 19)
    with pytest.raises(NoiseCheckError, match="no falling crossing"):
        dc_trip(levels, np.full(19, 1.8), 0.9, True)
    with pytest.raises(NoiseCheckError):
        dc_trip(levels, levels[:5], 0.9, True)


# whole check on the synthetic inverter

def immunity_entry(glitch, model, widths, loads, rest="low"):
    found = entry()
    found["input_rest"], found["output_rest"] = rest, "high" if rest == "low" else "low"
    found["immunity"] = {"index_1": widths, "index_2": loads,
                         "values": [[glitch.immunity(w, load, [0.18, 0.54, 0.9]) for load in loads] for w in widths]}
    found["rejection"] = {"loads": loads, "widths": [glitch.narrowest(model.VDD, load) for load in loads]}
    found.pop("propagation")
    return found


def test_verify_on_the_synthetic_inverter_finds_a_planted_error():
    model = synthetic()
    bench, cell = model.Bench(), model.cell()
    glitch, _ = noise.pin_glitch(bench, cell, "A", "Y", {}, False, 0.5, entries=model.timing())
    found = immunity_entry(glitch, model, [20e-12, 40e-12, 80e-12], [1e-15, 2e-15])
    rows = verify(bench, cell, [found], timing_entries=model.timing())
    assert {(item.table, item.band) for item in rows} == {("noise_immunity_low", "accuracy"),
                                                         ("noise_immunity_low", "narrow"),
                                                         ("noise_immunity_low", "dc")}
    accuracy = [item for item in rows if item.band == "accuracy"]
    assert len(accuracy) == 6 and all(item.passed for item in accuracy)
    assert all(item.passed for item in rows if item.band == "narrow")
    assert {item.digest for item in rows} == {digest(*tables(found)["noise_immunity_low"])}

    found["immunity"]["values"][-1][-1] *= 1.2
    planted = verify(bench, cell, [found], timing_entries=model.timing())
    assert not all(item.passed for item in planted if item.band == "accuracy")


def test_an_unchanged_table_keeps_its_verdict_when_a_neighbouring_grid_changes():
    model = synthetic()
    bench, cell = model.Bench(), model.cell()
    low, _ = noise.pin_glitch(bench, cell, "A", "Y", {}, False, 0.5, entries=model.timing())
    high, _ = noise.pin_glitch(bench, cell, "A", "Y", {}, True, 0.5, entries=model.timing())
    kept = immunity_entry(low, model, [20e-12, 40e-12, 80e-12], [1e-15, 2e-15])
    before = immunity_entry(high, model, [20e-12, 40e-12, 80e-12], [1e-15, 2e-15], "high")
    after = immunity_entry(high, model, [20e-12, 30e-12, 40e-12, 60e-12, 80e-12], [1e-15, 1.5e-15, 2e-15], "high")
    first = verify(bench, cell, [before, kept], timing_entries=model.timing())
    second = verify(model.Bench(), cell, [after, kept], timing_entries=model.timing())
    assert [item for item in first if item.item == "A-Y rest low"] == \
        [item for item in second if item.item == "A-Y rest low"]
    assert [item for item in first if item.item == "A-Y rest high"] != \
        [item for item in second if item.item == "A-Y rest high"]


def test_verify_judges_propagation_and_finds_a_table_that_reads_low():
    model = synthetic()
    bench, cell = model.Bench(), model.cell()
    glitch, _ = noise.pin_glitch(bench, cell, "A", "Y", {}, False, 0.5, entries=model.timing())
    widths, loads = [40e-12, 50e-12, 60e-12], [1e-15, 1.5e-15]
    heights = [0.18, 0.5, 0.7, 0.85, 0.95, 1.05]
    found = immunity_entry(glitch, model, widths, loads)
    found["propagation"] = {"index_1": widths, "index_2": heights, "index_3": loads}
    for figure, key in (("height", "height"), ("width", "width"), ("ratio", "peak_time_ratio")):
        found["propagation"][key] = [[[getattr(glitch.run(w, h, load), figure) for load in loads] for h in heights]
                                     for w in widths]
    measured = np.array(found["propagation"]["height"])
    found["propagation"]["height"] = (measured * 1.5).tolist()
    rows = verify(bench, cell, [found], timing_entries=model.timing())
    counts = {}
    for item in rows:
        counts[(item.table, item.band)] = counts.get((item.table, item.band), 0) + 1
    assert counts[("propagated_noise_height_high", "accuracy")] == 12
    assert counts[("propagated_noise_width_high", "accuracy")] == 12
    assert counts[("propagated_noise_peak_time_ratio_high", "accuracy")] == 12
    assert counts[("propagated_noise_height_high", "safe")] == 12
    safe = [item for item in rows if item.table == "propagated_noise_height_high" and item.band == "safe"]
    assert all(item.passed for item in safe)
    assert not all(item.passed for item in rows
                   if item.table == "propagated_noise_height_high" and item.band == "accuracy")

    found["propagation"]["height"] = (measured * 0.5).tolist()
    planted = verify(bench, cell, [found], timing_entries=model.timing())
    assert not all(item.passed for item in planted
                   if item.table == "propagated_noise_height_high" and item.band == "safe")


def test_verify_all_fails_every_cell_without_a_shard(tmp_path, capsys):
    from clinc.corners import kit
    from clinc.verify.noise import verify_all

    failures = verify_all(tmp_path, {"ihp": kit("ihp").cells}, ["tt"], jobs=3)
    assert len(failures) == len(kit("ihp").cells)
    assert all("failed" in line for line in failures)
    assert result_path(tmp_path, "ihp", "tt").read_text().startswith("kit,corner,cell")


def write_shard(root, text):
    from clinc.characterise import shard_path

    path = shard_path(root, "sky130", "tt", "sky130_fd_sc_hd__buf_1")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


@pytest.mark.parametrize("text, built", [
    ('{"noise": [], "noise_built": false}', False),
    ('{"noise": [], "noise_built": true}', True),
    ('{"noise": []}', True),
    ('{"noise": [{"pin": "X"}], "noise_built": false}', True),
    ('{"noise": [', True),
])
def test_only_a_shard_that_says_so_has_no_noise_tables_to_check(tmp_path, text, built):
    write_shard(tmp_path, text)
    assert noise_check.noise_built(tmp_path, "sky130", "tt", "sky130_fd_sc_hd__buf_1") is built


def test_a_missing_shard_is_checked_and_so_fails(tmp_path):
    assert noise_check.noise_built(tmp_path, "sky130", "tt", "sky130_fd_sc_hd__buf_1") is True


class StepBench:
    """The synthetic inverter that keeps the step bound of every transient."""

    def __init__(self, model):
        self.inner = model.Bench()
        self.steps = []

    def __getattr__(self, name):
        return getattr(self.inner, name)

    def transient(self, stop, step):
        self.steps.append(step)
        return self.inner.transient(stop, step)


def test_table_runs_take_a_fifth_of_the_edge_and_direct_runs_a_tenth():
    model = synthetic()
    bench, cell = StepBench(model), model.cell()
    glitch, _ = noise.pin_glitch(bench, cell, "A", "Y", {}, False, 0.5, entries=model.timing())
    found = immunity_entry(glitch, model, [20e-12, 40e-12, 80e-12], [1e-15, 2e-15])
    width, load = 40e-12, 1e-15
    edge = min(width, glitch.timing.edges(width, 0.9, load)[1])
    bench.steps.clear()
    glitch.cache.clear()
    glitch.seen.clear()
    glitch.run(width, 0.9, load)
    assert bench.steps[0] == pytest.approx(edge / 5)
    checker = noise_check.Checker(bench, cell, found, model.timing(), 0.5, 1)
    bench.steps.clear()
    checker.glitch.run(width, 0.9, load)
    assert bench.steps[0] == pytest.approx(edge / 10)
