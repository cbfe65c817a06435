# Ishwake

Ishwake is a duty-cycled, second-order, continuous-time delta-sigma modulator for
IHP SG13G2, built for an automotive sensor interface that powers the converter only
when a sample is due. Its main figure is a valid bitstream 2 us after power-down is
released. It converts a 1.0 Vpp differential input at a 32 MHz clock over a 250 kHz
band (OSR 64) into a 1-bit stream, from 1.08 to 1.32 V and -40 to 125 C, with
sg13_lv devices only. The clock and a 10 uA bias reference come from outside the IP.

The loop is a feedback (CIFB) structure with a local resonator. Both current DACs
take the bit retimed on the falling clock edge, half a cycle after the comparator.
The half cycle of excess loop delay is cancelled by a resistor Rz in series with the
second integrating capacitor: DAC2's current steps the second integrator's output by
I2 Rz, which is the direct path that the delay needs, so no third DAC is used.

```
            IBIAS   PD                                        CLK
              |      |                                         |
           +--v------v--+   currents, VCM, power-down     +----v----------------+
           |    bias    |-------------------------------->| clocking            |
           +------------+                                 | clock gate, flop on |
                 +-------------[ Rg ]-------------+       | CLK fall, drivers   |
                 |                                |       +----+-----------+----+
  INP -- Rin ----+-[ C1 ]--+        +-[ C2 ][Rz||Cf ]-+        |           |
                 |         |        |                  |  +----v------+    |
                 +-| OTA1 |+--R2----+-| OTA2 |---------+->| StrongARM |    +--> DOUT
  INN -- Rin ----+  (int1)          |   (int2)            | SR latch  |    |
                 ^                  ^                     +-----------+    |
                 | DAC1 (I1)        | DAC2 (I2)                            |
                 +------------------+------------ retimed bit -------------+
```

## Pins

| pin | direction | function |
|---|---|---|
| VDDA, VSSA | supply | analog supply, 1.08 to 1.32 V |
| VDDD, VSSD | supply | comparator and clocking supply, equal to VDDA |
| INP, INN | input | differential input, 1.0 Vpp full scale at VDDA/2 common mode |
| CLK | input | 32 MHz clock; it may keep running in power-down |
| PD | input | power-down, active high |
| IBIAS | input | 10 uA at tt into the pin, a fixed voltage over an rppd resistor |
| DOUT | output | bitstream, changes after the falling CLK edge, low in power-down |

## Results

Every figure below is from the schematic: transistors with estimated wire loads,
since nothing is drawn yet. They come from the sign-off run that `make check`
starts (`signoff run signoff/ishwake.toml`, report in build/signoff/ishwake/), on
a clean clone, except where a bench is named as run by hand with
`signoff sim signoff/ishwake.toml BENCH --corner CORNER`. The whole-modulator
benches are transient runs of every block on transistors.

| row | limit | worst | at | other corners |
|---|---|---|---|---|
| function_typical, SINAD of the decimated stream (typ) | >= 30 dB | 45.6 dB | tt | tt only |
| wake, density step between the two windows (wake) | <= 0.02 | 0.0039 | ss_125 | 0 to 0.0039 |
| function_every_corner, density error at +0.25 FS (wake) | <= 0.03 | 0.0195 | ff_m40 | 0.0039 to 0.0195 |
| active_power (wake) | <= 2.0 mW | 1.41 mW | tt | tt only (1.93 mW at ff_125, not judged) |
| powerdown_current (pd) | <= 10 uA | 1.53 uA | ff_125 | ff_125 only |
| offset, 3 sigma of 20 samples (offset) | <= 12 mV | 2.47 mV (samples -1.88 to +2.47 mV) | tt | tt only |
| ota1_phase_margin (ota1_loop) | >= 55 deg | 58.8 deg | ff_m40 | up to 73.5 deg |
| ota1_cmfb_phase_margin (ota1_loop) | >= 45 deg | 124 deg | ss_125 | up to 142 deg |
| ota1_gain over +/-0.5 V out (ota1_gain) | >= 55 dB | 67.2 dB | ss_m40 | ss_m40 only |
| ota2_phase_margin (ota2_loop) | >= 45 deg | 56.5 deg | ff_125 | up to 61.9 deg |
| ota2_cmfb_phase_margin (ota2_loop) | >= 45 deg | 96.9 deg | ff_m40 | up to 113 deg |

The first integrator peaks at 0.453 V differential in the typ run. The rows of the
model, the model agreement, the test-mode logic and its flow are not built yet
and stand in signoff/pending, so the sign-off verdict is `SIGNOFF OPEN`.

Figures that no row judges, from benches run by hand at the corners named:

| figure | value | bench |
|---|---|---|
| DAC1 noise with its bias chain, input-referred, 1 kHz to 250 kHz | 220 nV/rtHz at ss_125, 224 at ss_m40 (budget 45) | dac_noise |
| DAC1 alone | 36 nV/rtHz at ss_125 | dac_noise |
| OTA2 output at T/4 after a DAC2 step, as a share of I2 Rz | 0.69 at tt (aim 0.98 to 1.02) | ota2_step |
| comparator decision for 1 mV (0.1 mV) | 1.95 ns (2.44 ns) at ss_m40, with the 2 to 5 fF wire estimates | slicer |

The design notes (doc/design_notes.rst) say which of these are open and why.

## Getting started

A fresh machine needs ngspice, the IHP SG13G2 kit under `$PDK_ROOT` and the
`signoff` command on the PATH. The two commands below do all the remaining set-up
(a Python virtual environment with numpy and pytest, from requirements.txt):

```
make typ      # the whole modulator at typical, -6 dBFS sine, prints its figures
make check    # unit tests, signoff run on every configuration, open items
```

`make wake CORNER=ss_m40` runs the wake-up bench at one corner and `make corners`
runs it at all five. `signoff sim signoff/ishwake.toml BENCH --corner CORNER` runs
any bench at one corner.

## Sign-off

The project needs `signoff`, the sign-off command of this design flow (`signoff
help`). It runs the project's benches at every corner and the mismatch samples, and
holds each figure to the locked limits in signoff/ishwake.limits.toml, an unchanged
copy of the specification's rows. Only a run whose last line is `SIGNOFF PASS` is
signed off. While rows are open the last line is `SIGNOFF OPEN`, and the open rows
are those in signoff/pending.

## CI time

CI runs `make check` through .ci/run. Each whole-modulator run prints
`cpu_s_per_clock`, about 2.5 to 2.7 CPU seconds per clock at reltol 1e-4. The
sign-off run simulates about 8,500 clocks (wake at five corners, typ, twenty
offset samples and pd) plus short AC benches, and signoff spreads the runs over
the cores. On 8 cores .ci/run took 41 minutes. Its simulations added up to
18,400 CPU seconds, so on 2 cores the estimate is about 155 minutes, which is past
the 120 minutes that CI allows. Bringing the 2-core time under that limit is open.

## Repository

| folder | contents |
|---|---|
| circuits | one SPICE subcircuit a block: bias, ota1, ota2, comparator, dac, clocking (leaf cells), int1, int2 and ishwake above them |
| benches | ngspice decks, one a bench, and the harness and reference they share |
| measure | Python measurements: bitstream density, sinc3 decimation, sine-fit SINAD, offset, phase margin |
| signoff | the sign-off configuration, the locked limits and the pending list |
| tests | pytest tests of the measurements, their cases, and planted faults |
| doc | design review and design notes |
