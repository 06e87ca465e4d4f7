import hashlib
import json
import math
import zlib
from pathlib import Path

import numpy as np

from ..cells import Expression, when
from ..engine import SimulationFailed
from ..grid import GridError, bilinear, trilinear
from ..measure import MeasureError, crossing
from ..noise import (ACCURATE, DIRECT_STEP_SHARE, LIMIT, ArcTiming, Glitch, NoiseError, RejectionTiming, SearchFailed,
                     side_of)
from .rows import Row, RowError, read_rows, write_rows

PERCENT = 5.0
FLOOR = 15e-3
DC_BOUND = 15e-3
DC_STEP = 1e-3
IMMUNITY_POINTS = 6
PROPAGATION_POINTS = 12
SAFE_PLANE_POINTS = 6
NARROW_POINTS = 2
NARROW_SPAN = (0.5, 0.95)
SAFE_TRIES = 200
INSIDE = (0.1, 0.9)
CLEARANCE = 0.05

PROPAGATED = (("height", "V"), ("width", "s"), ("peak_time_ratio", ""))


class NoiseCheckError(ValueError):
    pass


def _axis(values, what, where):
    try:
        array = np.asarray(values, float)
    except (TypeError, ValueError):
        raise NoiseCheckError(f"{where}: {what} is not a list of numbers") from None
    if array.ndim != 1 or array.size < 2:
        raise NoiseCheckError(f"{where}: {what} needs two or more values")
    if not np.all(np.isfinite(array)) or np.any(array <= 0) or np.any(np.diff(array) <= 0):
        raise NoiseCheckError(f"{where}: {what} must be finite, positive and rising")
    return array


def _values(values, shape, what, where):
    try:
        array = np.asarray(values, float)
    except (TypeError, ValueError):
        raise NoiseCheckError(f"{where}: {what} is not a table of numbers") from None
    if array.shape != shape:
        raise NoiseCheckError(f"{where}: {what} has shape {array.shape}, its indices need {shape}")
    if not np.all(np.isfinite(array)):
        raise NoiseCheckError(f"{where}: {what} holds a value that is not finite")
    return array


def check_entry(entry, where):
    """Raises NoiseCheckError naming the key and place of anything missing or garbled in a noise entry."""
    if not isinstance(entry, dict):
        raise NoiseCheckError(f"{where}: noise entry is not a mapping")
    for key in ("pin", "related_pin", "input_rest", "output_rest", "immunity", "rejection"):
        if key not in entry:
            raise NoiseCheckError(f"{where}: noise entry has no {key}")
    for key in ("input_rest", "output_rest"):
        if entry[key] not in ("low", "high"):
            raise NoiseCheckError(f"{where}: {key} is {entry[key]!r}, not low or high")
    immunity = entry["immunity"]
    if not isinstance(immunity, dict) or not {"index_1", "index_2", "values"} <= set(immunity):
        raise NoiseCheckError(f"{where}: immunity needs index_1, index_2 and values")
    widths = _axis(immunity["index_1"], "immunity index_1", where)
    loads = _axis(immunity["index_2"], "immunity index_2", where)
    values = _values(immunity["values"], (widths.size, loads.size), "immunity values", where)
    if np.any(values <= 0):
        raise NoiseCheckError(f"{where}: immunity holds a height that is not positive")
    rejection = entry["rejection"]
    if not isinstance(rejection, dict) or not {"loads", "widths"} <= set(rejection):
        raise NoiseCheckError(f"{where}: rejection needs loads and widths")
    found = _axis(rejection["loads"], "rejection loads", where)
    _values(rejection["widths"], found.shape, "rejection widths", where)
    propagation = entry.get("propagation")
    if propagation is None:
        return
    if not isinstance(propagation, dict):
        raise NoiseCheckError(f"{where}: propagation is not a mapping")
    for key in ("index_1", "index_2", "index_3", "height", "width", "peak_time_ratio"):
        if key not in propagation:
            raise NoiseCheckError(f"{where}: propagation has no {key}")
    shape = tuple(_axis(propagation[f"index_{n}"], f"propagation index_{n}", where).size for n in (1, 2, 3))
    for key in ("height", "width", "peak_time_ratio"):
        _values(propagation[key], shape, f"propagation {key}", where)


