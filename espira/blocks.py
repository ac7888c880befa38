"""The model's block simulations, and the C4 model of every code built from them."""

from __future__ import annotations

import math
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from .codes import IU1, IU4, i1_rel, i4_rel
from .extract import Bandpass, ExtractionError
from .model import MOS_PARAMS, ROWS, C4Half, Finger, Matrices, channel_bandpass, fit_follower
from .netlist import Element, NetlistError, flatten, number
from .rawfile import RawFileError, read_raw
from .sim import FIXTURE, Code, Corner, SimulationError, run_deck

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
    return (f"* {title}\n.include {c.header}\n.include {c.netlist}\nVdd vdd 0 {{vdd}}\n"
            "Btemp tsense 0 V = temper\n")


def control(c) -> list[str]:
    """The start of a control block, with the run's own temperature where it has one."""
    return [".control"] + ([f"set temp = {c.settemp}"] if c.settemp is not None else [])


def at_temperature(c: Corner, temp: float) -> Corner:
    """The corner's process and supply at another temperature, for the block simulations."""
    return replace(c, temp=temp, settemp=temp)


def _check_temperature(c, seen: list[float], what: str) -> None:
    if not seen or any(abs(t - c.temp) > 1e-6 for t in seen):
        raise SimulationError(f"{what} did not run at {c.temp} C (read back: {sorted(set(seen))[:4]})")


# ---- 1. bias and DACs ------------------------------------------------------------------------------------

def _bit_source(k: int, vdd: float) -> str:
    """Bit k of the swept code on node b<k>: vdd where the bit is set (code read from the node code)."""
    return (f"Bb{k} b{k} 0 V = {vdd}*(floor(v(code)/{2 ** k}+0.01) - 2*floor(v(code)/{2 ** (k + 1)}+0.005))")


def _dac_circuit(c, bits: list[str]) -> list[str]:
    return [block_head(c, "model: bias_ref and both DACs, outputs held"),
            "Bref 0 ibias I = 100n*(temper+273.15)/300.15",
            "Vrng rng 0 0", *bits,
            "Vpd pd 0 0", "Xbr vdd 0 ibias rng pd vbp1 vbp4 vbpb vcm vbnb pdb bias_ref",
            "Xd1 vdd 0 vbp1 b0 b1 b2 b3 b4 outp outn pdb dac_i1",
            "Xd4 vdd 0 vbp4 b0 b1 b2 b3 b4 tail cmta cmtb pdb dac_i4",
            "Vop outp 0 0.5", "Von outn 0 0.5", "Vt tail 0 0.7", "Va cmta 0 0.6", "Vb cmtb 0 0.6",
            "* the difference of the two I1 output currents, as a voltage (1 V per nA) for .noise",
            "Hdp hd1 0 Vop 1e9", "Hdn hd hd1 Von -1e9"]


DAC_VECTORS = {"i1p": "i(vop)", "i1n": "i(von)", "i4t": "i(vt)", "i4a": "i(va)", "i4b": "i(vb)", "vcm": "v(vcm)"}


