import bisect
import itertools
import math
import time
from dataclasses import dataclass

import numpy as np

from .cells import Expression, label, when
from .engine import SimulationFailed
from .grid import MAX_POINTS, GridError, bilinear
from .measure import MeasureError, triangle

LIMIT = 2.0
SWEEP = (0.1, 0.3, 0.5, 0.7, 0.9)
STEP = 0.125
# time step bound as a share of the faster edge: a fifth for the runs that build a table, a tenth for
# the direct runs that judge it, so that the judgement also sees the coarser step
STEP_SHARE = 5
DIRECT_STEP_SHARE = 10
STEPS = 6
HEIGHT_TOLERANCE = 2e-3
WIDTH_TOLERANCE = 0.01
SEARCH_RUNS = 8
WIDTH_SPAN = 4
WIDTH_REACH = 20
WIDTH_POINTS = 4
WIDTH_RATIO = 4
TIME_CONSTANTS = 5
EXTENSIONS = 3

FLAT = 5e-3
DOUBLINGS = 6
ACCURATE = 0.8
BOUND = (5.0, 15e-3)
HALF = 0.5
HEIGHT_BOUND = (2.5, 7.5e-3)
NO_FAILURE = 10.0
FACE = 0.75
LADDER = 0.85


FIGURES = {"height": "height", "width": "width", "ratio": "peak-time ratio"}

# the parts of a table's work, in the order in which a table runs them
PHASES = ("rejection widths", "domain", "width extension", "immunity plane", "height axis", "plane refinement",
          "table fill")
# run lengths in ngspice time points: the upper end of each bin, the last open
LENGTHS = (250, 500, 1000, 2000, 4000)


class Account:
    """Runs, seconds and ngspice time points of a table's transients, by phase and by run length."""

    def __init__(self):
        # None until a table's work begins: a glitch outside a table (verify noise) is charged by length only
        self.phase = None
        self.phases = {}
        self.lengths = {}

    def charge(self, runs, seconds, points):
        if self.phase is not None and self.phase not in PHASES:
            raise ValueError(f"unknown phase {self.phase!r}")
        groups = [(self.lengths, self.length(points))] + ([(self.phases, self.phase)] if self.phase else [])
        for group, key in groups:
            entry = group.setdefault(key, {"runs": 0, "seconds": 0.0, "points": 0})
            entry["runs"] += runs
            entry["seconds"] += seconds
            entry["points"] += points

    @staticmethod
    def length(points):
        for end in LENGTHS:
            if points <= end:
                return f"<={end}"
        return f">{LENGTHS[-1]}"

    def figures(self):
        return {"phases": {name: self.phases[name] for name in PHASES if name in self.phases},
                "lengths": {key: self.lengths[key] for key in [*(f"<={end}" for end in LENGTHS), f">{LENGTHS[-1]}"]
                            if key in self.lengths}}


class SearchFailed(RuntimeError):
    pass


class NoiseError(ValueError):
    pass


@dataclass(frozen=True)
class Pulse:
    height: float
    width: float
    ratio: float
    failed: bool


def regula_falsi(evaluate, low, high, tolerance, runs):
    """Least failing x of a rising function, from a bracket of (x, f) pairs with f(low) < 0 <= f(high).

    Illinois weighting keeps a stale end from stalling the search, and every new point is kept half
    the tolerance inside the bracket so that a good estimate closes it on the next run."""
    (a, fa), (b, fb) = low, high
    if not a < b or fa >= 0 or fb < 0:
        raise SearchFailed(f"no bracket: f({a:.6g}) = {fa:.4g}, f({b:.6g}) = {fb:.4g}")
    side = 0
    for _ in range(runs):
        if b - a <= tolerance:
            return b
        x = (a * fb - b * fa) / (fb - fa)
        x = min(max(x, a + tolerance / 2), b - tolerance / 2)
        f = evaluate(x)
        if f >= 0:
            b, fb = x, f
            if side == 1:
                fa /= 2
            side = 1
        else:
            a, fa = x, f
            if side == -1:
                fb /= 2
            side = -1
    if b - a <= tolerance:
        return b
    raise SearchFailed(f"bracket {a:.6g} to {b:.6g} still wider than {tolerance:.3g} after {runs} runs")


def band_bound(value):
    percent, floor = BOUND
    return max(abs(value) * percent / 100, floor)


def peak_of(time, excursion, k):
    """Time and height of a sampled maximum, placed on the parabola through it and its neighbours, because
    the step bound is coarse next to a rounded peak and the sampled maximum alone jitters by a step."""
    height, peak = float(excursion[k]), float(time[k])
    if 0 < k < time.size - 1:
        t0, t1, t2 = time[k - 1:k + 2]
        e0, e1, e2 = excursion[k - 1:k + 2]
        d0, d2 = (e0 - e1) / (t0 - t1), (e2 - e1) / (t2 - t1)
        curvature = (d2 - d0) / (t2 - t0)
        if curvature < 0:
            slope = d0 - curvature * (t0 - t1)
            shift = -slope / (2 * curvature)
            if t0 - t1 <= shift <= t2 - t1:
                peak = float(t1 + shift)
                height = float(e1 + slope * shift + curvature * shift ** 2)
    return peak, height


def half_crossings(time, excursion, k, half):
    """Times at which the wave crosses a level on either side of sample k."""
    above = excursion >= half
    first = k
    while first > 0 and above[first - 1]:
        first -= 1
    if first == 0:
        raise MeasureError("glitch starts before the window")
    last = k
    while last < time.size - 1 and above[last + 1]:
        last += 1
    if last == time.size - 1:
        raise MeasureError("glitch does not end within the window")
    a, b = first - 1, first
    start = time[a] + (half - excursion[a]) * (time[b] - time[a]) / (excursion[b] - excursion[a])
    a, b = last, last + 1
    stop = time[a] + (excursion[a] - half) * (time[b] - time[a]) / (excursion[a] - excursion[b])
    return float(start), float(stop)


