import json

from clinc import characterise


def shard(tmp_path):
    path = characterise.shard_path(tmp_path, "sky130", "tt", "inv")
    path.parent.mkdir(parents=True)
    path.write_text(json.dumps({"cell": "inv", "noise": [], "failed": [{"what": "A-Y/cell_rise", "reason": "x y z"}],
                                "runs": 10, "load_seconds": 0.5, "run_seconds": 1.0, "seconds": 2.0}))
    return path


def part(tmp_path, pin, input_high, entry, failed=(), runs=5, witness=None):
    path = characterise.part_path(tmp_path, "sky130", "tt", "inv", pin, "Y", input_high)
    path.parent.mkdir(parents=True, exist_ok=True)
    rest = "high" if input_high else "low"
    path.write_text(json.dumps({"entry": entry, "failed": list(failed), "witness": witness, "runs": runs, "load_seconds": 0.25,
                                "run_seconds": 1.5, "seconds": 3.0,
                                "tables": [f"{pin}-Y/noise_immunity_{rest}", f"{pin}-Y/propagated_noise_x"]}))


RESTS = [("A", "Y", False, None), ("A", "Y", True, None), ("B", "Y", False, None)]
DONE = {f"sky130/tt/inv/{pin}-Y_{rest}": ("done", 1) for pin, rest in (("A", "low"), ("A", "high"), ("B", "low"))}


def test_merge_keeps_the_order_of_the_rests_and_adds_the_counts(tmp_path):
    path = shard(tmp_path)
    part(tmp_path, "B", False, {"related_pin": "B", "input_rest": "low"})
    part(tmp_path, "A", True, None, [{"what": "A-Y/noise_immunity_high", "reason": "no failure up to 2 V"}])
    part(tmp_path, "A", False, {"related_pin": "A", "input_rest": "low"},
         [{"what": "A-Y/propagated_noise_high", "reason": "height axis stops"}], runs=7)
    characterise.merge(tmp_path, "sky130", "tt", "inv", RESTS, DONE)
    merged = json.loads(path.read_text())
    assert [entry["related_pin"] for entry in merged["noise"]] == ["A", "B"]
    assert [item["what"] for item in merged["failed"]] == ["A-Y/cell_rise", "A-Y/propagated_noise_high",
                                                            "A-Y/noise_immunity_high"]
    assert merged["runs"] == 10 + 7 + 5 + 5 and merged["seconds"] == 2.0 + 3 * 3.0


def test_a_rest_whose_task_crashed_is_listed_not_filled_in(tmp_path):
    path = shard(tmp_path)
    part(tmp_path, "A", False, {"related_pin": "A", "input_rest": "low"})
    part(tmp_path, "A", True, {"related_pin": "A", "input_rest": "high"})
    outcome = {**DONE, "sky130/tt/inv/A-Y_high": ("crashed", 2), "sky130/tt/inv/B-Y_low": ("done", 1)}
    characterise.merge(tmp_path, "sky130", "tt", "inv", RESTS, outcome)
    merged = json.loads(path.read_text())
    assert [entry["input_rest"] for entry in merged["noise"]] == ["low"]
    reasons = {item["what"]: item["reason"] for item in merged["failed"]}
    assert "crashed" in reasons["A-Y/noise_immunity_high"] and "missing" not in reasons["A-Y/noise_immunity_high"]
    assert "wrote nothing" in reasons["B-Y/noise_immunity_low"]


def test_merging_twice_gives_the_same_shard(tmp_path):
    path = shard(tmp_path)
    for pin, output, input_high, _ in RESTS:
        part(tmp_path, pin, input_high, {"related_pin": pin, "input_rest": "high" if input_high else "low"})
    characterise.merge(tmp_path, "sky130", "tt", "inv", RESTS, DONE)
    first = path.read_text()
    characterise.merge(tmp_path, "sky130", "tt", "inv", RESTS, DONE)
    assert json.loads(path.read_text())["noise"] == json.loads(first)["noise"]


def test_merge_marks_a_cell_without_rests_as_built_without_noise(tmp_path):
    path = shard(tmp_path)
    characterise.merge(tmp_path, "sky130", "tt", "inv", [], {})
    merged = json.loads(path.read_text())
    assert merged["noise_built"] is False and merged["noise"] == []
    assert [item["what"] for item in merged["failed"]] == ["A-Y/cell_rise"]
    characterise.merge(tmp_path, "sky130", "tt", "inv", RESTS, {})
    assert json.loads(path.read_text())["noise_built"] is True


def test_merge_lists_the_tables_that_the_rests_tried_also_of_a_crashed_task(tmp_path):
    path = shard(tmp_path)
    part(tmp_path, "A", False, {"related_pin": "A", "input_rest": "low"})
    part(tmp_path, "B", False, None)
    outcome = {**DONE, "sky130/tt/inv/A-Y_high": ("crashed", 2)}
    characterise.merge(tmp_path, "sky130", "tt", "inv", RESTS, outcome)
    assert json.loads(path.read_text())["noise_tables"] == [
        "A-Y/noise_immunity_low", "A-Y/propagated_noise_x", "A-Y/noise_immunity_high",
        "B-Y/noise_immunity_low", "B-Y/propagated_noise_x"]


def test_merge_keeps_the_witness_of_every_part_that_finished(tmp_path):
    path = shard(tmp_path)
    part(tmp_path, "A", False, {"related_pin": "A", "input_rest": "low"}, witness={"sheet": 396.0})
    part(tmp_path, "A", True, None, [{"what": "A-Y/noise_immunity_high", "reason": "no failure up to 2 V"}],
         witness={"sheet": 396.5})
    part(tmp_path, "B", False, {"related_pin": "B", "input_rest": "low"}, witness={"sheet": 397.0})
    outcome = {**DONE, "sky130/tt/inv/B-Y_low": ("crashed", 2)}
    characterise.merge(tmp_path, "sky130", "tt", "inv", RESTS, outcome)
    merged = json.loads(path.read_text())
    assert merged["noise_witness"] == {"A-Y_low": {"sheet": 396.0}, "A-Y_high": {"sheet": 396.5}}
    characterise.merge(tmp_path, "sky130", "tt", "inv", [], {})
    assert json.loads(path.read_text())["noise_witness"] == {}


def test_part_is_named_by_its_input_output_and_rest():
    assert characterise.part_name("B", "Y", True) == "B-Y_high"
    assert characterise.part_path("root", "ihp", "hh", "inv", "A", "Y", False).parts[-3:] == ("hh", "inv", "A-Y_low.json")
