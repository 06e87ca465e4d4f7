import math

import pytest

from clinc import timing
from clinc.cells import FUNCTIONS, Cell
from clinc.measure import MeasureError
from clinc.timing import PointFailed, Thresholds, characterise_arc, combine, settled_end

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
        self.whole = 0

    def measure(self, slew, load, energy=True):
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
        self.lag, self.tau, self.runs, self.windows = lag, tau, [], []

    def state(self, values):
        pass

    def drive(self, pin, points):
        self.points = points

    def set_load(self, output, farads):
        pass

    def transient(self, stop, step, window=None):
        import numpy as np

        self.runs.append(stop)
        self.windows.append(window)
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

    def static_power(self, values):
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


# the supply's settling: an exponential tail of 2 uW and 100 ps from 1 ns on a static power of 3 nW, sampled
# every picosecond, settles SETTLE_POWER of the way in at 1 ns + 100 ps ln(1000)
def tail(stop=3e-9, peak=2e-6, tau=100e-12, static=3e-9, sign=1.0):
    import numpy as np

    time = np.arange(0.0, stop + 0.5e-12, 1e-12)
    power = static + sign * peak * np.exp(-np.clip(time - 1e-9, 0.0, None) / tau) * (time >= 1e-9)
    return time, power


SETTLES = 1e-9 + 100e-12 * math.log(1 / timing.SETTLE_POWER)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_the_window_reaches_on_until_the_supply_settles(sign):
    time, power = tail(sign=sign)
    end, settled = settled_end(time, power, 3e-9, 1.2e-9, 50e-12)
    assert end == pytest.approx(SETTLES, abs=0.2e-12) and settled


def test_a_nominal_end_after_the_settling_stands():
    time, power = tail()
    assert settled_end(time, power, 3e-9, 2e-9, 50e-12) == (2e-9, True)


@pytest.mark.parametrize("after, settled", [(0.999, False), (1.001, True)])
def test_the_run_must_go_on_a_margin_past_the_end(after, settled):
    time, power = tail()
    margin = (time[-1] - SETTLES) / after
    assert settled_end(time, power, 3e-9, 1.2e-9, margin)[1] is settled


def test_a_supply_still_away_at_the_run_s_end_has_not_settled():
    time, power = tail(stop=1.5e-9)
    assert settled_end(time, power, 3e-9, 1.2e-9, 0.0) == (pytest.approx(1.5e-9), False)


def test_a_static_power_of_the_wrong_state_leaves_the_supply_unsettled():
    time, power = tail()
    assert settled_end(time, power, 3e-9 + 1e-8, 1.2e-9, 0.0)[1] is False


@pytest.mark.parametrize("first", [2e-6, 5e-6])
def test_the_level_is_taken_from_the_greatest_distance_in_either_order(first):
    import numpy as np

    # two lobes of 2 uW and 5 uW in either order; the level is SETTLE_POWER of 5 uW, so the end is where the
    # later lobe falls to 5 nW
    time = np.arange(0.0, 4e-9 + 0.5e-12, 1e-12)
    second = 7e-6 - first
    power = (first * np.exp(-np.clip(time - 1e-9, 0.0, None) / 100e-12) * (time >= 1e-9)
             + second * np.exp(-np.clip(time - 2e-9, 0.0, None) / 100e-12) * (time >= 2e-9))
    end, _ = settled_end(time, power, 0.0, 1.2e-9, 0.0)
    expected = 2e-9 + 100e-12 * math.log(second / (timing.SETTLE_POWER * 5e-6))
    assert end == pytest.approx(expected, abs=0.3e-12)


@pytest.mark.parametrize("time, power, static, nominal", [
    ([0.0, 1e-9], [1e-6], 0.0, 0.5e-9),
    ([0.0], [1e-6], 0.0, 0.5e-9),
    ([0.0, 1e-9, 0.5e-9], [1e-6, 0.0, 0.0], 0.0, 0.5e-9),
    ([0.0, 1e-9], [float("nan"), 0.0], 0.0, 0.5e-9),
    ([0.0, 1e-9], [1e-6, 0.0], float("nan"), 0.5e-9),
    ([0.0, 1e-9], [1e-6, 0.0], 0.0, float("inf")),
])
def test_a_garbled_supply_fails(time, power, static, nominal):
    with pytest.raises(MeasureError):
        settled_end(time, power, static, nominal, 0.0)


