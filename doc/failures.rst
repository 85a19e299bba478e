Design failures
===============

Each entry is a failure met while building the design, with its cause and the fix. Figures come
from schematic simulations at the corner named unless an entry says the extracted core.

PMOS source in triode
---------------------

The first OTA had M5 and M6 as 40 um by 1 um regular PMOS devices. At 100 uA their Vdsat was 0.24 V,
the fold node sat within 0.11 V of the supply and M5 ran in triode, so the amplifier could not hold
its output common mode. M5 and M6 became 300 um by 1.5 um at 70 uA, with a Vdsat of 0.10 V, and M3
and M4 were widened to 120 um for a Vdsat of 0.11 V at the top of the swing. M5 and M6 are now 900 um
by 3 um (see "Loop gain past 1 at the swing ends in hold").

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
by 0.25 V, n1 fell to 0.18 V and the sinks M9 and M10 left saturation. The VBNC leg was then fed from
a fixed leg that RATE does not scale, so n1 sat near 0.25 V at 5 MS/s and 0.31 V at 1.25 MS/s. With
the 1.25 MS/s bias at three quarters rather than a quarter, the leg now scales with RATE again (see
"Loop gain past 1 at the swing ends in hold").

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
gm14 rises with the current. The known-answer run now changes the device that the loop-gain
expression of the present sizing says sets L, the sense resistors R14 and R15 (see "The loop gain
moved with temperature and skew" below), and the planted pf sizing fault is a slip on them.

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

The loop gain moved with temperature and skew
---------------------------------------------

In the first cut, L at the swing ends reached 1.011 at fs_hot and 1.25 MS/s (ota_pf), and L at
mid-scale ran from 0.58 at sf_cold to 0.87 at fs_hot. Operating points of the core at those corners
show the loop gain following

    L = alpha (gds5 + gds1) (R14 + 1/gm14) Rp / (Rn + Rp),   alpha = gm12 / (gm12 + gds9)

where Rn and Rp are the output resistances of the NMOS and PMOS halves. Three causes moved it. The
diode M14 ran in strong inversion, so 1/gm14 followed the PMOS mobility over temperature and the skewed
corners. The fold node conductance gds5 rose steeply wherever Vsd5 = Vsg14 - Vsg3 ran short, and Vsd5
rose by 125 mV from cold to hot. And n1, set by a strong-inversion diode for VBNC, rose by 120 mV from
cold to hot and by 65 mV more at 1.25 MS/s, so M7 left saturation at the low end of the swing and the
sense path saw the output almost directly. Three recorded attempts:

1. Sense current 1.5 times larger, M14 and M12 1.5 times wider, M3 at 1.5 um: L stayed under 0.83
   at the nine corners (ota_pf), but the end-of-hold error at ss_hot rose from 0.090 % to 0.145 %
   (sh_5m at ss_hot), because Vsd5 grew to 0.40 V and left M4 0.04 V at a 1.3 V output.
2. VBNC from a diode at M7's density over a 125 kohm poly resistor, so n1 follows the resistor rather
   than the temperature, and a 70 kohm poly resistor in series with each diode, with M14 twice as wide:
   L at the five corners and four skews was 0.68 to 0.85 and the worst error 0.046 % (sh_5m at
   ss_hot). The crossings then showed L = 0.93 at mid-scale and 1.02 near the swing end with ff
   devices and high resistors at 125 C, because n1 rose to 0.39 V with the resistor corner.
3. The resistor under the VBNC diode replaced by a triode copy of the sink (MNS, L 5 um), so n1 tracks
   the sink's Vdsat over temperature and process and not the resistor corner, with M7 wider for room
   at the low end of the swing: L stays at or under 0.87 at every corner, skew, crossing and common
   mode checked (ota_pf), see the results in the README.

Cascode headroom at the top of the swing
----------------------------------------

The largest term of the end-of-hold error at 1.7 V and 125 C is compression at the top of the swing,
not the positive-feedback tail. With the output at 1.33 V (0.4 V above an output common mode 30 mV
high), M4 sits 94 mV under its Vdsat at ss_hot and 5 MS/s, so it is in triode, while M6 on the
same side keeps 173 mV above its Vdsat of 0.12 V (schematic operating points, make headroom). The
cascode gate comes from the pf diode, so Vsd5 = I14 R14 + Vsg14 - Vsg3, and M14 runs at about eight
times M3's current density, so Vsg14 and the resistor drop spend most of the 0.37 V above the output
on M5. Both outputs share the same budget: M4 and M5 need about 0.26 V of Vdsat between them, which
leaves about 0.11 V to share at ss_hot and 0.10 V with ff devices at 125 C and 1.7 V.

Moving that room from M5 to M4 raises the loop gain at the swing ends. The loop gain of each half is
L = K Gn / (Gn + Gp) with K = alpha (gds5 + gds1) (R14 + 1/gm14), where Gn and Gp are the output
conductances of the NMOS and PMOS halves. Today K is near 1.6 and the PMOS half is the weaker one, so
L stays near 0.65 only because Gp is the larger conductance. Two things raise L once M4 is saturated
at the top. A smaller Vsd5 raises gds5 and with it K, and at the low output M7 runs with only 76 to
88 mV of room at 125 C, so Gn of that half rises and L tends to K. In a trial with everything
saturated, L at ss_hot and 1.25 MS/s went from 0.79 to 1.10 as the low output's M7 room fell from
144 to 84 mV (the two output common-mode cases of the shared_45_10 trial below).

The cascode gates are referred to VDD, so the 1.9 V corners get no more room for M5 than the 1.7 V
ones, while the resistor corner and the 1.25 MS/s bias (a quarter less drop) move Vsd5 by up to 60
mV. Each trial below is run by make headroom on the schematic core and bias at tt, the four
specification corners, the four skewed corners and six hot crossings of supply and resistor corner,
both rates, with the output common mode at 0.87 and 0.93 V at the swing ends and the input common
mode at 0.9 V. The gain is the loop-broken base gain over 1 - L at mid-scale, and the worst case is
named where it is not ss_hot.

.. list-table::
   :header-rows: 1

   * - trial
     - worst gain, dB
     - L, lowest at mid-scale to highest
     - M4 room at ss_hot, 5 MS/s, mV
     - lowest M5 room, mV
     - longest tau_pf, ns
   * - present sizing
     - 73.6 (sf, 125 C, 1.7 V)
     - 0.610 to 0.802 (ss, 125 C, 1.9 V, 1.25 MS/s)
     - -94
     - 127
     - 71.8
   * - 1: M14 at four times M3's density, R14 30 to 60 kohm, a shared resistor at the tops of R14
       and R15 for the rest of the drop (best of three: shared_45_10)
     - 66.3
     - 0.595 to 1.420 (fs_hot, 1.25 MS/s)
     - 33
     - 21 (fs, 125 C, 1.7 V, 1.25 MS/s)
     - 53.6
   * - 2: as 1, with M3 and M4 at 240 um by 2 um for a higher output resistance (longm3_12_2_60)
     - latched at ff_hot, 1.25 MS/s
     - 0.428 to 1.727
     - 19
     - 12
     - 144.5
   * - 3: M14 at a lower density (1.5 um by 3, 2.5 and 2 um) with R14 lengthened to hold the node
       impedance (best: diode_3_85), and M5 at 3 um (longm5)
     - 74.1, 73.4
     - 0.641 to 0.881, 0.568 to 0.705
     - -69, -97
     - 110, 124
     - 69.8, 70.9

Every trial that gives M4 its room at ss_hot and 5 MS/s leaves M5 under 30 mV at a hot corner and
1.25 MS/s and sends L at the swing ends past 1.4, and every trial that holds L at the swing ends under
0.9 leaves M4 in triode. The third family shows the trade directly: the 25 mV that diode_3_85 gives
M4 at ss_hot costs 0.09 of L at fs_hot and 1.25 MS/s. With M5 at 3 um, L at the swing ends falls by
0.08 and the base gain stays, but M4 gains nothing. The rows m34_headroom stay pending with these
records. The figure that ota_pf judges is the differential return ratio, close to the mean of the
two halves, and the half on the low output already has a gain near 1 at 125 C (review, H3 in
doc/design_review.rst). Cascode gates whose common mode is set from the output range rather than
from VDD are not enough on their own: a fixed rise of both gates by 110 mV still leaves M4 in
triode with ff devices at 125 C and 1.7 V and takes L to 1.24 at the swing end at fs_hot (H4).
Meeting the rows needs that level together with a cut in K, or in the low output's half gain through
more room for M7 at 125 C.

Loop gain past 1 at the swing ends in hold
------------------------------------------

In hold, CMC touches only the CMFB's capacitors, the gates of M9b and M10b and wiring. ota_pf first
grounded CMC at AC, and ota_dc held CMC through its sweeps. With CMC driven at AC by the CMFB alone
and the servo acting through the sweeps, the circuit of commit 3fbd314 read L = 1.034 and 1.037 at
Vod = +/-0.8 V at ff_hot and 1.25 MS/s (0.815 with CMC grounded) and 1.110 and 1.113 at sf_hot, and
its sweeps folded: 577 mV of hysteresis at ff_cold and 373 mV at fs_hot at 1.25 MS/s, and no zero
crossing at all at ff_hot and sf_hot (ota_pf and ota_dc of commit 86ce0c4, extracted core).

The cause was the low output. At Vod = 0.8 V with the output common mode at 0.87 V it sits near
0.47 V, which left M7 about 80 mV above its Vdsat at 125 C, so its output conductance rose from 3.0
to 12.9 uS and the low output's half gain came near K (0.96 from its own cascode gate with CMC
grounded, at ff_hot and 1.25 MS/s on the schematic). With the common mode held, both outputs swing
alike and the low half sets most of the return ratio. Beyond the swing M7 entered triode while the
sinks M9a and M9b still had 60 to 150 mV of room, more at 1.25 MS/s, where VBNC came from a fixed
leg, so the loop gain passed 1 there. Three recorded attempts, each on the extracted core with
``signoff sim`` in a working copy:

