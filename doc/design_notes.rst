Design notes
============

Each note records a failure met while designing, with its cause and the fix.

Bias distribution
-----------------

DAC reference lines off by up to 27 %
   The first bias draft scaled the mirrors by device width alone, one 2 um
   unit against a 10 um output. At tt the DAC1 sink reference came out at
   63.6 uA instead of 50 uA. The cause was the narrow-width dependence of the
   PSP model, so a wide device carries more current per micrometre than the
   unit. Every mirror now uses equal 1 um (NMOS) or 2 um (PMOS) fingers, 7 for
   10 uA, so the ratios are finger counts.

Bench reference sagging at ss_m40
   The bench's PMOS mirror for IBIAS delivered 6.4 uA at ss_m40 instead of
   about 9.4 uA, because the 8 um device left the output transistor out of
   saturation at 1.08 V and -40 C. The mirror is now 40 um wide.

DAC reference lines still 5 to 14 % high
   With equal fingers the bias block still delivers 5.4 times IBIAS on IN1
   and 5.15 times on IP1 at tt (5.72 and 5.43 at ff_m40, 4.91 and 4.71 at
   ss_m40), against 5.0. The cause is channel-length modulation: the long
   mirror devices see drain voltages set by the receiving diodes, not by their
   own diode, and in this kit a long device has a gm/gds of only 25 to 35. The
   DAC divides by exactly two, so I1 is 27.4 uA at tt instead of 25 uA and full
   scale is about 10 % large. This is open. Cascoded or drain-matched mirrors
   are the fix, within the 1.08 V headroom.

DAC1 noise dominated by the reference chain
   The .noise run of DAC1 with the bias block and the bench reference
   (dac_noise) gives 220 nV/rtHz input-referred at ss_125 and 224 nV/rtHz at
   ss_m40, averaged over 1 kHz to 250 kHz, against a 45 nV/rtHz budget. The
   DAC alone contributes 36 nV/rtHz. The rest is the bench reference mirror
   (158 nV/rtHz) and the bias block's NMOS reference (143 nV/rtHz), which the
   source and sink both copy, so their noise adds in phase, with a gain of 5
   from IBIAS to the differential output current. About 60 % of it is 1/f
   noise, which the bitstream partly moves out of band, so the static-D run
   overstates it. This is open and bears on the SNDR row of the model. A
   quieter reference and bias chain is needed (degenerated mirrors, larger
   reference current, or a filter that is bypassed at wake-up).

First OTA
---------

Tail current 138 uA instead of 100 uA
   The tail mirror fingers had different widths and the diode and mirror
   drains sat at different voltages. Equal finger widths and matched series
   power-down switches in the diode and mirror branches fixed it.

First-stage gain only 26 dB
   A long NMOS in this kit has a gm/gds of only 25 to 35 at these drain
   voltages. NMOS cascodes, with their gates at 0.71 VDDA from a divider that
   PD opens, raised the first stage to 40 dB and track the input common mode.

Common-mode loop unstable near 2 MHz
   The loop gain dipped and its phase swung about 200 deg, crossing -1. C1
   closes a positive common-mode loop through the tail's finite impedance once
   the 1 MOhm load-gate midpoint stops following above about 300 kHz. A
   0.3 pF capacitor across each half of the midpoint fixed it.

Phase margin 51 deg at ff_m40
   Weak-inversion gm and the rppd-tracking bias spread the crossover from 45
   to 155 MHz over the corners. Cc of 1.35 pF with a 1.2 kOhm nulling resistor
   gives 58.7 deg at ff_m40, at the cost of 79 MHz crossover at tt.

Reset switches too slow at ss_m40
   With 1u/2u devices at mid-rail on 1.08 V, C1 still held 0.25 V after
   100 ns. Switches of 4 um (NMOS) and 8 um (PMOS) clear it in about 100 ns.

Output common mode 22 mV low at tt
   The CMFB loop gain is only about 20 dB, so a change of load length moved the
   output common mode. The sink mirror ratio went from 10 to 8, which brings
   every corner within 12 mV of VDDA/2.

