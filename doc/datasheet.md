# Espira: datasheet

Espira is one channel of a subband filter bank: a fully differential, programmable second-order
bandpass on IHP SG13G2. It is a capacitively coupled current conveyor (C4), as in "A Low-Power
Programmable Bandpass Filter Section for Higher Order Filter Applications", built without floating
gates. Two 5-bit bias codes and a range bit set its centre frequency f0 and its Q. Range 0 covers 1 to
8 kHz and range 1 covers 8 to 64 kHz. At 2 kHz and at 16 kHz, the specification's two points, Q can be
set from below 1 to above 3, and at a Q of 2 the peak gain is 12 dB within 2 dB.

The channel runs from one supply of 1.08 to 1.32 V over 0 to 70 C. It draws 1.33 to 1.60 uA at 1.2 V
and 27 C, plus a 100 nA PTAT reference current (**extracted**, the sign-off run). Codes and the range
bit are static pins, and there is no logic.

Every figure here is tagged with the netlist that made it:
- **extracted**: a transistor simulation of the channel with c4_core drawn and extracted (capacitance
  only). bias_ref, the DACs and the followers are simulated as schematics with estimated wire loads,
  and the top level carries estimated wire loads between the blocks.
- **schematic**: a transistor simulation of schematics only (here bias_ref and the DACs on their own).
- **model**: the C4 model (`espira/model.py`), fed by block simulations of the same netlists.

Each figure also names the run that made it. There are three:
- **The sign-off run** is `make signoff` of commit 0b8fa0c on 23 December 2026, in the project's own
  tree (build/signoff/espira and build/signoff/c4_core). It ended SIGNOFF PASS for espira and for
  c4_core, with the stretch rows q4_2k and q4_16k printed as missed. Every bench ran at the corners
  that its rows ask for (noise and mismatch at tt only), except thd_amp and point, which no row reads.
- **The thd_amp run** is `signoff sim signoff/espira.toml thd_amp --corner tt --out build/runs/ds_thd`
  at commit 0b8fa0c, **extracted**. Its netlists and its extraction of c4_core are those of the
  sign-off run.
- **The chooser's run** is `python3 -m espira.choose --f0 4000 --q 2 --corner tt --simulate` at
  commit 0b8fa0c, **extracted**, on the maps of the sign-off run.

## 1. Pins

| pin | kind | what it is |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V, vss is the substrate |
| inp, inn | analog in | differential input, common mode 0.6 V, from a source of 1 kohm or less. Each pin drives C1 (11 MIM units, 13.45 pF at tt) |
| outp, outn | analog out | differential output, common mode 0.687 V (tt, the thd_amp run at 20 mVpp), loaded by a copy of the input capacitance (13.45 pF each) |
| ibias | current in | 100 nA PTAT reference current into the pin (not counted in the supply current) |
| i1b4 .. i1b0 | static code | n1, the I1 code (the follower current M1, the low corner of the C4) |
| i4b4 .. i4b0 | static code | n4, the I4 code (the amplifier current M4, the high corner of the C4) |
| rng | static bit | 0 selects range 0 (1 to 8 kHz), 1 selects range 1 (8 to 64 kHz) with every current times eight |

A code pin at vdd reads 1 and at vss reads 0, and n = sum of 2^k x bk. The pins draw no current, but
they must be tied.

## 2. Codes

Each DAC adds an always-on part of 3 unit legs to its five binary-weighted bits, so

    I1 = (n1 + 3)/3 x Iu1        I4 = (n4 + 3)/3 x Iu4

A unit leg of the I1 DAC carries Iu1/3, and a leg of an I4 output (which carries 2 I4) carries 2 Iu4/3. The unit currents are mirrored from the reference by
the vbp1 diode (54 legs) and the vbp4 diode (21 legs) in bias_ref. They are nominally Iu1 = 1.227 nA
and Iu4 = 1.578 nA at 27 C in range 0, PTAT, and eight times that in range 1. The dac bench gives
1.228 nA and 1.577 nA at code 0 at tt, and code 31 within 0.21% of its nominal current (**schematic**,
the sign-off run). The smallest core branch at code 0 of range 0 carries 1.114 nA at slow_cold (row
dr1_min_branch, **extracted**), above the 1 nA rule.

