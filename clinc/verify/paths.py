import concurrent.futures
import math
import multiprocessing
import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path
from string import Template

from .. import rcx
from ..engine import DECKS, TOOL_SECONDS, options
from .rows import Row, replace_rows

SCRIPT = Path(__file__).resolve().parents[2] / "tcl" / "path.tcl"

LIMIT_PCT = 10.0
# the SDF holds six decimals in ns, so summed rounding over a path stays far below this
SDF_AGREEMENT_PS = 0.05
PROBLEM = re.compile(r"\b(warning|error)\b", re.I)


class PathError(RuntimeError):
    pass


@dataclass(frozen=True)
class Stage:
    instance: str
    cell: str
    input: str
    output: str
    inverting: bool
    ties: dict = field(default_factory=dict)


@dataclass(frozen=True)
class Design:
    kit: str
    stages: tuple
    lengths_um: tuple
    layer: str
    sections: int
    slew_ns: float
    load_pf: float
    top: str = "path"
    input: str = "in"
    output: str = "out"
    sdf_judged: bool = True

    def nets(self):
        inner = [f"n{index}" for index in range(1, len(self.stages))]
        return [self.input, *inner, self.output]

    def inverting(self):
        return sum(stage.inverting for stage in self.stages) % 2 == 1


# side inputs hold the state in which the output follows the stage input (B high on a NAND, low on a NOR,
# A0 low and A1 high on the mux, B high on the xor, which then inverts)
DESIGNS = {
    "sky130": {
        "path": Design(
            kit="sky130",
            stages=(
                Stage("u1", "sky130_fd_sc_hd__inv_1", "A", "Y", True),
                Stage("u2", "sky130_fd_sc_hd__nand2_1", "A", "Y", True, {"B": 1}),
                Stage("u3", "sky130_fd_sc_hd__buf_1", "A", "X", False),
                Stage("u4", "sky130_fd_sc_hd__inv_1", "A", "Y", True),
                Stage("u5", "sky130_fd_sc_hd__buf_1", "A", "X", False),
            ),
            lengths_um=(5.0, 40.0, 200.0, 25.0, 60.0, 30.0),
            layer="met1", sections=3, slew_ns=0.05, load_pf=0.005),
        "select": Design(
            kit="sky130",
            stages=(
                Stage("u1", "sky130_fd_sc_hd__inv_1", "A", "Y", True),
                Stage("u2", "sky130_fd_sc_hd__mux2_1", "S", "X", False, {"A0": 0, "A1": 1}),
                Stage("u3", "sky130_fd_sc_hd__buf_1", "A", "X", False),
            ),
            lengths_um=(5.0, 30.0, 30.0, 20.0),
            layer="met1", sections=3, slew_ns=0.05, load_pf=0.005, top="select", sdf_judged=False),
    },
    "ihp": {
        "path": Design(
            kit="ihp",
            stages=(
                Stage("u1", "sg13g2_inv_1", "A", "Y", True),
                Stage("u2", "sg13g2_nor2_1", "A", "Y", True, {"B": 0}),
                Stage("u3", "sg13g2_buf_1", "A", "X", False),
                Stage("u4", "sg13g2_inv_1", "A", "Y", True),
            ),
            lengths_um=(5.0, 20.0, 40.0, 60.0, 20.0),
            layer="Metal2", sections=3, slew_ns=0.05, load_pf=0.005),
        "parity": Design(
            kit="ihp",
            stages=(
                Stage("u1", "sg13g2_buf_1", "A", "X", False),
                Stage("u2", "sg13g2_xor2_1", "A", "X", True, {"B": 1}),
                Stage("u3", "sg13g2_inv_1", "A", "Y", True),
            ),
            lengths_um=(5.0, 20.0, 20.0, 20.0),
            layer="Metal2", sections=3, slew_ns=0.05, load_pf=0.005, top="parity", sdf_judged=False),
    },
}

# write_sdf gives a non_unate group one IOPATH delay per output edge, taken from its last arc in OpenSTA's
# order, so the SDF of a conditional stage can't give back the delay of the tied state
NOT_JUDGED = "OpenSTA's SDF holds one delay per output edge of a non_unate group"


