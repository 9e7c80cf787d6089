.. ==============================================================================
.. design_notes.rst  design failures, their causes and fixes
.. ==============================================================================

Design notes
============

Each note records a failure met while designing, its cause and its fix. Figures
name the run that made them. All runs so far are on the schematic.

1. Comparator
-------------

1.1 Switching charge too small for the floor
   With a 4/1 um pair and no added capacitance on the OTA output, the
   comparator block bench gave 256 ns of delay at 30 nA and 116 ns at 100 nA
   (1 V/us, typical). The switching charge was only about 7 fC, so the settled
   tail at a 500 ns advance would have been near 15 nA, no higher than the
   12 nA floor, and the loop could not have lowered the current at the slow
   corner. A 35 fF cap_cmim on the OTA output sets the switching charge near
   30 fC. The same bench then gave 539 ns at 60 nA and 2.3 us at the 12 nA
   floor, as the architecture's loop budget assumes.

1.2 Body effect on the input pair
   With the pair's bulk on VDD, the OTA output ceiling at VIN = 1.22 V came
   out at 2.16 V (typical), which means a VSG near 1 V. At VIN = 1.7 V and
   3.0 V supply the tail and its power-down switch would have had about 0.3 V
   left. The pair now sits in its own well tied to TAIL, and the ceiling is
   1.63 to 1.85 V over the three corners.

1.3 Current-limit clamp overshoot
   The first clamp switched a 1 uA PBIAS mirror onto VBIAS through a slow
   sense inverter. From VBIAS at VSS it lifted VBIAS to 3.2 V within 7.6 us
   (typical, behavioural pump in a scratch run), far past the 1 uA point, and
   the loop then started from the floor alone. The sense node took about
   0.5 us to fall at 30 nA while VBIAS rose at 0.55 V/us. The clamp is now
   proportional: the replica current above 30 nA flows into a diode and is
   mirrored up into VBIAS, so the lift fades as the tail nears 1 uA. The same
   run then settled VBIAS at 2.4 V within 5 us with no overshoot.

1.4 Comparator reset with a ramp-only low time
   With VIN low for 0.5 us before each ramp and high 40 us after it (timing
   bench, light load, typical, 1 V/us) the comparator did not reset. OUT could
   fall only through the mirror at the tail current and STAGE rose through the
   100 nA load, so the next trip came early, the pump lowered the tail, and
   from cycle 9 ZC stayed high. The predictor clamp now draws its current
   (229 to 289 fC on each fall over the corners, predictor bench) through a
   new net, RESET, and the comparator mirrors half of it onto the OTA mirror
   diode and half onto STAGE. ZC now falls 88 to 94 ns after the fall starts
   at every corner (comparator bench, schematic, 100 nA tail), and the light
   load case trips once in every cycle (-5.67 mV at typical, 1 V/us,
   schematic, with the earlier pump).

1.5 Start-up from VBIAS at VDD lost its long pump phase
   With the fast reset, the startup bench from VBIAS at VDD gave +499.9 mV
   from cycle 60 at the slow corner and +500.6 mV at typical (schematic). The
   12 nA floor alone trips the comparator 4.07 us into the cycle, at the top
   of the ramp, and TRIP now falls 86 ns after VIN falls, so the pump phase
   was only about 1.65 us and VBIAS moved 5 mV a cycle. The slow reset of the
   first circuit had held TRIP high several microseconds into the low dwell.
   A copy with the floor doubled to 24 nA met the row at typical (1.36 mV,
   0.016 mV peak-to-peak, schematic, earlier pump). The floor is now 24 nA.

1.6 First-stage load kicked PBIAS
   Five 2/8 um load units swung their drains by 2 V at every edge (PBIAS
   -10 mV at the trip and +9 mV at the reset). One 1/1.2 um device gives the
   same 100 nA at every corner with a tenth of the overlap. The settle bench
   at typical, 0.5 V/us, then gave pbias_step_mv = 1.40, nbias_step_mv = 0.38
   and -0.15 mV of trip error against -2.00 mV before (schematic).

1.7 Crowbar in the first inverter
   STAGE crossed the first inverter slowly, with 178 nA average through it
   (typical, 0.5 V/us, 60 nA tail, scratch deck of comparator and predictor).
   Hysteresis from XM6 and a weak 0.5/4 um PMOS in that inverter bring it to
   16.7 nA. A settle run at typical, 0.5 V/us, with a seeded trrandom source
   on VIN (1.8 mV held for 50 ns, about 400 nV/rtHz, an estimate from a
   .noise run that gave 150 to 370 nV/rtHz input-referred from 0.1 to 3 MHz)
   tripped exactly once in each of its 80 cycles (schematic, scratch deck
   outside the project).

1.8 Power-down leakage through the reset copies
   With one shared power-down switch the held STAGE leaked through both reset
   copies into the mirror, and the powerdown bench at the fast corner gave
   48.96 nA against 47.77 nA before. Each copy now has its own switch, and
   the same bench gives 47.62 nA (schematic).

1.9 Threshold read across a snapping stage
   With hysteresis the stage snaps within one 0.5 mV sweep step, over which
   OUT moves 50 to 100 mV, and one mismatch sample read a threshold of
   1.455 V. On the extracted comparator the fine sweep at VPRED = 0.485 V
   also held isolated points on the other branch (OUT 2.26 V with STAGE at
   0.2 mV), and interpolation gave a ceiling margin of -0.067 V. The bench
   now sweeps 2 uV steps just below the trip and takes the threshold as the
   highest OUT at which STAGE is still high. The extracted comparator then
   gives 0.43 to 0.49 V of margin over the corners.

2. Simulation
-------------

2.1 Trip instant quantised by the time step
   An early loop run, with behavioural stand-ins for the pump and sampler
   that never entered the project, used the default ngspice tolerances and a
   20 ns step. It gave
   per-cycle errors of exactly 0.73, 20.73 and 80.73 mV at 1 V/us: the whole
   inverter chain switched inside one step, so the trip and the sampler both
   moved in 20 ns steps. With reltol=1e-4 and Gear integration the truncation
   error check shortens the step at the edge, and the same run converged
   smoothly (errors 0.0 to 1.3 mV in cycles 12 to 15). Every bench runs with
   these options, which the sign-off configuration sets for all simulations.

2.2 Time step too small at the trip edge
   With the transistor pump in the loop, the settle bench at typical stopped
   at the first reset or trip edge (11.9 us, then 16.9 us) with "timestep too
   small" on VIN. The step had grown to 20 ns on the slow ramp, and the trip
   edge of the first stage, the chain and the steering switches then arrived
   within one step, which the Newton iteration could not follow at any
   shorter step. ITL4=100 and maxord=2 did not help, and a 10 ns step limit
   only moved the stop to 77 us. trtol=1 makes the truncation error check
   shorten the step ahead of the edge. The same run then went through 30
   cycles in 27,700 time points, and the settle bench at typical, 0.5 V/us,
   through 80 cycles in 73,418 time points. trtol=1 is part of the
   configuration's options for every simulation.

