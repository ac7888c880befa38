# Espira: the project's review table

One row per finding of the design review of the plan ("Design review of the architecture plan",
findings DR-1 to DR-9) and per case of the second review of the plan (the project's issue "Cases from
a second review of the plan"), naming the bench that answers it, the corner, the figure and the result.
Each bench is a [[bench]] of `signoff/espira.toml` and each figure a row of the project's own there
(not a locked row). Figures: one run of `signoff run signoff/espira.toml` on the schematic netlists
(`make netlist` from `design/*.sch`), 2026-12-23; the worst corner is named, the others are in the
run's `build/signoff/espira/spec/values.csv`.

| finding | what must be shown | bench (row) | corner | figure | result |
|---|---|---|---|---|---|
| DR-1 unit f0 and the 1 nA rule | code 0 of range 0 under 1 kHz at fast_hot; every core branch >= 1 nA at code 0, 0 C | `coverage` (range0_low_edge); `branches` (dr1_min_branch) | fast_hot; slow_cold | 805 Hz; smallest branch 1.054 nA (M1, I1 at code 0) | met |
| DR-2 conductance at vout | A = gm4/go >= 150 at code 0 and code 31; qrange at every corner | `loopgain` (dr2_a_r0_code0, dr2_a_r0_code31, dr2_a_r1_code0, dr2_a_r1_code31); `qrange` | fast_hot (worst of each) | A = 294, 475, 605, 223; q_hi_2k 3.996, q_hi_16k 3.91 | met |
| DR-3 leaking DAC legs | off legs of code 0 leak under 1% of Iu at fast_hot; x8 range mirror likewise; coverage and drift at fast_hot | `dac` (dr3_offleg_i1, dr3_offleg_i4, dr3_offleg_range); `coverage`, `drift` | fast_hot | 0.245%, 0.438%, 0.0087%; 805 Hz; drift 0.48% | met |
| DR-4 CMFB over 256:1 of current | vout's common mode against vcm at code 0 of range 0 and code 31 of range 1 | `cm` (dr4_cm_r0_code0, dr4_cm_r1_code31) | fast_hot (both ends) | +3.1 mV; +17.9 mV (slow_cold -6.4 mV; limit +-25 mV, the project's) | met |
| DR-5 common-mode loop poles | phase margin >= 45 degrees at code 0 of range 0 and code 31 of range 1 | `cmloop_lo` (dr5_pm_r0_code0), `cmloop_hi` (dr5_pm_r1_code31); loop gain by voltage injection at ng | all three | 89.5 to 89.7 degrees; 90.2 (tt), 136.6 (slow_cold), 90.3 (fast_hot) | met; at slow_cold, code 31 of range 1 is saturated (listed by `coverage`) and its loop gain at 1 Hz is only 2.5 dB (tt 31.4 dB, fast_hot 29.2 dB), printed by `cmloop_hi` as t0_r1_code31_db: the loop barely regulates there, beyond the 64 kHz range |
| DR-6 mismatch of the shared chain | 30 samples at tt, sigma/mean of f0 <= 3% (stretch) | `mismatch` (f0_sigma_mismatch) | tt | sigma/mean 1.13% over 30 samples at the 4 kHz code n1 10 n4 10 of range 0 (f0 3705 to 3904 Hz, Q 1.979 to 2.048, gain 11.80 to 12.41 dB); `signoff sim signoff/espira.toml mismatch --corner tt`, schematic | met; every DAC unit leg, pair half and MIM unit is its own instance |
| DR-7 headroom at slow_cold | the coverage sweep at slow_cold, with its list of codes that saturate | `coverage` | slow_cold | range 1 codes 26 to 31 listed as saturated (tail DAC under 80 mV); code 25, unsaturated, at 115.7 kHz | met: 64 kHz is reached well below saturation |
| DR-8 M1's current swing | THD at all three corners | `thd` (thd_4k) | slow_cold | -49.9 dB (tt -51.0, fast_hot -51.7) | met |
| DR-9 codes in the 2 kHz window | at least two codes with Q <= 0.9 and two with Q >= 3.3 in each window at every corner | `qrange` (dr9_q09_2k, dr9_q33_2k, dr9_q09_16k, dr9_q33_16k) | fast_hot | 2, 2, 2, 2 codes | met, from transistor simulations (the plan asked it of the model, which is not built yet) |
| second review, case 1: the split load | every core branch >= 1 nA at code 0, M3c included | `branches` (dr1_min_branch) | slow_cold | 1.054 nA | fixed: there is no main load M3m; M3 carries all of I4 from the CMFB, whose pairs have tails of 2 I4 and whose diode (two copies of M3) mirrors 2:1 onto each M3, so every CMFB branch carries I4 |
| second review, case 2: M4's Vsd at fast_hot | Vsg1 + Vsg4 >= 0.16 V at I1 code 0 with I4 code 4 and 5 (range 0) | `headroom` (review2_vsd4) | fast_hot | 0.249 V | fixed: M4's well is at vdd (body effect); the W/L of M1 and M4 were chosen from both ends (design notes) |

