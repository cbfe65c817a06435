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

The bias source must be quiet. Every bench feeds IBIAS from the same transistor
reference (benches/reference.inc), with 1.1 pA/rtHz in band at ss_125, and
DAC1's noise estimate below assumes it.

A test-mode counter (rtl/ishwake_test.sv) sits beside the modulator on DOUT.
doc/datasheet.rst gives its ports and the whole datasheet.

## Results

Every figure in this section comes from one sign-off run, `make check` through
.ci/run on a clean clone of commit ee2a800 (report in
build/signoff/ishwake/report.json), unless a run is named as made by hand. Two
later clean-clone runs, at 17e3d9f (signoff at seven jobs) and at fb7c4f0 (the
last code change), gave every figure of the specification's table again to the
last digit. OTA1
runs as drawn: Magic's extraction of build/layout/ota1.gds, reduced by
layout/merge.py. The other blocks are schematics with estimated wire capacitance,
and the kit's standard cells carry the capacitance of their own layout. Rows on
the model come from the real-number model with parameters from that run's block
simulations at the same corner.

| row | limit | worst | at | margin | source |
|---|---|---|---|---|---|
| wake: density step between the windows from 2 us after PD falls, +0.25 FS | <= 0.02 | 0.0078 | tt, ff_m40 | 0.012 | transistors, OTA1 extracted |
| function_every_corner: second window against 0.625 | <= 0.03 | 0.0078 | ff_m40 | 0.022 | transistors, OTA1 extracted |
| function_typical: sine-fit SINAD, -6 dBFS, 512 clocks | >= 30 dB | 39.08 dB | tt | 9.08 dB | transistors, OTA1 extracted |
| active_power | <= 2.0 mW | 1.25 mW | tt | 0.75 mW | transistors, OTA1 extracted |
| powerdown_current | <= 10 uA | 2.51 uA | ff_125 | 7.49 uA | transistors, OTA1 extracted |
| offset: mean +/- 3 sigma, 20 samples | <= 12 mV | -3.72 to +2.74 mV | tt | 8.28 mV | transistors with mismatch |
| ota1_phase_margin | >= 55 deg | 57.5 deg | ff_m40 | 2.5 deg | OTA1 extracted, in its integrator |
| ota1_cmfb_phase_margin | >= 45 deg | 120.8 deg | ss_125 | 75.8 deg | OTA1 extracted, in its integrator |
| ota1_gain over +/-0.5 V out | >= 55 dB | 67.2 dB | ss_m40 | 12.2 dB | OTA1 extracted, R2 load |
| ota2_phase_margin | >= 45 deg | 56.7 deg | ff_125 | 11.7 deg | schematic, in its integrator |
| ota2_cmfb_phase_margin | >= 45 deg | 69.5 deg | ff_m40 | 24.5 deg | schematic, in its integrator |
| sndr: -6 dBFS in 250 kHz, worst of three tones | >= 68 dB | 70.9 dB | ss_m40 | 2.9 dB | model, parameters from the corner's block runs |
| model_agreement: 512-clock density at -0.5, 0, +0.5 FS | <= 0.02 | 0.0020 | tt | 0.018 | transistors against the model |
| logic_bench: failures | 0 | 0 | tt | met | Icarus, RTL around the model |
| logic_checks: compared counts | >= 4 | 8 | tt | 4 | Icarus, RTL around the model |
| logic_reset: unknown outputs after reset | 0 | 0 | tt | met | Icarus, RTL |
| flow_routing: router violations | 0 | 0 | slow, fast | met | OpenROAD flow, routed |
| flow_derate | 5 % | 5 % | slow, fast | met | OpenROAD flow, read back |
| flow_setup_slow | >= 0 ns | 11.80 ns | slow | 11.80 ns | OpenSTA, routed, 5 % derate |
| flow_hold_slow | >= 0 ns | 0.435 ns | slow | 0.435 ns | OpenSTA, routed, 5 % derate |
| flow_setup_fast | >= 0 ns | 12.87 ns | fast | 12.87 ns | OpenSTA, routed, 5 % derate |
| flow_hold_fast | >= 0 ns | 0.183 ns | fast | 0.183 ns | OpenSTA, routed, 5 % derate |
| sndr_stretch | >= 72 dB | 62.4 dB | ff_m40 | -9.6 dB (missed at every corner, 71.3 at tt) | model |
| msa_stretch: largest stable sine | >= -2 dBFS | -2.5 dBFS | ff_125 | -0.5 dB (missed at ff_125 only) | model |

