import pytest

import beside
from records import RecordError

HEADER = "row,where,value,unit,netlist\n"


def table(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(HEADER + text)
    return path


def test_figures_stand_side_by_side(tmp_path):
    schematic = table(tmp_path, "a.csv", "settling,slow_cold,0.004,% of the step,schematic\nnoise,slow_hot,323.6,uV rms,schematic\n")
    extracted = table(tmp_path, "b.csv", "noise,slow_hot,331.2,uV rms,configured\nsettling,slow_cold,0.006,% of the step,configured\n")
    lines = beside.beside(beside.read_values(schematic), beside.read_values(extracted))
    assert lines[0].split()[:4] == ["noise", "slow_hot", "323.6", "331.2"]
    assert lines[1].split()[:4] == ["settling", "slow_cold", "0.004", "0.006"]


def test_a_figure_missing_from_one_run_fails(tmp_path):
    first = table(tmp_path, "a.csv", "noise,slow_hot,323.6,uV rms,schematic\nsettling,tt,0.001,%,schematic\n")
    second = table(tmp_path, "b.csv", "noise,slow_hot,331.2,uV rms,configured\n")
    for one, other in ((first, second), (second, first)):
        with pytest.raises(RecordError):
            beside.beside(beside.read_values(one), beside.read_values(other))


@pytest.mark.parametrize("text", ["", "row,where,value\nnoise,tt,1\n", HEADER + "noise,tt,x,uV,schematic\n",
                                  HEADER + "noise,tt,1,uV\n", HEADER])
def test_garbled_or_missing_tables_fail(tmp_path, text):
    path = tmp_path / "v.csv"
    path.write_text(text)
    with pytest.raises(RecordError):
        beside.read_values(path)
    with pytest.raises(RecordError):
        beside.read_values(tmp_path / "absent.csv")
