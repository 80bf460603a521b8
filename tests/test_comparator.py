import numpy as np
import pytest

import comparator
import converter_codes
from records import RecordError
from waveforms import pulse, write

CYCLE = 50e-9
ROW = 1.0e-6
T = 2.5e-9
LSB = 1.6 / 960
T_CAZ = ROW + 19 * CYCLE
T_CONV = ROW + 42 * CYCLE
T_STOP = T_CONV + 1024 * T
LEVELS = [0.0] + list(np.linspace(0.05, 1.6, 9))
VDDL = 1.2
DELAY = 10e-9


def passes(level):
    """When the ideal ramp, less its level at caz's fall, reaches a level."""
    return T_CONV + (level / LSB + 16) * T


def bench(delays=None, kicks=None, after=None, currents=None, levels=LEVELS):
    """A record of ten lanes whose comparators rise a delay after the ramp passes their held level.

    kicks move a lane's vout up over the 100 ns before its edge, after moves it over the rest of the
    window, and currents give each lane's supply current before and after its edge.
    """
    delays = delays or {}
    time = np.arange(0, ROW + 100 * CYCLE + 40e-9, 0.5e-9)
    record = {
        "time": time,
        "sel": pulse(time, ROW, ROW + 100 * CYCLE, 3.3),
        "caz": pulse(time, ROW + 16 * CYCLE, T_CAZ, 3.3),
        # pulse() edges take 2 ns, so conv crosses vddl/2 at T_CONV and T_STOP
        "conv": pulse(time, T_CONV - 1e-9, T_STOP - 1e-9, VDDL),
    }
    inside = (time > T_CONV) & (time < T_STOP)
    ramp = np.where(inside, 0.7 - 16 * LSB + LSB * (time - T_CONV) / T, 0.7)
    for lane, level in enumerate(levels):
        edge = passes(level) + delays.get(lane, DELAY)
        vout = 0.7 + level * np.clip((time - ROW - 22 * CYCLE) / 50e-9, 0, 1)
        if kicks and lane in kicks:
            vout = vout + kicks[lane] * np.clip((time - edge + 100e-9) / 50e-9, 0, 1) * (time < edge)
        if after and lane in after:
            vout = vout + after[lane] * np.clip((time - edge) / (T_STOP - edge), 0, 1) * (time < T_STOP)
        before_edge, after_edge = (currents or {}).get(lane, (10e-6, 10e-6))
        record[f"vout_{lane}"] = vout
        record[f"ramp_{lane}"] = ramp
        record[f"cmp_{lane}"] = VDDL * np.clip((time - edge + 2e-9) / 4e-9, 0, 1) * (time < T_STOP + 20e-9)
        record[f"idd_{lane}"] = np.where(time < edge, before_edge, after_edge)
    return record


def test_even_delays_read_no_inl_and_their_delay():
    result = comparator.figures(bench())
    assert result["trip_inl_mv"] == pytest.approx(0, abs=1e-4)
    assert result["delay_ns"] == pytest.approx(10, abs=0.01)
    assert result["kickback_mv"] == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("lane", [2, 7])
@pytest.mark.parametrize("shift, delay", [(1.5e-9, 11.5), (-1.5e-9, 10.0)])
def test_one_lane_off_the_line(lane, shift, delay):
    # 1.5 ns at 0.6667 mV/ns puts that lane's trip 1 mV off the end-point line, either way
    result = comparator.figures(bench(delays={lane: DELAY + shift}))
    assert result["trip_inl_mv"] == pytest.approx(1.0, rel=0.01)
    assert result["delay_ns"] == pytest.approx(delay, abs=0.01)


def test_a_late_end_point_tilts_the_line():
    # the top lane 1 mV late bends every other lane's trip off the line by its share of the span
    result = comparator.figures(bench(delays={9: DELAY + 1.5e-9}))
    assert result["trip_inl_mv"] == pytest.approx(1.0 * (LEVELS[8] / LEVELS[9]), rel=0.01)


@pytest.mark.parametrize("first, second", [(13e-9, 11e-9), (11e-9, 13e-9)])
def test_largest_delay_in_either_order(first, second):
    result = comparator.figures(bench(delays={2: first, 7: second}))
    assert result["delay_ns"] == pytest.approx(13, abs=0.01)


@pytest.mark.parametrize("first, second", [(0.1e-3, 0.05e-3), (0.05e-3, 0.1e-3)])
def test_largest_kickback_in_either_order(first, second):
    result = comparator.figures(bench(kicks={3: first, 6: second}, after={1: 2 * first, 8: 2 * second}))
    assert result["kickback_mv"] == pytest.approx(0.1, rel=0.01)
    assert result["kickback_after_mv"] == pytest.approx(0.2, rel=0.01)


