"""DC gain gm4/go at vout, codes 0 and 31 of each range, both halves."""

from espira.bench import figure, main, note
from espira.extract import worst_case
from espira.probes import HALVES, core_roles, dev
from espira.sim import SimulationError, corner, operating_point

CODES = {"r0_code0": (0, 0, 0), "r0_code31": (31, 31, 0), "r1_code0": (0, 0, 1), "r1_code31": (31, 31, 1)}


def run():
    c = corner()
    try:
        roles = core_roles(c.netlist.read_text())
    except ValueError as err:
        raise SimulationError(str(err)) from err

    def params(label: str, param: str) -> list[str]:
        paths, model, _ = roles[label]
        return [dev(p, model, param) for p in paths]

    for tag, code in CODES.items():
        probes = {h: (params(f"M4 {h}", "gm"), params(f"M4 {h}", "gds"), params(f"M3 {h}", "gds")) for h in HALVES}
        vals = operating_point(code, [p for t in probes.values() for ps in t for p in ps], c.folder / "op", tag)
        gains = {}
        for h, lists in probes.items():
            # sums over the fingers, each in magnitude (a finger's drain and source may be swapped)
            gm4, gds4, gds3 = (sum(abs(vals[p]) for p in ps) for ps in lists)
            gains[h] = gm4 / (gds4 + gds3)
            note(f"{tag} half {h}: gm4 {gm4 * 1e9:.2f} nS, gds4 {gds4 * 1e9:.4f} nS, "
                 f"gds3 {gds3 * 1e9:.4f} nS, A {gains[h]:.1f}")
        h, a = worst_case(gains, "min")
        if a < 150:
            note(f"miss: {tag} half {h} has A {a:.1f}, under 150")
        figure(f"a_{tag}", a)


if __name__ == "__main__":
    main(run)
