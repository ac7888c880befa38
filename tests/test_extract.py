"""Tests of the figure extraction against inputs with known answers."""

import math

import numpy as np
import pytest

from espira.extract import (
    HALF_POWER_DB,
    Bandpass,
    ExtractionError,
    bandpass,
    double_injection,
    integrated_noise,
    lowpass_bandwidth,
    lowpass_peaking,
    nearest,
    phase_margin,
    thd_db,
    within,
    worst_case,
    worst_miss,
)


def biquad(f, f0, q, gain):
    """H(s) = G (w0/Q) s / (s^2 + (w0/Q) s + w0^2) at s = j 2 pi f."""
    s = 2j * np.pi * np.asarray(f)
    w0 = 2 * np.pi * f0
    return gain * (w0 / q) * s / (s * s + (w0 / q) * s + w0 * w0)


def log_sweep(f_start, decades, per_decade):
    """Logarithmic sweep from f_start over `decades`, `per_decade` points a decade."""
    return f_start * 10 ** (np.arange(round(decades * per_decade) + 1) / per_decade)


# (f0 Hz, Q, gain). The sweep starts at 13 Hz so no f0 falls on a grid point.
BIQUADS = [
    (1e3, 1.0, 1.0),
    (4e3, 2.0, 2.5),
    (16e3, 3.0, 0.3),
    (64e3, 4.0, 1.0),
    (2.5e3, 0.8, 1.0),
]


@pytest.mark.parametrize("per_decade", [100, 200])
@pytest.mark.parametrize("f0, q, gain", BIQUADS)
@pytest.mark.parametrize("form", ["complex", "magnitude"])
def test_bandpass_recovers_biquad(per_decade, f0, q, gain, form):
    """A biquad bandpass gives back f0 and Q within 1 % and peak gain within 0.05 dB."""
    f = log_sweep(13.0, 6, per_decade)
    h = biquad(f, f0, q, gain)
    bp = bandpass(f, h if form == "complex" else np.abs(h))
    assert isinstance(bp, Bandpass)
    assert abs(bp.f0_hz / f0 - 1) < 0.01
    assert abs(bp.q / q - 1) < 0.01
    assert abs(bp.peak_gain_db - 20 * math.log10(gain)) < 0.05
    assert bp.f_lo_hz < bp.f0_hz < bp.f_hi_hz
    assert bp.q == pytest.approx(bp.f0_hz / (bp.f_hi_hz - bp.f_lo_hz))


def test_half_power_level():
    """The -3 dB points are taken at half power, 10 log10(1/2) dB below the peak."""
    assert HALF_POWER_DB == pytest.approx(-3.0103, abs=1e-4)


def test_bandpass_peak_at_sweep_start_raises():
    """A sweep that starts above f0 has its maximum at the first point and raises."""
    f = log_sweep(1.5e3, 3, 100)
    with pytest.raises(ExtractionError, match="sweep start"):
        bandpass(f, biquad(f, 1e3, 2.0, 1.0))


def test_bandpass_peak_at_sweep_end_raises():
    """A sweep that stops below f0 has its maximum at the last point and raises."""
    f = log_sweep(10.0, 1.8, 100)
    with pytest.raises(ExtractionError, match="sweep end"):
        bandpass(f, biquad(f, 1e3, 2.0, 1.0))


def test_bandpass_too_few_points_raises():
    """A sweep of 99 points a decade raises; the same span at 100 points a decade passes."""
    f = log_sweep(13.0, 5, 99)
    with pytest.raises(ExtractionError, match="points a decade"):
        bandpass(f, biquad(f, 1e3, 2.0, 1.0))
    f = log_sweep(13.0, 5, 100)
    bandpass(f, biquad(f, 1e3, 2.0, 1.0))


def test_bandpass_one_coarse_step_raises():
    """One missing point in a 100-points-a-decade sweep makes it too coarse and raises."""
    f = np.delete(log_sweep(13.0, 5, 100), 250)
    with pytest.raises(ExtractionError, match="points a decade"):
        bandpass(f, biquad(f, 1e3, 2.0, 1.0))


def test_bandpass_minus_3db_point_outside_sweep_raises():
    """A sweep holding the peak but not the lower -3 dB point raises."""
    f = log_sweep(800.0, 2, 100)  # f_lo of Q = 1 at 1 kHz is 618 Hz
    with pytest.raises(ExtractionError, match="-3 dB point below"):
        bandpass(f, biquad(f, 1e3, 1.0, 1.0))
    f = log_sweep(10.0, 2.1, 100)  # f_hi is 1.618 kHz, sweep ends at 1.26 kHz
    with pytest.raises(ExtractionError, match="-3 dB point above"):
        bandpass(f, biquad(f, 1e3, 1.0, 1.0))


