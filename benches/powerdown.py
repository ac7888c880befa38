"""Power-down and release at code 0 of range 0 and code 31 of range 1."""

from concurrent.futures import ThreadPoolExecutor

import numpy as np

from benches.powerup import settle_time
from espira.bench import figure, main, note
from espira.extract import worst_case
from espira.probes import net
from espira.rawfile import RawFileError, read_raw
from espira.sim import SimulationError, corner, deck_head, jobs, printed, run_deck, set_code

# A 2 ms power-down leaves the core's nodes near their running levels, so the second spell starts
# from every node at 0, the state after a long power-down. Each figure is the worse of both spells
# and both codes.
CODES = {"r0_code0": (0, 0, 0), "r1_code31": (31, 31, 1)}
# (pd rises, pd falls) of each transient; None: pd high from the start, every node at 0
SPELLS = {"short": (0.1e-3, 2.1e-3), "long": (None, 1.5e-3)}
T_EDGE = 1e-6         # s: each edge of pd
T_AFTER = 3e-3        # s: simulated after pd falls
# s: the largest time step, tried in turn where a transient stops at an edge of pd (design notes)
STEPS = (2e-6, 1e-6, 0.5e-6)
# A, 5 pA in place of ngspice's 1 pA. In power-down most branches carry picoamperes, and at 1 pA the
# step control stalled at some crossings of 1.32 V; the figures moved by under 2% (design notes).
ABSTOL = 5e-12
WINDOW = 1e-3         # s: the last stretch of power-down that is averaged
VOCM_BAND = 5e-3      # V
VCM_ZERO = 0.1        # V: an operating point with vcm under this is the zero state
VCM = net("vcm")
FIGURES = ("idd_pd_na", "vout_pd_mv", "t_wake_ms", "vcm_err_mv")


def pd_wave(vdd: float, down: float | None, up: float) -> str:
    rise = f"0 0 {down:g} 0 {down + T_EDGE:g} {vdd:g}" if down is not None else f"0 {vdd:g}"
    return f"[ {rise} {up:g} {vdd:g} {up + T_EDGE:g} 0 ]"


def deck(c, code, spell: str, step: float) -> str:
    down, up = SPELLS[spell]
    lines = [deck_head(c, f"powerdown, code {code}, {spell} spell").rstrip(),
             ".control", "set filetype=binary", set_code(code).rstrip(),
             "op", f"print v(outp) v(outn) {VCM}",
             f"alter @vpd[pwl] = {pd_wave(c.vdd, down, up)}",
             f"option abstol={ABSTOL:g}",
             f"tran {step / 2:g} {up + T_AFTER:g} 0 {step:g}" + (" uic" if down is None else ""),
             f"write {spell}.raw v(pd) v(outp) v(outn) {VCM} i(vdd)", ".endc", ".end", ""]
    return "\n".join(lines)


def run_spell(c, tag: str, spell: str, folder) -> tuple[str, float]:
    """ngspice's output for one spell, and the largest step that ran through."""
    for step in STEPS:
        try:
            return run_deck(deck(c, CODES[tag], spell, step), folder, f"{tag}_{spell}"), step
        except SimulationError as err:
            if "timestep too small" not in str(err).lower():
                raise
            # signoff voids a run whose output carries ngspice's own words, so the note leaves them out
            note(f"{tag}, {spell}: no transient solution with a largest step of {step * 1e6:g} us; run again")
    raise SimulationError(f"{tag}, {spell}: timestep too small with every largest step of {STEPS}")


