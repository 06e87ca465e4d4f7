import json
import math
import os
import resource
import shlex
import subprocess
import sys
import time
from pathlib import Path

from . import cells, corners, netlists
from .characterise import shard_path
from .engine import Session, batch as batch_run
from .measure import crossing, ramp
from .noise import PHASES
from .report import KINDS, ReportError, read_tasks
from .testbench import Bench
from .testbench import deck as cell_deck
from .verify.rows import RowError, read_rows

POINTS = [(slew, load) for slew in (20e-12, 50e-12, 100e-12, 200e-12) for load in (1e-15, 5e-15, 20e-15, 50e-15, 100e-15)]


def _memory_mb():
    return resource.getrusage(resource.RUSAGE_SELF).ru_maxrss / 1024


def _point(bench, cell, pin, output, slew, load):
    bench.drive(pin, ramp(0.0, bench.vdd, slew, 10e-12, segments=20))
    bench.set_load(output, load)
    stop = 10e-12 + slew / 0.6 + 20e-12 + 30e3 * load
    wave = bench.transient(stop, max(min(slew / 0.6, 20e-12 + 5e3 * load) / 20, 0.1e-12))
    return crossing(wave["time"], wave[output.lower()], bench.vdd / 2, False, 10e-12)


def shared(corner, cell, netlist, folder, runs):
    """Points per second of one session, and its peak memory after 100 runs and after all of them."""
    session = Session(corner, folder)
    start = time.perf_counter()
    bench = Bench(session, corner, cell, netlist)
    loaded = time.perf_counter() - start
    pin, output = cell.inputs[0], next(iter(cell.outputs))
    bench.state({name: 1 for name in cell.inputs})
    early = None
    start = time.perf_counter()
    for number in range(runs):
        _point(bench, cell, pin, output, *POINTS[number % len(POINTS)])
        if number == 99:
            early = _memory_mb()
    seconds = time.perf_counter() - start
    return {"load_s": loaded, "points_per_s": runs / seconds, "memory_100_mb": early, "memory_end_mb": _memory_mb()}


def batch(corner, cell, netlist, folder, count):
    """Points per second of ngspice -b, one process and one model load per point, on the same deck."""
    body = cell_deck(corner, cell, netlist).replace(".end\n", "")
    pin, output = cell.inputs[0], next(iter(cell.outputs))
    start = time.perf_counter()
    for number in range(count):
        slew, load = POINTS[number % len(POINTS)]
        points = " ".join(f"{v:.7g}" for v in ramp(0.0, corner.vdd, slew, 10e-12, segments=20))
        stop = 10e-12 + slew / 0.6 + 20e-12 + 30e3 * load
        step = max(min(slew / 0.6, 20e-12 + 5e3 * load) / 20, 0.1e-12)
        others = "\n".join(f"alter v{name.lower()} dc = {corner.vdd}" for name in cell.inputs[1:])
        deck = (f"{body}\n.control\n{others}\nalter @v{pin.lower()}[pwl] = [ {points} ]\n"
                f"alter cload_{output.lower()} = {load:g}\ntran {step:.4g} {stop:.4g} 0 {step:.4g}\n"
                f"meas tran tout when v({output.lower()})={corner.vdd / 2} fall=1\nquit\n.endc\n.end\n")
        if "tout" not in batch_run(corner, folder, f"point{number}", deck):
            raise RuntimeError(f"ngspice -b printed no delay for {folder / f'point{number}.sp'}")
    return {"points_per_s": count / (time.perf_counter() - start)}


class BenchmarkError(RuntimeError):
    pass


def output_paths(root, kit_name):
    """Run folder and report file, both absolute, because a session changes the working folder."""
    root = Path(root).resolve()
    return root / "build" / "run" / f"benchmark_{kit_name}", root / "build" / "report" / f"benchmark_{kit_name}.txt"


