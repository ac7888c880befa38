# Espira: one channel of a programmable C4 bandpass filter bank

Espira is one channel of the subband filter bank of a speech-recognition and noise-suppression front
end, on IHP SG13G2: a fully differential, programmable second-order bandpass built as a capacitively
coupled current conveyor (C4) without floating gates. Its centre frequency and Q are set by two 5-bit
bias codes over two ranges, 1 to 8 kHz and 8 to 64 kHz, from a 100 nA PTAT reference; it is guaranteed
from 1.08 to 1.32 V and from 0 to 70 C. Codes, the range bit and the power-down pin are static pins;
there is no logic.

In range 0 the output followers run at a quarter of their range-1 bias, since range 0 needs an
eighth of their bandwidth, and pin pd switches the channel off. Every block is in transistors (xschem
leaf cells, SPICE top level) and every row of the specification has its bench. Every block is drawn
(`layout/CELL.tcl`, Magic), each with its own configuration of kind analog (DRC, LVS, PEX and one row
on the block alone), and the channel's benches simulate the extractions (capacitance only). bias_ref,
both DACs and the followers are simulated with their parallel fingers joined into the schematic's
devices (`make extracted`). The nets between blocks carry estimated wire loads in the top level. What
is not met or not built is in `signoff/pending`.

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

Every figure below comes from one run of `.ci/run` on a clean clone of commit 825e470, 2026-12-24
(8 cores, empty HOME). Its sign-off, `signoff run signoff/espira.toml`, simulated every bench at every
corner with all five blocks extracted: c4_core as signoff extracts it (capacitance only), and
bias_ref, both DACs and out_buffer as Magic extracts them with their parallel fingers joined (`make
extracted`). The run took 13 min 31 s. Against the sign-off run of e9b8493, where only c4_core was
drawn, the drawing moved the follower's rows into 1 pF most; the design notes give the comparison
(section 'The first sign-off with every block extracted').

Corners: tt (1.20 V, 27 C), slow_cold (ss, 1.08 V, 0 C), fast_hot (ff, 1.32 V, 70 C). Both
supply-current rows run at 1.2 V and 27 C at each corner's process.

Verdicts: SIGNOFF PASS for espira (61 of 61 rows, the stretch rows q4_2k and q4_16k printed as
missed and kept on the pending list), and SIGNOFF PASS for each drawn block's own configuration,
c4_core, bias_ref, dac_i1, dac_i4 and out_buffer (DRC, LVS, PEX and the block's rows). The planted
faults are caught. With bit 4 of the I1 DAC's outp left on, dnl_i1 fails; without the power-down cut
of the follower leg, powerdown_current fails; with the follower leg's range switch left on,
range0_supply_current fails. In signoff/bias_ref.toml, without the start-up leg,
bias_ref_startup_held fails at slow_cold, and in signoff/c4_core.toml LVS finds C1n strapped to vxp.

The modes in brief (the rows below give every corner):
- Range 0 draws 0.377 to 0.380 uA at the 4 kHz code (1.2 V, 27 C, each process), against 1.011 uA
  before the followers' bias followed the range bit (scratch decks on the netlists of commit 41c1804,
  tt), and range 1 1.65 to 1.68 uA at the 16 kHz code. The followers' -3 dB frequency into
  13.45 pF in range 0 is 96.0 kHz or more.
- In power-down the channel draws 4.73 nA at fast_hot and under 0.2 nA at tt and slow_cold, with
  both outputs within 4 uV of vss. After release the outputs are back within 5 mV in 1.43 ms at worst
  (slow_cold, code 0 of range 0, released from the state with every node at 0).
- The follower keeps 63.0 degrees or more and at most 0.61 dB of peaking into 1 pF (fast_hot), and
  93.6 degrees into 13.45 pF.

Output noise at tt, 100 Hz to 100 kHz, is 170.3 uV with every block extracted, and 172.2 uV with
every block a schematic (`signoff sim signoff/espira.toml noise --corner tt --schematic` at 825e470).

