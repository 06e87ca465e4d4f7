from pathlib import Path

import numpy as np
from liberty.parser import LibertyParserError, parse_liberty
from liberty.types import EscapedString

from .rows import Row


class ReadbackError(ValueError):
    pass


IMMUNITY = ("input_noise_width", "total_output_net_capacitance")
PROPAGATION = ("input_noise_width", "input_noise_height", "total_output_net_capacitance")
TEMPLATES = {"noise_lut_template": IMMUNITY, "propagation_lut_template": PROPAGATION}
VARIABLE_UNITS = {"input_noise_width": "s", "input_noise_height": "V", "total_output_net_capacitance": "F"}
FIGURES = (("height", "propagated_noise_height", "V"), ("width", "propagated_noise_width", "s"),
           ("peak_time_ratio", "propagated_noise_peak_time_ratio", ""))
NOISE_GROUPS = ("noise_immunity_", "propagated_noise_")


def _text(value):
    return value.value if isinstance(value, EscapedString) else str(value)


def _table(where, indices, values):
    arrays = []
    for number, index in enumerate(indices, start=1):
        try:
            array = np.array(index, dtype=float)
        except (TypeError, ValueError):
            raise ReadbackError(f"{where}: index_{number} is not a list of numbers") from None
        if array.ndim != 1 or len(array) == 0:
            raise ReadbackError(f"{where}: index_{number} is not a list of numbers")
        arrays.append(array)
    try:
        values = np.array(values, dtype=float)
    except (TypeError, ValueError):
        raise ReadbackError(f"{where}: values are not a table of numbers") from None
    shape = tuple(len(index) for index in arrays)
    if values.shape != shape:
        raise ReadbackError(f"{where}: values have shape {values.shape}, the indices {shape}")
    return {"indices": arrays, "values": values}


def expected_tables(shards, left_out=()):
    """Noise tables in SI units that the writer must place, keyed by (cell, pin, related_pin, when, group).

    The when is that of the timing group that must hold them: the entry's own where it is one of several
    side states of its input, else none (the input's one group).

    left_out takes the (cell, reason) pairs that write_library returned; those cells are not expected.
    """
    skipped = {cell for cell, _ in left_out}
    tables = {}
    for shard in shards:
        if not isinstance(shard, dict):
            raise ReadbackError(f"shard {shard!r} is not a mapping")
        cell = shard.get("cell")
        if cell in skipped:
            continue
        for entry in shard.get("noise", []):
            where = f"{cell} noise {entry.get('related_pin')} to {entry.get('pin')} rest {entry.get('input_rest')}"
            found = []
            immunity = entry.get("immunity")
            if immunity is not None:
                table = _table(f"{where} immunity", [immunity.get("index_1"), immunity.get("index_2")],
                               immunity.get("values"))
                found.append((f"noise_immunity_{entry.get('input_rest')}", table))
            propagation = entry.get("propagation")
            if propagation is not None:
                indices = [propagation.get(f"index_{n}") for n in (1, 2, 3)]
                for key, prefix, _ in FIGURES:
                    if key in propagation:
                        table = _table(f"{where} propagation {key}", indices, propagation[key])
                        found.append((f"{prefix}_{entry.get('output_rest')}", table))
            condition = entry.get("when") if entry.get("state") else None
            for name, table in found:
                key = (cell, entry.get("pin"), entry.get("related_pin"), condition, name)
                if key in tables:
                    raise ReadbackError(f"{where}: {name} of {cell} {key[2]} to {key[1]} is given twice")
                tables[key] = table
    return tables


def _walk(group, trail=()):
    for child in group.groups:
        yield trail, child
        yield from _walk(child, trail + (child,))


def _once(group, name):
    """The value of an attribute given exactly once, or None."""
    values = group.get_attributes(name)
    return values[0] if len(values) == 1 else None


def _numbers(text):
    return [float(part) for part in text.split(",")]


def _units(path, library, header):
    for name in ("time_unit", "voltage_unit"):
        written = _once(library, name)
        if written is None or _text(written) != header.units[name]:
            raise ReadbackError(f"{path}: {name} is {written}, the header's is {header.units[name]}")
    written = _once(library, "capacitive_load_unit")
    value, unit = header.capacitive_load_unit
    if not isinstance(written, list) or len(written) != 2 or written[0] != value or _text(written[1]) != unit:
        raise ReadbackError(f"{path}: capacitive_load_unit is {written}, the header's is ({value}, {unit})")


def _templates(library):
    found = {}
    for kind in TEMPLATES:
        for group in library.get_groups(kind):
            variables = []
            for number in (1, 2, 3):
                variable = _once(group, f"variable_{number}")
                if variable is None:
                    break
                variables.append(_text(variable))
            found[_text(group.args[0]) if group.args else None] = (kind, tuple(variables))
    return found


def _value_unit(name):
    for _, prefix, unit in FIGURES:
        if name.startswith(f"{prefix}_"):
            return unit
    return "V"


def _first_difference(written, expected, scale):
    """Position of the first written number that is not the expected one as the writer rounds it."""
    expected = np.ravel(expected) / scale
    for number, (have, want) in enumerate(zip(written, expected)):
        if have != float(format(float(want), ".6g")):
            return number
    return None


