import os
import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path


class CornerError(ValueError):
    pass


@dataclass(frozen=True)
class Kit:
    name: str
    kit: str
    library: str
    cells: tuple
    supplies: dict
    liberty: str
    wiring_layer: str
    pg_types: dict

    def pdk(self, *parts):
        root = os.environ.get("PDK_ROOT")
        if not root:
            raise CornerError("PDK_ROOT is not set, so the kits can't be found")
        return Path(root, *parts)

    def library_name(self, corner):
        if self.name == "sky130":
            return f"clinc_{self.library}__{corner.name}_{condition(corner)}"
        return f"clinc_{self.library}_{corner.name}_{condition(corner)}"

    def shipped_liberty(self, corner):
        """The kit's own Liberty of the corner's supply and temperature, at its typical process."""
        name = self.liberty.format(condition=condition(corner, self))
        path = self.pdk(*name.split("/"))
        if not path.is_file():
            raise CornerError(f"{self.name}: no shipped Liberty at {path}")
        return path


KITS = {
    "sky130": Kit(
        name="sky130", kit="sky130", library="sky130_fd_sc_hd",
        cells=("sky130_fd_sc_hd__nand3_4", "sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__nand2_1",
               "sky130_fd_sc_hd__mux2_1"),
        supplies={"VGND": "0", "VNB": "0", "VPB": "vdd", "VPWR": "vdd"},
        liberty="sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_{condition}.lib",
        wiring_layer="li1",
        pg_types={"VGND": "primary_ground", "VNB": "pwell", "VPB": "nwell", "VPWR": "primary_power"}),
    "ihp": Kit(
        name="ihp", kit="ihp-sg13g2", library="sg13g2_stdcell",
        cells=("sg13g2_nor2_1", "sg13g2_inv_1", "sg13g2_buf_1", "sg13g2_xor2_1"),
        supplies={"VDD": "vdd", "VSS": "0"},
        liberty="ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_{condition}.lib",
        wiring_layer="Metal1",
        pg_types={"VDD": "primary_power", "VSS": "primary_ground"}),
}

WIRING = {"typ": "nom", "low": "min", "high": "max", "bcs": "min", "wcs": "max"}


def condition(corner, kit=None):
    """Temperature and supply as the kit's own file names spell them."""
    kit = kit or corner.kit
    temp, vdd = corner.temp, corner.vdd
    if kit.name == "sky130":
        temperature = f"n{abs(temp):.0f}C" if temp < 0 else f"{temp:03.0f}C"
        return f"{temperature}_{vdd:.2f}".replace(".", "v")
    sign = "m" if temp < 0 else ""
    return f"{vdd:.2f}".replace(".", "p") + f"V_{sign}{abs(temp):.0f}C"


@dataclass(frozen=True)
class Corner:
    kit: Kit
    name: str
    process: str
    res: str
    cap: str
    vdd: float
    temp: float
    wiring: str
    wiring_scale: float
    model_lines: tuple
    init: tuple = field(default=())

    @property
    def library_name(self):
        return self.kit.library_name(self)

    @property
    def operating_conditions(self):
        return condition(self) if self.kit.name == "ihp" else f"{self.name}_{condition(self)}"


def kit(name):
    if name not in KITS:
        raise CornerError(f"unknown kit {name!r}; the kits are {', '.join(KITS)}")
    return KITS[name]


def table(name, root="."):
    """The locked corner table of a kit, as signoff reads it."""
    path = Path(root, "signoff", f"{name}.limits.toml")
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise CornerError(f"{path}: no corner table") from None
    except tomllib.TOMLDecodeError as error:
        raise CornerError(f"{path}: {error}") from None
    entries = {entry.get("name"): entry for entry in data.get("corner", [])}
    if data.get("kit") != kit(name).kit or not entries:
        raise CornerError(f"{path}: not a corner table of {kit(name).kit}")
    return path, entries


def section_body(text, name):
    """Text of the .lib section name of a model file, or None where the file has no such section."""
    found = re.search(rf"^\.lib\s+{re.escape(name)}\s*$(.*?)^\.endl", text, re.S | re.M | re.I)
    return found[1] if found else None


def _section(path, name):
    """Lines of a .lib section, with included paths made whole."""
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise CornerError(f"missing model file {path}") from None
    body = section_body(text, name)
    if body is None:
        raise CornerError(f"{path}: no section {name}")
    lines = []
    for line in body.splitlines():
        words = [word.strip("\"'") for word in line.split()]
        if not words or line.startswith("*"):
            continue
        if words[0].lower() == ".include":
            included = path.parent / words[1]
            if not included.is_file():
                raise CornerError(f"missing model file {included}, named in {path}")
            lines.append(f".include {included}")
        elif words[0].lower() == ".lib":
            lines.extend(_section(path.parent / words[1], words[2]))
        elif words[0].startswith("."):
            lines.append(line.strip())
    return lines


