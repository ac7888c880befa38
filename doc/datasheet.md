# Espira: datasheet

Espira is one channel of a subband filter bank: a fully differential, programmable second-order
bandpass on IHP SG13G2. It is a capacitively coupled current conveyor (C4), as in "A Low-Power
Programmable Bandpass Filter Section for Higher Order Filter Applications", built without floating
gates. Two 5-bit bias codes and a range bit set its centre frequency f0 and its Q. Range 0 covers 1 to
8 kHz and range 1 covers 8 to 64 kHz. At 2 kHz and at 16 kHz, the specification's two points, Q can be
set from below 1 to above 3, and at a Q of 2 the peak gain is 12 dB within 2 dB.

The channel runs from one supply of 1.08 to 1.32 V over 0 to 70 C. At 1.2 V and 27 C it draws 1.648
to 1.674 uA in range 1 at its 16 kHz code and 0.377 to 0.380 uA in range 0 at its 4 kHz code, over the
three processes, plus a 100 nA PTAT reference current (**extracted**, the sign-off run). Range 0 runs
the output followers at a quarter of their range-1 bias. With pin pd at vdd the channel is powered
down and draws 4.93 nA or less from vdd, while the reference keeps flowing. Codes, the range bit and pd
are static pins, and there is no logic.

Every figure here is tagged with the netlist that made it:
- **extracted**: a transistor simulation of the channel with c4_core drawn and extracted (capacitance
  only). bias_ref, the DACs and the followers are simulated as schematics with estimated wire loads,
  and the top level carries estimated wire loads between the blocks.
- **schematic**: a transistor simulation of schematics only (here bias_ref and the DACs on their own).
- **model**: the C4 model (`espira/model.py`), fed by block simulations of the same netlists.

Each figure also names the run that made it. There are four:
- **The sign-off run** is `make signoff` of commit e9b8493 on 24 December 2026, in the project's own
  tree (build/signoff/espira and build/signoff/c4_core). It ended SIGNOFF PASS for espira (58 of 58
  spec items, 4 of 4 planted faults caught) and for c4_core, with the stretch rows q4_2k and q4_16k
  printed as missed. Every bench ran at the corners that its rows ask for (noise and mismatch at
  tt only, idd at 1.2 V and 27 C), except thd_amp and point, which no row reads.
- **The thd_amp run** is `signoff sim signoff/espira.toml thd_amp --corner tt --out build/runs/ds_thd`
  at commit a92d35a, **extracted**. That commit changes only a bench note of powerdown and the design
  notes against e9b8493, and the run's netlists and its extraction of c4_core are those of the sign-off
  run, line for line.
- **The chooser's run** is `python3 -m espira.choose --f0 4000 --q 2 --corner tt --simulate` at
  commit a92d35a, **extracted**, on the maps of the sign-off run. Its netlists are those of the
  sign-off run as well.
- **The sign-off of 825e470** is `.ci/run` on a clean clone of commit 825e470 on 24 December 2026,
  with all five blocks drawn and extracted (**extracted**, every block). This datasheet takes from it
  only the follower's figures into 1 pF and the mismatch row, each named where it stands.

Later commits drew the other four blocks and moved the unit diodes into the DACs, so these tables are
of the earlier circuit. The README's results table gives every row with all five blocks extracted (the
sign-off of 825e470). Two later changes of benches also move figures a little, and the tables here
keep the sign-off run's: the model bench's DAC block became one DC sweep a range (the model's figures
move below their tolerances), and powerdown's transients run with an absolute current tolerance of
5 pA (its figures move by under 2%). The design notes give both with their figures.

## 1. Pins

| pin | kind | what it is |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V, vss is the substrate |
| inp, inn | analog in | differential input, common mode 0.6 V, from a source of 1 kohm or less. Each pin drives C1 (11 MIM units, 13.45 pF at tt) |
| outp, outn | analog out | differential output, for a load of 1 pF to 13.5 pF on each pin. Common mode 0.61 V at code 0 of range 0 and 0.69 V at code 31 of range 1 at tt, 0.51 to 0.76 V over the corners (operating points of the powerdown bench, the sign-off run). Both pins sit at vss in power-down |
| ibias | current in | 100 nA PTAT reference current into the pin (not counted in the supply current). It keeps flowing in power-down |
| i1b4 .. i1b0 | static code | n1, the I1 code (the follower current M1, the low corner of the C4) |
| i4b4 .. i4b0 | static code | n4, the I4 code (the amplifier current M4, the high corner of the C4) |
| rng | static bit | 0 selects range 0 (1 to 8 kHz), with the output followers at a quarter of their range-1 bias. 1 selects range 1 (8 to 64 kHz), with every core and DAC current times eight |
| pd | static bit | 1 powers the channel down: every current from vdd stops and both outputs are pulled to vss. 0 runs it |

A static pin at vdd reads 1 and at vss reads 0, and n = sum of 2^k x bk. The pins draw no current, but
they must be tied.

## 2. Codes

Each DAC adds an always-on part of 3 unit legs to its five binary-weighted bits, so

    I1 = (n1 + 3)/3 x Iu1        I4 = (n4 + 3)/3 x Iu4

A unit leg of the I1 DAC carries Iu1/3, and a leg of an I4 output (which carries 2 I4) carries 2 Iu4/3.
The unit currents are mirrored from the reference by the vbp1 diode (54 legs) and the vbp4 diode (21
legs) in bias_ref. They are nominally Iu1 = 1.227 nA and Iu4 = 1.578 nA at 27 C in range 0, PTAT, and
eight times that in range 1. The dac bench gives 1.228 nA and 1.577 nA at code 0 at tt, and code 31
within 0.21% of its nominal current (**schematic**, the sign-off run). The smallest core branch at code
0 of range 0 carries 1.114 nA at slow_cold (row dr1_min_branch, **extracted**), above the 1 nA rule.

f0 follows sqrt(gm1 gm4), so sqrt(I1 I4), and Q follows sqrt(I4/I1). Along the diagonal n1 = n4 = n
both currents scale by (n + 3)/3, so f0 rises in nearly equal steps of a third of the code-0 f0 while
Q stays near 1.9. Moving off the diagonal sets Q at nearly fixed f0.

The coarsest part of the grid is the foot of each range. From code (0, 0) the first step along either
code, to (0, 1) or to (1, 0), multiplies f0 by sqrt(4/3) = 1.155, and Q by 1.155 or by its inverse.
No other code falls inside that step, so a frequency in it can lie up to (1.155 - 1)/(1.155 + 1) =
7.2% from the nearest code. At fast_hot 1 kHz falls there, between (0, 0) at 951.6 Hz and (0, 1) at
1096.9 Hz, which gives the worst coverage miss of 7.10% (row range0_full, **extracted**, the sign-off
run). Above the foot the steps are finer.

