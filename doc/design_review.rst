Design review
=============

The plan was reviewed before design work by reviewers who were given only the requirements and the
plan, and a second set of cases came from a later reading of the plan and the specification. The
table keeps each finding that held, its severity, the fix, and the test or run that covers it. Every
figure in R1 to R10 and C1 to C5 comes from the CI run of ``make check`` on commit 790b839 (the core
extracted, the other blocks as schematics) unless its row names another run. A finding marked open
is not closed yet and has a row in signoff/pending.

Findings R1 to R10
------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 27 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - R1
     - CMC touched only capacitors and gates inside the core, so the extracted core had no DC
       operating point and no DC or AC testbench could bias it.
     - Blocks the design
     - CMC is a port of genfold_ota, genfold_cmfb and genfold_core, and a local net in genfold_sh.
     - ota_dc, hold_pm and cm_pm bias the core through a DC-only servo on CMC. At tt the servo finds
       CMC at 0.671 V (5 MS/s) and 0.652 V (1.25 MS/s) with the output common mode within 0.26 mV of
       0.9 V (ota_dc at tt).
   * - R2
     - Breaking the positive-feedback loop on a second copy of the core gives that copy its own
       mismatch draw, so it rails and reports a small loop gain whatever the design does.
     - Makes six rows meaningless
     - The loop is broken in place on one core through the PFP-CGN and PFN-CGP joins, with a DC-only
       input servo placing Vod.
     - ota_pf, 16 mismatch samples: L at most 0.718 at mid-scale. The known-answer
       run pf_double now doubles R14 and R15, which the loop-gain expression says set L, in a netlist
       copy of the core: L rises by 0.080 to 0.164 at the five corners (row pf_known_answer, see V5).
   * - R3
     - A 62 dB base gain with L = 0.6 gives 70 dB against the 72 dB limit, and M12 loads the cascode
       source.
     - Fails gain rows
     - Base gain of at least 66 dB with M12/M13 in place and the loop broken, L at mid-scale 0.6 to
       0.85.
     - ota_pf prints the base gain with the loop broken, 66.7 dB (5 MS/s) and 66.9 dB (1.25 MS/s) at tt, worst of five common-mode cases, and L at
       mid-scale is 0.66 to 0.75 at 5 MS/s and 0.67 to 0.77 at 1.25 MS/s over the five corners. The gain
       rows are met with 72.8 dB or more (see V3).
   * - R4
     - Vsd5 = Vsg14 - Vsg3 moves with RATE and temperature, and where it runs short L can pass 1.
     - Blocks the design
     - VBPF comes from a replica of the n1 node at a sense current that scales with RATE, and VBP from
       a low-voltage cascode diode whose drain sits where n3 sits. No servo and no RATE legs are built:
       the poly resistor in each diode's source and the 3/4 bias at 1.25 MS/s keep Vsd5 above Vdsat5
       with room, which rows now hold.
     - Rows m5_headroom_5m and m5_headroom_1m25 hold Vsd5 - Vdsat5 to 50 mV: at least 167 mV and 139 mV
       (ss_cold), and 153 mV and 123 mV at sf_cold (genfold_skew).
   * - R5
     - Regular-threshold gates do not conduct near 0.9 V at ss, -40 C and 1.7 V.
     - Blocks the design
     - Every switch is an lvt transmission gate. S1 is half the size that holds its Ron spread to
       30 ohm, because that size put 1 pF of switch on each output of the stage before it (see the
       design failures).
     - ron at ss_cold (``signoff sim`` on the circuit of 790b839, outside CI, which runs no row of
       ron): S1 Ron at most 79.8 ohm with a spread of 56.7 ohm over 0.5 to 1.4 V, S2 at most 775 ohm,
       S3 4.1 kohm, S4 1.04 kohm. sh_5m at ss_cold meets both error rows.
   * - R6
     - With regular PMOS for M3 and M14 the cascode gate sits near 0.2 V at ss_cold and M12 has no
       Vds.
     - Fails gain rows
     - M3/M4 and M14/M15 are lvt.
     - ota_dc at ss_cold prints M12's operating point: at mid-scale M12 has 502 mV of Vds against a
       Vdsat of 90 mV at 5 MS/s, and 550 mV against 81 mV at 1.25 MS/s. The swing ends are now rows
       (see V7).
   * - R7
     - At the bottom of the swing M8 enters triode, M13's current grows and the DC curve can fold.
     - Fails hysteresis rows
     - L below 1 along the whole sweep, hysteresis judged over a sweep that drives both outputs rail
       to rail, in input steps of 0.2 uV at the crossing growing to 16 uV where the outputs sit at
       their limits.
     - ota_dc at every corner and five common-mode cases: the largest difference between directions is
       0.024 mV (ss_hot, 1.25 MS/s), and 16 mismatch samples give at most 0.023 mV.
   * - R8
     - The pf node time constant Cx/gm14 can approach the hold window and leave a slow tail at the end
       of hold.
     - Eats the error budget
     - Cx/gm14 at most an eighth of the hold window, printed by ota_pf (rows tau_pf_5m, tau_pf_1m25).
       Open: out of reach with this loop, see V2.
     - sh_5m and sh_1m25 meet all four error rows at every corner, worst 0.090 % (sh_5m, ss_hot). The
       tail is not the largest term of that error: compression at the top of the swing is (W1).
   * - R9
     - Noise in the model's compared step run would add a random error near the 0.02 % agreement
       limit.
     - Fails agreement rows
     - Noise off in the compared step run. Open: the model is not built yet.
     - model bench (not built).
   * - R10
     - The sampled noise is 2kT/(beta Cs) = 112 uV at 125 C, not 105 uV.
     - Budget correction
     - Budget restated, Cs stays 1 pF.
     - noise at 27 C and 125 C: 175 uV and 173 uV at 27 C, 206 uV and 203 uV at 125 C, at 5 and 1.25
       MS/s (noise at tt).