class TailBench(LateBench):
    """LateBench whose supply draws 2 uW that decays with 300 ps from the output's switching, like the inner
    node of mux2_1 at sf that settles long after its output; the energy beyond static is 2 uW times 300 ps."""

    def transient(self, stop, step, window=None):
        wave = super().transient(stop, step, window)
        self.switch = wave["time"][wave["x"] < self.vdd][0] - step
        return wave

    def _power(self, time):
        import numpy as np

        return 1e-9 + 2e-6 * np.exp(-np.clip(time - self.switch, 0.0, None) / 300e-12) * (time >= self.switch)

    def supply_power(self, wave):
        return self._power(wave["time"])

    def supply_energy(self, wave, begin, end):
        import numpy as np

        span = np.clip([begin, end], self.switch, None) - self.switch
        return 1e-9 * (end - begin) + 2e-6 * 300e-12 * float(np.exp(-span[0] / 300e-12) - np.exp(-span[1] / 300e-12))

    def static_power(self, values):
        return 1e-9


def test_the_energy_holds_a_supply_tail_that_outlasts_the_output():
    bench = TailBench(100e-12)
    edge = timing.Edge(bench, "A0", "X", {"A1": 0, "S": 0}, False, True, Thresholds())
    found = edge.measure(1e-11, 5e-16)
    # the nominal window ends five output transitions (about 28 ps each) after the output's middle, when
    # three fifths of the tail are still to come
    assert found["energy_nominal"] < found["energy_end"]
    assert found["energy"] == pytest.approx(2e-6 * 300e-12 * (1 - timing.SETTLE_POWER), rel=1e-3)


class SlewBench(LateBench):
    """LateBench whose output falls with a time constant that grows as the input's slew to the power 0.6,
    as sg13g2_xor2_1's output transition at tt and 1 fF grew from 166 ps to 255 ps when the slew doubled
    from 1.26 ns to 2.51 ns."""

    def drive(self, pin, points):
        super().drive(pin, points)
        self.tau = 120e-12 * ((points[-4] - points[2]) / 2.1e-9) ** 0.6


def test_a_slower_input_after_a_fast_one_needs_no_second_run():
    bench = SlewBench(50e-12)
    edge = timing.Edge(bench, "A0", "X", {"A1": 0, "S": 0}, False, True, Thresholds())
    edge.measure(1.26e-9, 1e-15)
    before = len(bench.runs)
    found = edge.measure(2.51e-9, 1e-15)
    assert len(bench.runs) == before + 1
    assert found["transition"] == pytest.approx(120e-12 * (2.51 / 1.26) ** 0.6 * math.log(4), rel=0.02)


def test_a_point_without_energy_ends_once_the_output_settles():
    bench = TailBench(100e-12)
    edge = timing.Edge(bench, "A0", "X", {"A1": 0, "S": 0}, False, True, Thresholds())
    edge.measure(1e-11, 5e-16)
    before = len(bench.runs)
    found = edge.measure(1.2e-11, 5e-16, energy=False)
    assert len(bench.runs) == before + 1 and math.isnan(found["energy"])
    short = bench.runs[-1]
    found = edge.measure(1.2e-11, 5e-16)
    assert bench.runs[-1] > short
    assert found["energy"] == pytest.approx(2e-6 * 300e-12 * (1 - timing.SETTLE_POWER), rel=1e-3)


class BentEdge:
    """A delay that bends in slew, so that the grid splits; the energy of a point run without energy is
    NaN, as a run whose supply had not settled gives it."""

    calls = []

    def __init__(self, bench, pin, output, side, rising, positive, thresholds):
        self.whole = 0

    def measure(self, slew, load, energy=True):
        BentEdge.calls.append((slew, load, energy))
        delay = 10e-12 + 2e-3 * slew + 4e7 * slew ** 2 + 1e3 * load
        return {"delay": delay, "transition": 2 * delay, "energy": 1e-15 * (1 + slew / 1e-9) if energy else math.nan}


