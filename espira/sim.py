"""Transistor simulations of the whole channel for the command benches, on the netlist that signoff judges."""

from __future__ import annotations

import os
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .extract import Bandpass, ExtractionError, bandpass
from .rawfile import RawFileError, read_raw

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "spice" / "espira_channel.spice"
FIXTURE = ROOT / "benches" / "fixture.spice"

# AC sweep of every code: 120 points a decade (the specification asks for at least 100; ngspice
# rounds the last step of a decade), 20 Hz to 5 MHz, wide enough
# for code 0 of range 0 and code 31 of range 1 at every corner.
AC_SWEEP = "ac dec 120 20 5e6"
# ngspice reports errors in these words; any of them voids a run.
_ERRORS = ("error", "timestep too small", "singular matrix", "aborted", "no convergence")


class SimulationError(RuntimeError):
    """A simulation failed, or left no result to read."""


Code = tuple[int, int, int]  # (n1, n4, rng)


def code_name(code: Code) -> str:
    n1, n4, rng = code
    return f"r{rng}_n1_{n1:02d}_n4_{n4:02d}"


@dataclass(frozen=True)
class Corner:
    name: str
    vdd: float
    temp: float
    header: Path
    netlist: Path
    folder: Path
    # a temperature of the bench's own, set in each deck's control block (None: the header's)
    settemp: float | None = None


def corner() -> Corner:
    """The corner of this run, from signoff's environment."""
    need = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP"]
    missing = [k for k in need if not os.environ.get(k)]
    if missing:
        raise SimulationError("not run by signoff: " + ", ".join(missing) + " not set "
                              "(run it as 'signoff sim signoff/espira.toml BENCH --corner tt')")
    return Corner(os.environ.get("SIGNOFF_CORNER", "?"), float(os.environ["SIGNOFF_VDD"]),
                  float(os.environ["SIGNOFF_TEMP"]), Path(os.environ["SIGNOFF_HEADER"]),
                  Path(os.environ["SIGNOFF_NETLIST"]), Path(os.environ["SIGNOFF_DIR"]))


def jobs() -> int:
    """ngspice processes at once for one bench: one thread each, at most one per core, ESPIRA_JOBS (2 by
    default, since signoff runs several benches and corners side by side)."""
    return max(1, min(int(os.environ.get("ESPIRA_JOBS", "2")), os.cpu_count() or 1))


def deck_head(c: Corner, title: str, netlist: Path | None = None, top: Path | None = None,
              fixture: Path | None = None) -> str:
    """Title, the corner's header, the cells (signoff's, or a probed copy), the top level (or a probed
    copy), the fixture (or a bench's copy with another load)."""
    return (f"* {title}\n.include {c.header}\n.include {netlist or c.netlist}\n.include {top or TOP}\n"
            f".include {fixture or FIXTURE}\n")


def set_code(code: Code) -> str:
    n1, n4, rng = code
    return f"alterparam n1 = {n1}\nalterparam n4 = {n4}\nalterparam rng = {rng}\nreset\n"


def run_deck(text: str, folder: Path, name: str) -> str:
    """Run one ngspice deck in folder; return its output, or raise on any error it reports."""
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    proc = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    out = proc.stdout + proc.stderr
    (folder / f"{name}.log").write_text(out)
    bad = [ln for ln in out.splitlines() if any(e in ln.lower() for e in _ERRORS)
           and "warning" not in ln.lower()]
    if proc.returncode != 0 or bad:
        raise SimulationError(f"ngspice failed on {deck}: " + (bad[0].strip() if bad else f"exit {proc.returncode}"))
    return out


def _ac_batch(c: Corner, codes: list[Code], folder: Path, tag: str, temp: float | None) -> None:
    # Only the vectors read back are kept, and each code's plots are destroyed once written: one
    # ngspice process sweeps up to a hundred codes or more, and with every node kept it grew past 2.9 GB
    # and was killed for memory in a whole sign-off run (design notes).
    lines = [deck_head(c, f"AC sweep of {len(codes)} codes"), ".save v(outp) v(outn) v(tsense)", ".control",
             "set filetype=binary"]
    for code in codes:
        # reset brings back the header's .temp, so a temperature of the bench's own is set after it
        # and read back from the simulator before each sweep.
        lines.append(set_code(code).rstrip())
        if temp is not None:
            lines += [f"set temp = {temp}", "op", "print v(tsense)"]
        lines += [AC_SWEEP, f"write {code_name(code)}.raw v(outp) v(outn)", "destroy all"]
    lines += [".endc", ".end", ""]
    out = run_deck("\n".join(lines), folder, tag)
    if temp is not None:
        seen = [float(ln.split("=")[1]) for ln in out.splitlines() if ln.strip().startswith("v(tsense) =")]
        if len(seen) != len(codes) or any(abs(t - temp) > 1e-6 for t in seen):
            raise SimulationError(f"{folder / tag}.sp did not run every code at {temp} C (read back: {seen})")