Cases from the second reading
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 27 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - C1
     - No exported phase lets the next stage sample before S2 opens and S4 shorts the outputs, and the
       end-of-hold value was read before the edge on an internal phase.
     - Wrong held value at the next stage
     - PH2E and PH2EB are pins. PH2E is high only in the hold phase and falls before PH2, and the
       datasheet tells you to sample on its falling edge. The testbench's next stage is a bottom-plate
       sampler whose far plate is released by PH2E, and every held value is read from its capacitor
       halfway between the PH2E fall and the PH2 fall.
     - clk: PH2E leads PH2 by 0.61 ns at ff_cold and 1.07 ns at ss_cold, and rises 0.008 to 0.030 ns
       before PH2. sh_levels, sh_5m and sh_1m25 judge the captured value.
   * - C2
     - The allowed input common mode of 0.8 to 1.0 V moves the OTA input and was never simulated.
     - Fails error and common-mode rows
     - sh_5m and sh_1m25 run every full-scale step at input common modes of 0.8, 0.9 and 1.0 V and
       report the worst.
     - sh_5m and sh_1m25 meet all four error rows and both common-mode rows at every corner, the
       common-mode error at most 18.8 mV (see V4).
   * - C3
     - A DC sweep with the servo closed forces Vod, and a coarse sweep can step over a narrow fold, so
       a latching core could read zero hysteresis.
     - Passes a latching core
     - The servo only finds the offset. A stiff input source then sweeps both ways in steps of 1 uV
       or less across the transition, and the measurement is tested on a folded curve whose two
       directions jump at different inputs.
     - tests/dc.test (known fold), ota_dc at every corner: the bench sweep_fold shows a 570 mV fold of
       a Schmitt trigger with the same sweep, which reads -570 mV with the idle event device taken
       out; ota_dc reads at most 0.016 mV at every corner.
   * - C4
     - L compares NMOS with PMOS, and the sf and fs corners move them apart, which ss and ff hide.
     - Risk of latch
     - The skewed corners run in a configuration of their own, signoff/genfold_skew.toml, whose rows
       hold L, hysteresis and gain to the specification's limits at sf and fs, cold at 1.7 V and
       hot at 1.9 V. The circuit fix is V1's.
     - genfold_skew run: every row met, L at most 0.873 (sf_hot, swing end, 1.25 MS/s), gain at least
       74.1 dB.
   * - C5
     - In PH1 the common-mode loop sees only C1 and wiring, so its gain-bandwidth rises and its phase
       margin falls, and vcm looks only at the hold phase.
     - Ringing in every track phase
     - cm_pm builds both the PH1 and the PH2 configuration with their switch states and loads, and
       reports the lower margin at each rate.
     - cm_pm: PH1 gives 77.2 to 81.5 deg at 5 MS/s and 75.5 to 79.7 deg at 1.25 MS/s, PH2 gives 74.2
       to 83.4 deg and 76.9 to 85.1 deg. The lower of the two is at least 74.2 deg (PH2, ss_cold).

