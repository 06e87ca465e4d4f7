import json
import os
import time
from pathlib import Path

from . import cells, corners, netlists, timing
from .engine import Session
from .testbench import Bench


def shard_path(root, kit_name, corner_name, cell):
    return Path(root).resolve() / "build" / "shards" / kit_name / corner_name / f"{cell}.json"


def kit_indices(liberty, cell):
    """Index values of the kit's own tables of a cell, as {(input, output): {"cell_rise": (slews, loads), ...}}."""
    from .header import read_cell_indices

    found = {}
    for (related, pin, table), (index_1, index_2) in read_cell_indices(liberty, cell).items():
        if table in ("cell_rise", "cell_fall"):
            found.setdefault((related, pin), {})[table] = (list(index_1), list(index_2))
    return found


def _write(path, data):
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_suffix(".tmp")
    temporary.write_text(json.dumps(data, indent=1, sort_keys=True))
    os.replace(temporary, path)


def _setting(root, kit_name, corner_name, cell_name):
    from .header import read_header

    corner = corners.resolve(kit_name, corner_name, root)
    shipped = corner.kit.shipped_liberty(corner)
    netlist = netlists.path(corner.kit, corner_name, cell_name, root)
    cell = cells.describe(corner.kit, cell_name, netlist)
    thresholds = timing.Thresholds.from_header(read_header(shipped))
    return corner, shipped, netlist, cell, thresholds


def part_name(pin, output, input_high, state=None):
    """A noise task as A-Y_low, or A0-X_low@A1=0,S=0 for an input that the output follows in several side
    states."""
    return f"{pin}-{output}_{'high' if input_high else 'low'}" + (f"@{state}" if state else "")


def part_path(root, kit_name, corner_name, cell, pin, output, input_high, state=None):
    name = part_name(pin, output, input_high, state)
    return shard_path(root, kit_name, corner_name, cell).with_suffix("") / f"{name}.json"


def task(job, folder):
    """Timing and power of one (kit, corner, cell): loads the corner once and sweeps every arc."""
    root, kit_name, corner_name, cell_name = job
    start = time.perf_counter()
    corner, shipped, netlist, cell, thresholds = _setting(root, kit_name, corner_name, cell_name)
    session = Session(corner, folder)
    bench = Bench(session, corner, cell, netlist)
    witness = bench.witness()
    result = timing.characterise(bench, cell, kit_indices(shipped, cell_name), thresholds)
    shard = {
        "kit": kit_name, "corner": corner_name, "cell": cell_name, "library": corner.library_name,
        "area": cell.area, "pg_pins": {port: {"pg_type": corner.kit.pg_types[port], "voltage_name": port} for port in cell.supplies},
        "pins": result["pins"], "leakage": result["leakage"], "timing": result["timing"],
        "internal_power": result["internal_power"], "noise": [], "witness": witness, "failed": result["failed"],
        "comments": result["comments"],
        "runs": session.runs, "load_seconds": session.load_seconds, "run_seconds": session.run_seconds,
        "seconds": time.perf_counter() - start,
    }
    _write(shard_path(root, kit_name, corner_name, cell_name), shard)


def noise_task(job, folder):
    """Noise tables of one input of a cell at one rest level, from the timing tables of its shard."""
    from . import noise

    root, kit_name, corner_name, cell_name, pin, output, input_high, state = job
    start = time.perf_counter()
    corner, shipped, netlist, cell, thresholds = _setting(root, kit_name, corner_name, cell_name)
    shard = json.loads(shard_path(root, kit_name, corner_name, cell_name).read_text())
    session = Session(corner, folder)
    bench = Bench(session, corner, cell, netlist)
    witness = bench.witness()
    loads = {key: value["cell_rise"][1] for key, value in kit_indices(shipped, cell_name).items()}
    account = noise.Account()
    entry, failed = noise.characterise_rest(bench, cell, pin, output, input_high, shard["timing"], loads, thresholds,
                                            account, state)
    _write(part_path(root, kit_name, corner_name, cell_name, pin, output, input_high, state),
           {"entry": entry, "failed": failed, "witness": witness, "runs": session.runs, "load_seconds": session.load_seconds,
            "run_seconds": session.run_seconds, "seconds": time.perf_counter() - start,
            "tables": noise.table_names(cell, pin, output, input_high, state), **account.figures()})


def merge(root, kit_name, corner_name, cell_name, rests, outcome):
    """The cell's shard with the noise parts of its rests in order; a rest whose task did not finish is
    listed under failed, never filled in."""
    from . import noise

    path = shard_path(root, kit_name, corner_name, cell_name)
    shard = json.loads(path.read_text())
    shard["noise"] = []
    # a cell that a sample run gives no noise tasks has none by choice, not by a miss
    shard["noise_built"] = bool(rests)
    shard["noise_tables"] = []
    shard["noise_witness"] = {}
    shard["failed"] = [item for item in shard["failed"] if "noise" not in item["what"]]
    for pin, output, input_high, state in rests:
        part = part_path(root, kit_name, corner_name, cell_name, pin, output, input_high, state)
        rest = "high" if input_high else "low"
        status = outcome.get(f"{kit_name}/{corner_name}/{cell_name}/{part.stem}", ("missing", 0))[0]
        if status != "done" or not part.is_file():
            arc = noise.arc_label(pin, output, state)
            shard["failed"].append({"what": f"{arc}/noise_immunity_{rest}",
                                    "reason": f"the noise task {status} twice or wrote nothing; see build/run"})
            shard["noise_tables"].append(f"{arc}/noise_immunity_{rest}")
            continue
        found = json.loads(part.read_text())
        if found.get("witness"):
            shard["noise_witness"][part.stem] = found["witness"]
        shard["noise_tables"] += found["tables"]
        shard["noise"] += [found["entry"]] if found["entry"] else []
        shard["failed"] += found["failed"]
        for key in ("runs", "load_seconds", "run_seconds", "seconds"):
            shard[key] += found[key]
    _write(path, shard)