@pytest.mark.parametrize("bad", [np.nan, np.inf])
def test_bandpass_non_finite_raises(bad):
    """A NaN or infinite value in the response raises instead of being skipped."""
    f = log_sweep(13.0, 5, 100)
    h = biquad(f, 1e3, 2.0, 1.0)
    h[40] = bad
    with pytest.raises(ExtractionError, match="non-finite"):
        bandpass(f, h)


def test_bandpass_unsorted_frequency_raises():
    """A frequency vector that is not strictly increasing raises."""
    f = log_sweep(13.0, 5, 100)
    f[10], f[11] = f[11], f[10]
    with pytest.raises(ExtractionError, match="strictly increasing"):
        bandpass(f, biquad(f, 1e3, 2.0, 1.0))


# THD: 1 kHz sine of amplitude 1 with 2nd and 3rd harmonics of equal amplitude,
# together -45 dB, plus an offset and a decaying start-up term.
F0 = 1e3
T0 = 1.0 / F0
HARMONIC = math.sqrt(10 ** (-45 / 10) / 2)


def tran_waveform(periods, per_period=200):
    """Non-uniform time points (steps T/per_period +/- 30 %) and the test waveform."""
    n = periods * per_period
    k = np.arange(n + 1)
    jitter = 0.3 * np.sin(1.7 * k)
    jitter[[0, -1]] = 0.0
    t = (k + jitter) * (T0 / per_period)
    w = 2 * np.pi * F0
    v = (
        0.3
        + np.sin(w * t)
        + HARMONIC * np.sin(2 * w * t + 0.4)
        + HARMONIC * np.sin(3 * w * t + 1.1)
        + 0.5 * np.exp(-t / (0.5 * T0))
    )
    return t, v


def test_thd_known_harmonics():
    """A sine with 2nd and 3rd harmonics totalling -45 dB gives -45 dB within 0.1 dB."""
    t, v = tran_waveform(25)
    assert thd_db(t, v, F0, settle_periods=10, window_periods=10) == pytest.approx(-45.0, abs=0.1)
    assert thd_db(t, v, F0, settle_periods=10, window_periods=15) == pytest.approx(-45.0, abs=0.1)


def test_thd_window_before_settling_raises():
    """A window that starts before 10 settling periods raises."""
    t, v = tran_waveform(15)
    with pytest.raises(ExtractionError, match="settling"):
        thd_db(t, v, F0, settle_periods=10, window_periods=10)
    thd_db(t, v, F0, settle_periods=10, window_periods=5)


def test_thd_coarse_time_steps_raise():
    """A waveform with fewer than 100 points a period raises."""
    t, v = tran_waveform(25, per_period=50)
    with pytest.raises(ExtractionError, match="points a period"):
        thd_db(t, v, F0)


def test_thd_non_finite_raises():
    """A NaN in the waveform raises instead of being skipped."""
    t, v = tran_waveform(25)
    v[-10] = np.nan
    with pytest.raises(ExtractionError, match="non-finite"):
        thd_db(t, v, F0)


def test_noise_flat_density():
    """A flat density D integrates to D sqrt(100 kHz - 100 Hz) within 0.1 %."""
    f = log_sweep(10.13, 5, 60)  # band edges fall between points
    density = np.full(f.size, 12e-9)
    expected = 12e-9 * math.sqrt(100e3 - 100.0)
    assert integrated_noise(f, density) == pytest.approx(expected, rel=1e-3)


def test_noise_one_over_f_density():
    """A 1/f power density K^2/f integrates to K sqrt(ln 1000) within 0.1 %."""
    f = log_sweep(10.13, 5, 60)
    density = 1e-6 / np.sqrt(f)
    assert integrated_noise(f, density) == pytest.approx(1e-6 * math.sqrt(math.log(1000)), rel=1e-3)


def test_noise_too_few_points_raises():
    """A noise sweep of 40 points a decade raises."""
    f = log_sweep(10.0, 5, 40)
    with pytest.raises(ExtractionError, match="points a decade"):
        integrated_noise(f, np.full(f.size, 1e-8))


def test_noise_band_not_covered_raises():
    """A noise sweep that stops below 100 kHz raises."""
    f = log_sweep(10.0, 3.5, 60)
    with pytest.raises(ExtractionError, match="does not cover"):
        integrated_noise(f, np.full(f.size, 1e-8))


