import io
import os
import shutil
import signal
import subprocess
import sys
import threading
import time
from pathlib import Path

import dask
import pytest
from distributed import LocalCluster

from clinc.cli import main
from clinc.cluster import ClusterError, DaskSupervisor, check_allowed_failures
from clinc.engine import Progress, Supervisor

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent

# a hang fails the test instead of holding up CI
PATIENCE = 120


@pytest.fixture(scope="module")
def cluster():
    with pytest.MonkeyPatch.context() as patch:
        # the nanny spawns every worker, also a restarted one, with this process's sys.path
        patch.syspath_prepend(str(CASES / "cluster"))
        patch.syspath_prepend(str(CASES / "core"))
        with dask.config.set({"distributed.scheduler.allowed-failures": 1, "distributed.worker.daemon": False}):
            with LocalCluster(n_workers=2, threads_per_worker=1, processes=True, dashboard_address=":0") as local:
                yield local


def supervised(cluster, folder):
    return DaskSupervisor(cluster.scheduler_address, folder, progress=Progress(io.StringIO()))


def waited_for(condition):
    deadline = time.monotonic() + PATIENCE
    while not condition():
        assert time.monotonic() < deadline, "the cluster did not get there"
        time.sleep(0.05)


def alive(pid):
    try:
        return Path(f"/proc/{pid}/stat").read_text().split(") ")[1][0] != "Z"
    except (FileNotFoundError, IndexError):
        return False


def shard_tasks(out, gate):
    values = {"nand3": 3, "inv": 1, "buf": 2, "nor2": 5}
    return [(name, (name, value, str(out), str(gate) if name == "nand3" else None)) for name, value in values.items()]


def test_lost_worker_costs_its_own_task_one_retry(cluster, tmp_path):
    from cluster_tasks import shard

    local_out, out, gate, opened = (tmp_path / name for name in ("local-out", "out", "gate", "opened"))
    for folder in (local_out, out, gate, opened):
        folder.mkdir()
    (opened / "open").touch()
    local = Supervisor(2, tmp_path / "local-run", progress=Progress(io.StringIO()))
    assert set(local.run(shard, shard_tasks(local_out, opened)).values()) == {("done", 1)}

    supervisor = supervised(cluster, tmp_path / "run")
    outcome, errors = {}, []

    def background():
        try:
            outcome.update(supervisor.run(shard, shard_tasks(out, gate)))
        except Exception as error:
            errors.append(error)

    thread = threading.Thread(target=background, daemon=True)
    thread.start()
    try:
        waited_for(lambda: (gate / "held").exists())
        held, session = map(int, (gate / "held").read_text().split())
        assert held in {nanny.pid for nanny in cluster.workers.values()}
        os.kill(held, signal.SIGKILL)

        # the session dies with its worker, and the scheduler starts the task again in another one
        waited_for(lambda: not alive(session))
        waited_for(lambda: int((gate / "held").read_text().split()[0]) != held)
        (gate / "open").touch()
        thread.join(PATIENCE)
    finally:
        (gate / "open").touch()
        supervisor.close()
    assert not thread.is_alive() and not errors

    assert outcome == {"nand3": ("done", 2), "inv": ("done", 1), "buf": ("done", 1), "nor2": ("done", 1)}
    records = sorted(supervisor.records, key=lambda record: (record.name, record.attempt))
    assert [(record.name, record.attempt, record.status) for record in records] == [
        ("buf", 1, "done"), ("inv", 1, "done"), ("nand3", 1, "crashed"), ("nand3", 2, "done"), ("nor2", 1, "done")]
    assert [record.worker for record in records if record.name == "nand3"] == ["worker1", "worker1-2"]
    assert [record.name for record in records if record.cpu_seconds is None] == ["nand3"]
    assert all(0 <= record.start <= record.end for record in records)

    written = sorted(path.name for path in local_out.iterdir())
    assert written == sorted(path.name for path in out.iterdir()) == ["buf.json", "inv.json", "nand3.json", "nor2.json"]
    for name in written:
        assert (out / name).read_bytes() == (local_out / name).read_bytes()


