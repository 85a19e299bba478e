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

The run on commit 54110fa took 7 minutes on 8 cores, beside a CI run. L is the largest
positive-feedback loop gain of both rates, at mid-scale and at the swing ends, over the five
common-mode cases. The phase margins are the lower of both rates. The error and the common mode come
from sh_5m, the worst of its three input common modes. The gap and lead are the smallest of the
non-overlap gaps and of the PH1E, PH2E and PH2L leads.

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
     - 64.5 deg
     - 76.6 deg
     - 0.019 %
     - 17.9 mV
     - 1.62 ns
     - 1.07 ns
     - 34 ps
     - 80 / 57 ohm
   * - ff_hot_lowv
     - 0.647
     - 59.8 deg
     - 79.9 deg
     - 0.096 %
     - **32.9 mV**
     - 1.28 ns
     - 0.81 ns
     - 31 ps
     - 32 / 8 ohm
   * - sf_cold_x
     - 0.728
     - 59.7 deg
     - 78.9 deg
     - 0.018 %
     - **48.3 mV**
     - 1.46 ns
     - 1.07 ns
     - 40 ps
     - 59 / 40 ohm
   * - fs_hot_x
     - 0.632
     - 62.3 deg
     - 81.1 deg
     - 0.026 %
     - **41.0 mV**
     - 1.20 ns
     - 0.67 ns
     - 31 ps
     - 29 / 5 ohm
   * - ss_low_rc
     - 0.623
     - 61.6 deg
     - 78.1 deg
     - 0.019 %
     - 16.4 mV
     - 1.62 ns
     - 1.07 ns
     - 34 ps
     - 80 / 57 ohm
   * - ff_high_rc
     - 0.742
     - 62.5 deg
     - 79.1 deg
     - 0.017 %
     - 21.5 mV
     - 1.05 ns
     - 0.63 ns
     - 26 ps
     - 26 / 5 ohm

Every block keeps working at every crossing: no loop gain comes near 1, both loops keep their margin,
the clock keeps its gaps and leads, and the switches conduct. The time constant of the
positive-feedback node misses its budget here as at the specification's corners (76 to 149 ns at 5
MS/s), as listed in signoff/pending. The end-of-hold error with fast devices at 125 C and 1.7 V is
0.096 % against 0.1 %.

The output common-mode error, judged over the second half of each hold, misses 30 mV at three
crossings: 48.3 mV with sf devices at -40 C and 1.7 V, 41.0 mV with fs devices at 125 C and 1.9 V, and
32.9 mV with ff devices at 125 C and 1.7 V. About 17 mV of it at the sf crossing is static: the
replica that sets VCMB is built from multi-finger devices, and the drawn core's single fingers carry
different currents at the skewed corners, so VCMB sits off the CMC that the core needs (+20 mV at fs,
-17 mV at sf, within 10 mV at ss, ff and tt). The rest is the slow tail of the positive-feedback
nodes after the kick at the start of each hold. These cases stand in signoff/pending as
crossing_vcm.

The headroom trials' hot crossings (checks/headroom.toml) also hold fs devices at 125 C and 1.7 V,
where the DC gain is 71.0 dB at 5 MS/s and 71.2 dB at 1.25 MS/s (ota_dc, same circuit); this is
listed as crossing_fs_hot_lowv_gain.

Before this run, the same crossings found the resistor under the first VBNC diode at fault: with high
resistors and ff devices at 125 C, n1 rose to 0.39 V and L reached 0.93 at mid-scale and 1.02 near the
swing end (a copy of the ota_pf deck on the schematic, common modes at 0.9 V). The VBNC diode now sits
on a triode copy of the sink (see the design failures).

``make crossings`` reports "did not run" for every bench that misses one of its rows, because ``signoff
sim`` then exits with 1 as well: in this run ota_pf at every crossing (tau_pf) and sh_5m at the three
crossings above. Each of them ran, as its log shows.
