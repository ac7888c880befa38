"""follower (design review B2): phase margin of the output follower's own loop (out -> MF -> x -> MSH ->
out) at code 0 of range 0 and code 31 of range 1, with the channel driving the follower and the
fixture's C1 copy as its load; the row's figure pm_deg is the worse of the two.

Only Xbufp is probed, through a copy of out_buffer (out_buffer_probed) and of the top level, both
written into the run folder. The break is at x, between the diode side (MD and the drains of MF and
MS) and the gates of MSH, which move to xg. Neither side is low impedance against the other there:
MSH's gates hold most of the capacitance of x, and MD drives them at 1/gm of about 3 Mohm. A voltage
injection alone reads 20 to 24 degrees too much margin, so both of Middlebrook's injections are made
at that break (Vinj in series, Iinj into x) and combined (espira.extract.double_injection). The
follower's bandwidth is that of v(outp) - v(outn) over v(xdut.voutp) - v(xdut.voutn), from the same
netlist with both probe sources at zero."""

import re

import numpy as np

from espira.bench import figure, main, note
from espira.extract import ExtractionError, double_injection, lowpass_bandwidth, phase_margin, worst_case
from espira.probes import buffer_block, buffer_roles, dev
from espira.rawfile import read_raw
from espira.sim import TOP, SimulationError, corner, deck_head, printed, run_deck, set_code

CODES = {"r0_code0": (0, 0, 0), "r1_code31": (31, 31, 1)}
INSTANCE = "xbufp"
PROBED = "out_buffer_probed"
SWEEP = "ac dec 50 1 100e6"
# Conductances for the hand estimate of the DC loop gain: (role, parameter).
CONDUCTANCES = [("MF", "gm"), ("MF", "gds"), ("MD", "gm"), ("MD", "gds"), ("MS", "gds"),
                ("MSH", "gm"), ("MSH", "gds"), ("MB", "gds")]


def probed_cells(text: str) -> str:
    """The cells with a copy of out_buffer, out_buffer_probed, whose MSH gates sit on xg behind Vinj.

    MSH is every finger that buffer_roles finds for it by its nets (gate x, drain out, source vss), so
    the same edit serves the schematic and a flat extraction of out_buffer. The extraction's wiring
    capacitance of x stays on x, the diode's side."""
    try:
        block = buffer_block(text)
        roles = buffer_roles(block)
    except ValueError as err:
        raise SimulationError(str(err)) from err
    shunt = set(roles["MSH"][0])
    lines = block.splitlines()
    lines[0] = re.sub(r"(?i)^(\.subckt\s+)out_buffer\b", rf"\g<1>{PROBED}", lines[0])
    moved = 0
    for i, ln in enumerate(lines):
        words = ln.split()
        if words and words[0].lower() in shunt:
            if words[2].lower() != "x":
                raise SimulationError(f"MSH finger {words[0]} has its gate on {words[2]}, expected x")
            words[2] = "xg"
            lines[i] = " ".join(words)
            moved += 1
    if moved != len(shunt):
        raise SimulationError(f"moved {moved} of the {len(shunt)} MSH fingers onto xg")
    lines[-1:-1] = ["Vinj xg x dc 0 ac 0", "Iinj 0 x dc 0 ac 0"]
    return text + "\n" + "\n".join(lines) + "\n"


def probed_top(text: str) -> str:
    """The top level with Xbufp on out_buffer_probed; Xbufn keeps out_buffer."""
    pattern = rf"(?im)^({INSTANCE}\s.*\s)out_buffer\s*$"
    if len(re.findall(pattern, text)) != 1:
        raise SimulationError(f"the top level has no single instance {INSTANCE} of out_buffer")
    return re.sub(pattern, rf"\g<1>{PROBED}", text)


def dc_loop_gain(g: dict[tuple[str, str], float]) -> float:
    """T at DC from the follower's conductances, with the gate lines, the input and the load still.

    x: (gm_MF + gds_MF) v_out = (gm_MD + gds_MD + gds_MS + gds_MF) v_x, so v_x = a v_out. out: MSH sinks
    gm_MSH v_xg, against gds_MSH + gds_MB + gm_MF + gds_MF (1 - a). T = -v_x / v_xg."""
    a = (g["MF", "gm"] + g["MF", "gds"]) / (g["MD", "gm"] + g["MD", "gds"] + g["MS", "gds"] + g["MF", "gds"])
    load = g["MSH", "gds"] + g["MB", "gds"] + g["MF", "gm"] + g["MF", "gds"] * (1.0 - a)
    return a * g["MSH", "gm"] / load


def _curve(f: np.ndarray, t: np.ndarray, at: list[float]) -> str:
    phase = np.degrees(np.unwrap(np.angle(t)))
    points = []
    for fx in at:
        k = int(np.argmin(np.abs(np.log10(f) - np.log10(fx))))
        points.append(f"{f[k]:.3g} Hz {20 * np.log10(abs(t[k])):.2f} dB {phase[k]:.1f} deg")
    return ", ".join(points)


