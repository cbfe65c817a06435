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
   With equal fingers the bias block still delivered 5.4 times IBIAS on IN1
   and 5.15 times on IP1 at tt, and DAC2 ran up to 26 % high, so I2/I1 was
   0.19 against 0.171. Each long mirror device saw its receiving diode's drain
   voltage, not its own, and a long device here has a gm/gds of only 25 to 35.
   Every mirror in the bias block and both DAC mirrors are now self-biased
   cascodes. The cascode gates sit on the line that feeds each reference and
   the main gates one Rb drop below it, so every main drain sits at its
   reference's voltage. dac_scale gives full scale 0.982 to 1.017 Vpp and I2/I1
   0.1734 to 0.1744 over the corners. About 1.1 % of the spread is the bench's
   1 kOhm source, which does not track rppd.

NMOS mirrors soft at ff_125
   With 1u/4u NMOS fingers at 0.2 V drain-source the lines came out 1 to 2 %
   high at ff_125, where a long NMOS still gains 7 % of current between 0.2 and
   0.3 V. The main fingers are now 1u/6u, which puts about 0.3 V on every main
   drain there, and the 8u/0.5u cascodes leave room for it.

DAC2 reference cascode out of saturation
   The DAC cell is placed twice with lines six times apart. With wide long
   mains, DAC2's NMOS main gate fell to 0.13 V at ff_125, its reference cascode
   left saturation and the sink came out 3 to 10 % high. The NMOS mains are now
   4u/4u, which keeps that gate above 0.25 V.

Power-down clamps shorted through Rb
   The first self-biased bias block clamped the IBIAS pin to VDDA and nref to
   VSSA with Rb between them, and drew 260 uA in power-down. A transmission gate
   in series with each Rb now opens in power-down. Its PMOS well had to move to
   the pin side, because a well on the Rb side was forward-biased from the pin
   and drew 9 uA.

MOS capacitor wired as a junction
   The first DAC gate filter had its NMOS capacitor's drain on the filter node.
   It leaked 100 nA at ff_125 through the 20 kOhm filter resistor, a 2 mV gate
   offset. The gate is now the filter terminal.

Wide PMOS fingers in the model
   A single 32 um PMOS finger needs 60 mV more source-gate voltage than two
   16 um fingers in the PSP model, so PMOS fingers are kept at 10 um or less.

DAC1 noise from the reference chain
   dac_noise gave 220 nV/rtHz input-referred at ss_125 with the bit held, of
   which the DAC alone was 36. In the loop the bit folds the chain's noise from a
   few MHz to 16 MHz into the band at full density, and below the band it is a
   gain noise, 0.35 of its density at -6 dBFS. The cascoded, degenerated chain
   now gives 90 nV/rtHz in band with the bit held and 26 nV/rtHz averaged over
   2 to 16 MHz, which the DACs' own 1.5 MHz gate filters bring about. Taken as
   the bit folds it, DAC1 is 41 nV/rtHz against 45, and the total with Rin and
   OTA1 is 53.9 against 55 at ss_125. The filters are shorted for the first
   0.25 us after PD falls, because a 20 kOhm filter settling from its clamp
   alone took 0.6 us, and the bypass gates had to be 4u/0.5u, since 1u/0.13u
   switches barely conducted at mid-rail.

