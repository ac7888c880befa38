# Espira: datasheet

One channel of a subband filter bank: a fully differential, programmable second-order bandpass on IHP
SG13G2. It is built as a capacitively coupled current conveyor (C4), as in "A Low-Power Programmable
Bandpass Filter Section for Higher Order Filter Applications", without floating gates. Two 5-bit bias
codes and a range bit set its centre frequency f0 and its Q:
- range 0 covers 1 to 8 kHz and range 1 covers 8 to 64 kHz;
- Q runs from below 1 to above 3 at 2 kHz and at 16 kHz, the specification's two points;
- at Q 2 the peak gain is 12 dB, within 2 dB.

It runs from one supply of 1.08 to 1.32 V, from 0 to 70 C, on about 1.5 uA, from a 100 nA PTAT
reference current. Codes and the range bit are static pins; there is no logic.

Every figure here is tagged with what made it:
- **extracted**: transistor simulation of the channel with c4_core drawn and extracted (capacitance
  only), and bias_ref, the DACs and the followers as schematics;
- **schematic**: transistor simulation with every block as its schematic;
- **model**: the C4 model (`espira/model.py`), fed by block simulations of the same netlists.

Each figure also names the run that made it.

The runs:
- **the sign-off run**: the sign-off run `make signoff` of commit 19ebe1c, 2026-12-23, in the project's own tree (build/signoff/espira: SIGNOFF PASS for espira, with the stretch rows q4_2k and q4_16k printed as missed; SIGNOFF PASS for c4_core). Every bench at every corner.
- **thd_amp**: `signoff sim signoff/espira.toml thd_amp --corner tt --out build/runs/ds_thd`, extracted. `signoff run` does not run this bench, since no row reads it.
- **the chooser's example**: `python3 -m espira.choose --f0 4000 --q 2 --corner tt --simulate`, extracted.

## 1. Pins

| pin | kind | what it is |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V; vss is the substrate |
| inp, inn | analog in | differential input, common mode 0.6 V, from a source of 1 kohm or less; each pin drives C1 (11 MIM units, 13.5 pF) |
| outp, outn | analog out | differential output, common mode near 0.69 V (tt, thd_amp run), loaded by a copy of the input capacitance (13.5 pF each) |
| ibias | current in | 100 nA PTAT reference current into the pin (not counted in the supply current) |
| i1b4 .. i1b0 | static code | n1, the I1 code (the follower current M1: the low corner of the C4) |
| i4b4 .. i4b0 | static code | n4, the I4 code (the amplifier current M4: the high corner of the C4) |
| rng | static bit | 0: range 0 (1 to 8 kHz); 1: range 1 (8 to 64 kHz), every current times eight |

Code pins at vdd read 1, at vss read 0; n = sum of 2^k x bk. The pins draw no current; tie them.

## 2. Codes

Each DAC adds an always-on part to its five binary-weighted bits. The law is:
- I1 = (n1 + 3)/3 x Iu1 and I4 = (n4 + 2)/2 x Iu4;
- Iu1 = 1.16 nA and Iu4 = 1.22 nA at 27 C in range 0, PTAT, and eight times that in range 1.

f0 follows sqrt(gm1 gm4), so sqrt(I1 I4): the diagonal n1 = n4 = n spans the range. Q follows
sqrt(I4/I1), so moving off the diagonal sets Q at nearly fixed f0. On the diagonal the first step of each range is
about 1.4 times the lowest f0, and the steps after it are finer.

The diagonal codes follow. The DAC currents and the model figures are **model** (from its block
simulations at tt). The f0 and Q beside them are **extracted**, from the coverage bench of the
sign-off run.

