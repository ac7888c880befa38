"""The code chooser: the code for a wanted f0 and Q, from the model's code map of a corner."""

from __future__ import annotations

import argparse
import math
import re
import subprocess
import sys
from dataclasses import dataclass
from decimal import Decimal, InvalidOperation
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/espira.toml"
CORNERS = ("tt", "slow_cold", "fast_hot")
HEADER = "rng,n1,n4,i1_na,i4_na,f0_hz,q,peak_gain_db"
CODES_PER_RANGE = 1024
# The specification's window: a code is within 10% of F when its f0 lies between 0.9 F and 1.1 F.
WINDOW = Decimal("0.1")


class ChooseError(RuntimeError):
    """A map that cannot be read as a whole, or a pick or a simulation that cannot be made."""


@dataclass(frozen=True)
class Row:
    """One code of a map: its line number, the code, and the model's figures as printed."""

    line: int
    rng: int
    n1: int
    n4: int
    i1_na: Decimal
    i4_na: Decimal
    f0_hz: Decimal
    q: Decimal
    peak_gain_db: Decimal

    @property
    def code(self) -> tuple[int, int, int]:
        return (self.n1, self.n4, self.rng)


@dataclass(frozen=True)
class Map:
    path: Path
    comments: list[str]
    rows: list[Row]


def _number(text: str, what: str, where: str, positive: bool) -> Decimal:
    try:
        value = Decimal(text)
    except InvalidOperation:
        raise ChooseError(f"{where}: {what} {text!r} is not a number") from None
    if not value.is_finite():
        raise ChooseError(f"{where}: {what} {text!r} is not a finite number")
    if positive and value <= 0:
        raise ChooseError(f"{where}: {what} {text} is not positive")
    return value


def _whole(text: str, what: str, where: str, allowed: range) -> int:
    if not re.fullmatch(r"[0-9]+", text):
        raise ChooseError(f"{where}: {what} {text!r} is not a whole number")
    value = int(text)
    if value not in allowed:
        raise ChooseError(f"{where}: {what} {value} is not from {allowed.start} to {allowed.stop - 1}")
    return value


def parse_map(text: str, path: Path) -> Map:
    """The comment lines and rows of a map; ChooseError at the first line that breaks the format.

    Checks the comment lines, the header, every row (three whole numbers, five finite numbers, the
    currents, f0 and Q positive) and that no code appears twice; not that every code is there
    (check_complete)."""
    lines = text.splitlines()
    while lines and not lines[-1].strip():
        lines.pop()
    comments = []
    i = 0
    while i < len(lines) and lines[i].startswith("#"):
        comments.append(lines[i][1:].strip())
        i += 1
    if not comments:
        raise ChooseError(f"{path}: no comment line naming the generator and run before the header")
    if i == len(lines):
        raise ChooseError(f"{path}: no header line after the comment lines")
    header = lines[i].strip()
    if header != HEADER:
        raise ChooseError(f"{path}:{i + 1}: wrong header {header!r}, expected {HEADER!r}")
    rows: list[Row] = []
    seen: dict[tuple[int, int, int], int] = {}
    for number, line in enumerate(lines[i + 1:], start=i + 2):
        where = f"{path}:{number}"
        fields = [f.strip() for f in line.split(",")]
        if len(fields) != 8:
            raise ChooseError(f"{where}: row does not parse: fields {len(fields)}, expected 8: {line!r}")
        rng = _whole(fields[0], "rng", where, range(2))
        n1 = _whole(fields[1], "n1", where, range(32))
        n4 = _whole(fields[2], "n4", where, range(32))
        i1, i4, f0, q = (_number(fields[k], name, where, True)
                         for k, name in ((3, "i1_na"), (4, "i4_na"), (5, "f0_hz"), (6, "q")))
        gain = _number(fields[7], "peak_gain_db", where, False)
        row = Row(number, rng, n1, n4, i1, i4, f0, q, gain)
        if row.code in seen:
            raise ChooseError(f"{where}: code n1 {n1} n4 {n4} range {rng} appears again "
                              f"(first on line {seen[row.code]})")
        seen[row.code] = number
        rows.append(row)
    return Map(path, comments, rows)


def check_complete(m: Map) -> None:
    """Every one of the 1024 codes of each range is in the map (rows repeat no code: parse_map)."""
    for rng in (0, 1):
        count = sum(1 for r in m.rows if r.rng == rng)
        if count != CODES_PER_RANGE:
            raise ChooseError(f"{m.path}: range {rng} has {count} codes, not {CODES_PER_RANGE}")


