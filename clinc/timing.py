import math
from dataclasses import dataclass

import numpy as np

from .cells import common, when
from .engine import SimulationFailed
from .grid import Grid, GridError
from .measure import MeasureError, crossing, ramp

DELAY_BOUND = (2.5, 1e-12)
SETTLE = 0.002
WINDOW = 6
ENERGY_WINDOW = 5
# the energy window reaches on until the supply power stays within this share of its greatest distance from
# the static power of the new input state, and the run goes on for SETTLE_MARGIN of an output transition more
SETTLE_POWER = 1e-3
SETTLE_MARGIN = 0.5
STEPS = 20
EXTENSIONS = 5
# the fine step bound holds in a window from the supply's expected first draw (and at least BEFORE output transitions)
# ahead of the input's middle to AFTER output transitions past the output's expected middle; outside it the bound is
# COARSE times the fine one and ngspice's truncation error control sets the step.  A run whose output moved by
# WINDOW_LEVEL of the supply from its rest, or whose supply power moved by WINDOW_LEVEL of its greatest distance from
# its first value, before the window, or whose output was still that far from its final level after it, is run again
# with the fine bound throughout
COARSE = 20
BEFORE = 4
AFTER = 4
WINDOW_LEVEL = 0.02


@dataclass
class Thresholds:
    delay_in: float = 0.5
    delay_out: float = 0.5
    slew_low: float = 0.2
    slew_high: float = 0.8

    @classmethod
    def from_header(cls, header):
        return cls(header.input_threshold_pct_rise / 100, header.output_threshold_pct_rise / 100,
                   header.slew_lower_threshold_pct_rise / 100, header.slew_upper_threshold_pct_rise / 100)


class PointFailed(RuntimeError):
    pass


