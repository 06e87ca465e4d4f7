import json
import math
import os
import re
from contextlib import contextmanager
from pathlib import Path

import numpy as np


class ShardError(ValueError):
    pass


SHARD_KEYS = ("kit", "corner", "cell", "library", "area", "pg_pins", "pins", "leakage", "timing",
              "internal_power", "noise", "witness", "failed")
DELAY_TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
POWER_TABLES = ("rise_power", "fall_power")
BOTH_EDGES = ("combinational", "rising_edge", "falling_edge", "three_state_enable", "three_state_disable")
PROPAGATION = (("height", "propagated_noise_height"), ("width", "propagated_noise_width"),
               ("peak_time_ratio", "propagated_noise_peak_time_ratio"))
NOISE_ORDER = ("noise_immunity_low", "noise_immunity_high") + tuple(
    f"{prefix}_{rest}" for _, prefix in PROPAGATION for rest in ("low", "high"))
NOT_TIMING = ("noise", "immunity", "propagat", "rejection", "power", "leakage", "capacitance", "witness")
WITNESS = (("r_short", "ohm"), ("r_long", "ohm"), ("length_short", "um"), ("length_long", "um"),
           ("width", "um"), ("sheet", "ohm/sq"), ("c_mim", "F"))
NOISE_PART = re.compile(r"\w+-\w+_(?:low|high)(?:@\w+=[01](?:,\w+=[01])*)?")
TEMPLATES = {
    "delay": ("lu_table_template", ("input_net_transition", "total_output_net_capacitance")),
    "power": ("power_lut_template", ("input_transition_time", "total_output_net_capacitance")),
    "noise": ("noise_lut_template", ("input_noise_width", "total_output_net_capacitance")),
    "propagation": ("propagation_lut_template",
                    ("input_noise_width", "input_noise_height", "total_output_net_capacitance")),
}


def load_shards(folder):
    """Every shard of one kit and corner, in name order."""
    paths = sorted(Path(folder).glob("*.json"))
    if not paths:
        raise ShardError(f"{folder}: no shards")
    return paths


def condition_name(header, library):
    """Operating-condition name of a CLINC library, formed like the kit's own."""
    kit_library, kit_condition = header.library, header.operating_conditions.name
    if not library.startswith("clinc_"):
        raise ShardError(f"library {library} does not start with clinc_")
    if kit_condition == kit_library:
        return library
    stem = library.removeprefix("clinc_")
    if kit_library.endswith(kit_condition):
        prefix = kit_library[:-len(kit_condition)]
        if stem.startswith(prefix) and len(stem) > len(prefix):
            return stem[len(prefix):]
    raise ShardError(f"library {library} does not follow the naming of {kit_library}")


def _number(value):
    return format(float(value), ".6g")


def _exact(value):
    return repr(value) if isinstance(value, float) else str(value)


def _quote(text, where):
    text = str(text)
    if any(c in text for c in '"\\\n'):
        raise ShardError(f"{where}: {text!r} cannot be written as a Liberty string")
    return f'"{text}"'


def _comment(text, where):
    text = str(text)
    if "*/" in text or "\n" in text:
        raise ShardError(f"{where}: comment {text!r} would break the header comment")
    return text


def _row(values):
    return ", ".join(_number(v) for v in values)


class _Text:
    def __init__(self):
        self.lines = []
        self.depth = 0

    def line(self, text):
        self.lines.append("  " * self.depth + text)

    def attribute(self, name, value):
        self.line(f"{name} : {value};")

    @contextmanager
    def group(self, name, argument=""):
        self.line(f"{name} ({argument}) {{")
        self.depth += 1
        yield
        self.depth -= 1
        self.line("}")

    def values(self, rows):
        rows = [f'"{_row(row)}"' for row in rows]
        if len(rows) == 1:
            self.line(f"values ({rows[0]});")
            return
        self.line(f"values ({rows[0]}, \\")
        for row in rows[1:-1]:
            self.line(f"  {row}, \\")
        self.line(f"  {rows[-1]});")