def test_every_energy_of_a_refined_grid_comes_from_a_run_with_energy(monkeypatch):
    BentEdge.calls.clear()
    monkeypatch.setattr(timing, "Edge", BentEdge)
    nand2 = Cell("sky130_fd_sc_hd__nand2_1", ["A", "B", "Y"], ["A", "B"], {"Y": "!(A&B)"}, {}, 1.0)
    _, powers, _ = characterise_arc(None, nand2, "A", "Y", "negative_unate", [{"B": 1}], INDICES, Thresholds(), [])
    table = powers[0]["rise_power"]
    assert len(table["index_1"]) > 2
    for i, slew in enumerate(table["index_1"]):
        for j, load in enumerate(table["index_2"]):
            assert table["values"][i][j] == pytest.approx(1e-15 * (1 + slew / 1e-9))
    # the kit's corners are run with energy at once, and every other point of the grid once more with it
    with_energy = {(slew, load) for slew, load, energy in BentEdge.calls if energy}
    grid = {(slew, load) for slew in table["index_1"] for load in table["index_2"]}
    assert grid <= with_energy
    kit = {(slew, load) for slew in INDICES["cell_rise"][0] for load in INDICES["cell_rise"][1]}
    checks = {(slew, load) for slew, load, energy in BentEdge.calls if not energy}
    assert kit.isdisjoint(checks) and grid - kit <= checks


# the step window

WINDOW = (0.5e-9, 1e-9, 1e-11)


def _wave():
    """A falling output at rest until 0.6 ns and at its final level from 0.8 ns, and a supply that draws 1 uW
    from 0.55 ns to 0.85 ns, sampled every picosecond."""
    import numpy as np

    time = np.arange(0.0, 2e-9 + 0.5e-12, 1e-12)
    out = np.interp(time, [0.6e-9, 0.8e-9], [1.8, 0.0])
    power = 1e-9 + 1e-6 * ((time >= 0.55e-9) & (time < 0.85e-9))
    return time, out, power


def test_a_run_inside_its_window_stands():
    time, out, power = _wave()
    assert timing.inside_window(time, out, power, 1.8, 0.0, 0.036, 0.02, WINDOW) is True


@pytest.mark.parametrize("away, inside", [(0.9999, True), (1.0001, False)])
def test_an_output_that_leaves_its_rest_before_the_window_is_outside(away, inside):
    time, out, power = _wave()
    # the output steps away from its rest by just under and just over the level before the window opens
    out[(time >= 0.4e-9) & (time < 0.5e-9)] = 1.8 - 0.036 * away
    assert timing.inside_window(time, out, power, 1.8, 0.0, 0.036, 0.02, WINDOW) is inside


@pytest.mark.parametrize("away, inside", [(0.9999, True), (1.0001, False)])
def test_a_supply_that_draws_before_the_window_is_outside(away, inside):
    time, out, power = _wave()
    # the supply moves from its first value by just under and just over 2% of its greatest distance from it
    power[(time >= 0.4e-9) & (time < 0.5e-9)] = 1e-9 + 0.02 * 1e-6 * away
    assert timing.inside_window(time, out, power, 1.8, 0.0, 0.036, 0.02, WINDOW) is inside


@pytest.mark.parametrize("away, inside", [(0.9999, True), (1.0001, False)])
def test_an_output_still_away_after_the_window_is_outside(away, inside):
    time, out, power = _wave()
    out[(time >= 1e-9) & (time < 1.2e-9)] = 0.036 * away
    assert timing.inside_window(time, out, power, 1.8, 0.0, 0.036, 0.02, WINDOW) is inside


def test_the_supply_after_the_window_is_left_to_settle():
    time, out, power = _wave()
    power[time >= 1e-9] = 5e-7
    assert timing.inside_window(time, out, power, 1.8, 0.0, 0.036, 0.02, WINDOW) is True


