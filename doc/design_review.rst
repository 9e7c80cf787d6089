.. ==============================================================================
.. design_review.rst  review findings and the runs that cover them
.. ==============================================================================

Design review
=============

1. Plan review
--------------

The plan was reviewed before any design work by reviewers who had no part in it
and had only the requirements and the plan. They worked concrete cases by hand
and reported the faults below, each with its failing case. The plan was fixed
before the first circuit was written. The last column names the bench, row or
recorded run that covers each finding in this project.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A class-A pump of 10 nA with 20 um2 devices leaks its out2 copy error
       onto VBIAS: 31 mV of trip error at 3-sigma, 0.5 V/us, typical.
     - blocks the offset row
     - Adaptive (class-AB) pump with about 1 nA in each balanced branch; the
       copy error is counted in the offset figure.
     - offset bench (untrimmed_mv and its copy_mv term); pump_block bench
       (iq_na)
   * - 2
     - The pump offset budget left out the OTA mirrors: 10 to 11 mV at 3-sigma
       before the pedestal.
     - risks the offset row
     - Pair and PMOS mirrors of 40 um2 or more, NMOS mirrors of 80 um2 or
       more, every pair budgeted.
     - offset bench, out1_mv over 50 samples
   * - 3
     - The OTA output cannot reach a mid-supply inverter threshold: at the fast
       corner the ceiling is near 1.57 V, so the trip is about 150 mV late.
     - blocks trip error and model agreement
     - First stage switching at 1.0 V or less (NMOS common source with a PMOS
       current load), ceiling at least 0.2 V above it.
     - comparator bench, rows comparator_ceiling and comparator_threshold at
       every corner
   * - 4
     - A rail-starved first stage conducts all through ZC high and draws 1.5 to
       3 uA on average.
     - blocks supply current
     - Current-loaded first stage of about 100 nA.
     - supply_current row
   * - 5
     - A floor under 20% of the settled tail cannot trip or pump from VBIAS at
       VDD: 0.33 V of 0.7 V travelled after 120 cycles at 0.2 V/us.
     - blocks start-up
     - Floor of 12 nA, set by the trip condition.
     - startup rows; a run from VBIAS at VDD at 0.2 V/us at every corner,
       recorded in the design notes, section 5.1
   * - 6
     - Parked nodes dump charge onto VBIAS at wake-up: HOLD parked at VDD gives
       a -44 mV step and -15 mV of error at cycle 16.
     - blocks wake-up error
     - HOLD parked at VREF, tail cut by a series switch, out2 cut off in
       power-down.
     - wakeup rows; the wakeup bench prints vbias_step_mv and vbias_drift_mv
   * - 7
     - The current-limit clamp has no reference at release if IBIAS is cut in
       power-down, and lifts VBIAS by about 0.5 V.
     - risks wake-up
     - IBIAS leg kept on in power-down; the lifting current is an IBIAS
       mirror.
     - wakeup rows; a run with IBIAS missing for 20 us, recorded in the
       design notes, section 5.2
   * - 8
     - Compensation on HOLD joins Csamp through the trip-edge overlap and drops
       S_crit below 1 V/us at the slow corner.
     - blocks stability at the slow corner
     - Pump compensated at an internal node, HOLD kept small.
     - stability row; pump_stability row with Scomp open and closed
   * - 9
     - At 0.2 V/us the fast corner converges by only 0.95 a cycle, so cycles 71
       to 80 are still 2 to 5 mV off.
     - risks trip error
     - 120 cycles at 0.2 V/us, VBIAS started by an initial condition.
     - settle bench, drift_mv between the last two 10-cycle windows
   * - 10
     - The CPU estimate left out the 1 ms power-down of the wake-up run.
     - minor
     - Long steps in power-down, long runs held under 150,000 time points.
     - CI prints its wall time and the time_points figure of each long run
   * - 11
     - The supply table missed the predictor clamp charge (30 nA).
     - minor
     - Added to the budget.
     - supply_current row
   * - 12
     - The error budget missed the VREF source drop (+1.1 mV) and VBIAS leakage
       (+1.6 mV at the fast corner).
     - minor
     - Both budgeted; VBIAS leakage held to 14 pA a mV at the fast corner.
     - settle bench; offset bench
   * - 13
     - ZC_L taken from ZC through one inverter rises at the reset, 4 us late.
     - minor
     - The VDDL inverter is driven from ZCN.
     - wakeup bench, zcl_delay_ns
   * - 14
     - VPRED held at a rail in power-down draws 7.1 uA through R at the fast
       corner.
     - minor
     - VPRED rests at VREF through R.
     - powerdown_current row

