import argparse
import json
import os
import shlex
import subprocess
import sys
import time
import tomllib
import multiprocessing
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from . import cells, characterise, corners, netlists
from .cluster import ClusterError
from .engine import Supervisor

class RunError(RuntimeError):
    pass


def commit(root):
    done = subprocess.run(["git", "rev-parse", "--short=12", "HEAD"], cwd=root, capture_output=True, text=True)
    if done.returncode != 0:
        return "uncommitted"
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=root,
                           capture_output=True, text=True).stdout.strip()
    return done.stdout.strip() + ("+changes" if dirty else "")


# noise tasks of the CI sample, spread over kit, corner, polarity, rest level and side inputs; the full
# run builds every pin at both rest levels at every corner
# worker processes of verify and check start afresh, because a fork of a process that holds threads may hang
SPAWN = multiprocessing.get_context("spawn")

SAMPLE_NOISE = (
    ("sky130", "tt", "sky130_fd_sc_hd__nand2_1", "B-Y_high"),
    ("sky130", "sf", "sky130_fd_sc_hd__inv_1", "A-Y_low"),
    ("sky130", "hh", "sky130_fd_sc_hd__buf_1", "A-X_high"),
    ("ihp", "tt", "sg13g2_nor2_1", "A-Y_low"),
    ("ihp", "fs", "sg13g2_inv_1", "A-Y_high"),
    ("ihp", "ll", "sg13g2_inv_1", "A-Y_low"),
    # the cheapest task that writes a table, measured at tt (mux2_1) and over the corners run so far (xor2_1)
    ("sky130", "tt", "sky130_fd_sc_hd__mux2_1", "A0-X_high@A1=0,S=0"),
    ("ihp", "fs", "sg13g2_xor2_1", "B-X_high@A=1"),
)


def locked_corners(root, kit_names, chosen=None):
    """The corners of the kits' locked tables in table order, or the chosen ones."""
    if chosen:
        return list(chosen)
    names = []
    for kit_name in kit_names:
        corners.kit(kit_name)
        _, entries = corners.table(kit_name, root)
        names += [name for name in entries if name not in names]
    return names


def sample_cells(root, kit_name):
    """The fixed CI sample of a kit, as its sample configuration lists it."""
    path = Path(root, "signoff", f"{kit_name}-sample.toml")
    try:
        cells_ = tomllib.loads(path.read_text())["library"]["cells"]
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise RunError(f"{path}: no [library] cells list ({error})") from None
    if not isinstance(cells_, list) or not cells_ or not all(isinstance(cell, str) for cell in cells_):
        raise RunError(f"{path}: [library] cells is not a list of cell names")
    return cells_


def selection(root, kit_names, cell_names=None, sample=False):
    """The cells of each kit that a run builds: the named ones, the sample, or every cell."""
    chosen = {}
    for kit_name in kit_names:
        kit = corners.kit(kit_name)
        cells_ = sample_cells(root, kit_name) if sample else cell_names or kit.cells
        unknown = [cell for cell in cells_ if cell not in kit.cells]
        if unknown:
            raise RunError(f"unknown cell {', '.join(unknown)} for {kit_name}; its cells are {', '.join(kit.cells)}")
        chosen[kit_name] = list(cells_)
    return chosen


def prepare(root, chosen, corner_names, noise_tasks=None):
    """Timing tasks and the noise rests of each cell; every bad input stops here, before any worker starts.

    noise_tasks, when given, lists the (kit, corner, cell, part name) that get noise tables; every
    other rest gets none."""
    from .header import read_header
    from .noise import rests

    jobs, noise, every = [], {}, {}
    for kit_name, chosen_cells in chosen.items():
        kit = corners.kit(kit_name)
        resolved = [corners.resolve(kit_name, name, root) for name in corner_names]
        for corner in resolved:
            read_header(corner.kit.shipped_liberty(corner))
        extracted = netlists.extract(kit, root)
        for corner in resolved:
            netlists.write(corner, extracted, root)
            for cell in chosen_cells:
                name = f"{kit_name}/{corner.name}/{cell}"
                jobs.append((name, (str(root), kit_name, corner.name, cell)))
                described = cells.describe(kit, cell, netlists.path(kit, corner.name, cell, root))
                every[name] = rests(described)
                noise[name] = [rest for rest in every[name] if noise_tasks is None or
                               (kit_name, corner.name, cell, characterise.part_name(*rest)) in noise_tasks]
    return jobs, noise, every


