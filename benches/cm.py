"""Output common mode against vcm at both ends of the load current."""

from espira.bench import figure, main, note
from espira.probes import net
from espira.sim import corner, operating_point

CODES = {"r0_code0": (0, 0, 0), "r1_code31": (31, 31, 1)}


def run():
    c = corner()
    for tag, code in CODES.items():
        p = [net("voutp"), net("voutn"), net("vcm")]
        v = operating_point(code, p, c.folder / "op", tag)
        cm = (v[p[0]] + v[p[1]]) / 2
        err = (cm - v[p[2]]) * 1e3
        note(f"{tag}: voutp {v[p[0]]:.4f} V, voutn {v[p[1]]:.4f} V, common mode {cm:.4f} V, vcm {v[p[2]]:.4f} V")
        if abs(err) > 25:
            note(f"miss: {tag} common mode is {err:.1f} mV from vcm")
        figure(f"cm_err_{tag}_mv", err)


if __name__ == "__main__":
    main(run)