def designs(kit):
    if kit not in DESIGNS:
        raise PathError(f"unknown kit {kit!r}; timed paths exist for {', '.join(DESIGNS)}")
    return DESIGNS[kit]


# netlist and parasitics

def verilog(design):
    nets = design.nets()
    lines = [f"module {design.top} ({design.input}, {design.output});",
             f"  input {design.input};", f"  output {design.output};"]
    if len(nets) > 2:
        lines.append(f"  wire {', '.join(nets[1:-1])};")
    for index, stage in enumerate(design.stages):
        pins = [f".{stage.input}({nets[index]})"]
        pins += [f".{pin}(1'b{level})" for pin, level in stage.ties.items()]
        pins.append(f".{stage.output}({nets[index + 1]})")
        lines.append(f"  {stage.cell} {stage.instance} ({', '.join(pins)});")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


@dataclass
class Net:
    name: str
    driver: str
    loads: list
    capacitors: dict
    resistors: list

    def total(self):
        return sum(self.capacitors.values())


def wire(name, driver, load, layer, length_um, sections):
    """A route of one layer, in pi sections, from the driver node to the load node (ohm, fF)."""
    if length_um <= 0 or sections < 1:
        raise PathError(f"net {name}: a wire needs a positive length and one section or more")
    nodes = [driver, *[f"{name}:{index}" for index in range(1, sections)], load]
    resistance = layer.r_ohm_per_um * length_um / sections
    capacitance = layer.c_f_per_um * length_um / sections * 1e15
    capacitors = {node: 0.0 for node in nodes}
    resistors = []
    for start, end in zip(nodes, nodes[1:]):
        capacitors[start] += capacitance / 2
        capacitors[end] += capacitance / 2
        resistors.append((start, end, resistance))
    return Net(name, driver, [load], capacitors, resistors)


def parasitics(design, layer):
    nets = design.nets()
    if len(design.lengths_um) != len(nets):
        raise PathError(f"{design.kit} path has {len(nets)} nets but {len(design.lengths_um)} wire lengths")
    found = []
    for index, name in enumerate(nets):
        driver = name if index == 0 else f"{design.stages[index - 1].instance}:{design.stages[index - 1].output}"
        load = name if index == len(nets) - 1 else f"{design.stages[index].instance}:{design.stages[index].input}"
        found.append(wire(name, driver, load, layer, design.lengths_um[index], design.sections))
    return found


def spef(design, nets, note):
    cells = {stage.instance: stage.cell for stage in design.stages}
    pins = {stage.instance: (stage.input, stage.output) for stage in design.stages}
    lines = ['*SPEF "IEEE 1481-1998"', f'*DESIGN "{design.top}"', '*DATE "not recorded"',
             '*VENDOR "clinc"', '*PROGRAM "clinc.verify.paths"', '*VERSION "1"',
             '*DESIGN_FLOW "PIN_CAP NONE"', f"// {note}", "*DIVIDER /", "*DELIMITER :", "*BUS_DELIMITER [ ]",
             "*T_UNIT 1 NS", "*C_UNIT 1 FF", "*R_UNIT 1 OHM", "*L_UNIT 1 HENRY", "",
             "*PORTS", f"{design.input} I", f"{design.output} O", ""]
    for net in nets:
        lines += [f"*D_NET {net.name} {net.total():.9g}", "*CONN"]
        for node in [net.driver, *net.loads]:
            if ":" in node:
                instance, pin = node.split(":")
                direction = "O" if pin == pins[instance][1] else "I"
                lines.append(f"*I {node} {direction} *D {cells[instance]}")
            else:
                lines.append(f"*P {node} {'I' if node == design.input else 'O'}")
        lines.append("*CAP")
        for index, (node, value) in enumerate(net.capacitors.items(), 1):
            lines.append(f"{index} {node} {value:.9g}")
        lines.append("*RES")
        for index, (start, end, value) in enumerate(net.resistors, 1):
            lines.append(f"{index} {start} {end} {value:.9g}")
        lines += ["*END", ""]
    return "\n".join(lines)


