"""model: the C4 model (espira.model) against the transistors, at the corner of the run.

The specification, section 'How each row is measured': model.f0_error_pct, the largest
|f0(model) / f0(transistors) - 1| x 100 over at least eight codes covering both ranges and Q from 1 to 3.

The model's inputs come from block simulations of the netlist that signoff gives, at this corner. No
figure of a whole-channel AC run enters the model.
1. Bias and DACs (bias_ref, dac_i1, dac_i4 alone, their outputs held at the core's voltages): I1 of
   each I1 output and 2 I4 of each I4 output at every code of both ranges; vcm.
2. The core (c4_core alone, fed by ideal sources at those DAC currents and that vcm): at each code, the
   operating point of every MOS finger on vx or vout (gm, gmb, gds, the charge matrix, overlaps,
   junctions, noise densities) and the nets' voltages.
3. The capacitors of the core, from the netlist: the MIM units (each unit's value from an AC
   simulation of one unit at the corner) and, in the extraction of the drawn core, its wiring
   capacitors.
4. The two output followers (bias_ref and two out_buffer, the fixture's loads, their inputs at the
   core's mean output voltage in the range): its gain and poles (a second-order fit of its AC response) and its input
   capacitance; the two followers' own differential output noise (.noise).
espira.model turns these into the C4 half circuit (gm1, g1, gm4, go, C1, C2, CW, CL) and the model's
f0, Q and peak gain, taken from its response by the benches' own extraction.

The transistors' figures come from AC sweeps of the whole channel at the same codes, in this bench.
Printed: f0_error_pct (the row), q_error_pct and gain_error_db (largest |model - transistors|), and
noise_error_pct (the model's integrated output noise of the noise code against .noise of the channel).

The codes are fixed here (CODES): in each range code 0, code 31 and codes from Q about 0.7 to about 4
near 2 kHz (16 kHz), the span that the qrange bench finds; the bench fails if the transistors' Q of
a range does not reach 1 and 3.

Every run also fills the model's 1024 codes of each range and writes them to maps.csv in its run
folder (the model's figures only: docs/maps.py copies them into docs/maps/), prints DR-9's counts from
the model (dr9_q09_2k, dr9_q33_2k, dr9_q09_16k, dr9_q33_16k), and lists the Q-nearest-2 codes that the
model finds outside 10 to 14 dB. The bench takes no argument.
"""

from __future__ import annotations

import math
import sys
from pathlib import Path

import numpy as np

from espira.bench import figure, main, note
from espira.extract import Bandpass, ExtractionError, integrated_noise
from espira.model import (MOS_PARAMS, ROWS, C4Half, Finger, Matrices, channel_bandpass, fit_follower, mos_noise,
                          output_noise_density)
from espira.search import EIGHT_TARGETS
from espira.netlist import Element, NetlistError, flatten, number
from espira.rawfile import RawFileError, read_raw
from espira.sim import FIXTURE, SimulationError, corner, output_noise, run_deck, sweep

# (n1, n4, rng): both ranges, Q from about 0.7 to about 4 (the qrange bench's span near 2 and 16 kHz),
# the two ends of each diagonal, and the two far corners of the top of each range.
CODES = [(n1, n4, rng) for rng in (0, 1)
         for n1, n4 in ((0, 0), (18, 0), (11, 1), (3, 4), (1, 7), (0, 12), (31, 31), (31, 8), (10, 31))]
# The noise code: the mismatch bench's fixed 4 kHz code (benches/mismatch.py).
NOISE_CODE = (10, 10, 0)
# The follower's fit spans its response up to this frequency (well past the top of range 1).
FOLLOWER_FIT_HZ = 1e6
BITS = 5


def _bits(name: str, n: int, vdd: float) -> list[str]:
    return [f"alter v{name}{k} dc = {vdd * ((n >> k) & 1)}" for k in range(BITS)]


