"""Off-leg leakage of both DACs and of the range mirror at code 0, and each DAC's currents at codes 0 and 31."""

import re

from espira.bench import figure, main, note
from espira.blocks import block_head
from espira.probes import mos_fingers
from espira.sim import SimulationError, corner, printed, run_deck

# The code law: I1 = (n1 + 3)/3 Iu1 into each I1 output and 2 I4 = 2 (n4 + 3)/3 Iu4 into each I4
# output, PTAT from these values at 27 C.
IU1 = 1.227e-9
IU4 = 1.578e-9

# Devices found by their nets, so that the schematic and an extraction read alike: (cell, instance
# in the deck, model, gate, drain, source). An extraction may name a finger's drain and source the
# other way round. The model reports ids the same way for either order, but the output's junction is
# then the named source's.
ROLES = {
    "on1p": ("dac_i1", "xd1", "sg13_hv_pmos", "vss", "outp", "xp0"),
    "on1n": ("dac_i1", "xd1", "sg13_hv_pmos", "vss", "outn", "xn0"),
    "on4t": ("dac_i4", "xd4", "sg13_hv_pmos", "vss", "tail", "xt0"),
    "on4a": ("dac_i4", "xd4", "sg13_hv_pmos", "vss", "cmta", "xa0"),
    "on4b": ("dac_i4", "xd4", "sg13_hv_pmos", "vss", "cmtb", "xb0"),
    "rng1": ("bias_ref", "xbr", "sg13_hv_nmos", "rng", "vbp1", "n1c"),
    "leg1": ("bias_ref", "xbr", "sg13_hv_nmos", "ibias", "n1a", "vss"),
    "rng4": ("bias_ref", "xbr", "sg13_hv_nmos", "rng", "vbp4", "n4c"),
    "leg4": ("bias_ref", "xbr", "sg13_hv_nmos", "ibias", "n4a", "vss"),
}

CIRCUIT = """Bref 0 ibias I = 100n*(temper+273.15)/300.15
Vrng rng 0 0
Vpd pd 0 0
Vb0 b0 0 0
Vb1 b1 0 0
Vb2 b2 0 0
Vb3 b3 0 0
Vb4 b4 0 0
Xbr vdd 0 ibias rng pd vbp1 vbp4 vbpb vcm vbnb pdb bias_ref
Xd1 vdd 0 vbp1 b0 b1 b2 b3 b4 outp outn pdb dac_i1
Xd4 vdd 0 vbp4 b0 b1 b2 b3 b4 tail cmta cmtb pdb dac_i4
Vop outp 0 0.55
Von outn 0 0.55
Vt tail 0 0.7
Va cmta 0 0.65
Vb cmtb 0 0.65
"""

FIGURES = ["i1_code0_na", "i1_code0_nom_na", "i1_code0_ratio", "i4_code0_na", "i4_code0_nom_na",
           "i4_code0_ratio", "offleg_i1_pct", "offleg_i4_pct", "offleg_range_pct", "i1_code31_na",
           "i1_code31_nom_na", "i1_code31_ratio", "i4_code31_na", "i4_code31_nom_na", "i4_code31_ratio"]


def cell_block(text: str, cell: str) -> str:
    m = re.search(rf"(?ims)^\.subckt\s+{cell}\b.*?^\.ends\b", text)
    if not m:
        raise SimulationError(f"the netlist has no subcircuit {cell}")
    return m.group(0)


def role_devices(text: str) -> dict[str, list[tuple[str, bool]]]:
    """Each role -> [(ngspice device path, drain as named)]; a role with no device is an error."""
    found = {}
    for role, (cell, inst, model, gate, drain, source) in ROLES.items():
        fingers = [(f"@n.{inst}.{name}.n{model}", d == drain)
                   for name, (d, g, s, b), m in mos_fingers(cell_block(text, cell), (model,))
                   if len({d, g, s, b}) > 1 and g == gate and {d, s} == {drain, source}]
        if not fingers:
            raise SimulationError(f"no {model} in {cell} with gate {gate} between {drain} and {source}")
        found[role] = fingers
    return found


