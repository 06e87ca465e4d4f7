import copy
import itertools
import json
import os
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest
from liberty.parser import parse_liberty

from clinc.header import read_header
from clinc.liberty import ShardError, condition_name, load_shards, render_library, write_library

PDK_ROOT = Path(os.environ["PDK_ROOT"])
HEADERS = {
    "sky130": PDK_ROOT / "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib",
    "ihp": PDK_ROOT / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib",
}
LIBRARIES = {"sky130": "clinc_sky130_fd_sc_hd__tt_025C_1v80", "ihp": "clinc_sg13g2_stdcell_tt_1p20V_25C"}
DELAY = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
SLEWS = [1.0e-11, 4.0e-11, 1.6e-10, 6.4e-10, 1.5e-9]
LOADS = [5e-16, 2.5e-15, 1.2e-14, 6e-14]
WIDTHS = [2e-11, 6e-11, 1.8e-10]
NOISE_LOADS = [5e-16, 5e-15]
HEIGHTS = [0.18, 0.6, 1.1]
COMMAND = "clinc liberty --kit {kit} --corner tt"
COMMIT = "0123456789abcdef0123456789abcdef01234567"


class Values:
    """Table values that all differ, across every table of a library."""

    def __init__(self):
        self.count = itertools.count(1)

    def __call__(self, scale, *shape):
        flat = [scale * (1 + 0.0173 * next(self.count)) for _ in range(int(np.prod(shape)))]
        return np.array(flat).reshape(shape).tolist()


def timing(values, pin, related, sense, timing_type="combinational", when=None, tables=DELAY):
    arc = {"pin": pin, "related_pin": related, "timing_sense": sense, "timing_type": timing_type,
           "when": when, "index_1": SLEWS, "index_2": LOADS}
    for name in tables:
        arc[name] = values(1e-11, len(SLEWS), len(LOADS))
    return arc


def power(values, pin, related, when=None):
    return {"pin": pin, "related_pin": related, "when": when, "index_1": SLEWS, "index_2": LOADS,
            "rise_power": values(1e-14, len(SLEWS), len(LOADS)),
            "fall_power": values(-1e-15, len(SLEWS), len(LOADS))}


def noise(values, pin, related, input_rest, output_rest, when=None):
    shape = (len(WIDTHS), len(HEIGHTS), len(NOISE_LOADS))
    return {
        "pin": pin, "related_pin": related, "input_rest": input_rest, "output_rest": output_rest, "when": when,
        "immunity": {"index_1": WIDTHS, "index_2": NOISE_LOADS, "values": values(0.5, len(WIDTHS), len(NOISE_LOADS))},
        "propagation": {"index_1": WIDTHS, "index_2": HEIGHTS, "index_3": NOISE_LOADS,
                        "height": values(0.1, *shape), "width": values(3e-11, *shape),
                        "peak_time_ratio": values(0.3, *shape)},
        "rejection": {"loads": NOISE_LOADS, "widths": values(1e-11, len(NOISE_LOADS))},
    }


def shard(values, kit, cell, inputs, outputs, arcs, powers, noises):
    if kit == "sky130":
        pg_pins = {"VGND": {"pg_type": "primary_ground", "voltage_name": "VGND"},
                   "VNB": {"pg_type": "pwell", "voltage_name": "VNB"},
                   "VPB": {"pg_type": "nwell", "voltage_name": "VPB"},
                   "VPWR": {"pg_type": "primary_power", "voltage_name": "VPWR"}}
    else:
        pg_pins = {"VDD": {"pg_type": "primary_power", "voltage_name": "VDD"},
                   "VSS": {"pg_type": "primary_ground", "voltage_name": "VSS"}}
    pins = {name: {"direction": "input", "capacitance": values(1e-15), "rise_capacitance": values(1e-15),
                   "fall_capacitance": values(1e-15)} for name in inputs}
    pins.update(outputs)
    states = itertools.product(*[(f"!{name}", name) for name in inputs])
    return {
        "kit": kit, "corner": "tt", "cell": cell, "library": LIBRARIES[kit], "area": 3.75 + len(inputs),
        "pg_pins": pg_pins, "pins": pins,
        "leakage": [{"when": "&".join(state), "power": values(1e-11)} for state in states],
        "timing": arcs, "internal_power": powers, "noise": noises,
        "witness": {"r_short": 4100.5, "r_long": 9871.25, "length_short": 2.0, "length_long": 6.0,
                    "width": 0.35, "sheet": 336.7, "c_mim": 2.05e-13},
        "failed": [], "runs": 10, "load_seconds": 0.5, "run_seconds": 1.0,
    }