def measure(root, kit_name, cell_name, folder, runs, batch_points, corner_name="tt"):
    corner = corners.resolve(kit_name, corner_name, root)
    netlist = netlists.path(corner.kit, corner_name, cell_name, root)
    if not netlist.is_file():
        raise BenchmarkError(f"no netlist {netlist}; python -m clinc run --kit {kit_name} --cell {cell_name} "
                             f"--corner {corner_name} writes it")
    try:
        cell = cells.describe(corner.kit, cell_name, netlist)
    except cells.CellError as error:
        raise BenchmarkError(str(error)) from None
    (folder / "batch").mkdir(parents=True, exist_ok=True)
    found = {"kit": kit_name, "corner": corner_name, "cell": cell_name, "runs": runs, "batch_points": batch_points}
    found.update({f"shared_{key}": value for key, value in shared(corner, cell, netlist, folder / "shared", runs).items()})
    found.update({f"batch_{key}": value for key, value in batch(corner, cell, netlist, folder / "batch", batch_points).items()})
    return found


def run(root, kit_name, cell_name, runs=2000, batch_points=20, corner_name="tt"):
    root = Path(root).resolve()
    folder, report = output_paths(root, kit_name)
    found = measure(root, kit_name, cell_name, folder, runs, batch_points, corner_name)
    text = "".join(f"{key} {value:.4g}\n" if isinstance(value, float) else f"{key} {value}\n"
                   for key, value in found.items())
    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text(text)
    return report, text


# before and after

GROUPS = ("phases", "lengths")
FIGURES = ("runs", "seconds", "points")
TIMES = ("seconds", "run_seconds", "load_seconds")
CHARACTERISE = ("timing and power", "noise")
PROBE = ("import clinc, multiprocessing\n"
         "print(clinc.__file__)\n"
         "with multiprocessing.get_context('spawn').Pool(1) as pool:\n"
         "    print(pool.apply(eval, (\"__import__('clinc').__file__\",)))\n")


def median(values):
    ordered = sorted(values)
    if not ordered:
        raise BenchmarkError("no values to take the median of")
    middle = len(ordered) // 2
    return ordered[middle] if len(ordered) % 2 else (ordered[middle - 1] + ordered[middle]) / 2


def largest(values):
    values = list(values)
    if not values:
        raise BenchmarkError("no values to take the largest of")
    return max(values)


def ratio(after, before):
    if not before > 0:
        raise BenchmarkError(f"no ratio to a figure of {before} before")
    return after / before


def within_goal(after, before):
    # compared without a division, so that exactly a third meets the goal
    return 3 * after <= before


# inputs

def _count(value, where):
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise BenchmarkError(f"{where} is {value!r}, not a count")
    return value


