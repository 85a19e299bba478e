Genfold datasheet
=================

Genfold is a fully differential flip-around sample-and-hold for the input of a 10-bit converter, in
SKY130 with 1.8 V devices only. While CLK is high, two 1 pF MIM capacitors track a 1.6 Vpp
differential input. While CLK is low, the capacitors are flipped around a folded-cascode OTA, whose
outputs then hold the sample for the next stage. The OTA's DC gain comes from cross-coupled positive
feedback onto its PMOS cascode gates, so it reaches 72 dB with one gain stage and no gain boosters.
The IP runs at 5 MS/s or 1.25 MS/s (RATE pin) from a 1.7 to 1.9 V supply over -40 to 125 C.

This page is written for you, the designer who places Genfold in front of a converter. It gives the
pins, the operating conditions and timing, the results over the corners with the run that made
each figure, the main curves, and the real-number model that you can simulate in place of the
transistors.

Block diagram
-------------

::

              S1 (PH1)      Cs 1 pF         S3 (PH1E)
    INP -------o/o----+----bot || top----+-----o/o----- VCM
                      |                  |
                      |                  +----> OTA input   +---------------+
                      |                                     |  genfold_core |----+----> OUTP
                      +----o/o------------------------------------------------------+
                        S2 (PH2)                            |  OTA + pf +   |    S4 (PH1) to OUTN
    INN, its capacitor and switches mirror this half.       |  SC CMFB      |
                                                            +---------------+
    IREF, RATE ---> genfold_bias ---> VBN VBNC VBP VBPF VCMB ---> core
    CLK ---------> genfold_clkgen --> PH1 PH1E PH2 (switches, CMFB), PH2E PH2L (pins, next stage)

The sampling is bottom-plate: S3 opens at the fall of PH1E, which leads PH1, so the charge on each
top plate is fixed before S1 opens and does not depend on the input. In the hold phase S2 joins each
bottom plate to its output, and S4, which shorts the outputs while the OTA is open-loop in the track
phase, is open. The switched-capacitor CMFB refreshes its capacitors in PH1 and holds the output
common mode at VCM in PH2.

The positive feedback works as follows. A small common-gate device (M12, M13) senses each output
through its NMOS cascode and drives a PMOS diode (M14, M15) with a poly resistor in its source. Each
diode node drives the cascode gate on the opposite side, so the loop gain L raises the output
resistance by 1/(1 - L). L is at most 0.78 at mid-scale and at both ends of the swing at every
corner and skewed corner, and stays below 1 along the whole open-loop DC sweep, so the sweeps show no
hysteresis.

.. image:: genfold_ota_schematic.png
   :width: 100%

The OTA (genfold_ota), as its xschem schematic. The schematics are written from the block
descriptions in xschem/src by tools/schgen.tcl and exported by ``make schematic-png``, which
``make curves`` runs after the curves.

.. image:: genfold_cmfb_schematic.png
   :width: 70%

The switched-capacitor CMFB (genfold_cmfb).

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Pin
     - Function
   * - VDD, VSS
     - Supply, 1.7 to 1.9 V, and ground
   * - INP, INN
     - Input, each 0.9 V +/- 0.4 V at full scale, input common mode 0.8 to 1.0 V
   * - OUTP, OUTN
     - Held output, common mode 0.9 V, for the next stage's capacitors
   * - VCM
     - 0.9 V reference, the CMFB's target and the top plates' reset level
   * - IREF
     - 10 uA reference current into the IP
   * - CLK
     - Sample clock at the sample rate, 50 % duty; high tracks, low holds
   * - RATE
     - Static mode pin: high selects 5 MS/s, low selects 1.25 MS/s at three quarters of the bias
   * - PH2E, PH2EB
     - The next stage's sampling phase and its complement; PH2E falling is the sampling edge
   * - PH2L, PH2LB
     - The next stage's input-switch phase and its complement

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Condition
     - Value
     - Note
   * - Supply
     - 1.7 to 1.9 V
     - 1.8 V typical
   * - Temperature
     - -40 to 125 C
     -
   * - Input source
     - 100 ohm a side
     - the benches' source
   * - Input, full scale
     - 1.6 Vpp differential
     - each pin 0.9 V +/- 0.4 V
   * - Input common mode
     - 0.8 to 1.0 V
     -
   * - VCM
     - 0.9 V through at most 100 ohm
     - 20 pF of decoupling in the benches
   * - IREF
     - 10 uA
     - 10 Mohm source resistance in the benches
   * - CLK
     - 0.2 ns edges behind 50 ohm
     - 5 MHz (RATE high) or 1.25 MHz (RATE low)
   * - Load on OUTP and OUTN
     - 1 pF behind a copy of S1 each
     - the next stage, reset to VCM while PH2L is low