| range | code n1 = n4 | I1 (nA) | I4 (nA) | f0 model tt (Hz) | f0 transistors tt (Hz) | Q model tt | Q transistors tt | f0 transistors slow_cold (Hz) | f0 transistors fast_hot (Hz) |
|---|---|---|---|---|---|---|---|---|---|
| 0 | 0 | 1.16 | 1.23 | 730 | 730 | 1.72 | 1.72 | 665 | 820 |
| 0 | 1 | 1.55 | 1.84 | 1033 | 1033 | 1.82 | 1.82 | 940 | 1156 |
| 0 | 2 | 1.94 | 2.45 | 1334 | 1333 | 1.88 | 1.88 | 1214 | 1491 |
| 0 | 3 | 2.33 | 3.07 | 1633 | 1633 | 1.91 | 1.91 | 1486 | 1824 |
| 0 | 4 | 2.72 | 3.68 | 1932 | 1932 | 1.94 | 1.94 | 1758 | 2158 |
| 0 | 5 | 3.10 | 4.29 | 2231 | 2230 | 1.96 | 1.95 | 2029 | 2491 |
| 0 | 6 | 3.49 | 4.91 | 2529 | 2529 | 1.97 | 1.97 | 2300 | 2824 |
| 0 | 7 | 3.88 | 5.52 | 2827 | 2827 | 1.98 | 1.98 | 2572 | 3156 |
| 0 | 8 | 4.27 | 6.13 | 3125 | 3124 | 1.99 | 1.99 | 2842 | 3489 |
| 0 | 9 | 4.66 | 6.75 | 3423 | 3422 | 2.00 | 2.00 | 3113 | 3822 |
| 0 | 10 | 5.04 | 7.36 | 3721 | 3720 | 2.00 | 2.00 | 3383 | 4155 |
| 0 | 11 | 5.43 | 7.97 | 4018 | 4017 | 2.01 | 2.01 | 3653 | 4488 |
| 0 | 12 | 5.82 | 8.59 | 4315 | 4314 | 2.01 | 2.01 | 3924 | 4820 |
| 0 | 13 | 6.21 | 9.20 | 4613 | 4611 | 2.01 | 2.01 | 4193 | 5153 |
| 0 | 14 | 6.60 | 9.82 | 4910 | 4908 | 2.02 | 2.02 | 4463 | 5486 |
| 0 | 15 | 6.99 | 10.43 | 5207 | 5205 | 2.02 | 2.02 | 4733 | 5818 |
| 0 | 16 | 7.38 | 11.04 | 5504 | 5502 | 2.02 | 2.02 | 5002 | 6151 |
| 0 | 17 | 7.76 | 11.66 | 5800 | 5798 | 2.02 | 2.02 | 5271 | 6484 |
| 0 | 18 | 8.15 | 12.27 | 6101 | 6095 | 2.03 | 2.03 | 5541 | 6817 |
| 0 | 19 | 8.54 | 12.89 | 6397 | 6391 | 2.03 | 2.03 | 5810 | 7149 |
| 0 | 20 | 8.93 | 13.50 | 6693 | 6687 | 2.03 | 2.03 | 6079 | 7483 |
| 0 | 21 | 9.32 | 14.11 | 6989 | 6984 | 2.03 | 2.03 | 6348 | 7816 |
| 0 | 22 | 9.71 | 14.73 | 7285 | 7279 | 2.03 | 2.03 | 6616 | 8148 |
| 0 | 23 | 10.09 | 15.34 | 7581 | 7575 | 2.03 | 2.03 | 6885 | 8481 |
| 0 | 24 | 10.48 | 15.96 | 7877 | 7871 | 2.03 | 2.03 | 7153 | 8813 |
| 0 | 25 | 10.87 | 16.57 | 8172 | 8166 | 2.03 | 2.03 | 7421 | 9146 |
| 0 | 26 | 11.26 | 17.19 | 8468 | 8462 | 2.04 | 2.03 | 7690 | 9478 |
| 0 | 27 | 11.65 | 17.80 | 8764 | 8757 | 2.04 | 2.04 | 7958 | 9811 |
| 0 | 28 | 12.04 | 18.42 | 9059 | 9052 | 2.04 | 2.04 | 8226 | 10143 |
| 0 | 29 | 12.43 | 19.03 | 9354 | 9348 | 2.04 | 2.04 | 8493 | 10476 |
| 0 | 30 | 12.82 | 19.65 | 9649 | 9643 | 2.04 | 2.04 | 8761 | 10808 |
| 0 | 31 | 13.20 | 20.26 | 9944 | 9937 | 2.04 | 2.04 | 9028 | 11141 |
| 1 | 0 | 9.31 | 9.81 | 5832 | 5831 | 1.71 | 1.71 | 5301 | 6459 |
| 1 | 1 | 12.42 | 14.72 | 8232 | 8230 | 1.81 | 1.81 | 7481 | 9116 |
| 1 | 2 | 15.52 | 19.62 | 10613 | 10605 | 1.86 | 1.86 | 9638 | 11745 |
| 1 | 3 | 18.62 | 24.53 | 12969 | 12964 | 1.89 | 1.89 | 11780 | 14356 |
| 1 | 4 | 21.73 | 29.44 | 15316 | 15309 | 1.91 | 1.91 | 13910 | 16954 |
| 1 | 5 | 24.83 | 34.34 | 17651 | 17643 | 1.93 | 1.93 | 16029 | 19538 |
| 1 | 6 | 27.94 | 39.25 | 19977 | 19967 | 1.94 | 1.94 | 18139 | 22112 |
| 1 | 7 | 31.04 | 44.16 | 22294 | 22280 | 1.95 | 1.95 | 20239 | 24675 |
| 1 | 8 | 34.15 | 49.07 | 24601 | 24584 | 1.96 | 1.96 | 22330 | 27227 |
| 1 | 9 | 37.25 | 53.97 | 26899 | 26879 | 1.96 | 1.96 | 24414 | 29769 |
| 1 | 10 | 40.36 | 58.88 | 29188 | 29165 | 1.97 | 1.97 | 26487 | 32301 |
| 1 | 11 | 43.46 | 63.79 | 31469 | 31442 | 1.97 | 1.97 | 28553 | 34823 |
| 1 | 12 | 46.57 | 68.70 | 33741 | 33711 | 1.97 | 1.97 | 30611 | 37336 |
| 1 | 13 | 49.67 | 73.61 | 36006 | 35970 | 1.97 | 1.97 | 32660 | 39839 |
| 1 | 14 | 52.77 | 78.52 | 38262 | 38221 | 1.97 | 1.97 | 34701 | 42334 |
| 1 | 15 | 55.88 | 83.43 | 40511 | 40464 | 1.97 | 1.98 | 36733 | 44818 |
| 1 | 16 | 58.98 | 88.34 | 42751 | 42699 | 1.98 | 1.98 | 38758 | 47294 |
| 1 | 17 | 62.09 | 93.25 | 44982 | 44926 | 1.98 | 1.98 | 40775 | 49762 |
| 1 | 18 | 65.19 | 98.16 | 47208 | 47144 | 1.98 | 1.98 | 42783 | 52221 |
| 1 | 19 | 68.30 | 103.07 | 49451 | 49355 | 1.98 | 1.98 | 44784 | 54670 |
| 1 | 20 | 71.40 | 107.98 | 51658 | 51558 | 1.98 | 1.98 | 46776 | 57111 |
| 1 | 21 | 74.51 | 112.89 | 53859 | 53752 | 1.98 | 1.98 | 48760 | 59544 |
| 1 | 22 | 77.61 | 117.80 | 56053 | 55939 | 1.98 | 1.98 | 50736 | 61968 |
| 1 | 23 | 80.72 | 122.71 | 58240 | 58119 | 1.98 | 1.98 | 52703 | 64385 |
| 1 | 24 | 83.82 | 127.62 | 60419 | 60291 | 1.97 | 1.97 | 54663 | 66793 |
| 1 | 25 | 86.93 | 132.53 | 62591 | 62457 | 1.97 | 1.97 | 56614 | 69193 |
| 1 | 26 | 90.04 | 137.44 | 64756 | 64614 | 1.97 | 1.97 | 58557 | 71586 |
| 1 | 27 | 93.14 | 142.36 | 66915 | 66763 | 1.97 | 1.97 | 60490 | 73971 |
| 1 | 28 | 96.25 | 147.27 | 69067 | 68908 | 1.97 | 1.97 | 62418 | 76346 |
| 1 | 29 | 99.35 | 152.18 | 71210 | 71044 | 1.97 | 1.97 | 64334 | 78716 |
| 1 | 30 | 102.46 | 157.09 | 73350 | 73172 | 1.97 | 1.97 | 66244 | 81076 |
| 1 | 31 | 105.56 | 162.01 | 75480 | 75295 | 1.97 | 1.97 | 68144 | 83431 |