def sky130_shards():
    values = Values()
    prefix = "sky130_fd_sc_hd__"
    shards = [
        shard(values, "sky130", f"{prefix}inv_1", ["A"], {"Y": {"direction": "output", "function": "!A"}},
              [timing(values, "Y", "A", "negative_unate")], [power(values, "Y", "A")],
              [noise(values, "Y", "A", "low", "high"), noise(values, "Y", "A", "high", "low")]),
        shard(values, "sky130", f"{prefix}buf_1", ["A"], {"X": {"direction": "output", "function": "A"}},
              [timing(values, "X", "A", "positive_unate")], [power(values, "X", "A")],
              [noise(values, "X", "A", "low", "low"), noise(values, "X", "A", "high", "high")]),
        shard(values, "sky130", f"{prefix}nand3_4", ["A", "B", "C"],
              {"Y": {"direction": "output", "function": "!(A&B&C)"}},
              [timing(values, "Y", pin, "negative_unate") for pin in "ABC"],
              [power(values, "Y", pin) for pin in "ABC"],
              [noise(values, "Y", pin, rest, "high" if rest == "low" else "low",
                     "&".join(other for other in "ABC" if other != pin))
               for pin in "ABC" for rest in ("low", "high")]),
        shard(values, "sky130", f"{prefix}ebufn_2", ["A", "TE_B"],
              {"Z": {"direction": "output", "function": "A", "three_state": "TE_B", "capacitance": 2.1e-15}},
              [timing(values, "Z", "A", "positive_unate"),
               timing(values, "Z", "TE_B", "negative_unate", "three_state_enable"),
               timing(values, "Z", "TE_B", "positive_unate", "three_state_disable")],
              [power(values, "Z", "A"), power(values, "Z", "TE_B", "A"), power(values, "Z", "TE_B", "!A")],
              [noise(values, "Z", "A", "low", "low", "!TE_B")]),
    ]
    shards[0]["noise"][0]["notes"] = ["load axis ends at 5e-15 F"]
    return shards


def ihp_shards():
    values = Values()
    return [
        shard(values, "ihp", "sg13g2_inv_1", ["A"], {"Y": {"direction": "output", "function": "!A"}},
              [timing(values, "Y", "A", "negative_unate")], [power(values, "Y", "A")],
              [noise(values, "Y", "A", "low", "high"), noise(values, "Y", "A", "high", "low")]),
        shard(values, "ihp", "sg13g2_buf_1", ["A"], {"X": {"direction": "output", "function": "A"}},
              [timing(values, "X", "A", "positive_unate")], [power(values, "X", "A")],
              [noise(values, "X", "A", "low", "low")]),
        shard(values, "ihp", "sg13g2_nor2_1", ["A", "B"], {"Y": {"direction": "output", "function": "!(A|B)"}},
              [timing(values, "Y", pin, "negative_unate") for pin in "AB"],
              [power(values, "Y", pin) for pin in "AB"],
              [noise(values, "Y", "A", "low", "high", "!B"), noise(values, "Y", "B", "high", "low", "!A")]),
    ]


SHARDS = {"sky130": sky130_shards, "ihp": ihp_shards}


@pytest.fixture(scope="module")
def headers():
    return {kit: read_header(path) for kit, path in HEADERS.items()}


def build(headers, kit, folder, shards=None):
    path = folder / "lib" / kit / f"{LIBRARIES[kit]}.lib"
    left_out = write_library(headers[kit], shards or SHARDS[kit](), path, COMMAND.format(kit=kit), COMMIT)
    return path, left_out


def run(command, folder):
    environment = dict(os.environ, HOME=str(folder))
    return subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=120, env=environment)


def opensta_cells(path, folder):
    """Cells that OpenSTA lists after reading the library, which it must do without any warning."""
    assert shutil.which("sta"), "OpenSTA (sta) is not on PATH"
    script = folder / "read.tcl"
    script.write_text(f"read_liberty {path}\n"
                      "foreach cell [get_lib_cells */*] { puts \"cell [get_name $cell]\" }\n")
    result = run(["sta", "-no_init", "-no_splash", "-exit", str(script)], folder)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert "warning" not in output.lower() and "error" not in output.lower(), output
    return sorted(line.split()[1] for line in result.stdout.splitlines() if line.startswith("cell "))


