"""THD against input amplitude at the 4 kHz code, and the two limits of use that follow."""

from __future__ import annotations

import math
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from espira.bench import figure, main, note
from espira.extract import ExtractionError, thd_db
from espira.search import q_nearest_2
from espira.sim import corner, jobs, transient

AMPLITUDES_MVPP = (5, 10, 20, 50, 100, 200)   # differential input, peak to peak
THD_LIMIT_DB = -40.0
SETTLE = 12         # periods before the window, as in the thd bench
WINDOW = 8          # whole periods in the window
POINTS = 256        # time steps a period


def largest_at_or_under(amps, values, level: float) -> float:
    """The largest amplitude where values, interpolated linearly against log10 of the amplitude, is at
    or under level, found between the last sampled amplitude at or under level and the next one above.

    amps and values are paired lists in any order of amplitude. A level that every point exceeds, or
    that the last point (largest amplitude) still meets, has no crossing inside the span: that raises
    ExtractionError, never a number outside the sampled amplitudes."""
    a = np.asarray(amps, dtype=float)
    v = np.asarray(values, dtype=float)
    if a.ndim != 1 or a.shape != v.shape or a.size < 2:
        raise ExtractionError(f"need two or more paired amplitudes and values, got {a.shape} and {v.shape}")
    if not (np.all(np.isfinite(a)) and np.all(np.isfinite(v)) and math.isfinite(level)):
        raise ExtractionError("amplitudes, values and level must be finite")
    if np.any(a <= 0):
        raise ExtractionError("amplitudes must be positive (they are interpolated in log10)")
    order = np.argsort(a)
    a, v = a[order], v[order]
    if np.any(np.diff(a) == 0):
        raise ExtractionError("an amplitude appears more than once")
    under = np.flatnonzero(v <= level)
    if under.size == 0:
        raise ExtractionError(f"every point lies above {level:g} (from {a[0]:g} to {a[-1]:g}): "
                              "no crossing inside the swept span")
    i = int(under[-1])
    if i == a.size - 1:
        raise ExtractionError(f"the largest amplitude {a[-1]:g} is still at or under {level:g}: "
                              "no crossing inside the swept span")
    x0, x1 = math.log10(a[i]), math.log10(a[i + 1])
    x = x0 + (level - v[i]) * (x1 - x0) / (v[i + 1] - v[i])
    return 10.0 ** x


# The second limit is the first channel's input whose output equals the first limit, so that a
# second channel in cascade stays at -40 dB. A limit outside the swept amplitudes fails the bench.
def limits_of_use(amps, thd, vout) -> tuple[float, float]:
    """(vin_max_thd40, vin_max_second_channel) from the input amplitudes, THD in dB and the output
    amplitudes (the same unit as the input's), as the module's docstring defines them."""
    vin40 = largest_at_or_under(amps, thd, THD_LIMIT_DB)
    vout_db = [20.0 * math.log10(x) if x > 0 else -math.inf for x in vout]
    if not all(math.isfinite(x) for x in vout_db):
        raise ExtractionError("an output amplitude is not positive")
    second = largest_at_or_under(amps, vout_db, 20.0 * math.log10(vin40))
    return vin40, second


def run():
    c = corner()
    code, bp = q_nearest_2(4000.0, 0, c, "t4k")
    f0 = bp.f0_hz
    note(f"the 4 kHz code: n1 {code[0]} n4 {code[1]} range {code[2]}, f0 {f0:.1f} Hz, Q {bp.q:.3f}, "
         f"peak gain {bp.peak_gain_db:.2f} dB")

    def one(mvpp: int) -> tuple[float, float]:
        plot = transient(code, mvpp * 1e-3, f0, (SETTLE + WINDOW) / f0, 1.0 / (f0 * POINTS),
                         "v(outp) v(outn)", c.folder / "tran", f"thd_amp_{mvpp}mvpp")
        t = plot.scale
        v = plot["v(outp)"] - plot["v(outn)"]
        thd = thd_db(t, v, f0, settle_periods=SETTLE, window_periods=WINDOW)
        inside = t >= t[-1] - WINDOW / f0
        return thd, float(np.max(v[inside]) - np.min(v[inside])) * 1e3

    with ThreadPoolExecutor(max_workers=jobs()) as pool:
        results = list(pool.map(one, AMPLITUDES_MVPP))
    thd = [r[0] for r in results]
    vout = [r[1] for r in results]
    for mvpp, d, o in zip(AMPLITUDES_MVPP, thd, vout):
        note(f"{mvpp} mVpp in at {f0:.1f} Hz: THD {d:.2f} dB, output {o:.2f} mVpp "
             f"({20 * math.log10(o / mvpp):.2f} dB)")
        figure(f"thd_db_{mvpp}mvpp", d)
        figure(f"vout_mvpp_{mvpp}mvpp", o)
    vin40, second = limits_of_use(AMPLITUDES_MVPP, thd, vout)
    note(f"THD at or under {THD_LIMIT_DB:g} dB up to {vin40:.2f} mVpp in; a second identical channel "
         f"stays there up to {second:.2f} mVpp into the first")
    figure("vin_max_mvpp_thd40", vin40)
    figure("vin_max_mvpp_second_channel", second)


if __name__ == "__main__":
    main(run)