The table is the output of `python3 doc/maps.py --run build/signoff/espira --table`. Off the diagonal, the codes fill the foot of each range: every f0 of each range lies within about 5% of some code at every corner (the coverage rows below).

The model's f0, Q and peak gain of all 1024 codes of each range, at each corner, are in
`doc/maps/model_tt.csv`, `model_slow_cold.csv` and `model_fast_hot.csv`. They are written by
`doc/maps.py` from the model bench of the sign-off run; they are the model's figures, not the
transistors'.

![f0 map](map_f0.png)
![Q map](map_q.png)

### Choosing a code
`python3 -m espira.choose --f0 HZ --q Q [--corner tt|slow_cold|fast_hot] [--simulate]`

The chooser works in three steps:
1. It reads the model's map of the corner. Among the codes of both ranges whose model f0 lies within
   10% of the wanted f0, it picks the one whose model Q is nearest the wanted Q; a tie goes to the f0
   nearer the wanted one.
2. It prints the code (n1, n4, rng and the pin levels), its model f0, Q and peak gain, and the next two
   candidates.
3. With `--simulate` it simulates the transistors at that code (`signoff sim signoff/espira.toml point
   --corner C --at n1=N --at n4=N --at rng=R`, c4_core extracted). It prints their f0, Q and peak gain
   beside the model's, with the differences and the run folder.