The diagonal codes follow. The DAC currents and the model figures are **model** (the model bench of
the sign-off run, tt). The f0 and Q beside them are **extracted**, from the coverage bench of the
sign-off run. Q along the diagonal is 1.88 to 1.89 in range 0 and 1.84 to 1.88 in range 1 at tt, and
f0 follows n + 3 within 0.5% in range 0. At the top of range 1 the transistors' f0 lies 5.6% under
that line.

| range | code n1 = n4 | I1 (nA) | I4 (nA) | f0 model tt (Hz) | f0 transistors tt (Hz) | Q model tt | Q transistors tt | f0 transistors slow_cold (Hz) | f0 transistors fast_hot (Hz) |
|---|---|---|---|---|---|---|---|---|---|
| 0 | 0 | 1.23 | 1.58 | 851 | 849 | 1.89 | 1.89 | 773 | 952 |
| 0 | 1 | 1.64 | 2.10 | 1135 | 1132 | 1.89 | 1.89 | 1031 | 1267 |
| 0 | 2 | 2.05 | 2.63 | 1419 | 1416 | 1.89 | 1.89 | 1289 | 1582 |
| 0 | 3 | 2.46 | 3.15 | 1702 | 1699 | 1.89 | 1.89 | 1546 | 1897 |
| 0 | 4 | 2.87 | 3.68 | 1986 | 1982 | 1.89 | 1.89 | 1804 | 2213 |
| 0 | 5 | 3.28 | 4.21 | 2269 | 2264 | 1.89 | 1.89 | 2061 | 2528 |
| 0 | 6 | 3.69 | 4.73 | 2553 | 2547 | 1.89 | 1.89 | 2318 | 2844 |
| 0 | 7 | 4.10 | 5.26 | 2836 | 2830 | 1.89 | 1.89 | 2575 | 3160 |
| 0 | 8 | 4.51 | 5.78 | 3119 | 3112 | 1.89 | 1.89 | 2832 | 3475 |
| 0 | 9 | 4.91 | 6.31 | 3402 | 3395 | 1.89 | 1.88 | 3088 | 3791 |
| 0 | 10 | 5.32 | 6.84 | 3685 | 3677 | 1.88 | 1.88 | 3345 | 4107 |
| 0 | 11 | 5.73 | 7.36 | 3968 | 3960 | 1.88 | 1.88 | 3602 | 4422 |
| 0 | 12 | 6.14 | 7.89 | 4251 | 4242 | 1.88 | 1.88 | 3858 | 4738 |
| 0 | 13 | 6.55 | 8.41 | 4534 | 4524 | 1.88 | 1.88 | 4114 | 5054 |
| 0 | 14 | 6.96 | 8.94 | 4816 | 4806 | 1.88 | 1.88 | 4370 | 5370 |
| 0 | 15 | 7.37 | 9.47 | 5099 | 5087 | 1.88 | 1.88 | 4626 | 5685 |
| 0 | 16 | 7.78 | 9.99 | 5381 | 5369 | 1.88 | 1.88 | 4882 | 6001 |
| 0 | 17 | 8.19 | 10.52 | 5667 | 5651 | 1.88 | 1.88 | 5138 | 6317 |
| 0 | 18 | 8.60 | 11.05 | 5949 | 5932 | 1.88 | 1.88 | 5394 | 6633 |
| 0 | 19 | 9.01 | 11.58 | 6231 | 6214 | 1.88 | 1.88 | 5649 | 6949 |
| 0 | 20 | 9.42 | 12.10 | 6513 | 6495 | 1.88 | 1.88 | 5904 | 7264 |
| 0 | 21 | 9.83 | 12.63 | 6795 | 6776 | 1.88 | 1.88 | 6160 | 7580 |
| 0 | 22 | 10.24 | 13.16 | 7076 | 7057 | 1.88 | 1.88 | 6415 | 7896 |
| 0 | 23 | 10.65 | 13.68 | 7358 | 7338 | 1.88 | 1.88 | 6670 | 8211 |
| 0 | 24 | 11.06 | 14.21 | 7639 | 7618 | 1.88 | 1.88 | 6925 | 8527 |
| 0 | 25 | 11.47 | 14.74 | 7921 | 7899 | 1.88 | 1.88 | 7179 | 8842 |
| 0 | 26 | 11.88 | 15.26 | 8202 | 8180 | 1.88 | 1.88 | 7434 | 9158 |
| 0 | 27 | 12.29 | 15.79 | 8483 | 8460 | 1.88 | 1.88 | 7688 | 9475 |
| 0 | 28 | 12.70 | 16.32 | 8763 | 8740 | 1.88 | 1.88 | 7943 | 9791 |
| 0 | 29 | 13.12 | 16.85 | 9044 | 9020 | 1.88 | 1.88 | 8197 | 10106 |
| 0 | 30 | 13.53 | 17.37 | 9325 | 9300 | 1.88 | 1.88 | 8451 | 10422 |
| 0 | 31 | 13.94 | 17.90 | 9606 | 9580 | 1.88 | 1.88 | 8705 | 10737 |
| 1 | 0 | 9.83 | 12.62 | 6788 | 6774 | 1.88 | 1.88 | 6159 | 7500 |
| 1 | 1 | 13.10 | 16.82 | 9040 | 9016 | 1.88 | 1.87 | 8197 | 9983 |
| 1 | 2 | 16.38 | 21.03 | 11277 | 11251 | 1.87 | 1.87 | 10227 | 12457 |
| 1 | 3 | 19.66 | 25.23 | 13508 | 13477 | 1.87 | 1.87 | 12249 | 14922 |
| 1 | 4 | 22.93 | 29.44 | 15731 | 15695 | 1.87 | 1.87 | 14264 | 17378 |
| 1 | 5 | 26.21 | 33.64 | 17947 | 17905 | 1.87 | 1.86 | 16270 | 19825 |
| 1 | 6 | 29.48 | 37.85 | 20155 | 20106 | 1.86 | 1.86 | 18269 | 22262 |
| 1 | 7 | 32.76 | 42.06 | 22355 | 22299 | 1.86 | 1.86 | 20260 | 24691 |
| 1 | 8 | 36.04 | 46.26 | 24547 | 24484 | 1.86 | 1.86 | 22244 | 27111 |
| 1 | 9 | 39.31 | 50.47 | 26730 | 26660 | 1.86 | 1.86 | 24220 | 29521 |
| 1 | 10 | 42.59 | 54.68 | 28906 | 28829 | 1.86 | 1.86 | 26188 | 31923 |
| 1 | 11 | 45.87 | 58.88 | 31074 | 30988 | 1.86 | 1.85 | 28149 | 34315 |
| 1 | 12 | 49.14 | 63.09 | 33234 | 33140 | 1.85 | 1.85 | 30102 | 36698 |
| 1 | 13 | 52.42 | 67.30 | 35387 | 35284 | 1.85 | 1.85 | 32046 | 39072 |
| 1 | 14 | 55.70 | 71.51 | 37531 | 37419 | 1.85 | 1.85 | 33984 | 41437 |
| 1 | 15 | 58.97 | 75.71 | 39668 | 39546 | 1.85 | 1.85 | 35913 | 43793 |
| 1 | 16 | 62.25 | 79.92 | 41796 | 41666 | 1.85 | 1.85 | 37835 | 46140 |
| 1 | 17 | 65.53 | 84.13 | 43944 | 43777 | 1.85 | 1.85 | 39749 | 48479 |
| 1 | 18 | 68.80 | 88.34 | 46054 | 45880 | 1.85 | 1.85 | 41656 | 50808 |
| 1 | 19 | 72.08 | 92.55 | 48159 | 47974 | 1.85 | 1.84 | 43553 | 53129 |
| 1 | 20 | 75.36 | 96.76 | 50254 | 50062 | 1.85 | 1.84 | 45443 | 55441 |
| 1 | 21 | 78.63 | 100.97 | 52343 | 52141 | 1.85 | 1.84 | 47326 | 57744 |
| 1 | 22 | 81.91 | 105.17 | 54424 | 54212 | 1.85 | 1.84 | 49201 | 60038 |
| 1 | 23 | 85.19 | 109.38 | 56498 | 56275 | 1.85 | 1.84 | 51067 | 62324 |
| 1 | 24 | 88.46 | 113.59 | 58564 | 58330 | 1.85 | 1.84 | 52925 | 64601 |
| 1 | 25 | 91.74 | 117.80 | 60624 | 60377 | 1.85 | 1.84 | 54776 | 66868 |
| 1 | 26 | 95.02 | 122.01 | 62675 | 62417 | 1.85 | 1.84 | 56619 | 69127 |
| 1 | 27 | 98.30 | 126.22 | 64718 | 64449 | 1.85 | 1.84 | 58453 | 71379 |
| 1 | 28 | 101.57 | 130.43 | 66755 | 66472 | 1.85 | 1.84 | 60278 | 73622 |
| 1 | 29 | 104.85 | 134.64 | 68783 | 68489 | 1.84 | 1.84 | 62097 | 75856 |
| 1 | 30 | 108.13 | 138.85 | 70805 | 70496 | 1.84 | 1.84 | 63906 | 78082 |
| 1 | 31 | 111.41 | 143.06 | 72819 | 72499 | 1.84 | 1.84 | 65708 | 80299 |