def pulse(time, excursion):
    """Height, width at half height and peak-time ratio of the largest excursion of a non-negative wave.

    A second lobe above half height shares the width and ratio, weighted by how far each of the two
    rises above both half height and the lowest level between them, so the figures stay continuous
    while one lobe grows past the other. A single lobe keeps its own figures."""
    time, excursion = np.asarray(time, float), np.asarray(excursion, float)
    if time.shape != excursion.shape or time.size < 3:
        raise MeasureError("glitch wave holds fewer than three points")
    k = int(np.argmax(excursion))
    if excursion[k] <= 0:
        return 0.0, 0.0, 0.0
    peak, height = peak_of(time, excursion, k)
    half = height / 2
    start, stop = half_crossings(time, excursion, k, half)
    width, ratio = stop - start, (peak - start) / (stop - start)

    # largest other local maximum above half height
    inner = excursion[1:-1]
    maxima = np.flatnonzero((inner > excursion[:-2]) & (inner >= excursion[2:]) & (inner > half)) + 1
    maxima = maxima[maxima != k]
    if maxima.size == 0:
        return height, width, ratio
    j = int(maxima[np.argmax(excursion[maxima])])
    dip = float(np.min(excursion[min(j, k):max(j, k) + 1]))
    floor = max(half, dip)
    shares = (float(excursion[k]) - floor, float(excursion[j]) - floor)
    if shares[1] <= 0:
        return height, width, ratio
    # a level that holds to the edge of the window is a step of the rest level, not a lobe
    try:
        begin, end = half_crossings(time, excursion, j, half)
    except MeasureError:
        return height, width, ratio
    other, _ = peak_of(time, excursion, j)
    total = sum(shares)
    width_blend = (shares[0] * width + shares[1] * (end - begin)) / total
    ratio_blend = (shares[0] * ratio + shares[1] * (other - begin) / (end - begin)) / total
    return height, float(width_blend), float(ratio_blend)


def figure_misses(pulse, interpolated, bound):
    """Error of each interpolated figure (height, width, ratio) against a run, as a multiple of the bound.

    Width and peak-time ratio are held to the bound's percentage, or to the share of the glitch that
    the bound's floor represents, so that a shape error moves the glitch by no more than the floor.
    Below the floor a glitch has no shape to judge, so only its height is."""
    percent, floor = bound
    height, width, ratio = interpolated
    found = {"height": abs(height - pulse.height) / max(abs(pulse.height) * percent / 100, floor)}
    if pulse.height >= floor:
        share = max(percent / 100, floor / pulse.height)
        found["width"] = abs(width - pulse.width) / (share * pulse.width)
        found["ratio"] = abs(ratio - pulse.ratio) / (share * pulse.ratio)
    return found


def shape_badness(pulse, interpolated, bound):
    """Worst error of interpolated (height, width, ratio) against a run, as a multiple of the bound."""
    return max(figure_misses(pulse, interpolated, bound).values())


def weights(point, corners):
    """Liberty's multilinear interpolation at a point as weights of the corners of its cell: linear in
    every index value, also on axes whose points are placed geometrically."""
    found = []
    for corner in corners:
        weight = 1.0
        for k, value in enumerate(point):
            low, high = min(c[k] for c in corners), max(c[k] for c in corners)
            if high > low:
                share = (value - low) / (high - low)
                weight *= share if corner[k] == high else 1 - share
        found.append(weight)
    total = sum(found)
    if not math.isclose(total, 1.0, rel_tol=1e-9):
        raise NoiseError(f"corners {corners} do not span a cell around {point}")
    return found


class ArcTiming:
    """Delay and output edge of an arc from its timing tables, at the slew of the glitch's own slope."""

    def __init__(self, entries, pin, output, output_rising, vdd, swing, condition=None):
        entry = next((e for e in entries if e.get("related_pin") == pin and e.get("pin") == output
                      and e.get("when") == condition), None)
        if entry is None:
            state = f" when {condition}" if condition else ""
            raise NoiseError(f"no timing arc {pin} to {output}{state}, so the glitch window cannot be set")
        name = "rise" if output_rising else "fall"
        try:
            self.delays = entry[f"cell_{name}"]
            self.transitions = [entry["rise_transition"], entry["fall_transition"]]
        except KeyError as error:
            raise NoiseError(f"timing arc {pin} to {output} has no {error.args[0]} table") from None
        self.vdd, self.swing = vdd, swing

    @staticmethod
    def _at(table, slew, load):
        slew = min(max(slew, table["index_1"][0]), table["index_1"][-1])
        return max(bilinear(table["index_1"], table["index_2"], table["values"], slew, load), 1e-12)

    def delay(self, load):
        return self._at(self.delays, self.delays["index_1"][0], load)

    def edges(self, width, height, load):
        slew = self.swing * width * self.vdd / height
        return self._at(self.delays, slew, load), min(self._at(table, slew, load) for table in self.transitions)


class RejectionTiming:
    """Delay and output edge taken as the rejection width at the load, for runs made without timing tables."""

    def __init__(self, rejection):
        self.loads = [float(x) for x in rejection["loads"]]
        self.widths = [float(x) for x in rejection["widths"]]
        if len(self.loads) < 2 or len(self.loads) != len(self.widths):
            raise NoiseError("rejection table needs two or more loads, each with a width")

    def delay(self, load):
        return float(np.interp(load, self.loads, self.widths))

    def edges(self, width, height, load):
        value = self.delay(load)
        return value, value


