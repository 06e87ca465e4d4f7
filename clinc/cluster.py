import ctypes
import itertools
import multiprocessing
import os
import re
import signal
import time
from pathlib import Path

from .engine import Supervisor, _child

PR_SET_PDEATHSIG = 1


class ClusterError(RuntimeError):
    pass


def check_allowed_failures(value, retries):
    if value != retries:
        raise ClusterError(f"the scheduler's allowed-failures is {value} and must be {retries}, the retries of a "
                           f"task; start it with DASK_DISTRIBUTED__SCHEDULER__ALLOWED_FAILURES={retries}")


def runs_of(folder):
    """The run folders of one submission that exist, in the order of its runs."""
    found = []
    for index in itertools.count(1):
        here = folder if index == 1 else folder.with_name(f"{folder.name}-{index}")
        if not here.is_dir():
            return found
        found.append(here)


def _session(parent, work, task, folder):
    # a session outlives a killed worker otherwise, and would write the same shard as the rerun
    ctypes.CDLL(None, use_errno=True).prctl(PR_SET_PDEATHSIG, signal.SIGKILL)
    if os.getppid() != parent:
        os._exit(1)
    _child(work, task, folder)


def attempt(work, task, folder, limit):
    """One run of a submission on a Dask worker, in a session process of its own.

    The scheduler starts a submission again when the worker that held it is lost, so a run takes the
    submission's folder, or the next free one after the folders of the lost runs. Returns the run's
    index, the session's exit code and its seconds; the code is None when the lost runs used up limit."""
    if multiprocessing.current_process().daemon:
        raise RuntimeError("the Dask worker is a daemon process, which can't start a session; start the workers "
                           "with DASK_DISTRIBUTED__WORKER__DAEMON=False")
    folder = Path(folder)
    index = len(runs_of(folder)) + 1
    if index > limit:
        return index, None, 0.0
    here = folder if index == 1 else folder.with_name(f"{folder.name}-{index}")
    here.mkdir(parents=True)
    begin = time.monotonic()
    process = multiprocessing.get_context("spawn").Process(target=_session, args=(os.getpid(), work, task, here))
    process.start()
    process.join()
    return index, process.exitcode, time.monotonic() - begin


class DaskSupervisor(Supervisor):
    """Sends the tasks to a Dask distributed scheduler, as many at a time as its workers have threads.

    A child that crashes in a live worker is submitted once more by this client, and a worker that is
    lost is replaced by the scheduler under its allowed-failures, which must equal retries."""

    def __init__(self, address, run_folder, retries=1, progress=None):
        try:
            import distributed
        except ImportError as error:
            raise ClusterError(f"--scheduler needs the package distributed ({error}); "
                               "install CLINC with pip install -e '.[cluster]'") from None

        super().__init__(1, run_folder, retries, progress)
        try:
            self.client = distributed.Client(address)
        except OSError as error:
            raise ClusterError(f"no Dask scheduler at {address}: {error}") from None
        try:
            # a lambda is sent by value, so the scheduler needs no CLINC
            check_allowed_failures(self.client.run_on_scheduler(lambda dask_scheduler: dask_scheduler.allowed_failures),
                                   retries)
        except ClusterError:
            self.client.close()
            raise
        self.address = address
        self.jobs = sum(self.client.nthreads().values())

        # a folder left by an earlier run would pass for a lost run of this one, so numbering goes on after it
        numbers = [int(match[1]) for path in self.run_folder.glob("worker*")
                   if (match := re.fullmatch(r"worker(\d+)(-\d+)?", path.name))]
        self.workers = itertools.count(max(numbers, default=0) + 1)

    def slots(self):
        threads = sum(self.client.nthreads().values())
        if not threads:
            self.client.wait_for_workers(1)
            threads = sum(self.client.nthreads().values())
        return threads

    def start(self, name, work, task, runs):
        folder = self.run_folder / f"worker{next(self.workers)}"
        folder.parent.mkdir(parents=True, exist_ok=True)
        key = f"{name} {folder.name}"
        future = self.client.submit(attempt, work, task, str(folder), self.retries + 1 - runs, key=key)
        self.held[key] = (future, name, work, folder, runs, self.clock())
        return key

    def wait(self, running):
        import distributed

        futures = [self.held[key][0] for key in running]
        for future in distributed.wait(futures, return_when="FIRST_COMPLETED").done:
            _, name, work, folder, runs, submitted = self.held.pop(future.key)
            try:
                index, code, seconds = future.result()
            except distributed.KilledWorker:
                # the scheduler has spent every run of the submission, also one lost before it took a folder
                lost, code, seconds = runs_of(folder), None, 0.0
                used = max(len(lost), self.retries + 1 - runs)
            except Exception as error:
                raise ClusterError(f"{name}: {type(error).__name__}: {error}") from None
            else:
                lost = runs_of(folder)[:index - 1]
                used = index if code is not None else len(lost)
            ended = self.clock()
            began = ended - seconds

            # lost runs are known only by their folders, so their span is the time until the last run began
            for number, here in enumerate(lost, 1):
                self.records.append(self.record(name, work, here, runs + number, "crashed", submitted, began))
            if code is None:
                yield future.key, "crashed", used
                continue
            status = {0: "done", 3: "failed"}.get(code, "crashed")
            here = folder if index == 1 else folder.with_name(f"{folder.name}-{index}")
            self.records.append(self.record(name, work, here, runs + index, status, began, ended))
            yield future.key, status, used

    def close(self):
        self.client.close()