The table is the output of `python3 doc/maps.py --run RUN --table`, where RUN is the folder of the
sign-off run. Off the diagonal the codes fill the foot of each range. Every f0 of either range lies
within 7.1% of some code at every corner (rows range0_full and range1_full below).

The model's f0, Q and peak gain of all 1024 codes of each range at each corner are in
`doc/maps/model_tt.csv`, `model_slow_cold.csv` and `model_fast_hot.csv`, with the DAC currents of
each code. They are written by `python3 doc/maps.py --run RUN --name "the sign-off run of e9b8493"`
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
#   generated by doc/maps.py from spec/model/tt/maps.csv of the sign-off run of e9b8493 (its model bench); the model's figures, not the transistors'
#   written by benches/model.py at corner tt (1.2 V, 27.0 C): the model's figures, not the transistors'
wanted f0 4000 Hz, Q 2, corner tt: 146 codes within 10% (3600.0 to 4400.0 Hz; range 0: 146, range 1: 0)
chosen: n1 11, n4 13, rng 0: model f0 4240.8 Hz, Q 2.007, peak gain 11.93 dB (I1 5.734 nA, I4 8.415 nA)
  pins: i1b4 i1b3 i1b2 i1b1 i1b0 = 0 1 0 1 1, i4b4 i4b3 i4b2 i4b1 i4b0 = 0 1 1 0 1, rng = 0
candidate 2: n1 10, n4 12, rng 0: model f0 3957.3 Hz, Q 2.017, peak gain 12.01 dB (I1 5.325 nA, I4 7.888 nA)
candidate 3: n1 9, n4 11, rng 0: model f0 3673.7 Hz, Q 2.028, peak gain 12.12 dB (I1 4.915 nA, I4 7.362 nA)
transistors (signoff sim signoff/espira.toml point, corner tt; netlist: c4_core extracted; schematic of bias_ref, dac_i1, dac_i4, out_buffer):
  f0 4231.7 Hz against model 4240.8 Hz: model off by +0.21%
  Q 2.007 against model 2.007: model off by +0.01%
  peak gain 11.91 dB against model 11.93 dB: model off by +0.02 dB
  run folder: build/runs/choose_tt_r0_n1_11_n4_13/spec/point/tt_n1_11.0_n4_13.0_rng_0.0