2.3 Start-up from VBIAS at VDD lost its initial condition
   In the first full sign-off run the startup bench at the slow corner with
   VBIAS at VDD gave -16.6 mV from cycle 60 on and 16.4 mV peak-to-peak. The
   waveform showed VBIAS at 2.22 V at t = 0, not 3.0 V. The operating point
   did not converge at that corner (gmin and source stepping both failed, with
   NaN on every node), and ngspice's transient fallback, which then found it,
   does not keep an .ic, so the run started from the clamp's 1 uA point.
   Stubbing out any one of the predictor, comparator, bias or power-down
   blocks let the operating point converge, so no single block was at fault.
   Two attempts followed. A power-on start (uic) stopped three of six runs at
   the initial time point and left the slow corner still settling at cycle
   60. A bench switch that holds VBIAS at the rail through 1 kohm until 1 us
   and then opens (1e15 ohm) gave an operating point that converged by gmin
   stepping with VBIAS at exactly 3.0 V. The startup bench now uses that
   preset.

2.4 Longer largest step for the long transients
   The long benches take about 900 time points a cycle on the extracted
   blocks, because the 20 ns print step also caps the step. With the cap
   raised to 100 ns the settle bench at typical, 0.5 V/us, gave +0.3569 mV
   against +0.3584 mV in 47,302 time points against 73,463. The startup
   bench at the slow corner from VBIAS at VDD then stopped with "timestep too
   small" at 217 us, so every long bench keeps the 20 ns cap. KLU in place
   of the default sparse solver took 543 s against 564 s for the same settle
   run, with the same error, because the device models and not the matrix
   take the time, so the default solver is kept. Each long run therefore
   costs about 10 ms a time point on one thread, and the 21 long runs of
   the settle, startup and wakeup benches alone take about 35 minutes on
   8 cores. The whole CI took 3819 s on the fresh clone of commit c724963,
   and on another machine of the same size 1929 s on that of commit f3ac0f2
   (the same benches, no change to any circuit) and 2644 s on that of
   commit 3925525 (one more short bench, trim_loop, and 100 more offset
   transients).
   The time depends on the machine and on what else runs on it as much as
   on the decks; every one of these is over the 30-minute aim.

2.5 Comparator bench's DC sweep across the snap
   With the arm block in the comparator bench, two of its 50 mismatch
   samples at typical (18 and 24, schematic) stopped in the DC sweep at
   VPRED = 0.485 V with "timestep too small, trouble with node pbias" at
   VIN = 0.481 V, next to where the first stage snaps over. With itl2=200
   (more Newton iterations a sweep point) sample 18 passed, but sample 17
   then stopped in the fine sweep at VPRED = VREF, so which sample fails
   changes with any small change. With rshunt=1e12 (1 Tohm from every node
   to ground, a few pA against the 20 nA on PBIAS) and the default itl2,
   samples 17, 18 and 24 gave +5.25, -4.25 and -11.38 mV, sample 17 the
   same as without the option. The next run of 50 samples then stopped at
   sample 12 in the fine sweep at VREF ("trouble with node xdut.pdn"),
   which passed with rshunt=1e12 and itl2=200 together (-2.25 mV). The
   bench sets both.

3. Pump and sampler
-------------------

3.1 out2 as a plain copy missed the offset row
   With out2 as a copy of out1 and 2.2 nA branches, the offset bench gave
   15 mV at 3-sigma over 20 seeds at typical, and 14.6 mV with 0.57 nA
   branches. The copy error has a floor near delta n V_T (1 + C_HOLD /
   Csamp), because a lower branch current lowers f just as much, and the slow
   PMOS mirror doubled it. out2 is now auto-zeroed. While TRIP is low its
   current is steered onto a trim node that sets a PMOS (MT) until out2 is
   balanced, and HOLD is parked at VREF whenever out2 is off PUMP. The offset
   bench then gave 3.9 mV at 3-sigma over 50 seeds at typical. This changes
   the pump's architecture and has not had a review of its own.

3.2 Adaptive tail too slow
   With L = 4 um rectifier devices the tail reached only 5.8 nA at a 0.3 V
   error within one pump phase, because 150 fF sat on nodes run below 1 nA.
   Small rectifier devices with a standing current (0.85 sink ratio) and an
   NBIAS limiter give about 37 nA at 0.3 V at every corner.

3.3 Trim node memory
   After errors of -0.3 V the trim node ran away by +31 mV a cycle and took
   45 cycles to recover. HOLD's residue, settled by out1 while TRIP was low,
   was copied by out2 onto the trim node. Parking HOLD at VREF whenever out2
   is off PUMP removed it. In the macro the loop gain then halved within six
   cycles, because out2's PMOS half came from the slow mirror node, whose
   relaxation after each phase landed on the trim node. That half now comes
   from the small sense diode.

3.4 Steering charge on the trim node
   A systematic +4 mV came from the dump cascodes' gate swing at each trip
   edge (1.87 V on the NMOS gates against 0.68 V on the PMOS). The NMOS
   cascodes now turn off at VREF, half-width dummies driven by the pump
   cascode gates cancel the rest, and the park PMOS width balances its
   charge.

3.5 Power-down leakage and release
   PUMP leaked 6.4 pA at the fast corner, 70 C, in power-down, because the
   PMOS out2 cascode sat at VSG near zero once its source floated to VDD. The
   dump path now stays on in power-down and out2 and MT are cut at their
   sources. The mirror node drifted 170 mV in power-down and took 17 us to
   return, so the first phase after release moved -5.7 fC; a 1.8 nA
   keep-alive now holds it. L = 2 um cut switches dumped about 24 fC into the
   trim node at power-down entry, so the switches are minimum length.

3.6 NBIAS shared with the macro
   In the macro the loop settled at -12 mV. NBIAS rose about 3 mV during
   every pump phase, while a 4.4 nA NBIAS-fed sink in out2 was frozen by the
   trim loop. The sink was removed and the standing current made ratiometric,
   which leaves about 0.8 mV at typical. The source of the NBIAS step is not
   found yet and stands in signoff/pending.

3.7 Sampler pedestal into a capacitive HOLD
   The sampler alone gave -0.85 to -1.9 mV of pedestal into HOLD because
   Scomp's PMOS was too small. It is now 0.85 um wide.

3.8 Operating point of the pump benches
   The pump_block operating point failed at the slow corner and pump_loop's
   at the fast corner under signoff, with the trim node floating while TRIP
   is high. Both decks set rshunt (10 Tohm and 1 Tohm) for the bench alone,
   and pump_block corrects its leakage figures for it.

3.9 Runaway at 200 kHz
   Each steering edge of out2 draws about 3 fC from the cascode bias lines
   VCN and VCP, which legs of 1.8 nA restore. At 200 kHz (pump and sampler in
   a scratch deck, typical, TRIP high 2.2 us and low 2.8 us) VCN fell 0.47 V
   and VCP rose 0.27 V in 11 cycles, out2 lost compliance, and the null sat
   at -77 mV and still moved. At 100 kHz the same deck gave -1.09 mV. This is
   the cause of the 200 kHz runaway of the macro (timing bench, heavy load,
   typical, 0.5 V/us: -198.3 mV, schematic). It is not fixed in this version,
   see 3.10.