The typ SINAD read 42.97 dB in the run at e5fa6e7, with a 0.5 ns step and a
kit flop on DOUT. The same deck with the present harness at a 0.5 ns step gave
40.01 dB (by hand), and moving the first sample by up to two clocks moves each
record's figure by 1 to 2 dB, so the difference is mostly the record's bit
pattern, which parts from the earlier one after clock 27 (design notes,
Benches).

The sign-off verdict is `SIGNOFF PASS`. Every row of the specification is met, and the stretch rows, which gate nothing, are missed: the model reaches 71.3 dB at tt and 62.4 to 63.2 dB at the fast corners against 72 dB, and its MSA is -2.5 dBFS at ff_125. signoff/pending lists them with the CPU time and the time-step stops. OTA1's own configuration also gives `SIGNOFF PASS`, and the run caught all five planted faults (three in this configuration, two in OTA1's).

The project's own configuration adds rows on the loop coefficients that the model
takes from the blocks, with the plan's budgets as limits:

| row | limit | worst | at | margin | source |
|---|---|---|---|---|---|
| ota2_direct_step: step at T/2 over I2 Rz | 0.95 to 1.05 | 0.963 | ff_125 | 0.013 | schematic |
| ota2_ramp: slope over I2/C2 | 0.95 to 1.05 | 1.026 | ff_125 | 0.024 | schematic |
| full_scale: 4 I1 Rin | 0.98 to 1.02 Vpp | 0.982 Vpp | ss_125 | 0.002 Vpp | schematic |
| dac_ratio: I2/I1 | 0.1659 to 0.1761 | 0.1744 | ss_125 | 0.0017 | schematic |
| dac1_transition_symmetry, over I1 T | <= 3e-4 | 2.3e-5 | ff_125 | 2.8e-4 | schematic |
| dac1_noise: in-band estimate as the bit folds it | <= 45 nV/rtHz | 41.0 nV/rtHz | ss_125 | 4.0 nV/rtHz | schematic, .noise estimate |
| input_noise: DAC1 with Rin and OTA1 | <= 55 nV/rtHz | 53.9 nV/rtHz | ss_125 | 1.1 nV/rtHz | OTA1 extracted, .noise estimate |

### Real-number model

model/ishwake_model.sv steps both integrators 32 times a clock through Rin, C1,
Rg, R2, C2 and Rz at the corner, with single-pole OTAs that clip at their
measured output range, DAC currents for either bit, DAC1's measured charge per
transition, the retiming delay and noise sequences shaped to the .noise
densities. The model bench (benches/model.py) first runs nine block decks at
the same corner (the passives, DAC currents, dac_isi, both OTAs' gain sweeps and
loops, ota2_step and dac_noise), writes params.txt, and runs the model in
Verilator: the worst SNDR of three -6 dBFS tones over 2^16 clocks, and the
largest stable amplitude (MSA), defined in measure/modelrun.py as the last
level of a 0.5 dB sweep from -6 dBFS at which neither integrator reaches its
OTA's range and the SNDR is within 6 dB of the best below it.

| corner | k | SNDR at -6 dBFS (dB) | MSA (dBFS) | int1 peak at -6 / -2 dBFS (V) | int2 peak at -6 / -2 dBFS (V) | OTA1 / OTA2 range (V) |
|---|---|---|---|---|---|---|
| tt | 0.992 | 71.3 | -1.5 | 0.36 / 0.42 | 0.14 / 0.19 | 1.00 / 0.90 |
| ss_m40 | 1.189 | 70.9 | -1.5 | 0.27 / 0.32 | 0.11 / 0.11 | 0.90 / 0.90 |
| ss_125 | 1.224 | 71.2 | -1.5 | 0.26 / 0.30 | 0.11 / 0.10 | 0.80 / 0.79 |
| ff_m40 | 0.797 | 62.4 | -2.0 | 0.70 / 0.75 | 0.37 / 0.74 | 1.00 / 1.00 |
| ff_125 | 0.821 | 63.2 | -2.5 | 0.64 / 0.65 | 0.36 / 0.57 | 1.00 / 0.99 |

A range of 1.00 V is the end of the gain sweep, so the real range is at least that.

A test holds the model against an independent calculation: with noise off,
ideal OTAs and the plan's values (k = 1), its SQNR at -6 dBFS agrees with
pydsm's simulation of the plan's discrete-time equivalent within 1.5 dB (72.9
against 73.1 dB, means of three tones), and with the resonator's sign reversed
the model loses 8.5 dB, so the test can tell.