def test_within():
    """within accepts 0.9 F to 1.1 F and rejects values just outside."""
    assert within(900.0, 1000.0)
    assert within(1100.0, 1000.0)
    assert within(1000.0, 1000.0)
    assert not within(899.9, 1000.0)
    assert not within(1100.1, 1000.0)
    with pytest.raises(ExtractionError):
        within(float("nan"), 1000.0)


# Unequal Q values keyed by code; largest at code 5, smallest at code 2.
Q_BY_CODE = {0: 1.20, 1: 1.55, 2: 0.81, 3: 2.60, 4: 1.97, 5: 3.40, 6: 2.04}


@pytest.mark.parametrize("worst, expected", [("max", (5, 3.40)), ("min", (2, 0.81))])
def test_worst_case_does_not_depend_on_order(worst, expected):
    """Ascending, descending and dict inputs give the same worst case for max and min."""
    ascending = sorted(Q_BY_CODE.items(), key=lambda kv: kv[1])
    descending = list(reversed(ascending))
    by_key_desc = sorted(Q_BY_CODE.items(), reverse=True)
    for values in (ascending, descending, by_key_desc, Q_BY_CODE, dict(descending)):
        assert worst_case(values, worst=worst) == expected


def test_worst_case_tie_goes_to_first_sorted_key():
    """Equal worst values resolve to the first key in sorted order, whatever the input order."""
    pairs = [("ss", 2.0), ("ff", 2.0), ("tt", 1.0)]
    assert worst_case(pairs, "max") == ("ff", 2.0)
    assert worst_case(list(reversed(pairs)), "max") == ("ff", 2.0)


@pytest.mark.parametrize(
    "values, message",
    [
        ({}, "no values"),
        ([], "no values"),
        ({1: 1.0, 2: float("nan")}, "not finite"),
        ([(1, 1.0), (2, float("inf"))], "not finite"),
        ([(1, 1.0), (1, 2.0)], "more than once"),
        ([(1, "2.0")], "not a real number"),
    ],
)
def test_worst_case_and_nearest_reject_bad_input(values, message):
    """Empty input, NaN or infinite values, repeated keys and non-numbers raise."""
    with pytest.raises(ExtractionError, match=message):
        worst_case(values, "max")
    with pytest.raises(ExtractionError, match=message):
        nearest(values, 2.0)


def test_worst_case_rejects_unknown_mode():
    """worst must be 'max' or 'min'."""
    with pytest.raises(ExtractionError, match="'max' or 'min'"):
        worst_case(Q_BY_CODE, "mean")


def test_nearest_picks_q_nearest_two():
    """nearest returns the code whose Q is nearest 2 for any input order."""
    ascending = sorted(Q_BY_CODE.items(), key=lambda kv: kv[1])
    for values in (Q_BY_CODE, ascending, list(reversed(ascending))):
        assert nearest(values, 2.0) == (4, 1.97)


def test_nearest_tie_goes_to_first_sorted_key():
    """Values equally far above and below the target resolve to the first sorted key."""
    assert nearest({7: 2.5, 3: 1.5}, 2.0) == (3, 1.5)
    assert nearest([(7, 1.5), (3, 2.5)], 2.0) == (3, 2.5)


def test_worst_miss_between_two_codes():
    """Between neighbours a < b the worst point is (a + b)/2 and the miss (b - a)/(a + b)."""
    m = worst_miss({"a": 1000.0, "b": 1200.0}, 1000.0, 1200.0)
    assert m.at == pytest.approx(1100.0)
    assert m.pct == pytest.approx(100.0 * 200.0 / 2200.0)
    assert (m.below, m.above) == ("a", "b")


def test_worst_miss_at_the_ends_of_the_span():
    """Beyond the last value the miss grows to the span's end; values outside the span count."""
    top = worst_miss({1: 950.0, 2: 1500.0}, 1000.0, 2000.0)
    assert top.at == 2000.0 and top.pct == pytest.approx(25.0)
    assert (top.below, top.above) == (2, None)
    foot = worst_miss({1: 1300.0, 2: 1400.0}, 1000.0, 1500.0)
    assert foot.at == 1000.0 and foot.pct == pytest.approx(30.0)
    assert (foot.below, foot.above) == (None, 1)


def test_worst_miss_does_not_depend_on_order():
    """The same Q values in any order give the same worst miss and the same codes around it."""
    qs = {(0, 3): 2.4, (2, 2): 1.72, (3, 1): 1.23, (6, 0): 0.66, (0, 8): 4.47, (1, 3): 2.39}
    ref = worst_miss(qs, 1.0, 3.0)
    for values in (list(qs.items()), sorted(qs.items(), key=lambda kv: -kv[1])):
        assert worst_miss(values, 1.0, 3.0) == ref
    # Q 1 lies 23% from 1.23 (and 34% from 0.66): more than the gap 1.23 to 1.72 (16.6% at its
    # midpoint) or Q 3 (20% from 2.4).
    assert ref.at == 1.0 and ref.pct == pytest.approx(23.0)
    assert (ref.below, ref.above) == ((6, 0), (3, 1))