class Glitch:
    """Triangular glitches on one input of a bench, with the other inputs holding the output sensitive."""

    def __init__(self, bench, pin, output, side, input_high, output_high, threshold, timing, account=None,
                 step_share=STEP_SHARE):
        self.bench = bench
        self.step_share = step_share
        self.account = account or Account()
        self.pin, self.output, self.side = pin, output, side
        self.vdd = bench.vdd
        self.input_rest = self.vdd if input_high else 0.0
        self.input_sign = -1.0 if input_high else 1.0
        self.output_rail = self.vdd if output_high else 0.0
        self.output_sign = -1.0 if output_high else 1.0
        self.threshold = threshold * self.vdd
        self.timing = timing
        self.cache = {}
        self.seen = {}

    def run(self, width, height, load):
        key = (round(width * 1e15), round(height * 1e6), round(load * 1e21))
        if key not in self.cache:
            found = self._simulate(width, height, load)
            self.cache[key] = found
            if found.width > 0:
                bisect.insort(self.seen.setdefault(key[2], []), (width, found.width))
        return self.cache[key]

    def seen_edge(self, width, load):
        """Half the output glitch width of the widest run at this load that is no wider than this glitch."""
        found = self.seen.get(round(load * 1e21))
        if not found:
            return None
        k = bisect.bisect(found, (width * (1 + 1e-9), math.inf))
        return found[k - 1][1] / 2 if k else None

    def _simulate(self, width, height, load):
        if not (width > 0 and height > 0 and load >= 0):
            raise NoiseError(f"glitch of width {width:.4g} s, height {height:.4g} V at {load:.4g} F is not physical")
        delay, edge = self.timing.edges(width, height, load)
        # the output edge seen at a neighbouring run is the bound; a wide glitch makes a slow output, which
        # the timing tables, clamped at their slowest slew, cannot show
        edge = self.seen_edge(width, load) or edge
        step = max(min(width, edge) / self.step_share, 0.05e-12)
        start = max(4 * step, 5e-12)
        stop = start + 2 * width + delay + TIME_CONSTANTS * edge / math.log(4)
        for _ in range(EXTENSIONS):
            self.bench.state(self.side)
            self.bench.drive(self.pin, triangle(self.input_rest, self.input_sign * height, width, start))
            self.bench.set_load(self.output, load)
            runs, begin = self.bench.session.runs, time.perf_counter()
            wave = self.bench.transient(stop, step)
            self.account.charge(self.bench.session.runs - runs, time.perf_counter() - begin, len(wave["time"]))
            # shape from the settled output, height from the rail, so that a rest level a little off the
            # rail cannot hide a small glitch
            output = wave[self.output.lower()]
            offset = self.output_sign * (output[0] - self.output_rail)
            try:
                found, shape, ratio = pulse(wave["time"], np.maximum(self.output_sign * (output - output[0]), 0.0))
            except MeasureError as error:
                if "does not end" not in str(error):
                    raise SearchFailed(f"{self.where(width, height, load)}: {error}") from None
                stop *= 2
                continue
            found = max(found + offset, 0.0)
            return Pulse(found, shape, ratio, failed=found >= self.threshold)
        raise SearchFailed(f"{self.where(width, height, load)}: output does not return to rest by {stop:.3g} s")

    def where(self, width, height, load):
        return f"{self.pin} glitch of {height:.4g} V, {width:.4g} s at {load:.4g} F"

    def margin(self, width, height, load):
        return self.run(width, height, load).height - self.threshold

    def immunity(self, width, load, heights):
        """Least glitch height that fails, bracketed by the given heights and then by steps up to the limit."""
        limit = LIMIT * self.vdd
        points = [(0.0, -self.threshold)]
        above = None
        for height in sorted(heights):
            value = self.margin(width, height, load)
            if value >= 0:
                above = (height, value)
                break
            points.append((height, value))
        # past the sweep, step to 10% beyond the secant through the last two heights, the last step to the limit
        for step in range(STEPS):
            if above is not None or points[-1][0] >= limit:
                break
            (h1, f1), (h2, f2) = points[-2:]
            guess = h2 - f2 * (h2 - h1) / (f2 - f1) if f2 > f1 else limit
            height = limit if step == STEPS - 1 else min(max(1.1 * guess, h2 + STEP * self.vdd), limit)
            value = self.margin(width, height, load)
            if value >= 0:
                above = (height, value)
            else:
                points.append((height, value))
        if above is None:
            raise SearchFailed(f"no {self.pin} glitch up to {limit:.3g} V fails at {width:.4g} s, {load:.4g} F")
        return regula_falsi(lambda h: self.margin(width, h, load), points[-1], above, HEIGHT_TOLERANCE, SEARCH_RUNS)

    def immunity_near(self, width, load, estimate):
        """The same search, bracketed by steps of 3% then 10% around an estimate."""
        limit = LIMIT * self.vdd
        below = above = None
        for height in sorted({min(0.97 * estimate, limit), min(1.03 * estimate, limit)}):
            value = self.margin(width, height, load)
            if value < 0:
                below = (height, value)
            elif above is None:
                above = (height, value)
        while above is None and below[0] < limit:
            height = min(below[0] * 1.1, limit)
            value = self.margin(width, height, load)
            if value >= 0:
                above = (height, value)
            else:
                below = (height, value)
        while below is None and above[0] > SWEEP[0] * self.vdd:
            height = above[0] / 1.1
            value = self.margin(width, height, load)
            if value < 0:
                below = (height, value)
            else:
                above = (height, value)
        if above is None:
            return None
        if below is None:
            raise SearchFailed(f"every {self.pin} glitch down to {above[0]:.3g} V fails at {width:.4g} s, {load:.4g} F")
        return regula_falsi(lambda h: self.margin(width, h, load), below, above, HEIGHT_TOLERANCE, SEARCH_RUNS)

    def narrowest(self, height, load, reach=WIDTH_REACH):
        """Narrowest glitch of a height that fails at a load, or None if none fails within `reach` delays."""
        delay = self.timing.delay(load)
        width = delay
        value = self.margin(width, height, load)
        if value >= 0:
            above = (math.log(width), value)
            below = None
            for _ in range(12):
                width /= 2
                value = self.margin(width, height, load)
                if value < 0:
                    below = (math.log(width), value)
                    break
                above = (math.log(width), value)
            if below is None:
                raise SearchFailed(f"a {height:.3g} V {self.pin} glitch of {width:.3g} s still fails at {load:.4g} F")
        else:
            below, above = (math.log(width), value), None
            while above is None:
                width *= 2
                if width > reach * delay:
                    return None
                value = self.margin(width, height, load)
                if value >= 0:
                    above = (math.log(width), value)
                else:
                    below = (math.log(width), value)
        found = regula_falsi(lambda x: self.margin(math.exp(x), height, load), below, above,
                             math.log1p(WIDTH_TOLERANCE), SEARCH_RUNS)
        return math.exp(found)


