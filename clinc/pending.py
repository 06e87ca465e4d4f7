import json
import re
from pathlib import Path

ACCURACY = {"arcs", "reference", "noise", "paths", "second"}

KEY = re.compile(r"^[A-Za-z0-9_*.-]+:[A-Za-z0-9_*-]+(:\S+)?$")


class PendingError(ValueError):
    pass


def rows(path):
    path = Path(path)
    if not path.is_file():
        raise PendingError(f"{path}: no pending list")
    found = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        words = line.split(None, 1)
        key, reason = words[0], (words[1].strip() if len(words) > 1 else "")
        if not KEY.match(key):
            raise PendingError(f"{path}:{number}: {key!r} is not NAME:CHECK or NAME:CHECK:ITEM")
        if len(reason.split()) < 3:
            raise PendingError(f"{path}:{number}: {key} needs a reason of three words or more")
        found.append((number, key, reason))
    return found


def accuracy_rows(found):
    """Rows that would leave an accuracy gate open; the list may never hold one."""
    return [(number, key) for number, key, _ in found if key.split(":")[1] in ACCURACY]


def report(path):
    found = rows(path)
    print(f"pending: {len(found)} rows in {path}")
    for _, key, reason in found:
        print(f"  {key:48s} {reason}")
    gates = accuracy_rows(found)
    for number, key in gates:
        print(f"{path}:{number}: {key} is an accuracy gate and can't be pending")
    return 1 if gates else 0


def read_left_out(path):
    """One list of the Liberty stage: the tables it left out, as {pending key: reason}, and the noise tables
    the run tried to build, as cell/arc/table."""
    try:
        listed = json.loads(Path(path).read_text())
        tables, tried = listed["tables"], listed["attempted"]
        if not isinstance(tables, dict) or not all(isinstance(reason, str) for reason in tables.values()):
            raise ValueError("tables is not a mapping of keys to reasons")
        if not isinstance(tried, list) or not all(isinstance(name, str) for name in tried):
            raise ValueError("attempted is not a list of tables")
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise PendingError(f"{path}: not a list of left-out tables ({error})") from None
    return tables, tried


def left_out(folder):
    """Every table that the last run's Liberty stage left out, as {pending key: reason}, and the noise
    tables it tried to build, as kit/corner/cell/arc/table."""
    paths = sorted(Path(folder).glob("left_out_*.json"))
    if not paths:
        raise PendingError(f"{folder}: no list of left-out tables; the Liberty stage has not run")
    found, attempted = {}, set()
    for path in paths:
        tables, tried = read_left_out(path)
        kit_corner = path.stem.removeprefix("left_out_").replace("_", "/", 1)
        found.update(tables)
        attempted.update(f"{kit_corner}/{name}" for name in tried)
    return found, attempted


def compare_left_out(found, folder):
    """Rows missing for tables that the run leaves out, and omitted rows of tables that the run tried to
    build and wrote; rows of tables that the run did not try (the CI sample builds a few) are not judged."""
    wanted, attempted = left_out(folder)
    listed = {key for _, key, _ in found if key.startswith("clinc:omitted:")}
    listed = {key for key in listed if key.removeprefix("clinc:omitted:") in attempted}
    missing = [(key, wanted[key]) for key in sorted(set(wanted) - listed)]
    stale = sorted(listed - set(wanted))
    return missing, stale
