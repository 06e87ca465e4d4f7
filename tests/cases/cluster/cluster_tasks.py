import json
import os
import time
from pathlib import Path


def shard(task, folder):
    name, value, out, gate = task
    if gate:
        # the pids of the Dask worker that holds the task and of its session, renamed into place so that they
        # are never read half written
        Path(gate, "held.part").write_text(f"{os.getppid()} {os.getpid()}")
        Path(gate, "held.part").rename(Path(gate, "held"))
        while not Path(gate, "open").exists():
            time.sleep(0.05)
    text = json.dumps({"name": name, "value": value, "square": value * value}, indent=1, sort_keys=True)
    Path(out, f"{name}.json").write_text(text + "\n")


def copy(task, folder):
    leader, name, out = task
    entry = json.loads(Path(out, f"{leader}.json").read_text())
    Path(out, f"{name}.json").write_text(json.dumps({"leader": entry, "name": name}, sort_keys=True) + "\n")


def crash(task, folder):
    os.kill(os.getpid(), 9)
