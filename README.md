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
           +------------+                                 | clock gate, flops on|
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
| IBIAS | input | 10 uA at tt into the pin, a fixed voltage over an rppd resistor; pulled to VDDA inside the IP while PD is high |
| DOUT | output | bitstream, changes after the falling CLK edge, low in power-down |

The bias source must be quiet: the sign-off benches feed IBIAS from a reference
with 1.1 pA/rtHz in band at ss_125, and DAC1's noise estimate below assumes it.

## Results

Every figure in this section comes from one sign-off run, `make check` through
.ci/run on a clean clone of commit e5b02d5 (report in
build/signoff/ishwake/report.json), unless a bench is named as run by hand. OTA1
runs as drawn: Magic's extraction of build/layout/ota1.gds, reduced by
layout/merge.py. The other blocks are schematics with estimated wire capacitance,
and the kit's standard cells carry the capacitance of their own layout.

| row | limit | worst | at | range over the corners |
|---|---|---|---|---|
| function_typical: sine-fit SINAD of the decimated stream (typ) | >= 30 dB | 42.97 dB | tt | tt only |
| wake: density step between the two windows from 2 us (wake) | <= 0.02 | 0.0039 | tt | 0 to 0.0039 |
| function_every_corner: density error at +0.25 FS (wake) | <= 0.03 | 0.0039 | ss_125 | 0 to 0.0039 |
| active_power (wake) | <= 2.0 mW | 1.25 mW | tt | tt only (0.96 to 1.63 mW elsewhere, not judged) |
| powerdown_current (pd) | <= 10 uA | 2.47 uA | ff_125 | ff_125 only |
| offset: mean +/- 3 sigma of 20 samples (offset) | <= 12 mV | -3.64 to +2.91 mV | tt | tt only (sigma 1.09 mV, samples -2.38 to +1.30 mV) |
| ota1_phase_margin (ota1_loop) | >= 55 deg | 57.5 deg | ff_m40 | 57.5 to 69.7 deg |
| ota1_cmfb_phase_margin (ota1_loop) | >= 45 deg | 120.8 deg | ss_125 | 120.8 to 136.9 deg |
| ota1_gain over +/-0.5 V out (ota1_gain) | >= 55 dB | 67.2 dB | ss_m40 | ss_m40 only |
| ota2_phase_margin (ota2_loop) | >= 45 deg | 56.7 deg | ff_125 | 56.7 to 66.6 deg |
| ota2_cmfb_phase_margin (ota2_loop) | >= 45 deg | 69.5 deg | ff_m40 | 69.5 to 74.8 deg |

The sign-off verdict is `SIGNOFF OPEN`: the rows of the model, the model
agreement, the test-mode logic and its flow are not built yet and stand in
signoff/pending.

The project's own configuration adds rows on the loop coefficients that the model
will take from the blocks, with the plan's budgets as limits:

| row | limit | worst | at | range over the corners |
|---|---|---|---|---|
| ota2_direct_step: step at T/2 over I2 Rz (ota2_step) | 0.95 to 1.05 | 0.963 | ff_125 | 0.963 to 1.036 |
| ota2_ramp: slope over I2/C2 (ota2_step) | 0.95 to 1.05 | 1.026 | ff_125 | 0.979 to 1.026 |
| full_scale: 4 I1 Rin (dac_scale) | 0.98 to 1.02 Vpp | 0.982 Vpp | ss_125 | 0.982 to 1.017 Vpp |
| dac_ratio: I2/I1 (dac_scale) | 0.1659 to 0.1761 | 0.1744 | ss_125 | 0.1734 to 0.1744 |
| dac1_transition_symmetry, over I1 T (dac_isi) | <= 3e-4 | 2.3e-5 | ff_125 | 4.7e-6 to 2.3e-5 |
| dac1_noise: in-band estimate as the bit folds it (dac_noise) | <= 45 nV/rtHz | 41.0 nV/rtHz | ss_125 | ss_125 only |
| input_noise: DAC1 with Rin and OTA1 (dac_noise) | <= 55 nV/rtHz | 53.9 nV/rtHz | ss_125 | ss_125 only |

### OTA1 before and after extraction

The rows that name OTA1, on its schematic (`signoff sim signoff/ishwake.toml
ota1_loop ota1_gain wake --schematic`, by hand at commit bba9333, whose circuits
and benches are those of e5b02d5) and on its extraction (the sign-off run):

| corner | ota1_phase_margin (deg) | ota1_cmfb_phase_margin (deg) | wake density step |
|---|---|---|---|
| tt | 66.5 / 64.8 | 141.4 / 128.9 | 0 / 0.0039 |
| ss_m40 | 69.3 / 67.4 | 141.5 / 129.2 | stopped / 0.0039 |
| ss_125 | 71.2 / 69.7 | 128.5 / 120.8 | 0.0039 / 0.0039 |
| ff_m40 | 59.3 / 57.5 | 137.7 / 136.9 | 0.0039 / 0 |
| ff_125 | 64.8 / 63.3 | 136.9 / 125.8 | 0.0039 / 0.0039 |

