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

Every figure below is from the schematic (transistors with estimated wire loads;
nothing is drawn yet), from `signoff sim signoff/ishwake.toml BENCH --corner CORNER`
and from the sign-off run `signoff run signoff/ishwake.toml`, whose report is in
build/signoff/ishwake/. The whole-modulator runs are transient simulations of every
block on transistors.

| row | limit | result | run |
|---|---|---|---|
| function_typical (typ.sine_sinad_db) | >= 30 dB | 43.3 dB at tt | typ, tt, schematic |
| wake (wake.density_step) | <= 0.02 | 0 at tt | wake, tt, schematic |
| function_every_corner (wake.density_error) | <= 0.03 | 0.012 at tt | wake, tt, schematic |
| active_power (wake.power_mw) | <= 2.0 mW | 1.39 mW at tt | wake, tt, schematic |
| powerdown_current (pd.current_ua) | <= 10 uA | 1.58 uA at ff_125 | pd, ff_125, schematic |
| ota1_phase_margin (ota1_loop.pm_deg) | >= 55 deg | 68.5 deg at tt, 58.7 deg at ff_m40 | ota1_loop, schematic |
| ota1_cmfb_phase_margin | >= 45 deg | 142 deg at tt | ota1_loop, schematic |
| ota1_gain (ota1_gain.gain_min_db) | >= 55 dB | 67.2 dB at ss_m40 | ota1_gain, schematic |
| ota2_phase_margin (ota2_loop.pm_deg) | >= 45 deg | 61.3 deg at tt | ota2_loop, schematic |
| ota2_cmfb_phase_margin | >= 45 deg | not met, see signoff/pending | ota2_loop, schematic |

The rows at every corner, the offset row and the open items are printed by
`make check`. signoff/pending lists each row that is not met or not built, with its
best figure and the reason.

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

CI runs `make check` through .ci/run. A whole-modulator transient costs about 1.1
to 1.2 CPU seconds per clock at tt, and each run prints `cpu_s_per_clock`. The
sign-off run simulates about 8,300 clocks (wake at five corners, typ, twenty offset
samples) plus short benches, and signoff spreads the runs over the cores.

## Repository

| folder | contents |
|---|---|
| circuits | one SPICE subcircuit a block: bias, ota1, ota2, comparator, dac, clocking (leaf cells), int1, int2 and ishwake above them |
| benches | ngspice decks, one a bench, and the harness and reference they share |
| measure | Python measurements: bitstream density, sinc3 decimation, sine-fit SINAD, offset, phase margin |
| signoff | the sign-off configuration, the locked limits and the pending list |
| tests | pytest tests of the measurements, their cases, and planted faults |
| doc | design review and design notes |