1. The VBN mirror family at half its density (the sinks' Vdsat falls), VBNC from four copies of the
   master diode in series so that its current scales with RATE, MNS 1.1 um wide, and R14 and R15 at
   90 um to restore the gain. L at Vod = +/-0.8 V was at most 0.862 (sf_hot) and the sweeps held at
   eight corners, but at sf_hot they folded (321 mV at 5 MS/s, 257 mV at 1.25 MS/s), because the
   drawn core there carries n1 8 mV higher and less sense current than its schematic (L 1.13 beyond
   the swing against 0.85). The longer R14 raised Vsd5 by 22 mV, so the M3/M4 room fell from 28.4
   to 5.2 mV at fs_cold and 1.25 MS/s, and to 19.3 mV at ss_cold and 5 MS/s.
2. n1 and R14 set afresh on the drawn core. MNS at 1.2 um with R14 at 85 um held sf_hot but took
   the 1.25 MS/s gain to 71.9 dB at ss_hot and fs_cold. MNS at 1.15 um with R14 at 76 um kept 72.2
   dB but folded at sf_hot (123 mV at 5 MS/s). MNS at 1.3 um left 70.9 dB at ss_hot. The M3/M4 room
   at fs_cold and 1.25 MS/s stayed under 20 mV (7.5 and 16.4 mV).
3. As 1, with M5 and M6 at 900 um by 3 um (and their bias copies MPB and MCR5), which halves the
   fold node's conductance. That lowers K, so the loop gain beyond the swing falls while the DC gain
   stays, and it lets R14 go back to 80 um. Every L, gain, hysteresis and headroom row that was met
   before is met, and sf_hot reads at most 0.026 mV of hysteresis (CI figures in the README). M5 at
   2.25 um (675 um wide) left the M3/M4 room at 15.2 mV at fs_cold and 1.25 MS/s.

The third is the design. Its larger fold node costs the hold loop's phase margin at ff_hot (60.2 deg
against 68.4 deg, hold_pm) and lengthens tau_pf (155.9 ns at ss_hot against 133.7 ns). It also moved
the static output common mode by up to 9 mV at ff_hot, because the replica that sets VCMB is built
from multi-finger devices and the drawn core from single fingers. MCR9A now takes 9 of the 24
fingers of M9a, one above a third, which took the common-mode error in hold at ff_hot from 29.0 to
23.7 mV and at ss_hot from 16.4 to 22.4 mV (sh_5m on the drawn core). It went back to a third with the
next entry's fix.

