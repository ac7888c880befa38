"""The command benches' code searches, in which the model picks the codes and the transistors decide."""

from __future__ import annotations

import os
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .blocks import at_temperature, build
from .extract import Bandpass, nearest, within
from .sim import Code, Corner, SimulationError, jobs, sweep

WINDOW = 0.10
# The model's largest f0 error against the transistors over both ranges and the three corners was
# 0.63% on the extracted core; the searches allow 1%, three times over at each window edge.
MODEL_F0_ERROR = 0.01
EDGE = 3 * MODEL_F0_ERROR
# The model's Q error was at most 0.46%: a code whose model Q is 2% (of 2) further from 2 than the
# best code's cannot be the transistors' Q-nearest-2 code.
Q_MARGIN = 0.02

# The eight Q-nearest-2 codes of the gain and drift rows: (target f0 in Hz, range).
EIGHT_TARGETS = ((1000.0, 0), (2000.0, 0), (4000.0, 0), (8000.0, 0),
                 (8000.0, 1), (16000.0, 1), (32000.0, 1), (64000.0, 1))

# A full search (for a comparison run) simulates every code whose model f0 lies within 20% of its target
FULL_SPAN = 0.20

# The f0 scan of the model bench: every f0 of a map times 0.95 to 1.05 in steps of 0.25%.
SCAN = tuple(0.95 + 0.0025 * k for k in range(41))


def in_window(figures: dict[Code, Bandpass], target: float, rng: int, tol: float = WINDOW,
              scale: float = 1.0) -> dict[Code, Bandpass]:
    """The codes of range rng whose f0 (times scale) lies within tol of target."""
    return {k: bp for k, bp in figures.items() if k[2] == rng and within(bp.f0_hz * scale, target, tol)}


def q_nearest(figures: dict[Code, Bandpass], target: float, rng: int, scale: float = 1.0) -> Code | None:
    """The code within 10% of target whose Q is nearest 2 (a tie goes to the lowest code), or None."""
    inside = in_window(figures, target, rng, scale=scale)
    if not inside:
        return None
    return nearest({k: bp.q for k, bp in inside.items()}, 2.0)[0]


def candidates(model: dict[Code, Bandpass], target: float, rng: int) -> list[Code]:
    """The codes that a Q-nearest-2 search simulates, from the model's figures."""
    wide = in_window(model, target, rng, WINDOW + EDGE)
    sure = in_window(model, target, rng, WINDOW - EDGE)
    if not sure:
        return sorted(wide)
    best = min(abs(bp.q - 2.0) for bp in sure.values())
    return sorted(k for k, bp in wide.items() if abs(bp.q - 2.0) <= best + 2.0 * Q_MARGIN)


def gain_scan(figures: dict[Code, Bandpass], targets=EIGHT_TARGETS, scales=SCAN):
    """The lowest and highest peak gain of the Q-nearest-2 codes of targets, with every f0 of the map
    times each scale: ((gain, scale, target, rng, code) of the lowest, the same of the highest, and the
    (scale, target, rng) where a window holds no code)."""
    rows, empty = [], []
    for scale in scales:
        for target, rng in targets:
            code = q_nearest(figures, target, rng, scale)
            if code is None:
                empty.append((scale, target, rng))
            else:
                rows.append((figures[code].peak_gain_db, scale, target, rng, code))
    if not rows:
        raise SimulationError("the gain scan found no code in any window")
    return min(rows), max(rows), empty


def model_figures(c: Corner, folder: Path, log, temp: float | None = None) -> dict[Code, Bandpass]:
    """The model of all 2048 codes at the corner of c (at temp, where given), from its own block runs."""
    return build(c if temp is None else at_temperature(c, temp), folder, log).bandpass()


