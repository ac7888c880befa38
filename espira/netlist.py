"""The core's capacitors and transistors, flat, from the netlist that a bench simulates."""

from __future__ import annotations

import re
from dataclasses import dataclass, field

MOS_MODELS = ("sg13_lv_pmos", "sg13_lv_nmos", "sg13_hv_pmos", "sg13_hv_nmos")
CAP_MODELS = ("cap_cmim",)

_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
          "f": 1e-15, "a": 1e-18}


class NetlistError(ValueError):
    """A netlist that the model cannot read as it stands."""


def number(text: str) -> float:
    """A SPICE number: 28.5u, 4e-6, 1.23468e-15, 0.19086m."""
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", text.strip().lower())
    if not m:
        raise NetlistError(f"not a number: {text!r}")
    return float(m.group(1)) * _SCALE.get(m.group(2) or "", 1.0)


@dataclass(frozen=True)
class Element:
    """One flat element: its path below the core's instance (e.g. 'xp.xm4', 'x10', 'cw3'), its kind
    ('mos', 'mim' or 'c'), its nets in the netlist's order, its model and its parameters."""

    path: str
    kind: str
    nets: tuple[str, ...]
    model: str = ""
    params: dict[str, str] = field(default_factory=dict)


def _logical_lines(block: list[str]) -> list[str]:
    out: list[str] = []
    for ln in block:
        s = ln.strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+"):
            if not out:
                raise NetlistError(f"continuation with no line before it: {ln}")
            out[-1] += " " + s[1:]
        else:
            out.append(s)
    return out


def subcircuits(text: str) -> dict[str, tuple[list[str], list[str]]]:
    """name -> (ports, element lines) of every .subckt in a netlist's text (names in lower case)."""
    found: dict[str, tuple[list[str], list[str]]] = {}
    lines = _logical_lines(text.splitlines())
    i = 0
    while i < len(lines):
        words = lines[i].split()
        if words[0].lower() == ".subckt":
            name = words[1].lower()
            ports = [w.lower() for w in words[2:] if "=" not in w]
            body = []
            i += 1
            while i < len(lines) and not lines[i].lower().startswith(".ends"):
                body.append(lines[i])
                i += 1
            if i == len(lines):
                raise NetlistError(f"subcircuit {name} has no .ends")
            found[name] = (ports, body)
        i += 1
    return found


def _params(words: list[str]) -> dict[str, str]:
    out = {}
    for w in words:
        k, sep, v = w.partition("=")
        if not sep:
            raise NetlistError(f"not a parameter: {w!r}")
        out[k.lower()] = v
    return out


def flatten(text: str, top: str = "c4_core") -> list[Element]:
    """Every MOS, MIM and plain capacitor below subcircuit top, with the top's port names as nets."""
    subs = subcircuits(text)
    if top not in subs:
        raise NetlistError(f"the netlist has no subcircuit {top}")
    out: list[Element] = []

    def walk(name: str, netmap: dict[str, str], prefix: str, depth: int) -> None:
        if depth > 8:
            raise NetlistError(f"subcircuits nested too deep at {prefix}")
        ports, body = subs[name]

        def net(n: str) -> str:
            n = n.lower()
            return netmap.get(n, n if not prefix else f"{prefix.rstrip('.')}.{n}")

        for ln in body:
            words = ln.split()
            head = words[0].lower()
            if head.startswith("."):
                if head in (".param",):
                    continue
                raise NetlistError(f"{name}: unexpected control line {ln}")
            path = prefix + head
            if head.startswith("c"):
                if len(words) < 4:
                    raise NetlistError(f"{name}: capacitor line too short: {ln}")
                out.append(Element(path, "c", (net(words[1]), net(words[2])), "", {"c": words[3]}))
                continue
            if not head.startswith("x"):
                raise NetlistError(f"{name}: element of an unknown kind: {ln}")
            plain = [w for w in words[1:] if "=" not in w]
            model = plain[-1].lower()
            nets = tuple(net(w) for w in plain[:-1])
            params = _params([w for w in words[1:] if "=" in w])
            if model in MOS_MODELS:
                if len(nets) != 4:
                    raise NetlistError(f"{name}: MOS with {len(nets)} nets: {ln}")
                out.append(Element(path, "mos", nets, model, params))
            elif model in CAP_MODELS:
                if len(nets) != 2:
                    raise NetlistError(f"{name}: MIM capacitor with {len(nets)} nets: {ln}")
                out.append(Element(path, "mim", nets, model, params))
            elif model in subs:
                sub_ports = subs[model][0]
                if len(sub_ports) != len(nets):
                    raise NetlistError(f"{name}: {head} gives {len(nets)} nets to {model}, which has {len(sub_ports)}")
                walk(model, dict(zip(sub_ports, nets)), path + ".", depth + 1)
            else:
                raise NetlistError(f"{name}: instance of {model}, which is neither a device nor a subcircuit in the file")

    walk(top, {p: p for p in subs[top][0]}, "", 0)
    return out