A clock beside CMC pumped the output common mode
------------------------------------------------

With fast devices at 1.7 V the output common-mode error over the second half of the hold was 32.9 mV
at 125 C and 31.7 mV at -40 C at 5 MS/s (signoff/genfold_lowv.toml on commit 63c7864, extracted core
of commit c8764a4), in the hold after the step from mid-scale to -FS at 0.8 V input common mode. The
common mode fell by 240 mV at the start of that hold and came back inside 30 mV only 51 ns in. It
started the hold from 0.667 V, because it sat 0.23 V below VCM through the whole track phase (the deck
of that run at ff_hot_lowv, rerun with the core's nodes saved).

The cause was in the layout. Every port's metal3 trunk runs from the pin line at the bottom of the
core to its devices, and CMC's ran beside PH2B over the core's whole height, 39.5 fF between them in
the extraction. PH2B is high in the track phase and low in hold, so the charge on CMC moved by 67 fC
between the two. In hold the CMFB's C2 restores it, but in the track phase the loop holds CMC at the
bias that the sinks need, and the outputs carry the whole shift on the 0.3 pF of C1. Each hold then
started 0.23 V low and the common-mode loop pulled it back up with the sinks half off. M5 and M6 at
900 um had made the core 672 um high instead of 445 um, and this coupling grew from 24.2 to 39.5 fF
(signoff extract of commits 3fbd314 and c8764a4), which is why the miss came with that change.

The first reordering put the clock trunks outermost on both sides, behind VCMB, CMC, VCM, VBP and the
tail node. CMC's coupling to the clocks fell under 0.2 fF, but PFP then faced CMC and PFN faced VCMB
across 8 um of empty metal3 (5.7 and 5.5 fF), so the pf node's readings in ota_pf moved by 1.4 to 1.6
% between 10 kHz and 100 kHz at ff_cold and in one mismatch sample at tt, and the bench refused them
(make signoff in a working copy of commit 63c7864 with that order). The layout script now puts every
clock on the left, behind VBP and the tail node, and CMC and VCMB on the right, behind VCM. The pf
nodes then face only VBP and VCM, and no clock couples more than 0.9 fF into CMC, VCMB, PFP, PFN or an
output. Through the track phase the common mode then sits within 23 mV of VCM at ff_hot_lowv, ss_hot
and ff_hot. The start-of-hold kick is at most 182 mV at ff_hot_lowv, most of it the channel charge of
the next stage's input switch, and the common mode is back inside 30 mV 19 to 41 ns into the hold
(sh_5m, signoff sim on the circuit of commit da63a36).

Without the pump the held common mode settled higher at every corner, by up to 26.1 mV at ss_hot and
42.8 mV at fs_hot, and the end-of-hold error at ff_hot_lowv rose from 0.0956 % to 0.1038 %, because
the high output sat closer to the top of the swing (sh_5m, signoff sim in the same working copy). The
pump had been offsetting VCMB's replica, so MCR9A went back from 9 to 8 of M9a's 24 fingers, which
raises VCMB by about 5 mV and lowers the held common mode by about 8 mV. With both, ``make signoff``
on commit da63a36 gives a common-mode error in hold of at most 21.7 mV with fast devices at 1.7 V (125
C, 5 MS/s) and 18.8 mV at the five corners (ss_hot, 5 MS/s), and an end-of-hold error of 0.097 % at
ff_hot_lowv. The skewed crossings still miss (crossing_vcm in signoff/pending).

Planted pf slip left a corner unmeasured
----------------------------------------

With R14 and R15 three times too long (240 um against 80 um), the planted fault lifted L at
mid-scale to 0.96 to 1.06 at four corners, but at ss_cold ota_pf refused the pf node's time
constant (its capacitances moved by 1.5 to 3.4 % between 10 kHz and 100 kHz). The bench's post then
gave no figures at that corner, and signoff counts a run with no value as an error rather than a
caught fault, so the faults check of the CI run of commit 54110fa failed. The slip is now two and a
half times (200 um), which gives L = 0.909 to 0.971 at tt, ss_cold, ff_cold and ff_hot with every
figure measured (ota_pf on a patched copy of the circuit of commit 54110fa).

In the CI run of commit 3d68b6b the same slip left ss_hot unmeasured: at o900_i900 the tau readings
moved by 1.17 % between 10 kHz and 100 kHz. Shorter slips did no better (180 um left ss_hot
unmeasured, 190 um tt; ota_pf on patched copies of commit 3d68b6b, extracted core), and the spread
came and went with the length rather than growing with it. The cause was the solver. Sparse 1.3
solves ota_pf's matrix, whose 1 F and 1 GH elements span many decades, less closely than KLU: on
the unpatched core at tt the two agree on L to six digits but differ in tau by up to 0.14 % (the
deck of that CI run, rerun with each). With KLU the 190 um copy gives every reading at tt, and in
the faults check of the CI run of commit 3f15f42 the 200 um slip measures at all five corners, with
L at mid-scale of 0.915 (tt), 0.940 (ss_cold), 0.909 (ff_hot) and 0.971 (ff_cold), and 0.744 at
ss_hot. ota_pf and curve_pf now run KLU. The other decks keep Sparse: with KLU in every deck, the
first operating point of ota_dc failed every homotopy at ss_cold and ff_cold on signoff's unmerged
extraction (a CI run of that trial, stopped there), and ngspice 45 has no noise analysis under KLU.

CI time tripled with the doubled fingers
---------------------------------------

Commit 54110fa doubled the fingers of M5, M6, M11, M9a and M10a. The extraction of the drawn core
then held 504 transistors, one for each finger, and ngspice spent most of every run evaluating them:
at tt, sh_5m took 68 s on the extraction against 11 s on the schematic (one thread, commit
3d68b6b). The CI run of commit 54110fa took 67 min and 310 CPU minutes on this project's 8-core
machine, beside other runs, and the CI run of commit 3d68b6b took 64 min on CI's own machine. Wider
fingers were tried and not taken, because the kit's models are binned by finger width: M5 and M6 at
24 fingers (MCR5 with them) moved the common-mode error in hold at ff_hot from 23.7 to 31.8 mV
(sh_5m), and with M3, M4 and M11 at half their fingers too, L at ff_cold rose from 0.698 to 0.881
(ota_pf; both on patched copies of commit 3d68b6b, extracted core). The layout is as it was. The
benches now simulate signoff's extraction with each set of identical parallel fingers written once
with m and mult (tools/merge.tcl, make extracted): 504 transistors as 60 instances, with every set's
mismatch drawn for its whole area. At tt, sh_5m's waveforms then agree with the unmerged run within
8 nV of Vod, in 15.5 s (the deck of the CI run of commit 3d68b6b, its netlist merged). The CI run of
commit 3f15f42 took 18.1 min and 65.2 CPU minutes on the same 8-core machine, with the machine to
itself, and a run of commit 4458bd9 (documents only, the same figures) 24.7 min and 89.7 CPU
minutes.

Time constant of the positive-feedback node
-------------------------------------------

The joined sense node carries M3's gate, and its time constant is that capacitance over the diode
network's conductance. It sets the slow tail of every hold. The gate is the largest share of the
node: M3's Cgg is 385 fF at mid-scale and ss_hot (schematic operating point). ota_pf reads 269 fF on
CGN there at mid-scale, wiring included, because in hold the fold node follows the gate and
bootstraps part of Cgs, and 398 fF at the swing end where M4 is in triode (ss_hot, CI run of commit
60b242c). The extracted wiring adds 94.9 fF on CGN and 56.9 fF on PFP, each to every other net
(extracted core of commit 60b242c). The budget of an eighth of the hold window
(12 ns at 5 MS/s) needs about 17 uS on that node, against the 4 uS that the loop gain allows: with
L = alpha (gds5 + gds1) Z, a node impedance Z four times lower needs a fold node conductance four
times higher, which takes the base gain with it. Three recorded attempts, with ota_pf's tau_pf figure
or an operating-point estimate:

1. First cut: Cgg3 of 0.47 pF on 1/gm14 of 214 kohm, about 100 ns at tt and 150 ns at ss_hot
   (operating point).
2. M3 at 270 um by 1.5 um for more gain: about 136 ns at tt and 182 ns at ss_hot (operating point),
   and the error tail grew with it.
3. M3 at 120 um by 1 um and the sense resistor: 52 ns at tt and 94 ns at ss_hot (ota_pf, worst
   common modes).

4. The headroom trials (see "Cascode headroom at the top of the swing" above) lowered the node
   impedance with M14 at four times M3's density and shorter sense resistors: 44.6 to 54.0 ns at
   mid-scale on the schematic against 66.4 ns today (make headroom), with L at the swing ends past
   1.2. A time constant of 12 ns would need the node impedance, and with it K, four to five times
   lower than any trial that still held L.

The end-of-hold error meets its limit at every corner, and its largest term at ss_hot is the
compression at the top of the swing, not the tail. The rows tau_pf_5m and tau_pf_1m25 stay on the
pending list with their figures.

Output common mode kicked as S2 opened
--------------------------------------

sh_5m read 43.5 mV of common-mode error at ff_hot and 26.5 mV at ss_hot, and the worst point of every
hold was its last one. S2 turns off while PH2 is still above mid-supply, the NMOS near 1.35 V and the
PMOS as PH2B passes about 0.45 V, so the charge it releases falls inside the hold window. The outputs
are then loaded only by C1, the amplifier and the next stage's floating plate. The 60 um PMOS
outweighed the 15 um NMOS, and the common mode rose by 36 mV at ff_hot before PH2 reached mid-supply
(a run with a 0.02 ns step showed the same). Half-size dummies do not help, because they turn on after
the crossing. S2 is now 20 um NMOS and 20 um PMOS. The kick is within 8 mV at every corner, and S2
reaches 0.78 kohm at ss_cold, which lowers hold_pm at ss_cold from 76.7 to 75.5 deg.

Common-mode loop too slow after the start of hold
-------------------------------------------------

When PH2L closes the next stage's input switch, its channel charge pulls the output common mode down
by 120 to 200 mV within 0.2 ns. S4 opening, earlier in the gap, raises it by about 50 mV and is not
the cause. With 38 % of the sink on CMC, the loop reached 8.1 MHz in hold at ss_hot (cm_pm) and left
-22 mV at mid-hold, and the 0.8 to 1.0 V input common mode moved the held common mode by about
+/-9 mV through the tail's output conductance. M9a and M10a, and the replica copy MCR9A, are now 5 um
long, so M9b carries 64 % of the sink and its gm rises from 274 to 411 uS at tt while the sink
conductance at n1 stays near 10 uS. The loop reaches 12.2 MHz at ss_hot with 73 deg of margin.

PH2E edges too slow
-------------------

After the next stage's input switches moved to PH2L, the PH2E pair was first set to minimum size, and
PH2E rose in 0.48 ns at ss_cold (clk). The phase side is now 0.84/2 then 2/5 um and the complement
0.84/2, 1/2.5, 2/5 um, so the edges take 0.07 to 0.11 ns and the complement skew is at most 39 ps.

Held value read at the wrong time
---------------------------------

sh.tcl read the next stage's capacitor 1 ns after PH2E fell. With the plate resets on PH2LB, the
resets start 0.77 ns after PH2E falls at ff_cold, so that read was no longer valid. Reading when PH2
falls was no better: S2 opening kicks the outputs by about 50 mV, and the released plate's parasitic
turned that into 0.63 mV at full scale (sh_5m at ff_cold), which read as 0.03 % instead of 0.007 %.
The script now reads halfway between the PH2E fall and the PH2 fall, where the load is flat.

Layout script drew fingers too narrow
-------------------------------------

The layout script computed W/nf with Tcl integer division, so M5 and M6 were drawn at 9.0 um a finger
(432 um) instead of 9.375 um. LVS caught the width. It now divides in floating point. It also read the
kit cells' saved .mag files as 5 nm units, where Magic writes 10 nm units without a magscale line, so
cells were placed at half their width and overlapped (licon.5, li.3). It now honours magscale.

Resistor heads left open
------------------------

The first drawn R14 and R15 had metal1 spacing errors (met1.2, 180 marks) and LVS left pfsn and pfsp
unmatched. The wiring stubs started at the outer end of each resistor contact, while the generator's
metal1 pad stops 0.03 um short of it. The stubs now start in the middle of each contact.

Sense-current copy kept an old width
------------------------------------

ota_dc reads M12's Vdsat and current from a bench copy of the device. The copy stayed at W 1.5 um
while M12 was briefly 2.25 um, and m12_id_na read 1239 nA against 1907 nA at tt. The copies are now one
subcircuit each whose comment names the description line it copies.

Cascode gate capacitance read high
----------------------------------

The first measurement of the pf node time constant injected 0.5 A into the sense outputs, which then
reached the cascode gates through the 1 GH joins, and read CGN's capacitance 32 % high at 10 kHz. With
the outputs left open, the open-loop gain also multiplied M3's gate-drain capacitance (0.98 pF at low
frequency against 0.62 pF above 1 MHz). The bench now injects 1 uA, grounds the outputs at AC for this
measurement only, as the hold loop does, and refuses a figure that differs by more than 1 % between 10
kHz and 100 kHz.