DAC1 noise over budget once referred at the corner
   The figures above were referred through a fixed 10 kOhm. Referred through
   Rin,total at the corner (11.1 kOhm at ss_125), dac_noise at commit 4333e58
   gave 45.5 nV/rtHz for DAC1 and 57.4 nV/rtHz in total at ss_125, against 45
   and 55 (schematic). To see where it came from, we ran the same DAC1 and
   bias chain in a .noise deck that prints every device's share at the
   output, referred the same way. The shares add up in power to the bench's
   99.5 and 29.3 nV/rtHz.

   .. list-table:: DAC1 noise at ss_125, commit 4333e58, schematic (nV/rtHz)
      :header-rows: 1

      * - source
        - 1 to 250 kHz
        - 2 to 16 MHz
      * - bench reference (IBIAS)
        - 56.8
        - 7.8
      * - bias block
        - 71.9
        - 13.5
      * - of which the nref main, XMnr (flicker 32.2)
        - 50.2
        - 6.1
      * - of which its degeneration, XRnr
        - 28.2
        - 4.4
      * - of which the PMOS reference main, XMpr
        - 25.9
        - 5.3
      * - DAC cell
        - 38.7
        - 24.8
      * - of which XRps, XMps, XMns, XRns
        - 13.0, 13.2, 15.3, 9.0
        - 11.3, 11.5, 10.3, 8.4
      * - of which the gate filter resistors
        - 14.4, 14.1
        - 5.9, 5.5
      * - total
        - 99.5
        - 29.3

   The estimate takes 0.35 of the in-band figure and all of the 2 to 16 MHz
   one, so in power the reference gave 22 % of it and the bias block and the
   cell 39 % each (21, 29 and 28 nV/rtHz of the 45.5). Above 2 MHz the cell's
   own output devices dominate. Part of the chain's noise reaches the output
   through the cascode gates, which the filters do not reach. The nref diode
   runs at IBIAS alone, so it is the noisiest stage of the chain, but its
   thermal share is close to what the pin's headroom allows. Its flicker share
   and that of the PMOS reference can only be cut with gate area.

   Four changes took DAC1 to 39.9 nV/rtHz. The figures after each are from
   the same .noise deck at ss_125 on the schematic.

   #. The gate filter capacitors are four times larger, which moves the
      filters from 2.6 and 3.5 MHz to 0.9 and 1.0 MHz at ss_125 (42.7).
   #. The nref main is two stacked halves of the same 1u/6u fingers, four
      times the gate area at the same W/L (41.5). Wider fingers at the same
      W/L were tried first and took I1/IBIAS 6 to 17 % low, from the
      narrow-width effect noted above.
   #. The PMOS reference main in the bias block is stacked the same way
      (41.1). Rnr and Rpr are 0.3 and 0.2 um longer to make up for the 0.4 %
      that a stack passes less than single fingers and to centre full scale.
      dac_scale at commit 58aa833 gives 0.983 to 1.017 Vpp over the corners
      (0.982 to 1.017 at 4333e58) and I2/I1 from 0.1735 to 0.1748.
   #. The DAC's PMOS source and reference are degenerated by 0.16 V instead of
      0.12 V at ss_125 on mains 1.5 times wider, with 0.5 um cascodes, and the
      NMOS degeneration is 15 um instead of 12 um (39.9).

   dac_noise at commit 58aa833 (schematic) then gave, for DAC1 and the total:

   .. list-table::
      :header-rows: 1

      * - corner
        - in band
        - 2 to 16 MHz
        - dac1_estimate_nv
        - total_noise_nv
      * - ss_125
        - 91.2
        - 23.9
        - 39.9
        - 53.0
      * - ss_m40
        - 81.9
        - 20.9
        - 35.5
        - 43.4
      * - tt
        - 84.6
        - 21.4
        - 36.5
        - 45.9
      * - ff_125
        - 86.7
        - 22.0
        - 37.5
        - 49.4
      * - ff_m40
        - 76.2
        - 19.0
        - 32.7
        - 39.9

   At ss_125 the bench reference now gives 55.6 nV/rtHz in band, the bias
   block 62.6, and the cell 36.0 in band and 22.7 above 2 MHz, still mostly
   from XRps, XMps, XMns and XRns. The modulator
   holds four MOS devices more: XMnr2 and XMpr2 in the bias block and XSpu in
   each DAC (see Comparator, clocking and DAC).

   Tried and not kept, with the same deck at ss_125 on the schematic:

   * All four DAC degeneration resistors twice as long on the old mains, with
     the larger capacitors, gave 35.8 nV/rtHz, but IBP fell to 0.26 V at
     ss_m40 and put the bias block's IP1 cascode in triode. Part of the gain
     was the line's noise current splitting into that cascode.
   * Sixteen times the filter capacitance gave 39.9 nV/rtHz alone, but the
     capacitors' gate leakage through the filter resistors took I1 0.7 % low
     at ff_125.
   * NMOS DAC mains twice as wide raised I2/I1 to 0.1762 at ff_125, over its
     limit.
   * Shorter filter resistors (28 um) with the larger capacitors gained
     nothing (39.9).

Bench reference: slow tail on IBIAS, then time-step stops
   A first quiet reference filtered its output gate with 49 pF. Every pin
   voltage step, as at each power-down release, coupled into that gate and left
   a 300 ns tail on IBIAS, so the DAC currents took 1 us to come within 2 %.
   Without the filter and with a tenfold front branch the tail was gone, but its
   30 pF of gates made a tt wake run stop twice with a time step too small on
   the reference's line node, and a 1 pF decoupling capacitor only moved the
   stop. The reference is now a fixed voltage across the input resistor's
   geometry, copied by a current-controlled source into a 5:1 degenerated,
   cascoded PMOS mirror, with no controlled-source loop. Its IBIAS noise is
   1.1 pA/rtHz in band at ss_125, and the DAC currents settle within 361 ns of
   PD falling there.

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

First OTA layout
----------------

Serpentine rppd extracted as the wrong resistor
   Magic's serpentine rppd (snake 1) came back from the flattened GDS as one
   84.7 um device with both ends on one net, plus a 0.3 um sliver, and LVS
   failed. Every bent resistor is now drawn as straight bars in series, joined
   by metal1, whose lengths add up to what the kit's LVS compares for a bent
   resistor, (b+1) l + b (2 w + 0.18 um). XRB1, for example, is 40 bars of
   49.15 um.

No resistor found by LVS
   Magic writes rppd without the EXTBlock layer (111/0). layout/extblock.py
   adds it 0.18 um around the resistor poly, fills gaps under 0.31 um, and runs
   from the layout script after the GDS is written.

Metal2 errors from the generator's own vias
   The MOS generator's default vias broke metal2 spacing and area on small
   devices (0.5/0.13 um, and 4/0.5 um with joined gates). We draw metal1-only
   strips and place every via in the script. Unused 0.13 um and 0.5 um gate
   contacts get extra metal1 to reach the minimum area.

Pair dummies seen as extra devices
   Dummies with the gate on VSSA and both diffusions on C1N stayed in the LVS
   netlist, because only fully shorted devices are dropped. Each dummy now has
   gate, source and drain on the net of its end column.

INP shorted to C1N
   The metal2 gate lines ran over the dummies' gate via pads on the way to their
   metal3 riser. The dummy vias moved to the other side of each row.

Extracted common-mode loop unstable
   With the first wiring the extracted CMFB margin was -126 deg at ss_m40 and
   -140 deg at ff_m40, against 141 and 138 deg on the schematic. Removing
   capacitor groups from the extracted netlist one at a time found 20.7 fF
   between CMB and SENSE, from metal4 tracks side by side for 150 um. That
   coupling of the output common mode into the load gates closes the positive
   first-stage common-mode loop again. A VSSA track now separates SENSE from
   CMB, CMB no longer runs beside the outputs, 2.1 fF remains, and the margins
   are 127 and 140 deg.

