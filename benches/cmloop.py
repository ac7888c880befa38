"""Phase margin of the common-mode loop, broken at ng by voltage injection."""

import re
import sys

from espira.bench import figure, main, note
from espira.extract import ExtractionError, phase_margin
from espira.probes import core_block, core_roles
from espira.rawfile import read_raw
from espira.sim import SimulationError, corner, deck_head, run_deck, set_code

# Each end runs as its own [[bench]], so that a loop with no gain at one end cannot void the
# other end's figure.
CODES = {"r0_code0": (0, 0, 0), "r1_code31": (31, 31, 1)}


def probed_netlist(text: str) -> str:
    """The netlist with the injection source at ng inside c4_core.

    In the schematic the CMFB instance's ng pin becomes ng_drv. In the extraction of the drawn core
    (flat, devices found by their nets: espira.probes) the ng terminal of the CMFB's diodes and of the
    drains of Ma2 and Mb2 becomes ng_drv; the loads' gates and the wiring capacitance of ng stay on
    ng, the side that the diode drives."""
    try:
        block = core_block(text)
    except ValueError as err:
        raise SimulationError(str(err)) from err
    start = text.index(block)
    lines = block.splitlines()
    hits = [i for i, ln in enumerate(lines) if re.search(r"\scmfb\s*$", ln.strip().lower()) and ln.lower().startswith("x")]
    if len(hits) == 1:
        words = lines[hits[0]].split()
        if words[-2].lower() != "ng":
            raise SimulationError(f"the cmfb instance's last pin is {words[-2]}, expected ng")
        words[-2] = "ng_drv"
        lines[hits[0]] = " ".join(words)
        lines.insert(hits[0] + 1, "Vinj ng ng_drv dc 0 ac 1")
        return text[:start] + "\n".join(lines) + text[start + len(block):]
    if hits:
        raise SimulationError(f"c4_core holds {len(hits)} cmfb instances, expected 1")
    try:
        roles = core_roles(text)
    except ValueError as err:
        raise SimulationError(f"c4_core holds no cmfb instance and its devices are not understood: {err}") from err
    drive = {p.split(".", 1)[1] for label in ("CMFB Ma2", "CMFB Mb2", "CMFB Md1+Md2") for p in roles[label][0]}
    moved = 0
    for i, ln in enumerate(lines):
        words = ln.split()
        if words and words[0].lower() in drive:
            words[1:5] = ["ng_drv" if w.lower() == "ng" else w for w in words[1:5]]
            lines[i] = " ".join(words)
            moved += 1
    if moved != len(drive):
        raise SimulationError(f"moved {moved} of the {len(drive)} CMFB devices onto ng_drv")
    lines.insert(len(lines) - 1, "Vinj ng ng_drv dc 0 ac 1")
    return text[:start] + "\n".join(lines) + text[start + len(block):]


def run():
    c = corner()
    folder = c.folder / "cmloop"
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "probed_cells.spice"
    netlist.write_text(probed_netlist(c.netlist.read_text()))
    tags = sys.argv[1:] or list(CODES)
    unknown = [t for t in tags if t not in CODES]
    if unknown:
        raise SimulationError(f"unknown code tag {unknown}; the tags are {list(CODES)}")
    for tag in tags:
        code = CODES[tag]
        text = (deck_head(c, f"cmloop {tag}", netlist) + ".control\nset filetype=binary\n" + set_code(code)
                + "alter @vip[acmag] = 0\nalter @vin[acmag] = 0\n"
                + f"ac dec 50 1 10e6\nwrite {tag}.raw v(xdut.xcore.ng) v(xdut.xcore.ng_drv)\n.endc\n.end\n")
        run_deck(text, folder, tag)
        plot = read_raw(folder / f"{tag}.raw")[-1]
        # the CMFB diode drives ng at about 1/gm into capacitive gates, so this ratio is the loop gain
        t = -plot["v(xdut.xcore.ng_drv)"] / plot["v(xdut.xcore.ng)"]
        try:
            loop = phase_margin(plot.scale, t)
        except ExtractionError as err:
            raise SimulationError(f"{tag}: {err}") from err
        pm = loop.pm_deg
        note(f"{tag}: DC loop gain {loop.dc_gain_db:.1f} dB, unity at {loop.ugf_hz:.1f} Hz, phase margin {pm:.1f} degrees")
        if pm < 45:
            note(f"miss: {tag} phase margin {pm:.1f} degrees under 45")
        figure(f"pm_{tag}_deg", pm)
        figure(f"t0_{tag}_db", loop.dc_gain_db)


if __name__ == "__main__":
    main(run)
