# Genfold

Genfold is a fully differential flip-around sample-and-hold for the input of a 10-bit converter, built
in SKY130 from 1.8 V devices. Two 1 pF MIM capacitors sample a 1.6 Vpp differential input while CLK is
high and are flipped around the amplifier while CLK is low. The amplifier is a folded-cascode OTA
whose DC gain is raised by cross-coupled positive feedback onto its PMOS cascode gates: small
common-gate devices sense each output through its NMOS cascode and drive the opposite side's cascode
gate through a PMOS diode with a poly resistor in its source. The IP runs at 5 MS/s or 1.25 MS/s (RATE
pin) from 1.7 to 1.9 V over -40 to 125 C.

The core (the OTA with its positive-feedback devices and the CMFB) is drawn in Magic, and every row
below is simulated with its extracted netlist: signoff's C-only extraction, in which tools/merge.tcl
writes each set of identical parallel fingers once with m and mult (`make extracted`), and which
signoff matches against the schematic before it simulates it. The bias, switches and clock generator
are schematics.
A real-number SystemVerilog model (model/genfold_sh_model.sv) takes its parameters from block decks at
each corner and gives the SFDR. The datasheet, doc/datasheet.rst, is the user guide, with the results
over the corners, the curves and the model. signoff/pending lists every row that is not met yet.

## Block diagram

```
            S1 (PH1)       CsP 1 pF        S3 (PH1E)
  INP -------o/o----+----bot||top----+------o/o------ VCM
                    |                |
                    |                +-------------> INN  +--------------+
                    |                                     | genfold_core |--+--> OUTP (next stage)
                    +-----o/o---------------------------------------------------+
                       S2 (PH2)                           |              |  S4 (PH1) to OUTN
  INN, CsN and the core's INP mirror this half.           +--------------+
  PFP -> CGN and PFN -> CGP are joined in genfold_sh.
  IREF, RATE --> genfold_bias --> VBN VBNC VBP VBPF VCMB --> core
  CLK -------> genfold_clkgen --> PH1 PH1B PH1E PH1EB PH2 PH2B --> switches, CMFB
                              --> PH2E PH2EB PH2L PH2LB (pins, the next stage's phases)
```

## Pins

| pin | function |
|---|---|
| VDD, VSS | supply (1.7 to 1.9 V), ground |
| INP, INN | input, each 0.9 V +/- 0.4 V, input common mode 0.8 to 1.0 V |
| OUTP, OUTN | held output, common mode 0.9 V |
| VCM | 0.9 V reference (CMFB target, top-plate reset) |
| IREF | 10 uA reference current, sunk by the IP |
| CLK | sample clock at the sample rate, 50% duty (high tracks, low holds) |
| RATE | static mode pin (1 selects 5 MS/s, 0 selects 1.25 MS/s at three quarters of the bias) |
| PH2E, PH2EB | the next stage's sampling phase and its complement |
| PH2L, PH2LB | the next stage's input-switch phase and its complement |

The next stage runs from PH2E, PH2EB, PH2L and PH2LB alone. A rising PH2L closes its input switches,
so that its capacitors track OUTP and OUTN through the hold phase. A falling PH2L opens them, and
PH2LB then resets both plates of each capacitor to VCM until the next hold. PH2E is high only in the
hold phase and closes the bottom-plate switches to VCM. Its falling edge is the sampling edge. It
comes 0.61 to 1.07 ns before PH2 falls and S2 opens, and 0.78 to 1.32 ns before PH2L falls, so the
output is still held when the next stage takes it. PH2L follows PH2 by 0.16 to 0.26 ns through its
own drivers, so its load does not slow S2 or the CMFB (clk at the five corners, `make signoff` on
commit da63a36).

The pins are specified for this load: the gates of two genfold_tg_in and four genfold_tg_cm on PH2L
and PH2LB (at most about 0.25 pF and 1.7 pF), and the gates of two genfold_tg_cm on PH2E and PH2EB
(about 15 fF and 25 fF). Each pin also has 20 fF of wiring inside the IP. The next stage must reset
both plates of its capacitors while PH2L is low.

## Results

The datasheet, doc/datasheet.rst, gives these results at every corner with the model's SFDR and
agreement, the timing, the curves and the pending rows. Every figure comes from `make signoff` on
commit da63a36 (`signoff run` on signoff/genfold.toml, signoff/genfold_skew.toml and
signoff/genfold_lowv.toml), with the core extracted from its layout and the other blocks as
schematics. The worst corner is the worst of tt, ss_cold, ss_hot, ff_cold and ff_hot.
The limits are the specification's. Figures at tt are at 1.8 V and 27 C.

