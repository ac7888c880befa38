"""Filter figures from simulation results, each as the specification defines it."""

from __future__ import annotations

import math
import numbers
from collections.abc import Iterable, Mapping
from dataclasses import dataclass
from typing import Any

import numpy as np

__all__ = [
    "Bandpass",
    "ExtractionError",
    "HALF_POWER_DB",
    "Loop",
    "bandpass",
    "double_injection",
    "lowpass_bandwidth",
    "lowpass_peaking",
    "phase_margin",
    "integrated_noise",
    "nearest",
    "thd_db",
    "Miss",
    "within",
    "worst_case",
    "worst_miss",
]


class ExtractionError(ValueError):
    """A figure cannot be extracted from the given data as defined."""


# The -3 dB points are the half-power points: 10 log10(1/2) = -3.0103 dB
# below the peak. With this level Q = f0 / (f_hi - f_lo) holds exactly for
# a second-order bandpass.
HALF_POWER_DB = 10.0 * math.log10(0.5)

AC_POINTS_PER_DECADE = 100
NOISE_POINTS_PER_DECADE = 50
LOOP_POINTS_PER_DECADE = 50
THD_HARMONICS = (2, 3, 4, 5)

# Relative slack on grid checks, for the rounding in simulator sweeps.
_GRID_SLACK = 1e-6


@dataclass(frozen=True)
class Bandpass:
    """Bandpass figures: f0 and the -3 dB points in Hz, peak gain in dB."""

    f0_hz: float
    q: float
    peak_gain_db: float
    f_lo_hz: float
    f_hi_hz: float


def _vector(name: str, x: Any, allow_complex: bool = False) -> np.ndarray:
    a = np.asarray(x)
    if a.ndim != 1:
        raise ExtractionError(f"{name} must be one-dimensional, got shape {a.shape}")
    if np.iscomplexobj(a):
        if not allow_complex:
            raise ExtractionError(f"{name} must be real")
    elif not np.issubdtype(a.dtype, np.number) or a.dtype == np.bool_:
        raise ExtractionError(f"{name} must be numeric, got dtype {a.dtype}")
    a = a.astype(np.complex128 if np.iscomplexobj(a) else np.float64)
    bad = np.flatnonzero(~np.isfinite(a))
    if bad.size:
        raise ExtractionError(
            f"{name} has {bad.size} non-finite value(s), first at index {bad[0]}"
        )
    return a


def _increasing(name: str, x: np.ndarray, positive: bool) -> None:
    if positive and x.size and x[0] <= 0:
        raise ExtractionError(f"{name} must be positive, starts at {x[0]:g}")
    steps = np.diff(x)
    if np.any(steps <= 0):
        i = int(np.flatnonzero(steps <= 0)[0])
        raise ExtractionError(
            f"{name} must be strictly increasing; index {i + 1} ({x[i + 1]:g}) "
            f"does not exceed index {i} ({x[i]:g})"
        )


def _same_length(a: np.ndarray, b: np.ndarray, names: str) -> None:
    if a.size != b.size:
        raise ExtractionError(f"{names} differ in length: {a.size} and {b.size}")


def _points_per_decade(freq: np.ndarray) -> float:
    """Local density: 1 / largest step in log10(f)."""
    return 1.0 / float(np.max(np.diff(np.log10(freq))))


def _scalar(name: str, x: Any) -> float:
    if isinstance(x, (bool, np.bool_)) or not isinstance(x, numbers.Real):
        raise ExtractionError(f"{name} must be a real number, got {x!r}")
    value = float(x)
    if not math.isfinite(value):
        raise ExtractionError(f"{name} must be finite, got {value}")
    return value


def _parabola_vertex(x: np.ndarray, y: np.ndarray) -> tuple[float, float]:
    """Vertex (x_v, y_v) of the parabola through three points with y[1] the largest.

    With u = x - x[1], y = y[1] + b u + a u^2 passes through the points for
    a = (s0 + s2) / (d0 + d2) and b = s2 - a d2, where d0 = x[1] - x[0],
    d2 = x[2] - x[1], s0 = (y[0] - y[1]) / d0, s2 = (y[2] - y[1]) / d2.
    Then u_v = -b / (2 a) and y_v = y[1] - b^2 / (4 a). Because y[1] is the
    largest, a <= 0 and x_v lies in [x[0], x[2]]; a flat top (a = 0) gives
    the middle point.
    """
    d0 = x[1] - x[0]
    d2 = x[2] - x[1]
    s0 = (y[0] - y[1]) / d0
    s2 = (y[2] - y[1]) / d2
    a = (s0 + s2) / (d0 + d2)
    if a >= 0.0:
        return float(x[1]), float(y[1])
    b = s2 - a * d2
    return float(x[1] - b / (2.0 * a)), float(y[1] - b * b / (4.0 * a))


