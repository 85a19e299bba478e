# Genfold

Genfold is a fully differential flip-around sample-and-hold for the input of a 10-bit converter, built
in SKY130 from 1.8 V devices. Two 1 pF MIM capacitors sample a 1.6 Vpp differential input while CLK is
high and are flipped around the amplifier while CLK is low. The amplifier is a folded-cascode OTA
whose DC gain is raised by cross-coupled positive feedback onto its PMOS cascode gates: small
common-gate devices sense each output through its NMOS cascode and drive the opposite side's cascode
gate through a PMOS diode. The IP runs at 5 MS/s or 1.25 MS/s (RATE pin) from 1.7 to 1.9 V over
-40 to 125 C.

This is a first cut at transistor level. Every block is drawn as a schematic and the whole circuit
works at the typical corner. The layout, the real-number model and the corners are still open, and
signoff/pending lists every row that is not met yet.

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
                              --> PH2E PH2EB (pins, the next stage's sampling phase)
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
| RATE | static mode pin (1 selects 5 MS/s, 0 selects 1.25 MS/s at a quarter of the bias) |
| PH2E, PH2EB | the next stage's sampling phase and its complement |

The next stage must sample on the falling edge of PH2E. PH2E is high only inside the hold phase and
falls 0.49 to 0.91 ns before S2 opens and S4 shorts the outputs (clk bench at ff_cold and ss_cold), so
the output is still held when the next stage takes it.

## Results at typical

All figures come from the schematic (no layout is drawn yet), at tt, 1.8 V and 27 C, from the run
named beside each. The limits are the specification's.

| figure | value | limit | run |
|---|---|---|---|
| staircase error, worst of nine levels, 5 MS/s | 0.033 % | 0.1 % | sh_levels |
| end-of-hold error, -FS to +FS step, 5 MS/s | 0.040 % | 0.1 % | sh_5m |
| end-of-hold error, +FS to -FS step, 5 MS/s | 0.030 % | 0.1 % | sh_5m |
| end-of-hold error, -FS to +FS step, 1.25 MS/s | 0.029 % | 0.1 % | sh_1m25 |
| end-of-hold error, +FS to -FS step, 1.25 MS/s | 0.030 % | 0.1 % | sh_1m25 |
| output common-mode error in hold, 5 MS/s | 39.6 mV | 30 mV | sh_5m |
| output common-mode error in hold, 1.25 MS/s | 45.3 mV | 30 mV | sh_1m25 |
| supply current, 5 MS/s | 0.172 mA | 1.2 mA | sh_5m |
| supply current, 1.25 MS/s | 0.045 mA | 0.35 mA | sh_1m25 |
| output offset, 5 MS/s | 0.085 mV | reported | sh_5m |
| start-up, 5 MS/s | 3.40 us | 10 us | start_5m |

The step benches run each full-scale step at input common modes of 0.8, 0.9 and 1.0 V and report the
worst. The end-of-hold error is judged on the value that the next stage captures when PH2E falls.

## Using it

You need the SKY130A kit under $PDK_ROOT, xschem, ngspice, tclsh with tcllib, and `signoff`, the
project's sign-off tool. Only a run of `signoff` whose last line is SIGNOFF PASS is signed off. A last
line of SIGNOFF OPEN means that everything that failed is on the pending list, signoff/pending.

Run the whole circuit at typical and 5 MS/s, printing each held value against its input:

    make main

Run everything that CI runs (netlists from the schematics, the project's own tests, then `signoff run`
on the whole configuration):

    make check

`make schematics` types the schematics out again after you edit a block description in xschem/src.

## Layout of the repository

| path | contents |
|---|---|
| xschem/src/*.tcl | hand-written block descriptions, one block a file, with the reason for each size |
| xschem/*.sch, *.sym | xschem schematics and symbols, written from the descriptions by tools/schgen.tcl |
| spice/genfold_sh.spice | the hand-written top cell |
| benches/ | ngspice testbenches, one for each row group |
| meas/ | measurement scripts that the benches' post steps run |
| tests/ | tests of the measurement scripts and the schematic writer |
| signoff/ | the sign-off configuration, the locked limits (an exact copy) and the pending list |
| doc/ | the design review table and the design failures |
