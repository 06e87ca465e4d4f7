import io
import math
from dataclasses import dataclass
from pathlib import Path

import pytest

from clinc.engine import (DECKS, Progress, Session, SimulationFailed, Supervisor, batch, options, settings,
                          stepped_op)
from clinc.measure import crossing

CASES = Path(__file__).parent / "cases" / "core"

RC_DECK = """rc low-pass, 1 kohm and 1 nF
v1 in 0 pwl(0 0 1n 1)
r1 in out 1k
c1 out 0 1n
.end
"""

BROKEN_DECK = """rc low-pass with an unknown subcircuit
v1 in 0 pwl(0 0 1n 1)
x1 in out nosuch
c1 out 0 1n
.end
"""


DIODE_DECK = """diode behind a resistor
v1 in 0 1
r1 in out 10k
d1 out 0 dfwd
.model dfwd d is=1e-14
.option reltol=1e-7
.end
"""

# two sources that hold one node at different voltages have no operating point by any method
CLASHING_DECK = """two sources on one node
v1 a 0 1
v2 a 0 2
r1 a 0 1k
.end
"""


@dataclass(frozen=True)
class TestCorner:
    __test__ = False

    init: tuple = ()
    vdd: float = 1.8


# supervisor

@pytest.fixture
def work(monkeypatch):
    # spawned workers import the task function by module name, with the parent's sys.path
    monkeypatch.syspath_prepend(str(CASES))
    from supervised_tasks import work

    return work


def test_killed_worker_is_retried_once_then_crashed(tmp_path, work):
    stream = io.StringIO()
    supervisor = Supervisor(2, tmp_path / "run", progress=Progress(stream))
    outcome = supervisor.run(work, [("inv", "healthy"), ("nand3", "killed"), ("buf", "raising")])
    assert outcome == {"inv": ("done", 1), "nand3": ("crashed", 2), "buf": ("failed", 1)}

    folders = sorted((tmp_path / "run").iterdir())
    assert [folder.name for folder in folders] == ["worker1", "worker2", "worker3", "worker4"]
    started = [(folder / "started").read_text() for folder in folders]
    assert sorted(started) == ["healthy", "killed", "killed", "raising"]
    finished = [(folder / "finished").read_text() for folder in folders if (folder / "finished").is_file()]
    assert finished == ["healthy"]
    logs = "".join((folder / "worker.log").read_text() for folder in folders)
    assert "RuntimeError: task raising gives up" in logs

    lines = stream.getvalue().splitlines()
    assert len(lines) == 3
    assert [line.split()[0] for line in lines] == ["1/3", "2/3", "3/3"]
    assert sorted(line.split("tasks  ")[1] for line in lines) == ["buf failed", "inv done", "nand3 crashed"]


def test_failed_task_is_not_retried(tmp_path, work):
    supervisor = Supervisor(1, tmp_path / "run", retries=1, progress=Progress(io.StringIO()))
    assert supervisor.run(work, [("buf", "raising")]) == {"buf": ("failed", 1)}
    assert [folder.name for folder in (tmp_path / "run").iterdir()] == ["worker1"]


# progress

def test_progress_on_a_plain_stream():
    stream = io.StringIO()
    progress = Progress(stream)
    progress.start(2)
    progress.step("sky130/tt/sky130_fd_sc_hd__inv_1", "done")
    progress.step("ihp/tt/sg13g2_inv_1", "failed")
    progress.finish()
    assert stream.getvalue() == ("1/2 tasks  sky130/tt/sky130_fd_sc_hd__inv_1 done\n"
                                 "2/2 tasks  ihp/tt/sg13g2_inv_1 failed\n")


def test_progress_on_a_terminal_rewrites_one_line():
    class Terminal(io.StringIO):
        def isatty(self):
            return True

    stream = Terminal()
    progress = Progress(stream)
    progress.start(2)
    progress.step("a", "done")
    progress.step("b", "done")
    progress.finish()
    assert stream.getvalue() == "\r\033[K1/2 tasks  a done\r\033[K2/2 tasks  b done\n"