def read_spef(path):
    """Nets of a SPEF written by spef(), as {name: Net} in ohm and fF."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise PathError(f"{path}: cannot read ({error.strerror})") from error
    nets = {}
    net = None
    section = None
    for number, raw in enumerate(lines, 1):
        words = raw.split()
        if not words:
            continue
        try:
            if words[0] == "*D_NET":
                net = Net(words[1], None, [], {}, [])
                float(words[2])
                section = None
            elif words[0] == "*END":
                if net is None or net.driver is None:
                    raise ValueError("net without a driver")
                nets[net.name] = net
                net = None
            elif net is not None and words[0] in ("*CONN", "*CAP", "*RES"):
                section = words[0]
            elif net is not None and section == "*CONN":
                node, direction = words[1], words[2]
                driving = direction == ("I" if words[0] == "*P" else "O")
                if driving:
                    net.driver = node
                else:
                    net.loads.append(node)
            elif net is not None and section == "*CAP":
                net.capacitors[words[1]] = float(words[2])
            elif net is not None and section == "*RES":
                net.resistors.append((words[1], words[2], float(words[3])))
        except (IndexError, ValueError) as error:
            raise PathError(f"{path}:{number}: cannot read {raw.strip()!r} ({error})") from None
    if net is not None:
        raise PathError(f"{path}: net {net.name} has no *END")
    if not nets:
        raise PathError(f"{path}: no *D_NET")
    return nets


def elmore(net, sink, extra=None):
    """Elmore delay in seconds from the net's driver to one node, with extra node capacitance in fF."""
    capacitors = dict(net.capacitors)
    for node, value in (extra or {}).items():
        capacitors[node] = capacitors.get(node, 0.0) + value
    neighbours = {}
    for start, end, value in net.resistors:
        neighbours.setdefault(start, []).append((end, value))
        neighbours.setdefault(end, []).append((start, value))
    parent = {net.driver: (None, 0.0)}
    order = [net.driver]
    for node in order:
        for other, value in neighbours.get(node, []):
            if other in parent:
                if parent[node][0] != other:
                    raise PathError(f"net {net.name} is not a tree")
                continue
            parent[other] = (node, value)
            order.append(other)
    if sink not in parent:
        raise PathError(f"net {net.name} does not reach {sink}")
    downstream = {node: capacitors.get(node, 0.0) for node in order}
    for node in reversed(order[1:]):
        downstream[parent[node][0]] += downstream[node]
    delay = 0.0
    node = sink
    while parent[node][0] is not None:
        delay += parent[node][1] * downstream[node]
        node = parent[node][0]
    return delay * 1e-15


# static timing

def run_sta(folder, name, values):
    """Runs tcl/path.tcl with the given variables; returns the log text, failing on any warning or error."""
    folder = Path(folder)
    preamble = folder / f"{name}.tcl"
    lines = [f"set {key} {{{value}}}" for key, value in values.items()]
    lines.append(f"source {{{SCRIPT}}}")
    preamble.write_text("\n".join(lines) + "\n")
    log = folder / f"{name}.log"
    seconds = TOOL_SECONDS["sta"]
    try:
        done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(preamble)], cwd=folder,
                              capture_output=True, text=True, timeout=seconds)
    except FileNotFoundError as error:
        raise PathError("OpenSTA (sta) is not on PATH") from error
    except subprocess.TimeoutExpired as error:
        raise PathError(f"OpenSTA did not finish {preamble} within {seconds} s") from error
    text = done.stdout + done.stderr
    log.write_text(text)
    problems = [line for line in text.splitlines() if PROBLEM.search(line)]
    if problems:
        raise PathError(f"{log}: OpenSTA reports {problems[0].strip()!r}")
    if done.returncode != 0:
        raise PathError(f"{log}: OpenSTA exited with {done.returncode}")
    return text


# the slack part repeats the arrival time negated, so only the unsigned first line is read
ARRIVAL = re.compile(r"^\s*([0-9.]+(?:[eE][-+]?\d+)?)\s+data arrival time\s*$", re.M)


