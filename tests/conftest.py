import math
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
GAIN_ADDITIONS = ("values.csv", "figures.csv", "rows.csv", "cells.csv")

# sigma of the offset samples in the record case: the offset row's 0.74 mV at the column at gain 4, and
# offset_gain16's 4.4 mV at the output
OFFSET_SAMPLES = 30
OFFSET_SIGMAS = {4: ("vos_in_mv", 0.74), 16: ("vos_out_mv", 4.4)}


def offset_samples(gain, figure, spread):
    """Figure lines of 30 samples alternating +a and -a, whose sigma in figure is spread."""
    folder = "tt" if gain == 4 else f"tt_gain_{gain}"
    size = spread * math.sqrt((OFFSET_SAMPLES - 1) / OFFSET_SAMPLES)
    lines = []
    for number in range(1, OFFSET_SAMPLES + 1):
        value = size if number % 2 else -size
        output = value if figure == "vos_out_mv" else value * gain
        run = f"offset,{folder}_sample_{number}"
        lines += [f"{run},gain_run,{gain}", f"{run},vos_out_mv,{output:.12g}", f"{run},vos_in_mv,{output / gain:.12g}"]
    return lines


@pytest.fixture
def record_folder(tmp_path):
    """A copy of the datasheet's record case with the programmable gain's rows and figures, which a test may change."""
    folder = tmp_path / "record"
    folder.mkdir()
    for name in RECORD_FILES:
        shutil.copy(CASES / f"datasheet_{name}", folder / name)
    for name in GAIN_ADDITIONS:
        path = folder / name
        path.write_text(path.read_text() + (CASES / f"gain_{name}").read_text())
    samples = [line for gain, (figure, spread) in OFFSET_SIGMAS.items()
               for line in offset_samples(gain, figure, spread)]
    figures = folder / "figures.csv"
    figures.write_text(figures.read_text() + "\n".join(samples) + "\n")
    return folder