Review of the first cut, V1 to V10
----------------------------------

These cases came from a reading of the first cut's netlists and benches and from waveforms of the
whole circuit. Every result below comes from the extracted core in the CI run of signoff/genfold.toml
and signoff/genfold_skew.toml (commit noted in the README) unless it names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 27 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - V1
     - L mixed NMOS and PMOS quantities, so the skewed corners moved it: L = 1.011 at the swing ends
       at fs_hot, 1.9 V and 1.25 MS/s.
     - Risk of latch
     - The expression that holds for the sizing, L = alpha (gds5 + gds1) (R14 + 1/gm14) Rp / (Rn +
       Rp), is in doc/failures.rst. A 70 kohm poly resistor now sits in series with each diode, VBNC
       comes from a triode copy of the sink under an M7-density diode so that n1 follows the sink's
       Vdsat, M7 is wider, and the 1.25 MS/s mode runs at three quarters of the bias.
     - ota_pf at the five corners, 16 mismatch samples and five common-mode cases: L at most 0.768
       at mid-scale and 0.815 at the swing ends (ff_hot, 1.25 MS/s); skewed corners at most 0.873
       (sf_hot, 1.25 MS/s, genfold_skew). Known answer at tt on the schematic, common modes at 0.9 V:
       the expression gives 0.67 and 0.81 for R14 as drawn and twice as long, ota_pf and pf_double
       0.65 and 0.79.
   * - V2
     - A slow tail followed slewing in every hold, 1.2 mV off at the end of hold at ss_hot.
     - Eats the error budget
     - ota_pf prints the joined node's time constant (tau_pf rows). Its budget of an eighth of the hold
       window is out of reach with this loop (three attempts in doc/failures.rst) and stays pending.
     - tau_pf 62.8 to 133.8 ns at 5 MS/s and 74.5 to 121.0 ns at 1.25 MS/s (ss_hot worst). Worst
       end-of-hold error 0.090 % at ss_hot, 5 MS/s (sh_5m), 0.058 % on the schematic; the aim of
       0.05 % is not met. The tail's unsettled part and its memory of the previous sample are two of
       the terms of that error, and compression at the top of the swing is the largest (W1).
   * - V3
     - The base gain at 1.25 MS/s was 64.2 to 65.5 dB, and the gain 70.9 dB at ss_cold.
     - Fails gain rows
     - The 1.25 MS/s bias is three quarters of the 5 MS/s bias, which keeps the fold node and L near
       their 5 MS/s values, and M7 is longer.
     - ota_dc at the worst of five common-mode cases: gain at least 74.6 dB at 1.25 MS/s and 72.8 dB
       at 5 MS/s (ss_hot), mismatch samples at least 74.8 and 73.0 dB; skewed corners at least 74.1
       dB.
   * - V4
     - The output common mode fell over 100 mV at the start of every hold and was 39 mV off in the
       second half at ff_hot and ss_hot.
     - Fails common-mode rows
     - S2's NMOS and PMOS are both 20 um so its opening kick cancels, and M9b carries two thirds of the
       sink, which raises the CM loop's bandwidth from 8.1 to 12.2 MHz at ss_hot.
     - sh_5m and sh_1m25: at most 18.8 mV (ff_hot, 5 MS/s); start-up within 2.2 us and 6.2 us at every
       corner (start_5m, start_1m25).
   * - V5
     - The planted pf fault and pf_double assumed a wider M12 raises L.
     - Makes a fault meaningless
     - The slip follows the expression: R14 and R15 two and a half times too long (tests/faults). pf_double
       places a netlist copy of the core with R14 and R15 twice as long, written by tools/variant.tcl,
       beside the drawn core, so it needs no device names.
     - faults check of the CI run: the slip is caught by pf_mid_5m. pf_known_answer: L rises by 0.093
       to 0.182 at the five corners.
   * - V6
     - The OTA's RATE port was connected to nothing.
     - Remark
     - The port is removed from genfold_ota and genfold_core. The sense current scales with the bias.
     - ota_dc prints m12_id_5m_na and m12_id_1m25_na, about 1.12 uA and 0.84 uA at tt, in the ratio of
       the bias.
   * - V7
     - No bench printed M12's headroom at the swing ends.
     - Risk of lost gain
     - ota_dc prints Vds - Vdsat of M12 and M13 at Vod = +/-0.8 V at the worse output common mode, and
       rows hold it to 50 mV.
     - m12_headroom rows: at least 401 mV (5 MS/s) and 459 mV (1.25 MS/s) at ss_cold, 362 mV at
       sf_cold (genfold_skew).
   * - V8
     - The next stage's input switch ran from bench pulses, and its far plate kept the previous
       sample.
     - Wrong held value at the next stage
     - PH2L and PH2LB are pins, a buffered copy of PH2. The bench's next stage runs from IP pins only,
       and both its plates are reset to VCM while PH2L is low.
     - clk: PH2L falls 0.78 to 1.32 ns after PH2E; sh_levels, sh_5m and sh_1m25 judge the captured
       value.
   * - V9
     - No row judged the clock generator, and clk loaded PH2E 60 times more than the transient benches.
     - Unguarded timing
     - Rows for both gaps, the PH1E, PH2E and PH2L leads and the complement skew at every corner, and
       one specified pin load in clk and the transient fixture.
     - clk: gaps at least 0.94 ns, leads at least 0.61 ns, skew at most 36 ps (ff_cold, ss_hot).
   * - V10
     - L, gain and hysteresis ran only at an ideal common mode.
     - Hides a latch
     - ota_dc and ota_pf run the centre and the four corners of 0.87 to 0.93 V out and 0.81 to 0.99 V
       in, and the rows judge the worst case.
     - L at the swing ends is worst at 0.87 V out and 0.99 V in, the gain at 0.93 V out and 0.81 V
       in. The figures of V1 and V3 are the worst cases.