| figure | 5 MS/s, tt | 5 MS/s, worst | 1.25 MS/s, tt | 1.25 MS/s, worst | limit | bench |
|---|---|---|---|---|---|---|
| staircase error, worst of nine levels | 0.021 % | 0.083 % (ss_hot) | | | 0.1 % | sh_levels |
| end-of-hold error, -FS to +FS | 0.018 % | 0.084 % (ss_hot) | 0.014 % | 0.043 % (ss_hot) | 0.1 % | sh_5m, sh_1m25 |
| end-of-hold error, +FS to -FS | 0.009 % | 0.077 % (ss_hot) | 0.011 % | 0.040 % (ss_hot) | 0.1 % | sh_5m, sh_1m25 |
| output common-mode error, second half of each hold | 10.4 mV | 18.8 mV (ss_hot) | 7.7 mV | 16.3 mV (ss_hot) | 30 mV | sh_5m, sh_1m25 |
| supply current | 0.259 mA | | 0.186 mA | | 1.2 mA, 0.35 mA | sh_5m, sh_1m25 |
| DC gain at mid-scale | 75.8 dB | 73.1 dB (ss_hot) | 74.2 dB | 72.7 dB (ss_hot) | 72 dB | ota_dc |
| DC gain, 16 mismatch samples at tt | | 74.6 dB | | 73.0 dB | 72 dB | ota_dc |
| hysteresis of the DC sweep | 0.0002 mV | 0.0004 mV (ss_hot) | 0.0001 mV | 0.0002 mV (ss_hot) | 1 mV | ota_dc |
| Vsd - Vdsat of M3/M4 at Vod = +/-0.8 V | 52.7 mV | **-103.0 mV (ss_hot)** | 104.3 mV | **-42.6 mV (ss_hot)** | 20 mV, pending | ota_dc |
| Vds - Vdsat of M7/M8 at Vod = +/-0.8 V | 190.7 mV | 113.5 mV (ss_hot) | 220.4 mV | 152.2 mV (ss_hot) | 20 mV | ota_dc |
| pf loop gain L, mid-scale | 0.665 | 0.694 (ff_cold) | 0.604 | 0.632 (ff_cold) | 0.9 | ota_pf |
| pf loop gain L, Vod = +/-0.8 V | 0.518 | 0.698 (ff_cold) | 0.542 | 0.642 (ff_cold) | 0.9 | ota_pf |
| phase margin, hold | 63.4 deg | 60.2 deg (ff_hot) | 63.6 deg | 60.8 deg (ff_hot) | 55 deg | hold_pm |
| phase margin, common mode | 81.4 deg | 77.1 deg (ss_cold) | 79.6 deg | 76.7 deg (ss_cold) | 45 deg | cm_pm |
| held noise, estimate, 27 C and 125 C | 178, 209 uV | | 175, 206 uV | | 250 uV | noise |
| start-up, from the end of a 1 us supply ramp with CLK and IREF running | 4.0 us | 4.8 us (ss_cold) | 8.6 us | 9.4 us (ss_cold) | 10 us, 20 us | start_5m, start_1m25 |
| SFDR, full-scale tone near Nyquist (model; not compared with a transistor tone) | 89.0 dB | 72.0 dB (ss_cold) | 89.1 dB | 79.9 dB (ss_hot) | 66 dB | model |
| model against transistors, end-of-hold error | 0.0091 % | 0.0105 % (ss_hot) | 0.0028 % | 0.0051 % (ss_hot) | 0.02 % | model |

L, gain and hysteresis are the worst of five common-mode cases: the output common mode at 0.87, 0.90
and 0.93 V against the amplifier's input common mode at 0.81, 0.90 and 0.99 V. The step benches run
each full-scale step at input common modes of 0.8, 0.9 and 1.0 V and report the worst. The end-of-hold
error is judged on the value that the next stage captures when PH2E falls.

With fast devices at 1.7 V, which the supply range takes in, signoff/genfold_lowv.toml holds the
step benches to the same limits at 125 C and at -40 C: the output common-mode error is at most 21.7
mV (125 C, 5 MS/s) and the end-of-hold error at most 0.097 % (125 C, 5 MS/s, -FS to +FS).

The skewed corners (sf and fs, -40 C at 1.7 V and 125 C at 1.9 V) hold L, gain, hysteresis and the
headroom rows in signoff/genfold_skew.toml: L at most 0.775 (sf_hot, swing end, 5 MS/s), gain at
least 72.6 dB (fs_hot, 1.25 MS/s) and hysteresis at most 0.026 mV (sf_hot), except the M3/M4 headroom
at fs_cold and 5 MS/s (-24.0 mV).

The rows still open, with their figures, are in signoff/pending. M4 is in triode at the top of the
swing at ss_hot (and at fs_cold), because the diode that sets the cascode gates spends the room on
M5. That compression is the largest term of the worst end-of-hold error (`make split`, W1 in
doc/design_review.rst, 0.045 % of 0.090 % at ss_hot on the circuit of commit 60b242c), and every
sizing that gives M4 its room sends the loop gain at the swing ends past 1.2 (doc/failures.rst, with
three attempts and a review in doc/design_review.rst). The time constant of the positive-feedback
node is 156 ns at ss_hot against a budget of 12 ns. With skewed devices, the output common-mode
error misses 30 mV at two crossings (36.5 mV at the worst) and the DC gain with fs devices at 125 C
and 1.7 V is 71.0 dB (doc/crossings.rst). The drawn sampling network is not built
yet.

