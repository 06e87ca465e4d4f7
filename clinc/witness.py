import json
import math
import re
from pathlib import Path

from . import corners
from .engine import Session, Supervisor
from .liberty import NOISE_PART
from .passive import NUMBER, PassiveError, number, parameter
from .testbench import read_witness, witness_deck
from .verify.rows import Row, write_rows
from .verify.rows import worst as rows_worst

BOUND = 1e-4
SKY130_FILES = {"typ": "nom", "low": "low", "high": "high"}
IHP_SECTIONS = ("typ", "bcs", "wcs")
SHEET = "sw_sky130_fd_pr__res_high_po_rs"

LIBRARY = re.compile(r'^library \("([^"]+)"\) \{$', re.M)
CELL = re.compile(r'^\s*cell \("([^"]+)"\) \{$', re.M)
DECLARED = re.compile(r"^ \* kit (\S+), corner (\S+), header values from ", re.M)
WITNESS = re.compile(r"^ \* witness (.*)$", re.M)
FIELD = re.compile(rf"^(\w+) ({NUMBER}) (\S+)$")
GROUP = re.compile(r'(cell|pin|timing) \((?:"([^"]*)")?\) \{')
RELATED = re.compile(r'related_pin : "([^"]+)";')
SENSE = re.compile(r"timing_sense : (\w+);")
WHEN = re.compile(r'when : "([^"]+)";')
LITERAL = re.compile(r"(!?)([A-Za-z_]\w*)")
NOISE_GROUP = re.compile(r"(noise_immunity|propagated_noise_(?:height|width|peak_time_ratio))_(low|high) \(")
UNATE = ("positive_unate", "negative_unate")
OTHER = {"low": "high", "high": "low"}


class WitnessError(RuntimeError):
    pass


def _read(path):
    try:
        return Path(path).read_text()
    except FileNotFoundError:
        raise WitnessError(f"missing file {path}") from None


# declared sheet resistance of the kit's corner files

def _corner_factor(library):
    """sky130 scales every corner step by corner_factor, which each section of the combined library sets."""
    values = {number(value, f"{library}: corner_factor")
              for value in re.findall(r"^\.param\s+corner_factor\s*=\s*(\S+)\s*$", _read(library), re.M | re.I)}
    if len(values) != 1:
        raise WitnessError(f"{library}: corner_factor is set to {len(values)} different values, one expected")
    return values.pop()


def _sky130_sheet(kit, res):
    if res not in SKY130_FILES:
        raise WitnessError(f"sky130 has no resistor parameter file for res {res!r}")
    folder = kit.pdk("sky130A", "libs.tech", "combined")
    path = folder / "continuous" / f"parameters_res_{SKY130_FILES[res]}.spice"
    lines = re.findall(rf"^\.param\s+{SHEET}\s*=.*$", _read(path), re.M)
    if len(lines) != 1:
        raise WitnessError(f"{path}: {SHEET} is set {len(lines)} times, once expected")

    # nominal plus corner_factor times the step; the Monte Carlo term is off outside the mc section
    found = re.match(rf"^\.param\s+{SHEET}\s*=\s*\{{\s*({NUMBER})\s*\+\s*corner_factor\s*\*\s*({NUMBER})\s*\}}",
                     lines[0])
    if not found:
        raise WitnessError(f"{path}: {lines[0]!r} is not nominal + corner_factor * step")
    return float(found[1]) + _corner_factor(folder / "sky130.lib.spice") * float(found[2])


def _ihp_sheet(kit, res):
    if res not in IHP_SECTIONS:
        raise WitnessError(f"ihp has no resistor section for res {res!r}")
    path = kit.pdk("ihp-sg13g2", "libs.tech", "ngspice", "models", "cornerRES.lib")
    body = corners.section_body(_read(path), f"res_{res}")
    if body is None:
        raise WitnessError(f"{path}: no section res_{res}")
    try:
        return parameter(body, "rsh_rppd", f"{path} section res_{res}")
    except PassiveError as error:
        raise WitnessError(str(error)) from None


def declared_sheet(kit_name, res):
    """Sheet resistance of the precision poly resistor at a resistor corner, as the kit's corner file declares it."""
    kit = corners.kit(kit_name)
    sheet = _sky130_sheet(kit, res) if kit_name == "sky130" else _ihp_sheet(kit, res)
    if not math.isfinite(sheet) or sheet <= 0:
        raise WitnessError(f"{kit_name}: declared sheet {sheet} at res {res} is not positive")
    return sheet


# libraries