Timing
------

The clock generator makes every phase from CLK. While CLK is high, PH1 closes S1 and S4 and PH1E
closes S3. PH1E falls first and takes the sample, then PH1 falls, and after a non-overlap gap PH2
rises and closes S2. PH2E rises with PH2 and falls one lead delay before PH2, so the next stage
samples while the output is still held. PH2L follows PH2 through its own drivers and falls after
PH2E.

The next stage runs from PH2E, PH2EB, PH2L and PH2LB alone. A rising PH2L closes its input switches,
so its capacitors track OUTP and OUTN through the hold phase. A falling PH2L opens them, and PH2LB
then resets both plates of each capacitor to VCM until the next hold. PH2E closes the bottom-plate
switches to VCM, and its falling edge is the sampling edge. The pins are specified for this load:
the gates of two genfold_tg_in and four genfold_tg_cm on PH2L and PH2LB, and of two genfold_tg_cm on
PH2E and PH2EB, with 20 fF of wiring inside the IP on each pin.

RATE is static. Set it before the supply ramps up: the start-up rows are from a supply ramp, and no
bench changes RATE while the IP runs.

The phase figures come from the clk bench (the clock generator as a schematic, with the specified
next stage and switch loads), and the windows from the model bench's clock deck, both in the CI run
of ``make check`` on commit 6eacad4.

.. list-table::
   :header-rows: 1
   :widths: 40 10 10 10 10 10 10

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
     - Limit
   * - PH1 falling to PH2 rising (ns)
     - 1.29
     - 1.62
     - 1.67
     - 0.94
     - 1.05
     - at least 0.3
   * - PH2 falling to PH1 rising (ns)
     - 1.32
     - 1.64
     - 1.72
     - 0.97
     - 1.10
     - at least 0.3
   * - PH1E lead on PH1 (ns)
     - 0.88
     - 1.15
     - 1.04
     - 0.67
     - 0.70
     - at least 0.3
   * - PH2E lead on PH2 (ns)
     - 0.81
     - 1.07
     - 0.96
     - 0.61
     - 0.63
     - at least 0.3
   * - PH2L falling after PH2E falling (ns)
     - 1.02
     - 1.32
     - 1.22
     - 0.78
     - 0.82
     - at least 0.3
   * - largest phase to complement skew (ns)
     - 0.026
     - 0.034
     - 0.036
     - 0.021
     - 0.026
     - at most 0.08
   * - hold window, PH2 rising to PH2E falling, 5 MS/s (ns)
     - 97.8
     - 97.3
     - 97.3
     - 98.4
     - 98.2
     -
   * - PH1E falling after CLK falling (ns)
     - 0.46
     - 0.55
     - 0.58
     - 0.39
     - 0.41
     -

At 1.25 MS/s the hold window is 300 ns longer, 397.3 to 398.4 ns.

Results over the corners
------------------------

Every figure below comes from ``make signoff`` on commit da63a36 (``signoff run`` on
signoff/genfold.toml); the CI run named in the README gave the same figures. "Extracted" means the benches ran the core's
C-only extraction from its Magic layout, with each set of identical parallel fingers written once
with m and mult (tools/merge.tcl), and the bias, switches and clock generator as schematics.
"Model" means the real-number model, with its parameters fitted in the same run at the same corner.
The corners are tt (1.8 V, 27 C), ss_cold (1.7 V, -40 C), ss_hot (1.7 V, 125 C), ff_cold (1.9 V,
-40 C) and ff_hot (1.9 V, 125 C). The limits are the specification's.