def dac_currents(c, hold: dict[int, dict[str, float]], folder: Path, noise_code=None) -> dict:
    """Every code's DAC currents in each range: {rng: {'i1p': [...], 'i1n', 'i4t', 'i4a', 'i4b', 'vcm'}}
    (A, V), the outputs held at hold[rng] (vx, vs, cmt). With noise_code, also the density of the
    difference of the two I1 outputs' noise currents at that code (A^2/Hz at 100 Hz to 100 kHz).

    Each range is one DC sweep of the code: the bits come from a swept source through B-sources, and
    each code starts from the last code's solution. A fresh operating point at each code ran into gmin
    stepping at every other code and took three times as long (design notes)."""
    lines = [*_dac_circuit(c, [_bit_source(k, c.vdd) for k in range(BITS)]), "Vcode code 0 0",
             *control(c), "set filetype=binary"]
    for rng in (0, 1):
        h = hold[rng]
        lines += [f"alter vrng dc = {c.vdd * rng}", f"alter vop dc = {h['vx']}", f"alter von dc = {h['vx']}",
                  f"alter vt dc = {h['vs']}", f"alter va dc = {h['cmt']}", f"alter vb dc = {h['cmt']}",
                  "dc vcode 0 31 1", f"write dac_r{rng}.raw v(code) {' '.join(DAC_VECTORS.values())} "
                  "v(tsense) v(b0) v(b1) v(b2) v(b3) v(b4)", "destroy all"]
    lines += [".endc", ".end", ""]
    run_deck("\n".join(lines), folder, "dac")
    result = {}
    for rng in (0, 1):
        try:
            plot = read_raw(folder / f"dac_r{rng}.raw")[-1]
            got = {k: np.asarray(plot[v]).real for k, v in DAC_VECTORS.items()}
            tsense = np.asarray(plot["v(tsense)"]).real
            code = np.asarray(plot["v(code)"]).real
            bits = [np.asarray(plot[f"v(b{k})"]).real for k in range(BITS)]
        except (OSError, RawFileError, IndexError, KeyError) as err:
            raise SimulationError(f"no DAC sweep of range {rng}: {err}") from err
        if len(code) != 32 or np.any(np.abs(code - np.arange(32)) > 1e-6):
            raise SimulationError(f"the DAC sweep of range {rng} ran {len(code)} codes, not 0 to 31")
        word = sum(np.rint(b / c.vdd).astype(int) << k for k, b in enumerate(bits))
        if np.any(word != np.arange(32)):
            raise SimulationError(f"the DAC sweep of range {rng} set the bits {list(word)}, not 0 to 31")
        _check_temperature(c, list(tsense), "the DAC simulation")
        # bias_ref does not see the code: one vcm for every code, or the sweep left the loop's state
        if np.ptp(got["vcm"]) > 1e-4:
            raise SimulationError(f"vcm moved by {1e3 * np.ptp(got['vcm']):.3f} mV over the codes of range {rng}")
        result[rng] = {k: [float(x) for x in v] for k, v in got.items()}
        for k in ("i1p", "i1n", "i4t", "i4a", "i4b"):
            if min(result[rng][k]) <= 0:
                raise SimulationError(f"the DAC simulation gave a current of {min(result[rng][k])} A at {k}, range {rng}")
    if noise_code is not None:
        circuit = "\n".join(_dac_circuit(c, [f"Vb{k} b{k} 0 0" for k in range(BITS)]))
        result["noise"] = _dac_noise(c, hold, noise_code, folder, circuit)
    return result


def _dac_noise(c, hold, code, folder: Path, circuit: str) -> tuple[np.ndarray, np.ndarray]:
    """The density (A^2/Hz) of the difference of the two I1 outputs' noise currents at code, 100 Hz to
    100 kHz: the part of the DAC's noise that reaches the differential output (the gate line's own noise
    moves both outputs alike)."""
    n1, _, rng = code
    h = hold[rng]
    lines = [circuit.replace("Vop outp 0 0.5", "Vop outp 0 dc 0.5 ac 1"), *control(c), "set filetype=binary",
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
    saves = [f"v({net})" for net in CORE_NETS] + ["v(k)", "v(tsense)"]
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
             *control(c), "set filetype=binary", f"dc Vk 0 {n - 1} 1", f"write {tag}.raw", ".endc", ".end", ""]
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
    _check_temperature(c, [float(x) for x in vec("v(tsense)")], f"the core sweep {tag}")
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
    lines += [*control(c), "ac lin 1 1k 1k"]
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
             "Vpd pd 0 0", "Xbr vdd 0 ibias rng pd vbp1 vbp4 vbpb vcm vbnb pdb bias_ref",
             f"Vinp inp 0 dc {vin:.6g} ac 0.5", f"Vinn inn 0 dc {vin:.6g} ac -0.5",
             "Xbufp vdd 0 inp outp vbpb vbnb pd out_buffer", "Xbufn vdd 0 inn outn vbpb vbnb pd out_buffer",
             *fixture_load(), *control(c), "set filetype=binary",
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
    ptat = (c.temp + 273.15) / 300.15
    cur = []
    for rng in (0, 1):
        k = 8.0 if rng else 1.0
        i1 = IU1 * i1_rel(15) * k * ptat
        i4 = IU4 * i4_rel(15) * k * ptat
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



