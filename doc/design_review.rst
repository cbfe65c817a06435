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
     - The model bench at every corner, with its parameters from that
       corner's block decks, holds the sndr row at ss_m40 and ss_125: 70.9 and
       71.2 dB at k = 1.19 and 1.22, with full scale 0.986 and 0.982 Vpp.
   * - R2
     - OTA2 phase margin of 30 to 42 deg. Rz and the VG2 capacitance make a
       pole near the 100 MHz crossover, and the Rz step rings past T/2.
     - high
     - C2 = 8 pF with Rz = 2.52 kOhm, a lead capacitor Cf across Rz, and OTA2
       compensated against that real feedback network.
     - ota2_loop at every corner in the sign-off run, with the real DAC2,
       the reset switches and the wire estimate on VG2. ota2_step runs in the
       sign-off run too, and the project rows ota2_direct_step and ota2_ramp
       hold the direct step and the ramp within 5 % of the plan at every corner
       (see L1 below).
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
     - The model bench at ff_m40 (k = 0.80) gives 62.4 dB at -6 dBFS and an
       MSA of -2 dBFS, with the first integrator at 0.70 V at -6 dBFS and
       0.75 V at -2 dBFS against OTA1's range of 1.0 V. The msa_stretch row
       prints it, and the sndr_stretch row's miss there is listed in
       signoff/pending. make overload at ff_m40 covers recovery on transistors.
   * - R5
     - DAC1 noise left out its bias mirror, 71 nV/rtHz instead of 45.
     - medium
     - DAC1 sources mirror from their own reference branches of twice I1, with
       long steering switches for headroom.
     - dac_noise runs .noise of DAC1 with the bias block and the bench
       reference in the sign-off run. The project rows dac1_noise and
       input_noise hold its in-band estimate at ss_125 to the plan's 45 and
       55 nV/rtHz (see L2 below).
   * - R6
     - A whole-modulator run at 1 to 2 CPU seconds per clock could overrun
       CI on two cores.
     - medium
     - Only the wake bench simulates power-down. Each whole-modulator run
       measures its CPU seconds per clock and the bench minutes follow.
     - Every whole-modulator bench prints cpu_s_per_clock. The README gives
       the measured CI time on 8 cores, the CPU seconds of the sign-off run and
       the estimate for 2 cores (see L6 below).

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
     - signoff/ota1.toml, of kind analog, holds the drawn OTA1 to zero DRC
       errors, an LVS match and its phase margin alone at five corners. A
       planted missing via (tests/faults/ota1_layout_missing_via.patch) fails
       its LVS. Every bench that holds OTA1 runs on its extracted netlist,
       as the wake, ota1_loop and ota1_gain rows require.
   * - S2
     - The test counter has no link to PD. With TEST raised while powered
       down and PD released 100 us later, 3,200 of the 4,096 counted clocks
       are forced zeros, and the flagged count reads as an offset of about
       -390 mV.
     - medium
     - The test logic takes PD. It holds the counter cleared while PD is high,
       and starts the 4,096 clocks only when TEST is high and 64 clocks have
       passed since PD fell. The logic bench must run that sequence.
     - rtl/ishwake_test.sv holds the counter cleared while PD is high and
       starts 64 clocks after PD falls. The logic bench around the model
       raises TEST in power-down, releases PD 100 us later and checks that the
       count covers exactly the 4,096 clocks from 64 clocks after PD fell,
       with no valid flag before. It also aborts a count by TEST and by PD.
       A planted count window of 4,095 clocks
       (tests/faults/testmode_short_window.patch) fails the logic_bench row.

Review of the first whole modulator
-----------------------------------

