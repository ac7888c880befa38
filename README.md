# Espira: one channel of a programmable C4 bandpass filter bank

Espira is one channel of the subband filter bank of a speech-recognition and noise-suppression front
end, on IHP SG13G2: a fully differential, programmable second-order bandpass built as a capacitively
coupled current conveyor (C4) without floating gates. Its centre frequency and Q are set by two 5-bit
bias codes over two ranges, 1 to 8 kHz and 8 to 64 kHz, from a 100 nA PTAT reference; it is guaranteed
from 1.08 to 1.32 V and from 0 to 70 C. Codes and the range bit are static pins; there is no logic.

Every block is in transistors (xschem leaf cells, SPICE top level) and every row of the specification
has its bench. The C4 core with its common-mode feedback (c4_core) is drawn (`layout/c4_core.tcl`,
Magic) and the benches simulate its extraction (capacitance only); the bias chain, the DACs and the
output followers are still their schematics. What is not met or not built is in `signoff/pending`:
the Python model and its row, the datasheet, and the stretch rows of Q reaching 4 at fast_hot.

## Block diagram

```
           ibias (100 nA PTAT, from the bench)         rng    i1b<4:0>           i4b<4:0>
                 |                                      |        |                  |
          +------v--------------------------------------v+  +----v------+     +-----v------+
          | bias_ref: hv NMOS chain, x8 range legs,       |  | dac_i1    |     | dac_i4     |
          | vbp1 and vbp4 (DAC unit lines), vbpb, vcm     |->| 2 outputs |     | 3 outputs  |
          +-----------------------------------------------+  +--+-----+--+     +--+--+--+---+
                                                   I1 into vxp  |     | vxn   2 I4 |  |  | 2 I4 each
                                                                |     |       vs   |  |  | cmta, cmtb
                    +-------------------------------------------v-----v------------v--v--v---------+
  inp (1 kohm) ---->| c4_core: two c4_half + cmfb                                                 |
  inn (1 kohm) ---->|  C1 into vx; M4 PMOS pair (sources at vs, wells at vdd); M1 PMOS follower    |
                    |  vout -> vx (well at vx); C2 vout -> vx; Cout at vout; hv NMOS load M3 at    |
                    |  vout, gate ng from the CMFB (two PMOS pairs, tails 2 I4, diode 2:1 onto M3) |
                    +--------------------------+--------------------------+--------------------+
                                          voutp|                     voutn|
                                   +-----------v------+        +----------v-------+
                                   | out_buffer: PMOS |        | out_buffer: PMOS |
                                   | follower, shunt  |        | follower, shunt  |
                                   | feedback, 0.41 uA|        | feedback, 0.41 uA|
                                   +-----------+------+        +----------+-------+
                                          outp |                     outn |
```

Top level `espira_channel` (`spice/espira_channel.spice`), pins
`vdd vss inp inn outp outn ibias i1b0 i1b1 i1b2 i1b3 i1b4 i4b0 i4b1 i4b2 i4b3 i4b4 rng`.
I1 = (n1 + 3)/3 x 1.16 nA and I4 = (n4 + 2)/2 x 1.22 nA at 27 C in range 0 (an always-on part of
3 and 2 LSB legs beside the 5 binary-weighted bits), eight times that in range 1.

## Results

Every figure below comes from one run of `signoff run signoff/espira.toml` (the whole sign-off, every
bench at every corner) on the schematic netlists that `make netlist` writes from `design/*.sch`, on
2026-12-23. Corners: tt (tt, 1.20 V, 27 C), slow_cold (ss, wcs, 1.08 V, 0 C), fast_hot (ff, bcs, 1.32 V,
70 C); the supply-current row runs at 1.2 V and 27 C at each corner's process. The verdict of that run
is SIGNOFF OPEN: every failing item is on the pending list.