@pytest.mark.parametrize("kit", ["sky130", "ihp"])
def test_opensta_reads_without_warning(headers, kit, tmp_path):
    path, left_out = build(headers, kit, tmp_path)
    assert left_out == []
    assert opensta_cells(path, tmp_path) == sorted(s["cell"] for s in SHARDS[kit]())


@pytest.mark.parametrize("kit", ["sky130", "ihp"])
def test_yosys_reads(headers, kit, tmp_path):
    assert shutil.which("yosys"), "Yosys is not on PATH"
    path, _ = build(headers, kit, tmp_path)
    result = run(["yosys", "-p", f"read_liberty -lib {path}"], tmp_path)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert "warning" not in output.lower() and "error" not in output.lower(), output


def table(group, name):
    (found,) = group.get_groups(name)
    indices = [np.array([float(v) for v in found.get(f"index_{n}")[0].value.split(",")])
               for n in (1, 2, 3) if found.get(f"index_{n}")]
    values = found.get_array("values")
    return indices, values.reshape([len(index) for index in indices])


def close(written, expected, scale):
    assert np.allclose(np.asarray(written) * scale, np.asarray(expected), rtol=1e-5, atol=0)


def arcs_of(pin, related, timing_type, when):
    return [g for g in pin.get_groups("timing")
            if g["related_pin"] == related and g["timing_type"] == timing_type
            and (g.get("when").value if g.get("when") else None) == when]


@pytest.mark.parametrize("kit", ["sky130", "ihp"])
def test_round_trip(headers, kit, tmp_path):
    header = headers[kit]
    shards = SHARDS[kit]()
    path, _ = build(headers, kit, tmp_path, shards)
    library = parse_liberty(path.read_text())
    time, load, volt = header.time_scale, header.capacitance_scale, header.voltage_scale
    checked = 0
    for shard in shards:
        cell = library.get_group("cell", shard["cell"])
        assert cell["area"] == pytest.approx(shard["area"], rel=1e-6)
        leakage = [g for g in cell.get_groups("leakage_power")]
        assert len(leakage) == len(shard["leakage"])
        for group, entry in zip(leakage, shard["leakage"]):
            assert group["when"].value == entry["when"]
            close(group["value"], entry["power"], header.leakage_scale)
        mean = np.mean([entry["power"] for entry in shard["leakage"]])
        close(cell["cell_leakage_power"], mean, header.leakage_scale)
        for name, pin in shard["pins"].items():
            group = cell.get_group("pin", name)
            for key in ("capacitance", "rise_capacitance", "fall_capacitance"):
                if key in pin:
                    close(group[key], pin[key], load)
        for arc in shard["timing"]:
            (group,) = arcs_of(cell.get_group("pin", arc["pin"]), arc["related_pin"], arc["timing_type"], None)
            for name in DELAY:
                if name in arc:
                    (index_1, index_2), values = table(group, name)
                    close(index_1, arc["index_1"], time)
                    close(index_2, arc["index_2"], load)
                    close(values, arc[name], time)
                    checked += 1
                else:
                    assert not group.get_groups(name)
        for entry in shard["internal_power"]:
            pin = cell.get_group("pin", entry["pin"])
            (group,) = [g for g in pin.get_groups("internal_power") if g["related_pin"] == entry["related_pin"]
                        and (g.get("when").value if g.get("when") else None) == entry["when"]]
            for name in ("rise_power", "fall_power"):
                (index_1, index_2), values = table(group, name)
                close(index_1, entry["index_1"], time)
                close(index_2, entry["index_2"], load)
                close(values, entry[name], header.energy_scale)
                checked += 1
        for entry in shard["noise"]:
            pin = cell.get_group("pin", entry["pin"])
            groups = [g for g in pin.get_groups("timing") if g["related_pin"] == entry["related_pin"]]
            group = groups[0]
            immunity = entry["immunity"]
            (widths, loads), values = table(group, f"noise_immunity_{entry['input_rest']}")
            close(widths, immunity["index_1"], time)
            close(loads, immunity["index_2"], load)
            close(values, immunity["values"], volt)
            propagation = entry["propagation"]
            for key, scale in (("height", volt), ("width", time), ("peak_time_ratio", 1.0)):
                (widths, heights, loads), values = table(group, f"propagated_noise_{key}_{entry['output_rest']}")
                close(widths, propagation["index_1"], time)
                close(heights, propagation["index_2"], volt)
                close(loads, propagation["index_3"], load)
                close(values, propagation[key], scale)
                checked += 1
            checked += 1
    expected = sum(sum(name in arc for name in DELAY) for s in shards for arc in s["timing"])
    expected += sum(2 * len(s["internal_power"]) + 4 * len(s["noise"]) for s in shards)
    assert checked == expected


