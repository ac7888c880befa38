# Espira: one channel of a programmable C4 bandpass filter bank

Espira is one channel of the subband filter bank of a speech-recognition and noise-suppression front
end, on IHP SG13G2: a fully differential, programmable second-order bandpass built as a capacitively
coupled current conveyor (C4) without floating gates. Its centre frequency and Q are set by two 5-bit
bias codes over two ranges, 1 to 8 kHz and 8 to 64 kHz, from a 100 nA PTAT reference; it is guaranteed
from 1.08 to 1.32 V and from 0 to 70 C. Codes, the range bit and the power-down pin are static pins;
there is no logic.

In range 0 the output followers run at a quarter of their range-1 bias, since range 0 needs an
eighth of their bandwidth, and pin pd switches the channel off. Every block is in transistors (xschem
leaf cells, SPICE top level) and every row of the specification has its bench. The C4 core with its
common-mode feedback (c4_core) is drawn (`layout/c4_core.tcl`, Magic) and the benches simulate its
extraction (capacitance only). The bias chain, the DACs and the
output followers are still schematics, simulated with estimated wire loads, and so are the nets
between blocks. What is not met or not built is in `signoff/pending`.

## Block diagram

```
           ibias (100 nA PTAT, from the bench)      rng  pd    i1b<4:0>           i4b<4:0>
                 |                                   |   |       |                  |
          +------v-----------------------------------v---v+  +----v------+     +-----v------+
          | bias_ref: hv NMOS chain, x8 range legs,       |  | dac_i1    |     | dac_i4     |
          | vbp1 and vbp4 (DAC unit lines), vbpb (x1 or   |->| 2 outputs |     | 3 outputs  |
          | x4 with rng), vcm, power-down switches        |  +--+-----+--+     +--+--+--+---+
          +-----------------------------------------------+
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
                                   | feedback         |        | feedback         |
                                   +-----------+------+        +----------+-------+
                                          outp |                     outn |
```

## Pins

The top level is `espira_channel` (`spice/espira_channel.spice`), with its pins in this order:

| pin | kind | function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V; vss is the substrate |
| inp, inn | analog in | differential input, common mode 0.6 V, from 1 kohm or less; each pin drives C1 (13.45 pF at tt) |
| outp, outn | analog out | differential output, for loads of 1 pF to 13.5 pF each; at vss in power-down |
| ibias | current in | 100 nA PTAT reference into the pin, kept flowing in power-down (not supply current) |
| i1b0 .. i1b4 | static code | n1, the I1 code (the current of M1) |
| i4b0 .. i4b4 | static code | n4, the I4 code (the current of M4) |
| rng | static bit | 0: range 0, 1 to 8 kHz, the followers at a quarter of their bias; 1: range 1, 8 to 64 kHz, every current eight times |
| pd | static bit | 1 (vdd): power-down, every current from vdd stopped and both outputs pulled to vss; 0: running |

A static pin at vdd reads 1 and at vss reads 0, and draws no current, but it must be tied.
I1 = (n1 + 3)/3 x 1.227 nA and I4 = (n4 + 3)/3 x 1.578 nA at 27 C in range 0, eight times that in
range 1. Each DAC has an always-on part of 3 unit legs beside its 5 binary-weighted bits, so the
first step from code 0 is sqrt(4/3) in f0 along either code, inside the span of a 10% window.

## Results

Every figure below comes from one sign-off run, `make signoff` (`signoff run signoff/espira.toml`,
every bench at every corner, then `signoff run signoff/c4_core.toml`), on commit 0b8fa0c in the
project's tree, 2026-12-23. c4_core was drawn and extracted (capacitance only). The other blocks were
schematics with estimated wire loads. The clean-clone run of `.ci/run` that closes the work is named
in its closing note.

Corners: tt (1.20 V, 27 C), slow_cold (ss, 1.08 V, 0 C), fast_hot (ff, 1.32 V, 70 C). The
supply-current row runs at 1.2 V and 27 C at each corner's process.