3.10 Windowed pump, not landed
   A pump was built in which out2 drives PUMP only for a fixed window after
   TRIP rises (1.59 us at typical, 1.84 us slow, 1.32 us fast, from a ramp
   capacitor discharged by half an NBIAS unit), HOLD is parked at VREF for
   the rest of the cycle while out2 trims, and the switched cascodes are
   smaller with 3.6 nA bias legs. HOLD settles through out1 with a time
   constant of 1 to 2.5 us, longer than the shortest TRIP-low time, so out2
   was trimmed at VREF and carries its share of the out1 offset for the
   window only. On the schematic it met the heavy-load case where it was run
   (timing bench at typical and fast at 0.5 and 1 V/us, and at the slow
   corner at 0.5 V/us: -2.16 to +3.99 mV, no bad cycle),
   gave the same null with TRIP high for 4.5 and 40 us (offset bench, 3-sigma
   4.9 mV over 50 samples at typical), and kept the pump stable (phase margin
   72.9 to 73.6 deg). It was not landed for two reasons. With the 24 nA floor
   of 1.5 and the drawn blocks extracted, the startup bench from VBIAS at VDD
   stopped with "timestep too small" at typical (556.8 us) and at the slow
   corner (97.0 us), and with a 10 ns step it did not finish in 20 minutes.
   With the 12 nA floor it ran, but start-up from VDD missed its row
   (+502 mV at typical), because the window limits the correction to about
   5 mV a cycle. The pump also drew 124 nA at typical, against a 40 nA
   budget, most of it while the latch-free window edge crept through its
   gates. A latched window edge had stopped ngspice at the fast corner.

Items 3.11 to 3.17 describe the twin trimmed pump of the second and third
attempts on the converter-timing rows. It was kept on a local branch that was
lost, was not landed then (3.18), and was rebuilt from these notes in the
fourth attempt (3.20), which landed.

3.11 out2 trimmed away from out1's null
   With 2 mV put in series with out1's input (pump and sampler in a scratch
   deck of the pump_timing kind, typical, schematic) the first pump gave a
   null of -77.4 mV at 200 kHz (TRIP high 2.2 us, low 2.8 us), +0.43 mV at
   100 kHz and +21.1 mV with TRIP high 40 us and low 1.5 us. The transfer per
   volt was 36.5, 103.5 and 167 fF. out2 was trimmed with HOLD parked at VREF
   while each pump phase settled HOLD at out1's own null, so out2 carried out1's
   offset for the whole TRIP-high time. out1 is now built like out2: M2A drives
   its own cascoded output, which is steered onto HOLD while TRIP is high and
   onto its own trim node TRIM1 while TRIP is low, where it is trimmed with
   HOLD parked. Both outputs are then balanced at VREF, and out1 settles HOLD
   there. The same deck gave -0.25, -1.00 and -1.09 mV without the added
   offset and -0.26, -0.95 and -1.16 mV with it.

3.12 OUT1N moved when out1 was steered
   In the first twin version the out1 NMOS cascode ran in triode while it
   drove HOLD (OUT1N 1.177 V against 1.223 V on TRIM1), so OUT1N's charge
   kicked TRIM1 by -0.57 mV at every TRIP fall and HOLD settled 0.35 mV above
   VREF with TRIP high 40 us (-17.5 pA onto PUMP, scratch deck, typical). XCN
   now runs at a low density (24/0.5 um) and the out1 NMOS cascodes are
   0.3/1.5 um, which sets OUT1N near 1.055 V. HOLD then settled within
   0.05 mV of VREF. The out2 NMOS cascodes are the same devices, so the
   steering kicks on the two trim nodes match and cancel at the null.

3.13 Cascode bias after a transient operating point
   With 0.6 pF on VCN and VCP and 3.6 nA legs, the timing bench at the slow
   corner (light load, 1 V/us, schematic pump) gave +149.9 mV and a drift of
   -181 mV. The macro's operating point had failed and ngspice's transient
   fallback left VCN at 0.04 V and NBIAS at 0.09 V. VCN then took about
   250 us to charge, every cascode was off, and in cycle 4 VBIAS ran to VDD.
   Smaller or differently referenced capacitors made the fallback itself stop
   with "timestep too small". Every change of the pump that was tried, even
   the first pump with smaller switched cascodes and doubled legs, lost the
   converged operating point at the slow corner with the .ic on VBIAS, while
   the first pump converged by gmin stepping only narrowly. The settle, timing
   and wakeup benches now preset VBIAS through a bench switch until 1 us, as
   the startup bench does (2.3), and the operating point converges by gmin
   stepping at the slow corner. The decoupling is 0.3 pF.

3.14 Trim drift at light load
   With 0.3 pF trim capacitors the timing bench at light load and 1 V/us gave
   -3.55 mV at typical and -1.48 mV at the slow corner, still moving by -1.09
   and -0.69 mV between the last two windows. A TRIP-low time of about 1 us
   moves each trim node by only about 6% a cycle, so the trim nodes were
   still on their way from the operating point to their periodic state. A
   scratch deck of 20 cycles at light load (typical, TRIP low 1.0 us) showed
   the null still moving after 20 cycles with 0.3 pF and settling near
   -4.5 mV with 0.1 pF, because the fall kicks on TRIM1 and TRIM2 still
   differ (-0.23 and -0.17 mV). The trim capacitors are now 0.1 pF. The
   timing bench then gave -1.26 mV (typical) and +0.38 mV (slow) with drifts of
   -0.18 and -0.05 mV.

3.15 Slow convergence at 200 kHz at the fast corner
   With the trimmed outputs the timing bench at the fast corner, heavy load,
   0.5 V/us, gave -13.37 mV in the window and a drift of +3.19 mV. The null is
   not at fault (pump_timing at typical: -3.03 mV at 200 kHz, -2.82 mV at
   100 kHz, -4.83 mV at light load). The loop started at -58.7 mV and closed
   only about 5% of its error a cycle, because the follower's time constant
   (about 6 us with the 10 nA floor) lets a 2.2 us pump phase move only a
   quarter of the sampled charge (49.5 fF a volt against 107 fF at 100 kHz and
   205 fF at light load). At light load, 1 V/us, the same corner gave
   -2.89 mV with a drift of +3.71 mV, since its 30 cycles start from
   -156 mV. A copy with a 20 nA pump floor gave -3.47 mV and a drift of
   +1.08 mV at fast, heavy load, 0.5 V/us. That copy was not landed, because
   it adds 10 nA to the pump and was run on no other row.