# tables and their digests

def tables(entry):
    """Every Liberty noise table of an entry, as {group name: (indices, values)}."""
    found = {}
    immunity = entry.get("immunity")
    if immunity is not None:
        found[f"noise_immunity_{entry['input_rest']}"] = ([immunity["index_1"], immunity["index_2"]],
                                                          immunity["values"])
    propagation = entry.get("propagation")
    if propagation is not None:
        indices = [propagation[f"index_{n}"] for n in (1, 2, 3)]
        for figure, _ in PROPAGATED:
            if figure in propagation:
                found[f"propagated_noise_{figure}_{entry['output_rest']}"] = (indices, propagation[figure])
    return found


def digest(indices, values):
    """Digest of the axes and values of one table, exactly as the shard holds them."""
    text = json.dumps({"indices": indices, "values": values}, sort_keys=True)
    return hashlib.sha256(text.encode()).hexdigest()[:16]


def arc_name(entry):
    return f"{entry['related_pin']}-{entry['pin']}" + (f"@{entry['state']}" if entry.get("state") else "")


def arc_item(entry):
    return f"{arc_name(entry)} rest {entry['input_rest']}"


# unseen points

def inside(rng, index, last=False):
    """A value strictly between two neighbouring grid values, in the last interval when asked."""
    k = len(index) - 2 if last else int(rng.integers(0, len(index) - 1))
    return float(index[k] + rng.uniform(*INSIDE) * (index[k + 1] - index[k]))


def off_grid(value, index, logarithmic):
    """A value moved away from any grid value closer than CLEARANCE of the interval it lies in."""
    scale = np.log if logarithmic else (lambda x: x)
    back = np.exp if logarithmic else (lambda x: x)
    axis, x = scale(np.asarray(index, float)), float(scale(value))
    k = int(np.clip(np.searchsorted(axis, x, side="right") - 1, 0, axis.size - 2))
    low, high = axis[k], axis[k + 1]
    gap = CLEARANCE * (high - low)
    x = min(max(x, low + gap), high - gap)
    return float(back(x))


def at_fraction(fraction, index, logarithmic):
    """A point at a fraction of an axis's domain, off its grid values."""
    low, high = float(index[0]), float(index[-1])
    value = low * (high / low) ** fraction if logarithmic else low + fraction * (high - low)
    return off_grid(value, index, logarithmic)


def draw_plane(rng, widths, loads, count):
    """Unseen (width, load) points: the first in the last interval of both axes, the others at seeded
    fractions of each axis's domain, logarithmic in both, so that they move only when a domain moves."""
    points = [(inside(rng, widths, True), inside(rng, loads, True))]
    for _ in range(count - 1):
        fractions = rng.uniform(0.0, 1.0, 2)
        points.append((at_fraction(fractions[0], widths, True), at_fraction(fractions[1], loads, True)))
    return points


def table_rng(seed, cell, entry, kind):
    """One generator per table, so that a table's points do not depend on any other table."""
    name = f"{cell}/{arc_item(entry)}/{kind}"
    return np.random.default_rng([seed, zlib.crc32(name.encode())])


def immunity_at(table, width, load):
    """Table lookup with the width held at the first index below it, as a reader clamps a narrower glitch."""
    width = max(width, table["index_1"][0])
    return bilinear(table["index_1"], table["index_2"], table["values"], width, load)


def propagation_at(table, figure, width, height, load):
    return trilinear(table["index_1"], table["index_2"], table["index_3"], table[figure], width, height, load)


# rules

def _numbers(table, direct):
    if table is None or direct is None or not (math.isfinite(table) and math.isfinite(direct)):
        raise NoiseCheckError(f"cannot compare table value {table!r} with run {direct!r}")