def map_path(maps: Path, corner: str) -> Path:
    return maps / f"model_{corner}.csv"


def read_map(path: Path) -> Map:
    """A whole map from its file: parse_map and check_complete."""
    try:
        text = path.read_text()
    except OSError as err:
        raise ChooseError(f"cannot read the map {path}: {err.strerror or err}") from None
    m = parse_map(text, path)
    check_complete(m)
    return m


def window(rows: list[Row], f0: Decimal) -> list[Row]:
    """The rows whose model f0 lies within 10% of f0 (0.9 f0 to 1.1 f0, ends included)."""
    lo, hi = (1 - WINDOW) * f0, (1 + WINDOW) * f0
    return [r for r in rows if lo <= r.f0_hz <= hi]


def rank(rows: list[Row], f0: Decimal, q: Decimal) -> list[Row]:
    """The rows inside the window, best first: Q nearest q, then f0 nearest f0, then range, n1, n4."""
    return sorted(window(rows, f0), key=lambda r: (abs(r.q - q), abs(r.f0_hz - f0), r.rng, r.n1, r.n4))


def pick(rows: list[Row], f0: Decimal, q: Decimal) -> list[Row]:
    """The chosen row and up to two next candidates; ChooseError when the window holds no code."""
    ranked = rank(rows, f0, q)
    if not ranked:
        lo, hi = (1 - WINDOW) * f0, (1 + WINDOW) * f0
        raise ChooseError(f"no code of either range has a model f0 within 10% of {f0} Hz "
                          f"({lo} to {hi} Hz)")
    return ranked[:3]


def pin_levels(code: tuple[int, int, int]) -> str:
    """The pins of a code, 1 for vdd and 0 for VSS: i1b4..i1b0, i4b4..i4b0, rng."""
    n1, n4, rng = code
    return (f"i1b4 i1b3 i1b2 i1b1 i1b0 = {' '.join(f'{n1:05b}')}, "
            f"i4b4 i4b3 i4b2 i4b1 i4b0 = {' '.join(f'{n4:05b}')}, rng = {rng}")


def describe(r: Row) -> str:
    return (f"n1 {r.n1}, n4 {r.n4}, rng {r.rng}: model f0 {float(r.f0_hz):.1f} Hz, Q {float(r.q):.3f}, "
            f"peak gain {float(r.peak_gain_db):.2f} dB (I1 {float(r.i1_na):.3f} nA, I4 {float(r.i4_na):.3f} nA)")


# --- the transistors at the chosen code (signoff's bench 'point') ---

def run_folder(corner: str, code: tuple[int, int, int]) -> str:
    n1, n4, rng = code
    return f"build/runs/choose_{corner}_r{rng}_n1_{n1:02d}_n4_{n4:02d}"


def point_command(corner: str, code: tuple[int, int, int], out: str) -> list[str]:
    """signoff sim of the bench point at code; one --at each, since signoff reads commas inside one
    --at as a sweep of that parameter."""
    n1, n4, rng = code
    return ["signoff", "sim", CONFIG, "point", "--corner", corner, "--at", f"n1={n1}",
            "--at", f"n4={n4}", "--at", f"rng={rng}", "--out", out]


FIGURES = ("f0_hz", "q", "peak_gain_db")


def read_point_log(text: str, code: tuple[int, int, int]) -> dict[str, float]:
    """The three figures that the bench point printed, after checking that it simulated code itself
    (its first note names the code taken from signoff's parameters)."""
    n1, n4, rng = code
    said = f"# code from signoff's parameters: n1 {n1}, n4 {n4}, range {rng}"
    if said not in text.splitlines():
        raise ChooseError(f"the bench point did not say that it simulated n1 {n1} n4 {n4} range {rng}")
    values: dict[str, float] = {}
    for line in text.splitlines():
        name, sep, value = line.partition(" = ")
        if sep and name.strip() in FIGURES:
            if name.strip() in values:
                raise ChooseError(f"the bench point printed {name.strip()} twice")
            try:
                values[name.strip()] = float(value)
            except ValueError:
                raise ChooseError(f"the bench point printed {line!r}, not a number") from None
    missing = [f for f in FIGURES if f not in values]
    if missing:
        raise ChooseError("the bench point printed no " + ", ".join(missing))
    bad = [f for f in FIGURES if not math.isfinite(values[f])]
    if bad:
        raise ChooseError("the bench point printed a figure that is not finite: " + ", ".join(bad))
    return values