# ngspice session

def test_rc_time_constant(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    session = Session(TestCorner(), tmp_path / "session")
    session.load(RC_DECK)
    assert (tmp_path / "session" / "deck.sp").read_text() == RC_DECK
    vectors = session.tran(10e-9, 5e-6, ["v(out)"])
    time, out = vectors["time"], vectors["v(out)"]
    assert time[-1] == pytest.approx(5e-6)

    # the ramp of the source reaches half way at 0.5 ns
    tau = crossing(time, out, 1 - math.exp(-1), True) - 0.5e-9
    assert tau == pytest.approx(1e-6, rel=0.01)
    rise = crossing(time, out, 0.9, True) - crossing(time, out, 0.1, True)
    assert rise == pytest.approx(1e-6 * math.log(9), rel=0.01)
    assert out[-1] == pytest.approx(1 - math.exp(-5), rel=0.01)
    assert session.runs == 1


def test_deck_with_an_error_raises(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    session = Session(TestCorner(), tmp_path / "session")
    with pytest.raises(SimulationFailed, match="deck does not load"):
        session.load(BROKEN_DECK)


def test_missing_vector_raises(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    session = Session(TestCorner(), tmp_path / "session")
    session.load(RC_DECK)
    with pytest.raises(SimulationFailed, match="no vector v\\(nowhere\\)"):
        session.tran(10e-9, 1e-7, ["v(nowhere)"])


# deck options and batch runs

def test_every_deck_takes_the_one_option_block():
    for name in ("cell.sp", "second.sp", "path.sp"):
        assert (DECKS / name).read_text().count("${options}") == 1
    others = [path.name for path in DECKS.glob("*.sp") if path.name != "options.sp"]
    assert len(others) >= 3
    assert not [name for name in others if ".option" in (DECKS / name).read_text().lower()]


def test_option_block():
    assert options(TestCorner(vdd=1.2)).splitlines() == [
        ".option seed=1", ".option noinit klu method=gear reltol=1e-4 chgtol=1e-16 trtol=1 abstol=1.2e-09 gmin=1e-12"]
    assert options(TestCorner(), gmin=1e-15).endswith(" abstol=1.8e-09 gmin=1e-15")


def test_settings_open_with_the_corner_lines():
    corner = TestCorner(init=("set ngbehavior=hsa",))
    assert settings(corner) == ["set num_threads=1", "set ng_nomodcheck", "set ngbehavior=hsa"]


def test_batch_run_prints_a_measure(tmp_path):
    deck = RC_DECK.replace(".end\n", ".control\ntran 10n 5u\nmeas tran vend find v(out) at=5u\nquit\n.endc\n.end\n")
    text = batch(TestCorner(), tmp_path, "rc", deck)
    assert float(text.split("vend")[1].split("=")[1].split()[0]) == pytest.approx(1 - math.exp(-5), rel=0.01)
    assert (tmp_path / "rc.out").read_text() == text
    assert (tmp_path / ".spiceinit").read_text() == "set num_threads=1\nset ng_nomodcheck\n"


def test_batch_run_with_an_error_raises(tmp_path):
    deck = BROKEN_DECK.replace(".end\n", ".control\ntran 10n 5u\nquit\n.endc\n.end\n")
    with pytest.raises(SimulationFailed, match=rf"ngspice failed on {tmp_path / 'broken.sp'}"):
        batch(TestCorner(), tmp_path, "broken", deck)
    assert (tmp_path / "broken.out").is_file()


def test_followers_start_as_their_task_ends_lowest_rank_first(tmp_path, work, monkeypatch):
    from supervised_tasks import second

    def follow(name, status):
        if status != "done" or "/" in name:
            return []
        return [(f"{name}/cheap", second, f"{name}-cheap", (-1.0,)), (f"{name}/dear", second, f"{name}-dear", (-5.0,))]

    supervisor = Supervisor(1, tmp_path / "run", progress=Progress(io.StringIO()))
    outcome = supervisor.run(work, [("inv", "healthy"), ("buf", "raising")], follow)
    assert outcome == {"inv": ("done", 1), "buf": ("failed", 1), "inv/dear": ("done", 1), "inv/cheap": ("done", 1)}

    # the first list runs before any follower, and the dearer follower before the cheaper one
    started = [(folder / "started").read_text() for folder in
               sorted((tmp_path / "run").iterdir(), key=lambda folder: int(folder.name.removeprefix("worker")))]
    assert started == ["healthy", "raising", "inv-dear", "inv-cheap"]


def test_records_hold_every_attempt_with_its_cpu(tmp_path, work):
    from clinc.engine import write_records

    supervisor = Supervisor(2, tmp_path / "run", progress=Progress(io.StringIO()))
    supervisor.run(work, [("inv", "healthy"), ("nand3", "killed")])
    records = sorted(supervisor.records, key=lambda record: (record.name, record.attempt))
    assert [(record.name, record.attempt, record.status) for record in records] == [
        ("inv", 1, "done"), ("nand3", 1, "crashed"), ("nand3", 2, "crashed")]
    assert all(record.kind == "supervised_tasks.work" for record in records)
    assert records[0].cpu_seconds > 0 and records[0].max_rss_kb > 0
    # a killed worker leaves no usage behind, so its CPU is unknown rather than zero
    assert records[1].cpu_seconds is None and records[2].cpu_seconds is None
    assert all(0 <= record.start <= record.end for record in records)

    path = tmp_path / "tasks.csv"
    write_records(path, supervisor.records)
    lines = path.read_text().splitlines()
    assert lines[0] == "name,kind,worker,attempt,status,start,end,cpu_seconds,max_rss_kb"
    assert len(lines) == 4 and any(line.startswith("nand3,") and line.endswith(",,") for line in lines)


# source stepping in a batch run

def test_stepped_op_agrees_with_newton(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    session = Session(TestCorner(), tmp_path / "session")
    session.load(DIODE_DECK)
    newton = session.op(["v(out)", "i(v1)"])

    # noopiter skips the Newton run, so that the solution comes from source stepping
    stepped = stepped_op(TestCorner(), tmp_path / "stepped", "diode", DIODE_DECK, ["option noopiter"],
                         ["v(out)", "i(v1)"])
    assert "Source stepping completed" in (tmp_path / "stepped" / "diode.out").read_text()
    assert 0.5 < stepped["v(out)"] < 0.8
    for name in newton:
        assert stepped[name] == pytest.approx(newton[name], rel=1e-5)


def test_stepped_op_takes_the_commands_first(tmp_path):
    stepped = stepped_op(TestCorner(), tmp_path, "diode", DIODE_DECK, ["alter v1 = 0"], ["v(out)"])
    assert abs(stepped["v(out)"]) < 1e-9


def test_stepped_op_without_a_solution_fails(tmp_path):
    with pytest.raises(SimulationFailed, match="singular matrix|source stepping failed"):
        stepped_op(TestCorner(), tmp_path, "clash", CLASHING_DECK, [], ["v(a)"])


def test_stepped_op_of_a_missing_vector_fails(tmp_path):
    with pytest.raises(SimulationFailed, match="printed no"):
        stepped_op(TestCorner(), tmp_path, "diode", DIODE_DECK, [], ["v(out)", "v(nowhere)"])


def test_stepped_op_of_a_deck_without_an_end_fails(tmp_path):
    with pytest.raises(SimulationFailed, match="does not close with .end"):
        stepped_op(TestCorner(), tmp_path, "diode", DIODE_DECK.replace(".end\n", ""), [], ["v(out)"])


# the step window

def test_a_step_window_bounds_the_step_inside_it_only(tmp_path, monkeypatch):
    import numpy as np

    monkeypatch.chdir(tmp_path)
    session = Session(TestCorner(), tmp_path / "session")
    session.load(RC_DECK)
    vectors = session.tran(10e-9, 5e-6, ["v(out)"], window=(1e-6, 2e-6, 500e-9))
    time = vectors["time"]
    steps, starts = np.diff(time), time[:-1]
    inside = (starts >= 1e-6) & (starts < 2e-6)
    assert steps[inside].max() <= 10e-9 * (1 + 1e-9)
    assert steps[starts >= 2e-6].max() > 50e-9 and steps.max() <= 500e-9 * (1 + 1e-9)
    assert time[-1] == pytest.approx(5e-6, rel=1e-12)
    # the same run with the fine bound throughout keeps it everywhere
    whole = np.diff(session.tran(10e-9, 5e-6, ["v(out)"])["time"])
    assert whole.max() <= 10e-9 * (1 + 1e-9) and whole.size > steps.size


@pytest.mark.parametrize("stop", [1.234567891e-6, 3.3e-6, 5e-6, 7.77777777e-6])
def test_a_run_under_the_step_callback_ends_at_its_final_time(tmp_path, monkeypatch, stop):
    monkeypatch.chdir(tmp_path)
    session = Session(TestCorner(), tmp_path / "session")
    session.load(RC_DECK)
    for window in (None, (0.2e-6, 0.4e-6, 100e-9)):
        time = session.tran(10e-9, stop, ["v(out)"], window=window)["time"]
        assert time[-1] == pytest.approx(stop, rel=1e-12)


def test_the_step_bound_caps_inside_its_window_and_stops_the_last_step_short():
    from clinc.engine import LAST_STEP_ULPS, step_bound

    bound = step_bound()
    bound.clear()
    assert bound(1e-10, 5e-12) == 5e-12
    bound.set(1e-10, 2e-10, 1e-12, 1e-9)
    try:
        for now, expected in ((1e-10, 1e-12), (1.5e-10, 1e-12), (2e-10, 5e-12), (0.5e-10, 5e-12)):
            assert bound(now, 5e-12) == expected
        # a coarse step that starts ahead of the window ends at its opening, and one a fine step away takes that
        assert bound(0.98e-10, 5e-12) == pytest.approx(0.02e-10, rel=1e-9)
        assert bound(0.999e-10, 5e-12) == 1e-12
        assert bound(1e-9 - 3e-12, 5e-12) == 1e-9 - (1e-9 - 3e-12) - LAST_STEP_ULPS * math.ulp(1e-9)
        assert bound(1e-9 - 3e-12, 1e-12) == 1e-12
    finally:
        bound.clear()
    assert bound(1e-9 - 3e-12, 5e-12) == 5e-12


@pytest.mark.parametrize("begin, end, fine, final", [
    (float("nan"), 2e-10, 1e-12, 1e-9), (1e-10, float("inf"), 1e-12, 1e-9), (1e-10, 2e-10, 0.0, 1e-9),
    (1e-10, 2e-10, 1e-12, -1e-9)])
def test_a_garbled_step_window_fails(begin, end, fine, final):
    from clinc.engine import step_bound

    with pytest.raises(SimulationFailed, match="step window"):
        step_bound().set(begin, end, fine, final)


def test_a_missing_step_library_fails(tmp_path):
    from clinc.engine import StepBound

    with pytest.raises(SimulationFailed, match="library .* is missing"):
        StepBound(tmp_path / "nowhere.so")


def test_runs_of_many_ends_and_windows_all_end_at_their_final_time(tmp_path, monkeypatch):
    import numpy as np

    monkeypatch.chdir(tmp_path)
    session = Session(TestCorner(), tmp_path / "session")
    session.load(RC_DECK)
    draw = np.random.default_rng(7)
    for stop, begin, width, step in zip(10 ** draw.uniform(-7, -5, 200), draw.uniform(0, 1, 200),
                                        draw.uniform(0.01, 1, 200), 10 ** draw.uniform(-3, -1.5, 200)):
        window = (begin * stop, (begin + width) * stop, 20 * step * stop)
        time = session.tran(step * stop, stop, ["v(out)"], window=window)["time"]
        assert time[-1] == pytest.approx(stop, rel=1e-12)