Verdicts: SIGNOFF PASS for espira, with the stretch rows q4_2k and q4_16k printed as missed (they
stay on the pending list), and SIGNOFF PASS for c4_core (DRC, LVS, PEX, the core's row, the planted
layout fault caught by LVS). Both planted circuit faults are caught: without the start-up leg
startup_vcm reads 256.9 mV at slow_cold, and with bit 4 of the I1 DAC one leg short dnl_i1 reads
1.00 LSB.

The table is the output of `python3 doc/results_table.py` on that run. The thinnest margins are:
- peak_gain_q2_min, 10.53 dB at slow_cold (the 8 kHz code of range 1, n1 = n4 = 1, Q 1.86), 0.53 dB
  over its limit. Before the grid of the foot was redesigned it was 10.03 dB at tt.
- range0_low_edge, 951 Hz at fast_hot, 4.9% under 1 kHz.
- dr9_q09_2k, two codes with Q <= 0.9 in the 2 kHz window at fast_hot, the least its row allows
  (design notes, grid of the foot).
- The model's own gain scan (every f0 of its maps scaled over 0.95 to 1.05) spans 10.54 to 13.30 dB,
  inside the 10.4 to 13.6 dB of its rows.

`make crossings` runs each block's shortest bench at the 81 crossings of process, passive corner,
temperature and supply, outside CI. Its results are in the design notes, section 'Crossings'.

The datasheet (`doc/datasheet.md`) gives these rows with the code tables, the plots and the limits of
use.