def netlist_words(signoff_output: str) -> str:
    """Which netlists signoff simulated, from its line 'Not a sign-off. ...; runs in ...': c4_core is the
    extraction unless that line names it among the schematics."""
    for line in signoff_output.splitlines():
        if line.startswith("Not a sign-off."):
            said = line[len("Not a sign-off."):].split("; runs in")[0].strip().rstrip(".")
            if "c4_core" in said:
                return f"c4_core not extracted (signoff: {said})"
            if not said:
                return "c4_core extracted (signoff names no schematic)"
            return f"c4_core extracted; {said[0].lower()}{said[1:]}"
    raise ChooseError("signoff printed no line naming the netlists it simulated")


def simulate(corner: str, code: tuple[int, int, int]) -> tuple[dict[str, float], str, str]:
    """Run the bench point at code; its figures, the run folder and the netlists simulated."""
    out = run_folder(corner, code)
    cmd = point_command(corner, code, out)
    try:
        proc = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True)
    except OSError as err:
        raise ChooseError(f"cannot run signoff: {err}") from None
    said = proc.stdout + proc.stderr
    if proc.returncode != 0:
        tail = "\n".join(said.strip().splitlines()[-5:])
        raise ChooseError(f"{' '.join(cmd)} exited with {proc.returncode}:\n{tail}")
    logs = sorted((ROOT / out / "spec" / "point").glob("*/command.log"))
    if len(logs) != 1:
        raise ChooseError(f"{' '.join(cmd)} left {len(logs)} logs of the bench point in {out}, expected 1")
    return read_point_log(logs[0].read_text(), code), str(logs[0].parent.relative_to(ROOT)), netlist_words(said)


def _positive(text: str) -> Decimal:
    try:
        value = Decimal(text)
    except InvalidOperation:
        raise argparse.ArgumentTypeError(f"{text!r} is not a number") from None
    if not value.is_finite() or value <= 0:
        raise argparse.ArgumentTypeError(f"{text} is not a positive number")
    return value


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m espira.choose", description=__doc__.split("\n\n")[0])
    ap.add_argument("--f0", type=_positive, required=True, help="wanted centre frequency, Hz")
    ap.add_argument("--q", type=_positive, required=True, help="wanted Q")
    ap.add_argument("--corner", choices=CORNERS, default="tt")
    ap.add_argument("--maps", type=Path, default=ROOT / "doc" / "maps", help="folder of model_<corner>.csv")
    ap.add_argument("--simulate", action="store_true",
                    help="run the transistors at the chosen code (signoff sim ... point)")
    args = ap.parse_args(argv)
    try:
        m = read_map(map_path(args.maps, args.corner))
        chosen = pick(m.rows, args.f0, args.q)
    except ChooseError as err:
        print(f"no code chosen: {err}", file=sys.stderr)
        return 1
    best = chosen[0]
    print(f"# map {m.path} (model figures, not the transistors'):")
    for c in m.comments:
        print(f"#   {c}")
    inside = window(m.rows, args.f0)
    print(f"wanted f0 {args.f0} Hz, Q {args.q}, corner {args.corner}: {len(inside)} codes within 10% "
          f"({(1 - WINDOW) * args.f0} to {(1 + WINDOW) * args.f0} Hz; range 0: "
          f"{sum(r.rng == 0 for r in inside)}, range 1: {sum(r.rng == 1 for r in inside)})")
    print(f"chosen: {describe(best)}")
    print(f"  pins: {pin_levels(best.code)}")
    for k, r in enumerate(chosen[1:], start=2):
        print(f"candidate {k}: {describe(r)}")
    if len(chosen) < 3:
        print(f"(the window holds no more than {len(chosen)} code{'s' if len(chosen) > 1 else ''})")
    if not args.simulate:
        return 0
    try:
        tr, folder, netlist = simulate(args.corner, best.code)
    except ChooseError as err:
        print(f"simulation failed, no transistor figure: {err}", file=sys.stderr)
        return 1
    mf, mq, mg = float(best.f0_hz), float(best.q), float(best.peak_gain_db)
    print(f"transistors (signoff sim {CONFIG} point, corner {args.corner}; netlist: {netlist}):")
    print(f"  f0 {tr['f0_hz']:.1f} Hz against model {mf:.1f} Hz: model off by "
          f"{(mf / tr['f0_hz'] - 1) * 100:+.2f}%")
    print(f"  Q {tr['q']:.3f} against model {mq:.3f}: model off by {(mq / tr['q'] - 1) * 100:+.2f}%")
    print(f"  peak gain {tr['peak_gain_db']:.2f} dB against model {mg:.2f} dB: model off by "
          f"{mg - tr['peak_gain_db']:+.2f} dB")
    print(f"  run folder: {folder}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
