# lookahead

lookahead is a zero-crossing detector hard macro for the synchronous rectifier
of a PFM buck controller on IHP SG13G2. It is a linear-predictor adaptive
comparator after "An adaptive comparator with a linear predictor and an
adaptive control loop" (sections 2.3 and 2.4). A first-order predictor advances
the sensed ramp by 500 ns, so a slow OTA comparator trips on time while its
tail draws tens of nanoamps. At each trip an error sampler holds VIN minus
VREF, and a charge pump moves that charge onto the gate of the comparator's
tail source, so that the tail settles where the comparator delay equals the
predictor advance.

## 1. Block diagram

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

The circuit is hand-written SPICE on sg13_hv devices, cap_cmim and rhigh, one
block a file in spice/, with the reason for each size beside the device. The
predictor's falling-edge clamp draws its current through RESET, and the
comparator mirrors it onto its OTA output and first stage, so the comparator
is back to idle about 100 ns after VIN falls at any tail current. The pump's
charge per cycle still depends on how long VIN stays high or low, which the
converter-timing rows show (section 4). The predictor, comparator,
bias block and sampler are drawn by the scripts in layout/ (doc/layout.png),
and every macro bench simulates their extracted netlists. Design failures and
their fixes are kept in doc/design_notes.rst, and the review of the plan in
doc/design_review.rst.

## 2. Pins

The macro's pins are listed in the following table. The trip error is V(VIN)
minus V(VREF) at the instant ZC crosses VDD/2 rising, so a positive error is a
late trip.

| Pin   | Direction | Level          | Function                                          |
|-------|-----------|----------------|---------------------------------------------------|
| VIN   | input     | 0 to VDD       | sensed ramp                                       |
| VREF  | input     | 1.2 V          | threshold, sinks the predictor's signal current   |
| IBIAS | bias      | 20 nA          | reference current sunk by the host, also in power-down |
| PD_L  | input     | VDDL logic     | power-down, active high                           |
| ARM   | input     | VDDL logic     | low-side gate command; a trip is cleared only by a comparator reset while ARM is high, so a ring after ARM falls reaches neither ZC, ZC_L nor the sampler. Tie to VDDL where the command is not available |
| ZC    | output    | VDD logic      | trip output to the gate driver                    |
| ZC_L  | output    | VDDL logic     | the same edge for 1.2 V logic                     |
| VDD   | supply    | 3.0 to 3.6 V   | analog supply                                     |
| VDDL  | supply    | 1.08 to 1.32 V | logic supply                                      |
| VSS   | ground    |                |                                                   |

## 3. Test conditions

The corners are given in the following table. Slow is cold for headroom and
fast is hot for leakage.

| Corner  | MOS | rhigh and MIM | VDD   | VDDL   | Temperature |
|---------|-----|---------------|-------|--------|-------------|
| typical | tt  | typical       | 3.3 V | 1.2 V  | 27 C        |
| slow    | ss  | wcs           | 3.0 V | 1.08 V | 0 C         |
| fast    | ff  | bcs           | 3.6 V | 1.32 V | 70 C        |

Every macro bench drives VIN through 1 kohm with trapezoids from 0.2 to 1.7 V
that rise at the bench's slope and fall in 100 ns. VREF is 1.2 V through
1 kohm, IBIAS is sunk by an NMOS mirror fed from 20 nA, and ZC drives an
sg13_hv inverter of 2/4 um with 20 fF. The timing cases are listed in the
following table.

| Case                  | Timing                                                   | Bench            |
|-----------------------|----------------------------------------------------------|------------------|
| 100 kHz               | 10 us period, equal high and low dwells                  | settle, startup, wakeup |
| heavy load            | 200 kHz, equal dwells                                    | timing, light = 0 |
| light load            | VIN low 0.5 us before each ramp, high 40 us after it     | timing, light = 1 |
| ring                  | 100 kHz, a damped ring of 0.8 V about the high level from the top of each ramp (5 MHz, 1 us decay), ARM from a controller | ring |
| supply step           | 100 kHz, VDD stepped by 0.3 V (down at typical and fast, up at slow) and back with 10 us edges, each edge from the middle of a low dwell, the first one 40 cycles after a start from the DC operating point with the preset | supply |
| power-up              | 100 kHz, VDD, VDDL, VREF and IBIAS ramped from zero in 2 us, no preset, ARM from the controller | powerup |

Every bench of the specification ties ARM to VDDL. In the ring and power-up
benches a controller drives ARM from a VDDL buffer: it raises ARM arm_lead
before VIN falls (50 ns, or -30 ns for a rise after the fall) and drops it
arm_hold after the true crossing (100 ns, 200 ns in the power-up bench).

The trip error is V(VIN) minus V(VREF) at the instant ZC crosses VDD/2
rising, so a positive error is a late trip. A window is settled when its mean
differs from that of the 10 cycles before by no more than the drift row
allows.

