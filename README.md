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
.ci/run on a clean clone of commit 4c48815, restricted to two cores (report in
build/signoff/ishwake/report.json), unless a run is named as made by hand. OTA1
runs as drawn: Magic's extraction of build/layout/ota1.gds, reduced by
layout/merge.py. The other blocks are schematics with estimated wire
capacitance, and the kit's standard cells carry the capacitance of their own
layout. Rows on the model come from the real-number model with parameters from
that run's block simulations at the same corner.

| row | limit | worst | at | margin | source |
|---|---|---|---|---|---|
| wake: density step between the windows from 2 us after PD falls, +0.25 FS | <= 0.02 | 0.0039 | tt, ss_m40, ss_125, ff_m40 | 0.016 | transistors, OTA1 extracted |
| function_every_corner: second window against 0.625 | <= 0.03 | 0.0039 | ss_m40, ff_125 | 0.026 | transistors, OTA1 extracted |
| function_typical: sine-fit SINAD, -6 dBFS, 512 clocks | >= 30 dB | 41.91 dB | tt | 11.91 dB | transistors, OTA1 extracted |
| active_power | <= 2.0 mW | 1.26 mW | tt | 0.74 mW | transistors, OTA1 extracted |
| powerdown_current | <= 10 uA | 2.61 uA | ff_125 | 7.39 uA | transistors, OTA1 extracted |
| offset: mean +/- 3 sigma, 20 samples | <= 12 mV | -2.25 to +2.15 mV | tt | 9.75 mV | transistors with mismatch |
| ota1_phase_margin | >= 55 deg | 57.5 deg | ff_m40 | 2.5 deg | OTA1 extracted, in its integrator |
| ota1_cmfb_phase_margin | >= 45 deg | 120.8 deg | ss_125 | 75.8 deg | OTA1 extracted, in its integrator |
| ota1_gain over +/-0.5 V out | >= 55 dB | 67.2 dB | ss_m40 | 12.2 dB | OTA1 extracted, R2 load |
| ota2_phase_margin | >= 45 deg | 56.7 deg | ff_125 | 11.7 deg | schematic, in its integrator |
| ota2_cmfb_phase_margin | >= 45 deg | 69.5 deg | ff_m40 | 24.5 deg | schematic, in its integrator |
| sndr: -6 dBFS in 250 kHz, worst of three tones | >= 68 dB | 71.0 dB | ss_125 | 3.0 dB | model, parameters from the corner's block runs |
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
| sndr_stretch | >= 72 dB | 62.4 dB | ff_m40 | -9.6 dB (missed at every corner, 71.2 at tt) | model |
| msa_stretch: largest stable sine | >= -2 dBFS | -2.5 dBFS | ff_m40 | -0.5 dB (missed at ff_m40 only) | model |

