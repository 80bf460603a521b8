import math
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
                                    amplify_power=(200e-6) ** 2, hold_capacitance=1e-12, kelvin=300)
    assert terms["autozero"] == pytest.approx(100e-6)
    assert terms["reset"] == pytest.approx(80e-6)
    assert terms["amplify"] == pytest.approx(50e-6)
    assert terms["hold"] == pytest.approx(64.4e-6 / 4, rel=0.01)
    assert total == pytest.approx(math.sqrt(100e-6**2 + 80e-6**2 + 50e-6**2 + (64.4e-6 / 4) ** 2), rel=0.01)


def test_negative_power_fails():
    with pytest.raises(RecordError):
        noise.per_sample(-1e-12, 0, 0, 1e-12, 300)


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
    terms = noise.source_terms(shares(), reset_power=7.0, hold_power=3.0)
    assert terms == pytest.approx({"column": 4 + 5 + 2, "ota": 9 + 1, "ota_bias": 3, "reference": 0, "switch": 1 + 1,
                                   "other": 0, "reset": 7, "hold": 3})


def test_source_terms_fail_on_an_unknown_block_or_sample():
    unknown = shares()
    unknown["amplify"]["bias"] = 1.0
    with pytest.raises(RecordError):
        noise.source_terms(unknown, 1.0, 1.0)
    with pytest.raises(RecordError):
        noise.source_terms({"autozero": {}}, 1.0, 1.0)
    negative = shares()
    negative["autozero"]["ota"] = -1.0
    with pytest.raises(RecordError):
        noise.source_terms(negative, 1.0, 1.0)


def test_split_error():
    assert noise.split_error({"a": 9.0, "b": 16.0}, 5.0) == pytest.approx(0)
    assert noise.split_error({"a": 9.0, "b": 16.0}, 2.5) == pytest.approx(3)
    with pytest.raises(RecordError):
        noise.split_error({"a": 1.0}, 0)


def test_hold_takes_the_larger_of_kt_over_c_and_the_switch():
    ktc = noise.ktc(1e-12, 300)
    _, quiet = noise.per_sample(0, 0, 0, 1e-12, 300, hold_switch_power=ktc / 4)
    _, loud = noise.per_sample(0, 0, 0, 1e-12, 300, hold_switch_power=4 * ktc)
    assert quiet["hold"] == pytest.approx(math.sqrt(ktc) / 4)
    assert loud["hold"] == pytest.approx(2 * math.sqrt(ktc) / 4)
    with pytest.raises(RecordError):
        noise.per_sample(0, 0, 0, 1e-12, 300, hold_switch_power=-1.0)


@pytest.mark.parametrize("name, block", [
    ("onoise_n.xc.xota.x3.nsg13_hv_nmos", "ota"),
    ("onoise_n.xc.xsaz.nsg13_hv_nmos", "reset_switch"),
    ("onoise_n.xc.xsaz_dummy.nsg13_hv_nmos", "reset_switch"),
    ("onoise_n.xc.xshold_p.nsg13_hv_pmos", "hold_switch"),
    ("onoise_n.xsink.xunit2.nsg13_hv_nmos", "column"),
    ("onoise_n.xline.xrows.nsg13_hv_nmos", "column"),
    ("onoise_n.xsf.nsg13_hv_nmos", "column"),
    ("onoise_r.xbias.rfloat0", "bias"),
    ("onoise_rvref", "reference"),
    ("onoise_r.xc.xcs1.r1", "other"),
    ("onoise_n.xnext.nsg13_hv_nmos", "other"),
    ("onoise_n.xc.xsazz.nsg13_hv_nmos", "other"),
])
def test_bench_sources(name, block):
    assert noise_bench.source(name) == block