## 4. Results

The drawn blocks' rows and areas come from the sign-off run of `bash .ci/run`
on a fresh clone of commit 3925525, with ../shared beside it, on 22 December
2026 (exit 0, 2644 s of wall time on 8 cores); the blocks have not changed
since. The macro's rows come from the sign-off run of the macro (`signoff run
signoff/lookahead.toml`, 22 December 2026) on the tree of the fourth pump
attempt (design notes 3.20), made before that tree was committed. Typical gives the
value at the typical corner (one per case, in the order of the row's cases),
least and greatest span the three corners, 3σ marks a figure taken over 50
fixed-seed mismatch samples at typical (timing_light_mismatch lists its 8
samples one by one), and worst at names the case furthest toward the limit. The tables were written by tools/results_table.py from that
run's values.csv files.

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
stand in signoff/pending. The fresh-clone CI of commit ec688e4 (23 December
2026, exit 0, 3046 s, SIGNOFF OPEN for the macro, circuits as in 3413212)
gave the same -10.41 mV in the mixed view. In the two cycles after each
supply edge the error reached -25.07 mV (typical), and the supply rows do
not count those cycles. The second cycle is outside 12 mV at every corner
and the first at typical and slow (datasheet, section 4). After a rising
edge at slow that follows a power-up from zero the third is outside 12 mV
too (datasheet, section 3).

The view column tells what was simulated. "extracted" is a bench of drawn
blocks alone, from their extracted layouts. "mixed" is a bench that also holds
the pump or the power-down block: the drawn blocks in it (predictor,
comparator, bias block, sampler) are extracted and the pump and power-down
block are their schematics, which are not drawn. "schematic" is a bench of
the pump alone. "model" is the Verilog-A
model with parameters from the block benches of the same run (extracted where
drawn), "RTL" is logic simulation of the sequencer in Icarus and "routed" is
its layout from the stock OpenROAD flow.

The drawn blocks passed DRC (zero errors) and LVS, and their own rows on the
extracted netlist are given in the first table. Their areas and the sum of
the extracted wiring capacitance are given in the second.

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

The macro's rows are given in the following table, the locked rows of the
specification first and the project's own rows after them. The datasheet
gives the same figures by view, with the model's figures, the noise estimate
and the plots ([datasheet, section 4](doc/datasheet.md#4-characteristics)).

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
| model_agreement | ≤ 3 | mV | 0.2504 | 0.1516 | 0.2617 | slow | model and mixed |
| loop_stability_model | ≥ 1 | V/us | 1.682 | 1.34 | 3.118 | slow | model |
| fixed_bias_ratio | ≥ 10 (stretch) |  | 317.5 | 130.1 | 605.2 | fast | model |
| sequencer_bench | ≤ 0 |  | 0 | 0 | 0 | typical | RTL |
| sequencer_reset | ≤ 0 |  | 0 | 0 | 0 | typical | RTL |
| flow_setup_slack | ≥ 0 | ns | 59.48 | 59.48 | 59.48 | typical | routed |
| flow_hold_slack | ≥ 0 | ns | 0.1191 | 0.1191 | 0.1191 | typical | routed |
| flow_violations | ≤ 0 |  | 0 | 0 | 0 | typical | routed |
| comparator_ceiling | ≥ 0.2 | V | 0.4622 | 0.4265 | 0.4925 | fast | extracted |
| comparator_offset | ±30 | mV | 3σ -22.23 / 17.69 | -22.23 | 17.69 | typical, 3sigma of 50 samples | extracted |
| comparator_threshold | ≤ 1 | V | 0.577 | 0.4851 | 0.6458 | slow | extracted |
| predictor_advance | 450 to 550 | ns | 524.8 | 524.8 | 524.8 | typical slope=0.5 | extracted |
| pump_branch_current | ≤ 5 | nA | 4.444 | 4.353 | 4.592 | fast | mixed |
| wakeup_release_high | ±12 | mV | -0.6547 | -1.132 | -0.0185 | fast high=1 slope=0.2 temp=70 | mixed |
| settle_drift | ±0.3 | mV | 0 / 0 / 0 | -0.0044 | 0.0134 | fast slope=0.2 | mixed |
| startup_function | ≤ 0 | cycles | 0 / 0 | 0 | 0 | typical rail=0 | mixed |
| wakeup_function | ≤ 0 | cycles | 0 | 0 | 0 | typical temp=70 | mixed |
| out2_headroom | ≥ 0.1 | V | 0.1435 | 0.1213 | 0.1745 | slow | mixed |
| trim_overshoot | ≤ 5 | % | 0.5423 | 0.1139 | 0.5423 | typical | schematic |
| trim_settling | ≤ 100 | us | 15.23 | 14.67 | 16.8 | fast | schematic |
| clamp_overshoot | ≤ 10 | mV | 0 | 0 | 0 | typical | extracted |
| timing_heavy_error | ±12 | mV | 0.5072 / 1.782 | -0.031 | 2.548 | slow light=0 slope=1.0 | mixed |
| timing_heavy_function | ≤ 0 | cycles | 0 / 0 | 0 | 0 | typical light=0 slope=0.5 | mixed |
| timing_heavy_drift | ±0.3 | mV | -0.0008 / -0.0005 | -0.0008 | 0.0603 | fast light=0 slope=0.5 | mixed |
| timing_light_error | ±12 | mV | -0.4777 / -0.0113 | -2.634 | 1.376 | fast light=1 slope=0.2 | mixed |
| timing_light_function | ≤ 0 | cycles | 0 / 0 | 0 | 0 | typical light=1 slope=0.2 | mixed |
| timing_light_drift | ±0.3 | mV | -0.5257 / -0.0047 | -0.5257 | 1.225 | fast light=1 slope=0.2 | mixed |
| timing_light_mismatch | ±12 | mV | 3.866 / -1.664 / 2.381 / -5.694 / 3.61 / 5.25 / -1.176 / 1.756 | -5.694 | 5.25 | typical light=1 slope=1.0 sample 4 | mixed |
| untrimmed_offset_long | ±10 | mV | 3σ -2.174 / 1.037 | -2.174 | 1.037 | typical, 3sigma of 50 samples | mixed |

Rows met: every locked row of the specification at every corner, with the
four blocks extracted, the stretch rows trip_error_stretch (worst +2.93 mV,
slow, 1 V/us) and fixed_bias_ratio (130 to 605), and the own rows except
timing_light_drift below. The settled trip error stays within -0.47 to
+2.93 mV over every corner and slope at 100 kHz, within -0.03 to +2.55 mV at
200 kHz and within -2.63 to +1.38 mV at light load (VIN high 40 us after each
ramp); the 8 light-load mismatch samples are within -5.69 to +5.25 mV, and
the null of sampler and pump with TRIP high for 40 us is -2.17 and +1.04 mV
at 3-sigma.

Row missed, in signoff/pending (three earlier attempts in design notes,
sections 3.10 to 3.18, and the fourth in 3.20):

- timing_light_drift at 0.2 V/us: +1.22 mV (fast) and -0.53 mV (typical)
  between the last two 10-cycle windows against 0.3 mV, while the error there
  is within 2.7 mV. At the fast corner the loop converges by about 0.95 a
  cycle (design notes, section 7); at typical a slow mode moves the error by
  -0.5 mV after the loop has settled.

The long transients took 44,515 to 110,727 accepted time points each in the
macro's run (the largest: settle at 0.2 V/us), under the 150,000 budget. The
whole CI of commit 3925525 took 2644 s, over the 30-minute aim, which stays a benchmark and not a
gate. The [datasheet](doc/datasheet.md) presents the same figures by view,
with the model, the noise estimate, the sequencer, the sizing sheet and the
plots.

## 5. Building and checking

The project needs ngspice 45, KLayout with the IHP SG13G2 kit under
`$PDK_ROOT`, OpenVAF, Icarus Verilog, Yosys, OpenROAD with
OpenROAD-flow-scripts under `$FLOW_HOME`, Python 3 with NumPy and pytest, and
`signoff`, the project's sign-off command. Matplotlib is needed only for the
plots. From a fresh clone:

    make            # runs the settle bench at the typical corner
    make layout     # draws the four core blocks into build/gds
    make model      # compiles the Verilog-A model into build/lookahead.osdi
    make sequencer  # Icarus bench and reset test of the wake-up sequencer
    make flow       # stock OpenROAD flow of the sequencer
    make test       # unit tests, layout, model, then signoff run on every configuration
    make crossings  # block benches at the corner crossings (outside CI)
    make settle-crossings  # settle bench at four crossings (outside CI)
    make noise      # noise at the trip point from .noise (outside CI)
    make records    # long sweeps on the model (outside CI)
    make plots      # datasheet plots from the last sign-off run

`make test` runs `signoff run` on each configuration in signoff/: the four
drawn blocks (predictor, comparator, bias, sampler), each with DRC, LVS and its
own row on the extracted netlist, and then the macro (signoff/lookahead.toml).
signoff is a tool this project needs and does not contain. The last line of
each run is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed stands in signoff/pending, which CI prints.
The planted faults are listed in the following table.

| Fault patch (tests/faults/)        | Slip                                          | Caught by |
|------------------------------------|-----------------------------------------------|-----------|
| sampler_scomp_phase.patch          | Scomp's PMOS gate wired to the NMOS phase      | LVS of the sampler |
| predictor_resistor_bends.patch     | predictor resistor with five bends, not seven  | row predictor_advance |
| bias_ccomp_size.patch              | Ccomp worked out from the wrong density        | row loop_stability_model (model) |
| sequencer_short_discard.patch      | pending discard forgotten at a short power-down | row sequencer_bench |