class _Grid:
    """One table checked and converted to library units."""

    def __init__(self, where, indices, scales, values, value_scale):
        self.indices = []
        for number, (index, scale) in enumerate(zip(indices, scales), start=1):
            if index is None:
                raise ShardError(f"{where}: index_{number} is missing")
            array = self._array(where, f"index_{number}", index)
            if array.ndim != 1 or len(array) == 0:
                raise ShardError(f"{where}: index_{number} is not a list of numbers")
            written = np.array([float(_number(v)) for v in array / scale])
            if np.any(np.diff(written) <= 0):
                raise ShardError(f"{where}: index_{number} does not rise strictly once written: {_row(written)}")
            self.indices.append(array / scale)
        if values is None:
            raise ShardError(f"{where}: values are missing")
        array = self._array(where, "values", values)
        shape = tuple(len(index) for index in self.indices)
        if array.shape != shape:
            raise ShardError(f"{where}: values have shape {array.shape}, the indices {shape}")
        self.values = array / value_scale

    @staticmethod
    def _array(where, name, data):
        try:
            array = np.array(data, dtype=float)
        except (TypeError, ValueError):
            raise ShardError(f"{where}: {name} is not numeric") from None
        if not np.all(np.isfinite(array)):
            raise ShardError(f"{where}: {name} holds a value that is not finite")
        return array

    @property
    def shape(self):
        return "x".join(str(len(index)) for index in self.indices)

    def write(self, text, name, template):
        with text.group(name, f'"{template}"'):
            for number, index in enumerate(self.indices, start=1):
                text.line(f'index_{number} ("{_row(index)}");')
            text.values(self.values.reshape(-1, self.values.shape[-1]))


def _required_tables(arc):
    present = [name for name in DELAY_TABLES if name in arc]
    timing_type = arc.get("timing_type") or "combinational"
    if timing_type in BOTH_EDGES:
        need = DELAY_TABLES
    else:
        if not present:
            return ["every delay table"]
        need = [f"{edge}_transition" for edge in ("rise", "fall") if f"cell_{edge}" in present]
    return [name for name in need if name not in arc]


