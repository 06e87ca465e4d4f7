import csv
import fcntl
import math
import numbers
from dataclasses import asdict, dataclass, fields
from pathlib import Path


class RowError(ValueError):
    pass


@dataclass
class Row:
    """One judged figure of any own check: the model's value against a direct run or a hand calculation."""

    kit: str
    corner: str
    cell: str
    check: str
    table: str
    item: str
    point: str
    model: float | None
    direct: float | None
    error: float | None
    bound: float | None
    unit: str
    band: str
    passed: bool
    note: str = ""
    digest: str = ""


COLUMNS = tuple(field.name for field in fields(Row))
NUMBERS = ("model", "direct", "error", "bound")


def _text(value):
    if value is None:
        return ""
    if isinstance(value, bool):
        return "pass" if value else "fail"
    if isinstance(value, numbers.Real):
        return repr(float(value))
    return str(value)


def write_rows(path, rows, keep=None):
    """Writes rows under one header; with keep, the file's rows for which keep(row) is true stay."""
    path = Path(path)
    kept = [row for row in read_rows(path) if keep(row)] if keep and path.exists() else []
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(COLUMNS)
        for row in [*kept, *rows]:
            writer.writerow([_text(getattr(row, name)) for name in COLUMNS])


def replace_rows(path, rows):
    """Writes rows in place of the file's rows of the same kits and corners; the rows of others stay.

    The file is read and written under a lock, so that the workers of one check, each with its own kit
    and corner, can each replace their rows."""
    path = Path(path)
    pairs = {(row.kit, row.corner) for row in rows}
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path.with_name(path.name + ".lock"), "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        write_rows(path, rows, keep=lambda row: (row.kit, row.corner) not in pairs)


def read_rows(path):
    path = Path(path)
    if not path.is_file():
        raise RowError(f"{path}: no rows")
    with path.open(newline="") as stream:
        reader = csv.reader(stream)
        header = next(reader, None)
        if header is None or tuple(header) != COLUMNS:
            raise RowError(f"{path}:1: header {header} is not {list(COLUMNS)}")
        found = []
        for number, line in enumerate(reader, 2):
            if len(line) != len(COLUMNS):
                raise RowError(f"{path}:{number}: {len(line)} fields, {len(COLUMNS)} expected")
            values = dict(zip(COLUMNS, line))
            for name in NUMBERS:
                try:
                    values[name] = float(values[name]) if values[name] != "" else None
                except ValueError:
                    raise RowError(f"{path}:{number}: {name} {values[name]!r} is not a number") from None
                if values[name] is not None and math.isnan(values[name]):
                    raise RowError(f"{path}:{number}: {name} is not a number")
            if values["passed"] not in ("pass", "fail"):
                raise RowError(f"{path}:{number}: passed is {values['passed']!r}, not pass or fail")
            values["passed"] = values["passed"] == "pass"
            found.append(Row(**values))
    return found


def as_dict(row):
    return asdict(row)


def worst(rows, error_type, what):
    """The row whose error is the greatest share of its bound; a zero bound counts any error as infinite."""
    if not rows:
        raise error_type(f"no {what} rows")
    return max(rows, key=lambda row: row.error / row.bound if row.bound else (math.inf if row.error else 0.0))
