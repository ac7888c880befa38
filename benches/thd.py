"""thd: THD of a 20 mVpp differential sine at the measured f0 of three Q-nearest-2 codes.

The 4 kHz code of range 0 gives thd_db (the specification, section 'How each row is measured':
thd.thd_db). The 8 kHz code of range 0 gives thd_8k_db, where the followers run at their range-0
bias, and the 64 kHz code of range 1 gives thd_64k_db, the follower at the top of range 1 (design
review of the first cut, R2). One argument (4k, 8k or 64k) runs that target alone. Harmonics 2 to 5,
from a window of whole periods after at least 10 periods of settling."""

import sys

from espira.bench import figure, main, note
from espira.extract import thd_db
from espira.search import measure_targets
from espira.sim import SimulationError, corner, transient

VIN_PP = 0.020      # differential, peak to peak
SETTLE = 12         # periods before the window (the specification asks for at least 10)
WINDOW = 8          # whole periods in the window
POINTS = 256        # time steps a period
TARGETS = {"4k": (4000.0, 0, "thd_db", -40.0), "8k": (8000.0, 0, "thd_8k_db", -45.0),
           "64k": (64000.0, 1, "thd_64k_db", -40.0)}


def measure(c, tag, code, f0) -> float:
    _, rng, _, limit = TARGETS[tag]
    plot = transient(code, VIN_PP, f0, (SETTLE + WINDOW) / f0, 1.0 / (f0 * POINTS),
                     "v(outp) v(outn)", c.folder / "tran", f"thd_{tag}")
    v = plot["v(outp)"] - plot["v(outn)"]
    thd = thd_db(plot.scale, v, f0, settle_periods=SETTLE, window_periods=WINDOW)
    note(f"{VIN_PP * 1e3:g} mVpp differential at {f0:.1f} Hz, code n1 {code[0]} n4 {code[1]} range {rng}: "
         f"THD {thd:.2f} dB")
    if thd > limit:
        note(f"miss: THD {thd:.2f} dB above {limit:g} dB at code n1 {code[0]} n4 {code[1]} range {rng}")
    return thd


def run():
    c = corner()
    tags = sys.argv[1:] or list(TARGETS)
    if any(tag not in TARGETS for tag in tags) or len(tags) > 1 and sys.argv[1:]:
        raise SimulationError(f"unknown argument {sys.argv[1:]}; give one of {list(TARGETS)} or none")
    results = measure_targets(c, {tag: TARGETS[tag][:2] for tag in tags}, measure)
    for tag in tags:
        figure(TARGETS[tag][2], results[tag])


if __name__ == "__main__":
    main(run)
