import math

import pytest

from clinc import timing
from clinc.cells import FUNCTIONS, Cell
from clinc.timing import PointFailed, Thresholds, characterise_arc, combine

INDICES = {"cell_rise": ([0.01e-9, 1.5e-9], [1e-15, 0.1e-12]), "cell_fall": ([0.01e-9, 1.5e-9], [1e-15, 0.1e-12])}


def mux2():
    return Cell("sky130_fd_sc_hd__mux2_1", ["A0", "A1", "S", "VGND", "VPWR", "X"], ["A0", "A1", "S"],
                {"X": FUNCTIONS["sky130_fd_sc_hd__mux2_1"]["X"]}, {"VGND": "0", "VPWR": "vdd"}, 1.0)


def xor2():
    return Cell("sg13g2_xor2_1", ["A", "B", "VDD", "VSS", "X"], ["A", "B"], {"X": FUNCTIONS["sg13g2_xor2_1"]["X"]},
                {"VDD": "vdd", "VSS": "0"}, 1.0)


# planar figures, so that a grid of the kit's corners already meets its bound; each side state and edge
# has its own slope, and the states cross inside the table
SLOPES = {}


class PlaneEdge:
    def __init__(self, bench, pin, output, side, rising, positive, thresholds):
        self.key = (tuple(sorted(side.items())), rising)
        self.positive = positive

    def measure(self, slew, load):
        if SLOPES.get("fail") == self.key:
            raise PointFailed("planted failure")
        base, slope = SLOPES.get(self.key, (10e-12, 0.0))
        return {"delay": base + slope * slew + 1e3 * load, "transition": 2 * base - slope * slew + 2e3 * load,
                "energy": base * 1e-3}


@pytest.fixture
def planes(monkeypatch):
    SLOPES.clear()
    monkeypatch.setattr(timing, "Edge", PlaneEdge)
    return SLOPES


def test_combine_takes_the_greater_delay_and_transition_in_either_order():
    slow = {"delay": 30e-12, "transition": 10e-12, "energy": 1.0}
    fast = {"delay": 20e-12, "transition": 40e-12, "energy": 2.0}
    for states in ([slow, fast], [fast, slow]):
        found = combine(states)
        assert found["delay"] == 30e-12 and found["transition"] == 40e-12
        assert [found[f"delay{k}"] for k in range(2)] == [state["delay"] for state in states]
        assert [found[f"energy{k}"] for k in range(2)] == [state["energy"] for state in states]


def test_combine_of_no_state_fails():
    with pytest.raises(ValueError):
        combine([])


def test_combine_of_a_state_without_a_figure_fails():
    with pytest.raises(KeyError):
        combine([{"delay": 1.0, "energy": 1.0}])


def test_mux_select_has_a_group_per_data_state_and_the_slower_one(planes):
    # S rising: X rises in !A0&A1 and falls in A0&!A1; the slower state changes across the slew axis
    planes[(((("A0", 0), ("A1", 1))), True)] = (30e-12, 0.0)
    planes[(((("A0", 1), ("A1", 0))), False)] = (20e-12, 20e-3)
    failed = []
    entries, powers, runs = characterise_arc(None, mux2(), "S", "X", "non_unate",
                                             mux2().arcs("X")[2][2], INDICES, Thresholds(), failed)
    assert failed == [] and runs > 0
    assert [(e["when"], e["timing_sense"]) for e in entries] == [
        ("!A0&A1", "positive_unate"), ("A0&!A1", "negative_unate"), (None, "non_unate")]
    assert [p["when"] for p in powers] == ["!A0&A1", "A0&!A1"]
    positive, negative, slower = entries
    rise = slower["cell_rise"]["values"]
    own = [positive["cell_rise"]["values"], negative["cell_rise"]["values"]]
    assert len(rise) > 2 and slower["cell_rise"]["index_1"] == positive["cell_rise"]["index_1"]
    for i, row in enumerate(rise):
        for j, value in enumerate(row):
            assert value == max(own[0][i][j], own[1][i][j])
    assert own[0][0][0] > own[1][0][0] and own[0][-1][0] < own[1][-1][0]
    assert slower["rise_transition"]["values"][-1][0] == max(positive["rise_transition"]["values"][-1][0],
                                                            negative["rise_transition"]["values"][-1][0])