def named_noise_tasks(noise, names):
    """The noise rests of each cell narrowed to the named parts (A-Y_low); a name that no cell has stops the run."""
    narrowed = {cell: [rest for rest in rests if characterise.part_name(*rest) in names] for cell, rests in noise.items()}
    found = {characterise.part_name(*rest) for rests in narrowed.values() for rest in rests}
    unknown = [name for name in names if name not in found]
    if unknown:
        raise RunError(f"no chosen cell has the noise task {', '.join(unknown)}; a task is named as its input, "
                       f"output and rest level, for example A-Y_low")
    return narrowed


def characterise_all(root, jobs, noise, workers, supervisor=None):
    """Timing of every cell, and the noise of every input and rest level as tasks of their own, each queued
    as soon as its cell's timing shard exists and merged into it at the end; returns the tasks that did
    not finish."""
    supervisor = supervisor or Supervisor(workers, root / "build" / "run")
    named = dict(jobs)

    # dearest runs first, so that the largest cell does not start last
    def follow(name, status):
        if status != "done" or name not in noise:
            return []
        job = named[name]
        shard = json.loads(characterise.shard_path(*job).read_text())
        cost = -shard["run_seconds"] / max(shard["runs"], 1)
        return [(f"{name}/{characterise.part_name(*rest)}", characterise.noise_task, (*job, *rest), (cost,))
                for rest in noise[name]]

    outcome = supervisor.run(characterise.task, jobs, follow)
    for name, job in jobs:
        if outcome[name][0] == "done":
            characterise.merge(*job, noise[name], outcome)
    return [name for name, (status, _) in outcome.items() if status != "done"]


def left_out_path(root, kit_name, corner_name):
    return Path(root, "build", "verify", f"left_out_{kit_name}_{corner_name}.json")


def judged(root, kit_name, corner_name, cell_names):
    """Corner, header and shards of one library, without the noise tables whose verdict is a miss.

    A noise table with no verdict, or a verdict on other values than its shard holds, stops the stage."""
    from .header import read_header
    from .verify import noise as noise_check

    corner = corners.resolve(kit_name, corner_name, root)
    shards, unfinished = [], []
    for cell in cell_names:
        path = characterise.shard_path(root, kit_name, corner_name, cell)
        if not path.is_file():
            unfinished.append((kit_name, corner_name, cell, "characterisation did not finish"))
            continue
        shards.append(json.loads(path.read_text()))
    try:
        missed = noise_check.left_out(root, kit_name, corner_name, shards)
    except noise_check.NoiseCheckError as error:
        raise RunError(str(error)) from None
    shards = [noise_check.strip(shard, missed) for shard in shards]
    return corner, read_header(corner.kit.shipped_liberty(corner)), shards, unfinished


def library_path(root, kit_name, corner):
    return Path(root, "build", "lib", kit_name, f"{corner.library_name}.lib")


def read_back(root, chosen, corner_names):
    """Every noise group of the written libraries against the judged tables; returns the rows that differ."""
    from . import liberty
    from .verify import readback, write_rows

    rows = []
    for kit_name, cell_names in chosen.items():
        for corner_name in corner_names:
            corner, header, shards, _ = judged(root, kit_name, corner_name, cell_names)
            # the cells that the writer leaves out for their timing hold no noise groups either
            _, dropped = liberty.render_library(header, shards, "", "")
            try:
                rows += readback.readback(library_path(root, kit_name, corner), header,
                                          readback.expected_tables(shards, dropped), kit_name, corner_name)
            except readback.ReadbackError as error:
                raise RunError(str(error)) from None
    write_rows(Path(root, "build", "verify", "readback.csv"), rows)
    return [row for row in rows if not row.passed]