def _sky130_models(kit, process, res, cap):
    library = kit.pdk("sky130A", "libs.tech", "combined", "sky130.lib.spice")
    if res == "typ":
        return _section(library, process)
    if process != "tt":
        raise CornerError(f"{library}: resistor and capacitor corners come with tt transistors only, not {process}")
    return _section(library, {"low": "ll", "high": "hh"}[res])


def _ihp_models(kit, process, res, cap):
    folder = kit.pdk("ihp-sg13g2", "libs.tech", "ngspice", "models")
    lines = []
    for file, section in (("cornerMOSlv.lib", f"mos_{process}"), ("cornerRES.lib", f"res_{res}"),
                          ("cornerCAP.lib", f"cap_{cap}")):
        path = folder / file
        if not path.is_file():
            raise CornerError(f"missing model file {path}")
        _section(path, section)
        lines.append(f".lib {path} {section}")
    return lines


def _ihp_init(kit):
    folder = kit.pdk("ihp-sg13g2", "libs.tech", "ngspice", "osdi")
    modules = sorted(folder.glob("*.osdi"))
    if not modules:
        raise CornerError(f"missing OSDI modules in {folder}")
    return tuple(f"osdi {path}" for path in modules)


def _entry(kit_name, corner_name, root):
    """The corner's row of the locked table, with its resistor and capacitor corners checked to move together."""
    path, entries = table(kit_name, root)
    if corner_name not in entries:
        raise CornerError(f"{path}: corner {corner_name!r} is not in the table ({', '.join(entries)})")
    entry = entries[corner_name]
    res, cap = entry.get("res", "typ"), entry.get("cap", "typ")
    if res not in WIRING or cap not in WIRING or WIRING[res] != WIRING[cap]:
        raise CornerError(f"{path}: corner {corner_name} has res {res!r} and cap {cap!r}, which do not move together")
    return path, entry, res, cap


def resolve(kit_name, corner_name, root="."):
    this = kit(kit_name)
    path, entry, res, cap = _entry(kit_name, corner_name, root)
    try:
        process = entry["process"]
        vdd, temp = float(entry["vdd"]), float(entry["temp"])
    except (KeyError, TypeError, ValueError) as error:
        raise CornerError(f"{path}: corner {corner_name} lacks {error}") from None
    wiring = WIRING[res]

    from . import rcx

    try:
        scale = rcx.ratios(this.name, wiring, this.wiring_layer)[1]
    except rcx.RcxError as error:
        raise CornerError(str(error)) from None
    if this.name == "sky130":
        lines, init = _sky130_models(this, process, res, cap), ("set ngbehavior=hsa",)
    else:
        lines, init = _ihp_models(this, process, res, cap), _ihp_init(this)
    return Corner(kit=this, name=corner_name, process=process, res=res, cap=cap, vdd=vdd, temp=temp,
                  wiring=wiring, wiring_scale=scale, model_lines=tuple(lines), init=init)


PASSIVE_SECTIONS = {"typ": "tt", "low": "ll", "high": "hh"}


@dataclass(frozen=True)
class Passive:
    kit: Kit
    name: str
    res: str
    cap: str
    model_lines: tuple
    init: tuple
    # the decks' own 1 V source, which abstol is scaled by
    vdd: float = 1.0


def passive(kit_name, corner_name, root="."):
    """Model lines of the passive corner deck at one corner of the locked table, with no transistor corner mixed in."""
    this = kit(kit_name)
    path, _, res, cap = _entry(kit_name, corner_name, root)

    # the r+c sections of ngspice/sky130.lib.spice, not the combined library of the cell runs
    if this.name == "sky130":
        if res not in PASSIVE_SECTIONS:
            raise CornerError(f"{path}: corner {corner_name} has res {res!r}, which sky130.lib.spice has no section for")
        library = this.pdk("sky130A", "libs.tech", "ngspice", "sky130.lib.spice")
        section = PASSIVE_SECTIONS[res]
        _section(library, section)
        lines, init = [f".lib {library} {section}"], ("set ngbehavior=hsa",)
    else:
        folder = this.pdk("ihp-sg13g2", "libs.tech", "ngspice", "models")
        lines = []
        for file, section in (("cornerRES.lib", f"res_{res}"), ("cornerCAP.lib", f"cap_{cap}")):
            _section(folder / file, section)
            lines.append(f".lib {folder / file} {section}")
        init = _ihp_init(this)
    return Passive(kit=this, name=corner_name, res=res, cap=cap, model_lines=tuple(lines), init=init)
