"""loopgain (design review DR-2): A = gm4 / go at vout, go = gds4 + gds3 (the only conductances on
vout), at code 0 and code 31 of each range, both halves. The plan asks A >= 150 at every corner."""

from espira.bench import figure, main, note
from espira.extract import worst_case
from espira.probes import HALVES, dev
from espira.sim import corner, operating_point

CODES = {"r0_code0": (0, 0, 0), "r0_code31": (31, 31, 0), "r1_code0": (0, 0, 1), "r1_code31": (31, 31, 1)}


def run():
    c = corner()
    for tag, code in CODES.items():
        probes = {}
        for h in HALVES:
            probes[h] = (dev(f"xcore.{h}.xm4", "sg13_lv_pmos", "gm"), dev(f"xcore.{h}.xm4", "sg13_lv_pmos", "gds"),
                         dev(f"xcore.{h}.xm3", "sg13_hv_nmos", "gds"))
        vals = operating_point(code, [p for t in probes.values() for p in t], c.folder / "op", tag)
        gains = {}
        for h, (gm4, gds4, gds3) in probes.items():
            gains[h] = vals[gm4] / (vals[gds4] + vals[gds3])
            note(f"{tag} half {h}: gm4 {vals[gm4] * 1e9:.2f} nS, gds4 {vals[gds4] * 1e9:.4f} nS, "
                 f"gds3 {vals[gds3] * 1e9:.4f} nS, A {gains[h]:.1f}")
        h, a = worst_case(gains, "min")
        if a < 150:
            note(f"miss: {tag} half {h} has A {a:.1f}, under 150")
        figure(f"a_{tag}", a)


if __name__ == "__main__":
    main(run)