def _crossing(x: np.ndarray, y: np.ndarray, start: int, level: float, step: int) -> float:
    """log10(f) where y first falls to `level`, walking from `start` by `step`.

    Between the last point above the level (x_a, y_a) and the first point at
    or below it (x_b, y_b): x = x_a + (level - y_a) (x_b - x_a) / (y_b - y_a).
    """
    side = "below" if step < 0 else "above"
    k = start
    while 0 <= k + step < x.size and y[k + step] > level:
        k += step
    j = k + step
    if not 0 <= j < x.size:
        raise ExtractionError(
            f"the -3 dB point {side} the peak is not inside the sweep "
            f"(|H| stays above {level:.3f} dB up to the sweep {'start' if step < 0 else 'end'})"
        )
    return float(x[k] + (level - y[k]) * (x[j] - x[k]) / (y[j] - y[k]))


def _sweep(freq: Any, t: Any, what: str, per_decade: int) -> tuple[np.ndarray, np.ndarray]:
    """Frequency and a response on it, checked: same length, 3 points or more, rising, dense enough."""
    f = _vector("frequency", freq)
    tv = _vector(what, t, allow_complex=True)
    _same_length(f, tv, f"frequency and {what}")
    if f.size < 3:
        raise ExtractionError(f"the sweep has {f.size} points; at least 3 are needed")
    _increasing("frequency", f, positive=True)
    ppd = _points_per_decade(f)
    if ppd < per_decade * (1.0 - _GRID_SLACK):
        raise ExtractionError(
            f"the sweep has {ppd:.1f} points a decade at its coarsest; "
            f"at least {per_decade} are required"
        )
    return f, tv


def _sweep_db(freq: Any, h: Any, per_decade: int) -> tuple[np.ndarray, np.ndarray]:
    """Frequency and 20 log10 |H|, checked as _sweep does; a zero of |H| raises."""
    f, hv = _sweep(freq, h, "response", per_decade)
    mag = np.abs(hv)
    if np.any(mag == 0.0):
        i = int(np.flatnonzero(mag == 0.0)[0])
        raise ExtractionError(f"|H| is zero at {f[i]:g} Hz; its dB value is not finite")
    return f, 20.0 * np.log10(mag)


def bandpass(freq: Any, h: Any) -> Bandpass:
    """f0, Q and peak gain of a bandpass response from an AC sweep.

    y_i = 20 log10 |H(f_i)|, x_i = log10 f_i, i = argmax y.
    (x_v, y_v) = vertex of the parabola through points i-1, i, i+1.
    f0 = 10^x_v, peak gain = y_v.
    f_lo, f_hi = the points where y falls to y_v - 3.0103 dB (half power),
    found walking down and up from i, interpolated linearly in x.
    Q = f0 / (f_hi - f_lo).

    `h` is the complex response or its magnitude. The sweep needs at least
    100 points a decade everywhere (largest step in log10(f) <= 0.01), the
    peak inside it, and both -3 dB points inside it.
    """
    f, y = _sweep_db(freq, h, AC_POINTS_PER_DECADE)
    x = np.log10(f)
    i = int(np.argmax(y))
    if i == 0 or i == f.size - 1:
        end = "start" if i == 0 else "end"
        raise ExtractionError(
            f"the maximum of |H| is at the sweep {end} ({f[i]:g} Hz); "
            "the peak is not inside the sweep"
        )
    xv, yv = _parabola_vertex(x[i - 1 : i + 2], y[i - 1 : i + 2])
    level = yv + HALF_POWER_DB
    x_lo = _crossing(x, y, i, level, -1)
    x_hi = _crossing(x, y, i, level, +1)
    f0 = 10.0**xv
    f_lo = 10.0**x_lo
    f_hi = 10.0**x_hi
    return Bandpass(f0_hz=f0, q=f0 / (f_hi - f_lo), peak_gain_db=yv, f_lo_hz=f_lo, f_hi_hz=f_hi)


@dataclass(frozen=True)
class Loop:
    """A feedback loop's figures: unity-gain frequency in Hz, phase margin in degrees, gain at the
    sweep start in dB."""

    ugf_hz: float
    pm_deg: float
    dc_gain_db: float