```

The code it picks, (11, 13, 0), is the 4 kHz code that the gain, thd, noise and idd benches of the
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
| 16 kHz, range 1 | Q <= 0.9 | 7 (7) | 10 (10) | 3 (3) |
| 16 kHz, range 1 | Q >= 3.3 | 9 (9) | 14 (14) | 6 (6) |

At fast_hot the 2 kHz window holds exactly the two low-Q codes that DR-9 asks for, (11, 0) and
(12, 0). The model puts (11, 0) at Q 0.897 and the transistors at 0.90, so this count has no margin
(design notes, section "Gain at Q of 2 at the foot held by luck"). For the eight Q-nearest-2 codes of
the gain row the model bench reports no code outside 10 to 14 dB at any corner. Its lowest is 10.56 dB,
at (1, 1) of range 1 near 8.2 kHz at slow_cold, where the transistors give 10.55 dB.

## 3. Performance

Every row of the specification and the project's own rows follow, at three corners: tt (1.20 V,
27 C), slow_cold (ss, 1.08 V, 0 C) and fast_hot (ff, 1.32 V, 70 C). The two supply-current rows run at
1.2 V and 27 C with each corner's process. The rows are **extracted**, with these exceptions:
- dr3_offleg_i1, dr3_offleg_i4, dr3_offleg_range, dnl_i1 and dnl_i4 come from simulations of bias_ref
  and the DACs alone (the dac bench and the model bench's DAC simulation), so they are **schematic**;
- dr9_model_*, scan_gain_min and scan_gain_max are **model**;
- model_f0 compares the model with the extracted channel.

The margin is to the nearer limit at the worst corner. The table is the output of
`python3 doc/results_table.py ROOT` on the sign-off run, where ROOT holds that run's folder as
build/signoff/espira and the configurations signoff/*.toml of commit a92d35a, which are those of
e9b8493.

| row (figure) | limit | tt | slow_cold | fast_hot | worst (corner) | margin | status |
|---|---|---|---|---|---|---|---|
| range0_low_edge (coverage.r0_f0_lowest_hz) | <= 1000 Hz | 849.3 | 773.4 | 951.6 | 951.6 (fast_hot) | 48.44 Hz | met |
| range0_high_edge (coverage.r0_f0_highest_hz) | >= 8000 Hz | 9580 | 8705 | 10737 | 8705 (slow_cold) | 704.6 Hz | met |
| range1_low_edge (coverage.r1_f0_lowest_hz) | <= 8000 Hz | 6774 | 6159 | 7501 | 7501 (fast_hot) | 499.5 Hz | met |
| range1_high_edge (coverage.r1_f0_highest_hz) | >= 64000 Hz | 72499 | 65708 | 80299 | 65708 (slow_cold) | 1708 Hz | met |
| range0_full (coverage.r0_worst_miss_pct) | <= 10 % | 5.549 | 4.752 | 7.095 | 7.095 (fast_hot) | 2.905 % | met |
| range1_full (coverage.r1_worst_miss_pct) | <= 10 % | 5.449 | 4.667 | 7.098 | 7.098 (fast_hot) | 2.902 % | met |
| q_low_2k (qrange.q_lo_2k) | <= 1  | 0.7445 | 0.6739 | 0.8667 | 0.8667 (fast_hot) | 0.1333 | met |
| q_high_2k (qrange.q_hi_2k) | >= 3  | 4.307 | 4.616 | 3.886 | 3.886 (fast_hot) | 0.886 | met |
| q_low_16k (qrange.q_lo_16k) | <= 1  | 0.7485 | 0.6669 | 0.842 | 0.842 (fast_hot) | 0.158 | met |
| q_high_16k (qrange.q_hi_16k) | >= 3  | 4.201 | 4.464 | 3.868 | 3.868 (fast_hot) | 0.8676 | met |
| q_steps_2k (qrange.q_worst_miss_2k_pct) | <= 10 % | 3.330 | 3.664 | 5.379 | 5.379 (fast_hot) | 4.621 % | met |
| q_steps_16k (qrange.q_worst_miss_16k_pct) | <= 10 % | 3.293 | 3.627 | 6.983 | 6.983 (fast_hot) | 3.017 % | met |
| peak_gain_q2_min (gain.peak_gain_min_db) | >= 10 dB | 11.46 | 10.55 | 10.79 | 10.55 (slow_cold) | 0.5536 dB | met |
| peak_gain_q2_max (gain.peak_gain_max_db) | <= 14 dB | 13.30 | 11.91 | 12.15 | 13.30 (tt) | 0.7003 dB | met |
| f0_drift (drift.f0_drift_pct) | <= 8 % | 0.4911 | 0.4539 | 0.9475 | 0.9475 (fast_hot) | 7.053 % | met |
| thd_4k (thd.thd_db) | <= -40 dB | -51.52 | -50.31 | -53.48 | -50.31 (slow_cold) | 10.31 dB | met |
| output_noise (noise.vn_uvrms) | <= 400 uV | 170.2 | - | - | 170.2 (tt) | 229.8 uV | met |
| supply_current (idd.idd_ua) | <= 4 uA | 1.648 | 1.674 | 1.655 | 1.674 (slow_cold) | 2.326 uA | met |
| model_f0 (model.f0_error_pct) | <= 5 % | 0.4411 | 0.6668 | 0.4498 | 0.6668 (slow_cold) | 4.333 % | met |
| cmfb_pm_low_current (cmloop_lo.pm_r0_code0_deg) | >= 45 deg | 89.45 | 89.49 | 89.58 | 89.45 (tt) | 44.45 deg | met |
| cmfb_pm_high_current (cmloop_hi.pm_r1_code31_deg) | >= 45 deg | 90.46 | 93.03 | 90.38 | 90.38 (fast_hot) | 45.38 deg | met |
| follower_loop_pm (follower.pm_deg) | >= 45 deg | 94.22 | 94.58 | 94.17 | 94.17 (fast_hot) | 49.17 deg | met |
| startup_vcm (powerup.vcm_err_mv) | <= 2 mV | 0.002366 | 0.004381 | 0.0009345 | 0.004381 (slow_cold) | 1.996 mV | met |
| startup_vout_cm (powerup.t_vocm_ms) | <= 2.5 ms | 1.264 | 1.500 | 0.9994 | 1.500 (slow_cold) | 1.000 ms | met |
| f0_sigma_mismatch (mismatch.f0_hz) | <= 0.03  | 0.01036 | - | - | 0.01036 (tt) | 0.01964 | met (stretch) |
| q4_2k (qrange.q_hi_2k) | >= 4  | 4.307 | 4.616 | 3.886 | 3.886 (fast_hot) | -0.114 | missed (stretch) |
| q4_16k (qrange.q_hi_16k) | >= 4  | 4.201 | 4.464 | 3.868 | 3.868 (fast_hot) | -0.1324 | missed (stretch) |
| dr1_min_branch (branches.min_branch_na) | >= 1 nA | 1.228 | 1.114 | 1.430 | 1.114 (slow_cold) | 0.1137 nA | met |
| dr2_a_r0_code0 (loopgain.a_r0_code0) | >= 150  | 1079 | 1391 | 359.3 | 359.3 (fast_hot) | 209.3 | met |
| dr2_a_r0_code31 (loopgain.a_r0_code31) | >= 150  | 712.2 | 767.2 | 530.1 | 530.1 (fast_hot) | 380.1 | met |
| dr2_a_r1_code0 (loopgain.a_r1_code0) | >= 150  | 794.9 | 865.2 | 561.4 | 561.4 (fast_hot) | 411.4 | met |
| dr2_a_r1_code31 (loopgain.a_r1_code31) | >= 150  | 386.6 | 426.4 | 290.5 | 290.5 (fast_hot) | 140.5 | met |
| dr4_cm_r0_code0 (cm.cm_err_r0_code0_mv) | >= -25 and <= 25 mV | 0.6757 | 0.6058 | 3.172 | 3.172 (fast_hot) | 21.83 mV | met |
| dr4_cm_r1_code31 (cm.cm_err_r1_code31_mv) | >= -25 and <= 25 mV | 8.995 | 6.286 | 12.46 | 12.46 (fast_hot) | 12.54 mV | met |
| review2_vsd4 (headroom.vsd4_min_v) | >= 0.16 V | 0.3908 | 0.5085 | 0.2311 | 0.2311 (fast_hot) | 0.07109 V | met |
| r2_thd_64k (thd.thd_64k_db) | <= -40 dB | -54.90 | -53.35 | -57.09 | -53.35 (slow_cold) | 13.35 dB | met |
| m3_follower_pm_1pf (follower.pm_1pf_deg) | >= 45 deg | 69.23 | 71.97 | 66.74 | 66.74 (fast_hot) | 21.74 deg | met |
| m3_follower_peaking_1pf (follower.peak_1pf_db) | <= 1 dB | 0.0572 | 1.957e-15 | 0.2267 | 0.2267 (fast_hot) | 0.7733 dB | met |
| m3_follower_bw_r0 (follower.bw_r0_code0_hz) | >= 80000 Hz | 106352 | 94967 | 111071 | 94967 (slow_cold) | 14967 Hz | met |
| dr9_model_q09_2k (model.dr9_q09_2k) | >= 2  | 7.000 | 9.000 | 2.000 | 2.000 (fast_hot) | 0 | met |
| dr9_model_q33_2k (model.dr9_q33_2k) | >= 2  | 9.000 | 13.00 | 6.000 | 6.000 (fast_hot) | 4.000 | met |
| dr9_model_q09_16k (model.dr9_q09_16k) | >= 2  | 7.000 | 10.00 | 3.000 | 3.000 (fast_hot) | 1.000 | met |
| dr9_model_q33_16k (model.dr9_q33_16k) | >= 2  | 9.000 | 14.00 | 6.000 | 6.000 (fast_hot) | 4.000 | met |
| dr9_q09_2k (qrange.n_q09_2k) | >= 2  | 7.000 | 9.000 | 2.000 | 2.000 (fast_hot) | 0 | met |
| dr9_q33_2k (qrange.n_q33_2k) | >= 2  | 9.000 | 13.00 | 6.000 | 6.000 (fast_hot) | 4.000 | met |
| dr9_q09_16k (qrange.n_q09_16k) | >= 2  | 7.000 | 10.00 | 3.000 | 3.000 (fast_hot) | 1.000 | met |
| dr9_q33_16k (qrange.n_q33_16k) | >= 2  | 9.000 | 14.00 | 6.000 | 6.000 (fast_hot) | 4.000 | met |
| dr3_offleg_i1 (dac.offleg_i1_pct) | <= 1 % | 0.004446 | 0.0003868 | 0.2195 | 0.2195 (fast_hot) | 0.7805 % | met |
| dr3_offleg_i4 (dac.offleg_i4_pct) | <= 1 % | 0.003401 | 0.0002597 | 0.1692 | 0.1692 (fast_hot) | 0.8308 % | met |
| dr3_offleg_range (dac.offleg_range_pct) | <= 1 % | 8.758e-05 | 1.527e-06 | 0.008727 | 0.008727 (fast_hot) | 0.9913 % | met |
| scan_gain_min (model.scan_gain_min_db) | >= 10.4 dB | 10.70 | 10.56 | 10.83 | 10.56 (slow_cold) | 0.1574 dB | met |
| scan_gain_max (model.scan_gain_max_db) | <= 13.6 dB | 13.33 | 13.00 | 13.22 | 13.33 (tt) | 0.2652 dB | met |
| dnl_i1 (model.dnl_i1_lsb) | <= 0.5 LSB | 0.001446 | 0.0006344 | 0.005527 | 0.005527 (fast_hot) | 0.4945 LSB | met |
| dnl_i4 (model.dnl_i4_lsb) | <= 0.5 LSB | 0.001929 | 0.004509 | 0.01325 | 0.01325 (fast_hot) | 0.4868 LSB | met |
| powerdown_current (powerdown.idd_pd_na) | <= 20 nA | 0.1976 | 0.02876 | 4.933 | 4.933 (fast_hot) | 15.07 nA | met |
| powerdown_outputs (powerdown.vout_pd_mv) | <= 50 mV | 0.0001308 | 1.641e-05 | 0.003553 | 0.003553 (fast_hot) | 50.00 mV | met |
| powerdown_wake (powerdown.t_wake_ms) | <= 2.5 ms | 1.193 | 1.419 | 0.8661 | 1.419 (slow_cold) | 1.081 ms | met |
| powerdown_vcm (powerdown.vcm_err_mv) | <= 2 mV | 0.001748 | 0.003236 | 0.0005927 | 0.003236 (slow_cold) | 1.997 mV | met |
| range0_supply_current (idd.idd_4k_ua) | <= 0.5 uA | 0.3795 | 0.3786 | 0.3767 | 0.3795 (tt) | 0.1205 uA | met |
| thd_8k_range0 (thd.thd_8k_db) | <= -45 dB | -51.93 | -50.31 | -54.25 | -50.31 (slow_cold) | 5.313 dB | met |
| output_noise_range0 (noise.vn_uvrms) | <= 220 uV | 170.2 | - | - | 170.2 (tt) | 49.84 uV | met |

Notes on the table:
- The thinnest margins are these. The DR-9 count of codes with Q <= 0.9 in the 2 kHz window is 2 at
  fast_hot, exactly its limit, on the model and on the transistors (rows dr9_model_q09_2k and
  dr9_q09_2k). The gain scan's lowest gain is 10.56 dB at slow_cold, 0.16 dB over its limit of
  10.4 dB (row scan_gain_min). The lowest peak gain of the eight Q-nearest-2 codes is 10.55 dB at
  slow_cold, at (1, 1) of range 1 (f0 8197 Hz, Q 1.86), 0.55 dB over 10 dB (row peak_gain_q2_min).
  Code 0 of range 0 lies at 951.6 Hz at fast_hot, 48 Hz under the 1 kHz edge (row range0_low_edge).
  Vsd4 keeps 71 mV over its 0.16 V at fast_hot (row review2_vsd4).
- The follower's own loop keeps 94.2 degrees of phase margin into the fixture's load, at fast_hot and
  code 31 of range 1, against 45 degrees (row follower_loop_pm). Into 1 pF it keeps at least
  63.0 degrees and peaks by at most 0.61 dB, at fast_hot (**extracted**, every block, the sign-off of
  825e470), against 45 degrees and 1 dB (rows m3_follower_pm_1pf and m3_follower_peaking_1pf). The
  table's 66.74 degrees and 0.2267 dB for these two rows are of e9b8493's circuit.
- The output-noise and mismatch rows are at tt only, as the specification asks. Both noise rows read
  the same figure, the 4 kHz code of range 0 with the followers at their range-0 bias.
- The stretch rows of Q reaching 4 miss at fast_hot, with 3.886 at 2 kHz and 3.868 at 16 kHz (2.9%
  and 3.3% short). They are printed as missed and stay on the pending list. The mismatch stretch row
  is met with 1.29% (row f0_sigma_mismatch, **extracted**, every block, the sign-off of 825e470).

### AC response
![AC responses](ac_codes.png)

|H| of the diagonal codes 0, 8, 16, 24 and 31 of both ranges (**extracted**, tt, coverage bench of the
sign-off run, drawn by `doc/plots.py`).

### Output noise of the 4 kHz code
![noise spectrum](noise_spectrum.png)

The output noise of the 4 kHz code, (11, 13) of range 0 (f0 4231.7 Hz, Q 2.01), is 170.16 uVrms from
100 Hz to 100 kHz (**extracted**, tt, noise bench of the sign-off run). The model's matrix-method noise
of the same code is 170.13 uV (**model**, tt, model bench of the sign-off run). Its shares add in
power:

| source | M1 | M4 | M3 | I1 DAC | followers | total |
|---|---|---|---|---|---|---|
| output noise (uVrms) | 56.4 | 96.9 | 69.6 | 53.1 | 93.3 | 170.13 |

M4 gives the largest share and the followers, at their range-0 bias, the second. The model bench also
runs `.noise` of the channel at this code at the other corners. It gives 157.16 uV at slow_cold and
187.79 uV at fast_hot (**extracted**, the sign-off run), where the model gives 157.12 and 187.76 uV.

### Mismatch
![f0 under mismatch](mismatch_f0.png)

The mismatch bench runs the fixed 4 kHz code (11, 13, 0) over 30 mismatch samples (**extracted**, tt,
the sign-off run). Row f0_sigma_mismatch reads f0's sigma over its mean, with the stretch limit of 3%.

| figure | mean | sigma | sigma/mean | lowest | highest |
|---|---|---|---|---|---|
| f0 (Hz) | 4235.3 | 43.9 | 1.04% | 4124.7 | 4338.7 |
| Q | 2.009 | 0.019 | 0.94% | 1.977 | 2.041 |
| peak gain (dB) | 11.93 | 0.17 | - | 11.64 | 12.21 |

The sigma takes n - 1, as signoff's statistic does. The table's figures are of e9b8493's circuit.

### The follower's own loop
Each output follower is a PMOS source follower, MF, with shunt feedback. MF's drain sits on a node y
of its own, where the sink MS takes its share of the current. A common-gate lv PMOS, MC (gate at vss),
passes the rest down to node x and the lv diode MD, and MSH, eight units of MD's size, mirrors it onto
the output. The loop (out, MF, y, MC, x, MSH, out) sets the follower's output conductance, and it has a
phase margin of its own. In range 0 the followers run at a quarter of their range-1 bias (section 4).

The follower bench breaks the loop at x, between the diode side (MD and MC's drain) and MSH's gates,
in a probed copy of out_buffer that only the positive output's follower uses. It runs the whole
channel at code 0 of range 0 and at code 31 of range 1, once with the fixture's load of 13.45 pF on
each output and once with 1 pF (one cap_cmim).

Voltage injection alone would not do here. Into 1 pF the impedance ratio at the break is 0.20 to 0.30
at the unity-gain frequency, and a voltage injection would read 85.6 to 88.2 degrees, 14 to 20 degrees
more than the loop has. The bench combines voltage and current injection at the same point
(Middlebrook's method), and its DC loop gain agrees with the operating point's gm and gds within
0.01 dB at every corner, code and load. The figures below are from the follower bench of the sign-off
run (**extracted**), each pair at code 0 of range 0 and code 31 of range 1. The DC loop gain does not
depend on the load.

Into the fixture's load (13.45 pF):

| corner | phase margin (deg) | unity gain (kHz) | DC loop gain (dB) | -3 dB (kHz) | peaking (dB) |
|---|---|---|---|---|---|
| tt | 94.22 and 94.39 | 89.7 and 224.6 | 18.45 and 18.27 | 106.4 and 267.7 | 0.000 and 0.000 |
| slow_cold | 94.58 and 94.76 | 80.5 and 200.8 | 18.40 and 18.18 | 95.0 and 238.1 | 0.000 and 0.000 |
| fast_hot | 94.50 and 94.17 | 92.6 and 246.7 | 17.89 and 18.15 | 111.1 and 296.5 | 0.000 and 0.000 |

Into 1 pF:

| corner | phase margin (deg) | unity gain (kHz) | DC loop gain (dB) | -3 dB (kHz) | peaking (dB) |
|---|---|---|---|---|---|
| tt | 70.24 and 69.23 | 1080.6 and 2709.0 | 18.45 and 18.27 | 2027.1 and 5077.6 | 0.022 and 0.057 |
| slow_cold | 72.85 and 71.97 | 983.9 and 2458.5 | 18.40 and 18.18 | 1816.8 and 4544.3 | 0.000 and 0.000 |
| fast_hot | 69.69 and 66.74 | 1106.0 and 2926.8 | 17.89 and 18.15 | 2106.4 and 5522.1 | 0.067 and 0.227 |

Both tables are of e9b8493's circuit. With every block drawn, into 1 pF the follower keeps at least
63.0 degrees and peaks by at most 0.61 dB, at fast_hot (**extracted**, every block, the sign-off of
825e470).

Into the fixture the load pole lies far below x's pole and the margin is 94 degrees at every corner
and code. Into 1 pF the load pole moves up towards x's, and the margin is lowest at fast_hot, where
the 1 pF cap_cmim is smallest. The unity gain rises with the followers' bias, by 2.5 to 2.7 times
from code 0 of range 0 to code 31 of range 1.
The follower's own gain at 1 Hz is -0.051 to -0.125 dB, lowest at fast_hot, code 31 of range 1.

Row follower_loop_pm takes the worse margin of the two codes into the fixture, rows
m3_follower_pm_1pf and m3_follower_peaking_1pf the worse of the two into 1 pF, and row
m3_follower_bw_r0 the -3 dB frequency into the fixture at code 0 of range 0.

### Gain scan and DNL
The gain rows judge the eight Q-nearest-2 codes at the f0 where they happen to fall, so a margin can
hold by luck (design review of the built channel, B1). The model bench therefore scales every f0 of its
maps over 0.95 to 1.05 in steps, picks the eight codes again at each step, and keeps the lowest and
highest peak gain. The project's rows scan_gain_min and scan_gain_max hold them to 10.4 and 13.6 dB
(**model**, the sign-off run):

| corner | lowest (dB) | where | highest (dB) | where |
|---|---|---|---|---|
| tt | 10.70 | (1, 1) of range 1, 8 kHz, f0 x 0.95 | 13.33 | (0, 1) of range 0, 1 kHz, f0 x 1.05 |
| slow_cold | 10.56 | (1, 1) of range 1, 8 kHz, f0 x 0.9625 | 13.00 | (0, 1) of range 1, 8 kHz, f0 x 1.05 |
| fast_hot | 10.83 | (0, 0) of range 1, 8 kHz, f0 x 0.96 | 13.22 | (0, 1) of range 1, 8 kHz, f0 x 0.9575 |

Both ends sit at the foot of a range, where the two codes nearest Q of 2 lie at Q of about 1.9 and
2.15.

The model bench also takes the DNL of each DAC output from its DAC simulation (bias_ref with both
DACs, **schematic**, the sign-off run): both outputs of the I1 DAC and the three of the I4 DAC, in
both ranges. The largest |DNL| is 0.0055 LSB for I1 and 0.0132 LSB for I4, both at fast_hot, against
the limit of 0.5 LSB (rows dnl_i1 and dnl_i4). One LSB is one unit leg, Iu/3. The planted fault of
that run, dac_i1_bit4_short, took one leg from bit 4 of the I1 DAC's outp, and row dnl_i1 read it as
1.00 LSB at every corner (faults check of the sign-off run). With the DAC drawn, that fault cannot be
drawn. Its successor, dac_i1_bit4_always_on, leaves bit 4 of outp on at every code, and dnl_i1 reads
it as 31.99 LSB (`signoff sim signoff/espira.toml model --corner tt` on a patched copy, every block
extracted; design notes, the drawn blocks' faults).

## 4. Modes

### The followers' bias on the range bit
The core and the DACs scale every current by eight with rng, but the output followers only by four.
In range 0 they run at a quarter of their range-1 bias (2 of the 8 units of bias_ref's follower leg are
on with rng at 0), since a range-0 signal needs far less bandwidth from them. This brings the range-0
supply current under a quarter of range 1's. The idd bench takes the mean current from vdd over 4 to
5 ms at each range's Q-nearest-2 code, at 1.2 V and 27 C with each corner's process (**extracted**,
the sign-off run, reference current not counted):

| process | range 1, 16 kHz code | f0 (Hz) | supply (uA) | range 0, 4 kHz code | f0 (Hz) | supply (uA) |
|---|---|---|---|---|---|---|
| tt | (3, 4) | 14537.4 | 1.648 | (11, 13) | 4231.7 | 0.380 |
| ss (slow_cold) | (4, 5) | 15270.3 | 1.674 | (11, 13) | 3859.7 | 0.379 |
| ff (fast_hot) | (3, 4) | 16100.8 | 1.655 | (10, 12) | 4370.8 | 0.377 |

The limits are 4 uA for range 1 (row supply_current) and 0.5 uA for range 0 (row
range0_supply_current). The planted fault follower_range_switch_on keeps the followers at their
range-1 bias in range 0, and row range0_supply_current reads it as 1.18 to 1.19 uA (faults check of
the sign-off run).

The lower bias costs range 0 some bandwidth, noise and distortion in the followers. Their -3 dB
frequency into the fixture at code 0 of range 0 is 95.0 kHz at slow_cold, against 80 kHz (row
m3_follower_bw_r0, figures in section 3). The output noise of the 4 kHz code is 170.16 uV at tt, of
which the followers give 93.3 uV by the model (section 3). It is held to 220 uV by row
output_noise_range0, tighter than the specification's 400 uV. THD of 20 mVpp differential at the
Q-nearest-2 codes near 4 and 8 kHz of range 0, with the 64 kHz code of range 1 beside them (thd bench,
**extracted**, the sign-off run):

| corner | 4 kHz code (f0) | THD (dB) | 8 kHz code, range 0 (f0) | THD (dB) | 64 kHz code, range 1 (f0) | THD (dB) |
|---|---|---|---|---|---|---|
| tt | (11, 13), 4231.7 Hz | -51.52 | (25, 29), 8440.6 Hz | -51.93 | (25, 31), 66079.2 Hz | -54.90 |
| slow_cold | (11, 13), 3849.1 Hz | -50.31 | (26, 31), 8042.6 Hz | -50.31 | (24, 30), 58096.6 Hz | -53.35 |
| fast_hot | (9, 11), 4093.4 Hz | -53.48 | (19, 22), 7405.3 Hz | -54.25 | (22, 27), 65376.4 Hz | -57.09 |

The limits are -40 dB at 4 kHz (row thd_4k), -45 dB at 8 kHz of range 0 (row thd_8k_range0) and
-40 dB at 64 kHz (row r2_thd_64k). The 8 kHz code of range 0 is the one where the followers pass the
highest signal frequency at their lower bias, and it keeps 5.3 dB of margin at slow_cold.

### Power-down (pin pd)
pd at vdd stops every current from vdd. Series switches open every leg of the bias chain, vcm's sink
and follower and the start-up leg, the bias lines are pulled to their off rails, and each follower
pulls its output to vss. The reference current keeps flowing into ibias, so it must be switched off
outside the channel if it is to stop as well. With pd at vss the channel starts again by itself.

The powerdown bench raises pd on the running channel at code 0 of range 0 and at code 31 of range 1,
at each corner's supply and temperature (**extracted**, the sign-off run). The current and the higher
output are taken over the last millisecond of power-down, against 20 nA and 50 mV (rows
powerdown_current and powerdown_outputs):

| corner | code | running (nA) | in power-down (nA) | higher output (uV above vss) |
|---|---|---|---|---|
| tt | 0 of range 0 | 329.5 | 0.043 | 0.13 |
| tt | 31 of range 1 | 2513.3 | 0.198 | 0.13 |
| slow_cold | 0 of range 0 | 296.6 | 0.019 | 0.016 |
| slow_cold | 31 of range 1 | 2262.6 | 0.029 | 0.016 |
| fast_hot | 0 of range 0 | 380.7 | 1.146 | 3.6 |
| fast_hot | 31 of range 1 | 2899.2 | 4.933 | 3.6 |

The wake-up time is the time after pd falls from which the outputs' common mode stays within 5 mV of
its running value. The bench releases pd twice at each code, and the wake-up time is the worse of the
two. The first release follows 2 ms of power-down on the running channel, after which the core's
capacitors still hold most of their charge. The second starts with every node at 0 and pd high, and
pd falls at 1.5 ms. That is the state after a long power-down, and it sets the wake-up time at code 0
of range 0. Rows powerdown_wake and powerdown_vcm hold the wake-up time to 2.5 ms and vcm to 2 mV of
its running value 1 ms after release:

| corner | code | after 2 ms of power-down (ms) | from every node at 0 (ms) | wake-up (ms) | vcm error 1 ms after release (uV) |
|---|---|---|---|---|---|
| tt | 0 of range 0 | 0.078 | 1.193 | 1.193 | 1.7 |
| tt | 31 of range 1 | 0.043 | 0.065 | 0.065 | 0.05 |
| slow_cold | 0 of range 0 | 0.097 | 1.419 | 1.419 | 3.2 |
| slow_cold | 31 of range 1 | 0.026 | 0.093 | 0.093 | 0.28 |
| fast_hot | 0 of range 0 | 0.052 | 0.866 | 0.866 | 0.59 |
| fast_hot | 31 of range 1 | 0.029 | 0.030 | 0.030 | 0.18 |

The slowest wake-up, 1.42 ms at slow_cold, is that of the lowest currents. It is a little shorter
than the start-up from a supply ramp in the same run (1.50 ms, row startup_vout_cm). The planted
fault no_pd_follower_cut leaves the follower leg running in power-down, and row powerdown_current
reads it as 49.6 to 67.9 nA (faults check of the sign-off run).

### Light loads
The outputs may be loaded with 1 pF to 13.5 pF each. Node x of the follower is kept small and fast,
so that the load pole stays dominant down to 1 pF. Over that range of loads the follower is to hold at
least 45 degrees of margin and at most 1 dB of peaking at both biases (design review of the modes,
M3). The follower bench runs the
two ends, the fixture's 13.45 pF and 1 pF, at code 0 of range 0 and code 31 of range 1 (**extracted**,
loop figures of each corner in section 3). The 1 pF row's peaking and margin are of the sign-off of
825e470, with every block extracted; its -3 dB frequencies and the whole 13.45 pF row are of the
sign-off run of e9b8493:

| load | -3 dB, code 0 of range 0 (kHz) | -3 dB, code 31 of range 1 (kHz) | largest peaking (dB) | smallest phase margin (deg) |
|---|---|---|---|---|
| 13.45 pF | 95.0 to 111.1 | 238.1 to 296.5 | 0.000 | 94.17 |
| 1 pF | 1816.8 to 2106.4 | 4544.3 to 5522.1 | 0.611 | 63.03 |

![follower response](follower_response.png)

The follower's response v(out)/v(in) into both loads at both codes (**extracted**, tt in thick lines,
slow_cold and fast_hot thin, follower bench of the sign-off run, drawn by `doc/plots.py`). A lighter
load moves the follower's pole up and away from the channel's band, and into 1 pF the peaking is at
most 0.61 dB, at fast_hot (the sign-off of 825e470).

## 5. The model

For the differential half circuit (nodes vx and vout), the model solves

    H(s) = [s C1 (s C2 - gm4) + s Cio (s CT + gm1 + g1)]
           / [s^2 (CT CO - C2^2) + s (CT go + (gm1 + g1) CO + C2 (gm4 - gm1)) + gm1 gm4 + (gm1 + g1) go]

with CT = C1 + C2 + CW and CO = C2 + CL + Cio. With go = g1 = Cio = 0 this is equation (7) of the C4
paper (section II-C). Its centre frequency is that paper's equation (9) with go and the C2^2 term kept.
The followers' two poles are then applied (a second-order low-pass fitted to their block simulation,
one fit for each range, since their bias follows rng).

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
Q from 0.73 to 3.87 on the transistors at tt) and against `.noise` of the 4 kHz code (11, 13, 0).
These are its largest errors (**model** against **extracted**, the model bench of the sign-off run,
row model_f0 with a limit of 5%):

| corner | f0 error | Q error | gain error | noise error, code (11, 13, 0) |
|---|---|---|---|---|
| tt | 0.441% | 0.345% | 0.069 dB | 0.016% |
| slow_cold | 0.667% | 0.625% | 0.112 dB | 0.024% |
| fast_hot | 0.450% | 0.359% | 0.064 dB | 0.015% |

The largest f0 error lies at code (31, 31) of range 1 at every corner, near 72.5 kHz at tt, where the
follower's fit and the fingers' non-quasi-static charge matter most. The model's f0 lies above the
transistors' at every code of the bench, by 0.19 to 0.44% at tt.

The model leaves out a few small parts, each under 0.3% of f0 by its size:
- the DACs' output capacitance and conductance on vx;
- the CMFB tails beyond following half of their output;
- the estimated wire loads outside the core, 25 fF on each vx (15 fF in the top level and 10 fF in the
  I1 DAC) and 10 fF on each vout, since the model reads the core's own netlist only.

By their size these wire loads lower the channel's f0 by about 0.2%, in line with the model's f0
lying high. That is an estimate and was not simulated.

## 6. Limits of use

### Input amplitude
THD of the 4 kHz code (11, 13, 0) against the differential input amplitude (**extracted**, tt, the
thd_amp run):

| input (mVpp, differential) | 5 | 10 | 20 | 50 | 100 | 200 |
|---|---|---|---|---|---|---|
| THD (dB) | -75.1 | -63.1 | -51.5 | -38.6 | -31.1 | -25.3 |
| output (mVpp) | 19.7 | 39.4 | 78.2 | 163.5 | 231.9 | 290.8 |

![THD against amplitude](thd_amplitude.png)

- The specification's THD row holds at 20 mVpp. This run gives -51.52 dB at tt, as does the thd bench
  of the sign-off run, whose worst corner is slow_cold at -50.31 dB.
- THD reaches -40 dB at 45.3 mVpp of input. At 20 mVpp the output is 3.9 times the input (11.84 dB),
  and from 50 mVpp on the gain compresses.
- A second channel fed by the first, as in the planned fourth-order section, sees the first's output.
  To keep the second channel at -40 dB, the first channel's input must stay under 11.5 mVpp. This is
  taken from the simulated output amplitude, since two channels in cascade have not been simulated.
- A higher Q raises the in-band gain (about Q^2 times C1/CT at the peak) and so lowers these input
  limits. That was not simulated here.
- THD against amplitude was simulated at tt only. The THD rows at 20 mVpp hold at every corner.

### Load and source
Each output may carry 1 pF to 13.5 pF. Into the fixture's 13.45 pF the followers' -3 dB frequency is
95.0 to 111.1 kHz at code 0 of range 0 and 238.1 to 296.5 kHz at code 31 of range 1 over the corners,
and into 1 pF it is 1.82 to 2.11 MHz and 4.54 to 5.52 MHz (follower bench, **extracted**, the sign-off
run). The model's fit of their block simulation puts their two poles at 481 to 511 kHz with a Q of
0.19 to 0.21 in range 0, and at 1179 to 1286 kHz with a Q of 0.19 to 0.22 in range 1 (**model**, the
sign-off run). A load heavier than 13.5 pF lowers the followers' bandwidth, and the top of range 1
loses gain first. The source must be 1 kohm or less, as in the fixture, which puts a pole near 12 MHz
with C1.

### What is not covered
- The two-channel fourth-order section (design review of the modes, M1 and M2) is not built. Its
  figures will come with it.
- The tables are not yet made again from a sign-off with every block extracted (the paragraph on the
  runs).
- Loads between 1 pF and 13.45 pF are not run by any bench, only the two ends of the range.
- Power-down is simulated at two codes, code 0 of range 0 and code 31 of range 1. An edge of pd while
  the range bit or a code changes was not simulated.
- The mismatch row is at tt only, on one code, with 30 samples.

## 7. Layout of the core

![c4_core layout](c4_core_layout.png)

c4_core with its CMFB is drawn by `layout/c4_core.tcl` (Magic, with the kit's device generators) and
measures 328.3 x 300.1 um, or 98,523 um2 (`signoff run signoff/c4_core.toml` of the sign-off run). It
holds:
- C1, C2 and Cout of both halves in one common-centroid 9 x 7 array of 28.5 um MIM units, with C2 at
  its centre and 32 dummy units around it;
- the transistor pairs in one row under the array, interdigitated, with dummies.

The c4_core part of the sign-off run passes DRC (no violation), LVS (86 devices and 12 ports match) and
PEX (1,465 fF of wiring in 51 capacitors, capacitance only). The core's own row, f0 of code 0 of
range 0 with ideal bias currents, reads 850.9 Hz at tt, 777.4 Hz at slow_cold and 941.0 Hz at fast_hot
(**extracted**, limit 1000 Hz). The planted layout fault c1n_on_vxp is caught by LVS. The picture is
drawn by `make layout-png` (`layout/plot_layout.py`) from the same script, whose layout is unchanged
since the core was first drawn. The other blocks' pictures, `bias_ref_layout.png`,
`dac_i1_layout.png`, `dac_i4_layout.png` and `out_buffer_layout.png`, come from the same command; their
figures are in the design notes, one section a block.