The sign-off verdict is `SIGNOFF PASS`. Every row of the specification is met,
and the stretch rows, which gate nothing, are missed at the fast corners, where
the loop filter runs at k = 0.80 to 0.82. signoff/pending lists them with the
CPU time, the time-step stops and what the long records found (below). OTA1's
own configuration also gives `SIGNOFF PASS`, and the run caught all five planted
faults (three in this configuration, two in OTA1's).

The typ SINAD moved from 39.08 dB (sign-off run at ee2a800) to 41.91 dB. Neither
record holds an invalid DAC code, and the comparator change alone gave 40.51 dB
on the same deck (by hand at 37243d1). A record of 512 clocks moves by 1 to
2 dB with its bit pattern, which every change to the loop redraws (design notes,
Benches). The offset's 3 sigma fell from 3.2 to 2.2 mV with the changes to the bias
block and the DACs.

The project's own configuration adds rows on the loop coefficients that the model
takes from the blocks, with the plan's budgets as limits, and rows on the
retimed DAC code:

| row | limit | worst | at | margin | source |
|---|---|---|---|---|---|
| ota2_direct_step: step at T/2 over I2 Rz | 0.95 to 1.05 | 1.038 | ss_125 | 0.012 | schematic |
| ota2_ramp: slope over I2/C2 | 0.95 to 1.05 | 1.028 | ff_125 | 0.022 | schematic |
| full_scale: 4 I1 Rin | 0.98 to 1.02 Vpp | 0.983 Vpp | ss_125 | 0.003 Vpp | schematic |
| dac_ratio: I2/I1 | 0.1659 to 0.1761 | 0.1748 | ff_125 | 0.0013 | schematic |
| dac1_transition_symmetry, over I1 T | <= 3e-4 | 2.3e-5 | ff_125 | 2.8e-4 | schematic |
| dac1_noise: in-band estimate as the bit folds it, referred through Rin,total at the corner | <= 45 nV/rtHz | 39.9 nV/rtHz | ss_125 | 5.1 nV/rtHz | schematic, .noise estimate |
| input_noise: DAC1 with Rin and OTA1 | <= 55 nV/rtHz | 53.0 nV/rtHz | ss_125 | 2.0 nV/rtHz | OTA1 extracted, .noise estimate |
| invalid_codes_retiming: D equal to DB, comparator and clocking | 0 | 0 | every corner | met | schematic |
| invalid_codes_wake, _typ, _offset, _agree | 0 | 0 | where each bench runs | met | transistors, OTA1 extracted |

invalid_codes counts the clocks in which the retimed D and DB, which drive both
DACs, are equal at the rising clock edge, half a clock from the retiming edge.
Every whole-modulator bench prints it. pd has no such row, because in
power-down both flops are held reset and D = DB = 0 by design. The retiming
bench drives the comparator and clocking with an input that crosses zero once
a clock at 1 mV/ns, 5 ps later against the clock edge each time, so that the
comparator meets its balance point. With the comparator of 4333e58 it gave
D = DB at tt and ss_125. QB is now the inverse of Q, so an unresolved decision
gives a valid bit (design notes, Unresolved decision retimed as D = DB).

dac_noise now refers DAC1's current through Rin,total at the corner, from an
rppd replica of the input resistor plus the 1 kOhm source (11.1 kOhm at
ss_125), in place of a fixed 10 kOhm. Referred that way the design of
a68d6c9 read 45.5 and 57.4 nV/rtHz. Larger gate filter capacitors with a longer
wake-up bypass, stacked bias reference mains and more degeneration in the DAC
brought DAC1 down to 39.9 nV/rtHz (design notes, DAC1 noise over budget once
referred at the corner).

### Real-number model

model/ishwake_model.sv steps both integrators 32 times a clock through Rin, C1,
Rg, R2, C2 and Rz at the corner, with single-pole OTAs that clip at their
measured output range, DAC currents for either bit, DAC1's measured charge per
transition, the retiming delay and noise sequences shaped to the .noise
densities. DAC1's noise current is the density that dac_noise prints over the
Rin,total that the same deck prints, so the model injects the current the bench
measured. `make verilate` builds the model with Verilator into build/model, and
every bench and test runs that binary and fails when it is missing or older
than its sources. The model bench (benches/model.py) first runs nine block
decks at the same corner (the passives, DAC currents, dac_isi, both OTAs' gain
sweeps and loops, ota2_step and dac_noise), writes params.txt, and runs the
model: the worst SNDR of three -6 dBFS tones over 2^16 clocks, and the largest
stable amplitude (MSA), defined in measure/modelrun.py as the last level of a
0.5 dB sweep from -6 dBFS at which neither integrator reaches its OTA's range
and the SNDR is within 6 dB of the best below it.

| corner | k | SNDR at -6 dBFS (dB) | MSA (dBFS) | int1 peak at -6 / -2 dBFS (V) | int2 peak at -6 / -2 dBFS (V) | OTA1 / OTA2 range (V) |
|---|---|---|---|---|---|---|
| tt | 0.992 | 71.2 | -1.0 | 0.36 / 0.41 | 0.14 / 0.17 | 1.00 / 0.90 |
| ss_m40 | 1.189 | 71.1 | -1.5 | 0.27 / 0.32 | 0.12 / 0.11 | 0.90 / 0.90 |
| ss_125 | 1.224 | 71.0 | -1.5 | 0.26 / 0.31 | 0.11 / 0.10 | 0.80 / 0.79 |
| ff_m40 | 0.797 | 62.4 | -2.5 | 0.69 / 0.75 | 0.39 / 0.64 | 1.00 / 1.00 |
| ff_125 | 0.821 | 63.0 | -2.0 | 0.68 / 0.67 | 0.36 / 0.65 | 1.00 / 0.99 |

A range of 1.00 V is the end of the gain sweep, so the real range is at least that.

A test holds the model against an independent calculation: with noise off,
ideal OTAs and the plan's values (k = 1), its SQNR at -6 dBFS agrees with
pydsm's simulation of the plan's discrete-time equivalent within 1.5 dB (72.9
against 73.1 dB, means of three tones), and with the resonator's sign reversed
the model loses 8.5 dB, so the test can tell. Another feeds 400 nV/rtHz through
the DAC noise conversion into the model as DAC noise alone and gets the SNDR of
the same density at the input within 0.5 dB (58.86 against 58.79 dB), where the
old conversion, which handed the model 1/2.2 of the measured density at ss_125,
reads 5.8 dB high.

The agree bench runs the transistors at -0.5, 0 and +0.5 FS for 512 clocks
each, side by side, and the model at the same inputs with the same run's tt
parameters: the densities are 0.2520, 0.5020 and 0.7461 on transistors against
0.2520, 0.5000 and 0.7480 in the model, 0.0020 apart at most (one count in
512), with no invalid code and no run that had to be repeated at the finer
step. The bench took 1,189 CPU seconds, block decks and model included.

### Long records against the model's spread

One 2,048-clock record cannot be compared with one model record: on records
that differ only by up to 1 mV of DC and 0.1 dB of level the model's in-band
floor spreads by about 10 dB. `make spectrum` therefore runs the whole
modulator for 2,048 clocks with a -6 dBFS tone of 5 cycles (78.125 kHz) at tt
and ss_125, and the model, with the same corner's block-deck parameters and its
noise off (a transient has none), on 64 records of the same tone, length and
settling from a fixed seed. measure.spread then places each transistor figure
among the model's records (the share of records below it) and sets the
transistors' noise in five octave bands from 0.5 to 16 MHz against the model's
mean. The model is named suspect where a figure lies outside the 5th to 95th
percentile or a band differs by more than 1 dB. It is not in CI.

The transistor records ran by hand at c9ee96f, whose circuits and decks are
those of daad62e (OTA1 extracted, harness of the sign-off run). They were not
run again on OTA1's layout with the tie row between its input pair's rows
(4c48815):

| corner | figure | transistors | model 5th / 50th / 95th | place |
|---|---|---|---|---|
| tt | second harmonic (dBc) | -85.4 | -97.1 / -92.1 / -87.8 | 100 % |
| tt | in-band floor, signal over floor (dB) | 76.0 | 71.1 / 74.5 / 80.3 | 72 % |
| tt | SNDR with harmonics (dB) | 69.6 | 70.3 / 72.6 / 77.3 | 1.6 % |
| ss_125 | second harmonic (dBc) | -94.6 | -93.2 / -87.3 / -81.8 | 3.1 % |
| ss_125 | in-band floor, signal over floor (dB) | 76.0 | 71.7 / 76.4 / 79.7 | 42 % |
| ss_125 | SNDR with harmonics (dB) | 67.9 | 68.8 / 72.2 / 77.0 | 0 % |

| corner | 0.5-1 MHz | 1-2 MHz | 2-4 MHz | 4-8 MHz | 8-16 MHz |
|---|---|---|---|---|---|
| tt, transistors against the model's mean (dB) | +2.6 | +1.6 | +1.5 | +0.5 | -0.3 |
| ss_125, transistors against the model's mean (dB) | -1.7 | +1.9 | -0.1 | +0.9 | -0.1 |

Neither record holds an invalid code. The ss_125 record stopped once with a
time step too small at 54.7 us and went through at 0.5 ns. The tt record took
3,714 CPU s (1.79 s a clock) and the ss_125 record 7,267 CPU s with the stopped
run.

The in-band floors lie well inside the model's spread at both corners, so the
5.6 dB floor difference once listed for ss_125 is gone. The model is still
suspect on other figures, and both are listed in signoff/pending. At tt the
transistors carry more noise from 0.5 to 4 MHz and a higher second harmonic.
Model runs with both integrating capacitors 5 % smaller (k of 0.94 instead of
0.99, 32 records by hand) match the transistor bands from 1 to 16 MHz within
0.4 dB, so the
transistor loop filter behaves as if it were about 5 % faster than the block
decks say. At ss_125 the SNDR lies below every model record although the floor
is at the 42nd percentile. Bin 15, the third harmonic, reads -70 dBc with its
two neighbours at -75 and -77 dBc, the pattern that a coherent tone makes under
the Hann window, so the record carries a third harmonic near -68 dBc that the
model, linear but for the OTAs' clipping, cannot make. Its cause has not been
found. These are single records, which show a gross difference only.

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
`make layout` also holds it to the kit's latch-up rule LU.b read part by part
(layout/latchup.py): every part of N+Activ in the substrate lies within 20 um
of a substrate tie. The kit's KLayout deck judges each N+Activ shape as a
whole, so it would pass a long device with only one end near a tie. In the
layout as drawn the farthest part lies 11.51 um from a tie.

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
capacitors were doubled. doc/design_notes.rst holds the table. Neither target
was run again after the comparator and DAC changes of daad62e.


## Getting started

A fresh machine needs ngspice, Magic, KLayout, Verilator, Icarus Verilog,
OpenROAD with its flow scripts in `$FLOW_HOME`, the IHP SG13G2 kit under
`$PDK_ROOT`, Debian's libopenblas-dev (pydsm builds against it) and the
`signoff` command on the PATH. The Makefile does the rest (a Python virtual
environment with numpy, scipy, pydsm, matplotlib and pytest, from
requirements.txt):

| target | what it does |
|---|---|
| `make layout` | draws OTA1 with Magic into build/layout/ota1.gds and checks its substrate ties against LU.b, part by part |
| `make extract` | extracts OTA1 and reduces the netlist into build/extracted |
| `make typ` | the whole modulator at tt with a -6 dBFS sine |
| `make wake CORNER=ss_m40` | the wake-up bench at one corner; `make corners` runs all five |
| `make verilate` | builds the real-number model with Verilator into build/model, which every model run uses read-only |
| `make model CORNER=ss_125` | the block decks and the real-number model at one corner |
| `make testmode` | the test-mode logic's Icarus benches and its OpenROAD flow |
| `make spectrum` | the 2,048-clock transistor record at tt and ss_125 placed in the model's spread over 64 records, not in CI |
| `make spread` | that placement alone, on the run folders of earlier runs |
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
4c48815 with an empty HOME and restricted to two cores (`taskset -c 0,1`,
signoff at -j 2), passed in 44.8 minutes, of which make check took 2,685 s,
and took 5,095 CPU seconds (user) with 44 s of system time: the layout and its
latch-up check, the extraction, the model's build, the tests, both sign-off
configurations and their five faults. No other job ran on the machine. The
same decks, with OTA1's layout one tie row short, took 98.6 minutes and
11,303 CPU seconds at daad62e on the same two cores, so the CPU seconds of a
run on this machine follow what else its host runs by more than a factor of
two. The larger figure is still under the 12,000 CPU seconds that keep CI
inside 120 minutes on a 2-core machine.

The modulator holds 329 MOS devices as a whole-modulator run evaluates them
(`python3 doc/devices.py`, OTA1 extracted and every kit cell counted): bias 47,
OTA1 and the first integrator 43, OTA2 and the second integrator 44, comparator
27, the two DACs 64 and clocking 104. The DAC1 noise repair added four (a
second stacked main in each bias reference and a pull-up in each DAC's wake-up
delay), and the complementary retiming none. In the run at 4c48815 the five
wake runs, typ and the 20 offset samples simulated 4,063 clocks in 2,786 CPU
seconds, at 0.63 to 1.01 CPU seconds a clock (1.12 to 1.92 at daad62e). No
whole-modulator run stopped, so none was rerun. The agree bench took 1,189 CPU
seconds with its block decks and model, pd 36 CPU seconds, the retiming bench
201 CPU seconds at its five corners. Each model bench recorded 41 to 70 CPU
seconds for its block decks and 2.6 to 3.4 for its model runs.

The plan set 10,000 CPU seconds for 30 minutes on 8 cores. The run at 4c48815
is under it and the one at daad62e, with the same decks, over it, so
signoff/pending keeps that row open with its four attempts. The clean-clone
runs on 8 cores took 39.0 minutes and 10,941 CPU seconds (ee2a800) and 46.1
minutes and 12,557 CPU seconds (fb7c4f0, the same decks). Neither daad62e nor
4c48815 was run on 8 cores.
The Makefile runs signoff on three quarters of the cores, because a run at
17e3d9f with seven jobs on eight cores took 14 % more CPU seconds.

## Repository

| folder | contents |
|---|---|
| circuits | one SPICE subcircuit a block: bias, ota1, ota2, comparator, dac, clocking (leaf cells), int1, int2 and ishwake above them |
| layout | OTA1's Magic script, the EXTBlock fix-up, the latch-up tie check, the netlist reduction and the layout plot |
| model | the real-number SystemVerilog model and the top that drives it |
| rtl | the test-mode counter |
| flow | the test-mode counter's OpenROAD flow settings, constraints and timing script |
| benches | ngspice decks, one a bench, the harness and reference they share, the command that runs each whole-modulator deck (transient.py), the command benches (model, agree, logic, flow) and the crossed corners |
| measure | Python measurements: bitstream density, sinc3 decimation, sine-fit SINAD, offset, overload, invalid DAC codes, phase margin, spectra and their spread, the block parameters and the model runs |
| signoff | the sign-off configurations, the locked limits and the pending list |
| tests | pytest tests, the logic testbenches, their cases, and planted faults |
| doc | datasheet, design review, design notes, the curves and their generators, the device count (devices.py) |
