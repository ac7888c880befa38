"""Q over the codes within 10% of 2 kHz and of 16 kHz."""

from espira.bench import figure, main, note
from espira.extract import worst_case, worst_miss
from espira.search import searcher
from espira.sim import corner

Q_SPAN = (1.0, 3.0)


def run():
    c = corner()
    search = searcher(c, "q")
    for target, rng, tag in ((2000.0, 0, "2k"), (16000.0, 1, "16k")):
        inside = search.window(target, rng)
        qs = {code: bp.q for code, bp in inside.items()}
        lo_code, lo = worst_case(qs, "min")
        hi_code, hi = worst_case(qs, "max")
        note(f"{tag}: lowest Q {lo:.3f} at n1 {lo_code[0]} n4 {lo_code[1]}; highest Q {hi:.3f} at n1 {hi_code[0]} n4 {hi_code[1]}")
        if lo > 1.0:
            note(f"miss: no code within 10% of {tag} reaches Q 1 or below (lowest {lo:.3f})")
        if hi < 3.0:
            note(f"miss: no code within 10% of {tag} reaches Q 3 (highest {hi:.3f})")
        m = worst_miss(qs, *Q_SPAN)
        around = ", ".join(f"n1 {k[0]} n4 {k[1]} (Q {qs[k]:.3f})" for k in (m.below, m.above) if k is not None)
        note(f"{tag}: worst Q miss {m.pct:.2f}% at Q {m.at:.3f}, between {around}")
        if m.pct > 10.0:
            note(f"miss: Q {m.at:.3f} lies {m.pct:.2f}% from every code within 10% of {tag}")
        figure(f"q_lo_{tag}", lo)
        figure(f"q_hi_{tag}", hi)
        figure(f"q_worst_miss_{tag}_pct", m.pct)
        # codes at the ends of the window's Q
        figure(f"n_q09_{tag}", sum(q <= 0.9 for q in qs.values()))
        figure(f"n_q33_{tag}", sum(q >= 3.3 for q in qs.values()))


if __name__ == "__main__":
    main(run)