def _parse_prints(out: str, keys: list[str], what: str) -> list[dict[str, float]]:
    """Values of 'key = value' lines, in order: one dict each time the first key comes round again."""
    rows: list[dict[str, float]] = []
    want = set(keys)
    for line in out.splitlines():
        key, sep, value = line.partition(" = ")
        key = key.strip()
        if sep and key in want:
            if key == keys[0]:
                rows.append({})
            if not rows:
                raise SimulationError(f"{what}: {key} printed before {keys[0]}")
            rows[-1][key] = float(value.split()[0])
    for i, r in enumerate(rows):
        missing = [k for k in keys if k not in r]
        if missing:
            raise SimulationError(f"{what}: operating point {i} printed no value for {', '.join(missing[:4])}")
    return rows


def block_head(c, title: str) -> str:
    return f"* {title}\n.include {c.header}\n.include {c.netlist}\nVdd vdd 0 {{vdd}}\n"


# ---- 1. bias and DACs ------------------------------------------------------------------------------------

def dac_currents(c, hold: dict[int, dict[str, float]], folder: Path, noise_code=None) -> dict:
    """Every code's DAC currents in each range: {rng: {'i1p': [...], 'i1n', 'i4t', 'i4a', 'i4b', 'vcm'}}
    (A, V), the outputs held at hold[rng] (vx, vs, cmt). With noise_code, also the density of the
    difference of the two I1 outputs' noise currents at that code (A^2/Hz at 100 Hz to 100 kHz)."""
    lines = [block_head(c, "model: bias_ref and both DACs, outputs held"),
             "Bref 0 ibias I = 100n*(temper+273.15)/300.15",
             "Vrng rng 0 0", *[f"Vb{k} b{k} 0 0" for k in range(BITS)],
             "Xbr vdd 0 ibias rng vbp1 vbp4 vbpb vcm vbnb bias_ref",
             "Xd1 vdd 0 vbp1 b0 b1 b2 b3 b4 outp outn dac_i1",
             "Xd4 vdd 0 vbp4 b0 b1 b2 b3 b4 tail cmta cmtb dac_i4",
             "Vop outp 0 0.5", "Von outn 0 0.5", "Vt tail 0 0.7", "Va cmta 0 0.6", "Vb cmtb 0 0.6",
             "* the difference of the two I1 output currents, as a voltage (1 V per nA) for .noise",
             "Hdp hd1 0 Vop 1e9", "Hdn hd hd1 Von -1e9",
             ".control"]
    keys = ["i(vop)", "i(von)", "i(vt)", "i(va)", "i(vb)", "v(vcm)"]
    for rng in (0, 1):
        h = hold[rng]
        lines += [f"alter vrng dc = {c.vdd * rng}", f"alter vop dc = {h['vx']}", f"alter von dc = {h['vx']}",
                  f"alter vt dc = {h['vs']}", f"alter va dc = {h['cmt']}", f"alter vb dc = {h['cmt']}"]
        for n in range(32):
            lines += _bits("b", n, c.vdd) + ["op", *[f"print {k}" for k in keys]]
    lines += [".endc", ".end", ""]
    out = run_deck("\n".join(lines), folder, "dac")
    rows = _parse_prints(out, keys, "the DAC simulation")
    if len(rows) != 64:
        raise SimulationError(f"the DAC simulation printed {len(rows)} operating points, not 64")
    result = {}
    for rng in (0, 1):
        part = rows[32 * rng: 32 * rng + 32]
        result[rng] = {"i1p": [r["i(vop)"] for r in part], "i1n": [r["i(von)"] for r in part],
                       "i4t": [r["i(vt)"] for r in part], "i4a": [r["i(va)"] for r in part],
                       "i4b": [r["i(vb)"] for r in part], "vcm": [r["v(vcm)"] for r in part]}
        for k in ("i1p", "i1n", "i4t", "i4a", "i4b"):
            if min(result[rng][k]) <= 0:
                raise SimulationError(f"the DAC simulation gave a current of {min(result[rng][k])} A at {k}, range {rng}")
    if noise_code is not None:
        result["noise"] = _dac_noise(c, hold, noise_code, folder, "\n".join(lines[:lines.index(".control")]))
    return result