@pytest.mark.parametrize("kit", ["sky130", "ihp"])
def test_header_values_unchanged(headers, kit, tmp_path):
    header = headers[kit]
    path, _ = build(headers, kit, tmp_path)
    library = parse_liberty(path.read_text())
    condition = {"sky130": "tt_025C_1v80", "ihp": LIBRARIES["ihp"]}[kit]
    assert library.args[0] == LIBRARIES[kit]
    assert library["default_operating_conditions"].value == condition
    conditions = library.get_group("operating_conditions")
    assert conditions.args[0] == condition
    for key in ("process", "temperature", "voltage"):
        assert conditions[key] == getattr(header.operating_conditions, key)
    for name, value in header.units.items():
        assert library[name].value == value
    assert library["capacitive_load_unit"] == [header.capacitive_load_unit[0], header.capacitive_load_unit[1]]
    for group in (header.thresholds, header.nominal, header.defaults):
        for name, value in group.items():
            assert library[name] == value, name
    assert library["slew_derate_from_library"] == header.slew_derate_from_library
    assert [tuple(v) for v in library.get_attributes("voltage_map")] == list(header.voltage_map)
    waveforms = library.get_groups("normalized_driver_waveform")
    assert len(waveforms) == len(header.driver_waveforms)
    for group, waveform in zip(waveforms, header.driver_waveforms):
        assert group["index_1"][0].value == waveform.index_1
        assert tuple(v.value for v in group["values"]) == waveform.values


def test_condition_names(headers):
    assert condition_name(headers["sky130"], "clinc_sky130_fd_sc_hd__hh_025C_1v80") == "hh_025C_1v80"
    assert condition_name(headers["ihp"], "clinc_sg13g2_stdcell_hh_1p20V_25C") == "clinc_sg13g2_stdcell_hh_1p20V_25C"
    with pytest.raises(ShardError, match="nokit_tt"):
        condition_name(headers["sky130"], "clinc_nokit_tt")
    with pytest.raises(ShardError, match="clinc_"):
        condition_name(headers["ihp"], "sg13g2_stdcell_tt_1p20V_25C")


def test_same_shards_same_bytes(headers, tmp_path):
    shards = sky130_shards()
    first, _ = render_library(headers["sky130"], shards, "clinc liberty", COMMIT)
    second, _ = render_library(headers["sky130"], list(reversed(copy.deepcopy(shards))), "clinc liberty", COMMIT)
    assert first == second
    folder = tmp_path / "shards"
    folder.mkdir()
    for entry in shards:
        (folder / f"{entry['cell']}.json").write_text(json.dumps(entry))
    third, _ = render_library(headers["sky130"], load_shards(folder), "clinc liberty", COMMIT)
    assert third == first


def test_header_comment(headers, tmp_path):
    path, _ = build(headers, "sky130", tmp_path)
    text = path.read_text()
    comment = text[:text.index("*/")]
    assert "generated by CLINC" in comment
    assert "command: clinc liberty --kit sky130 --corner tt" in comment
    assert f"commit: {COMMIT}" in comment
    assert "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib" in comment
    assert "witness sky130_fd_sc_hd__inv_1: r_short 4100.5 ohm, r_long 9871.25 ohm" in comment
    assert "sheet 336.7 ohm/sq, c_mim 2.05e-13 F" in comment
    assert "rejection sky130_fd_sc_hd__nand3_4 B rest high: 5e-16 F" in comment
    assert "noise state sky130_fd_sc_hd__nand3_4 B rest high: A&C" in comment
    assert "note sky130_fd_sc_hd__inv_1 A rest low: load axis ends at 5e-15 F" in comment
    assert str(PDK_ROOT) + "/" not in text


