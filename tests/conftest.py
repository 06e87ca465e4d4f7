import os
import shutil
from pathlib import Path

import pytest


@pytest.fixture
def damaged_pdk(tmp_path, monkeypatch):
    """Sets PDK_ROOT to a tree of links into the real kits that leaves out one file, and returns its path."""

    def damage(name):
        real = Path(os.environ["PDK_ROOT"])
        fake = tmp_path / "pdk"
        here, there = fake, real
        for part in Path(name).parts:
            here.mkdir()
            for entry in there.iterdir():
                if entry.name != part:
                    (here / entry.name).symlink_to(entry)
            here, there = here / part, there / part
        monkeypatch.setenv("PDK_ROOT", str(fake))
        return here

    return damage


@pytest.fixture
def planted_pdk(tmp_path, monkeypatch):
    """Sets PDK_ROOT to links into the real kits, with each named file replaced by a case, or left out for None."""

    def plant(replaced):
        real, fake = Path(os.environ["PDK_ROOT"]), tmp_path / "pdk"

        def open_folder(here, there):
            if here.is_symlink():
                here.unlink()
            if not here.is_dir():
                here.mkdir(parents=True)
                for entry in there.iterdir():
                    (here / entry.name).symlink_to(entry)

        for name, case in replaced.items():
            here, there = fake, real
            open_folder(here, there)
            parts = Path(name).parts
            for part in parts[:-1]:
                here, there = here / part, there / part
                open_folder(here, there)
            target = here / parts[-1]
            if target.is_symlink() or target.exists():
                target.unlink()
            if case is not None:
                shutil.copy(case, target)
        monkeypatch.setenv("PDK_ROOT", str(fake))
        return fake

    return plant