def sta_delays(text, design, where="OpenSTA report"):
    """Input-to-output delay of each launch edge in ps, from a report of tcl/path.tcl."""
    parts = re.split(r"^launch (rise|fall)\s*$", text, flags=re.M)
    found = {}
    for edge, body in zip(parts[1::2], parts[2::2]):
        if not re.search(rf"^Startpoint: {re.escape(design.input)}\b", body, re.M) or \
                not re.search(rf"^Endpoint: {re.escape(design.output)}\b", body, re.M):
            raise PathError(f"{where}: the {edge} launch report is not a path from {design.input} to {design.output}")
        arrival = ARRIVAL.search(body)
        if not arrival:
            raise PathError(f"{where}: the {edge} launch report has no data arrival time")
        endpoint = re.search(rf"^\s*(?:[-0-9.eE]+\s+)+([v^])\s+{re.escape(design.output)}\s+\(out\)", body, re.M)
        if not endpoint:
            raise PathError(f"{where}: the {edge} launch report has no edge at {design.output}")
        launched_rise = edge == "rise"
        arrives_rise = endpoint.group(1) == "^"
        if arrives_rise != (launched_rise != design.inverting()):
            raise PathError(f"{where}: the {edge} launch arrives at {design.output} with the wrong sense")
        value = float(arrival.group(1)) * 1e3
        if not math.isfinite(value) or value <= 0:
            raise PathError(f"{where}: the {edge} launch has a delay of {value} ps")
        found[edge] = value
    missing = {"rise", "fall"} - set(found)
    if missing:
        raise PathError(f"{where}: no {' or '.join(sorted(missing))} launch report")
    return found


# library with the slower groups

LIBERTY_TOKEN = re.compile(r'/\*.*?\*/|/\*|"(?:\\.|[^"\\\n])*"|"|[{};]', re.S)
LIBERTY_HEADER = re.compile(r"\s*([A-Za-z_]\w*)\s*\((.*)\)\s*", re.S)
LIBERTY_ATTRIBUTE = re.compile(r"\s*([A-Za-z_]\w*)\s*:(.*)", re.S)


@dataclass
class Group:
    name: str
    argument: str
    start: int
    end: int = 0
    attributes: dict = field(default_factory=dict)
    groups: list = field(default_factory=list)

    def children(self, name):
        return [group for group in self.groups if group.name == name]


class LineNumber:
    """Line of a position in a text, counted only when an error message asks for it."""

    def __init__(self, text, position):
        self.text, self.position = text, position

    def __str__(self):
        return str(self.text.count("\n", 0, self.position) + 1)


def unquote(text):
    text = text.strip()
    return text[1:-1].strip() if len(text) >= 2 and text[0] == text[-1] == '"' else text


def liberty_groups(text, where="Liberty"):
    """The library group of a Liberty text, with the span of every group and its simple attributes."""
    root = Group("", "", 0)
    stack = [root]
    statement = 0
    for token in LIBERTY_TOKEN.finditer(text):
        mark = token.group()
        line = LineNumber(text, token.start())
        if mark.startswith("/*") or mark.startswith('"'):
            if mark in ("/*", '"'):
                raise PathError(f"{where}:{line}: unterminated {'comment' if mark == '/*' else 'string'}")
            continue
        body = re.sub(r"/\*.*?\*/", " ", text[statement:token.start()], flags=re.S)
        if mark == "{":
            header = LIBERTY_HEADER.fullmatch(body)
            if header is None:
                raise PathError(f"{where}:{line}: a group opens without a name ({body.strip()[:40]!r})")
            group = Group(header.group(1), unquote(header.group(2)), statement + len(body) - len(body.lstrip()))
            stack[-1].groups.append(group)
            stack.append(group)
        elif mark == "}":
            if body.strip() or len(stack) == 1:
                raise PathError(f"{where}:{line}: unexpected closing brace")
            stack.pop().end = token.end()
        else:
            attribute = LIBERTY_ATTRIBUTE.fullmatch(body)
            if attribute:
                stack[-1].attributes[attribute.group(1)] = unquote(attribute.group(2))
        statement = token.end()
    if len(stack) > 1:
        raise PathError(f"{where}: group {stack[-1].name} ({stack[-1].argument}) is not closed")
    if re.sub(r"/\*.*?\*/", " ", text[statement:], flags=re.S).strip():
        raise PathError(f"{where}:{LineNumber(text, statement)}: text after the last statement")
    if [group.name for group in root.groups] != ["library"]:
        raise PathError(f"{where}: no single library group")
    return root.groups[0]