def ac_response(path: Path) -> tuple[np.ndarray, np.ndarray]:
    """Frequency and differential gain (the AC input is 1 V differential)."""
    try:
        plot = read_raw(path)[-1]
        f = plot.scale
        h = plot["v(outp)"] - plot["v(outn)"]
    except (OSError, RawFileError, KeyError) as err:
        raise SimulationError(f"no AC result in {path}: {err}") from err
    return f, h


def sweep(codes: list[Code], folder: Path, temp: float | None = None) -> dict[Code, Bandpass | str]:
    """AC-simulate each code; map it to its Bandpass figures, or to the reason none could be extracted.

    A simulation that fails raises SimulationError. A response with no bandpass peak inside the sweep
    is kept as a reason (a string), so that a sweep can list the codes that miss.
    """
    c = corner()
    codes = list(dict.fromkeys(codes))
    n = jobs()
    batches = [codes[i::n] for i in range(n) if codes[i::n]]
    with ThreadPoolExecutor(max_workers=len(batches) or 1) as pool:
        futures = [pool.submit(_ac_batch, c, b, folder, f"ac_{i}", temp) for i, b in enumerate(batches)]
        for fut in futures:
            fut.result()
    result: dict[Code, Bandpass | str] = {}
    for code in codes:
        f, h = ac_response(folder / f"{code_name(code)}.raw")
        try:
            result[code] = bandpass(f, h)
        except ExtractionError as err:
            result[code] = f"no bandpass figure: {err}"
    return result


def _read_plot(path: Path, kind: str):
    try:
        plots = [p for p in read_raw(path) if kind in p.plotname.lower()]
    except (OSError, RawFileError) as err:
        raise SimulationError(f"no {kind} result in {path}: {err}") from err
    if not plots:
        raise SimulationError(f"{path} holds no {kind} plot")
    return plots[-1]


def transient(code: Code, vin_pp: float, fin: float, tstop: float, tmax: float, vectors: str,
              folder: Path, name: str):
    """One transient of the channel at code, with a vin_pp differential sine at fin; the raw plot."""
    c = corner()
    text = (deck_head(c, f"transient {name}") + f".param vin_pp = {vin_pp} fin = {fin}\n"
            + ".control\nset filetype=binary\n" + set_code(code)
            + f"tran {tmax} {tstop} 0 {tmax}\nwrite {name}.raw {vectors}\n.endc\n.end\n")
    run_deck(text, folder, name)
    return _read_plot(folder / f"{name}.raw", "transient")


def output_noise(code: Code, folder: Path, name: str) -> tuple[np.ndarray, np.ndarray]:
    """Differential output noise density v(outp, outn) from .noise, 100 Hz to 100 kHz, 50 points a decade."""
    c = corner()
    text = (deck_head(c, f"noise {name}") + ".control\nset filetype=binary\n" + set_code(code)
            + "noise v(outp,outn) Vip dec 50 100 100k\nsetplot noise1\n"
            + f"write {name}.raw onoise_spectrum\n.endc\n.end\n")
    run_deck(text, folder, name)
    plot = _read_plot(folder / f"{name}.raw", "noise")
    return plot.scale, np.abs(plot["onoise_spectrum"])


def reference_at(temp: float | None, folder: Path, name: str) -> tuple[float, float]:
    """The circuit temperature and the reference current that the simulator uses at temp."""
    c = corner()
    settemp = f"set temp = {temp}\n" if temp is not None else ""
    text = (deck_head(c, f"reference {name}") + ".control\n" + settemp + "op\n"
            + "print v(tsense)\nprint i(vref_meter)\n.endc\n.end\n")
    out = run_deck(text, folder, name)
    vals = {}
    for line in out.splitlines():
        parts = line.split("=")
        if len(parts) == 2 and parts[0].strip() in ("v(tsense)", "i(vref_meter)"):
            vals[parts[0].strip()] = float(parts[1])
    if len(vals) != 2:
        raise SimulationError(f"the reference check at {temp} C printed no temperature or current")
    return vals["v(tsense)"], vals["i(vref_meter)"]


def operating_point(code: Code, prints: list[str], folder: Path, name: str) -> dict[str, float]:
    """An operating point of the channel at code; the values of the given ngspice expressions."""
    c = corner()
    text = (deck_head(c, f"operating point {name}") + ".control\n" + set_code(code) + "op\n"
            + "".join(f"print {p}\n" for p in prints) + ".endc\n.end\n")
    return printed(run_deck(text, folder, name), prints, name)


def printed(out: str, prints: list[str], name: str) -> dict[str, float]:
    """The values that ngspice printed as 'expression = value' for the given expressions."""
    vals = {}
    for line in out.splitlines():
        key, sep, value = line.partition(" = ")
        if sep and key.strip() in prints:
            vals[key.strip()] = float(value.split()[0])
    missing = [p for p in prints if p not in vals]
    if missing:
        raise SimulationError(f"operating point {name} printed no value for {', '.join(missing)}")
    return vals