def _dac_noise(c, hold, code, folder: Path, circuit: str) -> tuple[np.ndarray, np.ndarray]:
    """The density (A^2/Hz) of the difference of the two I1 outputs' noise currents at code, 100 Hz to
    100 kHz: the part of the DAC's noise that reaches the differential output (the gate line's own noise
    moves both outputs alike)."""
    n1, _, rng = code
    h = hold[rng]
    lines = [circuit.replace("Vop outp 0 0.5", "Vop outp 0 dc 0.5 ac 1"), ".control", "set filetype=binary",
             f"alter vrng dc = {c.vdd * rng}", f"alter vop dc = {h['vx']}", f"alter von dc = {h['vx']}",
             *_bits("b", n1, c.vdd), "noise v(hd) Vop dec 50 100 100k", "setplot noise1",
             "write dac_noise.raw onoise_spectrum", ".endc", ".end", ""]
    run_deck("\n".join(lines), folder, "dac_noise")
    try:
        plot = [p for p in read_raw(folder / "dac_noise.raw") if "noise" in p.plotname.lower()][-1]
    except (OSError, RawFileError, IndexError) as err:
        raise SimulationError(f"no DAC noise result: {err}") from err
    # onoise is V/sqrt(Hz) at 1e9 V/A
    return np.asarray(plot.scale).real, (np.abs(np.asarray(plot["onoise_spectrum"])) / 1e9) ** 2


# ---- 2. the core's operating points --------------------------------------------------------------------

def _dev(path: str, model: str, param: str) -> str:
    return f"@n.xcore.{path}.n{model}[{param}]"


CORE_NETS = ["vxp", "vxn", "voutp", "voutn", "vs", "cmta", "cmtb", "xcore.ng"]


def core_fingers(elements: list[Element]) -> list[Element]:
    """The MOS fingers of the core that touch vx or vout (every other finger's currents and charges
    leave the differential half circuit unchanged: its nets are AC grounds or follow vout)."""
    out = [e for e in elements if e.kind == "mos" and len(set(e.nets)) > 1 and any(n in ROWS for n in e.nets)]
    if not out:
        raise SimulationError("the core netlist has no MOS finger on vx or vout")
    return out


def _pwl(points: list[float]) -> str:
    """pwl(v(k), 0, y0, 1, y1, ...): the value of point k of a list, at whole k."""
    return "pwl(v(k), " + ", ".join(f"{k}, {y:.9g}" for k, y in enumerate(points)) + ")"


def core_ops(c, fingers: list[Element], currents: list[dict[str, float]], folder: Path, tag: str) -> list[dict]:
    """The core alone at each set of currents ({'i1p','i1n','i4t','i4a','i4b','vcm'}): net voltages and
    every finger's operating point.

    One DC sweep of an index source k = 0, 1, ... steps the ideal sources through the list (each source
    is a table of k, exact at whole k), and the operating-point quantities of the fingers are saved at
    every step: the operating points of one .op a code, in one simulation."""
    asked = len(currents)
    if asked < 2:
        currents = currents * 2  # a sweep needs two points; the copy is dropped below
    n = len(currents)
    col = {k: [cur[k] for cur in currents] for k in ("i1p", "i1n", "i4t", "i4a", "i4b", "vcm")}
    saves = [f"v({net})" for net in CORE_NETS] + ["v(k)"]
    for fg in fingers:
        saves += [_dev(fg.path, fg.model, p) for p in MOS_PARAMS]
    lines = [block_head(c, f"model: c4_core alone at {n} operating points"),
             "Vk k 0 0",
             f"Bi1p vdd vxp I = {_pwl(col['i1p'])}", f"Bi1n vdd vxn I = {_pwl(col['i1n'])}",
             f"Bi4t vdd vs I = {_pwl(col['i4t'])}", f"Bi4a vdd cmta I = {_pwl(col['i4a'])}",
             f"Bi4b vdd cmtb I = {_pwl(col['i4b'])}", f"Bvcm vcm 0 V = {_pwl(col['vcm'])}",
             "Vcmi cmi 0 0.6", "Rsp cmi inp 1k", "Rsn cmi inn 1k",
             "Xcore vdd 0 inp inn voutp voutn vxp vxn vs cmta cmtb vcm c4_core",
             *[f".save {s}" for s in saves],
             ".control", "set filetype=binary", f"dc Vk 0 {n - 1} 1", f"write {tag}.raw", ".endc", ".end", ""]
    run_deck("\n".join(lines), folder, tag)
    try:
        plot = [p for p in read_raw(folder / f"{tag}.raw") if "dc" in p.plotname.lower()][-1]
    except (OSError, RawFileError, IndexError) as err:
        raise SimulationError(f"no result of the core sweep {tag}: {err}") from err

    def vec(name: str) -> np.ndarray:
        # ngspice names some device quantities as a voltage or a current: v(@...[sid]), i(@...[ids])
        for key in (name.lower(), f"v({name})".lower(), f"i({name})".lower()):
            if key in plot.data:
                return np.real(np.asarray(plot.data[key]))
        raise SimulationError(f"the core sweep {tag} saved no {name}")

    k = vec("v(k)")
    if len(k) != n or np.max(np.abs(k - np.arange(n))) > 1e-9:
        raise SimulationError(f"the core sweep {tag} has {len(k)} steps, not the {n} asked for")
    volts = {net: vec(f"v({net})") for net in CORE_NETS}
    params = {(fg.path, p): vec(_dev(fg.path, fg.model, p)) for fg in fingers for p in MOS_PARAMS}
    result = []
    for j in range(asked):
        v = {net.replace("xcore.", ""): float(volts[net][j]) for net in CORE_NETS}
        v.update({"vdd": c.vdd, "vss": 0.0})
        fgs = []
        for fg in fingers:
            op = {p: float(params[(fg.path, p)][j]) for p in MOS_PARAMS}
            d, g, s, b = fg.nets
            pmos = "pmos" in fg.model
            if (pmos and v[d] > v[s]) or (not pmos and v[d] < v[s]):
                d, s = s, d  # PSP reports its quantities with the source where the current enters
            fgs.append(Finger(fg.path, (d, g, s, b), op))
        result.append({"v": v, "fingers": fgs})
    return result