3.16 Second operating point of the follower
   With out1 a cascoded output, the follower also has an operating point with
   HOLD at VDD, TAIL above OUT1N and the out1 NMOS cascode cut off, and the
   pump_loop operating point with TRIP high landed there (HOLD 3.299 V, loop
   gain -121 dB). The bench now ties HOLD to VREF through a 1 GH choke, which
   fixes the operating point and is open above a few hertz. The phase margin
   is then 82.5, 82.9 and 81.9 degrees (typical, slow, fast). In a pump phase
   the same state can be reached only if a late trip lifts HOLD by more than
   about 0.3 V. The startup bench from VBIAS at VDD, where the error is
   +500 mV, met its rows at typical (+1.13 mV, 0.016 mV peak-to-peak).

3.17 Power-down current of the doubled bias legs
   With both VCP legs on in power-down the powerdown bench gave 49.77 nA at
   the fast corner, 70 C, against 47.64 nA before, because the mirror
   keep-alive that was removed drew less than the added leg. The second leg
   now has its own power-down switch, and the same bench gives 45.44 nA.

3.18 Twin pump, not landed
   With the twin pump and the 400 fF sampler of section 7 the macro met the
   converter-timing cases that were run (timing bench, extracted blocks):
   typical heavy load 0.5 V/us -0.51 mV, slow light load 1 V/us +1.92 mV
   with a drift of -0.19 mV, fast light load 1 V/us -0.17 mV with a drift of
   -0.12 mV, and settle at slow, 1 V/us, +2.57 mV. At fast, heavy load,
   0.5 V/us, it gave -7.24 mV with a drift of +2.42 mV, because the
   follower moves only a quarter of the sampled charge in a 2.2 us phase
   (3.15). It was not landed, because in its own benches it did not hold its
   operating point: pump_timing at the slow corner landed in the state of
   3.16 and gave a null spread of 1289 mV, pump_timing at the fast corner
   stopped with "timestep too small" at 295.5 us, and the model bench's pump
   cell at the slow corner found no operating point, so the transfer share
   and null could not be measured. This version keeps the first pump.

3.19 Trim loop slower than its row at the fast corner
   The trim_loop bench (pump alone, schematic, TRIP held low, HOLD stepped
   by 5 mV from VREF) gave a trim step of 20 to 23 mV with no overshoot
   (0.04 % at most), so the loop behaves as the single integrator it was
   drawn as: out2's net current on the trim capacitor through MT's
   weak-inversion transconductance. With 0.3 pF it settled within 5 % in
   97.5 us (slow), 99.3 us (typical) and 109.5 us (fast), against the 100 us
   of the row trim_settling. The step in which trim rises (HOLD stepped
   down, MT's current falling) takes about twice as long as the other (45 to
   54 us), because MT's transconductance falls with its current. The trim
   capacitor is now 0.2 pF. The same bench gives 67.7, 69.3 and 76.3 us with
   at most 0.17 % of overshoot. A smaller capacitor takes a larger step from
   each steering edge of 3.4, so the runs that the steering charge moves were
   repeated at once (signoff sim, 22 December 2026): the offset bench at
   typical gave the same nulls (-2.46 and +2.04 mV at 3-sigma with TRIP high
   4 us, against -2.46 and +2.03 mV), the settle bench at typical, 0.5 V/us,
   +0.871 mV against +0.853 mV, the timing bench at light load -1.58 mV with
   a drift of -0.67 mV at typical, 1 V/us (against -1.32 and -0.84 mV), and
   -2.19 mV with a drift of +1.40 mV at fast, 0.2 V/us (against a drift of
   +1.38 mV). The "against" figures are those of the sign-off run of
   commit f3ac0f2.

3.20 Fourth attempt: twin pump with driven cascode lines
   Three changes were tried first, each in a copy of the tree with
   ``signoff sim`` on the schematic at typical (22 December 2026).

   a. out2 trimmed at out1's null, as the architecture reads (HOLD no
      longer parked while TRIP is low, so out1 holds it at its own null
      while out2 trims). The offset bench met both nulls (3-sigma 5.17 mV
      with TRIP high 4 us, 4.65 mV with 40 us, 50 samples), but the
      residue of 3.3 came back: from VBIAS at VDD the startup bench held
      the error at +501 mV for 26 cycles, from VSS at -17.9 mV for 25
      cycles, and missed the stability row (3.26 mV); at light load, 1 V/us,
      the timing bench drifted -3.14 mV and 4 of the 8 mismatch samples
      missed (-28.3 mV at worst). Not kept.
   b. The first pump with its switched cascodes cut to 0.6/0.5 um (NMOS) and
      1/0.5 um (PMOS): 200 kHz, 0.5 V/us, -2.97 mV with a drift of
      +0.03 mV, against -198 mV before. This confirmed the cause of 3.9.
   c. The twin pump of 3.11 to 3.17, rebuilt from those notes, with the
      1.8 nA cascode legs: in a scratch deck (pump, sampler and a 1.8 pF
      Ccomp, TRIP high 2.2 us and low 2.8 us, VIN at VREF +-10 mV at each
      trip) VCN fell from 1.80 to 1.20 V and VCP rose from 2.63 to 2.94 V
      in 200 us, and the null ran away. Twice as many gates now switch on
      the two lines.

   What landed:

   - out1 is built like out2 (3.11): M2A drives a cascoded output that is
     steered onto HOLD while TRIP is high and onto its own trim node TRIM1
     while TRIP is low, where MT1 trims it with HOLD parked at VREF. Both
     outputs take their PMOS half from the sense diode (3.3). The NMOS
     cascodes are 0.3/1.5 um and XCN 24/0.5 um (3.12), the PMOS cascodes
     2/0.5 um, and both trim capacitors 0.1 pF (3.14).
   - VCN and VCP are each driven by a source follower of a quiet reference
     leg, whose restoring current grows exponentially with the
     disturbance, so no edge rate can starve them. The follower legs add
     3.6 nA and are cut in power-down; the reference legs stay on. The
     same scratch deck then gave a null of -0.22, +0.14 and -0.24 mV at
     200 kHz (typical, slow, fast), -0.76, -0.62 and -0.66 mV with TRIP high
     4.5 us and low 5.5 us, and -1.76, -1.30 and -2.27 mV with TRIP high
     40 us and low 1.5 us (still moving by about 0.03 mV a cycle there).
   - The settle, timing and wakeup benches and the model's macro deck
     preset VBIAS through a bench switch until 1 us (3.13): with the .ic
     alone every timing run at the slow corner stopped in its operating
     point.
   - The pump floor is 25 nA (2.5 NBIAS units). With 10 nA the timing
     bench at the fast corner, 200 kHz, 0.5 V/us gave -8.52 mV with a drift
     of +3.56 mV (schematic), because the follower moved only about a
     quarter of the sampled charge in the 2.2 us phase (3.15). With 40 nA it
     gave +0.23 mV and +0.004 mV, but the balanced branch rose to 6.29 to
     6.78 nA against the 5 nA of pump_branch_current, and, with 1 um PMOS
     cascodes, out2's headroom fell to 0.097 V at the slow corner against
     the 0.1 V of out2_headroom. With 25 nA and 2 um PMOS cascodes
     (signoff sim, extracted blocks): branch 4.35 to 4.59 nA, headroom
     0.121 to 0.175 V, phase margin of the follower 83.7 to 85.4 deg, and
     at the fast corner, 200 kHz, -0.03 mV (drift +0.06 mV) at 0.5 V/us
     and +1.20 mV at 1 V/us.
   - A diode clamp from HOLD to VREF was tried against the second operating
     point of 3.16. With it and the followers, the pump's operating point
     with TRIP high found no solution: gmin and source stepping failed and
     ngspice's transient fallback left a state in which the vcp reference
     leg broke Kirchhoff's current law (1.3 nA into a node fed with
     0.3 pA). The clamp was removed. The pump_loop bench ties HOLD to
     VREF through a 1 GH choke again (3.16) and now holds both trim nodes
     through bench switches at the balance of a first operating point with
     TRIP low, as their capacitors hold them in the cell. Its phase is
     taken within one turn, since cph unwraps from 10 Hz, where the choke
     adds its own phase.

   The sign-off run of the macro on this tree (``signoff run
   signoff/lookahead.toml``, extracted blocks) met every row but
   timing_light_drift: 200 kHz within -0.03 to +2.55 mV with drifts of
   0.06 mV at most, light load within -2.63 to +1.38 mV, the 8 light-load
   mismatch samples within -5.69 to +5.25 mV, untrimmed_offset_long -2.17
   and +1.04 mV at 3-sigma, pump_branch_current 4.59 nA at most, supply
   0.58 to 0.63 uA at typical, power-down 47.62 nA.

   Still missed: the light-load drift at 0.2 V/us, +1.22 mV at the fast
   corner and -0.53 mV at typical. At the fast corner the loop converges by
   about 0.95 a cycle (section 7) and the 30-cycle run starts about 16 mV
   off, so its last windows still move; the pump's speed does not help
   there, since a 40 us phase already moves nearly all of the sampled
   charge. At typical the loop settles by cycle 15 (+0.05 mV) and the error
   then creeps to -0.48 mV by cycle 30, more slowly each cycle; the trim
   loop settles in 15 to 17 us of TRIP-low (trim_loop), so the slow mode is
   not out2's trim, and its source is not found yet.