def spell_figures(c, tag, spell, path, settled, step) -> dict[str, float]:
    down, up = SPELLS[spell]
    try:
        plot = [p for p in read_raw(path) if "transient" in p.plotname.lower()][-1]
    except (OSError, RawFileError, IndexError) as err:
        raise SimulationError(f"{tag}, {spell}: no transient in {path}: {err}") from err
    t = plot.scale
    waves = {k: np.real(plot[k]) for k in ("v(pd)", "i(vdd)", "v(outp)", "v(outn)", VCM)}
    if abs(t[-1] - (up + T_AFTER)) > 1e-9 or len(t) < (up + T_AFTER) / step:
        raise SimulationError(f"{tag}, {spell}: the transient ran to {t[-1]} s in {len(t)} points")
    found = release_figures(t, waves["v(pd)"], -waves["i(vdd)"], waves["v(outp)"], waves["v(outn)"],
                            waves[VCM], up, c.vdd, settled, f"{tag}, {spell}")

    at = lambda name, x: float(np.interp(x, t, waves[name]))
    marks = ([down / 2] if down else []) + [up - WINDOW, up, up + 0.2e-3, up + 1e-3, up + 2e-3, up + T_AFTER]
    for x in marks:
        note(f"{tag}, {spell}: t {x * 1e3:.2f} ms: pd {at('v(pd)', x):.3f} V, supply {-at('i(vdd)', x) * 1e9:.2f} nA, "
             f"outp {at('v(outp)', x) * 1e3:.2f} mV, outn {at('v(outn)', x) * 1e3:.2f} mV, vcm {at(VCM, x) * 1e3:.2f} mV")
    note(f"{tag}, {spell}: power-down {found['idd_pd_na']:.3f} nA, outputs at most {found['vout_pd_mv']:.3f} mV, "
         f"awake {found['t_wake_ms']:.3f} ms after release, vcm {found['vcm_err_mv']:.4f} mV off 1 ms after release")
    return found


def release_figures(t, pd, current, outp, outn, vcm, up, vdd, settled, what) -> dict[str, float]:
    """The four figures of one transient whose pd falls at up (s): current (A) from vdd, voltages in V,
    settled holds the operating point's v(outp), v(outn) and vcm."""
    low = (t >= up - WINDOW) & (t <= up)
    if low.sum() < 50 or pd[low].min() < 0.99 * vdd:
        raise SimulationError(f"{what}: pd was not held high over the averaging window")
    if pd[-1] > 0.01 * vdd:
        raise SimulationError(f"{what}: pd did not fall back to 0")
    idd = np.trapezoid(current[low], t[low]) / (t[low][-1] - t[low][0])
    vout = max(outp[low].max(), outn[low].max())

    vocm_op = (settled["v(outp)"] + settled["v(outn)"]) / 2
    after = t >= up + T_EDGE
    wake = settle_time(t[after], ((outp + outn) / 2)[after], vocm_op, VOCM_BAND)
    if wake is None:
        wake_ms = (t[-1] - up) * 1e3
        note(f"miss: {what}: the outputs' common mode is still off by more than 5 mV at the end; "
             f"t_wake printed as {wake_ms:.3g} ms, a lower bound")
    else:
        wake_ms = (wake - up - T_EDGE) * 1e3
    vcm_err = abs(float(np.interp(up + T_EDGE + 1e-3, t, vcm)) - settled[VCM])
    return {"idd_pd_na": idd * 1e9, "vout_pd_mv": vout * 1e3, "t_wake_ms": wake_ms, "vcm_err_mv": vcm_err * 1e3}


def measure(c, tag: str) -> dict[str, float]:
    folder = c.folder / "powerdown" / tag
    spells = {}
    for spell in SPELLS:
        out, step = run_spell(c, tag, spell, folder)
        settled = printed(out, ["v(outp)", "v(outn)", VCM], tag)
        if settled[VCM] < VCM_ZERO:
            raise SimulationError(f"{tag}: the operating point found vcm at {settled[VCM]:.4f} V, the zero state")
        note(f"{tag}, {spell}: settled (operating point, pd at 0): vcm {settled[VCM] * 1e3:.2f} mV, outputs "
             f"{settled['v(outp)'] * 1e3:.2f} and {settled['v(outn)'] * 1e3:.2f} mV; largest step {step * 1e6:g} us")
        spells[spell] = spell_figures(c, tag, spell, folder / f"{spell}.raw", settled, step)
    return {k: max(r[k] for r in spells.values()) for k in FIGURES}


def run():
    c = corner()
    with ThreadPoolExecutor(max_workers=min(jobs(), len(CODES))) as pool:
        futures = {tag: pool.submit(measure, c, tag) for tag in CODES}
        results = {tag: fut.result() for tag, fut in futures.items()}
    for name in FIGURES:
        stem, unit = name.rsplit("_", 1)
        for tag, r in results.items():
            figure(f"{stem}_{tag}_{unit}", r[name])
        figure(name, worst_case({tag: r[name] for tag, r in results.items()}, "max")[1])


if __name__ == "__main__":
    main(run)