## The second review's cases, briefly

1. The split load of the plan could not keep every branch at 1 nA at code 0: with I4 shared between a
   main load and a steering load, the steering load got under half of 1.11 nA at 0 C, and nothing
   measured branch currents. The design has no split load (above), and `branches` measures every core
   and CMFB branch.
2. M4's source-drain voltage is Vsg1 + Vsg4, which at fast_hot, low codes and wide devices falls to a
   few UT, where M4 leaves saturation and Q collapses (seen in a core sweep at fast_hot: Q 1.77 at
   code 0 with M4 8u/2u, M1 4u/1u and a thin-oxide load, Vsd4 0.10 V). With M4's well at vdd the body
   effect supplies Vsg4 where vs is low: at fast_hot M1 now needs only 0.010 V of Vsg at I1 code 0,
   and Vsg4 of 0.238 to 0.244 V holds Vsd4 at 0.249 V or more at I4 codes 4 and 5 (0.201 V at I4
   code 0, printed by `headroom` for information); `headroom` checks it at every corner.

## The review of the first cut

One row per finding of the design review of the first cut ("Review of the first cut", R1 to R4). The
figures come from `signoff sim signoff/espira.toml BENCH --corner CORNER` on the schematic netlists,
2026-12-23, one run per bench and corner as named; the worst corner is named first.

| finding | what must be shown | bench (row) | corner | figure | result |
|---|---|---|---|---|---|
| R1 the code grid | every frequency of both ranges within 10% of a code, every Q from 1 to 3 within 10% at 2 and 16 kHz, peak gain of the eight Q-nearest-2 codes 10 to 14 dB, at every corner | `coverage` (range0_full, range1_full), `qrange` (q_steps_2k, q_steps_16k), `gain` (peak_gain_q2_min, peak_gain_q2_max) | all three | worst coverage miss 5.01% (range 0, fast_hot) and 4.90% (range 1, slow_cold and tt); worst Q miss 7.09% (2 kHz, slow_cold) and 6.90% (16 kHz, fast_hot); peak gain 10.28 dB (1 kHz code n1 1 n4 1, slow_cold) to 12.86 dB (1 kHz code, tt) | met on the schematic: offset DACs I1 = (n1 + 3)/3 Iu1, I4 = (n4 + 2)/2 Iu4 (design notes) |
| R2 the output follower | peak gain of the 64 kHz Q-nearest-2 code inside 10 to 14 dB with margin; THD of 20 mVpp at that code <= -40 dB (r2_thd_64k) | `gain` (peak_gain_q2_min), `thd64` (r2_thd_64k), `idd` | all three, extracted core | 64 kHz code: 12.01 dB at fast_hot (code n1 25 n4 26), against 10.74 dB with the first cut's follower; THD -51.5 dB (slow_cold), -52.8 dB (fast_hot), -52.8 dB (tt, schematic core); supply current 1.64 uA (slow_cold process), 1.33 uA (fast_hot process) | met: a follower with shunt feedback (design notes); the sign-off run gives every corner |
| R3 start-up of vcm | from the zero state with gmin 1e-18 S, vcm within 2 mV of its settled value 1 ms after a 100 us supply ramp (r3_powerup_vcm), vout's common mode within 5 mV by 2.5 ms (r3_powerup_vocm); a planted fault without the leg turns r3_powerup_vcm red | `powerup` (r3_powerup_vcm, r3_powerup_vocm); fault no_startup_leg | slow_cold | 0.0048 mV, 1.87 ms (tt 0.0030 mV, 1.57 ms; fast_hot 0.0010 mV, 1.24 ms); without the leg 256.9 mV at slow_cold | met: start-up leg MST in bias_ref (design notes) |
| R4 a second channel in cascade | no change to the rows; THD against amplitude and the cascade's figures go into the datasheet | - | - | - | no change now; for the datasheet (not built) |
