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
1.5 uA in the widened OTA, where a DC run of the core and bias gave L = 0.60 at tt and 5 MS/s and its
sweep showed no fold.

Cascode bias collapsed at 1.25 MS/s
-----------------------------------

VBNC first came from a weak diode fed by the scaled master leg. At a quarter of the current VBNC fell
by 0.25 V, n1 fell to 0.18 V and the sinks M9 and M10 left saturation. The VBNC leg is now fed from a
fixed leg that RATE does not scale, so n1 sits near 0.25 V at 5 MS/s and 0.31 V at 1.25 MS/s.

Sense current held constant broke the replica
---------------------------------------------

Feeding the sense replica from the fixed leg as well left 0.8 uA in it at 1.25 MS/s, more than the
replica sink could take. The replica node rose to 0.73 V and VBPF to 1.59 V. The sense current is
again scaled with RATE.

Output common mode 0.2 V low
----------------------------

With VCMB taken from a diode at the density of M9b, the held output common mode sat near 0.70 V.
The OTA's devices run at lower Vds than the bias diodes, and M9a at L = 2 um carried 22 uA where the
mirror ratio gave 17.5 uA, so M9b needed a CMC about 90 mV below VCMB. VCMB now comes from a replica
of one OTA half, with its cascodes, whose output drives the gate of the M9b copy.

The first replica, an eighth of a half built from single fingers, still read 27 to 60 mV high. The
kit's models pick their bin by total width, so a 2 um copy of a finger of a 24 um device falls in
another bin and carried 11% less current at the same bias (checked with a three-device operating
point at tt). The replica is now a third of a half, every copy at least 8 um wide so it shares its
OTA device's bin, with a third of the sense current added. VCMB then lies within 5 mV of the CMC
that the OTA needs at all five corners and both rates (DC runs of the core and bias with a CMC
servo).

CMFB too slow to settle
-----------------------

M9b and M10b at L = 2 um put 0.8 pF of gate on CMC, so C1 coupled only a quarter of the output common
mode onto it, and with C2 = C1/2 each period corrected a third of the error. After eight periods
from the initial CMC the common mode was still 70 mV off at ss_hot. M9b and M10b are now 1 um long
(0.2 pF each), C2 equals C1, and the error halves each period.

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
1.69 V and was still 0.1 V high after thirteen periods, which compressed the full-scale samples. The
transient benches now set CMC near its settled value at tt and run eight periods at mid-scale before
the first judged sample.

Slewing too slow at ss_hot
--------------------------

At ss_hot a full-scale step slewed at about 14 V/us differential, so the hold spent half its window
slewing and missed 0.1 % by 0.02 %. The tail current exceeded the PMOS source current less the
sink, so the sinks alone set the slew current. Every OTA device was widened by 1.5 at the same
current density, which raises all currents by 1.5 and leaves the operating point and L unchanged.
The step now reaches 0.7956 V of 0.8 V by mid-hold, and a slow tail with a time constant near 17 ns
is what is left (see R8 in the design review).

Load memory kicked the output at the start of hold
--------------------------------------------------

The next stage's capacitors kept the previous sample, so when its input switch closed they pulled
the outputs 0.2 V toward the previous value before the amplifier could act. The testbench's next
stage now resets its input plates to VCM while CLK is high, as a converter's input stage does.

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

Wider sense devices lowered the loop gain
-----------------------------------------

The known-answer run pf_double doubles M12 and M13 in a second core (the kit transistor's multiplier
set to 2 by alter) and reads the loop gain beside the drawn core. At tt and 5 MS/s, L fell from 0.696
to 0.589 where the plan expects it to rise. An operating-point printout of both cores in the same run
shows why. M12 is held by a gate voltage, VBPF, so the doubled M12 carries twice the current (2.04 uA
against 1.02 uA), and M14 with it. gm12/gm14 did rise, from 3.5 to 4.5, but gm12 (15.9 uS in the drawn
core) already outweighs the sink's output conductance at n1 (M9a's gds is 5.2 uS). M12's source
therefore sets the NMOS half's output resistance, which falls as gm12 grows, and the NMOS half is the
lower of the two output resistances, against the plan. L then hardly depends on gm12 and falls as
gm14 rises with the current. No fix is built yet. The sense devices must load n1 well below the
sinks, with the sense current set by the replica and the RATE legs for a given geometry, so that a
wider M12 raises L. Until then the planted pf sizing fault cannot be caught by ota_pf, and the case
stays on the pending list.

DC sweeps blind to their direction
----------------------------------

The first ota_dc took over nine minutes a mismatch sample and read no hysteresis at all. In the
compatibility mode that signoff sets for ngspice, a deck without an event-driven device solves every
point of a dc sweep from a cold start instead of from the point before. Each point then needed
hundreds of Newton iterations with gmin stepping, and a bistable circuit gave the same curve in both
directions, so no fold could ever show. The sweep benches now hold an idle analog-to-digital bridge
on ground, which makes every point continue from the one before. In runs of the deck at tt and in
one mismatch sample, ota_dc then needed about two iterations a point and took about 35 s. The bench
sweep_fold keeps a Schmitt trigger from the kit's devices in the same machinery, and its fold of 570
mV at tt turns to -570 mV with the bridge taken out, so the row sweep_fold fails if the sweep goes
blind again.

The input map was a B source that gave the input directly. Newton accepts that node within its 1 uV
tolerance, and the error ran opposite ways in the two directions, which showed as 0.04 mV of false
hysteresis in a run at tt. The B source now maps a sweep node in volts, and a linear source scales
it down by 1000.