2. Second plan review
---------------------

Two more cases were found later by reading the plan and the specification
alone. Each was checked with the shortest run that shows it, or carried to
the part that is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 15
     - READY after 16 edges although the loop has not settled: from VBIAS at
       VDD at 1 V/us the floor alone trips every cycle, so 16 edges come long
       before the error is within 12 mV (start-up may take 60 cycles).
     - blocks the sequencer's purpose
     - After reset, or after a power-down longer than 1 ms, the sequencer
       discards 60 edges before it counts 16 settled cycles; its model bench
       starts from both VBIAS rails.
     - sequencer bench (row sequencer_bench): the cycle model of the loop
       starts from both VBIAS rails at every corner, and READY must not rise
       while its error is outside 12 mV
   * - 16
     - Release while VIN is high: ZC rises without a crossing, the sampler
       takes +0.5 V and VBIAS steps down, so the first real trips at
       0.2 V/us and 70 C are early.
     - risks the wake-up error
     - No change to the circuit. The false trip is corrected within the
       limit; the false ZC edge remains and the sequencer rule of case 15
       discards it.
     - own row wakeup_release_high (wakeup bench, high = 1, 0.2 V/us, 70 C,
       every corner)

3. Review of the first whole circuit
------------------------------------

The first whole circuit (six blocks as transistors, schematic) was reviewed
against the specification, the waveforms of the settle bench at the three
corners and runs in the converter's own timing: 200 kHz with equal dwells
(heavy load) and VIN low for only 0.5 us before each ramp and high 40 us after
it (light load). The findings below each name the bench, row or run of this
project that covers them.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 17
     - out2 was trimmed to balance at HOLD = VREF, while each pump phase
       settles HOLD at the null of out1. With 2 mV in series with the out1
       pair, the null moved +1.4 mV with TRIP high for 4 us and +24 mV with
       TRIP high for 40 us (typical).
     - blocks light load
     - out1 is trimmed like out2, on its own node with HOLD parked at VREF,
       so both outputs balance at VREF (design notes, sections 3.11 and
       3.20). The null with TRIP high for 40 us is -2.17 and +1.04 mV at
       3-sigma over 50 samples (macro's sign-off run of the fourth pump
       attempt, schematic pump). The transfer share f still grows with
       the TRIP-high time; pending item pump-timing.
     - rows timing_light_error and timing_light_mismatch, and row
       untrimmed_offset_long (offset bench, null with TRIP high for 40 us,
       50 samples)
   * - 18
     - The first-stage load swung its drain by 2 V and kicked PBIAS by -10
       and +9 mV at every trip and reset, and NBIAS by 3 mV through its leg.
     - risks trip error
     - One narrow 1/1.2 um load device in place of five 2/8 um units, a
       tenth of the overlap charge.
     - settle bench figures pbias_step_mv and nbias_step_mv; trip_error
       rows
   * - 19
     - The loop converged by only 0.982 a cycle at the fast corner and
       0.2 V/us, so the settled window was still moving.
     - risks trip error and the stretch row
     - The sampler at twice the size (Csamp 400 fF, switches twice as wide)
       raises the loop gain about twofold at every corner; the figures are
       in the design notes, section 7.
     - row settle_drift at every corner and slope; row timing_light_drift
   * - 20
     - The first inverter drew 171 nA on average at each slow reset, and the
       first stage had no hysteresis.
     - risks the supply margin
     - Positive feedback in the first stage (XM6, about 40 mV of hysteresis)
       and a weak first inverter; the reset path of finding 24 makes the
       reset edge as fast as the fall.
     - supply_current row; a settle run with seeded noise on VIN, recorded
       in the design notes, section 1.7
   * - 21
     - out2's PMOS half had 0.14 V of source-drain voltage at the fast
       corner during the pump phase.
     - minor
     - No change for this finding. With PUMP 0.35 V below VDD, the top of
       its range, out2's PMOS mirror device keeps 0.121 V (slow) to 0.175 V
       of source-drain voltage with the pump of the design notes, section
       3.20 (pump_block, schematic pump, macro's sign-off run of that
       tree), above the 0.1 V, about 4 V_T, at which a weak-inversion device
       saturates. 1 um PMOS cascodes gave 0.097 V there and were not kept.
     - row out2_headroom (pump_block bench, out2_vsd_v) at every corner;
       the bench's compliance_pct figure gives the out2 copy's change over
       the PUMP range
   * - 22
     - The comparator's ceiling was taken at VPRED = VREF only, not at the
       0.485 V where the slow corner runs at 1 V/us.
     - minor
     - The comparator bench takes the ceiling at both operating points.
     - row comparator_ceiling (the worse of the two) at every corner
   * - 23
     - At 200 kHz the pump walked the loop off its null: -151.5 mV in the
       window at typical, 0.5 V/us, and at rest at -198 mV after 240 cycles.
     - blocks heavy load
     - The cause is the steering charge drawn from the out2 cascode bias
       lines (design notes, section 3.9). Each line is now driven by a
       source follower of a quiet reference leg (design notes, section
       3.20): -0.03 to +2.55 mV at 200 kHz with drifts of 0.06 mV at most
       (macro's sign-off run of the fourth pump attempt).
     - rows timing_heavy_error, timing_heavy_function and timing_heavy_drift
       at every corner
   * - 24
     - With VIN low for only 0.5 us before each ramp the comparator did not
       reset: the errors grew to -324 mV and from cycle 9 ZC stayed high.
     - blocks light load
     - The predictor's falling-edge clamp draws its current through a new
       net, RESET, which the comparator mirrors onto its OTA mirror diode
       and onto the first stage, so the reset takes about 90 ns at any tail.
     - rows timing_light_error, timing_light_function and
       timing_light_mismatch at every corner; comparator bench reset_ns

4. Review of the first full build
---------------------------------

The build in which every part of the specification stood (four blocks drawn,
model, sequencer with its flow, planted faults, datasheet) was reviewed by
reading the netlists, benches, model, sequencer and layout scripts and by
driving the macro with converter waveforms in decks kept outside the project
(typical corner, extracted blocks; the slow-corner light-load cases from the
same decks). The findings below name the bench, row or recorded run of this
project that covers each. Findings 26, 28 and 31 to 33 are open and belong to
the next piece of work.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 25
     - The switch node's ring after the crossing re-tripped the comparator,
       and the sampler sampled the ring. Typical, 0.5 V/us, a damped ring of
       0.8 V about the 1.7 V high level (5 MHz, 1 us decay) dipping to
       1.01 V: 21 of 80 cycles tripped twice, the sampler took +475 to
       +760 mV and the window read -65.4 mV.
     - blocks use in discontinuous mode
     - ARM input and the arm block's trip latch. The first trip is the
       cycle's only one, and ZC, TRIP and ZC_L hold until the comparator
       has reset with ARM high.
     - ring bench, rows ring_error, ring_function and ring_edges at every
       corner and ring_late_arm_error, ring_late_arm_function and
       ring_late_arm_edges at typical; the same ring with ARM tied high is
       recorded by ``make ring-unarmed`` (design notes, section 10)
   * - 26
     - The loop gain grows with the TRIP-high time. Slow, 1 V/us, VIN high
       40 us: errors +358, -195, +112, -74 mV, then a period-two
       alternation of 0.2 mV; S_crit about 1.07 V/us from the model with
       the light-load timing.
     - risks stability at light load
     - Open.
     - open; signoff/pending row pump-timing
   * - 27
     - VBIAS did not hold the tail's source-gate voltage through a supply
       step. Typical, 0.5 V/us, VDD 3.3 to 3.0 V and back with 10 us edges:
       +236 mV after the fall, -123 mV after the rise, 12 cycles outside
       12 mV.
     - blocks use on a supply with line transients
     - Ccomp moved toward VDD: 1.78 pF from VBIAS to VDD and 20 fF to VSS,
       about 1 %, so VBIAS follows the step. Ccomp stays split between the
       rails.
     - supply bench, rows supply_error and supply_function at every corner
       (first_error_mv printed); startup rows from VBIAS at VDD
   * - 28
     - The null that the loop cannot trim was measured from a DC operating
       point. Typical, light load, 1 V/us, 8 mismatch samples: sigma
       3.63 mV against 0.54 mV in untrimmed_offset_long.
     - risks untrimmed_offset
     - Open.
     - open
   * - 29
     - Power-down counted VDD and VDDL only, while the predictor's copies
       drew about 22 nA from VREF.
     - blocks powerdown_current counted at the pins
     - Power-down switch in the copies' source. The power-down bench counts
       the VREF pin's current by its magnitude.
     - row powerdown_current (VDD, VDDL and VREF) at the fast corner, 70 C
   * - 30
     - From zero supplies with no preset, the pump's cascode line started
       only after about 175 us.
     - risks start-up and wake-up at the corners
     - The cycles lost after power-up came from PBIAS, which IBIAS alone
       pulled down in about 18 us. The bias block draws three times the
       displacement current of a 50 fF capacitor from PBIAS while VDD
       rises (design notes, section 10.4). A kick of the pump's lines was
       tried and not landed (section 10.5).
     - powerup bench, rows powerup_error and powerup_function at every
       corner (late_trips printed)
   * - 31
     - The datasheet's stability figures and plots came from an earlier
       pump and named no run.
     - misleads a user
     - Open.
     - open
   * - 32
     - The sampler block bench opened the pump's park 50 ns before the trip,
       where the pump opens it 1 to 2 ns after.
     - minor
     - Open.
     - open
   * - 33
     - No wire loads between blocks at the top level.
     - minor until the whole macro is drawn
     - Open. The arm block carries its own wire loads on EDGE, Q, ZCN, TRIP
       and ARMN.
     - open; signoff/pending row pbias-step-extracted

5. Review of the plan change for the ARM input
----------------------------------------------

The change that adds the ARM input was reviewed by reading the specification,
the changed plan and the netlists, with cases worked by hand. The plan was
fixed as below before the arm block was written.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 34
     - A latch cleared only when ARM rises never clears with ARM tied high:
       79 of 80 cycles bad in the settle bench.
     - would block every row
     - The latch is reset by a comparator reset while ARM is high, so with
       ARM high it follows the comparator.
     - every bench of the specification ties ARM high (settle, startup,
       wakeup, timing, powerdown and the block benches)
   * - 35
     - A reset forced at ARM's rise springs back as a false trip with VIN
       still at 1.7 V.
     - blocks use in a converter
     - No forced reset. The latch clears only once the comparator has
       reset on its own with ARM high.
     - ring rows with ARM 50 ns before (every corner) and 30 ns after
       (typical) the fall of VIN
   * - 36
     - ZC_L driven from the raw comparator chain carries the ring's extra
       edges, which ends the sequencer's discard early.
     - risks READY
     - The latch sits before ZCN, and ZC_L is driven from ZCN.
     - rows ring_edges and ring_late_arm_edges (ZC_L edges counted apart
       from ZC's)
   * - 37
     - ARM can fall before the comparator trips, with the tail at its floor
       after a start from VBIAS at VDD.
     - blocks start-up with such a controller
     - A trip after ARM has fallen still sets the latch, so the large
       positive sample moves the tail up by the pump's bounded step.
     - powerup bench (ARM 200 ns after the true crossing, late_trips
       printed), rows powerup_error and powerup_function at every corner
   * - 38
     - A supply row of 12 mV in every cycle leaves the Ccomp split no
       power-up role.
     - would block the supply row
     - The supply row asks for no lost cycle and 12 mV from the third cycle
       after each edge.
     - rows supply_error and supply_function; startup rows from VBIAS at VDD

6. Review of the supply-step claim
----------------------------------

The datasheet's supply-step claim was checked with a step 0.4 ms after a
power-up from zero, in decks kept outside the project.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 39
     - Datasheet and README claimed 12 mV for supply steps. Cycle 2 after
       each edge misses it, cycle 1 at typical and slow, cycle 3 at slow
       0.4 ms after power-up.
     - documents only
     - Narrowed.
     - open; signoff/pending row supply-step-early-cycles