4. Predictor
------------

4.1 Slow settling of the diode node
   With w = 2 um, l = 4 um units the predictor took 1161 ns to settle at
   0.2 V/us and 566 ns at 1 V/us (predictor bench, typical), because 99 fF of
   gate load sat beside Cpred. l = 2 um cut the load to 55 fF and the
   settling to 915 and 422 ns.

4.2 Power-down current of the replica
   A 5 nA replica into a full-size replica diode left about 6 nA in the clamp
   and diode in power-down, 11.2 nA for the block. A 2.5 nA replica into a
   half-size diode gives 7.1 nA at typical and 7.2 nA at the fast corner,
   70 C.

4.3 Deck temperature
   The first predictor bench set its own .temp, which signoff does not drop,
   so the slow corner was refused. No deck sets its temperature.

5. Runs recorded outside CI
---------------------------

These runs are kept here because CI does not repeat them. They were run by
hand with the sign-off netlists and options; 5.1 and 5.2 on the schematic of
an earlier version, 5.3 with the drawn blocks extracted.

5.1 Start-up from VBIAS at VDD at 0.2 V/us
   The startup bench with 7.5 us rises and 120 cycles, VBIAS preset at VDD,
   at the three corners. Every one of the 120 cycles tripped exactly once at
   every corner, so the floor trips the comparator and the pump still has a
   phase at the slowest ramp. The error started near +340 mV and was within
   5 mV from cycle 73 (typical), 72 (slow) and 91 (fast). Over cycles 111 to
   120 the worst error was -2.63 mV (typical), -1.80 mV (slow) and +1.40 mV
   (fast). The fast corner converges by about 0.95 a cycle here, as the
   review expected.

5.2 IBIAS missing for 20 us
   The settle bench at typical, 0.5 V/us, 40 cycles, with the host's 20 nA
   removed from 0.2 us to 20 us. VBIAS moved by 5 mV over that time and the
   clamp did not lift it, every cycle tripped, and the error settled as in the
   normal run (-2.1 mV at cycle 40). The operating point itself needs IBIAS,
   so the run starts with it and removes it, rather than powering up without
   it.

5.3 Block benches at the corner crossings
   `make crossings` runs the shortest bench of each block (predictor,
   comparator, bias_block, clamp, sampler_block, pump_block, pump_loop and
   powerdown) with the four drawn blocks extracted, at the crossings that the
   three corners leave out (tools/crossings.toml): slow at 70 C, slow at
   3.6 V, fast at 3.0 V, fast at 0 C, and slow and fast transistors each
   with the opposite rhigh and MIM corner. Every block worked at every
   crossing and held its rows, with one exception. The sampler's pedestal was
   +0.545 mV at fast and 3.0 V against 0.5 mV, because the NMOS switches'
   gate swing follows VDD while the PMOS one does not, so the two injections
   cancel at one supply only. Scomp's PMOS was re-centred for the 400 fF
   sampler of section 7 (1.8 um). Its pedestal is now -0.33 to +0.41 mV over
   the three corners and all six crossings (sampler_block, extracted), and
   the case with VDD at 3.0 V at every corner is kept as the row
   sampler_pedestal_low_supply. Elsewhere the extremes were a predictor
   advance of 325.9 ns (fast, 3.0 V) and 752.2 ns (slow, 3.6 V), a
   comparator ceiling margin of at least 0.423 V, a first-stage threshold of
   at most 0.646 V, a power-down current of at most 47.64 nA (fast with wcs
   passives), a pump phase margin of at least 71.9 deg and a clamp overshoot
   of zero. The sampler_block and pump_loop crossings were run again with
   the 400 fF sampler, the others with the 200 fF one, which they do not
   contain.

5.4 Settle bench at the corner crossings
   `make settle-crossings` runs the settle bench of the macro (four drawn
   blocks extracted, pump and power-down block as schematics) at the
   crossings that the three corners leave out: slow process at 70 C
   (slow_hot, 3.0 V), fast process at 0 C (fast_cold, 3.6 V), and typical
   process at 3.0 V and at 3.6 V (27 C), each at 0.2 and 1 V/us. It was run
   on the working tree of commit 65f0713 on 22 December 2026. Every case
   tripped once a cycle in its window and settled, and every error is inside
   the stretch limit, as given in the following table (trip error in mV,
   drift between the last two windows in mV, average supply in uA).

   ============  ======================  ======================
   Crossing      0.2 V/us                1 V/us
   ============  ======================  ======================
   slow_hot      +0.25, +0.006, 0.51     +3.17, 0.000, 0.47
   fast_cold     -0.21, -0.018, 0.78     +1.73, +0.006, 0.69
   typical_low   +0.06, -0.005, 0.55     +2.37, -0.002, 0.50
   typical_high  +0.17, -0.006, 0.65     +2.18, -0.001, 0.61
   ============  ======================  ======================

6. Layout
---------