Slow operating points on the extracted OTA1
   Each rppd bar's body is a node that only capacitors reach in the extracted
   netlist (146 in OTA1), so every operating point went into dynamic gmin
   stepping and ota1_gain at ss_m40 took over 5 minutes. rshunt of 1e12 Ohm
   in every sign-off simulation takes it to 45 s with the same gain.

Common-mode loop unstable again at ss_bcs_m40
   At the crossed corner ss_bcs_m40 the extracted CM margin read -125.9 deg,
   against 142 deg on the schematic. Deleting capacitors from the extracted
   netlist traced it to about 4.5 fF of coupling from OUTP, OUTN and SENSE into
   CMB, which is enough because the first-stage common-mode loop peaks by about
   41 dB near 1.5 MHz. XCB1 and XCB2 were doubled to 0.6 pF (16 um by 25 um)
   without growing the cell, and XCS now sits above them with SENSE and its
   output connection kept off the CMB plate, which leaves 3.3 fF. On the
   extracted OTA1, ota1_loop gives a CM margin of 126.5 deg and a PM of 59.3
   deg at ss_bcs_m40 (benches/crossed.toml), 136.7 and 57.6 deg at ff_m40, and
   128.9 and 67.5 deg at ss_m40, and ota1_gain gives 67.2 dB at ss_m40.

Input pairs beyond the substrate ties' reach (LU.b)
   The substrate tie rows ran below the bias row and above the cascodes,
   44.8 um apart, which left the lower half of the pair's upper row (XM12E)
   and of the CMFB pair (XMC12) up to 22.1 um from a tie, against the 20 um of
   LU.b. The kit's KLayout deck did not flag them: it judges each N+Activ
   shape as a whole, and both devices come within 20 um of a tie at their top
   edge. A tie row now runs between the pair's two rows, in the 2.5 um gap
   between their gate contacts, and the farthest N+Activ lies 11.51 um from a
   tie. layout/latchup.py reads the rule part by part in ``make layout``.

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
   The first ota2_step printed 0.69 at tt and 0.61 at ff_125 of I2 Rz at T/4.
   It took its zero where D crosses mid-supply, and by then the switch gate
   charge had already moved OTA2's output 11 to 15 mV the wrong way. The bench
   now takes the mean level over the 5 ns before the edge as its zero and reads
   the output at T/2, where the comparator decides. Measured that way the old
   OTA gave 0.85 to 0.91 of I2 Rz. The OTA needs an input error of the ramp rate
   over its bandwidth, which cost 5 to 8 % and grew with absolute temperature
   because gm is in weak inversion, and DAC2's own transition cost another 2 to
   4 %. Nulling resistors of 2.6 kOhm put the Miller zero on the second pole and
   gained about 10 deg, so Cc fell from 0.54 pF to 0.3 pF and the crossover rose
   from 106 MHz to 194 MHz at tt. Rz became 2.57 kOhm of rppd plus 160 Ohm of
   rsil, whose 3100 ppm/K follows the lag. The step is now 0.984 to 1.008 of
   I2 Rz at every corner (direct_share).

Ramp 1 to 2.5 % slow
   The OTA's input error also drives current through R2, and at ss_125 the
   output is still settling at T/2. C2 is 7.9 pF instead of 8 pF, and the ramp
   is now 0.988 to 1.006 of I2/C2 (ramp_share).

Tail at 71 uA instead of 50 uA
   A stack of three 1 um devices mirrored from one 1 um device ran 26 % high,
   because the threshold depends on L, and the output stage ran 150 uA instead
   of 120 uA from drain-voltage differences. Every NMOS source in OTA2, the
   bias termination included, is now the same three-device stack with 10 um
   fingers. Equal finger widths matter here: an output stage with 11.5 um
   fingers gave the same current for 4 % less width.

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

Output common mode 22 mV off VCM
   The CMFB trimmed only a fifth of the first-stage load current, while the
   trim it needed was the small difference between the tail and output-stage
   ratios (0.25 against 0.625 IB). The CMFB-driven loads now carry about half
   the first-stage current, the CMFB pair is wide and runs in weak inversion,
   and the ratios agree at tt. The output common mode stays within 8 mV of VCM
   and the common-mode margin is 70 to 75 deg. Loads with two thirds of the
   current on the CMFB held 5 mV, but weakened the first stage's common-mode
   diode, and the return through C2 with the CMFB held rose to -3 dB at ss_m40.
   Cross-coupled CMFB loads found a second operating point at ss_m40 with the
   output stage off, so they were dropped.

ota2_step stopped at its first time step
   ss_125 and ff_m40 stopped at 0.1 ps on node vgp with 10 H servo inductors.
   The servo is now a bench integrator whose state is the current in microamps
   on 10 pF. It acts as the inductor did and keeps the matrix well scaled.

Slower OTA2 bias line after the stack change
   The stacks put 990 um2 of gate on IB instead of 288 um2, so IB now settles
   to 2 % in 360 ns at ss_125 instead of 180 ns, inside the 0.5 us budget.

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
   through an inv_4 and a cross-coupled inv_1 pair brought the skew to 8 to
   19 ps.

