Ishwake datasheet
=================

Ishwake is a second-order continuous-time delta-sigma modulator for IHP
SG13G2, built for an automotive sensor interface that powers the converter
only when a sample is due. It converts a 1.0 Vpp differential input into a
1-bit stream at a 32 MHz clock over a 250 kHz band (OSR 64), and its stream is
valid 2 us after power-down is released. The core uses sg13_lv devices only,
from 1.08 to 1.32 V and -40 to 125 C. The clock and a 10 uA bias reference come
from outside the IP.

The loop is a feedback (CIFB) structure with a local resonator. Both current
DACs take the bit retimed on the falling clock edge, half a cycle after the
comparator decides. A resistor Rz in series with the second integrating
capacitor turns DAC2's current into a step at the comparator input, and that
step is the direct path that cancels the half cycle of delay, so no third DAC
is needed. A test mode counts the ones of the stream over 4096 clocks while
the tester forces a DC input, which gives gain and offset without analog
probing.

.. code-block:: text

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
                     | DAC1 (I1)        | DAC2 (I2)                            +--> test-mode
                     +------------------+------------ retimed bit -------------+    counter

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Pin
     - Direction
     - Function
   * - VDDA, VSSA
     - supply
     - analog supply, 1.08 to 1.32 V
   * - VDDD, VSSD
     - supply
     - comparator and clocking supply, equal to VDDA
   * - INP, INN
     - input
     - differential input, 1.0 Vpp full scale around VDDA/2
   * - CLK
     - input
     - 32 MHz clock, which may keep running in power-down
   * - PD
     - input
     - power-down, active high
   * - IBIAS
     - input
     - 10 uA at tt into the pin, made as a fixed voltage over an rppd
       resistor so that it tracks 1/R of rppd; pulled to VDDA inside the IP
       while PD is high
   * - DOUT
     - output
     - bitstream, changes after the falling CLK edge, low in power-down

The test-mode counter is a separate logic block on the same supply as the
clocking (VDDD), fed by DOUT.

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Port
     - Direction
     - Function
   * - clk
     - input
     - the modulator's clock; every register works on the rising edge
   * - rst_n
     - input
     - asynchronous reset, active low
   * - pd
     - input
     - power-down, active high; clears the counter and its settling count
   * - test
     - input
     - test mode, active high
   * - dout
     - input
     - the modulator's bitstream, sampled on the rising edge
   * - count_out
     - output
     - the 13-bit count, MSB first, one bit a clock
   * - count_valid
     - output
     - high for exactly the 13 clocks of the count

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Condition
     - Range
   * - supply (VDDA = VDDD)
     - 1.08 to 1.32 V
   * - junction temperature
     - -40 to 125 C
   * - clock
     - 32 MHz, 100 ps edges at the bench's source, 50 % duty cycle
   * - input common mode
     - VDDA/2
   * - input source
     - 1 kOhm each side, part of the first integrator's input resistance
   * - bias current
     - 10 uA at tt, tracking 1/R of rppd; its noise in band must stay near
       1.1 pA/rtHz at ss_125, which DAC1's noise estimate assumes
   * - DOUT load
     - 2 fF, the D pin of a kit flop (sg13g2_dfrbp_1); the benches read DOUT at
       each rising edge, where that flop samples it

Performance
-----------