def test_failed_timing_leaves_cell_out(headers, tmp_path):
    shards = sky130_shards()
    nand = shards[2]
    del nand["timing"][1]["cell_rise"]
    nand["failed"].append({"what": "B-Y/rise", "reason": "timestep too small"})
    path, left_out = build(headers, "sky130", tmp_path, shards)
    assert [name for name, _ in left_out] == ["sky130_fd_sc_hd__nand3_4"]
    assert "timestep too small" in left_out[0][1]
    text = path.read_text()
    assert 'cell ("sky130_fd_sc_hd__nand3_4")' not in text
    assert "left out sky130_fd_sc_hd__nand3_4" in text
    assert "witness sky130_fd_sc_hd__nand3_4" not in text and "witness sky130_fd_sc_hd__inv_1" in text
    assert 'cell ("sky130_fd_sc_hd__inv_1")' in text
    assert "sky130_fd_sc_hd__nand3_4" not in opensta_cells(path, tmp_path)


def test_missing_delay_table_leaves_cell_out(headers):
    shards = ihp_shards()
    del shards[2]["timing"][0]["fall_transition"]
    _, left_out = render_library(headers["ihp"], shards, "clinc liberty", COMMIT)
    assert left_out == [("sg13g2_nor2_1", "arc A to Y (combinational) lacks fall_transition")]


def test_disable_arc_needs_transitions(headers):
    shards = sky130_shards()
    del shards[3]["timing"][2]["rise_transition"]
    _, left_out = render_library(headers["sky130"], shards, "clinc liberty", COMMIT)
    assert left_out == [("sky130_fd_sc_hd__ebufn_2", "arc TE_B to Z (three_state_disable) lacks rise_transition")]


def test_clear_arc_needs_one_edge(headers):
    shards = ihp_shards()
    arc = timing(Values(), "Y", "A", "positive_unate", "clear", tables=("cell_fall", "fall_transition"))
    shards[0]["timing"].append(arc)
    _, left_out = render_library(headers["ihp"], shards, "clinc liberty", COMMIT)
    assert left_out == []
    del arc["fall_transition"]
    _, left_out = render_library(headers["ihp"], shards, "clinc liberty", COMMIT)
    assert left_out == [("sg13g2_inv_1", "arc A to Y (clear) lacks fall_transition")]
    del arc["cell_fall"]
    _, left_out = render_library(headers["ihp"], shards, "clinc liberty", COMMIT)
    assert left_out == [("sg13g2_inv_1", "arc A to Y (clear) lacks every delay table")]


def test_failed_noise_table_is_left_out(headers, tmp_path):
    shards = ihp_shards()
    entry = shards[0]["noise"][0]
    del entry["immunity"]
    del entry["propagation"]["width"]
    shards[0]["failed"].append({"what": "A-Y/noise_low", "reason": "search limit"})
    path, left_out = build(headers, "ihp", tmp_path, shards)
    assert left_out == []
    cell = parse_liberty(path.read_text()).get_group("cell", "sg13g2_inv_1")
    (arc,) = cell.get_group("pin", "Y").get_groups("timing")
    names = [g.group_name for g in arc.groups]
    assert "noise_immunity_low" not in names and "propagated_noise_width_high" not in names
    assert "noise_immunity_high" in names and "propagated_noise_height_high" in names
    assert "omitted sg13g2_inv_1: A-Y/noise_low (search limit)" in path.read_text()


def test_failed_arc_that_is_gone_leaves_cell_out(headers):
    shards = ihp_shards()
    del shards[2]["timing"][1]
    shards[2]["failed"].append({"what": "B-Y/fall", "reason": "no convergence"})
    _, left_out = render_library(headers["ihp"], shards, "clinc liberty", COMMIT)
    assert left_out == [("sg13g2_nor2_1", "timing failed: B-Y/fall (no convergence)")]


def test_tables_with_their_own_indices(headers, tmp_path):
    shards = ihp_shards()
    arc = shards[0]["timing"][0]
    rise_loads = [1e-15, 3e-15, 9e-15]
    arc["cell_rise"] = {"index_1": SLEWS[:2], "index_2": rise_loads, "values": [[1e-11, 2e-11, 3e-11],
                                                                                 [4e-11, 5e-11, 6e-11]]}
    power = shards[0]["internal_power"][0]
    power["rise_power"] = {"index_1": SLEWS[:2], "index_2": rise_loads, "values": [[1e-14, 2e-14, 3e-14],
                                                                                    [4e-14, 5e-14, 6e-14]]}
    path, _ = build(headers, "ihp", tmp_path, shards)
    pin = parse_liberty(path.read_text()).get_group("cell", "sg13g2_inv_1").get_group("pin", "Y")
    (index_1, index_2), values = table(pin.get_group("timing"), "cell_rise")
    close(index_2, rise_loads, 1e-12)
    close(values, arc["cell_rise"]["values"], 1e-9)
    (index_1, index_2), values = table(pin.get_group("internal_power"), "rise_power")
    close(values, power["rise_power"]["values"], 1e-12)
    (index_1, index_2), values = table(pin.get_group("timing"), "cell_fall")
    close(index_2, LOADS, 1e-12)
    assert "delay_2x3" in path.read_text() and "power_2x3" in path.read_text()
    assert "sg13g2_inv_1" in opensta_cells(path, tmp_path)