The predictor, comparator, bias block and sampler are drawn by the scripts in
layout/ from the kit's PCells. Figures in this section come from the block
configurations (signoff/BLOCK.toml, extracted) and from the settle bench with
the drawn blocks extracted.

6.1 Sampler pedestal from the drive wiring
   The first sampler layout gave 9.4 to 9.9 mV of pedestal (sampler_block,
   extracted, three corners) against 0.05 to 0.25 mV on the schematic. Most
   of it came from the bench: HOLD floated from the start and SAMP coupled
   0.67 fF onto it while VIN settled, so HOLD began 6.7 mV high. The bench now
   parks HOLD at VREF through a switch until 50 ns before the trip and takes
   the error from the level where HOLD was left. The layout then gave 2.7 to
   3.2 mV, because the rising and falling drive nets coupled unequally onto
   SAMP (0.80 against 0.71 fF), and each femtofarad of imbalance is about
   15 mV at the input. With SAMP between VIN and HOLD and the switch gates
   contacted on the side away from SAMP, the bench gives +0.13, +0.35 and
   -0.16 mV (typical, slow, fast).

6.2 Buried layer notches at the well taps
   The first wells failed NBL.a at the end taps, where the nBuLay that the
   DRC deck grows 1 um inside every NWell met the ntap1's own nBuLay in
   notches under 1 um. Every well now reaches 1.74 um past its end taps, so
   the edges line up.

6.3 Overlapping vias
   Where a PMOS and an NMOS drain 50 nm apart landed on one track, their vias
   merged into one 0.24 um wide (V1.a). A stub that lands within 0.5 um of a
   via of its own net is now joined to it in Metal1.

6.4 VBIAS shorted to VSS in the bias block
   The Metal5 strap from the bottom plate of XCT ran under XCB, whose bottom
   plate is VSS, and extraction stopped on the short. The VBIAS devices now
   sit under XCT, and the top plate of XCB reaches the VBIAS track from its
   own left edge.

6.5 Sense-node wiring in the predictor
   The first predictor layout put 27.5 fF of wiring on SENSE, and the
   predictor bench settled in 655 ns against 545 ns on the schematic
   (typical, 0.5 V/us). The diode and its copies are now one array of 1 um
   fingers under one gate bar, with a shorted dummy finger at each end, and
   SENSE has an empty track on either side. SENSE then carries 17.4 fF, and
   the bench settles in 569, 597 and 568 ns against 545, 572 and 544 ns.

6.6 Comparator OUT and STAGE wiring
   With XCQ beside the inverter chain, OUT ran about 60 um and the comparator
   bench gave 665 ns of delay at 100 nA (typical) against 367 ns on the
   schematic. XCQ now sits beside the input pair, and the tracks are ordered
   so that OUT runs between static nets and STAGE and EDGE do not lie next to
   their own inverses (466, 509 and 426 ns over the corners). This is still
   27% slower than the schematic, because OUT carries 11.8 fF and STAGE
   15.3 fF against estimates of 2 fF each. In the macro the loop raises the
   settled tail to compensate (settle bench, typical, 0.5 V/us: 0.554 uA of
   supply with the four blocks extracted against 0.437 uA on the schematic).

6.7 Macro with the drawn blocks
   Settle bench, typical, 0.5 V/us, earlier pump: all blocks on the schematic
   gave +0.87 mV of trip error and a 1.43 mV PBIAS step, the four drawn
   blocks extracted +0.36 mV and 5.65 mV. With one block at a time back on
   its schematic the error was +2.37 mV (sampler), -1.52 mV (comparator),
   +0.39 mV (bias) and +0.15 mV (predictor). The extracted sampler moves the
   trip error by about -2 mV although its own bench moves by only 0.08 mV.
   In an earlier run the sampler's extracted devices without their wiring
   already gave most of that shift, which points at the kit's post-layout
   device parameters rather than the wiring. Neither this shift nor the
   larger PBIAS step is explained yet.

6.8 PBIAS kicked by VPRED
   With the drawn blocks extracted PBIAS stepped 5.39 mV at each ramp and
   NBIAS 1.79 mV (settle bench, typical, 0.5 V/us), against 1.43 mV on the
   schematic. The extracted predictor had 10.2 fF between PBIAS and VPRED,
   whose Metal2 tracks ran side by side along the whole block, and VPRED
   falls by tau times the slope during every ramp. PBIAS now runs between PD
   and STANDING, which hold still, and the coupling to VPRED is 1.6 fF. The
   same run then gives a PBIAS step of 3.37 mV and an NBIAS step of 0.73 mV,
   and the trip error moved from +0.97 to +0.85 mV. The rest of the step
   comes from smaller couplings (about 2 fF each to CANCEL and CLAMP in the
   predictor, 0.5 fF to LOAD in the comparator) and stays in signoff/pending.

6.9 A planted-fault build lost a PCell module
   In the fresh-clone CI run of commit 65f0713 the build of the planted
   fault bias_ccomp_size (`make layout model` on a patched copy) failed in
   the comparator script with "FileNotFoundError: /tmp/bondpad_code_pre.py"
   from the kit's PCell library, while the build of
   predictor_resistor_bends ran beside it. The library writes each
   preprocessed PCell module into the temporary folder by a fixed name and
   removes it once loaded, so two KLayout runs at once can remove each
   other's file. The same faults check had passed in the run of commit
   f3ac0f2, and four pairs of side-by-side `make layout` runs did not repeat
   the failure, so the window is narrow. `make layout` now gives KLayout a
   temporary folder of its own (TMPDIR) for each call; three pairs of
   side-by-side runs then passed.

6.10 Small MIM plates against TopMetal1 width
   With Ccomp moved toward VDD, XCB in the bias block shrank to 3.6 um
   (1.7 um in the planted fault bias_ccomp_size). The kit's cmim draws its
   TopMetal1 plate inside the MIM, 0.54 um in at 3.6 um and 0.22 um in at
   1.7 um, so a strap that stopped at the capacitor's centre left a tab
   narrower than the 1.64 um of rule TM1.a, and the bias block failed DRC.
   The strap is now 1.7 um wide and runs to the capacitor's far edge. XCB is
   placed by its centre in a gap between the PMOS row's stubs, after its via
   stack on the VBIAS track landed on a PBIAS stub, which the script's own
   strap check stopped.

6.11 Dummies beside a split source
   The predictor's copies now take their source from COPYS through the
   power-down switch, while the diode's source stays on VSS, so the diode
   and the copies can no longer share one active strip. A shorted dummy
   between two nets would be an extra device in LVS, since only dummies
   with drain, gate and source on one net are dropped. The mirror is drawn
   as three actives (copies 1 and 2, diode, copies 3 to 5), each with a
   shorted dummy finger at both ends, and the diode stays in the middle.
   One poly bar across all three would pass 0.12 um from the dummies' gate
   ends, under the 0.18 um spacing. The four drawn blocks' configurations
   end in SIGNOFF PASS with these scripts (block runs of this change,
   extracted).

7. Loop convergence at the fast corner
--------------------------------------

