Design failures
===============

Each entry is a failure met while building the first cut, with its cause and the fix. Figures come
from schematic simulations at the corner named.

PMOS source in triode
---------------------

The first OTA had M5 and M6 as 40 um by 1 um regular PMOS devices. At 100 uA their Vdsat was 0.24 V,
the fold node sat within 0.11 V of the supply and M5 ran in triode, so the amplifier could not hold
its output common mode. M5 and M6 are now 300 um by 1.5 um at 70 uA, with a Vdsat of 0.10 V, and M3
and M4 were widened to 120 um for a Vdsat of 0.11 V at the top of the swing.

Positive feedback latched at the swing ends
-------------------------------------------

With the sense gate bias VBPF set too low (sense current near 0.6 uA), the loop gain at mid-scale was
0.93 to 0.95 at tt and a bidirectional DC sweep showed the outputs held at -1.1 V across the whole
input window, the latch that the loop-gain limit guards against. The sense current falls with VBPF,
and L rises as it falls. VBPF now comes from a replica of the n1 node that sets the sense current near
0.85 uA, where L is 0.61 at tt and 5 MS/s and the sweep shows no fold.

Cascode bias collapsed at 1.25 MS/s
-----------------------------------

VBNC first came from a weak diode fed by the scaled master leg. At a quarter of the current VBNC fell
by 0.25 V, n1 fell to 0.18 V and the sinks M9 and M10 left saturation. The VBNC leg is now fed from a
fixed leg that RATE does not scale, so n1 sits near 0.25 V at 5 MS/s and 0.31 V at 1.25 MS/s.

Sense current held constant broke the replica
---------------------------------------------

Feeding the sense replica from the fixed leg as well left 0.8 uA in it at 1.25 MS/s, more than the
replica sink could take. The replica node rose to 0.73 V and VBPF to 1.59 V. The sense current is again
scaled with RATE.

Output common mode 0.2 V low
----------------------------

With VCMB taken from a diode at the density of M9b, the held output common mode sat near 0.70 V.
The OTA's devices run at lower Vds than the bias diodes, and M9a at L = 2 um carried 22 uA where the
mirror ratio gave 17.5 uA, so M9b needed a CMC about 90 mV below VCMB. VCMB now comes from an eighth
of one OTA half, with its cascodes and the same finger geometry as the OTA, whose output drives the
gate of the M9b copy. A residual offset of about 27 mV at tt (50 mV at ss_cold) is left, and the
common-mode rows stay open.

Held value 45% too large
------------------------

The first staircase run held -1.16 V for a -0.8 V input. The next stage's copy of S1, then 108 um and
512 um wide, opened on PH2E and dumped its channel charge, a few hundred fC, onto the outputs and onto
its own load. Two changes fixed it. The next stage in the testbench is now a bottom-plate sampler,
whose far plate is released by PH2E and whose input switch opens after PH2E, so only PH2E sets the
captured charge. S1 was halved to 54 um and 256 um, which raises its Ron spread at ss_cold from 28 ohm
to 57 ohm and removes about 1 pF of switch from each output of the stage before it.

Slow common-mode start in the transient benches
-----------------------------------------------

The operating point at the start of a transient left CMC floating, so the output common mode began at
1.69 V and was still 0.1 V high after thirteen periods, which compressed the full-scale samples. C2 is
now C1/2, so each period corrects a third of the error, and the transient benches set CMC near its
settled value and run eight periods at mid-scale before the first judged sample.

Clock complement skew
---------------------

The first clock generator had 0.12 to 0.13 ns of skew between PH1 and PH1B and between PH2E and PH2EB
at tt, because a minimum-size stage drove a 6 um driver at a fanout of about 15. That stage is now
1 um and 2.5 um, and the worst skew is 32 ps at tt and under 50 ps at the other corners.

PH2E lead too long
------------------

The first lead delay used two long-channel stages and gave PH2E a lead over PH2 of 0.96 ns at ff_cold
and 1.8 ns at ss_cold. The delay line is now one slow stage, with the gap delay moved into slow
feedback inverters. The lead is 0.49 to 0.91 ns and the gaps stay between 0.93 and 1.68 ns.
