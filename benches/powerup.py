"""vcm and the output common mode 1 ms after the supply ramps up from the zero state."""

import re
import sys

import numpy as np

from espira.bench import figure, main, note
from espira.probes import net
from espira.rawfile import RawFileError, read_raw
from espira.sim import SimulationError, corner, deck_head, run_deck, set_code

# vcm comes from a self-biased loop with a zero state, so the whole channel starts with every node
# at 0 and the supply, the reference, the input common mode and the code pins ramp together. gmin
# is set far below the default so that no conductance of the simulator's own starts the loop
# (each PSP device still keeps its own 1e-15 S from drain to source).
GMIN = 1e-18          # S: ngspice's default is 1e-12 S
T_RAMP = 100e-6       # s: the supply's ramp from 0 to vdd
T_READ = 1e-3         # s: when vcm and vout's common mode are read
T_STOP = 5e-3         # s: the end of the transient, for the settling times
T_MAX = 2e-6          # s: the largest time step
VCM_BAND = 2e-3       # V: t_vcm_ms band
VOCM_BAND = 5e-3      # V: t_vocm_ms band
VCM_ZERO = 0.1        # V: an operating point with vcm under this is the zero state
PINS = ["vi1b0", "vi1b1", "vi1b2", "vi1b3", "vi1b4", "vi4b0", "vi4b1", "vi4b2", "vi4b3", "vi4b4"]
VCM, VOUTP, VOUTN = net("vcm"), net("voutp"), net("voutn")


def code_bits(code):
    """The fixture's code-pin sources that sit at vdd for this code (n1, n4, rng)."""
    n1, n4, rng = code
    bits = [(n1 >> k) & 1 for k in range(5)] + [(n4 >> k) & 1 for k in range(5)]
    high = [pin for pin, b in zip(PINS, bits) if b]
    return high + (["vrng"] if rng else [])


def deck(c, code) -> str:
    ramp = lambda v: f"[ 0 0 {T_RAMP:g} {v:g} ]"
    lines = [deck_head(c, f"powerup, code {code}").rstrip(),
             # The fixture's reference less its share not yet ramped: 100 nA PTAT x v(vdd)/vdd.
             "Bref_ramp ibias_src 0 I = 100n*(temper+273.15)/300.15*(1 - v(vdd)/vdd)",
             f".option gmin={GMIN:g}",
             ".control", "set filetype=binary", set_code(code).rstrip(),
             # The settled state at the full supply (DC values: the ramps below are transient ones).
             "op", f"print {VCM} {VOUTP} {VOUTN} i(vref_meter)", 'echo "gmin_option = $gmin"',
             f"alter @vdd[pwl] = {ramp(c.vdd)}",
             f"alter @vcmi[pwl] = {ramp(0.6)}"]
    lines += [f"alter @{pin}[pwl] = {ramp(c.vdd)}" for pin in code_bits(code)]
    lines += [f"tran {T_MAX / 2:g} {T_STOP:g} 0 {T_MAX:g} uic",
              f"write powerup.raw v(vdd) {VCM} {VOUTP} {VOUTN} i(vref_meter)",
              ".endc", ".end", ""]
    return "\n".join(lines)


def printed(out: str, name: str) -> float:
    vals = [ln.split("=", 1)[1] for ln in out.splitlines() if ln.strip().startswith(name + " =")]
    if len(vals) != 1:
        raise SimulationError(f"the operating point printed {len(vals)} values for {name}")
    return float(vals[0].split()[0])


def settle_time(t, v, final, band) -> float | None:
    """The time after which |v - final| stays within band; None if it is outside at the end."""
    out = np.nonzero(np.abs(v - final) > band)[0]
    if not len(out):
        return float(t[0])
    if out[-1] == len(t) - 1:
        return None
    return float(t[out[-1] + 1])