def geometric(start, stop, count):
    return [start * (stop / start) ** (k / (count - 1)) for k in range(count - 1)] + [stop]


class Table:
    """The immunity and propagation tables of one input at one rest level, refined together.

    Misses are kept in multiples of the full bound of their band, and an interval is split where a
    midpoint misses by more than half of it."""

    def __init__(self, glitch, widths, loads):
        self.glitch = glitch
        self.vdd = glitch.vdd
        self.widths = sorted(widths)
        self.loads = sorted(loads)
        self.heights = []
        self.sweep = [k * self.vdd for k in SWEEP]
        self.immunities = {}
        self.misses = {}
        self.estimated = set()
        self.capped = {}

    def immunity(self, width, load, estimate=None):
        """Immunity at a plane point, searched around an estimate, or the mean of its searched neighbours
        on the grid, or with the full sweep where neither is known."""
        key = (width, load)
        if key not in self.immunities:
            estimate = estimate if estimate is not None else self.neighbours(width, load)
            if estimate is None:
                value = self.glitch.immunity(width, load, self.sweep)
            else:
                value = self.glitch.immunity_near(width, load, estimate)
                if value is None:
                    value = math.inf
            self.immunities[key] = value
        return self.immunities[key]

    def neighbours(self, width, load):
        """Mean immunity of the searched grid points on both sides along width or along load, or None."""
        for axis, value, fixed in ((self.widths, width, load), (self.loads, load, width)):
            k = bisect.bisect_left(axis, value)
            if 0 < k < len(axis) and axis[k] == value and k + 1 < len(axis):
                sides = [(axis[k - 1], fixed), (axis[k + 1], fixed)] if axis is self.widths else \
                        [(fixed, axis[k - 1]), (fixed, axis[k + 1])]
                found = [self.immunities.get(side) for side in sides]
                if all(item is not None and math.isfinite(item) for item in found):
                    return sum(found) / 2
        return None

    @staticmethod
    def middle(a, b):
        return math.sqrt(a * b)

    def axes(self, propagation):
        return {"width": self.widths, "height": self.heights, "load": self.loads} if propagation \
            else {"width": self.widths, "load": self.loads}

    # midpoint misses

    def immunity_miss(self, width, load, corners):
        """Miss of the immunity at a midpoint. Immunity falls with width and rises with load, so where
        the neighbours lie within the bound of each other the miss is bounded without a search."""
        values = [self.immunity(*corner) for corner in corners]
        estimate = sum(w * v for w, v in zip(weights((width, load), corners), values))
        low, high = min(values), max(values)
        if math.isfinite(high):
            bound = (max(high - estimate, estimate - low) + HEIGHT_TOLERANCE) / band_bound(low)
            if bound <= HALF:
                return bound, (f"the immunity at {width:.4g} s and {load:.4g} F is bounded by its neighbours, "
                               f"{low * 1e3:.1f} mV to {high * 1e3:.1f} mV")
        value = self.immunity(width, load, estimate)
        if math.isinf(value):
            return NO_FAILURE, f"no glitch up to {LIMIT:g} times the supply fails at {width:.4g} s, {load:.4g} F"
        miss = abs(estimate - value) / band_bound(value)
        return miss, (f"the immunity at {width:.4g} s and {load:.4g} F is {value * 1e3:.1f} mV where the "
                      f"grid reads {estimate * 1e3:.1f} mV")

    def propagation_miss(self, width, height, load, corners, plane):
        """Miss of the propagated figures at a midpoint, judged by the band its height lies in.

        plane holds the grid points whose immunities bound the midpoint's own: its own point for a
        height midpoint, two or four neighbours for a width, load or centre midpoint, since immunity
        falls with width and rises with load. Where they leave the band open, a run at the band's edge
        (height / ACCURATE) tells it, which costs one run where a search of the midpoint costs several."""
        found = [self.glitch.run(*corner) for corner in corners]
        if self.settled(found):
            return 0.0, ""
        immunities = [self.immunity(*point) for point in plane]
        least, greatest = min(immunities), max(immunities)
        if height > greatest:
            return 0.0, ""
        run = self.glitch.run(width, height, load)
        if run.failed:
            return 0.0, ""
        if height <= ACCURATE * least:
            safe_side = False
        elif height > ACCURATE * greatest:
            safe_side = True
        else:
            safe_side = self.glitch.run(width, height / ACCURATE, load).failed
        share = weights((width, height, load), corners)
        table = [sum(w * getattr(pulse, name) for w, pulse in zip(share, found)) for name in ("height", "width", "ratio")]
        if safe_side:
            figures = {"height": max(run.height - table[0], 0.0) / band_bound(run.height)}
            rule = "safe-side"
        else:
            figures = figure_misses(run, table, BOUND)
            rule = "accuracy"
        figure = max(figures, key=figures.get)
        return figures[figure], (f"a {height:.4g} V glitch of {width:.4g} s at {load:.4g} F gives "
                                 f"{run.height * 1e3:.1f} mV, {run.width:.4g} s wide, peak at {run.ratio:.3f}, where "
                                 f"the grid reads {table[0] * 1e3:.1f} mV, {table[1]:.4g} s, {table[2]:.3f} "
                                 f"({rule} band, {FIGURES[figure]} misses most)")

    def edge(self, axis, a, b, other, propagation):
        """Miss and note of the midpoint of one interval at one grid value of the other axes, cached."""
        key = (propagation, axis, a, b, other)
        if key in self.misses:
            return self.misses[key]
        held = self.held(axis, a, b, other, propagation)
        if held is not None:
            self.estimated.add(key)
            self.misses[key] = held
            return held
        if propagation:
            self.glitch.account.phase = "height axis" if axis == "height" else "plane refinement"
        if axis == "height":
            width, load = other
            middle = (a + b) / 2
            found = self.propagation_miss(width, middle, load, [(width, a, load), (width, b, load)], [(width, load)])
        elif propagation:
            found = self.plane_edge(self.along(axis, other), a, b)
        elif axis == "width":
            (load,) = other
            found = self.immunity_miss(self.middle(a, b), load, [(a, load), (b, load)])
        else:
            (width,) = other
            found = self.immunity_miss(width, self.middle(a, b), [(width, a), (width, b)])
        self.misses[key] = found
        return found

    @staticmethod
    def along(axis, other):
        """Propagation point at x along a width or load interval, the other two axes held at other."""
        if axis == "width":
            height, load = other
            return lambda x: (x, height, load)
        width, height = other
        return lambda x: (width, height, x)

    def switching(self, point, a, b):
        """True where the glitch fails at one end of a width or load interval and not at the other."""
        return self.glitch.run(*point(a)).failed != self.glitch.run(*point(b)).failed

    def plane_edge(self, point, a, b):
        """Miss of a width or load interval at one height and one value of the other plane axis.

        Where the output switches inside the interval, the figures bend hardest next to its ends, which
        a midpoint alone does not see, so the midpoints of both halves are judged as well."""
        corners = [point(a), point(b)]
        plane = [(width, load) for width, _, load in corners]
        middle = self.middle(a, b)
        places = [middle]
        if self.switching(point, a, b):
            places += [self.middle(a, middle), self.middle(middle, b)]
        return max((self.propagation_miss(*point(x), corners, plane) for x in places), key=lambda item: item[0])

    def held(self, axis, a, b, other, propagation):
        """Miss of an edge at every other grid value of its lattice axis, taken as the greater of its two
        neighbours there where both were run and miss by no more than a quarter of the bound; None where
        it must be run. The lattice axis is the load for width and height edges and the width for load
        edges, along which the figures change smoothly."""
        if propagation:
            position = 0 if axis == "load" else 1
        else:
            position = 0
        lattice = "width" if axis == "load" else "load"
        values = self.widths if lattice == "width" else self.loads
        value = other[position]
        k = bisect.bisect_left(values, value)
        if k % 2 == 0 or not k < len(values) - 1 or values[k] != value:
            return None
        if propagation and axis != "height" and self.switching(self.along(axis, other), a, b):
            return None
        found = []
        for side in (values[k - 1], values[k + 1]):
            near = tuple(side if j == position else item for j, item in enumerate(other))
            miss, _ = self.edge(axis, a, b, near, propagation)
            if (propagation, axis, a, b, near) in self.estimated or miss > HALF / 2:
                return None
            found.append(miss)
        return max(found), (f"the {axis} midpoint is held by its neighbours along the {lattice} axis, "
                            f"{found[0]:.2f} and {found[1]:.2f} times the bound")

    def centre(self, wa, wb, la, lb, height):
        """Miss and note at the centre of a plane cell, at one height or, without one, of the immunity."""
        key = ("centre", wa, wb, la, lb, height)
        if key in self.misses:
            return self.misses[key]
        if height is not None:
            self.glitch.account.phase = "plane refinement"
        # to second order a bilinear centre misses by the mean width-edge miss plus the mean load-edge miss,
        # so small edges stand for it without a run
        propagation = height is not None
        widths = [(height, la), (height, lb)] if propagation else [(la,), (lb,)]
        loads = [(wa, height), (wb, height)] if propagation else [(wa,), (wb,)]
        across = max(self.edge("width", wa, wb, other, propagation)[0] for other in widths)
        along = max(self.edge("load", la, lb, other, propagation)[0] for other in loads)
        if across + along <= HALF:
            found = (across + along, f"the centre{f' at {height:.4g} V' if propagation else ''} is held by its "
                                     f"edges, {across:.2f} and {along:.2f} times the bound")
            self.misses[key] = found
            return found
        width, load = self.middle(wa, wb), self.middle(la, lb)
        plane = [(wa, la), (wa, lb), (wb, la), (wb, lb)]
        if height is None:
            found = self.immunity_miss(width, load, plane)
        else:
            found = self.propagation_miss(width, height, load, [(w, height, l) for w, l in plane], plane)
        self.misses[key] = found
        return found

    def faces(self, span, propagation):
        """Direct misses at the centre of a cell and at the centre of each of its faces, worst first.

        Edge misses of opposite sign cancel at a centre, so the faces are run as well: on a face the
        axis that it lies across drops out of the interpolation."""
        names = list(span)
        middles = {name: (sum(span[name]) / 2 if name == "height" else self.middle(*span[name])) for name in names}
        points = [dict(middles)]
        for name in names:
            for end in span[name]:
                points.append({**middles, name: end})
        found = []
        for point in points:
            key = ("face", propagation, tuple(point[name] for name in names))
            if key not in self.misses:
                if propagation:
                    self.glitch.account.phase = "plane refinement"
                ranges = [span[name] if point[name] == middles[name] else (point[name],) for name in names]
                corners = list(itertools.product(*ranges))
                if propagation:
                    plane = sorted({(w, load) for w, _, load in corners})
                    self.misses[key] = self.propagation_miss(point["width"], point["height"], point["load"],
                                                             corners, plane)
                else:
                    self.misses[key] = self.immunity_miss(point["width"], point["load"], corners)
            found.append(self.misses[key])
        return sorted(found, key=lambda item: -item[0])

    def stands(self, found, span, propagation):
        """A cell whose axis misses add up to more than the bound stands when no edge midpoint misses by
        more than the bound and its centre and face centres, run, each miss by at most FACE of it.
        Returns the worst miss that stops it, or None."""
        edges = max(found.values(), key=lambda item: item[0])
        if edges[0] > 1:
            return edges
        worst = self.faces(span, propagation)[0]
        return worst if worst[0] > FACE else None

    @staticmethod
    def settled(found):
        """True when neighbours alone bound the miss, because the output glitch grows with height and
        width and shrinks with load, so a point between them lies between their extremes."""
        heights = [pulse.height for pulse in found]
        mean = sum(heights) / len(heights)
        spread = max(max(heights) - mean, mean - min(heights))
        percent, floor = HEIGHT_BOUND
        return max(heights) < floor and spread <= max(min(heights) * percent / 100, floor)

    # cells of the grid

    def cells(self, propagation):
        """Every grid cell with the worst edge miss along each axis and the plane centre's miss."""
        for span, found, centre in self.judged_cells(propagation):
            yield span, {name: miss for name, (miss, _) in found.items()}, centre[0]

    def judged_cells(self, propagation):
        """The same, each miss with its note."""
        axes = self.axes(propagation)
        names = list(axes)
        intervals = [list(zip(axes[name][:-1], axes[name][1:])) for name in names]
        for spans in itertools.product(*intervals):
            found = {}
            for k, name in enumerate(names):
                others = [spans[j] for j in range(len(names)) if j != k]
                found[name] = max(self.edge(name, *spans[k], other, propagation) for other in itertools.product(*others))
            (wa, wb), (la, lb) = spans[0], spans[-1]
            heights = spans[1] if propagation else (None,)
            centre = max(self.centre(wa, wb, la, lb, height) for height in heights)
            yield dict(zip(names, spans)), found, centre

    def worst(self, propagation=None):
        """The worst miss judged so far, of the propagation or the immunity grid when one is named."""
        found = [value for key, value in self.misses.items()
                 if propagation is None or {"centre": key[-1] is not None, "face": key[1]}.get(key[0], key[0]) == propagation]
        if not found:
            return "no midpoint was judged"
        miss, note = max(found, key=lambda item: item[0])
        return f"{note}, {miss:.2f} times the bound"

    def split(self, name, spans, propagation):
        """Adds the midpoints of the intervals, worst first; an axis stops once it holds MAX_POINTS."""
        index = {"width": self.widths, "height": self.heights, "load": self.loads}[name]
        spans = sorted(spans, key=lambda span: -span[1])
        room = max(MAX_POINTS - len(index), 0)
        if len(spans) > room:
            self.capped[name] = self.worst(propagation)
        for (a, b), _ in spans[:room]:
            bisect.insort(index, (a + b) / 2 if name == "height" else self.middle(a, b))
        return room > 0

    def refine(self, propagation):
        """Splits intervals whose midpoints miss by more than half the bound. An axis stops at MAX_POINTS;
        then the others refine until the misses of every cell add up to at most the full bound."""
        while True:
            splits = {}
            for span, found, (centre, centre_note) in self.judged_cells(propagation):
                misses = {name: miss for name, (miss, _) in found.items()}
                if max(misses.values()) <= HALF and centre <= HALF:
                    continue
                open_axes = {name: miss for name, miss in misses.items() if name not in self.capped}
                wanted = [name for name, miss in open_axes.items() if miss > HALF]
                if not wanted and centre > HALF:
                    plane = [name for name in ("width", "load") if name in open_axes]
                    wanted = [max(plane, key=open_axes.get)] if plane else []
                if not wanted:
                    # a stopped axis leaves this cell over half the bound
                    if sum(misses.values()) <= 1 and centre <= 1:
                        continue
                    stopped = sum(miss for name, miss in misses.items() if name in self.capped)
                    if stopped > 1 or not open_axes or max(open_axes.values()) <= 0:
                        # no open axis can bring the sum down, so the cell is judged by direct runs
                        stopping = self.stands(found, span, propagation)
                        if stopping is None:
                            continue
                        miss, note = stopping
                        raise GridError(f"the {' and '.join(self.capped)} axis stops at {MAX_POINTS} points, the "
                                        f"misses of a cell add up to {sum(misses.values()):.2f} times the bound, "
                                        f"and its edges, centre and faces do not stand; worst there: {note}, "
                                        f"{miss:.2f} times the bound")
                    wanted = [max(open_axes, key=open_axes.get)]
                for name in wanted:
                    worst = max(open_axes[name], centre)
                    splits.setdefault(name, {})[span[name]] = max(worst, splits.get(name, {}).get(span[name], 0.0))
            if propagation and not splits:
                top = self.top()
                if top > self.heights[-1] + HEIGHT_TOLERANCE:
                    # a full axis moves its last point up to the new top rather than passing MAX_POINTS
                    if len(self.heights) >= MAX_POINTS:
                        self.heights.pop()
                    self.heights.append(top)
                    continue
            if not splits:
                for name in self.capped:
                    if name in self.axes(propagation):
                        miss, note = max((found[name] for _, found, _ in self.judged_cells(propagation)),
                                         key=lambda item: item[0])
                        self.capped[name] = f"{note or 'no midpoint judged'}, {miss:.2f} times the bound"
                return
            stopped = len(self.capped)
            added = [self.split(name, list(splits[name].items()), propagation) for name in ("height", "width", "load")
                     if name in splits]
            if not any(added) and len(self.capped) == stopped:
                raise GridError(f"no axis can take a point; {self.worst(propagation)}")

    def top(self):
        """Greatest immunity of the table that lies within the rail."""
        inside = [self.immunity(w, load) for w in self.widths for load in self.loads]
        inside = [value for value in inside if value <= self.vdd]
        if not inside or max(inside) <= self.sweep[0]:
            raise SearchFailed("no immunity of the table lies between the lowest height and the rail")
        return max(inside)

    def refine_immunity(self):
        self.refine(False)

    def refine_propagation(self):
        """Heights from 10% of the supply and a ladder from the top down to a little under the least
        immunity of the plane, each rung LADDER times the one above; refinement adds the rest.

        A point's cliff then lies in an interval whose midpoint falls in the safe-side band, because
        the rung below the cliff is at least LADDER of the point's own immunity; without the ladder the
        interval below each cliff spans it with its midpoint in the accuracy band."""
        top = self.top()
        least = min(self.immunity(w, load) for w in self.widths for load in self.loads)
        rungs = [top]
        while rungs[-1] >= least and rungs[-1] * LADDER > self.sweep[0]:
            rungs.append(rungs[-1] * LADDER)
        self.heights = sorted([self.sweep[0], *rungs])
        self.refine(True)

    def immunity_table(self):
        values = [[self.immunity(w, load) for load in self.loads] for w in self.widths]
        if any(math.isinf(value) for row in values for value in row):
            raise SearchFailed(f"a grid point of the table has no failure up to {LIMIT:g} times the supply")
        return {"index_1": list(self.widths), "index_2": list(self.loads), "values": values}

    def propagation_tables(self):
        propagation = {"index_1": list(self.widths), "index_2": list(self.heights), "index_3": list(self.loads)}
        for figure, key in (("height", "height"), ("width", "width"), ("ratio", "peak_time_ratio")):
            propagation[key] = [[[getattr(self.glitch.run(w, h, load), figure) for load in self.loads]
                                 for h in self.heights] for w in self.widths]
        return propagation


