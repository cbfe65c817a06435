Design review
=============

The plan was reviewed before any circuit existed, by reviewers who had only the
specification and the plan. Each finding below came with a failing case worked in
numbers. The plan was fixed before design started, and no limit was eased. The
last column names the bench or run in this repository that covers the finding
today, or says plainly that nothing covers it yet.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - SNDR at ss_125 fell to about 67.6 dB. The rppd temperature coefficient
       stretches the loop filter time constants by k = 1.235, and a fixed IBIAS
       let full scale grow to 1.11 Vpp.
     - high
     - A resonator resistor Rg of about 0.5 MOhm places the NTF zeros in band.
       IBIAS is a fixed voltage over rppd, so full scale tracks the resistors.
     - Not covered yet. It needs the real-number model, which is not built
       (listed in signoff/pending under the sndr row).
   * - R2
     - OTA2 phase margin of 30 to 42 deg. Rz and the VG2 capacitance make a
       pole near the 100 MHz crossover, and the Rz step rings past T/2.
     - high
     - C2 = 8 pF with Rz = 2.52 kOhm, a lead capacitor Cf across Rz, and OTA2
       compensated against that real feedback network.
     - ota2_loop at every corner in the sign-off run, with the real DAC2,
       the reset switches and the wire estimate on VG2. ota2_step, run by hand
       with signoff sim and not part of the sign-off run, prints OTA2's output
       at T/4 after a DAC2 step, less the ideal ramp, as a fraction of I2 Rz:
       0.69 at tt, 0.76 at ss_m40, 0.65 at ss_125 and 0.61 at ff_125 on the
       schematic, against the plan's 0.98 to 1.02. That aim is not met and is
       in the design notes.
   * - R3
     - The first integrator swung 0.53 V differential at -6 dBFS with
       C1 = 7 pF, past the +/-0.4 V it was sized for.
     - medium
     - C1 = 10.5 pF with R2 = 23.3 kOhm, which keeps C1 R2.
     - ota1_gain loads OTA1 with R2. The typ bench prints the first
       integrator's differential peak (int1_peak_v).
   * - R4
     - At ff_m40 (k = 0.80) the loop overloaded inside full scale.
     - medium
     - The tracking reference of R1 keeps full scale at 1.0 Vpp. The model
       clips at the OTA range and the msa_stretch row shows the margin.
     - Not covered yet. It needs the model (listed in signoff/pending).
   * - R5
     - DAC1 noise left out its bias mirror, 71 nV/rtHz instead of 45.
     - medium
     - DAC1 sources mirror from their own reference branches of twice I1, with
       long steering switches for headroom.
     - dac_noise, run by hand with signoff sim, runs .noise of DAC1 with the
       bias block and the bench reference. It gives 220 nV/rtHz at ss_125 and
       224 nV/rtHz at ss_m40 input-referred over 1 kHz to 250 kHz, against
       the 45 nV/rtHz budget. The DAC alone gives 36 and 31 nV/rtHz. The
       budget is not met, the reference and bias chain dominate, and the
       design notes say what is open.
   * - R6
     - A whole-modulator run at 1 to 2 CPU seconds per clock could overrun
       CI on two cores.
     - medium
     - Only the wake bench simulates power-down. Each whole-modulator run
       measures its CPU seconds per clock and the bench minutes follow.
     - Every whole-modulator bench prints cpu_s_per_clock. The README gives
       the CI time on 8 cores and the estimate for 2.

Second review
-------------

A second reading of the plan found two more cases.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A drawn OTA1 with a spacing error would still extract and pass every
       row, because the plan has no configuration of kind analog and so no
       DRC or LVS of the layout.
     - high
     - The drawn OTA1 gets its own configuration of kind analog, with zero
       DRC errors and an LVS match, and its extracted netlist replaces the
       schematic in every row that names the extracted OTA1.
     - Not built yet. OTA1 is not drawn, and the configuration is listed in
       signoff/pending.
   * - S2
     - The test counter has no link to PD. With TEST raised while powered
       down and PD released 100 us later, 3,200 of the 4,096 counted clocks
       are forced zeros, and the flagged count reads as an offset of about
       -390 mV.
     - medium
     - The test logic takes PD. It holds the counter cleared while PD is high,
       and starts the 4,096 clocks only when TEST is high and 64 clocks have
       passed since PD fell. The logic bench must run that sequence.
     - Not built yet. The test-mode logic and its bench are listed in
       signoff/pending with this rule.