def judge(table, direct, percent=PERCENT, floor=FLOOR):
    """Accuracy band: the table within percent of the run or the floor, whichever is larger."""
    _numbers(table, direct)
    error = table - direct
    bound = max(abs(direct) * percent / 100, floor)
    return error, bound, abs(error) <= bound


def judge_shape(table, direct, height, percent=PERCENT, floor=FLOOR):
    """Width or peak-time ratio: percent, or the share of the glitch height that the floor represents."""
    _numbers(table, direct)
    if not height > 0:
        raise NoiseCheckError(f"shape of a glitch of height {height!r} cannot be judged")
    error = table - direct
    bound = max(percent / 100, floor / height) * abs(direct)
    return error, bound, abs(error) <= bound


def judge_safe(table, direct, percent=PERCENT, floor=FLOOR):
    """Safe-side band: the table may read above the run, and below it by no more than percent or the floor."""
    _numbers(table, direct)
    error = table - direct
    bound = max(abs(direct) * percent / 100, floor)
    return error, bound, error >= -bound


def judge_narrow(table, direct):
    """Safe side for immunity: the table must not read higher than the run; no failure reads as infinite."""
    if table is None or direct is None or math.isnan(table) or math.isnan(direct) or not math.isfinite(table):
        raise NoiseCheckError(f"cannot compare table value {table!r} with run {direct!r}")
    error = table - direct
    return error, 0.0, error <= 0


def dc_trip(levels, output, threshold, output_falls):
    """Input level at which a DC sweep of the output first crosses the threshold."""
    levels, output = np.asarray(levels, float), np.asarray(output, float)
    if levels.size < 2 or levels.shape != output.shape:
        raise NoiseCheckError("DC sweep needs two equal vectors of two points or more")
    order = np.argsort(levels)
    try:
        return crossing(levels[order], output[order], threshold, not output_falls)
    except MeasureError as error:
        raise NoiseCheckError(f"DC sweep: {error}") from None


# verdicts

def score(row):
    """How far a row lies toward or past its bound; a row that could not be judged scores highest."""
    if row.error is None:
        return math.inf
    if row.band == "narrow":
        return row.error
    if row.band == "safe":
        return -row.error / row.bound if row.bound else -row.error
    return abs(row.error) / row.bound if row.bound else abs(row.error)


def worst(rows):
    """The row furthest past or closest to its bound: the largest error over bound in the accuracy band,
    the lowest error over bound in the safe-side band."""
    if not rows:
        raise NoiseCheckError("no rows to pick a worst from")
    return max(rows, key=score)


def summary(rows):
    """Worst row, row count and signed mean error of every (kit, table kind, band)."""
    groups = {}
    for row in rows:
        kind = "immunity" if row.table.startswith("noise_immunity") else row.table.rsplit("_", 1)[0]
        groups.setdefault((row.kit, kind, row.band), []).append(row)
    found = {}
    for key, group in sorted(groups.items()):
        errors = [row.error for row in group if row.error is not None and math.isfinite(row.error)]
        found[key] = (worst(group), len(group), sum(errors) / len(errors) if errors else None)
    return found


def verdicts(rows):
    """Pass or miss of every judged table, as {(cell, item, table): (passed, digest, worst row)}."""
    groups = {}
    for row in rows:
        groups.setdefault((row.cell, row.item, row.table), []).append(row)
    found = {}
    for key, group in groups.items():
        digests = {row.digest for row in group}
        if len(digests) != 1 or "" in digests:
            raise NoiseCheckError(f"{'/'.join(key)}: rows carry {len(digests)} digests, one expected")
        found[key] = (all(row.passed for row in group), digests.pop(), worst(group))
    return found