Review of the changed OTA
-------------------------

The change (sense resistors, resized cascodes, the resistor-set VBNC, RATE removed from the core, the
PH2L pins) was written up and read by a reviewer who was given only the specification and that text,
hunting faults at the worst corner. The findings and what became of them:

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 27 27

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run, and result
   * - F1
     - The kit resistor might make no noise in .noise, so the held-noise estimate would leave R14,
       R15 and the bias resistor out.
     - Margin
     - None needed: not confirmed here.
     - A 70 um kit resistor on 0.1 pF at 125 C gives 233 uV of noise in .noise, the same as a plain 70
       kohm resistor (234 uV), in a two-resistor deck run with the project's ngspice settings.
   * - F2
     - Resistor corners were only paired with their process corners, and L rose with high resistors.
     - Risk of latch
     - With high resistors and ff devices at 125 C, n1 rose to 0.39 V and L reached 0.93 at mid-scale
       and 1.02 near the swing end (schematic). The resistor under the VBNC diode was replaced by a
       triode copy of the sink, so n1 no longer follows the resistor corner.
     - make crossings (doc/crossings.rst): L at most 0.828 with ff devices and high resistors at
       125 C, 0.631 with ss devices and low resistors; genfold_skew: 0.873 at sf_hot.
   * - F3
     - The swing ends were checked only at an output common mode of 0.9 V.
     - Risk of latch
     - The common-mode cases of V10.
     - See V1 and V10.
   * - F4
     - The written resistor values and the n1 range did not add up.
     - Remark
     - R14 is 70.6 kohm at tt in the operating point (its drop over the sense current), and n1 now
       comes from the triode copy.
     - ota_dc prints Vsd5 and the M5 headroom rows: at least 167 mV (5 MS/s) and 139 mV (1.25 MS/s),
       ss_cold.
   * - F5
     - A next stage that does not reset its capacitors would kick the output with its last residue.
     - Margin
     - None: the pins are specified for a next stage that resets both plates of its capacitors while
       PH2L is low (README). A next stage that keeps its residue is outside that specification.
     - sh_5m at ss_hot with both plates reset: 0.090 %.