Charge per DAC1 transition depended on its direction
   Long transient runs carried a second harmonic at -76 to -71 dBc, and in an
   ideal loop a charge per DAC1 transition of about 2e-3 of I1 T that does not
   change sign with the direction gives that. One flop driving D from Q_N and DB
   from Q always crossed in the same order, and dac_isi measured 2.1e-3 of I1 T
   (9.6e-4 with the cascoded DAC). Twin flops on Q and QB, each with its own
   inv_4, make the edges of a rising bit the mirror image of a falling bit's.
   Their crossings are 16 to 48 ps apart, yet dac_isi gives at most 3e-5 of
   I1 T at every corner.

Steering switch width and charge per transition
   16 um steering switches raised the charge per transition from 24 to 61 fC,
   1.2 ns of equivalent delay. 8 um PMOS and 4 um NMOS switches give 31 to
   38 fC (0.56 to 0.86 ns) and still leave the output cascodes saturated.

dac_isi start state
   The operating point left the retiming flops in either state, once with D
   and DB both high, so one side of the DAC collapsed and the transitions
   drifted by 3 fC over the run. Neither a nodeset nor a reset pulse fixed it,
   since the reset leaves D and DB both low. An initial condition on the latch
   nodes now starts the flops with the bit low.

Unresolved decision retimed as D = DB
   A 2,048-clock spectrum record at ss_125 with the whole-modulator harness
   read an SNDR of 40.4 dB, its floor 20 dB higher from clock 1,152 on. At
   clock 1,476 the comparator's input crossed zero while it decided
   (-0.48 mV at the rising edge, +0.02 mV 0.6 ns later). Both StrongARM
   outputs stayed near mid-supply for the rest of the half clock, set and
   reset were both high, and the NOR latch held Q and QB high from 7 ns to
   16.4 ns. Q and QB each had their own retiming flop, so the falling edge
   gave D = DB = 1. Both DACs then fed back neither level while DOUT said 1,
   and the loop does not shape that error.

   QB is now the inverse of Q instead of a buffer of the latch's other node,
   and the flops and drivers are as they were. The flops' inputs are
   complementary whatever the latch holds, so an unresolved decision gives a
   valid bit (a 1 when both latch nodes are low), as a metastable comparator
   does on silicon. No device was added. The mirror-image paths that keep
   DAC1's charge per transition symmetric begin at the flops, whose inputs
   settle more than 13 ns before the retiming edge, and dac_isi drives Q and
   QB from the bench, so it is unchanged.

   The retiming bench reproduces the case with the comparator and clocking
   alone. Its input crosses zero once a clock at 1 mV/ns, the second
   integrator's slope, each time 5 ps later against the rising edge, from
   0.35 ns before it to 0.15 ns after it, under the harness's solver and
   tolerances. unresolved_clocks counts the clocks whose StrongARM outputs
   are both below 90 % of VDDD 0.5 ns before the retiming edge. The figures
   are from the schematic, with the comparator of 4333e58 (before) and of
   37243d1 (after). The run before at ss_125 stopped once and is the rerun at
   a 0.5 ns step.

   .. list-table::
      :header-rows: 1

      * - corner
        - D = DB, before
        - D = DB, after
        - unresolved, before / after
      * - tt
        - 1
        - 0
        - 1 / 1
      * - ss_m40
        - 0
        - 0
        - 0 / 0
      * - ss_125
        - 1
        - 0
        - 1 / 2
      * - ff_m40
        - 0
        - 0
        - 2 / 2
      * - ff_125
        - 0
        - 0
        - 10 / 10

   At the fast corners the StrongARM stops at about 0.7 V, above the set and
   reset inverters' threshold, so the latch keeps the previous bit. At tt and
   ss_125 it stops at 0.60 and 0.54 V, and both latch nodes are forced low.

   With the new comparator the spectrum bench's 2,048-clock record at ss_125
   reads an SNDR of 69.2 dB, a second harmonic of -82.6 dBc and no invalid
   code (by hand at 9cad312, OTA1 extracted). typ at tt reads a SINAD of
   40.51 dB against 39.08 dB with the old comparator, neither with an invalid
   code (both by hand with the decks of 37243d1). That difference is the
   record's bit pattern, as in the Benches section.

Latch release at the retiming edge
   The falling edge that clocks the flops also precharges the StrongARM, and
   so releases a latch that holds both nodes low. Had the release moved Q
   within the flops' hold time, the flops could still have parted. Node qi now
   drives no output inverter while qbi drives Q's, so qi rises first and the
   latch settles with Q high, the value the flops took. In the retiming bench
   Q does not move at that edge. With 7 fF added on qi, so that qbi wins the
   race instead as mismatch could make it, Q left its level (by 10 % of VDDD)
   183 ps after the flops' clock crossed mid-supply at tt and 307 ps after it
   at ss_125. The kit flop's hold time is at most 0.1 ns in its Liberty tables
   at all three process corners for edges up to 0.5 ns, so the inputs hold
   for at least 80 ps beyond it. The release and the hold time both scale
   with the same gate delays, and at the fast corners nothing is released.

