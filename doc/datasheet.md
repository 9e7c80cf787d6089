# lookahead datasheet

## 1. Description

lookahead is a zero-crossing detector hard macro for the synchronous rectifier
of a PFM buck controller on IHP SG13G2. It trips within 12 mV of the true
crossing of a 0.2 to 1 V/us ramp and draws about half a microamp. It is a
linear-predictor adaptive comparator after "An adaptive comparator with a
linear predictor and an adaptive control loop" (sections 2.3 and 2.4).

A capacitive first-order predictor advances the sensed ramp by 5 R Cpred =
500 ns. A PMOS-input OTA compares VIN with the predicted VPRED and trips a
current-loaded first stage and an inverter chain. At each trip an error
sampler holds VIN minus VREF on Csamp, and a charge pump moves that charge
onto Ccomp at the gate of the comparator's weak-inversion tail source. Cycle
by cycle the tail settles where the comparator delay equals the predictor
advance, and the residual trip error goes to zero. The predictor's
falling-edge clamp also resets the comparator within about 100 ns of every
fall of VIN, so the macro works with the short low times of a converter. A
trip latch between the first stage and the output chain takes the low-side
gate command on ARM: a trip is cleared only by a comparator reset while ARM is
high, so the switch node's ring after ARM falls gives neither a second trip
nor a second sample, and each converter cycle gets exactly one correction.

```
 VIN ──┬────────────────────────────► comparator(+) ─► stage ─► EDGE ─► arm (latch) ─► chain ─► ZC
       │                                  ▲(-)  ▲ TAIL  ▲ RESET                           │  └─► ZCN ─► powerdown ─► ZC_L
       └─► predictor ── VPRED ────────────┘     │       │                                 │ TRIP
 VREF ────┘    ▲ PBIAS  └── clamp current ──────┼───────┘                                 ▼
 IBIAS ─► bias ┴───────────────────────── bias (tail, floor, Ccomp, clamp) ◄─ VBIAS ◄─ hold switch ◄─ pump out2
                                                            sampler ─► HOLD ─► pump (follower of VREF)
 PD_L (1.2 V) ─► powerdown (level shifter) ─► PD, PDB to every block
 ARM  (1.2 V) ─► arm (level shifter) ─► hold input of the latch
```

The seven blocks are listed in the following table. Every analog device is an
sg13_hv MOS transistor, a cap_cmim capacitor or an rhigh resistor.

| Block      | Holds                                                                              | View at sign-off |
|------------|------------------------------------------------------------------------------------|------------------|
| predictor  | Cpred 200 fF, diode NMOS at 20 nA, five unit copies switched off in power-down, R 500 kohm, cancel source, falling-edge clamp | extracted |
| comparator | PMOS pair 4/1 um, NMOS mirror, 35 fF on the OTA output, first stage with hysteresis, edge inverter, RESET copies | extracted |
| arm        | ARM level shifter from VDDL, trip latch cleared by a reset while ARM is high, output chain for ZC, ZCN and TRIP | schematic |
| bias       | IBIAS diode, tail 4/2 um in weak inversion, 24 nA floor, Ccomp 1.8 pF, about 99 % to VDD and 1 % to VSS, current-limit clamp, PBIAS start-up while VDD rises | extracted |
| sampler    | Ssamp and Scomp transmission gates, Csamp 400 fF, half-overlapping drive          | extracted |
| pump       | cascoded dual-output OTA, follower of VREF on HOLD, out1 and out2 each auto-zeroed on a trim node at VREF | schematic |
| powerdown  | level shifter from PD_L, VBIAS hold switch, ZC_L inverter on VDDL                  | schematic |

## 2. Pins

The macro's pins are listed in the following table. The trip error is V(VIN)
minus V(VREF) at the instant ZC crosses VDD/2 rising, so a positive error is a
late trip.

| Pin   | Direction | Level          | Function                                                |
|-------|-----------|----------------|---------------------------------------------------------|
| VIN   | input     | 0 to VDD       | sensed ramp                                             |
| VREF  | input     | 1.2 V          | threshold, sinks the predictor's signal current         |
| IBIAS | bias      | 20 nA          | reference current sunk by the host, also in power-down  |
| PD_L  | input     | VDDL logic     | power-down, active high                                 |
| ARM   | input     | VDDL logic     | low-side gate command; a trip is cleared only by a comparator reset while ARM is high. Tie to VDDL where the command is not available |
| ZC    | output    | VDD logic      | trip output to the gate driver                          |
| ZC_L  | output    | VDDL logic     | the same edge, rising with ZC, for 1.2 V logic          |
| VDD   | supply    | 3.0 to 3.6 V   | analog supply                                           |
| VDDL  | supply    | 1.08 to 1.32 V | logic supply                                            |
| VSS   | ground    |                |                                                         |

## 3. Operating conditions

The conditions under which the figures of section 4 hold are given in the
following table. The supply-step row names the cycles where they do not.

