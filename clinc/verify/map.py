import json
import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

from ..engine import TOOL_SECONDS
from .rows import Row, replace_rows

REPOSITORY = Path(__file__).resolve().parents[2]
YOSYS_SCRIPT = REPOSITORY / "tcl" / "map.tcl"
STA_SCRIPT = REPOSITORY / "tcl" / "link.tcl"
PROBLEM = re.compile(r"\b(warning|error)\b", re.I)
GENERIC_ASSIGN = re.compile(r"^\s*assign\s+[^=]+=\s*[^;]*[~&|^?!][^;]*;", re.M)


class MapError(RuntimeError):
    pass


@dataclass(frozen=True)
class MapDesign:
    top: str
    source: Path
    cell: str


# Yosys can build a mux or an xor from other gates, so the mapped netlist must show the design's cell
DESIGNS = {
    "sky130": MapDesign("select4", REPOSITORY / "tcl" / "select4.v", "sky130_fd_sc_hd__mux2_1"),
    "ihp": MapDesign("parity4", REPOSITORY / "tcl" / "parity4.v", "sg13g2_xor2_1"),
}


def design(kit):
    if kit not in DESIGNS:
        raise MapError(f"unknown kit {kit!r}; mapping designs exist for {', '.join(DESIGNS)}")
    return DESIGNS[kit]


def library_cells(liberty):
    liberty = Path(liberty)
    try:
        text = liberty.read_text()
    except OSError as error:
        raise MapError(f"{liberty}: cannot read ({error.strerror})") from error
    names = re.findall(r"^\s*cell\s*\(\s*\"?([^\"\s)]+)\"?\s*\)", text, re.M)
    if not names:
        raise MapError(f"{liberty}: no cell group")
    return set(names)


def run(command, folder, environment, log):
    # ABC hangs on a long TMPDIR when TERM is unset or dumb, so its temporary files go to a short relative folder
    (folder / "tmp").mkdir(exist_ok=True)
    seconds = TOOL_SECONDS[command[0]]
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=seconds,
                              env=os.environ | {"TMPDIR": "tmp"} | environment)
    except FileNotFoundError as error:
        raise MapError(f"{command[0]} is not on PATH") from error
    except subprocess.TimeoutExpired as error:
        raise MapError(f"{command[0]} did not finish within {seconds} s in {folder}") from error
    text = done.stdout + done.stderr
    (folder / log).write_text(text)
    return done.returncode, text


def judge_yosys(code, log, stat_path, mapped_path, cells, required):
    """Cell counts by type from a Yosys run; a reason string when the run fails or leaves out the required cell."""
    errors = [line.strip() for line in log.splitlines() if re.match(r"\s*ERROR", line)]
    if code != 0 or errors:
        detail = [line.strip() for line in log.splitlines()
                  if re.search(r"Assertion .* failed|^ABC: Error|Please make sure", line)]
        return {}, "; ".join(["Yosys failed", *(errors or [f"exit {code}"])[:1], *detail[:2]])
    try:
        stat = json.loads(Path(stat_path).read_text())
        counts = stat["design"]["num_cells_by_type"]
        total = int(stat["design"]["num_cells"])
    except (OSError, ValueError, KeyError, TypeError) as error:
        return {}, f"{stat_path}: no cell statistics ({error})"
    if total == 0 or not counts:
        return counts, "Yosys mapped the design to zero cells"
    generic = sorted(name for name in counts if name.startswith("$") or name not in cells)
    if generic:
        return counts, f"unmapped cells left: {', '.join(generic)}"
    try:
        netlist = Path(mapped_path).read_text()
    except OSError as error:
        return counts, f"{mapped_path}: cannot read ({error.strerror})"
    logic = GENERIC_ASSIGN.search(netlist)
    if logic:
        return counts, f"{mapped_path}: logic left as an expression: {logic.group(0).strip()}"
    if not re.search(rf"^\s*{re.escape(required)}\s+\S+\s*\(", netlist, re.M):
        return counts, f"{mapped_path}: no instance of {required}"
    return counts, ""


def judge_sta(code, log):
    """Instance count that OpenSTA linked; a reason string when the run fails or warns."""
    problems = [line.strip() for line in log.splitlines() if PROBLEM.search(line)]
    if problems:
        return 0, f"OpenSTA reports {problems[0]!r}"
    if code != 0:
        return 0, f"OpenSTA exited with {code}"
    found = re.search(r"^instances (\d+)$", log, re.M)
    if not found:
        return 0, "OpenSTA log has no instance count"
    return int(found.group(1)), ""


def map_row(kit, corner, top, yosys_cells, sta_cells, reason, by_type=None):
    """OpenSTA's linked instances (model) against the cells Yosys wrote (direct); the reason of a failure is the note."""
    error = sta_cells - yosys_cells if yosys_cells is not None and sta_cells is not None else None
    if error is None and not reason:
        reason = "no instance count from Yosys or OpenSTA"
    elif error and not reason:
        reason = f"OpenSTA links {sta_cells} instances, Yosys wrote {yosys_cells}"
    note = reason or ", ".join(f"{name} {count}" for name, count in sorted((by_type or {}).items()))
    return Row(kit, corner, top, "map", "mapping", "instances", "",
               None if sta_cells is None else float(sta_cells), None if yosys_cells is None else float(yosys_cells),
               None if error is None else float(error), 0.0, "instances", "accuracy", not reason, note)


def map_library(liberty, folder, design, kit="", corner=""):
    """Maps the design onto one library with Yosys and links the result in OpenSTA."""
    liberty = Path(liberty).resolve()
    cells = library_cells(liberty)
    if design.cell not in cells:
        return map_row(kit, corner, design.top, None, None, f"{liberty}: no cell {design.cell}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for stale in ("stat.json", "mapped.v"):
        (folder / stale).unlink(missing_ok=True)

    environment = {"CLINC_LIBERTY": str(liberty), "CLINC_DESIGN": str(design.source), "CLINC_TOP": design.top}
    code, log = run(["yosys", "-q", "-l", "yosys.log", "-c", str(YOSYS_SCRIPT)], folder, environment, "yosys.out")
    log += (folder / "yosys.log").read_text() if (folder / "yosys.log").exists() else ""
    by_type, reason = judge_yosys(code, log, folder / "stat.json", folder / "mapped.v", cells, design.cell)
    if reason:
        return map_row(kit, corner, design.top, None, None, reason)
    mapped = sum(by_type.values())

    script = folder / "link.tcl"
    script.write_text(f"set liberty {{{liberty}}}\nset verilog {{{folder.resolve() / 'mapped.v'}}}\n"
                      f"set top {design.top}\nsource {{{STA_SCRIPT}}}\n")
    code, log = run(["sta", "-no_init", "-no_splash", "-exit", str(script)], folder, {}, "sta.log")
    linked, reason = judge_sta(code, log)
    if reason:
        return map_row(kit, corner, design.top, mapped, None, reason)
    return map_row(kit, corner, design.top, mapped, linked, "", by_type)


def verify_map(kit, corner_name, root="."):
    from ..corners import resolve

    root = Path(root).resolve()
    chosen = design(kit)
    corner = resolve(kit, corner_name, root)
    liberty = root / "build" / "lib" / kit / f"{corner.library_name}.lib"
    if not liberty.is_file():
        raise MapError(f"{liberty}: no written Liberty for {kit} {corner_name}")
    row = map_library(liberty, root / "build" / "verify" / "map" / kit / corner_name, chosen, kit, corner_name)
    replace_rows(root / "build" / "verify" / "map.csv", [row])
    return row