Input-referred noise over budget
   .noise at ss_125 gives a 12 nV/rtHz thermal floor but 21 to 26 nV/rtHz
   averaged over the band, against a 10 nV/rtHz budget. Flicker noise of the
   pair and of the PMOS loads dominates in similar shares. Four times the load
   area was kept. Four times the pair area cut the 10 kHz noise from 64 to
   53 nV/rtHz but took the ff_m40 phase margin to 40 deg, so it was reverted.
   This is open. About ten times the gate area in pair and loads, with the
   compensation redone for the larger VG capacitance, is the estimate.

Second OTA and integrator
-------------------------

Supply current 545 uA
   The tail mirror had L = 2 um against an L = 0.5 um diode. Every mirror
   in OTA2 now has L = 1 um.

Operating point failed at every corner but tt
   The simulator fell back to a transient operating point with wrong node
   voltages. reltol of 1e-4 with the bench's DC-feedback inductor caused it.
   The OTA2 benches keep method=gear at the default reltol.

Step bench spike at t = 0
   A 1 MH DC-feedback inductor upset the first time step in ota2_step. 1 kH
   drifts by only picoamps over the run.

DAC2 step short of I2 Rz
   ota2_step prints OTA2's output at T/4 after a DAC2 step, less the ideal
   ramp, as a fraction of I2 Rz. The plan aims for 0.98 to 1.02. The first
   cut gives 0.86 at tt with a stand-in DAC and 0.67 with the real one.
   After the common-mode fix below it gives 0.69 at tt, 0.76 at ss_m40,
   0.65 at ss_125 and 0.61 at ff_125. Why the real DAC gives less than the
   stand-in is not yet known. To
   ramp at I2/C2 the OTA needs an input error of about the ramp rate over its
   bandwidth, which shows up as a shortfall of about 1/(2 pi fc Rz C2), 8 %
   at 96 MHz. A larger Miller capacitor (0.79 pF, 67 MHz) gave 0.79, a smaller
   one (0.54 pF, 96 MHz) 0.86, and more current in the first stage (122 MHz)
   0.87 with the common-mode margin down to 44 deg. This is open. The model
   will take the measured step, and a slightly larger Rz is the other fix.

OTA2 outputs pulled to VSSA in power-down
   The first OTA2 clamped its outputs to VSSA while powered down. Through the
   reset switches, R2 and Rin, that drew about 17 uA a side from the input
   driver. The clamps were removed, so the reset switches and resistors hold
   both integrators at the input common mode.

Common-mode return ratio with right-half-plane poles
   The first OTA2 showed a CM return ratio whose phase climbed from +19 deg
   through +180 deg (at 28 dB of gain) to +238 deg at the crossing, which
   reads as -58 deg. With the CMFB held, the input common mode reached the
   outputs with +33 dB of gain, because the tail sat near its knee with only
   about 45 kOhm. Through C2 that made a positive loop of gain above one, so
   the opened CMFB loop had right-half-plane poles. Each first-stage load is
   now a small CMFB-driven PMOS beside a PMOS whose gate sits on the mean of
   both first-stage outputs (a diode for common mode only), and the tail is
   three 60u/1u devices in series. The held-CMFB CM gain fell to -8.4 dB at
   tt (-5.1 dB at ss_m40), and the CM margin is 97 to 113 deg at every
   corner. A cascode tail with its gate on VCM was tried first and gained
   only 6 dB, because the tail has 0.18 V at ss_m40.

Loop bench latched with the input pair off
   The DC servo inductors tied the VG common mode to the output common mode,
   and the operating point settled with the outputs at 14 mV. The servo now
   closes the differential mode only, through linear controlled sources.

Loose common-mode hold after the CM fix
   The CM-only diode loads lower the CMFB loop's DC gain. The output common
   mode sits 5 mV off VCM at tt and up to 22 mV at ss_m40, and a 5 uA CM step
   moves it by 13 mV. This is open. More CMFB amplifier gain is the next step.