| Item                        | Range                                                      |
|-----------------------------|------------------------------------------------------------|
| VDD                         | 3.0 to 3.6 V                                               |
| VDDL                        | 1.08 to 1.32 V                                             |
| Temperature                 | 0 to 70 C                                                  |
| VREF                        | 1.2 V, source impedance 1 kohm or less                     |
| IBIAS                       | 20 nA sunk, kept on in power-down                          |
| VIN source impedance        | 1 kohm or less                                             |
| Rising slope at VREF        | 0.2 to 1 V/us                                              |
| Fall of VIN                 | 100 ns or faster                                           |
| VIN low before each ramp    | 0.5 us or more (ramp-only low time of the converter)       |
| VIN high after each crossing | 2 us (heavy load, 200 kHz) to 40 us or more (light load)  |
| ZC load                     | gate-driver input, an sg13_hv inverter of 2/4 um and 20 fF |
| ARM                         | low-side gate command at VDDL, high from before or up to 30 ns after the fall of VIN until 100 to 200 ns after the crossing, or tied to VDDL |
| Ring after the ramp         | 0.8 V about the high level, 5 MHz, 1 us decay, with ARM driven |
| Supply step                 | 0.3 V with 10 us edges. The trip error is outside 12 mV in the second cycle after each edge at every corner, and in the first at typical and slow (section 4). After a rising edge at slow that follows a power-up from zero, it is outside 12 mV in the third cycle too. How long after power-up this lasts has not been measured |
| Power-up                    | every supply, VREF and IBIAS from zero in 2 us             |

In a PFM buck the sensed node is low only while the low-side switch conducts,
which is the ramp itself plus a short blanking, and it stays above VREF from
the crossing until the next burst. The 100 kHz benches with equal dwells are
the specification's. The converter's timing envelope is checked at its two
ends: 200 kHz with equal dwells (heavy load) and VIN low 0.5 us before each
ramp and high 40 us after it (light load).

In discontinuous mode the switch node rings after the low-side switch turns
off, and the ring can take VIN back below VREF. ARM carries the low-side gate
command. A trip sets the latch at any time, and only a comparator reset while
ARM is high clears it, so after ARM falls the ring reaches neither ZC, ZC_L
nor the sampler. The controller may raise ARM before VIN falls or shortly
after it, and may drop ARM before the comparator has tripped (a start with
the tail at its floor), since a late trip still sets the latch. With ARM tied
to VDDL the macro is the plain adaptive comparator, and a ring that recrosses
VREF breaks the loop. On the ring bench at typical and 0.5 V/us with ARM tied
high (schematic, the command of `make ring-unarmed` run with --schematic on
the tree of this change) the loop fell into a period-two pattern, one cycle tripping once 167 mV early
and the next three times, with 19 of 35 cycles bad and 40 extra ZC_L edges.
A user without the low-side gate command must keep VIN above VREF from the
crossing to the next fall, for instance with a snubber that damps the ring.

The corners are given in the following table. Slow is cold for headroom and
fast is hot for leakage.

| Corner  | MOS | rhigh and MIM | VDD   | VDDL   | Temperature |
|---------|-----|---------------|-------|--------|-------------|
| typical | tt  | typical       | 3.3 V | 1.2 V  | 27 C        |
| slow    | ss  | wcs           | 3.0 V | 1.08 V | 0 C         |
| fast    | ff  | bcs           | 3.6 V | 1.32 V | 70 C        |

## 4. Characteristics