class CodeSearch:
    """Simulated codes of one bench run at one temperature (None: the corner's own), chosen by the model."""

    def __init__(self, folder: Path, model: dict[Code, Bandpass], temp: float | None = None, log=print,
                 full: bool = False):
        self.folder = folder
        self.model = model
        self.temp = temp
        self.log = log
        self.full = full
        self.sims: dict[Code, Bandpass | str] = {}

    def simulate(self, codes: list[Code], tag: str) -> None:
        new = [c for c in dict.fromkeys(codes) if c not in self.sims]
        if new:
            self.sims.update(sweep(new, self.folder / tag, self.temp))

    def inside(self, target: float, rng: int) -> dict[Code, Bandpass]:
        return in_window({k: bp for k, bp in self.sims.items() if isinstance(bp, Bandpass)}, target, rng)

    def _show(self, inside: dict[Code, Bandpass]) -> None:
        for c in sorted(inside):
            bp = inside[c]
            self.log(f"#   code n1 {c[0]:2d} n4 {c[1]:2d}: f0 {bp.f0_hz:9.1f} Hz, Q {bp.q:5.2f}, "
                     f"gain {bp.peak_gain_db:6.2f} dB")

    def window(self, target: float, rng: int) -> dict[Code, Bandpass]:
        """Every code of range rng whose simulated f0 lies within 10% of target."""
        wide = sorted(in_window(self.model, target, rng, WINDOW + EDGE))
        self.simulate(wide, f"win_r{rng}_{int(target)}")
        inside = self.inside(target, rng)
        self.log(f"# window {target:.0f} Hz, range {rng}: {len(wide)} codes simulated (model within "
                 f"{100 * (WINDOW + EDGE):.0f}%), {len(inside)} within 10%")
        self._show(inside)
        if not inside:
            raise SimulationError(f"no code of range {rng} lies within 10% of {target:.0f} Hz")
        return inside

    def q_nearest_2(self, target: float, rng: int) -> tuple[Code, Bandpass]:
        """The code within 10% of target whose Q is nearest 2, and its figures."""
        if self.full:
            chosen = sorted(in_window(self.model, target, rng, FULL_SPAN))
        else:
            chosen = candidates(self.model, target, rng)
        self.simulate(chosen, f"cand_r{rng}_{int(target)}")
        inside = {k: self.sims[k] for k in chosen if isinstance(self.sims[k], Bandpass)
                  and within(self.sims[k].f0_hz, target)}
        if not inside:
            wide = sorted(in_window(self.model, target, rng, WINDOW + EDGE))
            self.log(f"# window {target:.0f} Hz, range {rng}: no candidate inside, the whole widened window simulated")
            self.simulate(wide, f"wide_r{rng}_{int(target)}")
            inside = {k: self.sims[k] for k in wide if isinstance(self.sims[k], Bandpass)
                      and within(self.sims[k].f0_hz, target)}
        self.log(f"# window {target:.0f} Hz, range {rng}: {len(chosen)} candidates from the model"
                 f"{' (full search, model within 20%)' if self.full else ''}, "
                 f"{len(inside)} simulated codes within 10%")
        self._show(inside)
        if not inside:
            raise SimulationError(f"no code of range {rng} lies within 10% of {target:.0f} Hz")
        code, _ = nearest({k: bp.q for k, bp in inside.items()}, 2.0)
        bp = inside[code]
        self.log(f"# the {target / 1000:g} kHz code: n1 {code[0]}, n4 {code[1]}, range {rng}: "
                 f"f0 {bp.f0_hz:.1f} Hz, Q {bp.q:.3f}, gain {bp.peak_gain_db:.2f} dB")
        return code, bp


def searcher(c: Corner, tag: str, log=print, temp: float | None = None, full: bool = False) -> CodeSearch:
    """A code search of this run: the model at the run's corner (at temp, where given), then the search."""
    model = model_figures(c, c.folder / f"{tag}_model", lambda s: log(f"# model: {s}"), temp)
    return CodeSearch(c.folder / tag, model, temp, log, full)


def measure_targets(c: Corner, targets: dict, measure) -> dict:
    """The Q-nearest-2 code of each target {tag: (f0 in Hz, range)}, found on one model, then
    measure(c, tag, code, f0) of every code side by side: {tag: what measure returned}."""
    search = searcher(c, "search")
    codes = {tag: search.q_nearest_2(target, rng) for tag, (target, rng) in targets.items()}
    with ThreadPoolExecutor(max_workers=min(jobs(), len(codes))) as pool:
        futures = {tag: pool.submit(measure, c, tag, code, bp.f0_hz) for tag, (code, bp) in codes.items()}
        return {tag: fut.result() for tag, fut in futures.items()}


def q_nearest_2(target: float, rng: int, c: Corner, tag: str, log=print) -> tuple[Code, Bandpass]:
    """The code within 10% of target whose Q is nearest 2, and its figures (one search)."""
    return searcher(c, tag, log).q_nearest_2(target, rng)


def full_search() -> bool:
    """True where the run asks for a full search (`signoff sim ... --at full=1`), for a comparison."""
    value = os.environ.get("SIGNOFF_FULL", "0")
    try:
        return float(value) != 0
    except ValueError as err:
        raise SimulationError(f"SIGNOFF_FULL is {value!r}, not a number") from err
