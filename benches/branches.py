"""branches (design review DR-1; second review, case 1): the smallest current of any core branch at
code 0 of range 0. The requirement: capacitors are sized so that no core branch carries less than
1 nA at the lowest code; the worst corner is slow_cold, where the PTAT reference is 91 nA."""

from espira.bench import figure, main, note
from espira.extract import worst_case
from espira.probes import CORE_BRANCHES, dev
from espira.sim import corner, operating_point


def run():
    c = corner()
    probes = {label: dev(path, model, "ids") for label, path, model in CORE_BRANCHES}
    vals = operating_point((0, 0, 0), list(probes.values()), c.folder / "op", "code0")
    amps = {label: abs(vals[p]) for label, p in probes.items()}
    for label, a in sorted(amps.items()):
        note(f"code 0, range 0: {label} carries {a * 1e9:.3f} nA")
    label, lo = worst_case(amps, "min")
    if lo < 1e-9:
        note(f"miss: {label} carries {lo * 1e9:.3f} nA, under 1 nA")
    figure("min_branch_na", lo * 1e9)


if __name__ == "__main__":
    main(run)