.. list-table::
   :header-rows: 1
   :widths: 30 8 8 8 8 8 12 10 8

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
     - Limit
     - Source
     - Bench
   * - staircase error, worst of nine levels, 5 MS/s (% of 1.6 V)
     - 0.021
     - 0.024
     - 0.083
     - 0.014
     - 0.022
     - at most 0.1
     - extracted
     - sh_levels
   * - end-of-hold error, -FS to +FS, 5 MS/s (% of 1.6 V)
     - 0.018
     - 0.020
     - 0.084
     - 0.011
     - 0.017
     - at most 0.1
     - extracted
     - sh_5m
   * - end-of-hold error, +FS to -FS, 5 MS/s (% of 1.6 V)
     - 0.009
     - 0.014
     - 0.077
     - 0.002
     - 0.009
     - at most 0.1
     - extracted
     - sh_5m
   * - end-of-hold error, -FS to +FS, 1.25 MS/s (% of 1.6 V)
     - 0.014
     - 0.016
     - 0.043
     - 0.009
     - 0.012
     - at most 0.1
     - extracted
     - sh_1m25
   * - end-of-hold error, +FS to -FS, 1.25 MS/s (% of 1.6 V)
     - 0.011
     - 0.014
     - 0.040
     - 0.007
     - 0.011
     - at most 0.1
     - extracted
     - sh_1m25
   * - output common-mode error, second half of each hold, 5 MS/s (mV)
     - 10.4
     - 16.4
     - 18.8
     - 12.9
     - 13.5
     - at most 30
     - extracted
     - sh_5m
   * - output common-mode error, second half of each hold, 1.25 MS/s (mV)
     - 7.7
     - 13.7
     - 16.3
     - 14.5
     - 9.9
     - at most 30
     - extracted
     - sh_1m25
   * - held offset at mid-scale, 5 MS/s (mV)
     - 0.09
     - 0.07
     - 0.07
     - 0.10
     - 0.09
     - reported
     - extracted
     - sh_5m
   * - DC gain at mid-scale, 5 MS/s (dB)
     - 75.8
     - 75.4
     - 73.1
     - 77.0
     - 76.0
     - at least 72
     - extracted
     - ota_dc
   * - DC gain at mid-scale, 1.25 MS/s (dB)
     - 74.2
     - 73.8
     - 72.7
     - 75.0
     - 74.2
     - at least 72
     - extracted
     - ota_dc
   * - hysteresis of the DC sweep, 5 MS/s (mV)
     - 0.0002
     - 0.0002
     - 0.0004
     - 0.0001
     - 0.0002
     - at most 1
     - extracted
     - ota_dc
   * - hysteresis of the DC sweep, 1.25 MS/s (mV)
     - 0.0001
     - 0.0001
     - 0.0002
     - 0.0001
     - 0.0001
     - at most 1
     - extracted
     - ota_dc
   * - pf loop gain L, mid-scale, 5 MS/s
     - 0.665
     - 0.672
     - 0.647
     - 0.694
     - 0.689
     - at most 0.9
     - extracted
     - ota_pf
   * - pf loop gain L, Vod = +/-0.8 V, 5 MS/s
     - 0.518
     - 0.455
     - 0.173
     - 0.698
     - 0.654
     - at most 0.9
     - extracted
     - ota_pf
   * - pf loop gain L, mid-scale, 1.25 MS/s
     - 0.604
     - 0.617
     - 0.600
     - 0.632
     - 0.617
     - at most 0.9
     - extracted
     - ota_pf
   * - pf loop gain L, Vod = +/-0.8 V, 1.25 MS/s
     - 0.542
     - 0.497
     - 0.245
     - 0.642
     - 0.627
     - at most 0.9
     - extracted
     - ota_pf
   * - pf node time constant, 5 MS/s (ns)
     - 90.4
     - 87.4
     - 156.3
     - 77.0
     - 97.3
     - at most 12, not met
     - extracted
     - ota_pf
   * - pf node time constant, 1.25 MS/s (ns)
     - 102.8
     - 97.0
     - 144.6
     - 89.5
     - 114.0
     - at most 49, not met
     - extracted
     - ota_pf
   * - phase margin, hold loop, 5 MS/s (deg)
     - 63.4
     - 64.5
     - 64.7
     - 62.4
     - 60.2
     - at least 55
     - extracted
     - hold_pm
   * - phase margin, hold loop, 1.25 MS/s (deg)
     - 63.6
     - 64.7
     - 65.1
     - 62.5
     - 60.8
     - at least 55
     - extracted
     - hold_pm
   * - phase margin, common-mode loop, 5 MS/s (deg)
     - 81.4
     - 77.1
     - 80.6
     - 79.9
     - 83.0
     - at least 45
     - extracted
     - cm_pm
   * - phase margin, common-mode loop, 1.25 MS/s (deg)
     - 79.6
     - 76.7
     - 79.9
     - 78.3
     - 80.2
     - at least 45
     - extracted
     - cm_pm
   * - start-up from the end of a 1 us supply ramp, CLK and IREF running, 5 MS/s (us)
     - 4.0
     - 4.8
     - 4.0
     - 4.0
     - 3.4
     - at most 10
     - extracted
     - start_5m
   * - start-up from the end of a 1 us supply ramp, CLK and IREF running, 1.25 MS/s (us)
     - 8.6
     - 9.4
     - 8.6
     - 8.6
     - 7.8
     - at most 20
     - extracted
     - start_1m25
   * - M12 headroom at the swing ends, 5 MS/s (mV)
     - 590
     - 408
     - 446
     - 757
     - 803
     - at least 50
     - extracted
     - ota_dc
   * - M3/M4 headroom at the swing ends, 5 MS/s (mV)
     - 52.7
     - 35.9
     - **-103.0**
     - 203.7
     - 62.7
     - at least 20, pending
     - extracted
     - ota_dc
   * - M3/M4 headroom at the swing ends, 1.25 MS/s (mV)
     - 104.3
     - 74.8
     - **-42.6**
     - 249.3
     - 133.0
     - at least 20, pending
     - extracted
     - ota_dc
   * - M7/M8 headroom at the swing ends, 5 MS/s (mV)
     - 190.7
     - 238.7
     - 113.5
     - 244.8
     - 121.9
     - at least 20
     - extracted
     - ota_dc
   * - M7/M8 headroom at the swing ends, 1.25 MS/s (mV)
     - 220.4
     - 260.4
     - 152.2
     - 268.9
     - 163.8
     - at least 20
     - extracted
     - ota_dc
   * - M5 headroom at mid-scale, 1.25 MS/s (mV)
     - 174
     - 146
     - 183
     - 161
     - 192
     - at least 50
     - extracted
     - ota_dc
   * - SFDR, tone near Nyquist, 5 MS/s (dB; model, not compared with a transistor tone)
     - 89.0
     - 72.0
     - 73.4
     - 90.1
     - 87.3
     - at least 66
     - model
     - model
   * - SFDR, tone near Nyquist, 1.25 MS/s (dB; model, not compared with a transistor tone)
     - 89.1
     - 83.9
     - 79.9
     - 90.2
     - 87.5
     - at least 66
     - model
     - model
   * - model against transistors, 5 MS/s (% of 1.6 V)
     - 0.0091
     - 0.0073
     - 0.0105
     - 0.0101
     - 0.0083
     - at most 0.02
     - model and extracted
     - model
   * - model against transistors, 1.25 MS/s (% of 1.6 V)
     - 0.0028
     - 0.0021
     - 0.0051
     - 0.0041
     - 0.0016
     - at most 0.02
     - model and extracted
     - model

