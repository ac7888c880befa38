"""The datasheet's transistor figures as PNGs in doc/, drawn from sign-off run folders.

The committed PNGs were made by these commands, from the project's root (c4_core extracted, the other
cells schematic, tt, and the follower also at slow_cold and fast_hot), from the sign-off run of commit
e9b8493 (`make signoff`, its folder build/signoff/espira kept as a copy, here RUN) and one run of
thd_amp at commit a92d35a, whose circuits are those of e9b8493 (a bench that `signoff run` leaves out,
since no row reads it):

    signoff sim signoff/espira.toml thd_amp --corner tt --out build/runs/ds_thd
    python3 doc/plots.py --run build/runs/ds_thd --run RUN

Each --run is a folder that `signoff sim ... --out` wrote; a plot reads the first run that holds its
bench (spec/BENCH/CORNER/ or spec/BENCH/tt_sample_N/):
- doc/thd_amplitude.png: thd_amp at tt, the figures it printed (command.log): THD against the input
  amplitude, the -40 dB line and both limits of use.
- doc/noise_spectrum.png: noise at tt, the density in noise/noise.raw, with the printed vn_uvrms
  (checked against the integral of that density) in the legend.
- doc/mismatch_f0.png: mismatch, the f0_hz that each sample printed (tt_sample_N/command.log), with
  the mean and sigma over mean (n - 1 in the sigma, as signoff's statistic).
- doc/ac_codes.png: coverage at tt, |H| of the diagonal codes 0, 8, 16, 24 and 31 of both ranges from
  coverage_r0.raw and coverage_r1.raw (32 AC plots each, code 0 first; the AC input is 1 V
  differential).
- doc/follower_response.png: follower at tt, slow_cold and fast_hot, the followers' own response
  v(outp) - v(outn) over v(xdut.voutp) - v(xdut.voutn) at code 0 of range 0 and code 31 of range 1,
  into the fixture's load and into 1 pF (follower/TAG_h.raw and follower/TAG_1pf_h.raw).
Each caption names the run folder, the bench, the corner and the netlist, which it reads from the
bench's cells.spice (a cell that signoff extracted is marked there "extracted by Magic"). A file that
is missing or holds less than the plot needs ends the script with exit status 1 and the reason; no
plot is drawn from part of its data.

    python3 doc/plots.py --run RUN [--run RUN ...] [--only NAME ...] [--out doc]
"""

from __future__ import annotations

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from espira.extract import integrated_noise  # noqa: E402
from espira.rawfile import RawFileError, read_raw  # noqa: E402

AMPLITUDES_MVPP = (5, 10, 20, 50, 100, 200)   # as benches/thd_amp.py sweeps them
AC_CODES = (0, 8, 16, 24, 31)
SIZE_IN = (6.0, 4.0)
DPI = 100


class PlotError(RuntimeError):
    """A file that a plot needs is missing or does not hold what the plot needs."""


def bench_folder(runs: list[Path], bench: str, corner: str) -> tuple[Path, Path]:
    """(run, spec/BENCH/CORNER) of the first run that holds it."""
    for run in runs:
        folder = run / "spec" / bench / corner
        if folder.is_dir():
            return run, folder
    raise PlotError(f"no run folder among {[str(r) for r in runs]} holds spec/{bench}/{corner}/ "
                    f"(run: signoff sim signoff/espira.toml {bench} --corner {corner} --out build/runs/NAME)")


def need(path: Path) -> Path:
    if not path.is_file() or path.stat().st_size == 0:
        raise PlotError(f"{path} is missing or empty")
    return path


def printed(log: Path) -> dict[str, float]:
    """The 'name = number' figures a bench printed into its command.log."""
    out = {}
    for line in need(log).read_text().splitlines():
        m = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if m:
            out[m.group(1)] = float(m.group(2))
    return out


def netlist(folder: Path) -> str:
    """Which cells were extracted and which were schematics, from the bench's cells.spice."""
    text = need(folder / "cells.spice").read_text()
    cells = re.findall(r"^\.subckt\s+(\S+)", text, flags=re.M | re.I)
    extracted = re.findall(r"^\*\s*(\S+), extracted by", text, flags=re.M)
    if not cells:
        raise PlotError(f"{folder / 'cells.spice'} lists no cell")
    if not extracted:
        return "all cells schematic"
    rest = [c for c in cells if c not in extracted]
    return f"{', '.join(extracted)} extracted" + (f"; {', '.join(rest)} schematic" if rest else "")