A code from the model is a proposal: only the transistors' figure of that code is a result. For
example, at tt:

```
# map /work/main/doc/maps/model_tt.csv (model figures, not the transistors'):
#   generated by doc/maps.py from build/signoff/espira/spec/model/tt/maps.csv (the model bench of that run); the model's figures, not the transistors'
#   written by benches/model.py at corner tt (1.2 V, 27.0 C): the model's figures, not the transistors'
wanted f0 4000 Hz, Q 2, corner tt: 132 codes within 10% (3600.0 to 4400.0 Hz; range 0: 132, range 1: 0)
chosen: n1 10, n4 10, rng 0: model f0 3720.7 Hz, Q 2.002, peak gain 11.86 dB (I1 5.045 nA, I4 7.360 nA)
  pins: i1b4 i1b3 i1b2 i1b1 i1b0 = 0 1 0 1 0, i4b4 i4b3 i4b2 i4b1 i4b0 = 0 1 0 1 0, rng = 0
candidate 2: n1 11, n4 11, rng 0: model f0 4018.1 Hz, Q 2.006, peak gain 11.90 dB (I1 5.433 nA, I4 7.973 nA)
candidate 3: n1 12, n4 12, rng 0: model f0 4315.4 Hz, Q 2.011, peak gain 11.94 dB (I1 5.821 nA, I4 8.587 nA)
transistors (signoff sim signoff/espira.toml point, corner tt; netlist: c4_core extracted; schematic of bias_ref, dac_i1, dac_i4, out_buffer):
  f0 3719.7 Hz against model 3720.7 Hz: model off by +0.03%
  Q 2.001 against model 2.002: model off by +0.02%
  peak gain 11.86 dB against model 11.86 dB: model off by +0.00 dB
  run folder: build/runs/choose_tt_r0_n1_10_n4_10/spec/point/tt_n1_10.0_n4_10.0_rng_0.0
```

