"""The C4 model against the transistors, its gain scan and the DACs' DNL."""

from __future__ import annotations

import sys

import numpy as np

from benches.mismatch import CODE as NOISE_CODE
from espira.bench import figure, main, note
from espira.blocks import ALL_CODES, build, currents_of
from espira.extract import dnl_lsb, integrated_noise
from espira.model import ROWS, Finger, mos_noise, output_noise_density
from espira.search import EIGHT_TARGETS, SCAN, gain_scan, in_window, q_nearest
from espira.sim import SimulationError, corner, output_noise, sweep

# Both ranges, Q from about 0.7 to about 4 near 2 and 16 kHz, the two ends of each diagonal and the
# two far corners of the top of each range
CODES = [(n1, n4, rng) for rng in (0, 1)
         for n1, n4 in ((0, 0), (18, 0), (11, 1), (3, 4), (1, 7), (0, 12), (31, 31), (31, 8), (10, 31))]

DAC_OUTPUTS = {"i1": ("i1p", "i1n"), "i4": ("i4t", "i4a", "i4b")}


def dac_dnl(dac) -> None:
    """DNL of every output of both DACs in both ranges, from the model's DAC simulation."""
    for name, outputs in DAC_OUTPUTS.items():
        worst = (0.0, None)
        for rng in (0, 1):
            for out in outputs:
                dnl = dnl_lsb(dac[rng][out])
                k = int(np.argmax(np.abs(dnl)))
                note(f"DNL of {out}, range {rng}: largest {dnl[k]:+.3f} LSB from code {k} to {k + 1}")
                if abs(dnl[k]) > abs(worst[0]):
                    worst = (float(dnl[k]), (out, rng, k))
        out, rng, k = worst[1]
        if abs(worst[0]) > 0.5:
            note(f"miss: DNL of {out} in range {rng} is {worst[0]:+.3f} LSB from code {k} to {k + 1}")
        figure(f"dnl_{name}_lsb", abs(worst[0]))


def scan(figures) -> None:
    """The eight Q-nearest-2 codes' peak gain with every f0 of the map scaled over SCAN, and the
    windows where no code lies."""
    lo, hi, empty = gain_scan(figures)
    for label, (gain, scale, target, rng, code) in (("lowest", lo), ("highest", hi)):
        bp = figures[code]
        note(f"gain scan, f0 x {SCAN[0]:.2f} to {SCAN[-1]:.2f}: {label} {gain:.2f} dB at f0 x {scale:.4f}, "
             f"{target / 1000:g} kHz range {rng}, code n1 {code[0]} n4 {code[1]} (model f0 {bp.f0_hz:.1f} Hz, Q {bp.q:.3f})")
    for scale, target, rng in empty:
        note(f"miss: gain scan, f0 x {scale:.4f}: no code within 10% of {target:.0f} Hz in range {rng}")
    figure("scan_empty_windows", len(empty))
    for (gain, *_), label in ((lo, "lowest"), (hi, "highest")):
        if not 10.4 <= gain <= 13.6:
            note(f"miss: the gain scan's {label} gain {gain:.2f} dB lies outside 10.4 to 13.6 dB")
    figure("scan_gain_min_db", lo[0])
    figure("scan_gain_max_db", hi[0])


