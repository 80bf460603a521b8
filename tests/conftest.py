import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "measure"))
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "layout"))
sys.path.insert(0, str(Path(__file__).resolve().parent))

CASES = Path(__file__).resolve().parent / "cases"
RECORD_FILES = ("run.toml", "values.csv", "figures.csv", "rows.csv", "cells.csv", "schematic.csv", "offsets.csv")


@pytest.fixture
def record_folder(tmp_path):
    """A copy of the datasheet's record case, which a test may change."""
    folder = tmp_path / "record"
    folder.mkdir()
    for name in RECORD_FILES:
        shutil.copy(CASES / f"datasheet_{name}", folder / name)
    return folder
