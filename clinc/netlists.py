import re
import subprocess
from pathlib import Path

from .engine import TOOL_SECONDS


class NetlistError(RuntimeError):
    pass


CAPACITOR = re.compile(r"^(C\S*\s+\S+\s+\S+\s+)([-+0-9.eE]+)(.*)$", re.I)


def extract(kit, root="."):
    """Runs signoff extract on the kit's configuration; returns {cell: extracted netlist}."""
    config = Path("signoff", f"{kit.name}.toml")
    seconds = TOOL_SECONDS["signoff"]
    try:
        done = subprocess.run(["signoff", "extract", str(config), *kit.cells], cwd=root, capture_output=True,
                              text=True, timeout=seconds)
    except FileNotFoundError as error:
        raise NetlistError("signoff is not on PATH") from error
    except subprocess.TimeoutExpired as error:
        raise NetlistError(f"signoff extract {config} did not finish within {seconds} s") from error
    found = {cell: Path(root, "build", "extracted", f"{cell}.spice") for cell in kit.cells}
    missing = [cell for cell, path in found.items() if not path.is_file()]
    if done.returncode != 0 or missing:
        raise NetlistError(f"signoff extract {config} failed for {', '.join(missing) or 'the kit'}: "
                           f"{(done.stdout + done.stderr).strip()[-400:]}")
    return found


def scale(text, factor):
    """Multiplies every capacitor of an extracted netlist by the wiring scale."""
    lines = []
    for line in text.splitlines():
        found = CAPACITOR.match(line)
        if found:
            line = f"{found[1]}{float(found[2]) * factor:.6g}{found[3]}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def path(kit, corner_name, cell, root="."):
    return Path(root).resolve() / "build" / "netlists" / kit.name / corner_name / f"{cell}.sp"


def write(corner, extracted, root="."):
    written = {}
    for cell, source in extracted.items():
        target = path(corner.kit, corner.name, cell, root)
        target.parent.mkdir(parents=True, exist_ok=True)
        body = scale(Path(source).read_text(), corner.wiring_scale)
        header = f"* {cell} at {corner.name}: signoff extract, capacitors x {corner.wiring_scale:.6g} ({corner.wiring} wiring)\n"
        target.write_text(header + body)
        written[cell] = target
    return written
