import math
import os
import re
from pathlib import Path
from string import Template

from . import corners
from .engine import DECKS, SimulationFailed, batch, options
from .verify.rows import Row, write_rows
from .verify.rows import worst as rows_worst

CORNERS = ("tt", "ll", "hh")
FIGURES = ("r_a", "r_b", "c_mim", "f3db")

# drawn sizes in um: r_a and r_b share the width, the capacitor is square
WIDTH, LENGTH_A, LENGTH_B, MIM_SIDE = 1.0, 10.0, 40.0, 10.0
LENGTHS = {"r_a": LENGTH_A, "r_b": LENGTH_B}

# sky130 at the temperature of the reference deck, IHP at the kit's nominal 25 C
TEMPERATURE = {"sky130": 27.0, "ihp": 25.0}
SWEEP = {"frequency": "1e6", "points": 10000, "start": "1e6", "stop": "1e11"}

# "Process corners", section "One circuit at three corners", as printed there
REFERENCE = {
    "ll": {"r_a": "3106.637", "r_b": "11433.66", "c_mim": "179.7322", "f3db": "282.935"},
    "tt": {"r_a": "3550.443", "r_b": "13067.04", "c_mim": "206.5822", "f3db": "215.410"},
    "hh": {"r_a": "3994.248", "r_b": "14700.42", "c_mim": "233.8667", "f3db": "169.052"},
}
PRINTED = {"r_a": ("ohm", 1.0), "r_b": ("ohm", 1.0), "c_mim": ("fF", 1e-15), "f3db": ("MHz", 1e6)}

# a figure matches the reference when it rounds to the printed digits; a value that falls exactly
# halfway (c_mim at tt is 206.58225 fF) rounds either way, so a relative margin of 1e-9 is added
ROUNDING_MARGIN = 1e-9

BOUNDS = {
    "R ratio": 1e-6,
    "sheet ratio": 1e-4,
    "C ratio": 1e-4,
    "f3db ratio": 0.2,
    # the resistor formulas hold at the models' own tnom (30 C sky130, 27 C IHP), and the decks run 2 to 3 K
    # below it, which moves R by up to 0.15 %
    "R hand": 0.3,
    "C hand": 0.01,
    # the resistor's own capacitance to its body, which 1/(2 pi R C) leaves out, lowers the pole by 0.5 to 0.8 %
    "f3db hand": 1.0,
}

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class PassiveError(RuntimeError):
    pass


# kit files

def _read(path):
    try:
        return Path(path).read_text()
    except FileNotFoundError:
        raise PassiveError(f"missing kit file {path}") from None


def _section(path, name):
    body = corners.section_body(_read(path), name)
    if body is None:
        raise PassiveError(f"{path}: no section {name}")
    return body


def number(text, where):
    """A SPICE number with an optional scale suffix, or a product of such numbers (0.9*1.5E-15)."""
    value = 1.0
    for factor in text.split("*"):
        found = re.fullmatch(rf"({NUMBER})(meg|[fpnumkg])?", factor.strip(), re.I)
        if not found:
            raise PassiveError(f"{where}: {text!r} is not a number")
        value *= float(found[1]) * SUFFIXES.get((found[2] or "").lower(), 1.0)
    if not math.isfinite(value):
        raise PassiveError(f"{where}: {text!r} is not a finite number")
    return value


def parameter(text, name, where):
    """The value of one parameter, which must be set exactly once."""
    found = re.findall(rf"(?<![\w.]){re.escape(name)}\s*=\s*([^\s;)]+)", text, re.I)
    if not found:
        raise PassiveError(f"{where}: no {name}")
    if len(found) > 1:
        raise PassiveError(f"{where}: {name} is set {len(found)} times")
    return number(found[0], f"{where}: {name}")


def pattern(text, expression, where, what):
    found = re.search(expression, text, re.S | re.M)
    if not found:
        raise PassiveError(f"{where}: no {what} in the form the hand calculation reads")
    return [number(group, f"{where}: {what}") for group in found.groups()]


SKY130_WORDS = {"typ": "typical", "low": "low", "high": "high"}