def test_kickback_falls_either_way():
    result = comparator.figures(bench(kicks={4: -0.08e-3}))
    assert result["kickback_mv"] == pytest.approx(0.08, rel=0.01)


def test_moves_after_the_edge_are_apart():
    result = comparator.figures(bench(after={5: 1e-3}))
    assert result["kickback_mv"] == pytest.approx(0, abs=1e-6)
    assert result["kickback_after_mv"] == pytest.approx(1.0, rel=0.01)


@pytest.mark.parametrize("hungry", [1, 8])
def test_current_of_the_lane_that_draws_most(hungry):
    # 12 uA before the edge and 14 uA after, averaged over the 5 us row
    edge = passes(LEVELS[hungry]) + DELAY
    expected = (12 * (edge - ROW) + 14 * (ROW + 100 * CYCLE - edge)) / (100 * CYCLE)
    result = comparator.figures(bench(currents={hungry: (12e-6, 14e-6), 4: (9e-6, 9e-6)}))
    assert result["current_ua"] == pytest.approx(expected, rel=1e-3)


def test_levels_trips_and_codes():
    result = comparator.figures(bench(delays={6: 12e-9}))
    for lane, level in enumerate(LEVELS):
        assert result[f"level_{lane}_mv"] == pytest.approx(1e3 * level, abs=1e-6)
        expected = 1e3 * level + (1e3 * LSB * 2e-9 / T if lane == 6 else 0)
        assert result[f"trip_{lane}_mv"] == pytest.approx(expected, abs=1e-3)
        edge = passes(level) + (12e-9 if lane == 6 else DELAY)
        assert result[f"code_{lane}"] == converter_codes.code(edge, T_CONV, T_STOP)
    # 16 counts of pedestal, 4 of delay and the two of the synchroniser above the level's 0 and 960
    assert result["code_0"] == 22
    assert result["code_9"] == 982


@pytest.mark.parametrize("stuck", [5, 8])
def test_a_lane_without_an_edge_has_no_trip_linearity_and_counts_late(stuck):
    # the delay is at least the time from the pass to the window's end, and no trip is printed
    record = bench()
    record[f"cmp_{stuck}"][:] = 0.0
    result = comparator.figures(record)
    assert "trip_inl_mv" not in result and f"trip_{stuck}_mv" not in result
    assert result["lanes_without_edge"] == 1
    assert result["delay_ns"] == pytest.approx(1e9 * (T_STOP - passes(LEVELS[stuck])), abs=0.01)


def test_a_falling_output_is_no_edge():
    # an output that falls where it should rise, and was high from the start, gives that lane no edge
    record = bench()
    record["cmp_3"] = VDDL - record["cmp_3"]
    result = comparator.figures(record)
    assert "trip_inl_mv" not in result
    assert result["lanes_without_edge"] == 1
    assert result["delay_ns"] == pytest.approx(1e9 * (T_STOP - passes(LEVELS[3])), abs=0.01)


def test_a_lane_whose_ramp_never_passes_fails():
    # a held level above the ramp's reach leaves nothing to measure
    with pytest.raises(RecordError):
        comparator.figures(bench(levels=LEVELS[:9] + [1.75]))


def test_an_edge_before_the_ramp_passes_is_a_trip_off_the_line():
    # 15 ns early against the other lanes is 10 mV at 0.6667 mV/ns
    result = comparator.figures(bench(delays={4: -5e-9}))
    assert result["delay_ns"] == pytest.approx(10, abs=0.01)
    assert result["trip_inl_mv"] == pytest.approx(10.0, rel=0.01)


def test_a_missing_column_fails():
    record = bench()
    del record["idd_4"]
    with pytest.raises(RecordError):
        comparator.figures(record)


def test_two_windows_fail():
    record = bench()
    record["conv"] = record["conv"] + pulse(record["time"], ROW + 20e-9, ROW + 40e-9, VDDL)
    with pytest.raises(RecordError):
        comparator.figures(record)


def test_short_span_fails():
    with pytest.raises(RecordError):
        comparator.figures(bench(levels=[0.0] + list(np.linspace(0.05, 0.5, 9))))


def test_record_is_read_and_printed(tmp_path, capsys):
    write(tmp_path / "comparator.txt", bench())
    comparator.main(["comparator.py", str(tmp_path)])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["delay_ns"]) == pytest.approx(10, abs=0.01)
    assert printed["code_9"] == "982"


def test_garbled_record_fails(tmp_path):
    write(tmp_path / "comparator.txt", bench())
    lines = (tmp_path / "comparator.txt").read_text().splitlines()
    lines[4000] = lines[4000].replace("e", "x", 1)
    (tmp_path / "comparator.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(RecordError):
        comparator.main(["comparator.py", str(tmp_path)])


def test_missing_record_fails(tmp_path):
    with pytest.raises(RecordError):
        comparator.main(["comparator.py", str(tmp_path)])
