import math
from pathlib import Path

import numpy as np
import pytest

import comparator_noise as cn
from records import RecordError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
NETLIST = ROOT / "spice" / "comparator.sp"

FREQUENCY = np.logspace(0, 10, 201)


def lowpass(density, corner):
    return density / (1 + (FREQUENCY / corner) ** 2)


def test_probe_cell_adds_paths_to_the_comparator():
    cell = cn.probe_cell(NETLIST.read_text())
    first = cell.splitlines()[0].split()
    assert first[:2] == [".subckt", "comparator_probe"]
    assert first[-5:] == ["g_dc", "xa_dc", "xb_dc", "store", "coupling=0"]
    for line in ("rdc_ga ga g_dc 1e9 noisy=0", "rdc_xb xb xb_dc 1e9 noisy=0", "xa1 oa ga tail1"):
        assert line in cell
    assert cell.rstrip().endswith(".ends comparator_probe")


def test_probe_cell_needs_the_comparator():
    with pytest.raises(RecordError):
        cn.probe_cell(".subckt other a b\nr1 a b 1k\n.ends other\n")


def test_probe_cell_needs_every_floating_node():
    netlist = NETLIST.read_text().replace(" xb ", " xq ")
    with pytest.raises(RecordError):
        cn.probe_cell(netlist)


@pytest.mark.parametrize("name, expected", [
    ("onoise_n.xn.xa1.nsg13_hv_nmos", "pair"),
    ("onoise_n.xn.xnb.nsg13_hv_nmos", "pair"),
    ("onoise_n.xn.xra.nr1", "load"),
    ("onoise_n.xn.xrst_xa.nsg13_hv_nmos", "storage_switch"),
    ("onoise_n.xn.xrst_b.nsg13_hv_nmos", "input_switch"),
    ("onoise_n.xn.xvb_pair.nsg13_hv_nmos", "reference"),
    ("onoise_n.xbias.xmp1.nsg13_hv_pmos", "bias"),
    ("onoise_n.xn.xp3.nsg13_hv_pmos", "other"),
    ("onoise_rsomething", "other"),
])
def test_blocks(name, expected):
    assert cn.block(name) == expected


def test_comparison_power_of_a_white_stage():
    # 1e-15 V^2/Hz through a 10 MHz pole is 1e-15 * pi/2 * 1e7 V^2, the interval's weight near 1 there
    total = lowpass(1e-15, 1e7)
    power = cn.comparison_power(FREQUENCY, total, {"load": 0.2 * total}, gain=2.0)
    assert power == pytest.approx(1e-15 * math.pi / 2 * 1e7 / 4, rel=0.02)


def test_comparison_needs_noisy_loads_and_gain():
    total = lowpass(1e-15, 1e7)
    with pytest.raises(RecordError):
        cn.comparison_power(FREQUENCY, total, {"pair": total}, gain=2.0)
    with pytest.raises(RecordError):
        cn.comparison_power(FREQUENCY, total, {"load": 0 * total, "pair": total}, gain=2.0)
    with pytest.raises(RecordError):
        cn.comparison_power(FREQUENCY, total, {"load": total}, gain=0.0)


def test_sample_leaves_out_the_input_switches():
    kept, taken_back = lowpass(1e-15, 1e7), lowpass(3e-15, 1e7)
    by_block = {"storage_switch": 0.25 * kept, "pair": 0.75 * kept, "input_switch": taken_back}
    power, switches = cn.sample_power(FREQUENCY, kept + taken_back, by_block, gain=2.0)
    assert power == pytest.approx(1e-15 * math.pi / 2 * 1e7 / 4, rel=0.02)
    assert switches == pytest.approx(power / 4, rel=1e-9)


def test_sample_needs_noisy_storage_switches():
    kept = lowpass(1e-15, 1e7)
    with pytest.raises(RecordError):
        cn.sample_power(FREQUENCY, kept, {"pair": kept}, gain=2.0)


