import csv
import functools
import heapq
import itertools
import json
import logging
import math
import multiprocessing
import multiprocessing.connection
import os
import re
import resource
import subprocess
import sys
import time
import traceback
from dataclasses import dataclass, fields
from pathlib import Path
from string import Template

import numpy as np

DECKS = Path(__file__).resolve().parent.parent / "decks"

# ngspice settings
SETTINGS = ("set num_threads=1", "set ng_nomodcheck")
OPTIONS = {"reltol": "1e-4", "chgtol": "1e-16", "trtol": "1", "gmin": "1e-12"}

# a line that matches fails the run, in a session and in a batch run alike
FAILURE = re.compile(r"timestep too small|aborted|simulation interrupted|"
                     r"no convergence|singular matrix|gmin stepping failed|source stepping failed|"
                     r"^[ \t]*error|fatal|could not find a valid modelname|unknown subckt|unable to find definition",
                     re.I | re.M)

# time-outs of the tools run as subprocesses
TOOL_SECONDS = {"ngspice": 600, "sta": 600, "yosys": 600, "signoff": 600}


class SimulationFailed(RuntimeError):
    pass


def settings(corner):
    """Commands that open every ngspice run of a corner: one thread, no model check, the corner's own lines."""
    return [*SETTINGS, *corner.init]


def options(corner, gmin=None):
    """The .option block of every deck, from decks/options.sp."""
    values = OPTIONS | {"abstol": f"{1e-9 * corner.vdd:.3g}"}
    if gmin is not None:
        values["gmin"] = f"{gmin:g}"
    return Template((DECKS / "options.sp").read_text()).substitute(values).rstrip("\n")


def batch(corner, folder, name, deck):
    """Runs one deck with ngspice -b in folder, as <name>.sp with its output in <name>.out; returns the output."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    (folder / ".spiceinit").write_text("\n".join(settings(corner)) + "\n")
    seconds = TOOL_SECONDS["ngspice"]
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                              timeout=seconds, env={**os.environ, "SPICE_USERINIT_DIR": str(folder)})
    except FileNotFoundError as error:
        raise SimulationFailed("ngspice is not on PATH") from error
    except subprocess.TimeoutExpired as error:
        raise SimulationFailed(f"ngspice did not finish {path} within {seconds} s") from error
    text = done.stdout + done.stderr
    (folder / f"{name}.out").write_text(text)
    problems = FAILURE.findall(text)
    if done.returncode != 0 or problems:
        reason = problems[0] if problems else f"exit {done.returncode}"
        raise SimulationFailed(f"ngspice failed on {path} ({reason}): {text.strip()[-300:]}")
    return text


def stepped_op(corner, folder, name, deck, commands, names):
    """Operating point of a deck in a batch run of its own, where a failed Newton run goes straight to source
    stepping; the commands go ahead of the op."""
    control = [*commands, "option gminsteps=0", "op", "set numdgt=12", f"print {' '.join(names)}", "quit"]
    body, end = deck.rstrip().rsplit("\n", 1)
    if end.strip().lower() != ".end":
        raise SimulationFailed(f"{name}: the deck does not close with .end")
    text = batch(corner, folder, name, "\n".join([body, ".control", *control, ".endc", ".end", ""]))
    found = {}
    for vector in names:
        match = re.search(rf"^{re.escape(vector.lower())}\s*=\s*(\S+)\s*$", text, re.M)
        if match is None:
            raise SimulationFailed(f"{name}: the op by source stepping printed no {vector}")
        found[vector] = float(match.group(1))
    return found


def alter_command(name, value):
    if isinstance(value, (list, tuple, np.ndarray)):
        points = " ".join(f"{v:.7g}" for v in value)
        return f"alter @{name}[pwl] = [ {points} ]"
    return f"alter {name} = {value:.9g}"


# a step that ends this many units in the last place short of the final time ends a transient (ngspice ends
# within 100 of them)
LAST_STEP_ULPS = 20


STEP_LIBRARY = Path(sys.prefix) / "lib" / "libclincstep.so"
STEP_DECLARATIONS = """
struct clinc_window { int active; double begin; double end; double fine; double final; double margin; };
extern struct clinc_window clinc_window;
int clinc_sync(double, double *, double, int, int, int, void *);
"""


class StepBound:
    """The step bound of the transient that runs now, which ngspice reads at every time point through the
    GetSyncData callback of its shared library (clinc/step.c, built into STEP_LIBRARY at install): the fine bound
    inside a window of time, and the last step stopped LAST_STEP_ULPS short of the final time.  The callback is
    in C because a Python one doubled the cost of a time point of a small deck."""

    def __init__(self, library=STEP_LIBRARY):
        from cffi import FFI

        self.ffi = FFI()
        self.ffi.cdef(STEP_DECLARATIONS)
        try:
            self.library = self.ffi.dlopen(str(library))
        except OSError as error:
            raise SimulationFailed(f"the step callback library {library} is missing (make builds it): {error}") \
                from None
        self.window = self.library.clinc_window
        self.window.active = 0

    def address(self):
        return int(self.ffi.cast("uintptr_t", self.ffi.addressof(self.library, "clinc_sync")))

    def set(self, begin, end, fine, final):
        if not all(math.isfinite(value) for value in (begin, end, fine, final)) or fine <= 0 or final <= 0:
            raise SimulationFailed(f"step window {begin!r} to {end!r} at {fine!r} up to {final!r} is not a number")
        self.window.begin, self.window.end, self.window.fine, self.window.final = begin, end, fine, final
        self.window.margin = LAST_STEP_ULPS * math.ulp(final)
        self.window.active = 1

    def clear(self):
        self.window.active = 0

    def __call__(self, now, delta):
        """The callback's bound on a step of delta from now, as ngspice would get it."""
        cell = self.ffi.new("double *", delta)
        self.library.clinc_sync(now, cell, 0.0, 0, 0, 0, self.ffi.NULL)
        return cell[0]