def test_mux_data_input_keeps_its_select_state_in_the_slower_group(planes):
    entries, powers, _ = characterise_arc(None, mux2(), "A0", "X", "positive_unate", mux2().arcs("X")[0][2],
                                          INDICES, Thresholds(), [])
    assert [e["when"] for e in entries] == ["!A1&!S", "A1&!S", "!S"]
    assert all(e["timing_sense"] == "positive_unate" for e in entries)


def test_xor_input_groups(planes):
    entries, _, _ = characterise_arc(None, xor2(), "B", "X", "non_unate", xor2().arcs("X")[1][2], INDICES,
                                     Thresholds(), [])
    assert [(e["when"], e["timing_sense"]) for e in entries] == [
        ("!A", "positive_unate"), ("A", "negative_unate"), (None, "non_unate")]


def test_input_with_one_side_state_has_one_group_without_when(planes):
    nand2 = Cell("sky130_fd_sc_hd__nand2_1", ["A", "B", "Y"], ["A", "B"], {"Y": "!(A&B)"}, {}, 1.0)
    entries, powers, _ = characterise_arc(None, nand2, "A", "Y", "negative_unate", [{"B": 1}], INDICES,
                                          Thresholds(), [])
    assert [(e["when"], e["timing_sense"]) for e in entries] == [(None, "negative_unate")]
    assert [p["when"] for p in powers] == [None]


def test_a_failed_state_leaves_the_whole_input_out(planes):
    planes["fail"] = ((("B", 1),), False)
    failed = []
    entries, powers, _ = characterise_arc(None, xor2(), "A", "X", "non_unate", xor2().arcs("X")[0][2], INDICES,
                                          Thresholds(), failed)
    assert entries == [] and powers == []
    assert failed[0]["what"] == "A-X/rise" and "planted failure" in failed[0]["reason"]


class LateBench:
    """An output that falls exponentially a fixed time after the input's middle, as a slow two-stage cell."""

    vdd = 1.8

    def __init__(self, lag, tau=20e-12):
        self.lag, self.tau, self.runs = lag, tau, []

    def state(self, values):
        pass

    def drive(self, pin, points):
        self.points = points

    def set_load(self, output, farads):
        pass

    def transient(self, stop, step):
        import numpy as np

        self.runs.append(stop)
        time = np.arange(0.0, stop + step / 2, step)
        source = np.interp(time, self.points[0::2], self.points[1::2])
        middle = time[np.argmax(source <= self.vdd / 2)]
        switch = middle + self.lag
        output = self.vdd * np.exp(-np.clip(time - switch, 0.0, None) / self.tau)
        return {"time": time, "a0": source, "x": output}

    def supply_power(self, wave):
        import numpy as np

        return np.zeros_like(wave["time"])

    def supply_energy(self, wave, begin, end):
        return 0.0


@pytest.mark.parametrize("lag", [270e-12, 400e-12])
def test_a_late_output_is_reached_within_the_extensions(lag):
    bench = LateBench(lag)
    edge = timing.Edge(bench, "A0", "X", {"A1": 0, "S": 0}, False, True, Thresholds())
    found = edge.measure(1e-11, 5e-16)
    assert found["delay"] == pytest.approx(lag + 20e-12 * math.log(2), abs=1e-12)
    assert len(bench.runs) <= timing.EXTENSIONS and bench.runs[-1] >= found["energy_end"]


def test_an_output_that_never_switches_fails():
    bench = LateBench(1e-6)
    edge = timing.Edge(bench, "A0", "X", {"A1": 0, "S": 0}, False, True, Thresholds())
    with pytest.raises(PointFailed, match="does not settle"):
        edge.measure(1e-11, 5e-16)
    assert len(bench.runs) == timing.EXTENSIONS
