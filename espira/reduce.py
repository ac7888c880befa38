"""An extracted block with its parallel fingers joined back into the schematic's devices, for the channel's benches.

Magic gives one device a finger and keeps every dummy, so a drawn DAC simulates three times as many MOS
devices as its schematic. Fingers on the same nets with the same size are one device in parallel, so we
join them into as many devices as the schematic holds there, with the schematic's multiplicities, and
drop the dummies (every terminal on one net). Wiring capacitors and every other element pass unchanged.

    python3 -m espira.reduce EXTRACTED SCHEMATIC > OUT
"""

import re
import sys
from pathlib import Path

MOS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
AREAS = ("ad", "as", "pd", "ps")


class ReduceError(ValueError):
    pass


def number(text: str) -> float:
    m = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?[a-z]*", text.strip().lower())
    if not m:
        raise ReduceError(f"not a number: {text}")
    return float(m.group(1)) * SUFFIX.get(m.group(2) or "", 1.0)


def block(text: str, cell: str) -> tuple[int, int, list[str]]:
    """Start and end line of subcircuit cell, and its element lines with continuations joined."""
    lines = text.splitlines()
    start = next((i for i, ln in enumerate(lines) if re.match(rf"(?i)\.subckt\s+{cell}\b", ln.strip())), None)
    if start is None:
        raise ReduceError(f"no subcircuit {cell}")
    end = next((i for i in range(start + 1, len(lines)) if lines[i].strip().lower().startswith(".ends")), None)
    if end is None:
        raise ReduceError(f"subcircuit {cell} has no .ends")
    body: list[str] = []
    for ln in lines[start + 1:end]:
        if ln.startswith("+") and body:
            body[-1] += " " + ln[1:].strip()
        else:
            body.append(ln)
    return start, end, body


def mos(line: str):
    """(name, [d, g, s, b], model, {param: text}) of a MOS line, or None for any other line."""
    words = line.split()
    if not words or not words[0].lower().startswith("x"):
        return None
    model = next((w for w in words[1:] if w.lower() in MOS), None)
    if model is None:
        return None
    i = words.index(model)
    if i != 5:
        raise ReduceError(f"MOS line with {i - 1} nets, expected 4: {line}")
    params = {}
    for w in words[i + 1:]:
        key, sep, value = w.partition("=")
        if not sep:
            raise ReduceError(f"parameter without a value in: {line}")
        params[key.lower()] = value
    return words[0], [n.lower() for n in words[1:5]], model.lower(), params


def key(nets: list[str], model: str, params: dict) -> tuple:
    d, g, s, b = nets
    return (model, g, b, frozenset((d, s)), round(number(params["w"]) * 1e9), round(number(params["l"]) * 1e9))


def schematic_devices(text: str, cell: str) -> dict[tuple, list[int]]:
    """The multiplicity of each schematic device, by its key."""
    found: dict[tuple, list[int]] = {}
    for line in block(text, cell)[2]:
        dev = mos(line)
        if dev is None:
            continue
        _, nets, model, params = dev
        if number(params.get("ng", "1")) != 1:
            raise ReduceError(f"a schematic device with ng other than 1: {line}")
        found.setdefault(key(nets, model, params), []).append(int(number(params.get("m", "1"))))
    return found


def reduce(extracted: str, schematic: str, cell: str) -> str:
    start, end, body = block(extracted, cell)
    wanted = schematic_devices(schematic, cell)
    groups: dict[tuple, list] = {}
    kept: list[str] = []
    for line in body:
        dev = mos(line)
        if dev is None:
            kept.append(line)
            continue
        name, nets, model, params = dev
        if len(set(nets)) == 1:
            continue
        if "m" in params and number(params["m"]) != 1:
            raise ReduceError(f"an extracted finger with m: {line}")
        groups.setdefault(key(nets, model, params), []).append(dev)
    if set(groups) != set(wanted):
        raise ReduceError(f"{cell}: the extraction's devices differ from the schematic's: "
                          f"{len(set(groups) - set(wanted))} only extracted, {len(set(wanted) - set(groups))} only drawn")
    joined = []
    for k, fingers in groups.items():
        if len(fingers) != sum(wanted[k]):
            raise ReduceError(f"{cell}: {len(fingers)} fingers where the schematic has {sum(wanted[k])} ({k[0]} gate {k[1]})")
        _, nets, model, params = fingers[0]
        for m in wanted[k]:
            p = dict(params)
            for a in AREAS:
                if a in p:
                    p[a] = f"{sum(number(f[3][a]) for f in fingers) / len(fingers):.6g}"
            p["m"] = str(m)
            name = f"X{len(joined)}"
            joined.append(f"{name} {' '.join(nets)} {model} " + " ".join(f"{a}={v}" for a, v in p.items()))
    lines = extracted.splitlines()
    out = lines[:start + 1] + [f"* {sum(len(f) for f in groups.values())} fingers joined into {len(joined)} devices, "
                               "dummies dropped (espira.reduce)"] + joined + kept + lines[end:]
    return "\n".join(out) + "\n"


def main(argv: list[str]) -> int:
    if len(argv) != 2:
        print(__doc__.strip().splitlines()[-1].strip(), file=sys.stderr)
        return 2
    extracted, schematic = (Path(a) for a in argv)
    cell = extracted.stem
    try:
        sys.stdout.write(reduce(extracted.read_text(), schematic.read_text(), cell))
    except (OSError, ReduceError) as err:
        print(f"espira.reduce: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