def slower_groups(library):
    """Timing groups with when that share their pins and timing type with a group without when."""
    dropped = []
    for cell in library.children("cell"):
        for pin in cell.children("pin"):
            timing = pin.children("timing")
            for group in timing:
                if "related_pin" not in group.attributes:
                    raise PathError(f"cell {cell.argument} pin {pin.argument}: a timing group has no related_pin")
            arcs = {(group.attributes["related_pin"], group.attributes.get("timing_type", "combinational"))
                    for group in timing if "when" not in group.attributes}
            for group in timing:
                arc = (group.attributes["related_pin"], group.attributes.get("timing_type", "combinational"))
                if "when" in group.attributes and arc in arcs:
                    dropped.append((cell.argument, pin.argument, arc[0], group.attributes["when"], group))
    return dropped


def slower_library(source, target):
    """Writes a copy of a Liberty without the timing groups that slower_groups() names; returns those
    as (cell, pin, related_pin, when)."""
    source, target = Path(source), Path(target)
    try:
        text = source.read_text()
    except OSError as error:
        raise PathError(f"{source}: cannot read ({error.strerror})") from error
    dropped = slower_groups(liberty_groups(text, source))

    # a group goes with its indentation and the rest of its closing line
    pieces = []
    kept = 0
    for *_, group in sorted(dropped, key=lambda entry: entry[-1].start):
        start = text.rfind("\n", 0, group.start) + 1
        if text[start:group.start].strip():
            start = group.start
        end = group.end
        newline = text.find("\n", end)
        if newline >= 0 and not text[end:newline].strip():
            end = newline + 1
        pieces.append(text[kept:start])
        kept = end
    pieces.append(text[kept:])
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text("".join(pieces))
    return [entry[:4] for entry in dropped]


def conditional_stages(design, dropped):
    """Stages whose arc from input to output lost a group with when in the slower library."""
    return [stage.instance for stage in design.stages
            if any(cell == stage.cell and pin == stage.output and stage.input in related.split()
                   for cell, pin, related, _ in dropped)]


def judged_stages(design, dropped):
    """Conditional stages of a design, which must be none where the SDF run is judged and some where it
    is not."""
    conditional = conditional_stages(design, dropped)
    if design.sdf_judged and conditional:
        raise PathError(f"{design.kit} {design.top}: stage {', '.join(conditional)} has when groups beside a "
                        f"group without when, so the SDF run of this design can't be judged")
    if not design.sdf_judged and not conditional:
        raise PathError(f"{design.kit} {design.top}: no stage has when groups beside a group without when, "
                        f"so its SDF run must be judged")
    return conditional


# comparison

def positive(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value) and value > 0


def compare(kit, corner, edge, sta_ps, spice_ps, limit_pct=LIMIT_PCT, cell="path", point="", note=""):
    """OpenSTA's delay of one launch edge (model) against ngspice's (direct), as a signed error in percent."""
    for name, value in (("sta_ps", sta_ps), ("spice_ps", spice_ps)):
        if not positive(value):
            raise PathError(f"{kit} {corner} {edge}: {name} is {value!r}, not a positive delay")
    error = (sta_ps - spice_ps) / spice_ps * 100
    return Row(kit, corner, cell, "paths", "delay", edge, point, float(sta_ps), float(spice_ps), error,
               float(limit_pct), "%", "accuracy", abs(error) <= limit_pct,
               "delays in ps" + (f", {note}" if note else ""))


