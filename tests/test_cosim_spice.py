import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "flow"))
import cosim_spice

CASES = Path(__file__).resolve().parent / "cases"
MODULE = CASES / "cosim_module.json"


def test_pins_keep_the_declared_order():
    pins, inputs, outputs = cosim_spice.ports(MODULE, "blinker")
    assert pins == ["clk", "ready", "gain_0", "code_0", "code_1"]
    assert inputs == ["clk", "gain_0"]
    assert outputs == ["ready", "code_0", "code_1"]


def test_subcircuit_bridges_each_direction(tmp_path):
    text = cosim_spice.subcircuit(MODULE, "blinker", tmp_path / "blinker.vvp")
    lines = text.splitlines()
    assert ".subckt blinker clk ready gain_0 code_0 code_1 vddl vss" in lines
    assert "a_in [clk gain_0] [d_clk d_gain_0] blinker_in" in lines
    assert "a_logic [d_clk d_gain_0] [d_ready d_code_0 d_code_1] blinker_cosim" in lines
    assert "a_out [d_ready d_code_0 d_code_1] [ready code_0 code_1] blinker_out" in lines
    assert f'sim_args=["{(tmp_path / "blinker.vvp").resolve()}"]' in text
    assert lines[-1] == ".ends blinker"


def test_thresholds_and_levels_follow_vddl(tmp_path):
    text = cosim_spice.subcircuit(MODULE, "blinker", tmp_path / "blinker.vvp")
    assert "in_low={vddl/2} in_high={vddl/2}" in text
    assert "out_low=0 out_high={vddl}" in text


@pytest.mark.parametrize("top", ["pad", "sink", "missing_module"])
def test_modules_that_cannot_be_bridged_fail(top):
    with pytest.raises(SystemExit):
        cosim_spice.ports(MODULE, top)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(SystemExit):
        cosim_spice.ports(tmp_path / "missing.json", "blinker")


def test_garbled_netlist_fails(tmp_path):
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"modules": {"blinker": ')
    with pytest.raises(ValueError):
        cosim_spice.ports(garbled, "blinker")
