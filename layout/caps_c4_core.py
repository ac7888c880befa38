"""Prints the capacitance on vx, on vout and across C2 (vx to vout) of each half of c4_core, from the
extracted netlist against the schematic netlist.

    python3 layout/caps_c4_core.py [EXTRACTED [SCHEMATIC]]
defaults: build/signoff/c4_core/netlists/c4_core.spice (written by `signoff run signoff/c4_core.toml`,
capacitance only) and build/netlist/c4_core.spice (`make netlist`).

For each node it gives the MIM part (cap_cmim units at the typical corner: 1.5 fF/um2 of area and
40 aF/um of edge, the kit's cmim_core model) and the wiring part (the extraction's coupling
capacitors, summed by the net on their other side). Device capacitances (gates, junctions) come from
the transistor models in simulation and are not counted here. A netlist that is missing, or holds no
MIM unit on a node, stops the script with an error."""

import re
import sys
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CAREA = 1.5e-15 / 1e-12   # F/m2 of the kit's cap_cmim at typical (1.5 fF/um2)
CJSW = 40e-18 / 1e-6      # F/m of its edge (40 aF/um)
HALVES = {"p": ("vxp", "voutp", "inp"), "n": ("vxn", "voutn", "inn")}


def value(text: str) -> float:
    m = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", text)
    if not m:
        raise ValueError(f"not a number: {text}")
    scale = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}[m.group(2).lower()[:1]]
    return float(m.group(1)) * scale


def flat_caps(path: Path) -> tuple[dict, dict]:
    """MIM and wiring capacitance between net pairs of the top subcircuit, flattened through the
    subcircuits that the file defines (c4_half, cmfb), with the schematic's port order."""
    text = path.read_text().replace("\n+", " ")
    subckts, top = {}, None
    current = None
    for line in text.splitlines():
        t = line.split()
        if not t or t[0].startswith("*"):
            continue
        if t[0].lower() == ".subckt":
            current = t[1]
            subckts[current] = {"ports": t[2:], "lines": []}
            top = top or current
        elif t[0].lower().startswith(".ends"):
            current = None
        elif current:
            subckts[current]["lines"].append(t)
    mim, wire = defaultdict(float), defaultdict(float)

    def walk(name: str, nets: dict) -> None:
        for t in subckts[name]["lines"]:
            head = t[0][0].upper()
            params = dict(p.split("=", 1) for p in t if "=" in p)
            pins = [p for p in t[1:] if "=" not in p]
            if head == "X" and "cap_cmim" in pins:
                a, b = (nets.get(p, p) for p in pins[:2])
                w, l = value(params["w"]), value(params["l"])
                mim[frozenset((a, b))] += CAREA * w * l + CJSW * 2 * (w + l)
            elif head == "X" and pins[-1] in subckts:
                sub = subckts[pins[-1]]
                walk(pins[-1], {port: nets.get(p, p) for port, p in zip(sub["ports"], pins[:-1])})
            elif head == "C":
                a, b = (nets.get(p, p) for p in pins[:2])
                wire[frozenset((a, b))] += value(pins[2])
    walk(top, {})
    return mim, wire


def on(caps: dict, net: str) -> dict:
    return {next(iter(k - {net}), net): v for k, v in caps.items() if net in k}


def main() -> None:
    ext = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build/signoff/c4_core/netlists/c4_core.spice"
    sch = Path(sys.argv[2]) if len(sys.argv) > 2 else ROOT / "build/netlist/c4_core.spice"
    for p in (ext, sch):
        if not p.is_file():
            sys.exit(f"{p} is missing")
    print(f"extracted: {ext}\nschematic: {sch}\n(fF; MIM at the typical corner)")
    for label, path in (("schematic", sch), ("extracted", ext)):
        mim, wire = flat_caps(path)
        for half, (vx, vout, inn) in HALVES.items():
            mx, mo = on(mim, vx), on(mim, vout)
            if not mx or not mo:
                sys.exit(f"{path}: no MIM unit on {vx} or {vout}")
            wx, wo = on(wire, vx), on(wire, vout)
            print(f"\n{label}, half {half}:")
            print(f"  {vx}: MIM {sum(mx.values()) * 1e15:9.2f} (to {inn} {mx.get(inn, 0) * 1e15:.2f}, "
                  f"to {vout} {mx.get(vout, 0) * 1e15:.2f}); wiring {sum(wx.values()) * 1e15:7.2f}: "
                  + ", ".join(f"{n} {c * 1e15:.2f}" for n, c in sorted(wx.items(), key=lambda x: -x[1])))
            print(f"  {vout}: MIM {sum(mo.values()) * 1e15:9.2f} (to vss {mo.get('vss', 0) * 1e15:.2f}, "
                  f"to {vx} {mo.get(vx, 0) * 1e15:.2f}); wiring {sum(wo.values()) * 1e15:7.2f}: "
                  + ", ".join(f"{n} {c * 1e15:.2f}" for n, c in sorted(wo.items(), key=lambda x: -x[1])))
            print(f"  across C2 ({vx} to {vout}): MIM {mx.get(vout, 0) * 1e15:.2f}, "
                  f"wiring {wx.get(vout, 0) * 1e15:.2f}")


if __name__ == "__main__":
    main()