# ---- 3. capacitors ---------------------------------------------------------------------------------------

def mim_units(c, elements: list[Element], folder: Path) -> dict[tuple[str, str], float]:
    """The value of each MIM unit size in the core (w, l), from an AC simulation of one unit at 1 kHz."""
    sizes = sorted({(e.params.get("w", ""), e.params.get("l", "")) for e in elements if e.kind == "mim"})
    if not sizes or any(not w or not l for w, l in sizes):
        raise SimulationError(f"MIM units without w and l in the core: {sizes}")
    lines = [block_head(c, "model: one MIM unit of each size")]
    for k, (w, l) in enumerate(sizes):
        lines += [f"Vu{k} u{k} 0 dc 0 ac 1", f"Xu{k} u{k} 0 cap_cmim w={w} l={l}"]
    lines += [".control", "ac lin 1 1k 1k"]
    lines += [f"let cu{k} = -imag(i(vu{k}))/(2*pi*1e3)" for k in range(len(sizes))]
    lines += [f"print cu{k}" for k in range(len(sizes))] + [".endc", ".end", ""]
    out = run_deck("\n".join(lines), folder, "mim")
    keys = [f"cu{k}" for k in range(len(sizes))]
    rows = _parse_prints(out, keys, "the MIM unit simulation")
    if len(rows) != 1:
        raise SimulationError("the MIM unit simulation printed no value")
    return {size: rows[0][f"cu{k}"] for k, size in enumerate(sizes)}


def capacitor_matrices(elements: list[Element], units: dict[tuple[str, str], float]) -> Matrices:
    m = Matrices()
    for e in elements:
        if e.kind == "mim":
            m.capacitor(e.nets[0], e.nets[1], units[(e.params["w"], e.params["l"])])
        elif e.kind == "c":
            m.capacitor(e.nets[0], e.nets[1], number(e.params["c"]))
    return m


# ---- 4. the follower -------------------------------------------------------------------------------------

def fixture_load() -> list[str]:
    """The fixture's load on outp and outn (the same unit capacitors, each its own instance)."""
    load = [ln for ln in FIXTURE.read_text().splitlines() if ln.startswith(("XCLp", "XCLn"))]
    if not load:
        raise SimulationError(f"{FIXTURE} holds no XCLp or XCLn load lines")
    return load


