# Espira: the project's review table

One row per finding of the design review of the plan ("Design review of the architecture plan",
findings DR-1 to DR-9) and per case of the second review of the plan (the project's issue "Cases from
a second review of the plan"), naming the bench that answers it, the corner, the figure and the result.
Each bench is a [[bench]] of `signoff/espira.toml` and each figure a row of the project's own there
(not a locked row). Figures: the whole sign-off (`.ci/run` on a clean clone, `signoff run
signoff/espira.toml`), 2026-12-23, on the drawn and extracted c4_core with the other blocks as
schematics; the worst corner is named, the others are in the run's
`build/signoff/espira/spec/values.csv` and in the README's table.

| finding | what must be shown | bench (row) | corner | figure | result |
|---|---|---|---|---|---|
| DR-1 unit f0 and the 1 nA rule | code 0 of range 0 under 1 kHz at fast_hot; every core branch >= 1 nA at code 0, 0 C | `coverage` (range0_low_edge); `branches` (dr1_min_branch) | fast_hot; slow_cold | 819.9 Hz; smallest branch 1.055 nA (M1, I1 at code 0) | met |
| DR-2 conductance at vout | A = gm4/go >= 150 at code 0 and code 31; qrange at every corner | `loopgain` (dr2_a_r0_code0, dr2_a_r0_code31, dr2_a_r1_code0, dr2_a_r1_code31); `qrange` | fast_hot (worst of each) | A = 313.8, 522.2, 590.4, 283.7; q_hi_2k 3.987, q_hi_16k 3.987 | met |
| DR-3 leaking DAC legs | off legs of code 0 leak under 1% of Iu at fast_hot; x8 range mirror likewise; coverage and drift at fast_hot | `dac` (dr3_offleg_i1, dr3_offleg_i4, dr3_offleg_range); `coverage`, `drift` | fast_hot | 0.232%, 0.217%, 0.0087%; 819.9 Hz; drift 0.85% | met |
| DR-4 CMFB over 256:1 of current | vout's common mode against vcm at code 0 of range 0 and code 31 of range 1 | `cm` (dr4_cm_r0_code0, dr4_cm_r1_code31) | fast_hot (both ends) | +4.42 mV; +12.63 mV (slow_cold +0.69 and +5.60 mV; limit +-25 mV, the project's) | met |
| DR-5 common-mode loop poles | phase margin >= 45 degrees at code 0 of range 0 and code 31 of range 1 | `cmloop_lo` (dr5_pm_r0_code0), `cmloop_hi` (dr5_pm_r1_code31); loop gain by voltage injection at ng | all three | 89.4 to 89.6 degrees; 90.3 to 94.5 degrees | met; the offset DACs lower the top currents, so at slow_cold code 31 of range 1 (68.1 kHz) no longer saturates and its loop gain at 1 Hz is 19.1 dB (2.5 dB in the first cut) |
| DR-6 mismatch of the shared chain | 30 samples at tt, sigma/mean of f0 <= 3% (stretch) | `mismatch` (f0_sigma_mismatch) | tt | sigma/mean 1.03% over 30 samples at the fixed 4 kHz code n1 10 n4 10 of range 0 (chosen at tt on the schematic, where it gives 3793 Hz) | met; every DAC unit leg, pair half and MIM unit is its own instance |
| DR-7 headroom at slow_cold | the coverage sweep at slow_cold, with its list of codes that saturate | `coverage` | slow_cold | no code of either range saturates (the tail DAC stays above 80 mV up to code 31 of range 1, 68.1 kHz) | met |
| DR-8 M1's current swing | THD at all three corners | `thd` (thd_4k) | slow_cold | -50.3 dB (tt -51.6, fast_hot -53.7) | met |
| DR-9 codes in the 2 kHz window | at least two codes with Q <= 0.9 and two with Q >= 3.3 in each window at every corner | `qrange` (dr9_q09_2k, dr9_q33_2k, dr9_q09_16k, dr9_q33_16k) and `model` (dr9_model_q09_2k, dr9_model_q33_2k, dr9_model_q09_16k, dr9_model_q33_16k) | fast_hot | transistors 7, 5, 7, 5 codes; model 7, 5, 8, 5 codes | met, on the transistors and in the model (sign-off run of commit 19ebe1c) |
| second review, case 1: the split load | every core branch >= 1 nA at code 0, M3c included | `branches` (dr1_min_branch) | slow_cold | 1.055 nA | fixed: there is no main load M3m; M3 carries all of I4 from the CMFB, whose pairs have tails of 2 I4 and whose diode (two copies of M3) mirrors 2:1 onto each M3, so every CMFB branch carries I4 |
| second review, case 2: M4's Vsd at fast_hot | Vsg1 + Vsg4 >= 0.16 V at I1 code 0 with I4 code 4 and 5 (range 0) | `headroom` (review2_vsd4) | fast_hot | 0.229 V | fixed: M4's well is at vdd (body effect); the W/L of M1 and M4 were chosen from both ends (design notes) |

