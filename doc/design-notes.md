# Espira: design notes

Each design failure met on the way: what failed, its cause, the fix. Where a figure is given, the run
that made it is named. "Core sweep" means an exploration of the core alone with ideal bias currents
(1.1 nA x (n1 + 1) into each vx, 2 x 1.22 nA x (n4 + 1) into vs and each CMFB tail, vcm ideal at 0.25 V,
PTAT scaling by temperature), on hand SPICE of the core before it was drawn in xschem, at the corner
named; those scripts were scratch work and are not kept. "Device sweep" means single devices with a
diode-connected copy setting the current, and "DAC block runs" the bias chain and DACs alone with
outputs held at fixed voltages (hand SPICE, then the xschem netlists), both scratch work at the
corners named. Every other figure comes from `signoff sim signoff/espira.toml BENCH --corner CORNER`
on the xschem schematic netlists.

## Sizing the core against the plan

### M3 load in thin oxide: A = gm4/go near 80, not 150
- Failed: core sweep, tt, code (0, 5) of range 0: the highest Q near 2 kHz was 3.16 with a 55 fF MIM C2,
  because the effective C2 was about 0.4 pF. The operating point gave gds3 = 2.7 nS against
  gds4 = 0.12 nS at 7.3 nA, so A = gm4/(gds4 + gds3) = 80.
- Cause: the kit's sg13_lv_nmos has an Early voltage of only 1 to 5 V at Vds = 0.25 V for every size
  tried (W/L from 0.5/20 to 4/4, 1.2 to 120 nA; device sweep at tt, slow_cold and fast_hot), and
  vout sits at 0.25 V, so no length cures it and there is no room for a cascode.
- Fix: M3 and the CMFB diode are sg13_hv_nmos (Early voltage 20 to 60 V at Vds = 0.25 V, same sweep).
  The hv diode sits at 0.3 to 0.7 V, so the CMFB pairs became long and narrow (W/L 0.5/8) to keep
  their tail node 0.1 V above it at fast_hot. The plan names sg13_lv for C1, C2, M4 and M1 only.
  Figure now: `loopgain`, tt: A = 1053 at code 0 of range 0 (final sizes and vcm).

### Thin-oxide load leaked at fast_hot and the CMFB lost vout
- Failed: core sweep, fast_hot, code 0: vout at 0.143 V with the CMFB's gate node at 0.004 V, Q 1.98.
- Cause: an lv NMOS load of W/L 1/8 at Vgs = 0 leaks more than I4 (1.4 nA) at 70 C on ff.
- Fix: superseded by the hv load above, whose threshold keeps it off at Vgs = 0.

### M1 and M4 at W/L >= 20 (the plan's headroom rule): Vsd4 too small at fast_hot
- Failed: core sweep, fast_hot, code 0, with M4 8u/2u and M1 4u/1u (W/L 4 already): Vsg1 = 0.054 V,
  Vsd4 = 0.10 V, Q 1.77 instead of 2.07 at tt; the second review's case 2 predicted it.
- Cause: Vsd4 = Vsg1 + Vsg4, and wide devices in weak inversion at 70 C on ff need almost no Vsg.
- Fix: M4's well at vdd (body effect raises Vsg4 where vs is low, at low codes, and fades where vs
  is near vdd, at high codes), first with M4 2u/2u and M1 2u/1u; the widths then grew for the stack
  (next note). Figure now: `headroom`, fast_hot: Vsd4 0.246 V at I1 code 0, I4 code 4 (doc/design_review.rst).

### The stack at slow_cold, range 1 code 31: vout's common mode 100 mV under vcm (DR-4, DR-5)
- Failed: `cm`, slow_cold, with M4 2u/2u, M1 2u/1u, C1 10.6 pF and hv loads 4u/8u: vout's common
  mode -101.9 mV from vcm at code 31 of range 1, and `cmloop` found a loop gain under 1 at 1 Hz there.
- Cause: Vsg1 + Vsg4 of narrow devices at about 300 nA on ss at 0 C leaves the tail DAC with less
  than its 80 mV of compliance, so the tail current falls below the loads' 2 I4.
- Attempts (each `signoff sim signoff/espira.toml cm --corner slow_cold` and `headroom --corner
  fast_hot`, schematic, C1 13.8 pF, hv loads 4u/8u):
  1. M4 4u/2u, M1 4u/1u: -67.4 mV; Vsd4 at fast_hot 0.323 V.
  2. M4 8u/2u, M1 8u/1u: -38.4 mV; 0.283 V.
  3. M4 16u/2u, M1 16u/1u: -16.5 mV (within the project's 25 mV); 0.246 V; `cmloop_hi` at
     slow_cold still finds the loop gain 0.98 at 1 Hz, so no phase margin can be taken.
  4. M4 32u/2u, M1 16u/1u: -51.3 mV (worse: the wider M4's body effect and capacitance); reverted.
  5. Attempt 3 with vcm lowered by about 25 mV (bias_ref's vcm diode MA 3u/4u to 6u/4u: vcm 0.221 V
     at fast_hot, 0.246 V at tt, 0.257 V at slow_cold): -6.4 mV; Vsd4 at fast_hot 0.249 V;
     `cmloop_hi`, slow_cold: phase margin 136.6 degrees with a loop gain of only 2.5 dB at 1 Hz.
- Kept: attempt 5. Code 31 of range 1 at slow_cold lies at 137 kHz, beyond the 64 kHz range; the
  coverage bench lists range 1 codes 26 to 31 as saturated at slow_cold (code 19 onwards before
  attempt 5). The low vcm costs little: A at code 0 of range 0, fast_hot, 294 (295 before).

### M3 at 2u/4u: A = 94 at code 31 of range 1
- Failed: `loopgain`, slow_cold: A = 94 at code 31 of range 1 (gds3 37 nS against gds4 5.7 nS at
  about 300 nA), tt 132, fast_hot 106.
- Fix: M3 and the CMFB diodes 4u/8u (same W/L, twice the length): `loopgain` at that code, with the
  final sizes and vcm, 368 (slow_cold), 334 (tt), 223 (fast_hot).

### Code 0 too close to 1 kHz at fast_hot, then the Q window too coarse at fast_hot
- Failed: core sweep, fast_hot, with the plan's C1 15 pF and Cout 3.6 pF: code 0 of range 0 at
  965 Hz (3.5% margin). With C1 17.5 pF: 2 kHz window at fast_hot held only (3, 0), (4, 0), (1, 1),
  (0, 3), (0, 4): lowest Q 1.07, above 1.
- Cause: the MIM corner alone moves f0 by 1.22 between slow_cold and fast_hot, and f0 grows with
  sqrt((n1 + 1)(n4 + 1)), so at fast_hot the window holds few codes; at small n4/n1 Q follows
  sqrt(r CT/CO), so the lowest Q needs a lower CT/CO.
- Fix, first: C1 10.6 pF (4 x 42 um x 42 um) and Cout 5.0 pF (58 um x 58 um), CT/CO near 2.1, and
  C2's MIM part 25 fF (4 um x 4 um; the rest of C2, Cgd4, M1's gate and CT/A, dominates). With the
  real DACs this gave `qrange`, fast_hot: q_hi_2k 3.23, with no code of Q >= 3.3 in the window
  (DR-9), and code 0 at 921 Hz.
- Fix, kept: C1 13.8 pF (4 x 48 um x 48 um), Cout 5.0 pF: CT/CO near 2.8 raises Q at the window's
  top and the lower unit f0 lets more codes into each window at fast_hot. `qrange`, fast_hot:
  q_lo_2k 0.67, q_hi_2k 4.00; `coverage`, fast_hot: code 0 at 804 Hz. The diagonal's Q is about 1.7,
  not 2; the "Q nearest 2" codes lie off the diagonal (n4 > n1), which the rows allow. MIM per half:
  18.8 pF, about 12,600 um2.

## The code grid (design review of the first cut, R1)

### MIM units of at most 30 um
- Failed: the first cut drew C1 as 4 units of 48 um and Cout as one of 58 um; the kit's generator
  draws a cap_cmim of at most 30 x 30 um (tool notes, trial layout), and the kit's MIM mismatch
  ignores m, so copies made with m would share one draw.
- Fix: C1 is 11 separate units of 28.5 um (13.45 pF), Cout 4 such units (4.89 pF); the fixture's
  load likewise (11 separate units). C2 stays one 4 um unit (its MIM part, 25 fF, is a fraction of
  the C2 that sets Q, design review of the first cut, "Checked and found sound").

### First steps of 41% and 22% at the foot of each range
- Failed: with I = (n + 1) Iu in both DACs, `coverage` (tt, schematic) gave r0_worst_miss_pct 10.06
  and r1_worst_miss_pct 9.85, and `qrange` (tt) q_worst_miss_2k_pct 23.2, q_worst_miss_16k_pct 23.4;
  the design review of the first cut found 1 kHz 13% from any code at fast_hot.
- Cause: f0 follows sqrt(I1 I4) and Q the ratio I4/I1, so the first code steps change f0 by
  sqrt(2) and Q by up to a factor of 2.
- Fix: an always-on offset in each DAC, I1 = (n1 + 3)/3 Iu1 and I4 = (n4 + 2)/2 Iu4 (architecture
  plan, section 'Codes'), the 5 binary-weighted bits kept: each unit leg carries an LSB (Iu1/3 or
  Iu4/2), code 0 keeps three and two LSBs, so the 1 nA rule holds at code 0 as before (Iu1 1.16 nA,
  Iu4 1.22 nA at 27 C; the vbp1 diode is 57 LSB legs, the vbp4 diode 18 double legs, each a separate
  instance). `dac`, tt: code 0 1.164 nA and 1.226 nA, code 31 within 0.7% of 34/3 Iu1 and 33/2 Iu4;
  fast_hot: off legs 0.23% and 0.22% of the code-0 current. C1 and Cout were kept: the estimate
  (f0 of the diagonal and the current ratio, from the first cut's own runs) put code 0 of range 0
  under 900 Hz at fast_hot and code 31 above 9 kHz at slow_cold, and the runs confirm it.
- Figures (`signoff sim signoff/espira.toml coverage|qrange --corner C`, schematic):
  coverage r0/r1 worst miss 5.00/4.90% (tt), 5.01/4.89% (fast_hot), 5.00/4.90% (slow_cold), the worst
  between diagonal codes 7 and 8 (only simulated codes count); range 0 from 838 Hz (fast_hot) to
  9186 Hz (slow_cold), range 1 from 6599 Hz (fast_hot) to 68.4 kHz (slow_cold). qrange worst Q miss at
  2/16 kHz 5.09/5.08% (tt), 6.94/6.90% (fast_hot), 7.09/5.48% (slow_cold); q_hi_2k and q_hi_16k at
  fast_hot 3.87 and 3.90 (stretch rows q4: missed there, 4.38 and 4.29 at tt).

### Q reaching 4 at fast_hot (stretch rows q4_2k, q4_16k): attempts
The highest Q of each window is the code with I1 at code 0 and the largest I4 whose f0 still lies
under 1.1 times the target, so it is set by code 0's f0 at fast_hot against the window's top.
1. The offset-DAC grid on the extracted core (`signoff sim signoff/espira.toml qrange --corner
   tt,slow_cold,fast_hot`, extracted c4_core): q_hi_2k 3.986 (n1 0, n4 12, 2152 Hz), q_hi_16k 3.980
   (n1 0, n4 13, 17305 Hz) at fast_hot, against 3.875 and 3.904 on the schematic; the next codes,
   about 2228 Hz and 17873 Hz, lie 1.3% and 1.5% over the windows' tops.
2. C1 of 12 units (and the fixture's load likewise) with the unit currents raised to hold f0 (vbp1
   diode 55 legs, vbp4 diode 17), so that CT/CO and with it every Q rise by about 4%: `qrange
   --corner fast_hot --schematic` gave q_hi_2k 4.065 and q_hi_16k 4.081, but q_worst_miss_2k_pct
   9.28 (Q 1.000 between n1 11 n4 0, Q 0.865, and n1 10 n4 1, Q 1.093), against 6.94 before: the
   locked row q_steps_2k would keep 0.7% of margin for a stretch row. Not kept (scratch worktree,
   not committed); coverage at slow_cold was unchanged (range 1 up to 68.4 kHz).
3. Attempt 3: code 0's f0 lowered through Iu1 alone (more legs in the vbp1 diode MP1, and in its
   series switches MP1S), on the grid of the foot. A scratch script outside the repository took the
   committed model maps (sign-off run of 0b8fa0c), interpolated log f0, log Q and gain in log I1 and
   log I4 as for the grid of the foot, and scaled every I1 by 54/L. Its figures are the model's, the
   gain scan as the model bench makes it (lowest and highest over the three corners):

   | vbp1 legs, C2 MIM | q_hi 2k / 16k, fast_hot | gain scan | range 1 top, slow_cold | smallest branch, slow_cold |
   |---|---|---|---|---|
   | 54, 4 um (today) | 3.900 / 3.865 | 10.54 to 13.30 dB | 66.49 kHz | 1.114 nA |
   | 56, 4 um | 3.955 / 3.917 | 10.84 to 13.67 dB | 65.32 kHz | 1.074 nA |
   | 57, 4 um | 4.069 / 4.011 | 10.99 to 13.82 dB | 64.76 kHz | 1.055 nA |
   | 58, 4 um | 4.095 / 4.036 | 11.14 to 13.97 dB | 64.22 kHz | 1.037 nA |
   | 54, 2 um | 3.984 / 3.947 | 10.58 to 13.36 dB | 66.66 kHz | 1.114 nA |
   | 56, 2 um | 4.042 / 4.002 | 10.89 to 13.73 dB | 65.49 kHz | 1.074 nA |

   Q reaches 4 from 57 legs, but the gain scan then passes its 13.6 dB. Its highest gain is the
   1 kHz code n1 0 n4 1, whose Q rises with I4/I1. Range 1's top at slow_cold also falls to
   64.8 kHz, and the transistors read 0.7% under the model there. Adding vbp4 legs holds the gain
   but takes range 1's top under 64 kHz (57 and 22 legs: 63.4 kHz, model). The other candidate was C2's MIM
   part at the generator's smallest size, 2 um instead of 4 um (schematic and layout/c4_core.tcl;
   DRC and LVS passed). The model's C2 at code 0 falls from 71.0 to 54.4 fF at fast_hot. That raises
   Q where gm4/gm1 is large and leaves f0 where it is. The rows marked "2 um" come from maps that
   the model bench wrote with that change (`signoff sim signoff/espira.toml model --corner C`, each
   corner). On the transistors, `qrange --corner fast_hot` gave 3.969 and 3.961 with C2 alone.
   With C2 at 2 um and 56 legs the transistors (extracted c4_core) gave, each from
   `signoff sim signoff/espira.toml BENCH --corner C`:
   - qrange: q_hi_2k 4.023 (n1 0 n4 13) and q_hi_16k 4.015 (n1 0 n4 14) at fast_hot, 4.484 and
     4.378 at tt, 4.899 and 4.728 at slow_cold. At fast_hot q_lo was 0.853 and 0.828, the worst
     Q miss 7.01% and 7.00%, and the DR-9 counts 2 and 5 (2 kHz) and 3 and 6 (16 kHz).
   - model: scan_gain_max 13.72 dB (fast_hot) and 13.67 dB (tt), both over 13.6 dB and both at the
     1 kHz code n1 0 n4 1 of range 0. scan_gain_min was 10.89 dB (slow_cold).
   - gain, tt: 11.74 to 13.63 dB. coverage: 937 Hz and 7385 Hz at the bottom (fast_hot), 8573 Hz
     and 65.03 kHz at the top (slow_cold), worst miss 7.10% (fast_hot). branches, slow_cold:
     1.074 nA (M1).
   Item 3 as written (57 legs, C2 of 4 um) gave `qrange --corner fast_hot` 4.047 and 4.023, and
   `model --corner tt` scan_gain_max 13.76 dB. Not kept. Each candidate that reaches 4 misses the
   gain scan, and the Q rows would be met by 0.4 to 0.6% at 16 kHz. The design files were reverted.
   Q at the window's top follows 1/Iu1 at fast_hot. The foot's gain at Q of 2 rises with Iu4/Iu1,
   and range 1's top at slow_cold falls with Iu1 Iu4. Whole legs and the smallest MIM leave no
   setting where all three hold.