f0 follows sqrt(gm1 gm4), so sqrt(I1 I4), and Q follows sqrt(I4/I1). Along the diagonal n1 = n4 = n
both currents scale by (n + 3)/3, so f0 rises in nearly equal steps of a third of the code-0 f0 while
Q stays near 1.9. Moving off the diagonal sets Q at nearly fixed f0.

The coarsest part of the grid is the foot of each range. From code (0, 0) the first step along either
code, to (0, 1) or to (1, 0), multiplies f0 by sqrt(4/3) = 1.155, and Q by 1.155 or by its inverse.
No other code falls inside that step, so a frequency in it can lie up to (1.155 - 1)/(1.155 + 1) =
7.2% from the nearest code. At fast_hot 1 kHz falls there, between (0, 0) at 951 Hz and (0, 1) at
1097 Hz, which gives the worst coverage miss of 7.10% (row range0_full, **extracted**, the sign-off
run). Above the foot the steps are finer.

The diagonal codes follow. The DAC currents and the model figures are **model** (the model bench of
the sign-off run, tt). The f0 and Q beside them are **extracted**, from the coverage bench of the
sign-off run. Q along the diagonal is 1.87 to 1.89 in range 0 and 1.82 to 1.88 in range 1 at tt, and
f0 follows n + 3 within 0.4% in range 0. At the top of range 1 the transistors' f0 lies 5% under that
line.