The step benches run each full-scale step at input common modes of 0.8, 0.9 and 1.0 V and give the
worst, judged on the value that the next stage captures when PH2E falls. The output common mode
leaves the 30 mV band at the start of each hold, while the outputs slew and the next stage's input
switches close. Over the second half of the hold, where its row is judged, it is back inside the
band at the five corners above and with fast devices at 1.7 V, hot and cold (signoff/genfold_lowv.toml,
at most 21.7 mV at 125 C and 5 MS/s, where the end-of-hold error is at most 0.097 %). It is not with
skewed devices: 35.8 mV with sf devices at -40 C and 1.7 V, and 36.5 mV with fs devices at 125 C and
1.9 V (crossing_vcm below). Other conditions inside the operating range, such as slow devices at 1.9
V, were not run.
The DC, L and headroom figures are the worst of five common-mode cases (output at 0.87, 0.90 and 0.93
V against the amplifier's input at 0.81, 0.90 and 0.99 V).

The same run gives these figures at tt alone, from the extracted core:

.. list-table::
   :header-rows: 1
   :widths: 50 16 16 18

   * - Figure
     - 5 MS/s
     - 1.25 MS/s
     - Limit
   * - supply current
     - 0.259 mA
     - 0.186 mA
     - 1.2 mA, 0.35 mA
   * - held noise, estimate, 27 C
     - 178 uV
     - 175 uV
     - 250 uV
   * - held noise, estimate, 125 C
     - 209 uV
     - 206 uV
     - 250 uV
   * - DC gain, worst of 16 mismatch samples
     - 74.6 dB
     - 73.0 dB
     - 72 dB
   * - L at mid-scale, worst of 16 mismatch samples
     - 0.690
     - 0.631
     - 0.9
   * - L at Vod = +/-0.8 V, worst of 16 mismatch samples
     - 0.593
     - 0.588
     - 0.9
   * - input-referred offset of the core, sigma of 16 samples
     - 1.35 mV
     -
     - reported

The held noise is an estimate: ngspice has no periodic noise analysis, so the noise bench integrates
the .noise density of the hold configuration and adds the sampled 2kT/(beta Cs).

The skewed corners (sf and fs, at -40 C and 1.7 V and at 125 C and 1.9 V) hold L, gain, hysteresis
and the headroom rows in signoff/genfold_skew.toml, which the same run judged: L at most 0.775
(sf_hot, swing end, 5 MS/s), gain at least 72.6 dB (fs_hot, 1.25 MS/s) and hysteresis at most 0.026
mV (sf_hot). Every row there is met except the M3/M4 headroom at fs_cold and 5 MS/s (-24.0 mV,
pending). Eight fixed-seed mismatch samples at sf_hot on commit da63a36, run outside CI with
``signoff sim --samples 8`` in a configuration that adds the sf_hot corner to signoff/genfold.toml,
give L at most 0.830 at the swing ends and 0.710 at mid-scale at 5 MS/s. The stretch rows are printed and
gate nothing: DC gain reaches 72.7 to 77.0 dB against the stretch aim of 82 dB, and the model's SFDR
is 71.99 dB at ss_cold and 5 MS/s, just under the stretch aim of 72 dB, and at least 73.4 dB
elsewhere.

Curves
------

Each curve is drawn by ``make curves`` (gnuplot, scripts in tools/curves) from the data that
tools/curves.tcl takes out of named runs of ``signoff sim`` on commit da63a36 at tt (1.8 V, 27 C) and
ss_hot (1.7 V, 125 C), each with the core extracted and the other blocks as schematics. Each picture names its run
at its foot. The DC, gain and L curves are the centre common-mode case (output and amplifier input at
0.9 V); the tables above give the worst of five cases.

.. image:: curve_levels.png
   :width: 80%

Held error against input level (sh_levels, tt and ss_hot, 5 MS/s), signed, with the mid-scale value
subtracted. The error grows at the swing ends, where the amplifier's gain falls.

.. image:: curve_settle.png
   :width: 80%

One hold after a -FS to +FS step at an input common mode of 0.9 V (sh_5m, tt and ss_hot). The output
slews for about 25 ns, overshoots by 29 mV at tt and 24 mV at ss_hot, and stays within 0.1 % of 1.6 V
from 48 ns at tt and 43 ns at ss_hot. The kick at the right is S2 opening, after the next stage has
taken its sample.

.. image:: curve_loop.png
   :width: 80%

Gain and phase of the hold loop (hold_pm, tt and ss_hot, both rates).

.. image:: curve_transfer.png
   :width: 80%

Open-loop DC transfer of the core (ota_dc, tt and ss_hot, both rates).

.. image:: curve_gain.png
   :width: 80%

Open-loop DC gain against Vod, from the same sweeps.

.. image:: curve_pf.png
   :width: 80%

Loop gain L of the positive feedback against Vod (benches/curve_pf.sp in checks/curves.toml, the
method of ota_pf over a sweep of Vod, tt, both rates; it meets ota_pf at 0 and +/-0.8 V).

.. image:: curve_noise.png
   :width: 80%

Output noise density of the hold configuration (noise, tt at 27 C and 125 C, ss_hot at 125 C). The
held noise is an estimate: ngspice has no periodic noise analysis, so the bench integrates this
density and adds the sampled 2kT/(beta Cs).

.. image:: curve_model_spectrum.png
   :width: 80%

Output spectrum of the model for a full-scale tone of 511 cycles in 1024 samples, both rates, noise
on (model bench at tt, ``make curves-model``). This comes from the model, not from transistors.

The model
---------

The model, model/genfold_sh_model.sv, is one SystemVerilog module with real-valued inputs and
output. It runs in Icarus Verilog (``iverilog -g2012``). Use it in a converter testbench for the held
value of each step in place of the transistors, at a corner and rate whose parameters the model bench
has fitted: its agreement rows judge that value on steps, and its SFDR has not been compared with a
transistor tone. Its ports are CLK (high
tracks, the fall samples), VINP and VINN in volts, NOISE_ON and SEED for the held noise, and VOUT, the
differential value that the next stage captures at the end of each hold. The module reads its
parameters from a text file (parameter PARAMS, one line NAME COUNT VALUE... an entry) and stops with
an error when the file is missing, garbled or short of an entry.

For each sample the model applies these steps:

1. Tracking. Each bottom plate follows its input through tau(v) = (Rs + Ron1(v) + Ron3) Cs over the
   track window, starting from the value that it held at the end of the previous hold. Ron1(v) is S1's
   resistance at the plate's level, Ron3 that of S3 at 0.9 V, and Rs the 100 ohm source. Between input
   updates the input is taken as a ramp, and the step is exact for a ramp.
2. Flip-around transfer. The held value solves Vo = Vs (1 + k1) + k2 Vs^2 + Voff - Vid(Vo, Vx) / beta,
   where Vs is the sampled differential voltage, Vid(Vo, Vx) is the input that the amplifier needs for
   an output Vo at the top-plate common mode Vx = 0.9 V - (CMin - 0.9 V) beta, and beta is the feedback
   factor. Voff, k1 and k2 are the held offset and the injection's gain and square terms. With
   A(Vo) = Vo / Vid this is Vo = Vs / (1 + 1 / (A beta)), with A taken at the held level.
3. Settling. From zero, the output slews at SR until it is within SR tau1 of Vo, then settles as
   exp(-t / tau1). The positive-feedback tail adds -a_pf Vo exp(-T / tau_pf) at the end of the window T.
4. Noise. With NOISE_ON, a seeded Gaussian of the held noise estimate is added.

Every parameter comes from a deck that the model bench runs at the same corner through the signoff
header and netlist, with the core extracted:

.. list-table::
   :header-rows: 1
   :widths: 22 40 38

   * - Parameter
     - Meaning
     - Deck
   * - ron_level, ron_in, ron_cm
     - S1's resistance against level (0.3 to 1.5 V), S3's at 0.9 V
     - benches/model/ron.sp, DC sweep with 10 mV across each gate
   * - beta, cs, noise_rms
     - feedback factor, sampling capacitor, held noise estimate
     - benches/noise.sp and meas/noise.tcl, the noise bench itself
   * - vod_grid, vid_low, vid_mid, vid_high
     - open-loop DC transfer, Vid against Vod from -0.85 to 0.85 V, at top-plate common modes of 0.81,
       0.90 and 0.99 V
     - benches/model/dc.sp, output common mode servoed to 0.9 V
   * - track, window
     - S1 closed to PH1E falling, PH2 rising to PH2E falling
     - benches/model/clk.sp, the clock generator with its loads
   * - slew, tau1, pf_amp, tau_pf
     - slew rate, main pole, positive-feedback tail
     - benches/model/step.spice, closed-loop steps of -0.8 and +0.8 V after six mid-scale periods,
       with a hold three windows long
   * - inj_offset, inj_gain, inj_square
     - held offset and the injection's gain and square terms
     - the same steps: what the step deck holds at the window end beyond the model without them,
       at -0.8, 0 and +0.8 V

The slew rate is read between 20 % and 70 % of the step, and tau1 from the times at which the error
last leaves 1 % and 0.2 % of the step, so that a ringing step gives the time constant of its envelope.
The tail is fitted as c + a exp(-t / tau) from a third of the window to the end of the long hold. The
injection terms are what the step deck holds beyond the rest of the model at the window end, so the
model meets the step deck exactly at those three levels and the agreement below compares the step
deck's circuit, with the model's transfer and tracking between them, against the whole circuit.

The model bench (``signoff sim signoff/genfold.toml model --corner C``) then runs the whole circuit's
step pattern on transistors (benches/sh_5m.sp and sh_1m25.sp, measured by meas/sh.tcl) and the model
on the same pattern with noise off. agree_5m_pct and agree_1m25_pct are the largest absolute
difference, over the six steps (-FS to +FS and +FS to -FS at input common modes of 0.8, 0.9 and
1.0 V), between the model's and the transistors' end-of-hold errors in % of 1.6 V. Last, it runs the
model on a full-scale tone of 511 cycles in 1024 samples with noise on, and meas/spectrum.tcl gives
sfdr_5m_db and sfdr_1m25_db. The bench writes each rate's parameter file (params_5m.txt,
params_1m25.txt) and spectrum into its run folder, where you can take them for your own testbench.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12 12

   * - Model bench figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - SFDR, 5 MS/s (dB)
     - 89.0
     - 72.0
     - 73.4
     - 90.1
     - 87.3
   * - SFDR, 1.25 MS/s (dB)
     - 89.1
     - 83.9
     - 79.9
     - 90.2
     - 87.5
   * - agreement, 5 MS/s (% of 1.6 V)
     - 0.0091
     - 0.0073
     - 0.0105
     - 0.0101
     - 0.0083
   * - agreement, 1.25 MS/s (% of 1.6 V)
     - 0.0028
     - 0.0021
     - 0.0051
     - 0.0041
     - 0.0016
   * - slew rate, 5 MS/s, +0.8 V step (V/us)
     - 30.3
     - 26.2
     - 27.3
     - 32.6
     - 33.6
   * - beta
     - 0.876
     - 0.889
     - 0.891
     - 0.858
     - 0.862
   * - S1 at most over 0.3 to 1.5 V, and S3 at 0.9 V (ohm)
     - 34, 694
     - 80, 3180
     - 49, 1619
     - 22, 342
     - 26, 474

