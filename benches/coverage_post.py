"""Figures of the coverage deck: each range's ends, its worst miss and the codes that miss."""

import os
from pathlib import Path

from espira.bench import figure, main, note
from espira.extract import ExtractionError, bandpass, worst_case, worst_miss
from espira.rawfile import read_raw
from espira.sim import SimulationError

LIMITS = {0: (1000.0, 8000.0), 1: (8000.0, 64000.0)}
FOOT = [(a, b) for a in range(8) for b in range(8) if a != b]
TAIL_VSD_MIN = 0.080   # V: the tail DAC's 95% compliance at slow_cold
CM_ERR_MAX = 0.025     # V: vout's common mode against vcm


def saturated(op) -> str | None:
    """Why a code's operating point counts as saturated, or None."""
    vsd = float(op["tail_vsd"][0])
    cm = float(op["cm_err"][0])
    why = []
    if vsd < TAIL_VSD_MIN:
        why.append(f"tail DAC at {vsd * 1e3:.0f} mV")
    if abs(cm) > CM_ERR_MAX:
        why.append(f"vout common mode {cm * 1e3:+.0f} mV from vcm")
    return ", ".join(why) or None


def ac_plots(path: Path, count: int):
    plots = [p for p in read_raw(path) if "ac" in p.plotname.lower()]
    if len(plots) != count:
        raise SimulationError(f"{path.name} holds {len(plots)} AC plots, not {count}")
    return plots


def figures(rng: int, code, plot):
    """The code's bandpass figures, or None (listed as a miss) where the sweep holds no peak."""
    try:
        bp = bandpass(plot.scale, plot["v(outp)"] - plot["v(outn)"])
    except ExtractionError as err:
        note(f"range {rng} code n1 {code[0]} n4 {code[1]}: no bandpass figure ({err})")
        note(f"miss: range {rng} code n1 {code[0]} n4 {code[1]} has no bandpass peak in the sweep")
        return None
    note(f"range {rng} code n1 {code[0]:2d} n4 {code[1]:2d}: f0 {bp.f0_hz:10.1f} Hz, Q {bp.q:5.2f}, "
         f"gain {bp.peak_gain_db:6.2f} dB")
    return bp


def run():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    for rng in (0, 1):
        plots = ac_plots(folder / f"coverage_r{rng}.raw", 32)
        foot = ac_plots(folder / f"coverage_foot_r{rng}.raw", len(FOOT))
        ops = [p for p in read_raw(folder / f"coverage_op_r{rng}.raw") if "operating" in p.plotname.lower()]
        if len(ops) != 32:
            raise SimulationError(f"coverage_op_r{rng}.raw holds {len(ops)} operating points, not 32")
        diag = {}
        prev = None
        for n, plot in enumerate(plots):
            sat = saturated(ops[n])
            if sat:
                note(f"miss: range {rng} code {n} saturates ({sat})")
            bp = figures(rng, (n, n), plot)
            if bp is None:
                prev = None
                continue
            diag[n] = bp.f0_hz
            if prev is not None and bp.f0_hz <= prev:
                note(f"miss: range {rng} code {n} f0 {bp.f0_hz:.1f} Hz does not rise above code {n - 1}")
            prev = bp.f0_hz
        if not diag:
            raise SimulationError(f"range {rng}: no diagonal code has a bandpass figure")
        every = {(n, n): f for n, f in diag.items()}
        for code, plot in zip(FOOT, foot):
            bp = figures(rng, code, plot)
            if bp is not None:
                every[code] = bp.f0_hz
        lo_n, lo = worst_case(diag, "min")
        hi_n, hi = worst_case(diag, "max")
        lo_lim, hi_lim = LIMITS[rng]
        if lo > lo_lim:
            note(f"miss: range {rng} lowest f0 {lo:.1f} Hz (code {lo_n}) above {lo_lim:g} Hz")
        if hi < hi_lim:
            note(f"miss: range {rng} highest f0 {hi:.1f} Hz (code {hi_n}) below {hi_lim:g} Hz")
        m = worst_miss(every, lo_lim, hi_lim)
        around = ", ".join(f"n1 {k[0]} n4 {k[1]} ({every[k]:.1f} Hz)" for k in (m.below, m.above) if k is not None)
        note(f"range {rng}: {len(every)} codes simulated; worst miss {m.pct:.2f}% at {m.at:.1f} Hz, "
             f"between {around}")
        if m.pct > 10.0:
            note(f"miss: range {rng} leaves {m.at:.1f} Hz {m.pct:.2f}% from every simulated code")
        figure(f"r{rng}_f0_lowest_hz", lo)
        figure(f"r{rng}_f0_highest_hz", hi)
        figure(f"r{rng}_worst_miss_pct", m.pct)


if __name__ == "__main__":
    main(run)
