"""f0, Q and peak gain of one fixed code, one mismatch sample a run."""

from espira.bench import figure, main, note
from espira.sim import SimulationError, corner, sweep

# (n1, n4, rng): the 4 kHz Q-nearest-2 code of `signoff sim signoff/espira.toml drift --corner tt`
# (extracted c4_core, the other blocks schematic, with the grid of the foot and the wire-load
# estimates, 2026-12-23): f0 4230.9 Hz, Q 2.006, peak gain 11.88 dB.
CODE = (11, 13, 0)


def run():
    c = corner()
    if None in CODE:
        raise SimulationError("the bench's fixed code is not set")
    bp = sweep([CODE], c.folder / "ac")[CODE]
    if isinstance(bp, str):
        raise SimulationError(f"code n1 {CODE[0]} n4 {CODE[1]} range {CODE[2]}: {bp}")
    note(f"code n1 {CODE[0]} n4 {CODE[1]} range {CODE[2]}: f0 {bp.f0_hz:.1f} Hz, Q {bp.q:.3f}, "
         f"peak gain {bp.peak_gain_db:.2f} dB")
    figure("f0_hz", bp.f0_hz)
    figure("q", bp.q)
    figure("peak_gain_db", bp.peak_gain_db)


if __name__ == "__main__":
    main(run)