The first whole modulator on transistors was read as at a design review, with
ota2_step, dac_noise and the operating points of every block rerun and an
ideal continuous-time loop in Python beside it. Eight findings came out of it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - ota2_step took its zero where D crosses mid-supply, when the switch
       gate charge had already moved OTA2's output 10.7 to 14.6 mV. The direct
       share read 0.69 (tt) and 0.61 (ff_125) instead of 0.89 and 0.86, and
       the model would have taken a direct path 23 to 29 % low.
     - high
     - The bench references the step to the level before the edge and reads
       at T/2, the comparator's decision. OTA2 gained 2.6 kOhm nulling
       resistors and a smaller Cc, Rz became rppd with an rsil trim, and C2
       is 7.9 pF.
     - ota2_step in the sign-off run prints direct_ratio and ramp_ratio
       against I2 Rz and I2/C2 of the plan. The project rows ota2_direct_step
       and ota2_ramp hold both within 5 % at every corner. In the CI run at
       commit e5b02d5 the direct step was 0.963 (ff_125) to 1.036 (ss_125) of
       the plan and the ramp 0.979 (ss_125) to 1.026 (ff_125).
   * - L2
     - DAC1's reference chain gave 220 nV/rtHz at ss_125 with the bit held,
       143 nV/rtHz at 1 MHz. Folded by the bit, about 100 nV/rtHz stayed in
       band, which left no margin on the 68 dB SNDR row.
     - high
     - Cascoded, degenerated mirrors in the bias block and the DAC, and an
       RC on each DAC mirror gate, bypassed for a while after PD falls (since
       M2 below, 0.9 to 1.0 MHz at ss_125 and a bypass of 0.49 to 0.80 us).
       The bench reference is a fixed voltage over rppd copied into a
       degenerated, cascoded PMOS mirror, 1.1 pA/rtHz into IBIAS.
     - dac_noise prints the density at 100 kHz, 1 MHz and 16 MHz and the
       in-band estimate. The project rows dac1_noise (at most 45 nV/rtHz)
       and input_noise (at most 55 nV/rtHz) hold it at ss_125. The CI run
       at commit e5b02d5 gave 41.0 and 53.9 nV/rtHz, referred through a fixed
       10 kOhm, which M2 below corrects.
   * - L3
     - The DAC reference lines ran 5 to 14 % high (full scale about
       1.1 Vpp), DAC2 12 to 26 %, so I2/I1 was 0.19 against 0.171. OTA2's
       tail carried 71 uA, not 50 uA.
     - high
     - Every mirror in the bias block and the DAC is a self-biased cascode,
       so each main drain sits at its reference's voltage. OTA2's sources are
       matched three-device stacks.
     - dac_scale prints full scale (4 I1 Rin, Rin at the corner) and I2/I1.
       The project rows full_scale (within 2 %) and dac_ratio (within 3 %)
       hold them at every corner. The CI run at commit e5b02d5 gave 0.982
       (ss_125) to 1.017 Vpp (ff_m40) and 0.1734 to 0.1744.
   * - L4
     - The wake row passed, but nothing showed its margin. OTA1's load gates
       settle through 1 MOhm onto about 3 pF after release, an estimated 1.3
       to 1.8 us against the plan's 0.5 us, and extraction adds capacitance.
     - medium
     - The wake bench also prints density_step_1us, the step between the two
       windows that start 1 us after release, from the same run. It is small
       at every corner, so the load-gate node was left as it is.
     - wake at every corner on the extracted OTA1 prints density_step_1us.
       In the CI run at commit e5b02d5 it was 0.0078 at tt and at most
       0.0039 elsewhere, against 0.02 for the row at 2 us.
   * - L5
     - The plan's transistor run of overload and recovery was missing.
     - medium
     - make overload runs the whole modulator at ff_m40 (k = 0.80) with
       1.2 FS for 200 clocks, then +0.25 FS, and prints the clocks until the
       64-clock density is back within 0.02 of 0.625 and both integrators'
       peaks.
     - make overload, outside the sign-off run, and the README. At commit
       bba9333 the density was back within 0.02 of 0.625 eight clocks after
       the step, and the integrators peaked at 1.31 V differential each.
   * - L6
     - .ci/run took 41 minutes on 8 cores for 18,400 CPU seconds, at 2.4 to
       2.7 CPU seconds a clock with reltol 1e-4, and about 155 minutes on 2
       cores.
     - high
     - The stops that reltol 1e-4 had covered came from a retiming flop's
       master latch flipping about 1 ns after a rising clock edge, with the
       kit cells' SPICE netlists free of wiring capacitance. The kit cells now
       carry their layout's capacitance, and the harness runs at the default
       reltol with a 0.5 ns maximum step and vntol and abstol loosened to
       100 uV and 1 nA. layout/merge.py cuts OTA1's extracted netlist from
       146 resistor bars and 1,345 capacitors to 32 and 546. The offset bench reads 24 clocks, corrected by the first
       integrator's state, in place of a 128-clock sinc3 window.
     - Every whole-modulator bench prints cpu_s_per_clock, and the README
       gives the sign-off run's CPU seconds and the CI time. At commit
       e5fa6e7, with the model, agree, logic and flow benches, make check
       took 48.6 minutes on 8 cores and 13,280 CPU seconds, with no stop in
       its 30 whole-modulator runs, at 1.9 to 2.7 CPU seconds a clock. A
       2 ns step and looser tolerances each saved a fifth or more and each
       brought stops back. At commit ee2a800, with KLU, a 1 ns step, a rerun
       at 0.5 ns for a run that stops and DOUT read at the rising edge in
       place of the bench flop, make check took 39.0 minutes and 10,941 CPU
       seconds, at 1.32 to 2.29 CPU seconds a clock, with no stop; the last
       clean-clone run, at fb7c4f0 with the same decks, took 46.1 minutes and
       12,557 CPU seconds. The 10,000 CPU seconds are still missed and stand
       in signoff/pending with the four attempts.
   * - L7
     - typ and offset set only the four integrator outputs, so with the bit
       at a rail C1 and C2 started charged.
     - low
     - typ, offset and overload start from the state that power-down leaves:
       every integrating capacitor empty, and the retiming flops holding a
       low bit.
     - The initial conditions in benches/typ.sp, benches/offset.sp and
       benches/overload.sp. The wake bench starts in power-down and needs
       none.
   * - L8
     - In long runs the in-band second harmonic stood at -76 dBc (tt) and
       -71 dBc (ss_125), and the floor 5 to 7 dB above the ideal loop's. In
       an ideal loop a charge per DAC1 transition of about 2e-3 of I1 T that
       depends on its direction gives that second harmonic.
     - high
     - dac_isi measured 2.1e-3 of I1 T. Twin retiming flops, one on Q and
       one on QB, each with its own driver, make a rising bit's D and DB
       edges the mirror image of a falling bit's.
     - dac_isi prints the charge per rising and falling transition at every
       corner, and the project row dac1_transition_symmetry holds the
       difference under 3e-4 of I1 T. The CI run at commit e5b02d5 gave
       4.7e-6 (tt) to 2.3e-5 (ff_125). The model takes each corner's
       measured charges. make spectrum runs the 2,048-clock transistor record
       at tt and ss_125 and places its second harmonic, floor and SNDR in
       the model's spread over 64 records (M3 below).

