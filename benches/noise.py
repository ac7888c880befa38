"""Differential output noise of the 4 kHz code, 100 Hz to 100 kHz."""

from espira.bench import figure, main, note
from espira.extract import integrated_noise
from espira.search import q_nearest_2
from espira.sim import corner, output_noise


def run():
    c = corner()
    code, bp = q_nearest_2(4000.0, 0, c, "n4k")
    f, density = output_noise(code, c.folder / "noise", "noise")
    vn = integrated_noise(f, density, 100.0, 100e3)
    note(f"code n1 {code[0]} n4 {code[1]} (f0 {bp.f0_hz:.1f} Hz, Q {bp.q:.2f}): {vn * 1e6:.1f} uVrms, 100 Hz to 100 kHz")
    if vn > 400e-6:
        note(f"miss: output noise {vn * 1e6:.1f} uVrms above 400 uVrms")
    figure("vn_uvrms", vn * 1e6)


if __name__ == "__main__":
    main(run)