def sdf_agreement(annotated, expected, limit_ps=SDF_AGREEMENT_PS):
    """Signed difference of the SDF run from the run it must equal, in ps, and whether it is within the
    limit, for each launch edge."""
    found = {}
    for edge in ("rise", "fall"):
        values = (annotated.get(edge), expected.get(edge))
        if not all(positive(value) for value in values):
            raise PathError(f"the {edge} launch has no pair of delays to compare ({values[0]!r}, {values[1]!r})")
        difference = values[0] - values[1]
        found[edge] = (difference, abs(difference) <= limit_ps)
    return found


def worst(rows):
    if not rows:
        raise PathError("no path rows to judge")
    return max(rows, key=lambda row: abs(row.error))


# simulation

THRESHOLDS = ("input_threshold_pct_rise", "input_threshold_pct_fall", "output_threshold_pct_rise",
              "output_threshold_pct_fall", "slew_lower_threshold_pct_rise", "slew_upper_threshold_pct_rise",
              "slew_lower_threshold_pct_fall", "slew_upper_threshold_pct_fall")


def thresholds(liberty):
    """Delay and slew thresholds (fractions) and the slew derate of a Liberty header."""
    liberty = Path(liberty)
    try:
        text = liberty.read_text()
    except OSError as error:
        raise PathError(f"{liberty}: cannot read ({error.strerror})") from error
    header = text.split("cell (", 1)[0].split("cell(", 1)[0]
    found = {}
    for name in (*THRESHOLDS, "slew_derate_from_library"):
        match = re.search(rf"^\s*{name}\s*:\s*([-+0-9.eE]+)\s*;", header, re.M)
        if match is None:
            if name == "slew_derate_from_library":
                found[name] = 1.0
                continue
            raise PathError(f"{liberty}: the library header has no {name}")
        found[name] = float(match.group(1))
    fractions = {name: found[name] / 100 for name in THRESHOLDS}
    if fractions["slew_lower_threshold_pct_rise"] != fractions["slew_lower_threshold_pct_fall"] or \
            fractions["slew_upper_threshold_pct_rise"] != fractions["slew_upper_threshold_pct_fall"]:
        raise PathError(f"{liberty}: rise and fall slew thresholds differ, which the path deck does not model")
    return fractions | {"derate": found["slew_derate_from_library"]}


def node(name):
    return name.replace(":", "_").replace("/", "_").lower()


def deck(design, corner, nets, netlists, source):
    from ..cells import subckt_ports

    cells = []
    for stage in design.stages:
        nodes = []
        for port in subckt_ports(netlists[stage.cell], stage.cell):
            if port in corner.kit.supplies:
                nodes.append("vdd" if corner.kit.supplies[port] == "vdd" else "0")
            elif port in (stage.input, stage.output):
                nodes.append(node(f"{stage.instance}:{port}"))
            elif port in stage.ties:
                nodes.append("vdd" if stage.ties[port] else "0")
            else:
                raise PathError(f"{netlists[stage.cell]}: port {port} of {stage.cell} has no connection in the path")
        cells.append(f"x{stage.instance} {' '.join(nodes)} {stage.cell}")

    wires = []
    for net in nets:
        for index, (start, end, value) in enumerate(net.resistors, 1):
            wires.append(f"r{node(net.name)}_{index} {node(start)} {node(end)} {value:.9g}")
        for index, (point, value) in enumerate(net.capacitors.items(), 1):
            wires.append(f"c{node(net.name)}_{index} {node(point)} 0 {value:.9g}f")

    includes = sorted({f'.include "{Path(netlists[stage.cell]).resolve()}"' for stage in design.stages})
    return Template((DECKS / "path.sp").read_text()).substitute(
        kit=corner.kit.name, corner=corner.name, vdd=f"{corner.vdd:g}", temp=f"{corner.temp:g}",
        models="\n".join(corner.model_lines), includes="\n".join(includes), cells="\n".join(cells),
        spef=source, wires="\n".join(wires), input=node(design.input), output=node(design.output),
        load=f"{design.load_pf * 1e-12:.9g}", options=options(corner))