class _Cell:
    def __init__(self, label, shard, header):
        self.label = label
        self.shard = shard
        self.header = header
        for key in SHARD_KEYS:
            if key not in shard:
                raise ShardError(f"{label}: shard lacks {key}")
        self.name = shard["cell"]
        self.where = label if label == self.name else f"{label} ({self.name})"
        for key in ("leakage", "timing", "internal_power", "noise", "failed"):
            if not isinstance(shard[key], list) or not all(isinstance(e, dict) for e in shard[key]):
                raise ShardError(f"{self.where}: {key} is not a list of entries")
        for key in ("pins", "pg_pins"):
            if not isinstance(shard[key], dict) or not all(isinstance(e, dict) for e in shard[key].values()):
                raise ShardError(f"{self.where}: {key} is not a mapping of pins")
        pins = shard["pins"]
        if not pins:
            raise ShardError(f"{self.where}: no pins")
        for key in ("timing", "internal_power", "noise"):
            for entry in shard[key]:
                for role in ("pin", "related_pin"):
                    if entry.get(role) not in pins:
                        raise ShardError(f"{self.where}: {key} entry {entry.get('related_pin')} to "
                                         f"{entry.get('pin')}: {role} is not a pin of the cell")
        self.failed = []
        for entry in shard["failed"]:
            if not isinstance(entry, dict) or "what" not in entry or "reason" not in entry:
                raise ShardError(f"{self.where}: failed entry {entry!r} lacks what or reason")
            self.failed.append((str(entry["what"]), str(entry["reason"])))
        self.templates = {}

    def problem(self):
        """Reason to leave the cell out, or None."""
        timing_failures = [f"{what} ({reason})" for what, reason in self.failed
                           if not any(word in what for word in NOT_TIMING)]
        if timing_failures:
            return "timing failed: " + "; ".join(timing_failures)
        for arc in self.shard["timing"]:
            missing = _required_tables(arc)
            if missing:
                return (f"arc {arc.get('related_pin')} to {arc.get('pin')} ({arc.get('timing_type')}) "
                        f"lacks {', '.join(missing)}")
        for name, pin in self.shard["pins"].items():
            if pin.get("direction") == "output" and not any(a.get("pin") == name for a in self.shard["timing"]):
                return f"output {name} has no timing arc"
        return None

    def _template(self, kind, grid):
        group, variables = TEMPLATES[kind]
        name = f"{kind}_{grid.shape}"
        self.templates[name] = (group, variables, [len(index) for index in grid.indices])
        return name

    def _supply_pins(self):
        found = {}
        for pg_type, attribute in (("primary_power", "related_power_pin"), ("primary_ground", "related_ground_pin")):
            names = [n for n, p in self.shard["pg_pins"].items() if p.get("pg_type") == pg_type]
            if len(names) > 1:
                raise ShardError(f"{self.where}: {len(names)} pg_pins of type {pg_type}")
            if names:
                found[attribute] = names[0]
        return found

    def write(self, text):
        header = self.header
        shard = self.shard
        area = shard["area"]
        if isinstance(area, bool) or not isinstance(area, (int, float)) or not area > 0:
            raise ShardError(f"{self.where}: area {area!r} is not a positive number")
        with text.group("cell", _quote(self.name, self.where)):
            text.attribute("area", format(float(area), ".10g"))
            self._leakage(text)
            named = [w.name for w in header.driver_waveforms if w.name]
            if len(named) == 1:
                text.attribute("driver_waveform_rise", _quote(named[0], self.where))
                text.attribute("driver_waveform_fall", _quote(named[0], self.where))
            self._pg_pins(text)
            supplies = self._supply_pins()
            pins = sorted(shard["pins"].items(), key=lambda item: (item[1].get("direction") != "input", item[0]))
            for name, pin in pins:
                self._pin(text, name, pin, supplies)

    def _leakage(self, text):
        states = []
        for entry in self.shard["leakage"]:
            where = f"{self.where} leakage {entry.get('when')}"
            power = entry.get("power")
            if isinstance(power, bool) or not isinstance(power, (int, float)) or not math.isfinite(power):
                raise ShardError(f"{where}: power {power!r} is not a number")
            states.append((entry.get("when"), power / self.header.leakage_scale))
        if not states:
            return
        text.attribute("cell_leakage_power", _number(sum(value for _, value in states) / len(states)))
        for when, value in states:
            with text.group("leakage_power"):
                if when:
                    text.attribute("when", _quote(when, self.where))
                text.attribute("value", _number(value))

    def _pg_pins(self, text):
        pg_pins = self.shard["pg_pins"]
        wells = {"primary_power": "nwell", "primary_ground": "pwell"}
        for name in sorted(pg_pins):
            pin = pg_pins[name]
            if "pg_type" not in pin or "voltage_name" not in pin:
                raise ShardError(f"{self.where}: pg_pin {name} lacks pg_type or voltage_name")
            with text.group("pg_pin", _quote(name, self.where)):
                text.attribute("pg_type", pin["pg_type"])
                bias = pin.get("related_bias_pin")
                if bias is None and pin["pg_type"] in wells:
                    wanted = [n for n, p in pg_pins.items() if p.get("pg_type") == wells[pin["pg_type"]]]
                    bias = wanted[0] if len(wanted) == 1 else None
                if bias is not None:
                    text.attribute("related_bias_pin", _quote(bias, self.where))
                if pin.get("physical_connection"):
                    text.attribute("physical_connection", pin["physical_connection"])
                text.attribute("voltage_name", _quote(pin["voltage_name"], self.where))

    def _pin(self, text, name, pin, supplies):
        where = f"{self.where} pin {name}"
        direction = pin.get("direction")
        if direction not in ("input", "output", "inout"):
            raise ShardError(f"{where}: direction {direction!r}")
        capacitance = self.header.capacitance_scale
        with text.group("pin", _quote(name, where)):
            text.attribute("direction", direction)
            if pin.get("function"):
                text.attribute("function", _quote(pin["function"], where))
            if pin.get("three_state"):
                text.attribute("three_state", _quote(pin["three_state"], where))
            for key in ("capacitance", "rise_capacitance", "fall_capacitance"):
                if key in pin:
                    value = pin[key]
                    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                        raise ShardError(f"{where}: {key} {value!r} is not a number")
                    text.attribute(key, _number(value / capacitance))
            for attribute, supply in sorted(supplies.items()):
                text.attribute(attribute, _quote(supply, where))
            arcs = [arc for arc in self.shard["timing"] if arc.get("pin") == name]
            placed = self._place_noise(name, arcs)
            for arc in sorted(arcs, key=_arc_order):
                self._timing(text, arc, placed.get(id(arc), []))
            powers = [entry for entry in self.shard["internal_power"] if entry.get("pin") == name]
            for entry in sorted(powers, key=lambda e: (e.get("related_pin") or "", e.get("when") or "")):
                self._internal_power(text, entry)

    def _place_noise(self, pin, arcs):
        placed = {}
        for entry in self.shard["noise"]:
            if entry.get("pin") != pin:
                continue
            related = entry.get("related_pin")
            when = entry.get("when")
            where = f"{self.where} noise {related} to {pin} rest {entry.get('input_rest')}"
            if entry.get("input_rest") not in ("low", "high") or entry.get("output_rest") not in ("low", "high"):
                raise ShardError(f"{where}: rest levels must be low or high")
            matches = [a for a in arcs if a.get("related_pin") == related and a.get("when") == when]
            # an input with one side state has one group, without when; one with several keeps each state's
            # tables in that state's group, never in the slower group
            if not matches and not entry.get("state"):
                matches = [a for a in arcs if a.get("related_pin") == related and not a.get("when")]
            if not matches:
                raise ShardError(f"{where}: no timing arc from {related} to {pin} to hold the noise tables")
            arc = sorted(matches, key=_arc_order)[0]
            groups = placed.setdefault(id(arc), [])
            for name, grid in self._noise_grids(entry, where):
                if any(name == existing for existing, _ in groups):
                    raise ShardError(f"{where}: a second {name} in the arc from {related}")
                groups.append((name, grid))
        return placed

    def _noise_grids(self, entry, where):
        header = self.header
        grids = []
        immunity = entry.get("immunity")
        if immunity is not None:
            grid = _Grid(f"{where} immunity", [immunity.get("index_1"), immunity.get("index_2")],
                         [header.time_scale, header.capacitance_scale], immunity.get("values"),
                         header.voltage_scale)
            grids.append((f"noise_immunity_{entry['input_rest']}", grid))
        propagation = entry.get("propagation")
        if propagation is not None:
            indices = [propagation.get(f"index_{n}") for n in (1, 2, 3)]
            scales = [header.time_scale, header.voltage_scale, header.capacitance_scale]
            units = {"height": header.voltage_scale, "width": header.time_scale, "peak_time_ratio": 1.0}
            for key, prefix in PROPAGATION:
                if key in propagation:
                    grid = _Grid(f"{where} propagation {key}", indices, scales, propagation[key], units[key])
                    grids.append((f"{prefix}_{entry['output_rest']}", grid))
        return grids

    def _timing(self, text, arc, noise):
        header = self.header
        where = f"{self.where} arc {arc.get('related_pin')} to {arc.get('pin')} ({arc.get('timing_type')})"
        with text.group("timing"):
            text.attribute("related_pin", _quote(arc["related_pin"], where))
            if arc.get("timing_sense"):
                text.attribute("timing_sense", arc["timing_sense"])
            text.attribute("timing_type", arc.get("timing_type") or "combinational")
            if arc.get("when"):
                text.attribute("when", _quote(arc["when"], where))
            for name in DELAY_TABLES:
                if name in arc:
                    indices, values = _parts(arc, name)
                    grid = _Grid(f"{where} {name}", indices, [header.time_scale, header.capacitance_scale], values,
                                 header.time_scale)
                    grid.write(text, name, self._template("delay", grid))
            for name, grid in sorted(noise, key=lambda item: NOISE_ORDER.index(item[0])):
                kind = "noise" if name.startswith("noise_immunity") else "propagation"
                grid.write(text, name, self._template(kind, grid))

    def _internal_power(self, text, entry):
        header = self.header
        where = f"{self.where} internal_power {entry.get('related_pin')} to {entry.get('pin')}"
        tables = [name for name in POWER_TABLES if name in entry]
        if not tables:
            return
        with text.group("internal_power"):
            if entry.get("related_pin"):
                text.attribute("related_pin", _quote(entry["related_pin"], where))
            if entry.get("when"):
                text.attribute("when", _quote(entry["when"], where))
            for name in tables:
                indices, values = _parts(entry, name)
                grid = _Grid(f"{where} {name}", indices, [header.time_scale, header.capacitance_scale], values,
                             header.energy_scale)
                grid.write(text, name, self._template("power", grid))

    def _witness(self, label, witness):
        if not isinstance(witness, dict):
            raise ShardError(f"{self.where}: witness of {label} is not a mapping")
        fields = []
        for key, unit in WITNESS:
            if key in witness:
                value = witness[key]
                if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                    raise ShardError(f"{self.where}: witness {key} {value!r} is not a number")
                fields.append(f"{key} {format(float(value), '.9g')} {unit}")
        return f"witness {label}: " + ", ".join(fields)

    def comments(self):
        lines = []
        shard = self.shard
        witness = shard["witness"]
        if witness is not None and not isinstance(witness, dict):
            raise ShardError(f"{self.where}: witness is not a mapping")
        if witness:
            lines.append(self._witness(self.name, witness))

        # one line for each noise part that its own session built, also when all its tables were left out
        parts = shard.get("noise_witness", {})
        if not isinstance(parts, dict):
            raise ShardError(f"{self.where}: noise_witness is not a mapping of parts")
        for part in sorted(parts):
            if not NOISE_PART.fullmatch(part):
                raise ShardError(f"{self.where}: noise part {part!r} is not named as <input>-<output>_<low|high>, "
                                 f"with @<side state> where the input has several")
            lines.append(self._witness(f"{self.name} {part}", parts[part]))

        for entry in shard["noise"]:
            # the inputs with several side states have a line per state
            input_name = entry["related_pin"] + (f" when {entry['when']}" if entry.get("state") else "")
            rejection = entry.get("rejection")
            if rejection:
                loads = _Grid._array(self.where, "rejection loads", rejection.get("loads", []))
                widths = _Grid._array(self.where, "rejection widths", rejection.get("widths", []))
                if loads.shape != widths.shape or loads.ndim != 1:
                    raise ShardError(f"{self.where}: rejection loads and widths differ in length")
                pairs = ", ".join(f"{_number(load)} F {_number(width)} s" for load, width in zip(loads, widths))
                lines.append(f"rejection {self.name} {input_name} rest {entry['input_rest']}: {pairs}")
            if entry.get("when") and not entry.get("state"):
                lines.append(f"noise state {self.name} {entry['related_pin']} rest {entry['input_rest']}: "
                             f"{entry['when']}")
            for note in entry.get("notes", []):
                lines.append(f"note {self.name} {input_name} rest {entry['input_rest']}: {note}")
        notes = shard.get("comments", [])
        if not isinstance(notes, list) or not all(isinstance(note, str) for note in notes):
            raise ShardError(f"{self.where}: comments is not a list of lines")
        for note in notes:
            lines.append(f"note {self.name}: {note}")
        for what, reason in self.failed:
            lines.append(f"omitted {self.name}: {what} ({reason})")
        return [_comment(line, self.where) for line in lines]


