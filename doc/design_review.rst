Design review
=============

The design review of the plan reported the failing cases below, each worked
through by hand calculation from the specification and the plan. Every finding
was fixed in the plan, and no limit was eased.

Row P comes from the plan's own analysis just before the review. Rows 1 to 11
are the review's findings. Rows S1 to S4 come from a second reading of the
revised plan, again by hand calculation with nothing simulated. Each of them
was then run on the schematic, and the table says what the runs showed. S1 and
S2 are still open, so the droop and phase_margin rows stay pending while they
miss.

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
     - Yes, on schematics. The extracted layouts that droop is judged on are
       not built.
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
     - Recorded. It does not yet include the model bench, the logic bench,
       the flow or the layouts.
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

