import os
import signal
from pathlib import Path


def work(task, folder):
    Path(folder, "started").write_text(task)
    if task == "killed":
        os.kill(os.getpid(), signal.SIGKILL)
    if task == "raising":
        raise RuntimeError(f"task {task} gives up")
    Path(folder, "finished").write_text(task)


def second(task, folder):
    Path(folder, "started").write_text(task)
    Path(folder, "finished").write_text(task)