def _compare(group, table, name, templates, header):
    """(unit, model, direct, note) at the first difference, or None when the group equals the table."""
    kind = "noise_lut_template" if name.startswith("noise_immunity_") else "propagation_lut_template"
    variables = TEMPLATES[kind]
    template = _text(group.args[0]) if group.args else None
    if templates.get(template) != (kind, variables):
        return "", None, None, f"template {template} is {templates.get(template)}, not a {kind} of {variables}"
    if len(table["indices"]) != len(variables):
        return "", None, None, f"the judged table has {len(table['indices'])} indices, {kind} {len(variables)}"
    scales = {"s": header.time_scale, "V": header.voltage_scale, "F": header.capacitance_scale, "": 1.0}

    # indices
    shape = []
    for number, (variable, expected) in enumerate(zip(variables, table["indices"]), start=1):
        written = _once(group, f"index_{number}")
        if not isinstance(written, list) or len(written) != 1:
            return "", None, None, f"index_{number} is not written once"
        try:
            written = _numbers(_text(written[0]))
        except ValueError:
            return "", None, None, f"index_{number} {_text(written[0])!r} is not a list of numbers"
        unit = VARIABLE_UNITS[variable]
        if len(written) != len(expected):
            return unit, None, None, f"index_{number} holds {len(written)} values, the table {len(expected)}"
        place = _first_difference(written, expected, scales[unit])
        if place is not None:
            return (unit, written[place] * scales[unit], float(expected[place]),
                    f"index_{number}[{place}] differs")
        shape.append(len(written))

    # values, one written row per last index
    rows = _once(group, "values")
    if not isinstance(rows, list):
        return "", None, None, "values are not written once"
    values = []
    for number, row in enumerate(rows):
        try:
            numbers = _numbers(_text(row))
        except ValueError:
            return "", None, None, f"values row {number} {_text(row)!r} is not a list of numbers"
        if len(numbers) != shape[-1]:
            return "", None, None, f"values row {number} holds {len(numbers)} values, index_{len(shape)} {shape[-1]}"
        values += numbers
    if len(values) != int(np.prod(shape)):
        return "", None, None, f"values hold {len(values)} numbers, the indices {'x'.join(map(str, shape))}"
    unit = _value_unit(name)
    place = _first_difference(values, table["values"], scales[unit])
    if place is not None:
        position = "".join(f"[{i}]" for i in np.unravel_index(place, shape))
        return (unit, values[place] * scales[unit], float(np.ravel(table["values"])[place]),
                f"values{position} differs")
    return None


def readback(library_path, header, expected, kit, corner):
    """One row per noise group of the written library against the judged tables in expected."""
    path = Path(library_path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise ReadbackError(f"{path}: cannot read ({error})") from error
    try:
        library = parse_liberty(text)
    except LibertyParserError as error:
        raise ReadbackError(f"{path}: does not parse ({error})") from error
    except (AssertionError, ValueError, IndexError) as error:
        raise ReadbackError(f"{path}: does not parse ({error!r})") from error
    if library.group_name != "library":
        raise ReadbackError(f"{path}: top group is {library.group_name}, not library")
    _units(path, library, header)
    templates = _templates(library)

    def row(cell, name, item, passed, unit="", model=None, direct=None, note=""):
        error = model - direct if model is not None and direct is not None else None
        return Row(kit=kit, corner=corner, cell=cell, check="readback", table=name, item=item, point="",
                   model=model, direct=direct, error=error, bound=0.0, unit=unit, band="", passed=passed,
                   note=note)

    # every noise group, wherever it stands
    rows = []
    written = {}
    for trail, group in _walk(library):
        if not group.group_name.startswith(NOISE_GROUPS):
            continue
        names = [_text(g.args[0]) if g.args else "" for g in trail]
        kinds = tuple(g.group_name for g in trail)
        if kinds != ("cell", "pin", "timing"):
            rows.append(row(names[0] if names else "", group.group_name, "", False,
                            note=f"{path}: placed in {'/'.join(kinds) or 'library'}, not in cell/pin/timing"))
            continue
        related = _once(trail[2], "related_pin")
        condition = _once(trail[2], "when")
        key = (names[0], names[1], _text(related) if related is not None else None,
               _text(condition) if condition is not None else None, group.group_name)
        written.setdefault(key, []).append(group)

    for key in sorted(set(written) | set(expected), key=lambda k: tuple(str(part) for part in k)):
        cell, pin, related, condition, name = key
        item = f"{related}-{pin}" + (f" when {condition}" if condition else "")
        if key not in written:
            rows.append(row(cell, name, item, False, note=f"{path}: judged but not written"))
        elif key not in expected:
            rows.append(row(cell, name, item, False, note=f"{path}: written but not judged"))
        elif len(written[key]) > 1:
            rows.append(row(cell, name, item, False, note=f"{path}: written {len(written[key])} times"))
        else:
            difference = _compare(written[key][0], expected[key], name, templates, header)
            if difference is None:
                rows.append(row(cell, name, item, True, _value_unit(name)))
            else:
                unit, model, direct, note = difference
                rows.append(row(cell, name, item, False, unit, model, direct, f"{path}: {note}"))
    return rows