Review of the held-value error, W1 to W3, W7 and W10
----------------------------------------------------

These cases came from a fresh-clone CI run of commit 60b242c, transistor runs of the whole circuit and
operating points of the extracted core. The split of W1 is printed by ``make split`` (sh_5m's steps
with the core's nodes recorded and long holds of the same levels, extracted core, run on the circuit
of 60b242c, whose netlists and layout this one keeps).

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 27 27

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run, and result
   * - W1
     - The worst end-of-hold error is 0.090 % at ss_hot and 5 MS/s (-FS to +FS at 1.0 V input common
       mode) and 0.105 % with ff devices at 125 C and 1.7 V. Its largest term is compression at the top
       of the swing, where M4 is in triode, not the positive-feedback tail that R8 and V2 named.
     - Serious
     - None landed. Moving room from M5 to M4 raises the loop gain at the swing ends past the limit
       (W2). Three recorded attempts and the trade are in doc/failures.rst, "Cascode headroom at the
       top of the swing"; the error rows are met at the corners, the crossing stays pending.
     - make split at ss_hot, in % of 1.6 V: static linear -0.0117, compression -0.0451, pf node not
       settled +0.0042, pf memory of the previous sample -0.0167, fold-node coupling through M1's Cgd
       -0.0227, slewing and main pole +0.0016, fit residual +0.0004, in all -0.0901 (beta 0.912, c
       0.0098, residual at most 0.039 mV over 12 samples). At tt the same terms give -0.0234 %.
   * - W2
     - L at the swing ends passes at hot only because M4 is in triode there, and a sizing that gives
       M4 its room sends L at the swing end past 1.1.
     - Serious, latent
     - None landed. The cascode headroom is now a row, so CI shows the state of M3/M4 and M7/M8
       at both swing ends (pending where it misses, with the three attempts).
     - make headroom: every trial that gives M4 20 mV at ss_hot and 5 MS/s leaves M5 under 30 mV and
       L at the swing end above 1.2 (schematic). The review below (H3) shows the low output's half
       already has a gain near 1 today.
   * - W3
     - ota_dc held CMC fixed through its sweeps, so the output common mode sagged to about 0.86 V at
       Vod = +0.8 V and the gain was read away from the held common mode.
     - Moderate
     - Closed. ota_dc keeps the common-mode servo acting through every sweep. The sweeps then folded
       at 1.25 MS/s until the sinks, VBNC and M5 were changed (W10).
     - ota_dc in the CI run of commit 54110fa: at most 0.026 mV of hysteresis (sf_hot), and at most
       0.0009 mV at the specification's corners.
   * - W7
     - CI took 521 CPU minutes on an 8-core machine, and 190 CPU minutes (41.6 min wall) on this one
       (fresh-clone run of 60b242c, user time of ``time bash .ci/run``); ota_dc and ota_pf at five
       corners and 16 mismatch samples are about half of it, so a slower machine would miss the
       120-minute limit.
     - Serious for every landing
     - The benches start each operating point from the servos' targets, sweep fewer points where the
       transfer is flat and save only the nodes that are read, with the same rows, corners, samples
       and faults.
     - Fresh-clone runs of ``.ci/run`` on this machine in one session, user time and wall time:
       190.2 CPU minutes and 41.6 min on commit 60b242c, 95.8 and 20.6 on commit 6eacad4. Per run at
       tt, ota_dc fell from 134 to 39 s and ota_pf from 106 to 9 s of CPU time, with every figure
       within 0.2 % of the earlier run except the hysteresis, whose old figures (up to 0.031 mV) were a
       cold-start artefact of the first sweep points. The model bench's DC deck then started from the
       same levels, which took it from 37 to 18 s a run with identical curves: 83.5 CPU minutes and
       18.1 min on commit db25799, 44 % of the CPU time of 60b242c, with the model's figures equal to
       the 6eacad4 run's within 1e-8 of each.
   * - W10
     - ota_pf grounded CMC at AC and hid L = 1.034 in hold (ff_hot, 1.25 MS/s, swing end).
     - Risk of latch
     - Half-density sinks, RATE-scaled VBNC, M5 3 um, R14 80 um.
     - ota_pf, CI of 54110fa: L at most 0.776.

