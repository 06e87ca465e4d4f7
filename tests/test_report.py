import json
import math
from pathlib import Path

import pytest

from clinc import report
from clinc.report import ReportError, compared_corners, noise_means, noise_shares, reference_errors, worst_of


def written(tmp_path, text):
    path = tmp_path / "table.csv"
    path.write_text(text)
    return path


def test_reference_errors_against_a_hand_calculation(tmp_path):
    path = written(tmp_path, "cell,own_ps,kit_ps\ninv,110,100\ninv,45,50\n")
    assert reference_errors(path) == pytest.approx([10.0, -10.0])


@pytest.mark.parametrize("text, message", [
    ("cell,own_ps\ninv,110\n", "lack"),
    ("cell,own_ps,kit_ps\ninv,abc,100\n", "cannot read"),
    ("cell,own_ps,kit_ps\ninv,110,0\n", "zero"),
    ("cell,own_ps,kit_ps\n", "no rows"),
])
def test_garbled_reference_table_fails(tmp_path, text, message):
    with pytest.raises(ReportError, match=message):
        reference_errors(written(tmp_path, text))


def test_missing_table_fails(tmp_path):
    with pytest.raises(ReportError, match="missing"):
        reference_errors(tmp_path / "reference.tt.csv")


def test_compared_corners_are_the_reference_items():
    assert compared_corners(Path(__file__).parent / "cases" / "report" / "reference.report.json") == {"tt", "ll", "hh"}


@pytest.mark.parametrize("text, message", [
    (None, "missing"),
    ('{"verdict": "OPEN"}', "no items of the reference check"),
    ('{"checks": {"reference": {"items": [{"name": "tt"}]}}}', "not named CORNER/NETLIST"),
    ('{"checks": {"reference": {"items": [{"text": "tt/extracted"}]}}}', "no items of the reference check"),
    ("{", "no items of the reference check"),
])
def test_missing_or_garbled_signoff_report_fails(tmp_path, text, message):
    path = tmp_path / "report.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(ReportError, match=message):
        compared_corners(path)


def noise_rows(tmp_path):
    from clinc.verify import Row, write_rows

    def row(table, band, error, bound, unit="V"):
        return Row("sky130", "tt", "inv", "noise", table, "A-Y rest low", "", 0.5, 0.5, error, bound, unit, band,
                   True, "", "d")

    path = tmp_path / "noise.csv"
    write_rows(path, [row("noise_immunity_low", "accuracy", 0.01, 0.02), row("noise_immunity_low", "accuracy", -0.004, 0.02),
                      row("noise_immunity_low", "dc", 0.003, 0.015), row("noise_immunity_low", "narrow", -0.02, 0.0),
                      row("propagated_noise_height_high", "safe", 0.03, 0.015),
                      row("propagated_noise_width_high", "accuracy", 2e-12, 5e-12, "s"),
                      row("propagated_noise_height_high", "accuracy", None, None)])
    return path


def test_noise_shares_by_kind_and_band(tmp_path):
    shares = noise_shares(noise_rows(tmp_path))
    assert shares[("immunity", "accuracy")] == pytest.approx([0.5, -0.2])
    assert shares[("immunity", "dc")] == pytest.approx([0.2])
    assert shares[("immunity", "narrow")] == pytest.approx([-20.0])
    assert shares[("height", "safe")] == pytest.approx([2.0])
    assert shares[("width", "accuracy")] == pytest.approx([0.4])
    assert math.isnan(shares[("height", "accuracy")][0])


def test_signed_means_against_a_hand_calculation(tmp_path):
    means = noise_means(noise_rows(tmp_path))
    assert means[("immunity", "accuracy")] == pytest.approx(3.0)
    assert means[("width", "accuracy")] == pytest.approx(2.0)
    assert ("height", "accuracy") not in means


def test_garbled_noise_rows_fail(tmp_path):
    path = written(tmp_path, "table,error,bound\nnoise_immunity_low,0.01,0.02\n")
    with pytest.raises(ReportError, match="header"):
        noise_shares(path)
    with pytest.raises(ReportError, match="no rows"):
        noise_means(tmp_path / "missing.csv")


@pytest.mark.parametrize("values", [[0.3, -0.8], [-0.8, 0.3]])
def test_worst_error_either_way_in_both_orders(values):
    assert worst_of("accuracy", values) == -0.8


@pytest.mark.parametrize("values", [[0.3, -0.8], [-0.8, 0.3]])
def test_most_below_the_run_on_the_safe_side_in_both_orders(values):
    assert worst_of("safe", values) == -0.8


@pytest.mark.parametrize("values", [[-30.0, -5.0], [-5.0, -30.0]])
def test_least_margin_in_both_orders(values):
    assert worst_of("narrow", values) == -5.0


# run report

RUN = Path(__file__).parent / "cases" / "report"