def test_noise_goes_to_the_arc_of_its_state(headers):
    shards = ihp_shards()
    nor = shards[2]
    conditional = timing(Values(), "Y", "A", "negative_unate", when="!B")
    nor["timing"].append(conditional)
    text, _ = render_library(headers["ihp"], shards, "clinc liberty", COMMIT)
    cell = parse_liberty(text).get_group("cell", "sg13g2_nor2_1")
    pin = cell.get_group("pin", "Y")
    (plain,) = arcs_of(pin, "A", "combinational", None)
    (state,) = arcs_of(pin, "A", "combinational", "!B")
    assert not plain.get_groups("noise_immunity_low")
    assert state.get_groups("noise_immunity_low")


def test_every_noise_part_has_its_own_witness_line(headers):
    shards = sky130_shards()
    inv = shards[0]
    inv["noise_witness"] = {part: {**inv["witness"], "sheet": sheet} for part, sheet in (("A-Y_low", 336.8),
                                                                                         ("A-Y_high", 336.9))}
    # a part whose tables were all left out keeps its line
    inv["noise"] = [entry for entry in inv["noise"] if entry["input_rest"] == "low"]
    text, _ = render_library(headers["sky130"], shards, "clinc liberty", COMMIT)
    lines = [line for line in text[:text.index("*/")].splitlines() if line.startswith(" * witness sky130_fd_sc_hd__inv_1")]
    assert [line.split(":")[0] for line in lines] == [" * witness sky130_fd_sc_hd__inv_1",
                                                      " * witness sky130_fd_sc_hd__inv_1 A-Y_high",
                                                      " * witness sky130_fd_sc_hd__inv_1 A-Y_low"]
    assert lines[1].endswith("width 0.35 um, sheet 336.9 ohm/sq, c_mim 2.05e-13 F")


def test_same_noise_table_twice_fails(headers):
    shards = ihp_shards()
    inv = shards[0]
    inv["noise"].append(copy.deepcopy(inv["noise"][0]))
    with pytest.raises(ShardError, match="second noise_immunity_low"):
        render_library(headers["ihp"], shards, "clinc liberty", COMMIT)


@pytest.mark.parametrize("change, words", [
    (lambda s: s["timing"][0].update(cell_rise=s["timing"][0]["cell_rise"][:-1]), "values have shape (4, 4)"),
    (lambda s: s["timing"][0]["cell_fall"][1].__setitem__(2, float("nan")), "not finite"),
    (lambda s: s["timing"][0].update(index_1=[1e-11, 1e-11, 2e-11, 3e-11, 4e-11]), "does not rise strictly"),
    (lambda s: s["timing"][0].update(index_2=[5e-16, 5.0000001e-16, 1e-15, 2e-15]), "does not rise strictly"),
    (lambda s: s.pop("pg_pins"), "shard lacks pg_pins"),
    (lambda s: s["pins"]["A"].update(capacitance="big"), "capacitance 'big' is not a number"),
    (lambda s: s.update(area=0), "area 0 is not a positive number"),
    (lambda s: s["noise"][0].update(input_rest="middle"), "rest levels must be low or high"),
    (lambda s: s["leakage"][0].update(power=None), "power None is not a number"),
    (lambda s: s["timing"][0].update(related_pin="Q"), "related_pin is not a pin"),
    (lambda s: s.update(library="clinc_sg13g2_stdcell_ff_1p32V_m40C"), "differs from"),
    (lambda s: s["witness"].update(sheet="x"), "witness sheet 'x' is not a number"),
    (lambda s: s.update(noise_witness=[]), "noise_witness is not a mapping of parts"),
    (lambda s: s.update(noise_witness={"A_low": {"sheet": 1.0}}), "noise part 'A_low' is not named"),
    (lambda s: s.update(noise_witness={"A-Y_low": 1.0}), "witness of sg13g2_inv_1 A-Y_low is not a mapping"),
    (lambda s: s.update(noise_witness={"A-Y_low": {"sheet": None}}), "witness sheet None is not a number"),
    (lambda s: s["noise"][0]["rejection"].update(widths=[1e-11]), "rejection loads and widths differ"),
])
def test_garbled_shard_fails(headers, change, words):
    shards = ihp_shards()
    change(shards[0])
    with pytest.raises(ShardError, match="sg13g2_inv_1") as error:
        render_library(headers["ihp"], shards, "clinc liberty", COMMIT)
    assert words in str(error.value)


