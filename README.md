# Genfold

Genfold is a fully differential flip-around sample-and-hold for the input of a 10-bit converter, built
in SKY130 from 1.8 V devices. Two 1 pF MIM capacitors sample a 1.6 Vpp differential input while CLK is
high and are flipped around the amplifier while CLK is low. The amplifier is a folded-cascode OTA
whose DC gain is raised by cross-coupled positive feedback onto its PMOS cascode gates: small
common-gate devices sense each output through its NMOS cascode and drive the opposite side's cascode
gate through a PMOS diode. The IP runs at 5 MS/s or 1.25 MS/s (RATE pin) from 1.7 to 1.9 V over
-40 to 125 C.

This is a first cut at transistor level. Every block is drawn as a schematic and the whole circuit
works at the typical corner. The layout and the real-number model are not built yet, a few rows still
miss at some corners, and signoff/pending lists every row that is not met yet.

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
falls 0.52 to 0.95 ns before S2 opens and S4 shorts the outputs (clk bench at ff_cold and ss_cold), so
the output is still held when the next stage takes it.

## Results at typical

All figures come from the schematic (no layout is drawn yet), at tt, 1.8 V and 27 C, from the bench
named beside each in the run `signoff run signoff/genfold.toml`. The limits are the specification's.

| figure | 5 MS/s | 1.25 MS/s | limit | bench |
|---|---|---|---|---|
| staircase error, worst of nine levels | 0.0094 % | | 0.1 % | sh_levels |
| end-of-hold error, -FS to +FS step | 0.0092 % | 0.0069 % | 0.1 % | sh_5m, sh_1m25 |
| end-of-hold error, +FS to -FS step | 0.0186 % | 0.0100 % | 0.1 % | sh_5m, sh_1m25 |
| output common-mode error in hold | 22.7 mV | 21.6 mV | 30 mV | sh_5m, sh_1m25 |
| supply current | 0.249 mA | 0.063 mA | 1.2 mA, 0.35 mA | sh_5m, sh_1m25 |
| output offset | 0.076 mV | 0.029 mV | reported | sh_5m, sh_1m25 |
| DC gain at mid-scale | 76.7 dB | 73.6 dB | 72 dB | ota_dc |
| hysteresis of the DC sweep | 0.0002 mV | 0.0002 mV | 1 mV | ota_dc |
| pf loop gain L, mid-scale | 0.696 | 0.607 | 0.9 | ota_pf |
| pf loop gain L, Vod = +/-0.8 V | 0.465 | 0.673 | 0.9 | ota_pf |
| phase margin, hold | 76.7 deg | 79.4 deg | 55 deg | hold_pm |
| phase margin, common mode (lower of PH1 and PH2) | 82.3 deg | 81.9 deg | 45 deg | cm_pm |
| held noise, estimate, 27 C and 125 C | 173, 204 uV | 161, 188 uV | 250 uV | noise |
| start-up from a supply ramp | 2.0 us | 7.8 us | 10 us, 20 us | start_5m, start_1m25 |

The step benches run each full-scale step at input common modes of 0.8, 0.9 and 1.0 V and report the
worst. The end-of-hold error is judged on the value that the next stage captures when PH2E falls.

Every transistor row is also run at ss_cold, ss_hot, ff_cold and ff_hot, and the gain and loop-gain
rows at 16 mismatch samples. The rows not met at every corner are listed with their figures in
signoff/pending: the gain at 1.25 MS/s (70.9 dB at ss_cold), the common-mode error (up to 39 mV at
the hot corners) and, through it, start-up at ff_hot. A second configuration,
signoff/genfold_skew.toml, holds the loop gain, hysteresis and gain to the same limits at the kit's
skewed sf and fs corners, where L at the swing ends reaches 1.01 at fs_hot and 1.25 MS/s.

## Using it

You need the SKY130A kit under $PDK_ROOT, xschem, ngspice, tclsh with tcllib, and `signoff`, the
project's sign-off tool. Only a run of `signoff` whose last line is SIGNOFF PASS is signed off. A last
line of SIGNOFF OPEN means that everything that failed is on the pending list, signoff/pending.

Run the whole circuit at typical and 5 MS/s, printing each held value against its input:

    make main

Run everything that CI runs (netlists from the schematics, the project's own tests, then `signoff run`
on the skewed-corner configuration and on the whole configuration, the latter last):

    make check

`make schematics` types the schematics out again after you edit a block description in xschem/src.

## Layout of the repository

| path | contents |
|---|---|
| xschem/src/*.tcl | hand-written block descriptions, one block a file, with the reason for each size |
| xschem/*.sch, *.sym | xschem schematics and symbols, written from the descriptions by tools/schgen.tcl |
| spice/genfold_sh.spice | the hand-written top cell |
| benches/ | ngspice testbenches, one for each row group, and the fixtures that they include |
| meas/ | measurement scripts that the benches' post steps run |
| tests/ | tests of the measurement scripts and the schematic writer |
| signoff/ | the sign-off configurations (the specification's and the skewed corners', with the part they share in signoff/include), the locked limits (an exact copy) and the pending list |
| doc/ | the design review table and the design failures |
