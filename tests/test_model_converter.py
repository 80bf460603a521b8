import csv
import math
import re

import numpy as np
import pytest

import compare
import converter
import parameters
import report
from converter import LSB, PERIOD, Comparator, TripCurve
from held import InverseTransfer, ModelError
from test_model_report import LOG, runs

DELAY = 20e-9


def ideal_stage(**changes):
    """Stage of gain 4 with an OTA of very high gain and no injection."""
    vout = np.linspace(0.6, 2.4, 181)
    p = dict(inverse=InverseTransfer.fit(vout, (vout - 1.5) / 1e9, 0.6, 2.4, 4), cs=1e-12, cf=0.25e-12,
             cp=0.15e-12, c_ota=40e-15, c_amp=20e-15, c_hold=1.1e-12, q_az=0.0, q_hold=np.zeros(3), gm=300e-6,
             slew_rise=40e-6, slew_fall=40e-6)
    p.update(changes)
    return p


def ideal_comparator(delay=DELAY, levels=(0.0, 1.6), errors=(0.0, 0.0)):
    return Comparator(levels, errors, delay, 0.0)


def stepped_comparator(level, step):
    """A trip error that jumps by step at level."""
    return Comparator([0.0, level, level + 1e-9, 1.6], [0.0, 0.0, step, step], DELAY, 0.0)


def flops(edge, window=1024):
    """Code of the counter run edge by edge, for a comparator edge at edge periods after conv's rise.

    Rising edge k of cnt_clk comes at k - 1/2 periods, conv is high on edges 1 to window, and every
    flop takes the values from before the edge.
    """
    s1 = s2 = count = 0
    conv_before, result = False, None
    for k in range(-40, window + 3):
        conv = 1 <= k <= window
        sampled = 1 if edge < k - 0.5 else 0
        if conv:
            count = count + 1 if s2 == 0 and count < 1023 else count
        else:
            if conv_before:
                result = count
            count = 0
        s1, s2 = sampled, s1
        conv_before = conv
    return result


# ramp and counter

def test_ramp_steps_down_by_the_pedestal_then_rises_one_lsb_a_count():
    rise, fall = converter.CONV_RISE, converter.CONV_FALL
    # the pedestal comes a 50 ns cycle before conv's rise
    assert converter.ramp(rise - 51e-9) == pytest.approx(0.7)
    assert converter.ramp(rise - 49e-9) == pytest.approx(0.7 - 16 * LSB)
    assert converter.ramp(rise - 1e-9) == pytest.approx(0.7 - 16 * LSB)
    assert converter.ramp(rise) == pytest.approx(0.7 - 16 * LSB)
    assert converter.ramp(rise + 100 * PERIOD) == pytest.approx(0.7 + 84 * LSB)
    slope = (converter.ramp(rise + 1e-6) - converter.ramp(rise)) / 1e-6
    assert slope == pytest.approx(0.6667e6, rel=1e-3)
    assert converter.ramp(fall) == pytest.approx(0.7)


def test_the_window_holds_1024_edges():
    assert converter.window_edges() == 1024
    assert converter.CONV_FALL - converter.CONV_RISE == pytest.approx(1024 * PERIOD)
    with pytest.raises(ModelError):
        converter.window_edges(1e-6, 1e-6)


@pytest.mark.parametrize("edge", [-30, -1.6, -1.501, -1.499, -1.2, -0.501, -0.499, -0.2, 0.4, 0.499, 0.501, 10.2,
                                  500.49, 500.51, 1020.7, 1021.2, 1021.6, 1022.4, 1023.2, 1030])
def test_code_follows_the_counter_flops(edge):
    assert converter.code(converter.CONV_RISE + edge * PERIOD) == flops(edge)


def test_an_edge_that_never_comes_reads_1023():
    assert converter.code(math.inf) == 1023 == flops(math.inf)
    assert converter.code(-math.inf) == 0


def test_code_of_an_edge_that_is_not_a_time_fails():
    with pytest.raises(ModelError):
        converter.code([converter.CONV_RISE, math.nan])
    with pytest.raises(ModelError):
        converter.crossing_time(math.nan)


# codes of known steps: the pedestal, the delay in counts and two counts of the synchroniser