### Q against the current ratio
At fixed f0, Q is set by I4/I1. The model's codes in the 10% window of 2 kHz (range 0) and 16 kHz
(range 1) are drawn as lines. The qrange bench's transistor points at the same codes are drawn beside
them (tt, **model** and **extracted**).

![Q against I4/I1](q_ratio.png)

The design review asked for DR-9 from the model: at least two codes with Q <= 0.9 and two with Q >= 3.3 in each window, at every corner (**model**, the sign-off run):

| window | Q <= 0.9: tt, slow_cold, fast_hot | Q >= 3.3: tt, slow_cold, fast_hot |
|---|---|---|
| 2 kHz, range 0 | 11, 16, 7 codes | 8, 13, 5 codes |
| 16 kHz, range 1 | 11, 17, 8 codes | 10, 14, 5 codes |

The qrange bench counts the same windows on the transistors (rows dr9_q09_2k to dr9_q33_16k below). Of the eight Q-nearest-2 codes of the gain row, the model finds none outside 10 to 14 dB at any corner. Its lowest is 10.04 dB, at (1, 1) of range 1 near 8.2 kHz at tt; the transistors give 10.03 dB at that code.

## 3. Performance

Every row of the specification, and the project's own rows, at every corner:
- corners: tt (1.20 V, 27 C), slow_cold (ss, 1.08 V, 0 C) and fast_hot (ff, 1.32 V, 70 C);
- the supply-current row runs at 1.2 V and 27 C at each corner's process;
- netlist: **extracted** (c4_core drawn and extracted, the other blocks as schematics), except the
  model rows, which are **model**.

The margin is to the nearer limit at the worst corner. The table is the output of
`python3 doc/results_table.py` on that run.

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

Notes:
- The output-noise row is at tt only, as the specification asks. On the schematic core it is
  160.81 uV (`signoff sim signoff/espira.toml noise --corner tt --schematic`, an earlier run of the same circuits), against 158.45 uV extracted.
- The lowest peak gain of the eight Q-nearest-2 codes, 10.03 dB at (1, 1) of range 1 (f0 8230 Hz,
  Q 1.81, tt), has the thinnest margin of all rows: 0.03 dB.
- The stretch rows of Q reaching 4 miss at fast_hot by 0.3% (3.987); they are printed as unmet and stay
  on the pending list.

### AC response
![AC responses](ac_codes.png)

|H| of the diagonal codes 0, 8, 16, 24 and 31 of both ranges (**extracted**, tt, coverage bench of the sign-off run; drawn by `doc/plots.py`).

### Output noise of the 4 kHz code
![noise spectrum](noise_spectrum.png)

Output noise density of the 4 kHz code (n1 10, n4 10, range 0; f0 3720 Hz, Q 2.00): 158.45 uVrms from 100 Hz to 100 kHz (**extracted**, tt, noise bench of the sign-off run). The model's matrix-method noise of the same code is 157.88 uV (**model**). Its shares, in uV: M1 56.0, M4 96.8, M3 69.7, the I1 DAC 52.9 and the followers 69.0, each the sum over both halves (tt, model bench of the sign-off run).

### Mismatch
![f0 under mismatch](mismatch_f0.png)

f0 of the fixed code (10, 10, 0) over 30 mismatch samples (**extracted**, tt, the sign-off run): mean 3727.5 Hz, sigma/mean 1.03% (the stretch limit is 3%).

## 4. The model

For the differential half circuit (nodes vx and vout), the model solves

    H(s) = [s C1 (s C2 - gm4) + s Cio (s CT + gm1 + g1)]
           / [s^2 (CT CO - C2^2) + s (CT go + (gm1 + g1) CO + C2 (gm4 - gm1)) + gm1 gm4 + (gm1 + g1) go]

with CT = C1 + C2 + CW and CO = C2 + CL + Cio. With go = g1 = Cio = 0 this is equation (7) of the C4
paper (section II-C). Its centre frequency is that paper's equation (9) with go and the C2^2 term kept.
The followers' two poles are then applied (a second-order low-pass fitted to their block simulation).