def follower(c, rng: int, vin: float, folder: Path) -> dict:
    """The two followers alone (with bias_ref for their bias lines, which they share as in the channel),
    inputs at vin, the fixture's load: the fit of their differential response, the input capacitance of
    one at 1 kHz, and their own differential output noise density (V^2/Hz, 100 Hz to 100 kHz; the bias
    lines' noise moves both outputs alike and leaves it)."""
    lines = [block_head(c, f"model: the two out_buffer followers alone, range {rng}"),
             "Bref 0 ibias I = 100n*(temper+273.15)/300.15", f"Vrng rng 0 {c.vdd * rng}",
             "Xbr vdd 0 ibias rng vbp1 vbp4 vbpb vcm vbnb bias_ref",
             f"Vinp inp 0 dc {vin:.6g} ac 0.5", f"Vinn inn 0 dc {vin:.6g} ac -0.5",
             "Xbufp vdd 0 inp outp vbpb vbnb out_buffer", "Xbufn vdd 0 inn outn vbpb vbnb out_buffer",
             *fixture_load(), ".control", "set filetype=binary",
             "ac dec 120 20 5e6", "write fol.raw v(outp) v(outn) i(vinp)",
             "noise v(outp,outn) Vinp dec 50 100 100k", "setplot noise1", "write fol_noise.raw onoise_spectrum",
             ".endc", ".end", ""]
    sub = folder / f"follower_r{rng}"
    run_deck("\n".join(lines), sub, "follower")
    try:
        ac = [p for p in read_raw(sub / "fol.raw") if "ac" in p.plotname.lower()][-1]
        nz = [p for p in read_raw(sub / "fol_noise.raw") if "noise" in p.plotname.lower()][-1]
    except (OSError, RawFileError, IndexError) as err:
        raise SimulationError(f"no follower result in {sub}: {err}") from err
    f = np.asarray(ac.scale).real
    h = np.asarray(ac["v(outp)"]) - np.asarray(ac["v(outn)"])
    try:
        fol, misfit = fit_follower(f, h, FOLLOWER_FIT_HZ)
    except ValueError as err:
        raise SimulationError(f"range {rng}: {err}") from err
    k = int(np.argmin(np.abs(f - 1e3)))
    # i(vinp) flows into the source's + terminal: the follower draws -i(vinp) from a 0.5 V drive
    cin = float(np.imag(-np.asarray(ac["i(vinp)"])[k]) / (2 * math.pi * f[k] * 0.5))
    return {"fol": fol, "misfit": misfit, "cin": cin, "noise_f": np.asarray(nz.scale).real,
            "noise": np.abs(np.asarray(nz["onoise_spectrum"])) ** 2}


# ---- the model of one code -------------------------------------------------------------------------------

def half_of(caps: Matrices, op: dict, extra_cl: float) -> tuple[C4Half, dict]:
    m = Matrices()
    m.g = caps.g.copy()
    m.c = caps.c.copy()
    for fg in op["fingers"]:
        m.finger(fg)
    return m.half(extra_cl)


def currents_of(dac: dict, code) -> dict[str, float]:
    n1, n4, rng = code
    d = dac[rng]
    # vcm depends on the range only through the bias chain; the I1 code does not move it
    return {"i1p": d["i1p"][n1], "i1n": d["i1n"][n1], "i4t": d["i4t"][n4], "i4a": d["i4a"][n4],
            "i4b": d["i4b"][n4], "vcm": d["vcm"][n4]}


def nominal_hold(c, fingers, folder: Path) -> dict[int, dict[str, float]]:
    """The core's voltages at the middle code (15, 15) of each range, with the DACs' code law as ideal
    currents: where the DAC outputs are held in their own simulation."""
    from espira.codes import i1_rel, i4_rel
    iu1, iu4 = 1.16e-9, 1.22e-9
    ptat = (c.temp + 273.15) / 300.15
    cur = []
    for rng in (0, 1):
        k = 8.0 if rng else 1.0
        i1 = iu1 * i1_rel(15) * k * ptat
        i4 = iu4 * i4_rel(15) * k * ptat
        cur.append({"i1p": i1, "i1n": i1, "i4t": 2 * i4, "i4a": 2 * i4, "i4b": 2 * i4, "vcm": 0.25})
    ops = core_ops(c, fingers, cur, folder, "hold")
    return {rng: {"vx": 0.5 * (o["v"]["vxp"] + o["v"]["vxn"]), "vs": o["v"]["vs"],
                  "cmt": 0.5 * (o["v"]["cmta"] + o["v"]["cmtb"])} for rng, o in enumerate(ops)}