| range | code n1 = n4 | I1 (nA) | I4 (nA) | f0 model tt (Hz) | f0 transistors tt (Hz) | Q model tt | Q transistors tt | f0 transistors slow_cold (Hz) | f0 transistors fast_hot (Hz) |
|---|---|---|---|---|---|---|---|---|---|
| 0 | 0 | 1.23 | 1.58 | 851 | 849 | 1.89 | 1.89 | 773 | 951 |
| 0 | 1 | 1.64 | 2.10 | 1135 | 1132 | 1.89 | 1.89 | 1031 | 1266 |
| 0 | 2 | 2.05 | 2.63 | 1418 | 1415 | 1.89 | 1.89 | 1288 | 1582 |
| 0 | 3 | 2.46 | 3.15 | 1702 | 1698 | 1.89 | 1.89 | 1546 | 1897 |
| 0 | 4 | 2.87 | 3.68 | 1985 | 1981 | 1.89 | 1.89 | 1803 | 2212 |
| 0 | 5 | 3.28 | 4.21 | 2269 | 2264 | 1.89 | 1.89 | 2060 | 2528 |
| 0 | 6 | 3.69 | 4.73 | 2552 | 2547 | 1.89 | 1.89 | 2317 | 2843 |
| 0 | 7 | 4.10 | 5.26 | 2835 | 2829 | 1.89 | 1.89 | 2574 | 3159 |
| 0 | 8 | 4.50 | 5.78 | 3118 | 3112 | 1.88 | 1.88 | 2831 | 3475 |
| 0 | 9 | 4.91 | 6.31 | 3402 | 3394 | 1.88 | 1.88 | 3088 | 3790 |
| 0 | 10 | 5.32 | 6.84 | 3685 | 3677 | 1.88 | 1.88 | 3344 | 4106 |
| 0 | 11 | 5.73 | 7.36 | 3968 | 3959 | 1.88 | 1.88 | 3601 | 4422 |
| 0 | 12 | 6.14 | 7.89 | 4250 | 4241 | 1.88 | 1.88 | 3857 | 4738 |
| 0 | 13 | 6.55 | 8.41 | 4533 | 4523 | 1.88 | 1.88 | 4113 | 5054 |
| 0 | 14 | 6.96 | 8.94 | 4816 | 4805 | 1.88 | 1.88 | 4369 | 5370 |
| 0 | 15 | 7.37 | 9.47 | 5098 | 5087 | 1.88 | 1.88 | 4626 | 5686 |
| 0 | 16 | 7.78 | 9.99 | 5381 | 5369 | 1.88 | 1.88 | 4881 | 6002 |
| 0 | 17 | 8.19 | 10.52 | 5667 | 5650 | 1.88 | 1.88 | 5137 | 6318 |
| 0 | 18 | 8.60 | 11.05 | 5949 | 5933 | 1.88 | 1.88 | 5393 | 6634 |
| 0 | 19 | 9.01 | 11.57 | 6231 | 6214 | 1.88 | 1.88 | 5649 | 6950 |
| 0 | 20 | 9.42 | 12.10 | 6513 | 6496 | 1.88 | 1.88 | 5904 | 7265 |
| 0 | 21 | 9.83 | 12.63 | 6795 | 6777 | 1.88 | 1.88 | 6159 | 7581 |
| 0 | 22 | 10.24 | 13.16 | 7077 | 7058 | 1.88 | 1.88 | 6415 | 7897 |
| 0 | 23 | 10.65 | 13.68 | 7358 | 7340 | 1.88 | 1.88 | 6670 | 8213 |
| 0 | 24 | 11.06 | 14.21 | 7640 | 7620 | 1.88 | 1.88 | 6926 | 8530 |
| 0 | 25 | 11.47 | 14.74 | 7921 | 7901 | 1.88 | 1.88 | 7180 | 8846 |
| 0 | 26 | 11.88 | 15.26 | 8203 | 8182 | 1.88 | 1.88 | 7434 | 9162 |
| 0 | 27 | 12.29 | 15.79 | 8484 | 8464 | 1.88 | 1.88 | 7689 | 9478 |
| 0 | 28 | 12.70 | 16.32 | 8765 | 8744 | 1.88 | 1.88 | 7944 | 9794 |
| 0 | 29 | 13.11 | 16.85 | 9046 | 9024 | 1.88 | 1.87 | 8198 | 10110 |
| 0 | 30 | 13.53 | 17.37 | 9327 | 9305 | 1.87 | 1.87 | 8453 | 10426 |
| 0 | 31 | 13.94 | 17.90 | 9608 | 9585 | 1.87 | 1.87 | 8707 | 10742 |
| 1 | 0 | 9.83 | 12.62 | 6788 | 6774 | 1.88 | 1.88 | 6159 | 7501 |
| 1 | 1 | 13.11 | 16.82 | 9040 | 9017 | 1.88 | 1.87 | 8197 | 9984 |
| 1 | 2 | 16.38 | 21.03 | 11278 | 11252 | 1.87 | 1.87 | 10227 | 12459 |
| 1 | 3 | 19.66 | 25.24 | 13510 | 13479 | 1.87 | 1.87 | 12250 | 14925 |
| 1 | 4 | 22.94 | 29.44 | 15734 | 15698 | 1.87 | 1.87 | 14265 | 17382 |
| 1 | 5 | 26.21 | 33.65 | 17952 | 17910 | 1.86 | 1.86 | 16273 | 19831 |
| 1 | 6 | 29.49 | 37.86 | 20162 | 20113 | 1.86 | 1.86 | 18274 | 22272 |
| 1 | 7 | 32.77 | 42.06 | 22365 | 22309 | 1.86 | 1.86 | 20267 | 24704 |
| 1 | 8 | 36.04 | 46.27 | 24560 | 24497 | 1.86 | 1.86 | 22254 | 27128 |
| 1 | 9 | 39.32 | 50.48 | 26748 | 26678 | 1.85 | 1.86 | 24233 | 29544 |
| 1 | 10 | 42.60 | 54.69 | 28929 | 28852 | 1.85 | 1.85 | 26206 | 31951 |
| 1 | 11 | 45.87 | 58.90 | 31103 | 31017 | 1.85 | 1.85 | 28171 | 34351 |
| 1 | 12 | 49.15 | 63.10 | 33270 | 33176 | 1.85 | 1.85 | 30129 | 36742 |
| 1 | 13 | 52.43 | 67.31 | 35430 | 35327 | 1.85 | 1.85 | 32080 | 39125 |
| 1 | 14 | 55.71 | 71.52 | 37583 | 37471 | 1.85 | 1.85 | 34024 | 41501 |
| 1 | 15 | 58.98 | 75.73 | 39729 | 39608 | 1.84 | 1.84 | 35962 | 43868 |
| 1 | 16 | 62.26 | 79.94 | 41868 | 41738 | 1.84 | 1.84 | 37893 | 46228 |
| 1 | 17 | 65.54 | 84.15 | 44027 | 43860 | 1.84 | 1.84 | 39816 | 48581 |
| 1 | 18 | 68.82 | 88.36 | 46150 | 45976 | 1.84 | 1.84 | 41733 | 50925 |
| 1 | 19 | 72.09 | 92.57 | 48268 | 48084 | 1.84 | 1.84 | 43642 | 53264 |
| 1 | 20 | 75.37 | 96.78 | 50379 | 50187 | 1.84 | 1.84 | 45544 | 55594 |
| 1 | 21 | 78.65 | 100.99 | 52484 | 52282 | 1.83 | 1.83 | 47440 | 57917 |
| 1 | 22 | 81.93 | 105.20 | 54583 | 54371 | 1.83 | 1.83 | 49329 | 60232 |
| 1 | 23 | 85.20 | 109.41 | 56676 | 56453 | 1.83 | 1.83 | 51210 | 62540 |
| 1 | 24 | 88.48 | 113.62 | 58762 | 58528 | 1.83 | 1.83 | 53084 | 64842 |
| 1 | 25 | 91.76 | 117.83 | 60842 | 60596 | 1.83 | 1.83 | 54952 | 67136 |
| 1 | 26 | 95.04 | 122.04 | 62917 | 62658 | 1.83 | 1.83 | 56812 | 69422 |
| 1 | 27 | 98.31 | 126.25 | 64984 | 64714 | 1.83 | 1.83 | 58666 | 71703 |
| 1 | 28 | 101.59 | 130.46 | 67046 | 66762 | 1.82 | 1.82 | 60511 | 73977 |
| 1 | 29 | 104.87 | 134.67 | 69102 | 68807 | 1.82 | 1.82 | 62350 | 76243 |
| 1 | 30 | 108.15 | 138.88 | 71151 | 70843 | 1.82 | 1.82 | 64180 | 78504 |
| 1 | 31 | 111.43 | 143.09 | 73196 | 72874 | 1.82 | 1.82 | 66006 | 80756 |