These are from the same run (model bench, extracted core, limits 66 dB and 0.02 %). Both rows hold
at every corner. The SFDR is set mostly by the amplifier's gain, which falls at the swing ends
(the held error curve above), and is lowest at the slow corners at 5 MS/s.

The model has no memory from one sample to the next apart from the tracking start, and its step
deck starts each step from mid-scale. The transistors hold a smaller error for an +FS to -FS step,
which follows a +FS sample, than for a -FS to +FS step: by about 0.006 % at ss_hot and 0.008 % at
ff_hot at 5 MS/s. The model holds both alike, so this is much of its disagreement at 5 MS/s. The cause
is not isolated. A likely one is the positive-feedback nodes, whose time constant (77 to 156 ns by
ota_pf) is close to the track phase, so they may not return to mid-scale before the next hold.

The planted fault tests/faults/sampling_switch_nmos_only.patch builds S1 from its NMOS alone. The ron
deck then reads S1 at up to 6.5 Gohm near the top of the range at ss_cold, the top plates no longer
track, and the model's SFDR falls to 20.0 dB at 5 MS/s and 19.2 dB at 1.25 MS/s (model bench on the
patched copy of the faults check of ``make signoff`` on commit da63a36, ss_cold). In that run the fault
was caught at every corner: the model's SFDR at 5 MS/s lay between 20.0 dB (ss_cold) and 63.6 dB
(ff_hot) against its 66 dB row.

