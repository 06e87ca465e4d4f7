import resource
import time
from pathlib import Path

from . import cells, corners, netlists
from .engine import Session, batch as batch_run
from .measure import crossing, ramp
from .testbench import Bench
from .testbench import deck as cell_deck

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


def measure(root, kit_name, cell_name, folder, runs, batch_points):
    corner = corners.resolve(kit_name, "tt", root)
    netlist = netlists.path(corner.kit, "tt", cell_name, root)
    if not netlist.is_file():
        raise BenchmarkError(f"no netlist {netlist}; python -m clinc run --kit {kit_name} --cell {cell_name} writes it")
    try:
        cell = cells.describe(corner.kit, cell_name, netlist)
    except cells.CellError as error:
        raise BenchmarkError(str(error)) from None
    (folder / "batch").mkdir(parents=True, exist_ok=True)
    found = {"kit": kit_name, "cell": cell_name, "runs": runs, "batch_points": batch_points}
    found.update({f"shared_{key}": value for key, value in shared(corner, cell, netlist, folder / "shared", runs).items()})
    found.update({f"batch_{key}": value for key, value in batch(corner, cell, netlist, folder / "batch", batch_points).items()})
    return found


def run(root, kit_name, cell_name, runs=2000, batch_points=20):
    root = Path(root).resolve()
    folder, report = output_paths(root, kit_name)
    found = measure(root, kit_name, cell_name, folder, runs, batch_points)
    text = "".join(f"{key} {value:.4g}\n" if isinstance(value, float) else f"{key} {value}\n"
                   for key, value in found.items())
    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text(text)
    return report, text