def model_of(caps: Matrices, op: dict, fol: dict, code) -> tuple[C4Half, Bandpass, dict]:
    half, left = half_of(caps, op, fol["cin"])
    try:
        bp = channel_bandpass(half, fol["fol"])
    except ExtractionError as err:
        raise SimulationError(f"the model of code {code} has no bandpass figure: {err}") from err
    return half, bp, left


def run():
    c = corner()
    if len(sys.argv) > 1:
        raise SimulationError(f"unknown argument {sys.argv[1:]}; the bench takes none")
    try:
        elements = flatten(c.netlist.read_text())
    except NetlistError as err:
        raise SimulationError(f"the core netlist: {err}") from err
    extracted = any(e.kind == "c" for e in elements)
    note(f"c4_core {'extracted (wiring capacitors present)' if extracted else 'schematic (no wiring capacitors)'}: "
         f"{sum(e.kind == 'mos' for e in elements)} MOS, {sum(e.kind == 'mim' for e in elements)} MIM units, "
         f"{sum(e.kind == 'c' for e in elements)} wiring capacitors")
    fingers = core_fingers(elements)
    folder = c.folder / "model"

    # 1. bias and DACs, their outputs held where the core puts them
    hold = nominal_hold(c, fingers, folder)
    for rng, h in hold.items():
        note(f"range {rng}: DAC outputs held at vx {h['vx']:.4f} V, vs {h['vs']:.4f} V, CMFB tails {h['cmt']:.4f} V")
    dac = dac_currents(c, hold, folder, noise_code=NOISE_CODE)
    for rng in (0, 1):
        d = dac[rng]
        note(f"range {rng}: I1 {d['i1p'][0] * 1e9:.3f} to {d['i1p'][31] * 1e9:.3f} nA, "
             f"I4 {d['i4t'][0] / 2 * 1e9:.3f} to {d['i4t'][31] / 2 * 1e9:.3f} nA, vcm {d['vcm'][0] * 1e3:.2f} mV")

    # 3. capacitors
    units = mim_units(c, elements, folder)
    for (w, l), v in units.items():
        note(f"MIM unit w {w} l {l}: {v * 1e15:.3f} fF")
    caps = capacitor_matrices(elements, units)

    # 2. the core at every code of both ranges (the bench's codes are among them)
    codes = [(n1, n4, rng) for rng in (0, 1) for n1 in range(32) for n4 in range(32)]
    ops_of = dict(zip(codes, core_ops(c, fingers, [currents_of(dac, code) for code in codes], folder, "core")))

    # 4. the followers, at the mean output voltage of each range
    fols = {}
    for rng in (0, 1):
        vouts = [0.5 * (ops_of[k]["v"]["voutp"] + ops_of[k]["v"]["voutn"]) for k in codes if k[2] == rng]
        fols[rng] = follower(c, rng, float(np.mean(vouts)), folder)
        fr = fols[rng]
        note(f"range {rng}: followers' gain {fr['fol'].a:.4f}, poles {fr['fol'].fp_hz / 1e3:.1f} kHz Q {fr['fol'].qp:.3f} "
             f"(fit to {FOLLOWER_FIT_HZ / 1e3:.0f} kHz, misfit {fr['misfit'] * 100:.2f}%), "
             f"input {fr['cin'] * 1e15:.2f} fF at {np.mean(vouts):.4f} V")

    model = {code: model_of(caps, ops_of[code], fols[code[2]], code) for code in codes}
    write_maps(c, codes, model, dac)

    # the transistors at the bench's codes
    tr = sweep(list(CODES), c.folder / "ac")
    f0_err, q_err, g_err = {}, {}, {}
    for code in CODES:
        t = tr[code]
        if isinstance(t, str):
            raise SimulationError(f"transistors, code {code}: {t}")
        half, bp, left = model[code]
        f0_err[code] = 100 * (bp.f0_hz / t.f0_hz - 1)
        q_err[code] = 100 * (bp.q / t.q - 1)
        g_err[code] = bp.peak_gain_db - t.peak_gain_db
        note(f"code n1 {code[0]:2d} n4 {code[1]:2d} range {code[2]}: transistors f0 {t.f0_hz:9.1f} Hz Q {t.q:5.3f} "
             f"gain {t.peak_gain_db:6.2f} dB | model f0 {bp.f0_hz:9.1f} Hz Q {bp.q:5.3f} gain {bp.peak_gain_db:6.2f} dB "
             f"| f0 {f0_err[code]:+.2f}% Q {q_err[code]:+.2f}% gain {g_err[code]:+.2f} dB")
        note(f"    gm1 {half.gm1 * 1e9:.3f} nS, g1 {half.g1 * 1e12:.2f} pS, gm4 {half.gm4 * 1e9:.3f} nS, "
             f"go {half.go * 1e12:.2f} pS (A {half.a:.0f}); C1 {half.c1 * 1e15:.1f} fF, C2 {half.c2 * 1e15:.2f} fF, "
             f"CW {half.cw * 1e15:.1f} fF, CL {half.cl * 1e15:.1f} fF, Cio {half.cio * 1e15:.2f} fF; "
             f"C4 alone: f0 {half.f0_hz():.1f} Hz, Q {half.q():.3f} (equation (9): {half.f0_paper_hz():.1f} Hz; "
             f"the plan's Q {half.q_plan():.3f}); C2 rows differ by {left['c2_asymmetry_f'] * 1e15:.3f} fF")
    for rng in (0, 1):
        qs = [tr[k].q for k in CODES if k[2] == rng]
        if min(qs) > 1.0 or max(qs) < 3.0:
            raise SimulationError(f"range {rng}: the transistors' Q spans {min(qs):.2f} to {max(qs):.2f}, "
                                  "not 1 to 3: the bench's codes do not cover the row's span here")
        note(f"range {rng}: the transistors' Q over the bench's codes spans {min(qs):.3f} to {max(qs):.3f}")

    worst = max(f0_err, key=lambda k: abs(f0_err[k]))
    note(f"largest f0 error {f0_err[worst]:+.3f}% at code n1 {worst[0]} n4 {worst[1]} range {worst[2]}")
    figure("f0_error_pct", abs(f0_err[worst]))
    figure("q_error_pct", max(abs(v) for v in q_err.values()))
    figure("gain_error_db", max(abs(v) for v in g_err.values()))

    noise_check(c, model, ops_of, fols, dac)
    dr9_and_misses(model)