def sky130_files(kit, res, cap):
    """Resistor and capacitor terms of one sky130 corner, from its r+c files and the device models."""
    if res not in SKY130_WORDS or cap not in SKY130_WORDS:
        raise PassiveError(f"sky130 has no r+c files for res {res!r} and cap {cap!r}")
    folder = kit.pdk("sky130A", "libs.tech", "ngspice")
    base = folder / "r+c" / f"res_{SKY130_WORDS[res]}__cap_{SKY130_WORDS[cap]}"
    linear, plain = base.with_name(base.name + "__lin.spice"), base.with_name(base.name + ".spice")
    linear_text, plain_text = _read(linear), _read(plain)
    resistor = kit.pdk("sky130A", "libs.ref", "sky130_fd_pr", "spice", "sky130_fd_pr__res_high_po.model.spice")
    model = _read(resistor)
    shared = folder / "sky130_fd_pr__model__r+c.model.spice"

    body_sheet = parameter(model, "rsheet", resistor)
    width_offset = parameter(model, "rbody_dw", resistor)
    narrow, narrow_below = pattern(model, rf"weff\s*=\s*\{{w\+rbody_dw-({NUMBER})\*max\(({NUMBER})-w,0\)\}}",
                                   resistor, "body width")
    length_offset, = pattern(model, rf"leff\s*=\s*\{{l\+({NUMBER})\}}", resistor, "body length")
    head_widening, head_length = pattern(model, rf"^rhead\s[^\n]*?w\s*=\s*\{{weff\+({NUMBER})\}}\s*l\s*=\s*({NUMBER})",
                                         resistor, "head geometry")
    head_sheet, = pattern(model, rf"\.model\s+rhead_model\b.*?rsh\s*=\s*\{{({NUMBER})\*", resistor, "head sheet")
    return {
        "var": parameter(linear_text, "sky130_fd_pr__res_high_po__var", linear),
        "camimc": parameter(linear_text, "camimc", linear),
        "cpmimc": parameter(linear_text, "cpmimc", linear),
        "tol_m3": parameter(plain_text, "tol_m3", plain) * 1e6,
        "m3_dw": parameter(_read(shared), "m3_dw", shared) * 1e6,
        "body_sheet": body_sheet, "width_offset": width_offset - narrow * max(narrow_below - WIDTH, 0.0),
        "length_offset": length_offset, "head_sheet": head_sheet, "head_widening": head_widening,
        "head_length": head_length,
    }


def sky130_hand(terms):
    """R = (1 + var) (rsheet (L + dL) / (W + dW) + rhead Lhead / (W + dW + dWhead)), lengths in um;
    C = camimc wc^2 + 4 cpmimc wc with wc = side + m3_dw + tol_m3."""
    width = WIDTH + terms["width_offset"]
    scale = 1 + terms["var"]
    head = terms["head_sheet"] * terms["head_length"] / (width + terms["head_widening"])
    side = MIM_SIDE + terms["m3_dw"] + terms["tol_m3"]
    hand = {name: scale * (terms["body_sheet"] * (length + terms["length_offset"]) / width + head)
            for name, length in LENGTHS.items()}
    hand["c_mim"] = terms["camimc"] * side * side + 4 * terms["cpmimc"] * side
    hand["resistor scale"] = scale
    return hand


def ihp_files(kit, res, cap):
    """rppd and cap_cmim terms of one IHP corner, from cornerRES.lib, cornerCAP.lib and the device models."""
    folder = kit.pdk("ihp-sg13g2", "libs.tech", "ngspice", "models")
    resistors, capacitors = folder / "resistors_mod.lib", folder / "capacitors_mod.lib"
    rppd = re.search(r"^\.subckt\s+rppd\b(.*?)^\.ends", _read(resistors), re.S | re.M | re.I)
    if not rppd:
        raise PassiveError(f"{resistors}: no subcircuit rppd")
    core = re.search(r"^\.model\s+cmim_core\b(.*)$", _read(capacitors), re.M | re.I)
    if not core:
        raise PassiveError(f"{capacitors}: no model cmim_core")
    width_offset, = pattern(rppd[1], rf"weff\s*=\s*w\+({NUMBER}(?:meg|[fpnumkg])?)", resistors, "rppd width")
    return {
        "rsh_rppd": parameter(_section(folder / "cornerRES.lib", f"res_{res}"), "rsh_rppd",
                              f"{folder / 'cornerRES.lib'} section res_{res}"),
        "cap_carea": parameter(_section(folder / "cornerCAP.lib", f"cap_{cap}"), "cap_carea",
                               f"{folder / 'cornerCAP.lib'} section cap_{cap}"),
        "cjsw": parameter(core[1], "cjsw", capacitors),
        # r3_cmc takes xw in um
        "width_offset": width_offset * 1e6 + parameter(rppd[1], "xw", resistors),
        "rzspec": parameter(rppd[1], "rzspec", resistors),
    }