def test_flicker_noise_below_the_interval_is_not_counted():
    # 1/f under 100 Hz holds 460 times the white power unweighted, and the weight removes it
    white = np.full_like(FREQUENCY, 1e-18)
    flicker = 1e-6 / FREQUENCY * (FREQUENCY < 100)
    power = cn.comparison_power(FREQUENCY, white + flicker, {"load": white}, gain=1.0)
    assert power == pytest.approx(cn.comparison_power(FREQUENCY, white, {"load": white}, gain=1.0), rel=1e-3)


@pytest.mark.parametrize("dark, full", [(0.09e-6, 0.16e-6), (0.16e-6, 0.09e-6)])
def test_worst_level_and_sample_add_in_power(dark, full):
    result = cn.figures({"dark": dark, "full": full}, 0.09e-6, 0.04e-6)
    assert result["noise_mv"] == pytest.approx(0.5, rel=1e-9)
    assert result["noise_sample_mv"] == pytest.approx(0.3, rel=1e-9)
    assert result["noise_sample_switches_mv"] == pytest.approx(0.2, rel=1e-9)
    assert result["noise_dark_mv"] == pytest.approx(1e3 * math.sqrt(dark))
    assert result["noise_full_mv"] == pytest.approx(1e3 * math.sqrt(full))


@pytest.mark.parametrize("compared, sampled, switches", [({}, 1e-8, 0.0), ({"dark": -1e-8}, 1e-8, 0.0),
                                                         ({"dark": 1e-8}, math.nan, 0.0), ({"dark": 1e-8}, 1e-8, 2e-8)])
def test_missing_or_bad_terms_fail(compared, sampled, switches):
    with pytest.raises(RecordError):
        cn.figures(compared, sampled, switches)


def test_levels_are_checked():
    expected = {"ga": 1.6, "gb": 1.6, "xa": 1.5, "xb": 1.6}
    printed = {"ga_v": 1.6002, "gb_v": 1.5999, "xa_v": 1.5, "xb_v": 1.6}
    cn.check_levels(printed, expected, "run")
    with pytest.raises(RecordError):
        cn.check_levels({**printed, "gb_v": 1.55}, expected, "run")
    with pytest.raises(RecordError):
        cn.check_levels({key: value for key, value in printed.items() if key != "xa_v"}, expected, "run")


def test_transient_operating_point_fails():
    cn.check_direct_start(CASES / "noise_quiet_seeded.log")
    with pytest.raises(RecordError):
        cn.check_direct_start(CASES / "noise_quiet_transient.log")
    with pytest.raises(RecordError):
        cn.check_direct_start(CASES / "no_such.log")


def test_seeds_leave_out_the_sources(tmp_path):
    lines = cn.seeds(CASES / "noise_op.txt")
    assert "v(vbn)=0.801226" in lines
    assert "v(avdd)=" not in lines


def test_garbled_operating_point_fails(tmp_path):
    garbled = tmp_path / "op.txt"
    garbled.write_text((CASES / "noise_op.txt").read_text().replace("8.0122614998e-01", "8.01.22e-01"))
    with pytest.raises(RecordError):
        cn.seeds(garbled)
    with pytest.raises(RecordError):
        cn.seeds(tmp_path / "missing.txt")


def test_comparison_deck_sets_the_state(tmp_path):
    deck = cn.comparison_deck("header.spice", NETLIST, "compare_full", 1.6, 1.5, ".nodeset v(xn.ga)=3.1\n")
    assert "vin vout 0 dc 2.3 ac 1" in deck
    assert "vcaz caz 0 0" in deck
    assert "vg g_dc 0 3.1" in deck and "vxa xa_dc 0 1.5" in deck and "vxb xb_dc 0 1.6" in deck
    assert "noise v(xn.xa, xn.xb) vin dec 20 1 10g 1" in deck
    assert ".nodeset v(xn.ga)=3.1" in deck


def test_sample_deck_holds_the_coupling():
    deck = cn.sample_deck("header.spice", NETLIST, "sample", 1.5, 0.88, "")
    assert "coupling=0.88" in deck and "vcaz caz 0 {vdd}" in deck
    assert "noise v(store) vin" in deck