def noise_check(c, model, ops_of, fols, dac) -> None:
    """The model's output noise of the noise code (matrix method) against .noise of the channel."""
    half, bp, _ = model[NOISE_CODE]
    fol = fols[NOISE_CODE[2]]
    f, dens_tr = output_noise(NOISE_CODE, c.folder / "noise", "noise")
    sources = []
    for fg in ops_of[NOISE_CODE]["fingers"]:
        node = _noise_node(fg)
        if node:
            sources.append((_role(fg), node, mos_noise(fg.op["sid"], fg.op["sfl"], f)))
    fd, sd = dac["noise"]
    sources.append(("I1 DAC", "x", np.interp(f, fd, sd)))
    total, shares = output_noise_density(half, fol["fol"], sources, f, np.interp(f, fol["noise_f"], fol["noise"]))
    vn_model = integrated_noise(f, np.sqrt(total), 100.0, 100e3)
    vn_tr = integrated_noise(f, dens_tr, 100.0, 100e3)
    parts = {k: integrated_noise(f, np.sqrt(v), 100.0, 100e3) for k, v in shares.items()}
    note(f"noise, code n1 {NOISE_CODE[0]} n4 {NOISE_CODE[1]} range {NOISE_CODE[2]} (model f0 {bp.f0_hz:.1f} Hz): "
         f"model {vn_model * 1e6:.2f} uV, .noise of the channel {vn_tr * 1e6:.2f} uV, 100 Hz to 100 kHz")
    note("    the model's shares (uV): " + ", ".join(f"{k} {v * 1e6:.1f}" for k, v in parts.items()))
    rows = ["f_hz,model_v2_per_hz,noise_v2_per_hz"] + [f"{a:.6g},{b:.6g},{d ** 2:.6g}" for a, b, d in zip(f, total, dens_tr)]
    (c.folder / "noise_model.csv").write_text("# written by benches/model.py: the model's output noise density and "
                                              ".noise of the channel, noise code\n" + "\n".join(rows) + "\n")
    figure("noise_error_pct", abs(100 * (vn_model / vn_tr - 1)))