The table is the output of `python3 doc/results_table.py` on that run. The thinnest margins are:
- dr9_q09_2k and dr9_model_q09_2k, exactly two codes with Q <= 0.9 in the 2 kHz window at fast_hot,
  the least their rows allow (design notes, grid of the foot).
- range0_low_edge, 951.4 Hz at fast_hot, 4.9% under 1 kHz.
- scan_gain_min, the model's gain scan at slow_cold, 10.56 dB against 10.4 dB, and peak_gain_q2_min,
  10.55 dB at slow_cold (the 8 kHz code of range 1). The follower's DC loss at slow_cold costs them
  0.084 dB (design notes, MF's drain split from x).
- m3_follower_peaking_1pf, 0.61 dB at fast_hot against 1 dB, and 0.86 dB at the crossing ff, bcs,
  0 C, 1.32 V.

`make crossings` runs each block's shortest bench at the 81 crossings of process, passive corner,
temperature and supply, outside CI. Its results are in the design notes, section 'Crossings'. At
commit 2f11f64, with every block extracted, every case of core_f0, dac, gain_foot and follower met
its rows, and 80 of powerdown's 81; the case tt, wcs, 27 C, 1.32 V had not finished after 30 minutes,
and stands on the pending list. The worst power-down case draws 4.73 nA (ff, wcs, 70 C, 1.32 V) and
wakes in 1.44 ms at most (ss, wcs, 0 C, 1.32 V).

The datasheet (`doc/datasheet.md`) gives these rows with the code tables, the plots and the limits of
use. Its tables still quote the sign-off run of e9b8493 (c4_core drawn, the other blocks schematics).

| row (figure) | limit | tt | slow_cold | fast_hot | worst (corner) | margin | status |
|---|---|---|---|---|---|---|---|
| range0_low_edge (coverage.r0_f0_lowest_hz) | <= 1000 Hz | 849.3 | 773.1 | 951.4 | 951.4 (fast_hot) | 48.64 Hz | met |
| range0_high_edge (coverage.r0_f0_highest_hz) | >= 8000 Hz | 9578 | 8704 | 10711 | 8704 (slow_cold) | 703.6 Hz | met |
| range1_low_edge (coverage.r1_f0_lowest_hz) | <= 8000 Hz | 6771 | 6157 | 7498 | 7498 (fast_hot) | 501.6 Hz | met |
| range1_high_edge (coverage.r1_f0_highest_hz) | >= 64000 Hz | 72480 | 65689 | 80268 | 65689 (slow_cold) | 1689 Hz | met |
| range0_full (coverage.r0_worst_miss_pct) | <= 10 % | 5.546 | 4.751 | 7.094 | 7.094 (fast_hot) | 2.906 % | met |
| range1_full (coverage.r1_worst_miss_pct) | <= 10 % | 5.447 | 4.664 | 7.098 | 7.098 (fast_hot) | 2.902 % | met |
| q_low_2k (qrange.q_lo_2k) | <= 1  | 0.7449 | 0.6741 | 0.8678 | 0.8678 (fast_hot) | 0.1322 | met |
| q_high_2k (qrange.q_hi_2k) | >= 3  | 4.309 | 4.617 | 3.888 | 3.888 (fast_hot) | 0.8881 | met |
| q_low_16k (qrange.q_lo_16k) | <= 1  | 0.7487 | 0.667 | 0.8423 | 0.8423 (fast_hot) | 0.1577 | met |
| q_high_16k (qrange.q_hi_16k) | >= 3  | 4.203 | 4.467 | 3.869 | 3.869 (fast_hot) | 0.8693 | met |
| q_steps_2k (qrange.q_worst_miss_2k_pct) | <= 10 % | 3.328 | 3.662 | 5.376 | 5.376 (fast_hot) | 4.624 % | met |
| q_steps_16k (qrange.q_worst_miss_16k_pct) | <= 10 % | 3.291 | 3.625 | 6.983 | 6.983 (fast_hot) | 3.017 % | met |
| peak_gain_q2_min (gain.peak_gain_min_db) | >= 10 dB | 11.46 | 10.55 | 10.79 | 10.55 (slow_cold) | 0.5529 dB | met |
| peak_gain_q2_max (gain.peak_gain_max_db) | <= 14 dB | 13.30 | 11.85 | 12.16 | 13.30 (tt) | 0.6985 dB | met |
| f0_drift (drift.f0_drift_pct) | <= 8 % | 0.4934 | 0.4545 | 0.8641 | 0.8641 (fast_hot) | 7.136 % | met |
| thd_4k (thd.thd_db) | <= -40 dB | -51.52 | -50.26 | -54.54 | -50.26 (slow_cold) | 10.26 dB | met |
| output_noise (noise.vn_uvrms) | <= 400 uV | 170.3 | - | - | 170.3 (tt) | 229.7 uV | met |
| supply_current (idd.idd_ua) | <= 4 uA | 1.649 | 1.675 | 1.656 | 1.675 (slow_cold) | 2.325 uA | met |
| model_f0 (model.f0_error_pct) | <= 5 % | 0.4764 | 0.7006 | 0.4879 | 0.7006 (slow_cold) | 4.299 % | met |
| cmfb_pm_low_current (cmloop_lo.pm_r0_code0_deg) | >= 45 deg | 89.46 | 89.53 | 89.59 | 89.46 (tt) | 44.46 deg | met |
| cmfb_pm_high_current (cmloop_hi.pm_r1_code31_deg) | >= 45 deg | 90.66 | 93.17 | 89.46 | 89.46 (fast_hot) | 44.46 deg | met |
| follower_loop_pm (follower.pm_deg) | >= 45 deg | 93.57 | 93.98 | 93.65 | 93.57 (tt) | 48.57 deg | met |
| startup_vcm (powerup.vcm_err_mv) | <= 2 mV | 0.0006253 | 0.003019 | 0.0006088 | 0.003019 (slow_cold) | 1.997 mV | met |
| startup_vout_cm (powerup.t_vocm_ms) | <= 2.5 ms | 1.254 | 1.498 | 0.981 | 1.498 (slow_cold) | 1.002 ms | met |
| f0_sigma_mismatch (mismatch.f0_hz) | <= 0.03  | 0.01293 | - | - | 0.01293 (tt) | 0.01707 | met (stretch) |
| q4_2k (qrange.q_hi_2k) | >= 4  | 4.309 | 4.617 | 3.888 | 3.888 (fast_hot) | -0.1119 | missed (stretch) |
| q4_16k (qrange.q_hi_16k) | >= 4  | 4.203 | 4.467 | 3.869 | 3.869 (fast_hot) | -0.1307 | missed (stretch) |
| powerdown_current (powerdown.idd_pd_na) | <= 20 nA | 0.1726 | 0.04625 | 4.730 | 4.730 (fast_hot) | 15.27 nA | met |
| powerdown_outputs (powerdown.vout_pd_mv) | <= 50 mV | 0.0001113 | 1.166e-05 | 0.003437 | 0.003437 (fast_hot) | 50.00 mV | met |
| powerdown_wake (powerdown.t_wake_ms) | <= 2.5 ms | 1.195 | 1.433 | 0.8561 | 1.433 (slow_cold) | 1.067 ms | met |
| powerdown_vcm (powerdown.vcm_err_mv) | <= 2 mV | 0.001839 | 0.002084 | 0.0003932 | 0.002084 (slow_cold) | 1.998 mV | met |
| dr1_min_branch (branches.min_branch_na) | >= 1 nA | 1.229 | 1.114 | 1.429 | 1.114 (slow_cold) | 0.1136 nA | met |
| dr2_a_r0_code0 (loopgain.a_r0_code0) | >= 150  | 1079 | 1391 | 359.5 | 359.5 (fast_hot) | 209.5 | met |
| dr2_a_r0_code31 (loopgain.a_r0_code31) | >= 150  | 712.1 | 767.1 | 530.2 | 530.2 (fast_hot) | 380.2 | met |
| dr2_a_r1_code0 (loopgain.a_r1_code0) | >= 150  | 794.9 | 865.2 | 561.4 | 561.4 (fast_hot) | 411.4 | met |
| dr2_a_r1_code31 (loopgain.a_r1_code31) | >= 150  | 386.5 | 426.4 | 290.4 | 290.4 (fast_hot) | 140.4 | met |
| dr4_cm_r0_code0 (cm.cm_err_r0_code0_mv) | >= -25 and <= 25 mV | 0.6726 | 0.6049 | 3.158 | 3.158 (fast_hot) | 21.84 mV | met |
| dr4_cm_r1_code31 (cm.cm_err_r1_code31_mv) | >= -25 and <= 25 mV | 8.996 | 6.287 | 12.46 | 12.46 (fast_hot) | 12.54 mV | met |
| review2_vsd4 (headroom.vsd4_min_v) | >= 0.16 V | 0.3909 | 0.5085 | 0.2311 | 0.2311 (fast_hot) | 0.0711 V | met |
| r2_thd_64k (thd.thd_64k_db) | <= -40 dB | -54.76 | -53.21 | -57.29 | -53.21 (slow_cold) | 13.21 dB | met |
| m3_follower_pm_1pf (follower.pm_1pf_deg) | >= 45 deg | 64.97 | 67.78 | 63.03 | 63.03 (fast_hot) | 18.03 deg | met |
| m3_follower_peaking_1pf (follower.peak_1pf_db) | <= 1 dB | 0.4171 | 0.1728 | 0.611 | 0.611 (fast_hot) | 0.389 dB | met |
| m3_follower_bw_r0 (follower.bw_r0_code0_hz) | >= 80000 Hz | 107677 | 96031 | 112458 | 96031 (slow_cold) | 16031 Hz | met |
| model_q_span_low (model.q_span_low) | <= 1  | 0.7314 | 0.7247 | 0.739 | 0.739 (fast_hot) | 0.261 | met |
| model_q_span_high (model.q_span_high) | >= 3  | 3.749 | 3.754 | 3.712 | 3.712 (fast_hot) | 0.7124 | met |
| dr9_model_q09_2k (model.dr9_q09_2k) | >= 2  | 6.000 | 9.000 | 2.000 | 2.000 (fast_hot) | 0 | met |
| dr9_model_q33_2k (model.dr9_q33_2k) | >= 2  | 9.000 | 13.00 | 6.000 | 6.000 (fast_hot) | 4.000 | met |
| dr9_model_q09_16k (model.dr9_q09_16k) | >= 2  | 7.000 | 10.00 | 3.000 | 3.000 (fast_hot) | 1.000 | met |
| dr9_model_q33_16k (model.dr9_q33_16k) | >= 2  | 9.000 | 14.00 | 6.000 | 6.000 (fast_hot) | 4.000 | met |
| dr9_q09_2k (qrange.n_q09_2k) | >= 2  | 7.000 | 9.000 | 2.000 | 2.000 (fast_hot) | 0 | met |
| dr9_q33_2k (qrange.n_q33_2k) | >= 2  | 9.000 | 13.00 | 6.000 | 6.000 (fast_hot) | 4.000 | met |
| dr9_q09_16k (qrange.n_q09_16k) | >= 2  | 7.000 | 10.00 | 3.000 | 3.000 (fast_hot) | 1.000 | met |
| dr9_q33_16k (qrange.n_q33_16k) | >= 2  | 9.000 | 13.00 | 6.000 | 6.000 (fast_hot) | 4.000 | met |
| dr3_offleg_i1 (dac.offleg_i1_pct) | <= 1 % | 0.004407 | 0.0003843 | 0.2183 | 0.2183 (fast_hot) | 0.7817 % | met |
| dr3_offleg_i4 (dac.offleg_i4_pct) | <= 1 % | 0.003374 | 0.0002581 | 0.1683 | 0.1683 (fast_hot) | 0.8317 % | met |
| dr3_offleg_range (dac.offleg_range_pct) | <= 1 % | 8.758e-05 | 1.527e-06 | 0.008727 | 0.008727 (fast_hot) | 0.9913 % | met |
| scan_gain_min (model.scan_gain_min_db) | >= 10.4 dB | 10.70 | 10.56 | 10.83 | 10.56 (slow_cold) | 0.1566 dB | met |
| scan_gain_max (model.scan_gain_max_db) | <= 13.6 dB | 13.34 | 13.00 | 13.22 | 13.34 (tt) | 0.2642 dB | met |
| scan_empty_windows (model.scan_empty_windows) | <= 0  | 0 | 0 | 0 | 0 (tt) | 0 | met |
| dnl_i1 (model.dnl_i1_lsb) | <= 0.5 LSB | 0.0009927 | 0.00379 | 0.003939 | 0.003939 (fast_hot) | 0.4961 LSB | met |
| dnl_i4 (model.dnl_i4_lsb) | <= 0.5 LSB | 0.004188 | 0.002443 | 0.005934 | 0.005934 (fast_hot) | 0.4941 LSB | met |
| range0_supply_current (idd.idd_4k_ua) | <= 0.5 uA | 0.3798 | 0.3788 | 0.3769 | 0.3798 (tt) | 0.1202 uA | met |
| thd_8k_range0 (thd.thd_8k_db) | <= -45 dB | -51.91 | -50.52 | -54.35 | -50.52 (slow_cold) | 5.525 dB | met |
| output_noise_range0 (noise.vn_uvrms) | <= 220 uV | 170.3 | - | - | 170.3 (tt) | 49.73 uV | met |

## Commands

- The main job at the typical corner (every bench once at tt, with the netlists and the layout made
  first), one `signoff sim` call with every bench side by side on as many jobs as `nproc` gives
  (`make tt JOBS=4` for fewer): `make tt`
- The tests (the command CI runs: pytest, the netlists, the layout of c4_core, the whole sign-off of
  the channel and of the drawn core, then the pending list): `make ci`

One bench at one corner while designing: `make sim BENCH=gain CORNER=tt` (that is
`signoff sim signoff/espira.toml gain --corner tt`). Each block's shortest bench at the 81 crossings
of process, passive corner, temperature and supply, outside CI: `make crossings` (CROSSINGS_JOBS=8 for
every core).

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
- `layout/`: one Magic script a drawn block (`c4_core.tcl`, `bias_ref.tcl`, `dac_i1.tcl`, and
  `dac_i4.tcl`, which draws through dac_i1's, `out_buffer.tcl`), each placing the kit's generated
  devices and drawing its wires (`make layout` writes the .mag files into build/layout/), and
  `draw.tcl`, the drawing helpers they all source; `caps_c4_core.py`, the extracted capacitance of
  vx and vout; `plot_layout.py`, the generator of doc/CELL_layout.png (`make layout-png`).
- `espira/reduce.py`: joins an extraction's parallel fingers into the schematic's devices
  (`make extracted`), for the channel's benches.
- `benches/`: `fixture.spice` (supply, PTAT reference, 1 kohm sources, C1-copy loads, code pins), the
  plain decks (`coverage.sp`, `core_f0.sp`) and the command benches with their trim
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
  planted faults' patches (no start-up leg, bit 4 of a DAC output left on, the follower leg's
  power-down cut left out, the follower leg's range switch left on, C1n strapped to vxp in the
  layout). The start-up leg's fault is caught by bias_ref's own held start-up bench, since the
  drawn block's wiring starts vcm's loop during the channel's supply ramp.
- `signoff/`: `espira.toml`, the locked `espira.limits.toml` (an equal copy), one configuration of
  kind analog a drawn block (`c4_core.toml`, `bias_ref.toml`, `dac_i1.toml`, `dac_i4.toml`,
  `out_buffer.toml`: DRC, LVS, PEX and the block's own rows), `pending`.
- `doc/`: the datasheet, design notes, the review table (`design_review.rst`), the model's code maps (`doc/maps/`, written
  by `doc/maps.py`), the plots with their generators (`maps.py`, `plots.py`, `layout/plot_layout.py`)
  and the README's results table (`results_table.py`).
