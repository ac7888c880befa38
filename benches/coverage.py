"""Coverage of both ranges, one ngspice process a range."""

from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from benches import coverage_post
from espira.bench import main
from espira.sim import SimulationError, corner, deck_head, run_deck

DECK = Path(__file__).with_name("coverage.sp")


def range_deck(c, rng: int) -> str:
    """The deck for one range, with the run's models and cells in place of its own includes."""
    lines = DECK.read_text().splitlines()
    body = "\n".join(ln for ln in lines[1:] if not ln.lower().startswith(".include"))
    if body.count("foreach r 0 1") != 1:
        raise SimulationError(f"{DECK} has no single 'foreach r 0 1' loop over the ranges")
    return deck_head(c, f"coverage, range {rng}") + body.replace("foreach r 0 1", f"foreach r {rng}") + "\n"


def run():
    c = corner()
    with ThreadPoolExecutor(max_workers=2) as pool:
        runs = [pool.submit(run_deck, range_deck(c, rng), c.folder, f"coverage_r{rng}_deck") for rng in (0, 1)]
        for r in runs:
            r.result()
    coverage_post.run()


if __name__ == "__main__":
    main(run)
