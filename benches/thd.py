"""THD of 20 mVpp at the measured f0 of the 4 kHz, 8 kHz and 64 kHz codes."""

import sys

from espira.bench import figure, main, note
from espira.extract import thd_db
from espira.search import measure_targets
from espira.sim import SimulationError, corner, transient

VIN_PP = 0.020      # differential, peak to peak
SETTLE = 12         # periods before the window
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