def label(run: Path, bench: str, corner: str, folder: Path) -> str:
    return f"transistors: run {run.name}, bench {bench}, {corner} (doc/plots.py)\nnetlist: {netlist(folder)}"


def new_figure():
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, ax = plt.subplots(figsize=SIZE_IN, dpi=DPI)
    return plt, fig, ax


def save(plt, fig, ax, title: str, caption: str, path: Path) -> None:
    ax.set_title(title, fontsize=10)
    fig.text(0.5, 0.01, caption, ha="center", va="bottom", fontsize=7)
    fig.tight_layout(rect=(0, 0.07, 1, 1))
    fig.savefig(path, dpi=DPI, pil_kwargs={"optimize": True})
    plt.close(fig)
    print(f"wrote {path} ({path.stat().st_size // 1024} kB)")


def plot_thd(runs: list[Path], out: Path) -> None:
    run, folder = bench_folder(runs, "thd_amp", "tt")
    figs = printed(folder / "command.log")
    names = [f"thd_db_{a}mvpp" for a in AMPLITUDES_MVPP] + [f"vout_mvpp_{a}mvpp" for a in AMPLITUDES_MVPP]
    names += ["vin_max_mvpp_thd40", "vin_max_mvpp_second_channel"]
    missing = [n for n in names if n not in figs]
    if missing:
        raise PlotError(f"{folder / 'command.log'} printed no {', '.join(missing)} (did the bench fail?)")
    code = re.search(r"the 4 kHz code: n1 (\d+) n4 (\d+) range (\d+), f0 ([\d.]+) Hz, Q ([\d.]+)",
                     (folder / "command.log").read_text())
    if not code:
        raise PlotError(f"{folder / 'command.log'} names no 4 kHz code")
    amps = np.array(AMPLITUDES_MVPP, dtype=float)
    thd = np.array([figs[f"thd_db_{a}mvpp"] for a in AMPLITUDES_MVPP])
    v40, v2 = figs["vin_max_mvpp_thd40"], figs["vin_max_mvpp_second_channel"]
    plt, fig, ax = new_figure()
    ax.semilogx(amps, thd, "o-", color="C0", label="THD, harmonics 2 to 5")
    ax.axhline(-40.0, color="C3", ls="--", lw=1, label="-40 dB")
    ax.axvline(v40, color="C2", ls=":", lw=1.2, label=f"one channel: {v40:.1f} mVpp")
    ax.axvline(v2, color="C1", ls=":", lw=1.2, label=f"feeding a second channel: {v2:.1f} mVpp")
    ax.set_xlabel("differential input amplitude (mVpp)")
    ax.set_ylabel("THD (dB)")
    ax.set_xticks(amps, [f"{a:g}" for a in amps])
    ax.grid(True, which="both", alpha=0.3)
    ax.legend(fontsize=8, loc="upper left")
    n1, n4, rng, f0, q = code.groups()
    save(plt, fig, ax, f"THD against amplitude, code n1 {n1} n4 {n4} range {rng} "
         f"(f0 {float(f0):.0f} Hz, Q {float(q):.2f})", label(run, "thd_amp", "tt", folder),
         out / "thd_amplitude.png")


