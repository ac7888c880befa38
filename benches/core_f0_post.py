"""f0, Q and peak gain of the C4 core alone, from the core_f0 deck's AC sweep."""

import os
from pathlib import Path

from espira.bench import figure, main, note
from espira.extract import bandpass
from espira.rawfile import read_raw
from espira.sim import SimulationError


def run():
    path = Path(os.environ.get("SIGNOFF_DIR", ".")) / "core_f0.raw"
    plots = [p for p in read_raw(path) if "ac" in p.plotname.lower()]
    if len(plots) != 1:
        raise SimulationError(f"{path.name} holds {len(plots)} AC plots, not 1")
    plot = plots[0]
    bp = bandpass(plot.scale, plot["v(voutp)"] - plot["v(voutn)"])
    note(f"core alone, code 0 of range 0: f0 {bp.f0_hz:.1f} Hz, Q {bp.q:.3f}, gain {bp.peak_gain_db:.2f} dB")
    figure("f0_hz", bp.f0_hz)
    figure("q", bp.q)
    figure("peak_gain_db", bp.peak_gain_db)


if __name__ == "__main__":
    main(run)