def describe(row):
    """A row's miss in words, for the list of left-out tables."""
    if row.error is None:
        return f"no verdict at {row.point}: {row.note}"
    scale, unit = (1e3, "mV") if row.unit == "V" else (1e12, "ps") if row.unit == "s" else (1.0, "")
    return (f"{row.band} band at {row.point}: table {row.model * scale:.4g}{unit}, run {row.direct * scale:.4g}{unit}, "
            f"error {row.error * scale:+.4g}{unit} against {row.bound * scale:.4g}{unit}")


def _point(width=None, height=None, load=None):
    parts = []
    if width is not None:
        parts.append(f"width {width:.5g} s")
    if height is not None:
        parts.append(f"height {height:.5g} V")
    if load is not None:
        parts.append(f"load {load:.5g} F")
    return ", ".join(parts)


class Checker:
    def __init__(self, bench, cell, entry, timing_entries, threshold, seed):
        self.bench, self.cell, self.entry, self.seed = bench, cell, entry, seed
        self.pin, self.output = entry["related_pin"], entry["pin"]
        self.rest = entry["input_rest"]
        self.item = arc_item(entry)
        self.where = f"{cell.name} {self.item}"
        if self.output not in cell.outputs:
            raise NoiseCheckError(f"{self.where}: the cell has no arc from {self.pin} to {self.output}")
        try:
            self.side = side_of(cell, self.pin, self.output, entry.get("state"))
        except NoiseError as error:
            raise NoiseCheckError(f"{self.where}: {error}") from None
        if entry.get("when") != (when(self.side) if self.side else None):
            raise NoiseCheckError(f"{self.where}: when is {entry.get('when')!r}, the arc holds {when(self.side)!r}")
        condition = self.entry["when"] if entry.get("state") else None
        input_high = self.rest == "high"
        output_high = Expression(cell.outputs[self.output])({**self.side, self.pin: input_high})
        if entry["output_rest"] != ("high" if output_high else "low"):
            raise NoiseCheckError(f"{self.where}: output_rest {entry['output_rest']} does not follow the function")
        timing = (ArcTiming(timing_entries, self.pin, self.output, not output_high, bench.vdd, 0.6, condition)
                  if timing_entries is not None else RejectionTiming(entry["rejection"]))
        self.glitch = Glitch(bench, self.pin, self.output, self.side, input_high, output_high, threshold, timing,
                             step_share=DIRECT_STEP_SHARE)
        self.digests = {name: digest(*table) for name, table in tables(entry).items()}
        self.rows = []

    def row(self, table, band, point, model, direct, judged=None, note="", unit="V"):
        error, bound, passed = judged if judged else (None, None, False)
        self.rows.append(Row(self.bench.corner.kit.name, self.bench.corner.name, self.cell.name, "noise", table,
                             self.item, point, model, direct, error, bound, unit, band, bool(passed), note,
                             self.digests[table]))

    def direct_immunity(self, width, load, estimate):
        try:
            return self.glitch.immunity_near(width, load, estimate), ""
        except (SearchFailed, SimulationFailed, NoiseError) as error:
            return None, str(error)

    def immunity(self):
        table = self.entry["immunity"]
        name = f"noise_immunity_{self.rest}"
        rng = table_rng(self.seed, self.cell.name, self.entry, "immunity")
        for width, load in draw_plane(rng, table["index_1"], table["index_2"], IMMUNITY_POINTS):
            value = immunity_at(table, width, load)
            direct, note = self.direct_immunity(width, load, value)
            if direct is None:
                self.row(name, "accuracy", _point(width, None, load), value, None,
                         note=note or "no failure up to the limit")
                continue
            self.row(name, "accuracy", _point(width, None, load), value, direct, judge(value, direct))
        for _ in range(NARROW_POINTS):
            width = table["index_1"][0] * rng.uniform(*NARROW_SPAN)
            load = at_fraction(rng.uniform(0.0, 1.0), table["index_2"], True)
            value = immunity_at(table, width, load)
            direct, note = self.direct_immunity(width, load, value)
            if direct is None and note:
                self.row(name, "narrow", _point(width, None, load), value, None, note=note)
                continue
            direct = math.inf if direct is None else direct
            self.row(name, "narrow", _point(width, None, load), value, direct, judge_narrow(value, direct),
                     "" if math.isfinite(direct) else f"no failure up to {LIMIT:g} times the supply")

    def propagation(self):
        table = self.entry.get("propagation")
        if table is None:
            return
        immunity = self.entry["immunity"]
        heights = table["index_2"]
        suffix = self.entry["output_rest"]
        rng = table_rng(self.seed, self.cell.name, self.entry, "propagation")
        for width, load in draw_plane(rng, table["index_1"], table["index_3"], PROPAGATION_POINTS):
            top = min(ACCURATE * immunity_at(immunity, width, load), heights[-1])
            fraction = float(rng.uniform(0.0, 1.0))
            height = heights[0] + fraction * (top - heights[0]) if top > heights[0] else float(heights[0])
            height = off_grid(height, heights, False)
            point = _point(width, height, load)
            try:
                pulse = self.glitch.run(width, height, load)
            except (SearchFailed, SimulationFailed, NoiseError) as error:
                for figure, unit in PROPAGATED:
                    self.row(f"propagated_noise_{figure}_{suffix}", "accuracy", point, None, None,
                             note=str(error), unit=unit)
                continue
            value = propagation_at(table, "height", width, height, load)
            self.row(f"propagated_noise_height_{suffix}", "accuracy", point, value, pulse.height,
                     judge(value, pulse.height))
            for figure, measured, unit in (("width", pulse.width, "s"), ("peak_time_ratio", pulse.ratio, "")):
                value = propagation_at(table, figure, width, height, load)
                if pulse.height <= 0:
                    self.row(f"propagated_noise_{figure}_{suffix}", "accuracy", point, value, measured,
                             (value - measured, math.inf, True), "no output glitch, so no shape", unit)
                    continue
                self.row(f"propagated_noise_{figure}_{suffix}", "accuracy", point, value, measured,
                         judge_shape(value, measured, pulse.height), unit=unit)
        self.safe_side(table, immunity, suffix, rng)

    def safe_side(self, table, immunity, suffix, rng):
        """Heights between 80% and 100% of the point's own immunity, from a direct search, inside the table."""
        heights = table["index_2"]
        name = f"propagated_noise_height_{suffix}"
        found = 0
        for _ in range(SAFE_TRIES):
            if found >= SAFE_PLANE_POINTS:
                break
            fractions = rng.uniform(0.0, 1.0, 2)
            width = at_fraction(fractions[0], table["index_1"], True)
            load = at_fraction(fractions[1], table["index_3"], True)
            estimate = immunity_at(immunity, width, load)
            if ACCURATE * estimate >= heights[-1]:
                continue
            direct, note = self.direct_immunity(width, load, estimate)
            if direct is None:
                found += 1
                self.row(name, "safe", _point(width, None, load), None, None, note=note or "no failure up to the limit")
                continue
            if ACCURATE * direct >= heights[-1]:
                continue
            found += 1
            for low, high in ((ACCURATE, 0.9), (0.9, 1.0)):
                height = direct * float(rng.uniform(low, high))
                if height >= heights[-1]:
                    height = float(rng.uniform(ACCURATE * direct, heights[-1]))
                point = _point(width, height, load)
                try:
                    pulse = self.glitch.run(width, height, load)
                except (SearchFailed, SimulationFailed, NoiseError) as error:
                    self.row(name, "safe", point, None, None, note=str(error))
                    continue
                value = propagation_at(table, "height", width, height, load)
                self.row(name, "safe", point, value, pulse.height, judge_safe(value, pulse.height))
        if found < SAFE_PLANE_POINTS:
            self.row(name, "safe", "", None, None, note=f"only {found} of {SAFE_PLANE_POINTS} points have a band "
                                                       f"inside the table's heights")

    def dc(self):
        table = self.entry["immunity"]
        name = f"noise_immunity_{self.rest}"
        value = float(table["values"][-1][0])
        point = _point(table["index_1"][-1], None, table["index_2"][0])
        self.bench.state({**self.side, self.pin: self.rest == "high"})
        vdd = self.bench.vdd
        try:
            sweep = self.bench.session.dc(f"v{self.pin.lower()}", 0.0, vdd, DC_STEP,
                                          [f"v({self.pin.lower()})", f"v({self.output.lower()})"])
        except SimulationFailed as error:
            self.row(name, "dc", point, value, None, note=str(error))
            return
        inverting = (self.entry["output_rest"] == "high") == (self.rest == "low")
        level = dc_trip(sweep[f"v({self.pin.lower()})"], sweep[f"v({self.output.lower()})"],
                        self.glitch.threshold, inverting)
        direct = vdd - level if self.rest == "high" else level
        self.row(name, "dc", point, value, direct, judge(value, direct, 0.0, DC_BOUND))