def test_worst_miss_dense_grid_is_small():
    """Values 2% apart cover the span within 1%."""
    vals = {n: 900.0 * 1.02**n for n in range(120)}
    assert worst_miss(vals, 1000.0, 8000.0).pct < 1.0


@pytest.mark.parametrize("lo, hi", [(2.0, 1.0), (0.0, 1.0), (1.0, 1.0)])
def test_worst_miss_rejects_bad_span(lo, hi):
    with pytest.raises(ExtractionError, match="span"):
        worst_miss({1: 1.0}, lo, hi)


def test_worst_miss_rejects_bad_values():
    with pytest.raises(ExtractionError, match="no values"):
        worst_miss({}, 1.0, 3.0)
    with pytest.raises(ExtractionError, match="positive"):
        worst_miss({1: -1.0, 2: 2.0}, 1.0, 3.0)


# Loop gain, phase margin and bandwidth. The sweeps run 1 Hz to 100 MHz at 50 points a decade, as
# the follower bench's.
LOOP_SWEEP = log_sweep(1.0, 8, 50)


def two_pole(f, t0, f1, f2):
    """T(s) = T0 / ((1 + s/w1)(1 + s/w2)) at s = j 2 pi f."""
    return t0 / ((1 + 1j * f / f1) * (1 + 1j * f / f2))


def test_phase_margin_of_a_two_pole_loop():
    """T0 = 100, poles at 1 kHz and 100 kHz. |T| = 1 where (1 + u/1e6)(1 + u/1e10) = 1e4, u = f^2:
    the positive root of 1e-16 u^2 + 1.0001e-6 u - 9999 = 0 gives f = 78.61 kHz, and the margin is
    180 - atan(78.61) - atan(0.7861) = 52.56 degrees."""
    loop = phase_margin(LOOP_SWEEP, two_pole(LOOP_SWEEP, 100.0, 1e3, 1e5))
    assert loop.ugf_hz == pytest.approx(78.61e3, rel=0.005)
    assert loop.pm_deg == pytest.approx(52.56, abs=0.3)
    assert loop.dc_gain_db == pytest.approx(40.0, abs=0.01)


def test_phase_margin_of_a_one_pole_loop():
    """T0 = 1000, pole at 100 Hz: unity at 100 Hz x sqrt(1e6 - 1) = 100.0 kHz, margin 90.06 degrees."""
    loop = phase_margin(LOOP_SWEEP, two_pole(LOOP_SWEEP, 1000.0, 100.0, 1e12))
    assert loop.ugf_hz == pytest.approx(100.0e3, rel=0.005)
    assert loop.pm_deg == pytest.approx(90.06, abs=0.3)


def test_phase_margin_of_a_loop_that_never_reaches_one_raises():
    with pytest.raises(ExtractionError, match="never reaches 1"):
        phase_margin(LOOP_SWEEP, two_pole(LOOP_SWEEP, 0.8, 1e3, 1e5))


def test_phase_margin_needs_the_crossing_inside_the_sweep():
    f = log_sweep(1.0, 4, 50)
    with pytest.raises(ExtractionError, match="does not fall below 1"):
        phase_margin(f, two_pole(f, 100.0, 1e3, 1e5))


@pytest.mark.parametrize("slip", [lambda t: -t, np.conj])
def test_phase_margin_rejects_a_sign_slip(slip):
    """An inverted loop (positive feedback) or a phase of the wrong sign gives no margin."""
    with pytest.raises(ExtractionError, match="sign slip"):
        phase_margin(LOOP_SWEEP, slip(two_pole(LOOP_SWEEP, 100.0, 1e3, 1e5)))


@pytest.mark.parametrize("case", ["magnitude", "nan", "length", "unsorted", "coarse"])
def test_phase_margin_rejects_garbled_input(case):
    f = LOOP_SWEEP.copy()
    t = two_pole(f, 100.0, 1e3, 1e5)
    if case == "magnitude":
        t = np.abs(t)
    elif case == "nan":
        t[100] = np.nan
    elif case == "length":
        t = t[:-1]
    elif case == "unsorted":
        f[[10, 11]] = f[[11, 10]]
    else:
        f = log_sweep(1.0, 8, 10)
        t = two_pole(f, 100.0, 1e3, 1e5)
    with pytest.raises(ExtractionError):
        phase_margin(f, t)


