"""f0 drift from 0 to 70 C at the eight Q-nearest-2 codes."""

from espira.bench import figure, main, note
from espira.extract import Bandpass, worst_case
from espira.search import EIGHT_TARGETS, full_search, searcher
from espira.sim import SimulationError, corner, reference_at, sweep

# The codes are chosen at 27 C and kept at the other temperatures.
TEMPS = (27.0, 0.0, 70.0)


def run():
    c = corner()
    for t in TEMPS:
        tsim, iref = reference_at(t, c.folder / "ref", f"ref_{int(t)}")
        note(f"temperature set {t:g} C, simulator {tsim:.2f} C, reference {iref * 1e9:.2f} nA "
             f"(PTAT: {100 * (tsim + 273.15) / 300.15:.2f} nA)")
        if abs(tsim - t) > 0.01 or abs(iref / (100e-9 * (tsim + 273.15) / 300.15) - 1) > 1e-3:
            raise SimulationError(f"the circuit does not run at {t} C with the PTAT reference")
    search = searcher(c, "search", temp=27.0, full=full_search())
    chosen = [search.q_nearest_2(target, rng)[0] for target, rng in EIGHT_TARGETS]
    base = search.sims
    drifts = {}
    for t in TEMPS[1:]:
        at = sweep(chosen, c.folder / f"t{int(t)}", temp=t)
        for code in chosen:
            b, a = base[code], at[code]
            if not isinstance(a, Bandpass) or not isinstance(b, Bandpass):
                raise SimulationError(f"code {code} has no f0 at {t} C: {a if isinstance(b, Bandpass) else b}")
            d = 100.0 * abs(a.f0_hz / b.f0_hz - 1.0)
            drifts[(code, t)] = d
            note(f"code n1 {code[0]} n4 {code[1]} range {code[2]}: f0 {b.f0_hz:.1f} Hz at 27 C, "
                 f"{a.f0_hz:.1f} Hz at {t:g} C, drift {d:.2f}%")
            if d > 8.0:
                note(f"miss: code n1 {code[0]} n4 {code[1]} range {code[2]} drifts {d:.2f}% at {t:g} C")
    (code, t), worst = worst_case(drifts, "max")
    note(f"largest drift {worst:.2f}% at code n1 {code[0]} n4 {code[1]} range {code[2]}, {t:g} C")
    figure("f0_drift_pct", worst)


if __name__ == "__main__":
    main(run)