| row (figure) | limit | tt | slow_cold | fast_hot | worst (corner) | margin | status |
|---|---|---|---|---|---|---|---|
| range0_low_edge (coverage.r0_f0_lowest_hz) | <= 1000 Hz | 849.1 | 773.1 | 951.2 | 951.2 (fast_hot) | 48.75 Hz | met |
| range0_high_edge (coverage.r0_f0_highest_hz) | >= 8000 Hz | 9585 | 8707 | 10742 | 8707 (slow_cold) | 707.0 Hz | met |
| range1_low_edge (coverage.r1_f0_lowest_hz) | <= 8000 Hz | 6774 | 6159 | 7501 | 7501 (fast_hot) | 499.4 Hz | met |
| range1_high_edge (coverage.r1_f0_highest_hz) | >= 64000 Hz | 72874 | 66006 | 80756 | 66006 (slow_cold) | 2006 Hz | met |
| range0_full (coverage.r0_worst_miss_pct) | <= 10 % | 5.549 | 4.750 | 7.095 | 7.095 (fast_hot) | 2.905 % | met |
| range1_full (coverage.r1_worst_miss_pct) | <= 10 % | 5.448 | 4.672 | 7.098 | 7.098 (fast_hot) | 2.902 % | met |
| q_low_2k (qrange.q_lo_2k) | <= 1  | 0.7438 | 0.6731 | 0.8661 | 0.8661 (fast_hot) | 0.1339 | met |
| q_high_2k (qrange.q_hi_2k) | >= 3  | 4.306 | 4.615 | 3.887 | 3.887 (fast_hot) | 0.8867 | met |
| q_low_16k (qrange.q_lo_16k) | <= 1  | 0.7445 | 0.6612 | 0.839 | 0.839 (fast_hot) | 0.161 | met |
| q_high_16k (qrange.q_hi_16k) | >= 3  | 4.210 | 4.474 | 3.878 | 3.878 (fast_hot) | 0.8779 | met |
| q_steps_2k (qrange.q_worst_miss_2k_pct) | <= 10 % | 3.329 | 3.662 | 5.379 | 5.379 (fast_hot) | 4.621 % | met |
| q_steps_16k (qrange.q_worst_miss_16k_pct) | <= 10 % | 3.281 | 3.614 | 6.990 | 6.990 (fast_hot) | 3.010 % | met |
| peak_gain_q2_min (gain.peak_gain_min_db) | >= 10 dB | 11.82 | 10.53 | 10.86 | 10.53 (slow_cold) | 0.5329 dB | met |
| peak_gain_q2_max (gain.peak_gain_max_db) | <= 14 dB | 13.26 | 11.88 | 12.16 | 13.26 (tt) | 0.7352 dB | met |
| f0_drift (drift.f0_drift_pct) | <= 8 % | 0.4896 | 0.4523 | 0.9454 | 0.9454 (fast_hot) | 7.055 % | met |
| thd_4k (thd.thd_db) | <= -40 dB | -51.58 | -50.48 | -53.23 | -50.48 (slow_cold) | 10.48 dB | met |
| output_noise (noise.vn_uvrms) | <= 400 uV | 158.5 | - | - | 158.5 (tt) | 241.5 uV | met |
| supply_current (idd.idd_ua) | <= 4 uA | 1.474 | 1.600 | 1.331 | 1.600 (slow_cold) | 2.400 uA | met |
| model_f0 (model.f0_error_pct) | <= 5 % | 0.4417 | 0.7282 | 0.4444 | 0.7282 (slow_cold) | 4.272 % | met |
| cmfb_pm_low_current (cmloop_lo.pm_r0_code0_deg) | >= 45 deg | 89.46 | 89.50 | 89.60 | 89.46 (tt) | 44.46 deg | met |
| cmfb_pm_high_current (cmloop_hi.pm_r1_code31_deg) | >= 45 deg | 90.42 | 93.60 | 90.32 | 90.32 (fast_hot) | 45.32 deg | met |
| follower_loop_pm (follower.pm_deg) | >= 45 deg | 69.06 | 72.61 | 64.87 | 64.87 (fast_hot) | 19.87 deg | met |
| startup_vcm (powerup.vcm_err_mv) | <= 2 mV | 0.002589 | 0.005034 | 0.0009777 | 0.005034 (slow_cold) | 1.995 mV | met |
| startup_vout_cm (powerup.t_vocm_ms) | <= 2.5 ms | 1.260 | 1.501 | 0.9937 | 1.501 (slow_cold) | 0.9993 ms | met |
| f0_sigma_mismatch (mismatch.f0_hz) | <= 0.03  | 0.01081 | - | - | 0.01081 (tt) | 0.01919 | met (stretch) |
| q4_2k (qrange.q_hi_2k) | >= 4  | 4.306 | 4.615 | 3.887 | 3.887 (fast_hot) | -0.1133 | missed (stretch) |
| q4_16k (qrange.q_hi_16k) | >= 4  | 4.210 | 4.474 | 3.878 | 3.878 (fast_hot) | -0.1221 | missed (stretch) |
| dr1_min_branch (branches.min_branch_na) | >= 1 nA | 1.228 | 1.114 | 1.429 | 1.114 (slow_cold) | 0.1137 nA | met |
| dr2_a_r0_code0 (loopgain.a_r0_code0) | >= 150  | 1083 | 1396 | 360.6 | 360.6 (fast_hot) | 210.6 | met |
| dr2_a_r0_code31 (loopgain.a_r0_code31) | >= 150  | 719.6 | 775.3 | 539.5 | 539.5 (fast_hot) | 389.5 | met |
| dr2_a_r1_code0 (loopgain.a_r1_code0) | >= 150  | 802.7 | 873.6 | 570.9 | 570.9 (fast_hot) | 420.9 | met |
| dr2_a_r1_code31 (loopgain.a_r1_code31) | >= 150  | 392.3 | 432.2 | 297.9 | 297.9 (fast_hot) | 147.9 | met |
| dr4_cm_r0_code0 (cm.cm_err_r0_code0_mv) | >= -25 and <= 25 mV | 0.9223 | 0.708 | 3.764 | 3.764 (fast_hot) | 21.24 mV | met |
| dr4_cm_r1_code31 (cm.cm_err_r1_code31_mv) | >= -25 and <= 25 mV | 8.393 | 5.480 | 11.70 | 11.70 (fast_hot) | 13.30 mV | met |
| review2_vsd4 (headroom.vsd4_min_v) | >= 0.16 V | 0.3902 | 0.5078 | 0.2306 | 0.2306 (fast_hot) | 0.07055 V | met |
| r2_thd_64k (thd64.thd_64k_db) | <= -40 dB | -52.56 | -51.64 | -53.77 | -51.64 (slow_cold) | 11.64 dB | met |
| dr9_model_q09_2k (model.dr9_q09_2k) | >= 2  | 7.000 | 9.000 | 2.000 | 2.000 (fast_hot) | 0 | met |
| dr9_model_q33_2k (model.dr9_q33_2k) | >= 2  | 9.000 | 13.00 | 6.000 | 6.000 (fast_hot) | 4.000 | met |
| dr9_model_q09_16k (model.dr9_q09_16k) | >= 2  | 7.000 | 9.000 | 3.000 | 3.000 (fast_hot) | 1.000 | met |
| dr9_model_q33_16k (model.dr9_q33_16k) | >= 2  | 9.000 | 14.00 | 6.000 | 6.000 (fast_hot) | 4.000 | met |
| dr9_q09_2k (qrange.n_q09_2k) | >= 2  | 7.000 | 9.000 | 2.000 | 2.000 (fast_hot) | 0 | met |
| dr9_q33_2k (qrange.n_q33_2k) | >= 2  | 9.000 | 13.00 | 6.000 | 6.000 (fast_hot) | 4.000 | met |
| dr9_q09_16k (qrange.n_q09_16k) | >= 2  | 7.000 | 10.00 | 3.000 | 3.000 (fast_hot) | 1.000 | met |
| dr9_q33_16k (qrange.n_q33_16k) | >= 2  | 9.000 | 13.00 | 6.000 | 6.000 (fast_hot) | 4.000 | met |
| dr3_offleg_i1 (dac.offleg_i1_pct) | <= 1 % | 0.004137 | 0.000184 | 0.2195 | 0.2195 (fast_hot) | 0.7805 % | met |
| dr3_offleg_i4 (dac.offleg_i4_pct) | <= 1 % | 0.002013 | -0.001191 | 0.1692 | 0.1692 (fast_hot) | 0.8308 % | met |
| dr3_offleg_range (dac.offleg_range_pct) | <= 1 % | 8.758e-05 | 1.527e-06 | 0.008727 | 0.008727 (fast_hot) | 0.9913 % | met |
| scan_gain_min (model.scan_gain_min_db) | >= 10.4 dB | 10.71 | 10.54 | 10.89 | 10.54 (slow_cold) | 0.1363 dB | met |
| scan_gain_max (model.scan_gain_max_db) | <= 13.6 dB | 13.30 | 12.98 | 13.28 | 13.30 (tt) | 0.2995 dB | met |
| dnl_i1 (model.dnl_i1_lsb) | <= 0.5 LSB | 0.001185 | 0.0009073 | 0.005493 | 0.005493 (fast_hot) | 0.4945 LSB | met |
| dnl_i4 (model.dnl_i4_lsb) | <= 0.5 LSB | 0.001826 | 0.00422 | 0.01012 | 0.01012 (fast_hot) | 0.4899 LSB | met |