def _seconds(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
        raise BenchmarkError(f"{where} is {value!r}, not a number of seconds")
    return float(value)


def _breakdown(data, where):
    if not isinstance(data, dict):
        raise BenchmarkError(f"{where} is {data!r}, not a table of figures")
    found = {}
    for name, entry in data.items():
        if not isinstance(entry, dict) or not set(FIGURES) <= set(entry):
            raise BenchmarkError(f"{where} {name!r} is {entry!r}, not runs, seconds and points")
        found[name] = {"runs": _count(entry["runs"], f"{where} {name} runs"),
                       "seconds": _seconds(entry["seconds"], f"{where} {name} seconds"),
                       "points": _count(entry["points"], f"{where} {name} points")}
    return found


def read_part(path):
    """Runs and seconds of one noise part; phases and lengths are None in a part written before they were
    recorded."""
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except FileNotFoundError:
        raise BenchmarkError(f"{path}: missing, although tasks.csv lists its noise task as done") from None
    except (OSError, UnicodeDecodeError, ValueError) as error:
        raise BenchmarkError(f"{path}: not a noise part ({error})") from None
    if not isinstance(data, dict):
        raise BenchmarkError(f"{path}: not a noise part")
    part = {"runs": _count(data.get("runs"), f"{path}: runs")}
    part.update({key: _seconds(data.get(key), f"{path}: {key}") for key in TIMES})
    recorded = [key for key in GROUPS if key in data]
    if len(recorded) == 1:
        raise BenchmarkError(f"{path}: {recorded[0]} recorded alone, without {(set(GROUPS) - set(recorded)).pop()}")
    part.update({key: _breakdown(data[key], f"{path}: {key}") if recorded else None for key in GROUPS})
    return part


def read_cpu(path):
    """CPU of every task of tasks.csv summed over its attempts, as {(kind, name): seconds}."""
    path = Path(path)
    if not path.is_file():
        raise BenchmarkError(f"{path}: missing")
    try:
        tasks = read_tasks(path)
    except ReportError as error:
        raise BenchmarkError(str(error)) from None
    found, last = {}, {}
    for task in tasks:
        key = (task["kind"], task["name"])
        if task["kind"] not in KINDS.values():
            raise BenchmarkError(f"{path}: {task['name']} is a task of kind {task['kind']}, which the benchmark "
                                 f"does not count")
        if task["cpu"] is None:
            raise BenchmarkError(f"{path}: an attempt of {task['name']} ({task['kind']}) has no CPU figure, "
                                 f"because its worker was killed")
        found[key] = found.get(key, 0.0) + task["cpu"]
        last[key] = task["status"]
    unfinished = sorted(f"{name} ({kind}, {status})" for (kind, name), status in last.items() if status != "done")
    if unfinished:
        raise BenchmarkError(f"{path}: {', '.join(unfinished)} did not finish")
    return found


def read_noise(path):
    if not Path(path).is_file():
        raise BenchmarkError(f"{path}: missing")
    try:
        rows = read_rows(path)
    except RowError as error:
        raise BenchmarkError(str(error)) from None
    if not rows:
        raise BenchmarkError(f"{path}: no rows")
    return rows


def read_run(path):
    """Commit, command, cells and corners of the run that build/report/run.json describes."""
    path = Path(path)
    try:
        run = json.loads(path.read_text())
        chosen, corner_names = run["chosen"], run["corners"]
        commit, command = run["commit"], run["command"]
    except FileNotFoundError:
        raise BenchmarkError(f"{path}: missing") from None
    except (OSError, UnicodeDecodeError, ValueError, KeyError, TypeError) as error:
        raise BenchmarkError(f"{path}: no commit, command, chosen cells and corners ({error!r})") from None

    def names(values):
        return isinstance(values, list) and values and all(isinstance(name, str) for name in values)

    if not (isinstance(chosen, dict) and chosen and all(names(cells_) for cells_ in chosen.values())
            and names(corner_names) and isinstance(commit, str) and isinstance(command, str)):
        raise BenchmarkError(f"{path}: chosen cells, corners, commit or command garbled")
    return {"commit": commit, "command": command, "chosen": chosen, "corners": corner_names}


# one tree

def worst_noise(rows):
    """The row furthest toward or past its bound as (error over bound, row), the narrow row with the least
    margin, and the number of rows without a verdict.

    Safe-side rows count a table below the run, and narrow rows, whose bound is zero, are kept apart."""
    worst, narrow, unjudged = None, None, 0
    for row in rows:
        if row.error is None:
            unjudged += 1
        elif row.band == "narrow":
            if math.isfinite(row.error) and (narrow is None or row.error > narrow.error):
                narrow = row
        elif row.bound and math.isfinite(row.bound):
            score = (-row.error if row.band == "safe" else abs(row.error)) / row.bound
            if worst is None or score > worst[0]:
                worst = (score, row)
    return {"worst": worst, "narrow": narrow, "unjudged": unjudged, "rows": len(rows)}


def read_tree(root):
    """What a clinc run left in a tree: its run record, every noise table's part with the CPU of its task,
    and for each kit and corner the CPU of each kind of task and the worst verify noise rows."""
    root = Path(root)
    folder = root / "build" / "report"
    run = read_run(folder / "run.json")
    cpu = read_cpu(folder / "tasks.csv")

    tables = {}
    for (kind, name), seconds in cpu.items():
        if kind != "noise":
            continue
        parts = name.split("/")
        if len(parts) != 4:
            raise BenchmarkError(f"{folder / 'tasks.csv'}: noise task {name} is not kit/corner/cell/table")
        kit_name, corner_name, cell, stem = parts
        part = read_part(shard_path(root, kit_name, corner_name, cell).with_suffix("") / f"{stem}.json")
        tables[name] = part | {"cpu": seconds}

    groups = {}
    for kit_name, chosen_cells in run["chosen"].items():
        for corner_name in run["corners"]:
            prefix = f"{kit_name}/{corner_name}/"
            for cell in chosen_cells:
                for kind in ("timing and power", "verify noise"):
                    if (kind, prefix + cell) not in cpu:
                        raise BenchmarkError(f"{folder / 'tasks.csv'}: no {kind} task of {prefix + cell}")
            if not any(name.startswith(prefix) for name in tables):
                raise BenchmarkError(f"{folder / 'tasks.csv'}: no noise task of {kit_name}/{corner_name}")
            spent = {kind: sum(seconds for (each, name), seconds in cpu.items() if each == kind and name.startswith(prefix))
                     for kind in KINDS.values()}
            rows = read_noise(root / "build" / "verify" / f"noise_{kit_name}_{corner_name}.csv")
            groups[(kit_name, corner_name)] = {"cpu": spent, "noise": worst_noise(rows)}
    return {"root": root, **run, "tables": tables, "groups": groups}


def total(parts, key, where):
    """Phases or run lengths summed over the parts of a kit and corner; None where no part records them."""
    recorded = [part[key] for part in parts if part[key] is not None]
    if not recorded:
        return None
    if len(recorded) < len(parts):
        raise BenchmarkError(f"{where}: {len(parts) - len(recorded)} of {len(parts)} noise parts record no {key}, "
                             f"so the tree holds parts of two commits")
    found = {}
    for breakdown in recorded:
        for name, entry in breakdown.items():
            sums = found.setdefault(name, dict.fromkeys(FIGURES, 0))
            for figure in FIGURES:
                sums[figure] += entry[figure]
    return found


def bin_end(name):
    # "<=250" ahead of "<=500", and the open ">4000" last
    try:
        return name.startswith(">"), float(name.lstrip("<=>"))
    except ValueError:
        raise BenchmarkError(f"run length bin {name!r} is neither <=N nor >N") from None


def ordered(names, key):
    if key == "lengths":
        return sorted(names, key=bin_end)
    known = [name for name in PHASES if name in names]
    return known + sorted(set(names) - set(known))


def group_figures(tree, kit_name, corner_name):
    prefix = f"{kit_name}/{corner_name}/"
    parts = [part for name, part in tree["tables"].items() if name.startswith(prefix)]
    runs = [part["runs"] for part in parts]
    where = f"{tree['root']} {kit_name}/{corner_name}"
    spent = tree["groups"][(kit_name, corner_name)]["cpu"]
    return {"tables": len(parts), "median": median(runs), "largest": largest(runs), "runs": sum(runs),
            "noise": spent["noise"], "characterise": sum(spent[kind] for kind in CHARACTERISE),
            "verify": spent["verify noise"], **{key: total(parts, key, where) for key in GROUPS}}


# report

def table(header, rows, indent="  "):
    cells_ = [list(header), *[[str(value) for value in row] for row in rows]]
    widths = [max(len(row[column]) for row in cells_) for column in range(len(header))]
    return [indent + "  ".join(text.ljust(width) if column == 0 else text.rjust(width)
                               for column, (text, width) in enumerate(zip(row, widths))).rstrip() for row in cells_]


def breakdown_lines(title, found, key):
    if found is None:
        return [f"  {title}: not recorded"]
    runs = sum(entry["runs"] for entry in found.values())
    seconds = sum(entry["seconds"] for entry in found.values())
    if not runs or not seconds:
        raise BenchmarkError(f"{title}: {runs} runs in {seconds} s")
    rows = []
    for name, entry in [*((name, found[name]) for name in ordered(found, key)),
                        ("total", {"runs": runs, "seconds": seconds,
                                   "points": sum(entry["points"] for entry in found.values())})]:
        mean = f"{entry['points'] / entry['runs']:.0f}" if entry["runs"] else "no runs"
        rows.append((name, entry["runs"], f"{100 * entry['runs'] / runs:.1f}%", f"{entry['seconds']:.1f}",
                     f"{100 * entry['seconds'] / seconds:.1f}%", mean))
    return [f"  {title}:", *table((key[:-1] if key == "phases" else "time points", "runs", "share", "seconds",
                                   "share", "points a run"), rows, "    ")]


def describe_worst(found):
    if found["worst"] is None:
        return "no row with a bound"
    score, row = found["worst"]
    return f"{score:.3f} of its bound, {row.cell} {row.item} {row.table} {row.band} at {row.point}"


def describe_narrow(found):
    row = found["narrow"]
    if row is None:
        return "no narrow row with a finite margin"
    return f"table {1e3 * row.error:+.1f} mV against the run, {row.cell} {row.item} at {row.point}"


def noise_lines(before, after):
    lines = []
    for when, found in (("before", before), ("after", after)):
        lines.append(f"  worst noise error {when}: {describe_worst(found)}")
    for when, found in (("before", before), ("after", after)):
        lines.append(f"  least narrow margin {when}: {describe_narrow(found)}")
    lines.append(f"  verify noise rows: {before['rows']} before, {before['unjudged']} without a verdict; "
                 f"{after['rows']} after, {after['unjudged']} without a verdict")
    return lines


def count_text(value):
    # the median of an even count can end in a half
    return f"{value:.1f}" if value % 1 else f"{value:.0f}"


def group_lines(before, after, kit_name, corner_name):
    key = (kit_name, corner_name)
    old, new = group_figures(before, *key), group_figures(after, *key)
    rows = [("noise tables", old["tables"], new["tables"], "")]
    seconds = "{:.1f}".format
    for label, figure, form in (("noise runs per pin and rest level, median", "median", count_text),
                                ("noise runs per pin and rest level, largest", "largest", count_text),
                                ("noise runs", "runs", count_text),
                                ("CPU of noise tasks (s)", "noise", seconds),
                                ("CPU of characterisation, timing and noise (s)", "characterise", seconds),
                                ("CPU of verify noise (s)", "verify", seconds)):
        rows.append((label, form(old[figure]), form(new[figure]), f"{ratio(new[figure], old[figure]):.3f}"))
    lines = [f"{kit_name}/{corner_name}", *table(("figure", "before", "after", "ratio"), rows)]

    prefix = f"{kit_name}/{corner_name}/"
    common = [name for name in before["tables"] if name.startswith(prefix) and name in after["tables"]]
    if common:
        spent = [sum(tree["tables"][name]["cpu"] for name in common) for tree in (before, after)]
        lines.append(f"  CPU of the noise tasks of the {len(common)} tables in both trees: {spent[0]:.1f} s before, "
                     f"{spent[1]:.1f} s after, ratio {ratio(spent[1], spent[0]):.3f}, "
                     f"{'within' if within_goal(spent[1], spent[0]) else 'above'} a third")
    lines += noise_lines(before["groups"][key]["noise"], after["groups"][key]["noise"])
    for key_name, title in (("phases", "phases"), ("lengths", "run lengths")):
        for when, figures in (("after", new), ("before", old)):
            lines += breakdown_lines(f"{title} {when}", figures[key_name], key_name)
    return lines


def table_lines(before, after):
    names = sorted(set(before["tables"]) | set(after["tables"]))
    rows = []
    for name in names:
        if name in before["tables"] and name in after["tables"]:
            old, new = before["tables"][name], after["tables"][name]
            rows.append((name, old["runs"], new["runs"], f"{ratio(new['runs'], old['runs']):.3f}",
                         f"{old['cpu']:.1f}", f"{new['cpu']:.1f}", f"{ratio(new['cpu'], old['cpu']):.3f}"))
    lines = table(("noise table", "runs before", "runs after", "ratio", "CPU before (s)", "CPU after (s)", "ratio"),
                  rows, "")
    for when, tree, other in (("before", before, after), ("after", after, before)):
        alone = [name for name in names if name in tree["tables"] and name not in other["tables"]]
        lines += [f"only {when}: {name}, {tree['tables'][name]['runs']} runs, {tree['tables'][name]['cpu']:.1f} s "
                  f"of CPU" for name in alone]
    return lines


def points_lines(found):
    early = (f"{found['shared_memory_100_mb']:.0f} MB after 100 runs" if found["shared_memory_100_mb"] is not None
             else "not read after 100 runs, because fewer ran")
    return [f"points per second, {found['kit']} {found['cell']} at {found['corner']}: "
            f"{found['shared_points_per_s']:.3g} in one session over {found['runs']} runs, "
            f"{found['batch_points_per_s']:.3g} with ngspice -b per point over {found['batch_points']} points",
            f"peak memory of the session process: {early}, {found['shared_memory_end_mb']:.0f} MB after "
            f"{found['runs']} runs; deck load {found['shared_load_s']:.2f} s"]


def render(before, after, points=None):
    lines = [f"clinc benchmark: {before['commit']} before, {after['commit']} after", ""]
    lines += [f"{when}: {tree['commit']}, {tree['command']} in {tree['root']}"
              for when, tree in (("before", before), ("after", after))]
    lines += ["", *table_lines(before, after)]
    for key in sorted(set(before["groups"]) | set(after["groups"])):
        lines.append("")
        if key not in before["groups"] or key not in after["groups"]:
            lines.append(f"{'/'.join(key)}: built {'after' if key in after['groups'] else 'before'} only")
            continue
        lines += group_lines(before, after, *key)
    if points:
        lines += ["", *points_lines(points)]
    return "\n".join(lines) + "\n"


# the two runs

def git(folder, *arguments):
    done = subprocess.run(["git", *arguments], cwd=folder, capture_output=True, text=True)
    if done.returncode != 0:
        raise BenchmarkError(f"git {' '.join(arguments)} in {folder}: {(done.stdout + done.stderr).strip()}")
    return done.stdout.strip()


def checkout(root, commit):
    """A detached work tree of commit under build/benchmark/<short commit>/, made once and reused after;
    returns the full commit and the tree."""
    root = Path(root).resolve()
    try:
        full = git(root, "rev-parse", "--verify", "--quiet", f"{commit}^{{commit}}")
    except BenchmarkError:
        raise BenchmarkError(f"no commit {commit} in {root}") from None
    tree = root / "build" / "benchmark" / git(root, "rev-parse", "--short", full)
    if not tree.exists():
        tree.parent.mkdir(parents=True, exist_ok=True)
        git(root, "worktree", "add", "--detach", str(tree), full)
        return full, tree
    # a folder that is not this commit's own work tree is left as it is
    try:
        top, head = git(tree, "rev-parse", "--show-toplevel"), git(tree, "rev-parse", "HEAD")
    except BenchmarkError:
        top, head = None, None
    if top is None or Path(top).resolve() != tree or head != full:
        raise BenchmarkError(f"{tree} exists and is not a work tree of {full}; move it away to run the benchmark")
    if git(tree, "status", "--porcelain", "--untracked-files=no"):
        raise BenchmarkError(f"{tree} holds changes of its own, so it is not {full} as committed")
    return full, tree


def environment(tree):
    earlier = os.environ.get("PYTHONPATH")
    return {**os.environ, "PYTHONPATH": os.pathsep.join([str(tree), *([earlier] if earlier else [])])}


def check_import(tree):
    """The clinc package that a run in tree imports, in the main process and in a spawned worker."""
    done = subprocess.run([sys.executable, "-c", PROBE], cwd=tree, env=environment(tree), capture_output=True, text=True)
    found = done.stdout.split()
    expected = str(Path(tree).resolve() / "clinc" / "__init__.py")
    if done.returncode != 0 or len(found) != 2:
        raise BenchmarkError(f"{sys.executable} in {tree} cannot import clinc: {done.stderr.strip()[-400:]}")
    for process, origin in zip(("the main process", "a spawned worker"), found):
        if str(Path(origin).resolve()) != expected:
            raise BenchmarkError(f"{sys.executable} in {tree} imports clinc from {origin} in {process}, not {expected}")


def run_tree(tree, arguments, log):
    """python -m clinc with arguments in tree, importing that tree's own clinc; its output goes to log."""
    tree, log = Path(tree).resolve(), Path(log)
    check_import(tree)
    log.parent.mkdir(parents=True, exist_ok=True)
    with log.open("w") as stream:
        # the file clock, not time.time(), which runs ahead of it by up to a kernel tick
        started = log.stat().st_mtime
        done = subprocess.run([sys.executable, "-m", "clinc", *arguments], cwd=tree, env=environment(tree),
                              stdout=stream, stderr=subprocess.STDOUT)
    command = f"python -m clinc {shlex.join(arguments)}"
    if done.returncode != 0:
        tail = "\n".join(log.read_text(errors="replace").splitlines()[-5:])
        raise BenchmarkError(f"{command} in {tree} exited {done.returncode}; its output is in {log}, ending\n{tail}")
    # a run that stops before its records would leave those of an earlier run behind
    for path in (tree / "build" / "report" / "run.json", tree / "build" / "report" / "tasks.csv"):
        if not path.is_file() or path.stat().st_mtime < started:
            raise BenchmarkError(f"{command} in {tree} did not write {path}")


def run_arguments(kit_names, cell_names, corner_names, jobs):
    arguments = ["run"]
    for kit_name in kit_names or ():
        arguments += ["--kit", kit_name]
    if cell_names:
        for cell in cell_names:
            arguments += ["--cell", cell]
    else:
        arguments.append("--sample")
    for corner_name in corner_names:
        arguments += ["--corner", corner_name]
    return arguments + ["--jobs", str(jobs)]


def compare(root, commit, arguments, points=None):
    """Runs clinc with arguments in a work tree of commit, then in root, and reports both; points, when
    given as (kit, cell, runs, batch points, corner), adds the points per second in root."""
    root = Path(root).resolve()
    full, tree = checkout(root, commit)
    logs = root / "build" / "benchmark"
    run_tree(tree, arguments, logs / f"{tree.name}.log")
    # the CI sample builds a few noise tasks only, so the current tree is asked for all of them, as the
    # earlier commits built
    run_tree(root, arguments + (["--every-noise-task"] if "--sample" in arguments else []), logs / "current.log")
    before, after = read_tree(tree), read_tree(root)
    if not full.startswith(before["commit"]):
        raise BenchmarkError(f"{tree / 'build' / 'report' / 'run.json'} names commit {before['commit']}, not {full}")
    found = None
    if points:
        kit_name, cell_name, runs, batch_points, corner_name = points
        folder, _ = output_paths(root, kit_name)
        found = measure(root, kit_name, cell_name, folder, runs, batch_points, corner_name)
    text = render(before, after, found)
    path = root / "build" / "report" / "benchmark.txt"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path, text