Every figure below comes from one sign-off run, ``make check`` through the CI
script on a clean clone of commit 4c48815 restricted to two cores (the report
is build/signoff/ishwake/report.json), unless a row names another run. The
whole-modulator rows simulate every block as transistors, with OTA1 as drawn
(Magic's extraction of its layout, reduced by layout/merge.py) and the other
blocks as schematics with estimated wire capacitance. The model rows come from
the real-number model, whose parameters the model bench takes from block
simulations at the same corner. Noise comes from .noise and is an estimate. The
margin is the distance from the worst figure to the limit.

.. list-table:: Rows of the specification
   :header-rows: 1
   :widths: 30 12 12 10 10 26

   * - Row
     - Limit
     - Worst
     - At
     - Margin
     - Source
   * - wake: density step between the windows from 2 us after PD falls, +0.25 FS
     - <= 0.02
     - 0.0039
     - tt, ss_m40, ss_125, ff_m40
     - 0.016
     - transistors, OTA1 extracted
   * - function_every_corner: second window against 0.625
     - <= 0.03
     - 0.0039
     - ss_m40, ff_125
     - 0.026
     - transistors, OTA1 extracted
   * - function_typical: sine-fit SINAD, -6 dBFS, 512 clocks
     - >= 30 dB
     - 41.91 dB
     - tt
     - 11.91 dB
     - transistors, OTA1 extracted
   * - active_power
     - <= 2.0 mW
     - 1.26 mW
     - tt
     - 0.74 mW
     - transistors, OTA1 extracted
   * - powerdown_current
     - <= 10 uA
     - 2.61 uA
     - ff_125
     - 7.39 uA
     - transistors, OTA1 extracted
   * - offset: mean +/- 3 sigma, 20 samples
     - <= 12 mV
     - -2.25 to +2.15 mV
     - tt
     - 9.75 mV
     - transistors with mismatch
   * - ota1_phase_margin
     - >= 55 deg
     - 57.5 deg
     - ff_m40
     - 2.5 deg
     - OTA1 extracted, in its integrator
   * - ota1_cmfb_phase_margin
     - >= 45 deg
     - 120.8 deg
     - ss_125
     - 75.8 deg
     - OTA1 extracted, in its integrator
   * - ota1_gain over +/-0.5 V out
     - >= 55 dB
     - 67.2 dB
     - ss_m40
     - 12.2 dB
     - OTA1 extracted, R2 load
   * - ota2_phase_margin
     - >= 45 deg
     - 56.7 deg
     - ff_125
     - 11.7 deg
     - schematic, in its integrator
   * - ota2_cmfb_phase_margin
     - >= 45 deg
     - 69.5 deg
     - ff_m40
     - 24.5 deg
     - schematic, in its integrator
   * - sndr: -6 dBFS in 250 kHz, worst of three tones
     - >= 68 dB
     - 71.0 dB
     - ss_125
     - 3.0 dB
     - model, parameters from the corner's block runs
   * - model_agreement: 512-clock density at -0.5, 0, +0.5 FS
     - <= 0.02
     - 0.0020
     - tt
     - 0.018
     - transistors against the model
   * - logic_bench: failures
     - 0
     - 0
     - tt
     - met
     - Icarus, RTL around the model
   * - logic_checks: compared counts
     - >= 4
     - 8
     - tt
     - 4
     - Icarus, RTL around the model
   * - logic_reset: unknown outputs after reset
     - 0
     - 0
     - tt
     - met
     - Icarus, RTL
   * - flow_routing: router violations
     - 0
     - 0
     - slow, fast
     - met
     - OpenROAD flow, routed
   * - flow_derate
     - 5 %
     - 5 %
     - slow, fast
     - met
     - OpenROAD flow, read back
   * - flow_setup_slow
     - >= 0 ns
     - 11.80 ns
     - slow
     - 11.80 ns
     - OpenSTA, routed, 5 % derate
   * - flow_hold_slow
     - >= 0 ns
     - 0.435 ns
     - slow
     - 0.435 ns
     - OpenSTA, routed, 5 % derate
   * - flow_setup_fast
     - >= 0 ns
     - 12.87 ns
     - fast
     - 12.87 ns
     - OpenSTA, routed, 5 % derate
   * - flow_hold_fast
     - >= 0 ns
     - 0.183 ns
     - fast
     - 0.183 ns
     - OpenSTA, routed, 5 % derate

.. list-table:: Stretch rows, which gate nothing
   :header-rows: 1
   :widths: 30 12 12 10 10 26

   * - Row
     - Limit
     - Worst
     - At
     - Margin
     - Source
   * - sndr_stretch
     - >= 72 dB
     - 62.4 dB
     - ff_m40
     - -9.6 dB (missed at every corner, 71.2 at tt)
     - model
   * - msa_stretch: largest stable sine
     - >= -2 dBFS
     - -2.5 dBFS
     - ff_m40
     - -0.5 dB (missed at ff_m40 only)
     - model

The project adds rows on the loop coefficients that the model takes from the
blocks, with the plan's budgets as limits, and rows on the retimed DAC code.
dac_noise refers DAC1's current to the input through Rin,total at the corner
(an rppd replica of the input resistor plus the 1 kOhm source).

.. list-table:: Loop coefficients and noise budget
   :header-rows: 1
   :widths: 30 12 12 10 10 26

   * - Row
     - Limit
     - Worst
     - At
     - Margin
     - Source
   * - ota2_direct_step: step at T/2 over I2 Rz
     - 0.95 to 1.05
     - 1.038
     - ss_125
     - 0.012
     - schematic
   * - ota2_ramp: slope over I2/C2
     - 0.95 to 1.05
     - 1.028
     - ff_125
     - 0.022
     - schematic
   * - full_scale: 4 I1 Rin
     - 0.98 to 1.02 Vpp
     - 0.983 Vpp
     - ss_125
     - 0.003 Vpp
     - schematic
   * - dac_ratio: I2/I1
     - 0.1659 to 0.1761
     - 0.1748
     - ff_125
     - 0.0013
     - schematic
   * - dac1_transition_symmetry, over I1 T
     - <= 3e-4
     - 2.3e-5
     - ff_125
     - 2.8e-4
     - schematic
   * - dac1_noise: in-band estimate as the bit folds it
     - <= 45 nV/rtHz
     - 39.9 nV/rtHz
     - ss_125
     - 5.1 nV/rtHz
     - schematic, .noise estimate
   * - input_noise: DAC1 with Rin and OTA1
     - <= 55 nV/rtHz
     - 53.0 nV/rtHz
     - ss_125
     - 2.0 nV/rtHz
     - OTA1 extracted, .noise estimate
   * - invalid_codes_retiming: D equal to DB at mid-clock, comparator and clocking
     - 0
     - 0
     - every corner
     - met
     - schematic
   * - invalid_codes_wake, _typ, _offset, _agree
     - 0
     - 0
     - where each bench runs
     - met
     - transistors, OTA1 extracted

The model's figures at each corner show where the loop runs out of room. k is
the loop filter's time scale against the plan (C1 R2 over 245 ns), and the
peaks are the integrators' largest differential outputs, at -6 dBFS and at
-2 dBFS, against each OTA's range (the output at which its gain has fallen
20 dB).