The drawn core measures 57.9 um by 671.6 um (38,870 um2). The extracted core against the schematic,
in runs of the same benches with `signoff sim` and `signoff sim --schematic` on commit da63a36 (the
extracted figures are those of `make signoff` above):

| figure | schematic, tt | extracted, tt | schematic, worst | extracted, worst |
|---|---|---|---|---|
| DC gain, 5 MS/s | 75.5 dB | 75.8 dB | 73.8 dB (ss_hot) | 73.1 dB (ss_hot) |
| L at the swing ends, 1.25 MS/s | 0.539 | 0.542 | no figure (ff_cold) | 0.642 (ff_cold) |
| phase margin, hold, 5 MS/s | 66.0 deg | 63.4 deg | 63.5 deg (ff_hot) | 60.2 deg (ff_hot) |
| end-of-hold error, -FS to +FS, 5 MS/s | 0.006 % | 0.018 % | 0.049 % (ss_hot) | 0.084 % (ss_hot) |

On the schematic at ff_cold, ota_pf's operating point fails under KLU, the solver that the bench runs
since the extracted core's tau readings needed it, so that cell has no figure.

![The drawn core](doc/genfold_core_layout.png)

## Using it

You need the SKY130A kit under $PDK_ROOT, xschem, ngspice, Magic, Icarus Verilog (iverilog and vvp),
tclsh with tcllib, and `signoff`, the project's sign-off tool. Only a run of `signoff` whose last line is SIGNOFF PASS is signed off. A
last line of SIGNOFF OPEN means that everything that failed is on the pending list, signoff/pending.

Run the whole circuit at typical and 5 MS/s, printing each held value against its input:

    make main

Run everything that CI runs (netlists from the schematics, the layout, the project's own tests, then
`signoff run` on the skewed corners, on fast devices at 1.7 V, on the drawn core and on the whole
configuration, the latter last):

    make check

On the 8-core machine of this project's kind that built it, a fresh-clone CI run of commit d68b62a,
with an empty HOME, took 14.6 min and 54.2 CPU minutes (the user time of `time bash .ci/run`), with
the machine to itself, and gave the figures above to the last digit. The benches simulate the drawn
core with its identical parallel fingers merged (`make extracted`); on signoff's unmerged extraction
the CI run of commit 54110fa took 67 min and 310 CPU minutes on the same machine, beside other runs. CI's limit is 120 minutes.

Run the model bench at one corner (block decks, the fitted model against the whole circuit's steps,
and the model's SFDR; about two minutes):

    signoff sim signoff/genfold.toml model --corner tt

Two sizing aids run outside CI. `make headroom` runs the OTA's headroom trials on the schematic core
and bias at sixteen corners and prints, for each trial, the gain, the loop gain, the pf node's time
constant and the room of M4, M5 and M7 at the swing ends. `make split` splits the worst end-of-hold
error at ss_hot and tt into its terms (static, compression, the pf node's settling and memory, the
fold-node coupling) on the extracted core.

`make schematics` types the schematics out again after you edit a block description in xschem/src,
and `make layout` draws the core again from the same descriptions. `make layout-png` renews the
layout picture (KLayout's Python module, in $PYTHON_EXE), `make schematic-png` the pictures of the
OTA and CMFB schematics (xschem and rsvg-convert), and `make curves` the datasheet's curves from named
runs at tt and ss_hot and then the schematic pictures (gnuplot, about ten minutes with the model's
run). Each of these installs its
Debian package if it is missing. `make crossings` runs each block's shortest
bench where the specification's ranges cross, outside CI; doc/crossings.rst records the last run.

## Layout of the repository

| path | contents |
|---|---|
| xschem/src/*.tcl | hand-written block descriptions, one block a file, with the reason for each size |
| xschem/*.sch, *.sym | xschem schematics and symbols, written from the descriptions by tools/schgen.tcl |
| layout/ | the Magic script that draws genfold_core from the descriptions, and the picture script |
| spice/genfold_sh.spice | the hand-written top cell |
| benches/ | ngspice testbenches, one for each row group, and the fixtures that they include; benches/model holds the model bench's block decks |
| meas/ | measurement scripts that the benches' post steps run, and the spectrum measurement |
| model/ | the real-number model and its testbench, the model bench and its parameter fits |
| tools/ | the schematic writer, the netlist variant writer for the known-answer bench, the finger merge of the extracted core, and the curve scripts with their tests |
| tests/ | tests of the measurement scripts and writers, and the planted faults |
| signoff/ | the sign-off configurations (the specification's, the skewed corners', fast devices at 1.7 V and the drawn core's, with shared parts in signoff/include), the locked limits (exact copies) and the pending list |
| checks/ | the configurations, decks and scripts that `make crossings`, `make curves`, `make split` and `make headroom` run, outside CI |
| doc/ | the datasheet with its curves and pictures, the design review table, the design failures and the crossings |