def verify(bench, cell, noise_list, seed=1, timing_entries=None, threshold=0.5):
    """Every noise table of a cell against direct runs at unseen points, and immunity against the DC curve.

    Without timing_entries the step and window of a direct run follow the entry's rejection widths."""
    if not isinstance(noise_list, list) or not noise_list:
        raise NoiseCheckError(f"{cell.name}: no noise entries to check")
    rows = []
    for number, entry in enumerate(noise_list):
        check_entry(entry, f"{cell.name} noise entry {number}")
        checker = Checker(bench, cell, entry, timing_entries, threshold, seed)
        try:
            checker.immunity()
            checker.propagation()
            checker.dc()
        except GridError as error:
            raise NoiseCheckError(f"{checker.where}: {error}") from None
        rows.extend(checker.rows)
    return rows


def task(job, folder):
    """One (kit, corner, cell) in a fresh session: its shard's noise entries against direct runs."""
    from .. import cells, corners, netlists
    from ..characterise import shard_path
    from ..engine import Session
    from ..header import read_header
    from ..testbench import Bench
    from ..timing import Thresholds

    root, kit_name, corner_name, cell_name, target = job
    shard = json.loads(shard_path(root, kit_name, corner_name, cell_name).read_text())
    corner = corners.resolve(kit_name, corner_name, root)
    thresholds = Thresholds.from_header(read_header(corner.kit.shipped_liberty(corner)))
    netlist = netlists.path(corner.kit, corner_name, cell_name, root)
    cell = cells.describe(corner.kit, cell_name, netlist)
    bench = Bench(Session(corner, folder), corner, cell, netlist)
    rows = verify(bench, cell, shard.get("noise"), seed=1, timing_entries=shard.get("timing"),
                  threshold=thresholds.delay_out)
    write_rows(target, rows)


