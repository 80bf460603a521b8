import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

import noise
import noise_bench
from records import RecordError

CASES = Path(__file__).parent / "cases"


def single_pole(level, corner):
    frequency = np.logspace(0, 11, 20001)
    return frequency, level / (1 + (frequency / corner) ** 2)


@pytest.mark.parametrize("corner", [1e6, 2e6])
def test_single_pole_integral(corner):
    frequency, density = single_pole(1e-16, corner)
    assert noise.integrate(frequency, density) == pytest.approx(1e-16 * corner * math.pi / 2, rel=0.01)


def test_ktc_of_one_picofarad():
    assert math.sqrt(noise.ktc(1e-12, 300)) == pytest.approx(64.4e-6, rel=0.01)


def test_terms_are_referred_to_the_input():
    total, terms = noise.per_sample(autozero_power=(100e-6) ** 2, reset_power=(80e-6) ** 2,
                                    amplify_power=(200e-6) ** 2, hold_capacitance=1e-12, kelvin=300, gain=4)
    assert terms["autozero"] == pytest.approx(100e-6)
    assert terms["reset"] == pytest.approx(80e-6)
    assert terms["amplify"] == pytest.approx(50e-6)
    assert terms["hold"] == pytest.approx(64.4e-6 / 4, rel=0.01)
    assert total == pytest.approx(math.sqrt(100e-6**2 + 80e-6**2 + 50e-6**2 + (64.4e-6 / 4) ** 2), rel=0.01)


def test_negative_power_fails():
    with pytest.raises(RecordError):
        noise.per_sample(-1e-12, 0, 0, 1e-12, 300, 4)


# Cs 1 pF, Cf 250 fF, Cp 150 fF: the frozen charge weighs the summing node by 1.4, not 1
def test_reset_sample_weighs_feedback_and_parasitic_charge():
    assert noise.reset_weights(1e-12, 0.25e-12, 0.15e-12) == pytest.approx((1.0, 0.25, 0.15))
    assert noise.reset_sample(1.0, 0.0, 0.0, 1e-12, 0.25e-12, 0.15e-12) == pytest.approx(1.4)
    assert noise.reset_sample(0.0, 1.0, 0.0, 1e-12, 0.25e-12, 0.15e-12) == pytest.approx(-1.0)
    assert noise.reset_sample(0.0, 0.0, 1.0, 1e-12, 0.25e-12, 0.15e-12) == pytest.approx(-0.25)


def test_reset_ktc_counts_the_whole_summing_node():
    # kT (Cs + Cf + Cp) / Cs^2 at 125 C is 87.7 uV; kT/Cs alone would be 74.1 uV
    value = math.sqrt(noise.reset_ktc(1e-12, 0.25e-12, 0.15e-12, 398.15))
    assert value == pytest.approx(87.7e-6, rel=0.005)
    assert math.sqrt(noise.reset_ktc(2e-12, 0.5e-12, 0.3e-12, 398.15)) == pytest.approx(87.7e-6 / math.sqrt(2), rel=0.005)


@pytest.mark.parametrize("cs, cf, cp", [(0, 0.25e-12, 0.1e-12), (1e-12, 0, 0.1e-12), (1e-12, 0.25e-12, -1e-15)])
def test_bad_reset_capacitances_fail(cs, cf, cp):
    with pytest.raises(RecordError):
        noise.reset_weights(cs, cf, cp)
    with pytest.raises(RecordError):
        noise.reset_ktc(cs, cf, cp, 300)


def test_capacitance_from_an_ac_current():
    current = 2j * math.pi * 1e6 * 1e-12
    assert noise.capacitance(current, 1e6) == pytest.approx(1e-12)
    assert noise.capacitance(current, 2e6) == pytest.approx(0.5e-12)
    assert noise.capacitance(-current, 1e6) == pytest.approx(1e-12)
    with pytest.raises(RecordError):
        noise.capacitance(1e-6 + 0j, 1e6)
    with pytest.raises(RecordError):
        noise.capacitance(current, 0)


@pytest.mark.parametrize("frequency, density", [
    ([1.0], [1.0]),
    ([2.0, 1.0], [1.0, 1.0]),
    ([1.0, 2.0], [1.0, -1.0]),
    ([1.0, 2.0], [1.0, float("nan")]),
    ([1.0, 2.0, 3.0], [1.0, 1.0]),
])
def test_bad_spectra_fail(frequency, density):
    with pytest.raises(RecordError):
        noise.integrate(frequency, density)


def test_bad_ktc_fails():
    with pytest.raises(RecordError):
        noise.ktc(0.0, 300)


def test_cds_weight_keeps_white_noise_and_removes_drift():
    frequency = np.linspace(0, 100e6, 2000001)
    white = noise.integrate(frequency, np.full_like(frequency, 1e-16) * noise.cds_weight(frequency, 1e-6))
    assert white == pytest.approx(1e-16 * 100e6, rel=0.01)
    assert noise.cds_weight([1e3], 1e-6)[0] == pytest.approx((2 * math.pi * 1e-3) ** 2 / 2, rel=1e-3)