The table is the output of `python3 doc/maps.py --run RUN --table`, where RUN is the folder of the
sign-off run. Off the diagonal the codes fill the foot of each range. Every f0 of either range lies
within 7.1% of some code at every corner (rows range0_full and range1_full below).

The model's f0, Q and peak gain of all 1024 codes of each range at each corner are in
`doc/maps/model_tt.csv`, `model_slow_cold.csv` and `model_fast_hot.csv`, with the DAC currents of
each code. They are written by `python3 doc/maps.py --run RUN --name "the sign-off run of 0b8fa0c"`
from the model bench of the sign-off run, and they are the model's figures, not the transistors'.

![f0 map](map_f0.png)
![Q map](map_q.png)

### Choosing a code
`python3 -m espira.choose --f0 HZ --q Q [--corner tt|slow_cold|fast_hot] [--simulate]`

The chooser works in three steps:
1. It reads the model's map of the corner. Among the codes of both ranges whose model f0 lies within
   10% of the wanted f0, it picks the one whose model Q is nearest the wanted Q. A tie goes to the f0
   nearer the wanted one, then to the lower range, n1 and n4.
2. It prints the code (n1, n4, rng and the pin levels), its model f0, Q and peak gain, and the next two
   candidates.
3. With `--simulate` it simulates the transistors at that code (`signoff sim signoff/espira.toml point
   --corner C --at n1=N --at n4=N --at rng=R`, c4_core extracted). It prints their f0, Q and peak gain
   beside the model's, with the differences and the run folder.

A code from the model is a proposal, and only the transistors' figure of that code is a result. The
chooser's run gave this at tt (the map's path is shown from the project's root):