The figures of sections 4.2 and 4.3 come from the sign-off run of the macro
(`signoff run signoff/lookahead.toml`, 22 December 2026) on the tree of the
fourth pump attempt (design notes 3.20), made before that tree was committed;
the only row it missed is timing_light_drift, which stands in
signoff/pending. Those of sections 4.1, 4.4 and 4.5 come from the sign-off run
of commit 3925525 on a fresh clone (`bash .ci/run`, 22 December 2026, exit 0):
the drawn blocks and the sequencer have not changed since. Typical gives the value at the typical corner (one per case, in the
order of the row's cases), least and greatest span the three corners of
section 3, 3σ marks a figure over 50 fixed-seed mismatch samples at typical,
and worst at names the case furthest toward the limit. The view column marks
each figure: extracted (drawn blocks alone, from their extracted layouts),
mixed (the drawn blocks extracted, with the pump and power-down block as
schematics, which are not drawn), schematic (the pump alone), model
(section 7), RTL and routed (section 6). The tables were written by tools/results_table.py from the run's values.

The ring, supply and power-up rows, the ARM input, the PBIAS start-up and the
new Ccomp split came after that run, and the tables below do not hold them
yet. Their figures so far are the schematic runs of the design notes, section
10. The fresh-clone CI of commit 3413212 (exit 2, 3331 s, SIGNOFF FAIL for
the macro, the four drawn blocks SIGNOFF PASS, faults caught) met them with
the drawn blocks extracted: ring error -2.38 to +0.34 mV with no bad cycle
and no extra ZC_L edge, supply error from the third cycle after each edge at
worst -10.41 mV (slow, run started from a DC operating point) with no bad
cycle, power-up error -2.08 to +0.65 mV with no bad cycle, power-down
49.89 nA at fast with VREF counted. In the same run the wakeup bench at
slow, 70 C, and 6 of 8 samples of timing_light_mismatch gave no value
(operating point), and model_agreement read 3.21 mV at fast; those rows
stand in signoff/pending.

The supply bench's cycles right after each edge, which its rows do not count,
come from the fresh-clone CI of commit ec688e4 (`bash .ci/run`, 23 December
2026, exit 0, 3046 s, SIGNOFF OPEN for the macro), whose circuits are those
of 3413212. They are given in the following table (mixed view, the bench
started from a DC operating point). Every cycle tripped exactly once. After a
rising edge at slow that follows a power-up from zero, the third cycle is
outside 12 mV too, and no run of this project has a figure for that case.

| Corner  | Step         | Cycles 1 and 2 after the step (mV) | Cycles 1 and 2 after the step back (mV) | Worst from the third cycle (mV) |
|---------|--------------|------------------------------------|-----------------------------------------|---------------------------------|
| typical | 3.3 to 3.0 V | +13.56, +24.86                     | -13.83, -25.07                          | -1.49                           |
| slow    | 3.0 to 3.3 V | -18.90, -24.72                     | +20.05, +24.01                          | -10.41                          |
| fast    | 3.6 to 3.3 V | +5.08, +15.96                      | -8.23, -18.06                           | -9.92                           |

### 4.1 Drawn blocks, extracted

Each drawn block has its own configuration, which ran DRC (zero errors), LVS
(match) and its own row on the extracted netlist at the three corners; each
ended in SIGNOFF PASS. The sum of the extracted wiring capacitance is taken
from the extracted netlists of the same run.

| Row | Limit | Unit | Typical | Least | Greatest | Worst at | View |
|---|---|---|---|---|---|---|---|
| predictor_advance | 250 to 800 | ns | 524.8 | 325.8 | 751.8 | slow slope=0.5 | extracted |
| comparator_threshold | ≤ 1 | V | 0.5772 | 0.484 | 0.6443 | slow | extracted |
| bias_floor | 18 to 32 | nA | 24.46 | 24.28 | 24.75 | slow | extracted |
| sampler_pedestal | ±0.5 | mV | -0.03423 | -0.3346 | 0.1917 | fast | extracted |
| sampler_pedestal_low_supply | ±0.5 | mV | 0.212 | 0.1917 | 0.4057 | fast vdd=3.0 | extracted |

| Block      | Area (um2) | Wiring (fF) |
|------------|------------|-------------|
| predictor  | 5843.8     | 147.2       |
| comparator | 1879.5     | 74.0        |
| bias       | 3601.7     | 115.2       |
| sampler    | 717.5      | 22.0        |

The block benches of the macro's configuration, on the same extracted
blocks, give the following figures.

| Row | Limit | Unit | Typical | Least | Greatest | Worst at | View |
|---|---|---|---|---|---|---|---|
| comparator_ceiling | ≥ 0.2 | V | 0.4622 | 0.4265 | 0.4925 | fast | extracted |
| comparator_offset | ±30 | mV | 3σ -22.23 / 17.69 | -22.23 | 17.69 | typical, 3sigma of 50 samples | extracted |
| comparator_threshold | ≤ 1 | V | 0.577 | 0.4851 | 0.6458 | slow | extracted |
| predictor_advance | 450 to 550 | ns | 524.8 | 524.8 | 524.8 | typical slope=0.5 | extracted |
| clamp_overshoot | ≤ 10 | mV | 0 | 0 | 0 | typical | extracted |

### 4.2 Macro

The macro's rows, the locked rows of the specification first and the
project's own rows after them, are given in the following table.

| Row | Limit | Unit | Typical | Least | Greatest | Worst at | View |
|---|---|---|---|---|---|---|---|
| function_typical | ≤ 0 | cycles | 0 | 0 | 0 | typical slope=0.5 | mixed |
| function | ≤ 0 | cycles | 0 / 0 | 0 | 0 | typical slope=0.2 | mixed |
| trip_error_typical | ±5 | mV | 0.7874 | 0.7874 | 0.7874 | typical slope=0.5 | mixed |
| trip_error | ±12 | mV | -0.091 / 2.077 | -0.4727 | 2.929 | slow slope=1.0 | mixed |
| trip_error_stretch | ±5 (stretch) | mV | -0.091 / 2.077 | -0.4727 | 2.929 | slow slope=1.0 | mixed |
| untrimmed_offset | ±10 | mV | 3σ -1.288 / 0.1951 | -1.288 | 0.1951 | typical, 3sigma of 50 samples | mixed |
| startup_error | ±12 | mV | 2.13 / 2.078 | 1.456 | 2.936 | slow rail=0 | mixed |
| stability | ≤ 3 | mV | 0.0131 / 0.0005 | 0.0005 | 0.1562 | slow rail=0 | mixed |
| pump_stability | ≥ 45 | deg | 84.71 | 83.74 | 85.43 | fast | mixed |
| wakeup_first_trip | ≥ 1 |  | 1 | 1 | 1 | typical temp=70 | mixed |
| wakeup_error | ±12 | mV | 0.608 | 0.3352 | 1.203 | slow temp=70 | mixed |
| supply_current | ≤ 1.5 | uA | 0.6294 / 0.5921 / 0.5827 | 0.5827 | 0.6294 | typical slope=0.2 | mixed |
| powerdown_current | ≤ 50 | nA | - | 47.62 | 47.62 | fast | mixed |
| pump_branch_current | ≤ 5 | nA | 4.444 | 4.353 | 4.592 | fast | mixed |
| wakeup_release_high | ±12 | mV | -0.6547 | -1.132 | -0.0185 | fast high=1 slope=0.2 temp=70 | mixed |
| settle_drift | ±0.3 | mV | 0 / 0 / 0 | -0.0044 | 0.0134 | fast slope=0.2 | mixed |
| startup_function | ≤ 0 | cycles | 0 / 0 | 0 | 0 | typical rail=0 | mixed |
| wakeup_function | ≤ 0 | cycles | 0 | 0 | 0 | typical temp=70 | mixed |
| out2_headroom | ≥ 0.1 | V | 0.1435 | 0.1213 | 0.1745 | slow | mixed |
| trim_overshoot | ≤ 5 | % | 0.5423 | 0.1139 | 0.5423 | typical | schematic |
| trim_settling | ≤ 100 | us | 15.23 | 14.67 | 16.8 | fast | schematic |
| timing_heavy_error | ±12 | mV | 0.5072 / 1.782 | -0.031 | 2.548 | slow light=0 slope=1.0 | mixed |
| timing_heavy_function | ≤ 0 | cycles | 0 / 0 | 0 | 0 | typical light=0 slope=0.5 | mixed |
| timing_heavy_drift | ±0.3 | mV | -0.0008 / -0.0005 | -0.0008 | 0.0603 | fast light=0 slope=0.5 | mixed |
| timing_light_error | ±12 | mV | -0.4777 / -0.0113 | -2.634 | 1.376 | fast light=1 slope=0.2 | mixed |
| timing_light_function | ≤ 0 | cycles | 0 / 0 | 0 | 0 | typical light=1 slope=0.2 | mixed |
| timing_light_drift | ±0.3 | mV | -0.5257 / -0.0047 | -0.5257 | 1.225 | fast light=1 slope=0.2 | mixed |
| timing_light_mismatch | ±12 | mV | 3.866 / -1.664 / 2.381 / -5.694 / 3.61 / 5.25 / -1.176 / 1.756 | -5.694 | 5.25 | typical light=1 slope=1.0 sample 4 | mixed |
| untrimmed_offset_long | ±10 | mV | 3σ -2.174 / 1.037 | -2.174 | 1.037 | typical, 3sigma of 50 samples | mixed |

The settled trip error at 100 kHz stays within -0.47 to +2.93 mV over every
corner and slope, which meets the stretch row of 5 mV as well. In the
converter's own timing the error is within -0.03 to +2.55 mV at heavy load
(200 kHz) and -2.63 to +1.38 mV at light load (VIN high 40 us after each
ramp), every light-load mismatch sample is within -5.69 to +5.25 mV, and
the null of sampler and pump with TRIP high for 40 us is -2.17 and +1.04 mV
at 3-sigma, about what it is with TRIP high for 4 us. Both pump outputs are
trimmed at VREF while HOLD is parked, so neither carries an offset through a
long phase (design notes 3.11 and 3.20). One row is missed:
timing_light_drift at 0.2 V/us, +1.22 mV at the fast corner and -0.53 mV at
typical between the last two 10-cycle windows against 0.3 mV. The error
itself is within 2.7 mV there, but the 30-cycle run has not settled: at the
fast corner the loop converges by about 0.95 a cycle (design notes, section
7), and at typical a slow mode moves the error by -0.5 mV after the loop has
settled. The row stands in signoff/pending.

The model's loop_stability_model fell from 2.51 to 1.34 V/us at the slow
corner with this pump. Its 25 nA floor raised the pump's transconductance
(160 nS at slow in the same run's model parameters) and with it the share f
of the sampled charge moved in the model bench's phase, from 0.37 to 0.38
(section 7, an earlier run) to 0.72 to 0.73, and S_crit falls as 1/f; the
row still holds 1 V/us. The figures of section 7 below come from earlier
runs with the first pump and were not rerun with this one.

### 4.3 Model

The model's rows are given in the following table; section 7 gives the rest
of its figures.

| Row | Limit | Unit | Typical | Least | Greatest | Worst at | View |
|---|---|---|---|---|---|---|---|
| model_agreement | ≤ 3 | mV | 0.2504 | 0.1516 | 0.2617 | slow | model and mixed |
| loop_stability_model | ≥ 1 | V/us | 1.682 | 1.34 | 3.118 | slow | model |
| fixed_bias_ratio | ≥ 10 (stretch) |  | 317.5 | 130.1 | 605.2 | fast | model |

### 4.4 Wake-up sequencer

The sequencer's rows are given in the following table; section 6 describes
it.

| Row | Limit | Unit | Typical | Least | Greatest | Worst at | View |
|---|---|---|---|---|---|---|---|
| sequencer_bench | ≤ 0 |  | 0 | 0 | 0 | typical | RTL |
| sequencer_reset | ≤ 0 |  | 0 | 0 | 0 | typical | RTL |
| flow_setup_slack | ≥ 0 | ns | 59.48 | 59.48 | 59.48 | typical | routed |
| flow_hold_slack | ≥ 0 | ns | 0.1191 | 0.1191 | 0.1191 | typical | routed |
| flow_violations | ≤ 0 |  | 0 | 0 | 0 | typical | routed |

### 4.5 Run cost

The long transients of the run took 44,456 to 110,714 accepted time points
each (largest: settle at the fast corner, 0.2 V/us), under the budget of
150,000. The whole CI took 2644 s on 8 cores, over the 30-minute aim. The
same CI took 1929 s for commit f3ac0f2, whose circuits differ only in the trim
capacitor; the cause of the difference was not looked into.

## 5. Noise

ngspice has no periodic noise analysis, and its devices are silent in a
transient, so the noise of the clocked loop is an estimate from .noise. The
noise bench (benches/noise.sp, `make noise`) holds the extracted predictor and
comparator at the point where the OTA output sits just below the first
stage's threshold, with the tail mirrored from 60 nA or 250 nA (the ends of
the settled range), and refers the OTA's output noise to the VIN source. The
band ends at 1 MHz, about the reciprocal of twice the 500 ns over which the
OTA integrates before it trips. The figures are given in the following table
(`make noise` on the working tree of commit f3ac0f2, 22 December 2026,
extracted predictor and comparator).

| Corner  | Tail   | 1 kHz (nV/rtHz) | 100 kHz (nV/rtHz) | 100 Hz to 1 MHz (uV rms) |
|---------|--------|-----------------|-------------------|--------------------------|
| typical | 60 nA  | 999             | 367               | 257                      |
| typical | 250 nA | 908             | 305               | 204                      |
| slow    | 60 nA  | 1147            | 392               | 256                      |
| slow    | 250 nA | 1075            | 352               | 222                      |
| fast    | 60 nA  | 923             | 356               | 282                      |
| fast    | 250 nA | 807             | 257               | 192                      |

The sampler adds its kT/C, 0.10 mV rms on 400 fF at 27 C. The estimate of the
cycle-to-cycle spread of the trip error is therefore about 0.3 mV rms, or
0.9 mV at 3-sigma, which the settled error of section 4 does not contain,
because the transient runs are noiseless. The rhigh resistor's noise in
.noise was checked against 4kTR (91 nV/rtHz for 500 kohm).

## 6. Wake-up sequencer

The wake-up sequencer (rtl/, SystemVerilog on sg13g2_stdcell at 1.2 V) tells
the host when the trip edges of the macro can be used. ZC_L is synchronised to
the host clock by two flops and its rising edges are counted. After a reset,
or after a power-down longer than 1 ms, 60 edges are discarded before 16 are
counted, because from VBIAS at a rail the loop needs up to 60 cycles to come
within 12 mV (design review, finding 15). A shorter power-down keeps VBIAS
within the wake-up budget, so only 16 are counted. The first edge after every
release of PD_L is dropped, because a release while VIN is high gives one edge
without a crossing (design review, finding 16). READY falls as soon as PD_L
rises, without waiting for a clock. PD_L must be synchronous to CLK.

The ports are listed in the following table.

| Port  | Direction | Function                                               |
|-------|-----------|--------------------------------------------------------|
| CLK   | input     | host clock, 10 MHz by default (parameter CLOCK_HZ)     |
| RST_N | input     | asynchronous reset, active low, released through two flops |
| PD_L  | input     | power-down, active high, synchronous to CLK            |
| ZC_L  | input     | trip edge of the macro, asynchronous to CLK            |
| READY | output    | the loop has had the edges it needs to settle          |

The number of edges before READY is asserted is given in the following table.

| Event                                                                 | Edges to READY                     |
|-----------------------------------------------------------------------|------------------------------------|
| reset released with PD_L low                                          | 76 (60 discarded, 16 counted)      |
| release after a power-down longer than 1 ms, after a reset held in power-down, or while the discard is still pending | 77 (1 dropped, 60 discarded, 16 counted) |
| release after a power-down of 1 ms or less                           | 17 (1 dropped, 16 counted)         |
| reset during a count                                                  | the count starts over with the discard |

READY counts edges and does not measure the trip error. It promises a settled
loop only under the conditions of the specification's start-up row (VBIAS at
either rail, 1 V/us, within 12 mV by cycle 60) and wake-up row (1 ms of
power-down at 70 C, within 12 mV by cycle 16), with the specified input and
IBIAS. It promises nothing for other input timing. For example, from VBIAS at
VDD at 0.2 V/us the fast corner of an earlier version came within 5 mV only
from cycle 91 (design notes, section 5.1). READY does not fall if the edges
stop.

