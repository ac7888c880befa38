"""Tests of the model-chosen code search and the DAC's DNL, on hand-written figures."""

import numpy as np
import pytest

from espira.extract import Bandpass, ExtractionError, dnl_lsb
from espira.search import candidates, gain_scan, in_window, q_nearest
from espira.sim import SimulationError


def bp(f0, q, gain=12.0):
    return Bandpass(f0_hz=f0, q=q, peak_gain_db=gain, f_lo_hz=f0 * 0.8, f_hi_hz=f0 * 1.2)


# window and Q-nearest-2

def test_in_window_takes_the_range_and_both_edges():
    figures = {(0, 0, 0): bp(900.0, 2.0), (1, 0, 0): bp(1100.0, 2.0), (2, 0, 0): bp(899.0, 2.0),
               (0, 0, 1): bp(1000.0, 2.0)}
    assert sorted(in_window(figures, 1000.0, 0)) == [(0, 0, 0), (1, 0, 0)]
    assert sorted(in_window(figures, 1000.0, 1)) == [(0, 0, 1)]


def test_q_nearest_picks_the_q_nearest_2_inside_the_window():
    figures = {(0, 1, 0): bp(980.0, 2.17), (1, 1, 0): bp(1050.0, 1.85), (0, 2, 0): bp(1200.0, 2.0)}
    assert q_nearest(figures, 1000.0, 0) == (1, 1, 0)
    # every f0 scaled by 0.9 brings (0, 2) inside, whose Q is exactly 2
    assert q_nearest(figures, 1000.0, 0, scale=0.9) == (0, 2, 0)
    assert q_nearest(figures, 5000.0, 0) is None


def test_q_nearest_does_not_depend_on_the_order_of_the_figures():
    pairs = [((3, 4, 1), bp(16100.0, 2.25)), ((2, 5, 1), bp(15800.0, 1.75))]
    assert q_nearest(dict(pairs), 16000.0, 1) == q_nearest(dict(reversed(pairs)), 16000.0, 1) == (2, 5, 1)


# candidates

def test_candidates_keep_a_code_just_outside_the_window_with_a_better_q():
    # the review's case: (0, 1) lies 0.64% under the window's edge in the model with Q 2.09, while the
    # best code surely inside has Q 1.80
    model = {(0, 1, 0): bp(894.2, 2.09), (1, 1, 0): bp(1000.0, 1.80), (2, 2, 0): bp(1050.0, 1.60),
             (0, 3, 0): bp(860.0, 2.00)}
    chosen = candidates(model, 1000.0, 0)
    assert (0, 1, 0) in chosen and (1, 1, 0) in chosen
    assert (2, 2, 0) not in chosen          # inside, but its Q is far worse
    assert (0, 3, 0) not in chosen          # 14% under the target, beyond the widened window


def test_candidates_take_codes_within_two_percent_of_the_best_q_on_both_sides():
    model = {(5, 5, 0): bp(4000.0, 2.00), (5, 6, 0): bp(4100.0, 2.039), (6, 5, 0): bp(3900.0, 1.961),
             (7, 5, 0): bp(3950.0, 2.05)}
    assert candidates(model, 4000.0, 0) == [(5, 5, 0), (5, 6, 0), (6, 5, 0)]


def test_candidates_take_the_whole_widened_window_when_no_code_is_surely_inside():
    model = {(0, 0, 0): bp(880.0, 1.0), (0, 1, 0): bp(1120.0, 3.0), (0, 2, 0): bp(1400.0, 2.0)}
    assert candidates(model, 1000.0, 0) == [(0, 0, 0), (0, 1, 0)]


# gain scan

def test_gain_scan_finds_the_lowest_and_highest_gain_and_where():
    figures = {(0, 1, 0): bp(980.0, 2.17, 13.3), (1, 1, 0): bp(1095.0, 1.85, 10.5),
               (4, 5, 0): bp(2000.0, 2.00, 12.0)}
    targets = ((1000.0, 0), (2000.0, 0))
    lo, hi, empty = gain_scan(figures, targets, scales=(0.95, 1.0, 1.05))
    assert empty == []
    # at 0.95 and 1.0 the 1 kHz code is (1, 1), Q 1.85; at 1.05 (1, 1) lies at 1150 Hz, outside
    assert hi == (13.3, 1.05, 1000.0, 0, (0, 1, 0))
    assert lo == (10.5, 0.95, 1000.0, 0, (1, 1, 0))
    lo2, hi2, _ = gain_scan(dict(reversed(list(figures.items()))), targets, scales=(1.05, 1.0, 0.95))
    assert (lo2[0], hi2[0]) == (lo[0], hi[0])


def test_gain_scan_lists_an_empty_window():
    figures = {(0, 1, 0): bp(1000.0, 2.0, 12.0)}
    lo, hi, empty = gain_scan(figures, ((1000.0, 0), (8000.0, 1)), scales=(1.0,))
    assert empty == [(1.0, 8000.0, 1)]
    assert lo[0] == hi[0] == 12.0


def test_gain_scan_with_no_code_at_all_fails():
    with pytest.raises(SimulationError):
        gain_scan({}, ((1000.0, 0),), scales=(1.0,))


# DNL

def test_dnl_of_a_straight_dac_is_zero():
    assert np.allclose(dnl_lsb(1.2e-9 * (np.arange(32) + 3) / 3), 0.0, atol=1e-12)


def test_dnl_of_a_bit_one_leg_short_is_minus_one_lsb_at_its_step():
    legs = np.arange(32) + 3.0
    legs[16:] -= 1.0                      # bit 4 with 15 legs: codes 15 and 16 equal
    dnl = dnl_lsb(legs * 0.4e-9)
    k = int(np.argmax(np.abs(dnl)))
    assert k == 15
    assert dnl[k] == pytest.approx(-1.0, abs=0.04)
    assert dnl[14] == pytest.approx(31 / 30 - 1, abs=1e-9)


@pytest.mark.parametrize("bad", [[1.0, 2.0], [1.0, float("nan"), 3.0], [3.0, 2.0, 1.0], [[1.0, 2.0, 3.0]], ["a", "b", "c"]])
def test_dnl_fails_on_garbled_input(bad):
    with pytest.raises(ExtractionError):
        dnl_lsb(bad)