```
# map doc/maps/model_tt.csv (model figures, not the transistors'):
#   generated by doc/maps.py from spec/model/tt/maps.csv of the sign-off run of 0b8fa0c (its model bench); the model's figures, not the transistors'
#   written by benches/model.py at corner tt (1.2 V, 27.0 C): the model's figures, not the transistors'
wanted f0 4000 Hz, Q 2, corner tt: 145 codes within 10% (3600.0 to 4400.0 Hz; range 0: 145, range 1: 0)
chosen: n1 11, n4 13, rng 0: model f0 4240.0 Hz, Q 2.006, peak gain 11.90 dB (I1 5.734 nA, I4 8.415 nA)
  pins: i1b4 i1b3 i1b2 i1b1 i1b0 = 0 1 0 1 1, i4b4 i4b3 i4b2 i4b1 i4b0 = 0 1 1 0 1, rng = 0
candidate 2: n1 10, n4 12, rng 0: model f0 3956.6 Hz, Q 2.016, peak gain 11.99 dB (I1 5.324 nA, I4 7.888 nA)
candidate 3: n1 9, n4 11, rng 0: model f0 3673.0 Hz, Q 2.027, peak gain 12.09 dB (I1 4.915 nA, I4 7.362 nA)
transistors (signoff sim signoff/espira.toml point, corner tt; netlist: c4_core extracted; schematic of bias_ref, dac_i1, dac_i4, out_buffer):
  f0 4230.9 Hz against model 4240.0 Hz: model off by +0.22%
  Q 2.006 against model 2.006: model off by +0.01%
  peak gain 11.88 dB against model 11.90 dB: model off by +0.02 dB
  run folder: build/runs/choose_tt_r0_n1_11_n4_13/spec/point/tt_n1_11.0_n4_13.0_rng_0.0
```

The code it picks, (11, 13, 0), is the 4 kHz code that the gain, thd and noise benches of the
sign-off run chose at tt, and its transistor figures match theirs.

### Q against the current ratio
At fixed f0, Q is set by I4/I1. The model's codes in the 10% windows of 2 kHz (range 0) and 16 kHz
(range 1) are drawn as lines, and the qrange bench's transistor points at the same codes beside them
(tt, **model** and **extracted**, the sign-off run).

![Q against I4/I1](q_ratio.png)

The design review asked for DR-9 on the model as well as on the transistors: at least two codes with
Q <= 0.9 and two with Q >= 3.3 in each window, at every corner. The model bench counts them on its
maps (**model**), and the qrange bench on the transistors (**extracted**, in parentheses), both in the
sign-off run.

| window | count | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| 2 kHz, range 0 | Q <= 0.9 | 7 (7) | 9 (9) | 2 (2) |
| 2 kHz, range 0 | Q >= 3.3 | 9 (9) | 13 (13) | 6 (6) |
| 16 kHz, range 1 | Q <= 0.9 | 7 (7) | 9 (10) | 3 (3) |
| 16 kHz, range 1 | Q >= 3.3 | 9 (9) | 14 (13) | 6 (6) |

At fast_hot the 2 kHz window holds exactly the two low-Q codes that DR-9 asks for, (11, 0) and
(12, 0). The model puts (11, 0) at Q 0.897 and the transistors at 0.90, so this count has no margin
(design notes, section "Gain at Q of 2 at the foot held by luck"). For the eight Q-nearest-2 codes of
the gain row the model bench reports no code outside 10 to 14 dB at any corner. Its lowest is 10.54 dB,
at (1, 1) of range 1 near 8.2 kHz at slow_cold, where the transistors give 10.53 dB.

## 3. Performance