def _simulate(corner, text, folder, probes, ramps, levels, inverting, stop, step):
    from ..engine import Session
    from ..measure import crossing

    session = Session(corner, folder)
    session.load(text)
    found = {}
    source, sink = probes
    for edge, points in ramps.items():
        session.alter("vin", points)
        wave = session.tran(step, stop, [source, sink])
        rising = edge == "rise"
        start = crossing(wave["time"], wave[source], levels["input"][edge], rising)
        out_edge = "rise" if rising != inverting else "fall"
        end = crossing(wave["time"], wave[sink], levels["output"][out_edge], out_edge == "rise", after=start)
        found[edge] = (end - start) * 1e12
    return found


def simulate(design, corner, text, folder, liberty):
    """50% to 50% delay of each launch in ps, from ngspice in a child process of its own."""
    fractions = thresholds(liberty)
    vdd = corner.vdd
    ramp = design.slew_ns * 1e-9 * fractions["derate"] / (
        fractions["slew_upper_threshold_pct_rise"] - fractions["slew_lower_threshold_pct_rise"])
    start = 100e-12
    ramps = {"rise": [0.0, 0.0, start, 0.0, start + ramp, vdd, 1.0, vdd],
             "fall": [0.0, vdd, start, vdd, start + ramp, 0.0, 1.0, 0.0]}
    levels = {"input": {edge: vdd * fractions[f"input_threshold_pct_{edge}"] for edge in ("rise", "fall")},
              "output": {edge: vdd * fractions[f"output_threshold_pct_{edge}"] for edge in ("rise", "fall")}}
    step = min(1e-12, ramp / 10)
    stop = start + ramp + 3e-9
    context = multiprocessing.get_context("spawn")
    with concurrent.futures.ProcessPoolExecutor(max_workers=1, mp_context=context) as pool:
        probes = (f"v({node(design.input)})", f"v({node(design.output)})")
        job = pool.submit(_simulate, corner, text, str(Path(folder).resolve()), probes, ramps, levels,
                          design.inverting(), stop, step)
        try:
            return job.result()
        except concurrent.futures.process.BrokenProcessPool as error:
            raise PathError(f"the ngspice process for the {design.kit} path died") from error
        except Exception as error:
            raise PathError(f"{design.kit} path simulation failed: {error}") from error


# verify paths

def design_rows(design, corner_name, timed, simulated, back, slower=None, conditional=()):
    """Rows of one design against ngspice, the failed SDF agreements and a line on the SDF run. A design
    with sdf_judged must give back the SPEF run from its SDF. On any other design the SDF run is only
    reported, against the slower groups and the SPEF run."""
    point = f"slew {design.slew_ns:g} ns, load {design.load_pf:g} pF"
    label = f"paths: {design.kit}/{corner_name} {design.top}:"
    notes = {}
    failures = []
    if design.sdf_judged:
        agreement = sdf_agreement(back, timed)
        for edge, (difference, agreed) in agreement.items():
            notes[edge] = (f"SDF run {back[edge]:.3f} against the SPEF run {timed[edge]:.3f} "
                           f"({difference:+.3f}, {'within' if agreed else 'over'} {SDF_AGREEMENT_PS:g})")
            if not agreed:
                failures.append(f"{design.top} {edge} launch gives {back[edge]:.3f} ps from the SDF and "
                                f"{timed[edge]:.3f} ps from the SPEF run")
        line = " ".join(f"{edge} {difference:+.3f}" for edge, (difference, _) in agreement.items())
        line = f"{label} SDF run less SPEF run {line} ps, limit {SDF_AGREEMENT_PS:g} ps"
    else:
        if slower is None:
            raise PathError(f"{design.kit} {design.top}: no slower-group run to report the SDF run against")
        against_slower = sdf_agreement(back, slower)
        against_timed = sdf_agreement(back, timed)
        named = [f"{stage.instance} {stage.cell} {stage.input}" for stage in design.stages
                 if stage.instance in conditional]
        where = f" (stage {', '.join(named)})" if named else ""
        for edge in ("rise", "fall"):
            notes[edge] = (f"SDF run {back[edge]:.3f}, SDF agreement not judged because {NOT_JUDGED}{where}, "
                           f"{against_slower[edge][0]:+.3f} from the slower groups "
                           f"{slower[edge]:.3f}, {against_timed[edge][0]:+.3f} from the SPEF run")
        slower_text, timed_text = (" ".join(f"{edge} {against[edge][0]:+.3f}" for edge in ("rise", "fall"))
                                   for against in (against_slower, against_timed))
        line = (f"{label} SDF agreement not judged because {NOT_JUDGED}{where}. SDF run less slower groups "
                f"{slower_text} ps, less SPEF run {timed_text} ps")
    rows = [compare(design.kit, corner_name, edge, timed[edge], simulated[edge], cell=design.top, point=point,
                    note=notes[edge]) for edge in ("rise", "fall")]
    return rows, failures, line


