import math
from pathlib import Path

import numpy as np
import pytest

import blocks
import fit
from held import ModelError

CASES = Path(__file__).resolve().parent / "cases"


def write_table(path, columns, rows):
    lines = [" ".join(["v-sweep"] + list(columns))] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    Path(path).write_text("\n".join(lines) + "\n")


# records of the sweeps

def test_read_table_takes_the_named_columns(tmp_path):
    write_table(tmp_path / "t.txt", ("vout", "vid"), [(0.6, 0.6, -1e-3), (0.7, 0.7, -0.9e-3)])
    table = fit.read_table(tmp_path / "t.txt", ("vout", "vid"))
    assert list(table["vid"]) == [-1e-3, -0.9e-3]
    with pytest.raises(ModelError):
        fit.read_table(tmp_path / "t.txt", ("vout", "current"))


@pytest.mark.parametrize("text", ["", "v-sweep vout vid\n0 1 2\n", "v-sweep vout vid\n0 1 2\n1 x 3\n",
                                  "v-sweep vout vid\n0 1 2\n1 2\n", "v-sweep vout vid\n0 1 2\n1 2 nan\n"])
def test_garbled_tables_fail(tmp_path, text):
    (tmp_path / "t.txt").write_text(text)
    with pytest.raises(ModelError):
        fit.read_table(tmp_path / "t.txt", ("vout", "vid"))


def test_missing_table_fails(tmp_path):
    with pytest.raises(ModelError):
        fit.read_table(tmp_path / "absent.txt", ("vout", "vid"))


def test_read_sweep_joins_both_halves_from_the_seed(tmp_path):
    write_table(tmp_path / "s_down.txt", ("a",), [(1.5, 10), (1.0, 5), (0.5, 0)])
    write_table(tmp_path / "s_up.txt", ("a",), [(1.5, 10), (2.0, 15)])
    sweep = fit.read_sweep(tmp_path, "s", ("a",))
    assert list(sweep["scale"]) == [0.5, 1.0, 1.5, 2.0]
    assert list(sweep["a"]) == [0, 5, 10, 15]
    write_table(tmp_path / "s_up.txt", ("a",), [(1.0, 10), (2.0, 15)])
    with pytest.raises(ModelError):
        fit.read_sweep(tmp_path, "s", ("a",))


# OTA

def test_inverse_transfer_of_a_known_curve():
    vout = np.arange(0.6, 2.4001, 0.005)
    vid = -0.2e-3 + (vout - 1.5) / 4000 + 1e-4 * np.exp(-(vout - 0.6) / 0.05)
    inverse = fit.inverse_transfer({"vout": vout, "vid": vid})
    assert float(inverse(1.5)) == pytest.approx(-0.2e-3, abs=1e-7)
    assert 1 / float(inverse.slope(1.5)) == pytest.approx(4000, rel=1e-3)


def test_inverse_transfer_fails_when_the_servo_lost_the_output():
    vout = np.arange(0.6, 2.4001, 0.005)
    vid = (vout - 1.5) / 4000
    vid[-1] = 0.0099
    with pytest.raises(ModelError):
        fit.inverse_transfer({"vout": vout, "vid": vid})


def test_inverse_transfer_fails_on_a_short_sweep():
    vout = np.arange(0.6, 2.0, 0.005)
    with pytest.raises(ModelError):
        fit.inverse_transfer({"vout": vout, "vid": (vout - 1.5) / 4000})


@pytest.mark.parametrize("rise, fall", [(40e-6, 45e-6), (45e-6, 40e-6)])
def test_drive_gives_transconductance_and_both_output_currents(rise, fall):
    vdrive = np.arange(-0.6, 0.6001, 0.004)
    gm = 300e-6
    iout = np.where(vdrive > 0, rise * np.tanh(gm * vdrive / rise), fall * np.tanh(gm * vdrive / fall))
    result = fit.drive({"vdrive": vdrive, "iout": iout})
    assert result[0] == pytest.approx(gm, rel=1e-3)
    assert result[1:] == pytest.approx((rise, fall), rel=1e-3)