At the fast corner and 0.2 V/us the loop converges by only about 0.98 a cycle,
because S_crit is near 4 V/us there while the linear-range OTA halves the gain
at low slopes (architecture, section 4). The settled window of the settle
bench is therefore still moving. The figures so far are these:

1. First whole circuit, schematic: -5.72 mV over cycles 111 to 120 with a
   drift of +0.48 mV between the last two windows.
2. Comparator reset and one-device first-stage load, schematic, earlier
   floor of 12 nA: -3.33 mV with a drift of +0.40 mV (settle bench), and a
   drift of +1.12 mV at light load (timing bench, then 60 cycles).
3. This version, with the 24 nA floor and the four drawn blocks extracted:
   -1.98 mV with a drift of +0.175 mV (settle bench, fast, 0.2 V/us,
   sign-off run in a fresh clone of this version). The extracted comparator
   is slower, so the settled tail is higher and the floor takes a smaller
   share of it. The settle_drift row (0.3 mV) is met there, but the
   80-cycle run at 0.5 V/us at the fast corner still drifts +0.72 mV
   (-1.28 mV of error), so the row stands in signoff/pending.

4. Sampler at twice the size. The per-cycle error ratios of the settle runs
   of 3 gave an effective S_crit about 2.8 times the design value at every
   corner (near 2.9 V/us at slow, 0.5 V/us, and near 6 V/us at slow,
   1 V/us), so the slow corner had room for more gain. Csamp is now 400 fF
   and every switch device is twice as wide, so Ron Csamp, and with it the
   lag of the sampled error, stays as it was. The share of the sampled charge
   that reaches 100 fF on HOLD rose from 0.65 to 0.69 to 0.78 to 0.81
   (sampler_block, extracted). With the pump of this version, settle bench,
   extracted: fast, 0.5 V/us, +0.38 mV with a drift of +0.15 mV (converging
   by about 0.92 a cycle, against 0.955); fast, 0.2 V/us, -0.93 mV with a
   drift of +0.13 mV (0.978 a cycle, against 0.987); slow, 1 V/us,
   +3.23 mV (from +2.93 mV) with no overshoot in the large-signal steps.

A tau that moves less over corners and temperature would raise the gain
where it is lowest without adding any at the slow corner, but rhigh alone sets
the spread of R (its tolerance and -2300 ppm/K), and the specification fixes
the gain-five mirror onto an rhigh resistor.


8. Wake-up sequencer
--------------------

8.1 Corners of the loop model ignored
   The first sequencer bench printed the same edge counts at the three
   corners, and vvp reported "%cmp/u operand width mismatch". Icarus compared
   the string argument of the corner's case statement as a zero-width value,
   so every corner took the typical branch. The corner is now chosen with if
   and string equality. From VBIAS at VDD at 1 V/us the model then settles
   from edges 51, 52 and 54 (slow, typical, fast), and from VSS from edges 34,
   31 and 33 (sequencer bench, RTL with the cycle model of the loop).

8.2 Reset test blind to a register left out of reset
   With RST_N low from time zero, Icarus gave no falling edge, so the reset
   synchroniser cleared only at the first clock. In that clock the registers
   saw an unknown reset with PD_L high, which loaded READY's register with 0.
   A copy with that register left out of the reset branch therefore gave
   unknown_outputs = 0. RST_N now starts unknown and falls at 1 ns, and the
   same copy gives unknown_outputs = 1 (reset test on a scratch copy of the
   RTL).

8.3 Flow slack read as zero
   OpenSTA's worst_slack_scene returns seconds, and the first check script
   printed it with four decimals, so the routed sequencer gave setup and hold
   slacks of exactly 0 ns, which met the rows but hid the figures. The script
   now converts with time_sta_ui and fails when a corner has no constrained
   path. The same database then gives 59.45 ns of setup slack and 0.124 ns of
   hold slack.

8.4 Metal3 pin against the power ring
   With pins on all four edges, detailed routing held one Metal3 spacing error
   between the CLK pin and VDD for eight rounds and cleared it only in the last
   one, which took 4 min 57 s of routing in a flow of 411 s. Pins now sit on
   the top and bottom edges only. Routing is then clean after four rounds, and
   the flow takes 124 s with 59.48 ns of setup slack, 0.119 ns of hold slack
   and no violation (flow bench, routed layout).

9. Model
--------

9.1 Sampler track ended late on the ZC edge
   With the sampler switches driven by the same 10 mV-wide tanh as ZC and
   1 mS switches, Csamp kept tracking VIN until OUT was about 25 mV past the
   threshold, about 16 ns after the ZC edge. The model settled at -7.94 mV
   (model run with nominal parameters, typical, 0.5 V/us, cycles 31 to 40).
   The switches now have their own drive, 0.5 mV wide, so the track ends
   where ZC crosses half the supply, and the model gives +0.40 mV in the same
   case (model bench, parameters from the extracted blocks).

9.2 Sampling advance put a negative capacitance on VIN
   The sampling instant's offset was first written as g_samp t_samp dVIN/dt
   on the VIN branch. With t_samp = -0.32 ns this put about -0.32 pF on VIN,
   and ngspice stopped with "timestep too small" at the first trip (model,
   typical, 0.2 V/us, 9.97 us). The advanced input now drives its own
   internal node.

9.3 Loading the model in the deck dropped the kit's models
   pre_osdi in a deck replaced the OSDI list of the .spiceinit, and every
   sg13_hv device failed with "Unknown model type psp103va". The model is
   loaded through [spice] osdi of the configuration, whose .spiceinit also
   lists the kit's models, so every bench of the configuration loads it and
   `make model` runs before sign-off.

9.4 The predictor's range hid the loop instability
   With the bench ramp from 0.2 V and VREF at 1.2 V, the predictor leaves its
   range at S tau = 1 V (1.9 V/us at typical). The comparator then starts at
   the foot of the ramp and the loop gain becomes about
   1 - (1 V) kappa f Csamp / (V_T Ccomp), about -0.2, so the first sweep
   stayed stable to 16 V/us at typical. The sweep now lets the model's VPRED
   and the ramp's bottom run below ground, which the macro cannot do, so that
   the loop's own limit is found.

9.5 Comparator fit left the model's tail 16 % low
   Fitted at 80 nA and at 0.2 and 1 V/us, the OTA read 6 % fast at 160 nA and
   0.5 V/us. The model settled at 90 nA, while the transistors settled near
   104 nA, so the transistor run of the agreement bench, which starts from the
   model's VBIAS, started 24 mV (typical), 28.5 mV (slow) and 25.7 mV (fast)
   late. The fit now uses two tails at the agreement slope, which bracket the
   settled one, and the starts are 14.5, 18.3 and 14.0 mV.

9.6 A 40-cycle agreement window was not settled
   At typical the transistors read 0.453 mV in cycles 31 to 40 with -0.229 mV
   of drift, against 0.36 mV once settled. The run now has 60 cycles, and at
   typical it reads 0.361 mV with -0.005 mV of drift. The bench prints the
   drift, so that a window still moving is seen.