def result_path(root, kit_name, corner_name):
    return Path(root, "build", "verify", f"noise_{kit_name}_{corner_name}.csv")


def verify_all(root, chosen, corner_names, jobs=1, supervisor=None):
    """Runs every chosen cell ({kit: cells}) in its own worker, writes build/verify/noise_<kit>_<corner>.csv
    and returns one line for every cell that could not be checked."""
    from ..engine import Supervisor

    staging = Path(root, "build", "verify", "noise")
    staging.mkdir(parents=True, exist_ok=True)
    tasks, unbuilt = [], set()
    for kit_name, cell_names in chosen.items():
        for corner_name in corner_names:
            for cell_name in cell_names:
                target = staging / f"{kit_name}_{corner_name}_{cell_name}.csv"
                target.unlink(missing_ok=True)
                if not noise_built(root, kit_name, corner_name, cell_name):
                    unbuilt.add(f"{kit_name}/{corner_name}/{cell_name}")
                    continue
                tasks.append((f"{kit_name}/{corner_name}/{cell_name}",
                              (str(Path(root).resolve()), kit_name, corner_name, cell_name, str(target))))
    for kit_name in chosen:
        count = sum(1 for name in unbuilt if name.startswith(f"{kit_name}/"))
        if count:
            print(f"noise: {kit_name}: {count} cell and corner pairs have no noise tables, because the run built "
                  f"none for them")
    supervisor = supervisor or Supervisor(jobs, Path(root, "build", "run", "verify-noise"))
    outcome = supervisor.run(task, tasks)
    failures = []
    for kit_name, cell_names in chosen.items():
        for corner_name in corner_names:
            rows = []
            for cell_name in cell_names:
                target = staging / f"{kit_name}_{corner_name}_{cell_name}.csv"
                name = f"{kit_name}/{corner_name}/{cell_name}"
                if name in unbuilt:
                    continue
                status = outcome[name][0]
                if status != "done" or not target.is_file():
                    failures.append(f"noise {name}: {status if status != 'done' else 'no rows'}, "
                                    f"see the worker log under {supervisor.run_folder}")
                    continue
                try:
                    rows += read_rows(target)
                except RowError as error:
                    failures.append(f"noise {name}: {error}")
            write_rows(result_path(root, kit_name, corner_name), rows)
            for (kit, kind, band), (row, count, mean) in summary(rows).items():
                signed = "no judged rows" if mean is None else f"signed mean {mean * (1e3 if row.unit == 'V' else 1):+.4g}" \
                                                                 f"{'mV' if row.unit == 'V' else ''}"
                print(f"noise: {kit}/{corner_name} {kind} {band}: {count} rows, {signed}, worst {row.cell} {row.item}: "
                      f"{describe(row)}")
    return failures