def double_injection(tv: Any, ti: Any) -> np.ndarray:
    """The loop gain T from a voltage injection and a current injection at the same break.

    Tv = -v(driving side) / v(driven side) with a series voltage source; Ti = -i(from the driving
    side) / i(into the driven side) with a shunt current source. With r = Zs / Zl at the break,
    Tv = T (1 + r) + r and Ti = T (1 + 1/r) + 1/r, so T = (Tv Ti - 1) / (Tv + Ti + 2) for any r.
    """
    v = _vector("Tv", tv, allow_complex=True).astype(np.complex128)
    i = _vector("Ti", ti, allow_complex=True).astype(np.complex128)
    _same_length(v, i, "Tv and Ti")
    if v.size == 0:
        raise ExtractionError("Tv and Ti are empty")
    den = v + i + 2.0
    if np.any(den == 0.0):
        k = int(np.flatnonzero(den == 0.0)[0])
        raise ExtractionError(f"Tv + Ti + 2 is zero at index {k}; the two injections do not make a loop")
    return (v * i - 1.0) / den


def phase_margin(freq: Any, t: Any) -> Loop:
    """Unity-gain frequency, phase margin and gain at the sweep start of a loop gain T.

    T is complex and taken with negative feedback as positive: its phase at the sweep start must lie
    within 90 degrees of 0 (a loop with a sign slip or positive feedback has no margin). At the first
    index i with |T| < 1, log10(f_u) is interpolated linearly in log10|T| between points i - 1 and i;
    the unwrapped phase of T is interpolated linearly in log10(f) at f_u, and the margin is
    180 + phase in degrees (a phase above 0 there is an error). |T| must exceed 1 at the sweep start and fall below 1 inside the sweep,
    with at least 50 points a decade.
    """
    f, tv = _sweep(freq, t, "loop gain", LOOP_POINTS_PER_DECADE)
    if not np.iscomplexobj(np.asarray(t)):
        raise ExtractionError("the loop gain must be complex; a magnitude has no phase")
    mag = np.abs(tv)
    if np.any(mag == 0.0):
        k = int(np.flatnonzero(mag == 0.0)[0])
        raise ExtractionError(f"|T| is zero at {f[k]:g} Hz")
    if mag[0] <= 1.0:
        raise ExtractionError(f"the loop gain is {mag[0]:.3g} at {f[0]:.3g} Hz and never reaches 1")
    start = math.degrees(float(np.angle(tv[0])))
    if abs(start) >= 90.0:
        raise ExtractionError(
            f"the loop gain's phase is {start:.1f} degrees at {f[0]:.3g} Hz, not near 0: "
            "positive feedback or a sign slip"
        )
    below = np.flatnonzero(mag < 1.0)
    if below.size == 0:
        raise ExtractionError(f"the loop gain does not fall below 1 by {f[-1]:.3g} Hz")
    i = int(below[0])
    x = np.log10(f)
    xu = float(np.interp(0.0, [np.log10(mag[i]), np.log10(mag[i - 1])], [x[i], x[i - 1]]))
    phase = math.degrees(float(np.interp(xu, x, np.unwrap(np.angle(tv)))))
    # A gain falling through 1 comes with phase lag; a lead there is a slip in the phase's sign.
    if phase > 0.0:
        raise ExtractionError(f"the loop gain's phase is +{phase:.1f} degrees at unity ({10.0**xu:.3g} Hz): a sign slip")
    return Loop(ugf_hz=10.0**xu, pm_deg=180.0 + phase, dc_gain_db=20.0 * math.log10(mag[0]))


def lowpass_bandwidth(freq: Any, h: Any) -> float:
    """The -3 dB frequency of a low-pass response, in Hz.

    y = 20 log10 |H|; the level is y at the sweep start less 3.0103 dB (half power). At the first
    index i with y < level, log10(f) is interpolated linearly in y between points i - 1 and i, so a
    response that peaks first is read past its peak. The level must be crossed inside the sweep,
    which needs at least 50 points a decade.
    """
    f, y = _sweep_db(freq, h, LOOP_POINTS_PER_DECADE)
    level = y[0] + HALF_POWER_DB
    below = np.flatnonzero(y < level)
    if below.size == 0:
        raise ExtractionError(f"|H| stays within 3 dB of its low-frequency value up to {f[-1]:g} Hz")
    i = int(below[0])
    x = np.log10(f)
    return float(10.0 ** (x[i - 1] + (level - y[i - 1]) * (x[i] - x[i - 1]) / (y[i] - y[i - 1])))


