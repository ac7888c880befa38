"""Tests of the thd_amp bench's limits of use (the interpolation in log10 of the amplitude), on small
cases written here, whose answers follow from the interpolation's formula."""

import math

import pytest

from benches.thd_amp import largest_at_or_under, limits_of_use
from espira.extract import ExtractionError

AMPS = [5, 10, 20, 50, 100, 200]
# THD in dB rising with amplitude; -40 dB lies between 20 mVpp (-46) and 50 mVpp (-36):
# log10 x = log10 20 + (6 / 10) (log10 50 - log10 20), x = 20 x 2.5^0.6.
THD = [-70.0, -60.0, -46.0, -36.0, -30.0, -24.0]
VIN40 = 20.0 * 2.5**0.6
# Output amplitude four times the input up to 20 mVpp, then compressed.
VOUT = [20.0, 40.0, 80.0, 180.0, 300.0, 480.0]


def test_crossing_inside_the_span():
    assert largest_at_or_under(AMPS, THD, -40.0) == pytest.approx(VIN40, rel=1e-12)


def test_crossing_on_a_sampled_point():
    assert largest_at_or_under(AMPS, THD, -46.0) == pytest.approx(20.0, rel=1e-12)


@pytest.mark.parametrize("order", ["ascending", "descending"])
def test_either_order_of_the_list(order):
    pairs = sorted(zip(AMPS, THD), reverse=(order == "descending"))
    amps, thd = zip(*pairs)
    assert largest_at_or_under(amps, thd, -40.0) == pytest.approx(VIN40, rel=1e-12)


def test_largest_crossing_where_the_list_is_not_monotone():
    # Under -40 dB at 5, above at 10, under again at 20: the largest amplitude is between 20 and 50.
    thd = [-50.0, -38.0, -46.0, -36.0, -30.0, -24.0]
    assert largest_at_or_under(AMPS, thd, -40.0) == pytest.approx(VIN40, rel=1e-12)


@pytest.mark.parametrize("order", ["ascending", "descending"])
def test_both_limits_of_use(order):
    rows = sorted(zip(AMPS, THD, VOUT), reverse=(order == "descending"))
    amps, thd, vout = zip(*rows)
    vin40, second = limits_of_use(amps, thd, vout)
    assert vin40 == pytest.approx(VIN40, rel=1e-12)
    # VIN40 (about 34.6 mVpp out) lies between the outputs at 5 (20) and 10 mVpp (40), where the gain
    # is 4 on both sides: the first channel's input is VIN40 / 4.
    assert second == pytest.approx(VIN40 / 4.0, rel=1e-12)


def test_second_limit_interpolates_in_log_of_both():
    # Output 10 at 1 and 1000 at 100: in dB against log10 the line is vout = 10 vin, so 100 out at 10 in.
    assert largest_at_or_under([1.0, 100.0], [20.0, 60.0], 40.0) == pytest.approx(10.0, rel=1e-12)


@pytest.mark.parametrize("thd, why", [
    ([-70.0, -65.0, -60.0, -55.0, -50.0, -45.0], "still at or under"),   # under -40 dB to the end
    ([-35.0, -33.0, -30.0, -28.0, -25.0, -20.0], "every point lies above"),  # above from the start
])
def test_no_crossing_in_the_span_raises(thd, why):
    with pytest.raises(ExtractionError, match=why):
        largest_at_or_under(AMPS, thd, -40.0)


def test_second_limit_outside_the_outputs_raises():
    # The smallest output (40 mVpp at 5 mVpp in) already exceeds VIN40 (about 34.6 mVpp): no crossing.
    vout = [40.0, 80.0, 160.0, 400.0, 800.0, 1600.0]
    with pytest.raises(ExtractionError, match="every point lies above"):
        limits_of_use(AMPS, THD, vout)


@pytest.mark.parametrize("amps, values", [
    ([5, 5, 20], [-50.0, -45.0, -30.0]),     # a repeated amplitude
    ([0, 10, 20], [-50.0, -45.0, -30.0]),    # not positive
    ([5, 10], [-50.0, math.nan]),            # not finite
    ([5], [-50.0]),                          # one point
])
def test_bad_input_raises(amps, values):
    with pytest.raises(ExtractionError):
        largest_at_or_under(amps, values, -40.0)