def domain(glitch, kit_loads):
    """Rejection widths at every kit load, then the width and load axes of the tables."""
    rejection = {"loads": [], "widths": []}
    notes = []
    glitch.account.phase = "rejection widths"
    for load in kit_loads:
        width = glitch.narrowest(glitch.vdd, load)
        if width is None:
            notes.append(f"no full-supply glitch fails at {load:.4g} F within {WIDTH_REACH} delays")
            continue
        rejection["loads"].append(load)
        rejection["widths"].append(width)

    largest = kit_loads[-1]
    glitch.account.phase = "domain"
    start = glitch.narrowest(LIMIT * glitch.vdd, largest)
    if start is not None:
        return start, WIDTH_SPAN * glitch.timing.delay(largest), list(kit_loads), rejection, notes

    # keep the load cut where the largest kit load cannot be upset
    if not rejection["loads"] or rejection["loads"][0] != kit_loads[0]:
        raise SearchFailed(f"no full-supply glitch fails at the smallest load {kit_loads[0]:.4g} F")
    start = rejection["widths"][0]
    cut = []
    for load in kit_loads:
        if glitch.margin(start, LIMIT * glitch.vdd, load) < 0:
            break
        cut.append(load)
    if len(cut) < 2:
        raise SearchFailed(f"a glitch of {start:.4g} s fails below the limit at fewer than two kit loads")
    notes.append(f"no glitch up to {LIMIT:g} times the supply fails at {largest:.4g} F within {WIDTH_REACH} "
                 f"delays, so the load axis ends at {cut[-1]:.4g} F")
    return start, WIDTH_SPAN * glitch.timing.delay(cut[-1]), cut, rejection, notes