def test_cds_weight_interval_matters():
    # doubling the interval quadruples the weight of slow noise
    assert noise.cds_weight([1e3], 2e-6)[0] == pytest.approx(4 * noise.cds_weight([1e3], 1e-6)[0], rel=1e-3)
    with pytest.raises(RecordError):
        noise.cds_weight([1e3], 0)


# weighting on a .noise grid

def white_through_pole(pole, interval, white=1e-16):
    """Exact CDS-weighted power of white noise through one pole: (pi/2) fp (1 - exp(-2 pi fp T))."""
    return white * math.pi / 2 * pole * (1 - math.exp(-2 * math.pi * pole * interval))


@pytest.mark.parametrize("pole", [1e5, 1e6, 5e6, 2e7, 1e8])
def test_weighted_power_on_a_coarse_grid(pole):
    # 20 points a decade, as the bench's .noise writes them; the cosine alone is not resolved there
    frequency = np.logspace(0, 10, 201)
    density = 1e-16 / (1 + (frequency / pole) ** 2)
    assert noise.weighted_power(frequency, density, 1e-6) == pytest.approx(white_through_pole(pole, 1e-6), rel=0.01)


def test_weighting_sampled_on_the_grid_reads_low():
    # the old way of weighting the same grid lost 13% of the power of a 5 MHz pole
    frequency = np.logspace(0, 10, 201)
    density = 1e-16 / (1 + (frequency / 5e6) ** 2)
    sampled = noise.integrate(frequency, density * noise.cds_weight(frequency, 1e-6))
    assert sampled < 0.9 * noise.weighted_power(frequency, density, 1e-6)


def test_weighted_power_of_slow_noise_grows_with_the_interval():
    frequency = np.logspace(0, 3, 61)
    density = 1e-12 * (1e3 / frequency)
    short, long = (noise.weighted_power(frequency, density, interval) for interval in (1e-6, 2e-6))
    assert long == pytest.approx(4 * short, rel=1e-3)
    assert short == pytest.approx(noise.integrate(frequency, density * noise.cds_weight(frequency, 1e-6)), rel=1e-3)


@pytest.mark.parametrize("frequency, density, interval", [
    ([1.0, 2.0], [1.0, -1.0], 1e-6),
    ([2.0, 1.0], [1.0, 1.0], 1e-6),
    ([1.0, 2.0], [1.0, float("nan")], 1e-6),
    ([1.0, 2.0], [1.0, 1.0], 0.0),
])
def test_bad_weighted_power_fails(frequency, density, interval):
    with pytest.raises(RecordError):
        noise.weighted_power(frequency, density, interval)


# per-device spectra: tests/cases/noise_rc.sp at 27 C, 1 kohm from the source and 2 kohm inside x1
# into 10 pF, so the 1 kohm makes two thirds of the 666.7 ohm node's 4kTR

FOUR_KT = 4 * 1.380649e-23 * 300.15


