"""Names of the channel's inner nets and devices in the top level, the leaf cells and their extractions."""

import re

HALVES = ("xp", "xn")


def net(name: str) -> str:
    """A net of the top level, e.g. net('vs') -> 'v(xdut.vs)'."""
    return f"v(xdut.{name})"


def dev(path: str, model: str, param: str) -> str:
    """A device parameter, e.g. dev('xcore.xp.xm4', 'sg13_lv_pmos', 'gm')."""
    return f"@n.xdut.{path}.n{model}[{param}]"


# Every branch of the core and its CMFB: (label, device path, model).
CORE_BRANCHES = [
    *[(f"M1 {h}", f"xcore.{h}.xm1", "sg13_lv_pmos") for h in HALVES],
    *[(f"M4 {h}", f"xcore.{h}.xm4", "sg13_lv_pmos") for h in HALVES],
    *[(f"M3 {h}", f"xcore.{h}.xm3", "sg13_hv_nmos") for h in HALVES],
    ("CMFB Ma1", "xcore.xcm.xma1", "sg13_lv_pmos"),
    ("CMFB Ma2", "xcore.xcm.xma2", "sg13_lv_pmos"),
    ("CMFB Mb1", "xcore.xcm.xmb1", "sg13_lv_pmos"),
    ("CMFB Mb2", "xcore.xcm.xmb2", "sg13_lv_pmos"),
    ("CMFB Md1", "xcore.xcm.xmd1", "sg13_hv_nmos"),
    ("CMFB Md2", "xcore.xcm.xmd2", "sg13_hv_nmos"),
]


# The core's devices by their role, read from the netlist that a bench simulates. In the schematic
# c4_core holds the halves xp, xn and the CMFB xcm, and each role is one named device. In the
# extraction (signoff's flat netlist of the drawn core: devices renumbered, nets named as in the
# schematic) a role is every MOS finger whose model and nets are the role's; a device with every
# terminal on one net is a dummy. A MOS finger that fits no role, or a role with no finger, is an
# error: no figure is read from a netlist that is not understood.
_MOS = ("sg13_lv_pmos", "sg13_hv_nmos")


def _flat_roles() -> list[tuple[str, str, str, frozenset[str]]]:
    """(label, model, gate net, {drain, source}) of every role in the flat c4_core."""
    roles = []
    for h, s in (("xp", "p"), ("xn", "n")):
        roles += [(f"M1 {h}", "sg13_lv_pmos", f"vout{s}", frozenset({"vss", f"vx{s}"})),
                  (f"M4 {h}", "sg13_lv_pmos", f"vx{s}", frozenset({f"vout{s}", "vs"})),
                  (f"M3 {h}", "sg13_hv_nmos", "ng", frozenset({f"vout{s}", "vss"}))]
    roles += [("CMFB Ma1", "sg13_lv_pmos", "voutp", frozenset({"vss", "cmta"})),
              ("CMFB Ma2", "sg13_lv_pmos", "vcm", frozenset({"ng", "cmta"})),
              ("CMFB Mb1", "sg13_lv_pmos", "voutn", frozenset({"vss", "cmtb"})),
              ("CMFB Mb2", "sg13_lv_pmos", "vcm", frozenset({"ng", "cmtb"})),
              ("CMFB Md1+Md2", "sg13_hv_nmos", "ng", frozenset({"ng", "vss"}))]
    return roles


# In the schematic: label -> (device path, model).
_SCHEMATIC_ROLES = {label: (path, model) for label, path, model in CORE_BRANCHES}


def core_block(netlist_text: str) -> str:
    """The text of subcircuit c4_core in a netlist."""
    m = re.search(r"(?ims)^\.subckt\s+c4_core\b.*?^\.ends\b", netlist_text)
    if not m:
        raise ValueError("the netlist has no subcircuit c4_core")
    return m.group(0)


def _lines(block: str) -> list[str]:
    """The element lines of a subcircuit, continuation lines joined."""
    out: list[str] = []
    for ln in block.splitlines()[1:]:
        s = ln.strip()
        if not s or s.startswith("*") or s.lower().startswith(".ends"):
            continue
        if s.startswith("+") and out:
            out[-1] += " " + s[1:]
        else:
            out.append(s)
    return out