def left_out_tables(kit_name, corner_name, shards):
    """The noise tables that the shards list as failed, keyed as pending rows, with their reasons. A failed
    timing arc is not among them: it leaves its cell out, which signoff's liberty check names."""
    return {f"clinc:omitted:{kit_name}/{corner_name}/{shard['cell']}/{item['what']}": item["reason"]
            for shard in shards for item in shard["failed"] if item["what"] in shard.get("noise_tables", [])}


def write_libraries(root, chosen, corner_names, command):
    """Liberty of every kit and corner without the noise tables that missed, and the list of left-out tables."""
    from . import liberty

    written, left_out = [], []
    for kit_name, cell_names in chosen.items():
        for corner_name in corner_names:
            corner, header, shards, unfinished = judged(root, kit_name, corner_name, cell_names)
            left_out += unfinished
            target = library_path(root, kit_name, corner)
            target.parent.mkdir(parents=True, exist_ok=True)
            dropped = liberty.write_library(header, shards, target, command, commit(root))
            left_out += [(kit_name, corner_name, cell, reason) for cell, reason in dropped]
            tables = left_out_tables(kit_name, corner_name, shards)
            path = left_out_path(root, kit_name, corner_name)
            path.parent.mkdir(parents=True, exist_ok=True)
            attempted = [f"{shard['cell']}/{name}" for shard in shards for name in shard.get("noise_tables", [])]
            path.write_text(json.dumps({"cells": cell_names, "tables": tables, "attempted": attempted}, indent=1,
                                       sort_keys=True))
            written.append(target)
    return written, left_out


