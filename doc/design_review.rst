Espira design review
====================

The plan was reviewed before any circuit was drawn (DR-1 to DR-9), a second time for two cases of
its own, then again on the first cut in transistors (R1 to R4) and on the built channel with its core
drawn (B1 to B10). Each finding below keeps its failing case, how serious it was, what was done and
the bench or run that shows it. A bench named here is a ``[[bench]]`` of ``signoff/espira.toml`` (or
``signoff/c4_core.toml`` for the drawn core), and a row in parentheses is the row that holds its
figure at every corner. The figures of the latest sign-off run are in the README's results table.

Severity: *high* breaks a binding row at some corner, *medium* leaves a row unproven or a margin
thin, *low* costs time or clarity only.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 8 30 7 30 25

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - The unit f0 was computed with kappa 0.7. With kappa 0.81 code 0 of range 0 sat at 0.96 kHz at
       fast_hot, and the PTAT reference gave 0.91 nA at 0 C, under the 1 nA rule.
     - high
     - Unit currents above 1.1 nA and the capacitors scaled by 1.27. Since the grid of the foot,
       Iu1 is 1.227 nA and Iu4 1.578 nA at 27 C.
     - ``coverage`` (range0_low_edge) at fast_hot; ``branches`` (dr1_min_branch) at slow_cold
   * - DR-2
     - The Q equations left out the conductance at vout. At A = gm4/go of 50 the best code near 2 kHz
       fell from Q 4.2 to 2.9.
     - high
     - A >= 150 at every corner. M3 and the CMFB diode are thick-oxide NMOS (Early voltage 20 to
       60 V at 0.25 V).
     - ``loopgain`` (dr2_a_r0_code0, dr2_a_r0_code31, dr2_a_r1_code0, dr2_a_r1_code31); ``qrange``
   * - DR-3
     - Gate-switched DAC legs leak at 70 C. At fast_hot code 0 the 31 off units raised I1 and I4 by
       15 to 40%.
     - high
     - A thick-oxide series switch in every leg and in the x8 range mirror.
     - ``dac`` (dr3_offleg_i1, dr3_offleg_i4, dr3_offleg_range) at fast_hot
   * - DR-4
     - A CMFB on a single load could not span 256:1 of current. vout fell to tens of mV at one end
       and the load left saturation at the other.
     - high
     - The load M3 carries all of I4 from the CMFB, whose pairs have tails of 2 I4 and whose diode
       mirrors 2:1 onto each M3 (second review, case 1).
     - ``cm`` (dr4_cm_r0_code0, dr4_cm_r1_code31)
   * - DR-5
     - The common-mode loop had two slow poles and 1 to 17 degrees of phase margin.
     - high
     - The CMFB drives a diode mirrored onto the loads, so vout is the loop's only slow node.
     - ``cmloop_lo`` (cmfb_pm_low_current), ``cmloop_hi`` (cmfb_pm_high_current), both locked
   * - DR-6
     - The mismatch budget gave the shared bias chain half weight.
     - medium
     - Each chain device sized for sigma(Vt) of 0.5 mV or less, every unit leg its own instance.
     - ``mismatch`` (f0_sigma_mismatch, 30 samples at tt)
   * - DR-7
     - At slow_cold code 31 of range 1 the stack needed 1.07 of 1.08 V.
     - medium
     - M4 and M1 with W/L of 16 or more, the budget restated with ss thresholds, saturated codes
       printed.
     - ``coverage`` at slow_cold (its list of saturated codes)
   * - DR-8
     - M1's current swing was understated (0.7 of I1, not half), which threatened THD.
     - medium
     - Plan corrected, THD named as the thinnest margin.
     - ``thd`` (thd_4k) at every corner
   * - DR-9
     - With the old unit frequency the 2 kHz window held one code with Q <= 1 at fast_hot.
     - medium
     - Two codes or more with Q <= 0.9 and two with Q >= 3.3 in each window, on the model and on
       the transistors. Since the grid of the foot the count with Q <= 0.9 at fast_hot is 2, the
       least allowed (design notes).
     - ``qrange`` (dr9_q09_2k, dr9_q33_2k, dr9_q09_16k, dr9_q33_16k); ``model`` (dr9_model_*)
   * - Second review, case 1
     - A split load left the steering branch under 1 nA at 0 C, and nothing measured branch
       currents.
     - high
     - No split load (DR-4's fix). Every core and CMFB branch is measured.
     - ``branches`` (dr1_min_branch) at slow_cold
   * - Second review, case 2
     - Vsd4 = Vsg1 + Vsg4 fell to 0.10 V at fast_hot with wide devices, and Q collapsed to 1.77.
     - high
     - M4's well at vdd, so its body effect raises Vsg4 where vs is low.
     - ``headroom`` (review2_vsd4) at fast_hot

Review of the first cut
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 8 30 7 30 25

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The code grid was coarse at the foot. f0 followed sqrt((n1 + 1)(n4 + 1)), so 1 kHz lay 13%
       from any code at fast_hot and the Q-nearest-2 codes gave 9.0 to 15.2 dB. The rows read only
       the range ends, the Q extremes and one code.
     - high
     - The rows read the specification's words. Offset DACs, now I = (n + 3)/3 Iu in both.
     - ``coverage`` (range0_full, range1_full), ``qrange`` (q_steps_2k, q_steps_16k), ``gain``
       (peak_gain_q2_min, peak_gain_q2_max), ``drift`` (f0_drift)
   * - R2
     - The follower's pole near 135 kHz took 0.9 to 1.0 dB at the 64 kHz code.
     - medium
     - A PMOS follower with shunt feedback (MF into MD, mirrored x20 by MSH), its pole near 700 kHz.
     - ``gain`` at 64 kHz; ``thd`` (r2_thd_64k); ``follower`` (follower_loop_pm)
   * - R3
     - vcm's self-biased loop had no start-up path. At slow_cold it stayed under 2 mV for 0.55 ms
       and started only on the simulator's gmin current.
     - high
     - A start-up leg MST that turns itself off once vcm is up.
     - ``powerup`` (startup_vcm, startup_vout_cm, both locked); ``bias_ref_startup`` (bias_ref_startup_held, the zero state held and released with the supply up); planted fault ``no_startup_leg`` in signoff/bias_ref.toml, which turns bias_ref_startup_held red
   * - R4
     - A second channel in cascade is overdriven. THD of one channel is -38 dB at 50 mVpp.
     - low
     - No change to the rows. The datasheet gives THD against amplitude and the limits of use.
     - ``thd_amp`` (datasheet, no row)

Review of the built channel
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 8 30 7 30 25

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - The gain at Q of 2 at the foot held by luck. Code (1, 1) of range 1 gave 10.03 dB at tt, and
       with every f0 of the slow_cold map moved by 2.2% the model gave 9.86 dB.
     - high
     - Both DAC offsets 3 whole legs, vbp1 diode 54 legs and vbp4 diode 21, so Iu4/Iu1 is 21.8%
       higher and every f0 5.6% higher (design notes, grid of the foot).
     - ``model`` (scan_gain_min, scan_gain_max: the eight gains with every f0 scaled over 0.95 to
       1.05); ``gain`` (peak_gain_q2_min, peak_gain_q2_max); ``make crossings``
   * - B2
     - The follower's feedback loop had no stability row.
     - medium
     - A bench that breaks the loop at x, before MSH's gates, by voltage and current injection.
     - ``follower`` (follower_loop_pm, locked)
   * - B3
     - Two of three planted faults were missing.
     - medium
     - A DAC slip that the model bench's DNL sees, and a layout slip that LVS sees.
     - faults ``dac_i1_bit4_always_on`` (dnl_i1; not caught with the DAC drawn, on the pending list) in
       ``signoff/espira.toml`` and ``c1n_on_vxp`` (lvs) in
       ``signoff/c4_core.toml``
   * - B4
     - No crossings were run, and the schematic blocks had no wire loads.
     - medium
     - Wire-load estimates in bias_ref, both DACs, out_buffer and between blocks in the top level,
       each with its reason. ``make crossings`` runs each block's shortest bench at 81 cases.
     - ``make crossings`` (design notes, section 'Crossings')
   * - B5
     - CI took 40 minutes, because gain and drift simulated every code within 20% of each target.
     - low
     - The model chooses the candidates of every search and the transistors decide. coverage runs
       one ngspice process a range.
     - The clean-clone CI run; the design notes give each bench's time
   * - B6
     - The review table was not where the specification keeps it, and the documents did not follow
       its style.
     - low
     - This table in ``doc/``, the documents moved there. The style pass comes with the drawing of
       the other blocks.
     - Read at the review
   * - B7
     - The first grid estimates failed locked rows. k1 = 4 with k4 = 2 gave 9.70 dB at fast_hot, and
       k1 = 2 with k4 = 3 gave 9.8 dB at 64 kHz.
     - high
     - Offsets of 3 whole legs in both DACs, chosen on the model's maps (B1).
     - As B1
   * - B8
     - A model-chosen search could drop the deciding code. At tt code (0, 1) of range 0 lies 0.64%
       under the 1 kHz window in the model.
     - medium
     - Every code within three times the model's worst f0 error of a window edge is a candidate if
       its model Q is within 2% of the best code surely inside.
     - ``gain`` and ``drift`` against a full search (``--at full=1``) at tt (design notes)
   * - B9
     - Monotonic f0 along the diagonal does not catch a DAC leg short, and a slip in the top level
       would not reach the model.
     - medium
     - The DNL of each DAC from the model bench's DAC simulation, and a fault patched into
       ``design/dac_i1.sch`` and ``layout/dac_i1.tcl``.
     - ``model`` (dnl_i1, dnl_i4, scan_empty_windows); fault ``dac_i1_bit4_always_on`` (bit 4 of outp
       left on), which turns dnl_i1 red
   * - B10
     - The unit diodes sit in bias_ref, apart from their DAC legs, where a systematic offset of
       1.7 mV moves Iu by 5.5% at 0 C.
     - medium
     - Fixed: each diode moved into its DAC cell, which takes bias_ref's chain current, and its
       legs sit in the DAC's common-centroid array with the output legs.
     - ``signoff/dac_i1.toml`` and ``signoff/dac_i4.toml``, bench ``dac_i1_law`` and ``dac_i4_law``
       (each output at codes 0 and 31 against the code law, extracted)

Review of the modes and the section plan
----------------------------------------

The plan for the two modes (the followers' bias on the range bit, and power-down) and for the
fourth-order section was reviewed by reading, and M3 was checked with scratch decks on the committed
netlists. The section is not built yet, so M1 and M2 have no run of their own.

.. list-table::
   :header-rows: 1
   :widths: 8 30 7 30 25

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - The section's stopband was to hold 24 dB at fc/2, but a bandwidth of fc/2 puts the lower
       -3 dB edge at 0.78 fc. Two biquads fall at most 12 dB an octave, so the loss at fc/2 is
       19.1 dB for a maximally flat pair and 13.5 dB for a synchronous one.
     - high
     - The stopband is judged at fc/3 and 3 fc (29.1 dB maximally flat, 29.4 dB synchronous at
       channel Q 2).
     - Not built yet: the section's attenuation row at both synchronous examples
   * - M2
     - A channel's gain goes as Q squared, so one attenuation k of the second channel gives the
       section's gain for one tuning only. A staggered pair at bandwidth fc/2 peaks near 19 dB with
       k = 3, and a synchronous pair at the same bandwidth near -2.7 dB.
     - high
     - k is sized for synchronous tuning at the channel's Q-nearest-2 code. The staggered pair is a
       chooser and datasheet example.
     - Not built yet: the section's gain row, and the chooser's staggered example with
       ``--simulate``
   * - M3
     - The follower's loop was proven only into the fixture's 13.45 pF. At code 31 of range 1 it
       peaked by 4.1 dB near 1.3 MHz into 2.85 pF and by 8.2 dB into 1 pF at tt, and a quarter of
       the bias in range 0 costs it a few more degrees.
     - high
     - The follower was redesigned to hold 45 degrees and 1 dB of peaking from 1 pF to 13.5 pF at
       both biases (design notes, the output follower).
     - ``follower`` into 13.45 pF and 1 pF at code 0 of range 0 and code 31 of range 1
       (follower_loop_pm, m3_follower_pm_1pf, m3_follower_peaking_1pf, m3_follower_bw_r0)
   * - M4
     - A planted fault without the pull-up of vbpb cannot turn red. With the follower leg cut in
       power-down, MB already sits at Vgs = 0, and the power-down current moves by far under 1 nA.
     - medium
     - The planted fault leaves out the power-down cut of the follower leg instead.
     - ``powerdown`` (powerdown_current) under the fault ``no_pd_follower_cut``