def _parts(entry, name):
    """Indices and values of a table given with its own indices or with those of its entry."""
    table = entry[name]
    if isinstance(table, dict):
        return [table.get("index_1"), table.get("index_2")], table.get("values")
    return [entry.get("index_1"), entry.get("index_2")], table


def _arc_order(arc):
    return (arc.get("related_pin") or "", arc.get("timing_type") or "", arc.get("when") or "")


def _read(shards):
    loaded = []
    for shard in shards:
        if isinstance(shard, dict):
            loaded.append((shard.get("cell", "shard"), shard))
            continue
        path = Path(shard)
        try:
            data = json.loads(path.read_text())
        except (OSError, json.JSONDecodeError) as error:
            raise ShardError(f"{path}: cannot read shard ({error})") from error
        if not isinstance(data, dict):
            raise ShardError(f"{path}: shard is not a JSON object")
        loaded.append((str(path), data))
    if not loaded:
        raise ShardError("no shards given")
    return loaded


def _kit_path(path):
    root = os.environ.get("PDK_ROOT")
    if root and str(path).startswith(root.rstrip("/") + "/"):
        return "$PDK_ROOT" + str(path)[len(root.rstrip("/")):]
    return Path(path).name


def render_library(header, shards, command, commit):
    """Liberty text of one kit and corner, and the cells left out with their reasons."""
    cells = [_Cell(label, shard, header) for label, shard in _read(shards)]
    first = cells[0].shard
    for cell in cells:
        for key in ("kit", "corner", "library"):
            if cell.shard[key] != first[key]:
                raise ShardError(f"{cell.where}: {key} {cell.shard[key]} differs from {first[key]} of {first['cell']}")
    names = [cell.name for cell in cells]
    if len(set(names)) != len(names):
        raise ShardError(f"cells appear twice: {sorted({n for n in names if names.count(n) > 1})}")
    library = first["library"]
    condition = condition_name(header, library)

    body = _Text()
    body.depth = 1
    kept, left_out, templates = [], [], {}
    for cell in sorted(cells, key=lambda c: c.name):
        reason = cell.problem()
        if reason:
            left_out.append((cell.name, reason))
            continue
        cell.write(body)
        kept.append(cell)
        templates.update(cell.templates)

    text = _Text()
    text.line("/*")
    text.line(f" * {library}: generated by CLINC from its own ngspice runs, not edited by hand.")
    text.line(f" * command: {_comment(command, 'command')}")
    text.line(f" * commit: {_comment(commit, 'commit')}")
    text.line(f" * kit {first['kit']}, corner {first['corner']}, header values from {_kit_path(header.path)}")
    # a cell left out has no witness or notes here, since check witness judges the cells the library holds
    for cell in kept:
        for line in cell.comments():
            text.line(f" * {line}")
    for name, reason in left_out:
        text.line(f" * left out {name}: {_comment(reason, name)}")
    text.line(" */")
    with text.group("library", _quote(library, "library")):
        _library_attributes(text, header, condition)
        for name in sorted(templates):
            group, variables, sizes = templates[name]
            with text.group(group, _quote(name, name)):
                for number, variable in enumerate(variables, start=1):
                    text.attribute(f"variable_{number}", variable)
                for number, size in enumerate(sizes, start=1):
                    text.line(f'index_{number} ("{", ".join(str(i) for i in range(1, size + 1))}");')
        text.lines.extend(body.lines)
    return "\n".join(text.lines) + "\n", left_out