@pytest.fixture(scope="module")
def raw(tmp_path_factory):
    """The rawfile that ngspice writes for tests/cases/noise_rc.sp, made afresh for each test run."""
    folder = tmp_path_factory.mktemp("noise_rc")
    shutil.copy(CASES / "noise_rc.sp", folder)
    result = subprocess.run(["ngspice", "-b", "noise_rc.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    path = folder / "noise_rc.raw"
    if result.returncode != 0 or not path.is_file():
        pytest.fail(f"ngspice wrote no rawfile for noise_rc.sp: {result.stdout[-400:]} {result.stderr[-400:]}")
    return path


def test_rawfile_spectra(raw):
    frequency, densities = noise.load_raw(raw)
    assert frequency[0] == pytest.approx(1e3) and frequency[-1] == pytest.approx(1e9) and len(frequency) == 13
    assert densities["onoise_spectrum"][0] == pytest.approx(FOUR_KT * 666.67, rel=1e-3)
    assert densities["onoise_rsource"][0] == pytest.approx(FOUR_KT * 1e3 * (2 / 3) ** 2, rel=1e-3)
    assert densities["onoise_r.x1.rload"][0] == pytest.approx(FOUR_KT * 2e3 * (1 / 3) ** 2, rel=1e-3)


def test_device_totals_leave_out_each_devices_sources(raw):
    _, densities = noise.load_raw(raw)
    assert noise.device_totals(densities) == ["onoise_r.x1.rload", "onoise_rsource"]
    names = ["onoise_n.x1.nmos", "onoise_n.x1.nmos_flicker", "onoise_n.x10.nmos", "onoise_spectrum", "inoise_spectrum"]
    assert noise.device_totals(names) == ["onoise_n.x1.nmos", "onoise_n.x10.nmos"]


def test_by_source_adds_up(raw):
    frequency, densities = noise.load_raw(raw)
    sources = noise.by_source(densities, lambda name: "load" if ".x1." in name else "source")
    assert sources["source"] == pytest.approx(2 * sources["load"])
    assert sources["source"] + sources["load"] == pytest.approx(densities["onoise_spectrum"])


def test_by_source_fails_on_a_missing_device(raw):
    _, densities = noise.load_raw(raw)
    for name in [name for name in densities if name.startswith("onoise_r.x1.rload")]:
        del densities[name]
    with pytest.raises(RecordError):
        noise.by_source(densities, lambda name: "all")
    del densities["onoise_spectrum"]
    with pytest.raises(RecordError):
        noise.by_source(densities, lambda name: "all")


def garble(raw, path, old, new):
    data = raw.read_bytes()
    assert old in data
    path.write_bytes(data.replace(old, new, 1))
    return path


@pytest.mark.parametrize("old, new", [
    (b"Flags: real", b"Flags: complex"),
    (b"No. Points: 13", b"No. Points: 14"),
    (b"\t5\tonoise_rsource\t", b"\t5\tonoise_r.x1.rload\t"),
    (b"Binary:\n", b"Values:\n"),
    (b"\t0\tfrequency", b"\t0\ttime"),
])
def test_garbled_rawfiles_fail(raw, tmp_path, old, new):
    with pytest.raises(RecordError):
        noise.load_raw(garble(raw, tmp_path / "garbled.raw", old, new))


def test_truncated_or_absent_rawfile_fails(raw, tmp_path):
    path = tmp_path / "short.raw"
    path.write_bytes(raw.read_bytes()[:-8])
    with pytest.raises(RecordError):
        noise.load_raw(path)
    with pytest.raises(RecordError):
        noise.load_raw(tmp_path / "absent.raw")


# terms by source

def test_shared_power_split_by_its_paths():
    assert noise.split_shared(10.0, 3.0, 1.0) == pytest.approx((7.5, 2.5))
    assert noise.split_shared(10.0, 1.0, 3.0) == pytest.approx((2.5, 7.5))
    assert noise.split_shared(0.0, 0.0, 0.0) == (0.0, 0.0)
    with pytest.raises(RecordError):
        noise.split_shared(1.0, 0.0, 0.0)
    with pytest.raises(RecordError):
        noise.split_shared(1.0, -1.0, 2.0)


def shares():
    return {
        "autozero": {"column": 4.0, "bias_column": 5.0, "ota": 9.0, "reset_switch": 100.0, "hold_switch": 1.0},
        "amplify": {"column": 32.0, "ota": 16.0, "bias_ota": 48.0, "reset_switch": 16.0, "hold_switch": 1600.0},
    }


def test_source_terms_refer_the_amplify_sample_and_leave_out_the_opening_switch():
    terms = noise.source_terms(shares(), reset_power=7.0, hold_power=3.0, gain=4)
    assert terms == pytest.approx({"column": 4 + 5 + 2, "ota": 9 + 1, "ota_bias": 3, "reference": 0, "switch": 1 + 1,
                                   "other": 0, "reset": 7, "hold": 3})


def test_source_terms_fail_on_an_unknown_block_or_sample():
    unknown = shares()
    unknown["amplify"]["bias"] = 1.0
    with pytest.raises(RecordError):
        noise.source_terms(unknown, 1.0, 1.0, 4)
    with pytest.raises(RecordError):
        noise.source_terms({"autozero": {}}, 1.0, 1.0, 4)
    negative = shares()
    negative["autozero"]["ota"] = -1.0
    with pytest.raises(RecordError):
        noise.source_terms(negative, 1.0, 1.0, 4)


def test_split_error():
    assert noise.split_error({"a": 9.0, "b": 16.0}, 5.0) == pytest.approx(0)
    assert noise.split_error({"a": 9.0, "b": 16.0}, 2.5) == pytest.approx(3)
    with pytest.raises(RecordError):
        noise.split_error({"a": 1.0}, 0)


def test_hold_takes_the_larger_of_kt_over_c_and_the_switch():
    ktc = noise.ktc(1e-12, 300)
    _, quiet = noise.per_sample(0, 0, 0, 1e-12, 300, 4, hold_switch_power=ktc / 4)
    _, loud = noise.per_sample(0, 0, 0, 1e-12, 300, 4, hold_switch_power=4 * ktc)
    assert quiet["hold"] == pytest.approx(math.sqrt(ktc) / 4)
    assert loud["hold"] == pytest.approx(2 * math.sqrt(ktc) / 4)
    with pytest.raises(RecordError):
        noise.per_sample(0, 0, 0, 1e-12, 300, 4, hold_switch_power=-1.0)


@pytest.mark.parametrize("name, block", [
    ("onoise_n.xc.xota.x3.nsg13_hv_nmos", "ota"),
    ("onoise_n.xc.xota.nsg13_hv_nmos", "ota"),
    ("onoise_n.xc.xarray.xsaz.nsg13_hv_nmos", "reset_switch"),
    ("onoise_n.xc.xarray.xsaz_dummy.nsg13_hv_nmos", "reset_switch"),
    ("onoise_n.xc.xarray.xshold_n.nsg13_hv_nmos", "hold_switch"),
    ("onoise_n.xc.xarray.xshold_p.nsg13_hv_pmos", "hold_switch"),
    ("onoise_n.xc.xarray.xbser.nsg13_hv_nmos", "section_switch"),
    ("onoise_n.xc.xarray.xbout_p.nsg13_hv_pmos", "section_switch"),
    ("onoise_n.xc.xarray.xbtie_o.nsg13_hv_nmos", "section_switch"),
    ("onoise_n.xc.xarray.xcout_n.nsg13_hv_nmos", "section_switch"),
    ("onoise_n.xc.xarray.xctie_i.nsg13_hv_nmos", "section_switch"),
    ("onoise_n.xsink.xunit2.nsg13_hv_nmos", "column"),
    ("onoise_n.xline.xrows.nsg13_hv_nmos", "column"),
    ("onoise_n.xsf.nsg13_hv_nmos", "column"),
    ("onoise_r.xbias.rfloat0", "bias"),
    ("onoise_rvref", "reference"),
    ("onoise_r.xc.xarray.xcs1.r1", "other"),
    ("onoise_r.xc.xarray.xcfc2.r1", "other"),
    ("onoise_n.xnext.nsg13_hv_nmos", "other"),
    ("onoise_n.xc.xarray.xsazz.nsg13_hv_nmos", "other"),
    ("onoise_n.xc.xarray.xbser2.nsg13_hv_nmos", "other"),
    # paths from before the stage had its array cell
    ("onoise_n.xc.xsaz.nsg13_hv_nmos", "other"),
    ("onoise_n.xc.xshold_p.nsg13_hv_pmos", "other"),
])
def test_bench_sources(name, block):
    assert noise_bench.source(name) == block


# stage gain

@pytest.mark.parametrize("gain", [4, 16, 16.0, "8"])
def test_stage_gain_takes_a_number(gain):
    assert noise.stage_gain(gain) == float(gain)


@pytest.mark.parametrize("gain", [None, "x", 0, 0.5, -4, float("nan"), float("inf")])
def test_bad_stage_gain_fails(gain):
    with pytest.raises(RecordError):
        noise.stage_gain(gain)


def test_hold_ktc_is_referred_by_the_gain():
    # kT/C of 1 pF at 300 K is 64.4 uV at the output: 16.1 uV at the column at gain 4, 4.03 uV at 16
    _, four = noise.per_sample(0, 0, (400e-6) ** 2, 1e-12, 300, 4)
    _, sixteen = noise.per_sample(0, 0, (400e-6) ** 2, 1e-12, 300, 16)
    assert four["hold"] == pytest.approx(16.1e-6, rel=0.01)
    assert sixteen["hold"] == pytest.approx(4.03e-6, rel=0.01)
    assert four["amplify"] == pytest.approx(100e-6)
    assert sixteen["amplify"] == pytest.approx(25e-6)


def test_per_sample_needs_a_gain():
    with pytest.raises(TypeError):
        noise.per_sample(0, 0, 0, 1e-12, 300)
    with pytest.raises(RecordError):
        noise.per_sample(0, 0, 0, 1e-12, 300, None)


def test_referred_divides_the_amplify_sample_by_the_gain_squared():
    shares = {"autozero": {"ota": 1.0}, "amplify": {"ota": 64.0}}
    assert noise.referred(shares, "ota", 4) == pytest.approx(5.0)
    assert noise.referred(shares, "ota", 16) == pytest.approx(1.25)
    assert noise.referred(shares, "column", 16) == 0
    with pytest.raises(RecordError):
        noise.referred(shares, "ota", 0)


def test_source_terms_at_gain_16_count_the_section_switches_in_both_samples():
    samples = shares()
    samples["autozero"]["section_switch"] = 3.0
    samples["amplify"]["section_switch"] = 512.0
    terms = noise.source_terms(samples, reset_power=7.0, hold_power=3.0, gain=16)
    assert terms == pytest.approx({"column": 4 + 5 + 0.125, "ota": 9 + 0.0625, "ota_bias": 0.1875, "reference": 0,
                                   "switch": 1 + 0.0625 + 3 + 2, "other": 0, "reset": 7, "hold": 3})
    with pytest.raises(RecordError):
        noise.source_terms(samples, 7.0, 3.0, None)


def test_section_weights_share_cf_by_units():
    weights = noise.section_weights(0.25, {"A": 1, "B": 1, "C": 2})
    assert weights == pytest.approx({"A": 0.0625, "B": 0.0625, "C": 0.125})
    assert noise.section_weights(0.25, {"A": 1}) == pytest.approx({"A": 0.25})
    assert noise.section_weights(0.125, {"A": 1, "B": 1}) == pytest.approx({"A": 0.0625, "B": 0.0625})


@pytest.mark.parametrize("weight, units", [(0.0, {"A": 1}), (-0.25, {"A": 1}), (0.25, {}), (0.25, {"A": 1, "B": 0}),
                                           (float("nan"), {"A": 1})])
def test_bad_section_weights_fail(weight, units):
    with pytest.raises(RecordError):
        noise.section_weights(weight, units)


# the bench at each gain

def netlist_file(folder, with_array):
    path = folder / "cells.spice"
    array = ".subckt sc_array col sum amp\n.ends sc_array\n" if with_array else ""
    path.write_text(f"* cells\n.subckt ota inp inn out\n.ends ota\n{array}")
    return path


@pytest.mark.parametrize("gain, levels", [
    (4, ("{vdd}", "0", "{vdd}", "0")),
    (8, ("{vdd}", "0", "0", "{vdd}")),
    (16, ("0", "{vdd}", "0", "{vdd}")),
])
def test_sections_set_by_the_gain(gain, levels):
    lines = noise_bench.sections(gain).splitlines()
    nodes = ("section_b", "section_b_b", "section_c", "section_c_b")
    boost = "0" if gain == 16 else "{vdd}"
    assert lines == [f"v{node} {node} 0 {level}" for node, level in zip(nodes, levels)] + [f"vboost boost_b 0 {boost}"]


def test_sections_in():
    assert noise_bench.sections_in(4) == ["A", "B", "C"]
    assert noise_bench.sections_in(8) == ["A", "B"]
    assert noise_bench.sections_in(16) == ["A"]


@pytest.mark.parametrize("gain", [1, 2, 5, None, "16"])
def test_unknown_gain_fails(gain):
    for function in (noise_bench.sections, noise_bench.dc_path, noise_bench.sections_in):
        with pytest.raises(RecordError):
            function(gain)
    with pytest.raises(RecordError):
        noise_bench.fd_level("amplify", gain)


def test_fd_level_stands_for_the_same_output_step():
    assert noise_bench.fd_level("autozero", 4) == "{vdd-1.1}"
    assert noise_bench.fd_level("autozero", 16) == "{vdd-1.1}"
    assert noise_bench.fd_level("amplify", 4) == "{vdd-1.6}"
    assert noise_bench.fd_level("amplify", 8) == "{vdd-1.35}"
    assert noise_bench.fd_level("amplify", 16) == "{vdd-1.225}"
    with pytest.raises(RecordError):
        noise_bench.fd_level("hold", 4)


def dc_resistors(gain):
    values = {}
    for line in noise_bench.dc_path(gain).splitlines():
        words = line.split()
        if words and words[0] in ("rdc_feedback", "rdc_ground"):
            assert words[-1] == "noisy=0"
            values[words[0]] = float(words[3])
    return values["rdc_feedback"], values["rdc_ground"]


@pytest.mark.parametrize("gain, feedback", [(4, 10e6), (8, 20e6), (16, 40e6)])
def test_dc_path_keeps_its_level_and_corner(gain, feedback):
    resistance, ground = dc_resistors(gain)
    assert resistance == pytest.approx(feedback)
    # 0.7 V on the summing node puts the OTA output at 1.5 V
    assert 0.7 * (1 + resistance / ground) == pytest.approx(1.5)
    # with Cf of 62.5 fF a unit, the corner stays near 60 kHz
    corner = 1 / (2 * math.pi * resistance * 69.7e-15 * 16 / gain)
    assert corner == pytest.approx(57e3, rel=0.02)


def test_plate_nodesets_follow_the_sections():
    inside = noise_bench.plate_nodesets(4, 1.5)
    assert "v(xc.xarray.b_inner)=0.7 v(xc.xarray.b_outer)=1.5" in inside
    assert "v(xc.xarray.c_inner)=0.7 v(xc.xarray.c_outer)=1.5" in inside
    half = noise_bench.plate_nodesets(8, 1.5)
    assert "v(xc.xarray.b_outer)=1.5" in half and "v(xc.xarray.c_outer)=0.7" in half
    assert "=1.5" not in noise_bench.plate_nodesets(16, 1.5)
    with pytest.raises(RecordError):
        noise_bench.plate_nodesets(5, 1.5)


def test_operating_point_seeds_every_circuit_node():
    seeds = noise_bench.operating_point(CASES / "noise_op.txt")
    assert seeds.startswith(".nodeset ") and seeds.endswith("\n")
    for node, level in (("avdd", "3"), ("col", "0.963499"), ("vbn", "0.801226"), ("xc.sum", "0.700401"),
                        ("xc.xarray.b_inner", "0.700401"), ("xc.xota.fold_b", "0.447433")):
        assert f" v({node})={level}" in seeds
    assert "#" not in seeds and "n.xbias" not in seeds


def test_operating_point_fails_on_a_missing_or_garbled_print(tmp_path):
    with pytest.raises(RecordError):
        noise_bench.operating_point(tmp_path / "absent_op.txt")
    garbled = tmp_path / "garbled_op.txt"
    garbled.write_text((CASES / "noise_op.txt").read_text().replace("8.0122614998e-01", "8.01.22e-01"))
    with pytest.raises(RecordError):
        noise_bench.operating_point(garbled)
    empty = tmp_path / "empty_op.txt"
    empty.write_text("vfd#branch = 0.0000000000e+00\n")
    with pytest.raises(RecordError):
        noise_bench.operating_point(empty)


def test_quiet_copy_from_a_transient_operating_point_fails(tmp_path):
    noise_bench.check_quiet_start(CASES / "noise_quiet_seeded.log")
    with pytest.raises(RecordError):
        noise_bench.check_quiet_start(CASES / "noise_quiet_transient.log")
    with pytest.raises(RecordError):
        noise_bench.check_quiet_start(tmp_path / "absent.log")


@pytest.mark.parametrize("cs, cf, gain", [(1e-12, 0.25e-12, 4), (1115e-15, 278.8e-15, 4), (1e-12, 62.5e-15, 16),
                                          (1115e-15, 69.7e-15, 16), (1e-12, 0.125e-12, 8)])
def test_ratio_matches_the_gain(cs, cf, gain):
    assert noise_bench.check_ratio(cs, cf, gain) == pytest.approx(cs / cf)


@pytest.mark.parametrize("cs, cf, gain", [(1e-12, 0.25e-12, 16), (1e-12, 62.5e-15, 4), (1e-12, 0.125e-12, 4),
                                          (0.25e-12, 1e-12, 4), (1e-12, 0.0, 4), (1e-12, 0.25e-12, None)])
def test_ratio_off_the_gain_fails(cs, cf, gain):
    with pytest.raises(RecordError):
        noise_bench.check_ratio(cs, cf, gain)


def test_figure_names_say_the_gain():
    assert noise_bench.figure_name("vn_in_uv", 4) == "vn_in_uv"
    assert noise_bench.figure_name("vn_in_uv", 16) == "vn_in_gain16_uv"
    assert noise_bench.figure_name("cs_ff", 16) == "cs_gain16_ff"
    assert noise_bench.figure_name("vn_split_error_pct", 16) == "vn_split_error_gain16_pct"
    for name, gain in (("vn", 16), ("vn_", 16), ("vn_in_uv", None)):
        with pytest.raises(RecordError):
            noise_bench.figure_name(name, gain)


def test_headings_name_the_gain_and_print_no_figure():
    four, sixteen = noise_bench.heading(4), noise_bench.heading(16)
    assert four.startswith("gain 4,") and "sections A, B and C in" in four
    assert sixteen.startswith("gain 16,") and "section A alone in" in sixteen and "gain16" in sixteen
    assert "=" not in four + sixteen


def evaluate(source, nodes):
    """The value of a B source's expression for node voltages, 0 V where a node is not given."""
    expression = source.split(" v = ", 1)[1]
    return eval(re.sub(r"v\(([\w.]+)\)", lambda match: repr(nodes.get(match[1], 0.0)), expression))


def test_reset_source_weighs_each_section_on_its_own_plates():
    weights = (1.0, 0.25, 0.075)
    four, sixteen = noise_bench.reset_source(weights, 4), noise_bench.reset_source(weights, 16)
    assert four.startswith("breset reset_sample 0 v = ")
    assert evaluate(four, {"xc.sum": 1.0}) == pytest.approx(1 + 0.0625 + 0.075)
    assert evaluate(four, {"xc.amp": 1.0}) == pytest.approx(-0.0625)
    assert evaluate(four, {"xc.xarray.b_inner": 1.0}) == pytest.approx(0.0625)
    assert evaluate(four, {"xc.xarray.b_outer": 1.0}) == pytest.approx(-0.0625)
    assert evaluate(four, {"xc.xarray.c_inner": 1.0}) == pytest.approx(0.125)
    assert evaluate(four, {"xc.xarray.c_outer": 1.0}) == pytest.approx(-0.125)
    assert evaluate(four, {"col": 1.0}) == pytest.approx(-1.0)
    # with every plate of a section on its own node the charge is the old single-node one
    together = {"xc.sum": 1.0, "xc.xarray.b_inner": 1.0, "xc.xarray.c_inner": 1.0}
    assert evaluate(four, together) == pytest.approx(1 + 0.25 + 0.075)
    assert evaluate(sixteen, {"xc.sum": 1.0}) == pytest.approx(1 + 0.25 + 0.075)
    assert evaluate(sixteen, {"xc.xarray.b_inner": 1.0, "xc.xarray.c_outer": 1.0}) == 0
    with pytest.raises(RecordError):
        noise_bench.reset_source(weights, 5)


def test_run_names_keep_gain_4_as_it_was():
    assert noise_bench.run_name("autozero", 4) == "autozero"
    assert noise_bench.run_name("amplify", 4, "ota") == "amplify_ota_quiet"
    assert noise_bench.run_name("amplify", 16, "sink") == "amplify_sink_quiet_gain16"
    assert noise_bench.run_name("capacitance", 16) == "capacitance_gain16"


def stage_line(text):
    lines = [line for line in text.splitlines() if line.startswith("xc ")]
    assert len(lines) == 1
    return lines[0].split()


def test_decks_set_the_sections_and_the_amplify_copy_for_the_gain(tmp_path):
    header, netlist = tmp_path / "header.spice", netlist_file(tmp_path, with_array=False)
    weights = (1.0, 0.25, 0.075)
    for gain, level, feedback, fd in ((4, "{vdd}", "1e+07", "{vdd-1.6}"), (16, "0", "4e+07", "{vdd-1.225}")):
        amplify = noise_bench.deck(header, netlist, "amplify", gain)
        autozero = noise_bench.deck(header, netlist, "autozero", gain, weights, quiet="ota")
        probe = noise_bench.capacitance_deck(header, netlist, gain)
        for text in (amplify, autozero, probe):
            assert stage_line(text)[8:13] == ["section_b", "section_b_b", "section_c", "section_c_b", "boost_b"]
            assert f"vsection_b section_b 0 {level}\n" in text and f"vsection_c section_c 0 {level}\n" in text
            assert f"vboost boost_b 0 {level}\n" in text
        assert f"rdc_feedback out inn {feedback} noisy=0" in amplify
        assert f"vfd fd 0 dc {fd} ac 1" in amplify
        assert "vfd fd 0 dc {vdd-1.1} ac 1" in autozero
        assert "xsink col vbn 0 col_sink" in autozero and stage_line(autozero)[-5:-1] == [
            "vbp_quiet", "vcp_quiet", "vcn_quiet", "vbn_quiet"]
        assert ("(v(xc.xarray.c_inner) - v(xc.xarray.c_outer))" in autozero) == (gain == 4)
        assert f".nodeset v(xc.xarray.c_inner)=0.7 v(xc.xarray.c_outer)={1.5 if gain == 4 else 0.7:g}" in amplify
        assert f"write {noise_bench.run_name('autozero', gain, 'ota')}.raw" in autozero
        assert "print all >" not in autozero
        assert f"print all > {noise_bench.run_name('amplify', gain)}_op.txt" in amplify
        seeded = noise_bench.deck(header, netlist, "amplify", gain, quiet="sink", seeds=".nodeset v(col)=0.96\n")
        assert ".nodeset v(col)=0.96\n" in seeded and "xc.xarray.b_inner" not in seeded


# figures of one gain from its powers

KELVIN = 398.15


def sample_powers():
    """Weighted powers in V^2 at each sample's output, with the bias already split."""
    shares = {
        "autozero": {"column": 4e-9, "bias_column": 5e-8, "ota": 1e-8, "reference": 3e-10, "reset_switch": 2e-9,
                     "hold_switch": 8e-10, "section_switch": 3e-10, "other": 1e-12},
        "amplify": {"column": 2e-8, "bias_column": 1e-7, "ota": 8e-8, "bias_ota": 7e-9, "reference": 5e-9,
                    "reset_switch": 1e-11, "hold_switch": 1e-9, "section_switch": 2e-10},
    }
    whole = {sample: sum(blocks.values()) for sample, blocks in shares.items()}
    return whole, shares


@pytest.mark.parametrize("gain", [4, 16])
def test_gain_figures_known_answers(gain):
    whole, shares = sample_powers()
    cs, cf, cp = 1e-12, 1e-12 / gain, 80e-15
    figures = noise_bench.gain_figures(gain, (cs, cf, cp), whole, shares, KELVIN)
    reset = noise.BOLTZMANN * KELVIN * (cs + cf + cp) / cs**2
    hold = noise.BOLTZMANN * KELVIN / 1e-12 / gain**2
    autozero = whole["autozero"] - 2e-9
    amplify = (whole["amplify"] - 1e-9) / gain**2
    assert figures["cf_ff"] == pytest.approx(1000 / gain)
    assert figures["vn_reset_uv"] == pytest.approx(1e6 * math.sqrt(reset))
    assert figures["vn_hold_uv"] == pytest.approx(1e6 * math.sqrt(hold))
    assert figures["vn_amplify_uv"] == pytest.approx(1e6 * math.sqrt(amplify))
    assert figures["vn_autozero_uv"] == pytest.approx(1e6 * math.sqrt(autozero))
    assert figures["vn_in_uv"] == pytest.approx(1e6 * math.sqrt(autozero + reset + amplify + hold))
    assert figures["vn_hold_switch_uv"] == pytest.approx(1e6 * math.sqrt(1e-9) / gain)
    assert figures["vn_ota_amplify_uv"] == pytest.approx(1e6 * math.sqrt(8e-8) / gain)
    assert figures["vn_section_switch_uv"] == pytest.approx(1e6 * math.sqrt(3e-10 + 2e-10 / gain**2))
    assert figures["vn_switch_uv"] == pytest.approx(1e6 * math.sqrt(8e-10 + 1e-11 / gain**2 + 3e-10 + 2e-10 / gain**2))
    assert figures["vn_split_error_pct"] == pytest.approx(0, abs=1e-9)


def test_gain_16_figures_against_gain_4():
    whole, shares = sample_powers()
    four = noise_bench.gain_figures(4, (1e-12, 0.25e-12, 80e-15), whole, shares, KELVIN)
    sixteen = noise_bench.gain_figures(16, (1e-12, 0.25e-12, 80e-15), whole, shares, KELVIN)
    # the hold kT/C and the amplify sample fall by 4 at the column, the reset sample stays
    assert sixteen["vn_hold_uv"] == pytest.approx(four["vn_hold_uv"] / 4)
    assert sixteen["vn_amplify_uv"] == pytest.approx(four["vn_amplify_uv"] / 4)
    assert sixteen["vn_autozero_uv"] == pytest.approx(four["vn_autozero_uv"])
    assert sixteen["vn_reset_uv"] == pytest.approx(four["vn_reset_uv"])
    assert sixteen["vn_in_uv"] < four["vn_in_uv"]


def test_gain_figures_fail_on_missing_or_bad_powers():
    whole, shares = sample_powers()
    with pytest.raises(RecordError):
        noise_bench.gain_figures(16, (1e-12, 62.5e-15, 80e-15), {"autozero": whole["autozero"]}, shares, KELVIN)
    with pytest.raises(RecordError):
        noise_bench.gain_figures(16, (1e-12, 62.5e-15, 80e-15), whole, {"autozero": shares["autozero"]}, KELVIN)
    with pytest.raises(RecordError):
        noise_bench.gain_figures(16, (1e-12, 62.5e-15, 80e-15), dict(whole, amplify=5e-10), shares, KELVIN)
    with pytest.raises(RecordError):
        noise_bench.gain_figures(None, (1e-12, 62.5e-15, 80e-15), whole, shares, KELVIN)
    with pytest.raises(RecordError):
        noise_bench.gain_figures(16, (1e-12, 0.0, 80e-15), whole, shares, KELVIN)


# one gain of the bench with its simulations replaced

def probe_figures(cs, cf, cp):
    current = 2 * math.pi * noise_bench.PROBE_FREQUENCY
    return {"i_sum_imag": -current * (cs + cf + cp), "i_amp_imag": current * cf, "i_col_imag": current * cs}


@pytest.fixture
def simulated(monkeypatch, tmp_path):
    """noise_at with its ngspice runs replaced by fixed capacitances and powers, and the decks it asked for."""
    asked = []
    whole, shares = sample_powers()
    probes = {}

    def run(deck, folder, name):
        asked.append(name)
        return probes[name]

    def spectra(header, netlist, folder, configuration, gain, weights, quiet=None, seeds=None):
        name = noise_bench.run_name(configuration, gain, quiet)
        asked.append(name)
        if quiet:
            assert seeds.startswith(".nodeset v(avdd)=3 v(bias_ok)=3 ")
        else:
            assert seeds is None
            shutil.copy(CASES / "noise_op.txt", folder / f"{name}_op.txt")
        blocks = {block: power for block, power in shares[configuration].items() if not block.startswith("bias")}
        blocks["bias"] = shares[configuration].get("bias_column", 0.0) + shares[configuration].get("bias_ota", 0.0)
        if quiet:
            blocks["bias"] = shares[configuration].get("bias_ota" if quiet == "sink" else "bias_column", 0.0)
        return whole[configuration], blocks

    monkeypatch.setattr(noise_bench, "run", run)
    monkeypatch.setattr(noise_bench, "spectra", spectra)
    netlist = netlist_file(tmp_path, with_array=False)
    return asked, probes, (tmp_path / "header.spice", netlist, tmp_path)


def printed(text):
    lines = [line.split(" = ") for line in text.splitlines() if " = " in line]
    return {name: float(value) for name, value in lines}


def test_noise_at_gain_16_prints_its_figures_with_the_gain(simulated, capsys):
    asked, probes, paths = simulated
    probes["capacitance_gain16"] = probe_figures(1e-12, 62.5e-15, 80e-15)
    noise_bench.noise_at(*paths, KELVIN, 16)
    figures = printed(capsys.readouterr().out)
    assert asked[0] == "capacitance_gain16" and all(name.endswith("_gain16") for name in asked)
    assert len(asked) == 7
    assert figures and all("_gain16_" in name for name in figures)
    assert figures["cf_gain16_ff"] == pytest.approx(62.5, rel=1e-4)
    assert figures["vn_hold_gain16_uv"] == pytest.approx(1e6 * math.sqrt(noise.BOLTZMANN * KELVIN / 1e-12) / 16,
                                                         rel=1e-4)
    assert "vn_in_uv" not in figures and "vn_in_gain16_uv" in figures


def test_noise_at_gain_4_keeps_the_names_of_the_rows(simulated, capsys):
    asked, probes, paths = simulated
    probes["capacitance"] = probe_figures(1e-12, 0.25e-12, 80e-15)
    noise_bench.noise_at(*paths, KELVIN, 4)
    figures = printed(capsys.readouterr().out)
    assert asked[0] == "capacitance" and "autozero_sink_quiet" in asked
    assert "vn_in_uv" in figures and not any("gain" in name for name in figures)
    assert figures["vn_hold_uv"] == pytest.approx(1e6 * math.sqrt(noise.BOLTZMANN * KELVIN / 1e-12) / 4, rel=1e-4)


def test_noise_at_fails_when_the_sections_did_not_switch(simulated, capsys):
    asked, probes, paths = simulated
    probes["capacitance_gain16"] = probe_figures(1e-12, 0.25e-12, 80e-15)
    with pytest.raises(RecordError):
        noise_bench.noise_at(*paths, KELVIN, 16)
    assert asked == ["capacitance_gain16"]
    assert printed(capsys.readouterr().out) == {}


def test_noise_at_fails_on_a_garbled_capacitance_run(simulated):
    _, probes, paths = simulated
    probes["capacitance_gain16"] = {"i_sum_imag": -1e-5, "i_amp_imag": 4e-7}
    with pytest.raises(RecordError):
        noise_bench.noise_at(*paths, KELVIN, 16)
