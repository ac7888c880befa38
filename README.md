# Espira: one channel of a programmable C4 bandpass filter bank

Espira is one channel of the subband filter bank of a speech-recognition and noise-suppression front
end, on IHP SG13G2: a fully differential, programmable second-order bandpass built as a capacitively
coupled current conveyor (C4) without floating gates. Its centre frequency and Q are set by two 5-bit
bias codes over two ranges, 1 to 8 kHz and 8 to 64 kHz, from a 100 nA PTAT reference; it is guaranteed
from 1.08 to 1.32 V and from 0 to 70 C. Codes and the range bit are static pins; there is no logic.

Every block is in transistors (xschem leaf cells, SPICE top level) and every row of the specification
has its bench. The C4 core with its common-mode feedback (c4_core) is drawn (`layout/c4_core.tcl`,
Magic) and the benches simulate its extraction (capacitance only). The bias chain, the DACs and the
output followers are still schematics, simulated with estimated wire loads, and so are the nets
between blocks. What is not met or not built is in `signoff/pending`.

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
I1 = (n1 + 3)/3 x 1.227 nA and I4 = (n4 + 3)/3 x 1.578 nA at 27 C in range 0, eight times that in
range 1. Each DAC has an always-on part of 3 unit legs beside its 5 binary-weighted bits, so the
first step from code 0 is sqrt(4/3) in f0 along either code, inside the span of a 10% window.

## Results

Every figure below comes from one sign-off run, `make signoff` (`signoff run signoff/espira.toml`,
every bench at every corner, then `signoff run signoff/c4_core.toml`), on commit 19ebe1c in the
project's tree, 2026-12-23. c4_core was drawn and extracted (capacitance only); the other blocks were
schematics. The clean-clone run of `.ci/run` that closes the issue is named in its closing note.

Corners: tt (1.20 V, 27 C), slow_cold (ss, 1.08 V, 0 C), fast_hot (ff, 1.32 V, 70 C). The
supply-current row runs at 1.2 V and 27 C at each corner's process.