def flat_width(glitch, width, load, heights):
    """Doubles a width until the immunity at the load moves by less than FLAT between doublings; returns
    that width and its immunity.

    Near its trip point a cell's output conductance is small, so the immunity of a wide glitch reaches
    the DC level only after many delays (sky130 inv_1: 0.831 V at 2.4 ns, 0.805 V at 10 ns, 0.795 V at
    40 ns against 0.7915 V at DC)."""
    previous = glitch.immunity(width, load, heights)
    for _ in range(DOUBLINGS):
        # a wider glitch fails at no greater height, so the last immunity is the estimate
        value = glitch.immunity_near(2 * width, load, previous)
        if value is None:
            raise SearchFailed(f"no {glitch.pin} glitch up to {LIMIT:g} times the supply fails at {2 * width:.4g} s, "
                               f"{load:.4g} F, though one of {width:.4g} s does")
        width *= 2
        move = abs(value - previous)
        if move <= FLAT:
            return width, value
        previous = value
    raise SearchFailed(f"{glitch.pin} immunity at {load:.4g} F still moves by {move * 1e3:.1f} mV "
                       f"between {width / 2:.4g} s and {width:.4g} s")


def pin_glitch(bench, cell, pin, output, side, input_high, threshold, timing=None, entries=None, swing=0.6,
               account=None, state=None):
    output_high = Expression(cell.outputs[output])({**side, pin: input_high})
    if timing is None:
        timing = ArcTiming(entries, pin, output, not output_high, bench.vdd, swing, when(side) if state else None)
    return Glitch(bench, pin, output, side, input_high, output_high, threshold, timing, account), output_high