def time_design(this, corner, corner_name, liberty, slower_path, dropped, netlists, folder, root):
    folder.mkdir(parents=True, exist_ok=True)
    layer = rcx.layers(this.kit, corner.wiring)[this.layer]
    nets = parasitics(this, layer)
    (folder / "path.v").write_text(verilog(this))
    spef_path = folder / "path.spef"
    spef_path.write_text(spef(this, nets, f"{this.layer} from the {corner.wiring} RCX rules"))
    sdf_path = folder / "path.sdf"
    sdf_path.unlink(missing_ok=True)

    conditional = judged_stages(this, dropped)

    common = {"liberty": liberty, "verilog": folder / "path.v", "top": this.top, "input": this.input,
              "output": this.output, "slew": this.slew_ns, "load": this.load_pf}
    parasitic = run_sta(folder, "spef", common | {"spef": spef_path, "sdf_out": sdf_path, "sdf_in": ""})
    timed = sta_delays(parasitic, this, folder / "spef.log")
    annotated = run_sta(folder, "sdf", common | {"spef": "", "sdf_out": "", "sdf_in": sdf_path})
    back = sta_delays(annotated, this, folder / "sdf.log")
    slower = None
    if conditional:
        report = run_sta(folder, "slower", common | {"liberty": slower_path, "spef": spef_path,
                                                     "sdf_out": "", "sdf_in": ""})
        slower = sta_delays(report, this, folder / "slower.log")

    text = deck(this, corner, list(read_spef(spef_path).values()), netlists, spef_path.relative_to(root))
    (folder / "path.sp").write_text(text)
    simulated = simulate(this, corner, text, folder / "run", liberty)
    rows, failed, line = design_rows(this, corner_name, timed, simulated, back, slower, conditional)
    return rows, [f"{folder / 'sdf.log'}: {text}" for text in failed], line


def verify_paths(kit, corner_name, root="."):
    from ..corners import resolve
    from ..netlists import path as netlist_path

    root = Path(root).resolve()
    chosen = designs(kit)
    corner = resolve(kit, corner_name, root)
    liberty = root / "build" / "lib" / kit / f"{corner.library_name}.lib"
    if not liberty.is_file():
        raise PathError(f"{liberty}: no written Liberty for {kit} {corner_name}")
    netlists = {}
    for this in chosen.values():
        for stage in this.stages:
            netlists[stage.cell] = netlist_path(corner.kit, corner_name, stage.cell, root)
            if not netlists[stage.cell].is_file():
                raise PathError(f"{netlists[stage.cell]}: no cell netlist for {stage.cell}")
    folder = root / "build" / "verify" / "paths" / kit / corner_name
    folder.mkdir(parents=True, exist_ok=True)
    slower_path = folder / "slower.lib"
    dropped = slower_library(liberty, slower_path)

    rows = []
    failures = []
    for name, this in chosen.items():
        try:
            found, failed, line = time_design(this, corner, corner_name, liberty, slower_path, dropped,
                                              netlists, folder / name, root)
        except PathError as error:
            failures.append(str(error))
            continue
        print(line)
        rows += found
        failures += failed

    # the rows are written first so that a failed design still leaves the figures of the others in paths.csv
    if rows:
        replace_rows(root / "build" / "verify" / "paths.csv", rows)
    if failures:
        failures += [f"{row.cell} {row.item} launch is {row.error:+.2f}% from ngspice, over {row.bound:g}%"
                     for row in rows if not row.passed]
        raise PathError("; ".join(failures))
    return rows
