"""Figure printing and failure handling shared by the command benches."""

from __future__ import annotations

import math
import sys
import traceback

from .extract import ExtractionError
from .rawfile import RawFileError
from .sim import SimulationError


def figure(name: str, value: float) -> None:
    """Print one figure for signoff; a value that is not finite is an error, never a number."""
    if not math.isfinite(value):
        raise SimulationError(f"figure {name} is not a finite number ({value})")
    print(f"{name} = {value:.6g}", flush=True)


def bandpass_figures(bp) -> None:
    """Print the three figures of one code's bandpass (espira.extract.Bandpass): f0_hz, q, peak_gain_db."""
    figure("f0_hz", bp.f0_hz)
    figure("q", bp.q)
    figure("peak_gain_db", bp.peak_gain_db)


def note(text: str) -> None:
    print(f"# {text}", flush=True)


def main(run) -> None:
    """Run a bench function; any failure ends the bench with exit status 1 and a clear message."""
    try:
        run()
    except (SimulationError, ExtractionError, RawFileError) as err:
        print(f"bench failed, no figure printed: {err}", file=sys.stderr, flush=True)
        sys.exit(1)
    except Exception:  # a crash is a failure too, with its trace for the log
        traceback.print_exc()
        sys.exit(1)