def lowpass_peaking(freq: Any, h: Any) -> float:
    """How far a low-pass response rises above its value at the sweep start, in dB (0 if it never does).

    y = 20 log10 |H|, i = argmax y. An interior maximum is refined by the parabola through points
    i - 1, i, i + 1 in y against log10(f); a maximum at the sweep's last point is an error, since the
    peak may lie beyond it. The sweep needs at least 50 points a decade.
    """
    f, y = _sweep_db(freq, h, LOOP_POINTS_PER_DECADE)
    i = int(np.argmax(y))
    if i == 0:
        return 0.0
    if i == y.size - 1:
        raise ExtractionError(f"|H| still rises at the sweep end ({f[-1]:g} Hz); its peak is not inside the sweep")
    _, top = _parabola_vertex(np.log10(f[i - 1:i + 2]), y[i - 1:i + 2])
    return max(top - float(y[0]), 0.0)


def thd_db(
    t: Any,
    v: Any,
    f0: float,
    settle_periods: float = 10,
    window_periods: int = 10,
    min_points_per_period: int = 100,
) -> float:
    """Total harmonic distortion in dB from a transient waveform.

    T = 1 / f0, N = window_periods, window = [t_end - N T, t_end].
    The window must start at or after settle_periods * T (time counted from
    t = 0) and inside the data. v is resampled uniformly over the window
    (linear interpolation, M = N * P samples, P a power of two >= 1024 and
    >= twice the simulator's points per period), the mean is removed, and
    V_k = sum_n v_n exp(-j 2 pi (k N) n / M) is the exact DFT bin of harmonic k.
    THD = 10 log10( sum_{k=2..5} |V_k|^2 / |V_1|^2 ).

    The simulator's largest time step in the window must not exceed
    T / min_points_per_period; at 100 points a period the linear-interpolation
    error on the fundamental stays below (2 pi / 100)^2 / 8, about -66 dB of
    its amplitude.
    """
    tt = _vector("time", t)
    vv = _vector("waveform", v)
    _same_length(tt, vv, "time and waveform")
    if tt.size < 2:
        raise ExtractionError(f"the waveform has {tt.size} points")
    _increasing("time", tt, positive=False)
    f0 = _scalar("f0", f0)
    settle = _scalar("settle_periods", settle_periods)
    if f0 <= 0:
        raise ExtractionError(f"f0 must be positive, got {f0:g}")
    if settle < 0:
        raise ExtractionError(f"settle_periods must not be negative, got {settle:g}")
    if isinstance(window_periods, (bool, np.bool_)) or not isinstance(
        window_periods, numbers.Integral
    ) or window_periods < 1:
        raise ExtractionError(f"window_periods must be a positive integer, got {window_periods!r}")
    if isinstance(min_points_per_period, (bool, np.bool_)) or not isinstance(
        min_points_per_period, numbers.Real
    ) or not min_points_per_period > 0:
        raise ExtractionError(
            f"min_points_per_period must be positive, got {min_points_per_period!r}"
        )
    n_per = int(window_periods)
    period = 1.0 / f0
    slack = _GRID_SLACK * period
    t_end = float(tt[-1])
    t_start = t_end - n_per * period
    if t_start < settle * period - slack:
        raise ExtractionError(
            f"the {n_per}-period window starts at t = {t_start:.6g} s, before "
            f"{settle:g} settling periods ({settle * period:.6g} s); simulate longer"
        )
    if t_start < tt[0] - slack:
        raise ExtractionError(
            f"the {n_per}-period window starts at t = {t_start:.6g} s, before the "
            f"first sample ({tt[0]:.6g} s)"
        )
    first = max(int(np.searchsorted(tt, t_start, side="right")) - 1, 0)
    max_step = float(np.max(np.diff(tt[first:])))
    if max_step > period / min_points_per_period * (1.0 + _GRID_SLACK):
        raise ExtractionError(
            f"the largest time step in the window is {max_step:.3g} s, "
            f"{period / max_step:.1f} points a period; at least "
            f"{min_points_per_period} are required"
        )
    sim_per_period = (tt.size - first) / n_per
    per = 1024
    while per < 2 * sim_per_period:
        per *= 2
    m = per * n_per
    tu = t_start + np.arange(m) * (n_per * period / m)
    vu = np.interp(tu, tt, vv)
    vu = vu - vu.mean()
    n = np.arange(m)

    def power(k: int) -> float:
        return float(abs(np.dot(vu, np.exp(-2j * np.pi * (k * n_per) * n / m))) ** 2)

    fundamental = power(1)
    if fundamental == 0.0:
        raise ExtractionError("the fundamental is zero in the window")
    harmonics = sum(power(k) for k in THD_HARMONICS)
    if harmonics == 0.0:
        raise ExtractionError("harmonics 2 to 5 are exactly zero; THD in dB is not finite")
    return 10.0 * math.log10(harmonics / fundamental)