# one callback for the process, because ngspice keeps the last one that was set for every later run
@functools.cache
def step_bound():
    return StepBound()


def _register(shared):
    from InSpice.Spice.NgSpice.Shared import ffi

    callback = ffi.cast("GetSyncData *", step_bound().address())
    # InSpice leaves GetSyncData unset; its own source callbacks and user data are passed on unchanged
    if shared._ngspice_shared.ngSpice_Init_Sync(shared._get_vsrc_data_c, shared._get_isrc_data_c, callback,
                                                shared._ngspice_id, shared._self_c):
        raise SimulationFailed("ngSpice_Init_Sync refused the step callback")


class Session:
    """One libngspice instance, holding one deck at a time."""

    def __init__(self, corner, folder):
        from InSpice.Spice.NgSpice.Shared import NgSpiceShared

        logging.getLogger("InSpice").setLevel(logging.CRITICAL)
        self.corner = corner
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        os.chdir(self.folder)
        self.ngspice = NgSpiceShared.new_instance()
        _register(self.ngspice)
        self.runs = 0
        self.load_seconds = 0.0
        self.run_seconds = 0.0
        for command in settings(corner):
            self.command(command)

    def command(self, text):
        from InSpice.Spice.NgSpice.Shared import NgSpiceCommandError

        try:
            output = self.ngspice.exec_command(text)
        except NgSpiceCommandError as error:
            raise SimulationFailed(f"{text}: {self.ngspice.stderr.strip()[:400]}") from error
        return output

    def load(self, deck):
        from InSpice.Spice.NgSpice.Shared import NgSpiceCircuitError

        (self.folder / "deck.sp").write_text(deck)
        start = time.perf_counter()
        try:
            self.ngspice.load_circuit(deck)
        except NgSpiceCircuitError as error:
            raise SimulationFailed(f"deck does not load: {self.ngspice.stdout.strip()[-400:]}") from error
        problems = FAILURE.findall(self.ngspice.stdout + "\n" + self.ngspice.stderr)
        if problems:
            raise SimulationFailed(f"deck does not load: {problems[0]}")
        self.load_seconds += time.perf_counter() - start

    def alter(self, name, value):
        self.command(alter_command(name, value))

    def _vectors(self, names):
        plot = self.ngspice.plot(None, self.ngspice.last_plot)
        found = {}
        for name in names:
            key = name.lower()
            if key.startswith("v(") and key.endswith(")"):
                key = key[2:-1]
            elif key.startswith("i(") and key.endswith(")"):
                key = key[2:-1] + "#branch"
            if key not in plot:
                raise SimulationFailed(f"no vector {name} in plot {self.ngspice.last_plot}")
            found[name] = np.real(np.asarray(plot[key]._data, dtype=complex)).astype(float) \
                if np.iscomplexobj(plot[key]._data) else np.array(plot[key]._data, dtype=float)
        return found

    def _analysis(self, text, names, last=None):
        start = time.perf_counter()
        self.runs += 1
        try:
            self.command(text)
            log = self.ngspice.stderr
            problems = FAILURE.findall(log)
            if problems:
                raise SimulationFailed(f"{text}: {problems[0]}")
            vectors = self._vectors(names)
            if last is not None:
                end = vectors["time"][-1] if "time" in vectors else None
                if end is None or end < last * (1 - 1e-6):
                    raise SimulationFailed(f"{text}: stopped at {end} s")
            return vectors
        finally:
            self.command("destroy all")
            self.run_seconds += time.perf_counter() - start

    def tran(self, step, stop, names, start=0.0, window=None):
        """Transient with the step bounded; a failed run is tried again at half the step.

        With window = (begin, end, outside), the step is bounded by step from begin to end and by outside
        elsewhere; without it, by step throughout."""
        names = ["time", *[n for n in names if n != "time"]]
        final = float(f"{stop:.9g}")
        bound = step_bound()
        for attempt in (step, step / 2):
            if window is None:
                begin, end, outside = 0.0, final, attempt
            else:
                begin, end, outside = window[0], window[1], window[2] * attempt / step
            bound.set(begin, end, attempt, final)
            try:
                return self._analysis(f"tran {attempt:.6g} {stop:.9g} {start:.6g} {max(outside, attempt):.6g}",
                                      names, stop)
            except SimulationFailed as error:
                failure = error
            finally:
                bound.clear()
        raise failure

    def op(self, names):
        return {name: float(value[0]) for name, value in self._analysis("op", names).items()}

    def dc(self, source, begin, end, step, names):
        return self._analysis(f"dc {source} {begin:.6g} {end:.6g} {step:.6g}", names)

    def ac(self, frequency, names):
        from InSpice.Spice.NgSpice.Shared import NgSpiceCommandError

        self.runs += 1
        try:
            self.command(f"ac lin 1 {frequency:.6g} {frequency:.6g}")
            plot = self.ngspice.plot(None, self.ngspice.last_plot)
            return {name: complex(np.asarray(plot[name.lower()[2:-1] + "#branch"]._data)[0]) for name in names}
        except (KeyError, NgSpiceCommandError) as error:
            raise SimulationFailed(f"ac: {error}") from error
        finally:
            self.command("destroy all")