def test_ideal_stage_and_comparator_read_986_for_a_full_step():
    p, comparator = ideal_stage(), ideal_comparator()
    assert converter.held_level(p, 0.4) == pytest.approx(1.6, abs=1e-6)
    assert converter.row_code(p, comparator, 0.4) == 986
    assert converter.row_code(p, comparator, 0.0) == 16 + 2 + 8


def test_a_shorter_delay_reads_fewer_counts():
    p, comparator = ideal_stage(), ideal_comparator(delay=15e-9)
    assert converter.row_code(p, comparator, 0.4) == 984
    assert converter.row_code(p, comparator, 0.0) == 16 + 2 + 6


@pytest.mark.parametrize("error, shift", [(5 * LSB, 5), (-3 * LSB, -3)])
def test_a_trip_error_moves_the_code_by_its_counts(error, shift):
    comparator = Comparator([0.0, 1.6], [error, error], DELAY, 0.0)
    assert converter.level_code(comparator, 0.8) == 16 + 2 + 8 + 480 + shift


def test_a_level_under_the_pedestal_reads_zero():
    comparator = Comparator([-0.1, 1.8], [0.0, 0.0], DELAY, 0.0)
    assert converter.level_code(comparator, -17 * LSB) == 0
    assert converter.level_code(comparator, -0.05) == 0


def test_a_level_over_the_ramp_reads_1023():
    comparator = Comparator([-0.1, 1.8], [0.0, 0.0], DELAY, 0.0)
    assert converter.level_code(comparator, 1.75) == 1023


def test_noise_is_added_to_the_trip_level_in_volts():
    comparator = ideal_comparator()
    noise = np.random.default_rng(1).normal(0, 0.5 * LSB, 20000)
    codes = converter.level_code(comparator, np.full(20000, 0.8), noise)
    # half an LSB of sigma leaves a code centre with probability 2 Q(1)
    assert np.mean(codes != 16 + 2 + 8 + 480) == pytest.approx(0.3173, abs=0.012)


# comparator inputs

@pytest.mark.parametrize("levels, errors", [([0.0], [0.0]), ([0.0, 1.6], [0.0]), ([0.0, 0.0], [0.0, 1e-3]),
                                            ([0.0, math.nan], [0.0, 0.0]), ([0.0, 1.6], [0.0, math.inf]),
                                            ([[0.0, 1.6]], [[0.0, 0.0]])])
def test_garbled_trip_curves_fail(levels, errors):
    with pytest.raises(ModelError):
        TripCurve(levels, errors)


def test_trip_curve_interpolates_in_level_order():
    curve = TripCurve([1.6, 0.0, 0.8], [3e-3, 1e-3, -1e-3])
    assert curve(0.4) == pytest.approx(0.0)
    assert curve(1.2) == pytest.approx(1e-3)
    assert curve(1.61) == pytest.approx(3e-3)
    with pytest.raises(ModelError):
        curve(1.65)
    with pytest.raises(ModelError):
        curve(-0.05)


@pytest.mark.parametrize("delay, noise", [(-1e-9, 0.0), (math.nan, 0.0), (20e-9, -1e-6), (20e-9, math.inf)])
def test_a_bad_delay_or_noise_fails(delay, noise):
    with pytest.raises(ModelError):
        Comparator([0.0, 1.6], [0.0, 0.0], delay, noise)


# noise of the stored vout: white noise through a pole fp keeps (pi/2) fp (1 - exp(-2 pi fp T)) of its density

def test_stored_vout_noise_is_the_sampled_ota_noise_and_ktc_of_hold():
    white, pole, interval = 2e-16, 20e6, 1.05e-6
    ota = white * math.pi / 2 * pole * (1 - math.exp(-2 * math.pi * pole * interval))
    ktc = 1.380649e-23 * 300 / 1e-12
    noise = converter.noise_vout_autozero(white, 0.0, pole, 1e-12, 300, interval)
    assert noise == pytest.approx(math.sqrt(ota + ktc), rel=0.01)
    assert converter.trip_noise(30e-6, 40e-6) == pytest.approx(50e-6)


def test_stored_vout_noise_of_the_logged_corner():
    p = parameters.from_figures(parameters.read_log(LOG))
    noise = converter.autozero_noise(p)
    assert math.sqrt(1.380649e-23 * 300.15 / p["c_hold"]) < noise < 200e-6


# histogram test

def codes_of(hits, first=10):
    return np.repeat(np.arange(first, first + len(hits)), hits)


