Crossings
=========

The specification's corners pair each process corner with one supply, temperature and set of passive
corners. ``make crossings`` runs each block's shortest bench where the ranges cross in other ways, once
and outside CI, with the rows of signoff/genfold.toml judging the figures. The core is the extracted
one, the other blocks are schematics. The configuration is checks/crossings.toml.

.. list-table::
   :header-rows: 1

   * - crossing
     - process
     - supply
     - temperature
     - resistors and capacitors
   * - ss_cold
     - ss
     - 1.7 V
     - -40 C
     - high (the specification's own slow and cold corner)
   * - ff_hot_lowv
     - ff
     - 1.7 V
     - 125 C
     - low
   * - sf_cold_x
     - sf
     - 1.7 V
     - -40 C
     - high
   * - fs_hot_x
     - fs
     - 1.9 V
     - 125 C
     - low
   * - ss_low_rc
     - ss
     - 1.7 V
     - -40 C
     - low
   * - ff_high_rc
     - ff
     - 1.9 V
     - 125 C
     - high

The benches are clk (clock generator), ron (switches), ota_pf (core and bias), cm_pm (CMFB loop),
hold_pm (hold loop) and sh_5m (whole circuit at 5 MS/s). The mismatch samples are not run at the
crossings.

Results
-------

The run on commit 6eacad4 took under 3 minutes on 8 cores, beside a CI run. L is the largest
positive-feedback loop gain of both rates, at mid-scale and at the swing ends, over the five
common-mode cases. The phase margins are
the lower of both rates. The error and the common mode come from sh_5m, the worst of its three input
common modes. The gap and lead are the smallest of the non-overlap gaps and of the PH1E, PH2E and
PH2L leads.

.. list-table::
   :header-rows: 1

   * - crossing
     - L
     - hold margin
     - CM margin
     - end-of-hold error
     - CM error
     - gap
     - lead
     - skew
     - S1 Ron, spread
   * - ss_cold
     - 0.670
     - 72.8 deg
     - 74.2 deg
     - 0.027 %
     - 9.7 mV
     - 1.62 ns
     - 1.07 ns
     - 34 ps
     - 80 / 57 ohm
   * - ff_hot_lowv
     - 0.725
     - 68.2 deg
     - 77.9 deg
     - **0.105 %**
     - 24.9 mV
     - 1.28 ns
     - 0.81 ns
     - 31 ps
     - 32 / 8 ohm
   * - sf_cold_x
     - 0.712
     - 72.1 deg
     - 78.0 deg
     - 0.023 %
     - 28.3 mV
     - 1.46 ns
     - 1.07 ns
     - 40 ps
     - 59 / 40 ohm
   * - fs_hot_x
     - 0.729
     - 69.3 deg
     - 76.5 deg
     - 0.023 %
     - 28.9 mV
     - 1.20 ns
     - 0.67 ns
     - 31 ps
     - 29 / 5 ohm
   * - ss_low_rc
     - 0.631
     - 70.8 deg
     - 75.3 deg
     - 0.028 %
     - 9.3 mV
     - 1.62 ns
     - 1.07 ns
     - 34 ps
     - 80 / 57 ohm
   * - ff_high_rc
     - 0.827
     - 70.2 deg
     - 75.2 deg
     - 0.016 %
     - 17.6 mV
     - 1.05 ns
     - 0.63 ns
     - 26 ps
     - 26 / 5 ohm

Every block keeps working at every crossing: no loop gain comes near 1, both loops keep their margin,
the clock keeps its gaps and leads, and the switches conduct. The time constant of the positive-feedback
node misses its budget here as at the specification's corners (63 to 131 ns at 5 MS/s), as listed in
signoff/pending.

One row misses. With fast devices at 125 C and 1.7 V, the end-of-hold error of the -FS to +FS step is
0.105 % against 0.1 %. It is the same mechanism that makes ss_hot the worst specification corner
(0.090 %): at 1.7 V and 125 C the top of the output swing leaves the PMOS cascode M4 in triode, so the
step compresses (make split gives the compression as 0.045 % of the 0.090 % at ss_hot). The headroom
trials and their review (doc/failures.rst, "Cascode headroom at the top of the swing") found no
sizing that gives M4 its room without sending the loop gain at the swing ends past 1.2, so the case
stays on the pending list as crossing_ff_hot_lowv, with the cascode headroom rows. The common-mode error comes within 1.7 mV of its limit at the skewed
crossings.

Before this run, the same crossings found the resistor under the first VBNC diode at fault: with high
resistors and ff devices at 125 C, n1 rose to 0.39 V and L reached 0.93 at mid-scale and 1.02 near the
swing end (a copy of the ota_pf deck on the schematic, common modes at 0.9 V). The VBNC diode now sits on a triode copy of the sink (see the
design failures), and L at that crossing is 0.827.
