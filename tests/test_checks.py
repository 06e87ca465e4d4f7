import math
from dataclasses import dataclass

import pytest

from clinc.verify.rows import Row
from clinc.verify.second import BOUNDS, CheckError, compare, run, worst

WHERE = ("sky130", "tt", "sky130_fd_sc_hd__inv_1")


def check(figure, library, simulated, reference=None):
    return compare(*WHERE, figure, "A/rise_capacitance", library, simulated, reference)


def test_bounds():
    assert BOUNDS == {"capacitance": 2.0, "leakage": 2.0, "energy": 1.0}


@pytest.mark.parametrize("figure", ["capacitance", "leakage"])
@pytest.mark.parametrize("sign", [1, -1])
def test_two_percent_of_the_simulated_value(figure, sign):
    simulated = 1.5e-15
    inside = check(figure, simulated * (1 + sign * 0.0199), simulated)
    past = check(figure, simulated * (1 + sign * 0.0201), simulated)
    assert inside.passed and inside.error == pytest.approx(1.99)
    assert not past.passed and past.error == pytest.approx(2.01)
    assert inside.bound == past.bound == 2.0


@pytest.mark.parametrize("sign", [1, -1])
def test_leakage_of_negative_sign(sign):
    # the reference is the size of the simulated value, whatever its sign
    simulated = -2e-12
    assert check("leakage", simulated * (1 + sign * 0.0199), simulated).passed
    assert not check("leakage", simulated * (1 + sign * 0.0201), simulated).passed


@pytest.mark.parametrize("sign", [1, -1])
def test_energy_against_one_percent_of_the_supply(sign):
    # internal energy of 0.1 pJ out of 1 pJ drawn from the supply
    simulated, supply = 1e-13, 1e-12
    inside = check("energy", simulated + sign * 0.0099e-12, simulated, supply)
    past = check("energy", simulated + sign * 0.0101e-12, simulated, supply)
    assert inside.passed and inside.error == pytest.approx(0.99)
    assert not past.passed and past.error == pytest.approx(1.01)
    # the error is a share of the supply energy, which the row names
    assert past.error == pytest.approx(abs(past.model - past.direct) / supply * 100)
    assert past.note == "of the supply energy 1e-12 J"


def test_energy_with_a_negative_supply_reference():
    assert check("energy", 1.099e-13, 1e-13, -1e-12).passed
    assert not check("energy", 1.101e-13, 1e-13, -1e-12).passed


def test_row_fields():
    row = check("capacitance", 1.01e-15, 1e-15)
    assert row == Row("sky130", "tt", "sky130_fd_sc_hd__inv_1", "second", "capacitance", "A/rise_capacitance", "",
                      1.01e-15, 1e-15, pytest.approx(1.0), 2.0, "%", "accuracy", True)
    point = compare(*WHERE, "energy", "A-Y/fall_power/slew1", 1.0e-13, 1.0e-13, 1e-12, "slew 25 ps, load 0.5 fF")
    assert point.point == "slew 25 ps, load 0.5 fF"


GARBLED = [(argument, value) for argument in ("library", "simulated", "reference")
           for value in (math.nan, "1e-15", None, math.inf)
           if not (argument == "reference" and value is None)]


@pytest.mark.parametrize("argument, value", GARBLED, ids=[f"{argument}-{value}" for argument, value in GARBLED])
def test_value_that_is_not_a_number_raises(argument, value):
    # no reference at all means the simulated value, so None is left out for it
    values = {"library": 1e-15, "simulated": 1e-15, "reference": 1e-12, argument: value}
    with pytest.raises(CheckError, match=f"sky130_fd_sc_hd__inv_1 energy A/rise_capacitance: {argument} value"):
        check("energy", values["library"], values["simulated"], values["reference"])


def test_zero_reference_raises():
    with pytest.raises(CheckError, match="sky130_fd_sc_hd__inv_1 capacitance A/rise_capacitance: reference is zero"):
        check("capacitance", 1e-15, 0.0)
    with pytest.raises(CheckError, match="reference is zero"):
        check("energy", 1e-15, 1e-15, 0.0)


def test_unknown_figure_raises():
    with pytest.raises(CheckError, match="delay"):
        check("delay", 1e-12, 1e-12)


def row(figure, error):
    return Row("sky130", "tt", "sky130_fd_sc_hd__inv_1", "second", figure, "item", "", 1.0, 1.0, error,
               BOUNDS[figure], "%", "accuracy", error <= BOUNDS[figure])


@pytest.mark.parametrize("order", [1, -1])
def test_worst_is_the_largest_share_of_its_bound(order):
    # 1.5% of a 2% bound is less than 0.9% of a 1% bound
    capacitance, energy = row("capacitance", 1.5), row("energy", 0.9)
    assert worst([capacitance, energy][::order]) is energy


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_one_figure(order):
    low, high = row("leakage", 0.5), row("leakage", 2.5)
    assert worst([low, high][::order]) is high


def test_worst_of_no_rows_raises():
    with pytest.raises(CheckError, match="no second-simulation rows"):
        worst([])


def test_failed_batch_run_fails_the_check(tmp_path):
    @dataclass(frozen=True)
    class Corner:
        init: tuple = ()

    deck = "rc with an unknown subcircuit\nv1 in 0 1\nx1 in out nosuch\nc1 out 0 1n\n" \
           ".control\nop\nprint v(out)\nquit\n.endc\n.end\n"
    with pytest.raises(CheckError, match=r"(?s)ngspice failed on .*broken.sp \(Error\): .*unknown subckt"):
        run(Corner(), tmp_path, "broken", deck)
