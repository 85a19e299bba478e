Crossings
=========

The specification's five named corners pair each process corner with one supply, temperature and set
of passive corners, but its rows bind over the whole supply and temperature range. ``make crossings``
runs each block's shortest bench where the ranges cross in other ways, once and outside CI, with the
rows of signoff/genfold.toml judging the figures. The core is the extracted one, the other blocks are
schematics. The configuration is checks/crossings.toml. With fast devices at 1.7 V, hot and cold,
the step benches also run in CI, in signoff/genfold_lowv.toml, which holds the common-mode and
end-of-hold error rows to their limits there.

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
   * - ff_cold_lowv
     - ff
     - 1.7 V
     - -40 C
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

The run on commit da63a36 took 1.7 minutes on 8 cores, beside a run of ``make curves``. L is the largest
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
     - 0.672
     - 64.5 deg
     - 76.7 deg
     - 0.020 %
     - 16.4 mV
     - 1.62 ns
     - 1.07 ns
     - 34 ps
     - 80 / 57 ohm
   * - ff_hot_lowv
     - 0.647
     - 59.8 deg
     - 80.2 deg
     - 0.097 %
     - 21.7 mV
     - 1.28 ns
     - 0.81 ns
     - 31 ps
     - 32 / 8 ohm
   * - ff_cold_lowv
     - 0.696
     - 61.2 deg
     - 78.8 deg
     - 0.021 %
     - 18.1 mV
     - 1.22 ns
     - 0.87 ns
     - 26 ps
     - 31 / 13 ohm
   * - sf_cold_x
     - 0.728
     - 59.8 deg
     - 79.1 deg
     - 0.017 %
     - **35.8 mV**
     - 1.46 ns
     - 1.07 ns
     - 40 ps
     - 59 / 40 ohm
   * - fs_hot_x
     - 0.633
     - 62.3 deg
     - 81.3 deg
     - 0.026 %
     - **36.5 mV**
     - 1.20 ns
     - 0.67 ns
     - 31 ps
     - 29 / 5 ohm
   * - ss_low_rc
     - 0.624
     - 61.6 deg
     - 78.2 deg
     - 0.020 %
     - 18.2 mV
     - 1.62 ns
     - 1.07 ns
     - 34 ps
     - 80 / 57 ohm
   * - ff_high_rc
     - 0.742
     - 62.5 deg
     - 79.2 deg
     - 0.018 %
     - 14.1 mV
     - 1.05 ns
     - 0.63 ns
     - 26 ps
     - 26 / 5 ohm

Every block keeps working at every crossing: no loop gain comes near 1, both loops keep their margin,
the clock keeps its gaps and leads, and the switches conduct. The time constant of the
positive-feedback node misses its budget here as at the specification's corners (76 to 150 ns at 5
MS/s), as listed in signoff/pending. The end-of-hold error with fast devices at 125 C and 1.7 V is
0.097 % against 0.1 %.

The output common-mode error, judged over the second half of each hold, is within 30 mV at every
crossing but the two with skewed devices: 35.8 mV with sf devices at -40 C and 1.7 V, and 36.5 mV
with fs devices at 125 C and 1.9 V. At the end of each hold the common mode sits 13 to 23 mV low at
the sf crossing and 18 to 25 mV high at the fs crossing. That static part comes from the replica
that sets VCMB: it is built from multi-finger devices, and the drawn core's single fingers carry
different currents when the NMOS and PMOS corners part. The rest is the tail of the kick at the
start of each hold, most of which is the channel charge of the next stage's input switch. These
cases stand in signoff/pending as crossing_vcm.

The headroom trials' hot crossings (checks/headroom.toml) also hold fs devices at 125 C and 1.7 V,
where the DC gain is 71.0 dB at 5 MS/s and 71.2 dB at 1.25 MS/s (ota_dc on the extracted core of
commit da63a36, with that corner added to signoff/genfold.toml); this is listed as
crossing_fs_hot_lowv_gain.

Before these runs, the same crossings found the resistor under the first VBNC diode at fault: with
high resistors and ff devices at 125 C, n1 rose to 0.39 V and L reached 0.93 at mid-scale and 1.02
near the swing end (a copy of the ota_pf deck on the schematic, common modes at 0.9 V). The VBNC diode
now sits on a triode copy of the sink (see the design failures).

``make crossings`` reports "did not run" for every bench that misses one of its rows, because ``signoff
sim`` then exits with 1 as well: in this run ota_pf at every crossing (tau_pf) and sh_5m at the two
skewed crossings. Each of them ran, as its log shows.