@pytest.mark.parametrize("first, second", [(1e-6, 3e-6), (3e-6, 1e-6)])
def test_the_supply_s_first_draw_is_taken_against_its_greatest_distance_in_either_order(first, second):
    import numpy as np

    time = np.arange(0.0, 2e-9 + 0.5e-12, 1e-12)
    # two draws in either order; the first time past 2% of the greater one is the first draw's start only where
    # the first draw is past it
    power = first * ((time >= 0.5e-9) & (time < 0.6e-9)) + second * ((time >= 1e-9) & (time < 1.1e-9))
    assert timing.activity_start(time, power, 0.02) == pytest.approx(0.5e-9, abs=0.5e-12)
    power = 0.01 * first * ((time >= 0.5e-9) & (time < 0.6e-9)) + second * ((time >= 1e-9) & (time < 1.1e-9))
    start = 0.5e-9 if 0.01 * first > 0.02 * second else 1e-9
    assert timing.activity_start(time, power, 0.02) == pytest.approx(start, abs=0.5e-12)


def test_a_supply_that_never_draws_starts_at_the_run_s_end():
    import numpy as np

    time = np.arange(0.0, 1e-9, 1e-12)
    assert timing.activity_start(time, np.full_like(time, 1e-9), 0.02) == time[-1]


@pytest.mark.parametrize("time, out, power, window, level, share", [
    ([0.0, 1e-9], [1.8], [0.0, 1e-6], (0.2e-9, 0.8e-9, 1e-11), 0.036, 0.02),
    ([0.0, 1e-9], [1.8, 0.0], [0.0], (0.2e-9, 0.8e-9, 1e-11), 0.036, 0.02),
    ([0.0], [1.8], [0.0], (0.2e-9, 0.8e-9, 1e-11), 0.036, 0.02),
    ([0.0, 1e-9], [1.8, float("nan")], [0.0, 1e-6], (0.2e-9, 0.8e-9, 1e-11), 0.036, 0.02),
    ([0.0, 1e-9], [1.8, 0.0], [0.0, float("inf")], (0.2e-9, 0.8e-9, 1e-11), 0.036, 0.02),
    ([0.0, 1e-9], [1.8, 0.0], [0.0, 1e-6], (0.8e-9, 0.2e-9, 1e-11), 0.036, 0.02),
    ([0.0, 1e-9], [1.8, 0.0], [0.0, 1e-6], (float("nan"), 0.8e-9, 1e-11), 0.036, 0.02),
    ([0.0, 1e-9], [1.8, 0.0], [0.0, 1e-6], (0.2e-9, 0.8e-9, 1e-11), 0.0, 0.02),
    ([0.0, 1e-9], [1.8, 0.0], [0.0, 1e-6], (0.2e-9, 0.8e-9, 1e-11), 0.036, 1.0),
])
def test_a_garbled_step_window_fails(time, out, power, window, level, share):
    with pytest.raises(MeasureError):
        timing.inside_window(time, out, power, 1.8, 0.0, level, share, window)


def test_the_first_point_runs_fine_throughout_and_the_next_in_a_window():
    bench = LateBench(100e-12)
    edge = timing.Edge(bench, "A0", "X", {"A1": 0, "S": 0}, False, True, Thresholds())
    edge.measure(1e-11, 5e-16, energy=False)
    edge.measure(2e-11, 5e-16, energy=False)
    assert bench.windows[0] is None
    begin, end, outside = bench.windows[-1]
    middle = max(4 * 20e-12 / timing.STEPS, 5e-12) + 2e-11 / 0.6 / 2
    assert begin < middle < middle + 100e-12 < end and edge.whole == 0


def test_an_output_outside_the_window_is_run_again_with_the_fine_step_throughout():
    bench = LateBench(100e-12)
    edge = timing.Edge(bench, "A0", "X", {"A1": 0, "S": 0}, False, True, Thresholds())
    edge.measure(1e-11, 5e-16, energy=False)
    # the next point switches eight times later than the first foretells
    first = len(bench.windows)
    bench.lag *= 8
    found = edge.measure(1e-11, 1e-15, energy=False)
    assert bench.windows[first] is not None and bench.windows[first + 1] is None and edge.whole == 1
    assert found["delay"] == pytest.approx(800e-12 + 20e-12 * math.log(2), rel=0.01)
