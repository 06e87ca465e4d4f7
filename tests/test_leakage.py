import os
from pathlib import Path

import pytest

from clinc import cells, corners
from clinc.engine import Session, SimulationFailed, batch
from clinc.testbench import LEAKAGE_GMIN, Bench, source

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases" / "leakage"
NAND3 = "sky130_fd_sc_hd__nand3_4"


@pytest.fixture(scope="module")
def nand3(tmp_path_factory):
    folder = tmp_path_factory.mktemp("nand3")
    corner = corners.resolve("sky130", "fs", ROOT)
    netlist = CASES / f"{NAND3}.sp"
    here = os.getcwd()
    bench = Bench(Session(corner, folder / "session"), corner, cells.describe(corner.kit, NAND3, netlist), netlist)
    yield bench, folder
    os.chdir(here)


# the state whose Newton run fails at the leakage gmin at fs
STUCK = {"A": False, "B": True, "C": False}
EASY = {"A": False, "B": True, "C": True}


def test_nand3_state_fails_by_newton_and_gmin_stepping(nand3):
    bench, _ = nand3
    bench.state(STUCK)
    bench.session.command(f"option gmin={LEAKAGE_GMIN:g} srcsteps=0")
    try:
        with pytest.raises(SimulationFailed, match="gmin stepping failed"):
            bench.session.op([f"i({source('VPWR')})"])
    finally:
        bench.session.command("option gmin=1e-12 srcsteps=1")


def test_nand3_leakage_by_source_stepping_matches_a_longer_newton_run(nand3):
    bench, folder = nand3
    power = bench.leakage(STUCK)
    assert (bench.session.folder / "stepped" / "leakage_010.out").is_file()

    # the same state by a plain Newton run with twice the iteration limit, which it needs at this gmin
    names = [f"i({source(port)})" for port in ("VGND", "VNB", "VPB", "VPWR", "B")]
    body = bench.deck.rstrip().rsplit("\n", 1)[0]
    control = [f"option gmin={LEAKAGE_GMIN:g} itl1=200", f"alter @{source('B')}[pwl] = [ 0 1.8 1 1.8 ]", "op",
               "set numdgt=12", f"print {' '.join(names)}"]
    deck = "\n".join([body, ".control", *control, ".endc", ".end"])
    text = batch(bench.corner, folder / "reference", "reference", deck)
    assert "stepping" not in text
    currents = {name: float(text.split(f"{name} = ")[1].split()[0]) for name in names}
    reference = -1.8 * (currents["i(vvpwr)"] + currents["i(vvpb)"] + currents["i(vb)"])
    assert 1e-14 < power < 1e-12
    assert power == pytest.approx(reference, rel=1e-3)


def test_nand3_session_is_unchanged_after_the_stepped_state(nand3):
    bench, _ = nand3
    before = bench.leakage(EASY)
    bench.leakage(STUCK)
    assert bench.leakage(EASY) == before


def test_nand3_state_that_fails_both_ways_gives_no_value(nand3):
    bench, _ = nand3
    before = bench.leakage(EASY)
    deck = bench.deck

    # a second source on the supply leaves the batch run without an operating point, and the session as it was
    bench.deck = deck.replace("\n.end", "\nvclash vpwr 0 1.0\n.end")
    try:
        with pytest.raises(SimulationFailed, match="gmin stepping failed; by source stepping, ngspice failed"):
            bench.leakage(STUCK)
    finally:
        bench.deck = deck
    assert bench.leakage(EASY) == before
