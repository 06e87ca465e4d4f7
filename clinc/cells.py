import itertools
import re
from dataclasses import dataclass
from pathlib import Path


class CellError(ValueError):
    pass


FUNCTIONS = {
    "sky130_fd_sc_hd__nand3_4": {"Y": "!(A&B&C)"},
    "sky130_fd_sc_hd__inv_1": {"Y": "!A"},
    "sky130_fd_sc_hd__buf_1": {"X": "A"},
    "sky130_fd_sc_hd__nand2_1": {"Y": "!(A&B)"},
    "sg13g2_nor2_1": {"Y": "!(A|B)"},
    "sg13g2_inv_1": {"Y": "!A"},
    "sg13g2_buf_1": {"X": "A"},
    "sky130_fd_sc_hd__mux2_1": {"X": "(A0&!S) | (A1&S)"},
    "sg13g2_xor2_1": {"X": "(A^B)"},
}


class Expression:
    """Liberty function syntax: ! ' & * space | + ^ and parentheses."""

    def __init__(self, text):
        self.text = text
        self.tokens = re.findall(r"[A-Za-z_][A-Za-z_0-9\[\]]*|[!&|^()*+']|\S", text)
        self.position = 0
        self.tree = self._or()
        if self.position != len(self.tokens):
            raise CellError(f"cannot read function {text!r}")

    def _peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else None

    def _take(self):
        token = self._peek()
        self.position += 1
        return token

    def _or(self):
        node = self._and()
        while self._peek() in ("|", "+"):
            self._take()
            node = ("|", node, self._and())
        return node

    def _and(self):
        node = self._xor()
        while True:
            if self._peek() in ("&", "*"):
                self._take()
            elif not (self._peek() == "(" or self._peek() == "!" or
                      (self._peek() is not None and re.match(r"[A-Za-z_]", self._peek()))):
                return node
            node = ("&", node, self._xor())

    def _xor(self):
        node = self._not()
        while self._peek() == "^":
            self._take()
            node = ("^", node, self._not())
        return node

    def _not(self):
        if self._peek() == "!":
            self._take()
            return ("!", self._not())
        node = self._atom()
        while self._peek() == "'":
            self._take()
            node = ("!", node)
        return node

    def _atom(self):
        token = self._take()
        if token == "(":
            node = self._or()
            if self._take() != ")":
                raise CellError(f"unbalanced parentheses in {self.text!r}")
            return node
        if token is None or not re.match(r"[A-Za-z_]", token):
            raise CellError(f"cannot read function {self.text!r}")
        return ("pin", token)

    def pins(self, node=None):
        node = node or self.tree
        if node[0] == "pin":
            return {node[1]}
        return set().union(*(self.pins(child) for child in node[1:]))

    def __call__(self, state, node=None):
        node = node or self.tree
        kind = node[0]
        if kind == "pin":
            if node[1] not in state:
                raise CellError(f"no value for {node[1]} in {self.text!r}")
            return bool(state[node[1]])
        if kind == "!":
            return not self(state, node[1])
        left, right = self(state, node[1]), self(state, node[2])
        return {"&": left and right, "|": left or right, "^": left != right}[kind]


def when(state):
    return "&".join(name if value else f"!{name}" for name, value in state.items())


def label(state):
    """A side state as it names a noise part or table: A1=0,S=0."""
    return ",".join(f"{name}={1 if value else 0}" for name, value in state.items())


def common(states):
    """The inputs that hold one value in every one of the states, as a state of their own."""
    first = states[0]
    return {name: value for name, value in first.items() if all(state[name] == value for state in states)}


@dataclass
class Cell:
    name: str
    ports: list
    inputs: list
    outputs: dict
    supplies: dict
    area: float

    def states(self):
        for values in itertools.product((0, 1), repeat=len(self.inputs)):
            yield dict(zip(self.inputs, values))

    def sense(self, output, pin, side):
        """positive_unate or negative_unate: how the output follows the input in one side state."""
        return "positive_unate" if Expression(self.outputs[output])({**side, pin: 1}) else "negative_unate"

    def arcs(self, output):
        """(input, sense, side states) for each input that the output follows; the sense is non_unate where
        the side states differ in sense."""
        function = Expression(self.outputs[output])
        found = []
        for pin in self.inputs:
            sides = []
            senses = set()
            for state in self.states():
                if state[pin]:
                    continue
                low, high = function(state), function({**state, pin: 1})
                if low != high:
                    sides.append({name: value for name, value in state.items() if name != pin})
                    senses.add("positive_unate" if high else "negative_unate")
            if sides:
                sense = senses.pop() if len(senses) == 1 else "non_unate"
                found.append((pin, sense, sides))
        return found


def subckt_ports(netlist, name):
    text = Path(netlist).read_text()
    found = re.search(rf"^\.subckt\s+{re.escape(name)}\s+([^\n]*)$", text, re.M | re.I)
    if not found:
        raise CellError(f"{netlist}: no .subckt {name}")
    return found[1].split()


def lef_area(lef, name):
    text = Path(lef).read_text()
    found = re.search(rf"^\s*MACRO\s+{re.escape(name)}\s*$(.*?)^\s*END\s+{re.escape(name)}\s*$", text, re.S | re.M)
    if not found:
        raise CellError(f"{lef}: no MACRO {name}")
    size = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", found[1], re.M)
    if not size:
        raise CellError(f"{lef}: MACRO {name} has no SIZE")
    return round(float(size[1]) * float(size[2]), 6)


def lef_path(kit):
    if kit.name == "sky130":
        return kit.pdk("sky130A", "libs.ref", "sky130_fd_sc_hd", "lef", "sky130_fd_sc_hd.lef")
    return kit.pdk("ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "lef", "sg13g2_stdcell.lef")


def describe(kit, name, netlist):
    if name not in kit.cells or name not in FUNCTIONS:
        raise CellError(f"unknown cell {name!r} for {kit.name}; its cells are {', '.join(kit.cells)}")
    ports = subckt_ports(netlist, name)
    outputs = FUNCTIONS[name]
    supplies = {port: kit.supplies[port] for port in ports if port in kit.supplies}
    inputs = [port for port in ports if port not in supplies and port not in outputs]
    used = set().union(*(Expression(function).pins() for function in outputs.values()))
    if set(inputs) != used or not set(outputs) <= set(ports):
        raise CellError(f"{netlist}: ports {ports} do not fit the function of {name}")
    return Cell(name=name, ports=ports, inputs=inputs, outputs=outputs, supplies=supplies, area=lef_area(lef_path(kit), name))