def settled_end(time, power, static, nominal, margin):
    """End of the energy window and whether the supply has settled by it.

    The end is the nominal end, or later the last time at which the supply power is further from the
    static power of the new input state than SETTLE_POWER of its greatest distance from it; the supply
    has settled when the run goes on for at least margin after the end."""
    time, power = np.asarray(time, float), np.asarray(power, float)
    if time.ndim != 1 or time.shape != power.shape or time.size < 2:
        raise MeasureError("the supply's settling needs two equal vectors of two points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(power))) or np.any(np.diff(time) < 0):
        raise MeasureError("the supply's settling needs finite values at rising times")
    if not all(math.isfinite(value) for value in (static, nominal, margin)) or margin < 0:
        raise MeasureError(f"static power {static!r}, nominal end {nominal!r} or margin {margin!r} is not a number")
    distance = np.abs(power - static)
    level = SETTLE_POWER * distance.max()
    above = np.nonzero(distance > level)[0]
    if above.size and above[-1] == time.size - 1:
        return float(time[-1]), False
    end = nominal
    if above.size:
        k = int(above[-1])
        span = time[k + 1] - time[k]
        end = max(nominal, float(time[k] + span * (distance[k] - level) / (distance[k] - distance[k + 1])))
    return end, bool(time[-1] - end >= margin)


def _activity(time, power):
    time, power = np.asarray(time, float), np.asarray(power, float)
    if time.ndim != 1 or time.shape != power.shape or time.size < 2:
        raise MeasureError("the step window needs two equal vectors of two points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(power))):
        raise MeasureError("the step window needs finite waves")
    distance = np.abs(power - power[0])
    return time, distance, distance.max()


def activity_start(time, power, share):
    """First time at which the supply power is further from its first value than share of its greatest distance
    from it; the run's end where it never is."""
    time, distance, peak = _activity(time, power)
    away = np.nonzero(distance > share * peak)[0]
    return float(time[away[0]]) if away.size and peak > 0 else float(time[-1])


def inside_window(time, out, power, rest, final, level, share, window):
    """Whether the output stayed within level of its rest before the window and of its final level from the
    window's end on, and the supply power within share of its greatest distance from its first value before the
    window, so that the output's edge and the switching of the nodes ahead of it ran at the fine step bound."""
    time, distance, peak = _activity(time, power)
    out = np.asarray(out, float)
    if out.shape != time.shape or not np.all(np.isfinite(out)):
        raise MeasureError("the step window needs an output wave as long as the run")
    begin, end = float(window[0]), float(window[1])
    if not (math.isfinite(begin) and math.isfinite(end) and begin < end and level > 0 and 0 < share < 1):
        raise MeasureError(f"step window {begin!r} to {end!r} at level {level!r} and share {share!r} is not a window")
    early = time < begin
    moved = np.abs(out[early] - rest) > level
    drawn = distance[early] > share * peak
    late = np.abs(out[time >= end] - final) > level
    return not (moved.any() or drawn.any() or late.any())


class Edge:
    """One input edge of one arc, measured point by point on a bench."""

    def __init__(self, bench, pin, output, side, rising, positive, thresholds):
        self.bench = bench
        self.pin, self.output, self.side = pin, output, side
        self.rising = rising
        self.output_rising = rising == positive
        self.thresholds = thresholds
        self.vdd = bench.vdd
        self.estimates = {}
        self.lags = {}
        self.late = {}
        self.transitions = {}
        self.static = None
        # how long before the input's middle the supply began to draw
        self.leads = {}
        # runs repeated with the fine step bound throughout, because the output or the supply moved outside the window
        self.whole = 0

    @staticmethod
    def _nearest(known, load):
        nearest = min(known, key=lambda value: abs(value - load) / max(value, load))
        return known[nearest] * max(1.0, (load + 2e-15) / (nearest + 2e-15))

    def _estimate(self, load):
        if not self.estimates:
            return 20e-12 + 4e3 * load
        return self._nearest(self.estimates, load)

    def _lag(self, slew, load):
        """Expected input-to-output delay, with a quarter in hand, from the nearest point run so far."""
        if not self.lags:
            return 0.0
        near = self._near(self.lags, slew, load)
        return 1.25 * self.lags[near] * max(1.0, (load + 2e-15) / (near[1] + 2e-15))

    def _lead(self, slew, load):
        """How long before the input's middle the supply begins to draw, from the nearest point run so far, with a
        quarter in hand and grown with the slew where it is greater."""
        near = self._near(self.leads, slew, load)
        return 1.25 * self.leads[near] * max(1.0, slew / near[0])

    def waveform(self, slew, load, stop=None, energy=True, whole=False):
        """One transient; returns the waves, the time at which the input edge starts, the input's full ramp, the
        run's end and whether the fine step bound held throughout.

        Once a point has been run, the fine step bound holds only in a window around the expected switching
        (unless whole); a run whose output or supply moved outside it is run again with the fine bound
        throughout."""
        full = slew / (self.thresholds.slew_high - self.thresholds.slew_low)
        output_edge = self._estimate(load)
        step = max(output_edge / STEPS, 0.05e-12)
        start = max(4 * step, 5e-12)
        # a multi-stage cell switches its output well after the ramp's middle, and a window that ends
        # before the energy settles costs a second run
        stop = stop or (start + max(full, full / 2 + self._lag(slew, load))
                        + WINDOW * max(output_edge, self._transition(slew, load)) + 10e-12
                        + (self._late(slew, load) if energy else 0.0))
        self.bench.state(self.side)
        rest, target = (0.0, self.vdd) if self.rising else (self.vdd, 0.0)
        self.bench.drive(self.pin, ramp(rest, target, slew, start, self.thresholds.slew_low, self.thresholds.slew_high,
                                        STEPS))
        self.bench.set_load(self.output, load)
        window = None
        middle = start + full / 2
        if self.leads and not whole:
            edge = max(output_edge, self._transition(slew, load))
            window = (middle - max(BEFORE * edge, self._lead(slew, load)),
                      middle + max(self._lag(slew, load), 0.0) + AFTER * edge, COARSE * step)
        wave = self.bench.transient(stop, step, window)
        power = self.bench.supply_power(wave)
        final = self.vdd if self.output_rising else 0.0
        if window is not None and not inside_window(wave["time"], wave[self.output.lower()], power, self.vdd - final,
                                                    final, WINDOW_LEVEL * self.vdd, WINDOW_LEVEL, window):
            self.whole += 1
            wave = self.bench.transient(stop, step)
            power = self.bench.supply_power(wave)
            window = None
        self.leads[(slew, load)] = max(middle - activity_start(wave["time"], power, WINDOW_LEVEL), 0.0)
        return wave, start, full, stop, window is None

    @staticmethod
    def _near(known, slew, load):
        """The point run so far nearest in the logarithms of slew and load."""
        return min(known, key=lambda point: abs(math.log(point[0] / slew)) + abs(math.log((point[1] + 2e-15) /
                                                                                           (load + 2e-15))))

    def _transition(self, slew, load):
        """Output transition expected from the nearest point run so far, grown with the slew and the load
        where they are greater, because a slower input slows the output too; the run's end goes by it."""
        if not self.transitions:
            return 0.0
        near = self._near(self.transitions, slew, load)
        return (self.transitions[near] * max(1.0, slew / near[0]) ** 0.75
                * max(1.0, (load + 2e-15) / (near[1] + 2e-15)))

    def _late(self, slew, load):
        """How far past its nominal end the energy window of the nearest point run so far reached, with a
        quarter in hand."""
        if not self.late:
            return 0.0
        return 1.25 * self.late[self._near(self.late, slew, load)]

    def measure(self, slew, load, energy=True):
        """Delay, transition and energy at one point.  Without energy, the run ends once the output has
        settled, and the energy is given only if the supply had settled too (NaN otherwise): a point that
        only checks the grid's interpolation needs no energy."""
        if self.static is None:
            self.static = self.bench.static_power({**self.side, self.pin: self.rising})
        stop, whole = None, False
        for _ in range(EXTENSIONS):
            # a point whose output once moved outside the step window keeps the fine bound in its longer runs
            wave, start, full, stop, whole = self.waveform(slew, load, stop, energy, whole)
            out = wave[self.output.lower()]
            final = self.vdd if self.output_rising else 0.0
            settled = abs(out[-1] - final) <= SETTLE * self.vdd
            try:
                found = self._figures(wave, start, slew, load)
            except PointFailed:
                if settled:
                    raise
                found = None
            if settled and found and (found["supply_settled"] or not energy):
                break

            # the first point of a slow corner has no delay to go by (mux2_1 at sf switches 270 ps after its
            # input, and its supply settles 1.2 ns after it), so a run that saw no edge, or whose supply was
            # still away from its static power at the end, doubles; one that stopped short of its energy
            # window, or of the margin after it, reaches past it
            end = wave["time"][-1]
            if found and (found["energy_nominal"] >= end or found["energy_end"] < end):
                reach = max(found["energy_nominal"], found["energy_end"]) + SETTLE_MARGIN * found["transition"]
                stop = max(1.5 * stop, 1.1 * reach)
            else:
                stop = 2 * stop
        else:
            raise PointFailed(f"{self.pin} to {self.output} does not settle by {stop:.3g} s at slew {slew:.3g} s, load {load:.3g} F")
        self.estimates[load] = max(self.estimates.get(load, 0.0), found["transition"])
        self.lags[(slew, load)] = found["delay"]
        self.transitions[(slew, load)] = found["transition"]
        if found["supply_settled"]:
            self.late[(slew, load)] = found["energy_end"] - found["energy_nominal"]
        return found

    def _figures(self, wave, start, slew, load):
        time, out = wave["time"], wave[self.output.lower()]
        t = self.thresholds
        try:
            t_in = crossing(time, wave[self.pin.lower()], t.delay_in * self.vdd, self.rising, start)
            t_out = crossing(time, out, t.delay_out * self.vdd, self.output_rising, start)
            low = crossing(time, out, t.slew_low * self.vdd, self.output_rising, start)
            high = crossing(time, out, t.slew_high * self.vdd, self.output_rising, start)
        except MeasureError as error:
            raise PointFailed(f"{self.pin} to {self.output} at slew {slew:.3g} s, load {load:.3g} F: {error}") from None
        transition = abs(high - low)
        ramp_end = start + slew / (t.slew_high - t.slew_low)
        nominal = max(t_out, ramp_end) + ENERGY_WINDOW * transition
        power = self.bench.supply_power(wave)
        try:
            end, supply_settled = settled_end(time, power, self.static, nominal, SETTLE_MARGIN * transition)
        except MeasureError as error:
            raise PointFailed(f"{self.pin} to {self.output} at slew {slew:.3g} s, load {load:.3g} F: {error}") from None
        energy = float("nan")
        if supply_settled:
            # static power is that of the run's own operating points at its own options, of the old input state
            # before the input's middle and of the new one after it; the leakage tables come from operating
            # points at a lower gmin
            energy = self.bench.supply_energy(wave, 0.0, end)
            energy -= power[0] * t_in + self.static * (end - t_in)
            if self.output_rising:
                energy -= load * self.vdd ** 2
        return {"delay": t_out - t_in, "transition": transition, "energy": energy, "energy_end": end,
                "energy_nominal": nominal, "supply_settled": supply_settled}


def _table(grid, name):
    return {"index_1": list(grid.index_1), "index_2": list(grid.index_2), "values": grid.table(name)}


def combine(states):
    """Figures of each side state at one point, numbered, and those of the slower group: the greatest
    delay and the greatest transition of the states."""
    if not states:
        raise ValueError("no side state to combine")
    found = {}
    for k, figures in enumerate(states):
        for figure in ("delay", "transition", "energy"):
            found[f"{figure}{k}"] = figures[figure]
    found["delay"] = max(figures["delay"] for figures in states)
    found["transition"] = max(figures["transition"] for figures in states)
    return found


def characterise_arc(bench, cell, pin, output, sense, sides, indices, thresholds, failed):
    """Timing and internal power of one input; returns (timing entries, power entries, runs).

    An input that the output follows in one side state gets one group without `when`. One that it
    follows in several gets a group with `when` for each side state, and a group that is the slower of
    them at every point, with the `when` that they share or none; every entry of it is a run. The
    states of one output edge share one grid, so that each entry of every table is measured."""
    several = len(sides) > 1
    states = [when(side) if several else None for side in sides]
    entries = [{"pin": output, "related_pin": pin, "timing_sense": cell.sense(output, pin, side) if several else sense,
                "timing_type": "combinational", "when": state} for side, state in zip(sides, states)]
    powers = [{"pin": output, "related_pin": pin, "when": state} for state in states]
    slower = {"pin": output, "related_pin": pin, "timing_sense": sense, "timing_type": "combinational",
              "when": when(common(sides)) or None} if several else None
    runs = 0
    for output_rising in (True, False):
        name = "rise" if output_rising else "fall"
        # the input edge that gives this output edge in each side state
        edges = [Edge(bench, pin, output, side, output_rising == (cell.sense(output, pin, side) == "positive_unate"),
                      cell.sense(output, pin, side) == "positive_unate", thresholds) for side in sides]

        index_1, index_2 = indices[f"cell_{name}"]
        # the kit's own points start the grid and are run to the supply's settling; the points that only
        # check the interpolation are not, and those of them that the grid takes in are run again below
        first = {(float(x), float(y)) for x in index_1 for y in index_2}

        def measure(slew, load, edges=edges, first=first):
            return combine([edge.measure(slew, load, (slew, load) in first) for edge in edges])

        judged = {f"{figure}{k}": DELAY_BOUND for k in range(len(edges)) for figure in ("delay", "transition")}
        if several:
            judged.update({"delay": DELAY_BOUND, "transition": DELAY_BOUND})
        grid = Grid(index_1, index_2, measure, judged)
        again = 0
        try:
            grid.refine()
            for point in ((x, y) for x in grid.index_1 for y in grid.index_2):
                for k, edge in enumerate(edges):
                    if not math.isfinite(grid.points[point][f"energy{k}"]):
                        grid.points[point][f"energy{k}"] = edge.measure(*point)["energy"]
                        again += 1
        except (GridError, PointFailed, SimulationFailed, MeasureError) as error:
            failed.append({"what": f"{pin}-{output}/{name}", "reason": str(error)})
            print(f"{pin}-{output}/{name}: failed, {error}", flush=True)
            return [], [], runs + grid.runs * len(edges) + again
        runs += grid.runs * len(edges) + again
        print(f"{pin}-{output}/{name}: {len(grid.index_1)} x {len(grid.index_2)} points in {len(edges)} side "
              f"states, {grid.runs * len(edges)} runs and {again} again for the energy; "
              f"{sum(edge.whole for edge in edges)} runs repeated with the fine step throughout", flush=True)
        for k, (entry, power) in enumerate(zip(entries, powers)):
            entry[f"cell_{name}"] = _table(grid, f"delay{k}")
            entry[f"{name}_transition"] = _table(grid, f"transition{k}")
            power[f"{name}_power"] = _table(grid, f"energy{k}")
        if slower:
            slower[f"cell_{name}"] = _table(grid, "delay")
            slower[f"{name}_transition"] = _table(grid, "transition")
    return entries + ([slower] if slower else []), powers, runs


def capacitance(bench, cell, pin, side, slew, load, thresholds):
    """Charge over swing drawn from the input source for a rising and a falling edge at one slew and load."""
    output = next(iter(cell.outputs))
    found = {}
    for rising in (True, False):
        bench.state(side)
        rest, target = (0.0, bench.vdd) if rising else (bench.vdd, 0.0)
        full = slew / (thresholds.slew_high - thresholds.slew_low)
        start = 10e-12
        stop = start + full + 500e-12
        bench.drive(pin, ramp(rest, target, slew, start, thresholds.slew_low, thresholds.slew_high))
        bench.set_load(output, load)
        wave = bench.transient(stop, max(full / 20, 0.2e-12))
        charge = bench.input_charge(wave, pin, 0.0, wave["time"][-1])
        found["rise_capacitance" if rising else "fall_capacitance"] = abs(charge) / bench.vdd
    found["capacitance"] = (found["rise_capacitance"] + found["fall_capacitance"]) / 2
    return found


def characterise(bench, cell, indices, thresholds):
    """Leakage, pin capacitance, timing and internal power of a combinational cell."""
    failed = []
    leakage = {}
    for state in cell.states():
        leakage[when(state)] = bench.leakage(state)
    pins = {output: {"direction": "output", "function": function} for output, function in cell.outputs.items()}
    timing, power = [], []
    runs = 0
    for output in cell.outputs:
        for pin, sense, sides in cell.arcs(output):
            arc_indices = indices[(pin, output)]
            slew, load = arc_indices["cell_rise"][0][0], arc_indices["cell_rise"][1][0]
            pins[pin] = {"direction": "input", **capacitance(bench, cell, pin, sides[0], slew, load, thresholds)}
            entries, energies, count = characterise_arc(bench, cell, pin, output, sense, sides, arc_indices,
                                                        thresholds, failed)
            runs += count
            timing += entries
            power += energies
    comments = []
    if any(entry["when"] for entry in timing):
        comments.append("an input that the output follows in several side states has a timing group with when for "
                        "each, holding its noise tables, and a group that is the slower of them at every point; "
                        "that group carries no noise table, and internal power is given per side state")
    return {"pins": pins, "leakage": [{"when": key, "power": value} for key, value in leakage.items()],
            "timing": timing, "internal_power": power, "failed": failed, "timing_runs": runs, "comments": comments}
