import math

import numpy as np
import pytest

import converter_codes as codes
from records import RecordError

T = 2.5e-9
T_CONV = 3.6e-6
T_STOP = T_CONV + 1024 * T


def at_counts(counts):
    return T_CONV + counts * T


def test_edges_inside_the_window():
    assert codes.edges_inside(T_CONV, T_STOP) == 1024
    # edges at 0.5 ... 9.5 periods lie before a fall at 10.2, the one at 10.5 does not
    assert codes.edges_inside(T_CONV, at_counts(10.2)) == 10
    assert codes.edges_inside(T_CONV, at_counts(10.6)) == 11


def test_first_edge_after():
    assert codes.first_edge_after(at_counts(100.2), T_CONV) == 101
    assert codes.first_edge_after(at_counts(100.7), T_CONV) == 102
    assert codes.first_edge_after(at_counts(-0.4), T_CONV) == 1
    assert codes.first_edge_after(at_counts(-3.0), T_CONV) == -2


@pytest.mark.parametrize("counts, expected", [(100.2, 102), (100.7, 103), (0.2, 2), (-0.4, 2), (-1.2, 1),
                                              (-3.0, 0), (-40.0, 0), (1021.6, 1023), (1030.0, 1023)])
def test_code_of_one_edge(counts, expected):
    assert codes.code(at_counts(counts), T_CONV, T_STOP) == expected


def test_no_edge_reads_full_scale():
    assert codes.code(None, T_CONV, T_STOP) == 1023


def test_short_window_caps_at_its_edges():
    stop = at_counts(10.2)
    assert codes.code(at_counts(50.2), T_CONV, stop) == 10
    assert codes.code(None, T_CONV, stop) == 10


@pytest.mark.parametrize("counts", np.linspace(-5.3, 1030.3, 173))
def test_count_of_one_rise_is_the_code(counts):
    edge = at_counts(counts)
    assert codes.count([edge], [], False, T_CONV, T_STOP) == codes.code(edge, T_CONV, T_STOP)


def test_count_without_a_rise_is_full_scale():
    assert codes.count([], [], False, T_CONV, T_STOP) == 1023


def test_high_at_start_loses_counts():
    # low at the edges 4 to 50, high from 51: the edges 6 to 52 count, 47 of them
    fall, rise = at_counts(3.2), at_counts(50.2)
    assert codes.count([rise], [fall], True, T_CONV, T_STOP) == 47
    assert codes.code(rise, T_CONV, T_STOP) == 52


def test_high_through_the_window_counts_nothing():
    assert codes.count([], [], True, T_CONV, T_STOP) == 0


def test_crossings_before_the_window():
    # a rise and fall long before the window leave cmp low, as if nothing happened
    before = [at_counts(-30.2)], [at_counts(-20.2)]
    assert codes.count(*before, False, T_CONV, T_STOP) == 1023
    assert codes.count([at_counts(-30.2), at_counts(200.2)], [at_counts(-20.2)], False, T_CONV, T_STOP) == 202


def test_crossings_that_do_not_alternate_fail():
    with pytest.raises(RecordError):
        codes.count([at_counts(10.2), at_counts(20.2)], [], False, T_CONV, T_STOP)
    with pytest.raises(RecordError):
        codes.count([at_counts(10.2)], [], True, T_CONV, T_STOP)


@pytest.mark.parametrize("t_conv, t_stop, period", [(T_CONV, T_CONV, T), (T_STOP, T_CONV, T), (T_CONV, T_STOP, 0.0),
                                                    (math.nan, T_STOP, T), (T_CONV, math.inf, T)])
def test_bad_window_fails(t_conv, t_stop, period):
    with pytest.raises(RecordError):
        codes.code(at_counts(10.2), t_conv, t_stop, period)


def test_garbled_edge_fails():
    with pytest.raises(RecordError):
        codes.code(math.nan, T_CONV, T_STOP)
    with pytest.raises(RecordError):
        codes.count([math.nan], [], False, T_CONV, T_STOP)