.. list-table:: Model at each corner (model bench, same run)
   :header-rows: 1

   * - Corner
     - k
     - SNDR (dB)
     - MSA (dBFS)
     - int1 peak -6 / -2 dBFS (V)
     - int2 peak -6 / -2 dBFS (V)
     - OTA1 / OTA2 range (V)
   * - tt
     - 0.992
     - 71.2
     - -1.0
     - 0.36 / 0.41
     - 0.14 / 0.17
     - 1.00 / 0.90
   * - ss_m40
     - 1.189
     - 71.1
     - -1.5
     - 0.27 / 0.32
     - 0.12 / 0.11
     - 0.90 / 0.90
   * - ss_125
     - 1.224
     - 71.0
     - -1.5
     - 0.26 / 0.31
     - 0.11 / 0.10
     - 0.80 / 0.79
   * - ff_m40
     - 0.797
     - 62.4
     - -2.5
     - 0.69 / 0.75
     - 0.39 / 0.64
     - 1.00 / 1.00
   * - ff_125
     - 0.821
     - 63.0
     - -2.0
     - 0.68 / 0.67
     - 0.36 / 0.65
     - 1.00 / 0.99

A range of 1.00 V is the end of the gain sweep, so the OTA's real range is at
least that. At k = 0.80 (ff_m40) the loop filter is fastest and the first
integrator swings to 0.69 V at -6 dBFS. The SNDR there is 62.4 dB, close to the
63.7 dB that the plan's ideal loop predicted. The binding SNDR row is at the
slow corners, where the model gives 71.1 dB (ss_m40) and 71.0 dB (ss_125) with
DAC1's noise current taken at the density that dac_noise measured.

Test mode
---------

With TEST high the counter adds up the ones of DOUT over exactly 4096 clocks
and then shifts the 13-bit count out MSB first, with count_valid high for the
13 clocks. The count starts once TEST is high and 64 clocks have passed since
PD fell, so a tester can raise TEST in power-down and release PD later. PD
high or TEST low clears the counter at once, and a count in progress is
dropped with no valid flag. After the last bit the counter waits for TEST to
fall. DOUT changes after the falling edge, so the counter samples it on the
rising edge. A count N reads as an input of (N/4096 - 0.5) times 1.0 V
differential, and two counts at known inputs give gain and offset.

The counter (rtl/ishwake_test.sv) has 53 flops. Through the kit's stock
OpenROAD flow at 32 MHz it takes 5,430 um2 of cells on a 150 um by 150 um die
at 40 % utilisation, routed with no violation, and it is timed at the slow and
fast corners with a 5 % derate on cells and nets.

Area
----