def test_double_injection_recovers_the_loop():
    """With r = Zs/Zl, a voltage injection reads Tv = T (1 + r) + r and a current injection
    Ti = T (1 + 1/r) + 1/r. The combination gives T back, while Tv alone reads a wrong margin."""
    t = two_pole(LOOP_SWEEP, 18.0, 50e3, 1e6)
    r = 0.02 + 1j * LOOP_SWEEP / 1.2e6
    tv = t * (1 + r) + r
    ti = t * (1 + 1 / r) + 1 / r
    assert np.allclose(double_injection(tv, ti), t, rtol=1e-9, atol=0)
    assert np.allclose(double_injection(ti, tv), t, rtol=1e-9, atol=0)
    assert phase_margin(LOOP_SWEEP, tv).pm_deg - phase_margin(LOOP_SWEEP, t).pm_deg > 10.0


def test_double_injection_rejects_garbled_input():
    tv = np.array([2.0 + 0j, 1.0])
    with pytest.raises(ExtractionError, match="length"):
        double_injection(tv, tv[:1])
    with pytest.raises(ExtractionError, match="non-finite"):
        double_injection(tv, np.array([np.inf, 1.0]))
    with pytest.raises(ExtractionError, match="zero"):
        double_injection(tv, np.array([-4.0, 1.0]))


def second_order(f, fn, q, gain=1.0):
    s = 1j * np.asarray(f) / fn
    return gain / (s * s + s / q + 1)


def test_bandwidth_of_a_butterworth_pair_is_its_natural_frequency():
    f = log_sweep(1.0, 8, 50)
    assert lowpass_bandwidth(f, second_order(f, 680e3, 1 / math.sqrt(2), 0.99)) == pytest.approx(680e3, rel=0.005)


def test_bandwidth_of_one_pole():
    f = log_sweep(1.0, 8, 50)
    assert lowpass_bandwidth(f, 1 / (1 + 1j * f / 50e3)) == pytest.approx(50e3, rel=0.005)


def test_bandwidth_is_read_past_a_peak():
    """Q = 2 (zeta 0.25): f3 = fn sqrt(1 - 2 zeta^2 + sqrt(4 zeta^4 - 4 zeta^2 + 2)) = 1.4845 fn."""
    f = log_sweep(1.0, 8, 50)
    assert lowpass_bandwidth(f, second_order(f, 100e3, 2.0)) == pytest.approx(148.45e3, rel=0.005)


def test_bandwidth_rejects_bad_input():
    f = log_sweep(1.0, 4, 50)
    with pytest.raises(ExtractionError, match="within 3 dB"):
        lowpass_bandwidth(f, second_order(f, 680e3, 0.7))
    h = second_order(LOOP_SWEEP, 680e3, 0.7)
    h[5] = np.nan
    with pytest.raises(ExtractionError, match="non-finite"):
        lowpass_bandwidth(LOOP_SWEEP, h)
    with pytest.raises(ExtractionError, match="zero"):
        lowpass_bandwidth(LOOP_SWEEP, np.where(LOOP_SWEEP > 1e3, 0.0, 1.0))


def test_peaking_of_a_second_order_pair():
    """|H| peaks at Q / sqrt(1 - 1/(4 Q^2)) over its DC value: 6.301 dB for Q = 2, 1.249 dB for Q = 1;
    a pair at Q = 0.7 never rises."""
    f = log_sweep(1.0, 8, 50)
    assert lowpass_peaking(f, second_order(f, 1.3e6, 2.0, 0.99)) == pytest.approx(6.301, abs=0.01)
    assert lowpass_peaking(f, second_order(f, 1.3e6, 1.0)) == pytest.approx(1.249, abs=0.01)
    assert lowpass_peaking(f, second_order(f, 1.3e6, 0.7)) == 0.0
    assert lowpass_peaking(f, 1 / (1 + 1j * f / 50e3)) == 0.0


def test_peaking_rejects_bad_input():
    f = log_sweep(1.0, 5, 50)
    with pytest.raises(ExtractionError, match="sweep end"):
        lowpass_peaking(f, second_order(f, 1e6, 2.0))
    h = second_order(LOOP_SWEEP, 1.3e6, 2.0)
    h[100] = np.nan
    with pytest.raises(ExtractionError, match="non-finite"):
        lowpass_peaking(LOOP_SWEEP, h)
    with pytest.raises(ExtractionError, match="points a decade"):
        lowpass_peaking(log_sweep(1.0, 8, 20), second_order(log_sweep(1.0, 8, 20), 1.3e6, 2.0))