def integrated_noise(
    freq: Any, density: Any, f_lo: float = 100.0, f_hi: float = 100e3
) -> float:
    """RMS noise in V: sqrt( integral from f_lo to f_hi of S(f) df ), S = density^2.

    density is in V/sqrt(Hz). S is interpolated linearly in f at f_lo and
    f_hi, the sweep is cut to [f_lo, f_hi] at those points, and the integral
    is the trapezoid rule on the points. The sweep must cover the band and
    have at least 50 points a decade over it (largest step in log10(f)
    <= 0.02).
    """
    f = _vector("frequency", freq)
    d = _vector("noise density", density)
    _same_length(f, d, "frequency and noise density")
    if f.size < 2:
        raise ExtractionError(f"the noise sweep has {f.size} points")
    _increasing("frequency", f, positive=True)
    if np.any(d < 0):
        raise ExtractionError("the noise density has negative values")
    lo = _scalar("f_lo", f_lo)
    hi = _scalar("f_hi", f_hi)
    if not 0 < lo < hi:
        raise ExtractionError(f"the band must satisfy 0 < f_lo < f_hi, got {lo:g}, {hi:g}")
    if f[0] > lo * (1.0 + _GRID_SLACK) or f[-1] < hi * (1.0 - _GRID_SLACK):
        raise ExtractionError(
            f"the sweep {f[0]:g} to {f[-1]:g} Hz does not cover the band {lo:g} to {hi:g} Hz"
        )
    i0 = max(int(np.searchsorted(f, lo, side="right")) - 1, 0)
    i1 = min(int(np.searchsorted(f, hi, side="left")), f.size - 1)
    if i1 - i0 < 1:
        raise ExtractionError("the sweep has no step across the band")
    ppd = _points_per_decade(f[i0 : i1 + 1])
    if ppd < NOISE_POINTS_PER_DECADE * (1.0 - _GRID_SLACK):
        raise ExtractionError(
            f"the noise sweep has {ppd:.1f} points a decade at its coarsest in the band; "
            f"at least {NOISE_POINTS_PER_DECADE} are required"
        )
    s = d * d
    inside = (f > lo) & (f < hi)
    fb = np.concatenate(([lo], f[inside], [hi]))
    sb = np.concatenate(([np.interp(lo, f, s)], s[inside], [np.interp(hi, f, s)]))
    return math.sqrt(float(np.trapezoid(sb, fb)))


def within(f0: float, target: float, tol: float = 0.10) -> bool:
    """True when (1 - tol) F <= f0 <= (1 + tol) F, F = target (0.9 F to 1.1 F by default)."""
    value = _scalar("f0", f0)
    ref = _scalar("target", target)
    tol = _scalar("tol", tol)
    if ref <= 0:
        raise ExtractionError(f"target must be positive, got {ref:g}")
    if tol < 0:
        raise ExtractionError(f"tol must not be negative, got {tol:g}")
    return (1.0 - tol) * ref <= value <= (1.0 + tol) * ref


def _sorted_pairs(values: Mapping | Iterable, what: str) -> list[tuple[Any, float]]:
    """(key, value) pairs sorted by key; values checked to be finite reals."""
    if isinstance(values, Mapping):
        items = list(values.items())
    else:
        items = []
        for item in values:
            if isinstance(item, (str, bytes)) or not isinstance(item, Iterable):
                raise ExtractionError(f"{what}: each entry must be a (key, value) pair, got {item!r}")
            pair = tuple(item)
            if len(pair) != 2:
                raise ExtractionError(f"{what}: each entry must be a (key, value) pair, got {item!r}")
            items.append(pair)
    if not items:
        raise ExtractionError(f"{what}: no values given")
    try:
        items.sort(key=lambda kv: kv[0])
    except TypeError as exc:
        raise ExtractionError(f"{what}: keys cannot be ordered ({exc})") from None
    pairs = []
    for n, (key, value) in enumerate(items):
        if n and not key < items[n - 1][0] and not items[n - 1][0] < key:
            raise ExtractionError(f"{what}: key {key!r} appears more than once")
        if isinstance(value, (bool, np.bool_)) or not isinstance(value, numbers.Real):
            raise ExtractionError(f"{what}: value for {key!r} is not a real number: {value!r}")
        number = float(value)
        if not math.isfinite(number):
            raise ExtractionError(f"{what}: value for {key!r} is not finite: {number}")
        pairs.append((key, number))
    return pairs