ota2_step stops at its first time step
   At one or two corners the step bench stops at a few femtoseconds with a
   time step too small, on a node that changes from run to run. Servo
   inductors of 10 H instead of 1 kH helped at some corners. This is open.

Comparator, clocking and DAC
----------------------------

Comparator hysteresis
   Inputs of +/-1 mV were decided as the previous bit. The NAND SR latch
   loaded the StrongARM outputs with a gate capacitance that depended on its
   state. Inverters between the StrongARM and a NOR SR latch fixed it, and
   0.1 mV now resolves correctly.

Comparator kickback of 7 mV
   With 4 um inputs the kickback at +/-0.2 V was 7 mV. 2 um inputs give
   3.3 mV and still resolve 1 mV in 1.4 ns at ss_m40.

DAC leakage in power-down
   The long NMOS sink leaked 0.5 uA from OUTP at ff_125 with its gate at the
   rail. Short-channel series switches cut it to 0.01 uA. The switch drop in
   the output branch then cost 4.7 % of current at ss_m40, so matching
   switches went into both reference branches.

DAC source headroom
   Body effect on the PMOS steering switches left the source 0.35 V at
   ss_m40. Tying the switch well to the source node gives 0.39 V with
   4/0.5 um switches and cut the output capacitance from 124 fF to 59 fF.

D and DB skew of 33 ps
   Q lags Q_N inside the kit flop. D from Q_N through an inv_2, DB from Q
   through an inv_4 and a cross-coupled inv_1 pair bring the skew to 8 to
   19 ps.

Benches
-------

Wake-up runs stopped with a time step too small
   The wake bench stopped at ss_m40, ss_125 and ff_m40, at a different time
   in each run and on a different node (the bench reference, the IBIAS pin,
   once the input). Every stop fell about 1 ns after a rising clock edge,
   where the StrongARM evaluates. A decoupling capacitor on the bench
   reference, a follower loop in place of its current-controlled source, the
   trapezoidal method and rshunt each moved the stop but did not remove it.
   reltol of 1e-4 ran through at 2.9 s a clock. The likely cause is the comparator's
   internal nodes (tail, latch and stack nodes), which had no capacitance but
   their junctions. With wire estimates of 0.5 to 2 fF on those nodes,
   ss_m40, ss_125 and ff_m40 ran through at the default reltol, but one of
   twenty offset samples at tt still stopped, 0.6 ns into an evaluation.
   With 2 to 5 fF, which is closer to what the drawn comparator will carry,
   that sample ran through as well, and the comparator then decides 1 mV in
   1.95 ns at ss_m40 (slicer) instead of 1.4 ns. gmin of 1e-10 did not help. The next
   sign-off run still stopped twice in 27 whole-modulator runs (wake at ss_125 and one offset
   sample), on a bench clock buffer node and on the bench reference. itl4 of
   100 let the first through but not the second, and reltol of 1e-4 let both
   through. The whole-modulator benches now run at reltol 1e-4 with itl4 of
   100, at 2.4 to 2.7 CPU seconds a clock instead of 1.2 to 1.5, and the
   sign-off run that followed had no stop in its 27 runs.

Power-down current of 142 uA
   A pd run that started in power-down from its operating point drew 141 uA
   from VDDD at ff_125. The operating point left the comparator's SR latch
   at its metastable point, where both halves conduct, and with the clock
   gated off nothing resolved it in the transient. Silicon leaves that point
   within nanoseconds by noise. The pd bench now converts for 16 clocks
   before PD rises, so every latch holds a real state, and measures 1 to 2 us
   after PD rises: 1.53 uA at ff_125 in the sign-off run.

Whole-modulator CPU time
   With reltol at 1e-4 and a 0.1 ns maximum step, 16 clocks at tt took 81 CPU
   seconds, 5 s a clock. The default reltol of 1e-3 with a 1 ns maximum step
   took 20 s for the same 16 clocks, and the typ bench then ran at 1.14 s a
   clock. The clock and PD edges stay breakpoints of their sources. The
   default reltol was later given up for robustness (see above), so the
   1 ns maximum step is what remains of this saving.