## Commands

- The main job at the typical corner (every bench once at tt, with the netlists and the layout made
  first), one `signoff sim` call with every bench side by side on as many jobs as `nproc` gives
  (`make tt JOBS=4` for fewer): `make tt`
- The tests (the command CI runs: pytest, the netlists, the layout of c4_core, the whole sign-off of
  the channel and of the drawn core, then the pending list): `make ci`

One bench at one corner while designing: `make sim BENCH=gain CORNER=tt` (that is
`signoff sim signoff/espira.toml gain --corner tt`). Each block's shortest bench at the 81 crossings
of process, passive corner, temperature and supply, outside CI: `make crossings` (about 15 minutes on
4 cores).

A code for a wanted f0 and Q, from the model's map of a corner, with the transistors' figures of that
code beside it: `python3 -m espira.choose --f0 4000 --q 2 --corner tt --simulate`. One code on the
transistors by hand: `signoff sim signoff/espira.toml point --corner tt --at n1=3 --at n4=7 --at rng=1`
(one `--at` a parameter: `--at n1=3,n4=7` sweeps n1 over both values).

The datasheet's maps and plots, from a whole sign-off run (`make signoff`):
`python3 doc/maps.py --run build/signoff/espira` (the code maps in `doc/maps/`, the heat maps and the
Q-against-ratio curve) and `python3 doc/plots.py --run build/signoff/espira` (AC responses, noise
spectrum, THD against amplitude, mismatch histogram, the followers' response into 13.45 pF and
1 pF). Both need matplotlib, which CI does not use.