Review of the headroom analysis
-------------------------------

The analysis in doc/failures.rst, "Cascode headroom at the top of the swing", was read by a reviewer
who was given only the specification and that text, and who ran cases with ``make headroom`` in a
copy of the project and with operating-point decks of its own (not kept). Its trials are in
checks/headroom.tcl, and its extra corners are in checks/headroom.toml.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 27 27

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run, and result
   * - H1
     - The trial table left out the hot corners at the other supply and resistor corner. With ff
       devices, high resistors, 125 C and 1.7 V, M4 reads -147 mV; with sf devices at 125 C and 1.7 V
       the estimated gain is 73.6 dB on the schematic.
     - Margin
     - The corners are added to make headroom. They lie outside the specification's five corners and
       its skews, and the gain rows hold at the corners on the extracted core.
     - make headroom, corners of checks/headroom.toml with ff_hot_lowv_rh, ss_hot_rl, ss_hot_highv, sf_hot_lowv,
       fs_hot_lowv and fs_hot_lowv_rh.
   * - H2
     - The room of a device in triode is read against the Vdsat that the model gives at that
       operating point, which rises in triode (M4 at the top: 0.174 V against 0.137 V at mid-scale,
       ss_hot), so the deficits look larger than the shift that is needed.
     - Remark
     - None: the rows judge Vsd against the Vdsat at the operating point, as the kit's model gives it.
       Against the saturated Vdsat the deficits are -56 mV (ss_hot) and -74 mV (ff, 125 C, 1.7 V).
     - Reviewer's operating points, schematic.
   * - H3
     - The loop gain figure is the differential return ratio, mostly the mean of the two halves. The
       low output's half already has a gain near 1 at hot (gate-to-node gains of -1.017 at ss_hot and
       -0.985 at fs_hot, 1.25 MS/s, output common mode 0.87 V), and L stays near 0.8 only because M4 in
       triode cuts the other half. Saturating M4 lifts L towards the mean of the two.
     - Blocks the sizing fix
     - The quantity to cut is the low output's half gain, which is set by M7's room at 125 C and by
       K. Recorded as the reason for the pending headroom rows.
     - Reviewer's operating-point decks, one cascode gate driven at a time (not kept).
   * - H4
     - Raising both cascode gates by a fixed level without changing the loop's impedance (the effect
       of a replica loop that sets the gates from the output range) still leaves M4 at -36 mV with
       ff devices at 125 C and 1.7 V for +110 mV, while L reaches 0.975 at mid-scale at fs_cold and
       1.236 at the swing end at fs_hot.
     - Blocks the proposed way forward
     - A level set from the output range needs a separate cut in K or in the low output's half gain.
       Written into the analysis.
     - Reviewer's decks with a DC source in each join, ten corners and two more (not kept).
   * - H5
     - No sizing was found that meets the rows: half the sense current with a short R14 gives M4 its
       room but leaves M5 5 mV at ss_cold and L at 1.43; wider diodes latch; a longer CMFB sink moves L
       little.
     - Confirms the records
     - None.
     - make headroom, trials half_r10, half_r30, wide_8_1_190, wide_4_1_170, r5_sink2 and r5_sink3.

Review of the sink and VBNC change, Z1 to Z7
--------------------------------------------