Layout
------

.. image:: genfold_core_layout.png
   :width: 40%

The core (the OTA with its positive-feedback devices and the CMFB) is drawn in Magic by
layout/genfold_core.tcl from the same block descriptions as the schematics. It measures 57.9 um by
671.6 um (38,870 um2), most of it the PMOS sources M5 and M6 (900 um by 3 um each). The input pair is common-centroid, the sense pairs, diodes and their resistors
are interleaved, and the inputs are routed under ground, so that the input-to-output coupling is at
most 0.016 fF (INN to OUTP in signoff's extraction on commit da63a36). The clock trunks run
on the left, behind VBP and the tail node, and CMC and VCMB on the right, behind VCM, so that no
clock couples more than 0.9 fF into CMC, VCMB, PFP, PFN or an output (the same extraction). The core passes DRC and LVS in signoff/genfold_core.toml, and every row above that names the
extracted core is simulated on its C-only extraction, with its parallel fingers merged.

What was run and what was not
-----------------------------

CI (``.ci/run``) builds the netlists and the layout, runs the project's own tests in tests/, then
``signoff run`` on signoff/genfold_skew.toml, signoff/genfold_lowv.toml, signoff/genfold_core.toml and
signoff/genfold.toml. genfold_lowv holds the common-mode and end-of-hold error rows with fast devices
at 1.7 V, at 125 C and at -40 C, and ends SIGNOFF PASS. genfold_core ends SIGNOFF PASS (DRC, LVS,
extraction, the core's own gain row and the LVS fault). genfold_skew and genfold end SIGNOFF OPEN:
every row is met at every corner except the rows below, which stand in signoff/pending. Both planted faults in signoff/genfold.toml (the pf resistor slip and
the NMOS-only sampling switch) are caught. Only a last line of SIGNOFF PASS is signed off.

These rows and items are not met, with their best figures (extracted core, CI run named in the
README):

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Item
     - Figure and reason
   * - m34_headroom_5m, m34_headroom_1m25
     - Vsd - Vdsat of M4 at Vod = +0.8 V with the output common mode at 0.93 V is -103.0 mV at 5 MS/s
       and -42.6 mV at 1.25 MS/s at ss_hot against 20 mV, and -24.0 mV at fs_cold (5 MS/s, skewed
       corner). The pf diode spends the top of the swing on M5, and every trial that gives M4 its room
       sends the loop gain at the swing ends past 1.2 (doc/failures.rst, "Cascode headroom at the top
       of the swing", with three attempts and a review).
   * - tau_pf_5m
     - 155.7 ns at ss_hot against 12 ns (76.9 ns at the best corner). The loop gain fixes the pf node
       impedance, and the node's largest share is M3's gate, then about 150 fF of wiring, on a
       fold-node conductance that M5 at 3 um halves. Four attempts are in doc/failures.rst. The
       end-of-hold error rows are met.
   * - tau_pf_1m25
     - 144.2 ns at ss_hot against 49 ns (89.4 ns at the best corner), same cause.
   * - crossing_vcm
     - The output common-mode error in the second half of each hold misses 30 mV with skewed devices:
       35.8 mV with sf devices at -40 C and 1.7 V, and 36.5 mV with fs devices at 125 C and 1.9 V
       (doc/crossings.rst, run by ``make crossings`` outside CI). 13 to 25 mV of it is static: VCMB's
       multi-finger replica is off the drawn core's single fingers when the NMOS and PMOS corners part.
   * - crossing_fs_hot_lowv_gain
     - DC gain 71.0 dB at 5 MS/s and 71.2 dB at 1.25 MS/s with fs devices at 125 C and 1.7 V, outside
       the specification's corners (ota_dc on commit da63a36, outside CI).
   * - genfold_sampler
     - The drawn sampling network, whose locked row sampler_err_5m is in
       signoff/genfold_sampler.limits.toml, is not built yet.

What was not run: the curves come from ``make curves`` runs at tt and ss_hot only, outside CI. The
model is compared with the transistors only on the step pattern; the tone that gives the SFDR is run
on the model alone, because a 1024-sample transistor record is too long for CI. The noise figure is
an estimate from .noise, as said above. The bias, switches and clock generator are not drawn.
