"""f0, Q and peak gain of one code, given as signoff parameters n1, n4 and rng."""

from __future__ import annotations

import math
import os

from benches.mismatch import CODE as FIXED_CODE
from espira.bench import bandpass_figures, main, note
from espira.choose import pin_levels
from espira.sim import Code, SimulationError, corner, sweep

# signoff's names for the three parameters given with --at n1=.., --at n4=.., --at rng=...
# Without parameters, as in a whole sign-off run, the mismatch bench's fixed code is simulated.
PARAMETERS = (("n1", "SIGNOFF_N1", range(32), "a whole number from 0 to 31"),
              ("n4", "SIGNOFF_N4", range(32), "a whole number from 0 to 31"),
              ("rng", "SIGNOFF_RNG", range(2), "0 or 1"))


def _whole(name: str, text: str, allowed: range, words: str) -> int:
    try:
        value = float(text)
    except ValueError:
        raise SimulationError(f"{name} = {text!r} is not a number") from None
    if not math.isfinite(value) or value != int(value) or int(value) not in allowed:
        raise SimulationError(f"{name} = {text} is not {words}")
    return int(value)


def code_from_env(env=os.environ) -> tuple[Code, bool]:
    """The code given by signoff's parameters, and True; or the mismatch bench's fixed code, and False."""
    given = {name: env.get(key) for name, key, _, _ in PARAMETERS}
    given = {k: v for k, v in given.items() if v not in (None, "")}
    if not given:
        return FIXED_CODE, False
    missing = [name for name, _, _, _ in PARAMETERS if name not in given]
    if missing:
        raise SimulationError("the code is given only in part: " + ", ".join(missing) + " not set "
                              "(give --at n1=N --at n4=N --at rng=R)")
    n1, n4, rng = (_whole(name, given[name], allowed, words) for name, _, allowed, words in PARAMETERS)
    return (n1, n4, rng), True


def run():
    c = corner()
    code, from_at = code_from_env()
    if from_at:
        note(f"code from signoff's parameters: n1 {code[0]}, n4 {code[1]}, range {code[2]}")
    else:
        note(f"no code given (--at n1=.. --at n4=.. --at rng=..): the fixed code of the mismatch bench, "
             f"n1 {code[0]}, n4 {code[1]}, range {code[2]}")
    note(f"pins: {pin_levels(code)}; corner {c.name}, {c.vdd} V, {c.temp} C")
    bp = sweep([code], c.folder / "ac")[code]
    if isinstance(bp, str):
        raise SimulationError(f"code n1 {code[0]} n4 {code[1]} range {code[2]}: {bp}")
    note(f"-3 dB points {bp.f_lo_hz:.1f} Hz and {bp.f_hi_hz:.1f} Hz")
    bandpass_figures(bp)


if __name__ == "__main__":
    main(run)