The stretch rows stay pending with the figures of the sign-off run of 0b8fa0c.

### Gain at Q of 2 at the foot held by luck (review of the built channel, B1 and B7)
- Failed: with I1 = (n1 + 3)/3 Iu1 and I4 = (n4 + 2)/2 Iu4 the Q-nearest-2 code at 1 kHz (range 0)
  and at 8 kHz (range 1) had Q 1.80 and gave 10.03 dB at tt (sign-off run of 19ebe1c). With every
  f0 of the slow_cold map moved by 2.2% the model gave 9.86 dB.
- Cause: the 10% window spans a ratio of 1.222, and the first step of the I4 DAC with an offset of
  2 legs is sqrt(3/2) = 1.225 in f0. Only the n4 = 0 column of codes lies in a foot window, and the
  diagonal's Q there is 1.72 to 1.81, because I4/I1 along the diagonal starts at 1.
- How the grid was chosen: the committed maps of the sign-off run of 19ebe1c give f0, Q and gain of
  1024 current pairs a range at each corner, and f0 and Q depend on the two currents alone. A scratch
  script interpolated log f0, log Q and gain bilinearly in log I1 and log I4, evaluated a code law
  (offsets k1 and k4, unit currents) at the three corners, and scanned every f0 over 0.95 to 1.05
  for the eight Q-nearest-2 codes. It reproduced the plan's estimate (k1 = k4 = 3, Iu4/Iu1 25%
  higher, f0 3% higher: 10.75 to 13.56 dB). The targets that matter pull apart:

  | candidate (k1, k4, vbp1 legs, vbp4 legs) | scan gain (dB) | worst coverage miss | range ends (Hz) |
  |---|---|---|---|
  | 3, 3, 57, 22 (ratio +22.7%, f0 as today) | 10.59 to 13.41 | 5.4% | 906, 8302, 7150, 63355 |
  | 3, 3, 55, 21 (ratio +24.1%) | 10.68 to 13.49 | 7.1% | 944, 8648, 7449, 65871 |
  | 3, 3, 54, 21 (ratio +21.8%) | 10.52 to 13.29 | 7.1% | 953, 8727, 7518, 66461 |
  | 3, 3, 56, 21 (ratio +26.3%) | 10.83 to 13.64 | 7.1% | 936, 8571, 7382, 65296 |
  | 4, 3, best of a scan of ratio and level | at best 10.72 to 13.16 | 5.6% | range 0 starts at 1003 Hz or above |

  The range ends are the lowest f0 at fast_hot and the highest at slow_cold of each range (targets
  970, 8240, 7760 and 65900 Hz). A continuous scan of the ratio and level (k1 = k4 = 3) gave at best
  10.61 to 13.37 dB at a ratio of 1.23, which whole legs of one diode cannot make. k1 = 4 with k4 = 3,
  k1 = 3 with k4 = 4 and k1 = k4 = 4 put code 0 above 1000 Hz at fast_hot wherever the top of range 1
  reached 64 kHz at slow_cold.
- Fix: both offsets are 3 whole legs (the I4 DAC's always-on part grows from 2 to 3 double units on
  each output), the vbp1 diode has 54 legs instead of 57 and the vbp4 diode 21 instead of 18. So
  Iu1 = 1.227 nA and Iu4 = 1.578 nA at 27 C (`dac`, tt: 1.228 and 1.577 nA), every f0 rises about
  5.6% through the currents (no capacitor changes, so the drawn core stays as it is), and Iu4/Iu1 is
  21.8% above the first cut's.
- The worst coverage miss stays near 7.1% (target 7%, limit 10%). It lies between code 0 and the
  first codes at fast_hot, a step of sqrt(4/3) = 1.155 in f0 that no other code falls into, so it is
  (1.155 - 1)/(1.155 + 1) = 7.2% wherever code 0 sits under 1 kHz. We keep it as the target's best
  figure.
- Figures of the sign-off run of 0b8fa0c (`make signoff`, extracted c4_core, the other blocks
  schematic with the wire-load estimates), against the plan's targets for the transistors:

  | target | figure, worst corner | before (sign-off run of 19ebe1c) |
  |---|---|---|
  | peak gain of the eight Q-nearest-2 codes, model scan over f0 x 0.95 to 1.05: 10.4 to 13.6 dB | 10.54 (slow_cold) to 13.30 dB (tt) | 9.86 to 12.69 dB (scratch scan of the committed maps) |
  | the same on the transistors (locked: 10 to 14 dB) | 10.53 (slow_cold) to 13.26 dB (tt) | 10.03 to 12.64 dB |
  | worst coverage miss: 7% or less | 7.10% (range 1, fast_hot), missed by 0.1% | 5.01% |
  | worst Q miss at 2 and 16 kHz: 8% or less | 6.99% (16 kHz, fast_hot) | 7.07% |
  | range ends 3% inside: 970, 8240, 7760, 65900 Hz | 951, 8707, 7501, 66006 Hz | 820, 9028, 6459, 68144 Hz |
  | every core branch at code 0, slow_cold: 1.05 nA or more | 1.114 nA | 1.055 nA |
  | DNL of each DAC: 0.5 LSB or less | 0.005 LSB (I1) and 0.010 LSB (I4), fast_hot | not measured |

  The coverage target stays missed by 0.1%, for the reason above, after the attempts in the table of
  candidates (7.08% at best with k1 = k4 = 3; 5.6% only with k1 = 4, which fails the range ends).
  The model's largest f0 error is 0.73% (slow_cold).
- Cost: the lowest Q in the 2 kHz window rises with Iu4, so the DR-9 count of codes with Q <= 0.9 at
  fast_hot is 2, the least that its row allows (`qrange --corner fast_hot`: (11, 0) has Q 0.90, 0.897 in the model, and
  (12, 0) Q 0.866, and q_low_2k is 0.866 against its limit of 1). A vbp4 diode of 22 legs would give
  a third code but takes the scan's lowest gain to 10.29 dB, under its target. The highest Q of the
  2 and 16 kHz windows at fast_hot falls with it, from 3.987 to 3.887 and 3.878, so the stretch rows
  of Q reaching 4 miss by more than before (locked limit of q_high 3, met with 0.88 of margin).

## Bias chain and DACs

### Thin-oxide NMOS chain: code-0 current 2.5 times nominal at fast_hot
- Failed: DAC block runs (hand SPICE, before the xschem cells): with lv NMOS chain devices of 64 to
  100 um2 the code-0 current was 2.46x nominal at fast_hot, 0.87x at slow_cold, 1.08x at tt.
- Cause: long lv NMOS here need only 0.02 to 0.1 V of Vgs at fast_hot, their drain current rises 54%
  from Vds 0.1 to 1.2 V at tt, and their gate leakage (193 pA per 100 um2 at fast_hot) loads the
  diode: the off x7 legs alone drew about 1.3 nA each from ibias.
- Fix: the whole chain (ibias diode and every mirror leg) is sg13_hv_nmos. Its mismatch coefficient
  is larger, so a 0.5 mV device needs about 200 um2 (DR-6); the chain holds about 4,600 um2 of NMOS.

### Iu1 at exactly 1.1 nA leaves no room for mismatch at 0 C
- Failed: `dac`, slow_cold: the I1 DAC's code-0 output was 1.002 nA (0.2% over the 1 nA rule), and
  the chain's mismatch (sigma about 2.1% at code 0, 200-sample Monte Carlo of the DAC block, tt) would
  put about half of all parts under it.
- Fix: the vbp1 diode is 19 unit legs, not 20: Iu1 = 1.16 nA at 27 C, 1.054 nA at 0 C
  (`branches`, slow_cold: 1.054 nA).

### A single NMOS diode for vcm moved 0.19 V over the corners
- Failed: DAC block runs: one lv diode at 3 nA gave vcm 0.245 V (slow_cold), 0.155 V (tt), 0.059 V
  (fast_hot).
- Fix: vcm = Vgs of an hv diode less Vgs of an lv follower, both fed from the reference: 0.248 to
  0.278 V over the three corners; then 25 mV lower for the stack at slow_cold (above): 0.221 V
  (fast_hot) to 0.257 V (slow_cold), from `cm`.

## The output follower (design review of the first cut, R2)

