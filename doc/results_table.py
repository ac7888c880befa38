"""Prints the README's table of results (Markdown) from one sign-off run: each row of the
specification and of the project at each corner, its worst corner and its margin to the limit.

Usage: python3 doc/results_table.py [PROJECT_ROOT]   (reads build/signoff/espira/spec/values.csv
and the two configurations under that root). The README's table is this script's output, pasted in
by hand with the run named above it; the script adds no figure of its own."""

import csv
import sys
import tomllib
from pathlib import Path

CORNERS = ("tt", "slow_cold", "fast_hot")


def fmt(v: float) -> str:
    a = abs(v)
    if a >= 1000:
        return f"{v:.0f}"
    if a >= 100:
        return f"{v:.1f}"
    if a >= 10:
        return f"{v:.2f}"
    if a >= 1:
        return f"{v:.3f}"
    return f"{v:.4g}"


def main(root: Path) -> None:
    values: dict[str, dict[str, float]] = {}
    with open(root / "build/signoff/espira/spec/values.csv") as fh:
        for r in csv.DictReader(fh):
            where = r["where"].split()[0].rstrip(",")
            values.setdefault(r["row"], {})[where] = float(r["value"])
    rows = []
    for name in ("signoff/espira.limits.toml", "signoff/espira.toml"):
        with open(root / name, "rb") as fh:
            rows += tomllib.load(fh).get("spec", [])
    print("| row (figure) | limit | tt | slow_cold | fast_hot | worst (corner) | margin | status |")
    print("|---|---|---|---|---|---|---|---|")
    for s in rows:
        v = values.get(s["name"], {})
        unit = s.get("unit", "")
        limit = " and ".join(([f">= {s['min']:g}"] if "min" in s else []) + ([f"<= {s['max']:g}"] if "max" in s else []))
        cells = [fmt(v[c]) if c in v else "-" for c in CORNERS]
        worst, margin, status = "-", "-", "not measured"
        if v:
            # the corner nearest a bound; margin in the row's unit, to that bound
            gaps = {}
            for c, x in v.items():
                g = [x - s["min"]] if "min" in s else []
                g += [s["max"] - x] if "max" in s else []
                gaps[c] = min(g)
            c = min(gaps, key=gaps.get)
            worst, margin = f"{fmt(v[c])} ({c})", f"{fmt(gaps[c])} {unit}".strip()
            status = "met" if gaps[c] >= 0 else "missed"
        if s.get("stretch"):
            status += " (stretch)"
        print(f"| {s['name']} ({s['figure']}) | {limit} {unit} | {' | '.join(cells)} | {worst} | {margin} | {status} |")


if __name__ == "__main__":
    main(Path(sys.argv[1] if len(sys.argv) > 1 else "."))
