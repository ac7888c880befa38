"""The output follower's own loop and response, into the fixture's load and into 1 pF."""

import re
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from espira.bench import figure, main, note
from espira.extract import (ExtractionError, double_injection, lowpass_bandwidth, lowpass_peaking,
                            phase_margin, worst_case)
from espira.probes import buffer_block, buffer_roles, dev
from espira.rawfile import read_raw
from espira.sim import FIXTURE, TOP, SimulationError, corner, deck_head, jobs, printed, run_deck, set_code

# The loop is broken at x, between MD's side and MSH's gates, and neither side is low impedance
# against the other there: voltage injection alone reads 20 to 24 degrees too much margin, so both
# injections are made and combined. Only Xbufp is probed.
CODES = {"r0_code0": (0, 0, 0), "r1_code31": (31, 31, 1)}
INSTANCE = "xbufp"
PROBED = "out_buffer_probed"
SWEEP = "ac dec 50 1 100e6"
# One cap_cmim of 25.77 um square: 1.000 pF at the typical passive corner (1.5 fF/um2, 40 aF/um).
LIGHT = "cap_cmim w=25.77u l=25.77u"
LOADS = ("fixture", "1pf")
PEAKING_LIMIT_DB = 1.0
# Conductances for the hand estimate of the DC loop gain: (role, parameter).
CONDUCTANCES = [("MF", "gm"), ("MF", "gds"), ("MC", "gm"), ("MC", "gmb"), ("MC", "gds"), ("MD", "gm"),
                ("MD", "gds"), ("MS", "gds"), ("MSH", "gm"), ("MSH", "gds"), ("MB", "gds")]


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


def light_fixture(text: str) -> str:
    """The fixture with each output's C1 copy (cap_cmim units XCLp*, XCLn*) replaced by one 1 pF cap_cmim."""
    pattern = re.compile(r"(?i)^xcl([pn])\S*\s+(\S+)\s+0\s+cap_cmim\b")
    kept, found = [], {"p": 0, "n": 0}
    for ln in text.splitlines():
        m = pattern.match(ln)
        if not m:
            kept.append(ln)
            continue
        side, node = m.group(1).lower(), m.group(2).lower()
        if node != f"out{side}":
            raise SimulationError(f"fixture load {ln.split()[0]} sits on {node}, expected out{side}")
        if not any(found.values()):
            kept += [f"XCLp outp 0 {LIGHT}", f"XCLn outn 0 {LIGHT}"]
        found[side] += 1
    if not found["p"] or found["p"] != found["n"]:
        raise SimulationError(f"the fixture's loads are not one set a side: {found['p']} on outp, {found['n']} on outn")
    return "\n".join(kept) + "\n"


def dc_loop_gain(g: dict[tuple[str, str], float]) -> float:
    """T at DC from the follower's conductances, with the gate lines, the input and the load still.

    x: (gm_MC + gmb_MC + gds_MC) v_y = (gm_MD + gds_MD + gds_MC) v_x, so v_x = c v_y (MC's gate at vss,
    its well at vdd). y: (gm_MF + gds_MF) v_out = (gds_MF + gds_MS + gm_MC + gmb_MC + gds_MC (1 - c)) v_y,
    so v_y = b v_out. out: MSH sinks gm_MSH v_xg, against gds_MSH + gds_MB + gm_MF + gds_MF (1 - b).
    T = -v_x / v_xg."""
    into_x = g["MC", "gm"] + g["MC", "gmb"]
    c = (into_x + g["MC", "gds"]) / (g["MD", "gm"] + g["MD", "gds"] + g["MC", "gds"])
    b = (g["MF", "gm"] + g["MF", "gds"]) / (g["MF", "gds"] + g["MS", "gds"] + into_x + g["MC", "gds"] * (1.0 - c))
    load = g["MSH", "gds"] + g["MB", "gds"] + g["MF", "gm"] + g["MF", "gds"] * (1.0 - b)
    return c * b * g["MSH", "gm"] / load


def _curve(f: np.ndarray, t: np.ndarray, at: list[float]) -> str:
    phase = np.degrees(np.unwrap(np.angle(t)))
    points = []
    for fx in at:
        k = int(np.argmin(np.abs(np.log10(f) - np.log10(fx))))
        points.append(f"{f[k]:.3g} Hz {20 * np.log10(abs(t[k])):.2f} dB {phase[k]:.1f} deg")
    return ", ".join(points)


