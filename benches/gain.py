"""gain: peak gain of the 4 kHz code (range 0, within 10% of 4 kHz, Q nearest 2), with its f0 and Q.

The specification, section 'How each row is measured': gain.peak_gain_db."""

from espira.bench import figure, main, note
from espira.search import q_nearest_2
from espira.sim import corner


def run():
    c = corner()
    code, bp = q_nearest_2(4000.0, 0, c.folder / "g4k")
    if not 10.0 <= bp.peak_gain_db <= 14.0:
        note(f"miss: the 4 kHz code n1 {code[0]} n4 {code[1]} has peak gain {bp.peak_gain_db:.2f} dB, outside 10 to 14 dB")
    figure("peak_gain_db", bp.peak_gain_db)
    figure("f0_hz", bp.f0_hz)
    figure("q", bp.q)


if __name__ == "__main__":
    main(run)