Every row of the specification and the project's own rows follow, at three corners: tt (1.20 V,
27 C), slow_cold (ss, 1.08 V, 0 C) and fast_hot (ff, 1.32 V, 70 C). The supply-current row runs at
1.2 V and 27 C with each corner's process. The rows are **extracted**, with these exceptions:
- dr3_offleg_i1, dr3_offleg_i4, dr3_offleg_range, dnl_i1 and dnl_i4 come from simulations of bias_ref
  and the DACs alone (the dac bench and the model bench's DAC simulation), so they are **schematic**;
- dr9_model_*, scan_gain_min and scan_gain_max are **model**;
- model_f0 compares the model with the extracted channel.

The margin is to the nearer limit at the worst corner. The table is the output of
`python3 doc/results_table.py ROOT` on the sign-off run, where ROOT holds that run's folder as
build/signoff/espira and the configurations signoff/*.toml of commit 0b8fa0c.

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

Notes on the table:
- The thinnest margins are these. The DR-9 count of codes with Q <= 0.9 in the 2 kHz window is 2 at
  fast_hot, exactly its limit, on the model and on the transistors (rows dr9_model_q09_2k and
  dr9_q09_2k). The gain scan's lowest gain is 10.54 dB at slow_cold, 0.14 dB over its limit of
  10.4 dB (row scan_gain_min). The lowest peak gain of the eight Q-nearest-2 codes is 10.53 dB at
  slow_cold, at (1, 1) of range 1 (f0 8197 Hz, Q 1.86), 0.53 dB over 10 dB (row peak_gain_q2_min).
  Code 0 of range 0 lies at 951 Hz at fast_hot, 49 Hz under the 1 kHz edge (row range0_low_edge).
- The follower's own loop keeps 64.9 degrees of phase margin at fast_hot, its worst corner (row
  follower_loop_pm, limit 45 degrees).
- The output-noise and mismatch rows are at tt only, as the specification asks.
- The stretch rows of Q reaching 4 miss at fast_hot, with 3.887 at 2 kHz and 3.878 at 16 kHz (2.8%
  and 3.1% short). They are printed as missed and stay on the pending list. The mismatch stretch row
  is met with 1.08%.

### AC response
![AC responses](ac_codes.png)

|H| of the diagonal codes 0, 8, 16, 24 and 31 of both ranges (**extracted**, tt, coverage bench of the
sign-off run, drawn by `doc/plots.py`).

### Output noise of the 4 kHz code
![noise spectrum](noise_spectrum.png)

The output noise of the 4 kHz code, (11, 13) of range 0 (f0 4230.9 Hz, Q 2.01), is 158.49 uVrms from
100 Hz to 100 kHz (**extracted**, tt, noise bench of the sign-off run). The model's matrix-method noise
of the same code is 158.04 uV (**model**, tt, model bench of the sign-off run). Its shares add in
power:

| source | M1 | M4 | M3 | I1 DAC | followers | total |
|---|---|---|---|---|---|---|
| output noise (uVrms) | 56.2 | 96.9 | 69.6 | 53.0 | 69.0 | 158.04 |

M4 gives the largest share. The model bench also runs `.noise` of the channel at this code at the
other corners. It gives 145.74 uV at slow_cold and 176.34 uV at fast_hot (**extracted**, the sign-off
run), where the model gives 145.33 and 175.77 uV.

### Mismatch
![f0 under mismatch](mismatch_f0.png)

The mismatch bench runs the fixed 4 kHz code (11, 13, 0) over 30 mismatch samples (**extracted**, tt,
the sign-off run). Row f0_sigma_mismatch reads f0's sigma over its mean, with the stretch limit of 3%.

| figure | mean | sigma | sigma/mean | lowest | highest |
|---|---|---|---|---|---|
| f0 (Hz) | 4239.4 | 45.8 | 1.08% | 4126.6 | 4336.5 |
| Q | 2.008 | 0.020 | 1.01% | 1.974 | 2.043 |
| peak gain (dB) | 11.90 | 0.18 | - | 11.60 | 12.22 |

The sigma takes n - 1, as signoff's statistic does.

### The follower's own loop
Each output follower is a PMOS source follower, MF, with shunt feedback. MF's drain current flows into
node x, where the diode MD sits, and MSH mirrors it x20 onto the output. That loop sets the
follower's output conductance, and it has a phase margin of its own. The follower bench breaks it at
x, before MSH's gates, in a probed copy of out_buffer that only the positive output's follower uses. It
runs the whole channel with the fixture's load at code 0 of range 0 and at code 31 of range 1.

Voltage injection alone would not do here. At the unity-gain frequency the impedance ratio at the
break is 0.26 to 0.39, and a voltage injection would read 88.7 to 89.4 degrees. The bench combines
voltage and current injection at the same point (Middlebrook's method), and its DC loop gain agrees
with the operating point's gm and gds within 0.01 dB at every corner. The figures below are from the
follower bench of the sign-off run (**extracted**), each pair at code 0 of range 0 and code 31 of
range 1.

| corner | phase margin (deg) | unity gain (kHz) | DC loop gain (dB) | -3 dB into the load (kHz) | peaking (dB) |
|---|---|---|---|---|---|
| tt | 69.29 and 69.06 | 399.4 and 401.0 | 25.12 and 25.15 | 681.3 and 685.6 | 0.000 and 0.000 |
| slow_cold | 72.78 and 72.61 | 382.7 and 384.1 | 25.16 and 25.18 | 625.5 and 629.5 | 0.000 and 0.000 |
| fast_hot | 65.09 and 64.87 | 398.5 and 399.8 | 24.81 and 24.84 | 699.3 and 702.3 | 0.138 and 0.152 |

Row follower_loop_pm takes the worse of the two codes. The margin barely depends on the code, since
the followers' bias does not follow the DAC currents.

### Gain scan and DNL
The gain rows judge the eight Q-nearest-2 codes at the f0 where they happen to fall, so a margin can
hold by luck (design review of the built channel, B1). The model bench therefore scales every f0 of its
maps over 0.95 to 1.05 in steps, picks the eight codes again at each step, and keeps the lowest and
highest peak gain. The project's rows scan_gain_min and scan_gain_max hold them to 10.4 and 13.6 dB
(**model**, the sign-off run):

| corner | lowest (dB) | where | highest (dB) | where |
|---|---|---|---|---|
| tt | 10.71 | (1, 1) of range 1, 8 kHz, f0 x 0.95 | 13.30 | (0, 1) of range 0, 1 kHz, f0 x 1.05 |
| slow_cold | 10.54 | (1, 1) of range 1, 8 kHz, f0 x 0.9625 | 12.98 | (0, 1) of range 1, 8 kHz, f0 x 1.05 |
| fast_hot | 10.89 | (0, 0) of range 1, 8 kHz, f0 x 0.96 | 13.28 | (0, 1) of range 1, 8 kHz, f0 x 0.9575 |

Both ends sit at the foot of a range, where the two codes nearest Q of 2 lie at Q of about 1.9 and
2.15.

The model bench also takes the DNL of each DAC output from its DAC simulation (bias_ref with both
DACs, **schematic**, the sign-off run): both outputs of the I1 DAC and the three of the I4 DAC, in
both ranges. The largest |DNL| is 0.0055 LSB for I1 and 0.0101 LSB for I4, both at fast_hot, against
the limit of 0.5 LSB (rows dnl_i1 and dnl_i4). One LSB is one unit leg, Iu/3. The planted fault
dac_i1_bit4_short takes one leg from bit 4 of the I1 DAC's outp, and row dnl_i1 reads it as 1.00 LSB
at every corner (faults check of the sign-off run).

## 4. The model

For the differential half circuit (nodes vx and vout), the model solves

    H(s) = [s C1 (s C2 - gm4) + s Cio (s CT + gm1 + g1)]
           / [s^2 (CT CO - C2^2) + s (CT go + (gm1 + g1) CO + C2 (gm4 - gm1)) + gm1 gm4 + (gm1 + g1) go]

with CT = C1 + C2 + CW and CO = C2 + CL + Cio. With go = g1 = Cio = 0 this is equation (7) of the C4
paper (section II-C). Its centre frequency is that paper's equation (9) with go and the C2^2 term kept.
The followers' two poles are then applied (a second-order low-pass fitted to their block simulation).

The inputs come from block simulations of the netlists at the corner of the run, and no figure of a
whole-channel AC run enters the model. They are:
- the DAC currents of every code;
- the operating point of every core finger on vx or vout, with gm, gds, the charge matrix, overlaps,
  junctions and noise;
- the MIM units, simulated one by one;
- the wiring capacitors of the extracted core;
- the followers' response, input capacitance and noise.

The f0, Q and peak gain of the model are read from its response by the same extraction as the
benches. The output noise is the matrix method of "Matrix Methods for the Dynamic Range Optimization
of Continuous-Time Gm-C Filters", in which each device's noise current reaches the output through the
half circuit's impedance matrix.

The model bench checks the model against AC sweeps of the whole channel at 18 codes (9 in each range,
Q from 0.72 to 3.87 on the transistors) and against `.noise` of the 4 kHz code (11, 13, 0). These are
its largest errors (**model** against **extracted**, the model bench of the sign-off run, row model_f0
with a limit of 5%):

| corner | f0 error | Q error | gain error | noise error, code (11, 13, 0) |
|---|---|---|---|---|
| tt | 0.442% | 0.203% | 0.041 dB | 0.29% |
| slow_cold | 0.728% | 0.375% | 0.101 dB | 0.28% |
| fast_hot | 0.444% | 0.386% | 0.065 dB | 0.32% |

The largest f0 error lies at code (31, 31) of range 1 at every corner, near 73 kHz at tt, where the
follower's fit and the fingers' non-quasi-static charge matter most. The model's f0 lies above the
transistors' at every code of the bench, by 0.19 to 0.44% at tt.

The model leaves out a few small parts, each under 0.3% of f0 by its size:
- the DACs' output capacitance and conductance on vx;
- the CMFB tails beyond following half of their output;
- the estimated wire loads outside the core, 25 fF on each vx (15 fF in the top level and 10 fF in the
  I1 DAC) and 10 fF on each vout, since the model reads the core's own netlist only.

By their size these wire loads lower the channel's f0 by about 0.2%, in line with the model's f0
lying high. That is an estimate and was not simulated.

## 5. Limits of use

### Input amplitude
THD of the 4 kHz code (11, 13, 0) against the differential input amplitude (**extracted**, tt, the
thd_amp run):

| input (mVpp, differential) | 5 | 10 | 20 | 50 | 100 | 200 |
|---|---|---|---|---|---|---|
| THD (dB) | -75.1 | -63.2 | -51.6 | -38.7 | -31.3 | -25.4 |
| output (mVpp) | 19.6 | 39.3 | 77.9 | 162.9 | 230.8 | 289.0 |

![THD against amplitude](thd_amplitude.png)

- The specification's THD row holds at 20 mVpp. This run gives -51.58 dB at tt, as does the thd bench
  of the sign-off run, whose worst corner is slow_cold at -50.48 dB.
- THD reaches -40 dB at 45.6 mVpp of input. At 20 mVpp the output is 3.9 times the input (11.81 dB),
  and from 50 mVpp on the gain compresses.
- A second channel fed by the first, as in the planned fourth-order cascade, sees the first's output.
  To keep the second channel at -40 dB, the first channel's input must stay under 11.6 mVpp. This is
  taken from the simulated output amplitude, since two channels in cascade have not been simulated.
- A higher Q raises the in-band gain (about Q^2 times C1/CT at the peak) and so lowers these input
  limits. That was not simulated here.
- THD against amplitude was simulated at tt only. The THD row at 20 mVpp holds at every corner.

### Load and source
The followers are sized for the fixture's load of 13.45 pF on each output, the copy of one channel's
input. Into that load their -3 dB frequency is 625 to 702 kHz over the corners (follower bench,
**extracted**, the sign-off run). The model's fit of their block simulation puts their two poles at
629 to 704 kHz with a Q of 0.64 to 0.79 (**model**, the sign-off run). A heavier load lowers them, and
the top of range 1 loses gain first. The source must be 1 kohm or less, as in the fixture, which puts
a pole near 12 MHz with C1.

### What is not covered
- The two-channel fourth-order cascade (design review of the first cut, R4) is not built. Its figures
  will come with that mode.
- Only c4_core is drawn. The bias chain, the DACs and the followers are simulated as schematics with
  estimated wire loads, and so are the nets between the blocks. The unit diodes still sit in bias_ref,
  apart from their DAC legs (design review of the built channel, B10).
- The mismatch row is at tt only, on one code, with 30 samples.

## 6. Layout of the core

![c4_core layout](c4_core_layout.png)

c4_core with its CMFB is drawn by `layout/c4_core.tcl` (Magic, with the kit's device generators) and
measures 328.3 x 300.1 um, or 98,523 um2 (`signoff run signoff/c4_core.toml` of the sign-off run). It
holds:
- C1, C2 and Cout of both halves in one common-centroid 9 x 7 array of 28.5 um MIM units, with C2 at
  its centre and 32 dummy units around it;
- the transistor pairs in one row under the array, interdigitated, with dummies.

The c4_core part of the sign-off run passes DRC (no violation), LVS (86 devices and 12 ports match) and PEX
(1,465 fF of wiring in 51 capacitors, capacitance only). The core's own row, f0 of code 0 of range 0
with ideal bias currents, reads 850.9 Hz at tt, 777.4 Hz at slow_cold and 941.0 Hz at fast_hot
(**extracted**, limit 1000 Hz). The planted layout fault c1n_on_vxp is caught by LVS. The picture is
drawn by `make layout-png` from the same script, which is unchanged since the core was first drawn.