The agree bench runs the transistors at -0.5, 0 and +0.5 FS for 512 clocks
each, side by side, and the model at the same inputs with the same run's tt
parameters: the densities are 0.2520, 0.5020 and 0.7480 on transistors against 0.2520, 0.5000 and 0.7500 in the model, 0.0020 apart at most (one count in 512), with no run that had to be repeated at the finer step. The bench took 2,800 CPU seconds, block decks and model included.

`make spectrum` runs the whole modulator for 2,048 clocks with a -6 dBFS tone
of 5 cycles (78.125 kHz) at tt and ss_125, and the model on the same tone,
length and window with its noise off. It is not in CI.

| corner | record | second harmonic (dBc) | in-band floor, signal over floor (dB) | SNDR with harmonics (dB) | CPU |
|---|---|---|---|---|---|
| tt | transistors | -90.3 | 75.6 | 66.3 | 3,460 s, 1.66 s a clock |
| tt | model, noise off | -96.3 | 72.7 | 70.2 | under 10 s |
| ss_125 | transistors | -86.5 | 72.4 | 69.4 | 4,350 s, 2.09 s a clock |
| ss_125 | model, noise off | -90.5 | 78.0 | 70.8 | under 10 s |

The second harmonic reads the power in its three FFT bins, floor included.
Neither record shows a second harmonic clearly above its floor, so those bins
read near the floor, which in the tt record scatters from -85 to -102 dBc from
bin to bin. That, not a harmonic, is the 6 dB between model and transistors at
tt, and model and transistors are within 4 dB at ss_125. The floors agree
within 2.9 dB at tt, the transistors being the quieter, but at ss_125 the
transistors' floor is 5.6 dB above the model's. Its cause was not found. The
model leaves out OTA slew and nonlinearity, DAC2's transition charge and the
comparator's decision time, and the difference stays open in signoff/pending.
The bins that the SNDR counts as the third and fourth harmonics (14 to 16) sit
at the band edge, where the shaped quantization noise rises, and they set the
SNDR of the transistor records. Both transistor records predate the harness of
ee2a800 (1 ns step, KLU, DOUT read at the rising edge in place of a bench flop)
and were not run again with it. The tt record was run by hand with a 1 ns step
and the transistor reference. The ss_125 record ran with the harness of e5fa6e7
(0.5 ns step, a bench flop on DOUT) after three earlier
attempts stopped with a time step too small: at 40.4 us on clk (1 ns step), at
12.7 us on the bench reference's diode node (with its level shift made by a
bench source), and at 64.3 us on the IBIAS pin (behavioural reference, gmin
1e-10 S).

### Test-mode logic

The counter passes its self-checking Icarus bench around the model
(tests/logic/tb_count.sv): 8 counts compared at five forced inputs from -0.5 to +0.5 V and in three sequences (TEST raised in power-down with PD released 100 us later, a count aborted by TEST and one aborted by PD), with no failure. The reset test
(tests/logic/tb_reset.sv) finds 0 unknown output bits after reset.
Through the stock OpenROAD flow for ihp-sg13g2 at 32 MHz (flow/), with each
corner timed alone and a 5 % early and late derate on cells and nets:

| figure | slow | fast |
|---|---|---|
| setup slack | 11.80 ns | 12.87 ns |
| hold slack | 0.435 ns | 0.183 ns |

The router reported 0 violations.

### OTA1 before and after extraction

The rows that name OTA1, on its schematic (`signoff sim signoff/ishwake.toml
ota1_loop ota1_gain wake --schematic`, by hand at commit bba9333, whose circuits
and benches are those of e5b02d5, with the 0.5 ns harness and a bench flop) and
on its extraction (the sign-off run at ee2a800, with the 1 ns harness):

| corner | ota1_phase_margin (deg) | ota1_cmfb_phase_margin (deg) | wake density step |
|---|---|---|---|
| tt | 66.5 / 64.8 | 141.4 / 128.9 | 0 / 0.0078 |
| ss_m40 | 69.3 / 67.4 | 141.5 / 129.2 | stopped / 0 |
| ss_125 | 71.2 / 69.7 | 128.5 / 120.8 | 0.0039 / 0.0039 |
| ff_m40 | 59.3 / 57.5 | 137.7 / 136.9 | 0.0039 / 0.0078 |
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
both clipped and recovered. The run took 2.25 CPU seconds a clock. It used the
harness of that commit (0.5 ns step, a bench flop on DOUT) and was not run again
with that of ee2a800.