The inputs come from block simulations of the netlists at the corner of the run; no figure of a
whole-channel AC run enters the model:
- the DAC currents of every code;
- the operating point of every core finger on vx or vout: gm, gds, the charge matrix, overlaps,
  junctions and noise;
- the MIM units, simulated one by one;
- the wiring capacitors of the extracted core;
- the followers' response, input capacitance and noise.

The f0, Q and peak gain of the model are read from its response by the same extraction as the
benches. The output noise is the matrix method of "Matrix Methods for the Dynamic Range Optimization
of Continuous-Time Gm-C Filters": each device's noise current reaches the output through the half
circuit's impedance matrix.

Accuracy: the model bench compares the model with AC sweeps of the whole channel at 18 codes (both
ranges, Q from 0.66 to 4.1), and with `.noise` of the 4 kHz code.

| corner | largest f0 error | largest Q error | largest gain error | noise error, 4 kHz code |
|---|---|---|---|---|
| tt | 0.247% | 0.278% | 0.025 dB | 0.36% |
| slow_cold | 0.625% | 0.463% | 0.100 dB | 0.35% |
| fast_hot | 0.230% | 0.392% | 0.048 dB | 0.41% |

These come from the model bench of the sign-off run (row model_f0, limit 5%). The largest f0 error lies at code (31, 31) of range 1 at every corner, near 75 kHz. The model leaves out the DACs' output capacitance on vx, and it takes each CMFB tail to follow half of its output; each of these is worth under 0.3% of f0.

## 5. Limits of use

### Input amplitude
THD of the 4 kHz code against the differential input amplitude (**extracted**, tt, bench thd_amp):

| input (mVpp, differential) | 5 | 10 | 20 | 50 | 100 | 200 |
|---|---|---|---|---|---|---|
| THD (dB) | -75.2 | -63.2 | -51.6 | -38.7 | -31.3 | -25.4 |
| output (mVpp) | 19.6 | 39.2 | 77.7 | 162.5 | 230.3 | 288.3 |

![THD against amplitude](thd_amplitude.png)

- The specification's THD row holds at 20 mVpp: -51.6 dB at tt in this run, and -50.31 dB at slow_cold in the sign-off run, the worst corner.
- THD reaches -40 dB at 45.6 mVpp input. At the 12 dB of Q 2, the output is then about
  four times the input.
- A second channel fed by the first, as in the planned fourth-order cascade, sees the first's output.
  To keep the second channel at -40 dB, the first channel's input must stay under 11.65 mVpp. This
  is taken from the measured output amplitude; two channels in cascade have not been simulated.
- Higher Q raises the in-band gain (about Q^2 times C1/CT at the peak) and so lowers these input
  limits; that was not simulated here.
- THD against amplitude was simulated at tt only. The THD row at 20 mVpp holds at every corner.

### Load and source
The followers are sized for the fixture's load: 13.5 pF on each output, the copy of one channel's
input. Their two poles lie near 650 to 730 kHz (Q 0.6 to 0.8) at every corner (**model** fit of their
block simulation). A heavier load lowers them, and the top of range 1 loses gain first. The source
must be 1 kohm or less, as in the fixture (a pole near 12 MHz with C1).

### What is not covered
- The two-channel fourth-order cascade (design review of the first cut, R4) is not built. Its
  figures will come with that mode.
- Only c4_core is drawn. The bias chain, the DACs and the followers are simulated as schematics.
- The mismatch row is at tt only, on one code, with 30 samples.

## 6. Layout of the core

![c4_core layout](c4_core_layout.png)

c4_core with its CMFB, drawn by `layout/c4_core.tcl` (Magic, the kit's device generators):
- C1, C2 and Cout of both halves in one common-centroid array of 28.5 um MIM units, with C2 at its
  centre and 32 dummy units around it;
- the transistor pairs interdigitated, with dummies.

`signoff run signoff/c4_core.toml` checks DRC, LVS and PEX, and the core's own row.
