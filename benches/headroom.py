"""Source-drain voltage of M4 at the high-Q codes near 2 kHz."""

from espira.bench import figure, main, note
from espira.extract import worst_case
from espira.probes import net
from espira.sim import corner, operating_point


def run():
    c = corner()
    vsd = {}
    for n4 in (0, 4, 5):
        p = [net("vs"), net("voutp"), net("voutn"), net("vxp"), net("vxn")]
        v = operating_point((0, n4, 0), p, c.folder / "op", f"n4_{n4}")
        for side, vout, vx in (("p", p[1], p[3]), ("n", p[2], p[4])):
            if n4:
                vsd[(n4, side)] = v[p[0]] - v[vout]
            note(f"n1 0, n4 {n4}, half {side}: Vsg1 {v[vx] - v[vout]:.3f} V, Vsg4 {v[p[0]] - v[vx]:.3f} V, "
                 f"Vsd4 {v[p[0]] - v[vout]:.3f} V")
    key, lo = worst_case(vsd, "min")
    if lo < 0.16:
        note(f"miss: Vsd4 {lo:.3f} V under 0.16 V at n4 {key[0]}, half {key[1]}")
    figure("vsd4_min_v", lo)


if __name__ == "__main__":
    main(run)