@dataclass
class ModelRun:
    """The block simulations of one run and the model of every code of both ranges."""

    corner: Corner
    elements: list[Element]
    extracted: bool
    dac: dict
    units: dict[tuple[str, str], float]
    ops: dict[Code, dict]
    followers: dict[int, dict]
    model: dict[Code, tuple[C4Half, Bandpass, dict]]

    def bandpass(self) -> dict[Code, Bandpass]:
        return {code: bp for code, (_, bp, _) in self.model.items()}


ALL_CODES = [(n1, n4, rng) for rng in (0, 1) for n1 in range(32) for n4 in range(32)]


def build(c: Corner, folder: Path, log, noise_code: Code | None = None) -> ModelRun:
    """Every block simulation of the model at corner c, and the model of all 2048 codes."""
    try:
        elements = flatten(c.netlist.read_text())
    except NetlistError as err:
        raise SimulationError(f"the core netlist: {err}") from err
    extracted = any(e.kind == "c" for e in elements)
    log(f"c4_core {'extracted (wiring capacitors present)' if extracted else 'schematic (no wiring capacitors)'}: "
        f"{sum(e.kind == 'mos' for e in elements)} MOS, {sum(e.kind == 'mim' for e in elements)} MIM units, "
        f"{sum(e.kind == 'c' for e in elements)} wiring capacitors; model at {c.temp:g} C")
    fingers = core_fingers(elements)

    # bias and DACs, their outputs held where the core puts them
    hold = nominal_hold(c, fingers, folder)
    for rng, h in hold.items():
        log(f"range {rng}: DAC outputs held at vx {h['vx']:.4f} V, vs {h['vs']:.4f} V, CMFB tails {h['cmt']:.4f} V")
    dac = dac_currents(c, hold, folder, noise_code=noise_code)
    for rng in (0, 1):
        d = dac[rng]
        log(f"range {rng}: I1 {d['i1p'][0] * 1e9:.3f} to {d['i1p'][31] * 1e9:.3f} nA, "
            f"I4 {d['i4t'][0] / 2 * 1e9:.3f} to {d['i4t'][31] / 2 * 1e9:.3f} nA, vcm {d['vcm'][0] * 1e3:.2f} mV")

    # capacitors
    units = mim_units(c, elements, folder)
    for (w, l), v in units.items():
        log(f"MIM unit w {w} l {l}: {v * 1e15:.3f} fF")
    caps = capacitor_matrices(elements, units)

    # the core at every code of both ranges
    ops = dict(zip(ALL_CODES, core_ops(c, fingers, [currents_of(dac, code) for code in ALL_CODES], folder, "core")))

    # the followers, at the mean output voltage of each range
    followers = {}
    for rng in (0, 1):
        vouts = [0.5 * (ops[k]["v"]["voutp"] + ops[k]["v"]["voutn"]) for k in ALL_CODES if k[2] == rng]
        followers[rng] = follower(c, rng, float(np.mean(vouts)), folder)
        fr = followers[rng]
        log(f"range {rng}: followers' gain {fr['fol'].a:.4f}, poles {fr['fol'].fp_hz / 1e3:.1f} kHz Q {fr['fol'].qp:.3f} "
            f"(fit to {FOLLOWER_FIT_HZ / 1e3:.0f} kHz, misfit {fr['misfit'] * 100:.2f}%), "
            f"input {fr['cin'] * 1e15:.2f} fF at {np.mean(vouts):.4f} V")

    model = {code: model_of(caps, ops[code], followers[code[2]], code) for code in ALL_CODES}
    return ModelRun(c, elements, extracted, dac, units, ops, followers, model)