def worst_case(values: Mapping | Iterable, worst: str = "max") -> tuple[Any, float]:
    """(key, value) with the largest value (worst='max') or the smallest (worst='min').

    values is a dict or a sequence of (key, value) pairs. Pairs are taken in
    sorted key order and a tie goes to the first key, so the result does not
    depend on the input order. Empty input, repeated keys and non-finite
    values raise ExtractionError.
    """
    if worst not in ("max", "min"):
        raise ExtractionError(f"worst must be 'max' or 'min', got {worst!r}")
    pairs = _sorted_pairs(values, "worst_case")
    best = pairs[0]
    for pair in pairs[1:]:
        if (pair[1] > best[1]) if worst == "max" else (pair[1] < best[1]):
            best = pair
    return best


def nearest(values: Mapping | Iterable, target: float) -> tuple[Any, float]:
    """(key, value) minimising |value - target|.

    Same input rules as worst_case; a tie goes to the first key in sorted
    order.
    """
    ref = _scalar("target", target)
    pairs = _sorted_pairs(values, "nearest")
    best = pairs[0]
    for pair in pairs[1:]:
        if abs(pair[1] - ref) < abs(best[1] - ref):
            best = pair
    return best


@dataclass(frozen=True)
class Miss:
    """The worst miss of a span: its size in percent, where it lies, and the codes around it.

    below and above are the keys of the nearest values under and over `at` (None where the span's
    end lies beyond every value)."""

    pct: float
    at: float
    below: Any
    above: Any


def worst_miss(values: Mapping | Iterable, lo: float, hi: float) -> Miss:
    """The largest distance from any x in [lo, hi] to the nearest value, as |v / x - 1| x 100.

    For x between two neighbouring values a < b, min(1 - a/x, b/x - 1) peaks at x = (a + b)/2,
    where it is (b - a)/(a + b); below the smallest value it falls with x, above the largest it
    rises. So the maximum lies at lo, at hi, or at a midpoint inside the span, and those points are
    the only ones evaluated. Values outside the span still count (a value just under lo covers lo).
    Same input rules as worst_case; values must be positive and lo < hi.
    """
    lo = _scalar("lo", lo)
    hi = _scalar("hi", hi)
    if not 0 < lo < hi:
        raise ExtractionError(f"the span must satisfy 0 < lo < hi, got {lo:g} to {hi:g}")
    pairs = sorted(_sorted_pairs(values, "worst_miss"), key=lambda kv: kv[1])
    if pairs[0][1] <= 0:
        raise ExtractionError(f"worst_miss: values must be positive, got {pairs[0][1]:g} for {pairs[0][0]!r}")
    v = np.array([p[1] for p in pairs])
    points = [lo, hi] + [(a + b) / 2 for a, b in zip(v[:-1], v[1:]) if lo < (a + b) / 2 < hi]
    best_x, best = lo, -1.0
    for x in points:
        m = float(np.min(np.abs(v / x - 1.0)))
        if m > best:
            best_x, best = x, m
    under = [k for k, val in pairs if val <= best_x]
    over = [k for k, val in pairs if val > best_x]
    return Miss(pct=100.0 * best, at=best_x, below=under[-1] if under else None,
                above=over[0] if over else None)


def dnl_lsb(currents: Any) -> np.ndarray:
    """Differential non-linearity of a DAC, in LSB, from its output at codes 0, 1, ... N-1.

    The LSB is the end-point step (I(N-1) - I(0)) / (N - 1); DNL(n) = (I(n+1) - I(n)) / LSB - 1 for
    n = 0 .. N-2. Fewer than three codes, a value that is not finite, or outputs that do not rise from
    the first code to the last raise ExtractionError.
    """
    i = _vector("currents", currents)
    if len(i) < 3:
        raise ExtractionError(f"currents: at least 3 codes are needed, got {len(i)}")
    lsb = (i[-1] - i[0]) / (len(i) - 1)
    if not lsb > 0:
        raise ExtractionError(f"currents: the output does not rise from the first code to the last ({i[0]:g} to {i[-1]:g})")
    return np.diff(i) / lsb - 1.0