def plot_noise(runs: list[Path], out: Path) -> None:
    run, folder = bench_folder(runs, "noise", "tt")
    figs = printed(folder / "command.log")
    if "vn_uvrms" not in figs:
        raise PlotError(f"{folder / 'command.log'} printed no vn_uvrms (did the bench fail?)")
    raw = need(folder / "noise" / "noise.raw")
    try:
        plots = [p for p in read_raw(raw) if "noise" in p.plotname.lower()]
        f = plots[-1].scale.real
        d = np.abs(plots[-1]["onoise_spectrum"])
    except (RawFileError, IndexError, KeyError) as err:
        raise PlotError(f"{raw} holds no output noise spectrum: {err}") from err
    vn = integrated_noise(f, d, 100.0, 100e3) * 1e6
    if abs(vn / figs["vn_uvrms"] - 1) > 1e-4:
        raise PlotError(f"{raw} integrates to {vn:.3f} uVrms, the bench printed {figs['vn_uvrms']:.3f}: "
                        "the raw file is not the run's")
    code = re.search(r"code n1 (\d+) n4 (\d+) \(f0 ([\d.]+) Hz, Q ([\d.]+)\)", (folder / "command.log").read_text())
    if not code:
        raise PlotError(f"{folder / 'command.log'} names no code")
    plt, fig, ax = new_figure()
    from matplotlib.ticker import FuncFormatter, NullFormatter

    ax.loglog(f, d * 1e9, color="C0", label=f"100 Hz to 100 kHz: {figs['vn_uvrms']:.1f} uVrms")
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("differential output noise (nV/sqrt(Hz))")
    plain = FuncFormatter(lambda x, _: f"{x:g}")
    for axis in (ax.xaxis, ax.yaxis):
        axis.set_major_formatter(plain)
        axis.set_minor_formatter(plain if axis is ax.yaxis else NullFormatter())
    ax.grid(True, which="both", alpha=0.3)
    ax.legend(fontsize=8)
    n1, n4, f0, q = code.groups()
    save(plt, fig, ax, f"Output noise density, code n1 {n1} n4 {n4} range 0 (f0 {float(f0):.0f} Hz, "
         f"Q {float(q):.2f})", label(run, "noise", "tt", folder), out / "noise_spectrum.png")


def plot_mismatch(runs: list[Path], out: Path) -> None:
    for run in runs:
        samples = sorted((run / "spec" / "mismatch").glob("tt_sample_*"),
                         key=lambda p: int(p.name.rsplit("_", 1)[1]))
        if samples:
            break
    else:
        raise PlotError(f"no run folder among {[str(r) for r in runs]} holds spec/mismatch/tt_sample_*/ "
                        "(run: signoff sim signoff/espira.toml mismatch --corner tt --samples 30 --out ...)")
    f0 = []
    for s in samples:
        figs = printed(s / "command.log")
        if "f0_hz" not in figs:
            raise PlotError(f"{s / 'command.log'} printed no f0_hz (did the sample fail?)")
        f0.append(figs["f0_hz"])
    nets = {netlist(s) for s in samples}
    if len(nets) != 1:
        raise PlotError(f"the samples of {run} were not all run on one netlist: {sorted(nets)}")
    if len(f0) < 2:
        raise PlotError(f"{run} holds {len(f0)} mismatch sample; a sigma needs two or more")
    a = np.array(f0)
    mean, sigma = float(a.mean()), float(a.std(ddof=1))
    plt, fig, ax = new_figure()
    ax.hist(a, bins=max(5, int(math.sqrt(a.size)) + 1), color="C0", edgecolor="white",
            label=f"{a.size} samples: mean {mean:.1f} Hz, sigma/mean {100 * sigma / mean:.2f}%")
    ax.axvline(mean, color="C3", lw=1, label="mean")
    ax.set_xlabel("f0 (Hz)")
    ax.set_ylabel("samples")
    ax.set_ylim(0, ax.get_ylim()[1] * 1.25)
    ax.legend(fontsize=8, loc="upper left")
    code = re.search(r"code n1 (\d+) n4 (\d+) range (\d+)", (samples[0] / "command.log").read_text())
    where = f"code n1 {code.group(1)} n4 {code.group(2)} range {code.group(3)}" if code else "the 4 kHz code"
    save(plt, fig, ax, f"f0 under device mismatch, {where}, {a.size} samples",
         label(run, "mismatch", "tt", samples[0]), out / "mismatch_f0.png")