def _role(fg: Finger) -> str:
    d, g, s, _ = fg.nets
    if s.startswith("vx"):
        return "M1"
    return "M4" if g.startswith("vx") else "M3"


DR9_WINDOWS = {"2k": (2000.0, 0), "16k": (16000.0, 1)}


def dr9_and_misses(model) -> None:
    """From the model's maps: DR-9 (codes with Q <= 0.9 and >= 3.3 in the 10% windows of 2 and 16 kHz),
    and the codes that the model finds missing a row. These only inform: every row's figure comes from
    the transistors of its own bench."""
    for tag, (target, rng) in DR9_WINDOWS.items():
        inside = [(k, bp.q) for k, (_, bp, _) in model.items() if k[2] == rng and abs(bp.f0_hz / target - 1) <= 0.10]
        lo = sorted(k for k, q in inside if q <= 0.9)
        hi = sorted(k for k, q in inside if q >= 3.3)
        note(f"DR-9 from the model, {tag} window: {len(inside)} codes; Q <= 0.9 at "
             + (", ".join(f"({k[0]},{k[1]})" for k in lo) or "none") + "; Q >= 3.3 at "
             + (", ".join(f"({k[0]},{k[1]})" for k in hi) or "none"))
        figure(f"dr9_q09_{tag}", len(lo))
        figure(f"dr9_q33_{tag}", len(hi))
    # the eight Q-nearest-2 codes of the gain row, as the model sees them
    misses = []
    for target, rng in EIGHT_TARGETS:
        inside = {k: bp for k, (_, bp, _) in model.items() if k[2] == rng and abs(bp.f0_hz / target - 1) <= 0.10}
        if not inside:
            misses.append(f"no code within 10% of {target:.0f} Hz in range {rng}")
            continue
        k = min(inside, key=lambda k: (abs(inside[k].q - 2.0), abs(inside[k].f0_hz / target - 1)))
        bp = inside[k]
        line = (f"{target:.0f} Hz range {rng}: Q-nearest-2 code n1 {k[0]} n4 {k[1]}, model f0 {bp.f0_hz:.1f} Hz, "
                f"Q {bp.q:.3f}, peak gain {bp.peak_gain_db:.2f} dB")
        note("model: " + line)
        if not 10.0 <= bp.peak_gain_db <= 14.0:
            misses.append(line + " (outside 10 to 14 dB)")
    note("codes that the model finds missing a row: " + ("; ".join(misses) if misses else "none"))


def _noise_node(fg: Finger) -> str | None:
    """Where a finger's channel noise enters the half circuit: the node of its drain or source that is vx
    or vout (the other end an AC ground), or None (both ends AC grounds or the CMFB's tails)."""
    d, _, s, _ = fg.nets
    ends = [n for n in (d, s) if n in ROWS]
    if len(ends) != 1:
        return None
    return "x" if ends[0].startswith("vx") else "o"



def write_maps(c, codes, model, dac) -> None:
    """maps.csv in the run folder: the model's f0, Q and peak gain of every code of both ranges."""
    rows = [f"# written by benches/model.py at corner {c.name} ({c.vdd} V, {c.temp} C): the model's figures, "
            "not the transistors'", "rng,n1,n4,i1_na,i4_na,f0_hz,q,peak_gain_db"]
    for code in codes:
        _, bp, _ = model[code]
        cur = currents_of(dac, code)
        rows.append(f"{code[2]},{code[0]},{code[1]},{cur['i1p'] * 1e9:.4f},{cur['i4t'] / 2 * 1e9:.4f},"
                    f"{bp.f0_hz:.2f},{bp.q:.4f},{bp.peak_gain_db:.3f}")
    (c.folder / "maps.csv").write_text("\n".join(rows) + "\n")
    note(f"maps: the model's {len(codes)} codes written to {c.folder / 'maps.csv'}")


if __name__ == "__main__":
    main(run)