def ihp_hand(terms):
    """R = rsh L / (W + dW) + 2 rzspec / W, with dW the subcircuit's and the model's width offsets;
    C = cap_carea side^2 + 4 cjsw side, lengths in um."""
    width = WIDTH + terms["width_offset"]
    ends = 2 * terms["rzspec"] / (WIDTH * 1e-6)
    hand = {name: terms["rsh_rppd"] * length / width + ends for name, length in LENGTHS.items()}
    hand["c_mim"] = terms["cap_carea"] * MIM_SIDE * MIM_SIDE + 4 * terms["cjsw"] * MIM_SIDE
    hand["resistor scale"] = terms["rsh_rppd"]
    hand["effective width"] = width
    return hand


KIT_FILES = {"sky130": (sky130_files, sky130_hand), "ihp": (ihp_files, ihp_hand)}


def expected(kit_name, res, cap):
    """Hand values of one corner, read from the kit's files now."""
    files, hand = KIT_FILES[kit_name]
    return hand(files(corners.kit(kit_name), res, cap))


# simulation

def deck(corner):
    kit_name = corner.kit.name
    return Template((DECKS / f"passive_{kit_name}.sp").read_text()).substitute(
        corner=corner.name, models="\n".join(corner.model_lines), options=options(corner),
        temp=f"{TEMPERATURE[kit_name]:g}", width=f"{WIDTH:g}", length_a=f"{LENGTH_A:g}", length_b=f"{LENGTH_B:g}",
        mim_side=f"{MIM_SIDE:g}", **SWEEP)


def figures(text, where):
    """The four printed figures of one run; a missing, doubled or garbled one fails with its line."""
    found = {}
    for name in FIGURES:
        lines = re.findall(rf"^[ \t]*{name}[ \t]*=.*$", text, re.M)
        if not lines:
            raise PassiveError(f"{where}: no {name} in the ngspice output")
        if len(lines) > 1:
            raise PassiveError(f"{where}: {name} is printed {len(lines)} times")
        value = re.fullmatch(rf"\s*{name}\s*=\s*({NUMBER})\s*", lines[0])
        if not value or not math.isfinite(float(value[1])) or float(value[1]) <= 0:
            raise PassiveError(f"{where}: {lines[0].strip()!r} is not a positive number")
        found[name] = float(value[1])
    return found


def simulate(kit_name, root):
    """Runs the deck at the three corners, side by side as one-thread ngspice runs, and returns their
    figures; the sky130 library takes about 30 s to read in each."""
    from concurrent.futures import ThreadPoolExecutor

    folder = Path(root, "build", "run", "passive", kit_name)
    chosen = {name: corners.passive(kit_name, name, root) for name in CORNERS}

    def one(name):
        try:
            # each run has a folder of its own, because batch writes the run's .spiceinit beside its deck
            return batch(chosen[name], folder / name, f"passive_{name}", deck(chosen[name]))
        except SimulationFailed as error:
            raise PassiveError(str(error)) from None

    with ThreadPoolExecutor(max_workers=min(len(CORNERS), os.cpu_count() or 1)) as pool:
        texts = dict(zip(CORNERS, pool.map(one, CORNERS)))
    return {name: figures(texts[name], folder / name / f"passive_{name}.out") for name in CORNERS}


# judgement

def _row(kit_name, corner, cell, table, item, point, model, direct, error, bound, unit, band, note=""):
    return Row(kit_name, corner, cell, "passive", table, item, point, float(model), float(direct), float(error),
               float(bound), unit, band, bool(error <= bound), note)


def _relative(model, direct):
    return abs(model - direct) / abs(direct) * 100