Extracted core away from its schematic at the skewed corners
------------------------------------------------------------

At sf_hot, 1.25 MS/s and the worst common-mode case, L at the swing ends read 0.938 on the extracted
core against 0.828 on the schematic (ota_pf in genfold_skew, --schematic for the second). Operating
points of the two netlists show n1 7 mV higher, CMC 15 mV lower and the pf nodes 25 mV higher on the
extracted core, with 9 % less sense current. At tt, at 27 C and at 125 C, the two agree within 3 mV,
so wiring and temperature are not the cause. A two-device deck at sf_hot shows it: an nfet_01v8 of W
24 um, L 1 um, nf 12 carries 5.5 % less current than twelve separate 2 um devices at the same bias, a
W 54 um, nf 18 device 2.4 % less, and a pfet_01v8_lvt of 120 um in 24 fingers 3.3 % more than 24
separate 5 um devices (at tt the two agree within 0.2 %). The extracted netlist has one device a
finger, while the bias replicas that set VBNC, VBP, VBPF and VCMB stay multi-finger schematics, so at
the skewed corners the replicas no longer match the drawn devices. n1 was lowered a little more (MNS
1 um wide), which brought L at that corner to 0.873 on the extracted core. A trial with every replica
written finger by finger (not kept) moved L at that corner only to 0.851, the ss_hot error from 0.090 %
to 0.089 % and the ss_hot gain from 72.83 to 72.70 dB (extracted core, signoff sim), so most of the
drift lies in the core's own devices, drawn finger by finger, against their multi-finger schematic.