def test_unreadable_shard_names_file(headers, tmp_path):
    path = tmp_path / "sg13g2_inv_1.json"
    path.write_text('{"kit": "ihp", ')
    with pytest.raises(ShardError, match="sg13g2_inv_1.json: cannot read shard"):
        render_library(headers["ihp"], [path], "clinc liberty", COMMIT)
    path.write_text("[]")
    with pytest.raises(ShardError, match="sg13g2_inv_1.json: shard is not a JSON object"):
        render_library(headers["ihp"], [path], "clinc liberty", COMMIT)
    with pytest.raises(ShardError, match="no shards"):
        load_shards(tmp_path / "nokit")


def test_same_cell_twice_fails(headers):
    shards = ihp_shards()
    shards.append(copy.deepcopy(shards[0]))
    with pytest.raises(ShardError, match="cells appear twice"):
        render_library(headers["ihp"], shards, "clinc liberty", COMMIT)


def xor2_shard(values):
    groups = [timing(values, "X", pin, sense, when=condition)
              for pin, other in (("A", "B"), ("B", "A"))
              for sense, condition in (("positive_unate", f"!{other}"), ("negative_unate", other), ("non_unate", None))]
    powers = [power(values, "X", pin, condition) for pin, other in (("A", "B"), ("B", "A"))
              for condition in (f"!{other}", other)]
    noises = []
    for pin, other in (("A", "B"), ("B", "A")):
        for value in (0, 1):
            for rest in ("low", "high"):
                output = rest if value == 0 else ("high" if rest == "low" else "low")
                entry = noise(values, "X", pin, rest, output, other if value else f"!{other}")
                entry["state"] = f"{other}={value}"
                noises.append(entry)
    found = shard(values, "ihp", "sg13g2_xor2_1", ["A", "B"], {"X": {"direction": "output", "function": "(A^B)"}},
                  groups, powers, noises)
    found["comments"] = ["the group without when carries no noise table"]
    return found


def test_side_state_noise_stays_in_its_own_group(headers, tmp_path):
    shards = ihp_shards() + [xor2_shard(Values())]
    text, _ = render_library(headers["ihp"], shards, "clinc liberty", COMMIT)
    pin = parse_liberty(text).get_group("cell", "sg13g2_xor2_1").get_group("pin", "X")
    for related, other in (("A", "B"), ("B", "A")):
        (slower,) = arcs_of(pin, related, "combinational", None)
        assert not [group for group in slower.groups if "noise" in group.group_name]
        for condition in (f"!{other}", other):
            (state,) = arcs_of(pin, related, "combinational", condition)
            names = sorted(group.group_name for group in state.groups if "noise" in group.group_name)
            assert names == sorted(["noise_immunity_low", "noise_immunity_high"]
                                   + [f"propagated_noise_{figure}_{rest}" for figure in
                                      ("height", "width", "peak_time_ratio") for rest in ("low", "high")])
    assert "note sg13g2_xor2_1: the group without when carries no noise table" in text
    assert text.count("rejection sg13g2_xor2_1 ") == 8 and "rejection sg13g2_xor2_1 A when !B rest low: " in text
    assert "noise state sg13g2_xor2_1" not in text
    path = tmp_path / "xor2.lib"
    path.write_text(text)
    assert "sg13g2_xor2_1" in opensta_cells(path, tmp_path)


def test_side_state_noise_without_its_group_fails(headers):
    found = xor2_shard(Values())
    found["timing"] = [arc for arc in found["timing"] if arc["when"] != "B"]
    with pytest.raises(ShardError, match="no timing arc from A to X to hold the noise tables"):
        render_library(headers["ihp"], ihp_shards() + [found], "clinc liberty", COMMIT)
