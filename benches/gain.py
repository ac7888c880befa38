"""Peak gain at the eight Q-nearest-2 codes of 1 to 8 kHz and 8 to 64 kHz."""

import sys

from espira.bench import figure, main, note
from espira.extract import worst_case
from espira.search import EIGHT_TARGETS, full_search, searcher
from espira.sim import SimulationError, corner

# The foot of each range alone, for the crossings (make crossings)
FOOT = ((1000.0, 0), (8000.0, 1))


def run():
    c = corner()
    args = sys.argv[1:]
    if args not in ([], ["foot"]):
        raise SimulationError(f"unknown argument {args}; the bench takes none or 'foot'")
    targets = FOOT if args else EIGHT_TARGETS
    search = searcher(c, "search", full=full_search())
    gains = {}
    for target, rng in targets:
        code, bp = search.q_nearest_2(target, rng)
        gains[(rng, target)] = bp.peak_gain_db
        note(f"{target / 1000:g} kHz, range {rng}: code n1 {code[0]} n4 {code[1]}, f0 {bp.f0_hz:.1f} Hz, "
             f"Q {bp.q:.3f}, peak gain {bp.peak_gain_db:.2f} dB")
        if not 10.0 <= bp.peak_gain_db <= 14.0:
            note(f"miss: the {target / 1000:g} kHz code of range {rng} (n1 {code[0]} n4 {code[1]}) has "
                 f"peak gain {bp.peak_gain_db:.2f} dB, outside 10 to 14 dB")
    lo_key, lo = worst_case(gains, "min")
    hi_key, hi = worst_case(gains, "max")
    note(f"lowest peak gain {lo:.2f} dB at {lo_key[1] / 1000:g} kHz (range {lo_key[0]}); "
         f"highest {hi:.2f} dB at {hi_key[1] / 1000:g} kHz (range {hi_key[0]})")
    figure("peak_gain_min_db", lo)
    figure("peak_gain_max_db", hi)


if __name__ == "__main__":
    main(run)
