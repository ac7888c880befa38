"""The trim search that the command benches share (the specification, section 'How each row is
measured': 'the 4 kHz code', 'the 16 kHz code', 'the 32 kHz code').

The search simulates the 32 diagonal codes of the range, then uses the geometric-mean estimate
f0(n1, n4) ~ sqrt(f0(n1, n1) f0(n4, n4)) only to choose which off-diagonal codes to simulate: every
code whose estimate lies within 20% of the target. The chosen figures all come from transistor
simulations of the codes themselves. A window that holds no simulated code is an error.
"""

from __future__ import annotations

import math
from pathlib import Path

from .extract import Bandpass, nearest, within
from .sim import Code, SimulationError, sweep

# Estimates within this share of the target are simulated; the window itself is 10%.
CANDIDATE_SPAN = 0.20


def diagonal(rng: int) -> list[Code]:
    return [(n, n, rng) for n in range(32)]


def estimate(diag: dict[Code, Bandpass | str], n1: int, n4: int, rng: int) -> float | None:
    """Geometric-mean estimate of f0 for (n1, n4) from the diagonal codes; None where one is missing."""
    a, b = diag.get((n1, n1, rng)), diag.get((n4, n4, rng))
    if not isinstance(a, Bandpass) or not isinstance(b, Bandpass):
        return None
    return math.sqrt(a.f0_hz * b.f0_hz)


def candidates(diag: dict[Code, Bandpass | str], rng: int, target: float) -> list[Code]:
    out = []
    for n1 in range(32):
        for n4 in range(32):
            est = estimate(diag, n1, n4, rng)
            if est is not None and abs(est / target - 1) <= CANDIDATE_SPAN:
                out.append((n1, n4, rng))
    return out


def window(target: float, rng: int, folder: Path, temp: float | None = None,
           log=print) -> dict[Code, Bandpass]:
    """Every simulated code of range rng whose f0 lies within 10% of target."""
    diag = sweep(diagonal(rng), folder / f"diag_r{rng}", temp)
    cand = candidates(diag, rng, target)
    found = sweep(cand, folder / f"cand_r{rng}_{int(target)}", temp) if cand else {}
    found.update(diag)
    inside = {c: bp for c, bp in found.items() if isinstance(bp, Bandpass) and within(bp.f0_hz, target)}
    log(f"# window {target:.0f} Hz, range {rng}: {len(cand)} candidates simulated, {len(inside)} codes within 10%")
    for c in sorted(inside):
        bp = inside[c]
        log(f"#   code n1 {c[0]:2d} n4 {c[1]:2d}: f0 {bp.f0_hz:9.1f} Hz, Q {bp.q:5.2f}, gain {bp.peak_gain_db:6.2f} dB")
    if not inside:
        raise SimulationError(f"no code of range {rng} lies within 10% of {target:.0f} Hz")
    return inside


def q_nearest_2(target: float, rng: int, folder: Path, temp: float | None = None,
                log=print) -> tuple[Code, Bandpass]:
    """The code within 10% of target whose Q is nearest 2, and its figures."""
    inside = window(target, rng, folder, temp, log)
    code, _ = nearest({c: bp.q for c, bp in inside.items()}, 2.0)
    bp = inside[code]
    log(f"# the {target/1000:g} kHz code: n1 {code[0]}, n4 {code[1]}, range {rng}: "
        f"f0 {bp.f0_hz:.1f} Hz, Q {bp.q:.3f}, gain {bp.peak_gain_db:.2f} dB")
    return code, bp