def mos_fingers(block: str, models: tuple[str, ...] = _MOS) -> list[tuple[str, list[str], str]]:
    """(instance name, [d, g, s, b], model) of every MOS instance of the given models in a subcircuit's text."""
    found = []
    for ln in _lines(block):
        words = ln.split()
        model = next((w for w in words if w.lower() in models), None)
        if model is None or not words[0].lower().startswith("x"):
            continue
        i = words.index(model)
        if i != 5:
            raise ValueError(f"MOS line with {i - 1} nets, expected 4: {ln}")
        found.append((words[0].lower(), [w.lower() for w in words[1:5]], model.lower()))
    return found


def core_roles(netlist_text: str) -> dict[str, tuple[list[str], str, int]]:
    """Each core role -> ([device paths under xdut], model, copies): the role's current is the sum over
    its paths divided by copies (2 for the two CMFB diodes, which the extraction merges)."""
    block = core_block(netlist_text)
    if re.search(r"(?im)^x\S*\s.*\sc4_half\s*$", block):
        return {label: ([path], model, 1) for label, (path, model) in _SCHEMATIC_ROLES.items()}
    roles = {label: ([], model, 2 if "+" in label else 1) for label, model, _, _ in _flat_roles()}
    for name, (d, g, s, b), model in mos_fingers(block):
        if len({d, g, s, b}) == 1:
            continue  # a dummy: every terminal on one net
        hit = [label for label, m, gate, ds in _flat_roles() if m == model and g == gate and {d, s} == ds]
        if len(hit) != 1:
            raise ValueError(f"c4_core device {name} ({model}, d {d} g {g} s {s} b {b}) fits {len(hit)} roles")
        roles[hit[0]][0].append(f"xcore.{name}")
    empty = [label for label, (paths, _, _) in roles.items() if not paths]
    if empty:
        raise ValueError("no device of c4_core found for " + ", ".join(empty))
    return roles


def role_sum(paths: list[str], model: str, param: str) -> str:
    """An ngspice expression: the sum of one parameter over a role's fingers."""
    return " + ".join(dev(p, model, param) for p in paths)


# The output follower's devices by their nets: (role, model, gate net, {drain, source}). The
# schematic gives one line a device (MSH with m=8); a flat extraction gives fingers.
BUFFER_ROLES = [("MF", "sg13_lv_pmos", "in", frozenset({"out", "y"})),
                ("MB", "sg13_lv_pmos", "vbpb", frozenset({"out", "vdd"})),
                ("MC", "sg13_lv_pmos", "vss", frozenset({"y", "x"})),
                ("MSH", "sg13_lv_nmos", "x", frozenset({"out", "vss"})),
                ("MD", "sg13_lv_nmos", "x", frozenset({"x", "vss"})),
                ("MS", "sg13_lv_nmos", "vbnb", frozenset({"y", "vss"})),
                ("MPD", "sg13_hv_nmos", "pd", frozenset({"out", "vss"}))]
_ALL_MOS = ("sg13_lv_pmos", "sg13_lv_nmos", "sg13_hv_pmos", "sg13_hv_nmos")


def buffer_block(netlist_text: str) -> str:
    """The text of subcircuit out_buffer in a netlist."""
    m = re.search(r"(?ims)^\.subckt\s+out_buffer\b.*?^\.ends\b", netlist_text)
    if not m:
        raise ValueError("the netlist has no subcircuit out_buffer")
    return m.group(0)


def buffer_roles(block: str) -> dict[str, tuple[list[str], str]]:
    """Each role of out_buffer's text -> ([instance names], model). A finger with every terminal on one
    net is a dummy; a finger that fits no role, or a role with no finger, is an error."""
    roles: dict[str, tuple[list[str], str]] = {label: ([], model) for label, model, _, _ in BUFFER_ROLES}
    for name, (d, g, s, b), model in mos_fingers(block, _ALL_MOS):
        if len({d, g, s, b}) == 1:
            continue
        hit = [label for label, m, gate, ds in BUFFER_ROLES if m == model and g == gate and {d, s} == ds]
        if len(hit) != 1:
            raise ValueError(f"out_buffer device {name} ({model}, d {d} g {g} s {s} b {b}) fits {len(hit)} roles")
        roles[hit[0]][0].append(name)
    empty = [label for label, (names, _) in roles.items() if not names]
    if empty:
        raise ValueError("no device of out_buffer found for " + ", ".join(empty))
    return roles