Review of the signed-off design
-------------------------------

The signed-off design was read again line by line: the model against the
circuits, the block decks that feed it, every bench behind a signed-off row,
the test counter and the pending list, with the model bench at ss_125, 40
model records of the make spectrum length, and two 2,048-clock transistor
records with the harness of the sign-off run. Five findings came out of it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - The model injected DAC1's noise at 1/2.2 of its measured density at
       ss_125. dac_noise printed the differential output current times
       10 kOhm, and the conversion handed the model that figure over 2 Rin,
       while the model refers the current it is given through Rin alone.
     - medium
     - measure/blocks.py converts through the bench's own transresistance,
       the rin_total_ohm that dac_noise prints (dac_noise_current).
     - tests/test_blocks.py feeds 400 nV/rtHz through the conversion into
       the model as DAC noise alone and gets the SNDR of the same density at
       the input within 0.5 dB (58.86 against 58.79 dB, three seeds), where
       the old factor reads 5.8 dB high. The model bench at every corner in
       the sign-off run takes DAC1's noise that way (71.0 dB at ss_125 at
       commit daad62e).
   * - M2
     - dac_noise referred DAC1's current to the input through a fixed
       10 kOhm, where Rin,total is 11.1 kOhm at ss_125. Referred right, the
       signed-off DAC1 read 45.5 nV/rtHz and the input 57.4 nV/rtHz, over the
       project rows of 45 and 55.
     - medium
     - dac_noise refers through an rppd replica of the input resistor plus
       the 1 kOhm source at the corner, and a test holds the replica to the
       drawn resistor. DAC1's noise came down in the circuit: four times the
       gate filter capacitance with a longer wake-up bypass, stacked bias
       reference mains for less flicker noise, and wider DAC PMOS mains on
       more degeneration. Four MOS devices were added.
     - The project rows dac1_noise and input_noise at ss_125 in the sign-off
       run: 39.9 and 53.0 nV/rtHz at commit daad62e. The
       wake, dac_scale, dac_isi, ota2_step and pd rows hold the changed
       circuit at their corners in the same run.
   * - M3
     - make spectrum set one 2,048-clock transistor record against one model
       record. On records that differ only by up to 1 mV of DC and 0.1 dB of
       level the model's in-band floor spreads by 10 dB, so one record could
       not resolve the 3 dB asked of it.
     - medium
     - spectrum_model runs the model on 64 such records from a fixed seed and
       prints the 5th, 50th and 95th percentiles of each figure and the mean
       noise in five octave bands from 0.5 to 16 MHz. make spectrum places
       each transistor figure among them (measure.spread) and names the model
       suspect outside the 5th to 95th percentile or where a band differs by
       more than 1 dB.
     - tests/test_spread.py, and make spectrum after the M5 and M2 changes
       (README, Long records against the model's spread). With the circuits
       of daad62e the in-band floor lies at the 72nd percentile at tt and the
       42nd at ss_125, so the 5.6 dB floor difference once listed is gone.
       The model is still suspect at tt (second harmonic at the 100th
       percentile, 0.5 to 4 MHz bands 1.5 to 2.6 dB high) and at ss_125 (SNDR
       below every model record, from a third harmonic near -68 dBc), both
       open in signoff/pending.
   * - M4
     - The model's Verilator build was cached in build/model_cache and shared
       by the model, agree and spectrum benches at every corner.
     - low
     - make verilate builds it into build/model before check, test, model and
       spectrum. Benches and tests use the binary read-only and fail when it
       is missing or older than its sources. The logic and flow benches work
       in their own run folders.
     - tests/test_modelrun.py (the stamp follows every source, a stale binary
       is refused, runs use the binary that make built). .ci/run builds it
       through make check.
   * - M5
     - A 2,048-clock record at ss_125 read SNDR 40.4 dB. At clock 1,476 the
       comparator's input crossed zero while it decided, the NOR latch held Q
       and QB both high to the retiming edge, and the two retiming flops gave
       D = DB = 1, an error the loop does not shape.
     - high
     - QB is the inverse of Q, so the two flops take complementary inputs
       whatever the latch holds, and an unresolved decision gives a valid
       bit. No device was added, and the flops and drivers whose mirror-image
       paths keep DAC1's transitions symmetric are unchanged. The balance is
       held by Gear integration at the 1 ns step rather than by vntol, which
       stays at 100 uV (design notes, Comparator held at its balance point).
     - The retiming bench crosses zero once a clock at the comparator's
       decision, 100 clocks from 0.35 ns before the edge to 0.15 ns after: the
       old comparator gave D = DB at tt and ss_125, the new one at no corner.
       Every whole-modulator bench prints invalid_codes, and project rows hold
       it at 0 for retiming, wake, typ, offset and agree wherever they run.
       The ss_125 record with the new comparator read 69.2 dB with no invalid
       code (by hand at 9cad312), and 67.9 dB with no invalid code after the
       DAC changes (c9ee96f, M3). dac1_transition_symmetry holds at every
       corner.

Review of the plan beyond the specification
-------------------------------------------

The plan's trim mode and decimation filter were read by a reviewer who had no
part in them, working from the specification and the plan with small Python
calculations. The plan now carries each fix. Neither the trim mode nor the
filter is built yet, so nothing covers these findings today.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - N1
     - C2's trim units with a plate on OTA2's output sit across the whole C2
       and Rz branch. The direct step at T/2 falls to 0.57 of I2 Rz at the
       largest code, and the ideal loop loses 7 dB at -6 dBFS (66.1 dB at
       k = 1).
     - high
     - C2's units switch between VG2 and the node between C2 and Rz, so Rz
       and Cf stay in series with the whole bank, and Cf is sized again with
       the switches on VG2.
     - Not yet covered: the trim bank is not built. ota2_step and ota2_loop
       at the code extremes will cover it.
   * - N2
     - A half-band FIR cannot correct the CIC's droop: with
       H(f) + H(fs/2 - f) = 1, lifting 250 kHz by 0.9 dB leaves 19.3 dB of
       rejection at 750 kHz.
     - high
     - The last stage is a general linear-phase FIR decimating by 2 that
       carries the droop correction.
     - Not yet covered: the decimation filter is not built.
   * - N3
     - A fourth-order CIC by 16 gives 68.3 dB at 1.75 MHz, the edge of the
       first band that folds into 0 to 250 kHz, and no later stage removes it.
     - medium
     - A fourth-order CIC by 8 (93.5 dB at 3.75 MHz), a half-band FIR by 2 and
       the droop-correcting FIR by 2.
     - Not yet covered: the decimation filter is not built.
   * - N4
     - With one code chosen at 27 C, k at the slow corners moves from 1.189
       (-40 C) to 1.224 (125 C), and no 4-bit code keeps both ends within
       0.97 to 1.03.
     - medium
     - The residual row follows the LSB and the temperature span: trimmed k
       within 0.95 to 1.05 for a 3-bit bank, with the trimmed SNDR as the
       gate.
     - Not yet covered: the trim search is not built. A unit test of the
       code picker at k = 1.189 and 1.224 will cover it.
   * - N5
     - The modulator holds about 325 MOS devices and 88 % of a
       whole-modulator run's CPU is device evaluation. A 4-bit bank of 56
       devices would add about 17 % and take CI past 120 minutes on 2 cores.
     - medium
     - A 3-bit bank with two devices a unit (about 24). Each step states its
       device count, its CPU seconds a clock and the measured 2-core CI time.
     - Not yet covered for the bank. The README's CI section states the
       device count (doc/devices.py), the CPU seconds a clock and the 2-core
       time of the last clean-clone run.
