import math
from pathlib import Path

from . import corners, rcx
from .passive import PassiveError, number
from .verify.rows import Row, write_rows
from .verify.rows import worst as rows_worst

# wiring corner of each resistor and capacitor corner, as the design gives it
WIRING = {"typ": "nom", "low": "min", "bcs": "min", "high": "max", "wcs": "max"}

# the netlist writer keeps six significant digits
DIGITS = 6


class WiringError(RuntimeError):
    pass


def rounding(value):
    """Half a unit in the last digit that the netlist writer keeps."""
    if value == 0:
        return 0.0
    return 0.5 * 10 ** (math.floor(math.log10(abs(value))) - DIGITS + 1)


def cards(path):
    """Capacitors of one netlist as {name: (nodes, farad)}, and every other line but the writer's title."""
    try:
        lines = Path(path).read_text().splitlines()
    except FileNotFoundError:
        raise WiringError(f"missing netlist {path}") from None
    if not lines or not lines[0].startswith("* "):
        raise WiringError(f"{path}:1: no title line")
    capacitors, others = {}, []
    after_capacitor = False
    for line_number, line in enumerate(lines[1:], 2):
        words = line.split()
        if words and words[0][0] in "Cc":
            if len(words) != 4:
                raise WiringError(f"{path}:{line_number}: capacitor {line!r} is not name, two nodes and a value")
            try:
                value = number(words[3], f"{path}:{line_number}")
            except PassiveError as error:
                raise WiringError(str(error)) from None
            if words[0] in capacitors:
                raise WiringError(f"{path}:{line_number}: capacitor {words[0]} twice")
            capacitors[words[0]] = ((words[1], words[2]), value)
            after_capacitor = True
            continue
        if after_capacitor and words[:1] == ["+"]:
            raise WiringError(f"{path}:{line_number}: a capacitor card continues on this line")
        others.append(line)
        after_capacitor = False
    if not capacitors:
        raise WiringError(f"{path}: no capacitors")
    return capacitors, others


def compare(kit_name, corner_name, cell, ratio, typical, scaled):
    """Rows of one cell: each capacitor at the corner against the tt one times the ratio."""
    (typical_caps, typical_lines), (caps, lines) = typical, scaled
    if lines != typical_lines:
        raise WiringError(f"{kit_name}/{corner_name}/{cell}: the lines other than capacitors differ from tt")
    if set(caps) != set(typical_caps):
        raise WiringError(f"{kit_name}/{corner_name}/{cell}: capacitors "
                          f"{', '.join(sorted(set(caps) ^ set(typical_caps)))} are not in both netlists")
    rows = []
    for name, (nodes, value) in caps.items():
        typical_nodes, typical_value = typical_caps[name]
        if nodes != typical_nodes:
            raise WiringError(f"{kit_name}/{corner_name}/{cell}: {name} joins {' '.join(nodes)}, "
                              f"at tt {' '.join(typical_nodes)}")
        # both netlists are rounded by the writer
        expected = typical_value * ratio
        error, bound = abs(value - expected), rounding(value) + ratio * rounding(typical_value)
        rows.append(Row(kit_name, corner_name, cell, "wiring", "capacitance", name, " ".join(nodes), value,
                        expected, error, bound, "F", "rounding", bool(error <= bound),
                        f"tt {typical_value:.6g} F times {ratio:.9g}"))
    return rows


def judge(kit_name, ratios, netlists):
    """Rows of every cell at every corner but tt; netlists maps corner to {cell: cards}."""
    if "tt" not in netlists:
        raise WiringError(f"{kit_name}: no tt netlists")
    typical = netlists["tt"]
    if not typical:
        raise WiringError(f"{kit_name}: no tt netlists")
    rows = []
    for corner_name, cells in netlists.items():
        if corner_name == "tt":
            continue
        if set(cells) != set(typical):
            raise WiringError(f"{kit_name}/{corner_name}: cells {', '.join(sorted(set(cells) ^ set(typical)))} "
                              f"are not in both {corner_name} and tt")
        for cell in sorted(cells):
            ratio = ratios[corner_name] / ratios["tt"]
            rows += compare(kit_name, corner_name, cell, ratio, typical[cell], cells[cell])
    return rows


def read_netlists(kit_name, root, names):
    folder = Path(root, "build", "netlists", kit_name)
    found = {}
    for name in names:
        paths = sorted((folder / name).glob("*.sp"))
        if not paths:
            raise WiringError(f"{folder / name}: no netlists")
        found[name] = {path.stem: cards(path) for path in paths}
    return found


def ratios(kit_name, path, entries):
    """Capacitance ratio of the local layer at each corner, read from the RCX rules now."""
    found = {}
    for name, entry in entries.items():
        res, cap = entry.get("res", "typ"), entry.get("cap", "typ")
        if res not in WIRING or WIRING.get(cap) != WIRING[res]:
            raise WiringError(f"{path}: corner {name} has res {res!r} and cap {cap!r}, which name no wiring corner")
        try:
            found[name] = rcx.ratios(kit_name, WIRING[res], rcx.local_layer(kit_name))[1]
        except rcx.RcxError as error:
            raise WiringError(str(error)) from None
    return found


def worst(rows):
    return rows_worst(rows, WiringError, "wiring")


def check(kit_name, root="."):
    """Judges the netlists of every corner of one kit against tt and writes build/wiring/<kit>.csv; returns the rows."""
    corners.kit(kit_name)
    path, entries = corners.table(kit_name, root)
    found = ratios(kit_name, path, entries)
    rows = judge(kit_name, found, read_netlists(kit_name, root, list(entries)))
    write_rows(Path(root, "build", "wiring", f"{kit_name}.csv"), rows)
    return rows
