import importlib.util
import itertools
import math
from pathlib import Path

import numpy as np
import pytest

from clinc import noise
from clinc.grid import GridError
from clinc.measure import MeasureError
from clinc.timing import Thresholds

CASES = Path(__file__).parent / "cases" / "noise"


def synthetic():
    spec = importlib.util.spec_from_file_location("synthetic", CASES / "synthetic.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def sigmoid(x, centre=1.2, scale=0.01, top=1.8):
    return top / (1 + math.exp(-(x - centre) / scale)) - 0.9


# regula falsi

def test_search_reaches_the_tolerance_on_a_steep_curve():
    calls = []

    def evaluate(x):
        calls.append(x)
        return sigmoid(x)

    found = noise.regula_falsi(evaluate, (1.1, sigmoid(1.1)), (1.3, sigmoid(1.3)), 2e-3, 8)
    assert sigmoid(found) >= 0
    assert 0 <= found - 1.2 <= 2e-3
    assert len(calls) <= 8


def test_search_stops_without_a_run_inside_the_tolerance():
    def evaluate(x):
        raise AssertionError("no run is needed")

    assert noise.regula_falsi(evaluate, (1.0, -0.1), (1.0015, 0.1), 2e-3, 8) == 1.0015


def test_search_runs_just_past_the_tolerance():
    calls = []

    def evaluate(x):
        calls.append(x)
        return 1.0

    assert noise.regula_falsi(evaluate, (1.0, -0.1), (1.002 + 1e-9, 0.1), 2e-3, 8) < 1.002
    assert len(calls) == 1


def test_search_fails_when_runs_run_out():
    with pytest.raises(noise.SearchFailed, match="after 2 runs"):
        noise.regula_falsi(sigmoid, (0.0, sigmoid(0.0)), (3.6, sigmoid(3.6)), 2e-3, 2)


@pytest.mark.parametrize("low, high", [((1.3, -0.5), (1.1, 0.5)), ((1.1, 0.1), (1.3, 0.5)),
                                       ((1.1, -0.5), (1.3, -0.1))])
def test_search_refuses_a_bad_bracket(low, high):
    with pytest.raises(noise.SearchFailed, match="no bracket"):
        noise.regula_falsi(sigmoid, low, high, 2e-3, 8)


# glitch measurement

def triangle_wave(points=201, height=0.4, start=1e-10, width=2e-10, stop=8e-10):
    time = np.linspace(0.0, stop, points)
    excursion = np.clip(height * (1 - np.abs(time - start - width) / width), 0.0, None)
    return time, excursion


def test_pulse_of_a_sampled_triangle():
    height, width, ratio = noise.pulse(*triangle_wave())
    assert height == pytest.approx(0.4, rel=1e-6)
    assert width == pytest.approx(2e-10, rel=1e-6)
    assert ratio == pytest.approx(0.5, rel=1e-6)


def test_pulse_places_a_rounded_peak_between_samples():
    time = np.linspace(0.0, 1e-9, 11)
    excursion = np.clip(0.5 - 2e18 * (time - 4.3e-10) ** 2, 0.0, None)
    height, width, ratio = noise.pulse(time, excursion)
    assert height == pytest.approx(0.5, rel=1e-9)
    assert excursion.max() < 0.5


def test_pulse_of_a_flat_wave_is_zero():
    assert noise.pulse(np.linspace(0, 1e-9, 5), np.zeros(5)) == (0.0, 0.0, 0.0)


@pytest.mark.parametrize("cut, message", [(slice(60, None), "starts before"), (slice(None, 90), "does not end")])
def test_pulse_refuses_a_glitch_outside_the_window(cut, message):
    time, excursion = triangle_wave()
    with pytest.raises(MeasureError, match=message):
        noise.pulse(time[cut], excursion[cut])


def test_pulse_refuses_garbled_waves():
    with pytest.raises(MeasureError):
        noise.pulse([0.0, 1.0], [0.0, 1.0])
    with pytest.raises(MeasureError):
        noise.pulse(np.arange(4.0), np.arange(5.0))


# bipolar output glitch

def lobe(time, height, peak, rise, fall):
    scale = np.where(time < peak, rise, fall)
    return height * np.exp(-((time - peak) / scale) ** 2)


def shelf(time, begin, end, first, last, edge=20e-12):
    level = first + (last - first) * np.clip((time - begin) / (end - begin), 0.0, 1.0)
    return level * (1 / (1 + np.exp(-4 * (time - begin) / edge)) - 1 / (1 + np.exp(-4 * (time - end) / edge)))


def two_lobes(time, first, second):
    return lobe(time, first, 1e-9, 50e-12, 150e-12) + lobe(time, second, 2e-9, 100e-12, 200e-12)


FIRST_WIDTH = 200e-12 * math.sqrt(math.log(2))
SECOND_WIDTH = 300e-12 * math.sqrt(math.log(2))


@pytest.mark.parametrize("first, second", [(0.100, 0.098), (0.098, 0.100)])
def test_pulse_of_two_nearly_equal_lobes_lies_between_them(first, second):
    time = np.linspace(0.0, 3e-9, 3001)
    height, width, ratio = noise.pulse(time, two_lobes(time, first, second))
    assert height == pytest.approx(0.100, rel=1e-4)
    assert width == pytest.approx(2.07e-10, rel=0.01)
    assert ratio == pytest.approx(0.293, abs=0.002)


def test_pulse_takes_a_second_lobe_only_past_half_height():
    time = np.linspace(0.0, 3e-9, 3001)
    alone = noise.pulse(time, two_lobes(time, 0.100, 0.0))
    assert noise.pulse(time, two_lobes(time, 0.100, 0.0499)) == alone
    height, width, ratio = noise.pulse(time, two_lobes(time, 0.100, 0.0502))
    assert height == alone[0]
    assert 0 < abs(width - alone[1]) < 2e-12
    assert 0 < abs(ratio - alone[2]) < 2e-3


def test_pulse_follows_a_lobe_that_grows_past_the_other():
    time = np.linspace(0.0, 3e-9, 3001)
    found = [noise.pulse(time, two_lobes(time, 0.100, second)) for second in np.linspace(0.04, 0.21, 400)]
    heights, widths, ratios = np.array(found).T
    assert heights == pytest.approx(np.maximum(0.100, np.linspace(0.04, 0.21, 400)), rel=1e-4)

    # below half height the second lobe takes no part, and past twice the first it is the glitch alone
    assert widths[0] == pytest.approx(FIRST_WIDTH, rel=1e-3)
    assert ratios[0] == pytest.approx(0.25, abs=0.005)
    assert widths[-1] == pytest.approx(SECOND_WIDTH, rel=1e-3)
    assert ratios[-1] == pytest.approx(1 / 3, abs=0.005)
    assert np.max(np.abs(np.diff(widths))) < 2e-12
    assert np.max(np.abs(np.diff(ratios))) < 2e-3


def test_pulse_of_a_lobe_growing_past_a_feedthrough_bump_on_a_shelf():
    time = np.linspace(0.0, 4e-9, 4001)
    base = shelf(time, 1e-9, 3e-9, 3e-3, 1.5e-3) + lobe(time, 0.8e-3, 1.02e-9, 10e-12, 60e-12)
    found = [noise.pulse(time, base + lobe(time, height, 1.5e-9, 150e-12, 300e-12))
             for height in np.linspace(0.5e-3, 2e-3, 300)]
    heights, widths, ratios = np.array(found).T
    assert np.all(np.diff(heights) >= 0)
    assert np.max(np.abs(np.diff(ratios))) < 0.01
    assert np.max(np.abs(np.diff(widths))) < 0.02e-9


def test_pulse_of_a_growing_lobe_on_a_decaying_shelf_narrows_smoothly():
    time = np.linspace(0.0, 3e-9, 3001)
    base = shelf(time, 1e-9, 2e-9, 5e-3, 3e-3)
    widths = [noise.pulse(time, base + lobe(time, height, 1.06e-9, 40e-12, 80e-12))[1]
              for height in np.geomspace(2e-3, 40e-3, 300)]
    # the half-height level slides down the shelf as the lobe grows past twice the shelf
    assert widths[0] > 0.75e-9
    assert widths[-1] < 0.12e-9
    steps = np.diff(widths)
    assert np.all(steps <= 0)
    assert np.max(-steps) < 0.02e-9


def test_pulse_ignores_a_step_of_the_rest_level_below_the_glitch():
    time = np.linspace(0.0, 3e-9, 3001)
    alone = lobe(time, 0.1, 1e-9, 50e-12, 150e-12)
    step = 0.099 / (1 + np.exp(-(time - 1.6e-9) / 5e-12))
    assert noise.pulse(time, alone + step) == pytest.approx(noise.pulse(time, alone), rel=1e-9)


def test_pulse_refuses_a_rest_step_past_the_glitch():
    time = np.linspace(0.0, 3e-9, 3001)
    step = 0.101 / (1 + np.exp(-(time - 1.6e-9) / 5e-12))
    with pytest.raises(MeasureError, match="does not end"):
        noise.pulse(time, lobe(time, 0.1, 1e-9, 50e-12, 150e-12) + step)


def test_pulse_refuses_a_shelf_cut_by_the_window():
    time = np.linspace(0.0, 1.5e-9, 1501)
    excursion = shelf(time, 1e-9, 2e-9, 5e-3, 3e-3) + lobe(time, 2e-3, 1.06e-9, 40e-12, 80e-12)
    with pytest.raises(MeasureError, match="does not end"):
        noise.pulse(time, excursion)
    with pytest.raises(MeasureError, match="fewer than three"):
        noise.pulse(time[:2], excursion[:2])


# refinement bounds

def test_band_bound_takes_percent_or_floor():
    assert noise.band_bound(1.0) == pytest.approx(0.05)
    assert noise.band_bound(0.3) == pytest.approx(0.015)
    assert noise.band_bound(-1.0) == pytest.approx(0.05)


def test_shape_badness_just_past_the_bound():
    pulse = noise.Pulse(0.3, 1e-10, 0.4, False)
    bound = (2.5, 7.5e-3)
    assert noise.shape_badness(pulse, (0.3 * 1.025 - 1e-9, 1e-10, 0.4), bound) <= 1
    assert noise.shape_badness(pulse, (0.3 * 1.025 + 1e-9, 1e-10, 0.4), bound) > 1
    assert noise.shape_badness(pulse, (0.3, 1e-10, 0.4 * 0.975 - 1e-9), bound) > 1
    small = noise.Pulse(0.03, 1e-10, 0.4, False)
    # 7.5 mV of a 30 mV glitch allows a quarter of its width
    assert noise.shape_badness(small, (0.03, 1.25e-10 - 1e-16, 0.4), bound) <= 1
    assert noise.shape_badness(small, (0.03, 1.25e-10 + 1e-16, 0.4), bound) > 1
    tiny = noise.Pulse(0.005, 1e-10, 0.4, False)
    assert noise.shape_badness(tiny, (0.005, 9e-10, 0.9), bound) < 1


def test_settled_needs_a_small_spread_and_small_glitches():
    assert noise.Table.settled([noise.Pulse(0.001, 0, 0, False), noise.Pulse(0.005, 0, 0, False)])
    assert not noise.Table.settled([noise.Pulse(0.001, 0, 0, False), noise.Pulse(0.0175, 0, 0, False)])
    assert not noise.Table.settled([noise.Pulse(0.0074, 0, 0, False), noise.Pulse(0.0076, 0, 0, False)])


# inputs

def test_arc_loads_from_a_list_or_per_arc():
    assert noise.arc_loads([1e-15, 2e-15], "A", "Y") == [1e-15, 2e-15]
    assert noise.arc_loads({("A", "Y"): [1e-15, 2e-15]}, "A", "Y") == [1e-15, 2e-15]
    with pytest.raises(noise.NoiseError, match="no kit load index for B to Y"):
        noise.arc_loads({("A", "Y"): [1e-15, 2e-15]}, "B", "Y")
    for garbled in ([1e-15], [2e-15, 1e-15], [0.0, 1e-15]):
        with pytest.raises(noise.NoiseError, match="not a rising index"):
            noise.arc_loads(garbled, "A", "Y")


def test_arc_timing_refuses_a_missing_arc_or_table():
    model = synthetic()
    with pytest.raises(noise.NoiseError, match="no timing arc B to Y"):
        noise.ArcTiming(model.timing(), "B", "Y", False, 1.8, 0.6)
    entries = model.timing()
    del entries[0]["fall_transition"]
    with pytest.raises(noise.NoiseError, match="fall_transition"):
        noise.ArcTiming(entries, "A", "Y", False, 1.8, 0.6)


def test_arc_timing_holds_the_slew_inside_the_table():
    model = synthetic()
    timing = noise.ArcTiming(model.timing(), "A", "Y", False, 1.8, 0.6)
    slowest = timing.edges(1e-6, 0.18, 1e-15)
    assert slowest == timing.edges(1e-5, 0.18, 1e-15)
    assert timing.delay(1e-15) == pytest.approx(0.5 * 10e-12 / 0.6 + math.log(2) * model.tau(1e-15))


def test_rejection_timing_refuses_garbled_input():
    with pytest.raises(noise.NoiseError):
        noise.RejectionTiming({"loads": [1e-15], "widths": [1e-11]})
    with pytest.raises(noise.NoiseError):
        noise.RejectionTiming({"loads": [1e-15, 2e-15], "widths": [1e-11]})


# searches on the synthetic inverter

def glitch(input_high=False):
    model = synthetic()
    bench = model.Bench()
    found, _ = noise.pin_glitch(bench, model.cell(), "A", "Y", {}, input_high, 0.5, entries=model.timing())
    return model, bench, found


def test_immunity_lies_within_the_tolerance_above_the_threshold():
    model, bench, probe = glitch()
    sweep = [k * model.VDD for k in noise.SWEEP]
    found = probe.immunity(60e-12, 2e-15, sweep)
    assert probe.run(60e-12, found, 2e-15).failed
    assert not probe.run(60e-12, found - noise.HEIGHT_TOLERANCE, 2e-15).failed
    near = probe.immunity_near(60e-12, 2e-15, found * 1.2)
    assert abs(near - found) <= noise.HEIGHT_TOLERANCE


def test_immunity_of_a_glitch_resting_high():
    model, bench, probe = glitch(input_high=True)
    found = probe.immunity(60e-12, 2e-15, [k * model.VDD for k in noise.SWEEP])
    assert probe.run(60e-12, found, 2e-15).failed
    assert probe.output_rail == 0.0 and probe.input_rest == model.VDD


def test_immunity_search_fails_past_the_limit():
    model, bench, probe = glitch()
    with pytest.raises(noise.SearchFailed, match="no A glitch up to 3.6 V fails"):
        probe.immunity(1e-12, 50e-15, [k * model.VDD for k in noise.SWEEP])
    assert probe.immunity_near(1e-12, 50e-15, 3.0) is None


def test_narrowest_width_and_its_reach():
    model, bench, probe = glitch()
    width = probe.narrowest(model.VDD, 2e-15)
    assert probe.run(width, model.VDD, 2e-15).failed
    assert not probe.run(width / (1 + 2 * noise.WIDTH_TOLERANCE), model.VDD, 2e-15).failed
    assert probe.narrowest(0.3 * model.VDD, 2e-15) is None


def test_run_is_cached():
    model, bench, probe = glitch()
    first = probe.run(50e-12, 1.0, 2e-15)
    count = bench.session.runs
    assert probe.run(50e-12, 1.0, 2e-15) is first
    assert bench.session.runs == count
    with pytest.raises(noise.NoiseError):
        probe.run(-1e-12, 1.0, 2e-15)


def test_characterise_keeps_immunity_and_records_what_it_leaves_out():
    model = synthetic()
    bench = model.Bench()
    found, runs, failed = noise.characterise(bench, model.cell(), model.timing(), [1e-15, 2e-15], Thresholds())
    assert [entry["input_rest"] for entry in found] == ["low", "high"]
    assert runs == bench.session.runs
    for entry in found:
        table = entry["immunity"]
        assert table["index_2"][0] == 1e-15 and table["index_2"][-1] == 2e-15
        assert np.all(np.diff(np.array(table["values"]), axis=0) < 0)
        assert len(entry["rejection"]["widths"]) == 2
        if "propagation" in entry:
            assert len(entry["propagation"]["index_2"]) <= noise.MAX_POINTS
        else:
            assert any(item["what"] == f"A-Y/propagated_noise_{entry['output_rest']}" for item in failed)


def test_characterise_records_a_pin_without_timing():
    model = synthetic()
    found, runs, failed = noise.characterise(model.Bench(), model.cell(), [], [1e-15, 2e-15], Thresholds())
    assert found == [] and runs == 0
    assert [item["what"] for item in failed] == ["A-Y/noise_immunity_low", "A-Y/noise_immunity_high"]


# grids of the propagation tables

def surface(scale, immunity=10.0, bend=0.0):
    spec = importlib.util.spec_from_file_location("surface", CASES / "surface.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    table = noise.Table(module.Surface(scale, immunity, bend=bend), [1e-10, 2e-10, 4e-10], [1e-15, 1e-14])
    table.refine_immunity()
    table.top = lambda: 1.0
    return table


def test_a_height_axis_that_needs_31_points_leaves_the_table_out_with_its_miss(monkeypatch):
    monkeypatch.setattr(noise, "MAX_POINTS", 40)
    unbounded = surface(0.11)
    unbounded.refine_propagation()
    assert len(unbounded.heights) == 31 and not unbounded.capped
    monkeypatch.setattr(noise, "MAX_POINTS", 16)
    table = surface(0.11)
    with pytest.raises(GridError, match=r"height axis stops at 16 points, .* do not stand; worst there: a [0-9.]+ V glitch"):
        table.refine_propagation()
    assert len(table.heights) == 16


def test_a_stopped_height_axis_is_met_by_refining_the_others(monkeypatch):
    # the output bends in width, so Liberty's linear reading between widths misses and the width axis can refine
    monkeypatch.setattr(noise, "MAX_POINTS", 40)
    unbounded = surface(0.12, bend=2.0)
    unbounded.refine_propagation()
    assert len(unbounded.heights) == 30
    monkeypatch.setattr(noise, "MAX_POINTS", 16)
    table = surface(0.12, bend=2.0)
    table.refine_propagation()
    assert list(table.capped) == ["height"] and len(table.heights) == 16
    assert len(table.widths) * len(table.loads) > len(unbounded.widths) * len(unbounded.loads)
    sums = [sum(misses.values()) for _, misses, _ in table.cells(True)]
    assert max(sums) <= 1 and any(misses["height"] > noise.HALF for _, misses, _ in table.cells(True))
    # the note names the worst miss left along the stopped axis, not the one that stopped it
    left = max(misses["height"] for _, misses, _ in table.cells(True))
    assert table.capped["height"].endswith(f"{left:.2f} times the bound")


def fixed_midpoint(table, run_height, height=0.5):
    # corners of 0.2 V output around a midpoint whose run is set by hand, so the 15 mV floor is the bound
    glitch = table.glitch
    for corner in (1e-10, 2e-10):
        glitch.fixed[(corner, height, 1e-15)] = noise.Pulse(0.2, 1e-10, 0.5, False)
    glitch.fixed[(math.sqrt(2e-20), height, 1e-15)] = noise.Pulse(run_height, 1e-10, 0.5, False)
    for corner in (1e-10, 2e-10):
        table.immunities[(corner, 1e-15)] = glitch.level
    return table.propagation_miss(math.sqrt(2e-20), height, 1e-15, [(1e-10, height, 1e-15), (2e-10, height, 1e-15)],
                                  [(1e-10, 1e-15), (2e-10, 1e-15)])


@pytest.mark.parametrize("sign", [1, -1])
def test_accuracy_band_midpoint_just_past_half_the_bound_both_ways(sign):
    assert fixed_midpoint(surface(0.16), 0.2 + sign * 0.0074)[0] < noise.HALF
    assert fixed_midpoint(surface(0.16), 0.2 + sign * 0.0076)[0] > noise.HALF


def test_safe_band_midpoint_counts_only_a_table_below_the_run():
    # at 0.5 V of an immunity of 0.55 V the point lies between 80% and 100%
    assert fixed_midpoint(surface(0.16, 0.55), 0.2 + 0.0076)[0] > noise.HALF
    assert fixed_midpoint(surface(0.16, 0.55), 0.2 + 0.0074)[0] < noise.HALF
    assert fixed_midpoint(surface(0.16, 0.55), 0.2 - 0.15)[0] == 0.0
    # above its own immunity a point is in no band
    assert fixed_midpoint(surface(0.16, 0.45), 0.2 + 0.15)[0] == 0.0


def test_height_axis_starts_from_ten_percent_and_a_ladder_under_the_top():
    table = surface(0.3, immunity=0.6)
    table.top = lambda: 0.9
    table.refine_propagation()
    # rungs at 0.9, 0.765 and 0.650 stay at or above the least immunity of 0.6, so one more is placed under it
    rungs = [0.9 * noise.LADDER ** k for k in range(4)]
    assert all(any(abs(h - rung) < 1e-12 for h in table.heights) for rung in rungs)
    assert not any(abs(h - 0.9 * noise.LADDER ** 4) < 1e-12 for h in table.heights)
    # the sweep gives only the first height; the others below the ladder come from refinement
    assert table.heights[0] == pytest.approx(0.1)
    assert not any(abs(h - sweep) < 1e-12 for h in table.heights for sweep in (0.3, 0.5, 0.7))


# accounting of a table's runs

@pytest.mark.parametrize("points, key", [(250, "<=250"), (251, "<=500"), (4000, "<=4000"), (4001, ">4000")])
def test_account_puts_a_run_in_the_bin_of_its_length(points, key):
    account = noise.Account()
    account.phase = "domain"
    account.charge(1, 0.5, points)
    assert account.figures() == {"phases": {"domain": {"runs": 1, "seconds": 0.5, "points": points}},
                                 "lengths": {key: {"runs": 1, "seconds": 0.5, "points": points}}}


def test_account_adds_up_by_phase_in_the_order_of_a_table():
    account = noise.Account()
    for phase, runs in (("plane refinement", 2), ("domain", 1), ("plane refinement", 3)):
        account.phase = phase
        account.charge(runs, 0.1 * runs, 100)
    found = account.figures()["phases"]
    assert list(found) == ["domain", "plane refinement"]
    assert found["plane refinement"]["runs"] == 5 and found["domain"]["runs"] == 1
    assert found["plane refinement"]["seconds"] == pytest.approx(0.5)


def test_account_outside_a_table_charges_lengths_only():
    account = noise.Account()
    account.charge(2, 0.1, 300)
    assert account.figures() == {"phases": {}, "lengths": {"<=500": {"runs": 2, "seconds": 0.1, "points": 300}}}


def test_account_refuses_an_unknown_phase():
    account = noise.Account()
    account.phase = "warm-up"
    with pytest.raises(ValueError, match="unknown phase"):
        account.charge(1, 0.1, 10)




def plane_table(left, right, middle=None):
    table = surface(0.16)
    table.widths, table.loads = [1e-10, 4e-10], [1e-15]
    table.immunities = {(1e-10, 1e-15): left, (4e-10, 1e-15): right}
    if middle is not None:
        table.immunities[(2e-10, 1e-15)] = middle
    return table


# at 0.2 ns, a third of the way from 0.1 ns to 0.4 ns, a reader takes two thirds of the left immunity, so the
# farther neighbour lies two thirds of their difference away and the bound is just past half at 19.5 mV apart

@pytest.mark.parametrize("left, right", [(0.60, 0.6194), (0.6194, 0.60)])
def test_immunity_midpoint_bounded_by_its_neighbours_is_not_searched(left, right):
    table = plane_table(left, right)
    table.glitch.immunity_near = lambda *args: pytest.fail("no search is needed")
    miss, note = table.immunity_miss(2e-10, 1e-15, [(1e-10, 1e-15), (4e-10, 1e-15)])
    assert miss == pytest.approx((2 * 0.0194 / 3 + noise.HEIGHT_TOLERANCE) / 0.030)
    assert miss < noise.HALF and "bounded by its neighbours" in note


@pytest.mark.parametrize("left, right", [(0.60, 0.6196), (0.6196, 0.60)])
def test_immunity_midpoint_just_past_the_bound_is_searched(left, right):
    table = plane_table(left, right, middle=0.70)
    miss, note = table.immunity_miss(2e-10, 1e-15, [(1e-10, 1e-15), (4e-10, 1e-15)])
    assert miss == pytest.approx((0.70 - (2 * left + right) / 3) / 0.035)
    assert "700.0 mV" in note


def test_immunity_midpoint_is_read_linearly_in_width():
    # a geometric midpoint read as the mean of its neighbours would see no miss on a line in log width
    table = plane_table(0.60, 0.80, middle=0.70)
    miss, note = table.immunity_miss(2e-10, 1e-15, [(1e-10, 1e-15), (4e-10, 1e-15)])
    assert miss == pytest.approx((0.70 - 0.60 - 0.20 / 3) / 0.035)
    assert "grid reads 666.7 mV" in note


def test_reader_weights_of_an_edge_and_a_cell():
    assert noise.weights((2.0,), [(1.0,), (4.0,)]) == pytest.approx([2 / 3, 1 / 3])
    found = noise.weights((2.0, 0.5, 3.0), list(itertools.product((1.0, 4.0), (0.0, 1.0), (3.0,))))
    assert found == pytest.approx([1 / 3, 1 / 3, 1 / 6, 1 / 6])
    with pytest.raises(noise.NoiseError, match="do not span a cell"):
        noise.weights((2.0, 0.5), [(1.0, 0.0), (4.0, 0.0), (1.0, 1.0)])


def test_new_grid_point_is_searched_around_its_neighbours():
    table = plane_table(0.60, 0.66)
    table.widths = [1e-10, 2e-10, 4e-10]
    estimates = []
    table.glitch.immunity_near = lambda width, load, estimate: estimates.append(estimate) or 0.63
    assert table.immunity(2e-10, 1e-15) == 0.63
    assert estimates == [pytest.approx(0.63)]
    # a point at the end of an axis has no neighbour on one side, so it takes the full sweep
    assert table.neighbours(4e-10, 1e-15) is None


def band_midpoint(immunities, edge_fails, run_height=0.2 + (math.sqrt(2) - 1) * 0.06 - 0.0076, run_fails=False):
    # corners of 0.2 V and 0.26 V at 0.5 V around a width midpoint, which a reader takes at 0.2249 V; the run
    # under the table misses only by the accuracy rule, and the midpoint's band is open where its neighbours'
    # immunities straddle 0.625 V
    table = surface(0.16, 10.0)
    glitch = table.glitch
    for corner, output in ((1e-10, 0.2), (2e-10, 0.26)):
        glitch.fixed[(corner, 0.5, 1e-15)] = noise.Pulse(output, 1e-10, 0.5, False)
        table.immunities[(corner, 1e-15)] = immunities[corner == 2e-10]
    middle = math.sqrt(2e-20)
    glitch.fixed[(middle, 0.5, 1e-15)] = noise.Pulse(run_height, 1e-10, 0.5, run_fails)
    glitch.fixed[(middle, 0.5 / noise.ACCURATE, 1e-15)] = noise.Pulse(0.5, 1e-10, 0.5, edge_fails)
    before = glitch.runs
    found = table.propagation_miss(middle, 0.5, 1e-15, [(1e-10, 0.5, 1e-15), (2e-10, 0.5, 1e-15)],
                                   [(1e-10, 1e-15), (2e-10, 1e-15)])
    return found, glitch.runs - before


@pytest.mark.parametrize("immunities", [(0.6, 0.7), (0.7, 0.6)])
def test_open_band_is_told_by_one_run_at_its_edge(immunities):
    (miss, note), runs = band_midpoint(immunities, edge_fails=False)
    assert miss > noise.HALF and "accuracy band" in note and runs == 4
    (miss, note), runs = band_midpoint(immunities, edge_fails=True)
    assert miss == 0.0 and "safe-side band" in note and runs == 4


def test_band_closed_by_the_neighbours_takes_no_edge_run():
    (miss, note), runs = band_midpoint((0.63, 0.7), edge_fails=True)
    assert "accuracy band" in note and runs == 3
    (miss, note), runs = band_midpoint((0.45, 0.62), edge_fails=False)
    assert "safe-side band" in note and runs == 3


def test_midpoint_that_fails_or_lies_above_every_neighbour_immunity_has_no_band():
    assert band_midpoint((0.45, 0.48), edge_fails=True) == ((0.0, ""), 2)
    assert band_midpoint((0.6, 0.7), edge_fails=True, run_height=0.9, run_fails=True) == ((0.0, ""), 3)


def lattice_table(left, right, estimated=False):
    table = surface(0.16)
    table.widths, table.loads, table.heights = [1e-10, 2e-10], [1e-15, 2e-15, 4e-15], [0.3]
    for load, miss in ((1e-15, left), (4e-15, right)):
        key = (True, "width", 1e-10, 2e-10, (0.3, load))
        table.misses[key] = (miss, "")
        if estimated and load == 1e-15:
            table.estimated.add(key)
    return table


@pytest.mark.parametrize("left, right", [(0.2, 0.25), (0.25, 0.2)])
def test_edge_between_two_small_run_neighbours_is_held_by_the_greater(left, right):
    table = lattice_table(left, right)
    miss, note = table.held("width", 1e-10, 2e-10, (0.3, 2e-15), True)
    assert miss == 0.25 and "held by its neighbours along the load axis" in note


def test_edge_next_to_a_neighbour_just_past_a_quarter_is_run():
    assert lattice_table(0.2, 0.2501).held("width", 1e-10, 2e-10, (0.3, 2e-15), True) is None


def test_edge_next_to_an_estimated_neighbour_is_run():
    assert lattice_table(0.1, 0.1, estimated=True).held("width", 1e-10, 2e-10, (0.3, 2e-15), True) is None


def test_edges_at_even_and_last_lattice_points_are_run():
    table = lattice_table(0.1, 0.1)
    assert table.held("width", 1e-10, 2e-10, (0.3, 1e-15), True) is None
    table.loads = [1e-15, 2e-15]
    assert table.held("width", 1e-10, 2e-10, (0.3, 2e-15), True) is None


def centre_table(across, along):
    table = surface(0.16)
    table.widths, table.loads = [1e-10, 2e-10], [1e-15, 2e-15]
    for load, miss in ((1e-15, across), (2e-15, 0.0)):
        table.misses[(True, "width", 1e-10, 2e-10, (0.3, load))] = (miss, "")
    for width, miss in ((1e-10, 0.0), (2e-10, along)):
        table.misses[(True, "load", 1e-15, 2e-15, (width, 0.3))] = (miss, "")
    return table


def test_centre_within_its_edges_is_not_run():
    table = centre_table(0.3, 0.2)
    before = table.glitch.runs
    miss, note = table.centre(1e-10, 2e-10, 1e-15, 2e-15, 0.3)
    assert miss == pytest.approx(0.5) and "held by its edges" in note and table.glitch.runs == before


def test_centre_just_past_its_edges_is_run():
    table = centre_table(0.3, 0.2001)
    before = table.glitch.runs
    table.centre(1e-10, 2e-10, 1e-15, 2e-15, 0.3)
    assert table.glitch.runs > before


@pytest.mark.parametrize("input_high, into, out", [(False, "low", "high"), (True, "high", "low")])
def test_table_names_take_the_input_rest_for_immunity_and_the_output_rest_for_propagation(input_high, into, out):
    names = noise.table_names(synthetic().cell(), "A", "Y", input_high)
    assert names == [f"A-Y/noise_immunity_{into}", f"A-Y/propagated_noise_{out}",
                     *(f"A-Y/propagated_noise_{figure}_{out}" for figure in ("height", "width", "peak_time_ratio"))]


# cells whose axis misses add up to more than the bound

SPAN = {"width": (1e-10, 4e-10), "height": (0.3, 0.5), "load": (1e-15, 4e-15)}
MIDDLE = {"width": 2e-10, "height": 0.4, "load": 2e-15}
CENTRE = tuple(MIDDLE.values())
FACES = [tuple({**MIDDLE, name: end}.values()) for name in SPAN for end in SPAN[name]]


def face_table(runs):
    # every corner of the cell gives 0.2 V, so a reader gives 0.2 V anywhere in it and the 15 mV floor is the
    # bound; runs moves the output at the centre or a face centre, keyed by its (width, height, load)
    table = surface(0.16)
    table.widths, table.heights, table.loads = list(SPAN["width"]), list(SPAN["height"]), list(SPAN["load"])
    assert table.middle(*SPAN["width"]) == MIDDLE["width"] and table.middle(*SPAN["load"]) == MIDDLE["load"]
    for corner in itertools.product(*SPAN.values()):
        table.glitch.fixed[corner] = noise.Pulse(0.2, 1e-10, 0.5, False)
    for point in [CENTRE, *FACES]:
        table.glitch.fixed[point] = noise.Pulse(0.2 + runs.get(point, 0.0), 1e-10, 0.5, False)
    return table


def test_edges_that_cancel_at_the_centre_leave_a_face_that_stops_the_cell():
    # width edges 0.5 of the bound above the run and load edges 0.5 below cancel at the centre, not on a face
    table = face_table({CENTRE: 0.0, FACES[4]: 0.0165})
    edges = {"width": (0.5, ""), "height": (0.7, ""), "load": (0.5, "")}
    assert min(miss for miss, _ in table.faces(SPAN, True)) == 0.0
    miss, note = table.stands(edges, SPAN, True)
    assert miss == pytest.approx(1.1) and "at 1e-15 F gives 216.5 mV" in note


@pytest.mark.parametrize("rise, stands", [(0.0112, True), (0.0113, False), (-0.0113, False)])
def test_faces_within_three_quarters_of_the_bound_let_the_cell_stand(rise, stands):
    table = face_table({point: rise for point in [CENTRE, *FACES]})
    edges = {"width": (0.4, ""), "height": (0.4, ""), "load": (0.4, "")}
    assert (table.stands(edges, SPAN, True) is None) == stands


@pytest.mark.parametrize("order", [0, 1])
def test_an_edge_just_past_the_bound_stops_the_cell_whatever_its_faces(order):
    table = face_table({})
    edges = [(1.0, "at the bound"), (0.2, "small")]
    assert table.stands({"width": edges[order], "height": (0.3, ""), "load": edges[1 - order]}, SPAN, True) is None
    past = [(1.001, "past the bound"), (0.2, "small")]
    miss, note = table.stands({"width": past[order], "height": (0.3, ""), "load": past[1 - order]}, SPAN, True)
    assert miss == 1.001 and note == "past the bound"


def test_a_stopped_cell_that_does_not_stand_leaves_the_table_out(monkeypatch):
    monkeypatch.setattr(noise, "MAX_POINTS", 16)
    table = surface(0.11)
    with pytest.raises(GridError, match="its edges, centre and faces do not stand"):
        table.refine_propagation()


# intervals over which the output switches

def switching_table(fails_at, misses):
    # one wide width interval at 0.5 V and 1 fF, 0.2 V at its quiet end and 0.9 V where the glitch fails;
    # misses sets the run at the midpoint and at the midpoints of both halves, as multiples of the bound
    table = surface(0.16)
    a, b, load = 1e-9, 1.6e-8, 1e-15
    table.widths, table.loads = [a, b], [load]
    ends = {a: 0.9 if fails_at == a else 0.2, b: 0.9 if fails_at == b else 0.2}
    for width, output in ends.items():
        table.glitch.fixed[(width, 0.5, load)] = noise.Pulse(output, 1e-10, 0.5, width == fails_at)
        table.immunities[(width, load)] = 0.45 if width == fails_at else 0.55
    middle = table.middle(a, b)
    places = [middle, table.middle(a, middle), table.middle(middle, b)]
    for width, miss in zip(places, misses):
        share = (width - a) / (b - a)
        reader = (1 - share) * ends[a] + share * ends[b]
        run = reader / (1 - 0.05 * miss) if reader >= 0.3 else reader + 0.015 * miss
        table.glitch.fixed[(width, 0.5, load)] = noise.Pulse(run, 1e-10, 0.5, False)
    found = table.plane_edge(lambda x: (x, 0.5, load), a, b)
    return found, places


@pytest.mark.parametrize("fails_at", [1.6e-8, 1e-9])
def test_interval_over_which_the_output_switches_is_judged_at_the_middles_of_its_halves(fails_at):
    # the bend lies next to the quiet end, where the midpoint alone reads within half the bound
    quiet = [0.4, 0.8, 0.0] if fails_at == 1.6e-8 else [0.4, 0.0, 0.8]
    (miss, note), places = switching_table(fails_at, quiet)
    near = places[1] if fails_at == 1.6e-8 else places[2]
    assert miss == pytest.approx(0.8, rel=1e-3) and f"glitch of {near:.4g} s" in note
    (miss, note), _ = switching_table(fails_at, [0.4, 0.0, 0.0])
    assert miss == pytest.approx(0.4, rel=1e-3)


def test_interval_without_a_switch_is_judged_at_its_midpoint_alone():
    table = surface(0.16)
    a, b, load = 1e-9, 1.6e-8, 1e-15
    table.widths, table.loads = [a, b], [load]
    for width in (a, b):
        table.glitch.fixed[(width, 0.5, load)] = noise.Pulse(0.2, 1e-10, 0.5, False)
        table.immunities[(width, load)] = 0.55
    widths = []
    run = table.glitch.run
    table.glitch.run = lambda width, height, load: widths.append(width) or run(width, height, load)
    table.plane_edge(lambda x: (x, 0.5, load), a, b)
    assert set(widths) == {a, b, table.middle(a, b)}


@pytest.mark.parametrize("left_out", [False, True])
def test_note_of_a_stopped_axis_says_whether_the_propagation_tables_were_written(monkeypatch, left_out):
    refine = noise.Table.refine_propagation

    def stopped(table):
        refine(table)
        table.capped["height"] = "a 0.5 V glitch misses, 1.20 times the bound"
        if left_out:
            raise GridError("the height axis stops at 16 points")

    monkeypatch.setattr(noise.Table, "refine_propagation", stopped)
    model = synthetic()
    failed = []
    entry = noise.characterise_pin(model.Bench(), model.cell(), "A", "Y", {}, False, model.timing(),
                                   [1e-15, 2e-15], Thresholds(), failed)
    (note,) = [note for note in entry["notes"] if "stopped at" in note]
    assert ("propagation" not in entry) == left_out
    if left_out:
        assert "the propagation tables were left out" in note and "every cell" not in note
        assert failed[-1]["reason"] == "the height axis stops at 16 points"
    else:
        assert "face centres, run, by at most 0.75 of it" in note
    assert note.endswith("1.20 times the bound")


def xor2():
    from clinc.cells import FUNCTIONS, Cell

    return Cell("sg13g2_xor2_1", ["A", "B", "VDD", "VSS", "X"], ["A", "B"], {"X": FUNCTIONS["sg13g2_xor2_1"]["X"]},
                {"VDD": "vdd", "VSS": "0"}, 1.0)


def test_an_input_with_several_side_states_gets_a_task_in_each():
    assert noise.rests(xor2())[:4] == [("A", "X", False, "B=0"), ("A", "X", True, "B=0"),
                                       ("A", "X", False, "B=1"), ("A", "X", True, "B=1")]
    assert len(noise.rests(xor2())) == 8
    assert noise.rests(synthetic().cell()) == [("A", "Y", False, None), ("A", "Y", True, None)]


def test_side_state_names_its_tables_and_output_rest():
    assert noise.table_names(xor2(), "A", "X", False, "B=1")[:2] == ["A-X@B=1/noise_immunity_low",
                                                                     "A-X@B=1/propagated_noise_high"]
    assert noise.table_names(xor2(), "A", "X", False, "B=0")[1] == "A-X@B=0/propagated_noise_low"
    assert noise.side_of(xor2(), "B", "X", "A=1") == {"A": 1}


@pytest.mark.parametrize("pin, state, words", [
    ("A", None, "follows in 2 side states; name one"),
    ("A", "B=2", "has no side state B=2; it has B=0, B=1"),
    ("A", "A=0", "has no side state A=0"),
    ("C", None, "has no arc from C to X"),
])
def test_unknown_or_missing_side_state_fails(pin, state, words):
    with pytest.raises(noise.NoiseError, match=words):
        noise.side_of(xor2(), pin, "X", state)


def test_glitch_window_comes_from_the_timing_group_of_its_state():
    model = synthetic()
    entries = model.timing()
    plain = entries[0]
    state = {**plain, "when": "!B", "cell_fall": {**plain["cell_fall"],
                                                 "values": [[2 * v for v in row] for row in plain["cell_fall"]["values"]]}}
    both = [plain, state]
    single = noise.ArcTiming(both, "A", "Y", False, 1.8, 0.6)
    conditional = noise.ArcTiming(both, "A", "Y", False, 1.8, 0.6, "!B")
    assert conditional.delay(1e-15) == pytest.approx(2 * single.delay(1e-15))
    with pytest.raises(noise.NoiseError, match="no timing arc A to Y when B,"):
        noise.ArcTiming(both, "A", "Y", False, 1.8, 0.6, "B")