def run():
    c = corner()
    if len(sys.argv) > 1:
        raise SimulationError(f"unknown argument {sys.argv[1:]}; the bench takes none")
    built = build(c, c.folder / "model", note, noise_code=NOISE_CODE)
    model = built.model
    write_maps(c, model, built.dac)
    dac_dnl(built.dac)
    scan(built.bandpass())

    # the transistors at the bench's codes
    tr = sweep(list(CODES), c.folder / "ac")
    f0_err, q_err, g_err = {}, {}, {}
    for code in CODES:
        t = tr[code]
        if isinstance(t, str):
            raise SimulationError(f"transistors, code {code}: {t}")
        half, bp, left = model[code]
        f0_err[code] = 100 * (bp.f0_hz / t.f0_hz - 1)
        q_err[code] = 100 * (bp.q / t.q - 1)
        g_err[code] = bp.peak_gain_db - t.peak_gain_db
        note(f"code n1 {code[0]:2d} n4 {code[1]:2d} range {code[2]}: transistors f0 {t.f0_hz:9.1f} Hz Q {t.q:5.3f} "
             f"gain {t.peak_gain_db:6.2f} dB | model f0 {bp.f0_hz:9.1f} Hz Q {bp.q:5.3f} gain {bp.peak_gain_db:6.2f} dB "
             f"| f0 {f0_err[code]:+.2f}% Q {q_err[code]:+.2f}% gain {g_err[code]:+.2f} dB")
        note(f"    gm1 {half.gm1 * 1e9:.3f} nS, g1 {half.g1 * 1e12:.2f} pS, gm4 {half.gm4 * 1e9:.3f} nS, "
             f"go {half.go * 1e12:.2f} pS (A {half.a:.0f}); C1 {half.c1 * 1e15:.1f} fF, C2 {half.c2 * 1e15:.2f} fF, "
             f"CW {half.cw * 1e15:.1f} fF, CL {half.cl * 1e15:.1f} fF, Cio {half.cio * 1e15:.2f} fF; "
             f"C4 alone: f0 {half.f0_hz():.1f} Hz, Q {half.q():.3f} (equation (9): {half.f0_paper_hz():.1f} Hz; "
             f"the plan's Q {half.q_plan():.3f}); C2 rows differ by {left['c2_asymmetry_f'] * 1e15:.3f} fF")
    spans = []
    for rng in (0, 1):
        qs = [tr[k].q for k in CODES if k[2] == rng]
        spans.append((min(qs), max(qs)))
        note(f"range {rng}: the transistors' Q over the bench's codes spans {min(qs):.3f} to {max(qs):.3f}")
        if min(qs) > 1.0 or max(qs) < 3.0:
            note(f"miss: range {rng}: the bench's codes do not span Q 1 to 3, model_f0's span")
    # model_f0 holds over Q 1 to 3 only where the codes reach it
    figure("q_span_low", max(lo for lo, _ in spans))
    figure("q_span_high", min(hi for _, hi in spans))

    worst = max(f0_err, key=lambda k: abs(f0_err[k]))
    note(f"largest f0 error {f0_err[worst]:+.3f}% at code n1 {worst[0]} n4 {worst[1]} range {worst[2]}")
    figure("f0_error_pct", abs(f0_err[worst]))
    figure("q_error_pct", max(abs(v) for v in q_err.values()))
    figure("gain_error_db", max(abs(v) for v in g_err.values()))

    noise_check(c, model, built.ops, built.followers, built.dac)
    dr9_and_misses(model)


def noise_check(c, model, ops_of, fols, dac) -> None:
    """The model's output noise of the noise code (matrix method) against .noise of the channel."""
    half, bp, _ = model[NOISE_CODE]
    fol = fols[NOISE_CODE[2]]
    f, dens_tr = output_noise(NOISE_CODE, c.folder / "noise", "noise")
    sources = []
    for fg in ops_of[NOISE_CODE]["fingers"]:
        node = _noise_node(fg)
        if node:
            sources.append((_role(fg), node, mos_noise(fg.op["sid"], fg.op["sfl"], f)))
    fd, sd = dac["noise"]
    sources.append(("I1 DAC", "x", np.interp(f, fd, sd)))
    total, shares = output_noise_density(half, fol["fol"], sources, f, np.interp(f, fol["noise_f"], fol["noise"]))
    vn_model = integrated_noise(f, np.sqrt(total), 100.0, 100e3)
    vn_tr = integrated_noise(f, dens_tr, 100.0, 100e3)
    parts = {k: integrated_noise(f, np.sqrt(v), 100.0, 100e3) for k, v in shares.items()}
    note(f"noise, code n1 {NOISE_CODE[0]} n4 {NOISE_CODE[1]} range {NOISE_CODE[2]} (model f0 {bp.f0_hz:.1f} Hz): "
         f"model {vn_model * 1e6:.2f} uV, .noise of the channel {vn_tr * 1e6:.2f} uV, 100 Hz to 100 kHz")
    note("    the model's shares (uV): " + ", ".join(f"{k} {v * 1e6:.1f}" for k, v in parts.items()))
    rows = ["f_hz,model_v2_per_hz,noise_v2_per_hz"] + [f"{a:.6g},{b:.6g},{d ** 2:.6g}" for a, b, d in zip(f, total, dens_tr)]
    (c.folder / "noise_model.csv").write_text("# written by benches/model.py: the model's output noise density and "
                                              ".noise of the channel, noise code\n" + "\n".join(rows) + "\n")
    figure("noise_error_pct", abs(100 * (vn_model / vn_tr - 1)))