## The second review's cases, briefly

1. The split load of the plan could not keep every branch at 1 nA at code 0: with I4 shared between a
   main load and a steering load, the steering load got under half of 1.11 nA at 0 C, and nothing
   measured branch currents. The design has no split load (above), and `branches` measures every core
   and CMFB branch.
2. M4's source-drain voltage is Vsg1 + Vsg4, which at fast_hot, low codes and wide devices falls to a
   few UT, where M4 leaves saturation and Q collapses (seen in a core sweep at fast_hot: Q 1.77 at
   code 0 with M4 8u/2u, M1 4u/1u and a thin-oxide load, Vsd4 0.10 V). With M4's well at vdd the body
   effect supplies Vsg4 where vs is low: at fast_hot M1 now needs only 0.010 V of Vsg at I1 code 0,
   and in the first cut Vsg4 of 0.238 to 0.244 V held Vsd4 at 0.249 V or more at I4 codes 4 and 5
   (0.201 V at I4 code 0, printed by `headroom` for information); `headroom` checks it at every
   corner: 0.229 V at fast_hot on the extracted core with the offset DACs, whose codes 4 and 5 carry
   less current.

## The review of the first cut

One row per finding of the design review of the first cut ("Review of the first cut", R1 to R4). The
figures come from the same whole sign-off on the extracted core as above, except where a row names
another run; the worst corner is named first.

| finding | what must be shown | bench (row) | corner | figure | result |
|---|---|---|---|---|---|
| R1 the code grid | every frequency of both ranges within 10% of a code, every Q from 1 to 3 within 10% at 2 and 16 kHz, peak gain of the eight Q-nearest-2 codes 10 to 14 dB, at every corner | `coverage` (range0_full, range1_full), `qrange` (q_steps_2k, q_steps_16k), `gain` (peak_gain_q2_min, peak_gain_q2_max) | all three | worst coverage miss 5.007% (range 0) and 4.918% (range 1), both fast_hot; worst Q miss 7.07% (2 kHz) and 6.99% (16 kHz), both tt; peak gain 10.03 dB (tt) to 12.64 dB (fast_hot), 0.03 dB of margin at tt | met: offset DACs I1 = (n1 + 3)/3 Iu1, I4 = (n4 + 2)/2 Iu4 (design notes); with the first cut's DACs the coverage miss was 10.06% and the Q miss 23.2% (tt) |
| R2 the output follower | peak gain of the 64 kHz Q-nearest-2 code inside 10 to 14 dB with margin; THD of 20 mVpp at that code <= -40 dB (r2_thd_64k) | `gain` (peak_gain_q2_min), `thd64` (r2_thd_64k), `idd` | all three, extracted core | 64 kHz code: 12.01 dB at fast_hot (code n1 25 n4 26), against 10.74 dB with the first cut's follower; THD -51.5 dB (slow_cold), -52.8 dB (fast_hot), -52.8 dB (tt, schematic core); supply current 1.64 uA (slow_cold process), 1.33 uA (fast_hot process) | met: a follower with shunt feedback (design notes); the sign-off run gives every corner |
| R3 start-up of vcm | from the zero state with gmin 1e-18 S, vcm within 2 mV of its settled value 1 ms after a 100 us supply ramp (r3_powerup_vcm), vout's common mode within 5 mV by 2.5 ms (r3_powerup_vocm); a planted fault without the leg turns r3_powerup_vcm red | `powerup` (r3_powerup_vcm, r3_powerup_vocm); fault no_startup_leg | slow_cold | 0.0048 mV, 1.87 ms (tt 0.0030 mV, 1.57 ms; fast_hot 0.0010 mV, 1.24 ms); without the leg 256.9 mV at slow_cold | met: start-up leg MST in bias_ref (design notes) |
| R4 a second channel in cascade | no change to the rows; THD against amplitude and the cascade's figures go into the datasheet | `thd_amp` (no row) | tt | THD -40 dB at 45.6 mVpp input; a second channel stays at -40 dB for a first-channel input up to 11.65 mVpp | THD against amplitude and both limits of use in the datasheet (section 'Limits of use'); the cascade's own figures wait for the fourth-order mode |