def reference_rows(kit_name, measured):
    rows = []
    for corner, printed in REFERENCE.items():
        for name, digits in printed.items():
            unit, scale = PRINTED[name]
            value = measured[corner][name] / scale
            decimals = len(digits.partition(".")[2])
            bound = 0.5 * 10 ** -decimals + ROUNDING_MARGIN * abs(float(digits))
            rows.append(_row(kit_name, corner, name, name, "reference", f"{TEMPERATURE[kit_name]:g} C", value,
                             float(digits), abs(value - float(digits)), bound, unit, "printed digits",
                             '"Process corners", section "One circuit at three corners"'))
    return rows


def judge(kit_name, measured, hands):
    """Rows of every figure of a kit, from the figures of tt, ll and hh and the hand values of the same corners."""
    for name in CORNERS:
        if name not in measured or name not in hands:
            raise PassiveError(f"{kit_name}: corner {name} was not run")
    rows = reference_rows(kit_name, measured) if kit_name == "sky130" else []
    typical, typical_hand = measured["tt"], hands["tt"]
    for corner in ("ll", "hh"):
        figure, hand = measured[corner], hands[corner]
        ratio = {name: figure[name] / typical[name] for name in FIGURES}
        item = f"{corner}/tt"

        # resistors
        scale = hand["resistor scale"] / typical_hand["resistor scale"]
        if kit_name == "sky130":
            for name in LENGTHS:
                rows.append(_row(kit_name, corner, name, "R ratio", item, "", ratio[name], scale,
                                 abs(ratio[name] - scale), BOUNDS["R ratio"], "", "ratio",
                                 "against 1 + sky130_fd_pr__res_high_po__var of the r+c files"))
        else:
            sheet = (figure["r_b"] - figure["r_a"]) / (typical["r_b"] - typical["r_a"])
            ohms = (figure["r_b"] - figure["r_a"]) * hand["effective width"] / (LENGTH_B - LENGTH_A)
            rows.append(_row(kit_name, corner, "r_b - r_a", "sheet ratio", item, "", sheet, scale,
                             abs(sheet - scale), BOUNDS["sheet ratio"], "", "ratio",
                             f"against rsh_rppd of cornerRES.lib; sheet {ohms:.6g} ohm at {corner}"))

        # capacitor and low-pass
        expected_c = hand["c_mim"] / typical_hand["c_mim"]
        rows.append(_row(kit_name, corner, "c_mim", "C ratio", item, "", ratio["c_mim"], expected_c,
                         abs(ratio["c_mim"] - expected_c), BOUNDS["C ratio"], "", "ratio",
                         "against area and perimeter capacitance of the corner file"))
        pole = 1 / (ratio["r_a"] * ratio["c_mim"])
        rows.append(_row(kit_name, corner, "r_a with c_mim", "f3db ratio", item, "", ratio["f3db"], pole,
                         _relative(ratio["f3db"], pole), BOUNDS["f3db ratio"], "%", "ratio",
                         "against 1/(R ratio x C ratio) of the same runs"))

    # hand calculation at each corner
    for corner in CORNERS:
        figure, hand = measured[corner], hands[corner]
        for name in (*LENGTHS, "c_mim"):
            unit, table = ("ohm", "R hand") if name in LENGTHS else ("F", "C hand")
            rows.append(_row(kit_name, corner, name, table, "formula", "", figure[name], hand[name],
                             _relative(figure[name], hand[name]), BOUNDS[table], "%", "hand", unit))
        pole = 1 / (2 * math.pi * figure["r_a"] * figure["c_mim"])
        rows.append(_row(kit_name, corner, "r_a with c_mim", "f3db hand", "1/(2 pi R C)", "", figure["f3db"], pole,
                         _relative(figure["f3db"], pole), BOUNDS["f3db hand"], "%", "hand", "Hz"))
    return rows


def worst(rows):
    return rows_worst(rows, PassiveError, "passive")


def check(kit_name, root="."):
    """Runs and judges the passive deck of one kit and writes build/passive/<kit>.csv; returns the rows."""
    corners.kit(kit_name)
    path, entries = corners.table(kit_name, root)
    hands = {}
    for name in CORNERS:
        if name not in entries:
            raise PassiveError(f"{path}: no corner {name}")
        hands[name] = expected(kit_name, entries[name].get("res", "typ"), entries[name].get("cap", "typ"))
    measured = simulate(kit_name, root)
    rows = judge(kit_name, measured, hands)
    write_rows(Path(root, "build", "passive", f"{kit_name}.csv"), rows)
    return rows