Verdicts: SIGNOFF PASS for espira, with the stretch rows q4_2k and q4_16k printed as missed (they
stay on the pending list), and SIGNOFF PASS for c4_core (DRC, LVS, PEX, the core's row).

The table is the output of `python3 doc/results_table.py` on that run. Two points stand out:
- The model's largest f0 error is 0.63% (slow_cold), against the limit of 5%.
- The lowest peak gain, 10.03 dB at tt (code 1, 1 of range 1, 8230 Hz), has only 0.03 dB of
  margin: it is the thinnest row.

The datasheet (`doc/datasheet.md`) gives these rows with the code tables, the plots and the limits of
use.

| row (figure) | limit | tt | slow_cold | fast_hot | worst (corner) | margin | status |
|---|---|---|---|---|---|---|---|
| range0_low_edge (coverage.r0_f0_lowest_hz) | <= 1000 Hz | 730.2 | 664.8 | 819.9 | 819.9 (fast_hot) | 180.1 Hz | met |
| range0_high_edge (coverage.r0_f0_highest_hz) | >= 8000 Hz | 9937 | 9028 | 11141 | 9028 (slow_cold) | 1028 Hz | met |
| range1_low_edge (coverage.r1_f0_lowest_hz) | <= 8000 Hz | 5831 | 5301 | 6459 | 6459 (fast_hot) | 1541 Hz | met |
| range1_high_edge (coverage.r1_f0_highest_hz) | >= 64000 Hz | 75295 | 68144 | 83431 | 68144 (slow_cold) | 4144 Hz | met |
| range0_full (coverage.r0_worst_miss_pct) | <= 10 % | 5.005 | 5.001 | 5.007 | 5.007 (fast_hot) | 4.993 % | met |
| range1_full (coverage.r1_worst_miss_pct) | <= 10 % | 4.916 | 4.913 | 4.918 | 4.918 (fast_hot) | 5.082 % | met |
| q_low_2k (qrange.q_lo_2k) | <= 1  | 0.5801 | 0.5281 | 0.6642 | 0.6642 (fast_hot) | 0.3358 | met |
| q_high_2k (qrange.q_hi_2k) | >= 3  | 4.465 | 4.809 | 3.987 | 3.987 (fast_hot) | 0.987 | met |
| q_low_16k (qrange.q_lo_16k) | <= 1  | 0.5828 | 0.5159 | 0.6509 | 0.6509 (fast_hot) | 0.3491 | met |
| q_high_16k (qrange.q_hi_16k) | >= 3  | 4.359 | 4.647 | 3.987 | 3.987 (fast_hot) | 0.9871 | met |
| q_steps_2k (qrange.q_worst_miss_2k_pct) | <= 10 % | 7.068 | 5.326 | 6.950 | 7.068 (tt) | 2.932 % | met |
| q_steps_16k (qrange.q_worst_miss_16k_pct) | <= 10 % | 6.986 | 4.886 | 6.935 | 6.986 (tt) | 3.014 % | met |
| peak_gain_q2_min (gain.peak_gain_min_db) | >= 10 dB | 10.03 | 11.30 | 11.31 | 10.03 (tt) | 0.0337 dB | met |
| peak_gain_q2_max (gain.peak_gain_max_db) | <= 14 dB | 12.35 | 12.46 | 12.64 | 12.64 (fast_hot) | 1.363 dB | met |
| f0_drift (drift.f0_drift_pct) | <= 8 % | 0.4958 | 0.4595 | 0.8505 | 0.8505 (fast_hot) | 7.149 % | met |
| thd_4k (thd.thd_db) | <= -40 dB | -51.60 | -50.31 | -53.69 | -50.31 (slow_cold) | 10.31 dB | met |
| output_noise (noise.vn_uvrms) | <= 400 uV | 158.4 | - | - | 158.4 (tt) | 241.6 uV | met |
| supply_current (idd.idd_ua) | <= 4 uA | 1.508 | 1.637 | 1.329 | 1.637 (slow_cold) | 2.363 uA | met |
| model_f0 (model.f0_error_pct) | <= 5 % | 0.2466 | 0.6252 | 0.23 | 0.6252 (slow_cold) | 4.375 % | met |
| f0_sigma_mismatch (mismatch.f0_hz) | <= 0.03  | 0.01032 | - | - | 0.01032 (tt) | 0.01968 | met (stretch) |
| q4_2k (qrange.q_hi_2k) | >= 4  | 4.465 | 4.809 | 3.987 | 3.987 (fast_hot) | -0.01305 | missed (stretch) |
| q4_16k (qrange.q_hi_16k) | >= 4  | 4.359 | 4.647 | 3.987 | 3.987 (fast_hot) | -0.01287 | missed (stretch) |
| dr1_min_branch (branches.min_branch_na) | >= 1 nA | 1.164 | 1.055 | 1.341 | 1.055 (slow_cold) | 0.05503 nA | met |
| dr2_a_r0_code0 (loopgain.a_r0_code0) | >= 150  | 1073 | 1423 | 313.8 | 313.8 (fast_hot) | 163.8 | met |
| dr2_a_r0_code31 (loopgain.a_r0_code31) | >= 150  | 689.7 | 741.9 | 522.2 | 522.2 (fast_hot) | 372.2 | met |
| dr2_a_r1_code0 (loopgain.a_r1_code0) | >= 150  | 866.9 | 952.1 | 590.4 | 590.4 (fast_hot) | 440.4 | met |
| dr2_a_r1_code31 (loopgain.a_r1_code31) | >= 150  | 378.7 | 419.2 | 283.7 | 283.7 (fast_hot) | 133.7 | met |
| dr4_cm_r0_code0 (cm.cm_err_r0_code0_mv) | >= -25 and <= 25 mV | 0.949 | 0.6917 | 4.417 | 4.417 (fast_hot) | 20.58 mV | met |
| dr4_cm_r1_code31 (cm.cm_err_r1_code31_mv) | >= -25 and <= 25 mV | 9.116 | 5.600 | 12.63 | 12.63 (fast_hot) | 12.37 mV | met |
| dr5_pm_r0_code0 (cmloop_lo.pm_r0_code0_deg) | >= 45 deg | 89.45 | 89.48 | 89.63 | 89.45 (tt) | 44.45 deg | met |
| dr5_pm_r1_code31 (cmloop_hi.pm_r1_code31_deg) | >= 45 deg | 90.43 | 94.51 | 90.34 | 90.34 (fast_hot) | 45.34 deg | met |
| review2_vsd4 (headroom.vsd4_min_v) | >= 0.16 V | 0.3887 | 0.5064 | 0.2288 | 0.2288 (fast_hot) | 0.06881 V | met |
| r2_thd_64k (thd64.thd_64k_db) | <= -40 dB | -52.23 | -51.55 | -52.84 | -51.55 (slow_cold) | 11.55 dB | met |
| dr9_model_q09_2k (model.dr9_q09_2k) | >= 2  | 11.00 | 16.00 | 7.000 | 7.000 (fast_hot) | 5.000 | met |
| dr9_model_q33_2k (model.dr9_q33_2k) | >= 2  | 8.000 | 13.00 | 5.000 | 5.000 (fast_hot) | 3.000 | met |
| dr9_model_q09_16k (model.dr9_q09_16k) | >= 2  | 11.00 | 17.00 | 8.000 | 8.000 (fast_hot) | 6.000 | met |
| dr9_model_q33_16k (model.dr9_q33_16k) | >= 2  | 10.00 | 14.00 | 5.000 | 5.000 (fast_hot) | 3.000 | met |
| dr9_q09_2k (qrange.n_q09_2k) | >= 2  | 11.00 | 16.00 | 7.000 | 7.000 (fast_hot) | 5.000 | met |
| dr9_q33_2k (qrange.n_q33_2k) | >= 2  | 8.000 | 13.00 | 5.000 | 5.000 (fast_hot) | 3.000 | met |
| dr9_q09_16k (qrange.n_q09_16k) | >= 2  | 11.00 | 18.00 | 7.000 | 7.000 (fast_hot) | 5.000 | met |
| dr9_q33_16k (qrange.n_q33_16k) | >= 2  | 10.00 | 14.00 | 5.000 | 5.000 (fast_hot) | 3.000 | met |
| dr3_offleg_i1 (dac.offleg_i1_pct) | <= 1 % | 0.004387 | 0.0001948 | 0.2317 | 0.2317 (fast_hot) | 0.7683 % | met |
| dr3_offleg_i4 (dac.offleg_i4_pct) | <= 1 % | 0.002912 | -0.0006443 | 0.2166 | 0.2166 (fast_hot) | 0.7834 % | met |
| dr3_offleg_range (dac.offleg_range_pct) | <= 1 % | 8.761e-05 | 1.528e-06 | 0.00873 | 0.00873 (fast_hot) | 0.9913 % | met |
| r3_powerup_vcm (powerup.vcm_err_mv) | <= 2 mV | 0.00446 | 0.00888 | 0.001733 | 0.00888 (slow_cold) | 1.991 mV | met |
| r3_powerup_vocm (powerup.t_vocm_ms) | <= 2.5 ms | 1.553 | 1.848 | 1.225 | 1.848 (slow_cold) | 0.6521 ms | met |

## Commands

- The main job at the typical corner (every bench once at tt, with the netlists made first):
  `make tt`
- The tests (the command CI runs: pytest, the netlists, the layout of c4_core, the whole sign-off of
  the channel and of the drawn core, then the pending list): `make ci`

One bench at one corner while designing: `make sim BENCH=gain CORNER=tt` (that is
`signoff sim signoff/espira.toml gain --corner tt`).

A code for a wanted f0 and Q, from the model's map of a corner, with the transistors' figures of that
code beside it: `python3 -m espira.choose --f0 4000 --q 2 --corner tt --simulate`. One code on the
transistors by hand: `signoff sim signoff/espira.toml point --corner tt --at n1=3 --at n4=7 --at rng=1`
(one `--at` a parameter: `--at n1=3,n4=7` sweeps n1 over both values).

The datasheet's maps and plots, from a whole sign-off run (`make signoff`):
`python3 doc/maps.py --run build/signoff/espira` (the code maps in `doc/maps/`, the heat maps and the
Q-against-ratio curve) and `python3 doc/plots.py --run build/signoff/espira` (AC responses, noise
spectrum, THD against amplitude, mismatch histogram). Both need matplotlib, which CI does not use.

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
  the gain scan and the DACs' DNL), `follower.py` the follower's loop, `point.py` one code,
  `thd_amp.py` THD against the input amplitude.
- `espira/`: the product code: raw-file reader, f0/Q/gain/THD/noise/phase-margin/DNL extraction,
  worst-case picker, the code law (codes.py), the model's block simulations (blocks.py), the
  model-chosen code search (search.py), the devices of the core and the follower by their nets
  (probes.py), the simulation runner, the core's netlist flattened (netlist.py), the C4 model
  (model.py) and the code chooser (choose.py).
- `tests/`: pytest; `tests/cases/` holds the inputs the project writes itself; `tests/faults/` the
  planted faults' patches (no start-up leg, a DAC bit one leg short, C1n strapped to vxp in the
  layout).
- `signoff/`: `espira.toml`, the locked `espira.limits.toml` (an equal copy), `c4_core.toml` (the
  drawn core alone: DRC, LVS, PEX and one row), `pending`.
- `doc/`: the datasheet, design notes, the review table (`design_review.rst`), the model's code maps (`doc/maps/`, written
  by `doc/maps.py`), the plots with their generators (`maps.py`, `plots.py`, `layout/plot_c4_core.py`)
  and the README's results table (`results_table.py`).
