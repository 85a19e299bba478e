Design review
=============

The plan was reviewed before design work by reviewers who were given only the requirements and the
plan, and a second set of cases came from a later reading of the plan and the specification. The
table keeps each finding that held, its severity, the fix, and the test or run that covers it. Every
figure names its run and comes from the schematic at the corner given. A finding marked open is not
closed yet and has a row in signoff/pending.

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
       CMC at 0.639 V (5 MS/s) and 0.552 V (1.25 MS/s) with the output common mode within 0.4 mV of
       0.9 V (ota_dc, signoff run).
   * - R2
     - Breaking the positive-feedback loop on a second copy of the core gives that copy its own
       mismatch draw, so it rails and reports a small loop gain whatever the design does.
     - Makes six rows meaningless
     - The loop is broken in place on one core through the PFP-CGN and PFN-CGP joins, with a DC-only
       input servo placing Vod.
     - ota_pf, 16 mismatch samples in the signoff run. Known-answer run pf_double at tt, 5 MS/s, with
       M12 and M13 twice as wide: L fell from 0.696 to 0.589 instead of rising, because M12 is biased
       by a gate voltage and its source conductance (15.9 uS) sets the NMOS half's output resistance
       (pf_double, tt). Open, with the design failure written up.
   * - R3
     - A 62 dB base gain with L = 0.6 gives 70 dB against the 72 dB limit, and M12 loads the cascode
       source.
     - Fails gain rows
     - Base gain of at least 66 dB with M12/M13 in place and the loop broken, L at mid-scale 0.6 to
       0.85.
     - ota_pf prints the base gain with the loop broken: 64.9 to 66.5 dB at 5 MS/s and 64.2 to 65.5 dB
       at 1.25 MS/s over the five corners (ota_pf, signoff run), so the 66 dB base is open at 1.25
       MS/s. L at mid-scale is 0.63 to 0.77 at 5 MS/s and 0.54 to 0.72 at 1.25 MS/s.
   * - R4
     - Vsd5 = Vsg14 - Vsg3 moves with RATE and temperature, and where it runs short L can pass 1.
     - Blocks the design
     - VBPF comes from a replica of the n1 node at a sense current that scales with RATE, and VBP from
       a low-voltage cascode diode whose drain sits where n3 sits. The Vsd5 servo and the RATE legs
       of M12 to M15 are not built yet (open).
     - ota_dc prints vsd5_mv: Vsd5 at mid-scale is 251 mV (5 MS/s) and 149 mV (1.25 MS/s) at ss_cold,
       and 336 mV and 201 mV at tt (ota_dc, signoff run). Vdsat5 is not printed yet.
   * - R5
     - Regular-threshold gates do not conduct near 0.9 V at ss, -40 C and 1.7 V.
     - Blocks the design
     - Every switch is an lvt transmission gate. S1 is half the size that holds its Ron spread to
       30 ohm, because that size put 1 pF of switch on each output of the stage before it (see the
       design failures).
     - ron at ss_cold: S1 Ron at most 79.8 ohm with a spread of 56.7 ohm over 0.5 to 1.4 V, S2 at
       most 336 ohm, S3 4.1 kohm, S4 1.04 kohm. sh_5m at ss_cold meets both error rows.
   * - R6
     - With regular PMOS for M3 and M14 the cascode gate sits near 0.2 V at ss_cold and M12 has no
       Vds.
     - Fails gain rows
     - M3/M4 and M14/M15 are lvt.
     - ota_dc at ss_cold prints M12's operating point: at mid-scale M12 has 470 mV of Vds against a
       Vdsat of 82 mV at 5 MS/s, and 615 mV against 48 mV at 1.25 MS/s (ota_dc at ss_cold, signoff
       run). The swing ends are not printed yet (open).
   * - R7
     - At the bottom of the swing M8 enters triode, M13's current grows and the DC curve can fold.
     - Fails hysteresis rows
     - L below 1 along the whole sweep, hysteresis judged over a sweep that drives both outputs rail
       to rail in steps of 1 uV or less.
     - ota_dc at every corner in the signoff run: the sweep drives each output from 0.21 to 1.79 V at
       the widest (ff_cold) and from 0.37 to 1.46 V at the narrowest (ss_hot), and the largest
       difference between directions is 0.016 mV (ff_cold, 5 MS/s); 16 mismatch samples give at most
       0.0009 mV.
   * - R8
     - The pf node time constant Cx/gm14 can approach the hold window and leave a slow tail at the end
       of hold.
     - Eats the error budget
     - Cx/gm14 at most an eighth of the hold window. Open: no bench prints the time constant yet.
     - sh_5m and sh_1m25 meet all four error rows at every corner, worst 0.082 % (sh_5m, ss_hot,
       signoff run).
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
     - noise at 27 C and 125 C: 173 uV and 161 uV at 27 C, 204 uV and 188 uV at 125 C, at 5 and 1.25
       MS/s (noise at tt, signoff run).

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
     - PH2E and PH2EB are pins. PH2E is high only inside PH2 and falls before it, and the README tells
       you to sample on its falling edge. The testbench's next stage is a bottom-plate sampler whose
       far plate is released by PH2E, and every held value is read from its capacitor 1 ns after
       PH2E falls.
     - clk: PH2E leads PH2 by 0.52 ns at ff_cold and 0.95 ns at ss_cold, PH2E rises 0.07 to 0.10 ns
       after PH2. sh_levels, sh_5m and sh_1m25 judge the captured value.
   * - C2
     - The allowed input common mode of 0.8 to 1.0 V moves the OTA input and was never simulated.
     - Fails error and common-mode rows
     - sh_5m and sh_1m25 run every full-scale step at input common modes of 0.8, 0.9 and 1.0 V and
       report the worst.
     - sh_5m and sh_1m25 meet all four error rows at every corner (signoff run). The common-mode
       error, the worst of the three groups, is over 30 mV at ff_hot at 5 MS/s and at ss_cold,
       ss_hot and ff_hot at 1.25 MS/s (open, vcm_5m and vcm_1m25).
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
       hot at 1.9 V. Open: no circuit fix yet.
     - genfold_skew run: L at the swing ends at 1.25 MS/s reaches 1.011 at fs_hot, over 0.9, and the
       gain at 1.25 MS/s is 69.96 dB at sf_cold, under 72 dB. The rows stand on the pending list.
   * - C5
     - In PH1 the common-mode loop sees only C1 and wiring, so its gain-bandwidth rises and its phase
       margin falls, and vcm looks only at the hold phase.
     - Ringing in every track phase
     - cm_pm builds both the PH1 and the PH2 configuration with their switch states and loads, and
       reports the lower margin at each rate.
     - cm_pm: the PH1 margin is the lower one at every corner, 81.1 to 83.6 deg at 5 MS/s and 81.0 to
       84.2 deg at 1.25 MS/s; PH2 gives 85.5 to 94.7 deg (signoff run).