def _witness(line, where):
    name, colon, rest = line.partition(": ")
    cell, _, part = name.partition(" ")
    if not colon or not cell:
        raise WitnessError(f"{where}: witness line {line!r} names no cell")
    if part and not NOISE_PART.fullmatch(part):
        raise WitnessError(f"{where}: witness line {line!r} names part {part!r}, not <input>-<output>_<low|high>")
    values = {}
    for field in rest.split(", "):
        found = FIELD.match(field)
        if not found:
            raise WitnessError(f"{where}: witness of {name} has {field!r}, not a name, a number and a unit")
        if found[1] in values:
            raise WitnessError(f"{where}: witness of {name} has {found[1]} twice")
        values[found[1]] = (float(found[2]), found[3])
    sheet, unit = values.get("sheet", (None, None))
    if sheet is None or unit != "ohm/sq":
        raise WitnessError(f"{where}: witness of {name} holds no sheet in ohm/sq")
    if not math.isfinite(sheet) or sheet <= 0:
        raise WitnessError(f"{where}: witness of {name} has sheet {sheet}, which is not positive")
    return (cell, part or None), sheet


def label(key):
    cell, part = key
    return f"{cell} {part}" if part else cell


def noise_parts(text, where):
    """The noise part of every noise group that the library holds, as (cell, <input>-<output>_<rest>)."""
    parts = set()
    cell = pin = related = sense = condition = None
    for line in text.splitlines():
        line = line.strip()
        if found := GROUP.fullmatch(line):
            kind, name = found[1], found[2]
            if kind == "cell":
                cell, pin = name, None
            elif kind == "pin":
                pin = name
            else:
                related = sense = condition = None
        elif found := RELATED.fullmatch(line):
            related = found[1]
        elif found := WHEN.fullmatch(line):
            condition = found[1]
        elif found := SENSE.fullmatch(line):
            sense = found[1]
        elif found := NOISE_GROUP.match(line):
            group, level = found[1], found[2]
            if None in (cell, pin, related):
                raise WitnessError(f"{where}: {line!r} is not in a timing group of a cell pin")
            if group == "noise_immunity":
                rest = level
            elif sense in UNATE:
                # a propagated table is named by the output's rest level, which is the input's own or the other one
                rest = level if sense == "positive_unate" else OTHER[level]
            else:
                raise WitnessError(f"{where}: {cell} {related} to {pin} is {sense or 'without a sense'}, so the rest "
                                   f"level of its {group}_{level} is not known")
            parts.add((cell, f"{related}-{pin}_{rest}" + (f"@{state(condition, where)}" if condition else "")))
    return parts


def state(condition, where):
    """The side state of a timing group's when, as a noise part names it: !A1&!S gives A1=0,S=0."""
    literals = condition.split("&")
    found = [LITERAL.fullmatch(literal.strip()) for literal in literals]
    if not all(found):
        raise WitnessError(f"{where}: when {condition!r} is not a conjunction of inputs, so it names no side state")
    return ",".join(f"{match[2]}={0 if match[1] else 1}" for match in found)


def read_library(path):
    """Kit, declared corner and the witness sheet of every part of one written library, keyed by (cell, part),
    with part None for the timing session of the cell."""
    text = _read(path)
    header, end, _ = text.partition(" */\n")
    if not header.startswith("/*\n") or not end:
        raise WitnessError(f"{path}: no header comment")
    declared = DECLARED.findall(header)
    if len(declared) != 1:
        raise WitnessError(f"{path}: the header declares {len(declared)} kits and corners, one expected")
    kit_name, corner_name = declared[0]
    names = LIBRARY.findall(text)
    if len(names) != 1:
        raise WitnessError(f"{path}: {len(names)} library groups, one expected")
    stem = names[0].removeprefix(f"clinc_{corners.kit(kit_name).library}").lstrip("_")
    if stem.split("_")[0] != corner_name:
        raise WitnessError(f"{path}: library {names[0]} is not named for corner {corner_name}")

    sheets = {}
    for line in WITNESS.findall(header):
        key, sheet = _witness(line, path)
        if key in sheets:
            raise WitnessError(f"{path}: two witness lines of {label(key)}")
        sheets[key] = sheet
    cells = CELL.findall(text)
    if not cells:
        raise WitnessError(f"{path}: no cells")
    needed = [(cell, None) for cell in cells] + sorted(noise_parts(text, path))
    missing = [label(key) for key in needed if key not in sheets]
    if missing:
        raise WitnessError(f"{path}: no witness line of {', '.join(missing)}")
    strays = [label(key) for key in sheets if key[0] not in cells]
    if strays:
        raise WitnessError(f"{path}: witness of {', '.join(strays)}, which the library does not hold")
    return kit_name, corner_name, sheets


