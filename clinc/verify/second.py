import math
import re
from pathlib import Path
from string import Template

from .. import cells, corners, netlists
from ..engine import DECKS, SimulationFailed, batch, options
from ..testbench import LEAKAGE_GMIN, powered, source
from ..timing import ENERGY_WINDOW, SETTLE_MARGIN, SETTLE_POWER
from .rows import Row, replace_rows

BOUNDS = {"capacitance": 2.0, "leakage": 2.0, "energy": 1.0}
VALUE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$", re.M)


class CheckError(RuntimeError):
    pass


def compare(kit, corner, cell, figure, item, library, simulated, reference=None, point=""):
    """Error as a share of the reference (the simulated value itself, or the supply energy for energy)."""
    if figure not in BOUNDS:
        raise CheckError(f"{cell} {item}: no bound for figure {figure!r}")
    reference = simulated if reference is None else reference
    for name, value in (("library", library), ("simulated", simulated), ("reference", reference)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise CheckError(f"{cell} {figure} {item}: {name} value {value!r} is not a finite number")
    reference = abs(reference)
    if reference == 0:
        raise CheckError(f"{cell} {figure} {item}: reference is zero")
    error = abs(library - simulated) / reference * 100
    bound = BOUNDS[figure]
    note = f"of the supply energy {reference:.6g} J" if figure == "energy" else ""
    return Row(kit, corner, cell, "second", figure, item, point, float(library), float(simulated), error, bound,
               "%", "accuracy", error <= bound, note)


def worst(rows):
    if not rows:
        raise CheckError("no second-simulation rows")
    return max(rows, key=lambda row: row.error / row.bound)


def run(corner, folder, name, deck):
    """One ngspice batch run; returns the printed values. A run with an error fails the check."""
    try:
        text = batch(corner, folder, name, deck)
    except SimulationFailed as error:
        raise CheckError(str(error)) from None
    return {key: float(value) for key, value in VALUE.findall(text)}


def _deck(corner, cell, netlist, what, sources, output, load_value, control, gmin=None):
    supplies = [f"{source(port)} {port.lower()} 0 {corner.vdd if level == 'vdd' else 0}"
                for port, level in cell.supplies.items()]
    meter = [f"fq{port.lower()} 0 qsupply {source(port)} {-corner.vdd:g}" for port in powered(cell)]
    return Template((DECKS / "second.sp").read_text()).substitute(
        cell=cell.name, corner=corner.name, what=what, models="\n".join(corner.model_lines), temp=f"{corner.temp:g}",
        netlist=netlist, ports=" ".join(port.lower() for port in cell.ports), supplies="\n".join(supplies),
        sources="\n".join(sources), meter="\n".join(meter), output=output.lower(), load=f"{max(load_value, 1e-21):.6g}",
        options=options(corner, gmin), control="\n".join(control))


def _point(slew, load):
    return f"slew {slew * 1e12:.4g} ps, load {load * 1e15:.4g} fF"


def _ramp_source(pin, rising, vdd, slew, start, swing=0.6):
    """A straight ramp; its DC value, which an operating point takes and a transient does not, is the level
    that it ends at."""
    full = slew / swing
    rest, target = (0, vdd) if rising else (vdd, 0)
    return (f"{source(pin)} {pin.lower()} 0 dc {target} "
            f"pwl(0 {rest} {start:.6g} {rest} {start + full:.6g} {target} 1 {target})")


def _side_sources(cell, state, vdd):
    return [f"{source(pin)} {pin.lower()} 0 {vdd if value else 0}" for pin, value in state.items()]


def _supply_expression(corner, cell):
    return f"-{corner.vdd:g}*({'+'.join(f'i({source(port)})' for port in powered(cell))})"


def library_values(path):
    from liberty.parser import parse_liberty

    try:
        return parse_liberty(Path(path).read_text())
    except FileNotFoundError:
        raise CheckError(f"{path}: no library to check") from None


def _table(group, name):
    found = [table for table in group.get_groups(name)]
    if not found:
        raise CheckError(f"no {name} table")
    table = found[0]
    return ([float(x) for x in table.get_array("index_1")[0]], [float(x) for x in table.get_array("index_2")[0]],
            table.get_array("values"))


def second_cell(corner, cell, netlist, group, header, folder):
    """Capacitance, leakage and internal energy of one cell against batch runs with ngspice's own measures."""
    rows = []
    time_unit, cap_unit = header.time_scale, header.capacitance_scale
    energy_unit, leak_unit = header.energy_scale, header.leakage_scale
    vdd = corner.vdd
    kit, name = corner.kit.name, corner.name
    pins = {str(pin.args[0]).strip('"'): pin for pin in group.get_groups("pin")}
    output = next(iter(cell.outputs))
    pin, _, sides = cell.arcs(output)[0]
    side = sides[0]
    sense = cell.sense(output, pin, side)

    # an input with several side states has its energy per state, in the group of the first one
    condition = cells.when(side) if len(sides) > 1 else None
    timing = [arc for arc in pins[output].get_groups("timing") if str(arc["related_pin"]).strip('"') == pin]
    power = [arc for arc in pins[output].get_groups("internal_power") if str(arc["related_pin"]).strip('"') == pin
             and (str(arc["when"]).strip('"') if arc.get("when") else None) == condition]
    if not timing or len(power) != 1:
        state = f" when {condition}" if condition else ""
        raise CheckError(f"{cell.name}: {len(power)} internal power groups and {len(timing)} timing groups from "
                         f"{pin} to {output}{state} in the library, one of each expected")

    thresholds = {name: value / 100 for name, value in header.thresholds.items()}
    low, high = thresholds["slew_lower_threshold_pct_rise"], thresholds["slew_upper_threshold_pct_rise"]
    swing = high - low

    # capacitance, at the first slew and load of the arc
    slews, loads, _ = _table(timing[0], "cell_rise")
    slew, load_value = slews[0] * time_unit, loads[0] * cap_unit
    for rising in (True, False):
        stop = 10e-12 + slew / swing + 500e-12
        control = [f"tran {max(slew / swing / 20, 0.2e-12):.4g} {stop:.6g}",
                   f"meas tran charge integ i({source(pin)}) from=0 to={stop:.6g}", "print charge"]
        sources = [_ramp_source(pin, rising, vdd, slew, 10e-12, swing), *_side_sources(cell, side, vdd)]
        values = run(corner, folder, f"capacitance_{pin}_{'rise' if rising else 'fall'}",
                     _deck(corner, cell, netlist, f"charge of {pin}", sources, output, load_value, control))
        if "charge" not in values:
            raise CheckError(f"{cell.name}: the charge measure printed nothing")
        key = "rise_capacitance" if rising else "fall_capacitance"
        rows.append(compare(kit, name, cell.name, "capacitance", f"{pin}/{key}",
                            float(pins[pin][key]) * cap_unit, abs(values["charge"]) / vdd,
                            point=_point(slew, load_value)))

    # leakage of every state
    control = []
    for number, state in enumerate(cell.states()):
        for input_pin, value in state.items():
            control.append(f"alter {source(input_pin)} dc = {vdd if value else 0}")
        control += ["op", f"let leak{number} = {_supply_expression(corner, cell)}"]
        control += [f"let leak{number} = leak{number} - {vdd:g}*i({source(p)})" for p, v in state.items() if v]
        control.append(f"print leak{number}")
    sources = _side_sources(cell, {p: 0 for p in cell.inputs}, vdd)
    values = run(corner, folder, "leakage",
                 _deck(corner, cell, netlist, "leakage", sources, output, 1e-15, control, gmin=LEAKAGE_GMIN))
    listed = {str(entry["when"]).strip('"'): float(entry["value"]) for entry in group.get_groups("leakage_power")}
    leakage = {}
    for number, state in enumerate(cell.states()):
        key = cells.when(state)
        if f"leak{number}" not in values or key not in listed:
            raise CheckError(f"{cell.name}: leakage state {key} missing from the run or the library")
        leakage[key] = values[f"leak{number}"]
        rows.append(compare(kit, name, cell.name, "leakage", key, listed[key] * leak_unit, leakage[key]))

    # internal energy of both output edges at the second and the last slew, first load
    middle = thresholds["output_threshold_pct_rise"]
    for rising in (True, False):
        output_rising = rising == (sense == "positive_unate")
        table = "rise_power" if output_rising else "fall_power"
        slews, loads, values_table = _table(power[0], table)
        for i in sorted({min(1, len(slews) - 1), len(slews) - 1}):
            slew, load_value = slews[i] * time_unit, loads[0] * cap_unit
            full = slew / swing
            start = 10e-12
            stop = start + full + 1.5e-9
            t_in = start + full * thresholds["input_threshold_pct_rise"]
            # a hundredth of the ramp up to 0.2 ps; a slow ramp, whose output edge the cell runs step through
            # at 3 ps to 12 ps, takes a 2,500th of itself up to 1 ps
            step = max(min(full, 20e-12) / 100, min(full / 2500, 1e-12), 0.02e-12)
            edge = "rise" if output_rising else "fall"
            levels = {"half": middle * vdd, "low": low * vdd, "high": high * vdd}
            sources = [_ramp_source(pin, rising, vdd, slew, start, swing), *_side_sources(cell, side, vdd)]
            # the window ends SETTLE_POWER of the way in from the supply power's greatest distance from the static
            # power of the new state, from an operating point at the ramp's end level, or at the nominal end
            for _ in range(4):
                control = ["op", f"let pafter = {_supply_expression(corner, cell)}", 'set pafter = "$&pafter"',
                           f"tran {step:.4g} {stop:.6g} 0 {step:.4g}",
                           f"let supply = {_supply_expression(corner, cell)}",
                           *[f"meas tran t{key} when v({output.lower()})={level:.6g} {edge}=1"
                             for key, level in levels.items()],
                           f"let tbase = {start + full:.6g}", "if thalf > tbase", "let tbase = thalf", "end",
                           f"let tend = tbase + {ENERGY_WINDOW} * abs(thigh - tlow)",
                           "let distance = abs(supply - $pafter)",
                           "meas tran dmax max distance",
                           f"let level = {SETTLE_POWER:g} * dmax",
                           "meas tran tlast when distance=$&level fall=LAST",
                           "if tlast > tend", "let tend = tlast", "end",
                           "let dlast = distance[length(distance) - 1]",
                           "meas tran qstart find v(qsupply) at=0",
                           "meas tran qend find v(qsupply) at=$&tend",
                           "let esupply = qend - qstart",
                           "let pstart = supply[0]", "let pafter = $pafter",
                           "print esupply pstart pafter thalf tlow thigh tend dlast level"]
                values = run(corner, folder, f"energy_{pin}_{table}_{i}",
                             _deck(corner, cell, netlist, f"energy of {table}", sources, output, load_value, control))
                if not {"esupply", "pstart", "pafter", "tlow", "thigh", "tend", "dlast", "level"} <= set(values):
                    raise CheckError(f"{cell.name}: the supply energy measures printed nothing")
                margin = SETTLE_MARGIN * abs(values["thigh"] - values["tlow"])
                if values["dlast"] <= values["level"] and stop - values["tend"] >= margin:
                    break
                stop *= 2
            else:
                raise CheckError(f"{cell.name}: the supply of {pin}-{output}/{table} at slew {i} has not settled "
                                 f"by {stop / 2:.3g} s")
            supply = values["esupply"]
            internal = supply - values["pstart"] * t_in - values["pafter"] * (values["tend"] - t_in)
            if output_rising:
                internal -= load_value * vdd ** 2
            library = float(values_table[i][0]) * energy_unit
            rows.append(compare(kit, name, cell.name, "energy", f"{pin}-{output}/{table}/slew{i}", library, internal,
                                supply, _point(slew, load_value)))
    return rows


def verify_second(kit_name, corner_name, root=".", cell_names=None):
    """Second simulations of the cells of one library, every cell of the kit without a list; the rows go to
    build/verify/second.csv."""
    from ..header import read_header

    root = Path(root).resolve()
    corner = corners.resolve(kit_name, corner_name, root)
    header = read_header(corner.kit.shipped_liberty(corner))
    path = root / "build" / "lib" / kit_name / f"{corner.library_name}.lib"
    library = library_values(path)
    groups = {str(group.args[0]).strip('"'): group for group in library.get_groups("cell")}
    rows = []
    for name in cell_names or corner.kit.cells:
        if name not in groups:
            raise CheckError(f"{path}: no cell {name}")
        netlist = netlists.path(corner.kit, corner_name, name, root)
        cell = cells.describe(corner.kit, name, netlist)
        folder = root / "build" / "verify" / "second" / kit_name / corner_name / name
        rows += second_cell(corner, cell, netlist, groups[name], header, folder)
    replace_rows(root / "build" / "verify" / "second.csv", rows)
    return rows