@pytest.mark.parametrize("hits, dnl, inl", [
    ([100, 100, 50, 150, 100], [0, 0, -0.5, 0.5, 0], [0, 0, 0, -0.5, 0, 0]),
    ([100, 100, 150, 50, 100], [0, 0, 0.5, -0.5, 0], [0, 0, 0, 0.5, 0, 0]),
    ([80, 120, 100, 100, 100], [-0.2, 0.2, 0, 0, 0], [0, -0.2, 0, 0, 0, 0]),
])
def test_histogram_of_known_hits(hits, dnl, inl):
    result = converter.histogram_test(codes_of(hits, 10), 10, 14)
    assert result["dnl"] == pytest.approx(dnl, abs=1e-12)
    assert result["inl"] == pytest.approx(inl, abs=1e-12)
    assert result["missing"] == 0


def test_histogram_leaves_out_codes_outside_its_range_and_counts_missing_ones():
    result = converter.histogram_test(codes_of([500, 100, 0, 200, 100, 900], 9), 10, 13)
    assert list(result["codes"]) == [10, 11, 12, 13]
    assert result["dnl"] == pytest.approx([0, -1, 1, 0])
    assert result["missing"] == 1


def test_histogram_of_too_few_hits_or_codes_fails():
    with pytest.raises(ModelError):
        converter.histogram_test(codes_of([63, 63, 63, 63]), 10, 13)
    with pytest.raises(ModelError):
        converter.histogram_test(codes_of([100, 100]), 10, 11)


# code density of the model

def test_code_density_of_an_ideal_converter():
    result = converter.code_density(ideal_stage(), ideal_comparator(), 0.0)
    assert (result["codes"][0], result["codes"][-1]) == (26, 986)
    assert result["dnl_lsb"] < 0.01
    assert result["inl_lsb"] < 0.01
    assert result["missing"] == 0


def test_code_density_with_noise_stays_flat():
    result = converter.code_density(ideal_stage(), ideal_comparator(), 0.3 * LSB)
    assert result["dnl_lsb"] < 0.1
    assert result["inl_lsb"] < 0.1


# A trip error that steps up by s LSB inside code 266 (or 746) narrows that code by s. Transitions
# after it come s earlier, so against the end-point line of the 961 codes those before it run up
# to +s f and those after it start at -s (1 - f), f being the fraction of the range before it. A
# step down widens the code and turns the signs over.
@pytest.mark.parametrize("level, step, code, inl", [(239.8, 0.4, 266, -0.2997), (719.8, 0.4, 746, 0.2997),
                                                    (240.2, -0.4, 266, 0.2997), (720.2, -0.4, 746, -0.2997)])
def test_a_planted_trip_step_gives_its_dnl_and_inl(level, step, code, inl):
    result = converter.code_density(ideal_stage(), stepped_comparator(level * LSB, step * LSB), 0.0)
    index = int(np.argmax(np.abs(result["dnl"])))
    assert result["codes"][index] == code
    assert result["dnl"][index] == pytest.approx(-step, abs=0.01)
    worst = result["inl"][int(np.argmax(np.abs(result["inl"])))]
    assert worst == pytest.approx(inl, abs=0.01)
    assert result["dnl_lsb"] == pytest.approx(abs(step), abs=0.01)
    assert result["missing"] == 0


def test_a_step_wider_than_a_code_leaves_it_missing():
    result = converter.code_density(ideal_stage(), stepped_comparator(479.4 * LSB, 1.5 * LSB), 0.0)
    assert result["missing"] == 1
    assert result["dnl"].min() == pytest.approx(-1)


def test_code_density_fails_on_too_few_hits_or_a_short_transfer():
    with pytest.raises(ModelError):
        converter.code_density(ideal_stage(), ideal_comparator(), 0.0, hits=32)
    with pytest.raises(ModelError):
        converter.code_density(ideal_stage(cf=0.5e-12), ideal_comparator(), 0.0)
    with pytest.raises(ModelError):
        converter.code_density(ideal_stage(), ideal_comparator(), math.nan)


def test_code_density_fails_when_the_sweep_leaves_the_trip_curve():
    comparator = ideal_comparator(levels=(0.2, 1.6), errors=(0.0, 0.0))
    with pytest.raises(ModelError):
        converter.code_density(ideal_stage(), comparator, 0.0)


# make model's report

