"""The trim search that the command benches share (the specification, section 'How each row is
measured': 'the 4 kHz code', 'the 16 kHz code', the eight Q-nearest-2 codes of the gain row).

A search simulates the 32 diagonal codes of a range, then uses an estimate only to choose which
off-diagonal codes to simulate: f0 follows sqrt(gm1 gm4), so

    f0(n1, n4) ~ sqrt(f0(n1, n1) f0(n4, n4)) x (I1(n1) I4(n4) / (I1(n4) I4(n1)))^(1/4),

the geometric mean of two diagonal codes corrected for the two DACs' code laws (espira.codes),
exact on the diagonal. Every code whose estimate lies within 20% of the target is simulated; the
window itself is 10%. Every chosen figure comes from a transistor simulation of the code itself.
A window that holds no simulated code is an error. One CodeSearch keeps what it has simulated, so
that a bench searching several targets simulates each code once; benches share nothing.
"""

from __future__ import annotations

import math
from pathlib import Path

from .codes import CODES, i1_rel, i4_rel
from .extract import Bandpass, nearest, within
from .sim import Code, SimulationError, sweep

# Estimates within this share of the target are simulated; the window itself is 10%.
CANDIDATE_SPAN = 0.20

# The eight Q-nearest-2 codes of the gain and drift rows: (target f0 in Hz, range).
EIGHT_TARGETS = ((1000.0, 0), (2000.0, 0), (4000.0, 0), (8000.0, 0),
                 (8000.0, 1), (16000.0, 1), (32000.0, 1), (64000.0, 1))


def diagonal(rng: int) -> list[Code]:
    return [(n, n, rng) for n in CODES]


def estimate(diag: dict[Code, Bandpass | str], n1: int, n4: int, rng: int) -> float | None:
    """The estimate above for (n1, n4) from the diagonal codes; None where one is missing."""
    a, b = diag.get((n1, n1, rng)), diag.get((n4, n4, rng))
    if not isinstance(a, Bandpass) or not isinstance(b, Bandpass):
        return None
    law = (i1_rel(n1) * i4_rel(n4) / (i1_rel(n4) * i4_rel(n1))) ** 0.25
    return math.sqrt(a.f0_hz * b.f0_hz) * law


def candidates(diag: dict[Code, Bandpass | str], rng: int, target: float) -> list[Code]:
    out = []
    for n1 in CODES:
        for n4 in CODES:
            est = estimate(diag, n1, n4, rng)
            if est is not None and abs(est / target - 1) <= CANDIDATE_SPAN:
                out.append((n1, n4, rng))
    return out


class CodeSearch:
    """Simulated codes of one bench run at one temperature (None: the corner's own)."""

    def __init__(self, folder: Path, temp: float | None = None, log=print):
        self.folder = folder
        self.temp = temp
        self.log = log
        self.sims: dict[Code, Bandpass | str] = {}

    def simulate(self, codes: list[Code], tag: str) -> None:
        new = [c for c in dict.fromkeys(codes) if c not in self.sims]
        if new:
            self.sims.update(sweep(new, self.folder / tag, self.temp))

    def window(self, target: float, rng: int) -> dict[Code, Bandpass]:
        """Every simulated code of range rng whose f0 lies within 10% of target."""
        self.simulate(diagonal(rng), f"diag_r{rng}")
        cand = candidates(self.sims, rng, target)
        self.simulate(cand, f"cand_r{rng}_{int(target)}")
        inside = {c: bp for c, bp in self.sims.items()
                  if c[2] == rng and isinstance(bp, Bandpass) and within(bp.f0_hz, target)}
        self.log(f"# window {target:.0f} Hz, range {rng}: {len(cand)} candidates, "
                 f"{len(inside)} simulated codes within 10%")
        for c in sorted(inside):
            bp = inside[c]
            self.log(f"#   code n1 {c[0]:2d} n4 {c[1]:2d}: f0 {bp.f0_hz:9.1f} Hz, Q {bp.q:5.2f}, "
                     f"gain {bp.peak_gain_db:6.2f} dB")
        if not inside:
            raise SimulationError(f"no code of range {rng} lies within 10% of {target:.0f} Hz")
        return inside

    def q_nearest_2(self, target: float, rng: int) -> tuple[Code, Bandpass]:
        """The code within 10% of target whose Q is nearest 2, and its figures."""
        inside = self.window(target, rng)
        code, _ = nearest({c: bp.q for c, bp in inside.items()}, 2.0)
        bp = inside[code]
        self.log(f"# the {target / 1000:g} kHz code: n1 {code[0]}, n4 {code[1]}, range {rng}: "
                 f"f0 {bp.f0_hz:.1f} Hz, Q {bp.q:.3f}, gain {bp.peak_gain_db:.2f} dB")
        return code, bp


def window(target: float, rng: int, folder: Path, temp: float | None = None,
           log=print) -> dict[Code, Bandpass]:
    """Every simulated code of range rng whose f0 lies within 10% of target (one search)."""
    return CodeSearch(folder, temp, log).window(target, rng)


def q_nearest_2(target: float, rng: int, folder: Path, temp: float | None = None,
                log=print) -> tuple[Code, Bandpass]:
    """The code within 10% of target whose Q is nearest 2, and its figures (one search)."""
    return CodeSearch(folder, temp, log).q_nearest_2(target, rng)
