"""Smallest core branch current at code 0 of range 0."""

from espira.bench import figure, main, note
from espira.extract import worst_case
from espira.probes import core_roles, dev
from espira.sim import SimulationError, corner, operating_point


def run():
    c = corner()
    try:
        roles = core_roles(c.netlist.read_text())
    except ValueError as err:
        raise SimulationError(str(err)) from err
    probes = {label: [dev(p, model, "ids") for p in paths] for label, (paths, model, _) in roles.items()}
    vals = operating_point((0, 0, 0), [p for ps in probes.values() for p in ps], c.folder / "op", "code0")
    # Each finger's current in magnitude: the extraction may name a finger's drain and source the
    # other way round.
    amps = {label: sum(abs(vals[p]) for p in ps) / roles[label][2] for label, ps in probes.items()}
    for label, a in sorted(amps.items()):
        each = " (each)" if roles[label][2] > 1 else ""
        note(f"code 0, range 0: {label} carries {a * 1e9:.3f} nA{each}, {len(probes[label])} finger(s)")
    label, lo = worst_case(amps, "min")
    if lo < 1e-9:
        note(f"miss: {label} carries {lo * 1e9:.3f} nA, under 1 nA")
    figure("min_branch_na", lo * 1e9)


if __name__ == "__main__":
    main(run)