The sequencer's own figures are given in the following table. They come from
logic simulation of the RTL in Icarus (bench and reset test) and from the kit's
stock OpenROAD flow (routed layout, timed at the slow and fast corners with a
5% derate), in the sign-off run of section 4.

| Figure                        | Value     | View              |
|-------------------------------|-----------|-------------------|
| bench failures                | 0         | RTL, cycle model of the loop |
| outputs unknown after reset   | 0         | RTL               |
| worst setup slack, 10 MHz     | 59.48 ns  | routed, slow      |
| worst hold slack              | 0.119 ns  | routed, fast      |
| routing, DRC and antenna violations | 0   | routed            |
| cells, flops, area            | 140, 28, 2553 um2 | synthesised |

## 7. Model

model/lookahead.va is a continuous-time Verilog-A model of the macro for
OpenVAF (`make model` writes build/lookahead.osdi). It has no events: every
switch is a conductance weighted by a tanh of the OTA output, so ngspice sees
one smooth set of equations. Its terms, each with the section of "An adaptive
comparator with a linear predictor and an adaptive control loop" that it
comes from, are given in the following table.

| Block      | Equation in the model                                                                 | Thesis section |
|------------|----------------------------------------------------------------------------------------|----------------|
| predictor  | Cpred dV/dt into a weak-inversion diode; gain-five copies sink from VPRED, R to VREF, so VPRED = VREF - 5 R Cpred dVIN/dt; falling-edge clamp in weak inversion | 2.3.2 |
| comparator | OTA current I_tail tanh(dV / 2 n V_T) into the switching charge Qsw, a ceiling and a reset share of the clamp current; first stage as a tanh at its threshold | 2.3.1 |
| sampler    | Csamp tracks VIN while OUT is below the threshold and joins HOLD above it, through conductances driven smoothly by OUT | 2.3.3 |
| pump       | out1 = I_pump tanh(g_m (VREF - HOLD + V_null) / I_pump) on HOLD; out2 = k_out2 out1 on VBIAS while ZC is high, which sets the transfer share f | 2.3.4 |
| bias       | I_tail = I_floor + I_0 exp(kappa (VDD - VBIAS - V_0) / V_T) on C_comp, with the current-limit clamp lifting VBIAS by k_limit of the excess tail | 2.3.1, 2.4 |