def run():
    c = corner()
    words = sys.argv[1:]
    code = tuple(int(w) for w in words) if words else (0, 0, 0)
    if len(code) != 3:
        raise SimulationError(f"give a code as 'n1 n4 rng', not {words}")
    folder = c.folder / "powerup"
    out = run_deck(deck(c, code), folder, "powerup")

    m = re.search(r"^\s*gmin_option\s*=\s*(\S+)", out, re.M)
    if not m or abs(float(m.group(1)) / GMIN - 1) > 1e-6:
        raise SimulationError(f"ngspice did not report gmin = {GMIN:g} (read: {m.group(1) if m else 'nothing'})")
    vcm_op, vp_op, vn_op = printed(out, VCM), printed(out, VOUTP), printed(out, VOUTN)
    iref_op = printed(out, "i(vref_meter)")
    vocm_op = (vp_op + vn_op) / 2
    if vcm_op < VCM_ZERO:
        raise SimulationError(f"the operating point found vcm at {vcm_op:.4f} V: the zero state, no settled value")
    note(f"code n1 {code[0]} n4 {code[1]} range {code[2]}, {c.name}: gmin {float(m.group(1)):g} S (the option as ngspice holds it); "
         f"settled (operating point): vcm {vcm_op:.6f} V, vout common mode {vocm_op:.6f} V, reference {iref_op * 1e9:.2f} nA")

    try:
        plot = [p for p in read_raw(folder / "powerup.raw") if "transient" in p.plotname.lower()][-1]
    except (OSError, RawFileError, IndexError) as err:
        raise SimulationError(f"no transient in {folder / 'powerup.raw'}: {err}") from err
    t = plot.scale
    vdd, iref = np.real(plot["v(vdd)"]), np.real(plot["i(vref_meter)"])
    vcm = np.real(plot[VCM])
    vocm = (np.real(plot[VOUTP]) + np.real(plot[VOUTN])) / 2
    if t[0] > 1e-6 or abs(t[-1] - T_STOP) > 1e-9 or len(t) < T_STOP / T_MAX:
        raise SimulationError(f"the transient ran from {t[0]} to {t[-1]} s in {len(t)} points")
    # ngspice writes its first point after t = 0 (uic): at under 1 us the ramps are under 1% of theirs.
    if abs(vdd[0]) > 0.01 * c.vdd or abs(iref[0]) > 0.01 * abs(iref_op) or abs(vcm[0]) > 1e-3:
        raise SimulationError(f"the transient did not start from 0: at {t[0]} s vdd {vdd[0]} V, "
                              f"reference {iref[0]} A, vcm {vcm[0]} V")
    at = lambda y, x: float(np.interp(x, t, y))
    if abs(at(vdd, T_RAMP) - c.vdd) > 1e-6 or abs(at(iref, T_READ) - iref_op) > 1e-3 * abs(iref_op):
        raise SimulationError(f"the ramp did not reach the corner: vdd {at(vdd, T_RAMP)} V at {T_RAMP} s, "
                              f"reference {at(iref, T_READ)} A at {T_READ} s against {iref_op} A")
    for x in (50e-6, T_RAMP, 200e-6, 500e-6, T_READ, 2e-3, T_STOP):
        note(f"t {x * 1e3:.2f} ms: vdd {at(vdd, x):.3f} V, reference {at(iref, x) * 1e9:.2f} nA, "
             f"vcm {at(vcm, x) * 1e3:.3f} mV, vout common mode {at(vocm, x) * 1e3:.3f} mV")

    vcm_err = abs(at(vcm, T_READ) - vcm_op) * 1e3
    vocm_err = abs(at(vocm, T_READ) - vocm_op) * 1e3
    times = {}
    for name, y, final, band in (("t_vcm_ms", vcm, vcm_op, VCM_BAND), ("t_vocm_ms", vocm, vocm_op, VOCM_BAND)):
        ts = settle_time(t, y, final, band)
        if ts is None:
            note(f"miss: {name[2:-3]} is {abs(y[-1] - final) * 1e3:.2f} mV from its settled value at "
                 f"{T_STOP * 1e3:g} ms, outside {band * 1e3:g} mV: {name} printed as {T_STOP * 1e3:g}, a lower bound")
            ts = T_STOP
        times[name] = ts * 1e3
    if vcm_err > VCM_BAND * 1e3:
        note(f"miss: vcm is {vcm_err:.2f} mV from its settled value at 1 ms")
    figure("vcm_err_mv", vcm_err)
    figure("vocm_err_mv", vocm_err)
    figure("t_vcm_ms", times["t_vcm_ms"])
    figure("t_vocm_ms", times["t_vocm_ms"])


if __name__ == "__main__":
    main(run)