9.7 The rounded clamp corner leaked onto VBIAS
   With a 10 nA rounding the clamp model lifted VBIAS by about 1.5 pA at the
   settled tail, and the model's error grew with the period, from 0.32 mV at
   200 kHz to 0.80 mV at 25 kHz (typical, 0.5 V/us). With a 1 nA rounding the
   same cases give 0.21 and 0.49 mV.

9.8 An oversized Csamp did not break the loop
   A first planted fault drew Csamp at 28.8 um (1.29 pF). The pump's out1
   (59 nS) then moved only 16.8 % of the sampled charge in 4.5 us, so the
   loop gain rose only 1.8 times, to 2.0 V/us at slow (patched copy, model
   bench), and the stability row still passed. The planted fault shrinks
   Ccomp instead (tests/faults/bias_ccomp_size.patch).

9.9 Loop gain grows with the TRIP-high time
   The model records (`make records`, model with parameters from the
   extracted blocks of the sign-off run of commit f3ac0f2) gave +121.3 mV at
   typical and +254.6 mV at slow at 2 V/us and 25 kHz, against 4.5 and
   6.5 mV at 50 kHz. The errors alternate (+121 / -113 mV and +255 /
   -243 mV) with no drift: the loop is in a limit cycle of period two. out1
   settles HOLD through about 8 us (gm_pump 54 nS on 431 fF at typical), so
   the share f of the sampled charge that reaches VBIAS is 0.43 in the model
   bench's 4.5 us phase and 0.91 in the 19.6 us high dwell at 25 kHz, and
   S_crit falls as 1/f, from 3.38 to about 1.6 V/us. 2 V/us is outside the
   input range, and no record inside it is unstable, but the margin at light
   load (TRIP high 40 us) is thin at the slow corner: at 1 V/us the model's
   error rings by about -0.7 a cycle before it settles at +3.17 mV, so S_crit
   there is near 1.2 V/us. Not changed in this version. A pump phase of
   fixed length, as in the windowed pump of 3.10, would hold f, and with it
   S_crit, whatever the TRIP-high time.

10. Converter waveforms
-----------------------

The ring, supply and power-up benches drive the macro as a buck converter in
discontinuous mode does. Figures in this section come from `signoff sim` runs
of those benches on the schematic, one corner at a time, on the tree of this
change; the sign-off run gives them again with the four drawn blocks
extracted.

10.1 Ccomp's plate order and the operating point
   With Ccomp moved toward VDD, a first netlist had both capacitors' PLUS
   plate on VBIAS (XCT's MINUS on VDD). The operating point of the settle
   bench at typical then gave NaN on every node. With XCT's PLUS on VDD, as
   before, it converged. The kit's cap_cmim puts a 55 mohm resistor in
   series at PLUS, and the cause was not found further; the capacitors keep
   their PLUS plate on the rail where there is one.

10.2 The ring re-trips the comparator without ARM
   With ARM from the bench's controller the ring bench met its rows at every
   corner on the schematic: at 1 V/us and ARM 50 ns before the fall +0.31,
   +1.52 and -0.51 mV (typical, slow, fast), and at 0.5 V/us with ARM 30 ns
   after the fall -1.10 mV at typical, each with no bad cycle and no extra
   ZC_L edge, in about 109,000 time points for 35 cycles. The ring of the
   bench dips to 0.94 V, 70 mV deeper than in the review's runs, because its
   first trough comes 50 ns into the decay. With ARM tied high (typical,
   0.5 V/us, the command of `make ring-unarmed` with --schematic) the loop
   fell into a period-two pattern, one cycle tripping once 167 mV early and
   the next three times: 19 of 35 cycles bad and 40 extra ZC_L edges. From
   30 cycles the last window of the fast corner still drifted 0.35 mV, so
   the bench runs 35.

10.3 VBIAS through a supply step
   With Ccomp split 70/30 a 0.3 V step of VDD moved the trip error by
   +236 mV and -123 mV (design review, finding 27). With 1.78 pF to VDD and
   20 fF to VSS the supply bench (VDD stepped toward the middle of its range
   and back, 10 us edges, 1 V/us) gave, before the start-up of 10.4, a worst
   error from the third cycle after each edge of +2.06, +3.82 and +4.51 mV
   (typical, slow, fast) and no bad cycle. The first cycle after an edge
   read +7.93, +10.31 and +3.46 mV, and the second, the first after the edge
   has ended, up to +14.98 mV at slow, outside 12 mV, which the row does not
   count. Start-up from VBIAS at VDD still met its rows at typical (+0.48 mV
   over cycles 60 to 80).

10.4 Cycles lost after power-up
   From zero supplies with no preset the first cycles did not trip:
   powerup_function read 1, 2 and 1 bad cycles (typical, slow, fast). PBIAS
   rises with VDD, and the 20 nA of IBIAS alone took about 18 us at typical
   to pull its gates down to the diode's level, so the floor and the
   first-stage load were off for the first one or two ramps. A first
   start-up, a capacitor from VDD on a node KICK that gated a pull-down on
   PBIAS, with KICK emptied by a device on NBIAS, brought every cycle in
   (no bad cycle at typical and slow), but KICK then had no path to VSS at
   DC while NBIAS was low, and the operating point of the supply bench at
   slow failed with NaN on every node. XSD now holds KICK as a diode, and
   XSP mirrors three times the displacement current of the 50 fF XSC while
   VDD rises. With it the power-up bench gave no bad cycle at any corner,
   error_mv +0.50, +1.74 and -0.32 mV over cycles 60 to 80 and 17, 22 and
   12 late trips (typical, slow, fast), and start-up from VBIAS at VDD at
   slow met its rows (+1.68 mV). The operating point of the supply bench at
   typical still failed with NaN on every node, and converged with a first
   guess for PBIAS (.nodeset), which the preset now gives every bench that
   has it. In the fresh-clone CI of commit 816d88b the same bench with the
   drawn blocks extracted failed again ("trouble with preset-instance
   spre"). The preset's switch, whose hysteresis Newton cannot follow, was
   replaced by a conductance of 1 mS times the hold voltage, linear in the
   node voltages, and the operating point of that deck then converged. Power-down at the fast corner read 49.84 nA with VREF counted,
   of which 2.17 nA is the pump's vcn reference leg, which stays on in
   power-down so that the cascodes are ready at release.

10.5 Pump line start-up, not landed
   From zero supplies the pump's cascode lines came up only after about
   175 us (design review, finding 30). A capacitor kick on vcpr, like that
   of 10.4, brought the lines up by about 55 us and the trims by about
   85 us, and moved the supply bench at typical by 0.002 mV and power-down
   at fast by 0.0005 nA, but the operating point of the startup bench at
   slow from VBIAS at VDD then failed, as in 10.4, and the kick was taken
   out. The power-up rows are met without it: the error stays within 12 mV
   from cycles 19, 23 and 16 on (typical, slow, fast, runs of 10.4), and the
   slow lines cost only cycles before that.