def characterise_pin(bench, cell, pin, output, side, input_high, timing_entries, kit_loads, thresholds, failed,
                     account=None, state=None):
    glitch, output_high = pin_glitch(bench, cell, pin, output, side, input_high, thresholds.delay_out,
                                     entries=timing_entries, state=state, swing=thresholds.slew_high - thresholds.slew_low,
                                     account=account)
    start, stop, loads, rejection, notes = domain(glitch, kit_loads)
    if not start < stop:
        raise SearchFailed(f"width axis would start at {start:.4g} s, past its end at {stop:.4g} s")
    glitch.account.phase = "width extension"
    stop, flat = flat_width(glitch, stop, loads[0], [k * glitch.vdd for k in SWEEP])
    count = max(WIDTH_POINTS, math.ceil(math.log(stop / start) / math.log(WIDTH_RATIO)) + 1)
    table = Table(glitch, geometric(start, stop, count), loads)
    table.immunities[(stop, loads[0])] = flat
    glitch.account.phase = "immunity plane"
    table.refine_immunity()
    entry = {"pin": output, "related_pin": pin, "input_rest": "high" if input_high else "low",
             "output_rest": "high" if output_high else "low", "when": when(side) if side else None,
             "immunity": table.immunity_table(), "rejection": rejection, **({"state": state} if state else {})}
    # the propagation plane refines on its own from here, so the immunity table keeps its grid
    try:
        table.refine_propagation()
        glitch.account.phase = "table fill"
        entry["propagation"] = table.propagation_tables()
    except (SearchFailed, GridError, SimulationFailed) as error:
        failed.append({"what": f"{arc_label(pin, output, state)}/propagated_noise_{entry['output_rest']}",
                       "reason": str(error)})
    if "propagation" in entry:
        held = (f"in every cell the axis misses add up to at most the bound, or no edge misses by more than the "
                f"bound and the centre and face centres, run, by at most {FACE:g} of it")
    else:
        held = "the propagation tables were left out, with the miss that stopped them in the left-out list"
    notes += [f"the {name} axis stopped at {MAX_POINTS} points, and {held}; the worst miss left along it: {worst}"
              for name, worst in table.capped.items()]
    if notes:
        entry["notes"] = notes
    return entry


