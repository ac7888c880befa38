"""thd: THD of a 20 mVpp differential sine at the measured f0 of the 4 kHz code (Q nearest 2).

The specification, section 'How each row is measured': thd.thd_db, harmonics 2 to 5, from a window of
whole periods after at least 10 periods of settling."""

from espira.bench import figure, main, note
from espira.extract import thd_db
from espira.search import q_nearest_2
from espira.sim import corner, transient

VIN_PP = 0.020      # differential, peak to peak
SETTLE = 12         # periods before the window (the specification asks for at least 10)
WINDOW = 8          # whole periods in the window
POINTS = 256        # time steps a period


def run():
    c = corner()
    code, bp = q_nearest_2(4000.0, 0, c.folder / "t4k")
    f0 = bp.f0_hz
    plot = transient(code, VIN_PP, f0, (SETTLE + WINDOW) / f0, 1.0 / (f0 * POINTS),
                     "v(outp) v(outn)", c.folder / "tran", "thd")
    v = plot["v(outp)"] - plot["v(outn)"]
    thd = thd_db(plot.scale, v, f0, settle_periods=SETTLE, window_periods=WINDOW)
    note(f"{VIN_PP * 1e3:g} mVpp differential at {f0:.1f} Hz, code n1 {code[0]} n4 {code[1]}: THD {thd:.2f} dB")
    if thd > -40.0:
        note(f"miss: THD {thd:.2f} dB above -40 dB at code n1 {code[0]} n4 {code[1]}")
    figure("thd_db", thd)


if __name__ == "__main__":
    main(run)