Model step deck at the wrong common mode
----------------------------------------

The model's first closed-loop step of the core started from a DC operating point in the track phase,
with CMC set by a DC servo to the switched-capacitor CMFB's settled condition. That condition holds at
the end of a hold, not in the track phase, where S4 shorts the outputs: in the whole circuit the output
common mode sits near 0.80 V while tracking and 0.90 V while holding. The deck held at 0.952 V, and at
ss_hot its end-of-hold error was 0.6 mV larger than the whole circuit's (model bench, extracted core).
The deck now runs six periods at mid-scale with bench phases and the clocked CMFB, then the step, so
CMC settles as it does in the whole circuit. It holds at 0.911 V, and its error at the window end lies
within 0.13 mV of the whole circuit's at ss_hot.

Settling fit read ringing as the slow tail
------------------------------------------

At ff_hot the step overshoots by 13 mV at 28 ns and rings once before the slow approach. The first fit
of the main pole took the points whose error lay between 1 % and 0.05 % of the step, found fewer than
three in that band, and stopped the model bench. The main pole is now read from the times at which
the error last leaves 1 % and 0.2 % of the step, which for a ringing step is the time constant of its
envelope, and the slow tail is fitted from a third of the window on, after the ringing (model bench,
ff_hot, extracted core).

Curve script refused the merged extraction
------------------------------------------

Every curve is labelled as drawn from the extracted core, so tools/curves.tcl stops on a run whose
cells do not head genfold_core as extracted. It looked for "extracted by Magic", which signoff writes
for its own extraction. Since the benches simulate the merged netlist that the configurations name,
signoff heads the core "extracted by the project", and ``make curves`` on commit da63a36 stopped at its
first run. The script now takes either heading, and its tests hold a case of each beside the
schematic's, which must still fail.