def arc_loads(kit_loads, pin, output):
    loads = kit_loads.get((pin, output)) if isinstance(kit_loads, dict) else kit_loads
    if loads is None:
        raise NoiseError(f"no kit load index for {pin} to {output}")
    loads = [float(x) for x in loads]
    if len(loads) < 2 or loads[0] <= 0 or any(b <= a for a, b in zip(loads[:-1], loads[1:])):
        raise NoiseError(f"kit loads {loads} of {pin} to {output} are not a rising index of two or more values")
    return loads


def rests(cell):
    """Every (input, output, input at rest high, side state) that gets noise tables, in the order of the shard.

    The side state is None for an input that the output follows in one state only, and otherwise the
    label of one state (A1=0,S=0): such an input gets its tables in each state."""
    return [(pin, output, input_high, label(side) if len(sides) > 1 else None)
            for output in cell.outputs for pin, _, sides in cell.arcs(output)
            for side in sides for input_high in (False, True)]


def side_of(cell, pin, output, state=None):
    """The side state of an input by its label, or its only one; a label that the arc lacks fails."""
    sides = next((sides for name, _, sides in cell.arcs(output) if name == pin), None)
    if sides is None:
        raise NoiseError(f"{cell.name} has no arc from {pin} to {output}")
    if state is None:
        if len(sides) > 1:
            raise NoiseError(f"{cell.name} {pin} to {output} follows in {len(sides)} side states; name one")
        return sides[0]
    found = [side for side in sides if label(side) == state]
    if not found:
        raise NoiseError(f"{cell.name} {pin} to {output} has no side state {state}; it has "
                         f"{', '.join(label(side) for side in sides)}")
    return found[0]


def arc_label(pin, output, state=None):
    return f"{pin}-{output}" + (f"@{state}" if state else "")


def table_names(cell, pin, output, input_high, state=None):
    """Names of every table that one input at one rest level can give, as its arc and group name, the
    way left-out tables are listed."""
    side = side_of(cell, pin, output, state)
    output_high = Expression(cell.outputs[output])({**side, pin: input_high})
    arc, into, out = arc_label(pin, output, state), "high" if input_high else "low", "high" if output_high else "low"
    return [f"{arc}/noise_immunity_{into}", f"{arc}/propagated_noise_{out}",
            *(f"{arc}/propagated_noise_{figure}_{out}" for figure in ("height", "width", "peak_time_ratio"))]


def characterise_rest(bench, cell, pin, output, input_high, timing_entries, kit_loads, thresholds, account=None,
                      state=None):
    """Noise tables of one input at one rest level in one side state; returns the entry, or None, and what
    was left out.

    account, when given, is charged with every transient of the table by phase and run length."""
    rest = "high" if input_high else "low"
    side = side_of(cell, pin, output, state)
    arc = arc_label(pin, output, state)
    failed = []
    before = bench.session.runs
    try:
        loads = arc_loads(kit_loads, pin, output)
        entry = characterise_pin(bench, cell, pin, output, side, input_high, timing_entries, loads, thresholds,
                                 failed, account, state)
    except (SearchFailed, GridError, SimulationFailed, NoiseError) as error:
        entry = None
        failed.append({"what": f"{arc}/noise_immunity_{rest}", "reason": str(error)})
    print(f"{arc} at rest {rest}: {bench.session.runs - before} noise runs", flush=True)
    return entry, failed


def characterise(bench, cell, timing_entries, kit_loads, thresholds):
    """Noise tables of every input of a combinational cell at both rest levels.

    kit_loads is the kit's load index, one list for the cell or a dict keyed by (input, output)."""
    noise, failed = [], []
    first = bench.session.runs
    for pin, output, input_high, state in rests(cell):
        entry, missed = characterise_rest(bench, cell, pin, output, input_high, timing_entries, kit_loads, thresholds,
                                          state=state)
        noise += [entry] if entry else []
        failed += missed
    return noise, bench.session.runs - first, failed