def test_drive_fails_when_the_pair_does_not_switch_fully():
    vdrive = np.arange(-0.6, 0.6001, 0.004)
    with pytest.raises(ModelError):
        fit.drive({"vdrive": vdrive, "iout": 300e-6 * vdrive})


def test_sink_polynomial_about_its_centre():
    level = np.arange(0.3, 1.5001, 0.01)
    current = 16e-6 + 1.6e-6 * (level - 0.9) - 0.5e-6 * (level - 0.9) ** 2
    coefficients = fit.sink({"vcolumn": level, "isink": current})
    assert coefficients[:3] == pytest.approx([16e-6, 1.6e-6, -0.5e-6], rel=1e-6)


# capacitances: a 1 MHz probe gives 2 pi 1e6 C of imaginary current

def probe_figures(**capacitance):
    scale = 2 * math.pi * 1e6
    values = dict(sum_total=1.45e-12, sum_col=1e-12, sum_amp=0.25e-12, amp_total=0.27e-12,
                  vout_total=1.08e-12, ota_out_total=40e-15)
    values.update(capacitance)
    return {f"{name}_imag": -scale * value for name, value in values.items()}


def test_capacitances_from_the_probes():
    c = fit.capacitances(probe_figures(), 0.3e-15, 1e6)
    assert c["cs"] == pytest.approx(1e-12)
    assert c["cf"] == pytest.approx(0.2503e-12)
    assert c["cp"] == pytest.approx(0.1997e-12)
    assert c["c_amp"] == pytest.approx(20e-15)
    assert c["c_hold"] == pytest.approx(1.08e-12)
    assert c["c_ota"] == pytest.approx(40e-15)


def test_capacitances_fail_on_a_missing_probe_or_a_negative_cp():
    figures = probe_figures()
    del figures["vout_total_imag"]
    with pytest.raises(ModelError):
        fit.capacitances(figures, 0, 1e6)
    with pytest.raises(ModelError):
        fit.capacitances(probe_figures(sum_total=1.2e-12), 0, 1e6)


NETLIST = """* cells
.subckt ota inp inn out avdd vss
Cw1 inn out 2.5e-16
Cw2 out inn 1e-17
Cw3 inn inp 1.7e-15
.ends ota
.subckt bias a b
Cw1 inn out 1e-12
.ends bias
"""


def test_coupling_sums_the_capacitors_between_two_ports_of_a_cell():
    assert fit.coupling(NETLIST, "ota", "inn", "out") == pytest.approx(2.6e-16)
    assert fit.coupling(NETLIST, "ota", "out", "vss") == 0
    with pytest.raises(ModelError):
        fit.coupling(NETLIST, "missing", "inn", "out")
    with pytest.raises(ModelError):
        fit.coupling(NETLIST.replace("2.5e-16", "2.5f?"), "ota", "inn", "out")


# noise

def test_white_and_corner_of_a_known_spectrum():
    frequency = np.logspace(0, 9, 181)
    white, corner = fit.white_and_corner(frequency, 3e-16 * (1 + 2e5 / frequency), (1e3, 3e7))
    assert white == pytest.approx(3e-16, rel=1e-6)
    assert corner == pytest.approx(2e5, rel=1e-6)


def test_column_noise_pole_keeps_the_noise_bandwidth():
    frequency = np.logspace(0, 9, 181)
    white, corner, pole = fit.column_noise(frequency, 4e-15 * (1 + 1.5e5 / frequency) / (1 + (frequency / 5e6) ** 2))
    assert white == pytest.approx(4e-15, rel=0.01)
    assert corner == pytest.approx(1.5e5, rel=0.02)
    assert pole == pytest.approx(5e6, rel=0.02)


def test_noise_without_a_white_floor_fails():
    frequency = np.logspace(0, 9, 181)
    with pytest.raises(ModelError):
        fit.ota_noise(frequency, 1e-16 * (1e3 / frequency) ** 2)


# switching record