def current(fingers: list[tuple[str, bool]]) -> str:
    """The role's channel current, summed over its fingers."""
    return "(" + " + ".join(f"{p}[ids]" for p, _ in fingers) + ")"


def channel(fingers: list[tuple[str, bool]]) -> str:
    """An always-on switch's channel current, less the junction current on its output side."""
    return "(" + " + ".join(f"({p}[ids] - {p}[{'ijd' if ahead else 'ijs'}])" for p, ahead in fingers) + ")"


def deck(c, roles) -> str:
    r = roles
    lines = [block_head(c, "dac: both DACs and the range mirror").rstrip(), CIRCUIT.rstrip(), ".control", "op",
             "let ptat = (v(tsense)+273.15)/300.15", f"let iu1 = {IU1}*ptat", f"let iu4 = {IU4}*ptat",
             "let i1p = i(vop)", "let i1n = i(von)", "let i4t = i(vt)", "let i4a = i(va)", "let i4b = i(vb)",
             f"let s1p = i1p - {channel(r['on1p'])}", f"let s1n = i1n - {channel(r['on1n'])}",
             f"let s4t = i4t - {channel(r['on4t'])}", f"let s4a = i4a - {channel(r['on4a'])}",
             f"let s4b = i4b - {channel(r['on4b'])}",
             "let i1_code0_na = 1e9*min(i1p, i1n)", "let i4_code0_na = 1e9*min(i4t, min(i4a, i4b))/2",
             "let i1_code0_nom_na = 1e9*iu1", "let i4_code0_nom_na = 1e9*iu4",
             "let i1_code0_ratio = i1_code0_na/i1_code0_nom_na", "let i4_code0_ratio = i4_code0_na/i4_code0_nom_na",
             "let offleg_i1_pct = 100*max(s1p, s1n)/iu1", "let offleg_i4_pct = 100*max(s4t, max(s4a, s4b))/iu4",
             f"let offleg_range_pct = 100*max({current(r['rng1'])}/{current(r['leg1'])}, "
             f"{current(r['rng4'])}/{current(r['leg4'])})",
             "let i1_code31_nom_na = 1e9*iu1*34/3", "let i4_code31_nom_na = 1e9*iu4*34/3",
             *[f'echo "{f} = $&{f}"' for f in FIGURES[:9]],
             # code 31: every bit at vdd; the nominal currents stay in the first plot, op1
             "let vhi = v(vdd)", *[f"alter @vb{k}[dc] = $&vhi" for k in range(5)], "op",
             "let i1_code31_na = 1e9*min(i(vop), i(von))", "let i4_code31_na = 1e9*min(i(vt), min(i(va), i(vb)))/2",
             "let i1_code31_ratio = i1_code31_na/op1.i1_code31_nom_na",
             "let i4_code31_ratio = i4_code31_na/op1.i4_code31_nom_na",
             'echo "i1_code31_na = $&i1_code31_na"', 'echo "i1_code31_nom_na = $&op1.i1_code31_nom_na"',
             'echo "i1_code31_ratio = $&i1_code31_ratio"', 'echo "i4_code31_na = $&i4_code31_na"',
             'echo "i4_code31_nom_na = $&op1.i4_code31_nom_na"', 'echo "i4_code31_ratio = $&i4_code31_ratio"',
             ".endc", ".end", ""]
    return "\n".join(lines)


def run():
    c = corner()
    roles = role_devices(c.netlist.read_text())
    for role, fingers in roles.items():
        note(f"{role}: {len(fingers)} finger(s), {sum(not ahead for _, ahead in fingers)} named the other way round")
    out = run_deck(deck(c, roles), c.folder / "dac", "dac")
    values = printed(out, FIGURES, "the DAC deck")
    for f in FIGURES:
        figure(f, values[f])


if __name__ == "__main__":
    main(run)