`make crossed` ran each block's shortest bench at nine crossed corners (slow
transistors against low-R, low-C passives, fast ones against high, fast at
1.08 V and 125 C, and sf and fs). Every row was met after OTA1's common-mode
capacitors were doubled. doc/design_notes.rst holds the table.


## Getting started

A fresh machine needs ngspice, Magic, KLayout, Verilator, Icarus Verilog,
OpenROAD with its flow scripts in `$FLOW_HOME`, the IHP SG13G2 kit under
`$PDK_ROOT`, Debian's libopenblas-dev (pydsm builds against it) and the
`signoff` command on the PATH. The Makefile does the rest (a Python virtual
environment with numpy, scipy, pydsm, matplotlib and pytest, from
requirements.txt):

| target | what it does |
|---|---|
| `make layout` | draws OTA1 with Magic into build/layout/ota1.gds |
| `make extract` | extracts OTA1 and reduces the netlist into build/extracted |
| `make typ` | the whole modulator at tt with a -6 dBFS sine |
| `make wake CORNER=ss_m40` | the wake-up bench at one corner; `make corners` runs all five |
| `make model CORNER=ss_125` | the block decks and the real-number model at one corner |
| `make testmode` | the test-mode logic's Icarus benches and its OpenROAD flow |
| `make spectrum` | the 2,048-clock transistor and model spectra at tt and ss_125, not in CI |
| `make overload` | overload and recovery at ff_m40, not in CI |
| `make crossed` | every block bench at the crossed corners, not in CI |
| `make plots` | the datasheet's curves from the last sign-off run |
| `make test` | the unit tests of the measurement code, the model and the netlist reduction |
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

CI runs `make check` through .ci/run. The last clean-clone run, at commit
fb7c4f0 with an empty HOME on 8 cores (signoff at -j 6), passed in 46.1
minutes, of which make check took 2,763 s, and took 12,557 CPU seconds (user)
with 92 s of system time. Its 30 whole-modulator runs took about 10,600 CPU seconds,
at 1.75 to 2.43 CPU seconds a clock, with no stop and no rerun. On 2 cores that
run would take about 108 minutes, within the 120 minutes that CI allows but
close to them. Its whole-modulator decks are those of the run at ee2a800 below,
which took 18 % less CPU time for the same decks: CPU seconds on this machine
scatter that much with what else its host runs.

At commit ee2a800 on a clean clone with 8
cores (signoff at -j 6), .ci/run took 39.0 minutes, of which make check took
2,338 s, and 10,941 CPU seconds (user) with 76 s of system time, the layout,
the extraction, the tests and OTA1's own sign-off included. Its 30
whole-modulator runs (five wake, typ, 20 offset samples, pd and the three agree
runs) simulated 5,690 clocks in 9,050 CPU seconds, at 1.32 to 2.29 CPU seconds
a clock, with no stop and so no rerun. The agree bench took 2,800 CPU seconds
and each model bench about 100 s of block decks and 6 s of model runs. That is
the best total so far. The sign-off is over the 10,000 CPU seconds it must stay
under, by 9 % at best and 26 % in the last run, and over the 30 minutes on 8
cores that this implies: signoff starts
the benches in the order of the specification's rows, so the agree bench's
three transistor runs, 15 minutes of the wall time, start after the wake, typ
and offset runs. signoff/pending records that and the four attempts. The
previous run, at e5fa6e7 with a 0.5 ns step, the sparse solver and a kit flop on
DOUT, took 13,280 CPU seconds and 48.6 minutes. A run at 17e3d9f with signoff
at -j 7 took 12,471 CPU seconds and 42.2 minutes, so the Makefile stays at
three quarters of the cores.

## Repository

| folder | contents |
|---|---|
| circuits | one SPICE subcircuit a block: bias, ota1, ota2, comparator, dac, clocking (leaf cells), int1, int2 and ishwake above them |
| layout | OTA1's Magic script, the EXTBlock fix-up, the netlist reduction and the layout plot |
| model | the real-number SystemVerilog model and the top that drives it |
| rtl | the test-mode counter |
| flow | the test-mode counter's OpenROAD flow settings, constraints and timing script |
| benches | ngspice decks, one a bench, the harness and reference they share, the command that runs each whole-modulator deck (transient.py), the command benches (model, agree, logic, flow) and the crossed corners |
| measure | Python measurements: bitstream density, sinc3 decimation, sine-fit SINAD, offset, overload, phase margin, spectra, the block parameters and the model runs |
| signoff | the sign-off configurations, the locked limits and the pending list |
| tests | pytest tests, the logic testbenches, their cases, and planted faults |
| doc | datasheet, design review, design notes, the curves and their generators |