def test_task_figures_by_kind_and_stage():
    from clinc.report import read_stages, read_tasks, task_figures

    tasks = read_tasks(RUN / "tasks.csv")
    _, spans = read_stages(RUN / "run.json")
    kinds, stages = task_figures(tasks, spans)
    assert kinds["timing and power"] == (2, pytest.approx(78.5), 0)
    # the killed attempt counts as a task whose CPU is unknown, never as zero CPU
    assert kinds["noise"] == (3, pytest.approx(535.0), 1)
    assert kinds["verify noise"] == (2, pytest.approx(108.0), 0)

    wall, longest, share = stages["characterise"]
    assert wall == pytest.approx(400.05)
    assert longest["name"] == "sky130/tt/sky130_fd_sc_hd__nand2_1/A-Y_high"
    assert share == pytest.approx(299.9 / 400.05)
    assert stages["verify noise"][1]["name"] == "sky130/tt/sky130_fd_sc_hd__nand2_1"
    assert stages["liberty"][1] is None


@pytest.mark.parametrize("order", [1, -1])
def test_longest_task_in_either_order(order):
    from clinc.report import task_figures

    tasks = [{"name": "short", "kind": "noise", "start": 0.0, "end": 10.0, "cpu": 9.0},
             {"name": "long", "kind": "noise", "start": 5.0, "end": 30.0, "cpu": 24.0}][::order]
    _, stages = task_figures(tasks, {"characterise": (0.0, 40.0)})
    assert stages["characterise"][1]["name"] == "long"
    assert stages["characterise"][2] == pytest.approx(25 / 40)


@pytest.mark.parametrize("line, message", [
    ("inv,clinc.characterise.task,worker1,1,done,1.0,abc,1.0,100", "cannot read"),
    ("inv,clinc.characterise.task,worker1,1,done,5.0,1.0,1.0,100", "cannot read"),
    ("inv,clinc.characterise.task,worker1,1,lost,1.0,5.0,1.0,100", "cannot read"),
])
def test_garbled_task_list_fails(tmp_path, line, message):
    from clinc.report import read_tasks

    path = tmp_path / "tasks.csv"
    path.write_text((RUN / "tasks.csv").read_text().splitlines()[0] + "\n" + line + "\n")
    with pytest.raises(ReportError, match=message):
        read_tasks(path)


def test_missing_or_garbled_stage_times_fail(tmp_path):
    from clinc.report import read_stages

    with pytest.raises(ReportError, match="missing"):
        read_stages(tmp_path / "run.json")
    path = tmp_path / "run.json"
    path.write_text((RUN / "run.json").read_text().replace('"liberty": [480.2, 500.0]', '"liberty": [480.2]'))
    with pytest.raises(ReportError, match="stage times"):
        read_stages(path)


def run_tree(tmp_path, verdicts=("sky130", "ihp")):
    report = tmp_path / "build" / "report"
    report.mkdir(parents=True)
    for name in ("tasks.csv", "run.json", "runs.txt"):
        (report / name).write_text((RUN / name).read_text())
    for kit in verdicts:
        folder = tmp_path / "build" / "signoff" / kit
        folder.mkdir(parents=True)
        (folder / "report.json").write_text((RUN / f"{kit}.report.json").read_text())
    return tmp_path


def test_run_report_names_its_commit_and_verdicts(tmp_path):
    from clinc.report import run_report

    path = run_report(run_tree(tmp_path), ["no row for clinc:omitted:sky130/tt/x/A-Y/noise_immunity_low"])
    assert path == tmp_path / "runs" / "0123456789ab.rst"
    text = path.read_text()
    assert text.startswith("Full run of 0123456789ab\n")
    assert "``signoff run signoff/sky130.toml``" in text and "SIGNOFF OPEN" in text and "SIGNOFF PASS" in text
    assert "longest task sky130/tt/sky130_fd_sc_hd__nand2_1/A-Y_high 5 min 0 s, 75% of the stage" in text
    assert "CPU, noise" in text and "1 without a CPU figure" in text
    assert "no row for clinc:omitted:sky130/tt/x/A-Y/noise_immunity_low" in text
    assert "sky130/tt: 1 cells, 100 runs" in text


def test_run_report_without_a_signoff_verdict_fails(tmp_path):
    from clinc.report import run_report

    with pytest.raises(ReportError, match="signoff/ihp.toml has not run"):
        run_report(run_tree(tmp_path, verdicts=("sky130",)), [])


@pytest.mark.parametrize("seconds, text", [(59.9, "59.9 s"), (59.96, "1 min 0 s"), (299.9, "5 min 0 s"), (3725.2, "62 min 5 s")])
def test_minutes_carry_over(seconds, text):
    from clinc.report import minutes

    assert minutes(seconds) == text


def test_attempted_noise_lists_what_the_run_tried(tmp_path):
    path = tmp_path / "left_out_sky130_fs.json"
    path.write_text(json.dumps({"cells": ["inv"], "tables": {}, "attempted": []}))
    assert report.attempted_noise(path) == []
    path.write_text(json.dumps({"cells": ["inv"], "tables": {}, "attempted": ["inv/A-Y/noise_immunity_low"]}))
    assert report.attempted_noise(path) == ["inv/A-Y/noise_immunity_low"]


@pytest.mark.parametrize("text", ["{", '{"tables": {}}', '{"attempted": "inv"}', '{"attempted": [1]}', ""])
def test_a_missing_or_garbled_list_of_tried_tables_stops_the_histograms(tmp_path, text):
    path = tmp_path / "left_out_sky130_fs.json"
    if text:
        path.write_text(text)
    with pytest.raises(report.ReportError):
        report.attempted_noise(path)