def measure(c, tag: str, load: str, cells, top, fixture, roles) -> tuple[dict[str, float], list[str]]:
    """One code into one load: the loop's figures and the follower's response; the notes to print."""
    folder = c.folder / "follower"
    name = tag if load == "fixture" else f"{tag}_{load}"
    x = f"xdut.{INSTANCE}"
    prints = {(role, p): [dev(f"{INSTANCE}.{n}", roles[role][1], p) for n in roles[role][0]]
              for role, p in CONDUCTANCES}
    text = (deck_head(c, f"follower {tag} into {load}", cells, top, fixture) + ".control\nset filetype=binary\n"
            + set_code(CODES[tag]) + "op\n" + "".join(f"print {e}\n" for es in prints.values() for e in es)
            + f"{SWEEP}\nwrite {name}_h.raw v(outp) v(outn) v(xdut.voutp) v(xdut.voutn)\n"
            + "alter @vip[acmag] = 0\nalter @vin[acmag] = 0\n"
            + f"alter @v.{x}.vinj[acmag] = 1\n{SWEEP}\nwrite {name}_v.raw v({x}.x) v({x}.xg)\n"
            + f"alter @v.{x}.vinj[acmag] = 0\nalter @i.{x}.iinj[acmag] = 1\n{SWEEP}\n"
            + f"write {name}_i.raw i(v.{x}.vinj)\n.endc\n.end\n")
    out = run_deck(text, folder, name)
    vals = printed(out, [e for es in prints.values() for e in es], name)
    # sums over the fingers, each in magnitude (a finger's drain and source may be swapped)
    estimate = dc_loop_gain({key: sum(abs(vals[e]) for e in es) for key, es in prints.items()})

    plain, vinj, iinj = (read_raw(folder / f"{name}_{k}.raw")[-1] for k in "hvi")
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
        peak = lowpass_peaking(plain.scale, h)
    except ExtractionError as err:
        raise SimulationError(f"{tag} into {load}: {err}") from err

    who = f"{tag} into {load}"
    notes = [f"{who}: DC loop gain {loop.dc_gain_db:.2f} dB (from the operating point's gm and gds "
             f"{20 * np.log10(estimate):.2f} dB), unity at {loop.ugf_hz / 1e3:.1f} kHz, phase margin "
             f"{loop.pm_deg:.1f} degrees",
             f"{who}: T at {_curve(f, t, [1e3, 1e4, 1e5, loop.ugf_hz, 1e6, 1e7])}"]
    # Zs/Zl at the break, from the two readings
    ratio = abs((tv + 1.0) / (ti + 1.0))
    k = int(np.argmin(np.abs(np.log10(f / loop.ugf_hz))))
    try:
        alone = f"{phase_margin(f, tv).pm_deg:.1f} degrees"
    except ExtractionError as err:
        alone = f"none ({err})"
    notes.append(f"{who}: |Zs/Zl| at the break {ratio[k]:.3g} at unity; voltage injection alone would read {alone}")
    gain = 20 * np.log10(np.abs(h))
    top_f = plain.scale[int(np.argmax(gain))]
    notes.append(f"{who}: follower gain {gain[0]:.3f} dB at {plain.scale[0]:.3g} Hz, peaking {peak:.3f} dB"
                 f" (largest at {top_f / 1e3:.0f} kHz), -3 dB at {bw / 1e3:.1f} kHz")
    if loop.pm_deg < 45:
        notes.append(f"miss: {who} phase margin {loop.pm_deg:.1f} degrees under 45")
    if peak > PEAKING_LIMIT_DB:
        notes.append(f"miss: {who} peaking {peak:.2f} dB over {PEAKING_LIMIT_DB:g}")
    return {"pm": loop.pm_deg, "ugf": loop.ugf_hz, "t0": loop.dc_gain_db, "bw": bw, "peak": peak}, notes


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
    light = folder / "fixture_1pf.spice"
    light.write_text(light_fixture(FIXTURE.read_text()))
    fixtures = {"fixture": FIXTURE, "1pf": light}

    # every run first: one loop with no margin voids the row, so no figure is printed before
    cases = [(tag, load) for load in LOADS for tag in CODES]
    with ThreadPoolExecutor(max_workers=jobs()) as pool:
        futures = {case: pool.submit(measure, c, *case, cells, top, fixtures[case[1]], roles) for case in cases}
        results = {case: fut.result() for case, fut in futures.items()}
    for case in cases:
        for line in results[case][1]:
            note(line)

    for tag in CODES:
        r = results[tag, "fixture"][0]
        figure(f"pm_{tag}_deg", r["pm"])
        figure(f"ugf_{tag}_hz", r["ugf"])
        figure(f"t0_{tag}_db", r["t0"])
        figure(f"bw_{tag}_hz", r["bw"])
        figure(f"peak_{tag}_db", r["peak"])
    for tag in CODES:
        r = results[tag, "1pf"][0]
        figure(f"pm_1pf_{tag}_deg", r["pm"])
        figure(f"ugf_1pf_{tag}_hz", r["ugf"])
        figure(f"peak_1pf_{tag}_db", r["peak"])

    tag, pm_light = worst_case({tag: results[tag, "1pf"][0]["pm"] for tag in CODES}, "min")
    note(f"into 1 pF: worse margin at {tag}")
    figure("pm_1pf_deg", pm_light)
    tag, peak_light = worst_case({tag: results[tag, "1pf"][0]["peak"] for tag in CODES}, "max")
    note(f"into 1 pF: more peaking at {tag}")
    figure("peak_1pf_db", peak_light)
    tag, pm = worst_case({tag: results[tag, "fixture"][0]["pm"] for tag in CODES}, "min")
    note(f"into the fixture's load: worse margin at {tag}")
    figure("pm_deg", pm)


if __name__ == "__main__":
    main(run)