Each cell reads schematic / extracted. ota1_gain at ss_m40 is 67.18 dB on the
schematic and 67.20 dB extracted. Extraction costs OTA1 1.5 to 1.9 deg of phase
margin and up to 13 deg of common-mode margin. The schematic wake run at ss_m40
stopped with a time step too small at 13.78 us (see the design notes), so it gave
no figure.

OTA1 is drawn in 153.4 um by 148.6 um (22,795 um2). `signoff run
signoff/ota1.toml` holds it to zero DRC errors, an LVS match and a phase margin
of at least 55 deg on its own at five corners (58.1 deg at ff_m40 up to 69.9 deg
at ss_125 in the CI run), and catches both of its planted faults.

![OTA1 layout](doc/ota1_layout.png)

### Overload and crossed corners

`make overload` runs the whole modulator at ff_m40, where the loop filter is
fastest (k = 0.80), with 1.2 FS for 200 clocks and then +0.25 FS. At commit
bba9333 the 64-clock density was back within 0.02 of 0.625 eight clocks after
the step and read 0.625 afterwards. Both integrators peaked at 1.31 V
differential, which puts each output within a few mV of a rail at 1.32 V, so
both clipped and recovered. The run took 2.25 CPU seconds a clock.

`make crossed` ran each block's shortest bench at nine crossed corners (slow
transistors against low-R, low-C passives, fast ones against high, fast at
1.08 V and 125 C, and sf and fs). Every row was met after OTA1's common-mode
capacitors were doubled. doc/design_notes.rst holds the table.

## Getting started

A fresh machine needs ngspice, Magic, KLayout, the IHP SG13G2 kit under
`$PDK_ROOT` and the `signoff` command on the PATH. The Makefile does the rest (a
Python virtual environment with numpy and pytest, from requirements.txt):

| target | what it does |
|---|---|
| `make layout` | draws OTA1 with Magic into build/layout/ota1.gds |
| `make extract` | extracts OTA1 and reduces the netlist into build/extracted |
| `make typ` | the whole modulator at tt with a -6 dBFS sine |
| `make wake CORNER=ss_m40` | the wake-up bench at one corner; `make corners` runs all five |
| `make overload` | overload and recovery at ff_m40, not in CI |
| `make crossed` | every block bench at the crossed corners, not in CI |
| `make test` | the unit tests of the measurement code and the netlist reduction |
| `make check` | tests, then every sign-off configuration, then the open items |

`signoff sim signoff/ishwake.toml BENCH --corner CORNER` runs any bench at one
corner.

## Sign-off

The project needs `signoff`, the sign-off command of this design flow (`signoff
help`). It runs the project's benches at every corner and the mismatch samples, and
holds each figure to the locked limits in signoff/ishwake.limits.toml, an unchanged
copy of the specification's rows. Only a run whose last line is `SIGNOFF PASS` is
signed off. While rows are open the last line is `SIGNOFF OPEN`, and the open rows
are those in signoff/pending.

## CI time

CI runs `make check` through .ci/run. At commit e5b02d5 on a clean clone with 8
cores, `make check` took 23.1 minutes and 9,442 CPU seconds (user), with the
layout, the extraction and OTA1's own sign-off included. Its 27 whole-modulator
runs (wake, typ, offset and pd) simulated 4,521 clocks with no stop, although a
stop is still possible (signoff/pending). Wake, typ and offset took 8,926 CPU
seconds of that, at 1.7 to 2.6 CPU seconds a clock. On a quiet machine 128
clocks of the typ bench took 1.95 CPU seconds a clock. With 2 cores the
estimate is about 80 minutes, under the 120 minutes that CI allows. The aims of
1.3 CPU seconds a clock and 7,000 CPU seconds are not met, and signoff/pending
says so.

## Repository

| folder | contents |
|---|---|
| circuits | one SPICE subcircuit a block: bias, ota1, ota2, comparator, dac, clocking (leaf cells), int1, int2 and ishwake above them |
| layout | OTA1's Magic script, the EXTBlock fix-up, the netlist reduction and the plot generator |
| benches | ngspice decks, one a bench, the harness and reference they share, and the crossed corners |
| measure | Python measurements: bitstream density, sinc3 decimation, sine-fit SINAD, offset, overload, phase margin |
| signoff | the sign-off configurations, the locked limits and the pending list |
| tests | pytest tests of the measurements and the reduction, their cases, and planted faults |
| doc | design review, design notes and the layout plot |