def noise_built(root, kit_name, corner_name, cell_name):
    """False only for a cell whose shard says that its run built no noise tables by choice; a missing or
    unreadable shard counts as built, so that its check fails rather than being skipped."""
    from ..characterise import shard_path

    try:
        shard = json.loads(shard_path(root, kit_name, corner_name, cell_name).read_text())
    except (OSError, ValueError):
        return True
    return shard.get("noise_built", True) is not False or bool(shard.get("noise"))


def left_out(root, kit_name, corner_name, shards):
    """Tables of the shards whose verdict is a miss, as {pending key: worst measured error}.

    A table with no verdict, or with a verdict on other values than the shard holds, stops the stage."""
    path = result_path(root, kit_name, corner_name)
    try:
        found = verdicts(read_rows(path))
    except RowError as error:
        raise NoiseCheckError(f"no noise verdict for {kit_name}/{corner_name}: {error}") from None
    missed = {}
    for shard in shards:
        for entry in shard.get("noise", []):
            for name, table in tables(entry).items():
                key = (shard["cell"], arc_item(entry), name)
                if key not in found:
                    raise NoiseCheckError(f"{path}: no verdict for {'/'.join(key)}")
                passed, judged, row = found[key]
                if judged != digest(*table):
                    raise NoiseCheckError(f"{path}: the verdict on {'/'.join(key)} judged other values than the "
                                          f"shard holds, so it is stale")
                if not passed:
                    arc = arc_name(entry)
                    missed[f"clinc:omitted:{kit_name}/{corner_name}/{shard['cell']}/{arc}/{name}"] = describe(row)
    return missed


def strip(shard, missed):
    """The shard without the tables that missed, each listed under failed with its worst error."""
    kept = json.loads(json.dumps(shard))
    for entry in kept.get("noise", []):
        arc = arc_name(entry)
        prefix = f"clinc:omitted:{shard['kit']}/{shard['corner']}/{shard['cell']}/{arc}/"
        for name in list(tables(entry)):
            if prefix + name not in missed:
                continue
            if name.startswith("noise_immunity"):
                entry.pop("immunity")
            else:
                entry["propagation"].pop(name.removeprefix("propagated_noise_").rsplit("_", 1)[0])
            kept["failed"].append({"what": f"{arc}/{name}", "reason": missed[prefix + name]})
        propagation = entry.get("propagation")
        if propagation is not None and not any(figure in propagation for figure, _ in PROPAGATED):
            entry.pop("propagation")
    return kept