DAC2 slow behind the larger gate filters
   With four times the filter capacitance and the old 0.23 us bypass, DAC2
   came within 2 % of its final current only 889 ns after PD fell at ss_125
   (dac_scale's wake_dac_ns by hand on that schematic, 361 ns at 4333e58). Its 8.6 uA line has to slew the
   diode node and the larger capacitor from the clamp, and whatever is left
   when the bypass opens settles through the slower filter. Rdl is now three
   times longer, so the bypass lasts 0.49 to 0.80 us over the corners, and
   DAC2 settles within 0.37 to 0.63 us. The stacked bias mains add about
   0.1 us to the lines (wake_lines_ns 342 against 214 at ss_125, commit
   58aa833, schematic).

Power-down current from the slower wake-up RC
   With Rdl three times longer, pd at ff_125 read 67.7 uA against 10 (by
   hand, OTA1 extracted, before XSpu). The RC
   is symmetric, so pdl crossed mid-rail about 1.1 us after PD rose, inside
   the bench's window, and Xdl1 drew crossover current the whole time. XSpu,
   a 1u/0.13u PMOS on pdb, now pulls pdl up as soon as PD rises and leaves
   the falling edge to the RC. pd at ff_125 reads 2.61 uA at commit 58aa833
   (OTA1 extracted), against 2.51 uA in the last sign-off run.

Benches
-------

Whole-modulator runs stopped with a time step too small
   Wake, typ and offset runs stopped now and then about 1 ns after a rising
   clock edge, each time on a different node (the bench reference, the IBIAS
   pin, the input). Wire estimates on the comparator's inner nodes and later
   a 0.5 ns maximum step each cleared the runs that had stopped, and each
   time a later sign-off run stopped elsewhere. reltol of 1e-4 ran through,
   at twice the CPU time. The run with a 0.5 ns step stopped in 6 of its 27 runs (3 of 20
   offset samples, 2 of 5 wake corners, typ). Saving every node up to a stop
   showed what happens there. The comparator's output falls, a retiming
   flop's master latch flips, and one inner stack node of the other flop
   (between two PMOS that are both off) is kicked 0.2 V above VDDD. Newton
   then failed at every step size down to 1e-21 s. The same three offset
   samples ran through with 1 fF on each inner node of the kit flop, with
   the capacitance of the kit flop's own layout, or with vntol and abstol
   loosened to 100 uV and 1 nA. Loosened tolerances alone also took the typ
   and ss_m40 wake runs past their stops. A different matrix solver (KLU)
   stopped at the same instant. Every kit cell now carries its layout's
   capacitance, and the harness runs with the loosened tolerances, which are
   still below what reltol allows on any node that carries signal. The CI run
   at commit e5b02d5 had no stop in its 27 runs, but a wake run at ss_m40
   with OTA1's schematic, by hand at bba9333, stopped at 13.78 us, 1.25 ns
   after a rising edge, on the bench reference's line node. There the flops
   were quiet and the comparator was still regenerating, both StrongARM
   outputs at mid-rail after a small input. cshunt of 0.1 fF on every node
   cleared the three offset samples at the old settings, but moved this stop
   to 9.66 us. A regenerating latch of any kind can thus set it off, and
   each change only moves it. The stop is rarer, not gone, and stays open.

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
   seconds, 5 s a clock. The default reltol with a 1 ns maximum step took
   1.1 s a clock, but stopped as above. With reltol 1e-4 the sign-off run
   took 18,400 CPU seconds. The PSP devices dominate the cost, about 10 us
   each per Newton iteration, and a clock takes about 130 time points at
   3.5 iterations each. Extracted OTA1 came with 146 resistor bars, 146 nodes
   that only capacitors reach and 1,345 capacitors, and cost about 40 % more
   than its schematic. layout/merge.py removes the capacitor-only nodes by
   the star-mesh transform, which is exact, and joins the bars into segments
   of up to five, which loses 140 Ohm of head resistance a joint (0.45 % of
   XRB's 1 MOhm).
   OTA1's phase margins move by at most 0.5 deg against the unreduced
   netlist (ota1_loop at ff_m40, ss_m40 and ss_bcs_m40), and 64 clocks of
   typ took 16 % less time. KLU gave 8 % and was not kept, as it changed
   nothing about the stops.

Stops on the bench reference's cascode bias
   With a 2 ns maximum step, which cuts Newton iterations by a fifth (96
   clocks of typ at tt: 39,406 iterations at 0.5 ns, 33,373 at 2 ns), the
   agree runs stopped with a time step too small exactly at rising clock
   edges, on the bench reference's line node, on o_d next to it, or on the
   IBIAS pin. Every reference node was quiet at the stop. The cascode gates
   hung 80 mV under the diode on a resistor that carried the copied current.
   A 1 pF decoupling capacitor cleared one stop and a resistor eight times
   longer another, but each left the other stops or moved them. A bench
   source for the 80 mV shift cleared all four, and then a 2,048-clock
   spectrum run at ss_125 stopped on the diode node itself at 12.7 us. The
   whole-modulator benches now feed IBIAS from a behavioural copy of the
   rppd reference current, with 0.1 V of compliance so that it stops as a
   mirror does when the IP pulls the pin up in power-down (2.45 uA in pd at
   ff_125, as before). The block and noise benches keep the transistor
   reference, whose noise the DAC1 budget assumes. The next sign-off run
   still stopped three times: wake at tt on the IBIAS pin 1.8 ns after PD
   fell, wake at ss_m40 on clk 1.1 ns after a rising edge, and one agree run
   on the IBIAS pin. A 0.5 ns or 1 ns step took the ss_m40 run through, and
   so did gmin raised from 1e-12 to 1e-10 S at the 2 ns step, which also
   cleared the other two. With gmin at 1e-10 S the next sign-off run still
   stopped, wake at ss_m40 on clk at 9.16 us, 1.3 ns after a rising edge, so
   gmin only moved that stop. Back at the 0.5 ns step with gmin and the
   behavioural reference, the wake run at ss_m40 stopped once more, on the
   IBIAS pin at 14.9 us. The whole-modulator benches now run exactly the
   harness of commit e5b02d5 (0.5 ns step, transistor reference, default
   gmin), whose wake, typ and pd runs passed there, and which is
   deterministic. The agree bench, which that commit did not have, reruns a
   stopped run once at a 0.25 ns step and says so. The CPU time that the
   2 ns step would have saved is lost.

Offset from a short window
   A sinc3 window needs 128 clocks to resolve 0.1 mV. The offset bench now
   starts from reset and reads a 16 to 20-clock window after 4 clocks of
   settling (24 to 40 clocks before the CPU time of the model and agree
   benches had to be found).
   The mean bit is corrected by the first integrator's change over the
   window, C1 Rin dV1 over N T, and by the Rg path, with the window ending on
   the bit it started with, so the loop's delay drops out. Of the windows
   that qualify the most balanced one is taken, where the DAC's full-scale
   error cancels. On an ideal continuous-time loop in the tests it resolves
   0.1 mV.

Sign-off over 10,000 CPU seconds
   The sign-off run at e5fa6e7 took 13,280 CPU seconds, about 12,400 of them
   in the analyses of the 30 whole-modulator runs. perf on a 0.3 us offset
   run put 52 % of the time in the PSP model's code, 15 % in the maths
   library it calls, 2.5 % in the rppd model, 21 % in ngspice itself and 6 %
   in the C library. Each
   clock took about 113 time points: some 57 within a nanosecond of the two
   clock edges, where the switching sets the step, and two for each other
   nanosecond at the 0.5 ns maximum step. Kept: KLU for the 2,000-equation
   matrix; the bench's DOUT flop, 34 of the 378 PSP devices, replaced by its
   D pin's load, with the stream read from DOUT at each rising edge; and a
   1 ns maximum step, which leaves the edges alone and halves the points in
   between (12 % fewer Newton iterations). Paired runs on this machine, whose
   CPU times scatter by 10 % from run to run, gave about 3 % for KLU and 8 %
   for the flop. The offsets of the 20 samples moved by at most 0.06 mV, and
   the sign-off run at ee2a800 took 10,941 CPU seconds. typ's SINAD fell from
   42.97 to 39.08 dB; the same deck at a 0.5 ns step gave 40.01 dB (by hand),
   and moving the record's first sample by up to two clocks moves either
   figure by 1 to 2 dB. The streams part after clock 27, so the rest of the
   difference is the record's bit pattern, which 32 decimated samples leave
   coarse.
   Tried and not kept: trapezoidal integration with a 2 ns step, 16 % fewer
   iterations, stopped one of the 20 offset samples; chgtol raised from 1e-14
   to 1e-13 C, 22 % fewer iterations, changed the ones of the 94 clocks after
   PD falls at +0.25 FS from 56 to 71 (59 ideal), so it no longer follows the
   wake-up faithfully; an 8 to 12-clock offset window moved single samples by
   up to 1.7 mV against the 16 to 20-clock one. The clock fed straight into
   the IP without the kit buffer took seven times the iterations. Putting
   the agree bench first in signoff/ishwake.toml and running seven jobs
   (17e3d9f) did not start it sooner, since signoff starts the benches in the
   order of the specification's rows, and took 12,471 CPU seconds; both were
   undone. The run stays over 10,000 CPU seconds: the last clean-clone run,
   at fb7c4f0 with ee2a800's decks, took 12,557, as this machine's CPU
   seconds scatter by up to 18 % with its host's load.

A stop reproduced with a tanh clock
   With the bench clock made by a behavioural source, vddd/2 (1 + tanh(109
   sin(2 pi 32 MHz t))), which has 100 ps edges and no breakpoints, an
   offset run stopped with a time step too small at 186.5 ns, 1 ns before
   the sixth rising edge. ngspice spent 1,414 Newton iterations on that time
   point, cutting the step by eight each time down to 1.25e-21 s, and in a
   similar deck an iteration limit of 100 (itl4) changed nothing. The node
   it named, xref.line, was the first in its list after the supplies, the
   bench's fixed reference voltage and that resistor's unused thermal node,
   so the whole solution had stopped converging, not one node, and it did so
   at every step size. The same deck stopped at other edges with the sparse
   solver, with gmin at 1e-10 S or with default vntol and abstol, and ran
   through with a 0.5 or 2 ns step or with trapezoidal integration. With the
   bench's pulse source, whose breakpoints make ngspice start each clock edge
   at a 10 ps step, the sign-off runs at ee2a800, 17e3d9f and
   fb7c4f0 had no stop in their 90 whole-modulator runs, but the earlier
   harnesses show that small changes bring such stops back. Every command
   that runs a whole-modulator deck (benches/transient.py, benches/agree.py)
   now reruns a stopped run once at half the maximum step and prints
   fine_step_reruns; two stops in one run still fail it.

DAC1 noise at half its density in the model
   The model took DAC1's noise as the density that dac_noise prints over
   2 Rin. The bench prints the differential output current, I(OUTP) minus
   I(OUTN), times Rin,total, and the model adds half of its noise current
   to each side, so the differential current reads at the input as Rin
   times itself. The model therefore had half the measured current (1/2.2
   at ss_125 while the bench still referred it through 10 kOhm). The
   density is now divided by the rin_total_ohm that the same bench prints.
   A test feeds 400 nV/rtHz through that conversion as DAC noise alone and
   gets the SNDR of 400 nV/rtHz at the input within 0.1 dB, where the old
   conversion reads 5.8 dB high. The model bench at commit 7d0f7de gives
   70.5 dB at -6 dBFS at ss_125, against 71.5 dB with the same block
   parameters and the old conversion.

MSA at the fast corners moved with the noise
   In the same run the MSA at ff_m40 fell from -2.0 to -3.0 dBFS, while the
   SNDR at each level moved by about 1 dB either way. At the fast corners
   the SNDR falls by about 1.2 dB for each dB of level above -6 dBFS, so the
   6 dB drop against the best level below is reached within a dB or two,
   and where it is reached depends on the noise of the first records (63.6
   dB at -6 dBFS with the new noise, 62.4 dB with the old). The definition is
   kept, and the stretch row on the MSA is now missed at ff_m40 as well as
   at ff_125.

One long record against one model record
   make spectrum compared one 2,048-clock transistor record with one model
   record. On 64 model records of the same tone, length and settling that
   differ only by up to 1 mV of DC and 0.1 dB of level, the in-band floor
   runs from 69.0 to 79.5 dB at tt and from 69.2 to 83.6 dB at ss_125, so
   one record can show only a gross fault. spectrum_model now runs those 64
   records (drawn from a fixed seed) and prints the 5th, 50th and 95th
   percentiles of each figure and the mean noise in five octave bands from
   0.5 to 16 MHz. After both benches, make spectrum places each transistor
   figure among the model's records, and names the model suspect where a
   figure lies outside the 5th to 95th percentile or a band's noise differs
   from the model's mean by more than 1 dB. The p-th percentile is the
   smallest model figure that at least p % of the records do not exceed,
   and a figure's place is the share of model records below it.
   The model's spread (spectrum_model at commit 7d0f7de, noise off):

   ======  ==================  =====  =====  =====
   corner  figure              5th    50th   95th
   ======  ==================  =====  =====  =====
   tt      second harmonic     -98.2  -91.8  -88.0
   tt      in-band floor       69.2   74.0   78.8
   tt      SNDR                69.1   72.5   76.9
   ss_125  second harmonic     -93.2  -87.4  -82.5
   ss_125  in-band floor       71.9   75.6   79.7
   ss_125  SNDR                68.7   71.6   75.1
   ======  ==================  =====  =====  =====

   The second harmonic is in dBc, the floor and the SNDR in dB. The bands
   scatter less, but not as little as their bin counts suggest, because
   the record's bit pattern moves whole bands. From record to record the
   standard deviation is 1.3 to 1.5 dB in 0.5 to 1 MHz, 0.8 dB in 1 to
   2 MHz, 0.7 dB in 2 to 4 MHz and under 0.4 dB above 4 MHz. Even an exact
   model will see one transistor record more than 1 dB off its mean in the
   lowest band about half the time, so a band below 4 MHz that is named
   suspect needs its place in the model's records, which the comparison
   prints beside it, before it is taken as a fault.

Model binary shared between benches
   The model's Verilator binary was built by the first bench that needed
   it, into a cache shared by every corner under a lock, while benches must
   share no files that they write. make verilate now builds it into
   build/model before check, test, model and spectrum, stamped with a
   digest of the model's sources. A bench or test that finds it missing or
   older than its sources stops and names that target. The logic and flow
   benches, which built into build/logic and build/flow, now work in their
   own run folders.

Comparator held at its balance point by the time step
   In the clocks that the retiming bench leaves unresolved, the StrongARM
   outputs stay near mid-supply for 14 ns with up to 20 mV between them,
   which a latch with a regeneration time constant of tens of picoseconds
   resolves within a nanosecond. The tolerances are not the cause. With vntol
   and abstol at ngspice's defaults (1 uV, 1 pA) the comparator of 4333e58
   left one clock unresolved at tt and one at ss_125, each retimed as D = DB,
   as with the harness's 100 uV and 1 nA. With the harness's tolerances and a
   0.1 ns maximum step no clock was unresolved at either corner, and the
   slowest decision at tt took 0.91 ns. Once the step grows to 0.5 or 1 ns
   after the clock edge, Gear integration damps the latch's unstable mode
   instead of growing it, so a latch still near balance at that point stays
   there. The harness keeps vntol at 100 uV. A finer vntol leaves the decision
   unresolved, a finer step costs about twice the CPU time, and with D and DB
   complementary an unresolved decision is a valid bit, as on silicon, whose
   error the loop shapes like that of any other decision near zero.
   Four of the 17 retiming runs made while designing stopped with a time
   step too small on clk, 0.5 to 1.2 ns after a rising edge, as the
   whole-modulator runs do (ss_125 and ff_125 at the harness's tolerances,
   tt and ss_125 at the default ones), so the bench runs through
   benches/transient.py, whose rerun at half the step went through each time.

Long records against the model's spread after the repairs
   make spectrum ran the transistor records at tt and ss_125 with the
   circuits and decks of daad62e (by hand at c9ee96f, OTA1 extracted). The
   ss_125 record stopped at 54.7 us with a time step too small on the bench
   reference's line node and went through when transient.py ran it again at
   0.5 ns. Set among 64 model records, both in-band floors lie inside the
   spread (72nd and 42nd percentile), but the model is suspect on other
   figures. At tt the transistors carry 1.5 to 2.6 dB more noise from 0.5 to
   4 MHz than the model's mean and a second harmonic of -85.4 dBc, above
   every model record. The model ran by hand on 32 records each with one
   parameter moved: 0.3 ns more DAC delay, half of OTA1's bandwidth, 5 % less
   direct path or 3 % less I1 barely moved the bands, while both integrating
   capacitors 5 % smaller matched the transistor bands from 1 to 16 MHz
   within 0.4 dB. The transistor loop filter therefore runs about 5 % faster
   than the block decks say, for a reason not found. At ss_125 the SNDR,
   67.9 dB with noise off, lies below every model record. Bin 15 reads
   -70 dBc with -75 and -77 dBc beside it, the Hann pattern of a coherent
   tone, so a third harmonic near -68 dBc sets it. The rppd model has no
   voltage coefficient that could make it, which leaves OTA1 and DAC1 at
   1.08 V. Both items stay open in signoff/pending.

Real-number model and test-mode logic
-------------------------------------

Direct path counted twice
   The first model scaled DAC2's step through Rz by the direct share that
   ota2_step measures and also ran it through its single-pole OTA2, so
   OTA2's lag was taken twice. At the start of each run the model now steps
   its own second integrator through the ota2_step sequence and solves for
   the two DAC2 gains that give exactly the measured direct and ramp shares
   at T/2.

DAC1 noise 3.8 dB too quiet
   DAC1's noise sample was first drawn once a clock and multiplied by the
   bit, so it cancelled whenever the bit flipped inside that clock. Each
   sample is now held from one DAC edge to the next. The first generator, a
   plain xorshift64, gave about 0.5 dB too much 1/f noise in the bank of
   one-pole sources and was replaced by splitmix64.

OTA2's gain read low
   The model's OTA2 gain first came from the OTA1 gain bench with OTA2 in
   OTA1's place, loaded by R2 (46 dB at tt). OTA2's own DC load is Rg back
   into the first virtual ground, and with Rg the gain reads 50 dB.

Gain sweep lost to ngspice's notes
   ngspice writes notes such as gmin stepping to stderr in the middle of an
   echoed line, and one sweep point of the OTA2 range came out garbled. The
   block decks now write stdout and stderr to separate files.

pydsm would not build
   The pydsm source package needs the CBLAS header, so CI installs Debian's
   libopenblas-dev before the Python packages.

Test-mode flow routing time
   At 20 % utilisation the test-mode logic spent 328 CPU seconds in detailed
   routing. At 40 % the whole flow takes about 200 CPU seconds.

Crossed corners
---------------

Beyond the five locked corners, each block's shortest bench ran once at the
crossings that the supply, temperature and passive ranges allow (make crossed,
benches/crossed.toml, outside CI). The bcs passives have low resistance and
capacitance, so ss_bcs puts the slowest OTAs against the fastest loop filter,
and ff_wcs the fastest OTAs against the slowest. Every row was met. The figures
below are from make crossed at commit 935cc58, with OTA1 extracted. The kit
cells were then still simulated without their layout capacitance, which
touches only dac_isi and slicer.

.. list-table::
   :header-rows: 1

   * - corner
     - OTA1 PM / CM (deg)
     - OTA1 gain (dB)
     - OTA2 PM / CM (deg)
     - direct / ramp
     - full scale (Vpp), I2/I1
     - DAC1 asymmetry
     - decision 1 mV / 0.1 mV (ns)
   * - ff_108_125
     - 63.6 / 122.8
     - 58.7
     - 56.3 / 69.8
     - 0.981 / 1.017
     - 1.008, 0.1747
     - 2.0e-05
     - 0.86 / 0.96
   * - ss_bcs_m40
     - 59.3 / 126.5
     - 66.6
     - 61.4 / 66.4
     - 1.011 / 1.008
     - 1.004, 0.1736
     - 4.5e-06
     - 1.95 / 2.46
   * - ss_bcs_125
     - 63.4 / 118.2
     - 58.7
     - 56.1 / 66.8
     - 0.987 / 1.005
     - 0.994, 0.1749
     - 3.2e-06
     - 1.54 / 1.73
   * - ff_wcs_m40
     - 65.9 / 139.3
     - 68.0
     - 65.7 / 76.5
     - 1.005 / 1.017
     - 0.998, 0.1735
     - 1.3e-05
     - 0.52 / 0.59
   * - ff_wcs_125
     - 70.7 / 126.2
     - 62.8
     - 63.1 / 76.3
     - 1.019 / 0.996
     - 0.999, 0.1745
     - 2.8e-05
     - 0.60 / 0.67
   * - sf_m40
     - 63.3 / 130.4
     - 66.5
     - 64.4 / 71.9
     - 1.015 / 1.011
     - 0.997, 0.1735
     - 1.4e-05
     - 1.33 / 1.52
   * - sf_125
     - 67.2 / 120.8
     - 60.2
     - 59.7 / 72.3
     - 1.007 / 1.004
     - 0.994, 0.1744
     - 1.9e-05
     - 1.16 / 1.29
   * - fs_m40
     - 62.8 / 131.9
     - 66.8
     - 64.3 / 72.4
     - 1.017 / 1.011
     - 0.997, 0.1735
     - 4.5e-06
     - 1.21 / 1.44
   * - fs_125
     - 66.5 / 122.9
     - 56.7
     - 59.3 / 72.8
     - 1.008 / 1.005
     - 0.994, 0.1746
     - 3.4e-06
     - 1.10 / 1.24

The narrowest margins are OTA1's gain at fs_125 (56.7 dB against 55 dB) and
OTA1's phase margin at ss_bcs_m40 (59.3 deg against 55 deg). The first run of
this survey found OTA1's common-mode loop unstable at ss_bcs_m40 (see First
OTA layout), which the larger XCB mended. The sf and fs corners cover the
comparator and the DAC with one device type slow and the other fast. The
retiming made no error at any corner.