def plot_ac(runs: list[Path], out: Path) -> None:
    run, folder = bench_folder(runs, "coverage", "tt")
    plt, fig, ax = new_figure()
    try:
        for rng, style in ((0, "-"), (1, "--")):
            raw = need(folder / f"coverage_r{rng}.raw")
            try:
                plots = [p for p in read_raw(raw) if "ac" in p.plotname.lower()]
                if len(plots) != 32:
                    raise PlotError(f"{raw} holds {len(plots)} AC plots, not 32")
                for i, n in enumerate(AC_CODES):
                    p = plots[n]
                    f = p.scale.real
                    h = np.abs(p["v(outp)"] - p["v(outn)"])
                    ax.semilogx(f, 20 * np.log10(h), style, color=f"C{i}", lw=1,
                                label=f"code {n}" if rng == 0 else None)
            except (RawFileError, KeyError) as err:
                raise PlotError(f"{raw}: {err}") from err
    except PlotError:
        plt.close(fig)
        raise
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("|H| (dB)")
    ax.set_ylim(-40, 25)
    ax.grid(True, which="both", alpha=0.3)
    ax.legend(fontsize=7, ncol=5, loc="upper center", bbox_to_anchor=(0.5, 1.0), frameon=False)
    save(plt, fig, ax, "|H| of the diagonal codes (n1 = n4): range 0 solid, range 1 dashed",
         label(run, "coverage", "tt", folder), out / "ac_codes.png")


def plot_follower(runs: list[Path], out: Path) -> None:
    corners = ("tt", "slow_cold", "fast_hot")
    plt, fig, ax = new_figure()
    try:
        for k, corner in enumerate(corners):
            run, folder = bench_folder(runs, "follower", corner)
            for tag, code in (("r0_code0", "code 0, range 0"), ("r1_code31", "code 31, range 1")):
                for load, style, what in (("", "-", "13.45 pF"), ("_1pf", "--", "1 pF")):
                    raw = need(folder / "follower" / f"{tag}{load}_h.raw")
                    try:
                        p = [q for q in read_raw(raw) if "ac" in q.plotname.lower()][-1]
                        h = (p["v(outp)"] - p["v(outn)"]) / (p["v(xdut.voutp)"] - p["v(xdut.voutn)"])
                    except (RawFileError, KeyError, IndexError) as err:
                        raise PlotError(f"{raw}: {err}") from err
                    color = "C0" if tag == "r0_code0" else "C1"
                    ax.semilogx(p.scale.real, 20 * np.log10(np.abs(h)), style, color=color,
                                lw=1.4 if corner == "tt" else 0.6, alpha=1.0 if corner == "tt" else 0.5,
                                label=f"{code}, {what}" if corner == "tt" else None)
    except PlotError:
        plt.close(fig)
        raise
    ax.set_xlim(1e3, 1e8)
    ax.set_ylim(-20, 3)
    ax.axhline(-3.0, color="0.5", ls=":", lw=0.8)
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("v(out) / v(in) (dB)")
    ax.grid(True, which="both", alpha=0.3)
    ax.legend(fontsize=7, loc="lower left", frameon=False)
    save(plt, fig, ax, "Follower into 13.45 pF (solid) and 1 pF (dashed), thin: other corners",
         label(run, "follower", "tt, slow_cold, fast_hot", folder), out / "follower_response.png")


PLOTS = {"thd_amplitude": plot_thd, "noise_spectrum": plot_noise, "mismatch_f0": plot_mismatch,
         "ac_codes": plot_ac, "follower_response": plot_follower}


def main() -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--run", action="append", required=True, type=Path,
                    help="a folder that 'signoff sim ... --out' wrote (repeat for several)")
    ap.add_argument("--only", action="append", choices=sorted(PLOTS), help="draw only these plots")
    ap.add_argument("--out", type=Path, default=ROOT / "doc", help="folder of the PNGs (doc/)")
    args = ap.parse_args()
    for r in args.run:
        if not r.is_dir():
            print(f"plots: run folder {r} does not exist", file=sys.stderr)
            return 1
    failed = []
    for name in args.only or PLOTS:
        try:
            PLOTS[name](args.run, args.out)
        except Exception as err:  # every failure names its plot; none leaves an empty plot behind
            print(f"plots: {name} not drawn: {err}", file=sys.stderr)
            failed.append(name)
    if failed:
        print(f"plots: {len(failed)} of {len(args.only or PLOTS)} plots not drawn: {', '.join(failed)}",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