def _role(fg: Finger) -> str:
    d, g, s, _ = fg.nets
    if s.startswith("vx"):
        return "M1"
    return "M4" if g.startswith("vx") else "M3"


DR9_WINDOWS = {"2k": (2000.0, 0), "16k": (16000.0, 1)}


def dr9_and_misses(model) -> None:
    """From the model's maps: DR-9 (codes with Q <= 0.9 and >= 3.3 in the 10% windows of 2 and 16 kHz),
    and the codes that the model finds missing a row. These only inform: every row's figure comes from
    the transistors of its own bench."""
    for tag, (target, rng) in DR9_WINDOWS.items():
        inside = [(k, bp.q) for k, bp in in_window({k: bp for k, (_, bp, _) in model.items()}, target, rng).items()]
        lo = sorted(k for k, q in inside if q <= 0.9)
        hi = sorted(k for k, q in inside if q >= 3.3)
        note(f"DR-9 from the model, {tag} window: {len(inside)} codes; Q <= 0.9 at "
             + (", ".join(f"({k[0]},{k[1]})" for k in lo) or "none") + "; Q >= 3.3 at "
             + (", ".join(f"({k[0]},{k[1]})" for k in hi) or "none"))
        figure(f"dr9_q09_{tag}", len(lo))
        figure(f"dr9_q33_{tag}", len(hi))
    # the eight Q-nearest-2 codes of the gain row, as the model sees them
    figures = {k: bp for k, (_, bp, _) in model.items()}
    misses = []
    for target, rng in EIGHT_TARGETS:
        k = q_nearest(figures, target, rng)
        if k is None:
            misses.append(f"no code within 10% of {target:.0f} Hz in range {rng}")
            continue
        bp = figures[k]
        line = (f"{target:.0f} Hz range {rng}: Q-nearest-2 code n1 {k[0]} n4 {k[1]}, model f0 {bp.f0_hz:.1f} Hz, "
                f"Q {bp.q:.3f}, peak gain {bp.peak_gain_db:.2f} dB")
        note("model: " + line)
        if not 10.0 <= bp.peak_gain_db <= 14.0:
            misses.append(line + " (outside 10 to 14 dB)")
    note("codes that the model finds missing a row: " + ("; ".join(misses) if misses else "none"))


def _noise_node(fg: Finger) -> str | None:
    """Where a finger's channel noise enters the half circuit: the node of its drain or source that is vx
    or vout (the other end an AC ground), or None (both ends AC grounds or the CMFB's tails)."""
    d, _, s, _ = fg.nets
    ends = [n for n in (d, s) if n in ROWS]
    if len(ends) != 1:
        return None
    return "x" if ends[0].startswith("vx") else "o"


def write_maps(c, model, dac) -> None:
    """maps.csv in the run folder: the model's f0, Q and peak gain of every code of both ranges."""
    rows = [f"# written by benches/model.py at corner {c.name} ({c.vdd} V, {c.temp} C): the model's figures, "
            "not the transistors'", "rng,n1,n4,i1_na,i4_na,f0_hz,q,peak_gain_db"]
    for code in ALL_CODES:
        _, bp, _ = model[code]
        cur = currents_of(dac, code)
        rows.append(f"{code[2]},{code[0]},{code[1]},{cur['i1p'] * 1e9:.4f},{cur['i4t'] / 2 * 1e9:.4f},"
                    f"{bp.f0_hz:.2f},{bp.q:.4f},{bp.peak_gain_db:.3f}")
    (c.folder / "maps.csv").write_text("\n".join(rows) + "\n")
    note(f"maps: the model's {len(ALL_CODES)} codes written to {c.folder / 'maps.csv'}")


if __name__ == "__main__":
    main(run)
