"""qrange: lowest and highest Q among the codes within 10% of 2 kHz (range 0) and of 16 kHz (range 1).

The specification, section 'How each row is measured': qrange.q_lo_2k, q_hi_2k, q_lo_16k, q_hi_16k.
Prints every code of each window with its f0 and Q, and the codes that give the figures; for the
design review's DR-9 it also counts the codes with Q <= 0.9 and with Q >= 3.3 in each window."""

from espira.bench import figure, main, note
from espira.extract import worst_case
from espira.search import window
from espira.sim import corner


def run():
    c = corner()
    for target, rng, tag in ((2000.0, 0, "2k"), (16000.0, 1, "16k")):
        inside = window(target, rng, c.folder / f"q{tag}")
        qs = {code: bp.q for code, bp in inside.items()}
        lo_code, lo = worst_case(qs, "min")
        hi_code, hi = worst_case(qs, "max")
        note(f"{tag}: lowest Q {lo:.3f} at n1 {lo_code[0]} n4 {lo_code[1]}; highest Q {hi:.3f} at n1 {hi_code[0]} n4 {hi_code[1]}")
        if lo > 1.0:
            note(f"miss: no code within 10% of {tag} reaches Q 1 or below (lowest {lo:.3f})")
        if hi < 3.0:
            note(f"miss: no code within 10% of {tag} reaches Q 3 (highest {hi:.3f})")
        figure(f"q_lo_{tag}", lo)
        figure(f"q_hi_{tag}", hi)
        # DR-9: at least two codes with Q <= 0.9 and two with Q >= 3.3 in each window.
        figure(f"n_q09_{tag}", sum(q <= 0.9 for q in qs.values()))
        figure(f"n_q33_{tag}", sum(q >= 3.3 for q in qs.values()))


if __name__ == "__main__":
    main(run)