| row (figure) | limit | tt | slow_cold | fast_hot | status |
|---|---|---|---|---|---|
| range 0 lowest f0 (coverage.r0_f0_lowest_hz) | <= 1000 Hz | 721 | 656 | 805 | met (schematic) |
| range 0 highest f0 (coverage.r0_f0_highest_hz) | >= 8000 Hz | 22710 | 20597 | 25363 | met (schematic) |
| range 1 lowest f0 (coverage.r1_f0_lowest_hz) | <= 8000 Hz | 5759 | 5229 | 6389 | met (schematic) |
| range 1 highest f0 (coverage.r1_f0_highest_hz) | >= 64000 Hz | 154406 | 136980 | 170286 | met (schematic) |
| lowest Q near 2 kHz (qrange.q_lo_2k) | <= 1.0 | 0.583 | 0.523 | 0.672 | met (schematic) |
| highest Q near 2 kHz (qrange.q_hi_2k) | >= 3.0 (stretch 4.0) | 4.47 | 4.82 | 3.996 | met (schematic), stretch missed at fast_hot |
| lowest Q near 16 kHz (qrange.q_lo_16k) | <= 1.0 | 0.604 | 0.525 | 0.686 | met (schematic) |
| highest Q near 16 kHz (qrange.q_hi_16k) | >= 3.0 (stretch 4.0) | 4.30 | 4.72 | 3.91 | met (schematic), stretch missed at fast_hot |
| peak gain, 4 kHz code (gain.peak_gain_db) | 10 to 14 dB | 12.16 | 12.02 | 12.87 | met (schematic) |
| f0 drift 0 to 70 C (drift.f0_drift_pct) | <= 8 % | 0.44 | 0.44 | 0.48 | met (schematic) |
| THD, 20 mVpp, 4 kHz code (thd.thd_db) | <= -40 dB | -51.0 | -49.9 | -51.8 | met (schematic) |
| output noise, 100 Hz to 100 kHz (noise.vn_uvrms) | <= 400 uV, tt | 157 | - | - | met (schematic) |
| supply current, 16 kHz code (idd.idd_ua) | <= 4 uA at 1.2 V, 27 C | 1.55 | 1.65 | 1.37 | met (schematic) |
| model f0 error (model.f0_error_pct) | <= 5 % | - | - | - | not built: pending |
| f0 sigma/mean under mismatch (mismatch.f0_hz) | <= 0.03, stretch | - | - | - | not built: pending |

The codes found by the trim searches in that run: the 4 kHz code is n1 4, n4 6 (tt and slow_cold) and
n1 3, n4 5 (fast_hot); the 16 kHz code is n1 2, n4 2 of range 1 (tt, slow_cold) and n1 1, n4 2
(fast_hot). The design review's findings and the project's own rows are in `docs/review.md`; the
design failures met on the way in `docs/design-notes.md`. At slow_cold, range 1 codes 26 to 31 (f0
above 116 kHz, beyond the 64 kHz range) leave the tail DAC under 80 mV and are listed by the coverage
bench as saturated.

## Commands

- The main job at the typical corner (every bench once at tt, with the netlists made first):
  `make tt`
- The tests (the command CI runs: pytest, the netlists, the layout of c4_core, the whole sign-off of
  the channel and of the drawn core, then the pending list): `make ci`

One bench at one corner while designing: `make sim BENCH=gain CORNER=tt` (that is
`signoff sim signoff/espira.toml gain --corner tt`).

## Tools this project needs

- `signoff`: the project's sign-off. Only a run whose last line is SIGNOFF PASS is signed off;
  SIGNOFF OPEN means that everything failing is on `signoff/pending`.
- ngspice with the OSDI models of the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`, xschem (netlists of
  the leaf cells), GNU make, Python 3 with numpy and pytest (`.ci/run` installs the Python packages).

## Layout of the repository

- `design/`: xschem leaf cells, one block a file (c4_half, cmfb, c4_core, bias_ref, dac_i1, dac_i4,
  out_buffer), each device's size with its reason beside it; c4_core and cmfb hold the layout's
  dummy devices as instances tied as drawn.
- `spice/espira_channel.spice`: the hand-written top level.
- `layout/`: `c4_core.tcl`, the Magic script that places the kit's generated devices of c4_core and
  draws its wires (`make layout` writes the .mag files into build/layout/); `caps_c4_core.py`, the
  extracted capacitance of vx and vout; `plot_c4_core.py`, the generator of docs/c4_core_layout.png.
- `benches/`: `fixture.spice` (supply, PTAT reference, 1 kohm sources, C1-copy loads, code pins), the
  plain decks (`coverage.sp`, `dac.sp`, `core_f0.sp`) and the command benches with their trim
  searches (Python).
- `espira/`: the product code: raw-file reader, f0/Q/gain/THD/noise extraction, worst-case picker,
  the shared code search, the code law (codes.py), the core's devices by their nets (probes.py) and
  the simulation runner.
- `tests/`: pytest; `tests/cases/` holds the inputs the project writes itself; `tests/faults/` the
  planted fault's patch (no start-up leg).
- `signoff/`: `espira.toml`, the locked `espira.limits.toml` (an equal copy), `c4_core.toml` (the
  drawn core alone: DRC, LVS, PEX and one row), `pending`.
- `docs/`: design notes, the review table and the picture of the drawn core.
