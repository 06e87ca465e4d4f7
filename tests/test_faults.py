import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
FAULT = ROOT / "tests" / "faults" / "tt_for_hh.patch"
RESOLVE = """
import sys
from pathlib import Path

import clinc
from clinc import corners

root = Path(sys.argv[1])
for kit_name in ("sky130", "ihp"):
    for name in ("tt", "hh"):
        corner = corners.resolve(kit_name, name, root)
        passive = corners.passive(kit_name, name, root)
        print(kit_name, name, corner.wiring, corner.wiring_scale, "|".join(corner.model_lines), "|".join(passive.model_lines))
print(clinc.__file__)
"""


@pytest.fixture(scope="module")
def planted(tmp_path_factory):
    folder = tmp_path_factory.mktemp("tt_for_hh")
    tree = folder / "tree"
    shutil.copytree(ROOT / "clinc", tree / "clinc", ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copytree(ROOT / "decks", tree / "decks")
    shutil.copytree(ROOT / "signoff", tree / "signoff")
    with FAULT.open() as patch_file:
        done = subprocess.run(["patch", "-p1", "--batch"], cwd=tree, stdin=patch_file, capture_output=True,
                              text=True, timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr
    return tree


def run(tree, *arguments):
    return subprocess.run([sys.executable, *arguments], cwd=tree, env=dict(os.environ, PYTHONPATH=str(tree)),
                          capture_output=True, text=True, timeout=300)


def test_patch_says_it_is_a_test_bug():
    assert FAULT.read_text().startswith("Deliberate test bug.")


def test_planted_resolver_loads_tt_at_hh(planted):
    done = run(planted, "-c", RESOLVE, str(planted))
    assert done.returncode == 0, done.stderr
    *lines, module = done.stdout.splitlines()
    assert Path(module).is_relative_to(planted)
    found = {tuple(line.split(" ", 2)[:2]): line.split(" ", 2)[2] for line in lines}
    for kit_name in ("sky130", "ihp"):
        assert found[(kit_name, "hh")] == found[(kit_name, "tt")]
        assert found[(kit_name, "hh")].startswith("nom 1.0 ")


def test_planted_resolver_fails_the_ihp_passive_deck(planted):
    done = run(planted, "-m", "clinc", "check", "passive", "--kit", "ihp")
    assert done.returncode == 1, done.stdout + done.stderr
    assert "passive ihp: FAIL" in done.stdout
    assert "FAIL passive ihp/hh r_b - r_a sheet ratio hh/tt: 1" in done.stdout
    assert "FAIL passive ihp/ll" not in done.stdout


def test_planted_copy_keeps_the_tt_witness_session(planted):
    done = run(planted, "-c", "import sys; from clinc import witness; print(witness.reference('ihp', sys.argv[1]))",
               str(planted))
    assert done.returncode == 0, done.stderr
    assert float(done.stdout) == pytest.approx(253.818149, rel=1e-8)
