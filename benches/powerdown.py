"""powerdown: the channel running, pd raised, then released, at code 0 of range 0 and code 31 of range 1.

Each code runs one transient from the channel's operating point with pd at 0. pd rises at 0.2 ms and
falls at 3.2 ms, each edge 1 us long through the fixture's 1 kohm. The settled values are that
operating point's. Each figure is the worse of the two codes:
- idd_pd_na: mean current from Vdd over the last millisecond in power-down (2.2 to 3.2 ms), nA.
- vout_pd_mv: the higher output over that millisecond, mV above vss.
- t_wake_ms: the time after pd falls from which the outputs' common mode stays within 5 mV of its
  settled value, ms. One still outside at the end (5 ms after release) is printed as 5, a lower bound.
- vcm_err_mv: |vcm - its settled value| 1 ms after pd falls, mV.
"""

from concurrent.futures import ThreadPoolExecutor

import numpy as np

from benches.powerup import settle_time
from espira.bench import figure, main, note
from espira.extract import worst_case
from espira.probes import net
from espira.rawfile import RawFileError, read_raw
from espira.sim import SimulationError, code_name, corner, deck_head, jobs, printed, run_deck, set_code

CODES = {"r0_code0": (0, 0, 0), "r1_code31": (31, 31, 1)}
T_DOWN = 0.2e-3       # s: pd starts to rise
T_UP = 3.2e-3         # s: pd starts to fall
T_EDGE = 1e-6         # s: each edge of pd
T_AFTER = 5e-3        # s: simulated after release
T_MAX = 2e-6          # s: the largest time step
WINDOW = 1e-3         # s: the last stretch of power-down that is averaged
VOCM_BAND = 5e-3      # V
VCM_ZERO = 0.1        # V: an operating point with vcm under this is the zero state
VCM = net("vcm")


def deck(c, code) -> str:
    pulse = (f"[ 0 0 {T_DOWN:g} 0 {T_DOWN + T_EDGE:g} {c.vdd:g} {T_UP:g} {c.vdd:g} "
             f"{T_UP + T_EDGE:g} 0 ]")
    lines = [deck_head(c, f"powerdown, code {code}").rstrip(),
             ".control", "set filetype=binary", set_code(code).rstrip(),
             "op", f"print v(outp) v(outn) {VCM}",
             f"alter @vpd[pwl] = {pulse}",
             f"tran {T_MAX / 2:g} {T_UP + T_AFTER:g} 0 {T_MAX:g}",
             f"write {code_name(code)}.raw v(pd) v(outp) v(outn) {VCM} i(vdd)",
             ".endc", ".end", ""]
    return "\n".join(lines)


def measure(c, tag: str) -> dict[str, float]:
    code = CODES[tag]
    folder = c.folder / "powerdown"
    out = run_deck(deck(c, code), folder, tag)
    settled = printed(out, ["v(outp)", "v(outn)", VCM], tag)
    vocm_op = (settled["v(outp)"] + settled["v(outn)"]) / 2
    if settled[VCM] < VCM_ZERO:
        raise SimulationError(f"{tag}: the operating point found vcm at {settled[VCM]:.4f} V, the zero state")
    try:
        plot = [p for p in read_raw(folder / f"{code_name(code)}.raw") if "transient" in p.plotname.lower()][-1]
    except (OSError, RawFileError, IndexError) as err:
        raise SimulationError(f"{tag}: no transient: {err}") from err

    t = plot.scale
    pd, vdd_current = np.real(plot["v(pd)"]), -np.real(plot["i(vdd)"])
    outp, outn, vcm = (np.real(plot[k]) for k in ("v(outp)", "v(outn)", VCM))
    if abs(t[-1] - (T_UP + T_AFTER)) > 1e-9 or len(t) < (T_UP + T_AFTER) / T_MAX:
        raise SimulationError(f"{tag}: the transient ran to {t[-1]} s in {len(t)} points")
    low = (t >= T_UP - WINDOW) & (t <= T_UP)
    if low.sum() < 50 or pd[low].min() < 0.99 * c.vdd:
        raise SimulationError(f"{tag}: pd was not held high over the averaging window")
    if pd[-1] > 0.01 * c.vdd:
        raise SimulationError(f"{tag}: pd did not fall back to 0")

    idd = np.trapezoid(vdd_current[low], t[low]) / (t[low][-1] - t[low][0])
    vout = max(outp[low].max(), outn[low].max())
    after = t >= T_UP + T_EDGE
    vocm = (outp + outn) / 2
    wake = settle_time(t[after], vocm[after], vocm_op, VOCM_BAND)
    if wake is None:
        note(f"miss: {tag} output common mode {abs(vocm[-1] - vocm_op) * 1e3:.2f} mV from settled at the end; "
             f"t_wake printed as {T_AFTER * 1e3:g} ms, a lower bound")
        wake = T_AFTER
    else:
        wake -= T_UP + T_EDGE
    vcm_err = abs(float(np.interp(T_UP + T_EDGE + 1e-3, t, vcm)) - settled[VCM])

    at = lambda y, x: float(np.interp(x, t, y))
    running = (t >= 0.1 * T_DOWN) & (t <= T_DOWN)
    note(f"{tag}: running {np.mean(vdd_current[running]) * 1e6:.3f} uA, vcm {settled[VCM] * 1e3:.2f} mV, "
         f"outputs' common mode {vocm_op * 1e3:.2f} mV (operating point)")
    for x in (T_DOWN + 0.1e-3, T_UP - WINDOW, T_UP, T_UP + 0.5e-3, T_UP + 1e-3, T_UP + 2e-3, T_UP + T_AFTER):
        note(f"{tag}: t {x * 1e3:.2f} ms: pd {at(pd, x):.3f} V, supply {at(vdd_current, x) * 1e9:.2f} nA, "
             f"outp {at(outp, x) * 1e3:.2f} mV, outn {at(outn, x) * 1e3:.2f} mV, vcm {at(vcm, x) * 1e3:.2f} mV")
    note(f"{tag}: power-down {idd * 1e9:.3f} nA, outputs at most {vout * 1e3:.3f} mV, awake (5 mV) "
         f"{wake * 1e3:.3f} ms after release, vcm {vcm_err * 1e3:.4f} mV off 1 ms after release")
    return {"idd_pd_na": idd * 1e9, "vout_pd_mv": vout * 1e3, "t_wake_ms": wake * 1e3, "vcm_err_mv": vcm_err * 1e3}


def run():
    c = corner()
    with ThreadPoolExecutor(max_workers=min(jobs(), len(CODES))) as pool:
        futures = {tag: pool.submit(measure, c, tag) for tag in CODES}
        results = {tag: fut.result() for tag, fut in futures.items()}
    for name in ("idd_pd_na", "vout_pd_mv", "t_wake_ms", "vcm_err_mv"):
        for tag, r in results.items():
            figure(f"{name[:-3]}_{tag}{name[-3:]}", r[name])
        tag, worst = worst_case({tag: r[name] for tag, r in results.items()}, "max")
        figure(name, worst)


if __name__ == "__main__":
    main(run)