The follower keeps MF, a PMOS source follower with its well at its source, and gets its output
conductance from shunt feedback: MF's drain current into a node X with an hv diode MD (2u/0.5u, about
11 nA) and a sink MS (lv 0.5u/8u x 4, 0.12 to 0.15 uA, gate line vbnb from one shared branch in
bias_ref), mirrored x20 by MSH onto the output, which sinks the load's current (0.24 to 0.27 uA); MB
(3.6u/2u) pulls up 0.41 uA. Output conductance about gm(MF) x (1 + 25 dB of loop gain). Both
followers and the vbnb feed draw 0.845 uA at tt (first cut 0.90 uA), within the 1 uA budget.
Figures on the schematic, `signoff sim signoff/espira.toml BENCH --corner C` (the follower's branch):
peak gain of the 64 kHz code 11.84 dB (tt), 11.89 (slow_cold), 11.99 (fast_hot), against 10.54 dB
(tt) with the first cut's follower; thd64 -52.8, -51.7, -53.9 dB; idd 1.508, 1.637, 1.335 uA; at tt
thd -51.19 dB and noise 160.65 uV. Scratch decks on the committed netlist (not benches of the
project): -3 dB at 684 kHz (tt), 622 kHz (slow_cold), 708 kHz (fast_hot) into 13.45 pF, peaking at
most 0.06 dB; loop gain 24.8 to 25.2 dB, unity at 401 to 420 kHz, phase margin 64 to 73 degrees. With
the extracted core: 64 kHz code 12.01 dB at fast_hot, 11.85 dB at slow_cold; thd64 -51.5 (slow_cold)
and -52.8 dB (fast_hot).

Not kept (scratch runs at code n1 29 n4 28 of range 1):
- Bias that follows rng: 0.9 uA a follower gives a pole of 240 to 245 kHz, 1.35 uA with MF 16u/0.5u
  414 to 435 kHz: about 2.7 uA for both followers in range 1, where idd is measured.
- A PMOS flipped follower: MF sits in triode (Vsd 1 to 14 mV) on a 0.25 V input; gain -12.5 to
  -53.3 dB.
- Class AB: not simulated; by hand it at most doubles gm per current (about 330 to 370 kHz at tt),
  and a complementary follower cannot sit on a 0.22 to 0.26 V input without a level shifter.
- A super source follower without the diode at X: 7.7 dB of peaking at tt, 8.4 dB at slow_cold,
  near 2 MHz.
- A resistor sink at X: the pole falls to 261 kHz at fast_hot.

Failures on the way:
- An lv NMOS diode at X: X at 0.064 V at fast_hot, the sink in triode, the pole at 440 kHz (lv NMOS
  need only 0.06 to 0.10 V at 10 nA on ff at 70 C). Fix: the hv diode and shunt.
- MF 0.5u/1u: 0.2 dB of DC loss from its output conductance. Fix: MF 2u/8u (0.07 to 0.10 dB).
- A sink bias branch inside each follower: noise 236.5 uV (`noise`, tt), 47% of the output noise
  power from that branch (ngspice's per-device summary). Fix: one vbnb branch for both followers,
  whose noise reaches both outputs alike (164.4 uV), then MF 2u/8u (160.65 uV).
- MD and MSH 4u/1u: 1.3 to 2.0 dB of peaking; a shunt ratio of 25 or 30: 1.1 and 2.4 dB at
  fast_hot. Not kept.
- THD at the 64 kHz code rose from -56.3 dB (the first cut's follower at the same code, scratch) to
  -52.8 dB (tt): the old follower's 139 kHz pole filtered the core's third harmonic; the new one
  passes the core's own -53.1 dB.

### The follower's own loop (review of the built channel, B2)
The bench `follower` breaks the loop at x, between MD's gate and drain and MSH's gates, in a copy of
out_buffer that only Xbufp uses, and runs the whole channel at code 0 of range 0 and code 31 of range
1 with the fixture's load.
- Failed: voltage injection alone at x read 90.4 to 90.7 degrees. MD drives x at about 3 Mohm
  (1/gm at 11.8 nA, tt) while MSH's gates are about 48 fF of the 55 fF on x, so |Zs/Zl| is 0.31 at
  the unity-gain frequency (0.26 at slow_cold, 0.39 at fast_hot), far from the small ratio that
  voltage injection needs. At out the driving side (MSH and MB, about 6.6 Mohm at DC) is far above
  MF's source (about 0.5 Mohm), so no point of the loop suits one injection.
- Fix: voltage and current injection at the same point, combined as T = (Tv Ti - 1)/(Tv + Ti + 2),
  which holds whatever the impedances (espira.extract.double_injection). The DC loop gain matches an
  estimate from the operating point's gm and gds within 0.01 dB at every corner and code. A 2 mV
  step at code 31 of range 1 (scratch deck, not kept) gave a pole pair of 676 kHz with Q 0.696 at tt,
  against 672 kHz with Q 0.696 from a two-pole fit of the injected loop gain. Probing Xbufn instead
  of Xbufp gave the same margin within 0.001 degrees. cmloop's own break, checked the same way,
  agrees with its voltage injection (|Zs/Zl| under 0.01 at ng).
- Figures (`signoff sim signoff/espira.toml follower --corner C`, before the wire-load estimates;
  code 0 of range 0 and code 31 of range 1):

  | corner | phase margin (deg) | unity gain (kHz) | DC loop gain (dB) | -3 dB into the load (kHz) |
  |---|---|---|---|---|
  | tt | 70.49 and 70.25 | 403.0 and 404.9 | 25.11 and 25.15 | 680.8 and 685.8 |
  | slow_cold | 73.89 and 73.72 | 385.4 and 386.9 | 25.16 and 25.18 | 619.7 and 623.9 |
  | fast_hot | 66.34 and 66.12 | 403.4 and 404.7 | 24.81 and 24.84 | 706.0 and 709.4 |

  With the wire-load estimates (5 fF on x) tt gives 69.29 and 69.06 degrees.

### Light loads and the range-0 bias (review of the modes, M3)
The follower above was proven only into the fixture's 13.45 pF. Its loop has two poles, the load pole
gm(MF)/CL at out and gm(MD)/Cx at x. Into 13.45 pF the load pole is far below x's and dominant, but a
lighter load moves it up onto x's pole, which sat near 0.3 MHz (MD at 11 nA, or 2.8 nA in range 0 at
F = 1/4, against about 55 fF of MSH gates). The redesign keeps the load pole dominant down to 1 pF by
making x small and fast, and gives up some loop gain for it. The sizes below replace those given
above; the schematic's notes give each device's reason.

| device | before | now |
|---|---|---|
| MB | 3.6u/2u | 9 copies of 0.4u/2u (MPB's own size) |
| MF | 2u/8u | 1u/4u |
| MSH, MD | 20 and 1 of 2u/0.5u hv | 8 and 1 of 2u/0.45u hv |
| MS | 4 x 0.5u/8u | unchanged |
| Cwx (wire estimate on x) | 5 fF (50 um) | 3 fF (30 um, for 9 fingers instead of 21) |

At tt in range 0 the follower carries 124 nA in MB, 44 nA in MF, 9 nA in MD, 80 nA in MSH and 35 nA in
MS; in range 1 four times that (0.50 uA in MB). x holds about 10 fF, so its pole lies near 4 MHz in
range 0. The loop gain is 17.7 to 17.8 dB at every corner and code (25 dB before).

Results (`signoff sim signoff/espira.toml follower --corner C`, schematic netlists):

| figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| margin into the fixture, code 0 of range 0 and code 31 of range 1 (deg) | 93.8, 94.9 | 94.2, 95.2 | 93.4, 94.6 |
| margin into 1 pF, same codes (deg) | 68.3, 73.6 | 70.3, 75.7 | 66.1, 71.7 |
| peaking into 1 pF, same codes (dB) | 0.27, 0.00 | 0.13, 0.00 | 0.48, 0.02 |
| -3 dB into the fixture, code 0 of range 0 (kHz) | 104.4 | 93.6 | 117.3 |
| -3 dB into the fixture, code 31 of range 1 (kHz) | 266.6 | 237.3 | 297.3 |

No peaking is seen into the fixture at any corner. Scratch runs of the bench's own measurement with 2,
3, 5 and 8 pF of cap_cmim (tt and fast_hot, both codes) gave margins of 77 to 93 degrees and no peaking,
so 1 pF is the worst load of the range. Note that the 1 pF cap_cmim is 0.9 pF at the bcs corner of
fast_hot, which is why fast_hot peaks most.

The other benches on the same netlists, `signoff sim signoff/espira.toml BENCH --corner tt`: gain
11.37 to 13.25 dB (the lowest is now the 64 kHz code), thd -51.72 dB, thd64 -55.25 dB, noise 168.2 uV,
idd 1.648 uA, model f0 error 0.44% with scan_gain_min 10.605 dB. At slow_cold, gain 10.41 dB (the 8 kHz
code of range 1) and model scan_gain_min 10.424 dB, f0 error 0.73%. THD of 20 mVpp at the Q-nearest-2
code near 8 kHz of range 0, from a scratch copy of the thd bench with that target (not a bench of the
project): -52.19 dB at tt, -50.86 dB at slow_cold, -54.15 dB at fast_hot.

Failures on the way (scratch runs of the bench's measurement on variant netlists, not kept):
- The old follower at F = 1/4, tt: into 1 pF 27.3 and 23.9 degrees with 7.1 and 8.2 dB of peaking
  (code 0 of range 0, code 31 of range 1), into 3 pF 38.3 and 40.4 degrees with 4.4 and 3.9 dB.
  Cause: x's pole sat below the loop's unity gain at light loads. Fix: the small x above.
- A shunt ratio of 5 with minimum-size MD and MSH (0.3u/0.45u) was stable (84 degrees into 1 pF) but
  gave only 70.9 kHz into the fixture in range 0 (tt): 12.9 dB of loop gain. Fix: ratio 8.
- With MD at 0.3u/0.45u, x (MD's Vgs) sat at 0.625 V at slow_cold and left MF 87 mV of Vsd (gds
  167 nS), and the range-0 bandwidth fell to 71.1 kHz. Fix: MD 2u/0.45u (x 0.53 V, Vsd 0.15 V and
  more). An lv diode (0.3u/0.5u) instead put x at 40 mV at fast_hot, MS in triode and the loop gain at
  5.6 dB; not kept.
- With MB a single wide device, MD's current (the difference of MB's and MS's currents over 9) spread
  from 3.0 nA (fast_hot) to 6.0 nA (slow_cold) in range 0, because MS/MB moved from 0.50 to 0.70 over
  the corners, and fast_hot peaked by up to 3.0 dB into 1 pF. Cause: MB's width against MPB's 0.4u
  (narrow-width Vt). Fix: MB built of MPB's own size; MS/MB is then 0.44 to 0.45 at every corner.
- MF 2u/8u: 1.35 dB into 1 pF at fast_hot against 0.85 dB with 1u/4u (MB 8 copies, 5 fF on x). The long
  channel's charge couples out into x.
- Ratios 9 and 10 peak by 0.88 and 2.35 dB into 1 pF at fast_hot.
- A capacitor from out to x was not used. In the two-node model it adds gm(MSH) Cc to the damping
  term but Cc (CL + Cx) to the s^2 term, and into 1 pF the second wins: with 10 fF, Q rises from 0.87
  to 1.09 (tt, range 0).

The follower's DC gain fell with this redesign: range 1 lost 0.22 dB at slow_cold (0.10 dB before),
and the lowest scan gain of the model at slow_cold fell from 10.537 dB (previous follower, scratch run
of the model bench) to 10.424 dB. MF 1.5u/6u, MSH 2u/0.6u, a fifth MS unit and two more MB copies
moved the loss by at most 0.025 dB, the fifth MS unit at 0.88 dB of peaking. The next section mends it.

### MF's drain split from x (DC gain)
At DC the follower gives vout/vin = gm(MF) / (gm(MF) + gds(MF) + gL/(1+T) + gds(MF) gL/((1+T) gx)),
with gL = gds(MSH) + gds(MB), T = gm(MSH)/gx and gx = gm(MD) + gds(MD) + gds(MS). At slow_cold, code 31
of range 1, the follower above had MF at 0.172 V of Vsd (out 0.758 V, x 0.586 V), where its gm/gds
is only 65. The three loss terms were 0.134, 0.089 and 0.003 dB (0.224 dB in all, as the follower
bench prints at 1 Hz), and at code 0 of range 1 0.148, 0.089 and 0.003 dB. So MF's gds was the larger
part, and it was set by x, the hv diode's Vgs. These operating points come from a scratch deck of the
fixture on the schematic netlists, printing gm and gds of each role as the follower bench does.

MF's drain now goes to a node y of its own, where MS sinks its share. A common-gate lv PMOS MC (gate
at vss, 0.5u/0.5u) passes the rest, MD's share, down to x. MC holds y at its own Vsg (0.49 V at
slow_cold), and the diode at x is now lv (0.15u/2u, and MSH 8 copies of it), so x sits at 0.32 V at
slow_cold and 0.06 V at fast_hot, well under y. The loop is unchanged in form (out, MF, y, MC, x, MSH,
out), and the currents are the same, since MD still takes (I(MB) - I(MS))/9. At slow_cold, code 31 of
range 1, MF now has 0.270 V of Vsd and gm/gds 188, and MSH's gm/gds is 121 against 48 for the hv
2u/0.45u unit. The follower bench's loop estimate gains MC's terms (benches/follower.py, dc_loop_gain)
and still agrees with the injections within 0.01 dB.

Results (`signoff sim signoff/espira.toml follower --corner C`, schematic netlists; follower gain at
1 Hz from the bench's own notes; "before" is the follower of the previous section):

| figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| follower gain, code 0 of range 0 (dB) | -0.057 (before -0.115) | -0.051 (-0.139) | -0.084 (-0.108) |
| follower gain, code 31 of range 1 (dB) | -0.090 (-0.184) | -0.084 (-0.224) | -0.125 (-0.176) |
| DC loop gain, same codes (dB) | 18.45, 18.27 | 18.40, 18.18 | 17.89, 18.15 |
| margin into the fixture, same codes (deg) | 94.2, 94.4 | 94.6, 94.8 | 94.5, 94.2 |
| margin into 1 pF, same codes (deg) | 70.2, 69.2 | 72.8, 72.0 | 69.7, 66.7 |
| peaking into 1 pF, same codes (dB) | 0.02, 0.06 | 0.00, 0.00 | 0.07, 0.23 |
| -3 dB into the fixture, code 0 of range 0 (kHz) | 106.4 | 95.0 | 111.1 |

The "before" figures at tt and fast_hot come from the same scratch operating-point deck, which gives the
bench's -0.224 dB at slow_cold. Into 1 pF the margin is now 66.7 degrees or more and the peaking 0.23 dB
or less, against 66.1 degrees and 0.48 dB before, because the lv units are small (0.3 um2 of gate each)
and x holds less than before.

Other benches on the same netlists (schematic): `signoff sim signoff/espira.toml model --corner
slow_cold` gives scan_gain_min 10.557 dB (10.424 dB before) and f0 error 0.67%;
`signoff sim signoff/espira.toml gain thd thd64 thd8k --corner slow_cold -j 3` gives peak_gain_q2_min
10.55 dB at the 8 kHz code of range 1 (10.41 dB before), thd -50.31 dB, thd64 -53.35 dB and thd8k
-50.31 dB. At tt, `signoff sim signoff/espira.toml model noise thd thd64 thd8k idd idd4k powerdown
--corner tt -j 3` gives scan_gain_min 10.698 dB (10.605 dB before), noise 170.16 uV (168.2 uV before,
limit 220 uV for the range-0 row), thd -51.52 dB, thd64 -54.90 dB, thd8k -51.93 dB, idd 1.648 uA,
idd4k 0.380 uA and every power-down row met (0.196 nA in power-down, wake-up 1.19 ms).

fast_hot loses most now, 0.125 dB at code 31 of range 1. There the core's output is low (0.23 V) and
MF's Vsg small, so out sits at 0.61 V, y at 0.38 V and MF has only 0.23 V of Vsd (scratch operating
point, schematic). The gain rows have their widest margin at fast_hot, so this was left as it is.

Failures on the way (scratch runs of the follower bench's own measurement and of the operating point
on variant netlists, loop figures at fast_hot into 1 pF, code 0 of range 0 unless named, DC loss at
slow_cold, code 31 of range 1):
- An lv diode of 1u/1u with MC 1u/0.5u: 0.113 dB of loss, but 2.99 dB of peaking (46.3 degrees) at tt,
  and 2u/2u 4.76 dB. Cause: the lv gates on x (12 fF for eight 1u/1u units against 5.6 fF for the hv
  2u/0.45u) and a current ratio of 12.7 instead of 8 from the short lv channel's DIBL, which raised
  the loop gain to 20.5 dB. Fix: narrow, long units (0.15u/2u: ratio 8.9).
- 0.3u/1u units: 0.105 to 0.109 dB with 0.34 to 0.43 dB of peaking; 0.2u/1.5u 0.095 dB with 0.09 dB;
  0.15u/2u 0.084 dB with 0.07 dB (0.23 dB at code 31 of range 1). Kept the last.
- MC 3u/0.5u: y 25 mV lower and 0.004 dB less loss, but 0.87 dB of peaking against 0.43 dB with
  1u/0.5u. Its Cgs sits on y and slows y's pole. MC 0.5u/0.5u kept.
- MC's well on y (no body effect, y 0.1 V lower): 0.012 dB less loss, but at fast_hot y fell to
  0.168 V at code 0 of range 0, MC's Vsd to 0.109 V (under its Vdsat of 0.124 V) and MS's to 0.168 V.
  Not kept; the well stays at vdd.
- MF 2u/4u or 1.5u/4u: 0.007 to 0.014 dB less loss for 0.17 to 0.51 dB more peaking. Not kept.
- Ratio 9 with 0.2u/1.5u units: 0.0045 dB less loss, peaking from 0.09 to 0.60 dB. Not kept.

### The range-0 fraction F of the follower bias
F stays 1/4 (MNBA 2 of 8 units). The row it is bound by is the bandwidth into the fixture in range 0
at slow_cold. Note that a smaller F also peaks more into 1 pF, since gm(MD) falls with its current
while gm(MF) falls less. Scratch runs with the follower above and a 16-unit split (3.16u units):

| F | -3 dB into the fixture, range 0, slow_cold | peaking into 1 pF, fast_hot | supply, 4 kHz code, 1.2 V, 27 C |
|---|---|---|---|
| 1/8 (1 of 8) | 55.7 kHz | 0.86 dB | not run |
| 3/16 (3 of 16) | 72.5 kHz | 0.65 dB | 0.301 uA (tt) |
| 1/4 (2 of 8) | 93.6 kHz | 0.48 dB | 0.380, 0.379, 0.381 uA (tt, ss, ff process) |

The supply figures are the mean over 4 to 5 ms of a transient of the 4 kHz code (n1 11, n4 13), taken
by a scratch copy of the idd bench; the previous follower at F = 1/4 drew 0.328 uA there (tt). At
F = 1/4 the remaining rows hold with margin: noise 168.2 uV against 220 uV, THD at 8 kHz -50.86 dB or
better against -45 dB.

## Power-down (pin pd)

pd at vdd stops every current from vdd. An hv inverter in bias_ref makes pdb, which opens a series
switch in every chain leg (both parts of each x8 range leg, the follower leg, vcm's sink MNC, the
start-up leg MST and vcm's follower MB). hv PMOS switches pull vbp1, vbp4, vbpb and vbpm to vdd, hv
NMOS switches pull vbnb and vcm to vss, and each out_buffer pulls its output to vss. The reference
keeps flowing into MN0. The figures below come from `signoff sim signoff/espira.toml powerdown
--corner C` (extracted c4_core, the other cells schematic).

### vcm's loop ran on its own pull-down
- Failed: the first cut cut MNC and MST and pulled vcm to vss, and drew 2742 nA in power-down at
  tt, at both codes, with vcm stuck at 56 mV.
- Cause: the pull-down MDCM took the place of MNC as the sink of vcm's self-biased loop (MPD, MPA,
  MA, MB), which then ran at its own level, set by the devices rather than by the reference.
- Fix: vbpm is pulled to vdd as well (MUPM), so MPA and with it MB turn off. That gave 4.2 nA at tt,
  but 15.7 nA at fast_hot, code 31 of range 1, of which 10.9 nA went through MB alone. With vbpm
  at vdd and vcm at vss, the lv MB (0.5u/10u) holds 1.32 V from drain to source at 70 C, and its
  gate va is not held at 0. MB's drain now has a series switch of its own (MSMB), and fast_hot
  draws 4.75 nA.

### The pd edge stopped the transient
- Failed: with a 10 us edge on pd and a 5 us largest step, code 31 of range 1 at tt stopped with
  "timestep too small, trouble with node ibias_src" during the rising edge.
- Cause: not found. A largest step of 1 us, or an edge of 0.1 us, both ran through (scratch runs of
  the bench's deck with `ngspice -b`).
- Edges of 1 us and a largest step of 2 us ran at every corner, until the follower's first redesign:
  then the release at code 31 of range 1 stopped the same way at tt (whole sign-off run of 00bddb7),
  and with a largest step of 1 us the release from the long power-down stopped at slow_cold. A
  10 us edge with a 2 us step stopped too, and trapezoidal integration ran for over 400 s without
  finishing. Each setting fails at some edge and circuit, so no single one can be trusted.
- Fix: each release is its own deck, and one that stops with "timestep too small" runs again with
  the next largest step of 2, 1 and 0.5 us. The bench notes each run again, and fails where all three
  stop. The figures come from a simulation that ran through, so a run again changes no figure's
  meaning.
- The first run of that kind (first step of 5 us, scratch, slow_cold) was voided by signoff, because the
  bench's note quoted ngspice's words. The note now only says that the run was made again, and the
  same scratch run then met every row.

### A short power-down hides the wake-up time
- Failed: after 3 ms in power-down the outputs were back within 5 mV in 0.03 to 0.10 ms. The core's
  outputs keep their charge over 3 ms, so that release is no start-up.
- A transient that starts from the operating point with pd at vdd ran for more than 10 minutes at
  fast_hot, code 31 of range 1, without reaching 1 ms.
- Fix: a second release starts with every node at 0 (uic) and pd high for 2 ms, the state after a
  long power-down. Code 0 of range 0 then wakes in 1.18 ms (tt), 1.41 ms (slow_cold) and 0.84 ms
  (fast_hot), against 2.5 ms. The bench takes the worse release.

### Power-down spent its time in Newton iterations on picoampere branches
- Failing case: the powerdown bench took 136 s at tt in the clean-clone run of e945f93, the last bench
  to end. The short spell of code 0 of range 0 alone took 79 s (`ngspice -b` of the bench's deck,
  scratch): 42869 iterations for 3413 time points, 95% of them in the 2 ms of power-down (about 20
  iterations a point; after release about 3). At four crossings of 1.32 V (ss, typ and wcs, 0 and
  27 C) the same spell ran for over 400 s without an end (Crossings, the run of 50f44e0).
- Cause: in power-down most branches carry picoamperes, and ngspice's absolute current tolerance
  of 1 pA asks each device's current to settle within it; the off and pulled-up hv devices of
  bias_ref chattered below a picovolt on their internal nodes from one iteration to the next. A
  larger iteration limit (itl4 4 or 100), chgtol 1e-12, trtol 20 and vntol 10 uV changed the count
  by under 6%.
- Fix: the bench's transients run with abstol 5 pA (scratch at tt: 6789 iterations, 16 s; 10 pA gave
  13 s). `signoff sim signoff/espira.toml powerdown --corner tt,slow_cold,fast_hot -j 3` took 52 s
  instead of 136 s at tt alone. Each row's figure moved by under 2% against the clean-clone run of
  e945f93: the current 0.197623 to 0.197633 nA (tt), 0.028765 to 0.028739 nA (slow_cold), 4.93257 to
  4.93256 nA (fast_hot); the wake-up 1.19299 to 1.19422 ms (tt), 1.41921 to 1.41924 ms (slow_cold),
  0.866121 to 0.86682 ms (fast_hot); vcm's error, a few microvolts, by 0.6 to 9.5%; the outputs not
  at all. A figure of a few picoamperes moves by the tolerance's size: code 0 of range 0 at tt went
  from 42.95 to 48.22 pA (at 10 pA, 48.24 pA).
- The four crossings that had stalled finish: `signoff sim crossings/crossings.toml powerdown
  --corner ss_typ,ss_wcs --at temp=0,27 --at vdd=1.32 -j 4` met every row in 4 min 25 s (at most
  0.071 nA, wake-up at most 1.426 ms, vcm within 3.6 uV).

## Start-up of vcm's loop (design review of the first cut, R3)

### Lowering gmin does not stop the first cut's loop at every corner
- Failed: the plan was to lower the simulator's gmin until the first cut's vcm no longer starts
  within 1 ms at every corner. Scratch runs of the powerup ramp on the first cut (ngspice -b on the
  bench's deck, schematic) gave the same vcm at 1 ms, to three digits, for every gmin from 1e-9 to
  1e-16 S (at slow_cold also at 1e-6 S).
- Cause: the kit's PSP model gives every MOS device a fixed 1e-15 S drain-source conductance of its
  own, which gmin does not reach; at tt the first cut starts on MB's own subthreshold current (about
  0.1 nA at a Vgs near 20 mV), at fast_hot during the ramp. Only slow_cold keeps the zero state.
- Kept: gmin 1e-18 S in the powerup bench (the lowest tried; the bench reads it back and fails
  otherwise). Without the leg (the planted fault's patch on a copy): `powerup`, slow_cold, vcm 256.9 mV
  from its settled value at 1 ms (tt 0.0032 mV, fast_hot 0.0010 mV); with the leg 0.0048 mV at
  slow_cold. So the fault turns r3_powerup_vcm red at slow_cold only, which is enough for the fault.
- The leg: MST, hv NMOS 1u/10u, gate at ibias, from pd to vcm: in the zero state it pulls 0.40 to
  0.51 nA out of pd; once vcm is up its Vgs is vcm below MNC's and it carries 0.014 pA (slow_cold) to
  0.59 pA (fast_hot), which joins MB's current; vcm moves by at most +0.009 mV (fast_hot).

### Wire loads to vss on PMOS gate lines started vcm's loop without its start-up leg
- Failed: the first wire-load estimates put every load to vss. The sign-off run of the grid of the
  foot (`make signoff`, extracted c4_core) then failed its faults check: without the start-up leg
  vcm still came up at slow_cold by 0.68 ms (`powerup` under the patch no_startup_leg, vcm error
  0.0075 mV at 1 ms), so startup_vcm did not turn red.
- Cause: during the 100 us supply ramp a capacitor from a PMOS gate line to vss holds that gate low
  while vdd rises, so MPD and MPA (gate pd, 5 fF) conduct and kick the loop. A PMOS gate line is
  routed over its devices' N-well, which sits at vdd, so most of its wiring capacitance goes to vdd.
- Fix: the wire loads of the PMOS gate lines (pd, vbp1, vbp4, vbpb, in bias_ref, the DACs and the top
  level) go to vdd. Under the patch vcm stays near 0 at 1 ms again (`powerup --corner slow_cold`,
  256.9 mV), and with the leg it settles by 0.17 ms (0.005 mV at 1 ms). The drawn blocks will show
  where this capacitance really goes.

### vout's common mode cannot settle within 1 ms at code 0
- Failed: `powerup`, code 0 of range 0: vout's common mode 13.7 mV (fast_hot) to 82.2 mV (slow_cold)
  from its settled value at 1 ms, with the leg (43.8 to 132.9 mV without).
- Cause: after the ramp only I4 (about 1.1 to 1.4 nA a half) charges vout and its capacitance from
  0, at 0.20 to 0.32 V/ms; that is the core's slew at code 0, not a start-up fault (code 31 of range 1
  settles by 0.17 ms at every corner, scratch run of the bench at that code).
- Fix: the bench prints vocm_err_mv at 1 ms for information, and the project's row r3_powerup_vocm
  reads the time to within 5 mV of the settled value (max 2.5 ms: 1.87 ms at slow_cold with the leg,
  plus room for the wiring capacitance of the extraction).

## Layout of the core (layout/c4_core.tcl)

Floorplan: one 9 x 7 MIM array of 28.5 um units, about 328 x 300 um in all: 5 x 7 active slots
with C2p and C2n in the centre slot, C1p and C1n interleaved on the groups nearest the centre, Cout
on the outermost symmetric groups, 4 spare slots and the outer ring as dummies (32, both plates on
vss); the script checks that the centroids coincide and that design/c4_core.sch holds as many
dummies. One row of transistors below it, each group in the kit's guard ring: M1 as A | B B | A in
three wells (each at its own vx), M4 dummy A B B A dummy (well at vdd), M3 with the CMFB diodes dummy
A B C C C C B A dummy, each CMFB pair dummy A B dummy (wells at cmta, cmtb). vx runs on TopMetal2
between the rows, vout on Metal3 under the bottom plates, which shield it; the two cross only, four
levels apart. `signoff run signoff/c4_core.toml`: DRC (KLayout), LVS and PEX pass, and the core's
own row (f0 of code 0 of range 0 with ideal bias currents, `core_f0`) is met at every corner:
727.5 Hz (tt), 664.7 Hz (slow_cold), 806.0 Hz (fast_hot) extracted, against 742.9, 677.5 and
825.4 Hz on the schematic.

Extracted capacitance (`python3 layout/caps_c4_core.py` on that run's extraction; capacitance only):
the MIM parts equal the schematic's (13,477 fF on vx, 4,916 fF on vout, 24.6 fF for C2); the wiring
adds 191.6 / 188.9 fF on vxp / vxn (126 / 122 fF of it to vss, 28.4 fF to its own input, 18.1 fF
vxp to vxn), 141.9 / 147.8 fF on voutp / voutn (101.7 / 109.5 fF to vss, 13.3 fF between them), and
6.4 / 6.2 fF across C2 (vx to vout of the same half; 3.7 fF vx to vout across the halves). About
2.7 fF of the 6.4 fF looks counted twice: an extraction of one generated M1 alone gives 1.33 fF of
gate to well per finger, which the transistor model already holds. The wire-load estimates of the
first cut (15 fF on vx, 10 fF on vout, 5 fF on vs and ng) are gone from the schematic.

Failures on the way (each a `signoff run signoff/c4_core.toml` or a Magic batch run of the script):
- The array came out 7 x 7: the sort keys of the slot assignment were reversed; fixed, 5 x 7.
- LVS short between vdd and vs: a dummy's via landed on the vs bar; moved to the vdd bar's height.
- DRC minimum area on Metal2 and Metal3: 0.3 um square pads and the generator's own 0.2 x 0.44 um
  Metal2 strips on the 0.5 um CMFB fingers; pads now 0.2 x 0.75 um, the CMFB devices drawn with
  `viagate 0` and their strips lengthened on Metal2.
- pSD.i: the generator's one-contact variants (`botc 0`, `topc 0`) fail it on these PMOS; both gate
  contacts kept.
- V1.c and V1.c1: a Via1 on the 0.21 um gate-contact Metal1; that Metal1 widened.
- Two Metal3 spacings (a ring via stack beside strip stubs, a drain jog beside a gate stub): moved.
- Coupling: voutp to voutn was 37.8 fF with the buses 2 um apart (13.3 fF at 4 um, the p and n lines
  under opposite sides of the units); vx to vout of a half 7.4 / 7.9 fF (6.4 / 6.2 fF with Cout moved
  outward and vout under the plates).
- The LVS check refuses ideal elements, so the wire-load capacitors had to leave the schematic.
- With the layout key, `branches`, `loopgain` and `cmloop_lo` failed ("no such device
  xcore.xp.xm1", "c4_core holds 0 cmfb instances"): the extraction is flat and its devices are
  renumbered. Fix: the benches find each device by its model and nets (espira.probes, core_roles),
  summing over fingers; `cmloop` moves the CMFB's side of ng onto the injection source the same way.
  `signoff sim ... --corner tt` on the extracted core: min_branch_na 1.164, A 1075.5 / 689.9 / 867.4 /
  378.7, phase margins 89.4 and 90.5 degrees.

## The unit diodes move into the DACs (design review of the built channel, B10)

The diodes at vbp1 (54 unit legs with their 54 series devices) and vbp4 (21), and their power-down
pull-ups, moved from bias_ref into dac_i1 and dac_i4, so each DAC's diode now sits with its legs and
takes the current of bias_ref's chain leg at pin vbp1 or vbp4. pdb became a pin of all three cells.
The circuit is the same, node for node. `signoff sim signoff/espira.toml dac idd branches headroom cm
--corner tt` (extracted core, the other blocks schematic) moved no figure by more than 0.03% against
the clean-clone run of e945f93: min_branch_na 1.22835 to 1.2287, i1_code0_na 1.2284 to 1.2285,
cm_err 0.67574 to 0.67578 mV and 8.99512 to 8.9952 mV, idd 1.648 and 0.380 uA unchanged. The
difference is the simulator's, from the new order of the nodes.

## Layout of bias_ref (layout/bias_ref.tcl)

The chain's 49 units (MN0 9, MN1A and MN4A 2 each, MN1B and MN4B 14 each, MNBA 2, MNBB 6) form one
7 x 7 array with a dummy unit at both ends of every row. Each row mirrors its opposite row about the
centre, so every leg's centroid is the centre unit, and the script stops if one is not. Below it lie
a row of switches, a row of the other NMOS and a row of PMOS, each with a tie strip, and every
terminal drops to a Metal3 bus in the channel below its row, with Metal4 trunks on the right. The
cell measures 131.3 x 172.3 um (22,623 um2). `signoff run signoff/bias_ref.toml` passes DRC, LVS
(45 devices and 25 nets after parallel merging) and PEX, with 1556 fF of wiring capacitance, 847 fF
of it on ibias (about 585 fF from the units' own gates to the substrate, as Magic extracts a 10u/10u
device).

Its rows come from benches/bias_ref_op.sp with the fixture's reference and copies of the DACs' diodes
on vbp1 and vbp4. vcm reads 0.2410 V (tt), 0.2521 V (slow_cold) and 0.2174 V (fast_hot) extracted,
equal to the schematic within 0.1 mV. The follower leg carries 0.980, 0.975 and 0.985 of its share
of the reference in range 0, and 4.000 times that in range 1.

- The generator centres a device on the 5 nm grid, so the follower leg's 6.325u units came out 6.33u
  wide. The schematic now says 6.33u, which raises the follower current by 0.08%.
- pSD.j and pSD.i (147 and 7 errors): a device with one gate contact inside the generator's guard
  ring gets the ring's implant too close to its gate. The array's units keep both contacts, with the
  gate reached by a Via1 on the bottom one; the small devices are drawn without the generator's ring
  and get a tie strip along each row. That also ended LU.d (tie diffusion over 6 um without a
  contact).
- M1.b on the 0.3u/0.45u inverter devices: the generator widens the gate contact's Metal1 for its
  Via1 to within 0.167 um of the strips. No via on the contact; the Via1 sits 0.35 um above it.
- M1.d and M2.d (minimum area) on the 0.3 um strips: each strip gets a Metal1 tail and a Metal2
  drop, and the generator's own gate joining is not used.
- NW.e: the PMOS row's n-tap strip stood 0.2 um from its well's ends and was shortened.
- The wire-load estimates left the schematic (LVS refuses ideal capacitors). Those that stood for
  wires to other blocks (vbp1, vbp4, vcm, vbpb, vbnb and pdb) are in the top level.

## Layout of the DACs (layout/dac_i1.tcl, layout/dac_i4.tcl)

Each DAC is one generated lv PMOS array of 11 rows of 14 fingers of 2u/10u, the two end fingers of
every row dummies, with the hv switch rows, the bit inverters and the gate line's power-down pull-up
below it. Rows -1 to -5 are rows +1 to +5 turned about the centre, so every group of an even count
has its centroid on the centre. The odd groups cannot be centred in 12 columns: bit 0 of each
output sits half a column out, the 3-leg always-on groups a sixth of a column and a third of a row
out, and dac_i4's 21-leg diode 0.26 of a column out, which scales all three of its outputs alike.
The script prints every centroid and stops if a group has the wrong count. dac_i4.tcl sets its own
array and switch rows and draws through dac_i1.tcl, so the drawing code is in one place (the
Makefile rebuilds dac_i4 when dac_i1.tcl changes).

| | dac_i1 | dac_i4 |
|---|---|---|
| size | 177.2 x 83.3 um (14,749 um2) | 184.4 x 86.3 um (15,901 um2) |
| LVS | 93 devices, 11 ports | 133 devices, 12 ports |
| wiring capacitance | 2148 fF | 2404 fF |

Each DAC's own configuration holds its output currents at codes 0 and 31 against the code law, with
an ideal reference of 22.09 nA at 27 C (bias_ref's range-0 leg, PTAT) drawn from the diode pin, at
0.975 to 1.05 (`signoff run signoff/dac_i1.toml`, extracted). dac_i1's outputs read 1.0011, 1.0000
and 1.0178 of the law at code 0 (tt, slow_cold, fast_hot) and 1.0018, 1.0003 and 1.0194 at code 31.
dac_i4's read 0.9994 to 1.0082. The schematic gives the same within 0.2%. At fast_hot dac_i1 reads
2% high because vbp1 sits only 116 mV above the diode legs' drain node there (211 mV at tt), so
each diode leg carries about 2% less than an output leg at the same gate voltage. That was so before
the diode moved, and the band holds it.

- M1.b on the 0.3u/0.45u hv devices as generated: the gate contact's Metal1 came too close to the
  source and drain contacts. The generator's `gate_to_polycont 0.4` moves it away.
- M1.d and M2.d (minimum area) on the 0.3 um hv contacts: `viagate 0`, with Metal1 0.3 x 0.4 um and
  Metal2 0.2 x 0.75 um pads on each contact.
- V1.c and V1.c1 on gate vias: the hv gate contact's Metal1 is 0.16 um tall and Magic writes a
  0.19 um cut. A 0.6 x 0.22 um Metal1 bar sits wherever a gate is taken up.
- M3.c1, M4.c1 and V3.c1: lines ended flush with their vias and now run 0.15 um past the cut.
- M5.d: a net with legs on one side of the array only (bit 0) left a 0.4 um Metal5 stub. Every
  trunk runs 0.5 um past its end vias.
- The DAC fault of the first cut took one leg from bit 4, and the drawn array has no spare place
  that keeps the gate line whole: a spare leg inside a row shorted vbp1 to vdd in LVS. The fault
  now leaves bit 4 of outp on at every code (its switches' gates on vss), in the schematic and the
  script alike, which LVS accepts and dnl_i1 reads.

## Layout of out_buffer (layout/out_buffer.tcl)

MSH and MD lie in one row (dummy, 4 MSH, MD, 4 MSH, dummy), MS in two rows whose four drains share
one column, MB in a row of 9 between dummies, MF in its own N-well with its ring on out, MC and MB in
wells on vdd, and MPD at the output. Every dummy lies wholly on its rail. The cell measures about
48.2 x 22.5 um (1086 um2) with 67.6 fF of wiring. Its own row, the -3 dB bandwidth into 13.45 pF
with range-0 bias from kit copies of bias_ref's diodes and the input at the core's output common
mode (0.25 V), reads 108.6, 96.8 and 114.7 kHz extracted (tt, slow_cold, fast_hot) against 106.2,
94.8 and 112.0 kHz on the schematic, and 80 kHz as the limit.

- Failed: the first layout met its own row, but in the channel the follower kept 50.2 degrees and
  peaked by 2.6 dB into 1 pF at tt. Cause: x carried about 19.6 fF of wiring and y 12.6 fF, against
  the 3 and 2 fF estimated. About 11 fF of x came from the nine 2 um wide poly gate heads, whose
  capacitance doubles beside a guard ring (1.13 fF against 0.54 fF a finger). Fix: x and y became
  short Metal2 lines over the gate contacts, MS was folded into two rows, and MSH and MD lost their
  guard ring and bottom gate contacts. x now carries 8.1 fF and y 4.1 fF, and the channel's follower
  keeps 63.1 degrees with 0.61 dB of peaking at fast_hot (65.0 degrees, 0.42 dB at tt).
- M1.b inside the generated cells on the 0.15 um lv NMOS and 0.3 um hv NMOS fingers:
  `gate_to_polycont 0.35` or `0.4`.
- M1.d and M2.d on the narrow fingers' strips and gate contacts: `viagate 0`, the strips lengthened
  and the gate vias drawn by the script.
- Metal3 and Metal4 spacing between the pads of risers from opposite sides: Via3 has no pads.
- Via3 spacing where risers from two rows met one bar: a bar a row, joined at the left end.
- With a guard ring, `botc 0` fails the pSD rules; without one it is clean.
- Magic refuses a second identical cell on the spot of the first, so each device is parked apart
  as it is made.

## The drawn blocks tripled the channel's simulation time

- Failing case: `signoff sim signoff/espira.toml` with every bench at tt and every block as signoff
  extracts it took 104 CPU-minutes, three to four times the schematic's (the crossings ran beside it,
  so the wall time of 21.5 minutes says little). CI would have taken about 40 minutes.
- Cause: Magic extracts one device a finger and keeps every dummy. bias_ref went from 45 MOS devices
  to 154, dac_i1 to 287 and dac_i4 to 288, out_buffer from 7 to 33, and device evaluation is most of
  ngspice's time.
- Fix: `make extracted` takes signoff's extraction of bias_ref, both DACs and out_buffer (with the
  schematic's net names) and joins each set of parallel fingers of one size into as many devices as
  the schematic holds there, with its multiplicities, dropping the dummies (espira/reduce.py, with
  tests). The wiring capacitors are untouched, and signoff checks that each joined netlist matches the
  schematic and holds Magic's capacitance. The kit's mismatch scales with m x W x L, so a joined
  group keeps its spread. c4_core stays as signoff extracts it.
- Seven benches at tt (gain, noise, follower, dac, idd, powerdown, model) took 1 min 38 s on the
  joined netlists. Every row figure stayed within 0.11% of the full extraction's (model_f0 0.4764%
  against 0.4769%) except those at the simulator's resolution: the power-down current 0.1726 nA
  against 0.1894 nA, dnl_i1 0.0010 against 0.0041 LSB, dnl_i4 0.0042 against 0.0028 LSB, and the
  off-leg leakage 0.0044% against 0.0058% (I1), which is the schematic's figure. The full extraction
  sums the always-on switch's fingers with their drains and sources in either order, so its off-leg
  figure is the less trustworthy of the two.

## The drawn blocks' faults

Each fault of bias_ref and the DACs patches the schematic and the layout script alike, because the
channel simulates the extraction.

### The start-up leg's fault was hidden by the supply ramp
- Failed: with bias_ref drawn, vcm's loop left its zero state in 0.17 ms at slow_cold without the
  start-up leg (`signoff sim signoff/espira.toml powerup --corner slow_cold` on a patched copy, vcm
  0.0052 mV off at 1 ms), against 1.47 ms and 252 mV off on the schematic (`--schematic`), so
  no_startup_leg was not caught. A bench with a 5 ms ramp (vcm read 1 ms after it) started the loop
  too, with and without the leg and on the schematic as well, and so did the release from power-down;
  neither was kept.
- Cause: the extraction's wiring capacitance couples the 100 us supply ramp into the loop and kicks
  it out of its zero state. A part whose loop sits in that state with the supply already up gets no
  such kick.
- Fix: a bench of bias_ref alone, `benches/bias_ref_startup.sp` in signoff/bias_ref.toml, holds the
  zero state with 1 mS from MA's diode node va to vss while the supply and the reference are up,
  releases it by a conductance that fades to nothing from 10 to 50 us, and reads vcm 1 ms later with
  gmin at 1e-18 S. Its row bias_ref_startup_held takes startup_vcm's limit, 2 mV. With the leg vcm
  reaches half its settled value 0.049 ms after the release at slow_cold (0.029 ms at tt, 0.011 ms at
  fast_hot) and ends 0.0020 mV off; without it vcm is 251.9 mV off at 1 ms at slow_cold and starts at
  1.79 ms (the schematic without the leg starts at 0.71 ms). R3's fault moved to that configuration,
  and `signoff run signoff/bias_ref.toml` catches it (251.932 mV at slow_cold).

### The DAC fault stopped the model bench
- Failed: the first cut's fault, one leg short on bit 4, cannot be drawn as it was. A spare leg in
  the middle of a row shorts vbp1 to vdd, and any change of a group's count or of the order of the
  bits in a switch row (a leg moved into the diode, bits 3 and 4 swapped) fails LVS of the drawn
  array, because the script's gate lines and inverters follow them. The fault that LVS accepts leaves
  bit 4 of outp on at every code (dac_i1_bit4_always_on), but the model bench then stopped without
  figures, first because its gain scan found 82 windows with no code, then because the transistors'
  Q over its codes no longer spanned 1 to 3.
- Cause: both conditions were written as the bench's own failures, although each is a figure of the
  design that a broken DAC moves.
- Fix: the model bench prints them as figures with rows of their own, scan_empty_windows (at most
  0) and model_q_span_low and model_q_span_high (the bench's codes reach Q 1 and 3 in both ranges, the
  span over which model_f0 holds). On the patched copy at tt (`signoff sim signoff/espira.toml model
  --corner tt`) dnl_i1 reads 31.99 LSB, scan_empty_windows 82 and model_q_span_high 2.00; on the
  design they read 0.00099 LSB, 0 and 3.75, with model_q_span_low 0.73.

### Other faults and the dac bench
- no_pd_follower_cut and follower_range_switch_on are caught on the drawn bias_ref (67.7 nA in
  power-down and 1.188 uA in range 0 at fast_hot, in the clean-clone run of 93dc003).
- The dac bench sums a role's fingers whatever the order of their drain and source. PSP reports ids
  alike for either order, but the output's junction is then the named source's (ijs), so the bench
  takes that one for such a finger. The off-leg figure of I1 at fast_hot reads 0.2183% (0.2195% on the
  schematic).

## The first sign-off with every block extracted

`.ci/run` on a clean clone of 2974db8 (8 cores, empty HOME, nothing else running) exited 0 in
12 min 48 s. It ran pytest (237 passed), the channel's rows in 593 s and its faults in 108 s, and
the five configurations of kind analog in about 20 s each. Every one of the 58 rows of espira is
met at every corner, with c4_core as signoff extracts it and the other blocks joined (`make
extracted`). espira ends SIGNOFF OPEN, because the two faults of the section above are not caught
and stand on the pending list. bias_ref, c4_core, dac_i1, dac_i4 and out_buffer each end SIGNOFF PASS.
The rows that the drawing moved most, from `python3 doc/results_table.py` on that run:

| row | figure (worst corner) | before, the sign-off run of e9b8493 |
|---|---|---|
| m3_follower_pm_1pf | 63.03 deg (fast_hot) | 66.7 deg |
| m3_follower_peaking_1pf | 0.611 dB (fast_hot) | 0.23 dB |
| m3_follower_bw_r0 | 96.0 kHz (slow_cold) | 95.0 kHz |
| range1_high_edge | 65689 Hz (slow_cold) | 65708 Hz |
| powerdown_current | 4.730 nA (fast_hot) | 4.933 nA |
| f0_sigma_mismatch (stretch) | 1.29% (tt) | 1.04% |
| q4_2k, q4_16k (stretch) | 3.888, 3.869 (fast_hot) | 3.886, 3.868 |

### The sign-off of 825e470, every fault caught
`.ci/run` on a clean clone of 825e470 (8 cores, empty HOME) exited 0 in 13 min 31 s: pytest 237
passed, espira SIGNOFF PASS with 61 of 61 rows met at every corner (602 s) and its three faults caught
(124 s), and bias_ref (with no_startup_leg caught), c4_core, dac_i1, dac_i4 and out_buffer each
SIGNOFF PASS. The three new rows read scan_empty_windows 0, model_q_span_low 0.739 and
model_q_span_high 3.712 (both fast_hot). The README's table is `python3 doc/results_table.py` on that
run. Output noise at tt is 170.3 uV there and 172.2 uV with every block a schematic (`signoff sim
signoff/espira.toml noise --corner tt --schematic`).

### The sign-off's time varies by a seventh between equal runs
- Failed: the clean-clone run of 88096fd, whose circuits and benches are those of 825e470, took
  14 min 59 s (spec 686 s, faults 130 s) against 13 min 31 s (spec 602 s, faults 124 s), one second
  under the 15-minute limit, with nothing else running on the machine.
- Cause: not found; both runs printed the same rows and verdicts.
- Fix: none yet. The sign-off's time must come down before the fourth-order section adds benches.

## Benches

### ngspice's reset restores the deck's temperature
- Failed: `drift`, tt, with ideal stand-ins for the DACs (scratch netlists, not kept): f0 drift 0.00%
  at 0 C and 70 C.
- Cause: `set temp` before `alterparam ...; reset` is undone by reset, which brings back the
  header's `.temp`; every sweep ran at 27 C.
- Fix: the AC batches set the temperature after each reset, run an operating point, and read
  v(tsense) (a B source equal to `temper`) back; any mismatch fails the bench.

### `ac dec 100` gives 99.9 points a decade at its coarsest step
- Failed: `coverage`, tt: every code refused with 'at least 100 points a decade are required'.
- Cause: ngspice rounds the last step of the sweep.
- Fix: the benches sweep at 120 points a decade.

### The temperature of an AC plot cannot be read from its raw file
- Failed: the first `drift` read v(tsense) from the AC raw file, which holds its small-signal value, 0.
- Fix: the temperature is read from an operating point before each sweep (above).

### One end of the common-mode loop voided the other's figure
- Failed: `signoff run signoff/espira.toml`: at slow_cold the loop-gain bench stopped at code 31 of
  range 1 (loop gain under 1, no crossover), and signoff dropped the whole run, so the code-0 row
  had no value at slow_cold either.
- Fix: each end is its own bench (`cmloop_lo`, `cmloop_hi`), the same script with the code as its
  argument.

### One AC batch grew past 2.9 GB and was killed for memory
- Failed: the whole sign-off on a clean clone (`.ci/run`, 2026-12-23): gain at tt and drift at
  slow_cold gave no figure, "ngspice failed ... exit -9"; the kernel's log shows the out-of-memory
  killer taking an ngspice of 2.9 GB.
- Cause: one ngspice process sweeps a whole batch of codes (137 in the 32 kHz window of range 1), and
  each AC plot kept every node of the extracted core: 204 MB after 8 codes.
- Fix: the AC batches save only v(outp), v(outn) and v(tsense) and destroy each code's plots once
  written: 33 MB after the same 8 codes (ngspice -b on that run's deck, /usr/bin/time -v).

### The planted fault's patch no longer applied
- Failed: the same run: "no_startup_leg: patch exited with 1: 1 out of 1 hunk FAILED".
- Cause: the patch was written before the follower's vbnb branch was added at the end of
  design/bias_ref.sch, so its context no longer matched.
- Fix: the patch written again against the current schematic; on a copy with it applied, `powerup`
  at slow_cold gives vcm 256.9 mV from its settled value at 1 ms (row r3_powerup_vcm red).

### ngspice writes an operating point's scale again
- Failed: `coverage`, slow_cold: the reader refused coverage_op_r0.raw, 'variable v(vdd) listed
  twice'.
- Cause: `write` puts the plot's scale first, and an operating point's scale is its first node,
  v(vdd), which the deck also named.
- Fix: the deck writes two computed vectors (tail_vsd, cm_err) whose names cannot be the scale.

## The C4 model (espira/model.py, benches/model.py)

What the model is: the nodal solution of the core's differential half circuit (vx and vout). It
reduces to equation (7) of "A Low-Power Programmable Bandpass Filter Section for Higher Order Filter
Applications" when go, g1 and the input-to-output capacitance are zero. The output followers are
added as a fitted low-pass. Its inputs come from block simulations of the run's own netlist:
- the DAC currents of every code, from bias_ref with both DACs;
- the operating point of every core finger on vx or vout, with the core fed by ideal sources at those
  currents;
- each MIM unit's value from an AC simulation of one unit;
- the extraction's wiring capacitors, read from the netlist;
- the followers' response and input capacitance, from the two followers with bias_ref.

Figures of the model bench below come from `signoff sim signoff/espira.toml model --corner C`, with
c4_core extracted.

### The follower is not one pole
- Failing case: a one-pole fit a / (1 + s/wp) of the follower's AC response misfit it by 15% up to
  300 kHz. It gave a = 1.000 against the simulated 0.990. Every code's model peak gain then stood
  0.09 to 0.10 dB above the transistors' (tt).
- Cause: the shunt feedback of the follower gives a pair of poles near 700 kHz with Q 0.68. The
  magnitude is flat to 0.06% at 64 kHz while the phase is already at -7.8 degrees.
- Fix: a second-order fit a / (1 + s/(wp qp) + s^2/wp^2), least squares on 1/H up to 1 MHz. The misfit
  is 2.7 to 2.9%, near 1 MHz only. The largest gain error fell to 0.025 dB (tt). The fit at first
  worked in rad/s and failed at fast_hot ("fits no second-order low-pass"): its columns differed by
  10^13 and least squares lost the constant term. It now fits in w/wmax.

### One follower's noise counted the bias lines twice
- Failing case: the model's output noise of the 4 kHz code was 281 uV against 158.45 uV from
  .noise of the channel (tt). Of that, 241.6 uV was "followers".
- Cause: the block simulated one follower and doubled its noise. That noise includes the noise of the
  followers' bias lines (vbpb, vbnb), which the two followers of the channel share. It moves both
  outputs alike and leaves the differential output.
- Fix: the block holds both followers on one bias_ref, with the fixture's loads, and takes .noise of
  v(outp, outn). The model then gave 157.87 uV against 158.45 uV (tt). The check against .noise is
  printed by the bench as noise_error_pct.

### 1024 operating points a range took too long as one .op each
- Failing case: one .op per code, with about 320 printed quantities each, did not finish the 2048
  codes of both ranges in 17 minutes, at 14 MB of deck per batch.
- Fix: one DC sweep of an index source steps the core's ideal current sources through the codes. Each
  source is a pwl table of the index, exact at whole steps. The fingers' quantities are saved with
  .save and read from the raw file. All 2048 codes take under a second of simulation. Two figures of
  ngspice's raw file are named as a voltage or a current (v(@...[sid]), i(@...[ids])), and the reader
  accepts both forms.
- The bench's codes moved by 0.03% of f0 between the .op and the sweep: 0.226% became 0.247% at
  (31, 31, 1) (tt). That is the operating points' convergence, not the model.

### The model against the transistors
`model_f0` was met at every corner on the first build, well inside the aim of 2%. The figures below
come from the model bench of the sign-off run `make signoff` of commit 19ebe1c (extracted c4_core):

| corner | f0 error | Q error | gain error | noise error |
|---|---|---|---|---|
| tt | 0.247% | 0.278% | 0.025 dB | 0.36% |
| slow_cold | 0.625% | 0.463% | 0.100 dB | 0.35% |
| fast_hot | 0.230% | 0.392% | 0.048 dB | 0.41% |

The largest f0 error is always at (31, 31) of range 1, near 75 kHz. There the follower's fit and the
fingers' non-quasi-static charge matter most.

With the grid of the foot and the wire-load estimates (sign-off run of 0b8fa0c) the same bench gives
0.442%, 0.728% and 0.444% for f0, 0.203%, 0.375% and 0.386% for Q, 0.041, 0.101 and 0.065 dB for the
gain and 0.29%, 0.28% and 0.32% for the noise (tt, slow_cold, fast_hot). At tt the model now reads
0.19 to 0.44% high at every code, because it builds the core alone and so leaves out the wire loads
outside it (about 25 fF on each vx and 10 fF on each vout, worth about 0.2% of f0).

What the model leaves out, each below 0.3% of f0 by its size:
- the wire-load estimates of the top level and of the DACs' outputs (above);
- the DACs' output capacitance and conductance on vx: about 34 switch drains, against 13.8 pF;
- the CMFB pairs' tails, taken to follow half of their output and no more;
- the 1 kohm input resistors of the fixture: a pole near 12 MHz;
- the charge matrix's small asymmetry, taken as the mean of the two C2 rows: up to 15 fF at the top of
  range 1.

### `--at n1=3,n4=7` runs three codes
- Failing case: `signoff sim signoff/espira.toml point --at n1=3,n4=7,rng=1` started three runs (n1 = 3,
  then n1 = n4 = 7, then n1 = rng = 1) instead of one code.
- Cause: signoff reads the commas inside one --at as a sweep of that parameter.
- Fix: one --at for each parameter (`--at n1=3 --at n4=7 --at rng=1`). The chooser builds its command
  that way.

### drift ran out of its 30 minutes in a clean-clone run
- Failing case: `.ci/run` on a clean clone of 63e2463 ended SIGNOFF FAIL. The bench drift had not
  finished after 30 minutes at any corner, so row f0_drift gave no value. Every other row passed.
- Cause: drift searches the eight Q-nearest-2 codes: each range's diagonal, then every candidate
  within 20% of each target. It then sweeps the eight codes at 0 and 70 C. With signoff running every
  bench side by side, this took 24 to 29 minutes a corner in the sign-off run of 19ebe1c (gain 24
  minutes, drift 24 to 29). The clean-clone run crossed 30 minutes.
- Fix: the bench's time-out (minutes = 60) for gain and drift in signoff/espira.toml. The bench and
  its codes are unchanged.
- Not done then: letting the model choose the candidates (next note).

### The sign-off grew past 12 minutes with the modes
- Failed: `make signoff` of e9b8493 took 13 min 10 s on 8 cores with nothing else running (the
  netlists, the layout, 10 min 58 s for the channel's rows, 2 min for its faults, then c4_core),
  against 7 min 16 s for the whole `.ci/run` of 41c1804. The channel's sign-off used 88 CPU-minutes.
- Cause: new benches and faults. powerdown takes about 108 CPU-seconds a corner (four transients),
  its fault runs it again at every corner, and the fault follower_range_switch_on runs idd again.
  thd and idd gained a code each, and follower a second load.
- Tried: thd with its three codes and idd with its two on one model each (8 fewer model builds a
  sign-off), which changed the wall time by under 2%. One ngspice process a command bench in CI
  (ESPIRA_JOBS=1) cut the CPU time to 83 minutes but made the channel's rows take 12 min (qrange at
  slow_cold alone 434 s), so the clean-clone run took 14 min 32 s. Shorter power-down spells saved
  15% of that bench only and moved its tt figure, so they were not kept.
- Not mended: the long searches (coverage, qrange, drift, gain) set the time, as before, and the
  CPU time sets the wall time on 8 cores. `.ci/run` on a clean clone of 5723204 with an empty HOME
  and nothing else running took 13 min 33 s (the channel's rows 674 s, its faults 123 s, 88
  CPU-minutes), and every figure equalled the sign-off run of e9b8493.
- Mended by three changes: the DAC block of the model bench as one DC sweep and powerdown's rows
  moved up (both below), and powerdown's transients at an absolute current tolerance of 5 pA
  (section 'Power-down'). `.ci/run` on a
  clean clone of 5035585 (8 cores, empty HOME, nothing else running) took 10 min 46 s: the channel's
  rows 545 s and its faults 86 s. Both configurations ended SIGNOFF PASS. The figures that moved
  against e9b8493 are those of the model bench and of powerdown, as the two notes give them.

### The DAC block of the model bench spent most of its time in gmin stepping
- Failing case: the model bench's DAC block ran one .op per code, 64 in all, and took 29 s of its
  deck alone at tt (7202 iterations). Each .op started from zero and fell back to gmin stepping.
- Cause: bias_ref's loop has no initial solution near zero. Fewer gmin steps (gminsteps 10 or 0)
  converged to wrong currents at zero state; more iterations (itl1, itl2), rshunt and nodesets did
  not help.
- Fix: one DC sweep of a code source a range (`dc vcode 0 31 1`), with each bit made from the code
  by a B-source, so that each code starts from the last code's solution. The reader checks that the
  sweep ran codes 0 to 31 and that the bits formed each code, and that vcm moved by at most 0.1 mV over
  the codes. The DAC deck now takes 9.4 s, and the model bench at tt 44 s instead of about 83 s.
- The model's figures moved only below their tolerances. At tt (`make tt`, extracted core) dnl_i1
  went from 0.00145 to 0.00158 LSB, dnl_i4 from 0.00193 to 0.00187 LSB, noise_error from 0.0164 to
  0.0168% and q_error from 0.34472 to 0.34476%. In the clean-clone run of 5035585 the DNL moved at
  the other corners too: dnl_i1 0.00063 to 0.00306 LSB (slow_cold) and 0.00553 to 0.00558 LSB
  (fast_hot), dnl_i4 0.00451 to 0.00177 LSB (slow_cold) and 0.01325 to 0.01842 LSB (fast_hot), all
  against 0.5 LSB. A sweep that starts each code from the last code's solution and a fresh operating
  point differ at that level, a few thousandths of an LSB. model_f0 at fast_hot went from 0.4498% to
  0.4485% and scan_gain_max's margin from 0.2652 dB to 0.2651 dB.

### The longest bench started last
- Failing case: in the clean-clone run of 5723204, signoff started powerdown at 533 s, after every
  other bench of its corner, and it ran alone for 140 s at the end of the channel's rows.
- First fix, which failed: powerdown's [[bench]] moved up beside coverage in `signoff/espira.toml`.
  The clean-clone run of e945f93 (8 cores, empty HOME) still started it at 508 s, and at tt it ran
  136 s, so the channel's rows took 644 s and the whole run 12 min 42 s.
- Cause: signoff starts a corner's benches in the order of the rows that first use them, the locked
  rows first, not in the order of the [[bench]] tables (read off each bench folder's first and last
  file times in that run). powerdown's rows stood among the last of the project's.
- Fix: powerdown's rows lead the project's own rows, so it starts next after the locked benches, and
  its transients take a third of their time (below). In the clean-clone run of 5035585 it started at
  500 s and ended at 544 s, with the channel's rows done at 545 s. The longest chain is now thd
  (268 s to 501 s), which starts once gain has freed a core.

### The datasheet's diagonal table lost its source when coverage became a command
- Failed: `python3 doc/maps.py --run ... --table` on the sign-off run of 0b8fa0c stopped with "post.log
  is missing".
- Cause: coverage now runs as a command bench (next note), which prints its codes into command.log;
  the deck with its post script had written them to post.log.
- Fix: doc/maps.py reads coverage's command.log.

### A comparison run lost its log to the next run of the same bench
- Failed: the full-search run of gain at tt (`--at full=1`) left no command.log to compare with.
- Cause: signoff empties build/signoff/espira.sim.gain before every run of that bench, and the
  model-chosen run of gain started right after it.
- Fix: the full search was run again and its log copied out of the run folder before any other run
  of the bench.

### The searches let the model choose their codes (review of the built channel, B5 and B8)
Every search bench (gain, drift, qrange, thd, thd64, noise, idd, thd_amp) now builds the model at its
own corner first, from the same block simulations as the model bench (espira.blocks, one to one and a
half minutes under load), and simulates only the codes that the model cannot rule out. A
Q-nearest-2 search takes every code whose model f0 lies within the window widened by 3% (three times
1%, the model's worst f0 error of 0.73% rounded up) and whose model |Q - 2| is within 0.04 of the best
code that lies inside the window narrowed by 3%. Where no code lies surely inside, the whole widened
window is simulated. A window search (qrange) simulates the whole widened window. The code (0, 1) of
range 0 that the review found 0.64% under the 1 kHz window in the model is such a candidate.
- Comparison at tt (`signoff sim signoff/espira.toml gain --corner tt --at full=1`, a full search of
  every code whose model f0 lies within 20% of a target, 1223 codes, against the model-chosen search
  of `gain --corner tt`, 53 codes, and of `drift --corner tt`): all three chose the same eight codes,
  (0, 1), (4, 5), (11, 13) and (25, 29) of range 0 and (0, 1), (3, 4), (11, 14) and (24, 30) of
  range 1, with the same f0, Q and gain. The full search ran while the wire loads of the PMOS gate
  lines moved from vss to vdd, which does not move any AC figure of these codes.
- Time of each bench a corner in the sign-off run of 0b8fa0c (`make signoff`, 8 cores, with `make
  crossings` running beside it on 4): coverage 5.6 to 6.2 min, qrange 3.6 to 5.9, drift 3.5, gain 2.6
  to 3.2, thd 1.6 to 1.9, model 1.2 to 1.5, thd64 1.1 to 1.2, noise 1.1, idd 0.9 to 1.2; follower,
  powerup, loopgain, headroom, cm, cmloop, branches and dac under 20 s; the 30 mismatch samples
  6 s each. The spec check took 589 s and the faults 59 s. In the sign-off run of 19ebe1c drift took
  24 to 29 minutes a corner and gain 24.
- coverage runs its deck as two ngspice processes, one a range (benches/coverage.py), which halves
  its time (170 s at tt alone, against about 8 minutes as one deck).
- The clean-clone run of `.ci/run` at commit 27b8163 (8 cores, empty HOME, nothing else running)
  took 503 s in all, and its figures equal those of the sign-off run of 0b8fa0c row by row
  (`doc/results_table.py` on both). The spec check took 420 s and the faults 67 s. A corner took:
  coverage 3.9 to 4.4 min, qrange 2.2 to 4.1, drift 2.6 to 2.8, gain 1.8 to 2.2, thd 1.2 to 1.3, thd64
  0.9 to 1.0, model 0.8 to 0.9, noise 0.8, idd 0.7 to 0.9, everything else under 10 s.

### The DAC's noise run found no noise plot
- Failing case: the model bench's DAC block ran 64 operating points and then .noise in one deck.
  ngspice stopped with "Noise input source vop has no AC value" and then "no such plot named noise1".
- Cause: the noise input source had no AC value. ngspice also numbers plots across analyses, so after
  64 operating points the noise plots were noise64 and noise65, not noise1.
- Fix: a deck of its own for the DAC's noise, with an AC value on the input source, whose first noise
  plot is noise1.

## Crossings

The specification asks for each block's shortest bench once at the crossings that its ranges allow.
`make crossings` runs them outside CI from crossings/crossings.toml. That configuration holds nine
corners, one for each MOS process (ss, tt, ff) against each passive corner (wcs, typ, bcs, with res,
cap and hbt together). Every row carries `at = {temp = [0, 27, 70], vdd = [1.08, 1.2, 1.32]}`, so each
bench runs 81 cases. The rows hold the figures that the sign-off already judges:

| bench | block | row | limit |
|---|---|---|---|
| core_f0 | c4_core alone | f0 at code 0 of range 0 | at most 1000 Hz |
| dac | bias_ref, dac_i1, dac_i4 | off-leg share of I1, I4 and the range mirror | at most 1% |
| dac | bias_ref, dac_i1, dac_i4 | I1 and I4 at code 0 | at least 1.0 nA |
| gain_foot | the channel | peak gain of the 1 kHz and 8 kHz Q-nearest-2 codes | 10 to 14 dB |
| follower | out_buffer in the channel | phase margin of the follower's own loop | at least 45 degrees |
| follower | out_buffer in the channel | margin and peaking into 1 pF, -3 dB into 13.45 pF in range 0 | 45 degrees, 1 dB, 80 kHz |
| powerdown | the channel | current and outputs in power-down, wake-up time, vcm 1 ms after release | 20 nA, 50 mV, 2.5 ms, 2 mV |

The configuration is not named espira.toml, because signoff applies the rows of signoff/pending to
every configuration of that file name. A first run at commit ac2c084 (without the follower, the
configuration then named crossings/espira.toml) met all 648 values and ended SIGNOFF FAIL on that
name alone: the follower's pending row was judged there too.

### The run of commit 0b8fa0c
`make crossings` at commit 0b8fa0c, 2026-12-23 (SIGNOFF PASS, 9 of 9 rows, every case met): c4_core
extracted (capacitance only), the other blocks schematic with the wire-load estimates. signoff ran 4
simulations at once and each search one ngspice process. The run took 20 min 21 s, with the sign-off
run of the same commit beside it for its first 11 minutes.

No case missed a row, so no case became a row of its own and none is listed. The worst figure of
each pair of corners over temperature and supply:

| corner | core f0 (Hz) | lowest foot gain (dB) | highest foot gain (dB) | follower's phase margin (deg) |
|---|---|---|---|---|
| ss_wcs | 781.7 (0 C, 1.32 V) | 10.53 (0 C, 1.08 V) | 10.96 (70 C, 1.32 V) | 72.6 (0 C, 1.08 V) |
| ss_typ | 857.1 (0 C, 1.32 V) | 12.94 (0 C, 1.08 V) | 13.37 (70 C, 1.32 V) | 71.1 (0 C, 1.08 V) |
| ss_bcs | 948.5 (0 C, 1.32 V) | 10.57 (27 C, 1.2 V) | 12.95 (0 C, 1.2 V) | 69.4 (0 C, 1.08 V) |
| tt_wcs | 780.9 (0 C, 1.32 V) | 10.63 (0 C, 1.08 V) | 11.04 (70 C, 1.32 V) | 69.8 (0 C, 1.08 V) |
| tt_typ | 856.1 (0 C, 1.32 V) | 13.03 (0 C, 1.08 V) | 13.44 (70 C, 1.32 V) | 68.2 (0 C, 1.08 V) |
| tt_bcs | 947.4 (0 C, 1.32 V) | 10.58 (0 C, 1.08 V) | 10.99 (70 C, 1.32 V) | 66.4 (0 C, 1.08 V) |
| ff_wcs | 780.1 (0 C, 1.32 V) | 10.71 (0 C, 1.08 V) | 10.97 (70 C, 1.32 V) | 65.4 (0 C, 1.08 V) |
| ff_typ | 855.3 (0 C, 1.32 V) | 13.11 (0 C, 1.08 V) | 13.35 (70 C, 1.32 V) | 63.7 (0 C, 1.08 V) |
| ff_bcs | 946.6 (0 C, 1.32 V) | 10.66 (0 C, 1.08 V) | 10.90 (70 C, 1.32 V) | 61.8 (0 C, 1.08 V) |

The capacitor corner sets the core's f0. From typ it moves by -8.8% at wcs and +10.7% at bcs, while
process, temperature and supply together move it by less than 2%. The closest case, ss_bcs at 0 C
and 1.32 V, lies 51 Hz (5%) below the 1 kHz edge.

The foot's gain follows the code that the search picks, not the conditions. At the foot of each range
two neighbouring codes lie near Q of 2, one at Q of about 1.88 (10.6 to 10.9 dB) and one at about
2.15 (13.0 to 13.4 dB). With typ capacitors the search picks the higher-Q code, with wcs and bcs the
lower one. Where the code stays the same, temperature and supply move each figure by 0.3 dB at most.
The smallest margin is 0.53 dB, at ss_wcs, 0 C and 1.08 V (the 8 kHz code of range 1), the same case
and figure as slow_cold in the sign-off run.

The follower's margin is lowest at 0 C and 1.08 V with ff devices and bcs capacitors (61.8 degrees),
under the 64.9 degrees of fast_hot (70 C, 1.32 V), so the crossing, not the corner, sets its worst
case. It keeps 16.8 degrees over the limit.

bias_ref and the DACs hold no resistor, and their wire-load capacitors do not move a DC current, so
the DAC bench gives the same figures at the three passive corners of a process:

| process | I1 at code 0 (nA) | I4 at code 0 (nA) | off legs I1 (%) | off legs I4 (%) | off legs, range (%) |
|---|---|---|---|---|---|
| ss | 1.114 | 1.431 | 0.050 | 0.036 | 0.0009 |
| tt | 1.115 | 1.431 | 0.100 | 0.075 | 0.0028 |
| ff | 1.114 | 1.427 | 0.219 | 0.169 | 0.0087 |

The lowest currents come at 0 C and 1.08 V and the largest off-leg shares at 70 C and 1.32 V. I1 at
code 0 keeps 11% above the 1 nA rule. Note that the deck feeds an ideal 100 nA PTAT reference, so this
margin covers the mirrors and the DACs but not the reference's own spread or mismatch. The I4 off-leg
share reads slightly negative in some cases (-0.002% at worst), since it is the difference of two
nearly equal currents.

### The run of commit 50f44e0, stopped in the power-down cases
`make crossings CROSSINGS_JOBS=8` at commit 50f44e0, 2026-12-24 (c4_core extracted, the other blocks
schematic). Its first four benches finished all 81 cases, the last of them 8 minutes in, and every
case met its row. The figures below are the worst case of each row, read from each case's log,
because the run was stopped after 41 minutes and signoff wrote no report:

| row | worst case | figure | limit |
|---|---|---|---|
| core_f0_code0 | ss, bcs, 0 C, 1.32 V | 948.5 Hz | 1000 Hz |
| offleg_i1, offleg_i4, offleg_range | ff, wcs, 70 C, 1.32 V | 0.220%, 0.169%, 0.0087% | 1% |
| i1_code0, i4_code0 | ss, bcs, 0 C, 1.08 V; ff, bcs, 0 C, 1.08 V | 1.114 nA, 1.427 nA | 1 nA |
| foot_gain_min, foot_gain_max | ss, wcs, 0 C, 1.08 V; tt, typ, 70 C, 1.32 V | 10.55 dB, 13.46 dB | 10 and 14 dB |
| follower_loop_pm | ff, bcs, 0 C, 1.32 V | 93.6 deg | 45 deg |
| m3_follower_pm_1pf, m3_follower_peaking_1pf | ff, bcs, 0 C, 1.32 V | 65.4 deg, 0.32 dB | 45 deg, 1 dB |
| m3_follower_bw_r0 | ff, wcs, 70 C, 1.08 V | 89.7 kHz | 80 kHz |

powerdown finished 18 of its 81 cases, all at ss (bcs, typ and wcs), and each met its rows: at most
0.76 nA in power-down (wcs, 70 C, 1.32 V), outputs within 0.5 uV of vss, wake-up at most 1.42 ms
(wcs, 0 C, 1.2 V) and vcm within 3.4 uV of its settled value. One case (typ, 70 C, 1.32 V) ran one
release again with a smaller step. The transient of code 31 of range 1 after 2 ms of power-down did
not finish in four cases at 1.32 V (typ and wcs, 0 and 27 C): after 13 to 28 minutes it was still
running, without the error that the bench runs again. A scratch run of one of them (wcs, 27 C,
1.32 V, the bench's deck with `ngspice -b`) finished in 38 s with a largest step of 5 us, while steps
of 1 and 2 us, and a 10 us edge, were still running after 240 s. The run was stopped there, and the
other 63 power-down cases (ss, bcs at 70 C, and every tt and ff case) were not run. The stall is in
the simulator's step control, not in the channel, but the power-down rows at those crossings are
not shown, so they stay on the pending list.

### The run of commit 5035585, every case
`make crossings CROSSINGS_JOBS=5` at commit 5035585, 2026-12-24 (c4_core extracted, the other blocks
schematic), with powerdown's transients at an absolute current tolerance of 5 pA (section
'Power-down'). It ended SIGNOFF PASS after 49 minutes, with every one of the 81 cases of each bench
met. The other work on the machine shared its cores, so the time says little. The worst case of each
row, from the run's values.csv:

| row | worst case | figure | limit |
|---|---|---|---|
| core_f0_code0 | ss, bcs, 0 C, 1.32 V | 948.5 Hz | 1000 Hz |
| offleg_i1, offleg_i4, offleg_range | ff, wcs, 70 C, 1.32 V | 0.219%, 0.169%, 0.0087% | 1% |
| i1_code0, i4_code0 | ss, bcs, 0 C, 1.08 V; ff, bcs, 0 C, 1.08 V | 1.114 nA, 1.427 nA | 1 nA |
| foot_gain_min, foot_gain_max | ss, wcs, 0 C, 1.08 V; tt, typ, 70 C, 1.32 V | 10.55 dB, 13.46 dB | 10 and 14 dB |
| follower_loop_pm | ff, bcs, 0 C, 1.32 V | 93.6 deg | 45 deg |
| m3_follower_pm_1pf, m3_follower_peaking_1pf | ff, bcs, 0 C, 1.32 V | 65.4 deg, 0.32 dB | 45 deg, 1 dB |
| m3_follower_bw_r0 | ff, wcs, 70 C, 1.08 V | 89.7 kHz | 80 kHz |
| powerdown_current | ff, wcs, 70 C, 1.32 V | 4.93 nA | 20 nA |
| powerdown_outputs | ff, bcs, 70 C, 1.08 V | 4.7 uV | 50 mV |
| powerdown_wake | ss, wcs, 0 C, 1.32 V | 1.426 ms | 2.5 ms |
| powerdown_vcm | ss, wcs, 0 C, 1.32 V | 3.6 uV | 2 mV |

The four power-down cases that had stalled at 50f44e0 finished, and powerdown_crossings left the
pending list.

### The run of commit 2f11f64, every block extracted
`make crossings CROSSINGS_JOBS=5` at commit 2f11f64, 2026-12-24, with all five blocks extracted (c4_core
as signoff extracts it, the others joined by `make extracted`). It ended SIGNOFF FAIL after 49
minutes: every case of core_f0, dac, gain_foot and follower met its rows, and so did 80 of
powerdown's 81 cases, but the case tt, wcs, 27 C, 1.32 V had not finished after signoff's 30 minutes
and gave no value. Its log shows both range-0 releases ended and met (0.068 nA in power-down, awake
1.308 ms after release); the range-1 transient at code 31 was still running. That case stands on the
pending list as powerdown_crossings. Other work on the machine shared its cores. The worst case of
each row, from the run's report (powerdown from its 80 finished cases' logs):

| row | worst case | figure | limit | with the blocks as schematics (5035585) |
|---|---|---|---|---|
| core_f0_code0 | ss, bcs, 0 C, 1.32 V | 948.5 Hz | 1000 Hz | 948.5 Hz |
| offleg_i1, offleg_i4, offleg_range | ff, wcs, 70 C, 1.32 V | 0.218%, 0.168%, 0.0087% | 1% | 0.219%, 0.169%, 0.0087% |
| i1_code0 | ss, wcs, 0 C, 1.08 V | 1.114 nA | 1 nA | 1.114 nA |
| i4_code0 | ff, wcs, 0 C, 1.08 V | 1.430 nA | 1 nA | 1.427 nA |
| foot_gain_min | ss, wcs, 0 C, 1.08 V | 10.55 dB | 10 dB | 10.55 dB |
| foot_gain_max | tt, typ, 70 C, 1.32 V | 13.46 dB | 14 dB | 13.46 dB |
| follower_loop_pm | ff, bcs, 0 C, 1.32 V | 92.9 deg | 45 deg | 93.6 deg |
| m3_follower_pm_1pf | ff, bcs, 0 C, 1.32 V | 61.0 deg | 45 deg | 65.4 deg |
| m3_follower_peaking_1pf | ff, bcs, 0 C, 1.32 V | 0.863 dB | 1 dB | 0.32 dB |
| m3_follower_bw_r0 | ff, wcs, 70 C, 1.08 V | 90.7 kHz | 80 kHz | 89.7 kHz |
| powerdown_current | ff, wcs, 70 C, 1.32 V | 4.73 nA | 20 nA | 4.93 nA |
| powerdown_outputs | ff, wcs, 70 C, 1.08 V | 5 uV | 50 mV | 4.7 uV |
| powerdown_wake | ss, wcs, 0 C, 1.32 V | 1.436 ms | 2.5 ms | 1.426 ms |
| powerdown_vcm | ss, wcs, 0 C, 1.32 V | 2.4 uV | 2 mV | 3.6 uV |

The follower's peaking into 1 pF is the thin row here: 0.14 dB under its limit at ff, bcs, 0 C,
1.32 V, where the drawn out_buffer's wiring moved it from 0.32 dB.

### The 2 kHz window's low-Q codes at the crossings of fast_hot
dr9_q09_2k holds at its limit of 2 at fast_hot, so qrange ran once more at the crossings of that
corner's process and passives with temperature and supply (`signoff sim signoff/espira.toml qrange
--corner fast_hot --at temp=0,70 --at vdd=1.08,1.32`, commit 4528f0e, same circuits as 0b8fa0c).
Every case met every qrange row. The count of codes with Q <= 0.9 at 2 kHz is 3 at 0 C (both
supplies) and at 70 C and 1.08 V, and 2 only at the corner itself (70 C, 1.32 V), so the corner is the
worst case. q_low_2k ranges from 0.828 to 0.866, q_high from 3.83 to 3.94, and the worst Q miss
reaches 7.09% (0 C, 1.08 V) against the limit of 10%.