def measure(c, tag: str, cells, top, roles) -> dict[str, float]:
    folder = c.folder / "follower"
    x = f"xdut.{INSTANCE}"
    prints = {(role, p): [dev(f"{INSTANCE}.{name}", roles[role][1], p) for name in roles[role][0]]
              for role, p in CONDUCTANCES}
    text = (deck_head(c, f"follower {tag}", cells, top) + ".control\nset filetype=binary\n"
            + set_code(CODES[tag]) + "op\n" + "".join(f"print {e}\n" for es in prints.values() for e in es)
            + f"{SWEEP}\nwrite {tag}_h.raw v(outp) v(outn) v(xdut.voutp) v(xdut.voutn)\n"
            + "alter @vip[acmag] = 0\nalter @vin[acmag] = 0\n"
            + f"alter @v.{x}.vinj[acmag] = 1\n{SWEEP}\nwrite {tag}_v.raw v({x}.x) v({x}.xg)\n"
            + f"alter @v.{x}.vinj[acmag] = 0\nalter @i.{x}.iinj[acmag] = 1\n{SWEEP}\n"
            + f"write {tag}_i.raw i(v.{x}.vinj)\n.endc\n.end\n")
    out = run_deck(text, folder, tag)
    vals = printed(out, [e for es in prints.values() for e in es], tag)
    # sums over the fingers, each in magnitude (a finger's drain and source may be swapped)
    estimate = dc_loop_gain({key: sum(abs(vals[e]) for e in es) for key, es in prints.items()})

    plain, vinj, iinj = (read_raw(folder / f"{tag}_{k}.raw")[-1] for k in "hvi")
    f = vinj.scale
    tv = -vinj[f"v({x}.x)"] / vinj[f"v({x}.xg)"]
    # Iinj pushes 1 A into x; -i(vinj) is the share that enters the MSH side, the rest is returned
    # by the diode side.
    into_gates = -iinj[f"i(v.{x}.vinj)"]
    ti = (1.0 - into_gates) / into_gates
    h = (plain["v(outp)"] - plain["v(outn)"]) / (plain["v(xdut.voutp)"] - plain["v(xdut.voutn)"])
    try:
        t = double_injection(tv, ti)
        loop = phase_margin(f, t)
        bw = lowpass_bandwidth(plain.scale, h)
    except ExtractionError as err:
        raise SimulationError(f"{tag}: {err}") from err

    note(f"{tag}: DC loop gain {loop.dc_gain_db:.2f} dB (from the operating point's gm and gds "
         f"{20 * np.log10(estimate):.2f} dB), unity at {loop.ugf_hz / 1e3:.1f} kHz, phase margin "
         f"{loop.pm_deg:.1f} degrees")
    note(f"{tag}: T at {_curve(f, t, [1e3, 1e4, 1e5, loop.ugf_hz, 1e6, 1e7])}")
    # Zs/Zl at the break, from the two readings
    ratio = abs((tv + 1.0) / (ti + 1.0))
    k = int(np.argmin(np.abs(np.log10(f / loop.ugf_hz))))
    try:
        alone = f"{phase_margin(f, tv).pm_deg:.1f} degrees"
    except ExtractionError as err:
        alone = f"none ({err})"
    note(f"{tag}: |Zs/Zl| at the break {ratio[k]:.3g} at unity; voltage injection alone would read {alone}")
    gain = 20 * np.log10(np.abs(h))
    note(f"{tag}: follower gain {gain[0]:.3f} dB at {plain.scale[0]:.3g} Hz, peaking "
         f"{max(gain.max() - gain[0], 0.0):.3f} dB, -3 dB at {bw / 1e3:.1f} kHz")
    if loop.pm_deg < 45:
        note(f"miss: {tag} phase margin {loop.pm_deg:.1f} degrees under 45")
    return {"pm": loop.pm_deg, "ugf": loop.ugf_hz, "t0": loop.dc_gain_db, "bw": bw}


def run():
    c = corner()
    folder = c.folder / "follower"
    folder.mkdir(parents=True, exist_ok=True)
    text = c.netlist.read_text()
    try:
        roles = buffer_roles(buffer_block(text))
    except ValueError as err:
        raise SimulationError(str(err)) from err
    cells = folder / "probed_cells.spice"
    cells.write_text(probed_cells(text))
    top = folder / "probed_top.spice"
    top.write_text(probed_top(TOP.read_text()))

    # every code first: one loop with no margin voids the row, so no figure is printed before
    results = {tag: measure(c, tag, cells, top, roles) for tag in CODES}
    for tag, r in results.items():
        figure(f"pm_{tag}_deg", r["pm"])
        figure(f"ugf_{tag}_hz", r["ugf"])
        figure(f"t0_{tag}_db", r["t0"])
        figure(f"bw_{tag}_hz", r["bw"])
    tag, pm = worst_case({tag: r["pm"] for tag, r in results.items()}, "min")
    note(f"worse margin at {tag}")
    figure("pm_deg", pm)


if __name__ == "__main__":
    main(run)
