import numpy as np
import pytest

import convert
from records import RecordError, load
from waveforms import write

PERIOD = 2.5e-9
VDDL = 1.2
CONV_RISE = 200e-9
COUNTS = 192


def edge(time, when, width=100e-12):
    return np.clip((time - when) / width + 0.5, 0, 1)


def conversion(cmp_edge, code, counts=COUNTS, valid=True, cmp_fall=None, held=0.05):
    """A window of `counts` clock periods on a free-running clock whose rising edges fall half a
    period after conv's edges, a comparator edge at cmp_edge after conv's rise, and the code pins
    showing `code` after the window."""
    stop = CONV_RISE + counts * PERIOD
    time = np.arange(0, stop + 20e-9, 20e-12)
    phase = (time - CONV_RISE + 0.5 * PERIOD) % PERIOD
    clock = VDDL * (phase < 0.5 * PERIOD)
    conv = VDDL * (edge(time, CONV_RISE) - edge(time, stop))
    cmp = np.zeros_like(time) if cmp_edge is None else VDDL * edge(time, CONV_RISE + cmp_edge)
    if cmp_fall is not None:
        cmp = cmp - VDDL * edge(time, CONV_RISE + cmp_fall)
    loaded = edge(time, stop + 0.5 * PERIOD + 200e-12)
    record = {"time": time, "conv": conv, "cnt_clk": clock, "cmp": cmp, "vddl": np.full_like(time, VDDL),
              "code_valid": VDDL * loaded if valid else np.zeros_like(time),
              # caz from 20 to 50 ns, and the row's held step from 80 ns
              "caz": 3.3 * (edge(time, 20e-9) - edge(time, 50e-9)), "vout": 0.7 + held * edge(time, 80e-9, 2e-9)}
    for bit in range(10):
        record[f"code_{bit}"] = VDDL * loaded * ((code >> bit) & 1)
    return record


def test_known_edge():
    # first clock edge after 10.2 periods is edge 11, the second flop holds it from edge 12
    figures = convert.figures(conversion(10.2 * PERIOD, 12))
    assert figures["code_predicted"] == 12
    assert figures["code"] == 12
    assert figures["code_error"] == 0
    assert figures["cmp_edge_ns"] == pytest.approx(25.5, abs=0.05)


@pytest.mark.parametrize("periods, expected", [(0.2, 2), (0.7, 3), (57.4, 59), (115.6, 118)])
def test_edges_across_the_window(periods, expected):
    assert convert.figures(conversion(periods * PERIOD, expected))["code_predicted"] == expected


@pytest.mark.parametrize("read, error", [(117, 1), (121, 3)])
def test_code_error_both_ways(read, error):
    # prediction 118 against codes read one under and three over
    assert convert.figures(conversion(115.6 * PERIOD, read))["code_error"] == error


def test_code_bits_weighted():
    # 0b1010101010 and its complement read as themselves, not bit-reversed
    for code in (682, 341):
        assert convert.figures(conversion(115.6 * PERIOD, code))["code"] == code


def test_no_edge_counts_the_window():
    assert convert.figures(conversion(None, COUNTS))["code_predicted"] == COUNTS


def test_full_window_saturates():
    assert convert.figures(conversion(None, 1023, counts=1024))["code_predicted"] == 1023


def test_rising_edge_is_taken_not_the_fall():
    # rise after 20 periods and fall after 40: the code is that of the rise
    assert convert.figures(conversion(20.2 * PERIOD, 22, cmp_fall=40.2 * PERIOD))["code_predicted"] == 22


def test_two_rising_edges_fail():
    record = conversion(20 * PERIOD, 22, cmp_fall=40 * PERIOD)
    record["cmp"] = record["cmp"] + VDDL * edge(record["time"], CONV_RISE + 60 * PERIOD)
    with pytest.raises(RecordError):
        convert.figures(record)


def test_high_at_the_window_fails():
    record = conversion(-30 * PERIOD, 0)
    with pytest.raises(RecordError):
        convert.figures(record)


def test_code_valid_low_fails():
    with pytest.raises(RecordError):
        convert.figures(conversion(10.2 * PERIOD, 12, valid=False))


def test_bit_between_levels_fails():
    record = conversion(10.2 * PERIOD, 12)
    record["code_3"] = np.full_like(record["time"], 0.5 * VDDL)
    with pytest.raises(RecordError):
        convert.figures(record)


def test_no_window_fails():
    record = conversion(10.2 * PERIOD, 12)
    record["conv"] = np.zeros_like(record["time"])
    with pytest.raises(RecordError):
        convert.figures(record)


def test_missing_column_fails(tmp_path):
    record = conversion(10.2 * PERIOD, 12)
    del record["code_valid"]
    write(tmp_path / "convert.txt", record)
    with pytest.raises(RecordError):
        load(tmp_path / "convert.txt", convert.COLUMNS)


def test_record_round_trip(tmp_path, capsys):
    write(tmp_path / "convert.txt", conversion(57.4 * PERIOD, 59))
    convert.main(["convert", str(tmp_path)])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert int(float(printed["code"])) == 59 and int(float(printed["code_error"])) == 0


def test_clock_off_its_grid_fails():
    # edges on conv's edges rather than half a period after them
    record = conversion(10.2 * PERIOD, 12)
    record["cnt_clk"] = VDDL * (((record["time"] - CONV_RISE) % PERIOD) < 0.5 * PERIOD)
    with pytest.raises(RecordError):
        convert.figures(record)


def test_bench_without_a_comparator_edge_fails(tmp_path, capsys):
    # the code agrees with the whole window's count, but the bench's row must trip the comparator
    write(tmp_path / "convert.txt", conversion(None, COUNTS))
    with pytest.raises(RecordError):
        convert.main(["convert", str(tmp_path)])
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("held", [0.0, 0.01, 0.5])
def test_bench_without_the_row_s_charge_fails(tmp_path, held):
    write(tmp_path / "convert.txt", conversion(57.4 * PERIOD, 59, held=held))
    with pytest.raises(RecordError):
        convert.main(["convert", str(tmp_path)])


def test_bench_prints_the_held_step(tmp_path, capsys):
    # 63 mV over the auto-zero level, printed in mV, not in volts nor doubled
    write(tmp_path / "convert.txt", conversion(57.4 * PERIOD, 59, held=0.063))
    convert.main(["convert", str(tmp_path)])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["held_mv"]) == pytest.approx(63.0, abs=0.01)