def switching_record(settle_vbn=0.3e-6, settle_vcn=0.2e-6):
    time = np.linspace(0, 2e-6, 20001)
    release, ok = 0.6e-6, 0.62e-6
    record = {"time": time, "pd": np.where(time < release, 1.2, 0.0), "ok": np.where(time < ok, 0.0, 1.2)}
    for name, settle in (("i_vbn", settle_vbn), ("i_vcn", settle_vcn)):
        record[name] = np.where(time < release + settle, 4e-6, 5e-6) * (time > release)
    return record


@pytest.mark.parametrize("vbn, vcn", [(0.3e-6, 0.2e-6), (0.2e-6, 0.3e-6)])
def test_wake_takes_bias_ok_and_the_latest_current(vbn, vcn):
    bias_ok, settled = fit.wake(switching_record(vbn, vcn), ("i_vbn", "i_vcn"), (1.3e-6, 1.4e-6))
    assert bias_ok == pytest.approx(20e-9, abs=0.2e-9)
    assert settled == pytest.approx(0.3e-6, abs=0.2e-9)


def test_wake_fails_when_a_current_is_still_moving():
    with pytest.raises(ModelError):
        fit.wake(switching_record(0.75e-6), ("i_vbn", "i_vcn"), (1.3e-6, 1.4e-6))


def test_injection_az_is_the_change_of_the_summing_charge():
    time = np.array([0.0, 1e-6, 2e-6])
    record = {"time": time, "sum": np.array([0.7, 0.7, 0.7001]), "col": np.array([1.0, 1.0, 1.0]),
              "amp": np.array([0.7, 0.7, 0.699])}
    # Cs 1 pF, Cf 250 fF, Cp 150 fF: 1.4 pF times 0.1 mV, plus 250 fF times 1 mV
    charge = fit.injection_az(record, 0.5e-6, 1.9e-6, 1e-12, 0.25e-12, 0.15e-12)
    assert charge == pytest.approx(1.4e-12 * 0.09e-3 + 0.25e-12 * 0.9e-3, rel=1e-6)


def test_injection_hold_fits_the_charge_against_the_level():
    opens = [1e-6, 2e-6, 3e-6, 4e-6, 5e-6]
    levels = [0.7, 1.1, 1.5, 1.9, 2.3]
    time, vout = [0.0], [levels[0]]
    for when, level in zip(opens, levels):
        step = (0.5e-15 + 2e-15 * (level - 1.5)) / 1e-12
        time += [when - 0.3e-6, when - 1e-9, when + 1e-9, when + 0.5e-6]
        vout += [level, level, level + step, level + step]
    record = {"time": np.array(time), "vout": np.array(vout)}
    found, charges, coefficients = fit.injection_hold(record, opens, 5e-9, 40e-9, 1e-12)
    assert list(found) == pytest.approx(levels)
    assert coefficients == pytest.approx([0.5e-15, 2e-15, 0], abs=1e-21)
    with pytest.raises(ModelError):
        fit.injection_hold(record, opens[:2], 5e-9, 40e-9, 1e-12)


# deck timing

def test_switching_phases_open_hold_after_each_reference_step():
    phases = blocks.switching_phases()
    assert phases["az_rise"] < phases["closes"][0] < phases["az_fall"] < phases["opens"][0]
    assert len(phases["opens"]) == blocks.LEVEL_STEPS + 1
    for close, open_ in zip(phases["closes"], phases["opens"]):
        assert close < open_
    assert all(later > earlier for earlier, later in zip(phases["opens"], phases["opens"][1:]))
    assert phases["end"] > phases["opens"][-1]


def test_cycle_phases_keep_the_row_order():
    phases = blocks.cycle_phases()
    assert phases["az_rise"] < phases["hold_rise"] < phases["az_fall"] < phases["transfer"] < phases["hold_fall"]
    assert phases["hold_fall"] - phases["transfer"] == pytest.approx(18 * blocks.CYCLE)


def test_decks_include_the_header_and_netlist_and_one_thread():
    for deck in (blocks.cycle_deck("h.spice", "n.spice", ".subckt cds\n.ends cds"),
                 blocks.switching_deck("h.spice", "n.spice", ".subckt cds\n.ends cds")):
        assert ".include h.spice" in deck and ".include n.spice" in deck
        assert "set num_threads=1" in deck