def libraries(kit_name, root, names):
    """The one written library of each named corner, under build/lib/<kit>/."""
    folder = Path(root, "build", "lib", kit_name)
    found = {}
    for path in sorted(folder.glob("*.lib")):
        declared_kit, corner_name, sheets = read_library(path)
        if declared_kit != kit_name:
            raise WitnessError(f"{path}: a library of kit {declared_kit} under {folder}")
        if corner_name not in names:
            raise WitnessError(f"{path}: corner {corner_name} is not in the locked table")
        if corner_name in found:
            raise WitnessError(f"{path}: a second library of corner {corner_name}, beside {found[corner_name][0]}")
        found[corner_name] = (path, sheets)
    missing = [name for name in names if name not in found]
    if missing:
        raise WitnessError(f"{folder}: no library of corner {', '.join(missing)}")
    return found


# tt reference

def reference_task(job, folder):
    """The witness island alone at tt, in a session of its own, written to build/witness/<kit>_tt.json."""
    root, kit_name = job
    corner = corners.resolve(kit_name, "tt", root)
    session = Session(corner, folder)
    session.load(witness_deck(corner))
    reference_path(root, kit_name).write_text(json.dumps(read_witness(session, kit_name), indent=1, sort_keys=True))


def reference_path(root, kit_name):
    return Path(root, "build", "witness", f"{kit_name}_tt.json")


def reference(kit_name, root="."):
    """Witness sheet of the kit at tt, read by a session that holds the witness island and no cell."""
    # the session changes its working folder, so every path it is given must be absolute
    root = Path(root).resolve()
    path = reference_path(root, kit_name)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.unlink(missing_ok=True)
    folder = Path(root, "build", "run", "witness", kit_name)
    status, _ = Supervisor(1, folder).run(reference_task, [(f"witness/{kit_name}/tt", (str(root), kit_name))])[
        f"witness/{kit_name}/tt"]
    if status != "done" or not path.is_file():
        raise WitnessError(f"{kit_name}: the tt witness session {status} and wrote nothing; see {folder}")
    sheet = json.loads(path.read_text()).get("sheet")
    if isinstance(sheet, bool) or not isinstance(sheet, (int, float)) or not math.isfinite(sheet) or sheet <= 0:
        raise WitnessError(f"{path}: sheet {sheet!r} is not a positive number")
    return float(sheet)


# judgement

def judge(kit_name, found, declared, typical):
    """One row per part and corner: the witness sheet over that of the tt session, against the declared ratio."""
    if "tt" not in declared:
        raise WitnessError(f"{kit_name}: no declared sheet at tt to take the ratios to")
    rows = []
    for corner_name, (_, sheets) in found.items():
        if corner_name not in declared:
            raise WitnessError(f"{kit_name}: no declared sheet for corner {corner_name}")
        expected = declared[corner_name] / declared["tt"]
        for (cell, part), sheet in sheets.items():
            ratio = sheet / typical
            error = abs(ratio - expected)
            table = f"{part} sheet ratio" if part else "sheet ratio"
            rows.append(Row(kit_name, corner_name, cell, "witness", table, f"{corner_name}/tt", "",
                            ratio, expected, error, BOUND, "", "ratio", bool(error <= BOUND),
                            f"sheet {sheet:.9g} ohm/sq against {typical:.9g} of the tt witness session; declared "
                            f"{declared[corner_name]:g} and {declared['tt']:g} ohm/sq"))
    return rows


def worst(rows):
    return rows_worst(rows, WitnessError, "witness")


def check(kit_name, root="."):
    """Judges the witness of every part of every written library of one kit and writes build/witness/<kit>.csv;
    returns the rows."""
    corners.kit(kit_name)
    path, entries = corners.table(kit_name, root)
    typical = entries.get("tt")
    if typical is None:
        raise WitnessError(f"{path}: no corner tt")
    declared = {}
    for name, entry in entries.items():
        # the ratio holds only where the temperature law is the same as at tt
        if entry.get("temp") != typical.get("temp"):
            raise WitnessError(f"{path}: corner {name} is at {entry.get('temp')} C and tt at {typical.get('temp')} C")
        declared[name] = declared_sheet(kit_name, entry.get("res", "typ"))
    found = libraries(kit_name, root, list(entries))
    rows = judge(kit_name, found, declared, reference(kit_name, root))
    write_rows(Path(root, "build", "witness", f"{kit_name}.csv"), rows)
    return rows