The change of W10 was written up and read by a reviewer who was given only the specification and
that text, hunting faults at the worst corner with ``signoff sim`` on the drawn core in a copy of the
project (decks not kept). It read the first of the three attempts in doc/failures.rst ("Loop gain
past 1 at the swing ends in hold"), with R14 at 90 um and M5 at 1.5 um. The third attempt answers
its findings as below. Unless a row names another run, the results come from ``signoff sim`` on the
circuit of commit 54110fa, extracted core, which the CI run of that commit repeats.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 27 27

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run, and result
   * - Z1
     - At sf_hot, output common mode 0.87 V, input 0.99 V, the servoed sweeps folded (321 mV at 5
       MS/s, 257 mV at 1.25 MS/s), because L passed 1 from about Vod = 0.95 to 1.15 V (1.106 at 1.0 V).
       The schematic read 0.848 there.
     - High
     - M5 and M6 at 900 um by 3 um halve the fold-node conductance, and with it K, and R14 is 80 um.
       Sizes are judged on the drawn core.
     - ota_dc at sf_hot: 0.024 mV (5 MS/s) and 0.026 mV (1.25 MS/s); L on the same case at Vod up
       to 1.2 V at most 0.987 (a copy of the ota_pf deck over a sweep of Vod, not kept).
   * - Z2
     - The M3/M4 room at fs_cold and 1.25 MS/s fell from 28.4 to 5.2 mV, a row met before.
     - Medium
     - R14 at 80 um, which the lower fold-node conductance allows.
     - ota_dc at fs_cold: 20.8 mV at 1.25 MS/s; at ss_cold 35.9 mV (5 MS/s).
   * - Z3
     - L at Vod = +/-0.8 V at sf_hot and 5 MS/s reached 0.922 in one of eight mismatch samples
       (nominal 0.862).
     - Medium
     - As Z1. The nominal figure there is 0.775.
     - ota_pf at sf_hot, eight fixed-seed samples (--samples 8): L at Vod = +/-0.8 V at most 0.873
       (sample 7), mid-scale at most 0.720.
   * - Z4
     - The 1.25 MS/s gain fell by 1.5 to 2.9 dB, and with fs devices at 125 C and 1.7 V it read 71.4
       dB (1.25 MS/s) and 71.0 dB (5 MS/s, 70.9 dB before the change).
     - Medium
     - None beyond Z1's sizing, which keeps every corner above 72 dB (72.6 dB at fs_hot and 72.7 dB
       at ss_hot, 1.25 MS/s). The crossing is outside the specification's corners and is listed as
       crossing_fs_hot_lowv_gain.
     - ota_dc at the nine corners; fs_hot_lowv: 71.0 and 71.2 dB.
   * - Z5
     - The output common-mode error rose at ff_hot from 18.8 to 24.4 mV and passed 30 mV at three
       crossings (37.7, 32.1 and 30.2 mV).
     - Medium
     - MCR9A took 9 of the 24 fingers of M9a, which centred VCMB between the slow and fast corners.
       The crossings still miss and are listed as crossing_vcm.
     - sh_5m: 23.7 mV at ff_hot and 22.4 mV at ss_hot; make crossings: 48.3, 41.0 and 32.9 mV
       (doc/crossings.rst).
   * - Z6
     - tau_pf at ss_hot rose to 157.2 ns and the end-of-hold error to 0.0948 %.
     - Low
     - The pending figures follow the run. With R14 at 80 um the error fell.
     - ota_pf: 155.9 ns; sh_5m at ss_hot: 0.083 %.
   * - Z7
     - The written change claimed that the sinks leave saturation with M7, and gave schematic figures.
     - Low, documents
     - The claim is dropped. The documents give figures of the drawn core.
     - This table, doc/failures.rst and the README.
   * - Z8
     - Found later: with ff devices at 1.7 V the held common mode missed 30 mV (32.9 mV hot, 31.7 mV
       cold).
     - High
     - Clock trunks moved off CMC; MCR9A back to 8 fingers.
     - genfold_lowv in CI: 21.7 and 18.1 mV.

Checked and found sound by the reviewer: bias start-up with the VBNC stack (it mirrors vbpm, which
IREF drives, so there is no zero-current state), the hold and common-mode phase margins, the noise,
and the layout's DRC and LVS.