def test_follower_is_queued_after_its_leader_ends(cluster, tmp_path):
    from cluster_tasks import copy, shard

    out = tmp_path / "out"
    out.mkdir()

    def follow(name, status):
        if status != "done" or "/" in name:
            return []
        return [(f"{name}/copy", copy, (name, f"{name}-copy", str(out)), (0.0,))]

    supervisor = supervised(cluster, tmp_path / "run")
    try:
        outcome = supervisor.run(shard, [("inv", ("inv", 1, str(out), None)), ("buf", ("buf", 2, str(out), None))],
                                 follow)
    finally:
        supervisor.close()
    assert outcome == {"inv": ("done", 1), "buf": ("done", 1), "inv/copy": ("done", 1), "buf/copy": ("done", 1)}
    records = {record.name: record for record in supervisor.records}
    assert records["inv/copy"].start >= records["inv"].end
    assert records["buf/copy"].start >= records["buf"].end
    assert sorted(path.name for path in out.iterdir()) == ["buf-copy.json", "buf.json", "inv-copy.json", "inv.json"]


def test_crashed_session_is_submitted_once_more(cluster, tmp_path):
    from supervised_tasks import work

    supervisor = supervised(cluster, tmp_path / "run")
    try:
        outcome = supervisor.run(work, [("nand3", "killed"), ("inv", "healthy"), ("buf", "raising")])
    finally:
        supervisor.close()
    assert outcome == {"nand3": ("crashed", 2), "inv": ("done", 1), "buf": ("failed", 1)}
    crashed = [record for record in supervisor.records if record.name == "nand3"]
    assert [record.attempt for record in crashed] == [1, 2]
    assert all(record.cpu_seconds is None for record in crashed)
    assert len({record.worker for record in crashed}) == 2


def test_numbering_goes_on_after_an_earlier_run(cluster, tmp_path):
    for name in ("worker3", "worker7-2", "verify-noise"):
        (tmp_path / "run" / name).mkdir(parents=True)
    supervisor = supervised(cluster, tmp_path / "run")
    supervisor.close()
    assert next(supervisor.workers) == 8


def test_allowed_failures_must_be_one():
    check_allowed_failures(1, 1)
    with pytest.raises(ClusterError, match="allowed-failures is 3 and must be 1"):
        check_allowed_failures(3, 1)


def test_run_refuses_a_scheduler_with_other_allowed_failures(tmp_path, capsys):
    root = tmp_path / "root"
    shutil.copytree(ROOT / "signoff", root / "signoff")
    with dask.config.set({"distributed.scheduler.allowed-failures": 3}):
        with LocalCluster(n_workers=0, processes=True, dashboard_address=":0") as local:
            code = main(["--root", str(root), "run", "--kit", "sky130", "--scheduler", local.scheduler_address])
    out, err = capsys.readouterr()
    assert code == 2 and out == ""
    assert err.startswith("clinc: the scheduler's allowed-failures is 3 and must be 1")
    assert not (root / "build").exists()


def test_a_daemon_worker_stops_the_run(tmp_path):
    with dask.config.set({"distributed.scheduler.allowed-failures": 1, "distributed.worker.daemon": True}):
        with LocalCluster(n_workers=1, threads_per_worker=1, processes=True, dashboard_address=":0") as local:
            supervisor = supervised(local, tmp_path / "run")
            try:
                with pytest.raises(ClusterError, match="DASK_DISTRIBUTED__WORKER__DAEMON=False"):
                    supervisor.run(print, [("inv", "healthy")])
            finally:
                supervisor.close()


def test_a_local_run_loads_no_dask():
    program = ("import sys; import clinc.cli, clinc.engine, clinc.verify.noise; "
               "print(sorted(name for name in sys.modules if name.split('.')[0] in ('dask', 'distributed')))")
    done = subprocess.run([sys.executable, "-c", program], cwd=ROOT, capture_output=True, text=True, check=True)
    assert done.stdout.strip() == "[]"