def _library_attributes(text, header, condition):
    text.attribute("delay_model", header.delay_model)
    for name, value in header.units.items():
        text.attribute(name, f'"{value}"')
    value, unit = header.capacitive_load_unit
    text.line(f"capacitive_load_unit ({_exact(value)}, {unit});")
    for name, value in header.nominal.items():
        text.attribute(name, _exact(value))
    for name, value in header.thresholds.items():
        text.attribute(name, _exact(value))
    text.attribute("slew_derate_from_library", _exact(header.slew_derate_from_library))
    for name, value in header.defaults.items():
        text.attribute(name, _exact(value))
    for name, value in header.voltage_map:
        text.line(f"voltage_map ({name}, {_exact(value)});")
    conditions = header.operating_conditions
    text.attribute("default_operating_conditions", f'"{condition}"')
    with text.group("operating_conditions", f'"{condition}"'):
        text.attribute("process", _exact(conditions.process))
        text.attribute("temperature", _exact(conditions.temperature))
        text.attribute("voltage", _exact(conditions.voltage))
        if conditions.tree_type:
            text.attribute("tree_type", conditions.tree_type)
    written = set()
    for waveform in header.driver_waveforms:
        template = header.templates[waveform.template]
        if template.name not in written:
            written.add(template.name)
            with text.group(template.kind, f'"{template.name}"'):
                for number, variable in enumerate(template.variables, start=1):
                    text.attribute(f"variable_{number}", variable)
                for number, index in enumerate(template.indices, start=1):
                    text.line(f'index_{number} ("{index}");')
        with text.group("normalized_driver_waveform", f'"{waveform.template}"'):
            if waveform.name:
                text.attribute("driver_waveform_name", f'"{waveform.name}"')
            text.line(f'index_1 ("{waveform.index_1}");')
            text.line(f'index_2 ("{waveform.index_2}");')
            rows = [f'"{row}"' for row in waveform.values]
            text.line("values (" + f", \\\n{'  ' * (text.depth + 1)}".join(rows) + ");")


def write_library(header, shards, path, command, commit):
    """Writes the library of one kit and corner; returns the cells left out as (cell, reason)."""
    text, left_out = render_library(header, shards, command, commit)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(path.name + ".partial")
    partial.write_text(text)
    partial.replace(path)
    return left_out