def summary(root, chosen, corner_names):
    """Runs, simulator time and noise tables of each library, from its shards and noise parts."""
    from .verify.noise import tables

    lines = []
    for kit_name, cell_names in chosen.items():
        for corner_name in corner_names:
            _, _, shards, _ = judged(root, kit_name, corner_name, cell_names)
            if not shards:
                continue
            runs = sum(shard["runs"] for shard in shards)
            seconds = sum(shard["run_seconds"] for shard in shards)
            loads = [shard["load_seconds"] for shard in shards]
            written = sum(len(tables(entry)) for shard in shards for entry in shard["noise"])
            omitted = sum(1 for shard in shards for item in shard["failed"] if "noise" in item["what"])
            parts = sorted(json.loads(path.read_text())["runs"] for cell in cell_names
                           for path in characterise.shard_path(root, kit_name, corner_name, cell).with_suffix("").glob("*.json"))
            lines.append(f"{kit_name}/{corner_name}: {len(shards)} cells, {runs} runs, {seconds:.0f} s in analyses "
                         f"({1e3 * seconds / max(runs, 1):.1f} ms a run), deck load {sum(loads) / len(loads):.2f} s a session; "
                         f"{written} noise tables written, {omitted} entries of build/verify/left_out_{kit_name}_{corner_name}.json")
            if parts:
                lines.append(f"  noise runs per pin and rest level: median {parts[len(parts) // 2]}, largest {parts[-1]} "
                             f"({len(parts)} tasks)")
            for shard in shards:
                lines.append(f"  {shard['cell']}: {shard['runs']} runs, {shard['run_seconds']:.0f} s in analyses, "
                             f"{shard['seconds']:.0f} s in all, {len(shard['failed'])} entries left out")
    path = Path(root, "build", "report", "runs.txt")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))

    from .report import read_stages, read_tasks, task_lines

    folder = Path(root, "build", "report")
    lines = task_lines(read_tasks(folder / "tasks.csv"), read_stages(folder / "run.json")[1])
    (folder / "tasks.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))


def run(args):
    root = Path(args.root).resolve()
    kits = args.kit or list(corners.KITS)
    corner_names = locked_corners(root, kits, args.corner)
    chosen = selection(root, kits, args.cell, args.sample)
    if args.scheduler:
        from .cluster import DaskSupervisor

        supervisor = DaskSupervisor(args.scheduler, root / "build" / "run")
        print(f"scheduler {args.scheduler}: {supervisor.jobs} worker threads")
    else:
        supervisor = Supervisor(args.jobs, root / "build" / "run")
    try:
        return run_stages(args, root, chosen, corner_names, supervisor)
    finally:
        supervisor.close()


def run_stages(args, root, chosen, corner_names, supervisor):
    from .engine import write_records
    from .verify import noise as noise_check

    if args.timing_only and args.noise_task:
        raise RunError("--timing-only builds no noise task, so --noise-task has nothing to name")
    if args.timing_only:
        noise_tasks = ()
    elif args.sample and not args.every_noise_task:
        noise_tasks = SAMPLE_NOISE
    else:
        noise_tasks = None
    jobs, noise, every = prepare(root, chosen, corner_names, noise_tasks)
    if args.noise_task:
        noise = named_noise_tasks(noise, args.noise_task)
    for kit_name in chosen:
        count = [sum(len(found[name]) for name in found if name.startswith(f"{kit_name}/")) for found in (noise, every)]
        reason = "the named ones" if args.noise_task else "the CI sample"
        print(f"noise: {kit_name}: {count[0]} of {count[1]} pin and rest tasks built"
              f"{f', {reason}; the full run builds them all' if count[0] < count[1] else ''}")
    stages = {"started": time.strftime("%Y-%m-%d %H:%M:%S %Z"), "command": args.given, "commit": commit(root),
              "jobs": supervisor.jobs, "scheduler": args.scheduler, "sample": args.sample, "chosen": chosen,
              "corners": corner_names}

    print(f"characterise: {len(jobs)} timing tasks, then the noise tasks of each cell as its timing ends")
    begin = supervisor.clock()
    broken = characterise_all(root, jobs, noise, args.jobs, supervisor)
    stages["characterise"] = [begin, supervisor.clock()]
    for name in broken:
        print(f"{name}: did not finish; see its worker log under build/run")

    print("verify noise: one task per cell")
    begin = supervisor.clock()
    unchecked = noise_check.verify_all(root, chosen, corner_names, args.jobs, supervisor)
    stages["verify noise"] = [begin, supervisor.clock()]
    for line in unchecked:
        print(f"FAIL {line}")

    begin = supervisor.clock()
    mismatched = liberty_stage(root, chosen, corner_names, args.given)
    stages["liberty"] = [begin, supervisor.clock()]
    folder = root / "build" / "report"
    write_records(folder / "tasks.csv", supervisor.records)
    (folder / "run.json").write_text(json.dumps(stages, indent=1))
    summary(root, chosen, corner_names)
    return 1 if broken or unchecked or mismatched else 0


def liberty_stage(root, chosen, corner_names, command):
    """Writes the libraries, reads their noise groups back and prints both; returns the groups that differ."""
    written, left_out = write_libraries(root, chosen, corner_names, command)
    mismatched = read_back(root, chosen, corner_names)
    for path in written:
        print(f"wrote {path.relative_to(root)}")
    for kit_name, corner_name, cell, reason in left_out:
        print(f"left out {kit_name}/{corner_name}/{cell}: {reason}")
    for row in mismatched:
        print(f"FAIL readback {row.kit}/{row.corner} {row.cell} {row.item} {row.table}: {row.note}")
    return mismatched


def write_liberty(args):
    """The Liberty stage alone, from the shards and verdicts that an earlier run left under build/."""
    root = Path(args.root).resolve()
    kits = args.kit or list(corners.KITS)
    chosen = selection(root, kits, args.cell, args.sample)
    return 1 if liberty_stage(root, chosen, locked_corners(root, kits, args.corner), args.given) else 0


def show_pending(args):
    from . import pending

    path = Path(args.root, "signoff", "pending")
    try:
        status = pending.report(path)
        if args.shards:
            missing, stale = pending.compare_left_out(pending.rows(path), Path(args.root, "build", "verify"))
            for key, reason in missing:
                print(f"{path}: no row for {key}, which the run left out: {reason}")
            for key in stale:
                print(f"{path}: {key} is written now, so its row must go")
            status = status or int(bool(missing or stale))
        return status
    except pending.PendingError as error:
        print(f"clinc: {error}", file=sys.stderr)
        return 1


def _verify_one(item):
    """One of the second simulations, timed paths or mapping of one kit and corner; returns its rows, the
    lines to print and the failures."""
    import contextlib
    import io

    from .verify import map as mapping
    from .verify import paths, second
    from .verify.rows import RowError

    what, kit_name, corner_name, root, cell_names = item
    rows, lines, failures = [], [], []
    output = io.StringIO()
    with contextlib.redirect_stdout(output):
        if what == "second":
            try:
                rows = second.verify_second(kit_name, corner_name, root, cell_names)
            except (second.CheckError, RowError) as error:
                failures.append(f"second {kit_name}/{corner_name}: {error}")
            for row in rows:
                if not row.passed:
                    failures.append(f"second {row.kit}/{row.corner}/{row.cell} {row.table} {row.item}: "
                                    f"library {row.model:.4g}, ngspice {row.direct:.4g}, "
                                    f"{row.error:.2f}% over {row.bound:g}%")
        elif what == "paths":
            try:
                for row in paths.verify_paths(kit_name, corner_name, root):
                    print(f"paths: {kit_name}/{corner_name} {row.cell} {row.item}: OpenSTA {row.model:.1f} ps, "
                          f"ngspice {row.direct:.1f} ps, {row.error:+.2f}%")
                    if not row.passed:
                        failures.append(f"paths {kit_name}/{corner_name} {row.cell} {row.item}: {row.error:+.2f}%")
            except (paths.PathError, RowError) as error:
                failures.append(f"paths {kit_name}/{corner_name}: {error}")
        else:
            try:
                row = mapping.verify_map(kit_name, corner_name, root)
            except (mapping.MapError, RowError) as error:
                failures.append(f"map {kit_name}/{corner_name}: {error}")
            else:
                print(f"map: {kit_name}/{corner_name}: {'pass' if row.passed else 'FAIL'} {row.note}")
                if not row.passed:
                    failures.append(f"map {kit_name}/{corner_name}: {row.note}")
    lines = output.getvalue().splitlines()
    return rows, lines, failures


def verify(args):
    from .verify import second

    args.what = args.what or ["readback", "paths", "map", "second"]

    root = Path(args.root).resolve()
    kits = args.kit or list(corners.KITS)
    chosen = selection(root, kits, None, args.sample)
    built = {kit_name: locked_corners(root, [kit_name], args.corner) for kit_name in kits}
    failures = []
    # the second simulations, paths and mappings of each kit and corner are independent, so they run in
    # worker processes and their lines are printed in this order when all have ended
    work = [(what, kit_name, corner_name, str(root), chosen[kit_name])
            for what in ("second", "paths", "map") if what in args.what
            for kit_name in kits for corner_name in built[kit_name]]
    with ProcessPoolExecutor(max_workers=max(1, min(args.jobs, len(work) or 1)), mp_context=SPAWN) as pool:
        done = list(pool.map(_verify_one, work))
    rows = []
    for (what, *_), (found, lines, failed) in zip(work, done):
        for line in lines:
            print(line)
        failures += failed
        if what == "second":
            rows += found
    if rows:
        top = second.worst(rows)
        print(f"second: {len(rows)} figures, worst {top.cell} {top.table} {top.item} at "
              f"{top.error:.2f}% of {top.bound:g}%")
    if "readback" in args.what:
        try:
            mismatched = read_back(root, chosen, locked_corners(root, kits, args.corner))
        except RunError as error:
            failures.append(f"readback: {error}")
            mismatched = []
        failures += [f"readback {row.kit}/{row.corner} {row.cell} {row.item} {row.table}: {row.note}"
                     for row in mismatched]
    if "noise" in args.what:
        from .verify import noise as noise_check

        failures += noise_check.verify_all(root, chosen, locked_corners(root, kits, args.corner), args.jobs)
    for line in failures:
        print(f"FAIL {line}")
    print(f"verify: {'FAIL' if failures else 'pass'} ({', '.join(args.what)})")
    return 1 if failures else 0


def _own_one(item):
    """One own check of one kit; returns the line to print and the failures."""
    from . import passive, wiring, witness
    from .engine import SimulationFailed
    from .verify.rows import RowError

    what, kit_name, root = item
    checks = {"passive": (passive.check, passive.worst, passive.PassiveError),
              "witness": (witness.check, witness.worst, witness.WitnessError),
              "wiring": (wiring.check, wiring.worst, wiring.WiringError)}
    run_check, worst, error_type = checks[what]
    try:
        rows = run_check(kit_name, root)
        top = worst(rows)
    except (error_type, corners.CornerError, SimulationFailed, RowError) as error:
        return [], [f"{what} {kit_name}: {error}"]
    missed = [row for row in rows if not row.passed]
    line = (f"{what} {kit_name}: {'FAIL' if missed else 'pass'}, {len(rows)} figures, worst {top.corner} "
            f"{top.cell} {top.table} {top.item} at {top.error:.3g} of {top.bound:g}{top.unit and ' ' + top.unit}")
    return [line], [f"{what} {kit_name}/{row.corner} {row.cell} {row.table} {row.item}: {row.model:.10g} "
                    f"against {row.direct:.10g}, error {row.error:.3g} over {row.bound:g}"
                    f"{row.unit and ' ' + row.unit}" for row in missed]


def own_check(args):
    root = Path(args.root).resolve()
    # the kits are checked side by side, each in a worker process, and printed in order
    work = [(what, kit_name, root) for what in args.what for kit_name in args.kit or list(corners.KITS)]
    with ProcessPoolExecutor(max_workers=min(os.cpu_count() or 1, len(work)), mp_context=SPAWN) as pool:
        done = list(pool.map(_own_one, work))
    failures = []
    for lines, failed in done:
        for line in lines:
            print(line)
        failures += failed
    for line in failures:
        print(f"FAIL {line}")
    return 1 if failures else 0


def report(args):
    from .report import ReportError, histograms

    try:
        kits = list(corners.KITS)
        for line in histograms(args.root, kits, locked_corners(args.root, kits, args.corner),
                               "-sample" if args.sample else ""):
            print(line)
    except ReportError as error:
        print(f"clinc: {error}", file=sys.stderr)
        return 1
    return 0


def record(args):
    from . import pending
    from .report import ReportError, run_report

    root = Path(args.root).resolve()
    path = root / "signoff" / "pending"
    try:
        missing, stale = pending.compare_left_out(pending.rows(path), root / "build" / "verify")
        lines = [f"no row for {key}" for key, _ in missing] + [f"{key} is written now" for key in stale]
        written = run_report(root, lines)
    except (ReportError, pending.PendingError) as error:
        print(f"clinc: {error}", file=sys.stderr)
        return 1
    print(f"wrote {written.relative_to(root)}")
    return 0


def benchmark(args):
    from . import benchmark as bench

    root = Path(args.root).resolve()
    corner_names = args.corner or ["tt"]
    kit_name = (args.kit or ["sky130"])[0]
    if args.no_points and not args.before:
        raise RunError("--no-points leaves nothing to do without --before")
    chosen = selection(root, args.kit or list(corners.KITS), args.cell, not args.cell) if args.before \
        else selection(root, [kit_name], args.cell)
    for name in chosen:
        for corner_name in corner_names:
            corners.resolve(name, corner_name, root)
    cell = (args.cell or corners.kit(kit_name).cells)[0]
    try:
        if not args.before:
            _, text = bench.run(root, kit_name, cell, args.runs, corner_name=corner_names[0])
        else:
            arguments = bench.run_arguments(args.kit, args.cell, corner_names, args.jobs)
            points = None if args.no_points else (kit_name, cell, args.runs, 20, corner_names[0])
            _, text = bench.compare(root, args.before, arguments, points)
    except bench.BenchmarkError as error:
        print(f"clinc: {error}", file=sys.stderr)
        return 2
    print(text, end="")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="clinc")
    parser.add_argument("--root", default=".",
                        help="project folder that holds signoff/ and receives build/, for example ../clinc "
                             "(default: the working folder)")
    commands = parser.add_subparsers(dest="command", required=True, help="the step to run")
    kits = ", ".join(corners.KITS)
    cpus = os.cpu_count()

    build = commands.add_parser("run", help="characterise every built corner and write the Liberty")
    build.add_argument("--kit", action="append",
                       help=f"kit to build, one of {kits}; repeat for more (default: every kit)")
    every = "every corner of signoff/<kit>.limits.toml"
    build.add_argument("--corner", action="append",
                       help=f"corner of the locked table, for example tt or hh; repeat for more (default: {every})")
    build.add_argument("--cell", action="append",
                       help="full cell name, for example sky130_fd_sc_hd__inv_1; repeat for more "
                            "(default: every cell of the kit)")
    build.add_argument("--sample", action="store_true",
                       help="build only the cells of the fixed CI sample of signoff/<kit>-sample.toml")
    build.add_argument("--timing-only", action="store_true",
                       help="build timing and power without noise tables, for example for the corner witness of "
                            "a planted fault")
    build.add_argument("--every-noise-task", action="store_true",
                       help="with --sample, build every noise task of the sample's cells, not only the CI's fixed "
                            "list (clinc benchmark uses it to compare every table with an earlier commit)")
    build.add_argument("--noise-task", action="append", metavar="PART",
                       help="build only this noise task of the chosen cells, named as its input, output and rest "
                            "level, for example A-Y_low for a planted fault; repeat for more (default: every task)")
    build.add_argument("--jobs", type=int, default=cpus,
                       help=f"worker processes, one ngspice session each (default: {cpus}, the CPU count)")
    build.add_argument("--scheduler", metavar="ADDRESS",
                       help="send the tasks to the Dask distributed scheduler at ADDRESS, for example "
                            "tcp://10.0.0.5:8786, in place of local workers; --jobs is then ignored")

    stage = commands.add_parser("liberty", help="write the Liberty again from the shards and noise verdicts "
                                                 "under build/, and read its noise groups back")
    stage.add_argument("--kit", action="append",
                       help=f"kit to write, one of {kits}; repeat for more (default: every kit)")
    stage.add_argument("--corner", action="append",
                       help=f"corner to write, for example hh; repeat for more (default: {every})")
    stage.add_argument("--cell", action="append",
                       help="full cell name, for example sky130_fd_sc_hd__inv_1; repeat for more "
                            "(default: every cell of the kit)")
    stage.add_argument("--sample", action="store_true",
                       help="write only the cells of the fixed CI sample of signoff/<kit>-sample.toml")

    check = commands.add_parser("verify", help="CLINC's own checks of the written Liberty")
    check.add_argument("what", nargs="*", choices=["readback", "noise", "paths", "map", "second"],
                       help="the checks to run; without one, readback, paths, map and second (noise judges "
                            "the shards again, so the Liberty must be written again after it)")
    check.add_argument("--sample", action="store_true",
                       help="check only the cells of the fixed CI sample of signoff/<kit>-sample.toml")
    check.add_argument("--kit", action="append",
                       help=f"kit to check, one of {kits}; repeat for more (default: every kit)")
    check.add_argument("--corner", action="append",
                       help=f"corner to check, for example hh; repeat for more (default: {every})")
    check.add_argument("--jobs", type=int, default=cpus,
                       help=f"worker processes of verify noise, one per cell at a time, and of the second simulations, "
                            f"paths and mappings, one per kit and corner (default: {cpus}, the CPU count)")

    own = commands.add_parser("check", help="CLINC's own checks of the kits, the netlists and the corner witness")
    own.add_argument("what", nargs="+", choices=["passive", "witness", "wiring"],
                     help="passive: the R and C corner deck, written to build/passive/<kit>.csv; witness: the "
                          "sheet resistance in each written library's header against tt and the kit's corner file, "
                          "to build/witness/<kit>.csv; wiring: every netlist capacitor against tt times the RCX "
                          "ratio, to build/wiring/<kit>.csv")
    own.add_argument("--kit", action="append",
                     help=f"kit to check, one of {kits}; repeat for more (default: every kit)")

    drawing = commands.add_parser("report", help="histograms of the reference and noise errors under build/report")
    drawing.add_argument("--sample", action="store_true",
                         help="take the reference errors from the signoff run of signoff/<kit>-sample.toml")
    drawing.add_argument("--corner", action="append",
                         help=f"corner to draw, for example hh; repeat for more (default: {every})")

    listing = commands.add_parser("pending", help="print signoff/pending; fails if an accuracy gate stands on it")
    listing.add_argument("--shards", action="store_true",
                         help="also fail where a table that the last Liberty stage left out has no row, or a row's "
                              "table is written now")

    commands.add_parser("record", help="write the short report of the last run under runs/, named by its commit, "
                                       "from build/report and the signoff reports")

    bench = commands.add_parser("benchmark", help="runs and CPU of every noise table before and after a commit, and "
                                                   "points per second of a session against ngspice -b per point")
    bench.add_argument("--before", metavar="COMMIT",
                       help="earlier commit, checked out under build/benchmark/<commit>/; clinc run builds the same "
                            "cells there and then here, and build/report/benchmark.txt compares the two, with the "
                            "points per second measured here afterwards (default: the points per second alone)")
    bench.add_argument("--no-points", action="store_true",
                       help="with --before, leave out the points per second")
    bench.add_argument("--kit", action="append",
                       help=f"kit, one of {kits}; repeat for more. With --before the kits to build (default: every "
                            "kit); the points per second take the first (default: sky130)")
    firsts = ", ".join(f"{kit.cells[0]} on {name}" for name, kit in corners.KITS.items())
    bench.add_argument("--cell", action="append",
                       help="full cell name, for example sg13g2_inv_1 with --kit ihp; repeat for more. With --before "
                            "the cells to build (default: the CI sample of each kit); the points per second take the "
                            f"first (default: {firsts})")
    bench.add_argument("--corner", action="append",
                       help=f"corner of the locked table, for example tt; repeat for more (default: tt); "
                            "the points per second take the first")
    bench.add_argument("--jobs", type=int, default=cpus,
                       help=f"worker processes of each clinc run, the same in both trees (default: {cpus}, the CPU count)")
    bench.add_argument("--runs", type=int, default=2000,
                       help="transient runs in the shared session, one delay point each (default: %(default)s)")
    args = parser.parse_args(argv)
    args.given = "python -m clinc " + shlex.join(sys.argv[1:] if argv is None else argv)
    from .header import HeaderError

    try:
        return {"run": run, "liberty": write_liberty, "verify": verify, "pending": show_pending, "benchmark": benchmark,
                "report": report, "record": record, "check": own_check}[args.command](args)
    except (corners.CornerError, netlists.NetlistError, RunError, HeaderError, ClusterError) as error:
        print(f"clinc: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
