import math
from pathlib import Path
from string import Template

import numpy as np

from .cells import when
from .engine import DECKS, OPTIONS, SimulationFailed, alter_command, options, stepped_op
from .measure import integral

WITNESS = {
    "sky130": {"width": 0.35, "length_short": 5.0, "length_long": 20.0, "mim_side": 10.0},
    "ihp": {"width": 0.5, "length_short": 5.0, "length_long": 20.0, "mim_side": 10.0},
}

LEAKAGE_GMIN = 1e-15


def template(name):
    return Template((DECKS / name).read_text())


def source(name):
    return f"v{name.lower()}"


def load(name):
    return f"cload_{name.lower()}"


def powered(cell):
    return [port for port, kind in cell.supplies.items() if kind == "vdd"]


def witness_island(corner):
    return template(f"witness_{corner.kit.name}.sp").substitute(WITNESS[corner.kit.name])


def witness_deck(corner):
    """The witness island of the cell deck alone, with the corner's models, options and temperature."""
    return template("witness.sp").substitute(
        corner=corner.name, vdd=f"{corner.vdd:g}", temp=f"{corner.temp:g}", models="\n".join(corner.model_lines),
        options=options(corner), witness=witness_island(corner))


def read_witness(session, kit_name):
    """Operating point of the witness island in a loaded deck: both resistors, the body sheet and the MIM capacitor."""
    numbers = WITNESS[kit_name]
    currents = session.op(["i(vwit_short)", "i(vwit_long)"])
    short, long = 1 / abs(currents["i(vwit_short)"]), 1 / abs(currents["i(vwit_long)"])
    frequency = 1e6
    current = session.ac(frequency, ["i(vwit_mim)"])["i(vwit_mim)"]
    squares = (numbers["length_long"] - numbers["length_short"]) / numbers["width"]
    return {"r_short": short, "r_long": long, "length_short": numbers["length_short"],
            "length_long": numbers["length_long"], "width": numbers["width"],
            "sheet": (long - short) / squares, "c_mim": abs(current.imag) / (2 * math.pi * frequency),
            "mim_side": numbers["mim_side"]}


def deck(corner, cell, netlist):
    """The cell deck of one (kit, corner, cell), filled from decks/cell.sp."""
    supplies = [f"{source(port)} {port.lower()} 0 {corner.vdd if port in powered(cell) else 0.0}"
                for port in cell.supplies]
    sources = [f"{source(pin)} {pin.lower()} 0 pwl(0 0 1 0)" for pin in cell.inputs]
    loads = [f"{load(pin)} {pin.lower()} 0 1f" for pin in cell.outputs]
    meter = [f"fq{port.lower()} 0 qsupply {source(port)} {-corner.vdd:g}" for port in powered(cell)]
    saves = [f"v({pin.lower()})" for pin in [*cell.inputs, *cell.outputs]] + ["v(qsupply)"]
    saves += [f"i({source(name)})" for name in [*cell.supplies, *cell.inputs]]
    saves += ["i(vwit_short)", "i(vwit_long)", "i(vwit_mim)"]
    return template("cell.sp").substitute(
        cell=cell.name, corner=corner.name, vdd=f"{corner.vdd:g}", temp=f"{corner.temp:g}",
        models="\n".join(corner.model_lines), netlist=Path(netlist).resolve(),
        ports=" ".join(port.lower() for port in cell.ports), supplies="\n".join(supplies),
        sources="\n".join(sources), loads="\n".join(loads), witness=witness_island(corner), meter="\n".join(meter),
        options=options(corner), saves=" ".join(saves))


class Bench:
    """The cell deck of one (kit, corner, cell), loaded once into a session."""

    def __init__(self, session, corner, cell, netlist):
        self.session = session
        self.corner = corner
        self.cell = cell
        self.vdd = corner.vdd
        self.powered = powered(cell)
        self.deck = deck(corner, cell, netlist)
        session.load(self.deck)

    def level(self, port):
        return self.vdd if self.cell.supplies[port] == "vdd" else 0.0

    def hold(self, pin, high):
        value = self.vdd if high else 0.0
        self.session.alter(source(pin), [0.0, value, 1.0, value])

    def drive(self, pin, points):
        self.session.alter(source(pin), points)

    def set_load(self, output, farads):
        self.session.alter(load(output), max(farads, 1e-21))

    def state(self, values):
        for pin, value in values.items():
            self.hold(pin, value)

    def transient(self, stop, step, window=None):
        names = [f"v({pin.lower()})" for pin in [*self.cell.inputs, *self.cell.outputs]] + ["v(qsupply)"]
        names += [f"i({source(name)})" for name in [*self.cell.supplies, *self.cell.inputs]]
        raw = self.session.tran(step, stop, names, window=window)
        return {key.removeprefix("v(").removeprefix("i(").rstrip(")") if key != "time" else key: value
                for key, value in raw.items()} | {"_raw": raw}

    def supply_power(self, wave):
        """Instantaneous power delivered by the supplies at vdd, in watts."""
        total = np.zeros_like(wave["time"])
        for port in self.powered:
            total -= self.vdd * wave["_raw"][f"i({source(port)})"]
        return total

    def static_power(self, values):
        """Power delivered by the supplies at one input state, from an operating point at the transient's
        own options, to which a run's supply power settles."""
        self.state(values)
        currents = self.session.op([f"i({source(port)})" for port in self.powered])
        return -self.vdd * sum(currents[f"i({source(port)})"] for port in self.powered)

    def supply_energy(self, wave, begin, end):
        """Energy delivered by the supplies, read from the charge meter."""
        time, meter = wave["time"], wave["_raw"]["v(qsupply)"]
        return float(np.interp(end, time, meter) - np.interp(begin, time, meter))

    def input_charge(self, wave, pin, begin, end):
        return -integral(wave["time"], wave["_raw"][f"i({source(pin)})"], begin, end)

    def leakage(self, values):
        """Power from every source at one input state, with gmin lowered so that it does not dominate."""
        self.state(values)
        names = [f"i({source(name)})" for name in [*self.cell.supplies, *self.cell.inputs]]
        # source stepping is left out here because it would leave every node shunted for the rest of the session
        self.session.command(f"option gmin={LEAKAGE_GMIN:g} srcsteps=0")
        try:
            currents = self.session.op(names)
        except SimulationFailed as error:
            currents = self._stepped_leakage(values, names, error)
        finally:
            self.session.command(f"option gmin={OPTIONS['gmin']} srcsteps=1")
        power = 0.0
        for port in self.cell.supplies:
            power -= self.level(port) * currents[f"i({source(port)})"]
        for pin, value in values.items():
            power -= (self.vdd if value else 0.0) * currents[f"i({source(pin)})"]
        return power

    def _stepped_leakage(self, values, names, failure):
        # ngspice leaves its diagonal gmin at the device gmin after source stepping, so this attempt is a batch run
        commands = [f"option gmin={LEAKAGE_GMIN:g}"]
        for pin, high in values.items():
            level = self.vdd if high else 0.0
            commands.append(alter_command(source(pin), [0.0, level, 1.0, level]))
        name = "leakage_" + "".join("1" if high else "0" for high in values.values())
        try:
            currents = stepped_op(self.corner, self.session.folder / "stepped", name, self.deck, commands, names)
        except SimulationFailed as error:
            raise SimulationFailed(f"{failure}; by source stepping, {error}") from None
        print(f"leakage {when(values)}: operating point by source stepping, after {failure}", flush=True)
        return currents

    def witness(self):
        return read_witness(self.session, self.corner.kit.name)