The parameters come from block benches (benches/model/*.cir) run by the
command bench `model` (tools/model_bench.py) at the same corner and with the
same netlists as the sign-off run: the predictor, comparator, bias block and
sampler are their extracted layouts, and the pump is its schematic. The same
bench then runs the model at 0.2, 0.5 and 1 V/us, sweeps the slope up to the
first instability of the loop, and compares it with S_crit = 2 V_T C_comp /
(tau kappa C_samp) (thesis, section 2.4) as written and divided by the
transfer share f. The `agreement` bench starts the transistors (extracted
blocks, schematic pump) where the model settled at 0.5 V/us and compares the settled errors.

The parameters and figures of the model bench (run of section 4) are given in
the following table. The settled tail is the model's at 0.2 V/us, the
largest of the tails at the three slopes.

| Figure                                   | Typical | Slow   | Fast   | View  |
|------------------------------------------|---------|--------|--------|-------|
| tau (ns)                                 | 524.8   | 751.8  | 325.8  | extracted predictor |
| Qsw (fC)                                 | 35.8    | 39.4   | 29.5   | extracted comparator |
| input pair slope factor n                | 2.48    | 2.78   | 2.59   | extracted comparator |
| tail gate coupling kappa                 | 0.517   | 0.536  | 0.505  | extracted bias |
| C_samp (fF)                              | 401.4   | 439.6  | 363.4  | extracted sampler |
| C_comp (pF)                              | 1.84    | 2.01   | 1.67   | extracted bias |
| transfer share f                         | 0.378   | 0.378  | 0.370  | schematic pump, extracted sampler |
| settled tail (nA)                        | 162.7   | 98.3   | 368.5  | model |
| S_crit as written (V/us)                 | 0.873   | 0.535  | 1.650  | model parameters |
| S_crit with f (V/us)                     | 2.31    | 1.41   | 4.46   | model parameters |
| S_crit with f and the floor (V/us)       | 3.38    | 2.45   | 5.61   | model parameters |
| first unstable slope s_unstable (V/us)   | 3.40    | 2.51   | 5.72   | model |
| fixed-bias tail for 12 mV at 1 V/us (uA) | 51.9    | 59.9   | 48.3   | model |
| fixed_bias_ratio                         | 319     | 609    | 131    | model |
| model error at 0.5 V/us (mV)             | 0.778   | 1.647  | 0.363  | model |
| transistor error at 0.5 V/us (mV)        | 0.871   | 1.777  | 0.308  | mixed |
| agreement, difference (mV)               | 0.093   | 0.129  | 0.056  | model and mixed |

S_crit as written, 2 V_T C_comp / (tau kappa C_samp), assumes that the whole
sampled charge reaches C_comp. With the share f that the pump moves in a
phase, and with the floor current, which does not respond to VBIAS (the
adaptive part of the settled tail at 1 V/us over the whole), it comes within
3 % of the slope at which the swept model first goes unstable, at every
corner. At 100 kHz the loop is stable to 2.5 times the top of the input
range at the slow corner. The fixed_bias_ratio compares the tail that the same OTA needs
with a fixed bias and no predictor to trip within 12 mV at 1 V/us, where a
fixed delay errs most, with the largest settled tail of the adaptive loop.

Records too long for CI run on the model (`make records`, outside CI): the
block benches run once per corner through the model bench, and the sweeps
reuse its parameters. They were run on 22 December 2026 on the working tree
of commit f3ac0f2 (model view, parameters from the extracted blocks), and
their results are given in the following tables. The settled error is the
worst of cycles 111 to 120; every case tripped once a cycle, and every drift
between the last two windows is within 0.031 mV.

| Settled error (mV), typical / slow / fast | 25 kHz | 50 kHz | 100 kHz | 200 kHz |
|-------------------------------------------|--------|--------|---------|---------|
| 0.1 V/us | -0.05 / 0.56 / -0.35 | -0.10 / 0.50 / -0.47 | no high dwell | no high dwell |
| 0.2 V/us | 0.19 / 0.85 / -0.13 | 0.15 / 0.82 / -0.17 | 0.05 / 0.71 / -0.34 | no high dwell |
| 0.5 V/us | 0.88 / 1.71 / 0.46 | 0.85 / 1.68 / 0.44 | 0.78 / 1.60 / 0.36 | 0.60 / 1.41 / 0.19 |
| 1 V/us   | 2.01 / 3.14 / 1.44 | 1.99 / 3.11 / 1.41 | 1.92 / 3.03 / 1.34 | 1.76 / 2.87 / 1.20 |
| 2 V/us   | **121.3 / 254.6** / 3.37 | 4.48 / 6.50 / 3.34 | 4.33 / 5.60 / 3.27 | 4.14 / 5.54 / 3.13 |

At 2 V/us and 25 kHz the model does not settle: it sits in a limit cycle of
period two, +121 / -113 mV at typical and +255 / -243 mV at slow, with no
bad cycle; the table gives the worst of its window. The pump's share f is
that of a 4.5 us phase in the model bench, and it grows with the TRIP-high
time, because out1 settles HOLD through about 8 us
(0.43 of the charge in 4.5 us, 0.91 in the 19.6 us high dwell at 25 kHz).
S_crit falls as 1/f, from 3.38 to about 1.6 V/us at typical, below 2 V/us.
Within the input range every record is stable, but with VIN high for 40 us
(light load) f is near 1: at the slow corner and 1 V/us the model's error
rings by about -0.7 a cycle before it settles, so S_crit there is only about
1.2 V/us, against 2.5 V/us at 100 kHz (design notes, section 9.9).

In the converter's timing the model meets both ends of the envelope: at
200 kHz with equal dwells it gives 0.60 / 1.41 / 0.19 mV at 0.5 V/us and
1.76 / 2.87 / 1.20 mV at 1 V/us, and with VIN low 0.5 us and high 40 us it
gives 0.20 / 0.86 / -0.13 mV at 0.2 V/us and 2.03 / 3.17 / 1.46 mV at
1 V/us (typical / slow / fast). The model's pump has no trim node and no
cascode bias lines, so its null does not move with the TRIP timing (design
review, findings 17 and 23), although its share f does. The heavy-load miss
of section 4.2 therefore belongs to the transistor pump's null and not to the
loop's dynamics.

The model's cycle gain against slope (`make records`, figure doc/stability.png)
falls from about 0.9 at 0.2 V/us through zero near 2 V/us (typical) and
reaches -1 at 3 to 4 V/us (typical), 2 to 2.8 V/us (slow) and 5.6 to
8 V/us (fast).

## 8. Sizing sheet

The sizes follow from the loop and from the kit's mismatch coefficients. The
sg13_hv models give a one-sigma threshold spread of 7 mV um / sqrt(W L) for a
single NMOS and 4.5 mV um / sqrt(W L) for a single PMOS, so a pair differs by
sqrt(2) times that. The matching-critical devices are given in the following
table.

| Devices                         | Size (W/L)   | Area    | Pair sigma | Role                                      |
|---------------------------------|--------------|---------|------------|-------------------------------------------|
| comparator pair XM1, XM2 (PMOS)  | 4/1 um       | 4 um2   | 3.2 mV     | nulled by the loop, only its spread shows |
| pump input pair (NMOS)           | 4/10 um      | 40 um2  | 1.6 mV     | untrimmed offset, the row's main term     |
| pump PMOS mirror                 | 4/10 um      | 40 um2  | 1.0 mV     | untrimmed offset                          |
| predictor unit copies (NMOS)     | 2/2 um, five | 4 um2   | 10 % a unit in current | tau spread, nulled by the loop |

The predictor sets tau = 5 R Cpred with R = 500 kohm of rhigh (eight legs of
18.7 um at 0.5 um) and Cpred = 200 fF (cmim of 11.5 um square). The diode
carries 20 nA standing and up to 220 nA at 1 V/us, so it stays in weak
inversion, and the gain-five mirror sinks 1 uA at 1 V/us, with VPRED at 0.5 V
at the slow corner where the copies are still saturated. The comparator's
tail device (4/2 um) is in weak inversion from the 24 nA floor to about
1 uA, and the settled tail is 35 to 250 nA over corners and slopes. The floor
is set by the trip condition from VBIAS at VDD, not by the loop. Csamp is
400 fF with its switches sized with it, so Ron Csamp stays near 2 ns. Ccomp
is 1.8 pF, 1.78 pF from VBIAS to VDD and 20 fF (about 1 %) to VSS, so VBIAS
follows a supply step and the trip error is back within 12 mV from the third
cycle after a 0.3 V edge, with the exception given in section 3. The small
part to VSS leaves VBIAS near VDD at power-up, where the floor alone trips
the comparator.

The loop's figures per corner are given in the following table. The tails
and S_crit come from the model bench of section 4 (parameters from the
extracted blocks), and the cycle gains from the model records of section 7.
S_crit with f and the floor is the one to compare with the input range.

| Corner  | Settled tail at 0.2 / 0.5 / 1 V/us (nA) | S_crit as written / with f / with f and floor (V/us) | Cycle gain at 0.2 / 1 V/us | Unstable from (V/us) |
|---------|-----------------------------------------|------------------------------------------------------|----------------------------|----------------------|
| typical | 162.7 / 93.3 / 76.9                     | 0.87 / 2.31 / 3.38                                   | 0.93 / 0.48                | 3.40                 |
| slow    | 98.3 / 64.2 / 57.4                      | 0.53 / 1.41 / 2.45                                   | 0.89 / 0.25                | 2.51                 |
| fast    | 368.5 / 175.0 / 120.4                   | 1.65 / 4.46 / 5.61                                   | 0.96 / 0.74                | 5.72                 |

Every settled tail, from 57 nA to 369 nA, stays below the 0.82 uA at which the
current-limit clamp starts (model bench, typical) and far above the 24 nA
floor, so the tail device stays in weak inversion and the floor carries less
than half of the tail (42 % at the slow corner, 1 V/us). The cycle gain is nearest 1 at the fast corner and 0.2 V/us
(0.96), where the loop needs the 120 cycles of the settle bench, and the
S_crit margin is smallest at the slow corner (2.5 times the top of the input
range at 100 kHz, less at light load, section 7).

## 9. Layout

The predictor, comparator, bias block and sampler are drawn by one short
KLayout script each (layout/*.py, `make layout`) from the kit's PCells, with
no general router. The comparator's PMOS pair is a common centroid, the
predictor's diode and its five copies are one array of fingers under one gate
bar with a shorted dummy finger at each end, the bias block's mirror units are
interleaved, and the high-impedance nodes (VBIAS, the OTA output, the
predictor's sense node) run between static tracks. The pump and the
power-down block are not drawn; they are simulated as schematics in every
figure of this datasheet. Each drawn block is signed off by its own
configuration (signoff/BLOCK.toml): DRC with the kit's deck, LVS against its
schematic, and its own row simulated on the extracted netlist at the three
corners. The layout of the four blocks is shown in the following figure
(doc/layout.png, made by layout/png.py from the GDS that `make layout`
writes).

![The four drawn blocks](layout.png)

## 10. Plots

The plots are made by tools/plots.py (`make plots`) from a sign-off run and
the model records of section 7, and doc/layout.png by layout/png.py from the
GDS of `make layout`. The start-up and supply plots come from the macro's run
of section 4.2 (fourth pump attempt). The settled-error and cycle-gain plots
come from the fresh-clone run of commit 3925525 and the records of section 7,
with the first pump, because the model records were not rerun with this pump.

Trip error per cycle at 1 V/us from VBIAS at either rail (startup bench, mixed
view: core extracted, pump schematic). Every case is within 12 mV well before
cycle 60, where the specification's start-up row begins.

![Start-up from either VBIAS rail](startup.png)

Settled trip error at 100 kHz against slope, transistors (settle bench, mixed
view) and model (records, model view), per corner. The shaded band is the
stretch limit of 5 mV.

![Settled error against slope](settled_error.png)

Average supply current at 100 kHz against slope (settle bench, mixed view).

![Supply current against slope](supply.png)

The model's small-signal cycle gain of the error against slope (records, model
view), with S_crit with the share f dotted per corner. The loop is unstable
where the gain reaches -1; the floor current, which does not respond to
VBIAS, moves the crossing above S_crit with f (section 7).

![Cycle gain against slope](stability.png)

The four drawn blocks are shown in section 9.