def _child(function, task, folder):
    log = os.open(Path(folder) / "worker.log", os.O_WRONLY | os.O_CREAT | os.O_TRUNC)
    os.dup2(log, 1)
    os.dup2(log, 2)
    code = 0
    try:
        function(task, folder)
    except BaseException:
        traceback.print_exc()
        code = 3
    # libngspice runs in this process, so its own usage is the task's CPU
    usage = resource.getrusage(resource.RUSAGE_SELF)
    Path(folder, "usage.json").write_text(json.dumps({"cpu_seconds": usage.ru_utime + usage.ru_stime,
                                                      "max_rss_kb": usage.ru_maxrss}))
    sys.stdout.flush()
    sys.stderr.flush()
    os._exit(code)


@dataclass
class Record:
    """One attempt of one task: its worker, wall times from the supervisor's start, and CPU."""

    name: str
    kind: str
    worker: str
    attempt: int
    status: str
    start: float
    end: float
    cpu_seconds: float | None
    max_rss_kb: int | None


class Supervisor:
    """Runs tasks in worker processes that it starts itself. A worker that dies is charged with its own task only."""

    def __init__(self, jobs, run_folder, retries=1, progress=None):
        self.jobs = max(1, jobs)
        self.run_folder = Path(run_folder)
        self.retries = retries
        self.progress = progress or Progress()
        self.context = multiprocessing.get_context("spawn")
        # numbered across runs, so that a second task list keeps the logs of the first
        self.workers = itertools.count(1)
        self.records = []
        self.held = {}
        self.origin = time.monotonic()

    def run(self, function, tasks, follow=None):
        """Returns {task name: (status, attempts)} with status 'done', 'failed' or 'crashed'.

        tasks are (name, task) pairs for function. follow(name, status), called as each task ends, returns
        further (name, function, task, rank) entries; the queue starts the lowest rank first, and the
        first list ranks before every follower."""
        order = itertools.count()
        queue = [((0,), next(order), name, function, task, 0) for name, task in tasks]
        heapq.heapify(queue)
        running = {}
        outcome = {}
        self.progress.start(len(queue))
        while queue or running:
            while queue and len(running) < self.slots():
                rank, _, name, work, task, runs = heapq.heappop(queue)
                running[self.start(name, work, task, runs)] = (rank, name, work, task, runs)
            for handle, status, used in self.wait(running):
                rank, name, work, task, runs = running.pop(handle)
                runs += used
                if status == "crashed" and runs <= self.retries:
                    heapq.heappush(queue, (rank, next(order), name, work, task, runs))
                    continue
                outcome[name] = (status, runs)
                self.progress.step(name, status)
                for entry in follow(name, status) if follow else ():
                    more, more_work, more_task, more_rank = entry
                    heapq.heappush(queue, ((1, *more_rank), next(order), more, more_work, more_task, 0))
                    self.progress.total += 1
        self.progress.finish()
        return outcome

    def slots(self):
        return self.jobs

    def start(self, name, work, task, runs):
        """Starts one attempt in a new worker process; returns the handle that wait() reports it by."""
        folder = self.run_folder / f"worker{next(self.workers)}"
        folder.mkdir(parents=True, exist_ok=True)
        process = self.context.Process(target=_child, args=(work, task, folder), name=name)
        process.start()
        self.held[process.sentinel] = (process, name, work, folder, runs, self.clock())
        return process.sentinel

    def wait(self, running):
        """Blocks until an attempt ends; records it and yields (handle, status, attempts used) for each that has."""
        for sentinel in multiprocessing.connection.wait(list(running)):
            process, name, work, folder, runs, started = self.held.pop(sentinel)
            process.join()
            status = {0: "done", 3: "failed"}.get(process.exitcode, "crashed")
            self.records.append(self.record(name, work, folder, runs + 1, status, started, self.clock()))
            yield sentinel, status, 1

    def close(self):
        pass

    def clock(self):
        return time.monotonic() - self.origin

    def record(self, name, work, folder, attempt, status, started, ended):
        try:
            usage = json.loads((folder / "usage.json").read_text())
            cpu, rss = float(usage["cpu_seconds"]), int(usage["max_rss_kb"])
        except (OSError, ValueError, KeyError, TypeError):
            # a worker that was killed writes no usage, so its CPU stays unknown
            cpu, rss = None, None
        return Record(name=name, kind=f"{work.__module__}.{work.__name__}", worker=folder.name, attempt=attempt,
                      status=status, start=started, end=ended, cpu_seconds=cpu, max_rss_kb=rss)


def write_records(path, records):
    """Every attempt of every task as CSV, for the run report."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    names = [field.name for field in fields(Record)]
    with path.open("w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(names)
        for record in records:
            writer.writerow(["" if getattr(record, name) is None else
                             (f"{getattr(record, name):.3f}" if isinstance(getattr(record, name), float)
                              else getattr(record, name)) for name in names])


class Progress:
    def __init__(self, stream=None):
        self.stream = stream or sys.stderr
        self.done = 0
        self.total = 0
        self.tty = hasattr(self.stream, "isatty") and self.stream.isatty()

    def start(self, total):
        self.done, self.total = 0, total

    def step(self, name, status):
        self.done += 1
        line = f"{self.done}/{self.total} tasks  {name} {status}"
        if self.tty:
            self.stream.write(f"\r\033[K{line}")
        else:
            self.stream.write(line + "\n")
        self.stream.flush()

    def finish(self):
        if self.tty and self.total:
            self.stream.write("\n")
            self.stream.flush()