## Tools this project needs

- `signoff`: the project's sign-off. Only a run whose last line is SIGNOFF PASS is signed off;
  SIGNOFF OPEN means that everything failing is on `signoff/pending`.
- ngspice with the OSDI models of the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`, xschem (netlists of
  the leaf cells), Magic (the drawn core), GNU make, Python 3 with numpy and pytest (`.ci/run` installs
  the Python packages); matplotlib for the datasheet's plots only.

## Layout of the repository

- `design/`: xschem leaf cells, one block a file (c4_half, cmfb, c4_core, bias_ref, dac_i1, dac_i4,
  out_buffer), each device's size with its reason beside it; c4_core and cmfb hold the layout's
  dummy devices as instances tied as drawn.
- `spice/espira_channel.spice`: the hand-written top level.
- `layout/`: `c4_core.tcl`, the Magic script that places the kit's generated devices of c4_core and
  draws its wires (`make layout` writes the .mag files into build/layout/); `caps_c4_core.py`, the
  extracted capacitance of vx and vout; `plot_c4_core.py`, the generator of doc/c4_core_layout.png.
- `benches/`: `fixture.spice` (supply, PTAT reference, 1 kohm sources, C1-copy loads, code pins), the
  plain decks (`coverage.sp`, `dac.sp`, `core_f0.sp`) and the command benches with their trim
  searches (Python); `model.py` is the model's bench (its maps, its check against the transistors,
  the gain scan and the DACs' DNL), `follower.py` the follower's loop into 13.45 pF and 1 pF,
  `powerdown.py` power-down and release, `idd.py` the supply current (also of the 4 kHz code of
  range 0), `thd.py` THD (also at 8 kHz of range 0 and 64 kHz of range 1), `point.py` one code,
  `thd_amp.py` THD against the input amplitude.
- `espira/`: the product code: raw-file reader, f0/Q/gain/THD/noise/phase-margin/DNL extraction,
  worst-case picker, the code law (codes.py), the model's block simulations (blocks.py), the
  model-chosen code search (search.py), the devices of the core and the follower by their nets
  (probes.py), the simulation runner, the core's netlist flattened (netlist.py), the C4 model
  (model.py) and the code chooser (choose.py).
- `tests/`: pytest; `tests/cases/` holds the inputs the project writes itself; `tests/faults/` the
  planted faults' patches (no start-up leg, a DAC bit one leg short, the follower leg's power-down
  cut left out, the follower leg's range switch left on, C1n strapped to vxp in the layout).
- `signoff/`: `espira.toml`, the locked `espira.limits.toml` (an equal copy), `c4_core.toml` (the
  drawn core alone: DRC, LVS, PEX and one row), `pending`.
- `doc/`: the datasheet, design notes, the review table (`design_review.rst`), the model's code maps (`doc/maps/`, written
  by `doc/maps.py`), the plots with their generators (`maps.py`, `plots.py`, `layout/plot_c4_core.py`)
  and the README's results table (`results_table.py`).