def report_table(tmp_path, log=LOG):
    folder = runs(tmp_path, log=log)
    table = tmp_path / "out" / "figures.csv"
    report.main(["report.py", str(folder), str(table), str(tmp_path / "limits.toml")])
    with table.open(newline="") as stream:
        return {(figure, corner): (float(value), unit) for figure, corner, value, unit in list(csv.reader(stream))[1:]}


def test_report_writes_the_converter_figures(tmp_path):
    printed = parameters.read_log(LOG)
    table = report_table(tmp_path)
    for corner in ("tt", "fast_hot"):
        for name, unit in report.CONVERTER.items():
            assert table[(name, corner)] == (pytest.approx(printed[name], rel=1e-5), unit)
        assert table[("cmp_level_0_mv", corner)][1] == "mV"
        assert table[("cmp_trip_error_0_uv", corner)][1] == "uV"


@pytest.mark.parametrize("name", ["code_inl_lsb", "code_dnl_lsb", "missing_codes", "cmp_delay_ns"])
def test_report_fails_on_a_log_without_a_converter_figure(tmp_path, name):
    log = tmp_path / "short.log"
    log.write_text("".join(line + "\n" for line in LOG.read_text().splitlines() if not line.startswith(name + " ")))
    with pytest.raises(ModelError):
        report_table(tmp_path, log)


@pytest.mark.parametrize("value", ["nan", "x"])
def test_report_fails_on_a_garbled_converter_figure(tmp_path, value):
    log = tmp_path / "garbled.log"
    log.write_text(re.sub(r"(?m)^code_dnl_lsb = .*$", f"code_dnl_lsb = {value}", LOG.read_text()))
    assert f"code_dnl_lsb = {value}" in log.read_text()
    with pytest.raises(ModelError):
        report_table(tmp_path, log)


# the comparator's runs as the model takes them

@pytest.mark.parametrize("levels", [(0.1, 1.2), (1.2, 0.1)])
def test_trip_errors_give_back_the_edges(levels):
    delay, planted = 10e-9, np.array([1e-3, -0.5e-3])
    edges = [converter.CONV_RISE + ((level + error) / LSB + 16) * PERIOD + delay
             for level, error in zip(levels, planted)]
    errors = converter.trip_errors(levels, edges, converter.CONV_RISE, delay)
    assert errors == pytest.approx(planted, abs=1e-9)
    comparator = Comparator(levels, errors, delay, 0.0)
    for level, edge in zip(levels, edges):
        assert converter.edge_time(comparator, converter.trip_level(comparator.curve, level)) == pytest.approx(edge)


def test_trip_errors_need_an_edge_for_every_level():
    with pytest.raises(ModelError):
        converter.trip_errors([0.1, 0.2], [2.5e-6], converter.CONV_RISE, 10e-9)
    with pytest.raises(ModelError):
        converter.trip_errors([0.1, 0.2], [2.5e-6, math.nan], converter.CONV_RISE, 10e-9)


def test_the_logged_code_density_comes_back_from_the_logged_figures():
    printed = parameters.read_log(LOG)
    p = parameters.from_figures(printed)
    comparator, sigma = converter.from_figures(printed)
    result = converter.code_density(p, comparator, sigma)
    assert result["inl_lsb"] == pytest.approx(printed["code_inl_lsb"], rel=1e-4)
    assert result["dnl_lsb"] == pytest.approx(printed["code_dnl_lsb"], rel=1e-4)
    assert result["missing"] == printed["missing_codes"]
    assert converter.row_code(p, comparator, 0.0) == printed["code_dark"]
    assert converter.row_code(p, comparator, 0.4) == printed["code_full"]


@pytest.mark.parametrize("name", ["cmp_trip_error_3_uv", "cmp_delay_ns", "trip_noise_uv", "cmp_level_1_mv"])
def test_logged_comparator_without_a_figure_fails(name):
    printed = parameters.read_log(LOG)
    del printed[name]
    with pytest.raises(ModelError):
        converter.from_figures(printed)


def test_the_leaf_deck_runs_on_the_bench_header_and_netlist():
    deck = compare.comparator_deck("h.spice", "n.spice").splitlines()
    assert deck[0].startswith("*") and deck[1:3] == [".include h.spice", ".include n.spice"]
    assert not any(line.lower().startswith(".include") for line in deck[3:])
    assert "set num_threads=1" in deck