OTA1 is drawn: 153.4 um by 148.6 um, 22,795 um2. Every part of its N+Activ in
the substrate lies within 11.51 um of a substrate tie (LU.b allows 20 um;
``make layout`` checks it part by part). The other blocks are not
drawn, so their areas are estimates: the sum of each block's device areas
with their enclosures, times the ratio that OTA1's layout reached over its own
devices (1.62). The comparator and clocking are so small that wiring, not
devices, will set their area, so their figures are a lower bound.

.. list-table::
   :header-rows: 1

   * - Block
     - Device area (um2)
     - Block area (um2)
     - Source
   * - bias
     - 5,365
     - 8,699
     - estimate
   * - OTA1
     - 14,059
     - 22,795
     - drawn
   * - OTA2
     - 4,503
     - 7,301
     - estimate
   * - first integrator passives
     - 17,825
     - 28,902
     - estimate
   * - second integrator passives
     - 11,969
     - 19,407
     - estimate
   * - comparator
     - 33
     - 54
     - estimate, lower bound
   * - DAC1 and DAC2
     - 7,101
     - 11,514
     - estimate
   * - clocking
     - 180
     - 291
     - estimate, lower bound

The modulator comes to about 0.10 mm2, most of it the MIM capacitors C1 and C2
and the rppd arrays of the two integrators. The test-mode counter adds its
150 um by 150 um routed block.

Curves
------

.. figure:: sndr_against_level.png

   The model's SNDR against input level at ss_m40 and ss_125, with the
   parameters of the sign-off run's model bench at each corner (a 49.3 kHz
   tone, 2^16 clocks, Hann window, 250 kHz band). Below about -40 dBFS the
   in-band error is larger than at -6 dBFS, so the SNDR falls faster than the
   input there. That range of the model was not looked into further.

.. figure:: model_spectrum_ss125.png

   The model's output spectrum at ss_125 for a -6 dBFS tone, noise on.

.. figure:: wake_density.png

   Ones density in 64-clock windows against time after PD falls, at +0.25 FS,
   from the sign-off run's wake bench at the five corners (transistors, OTA1
   extracted). The rows judge the two 256-clock windows from 2 us.

.. figure:: ota1_loop_gain.png

   Extracted OTA1's differential loop gain in its integrator at the five
   corners, from the sign-off run's ota1_loop bench.

.. figure:: ota1_layout.png

   OTA1 as drawn.

The curves are made by ``make plots`` from the sign-off run's folder.

What was run and what was not
-----------------------------

Run in the sign-off run: every row above at the corners that the row names,
with OTA1 extracted; the 20 mismatch samples of the offset row; the retiming
bench at all five corners; the model bench at all five corners and the agree
bench at tt; the test-mode logic's two
Icarus benches and its OpenROAD flow; OTA1's own configuration (DRC, LVS and
its phase margin alone at five corners); and the four planted faults, which
the run catches: OTA2's Miller capacitors too small, Rz drawn at half its
length (spec:sndr), the test counter's window one clock short
(spec:logic_bench), and OTA1's missing via (in OTA1's configuration).

Run by make check before the sign-off: the pytest tests, and OTA1's latch-up
tie check (LU.b read part by part) each time the layout is drawn.

Run by hand and recorded in the README: make overload at ff_m40, make crossed
at nine crossed corners, and make spectrum at tt and ss_125. The overload and
crossed runs predate the comparator and DAC changes of daad62e and were not run
again. make spectrum ran with the circuits, decks and harness of daad62e and
placed each 2,048-clock transistor record among 64 model records. The in-band
floors lie inside the model's spread at both corners (72nd and 42nd
percentile). The model is suspect on other figures: at tt the transistors
carry 1.5 to 2.6 dB more noise from 0.5 to 4 MHz and a higher second harmonic,
and at ss_125 the record's SNDR (67.9 dB, noise off) lies below every model
record, set by a third harmonic near -68 dBc that the model cannot make. Both
causes are open and listed in signoff/pending.

Not run: a layout of any block but OTA1, so the other areas are estimates and
their wiring is an estimate in the schematics; periodic noise, which ngspice
lacks, so every noise figure is an estimate from .noise; mismatch in the
model bench, which runs at the five corners without it; the comparator's
offset in the model, which the corners, having no mismatch, leave at zero;
DAC2 noise, OTA slew rate and OTA1 offset in the model; a transistor-level
run of the test-mode counter, which is timed by the flow and simulated as
RTL only; and the decimation filter, which is later work.
