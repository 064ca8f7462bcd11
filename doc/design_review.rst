Design review
=============

The design review of the plan reported the failing cases below, each worked
through by hand calculation from the specification and the plan. Every finding
was fixed in the plan, and no limit was eased.

Row P comes from the plan's own analysis just before the review. Rows 1 to 11
are the review's findings. Rows S1 to S4 come from a second reading of the
revised plan, again by hand calculation with nothing simulated. Each of them
was then run on the schematic of the first circuit, and the table says what
those runs showed. The first circuit's translator and follower were then
replaced by the nested loops of row 34, so the fixes in S1 to S4 describe a
circuit that no longer exists. The droop and phase_margin rows are still
missed by the new loop and stay pending (rows 12 to 38 below).

Coverage is named by the row of the limits file and the bench that produces
its figure.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 28 16 10

   * - Row
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
     - Test exists
   * - P
     - A unity-gain buffer from the OTA to the pass gate. VA cannot rise above
       about 1.05 to 1.3 V, but at no load the gate must reach about 0.1 V
       below VIN (1.5 V at tt, 1.85 V at the fast corner).
     - Blocks regulation at light load
     - Current translator. An NMOS transconductor driven by VA sinks current
       from a diode-connected 1:N replica of the pass device, so VD follows
       the gate range at every corner and supply.
     - load_regulation at every corner (loadreg.sp, VOUT at 0 and 10 mA)
     - Yes
   * - 1
     - Fast mode, any corner, 0.1 to 10 mA in 100 ns into 50 pF. The ramp
       moves 0.5 nC while 150 mV on 50 pF holds only 7.5 pC, so the pass
       current must track the load within about 0.8 ns. C_f into VD moves VG
       by less than VOUT, worth about 1.4 mA, and the slow loop does nothing
       within 100 ns. The earlier 2.5 MHz bandwidth bound was 10 to 100 times
       too low.
     - Blocks droop
     - Two loops. C_f drives a common-gate input whose current is steered into
       the buffer's summing circuit, for a gain of at least 5 from VOUT to VG
       up to 20 MHz and a gate slew of at least 10 V/us. The droop budget is
       written from charge.
     - droop at every corner (droop.sp). phase_margin with both loops through
       the pass-gate probe (stability.sp).
     - Yes. droop is judged with the OTA and the buffer extracted from their
       layouts and the other blocks as schematics.
   * - 2
     - Fast corner, 100 °C, no load. The plan allowed 2.5 uA of pass leakage
       at VSG = 0 V, yet let VG stop 0.1 V below VIN. There the pass conducts
       8 to 10 times as much (about 20 uA against 5 uA in the divider), and
       VOUT creeps up.
     - Risks load_regulation and phase_margin
     - The leakage rule is applied at the highest VG the buffer reaches,
       within 30 mV of VIN. The pass current there must be at most half the
       divider current.
     - load_regulation at the fast corner (loadreg.sp prints vout_zero_mv).
       phase_margin at zero load (stability.sp).
     - Yes
   * - 3
     - Low-power mode, EN rising. With the OTA tail cut by four and C_c sized
       for fast mode, VA slews at about 0.034 V/us and VOUT needs 27 to 34 us
       plus the bias start.
     - Blocks startup at fast = 0
     - The OTA tail is the same in both modes and only the buffer's I_REF
       follows MODE. The quiescent budget was recomputed.
     - startup at fast = 0 and 1, every corner (startup.sp)
     - Yes
   * - 4
     - Zero load with 150 pF. The output pole lies at 110 to 130 kHz
       (n = 1.55 from the PDK's 92 mV/dec), so the slow loop must cross near
       50 kHz. A weak-inversion OTA pair of 0.23 mS would then need 114 pF or
       more of C_c.
     - Blocks phase_margin and area
     - Slow-loop crossover of 30 to 50 kHz with C_c below 10 pF, using a
       degenerated or low-current OTA pair (see S3). The fast loop carries the
       dynamics. Any minimum load is applied in fast mode only.
     - phase_margin at zero load with 100 pF of SRAM, both modes
       (stability.sp)
     - Yes
   * - 5
     - Trim with CLK above 1.5 MHz, or at 1 MHz with a loop time constant of
       2 to 3 us. After eight cycles up to 11 mV (10 MHz) or 1 mV (1 MHz) of
       a 20 mV trial step is still unsettled, and a wrong decision costs up to
       4 steps.
     - Risks trim_after
     - A 16 us wait before each strobe. SETTLE is a parameter of the trim RTL,
       16 cycles at the 1 MHz search clock, and CLK runs at 1 MHz during a
       search.
     - trim_after and trim_after_lp (trim.py). logic_bench checks the wait.
     - Trim bench yes. Logic bench not built.
   * - 6
     - Model agreement on mismatch samples. ngspice draws mismatch per device
       in netlist order, so a block bench sees other draws than the whole
       regulator. The difference has a sigma of about 1.7 mV, and at least one
       of 12 samples misses 3 mV with a probability of about 66%.
     - Blocks model_agreement
     - The model bench measures each sample's parameters in one ngspice run
       on the whole netlist and runs the trim in that same run. Block benches
       supply corner-level parameters only.
     - model_agreement, 3 samples at each corner
     - No, the model bench is not built
   * - 7
     - CI time. 19 trim runs and the model's own trims, at 3 to 4 core-minutes
       each, already fill about 25 minutes on 8 cores before the comparator
       samples, the flow, DRC, LVS and planted faults are added.
     - Risks the 30-minute CI aim
     - A budget of 240 core-minutes. One trim run is timed first and held to
       4 core-minutes, model samples are cut to 3 per corner, and planted
       faults target short benches.
     - CI wall time, recorded in the README with its run
     - Recorded, with the two layouts' DRC, LVS, extraction, rule script and
       planted faults: 31 minutes and 235 core-minutes, over the aim. It
       does not yet include the model bench, the logic bench or the flow.
   * - 8
     - Divider in rhigh at the slow and fast corners. The PDK corners scale the
       resistor body but not the contact heads, so the span drops to 75.0 mV
       and the largest step grows to 2.80 mV.
     - Blocks trim_span and trim_step_max
     - rppd, with the whole divider built from one unit resistor about 10 um
       wide so the heads stay below 3% of it. The divider netlist is
       generated by a script.
     - trim_span, trim_step_max and trim_step_min at every corner
       (trimrange.sp)
     - Yes
   * - 9
     - Buffer at 1.75 V, slow corner, 0 °C. The rail-to-rail input pairs need
       VGS,N + VSG,P + 2 V_tail = 1.75 V at an inversion coefficient of 0.1,
       so their ranges do not overlap. The handover falls at VD near 0.85 V,
       the gate voltage for about 0.8 mA.
     - Risks buffer_phase_margin and phase_margin
     - Both pairs run at an inversion coefficient near 0.02 with tails of
       about 0.1 V, which gives about 0.2 V of overlap.
     - buffer_phase_margin, worst case over VD from 0.45 V to VIN at every
       corner (buffer_loop.sp)
     - Yes
   * - 10
     - VIN rises while VDDD is absent or late. Both pull-downs of every level
       shifter are off, so EN_H and MODE_H power up in any state and the
       regulator can drive the rail with a random code before the logic
       leaves reset.
     - Minor, no limit row
     - A VDDD-present detector in the bias cell, on the VIN side, gates EN_H
       and draws under 0.1 uA.
     - startup.sp case with VDDD held at 0, printed as vout_novddd_mv and not
       judged
     - Yes
   * - 11
     - Low-power quiescent budget. The class-AB control branches (4 I_REF)
       were left out of the table, and at k = 1 they use up the margin to
       40 uA.
     - Risks iq_lp
     - k = W2 L12 / (L2 W12) of at least 4 (the buffer uses 4), with the
       branches in the budget.
     - iq_lp (iq.sp)
     - Yes
   * - S1
     - Fast mode, 0.1 to 10 mA step. VG must fall 0.43 to 0.5 V and stay
       there, but VD still sits at its 0.1 mA level. The slow loop moves VA
       slowly, so VD needs several microseconds, and meanwhile the buffer's
       input stage pulls VG back towards VD. The fast path resists only
       through C_f dVOUT/dt, and holding the needed 25 pC would take 250 pF
       at 100 mV.
     - Blocks droop
     - None yet. The case holds on the schematic, and worse: the rail
       collapses (droop 1207 mV at tt). The proposed fix, in which the fast
       path also steers the translator current, is not built.
     - droop, 0.1 to 10 mA with 100 ns edges in fast mode (droop.sp). The
       same run prints VOUT at its end, so it shows whether VOUT recovers.
     - Yes. droop stays pending while it misses.
   * - S2
     - Fast mode, 10 mA. The fast-loop gain that droop needs (5 up to 20 MHz,
       with at least 20 mS of pass gm on 50 pF) puts the crossover near
       78 MHz and leaves about 14 deg of phase margin.
     - Blocks phase_margin and droop
     - None yet. The case holds: with C_f at 1.9 pF the loop crossed over at
       12 MHz with a negative margin, and C_f was cut to 0.12 pF to keep the
       loop stable (see the failure note "Slow loop oscillates as a double
       integrator"). The conflict between
       the droop and phase margin budgets is open.
     - phase_margin at every load, mode and SRAM load, Tian's method through
       the pass-gate probe (stability.sp). droop (droop.sp).
     - Yes. phase_margin stays pending while it misses.
   * - S3
     - OTA budgets. A 30 to 50 kHz crossover with under 10 pF at a feedback
       factor of 0.5 limits the OTA gm to 6 uS. With the 8 uA tail, 50 dB of
       gain is then out of reach, plain source resistors take too much
       headroom, and a low-current pair slews too slowly for start-up.
     - Blocks one of load_regulation, phase_margin and startup
     - A 1 uA PMOS pair degenerated by rhigh resistors (about 2.6 uS) whose
       branch currents reach VA through 50:1 mirrors, with 7.5 pF at VA and
       1.9 pF from VOUT into the mirror diode. Start-up aids at VA, 25 mV
       either side of VREF, fade after enable (see the failure note "The OTA's
       slew aids hold VOUT in a limit cycle").
       The OTA takes 1 uA of tail and 3 uA for the aids in place of 8 uA.
     - load_regulation for the OTA gain (loadreg.sp), startup (startup.sp),
       phase_margin (stability.sp)
     - Yes. startup misses, since the aids must fade before the linear loop
       settles.
   * - S4
     - Zero load at enable. VA winds up, and VOUT can overshoot and miss
       20 us while a loaded bench passes. The divider alone discharges
       150 pF with a 36 us time constant.
     - Risks startup
     - The case holds: VOUT overshoots to near VIN at no load on the
       schematic. The startup bench runs at zero load with 0 and 100 pF of
       SRAM as well as at 1 mA, and prints the peak (overshoot_mv). The
       overshoot aid pulls VA down while FB is more than about 25 mV above
       VREF. Limiting the wind-up itself is not built.
     - startup at fast = 0 and 1 (startup.sp)
     - Yes. startup stays pending while it misses.


First circuit and revised loop
------------------------------

Rows 12 to 38 come from a reading of the first transistor circuit, run one
corner at a time, and of the loop that was planned after it. The plan's
ideal-controller study was rebuilt in a script and extended with the effects it
had left out, first at the typical corner and then at every corner and
crossing. A figure in the failing case comes from that loop model or from hand
calculation with the PDK's device data, unless the row says it comes from the
schematic. Each finding changed the plan, and no limit was eased.

Row 12 is case S1 as the first circuit showed it. Row 34 is the change of
architecture that followed, in which nested loops replace the current
translator of row P, its replica and the follower. Rows 17, 24, 27 and 29
concern the follower and the translator alone, so their cases no longer arise,
and they stay to record why the loop changed. Rows M1 and M2 are two faults
in the benches' own measurements, found in the same reading.

Whether a row is met is reported by the bench named in it, not in this table.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 28 16 10

   * - Row
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
     - Test exists
   * - 12
     - Fast mode, tt, 0.1 to 10 mA in 100 ns, on the first circuit's
       schematic. VOUT falls from 1.207 V to 0.002 V within 50 ns and stays
       there, while VG moves by 40 mV. The fast path's gain was C_f over the
       Miller capacitance (about 0.1), the follower pulled VG back towards
       VD, and VA moved at 1.3 mV/us.
     - Blocks droop
     - A type-2 fast loop into the buffer's summing circuit. C_f gives the
       proportional gain K_P, g_f in the class-AB stage the integral gain
       K_I, and the gate path is near 1 ns at 10 mA.
     - droop at every corner (droop.sp). The loop-design script's tables
       (``make loop``).
     - Yes
   * - 13
     - The ideal-controller study itself. K_P 2 and K_I 3e7/s give 125 mV of
       droop, but only 46° at 10 mA with 1 ns of gate-path delay and 29° with
       3 ns. The first circuit's output stage alone had 2.6 ns.
     - Blocks phase_margin at full load
     - The buffer's bias follows the load, taken from a sense copy of the
       pass device (row 15), so the gate path is fast at 10 mA.
     - phase_margin at 10 mA with 0 and 100 pF of SRAM (stability.sp)
     - Yes. The gatepath bench prints the path's excess phase at 10 MHz as
       a delay (stretch rows gate_delay_*).
   * - 14
     - The C_f input's pole. With C_f of 4 pF on 10 uA of bias (0.28 mS) it
       lies at 10 MHz, and the loop at 10 mA with 50 pF has -21°. Even
       5.6 mS in the input leaves 28.5°.
     - Blocks phase_margin at full load
     - C_f and C_M scaled down together, to 1.1 pF and 0.8 pF. C_f enters at
       the source of the summing circuit's left NMOS cascode, which is its
       common-gate input, and that pole is counted in the gate path.
     - phase_margin at 10 mA with 0 pF of SRAM (stability.sp)
     - Yes
   * - 15
     - A bias copied from the translator current cannot move within the
       100 ns ramp, so g_f and the output stage keep their 0.1 mA bias
       through the step. That gives 243 mV of droop, and 30° at 10 mA until
       VA catches up.
     - Blocks droop
     - The output stage and the C_f input are biased from a sense copy on
       VG, two fingers of the pass array (ramrail_pass port SA). The input
       tails take half of the copy's current, clamped at 2 uA with a floor
       of 5%.
     - droop (droop.sp). phase_margin at 10 mA (stability.sp).
     - Yes
   * - 16
     - No load with 150 pF. A full K_I leaves about 20°. A minimum load of
       40 uA gives 39 to 41° once the slow loop is counted, and 45° would
       take about 100 uA when hot, which raises the fast-mode Iq to 180 uA.
     - Blocks phase_margin at no load, or iq_fast
     - No minimum load. K_I follows the sense copy down towards no load,
       until the tails reach their floor.
     - phase_margin at no load with 100 pF (stability.sp). iq_fast (iq.sp).
     - Yes
   * - 17
     - After a step VG sits 0.56 V away from VD, so the follower's input
       pairs switch fully against the fast path. The droop is 150 mV at
       2.5 uA of net tail current and 178 mV at 5 uA, with 42 to 83 mV of
       standing error until VA moves.
     - Risks droop
     - None needed. The follower and the translator were removed with the
       nested loops (row 34), so the case no longer arises.
     - droop (droop.sp)
     - Yes
   * - 18
     - Low-power mode, 1 mA and 50 pF. The output stage runs at a quarter of
       its current with K_P unchanged, which leaves about 37° before the
       C_f pole and the slow loop are counted.
     - Blocks phase_margin in low-power mode
     - Settled by row 30.
     - phase_margin in low-power mode at 1 mA with 0 pF of SRAM
       (stability.sp)
     - Yes
   * - 19
     - Start-up on the slow loop. A slow loop a decade below the fast
       no-load crossover (0.33 to 0.41 MHz) has a time constant of at least
       3.9 us and brings VOUT within 2% only near 23 us. An AC-coupled
       integral input acts like 72 pF during the ramp and needs about 36 us.
       On the first circuit's schematic, once the bench was corrected (M1),
       start-up took 137 to 195 us at the crossings, and at no load with
       100 pF VOUT had not returned after 200 us.
     - Blocks startup
     - The inputs of g_f are DC-coupled, and the slow loop is the OTA,
       crossing at 20 to 31 kHz with a gain near one (row 34). VA is held at
       VREF until FB arrives, with a timeout (row 37).
     - startup in both modes at no load with 0 and 100 pF and at 1 mA
       (startup.sp). slowloop at 1 mA (slowloop.sp).
     - Yes
   * - 20
     - Untrimmed error. The OTA's 50:1 output mirrors (20 um² devices at
       10 nA behind a 2.3 to 2.6 uS degenerated pair) give 20 to 22 mV of
       sigma at VOUT. Six tt samples of the first circuit's schematic spread
       by 27 mV, and one sat 63 to 67 mV low, outside the trim's 38 mV
       half-range. The OTA's tail was also in triode at 1.75 V, slow corner,
       0 °C.
     - Blocks trim_after and trim_after_lp
     - No divided mirrors. The OTA is a 125 nA PMOS 5T with 1:1 mirrors.
       The untrimmed sigma at VOUT must stay within 7.5 mV, and the tail
       must keep 0.1 V of saturation margin at the slow corner.
     - trim_after and trim_after_lp with their samples (trim.py).
       ota_offset, which also prints the tail's saturation margin (ota.sp).
     - Yes
   * - 21
     - Trim settling. The slow loop had a tail with a time constant near
       60 us, so 16 us of SETTLE left about 1.7 mV of a 20 mV trial against a
       0.5 mV budget. On the schematic the first step of the trim range read
       2.215 mV at the slow corner (see the failure note "Trim range bench
       reads a short first step").
     - Blocks trim_step_min, risks trim_after
     - The OTA alone sets the slow loop after the change of row 34. SETTLE
       must cover five of its time constants, measured at 1 mA.
     - slowloop (slowloop.sp). trim_step_min (trimrange.sp). trim_after
       (trim.py). logic_bench checks SETTLE.
     - Yes, except the logic bench, which is not built
   * - 22
     - The sense copy closes a loop of its own, since a lower VG raises its
       current and adds bias to the stage that drives VG. If mismatch or the
       mesh's reference turns that bias into a net pull on VG, a loop gain
       above one latches the gate at full bias. At power-up VG can start
       anywhere between ground and VIN.
     - Risks droop, iq_fast and startup
     - The copy's current is added to both top nodes of the summing circuit
       and half of it is taken back at the bottom. The light-load branch
       stays out of the mesh reference (see the failure note "Sense copy
       loop").
     - sense_loop, the copy's own loop gain at every corner (sense_loop.sp).
       startup with VG held at ground before enable (startup.sp).
     - Yes
   * - 23
     - Operating points. In a clean-clone run of the first circuit's
       schematic, six benches (loadreg, stability, buffer_loop,
       classab_loop, classab, noise) took their state from a transient ramp
       of up to 600 us. A small-signal figure could then rest on an
       unsettled state, and most of the CI time went there.
     - Risks phase_margin, noise and CI time
     - buffer_loop, classab_loop and classab step a plain operating point
       from a 20 us seed and fail on a step that does not converge.
       stability, loadreg and noise fail unless their transient state is
       settled and regulating.
     - Each of the six benches
     - Yes
   * - 24
     - The follower's pull against a smaller Miller capacitor. Row 17's
       0.5 uA assumed C_M of 2 pF (g_f 60 uS). With C_f and C_M scaled to
       1 pF and 0.5 pF for row 14, g_f is 15 uS, and the same pull gives
       143 mV of droop at tt and 163 mV at the slow-hot crossing.
     - Blocks droop at the crossing
     - None needed. The follower and the translator were removed with the
       nested loops (row 34), so the case no longer arises.
     - droop at every corner (droop.sp) and at the crossings
       (``make crossings``)
     - Yes
   * - 25
     - Gate-path current at 10 mA. With the output pair at 240 uA, ten times
       its no-load current, the output stage's pole alone is 0.50 to 0.75 ns.
       A plain common-gate C_f input needs 23 mS (about 1.5 mA) for 0.2 ns
       at 3 pF. The path comes to 0.8 ns or more, where K_P 3 keeps only 41
       to 43° at 10 mA with 50 pF.
     - Blocks phase_margin at full load
     - The plan aims at K_P 2.2, K_I 5e7/s and at most 0.7 ns. The design
       uses K_P of about 1.4 and K_I of about 3.7e7/s at the tails' clamp,
       because a higher K_P cost margin at 10 mA with 100 pF (see the
       failure note "K_P and K_I against the margins at both ends of the
       load range"). The sense copy's gate is part of the pass gate.
     - phase_margin at 10 mA with 0 pF of SRAM (stability.sp). The
       loop-design script (``make loop``).
     - Yes. The gatepath bench prints the path's excess phase at 10 MHz as
       a delay (stretch rows gate_delay_*).
   * - 26
     - The slow loop at no load with 150 pF. Around the closed fast loop the
       OTA sees a pole at (g_f + G_p G_L/gm)/(C_f + (C_M G_L + G_p C_L)/gm),
       near 46 kHz, so a slow loop crossing at 66 kHz keeps 27 to 32°. The
       loop at the pass gate is the product of both loops, and a probe there
       reads 63° while the response to VREF rings.
     - Blocks phase_margin at no load with 100 pF
     - The OTA (C_A 8.9 pF) crosses over at 20 to 31 kHz, below that pole.
       The stability bench breaks the loop at the pass gate and at VA, and
       the worse of the two is the figure.
     - phase_margin in every case, both probes (stability.sp). The OTA's
       crossover (ota.sp).
     - Yes
   * - 27
     - Slow loop against load. The gain from VD to VOUT is G_p/g_f, and
       g_f's bias grows twentyfold from no load to 0.1 mA, so at the 1 mA
       trim load the slow loop is 8 to 20 times slower (10 to 27 us). 16 us
       of SETTLE then leaves 20 to 47% of a 20 mV trial unsettled.
     - Blocks trim_after
     - None needed. The translator and its replica were removed with the
       nested loops (row 34), so the case no longer arises. SETTLE is set
       from the slow loop's time constant at 1 mA.
     - slowloop at 1 mA (slowloop.sp). trim_after (trim.py). trim_step_min
       (trimrange.sp).
     - Yes
   * - 28
     - Low-power mode, 1 mA and 50 pF. The output stage runs on a quarter of
       I_REF and the sense copy adds little at 1 mA, so with K_P unchanged
       the margin is about 42° before the C_f input's pole.
     - Blocks phase_margin in low-power mode
     - The plan first halved C_f in low-power mode. Row 30 replaced that
       fix.
     - phase_margin in low-power mode at 1 mA with 0 pF of SRAM
       (stability.sp)
     - Yes
   * - 29
     - The OTA's DC window. The OTA sets VOUT only while the gap between
       g_f's null and the OTA's own setpoint is within I_pull/g_f. In
       low-power mode the pull falls with I_REF and the window is 2 mV. With
       both amplifiers' offsets in the gap (near 8 mV sigma at VOUT), 30% of
       samples fall outside, and load regulation reaches 10.2 mV.
     - Blocks trim_after_lp, risks load_regulation
     - None needed. The follower was removed with the nested loops
       (row 34), which leave no DC window.
     - trim_after_lp (trim.py). load_regulation (loadreg.sp).
     - Yes
   * - 30
     - Low-power mode with C_f halved (row 28). The pairs' bias does not
       follow MODE, so K_I stays at 5e7/s, and K_P 1.1 leaves 32.8 to 38.2°
       at no load with 150 pF and 28 to 32° at 0.1 mA.
     - Blocks phase_margin in low-power mode at no load
     - C_f and K_I are the same in both modes. The sense copy and the clamps
       of its branches do not depend on MODE, so at load the copy carries a
       larger share of the gate path's bias in low-power mode.
     - phase_margin in low-power mode at every load and SRAM load
       (stability.sp)
     - Yes
   * - 31
     - A bias copied from the translator equals the pass current only while
       the follower carries no DC error. In weak inversion it is scaled by
       (1+x)/(1-x), with x the share of the DC window in use. At x = 0.5 K_I
       at no load triples (37 to 43° at 150 pF), and at x = -0.5 the
       slow-hot droop is 166 to 175 mV.
     - Blocks droop and phase_margin for about 2% of samples
     - Every bias that must follow the load comes from the sense copy, and
       the nested loops (row 34) leave no DC window.
     - droop (droop.sp). phase_margin (stability.sp).
     - Yes
   * - 32
     - At no load the follower's window in current (10 to 160 nA) is
       smaller than the summing circuit's offset current (about 133 nA sigma
       for 10 uA sources of 40 um²), so VOUT moves 18 to 21 mV between no
       load and 10 mA, against 8 mV of load regulation.
     - Blocks load_regulation
     - Nested loops (row 34). The tails' floor must exceed four sigma of the
       summing circuit's offset current at no load. A start-up pull in the
       buffer pulls VG down while VOUT is two thresholds below VIN, where
       that offset could hold the regulator off.
     - load_regulation (loadreg.sp). summing, the offset current at no load
       beside the tails' floor per sample (summing.sp).
     - Yes
   * - 33
     - During a step the follower's pairs saturate and VOUT heads for g_f's
       null, so the standing error is the window plus the offset gap. The
       loop model gave 56 mV of it, and 131 to 146 mV of droop at the
       slow-hot crossing with a gap of 3 to 4 sigma.
     - Risks droop
     - Nested loops (row 34). Before and during the step the fast loop
       holds FBF on VA, which the OTA has already set, so there is no gap.
     - droop at every corner (droop.sp)
     - Yes
   * - 34
     - The architecture. Rows 17, 24, 27, 29 and 31 to 33 all stem from the
       follower, which copied the translator's VD onto VG while g_f
       integrated on the same gate. That put two integrators on one node at
       DC.
     - Blocks droop, load_regulation and trim_after_lp
     - Nested loops. The buffer's input pairs are g_f and compare FBF with
       VA, C_f is the proportional path, and the OTA moves VA until FB
       equals VREF. FBF is a tap of a fast, compensated rhigh divider,
       because the rppd tap string makes FB lag VOUT by hundreds of ns (see
       the failure note "FB lags VOUT by hundreds of nanoseconds").
     - droop, phase_margin with both probes, load_regulation and startup.
       divider_lag, FB and FBF behind a VOUT edge (divider_lag.sp).
     - Yes
   * - 35
     - Gate path at light load. A linear sense copy sized for 10 mA gives
       the output pair 29 uA at 0.1 mA and 72 uA at 1 mA, while the pass gm
       falls only to 1.9 and 9.8 mS there. At 1 mA with 50 pF the loop still
       crosses near 69 MHz, and a delay of 3 to 4 ns there leaves 36 to 45°.
       With the delay following the pair's current, the slow-hot droop is
       151 to 172 mV.
     - Blocks droop, and phase_margin at 1 mA
     - A second branch of the copy at four times the ratio, clamped at
       16 uA, gives the summing mirror its range from 0.1 mA up. The
       loop-design script takes the gate-path delay as a function of load,
       with targets of 6 and 2.5 ns at 0.1 and 1 mA.
     - droop (droop.sp). phase_margin at 0.1 and 1 mA (stability.sp). The
       loop-design script (``make loop``).
     - Yes. The gatepath bench prints the path's excess phase at 10 MHz as
       a delay (stretch rows gate_delay_*).
   * - 36
     - Both input pairs conduct near 0.6 V at most corners (34 mV on the
       NMOS tail node at the slow corner, 0 °C), so g_f is 83 to 116 uS for
       one sizing rather than the PMOS pair's 57 uS. Sized on the PMOS pair
       alone, K_I reaches 7.3e7 to 1.0e8/s, and the margin at 0.1 mA with
       150 pF falls to 40 to 45°.
     - Risks phase_margin and droop
     - K_I is sized at the slow-hot crossing and checked at the fast-cold
       one with both pairs conducting.
     - The loop-design script at every corner and crossing (``make loop``).
       phase_margin (stability.sp).
     - Yes
   * - 37
     - Start-up. If VA is released once the bias has started, the gate takes
       0.85 to 1.6 us to come down from VIN while the OTA winds up at about
       0.17 V/us. In a behavioural model VOUT peaks at 1.53 to 1.70 V and,
       at no load with 150 pF, last leaves the 2% band at 20 to 34 us.
     - Blocks startup at no load with 100 pF
     - The OTA holds VA at VREF until FB arrives, with a timeout, and has no
       slew aid. The buffer's start-up pull brings VG down while VOUT is two
       thresholds below VIN.
     - startup in both modes at no load with 0 and 100 pF and at 1 mA, with
       the overshoot printed (startup.sp). ota prints the hold's release and
       timeout (ota.sp).
     - Yes
   * - 38
     - The copy's added bias lands on the gate's integrator. At 10 mA each
       half of the summing circuit carries about 125 uA more, and each
       microampere of net current moves VOUT by 20 mV per pF of C_M until
       the OTA removes it (3.5 us). A 1% mismatch leaves about 25 mV after
       the step at 1 pF, and a lag between the halves adds about 14 mV of
       droop per 1.25 uA/pF.
     - Risks droop and load_regulation
     - One mirror chain adds the copy's current to both top nodes and takes
       half back at the bottom one mirror earlier, which cuts the lag. The
       net current on the integrating node at 10 mA must stay within a
       quarter of the clamped tail.
     - summing, the net current on the integrating node at 10 mA per sample
       (summing.sp). droop (droop.sp).
     - Yes
   * - 39
     - Load step on mismatch samples. About 1% of the copy's current, left
       on the integrating node, beats the 2 uA tails and VG latches at
       ground.
     - Loses the rail
     - Tails follow the copy unclamped, with degenerated pairs.
     - release_error (release.sp)
     - Yes
   * - 40
     - Start-up at the slow corner. The bench's final value was taken before
       VOUT settled, the hold on VA waited for its timeout, and the slow loop
       then removed the buffer's offset slowly.
     - Misses startup
     - Settled final value; wider arrival window; the OTA's tail doubled
       from enable until a timer after the release.
     - startup, startup_slow_hot (startup.sp)
     - Yes
   * - 41
     - Class-AB loop at full load. The sense copy raises the mesh currents
       with the load, and the loop crossed near 160 MHz with 19 to 43°.
     - Misses classab_phase_margin_full_load
     - None after three attempts: C_D between GP and GN cost the regulator
       5° at 10 mA; a pedestal into ABS met it but doubled the quiescent
       current's offset error (classab_bias 1.74). Open.
     - classab_phase_margin_full_load (classab_loop.sp)
     - Yes
   * - 42
     - Fast mode, no load: summing-mirror mismatch on 4 uA top sources
       exceeds the tails' floor in three of six samples.
     - Loses the rail
     - None after four attempts; smaller top sources cost droop or the
       low-power start. Open.
     - noload_shift (noload.sp)
     - Yes
   * - M1
     - The first circuit's start-up bench compared with ``>`` inside a
       ``let``, which ngspice reads as output redirection. Its start-up
       times of 24.5 to 130 us measured nothing.
     - Voided startup
     - The settling measurement compares with ``gt`` and is tested on
       waveforms with a known answer.
     - Settling tests (tests/test_deck_measurements.py)
     - Yes
   * - M2
     - The class-AB loop bench had the wrong sign on the current-injection
       term of Tian's method. On the schematic it read 85.4° where the loop
       had about 56°.
     - Voided classab_phase_margin
     - Sign corrected. The bench uses the same Tian measurement as the
       stability bench, which is tested on a loop with a known margin.
     - Tian tests, one of which replays the old expression
       (tests/test_deck_measurements.py)
     - Yes
