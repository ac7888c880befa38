"""thd: THD of a 20 mVpp differential sine at the measured f0 of a Q-nearest-2 code.

With no argument: the 4 kHz code of range 0, figure thd_db (the specification, section 'How each row
is measured': thd.thd_db). With the argument 64k: the 64 kHz code of range 1, figure thd_64k_db, a
row of the project's own (design review of the first cut, R2: the follower at the top of range 1).
With 8k: the 8 kHz code of range 0, figure thd_8k_db, where the followers run at their range-0 bias.
Harmonics 2 to 5, from a window of whole periods after at least 10 periods of settling."""

import sys

from espira.bench import figure, main, note
from espira.extract import thd_db
from espira.search import q_nearest_2
from espira.sim import SimulationError, corner, transient

VIN_PP = 0.020      # differential, peak to peak
SETTLE = 12         # periods before the window (the specification asks for at least 10)
WINDOW = 8          # whole periods in the window
POINTS = 256        # time steps a period
TARGETS = {"4k": (4000.0, 0, "thd_db", -40.0), "8k": (8000.0, 0, "thd_8k_db", -45.0),
           "64k": (64000.0, 1, "thd_64k_db", -40.0)}


def run():
    c = corner()
    tag = sys.argv[1] if len(sys.argv) > 1 else "4k"
    if tag not in TARGETS or len(sys.argv) > 2:
        raise SimulationError(f"unknown argument {sys.argv[1:]}; the targets are {list(TARGETS)}")
    target, rng, name, limit = TARGETS[tag]
    code, bp = q_nearest_2(target, rng, c, f"t{tag}")
    f0 = bp.f0_hz
    plot = transient(code, VIN_PP, f0, (SETTLE + WINDOW) / f0, 1.0 / (f0 * POINTS),
                     "v(outp) v(outn)", c.folder / "tran", f"thd_{tag}")
    v = plot["v(outp)"] - plot["v(outn)"]
    thd = thd_db(plot.scale, v, f0, settle_periods=SETTLE, window_periods=WINDOW)
    note(f"{VIN_PP * 1e3:g} mVpp differential at {f0:.1f} Hz, code n1 {code[0]} n4 {code[1]} range {rng}: "
         f"THD {thd:.2f} dB")
    if thd > limit:
        note(f"miss: THD {thd:.2f} dB above {limit:g} dB at code n1 {code[0]} n4 {code[1]} range {rng}")
    figure(name, thd)


if __name__ == "__main__":
    main(run)
