"""Mean supply current at the 16 kHz code of range 1 and the 4 kHz code of range 0."""

import numpy as np

from espira.bench import figure, main, note
from espira.search import measure_targets
from espira.sim import SimulationError, corner, transient

TSTOP = 5e-3
TSTEP = 5e-6
TARGETS = {"16k": (16000.0, 1, "idd_ua", 4.0), "4k": (4000.0, 0, "idd_4k_ua", 0.5)}


def measure(c, tag, code, f0) -> float:
    _, rng, _, limit = TARGETS[tag]
    # the reference current comes from the bench's own source, so Vdd's current leaves it out
    plot = transient(code, 0.0, 1e3, TSTOP, TSTEP, "i(vdd)", c.folder / "tran", f"idd_{tag}")
    t, i = plot.scale, -np.real(plot["i(vdd)"])
    keep = t >= TSTOP - 1e-3
    if keep.sum() < 50:
        raise SimulationError("too few time points in the last millisecond")
    mean = np.trapezoid(i[keep], t[keep]) / (t[keep][-1] - t[keep][0])
    note(f"code n1 {code[0]} n4 {code[1]} range {rng} (f0 {f0:.1f} Hz): mean supply current "
         f"{mean * 1e6:.3f} uA over 4 to 5 ms")
    if mean > limit * 1e-6:
        note(f"miss: supply current {mean * 1e6:.3f} uA above {limit:g} uA")
    return mean * 1e6


def run():
    c = corner()
    if abs(c.vdd - 1.2) > 1e-9 or abs(c.temp - 27.0) > 1e-9:
        raise SimulationError(f"idd runs at 1.2 V and 27 C; this run is at {c.vdd} V and {c.temp} C")
    results = measure_targets(c, {tag: TARGETS[tag][:2] for tag in TARGETS}, measure)
    for tag in TARGETS:
        figure(TARGETS[tag][2], results[tag])


if __name__ == "__main__":
    main(run)
