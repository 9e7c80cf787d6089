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
 VIN ──┬────────────────────────────► comparator(+) ─► stage ─► chain ─► ZC
       │                                  ▲(-)  ▲ TAIL  ▲ RESET     │  └─► ZCN ─► powerdown ─► ZC_L
       └─► predictor ── VPRED ────────────┘     │       │          │ TRIP
 VREF ────┘    ▲ PBIAS  └── clamp current ──────┼───────┘          ▼
 IBIAS ─► bias ┴───────────────────────── bias (tail, floor, Ccomp, clamp) ◄─ VBIAS ◄─ hold switch ◄─ pump out2
                                                            sampler ─► HOLD ─► pump (follower of VREF)
 PD_L (1.2 V) ─► powerdown (level shifter) ─► PD to every block
```

The circuit is hand-written SPICE on sg13_hv devices, cap_cmim and rhigh, one
block a file in spice/, with the reason for each size beside the device. The
predictor's falling-edge clamp draws its current through RESET, and the
comparator mirrors it onto its OTA output and first stage, so the comparator
is back to idle about 100 ns after VIN falls at any tail current. The pump's
charge per cycle still depends on how long VIN stays high or low, which the
converter-timing rows show (section 3). The predictor, comparator,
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

The trip error is V(VIN) minus V(VREF) at the instant ZC crosses VDD/2
rising, so a positive error is a late trip. A window is settled when its mean
differs from that of the 10 cycles before by no more than the drift row
allows.

## 4. Results

Every figure in this section comes from the sign-off run of commit fe7280a
in a fresh clone (`bash .ci/run`, started 02:44 UTC). The predictor,
comparator, bias block and sampler are their extracted layouts in every bench,
and the pump and power-down block are schematics. Typical gives the value at
the typical corner (one per case, in the order of the row's cases), least and
greatest span the three corners, and worst at names the case furthest toward
the limit. The block table was written by tools/results_table.py from that
run's values, and the macro table by the same script from the figures in the
logs of the cases that had finished.

The drawn blocks passed DRC (zero errors) and LVS, and their own rows on the
extracted netlist are given in the following table.

| Block      | Area (um2) | Wiring (fF) |
|------------|------------|-------------|
| predictor  | 5843.8     | 151.0       |
| comparator | 1879.5     | 74.0        |
| bias       | 3601.7     | 115.2       |
| sampler    | 477.8      | 20.6        |

| Row | Limit | Unit | Typical | Least | Greatest | Worst at | View |
|---|---|---|---|---|---|---|---|
| predictor_advance | 250 to 800 | ns | 525.1 | 325.9 | 752.2 | slow slope=0.5 | extracted |
| comparator_threshold | ≤ 1 | V | 0.5772 | 0.484 | 0.6443 | slow | extracted |
| bias_floor | 18 to 32 | nA | 24.46 | 24.28 | 24.75 | slow | extracted |
| sampler_pedestal | ±0.5 | mV | 0.1259 | -0.1599 | 0.3514 | slow | extracted |

The macro rows whose runs had finished when this section was written are given
in the following table. The settled trip error stays within 2.94 mV at every
corner and slope, so the stretch row of 5 mV is met as well.
The pump block bench (pump_branch_current, pump_stability) holds the pump and
sampler alone.

| Row | Limit | Unit | Typical | Least | Greatest | Worst at | View |
|---|---|---|---|---|---|---|---|
| comparator_ceiling | ≥ 0.2 | V | 0.4622 | 0.4265 | 0.4925 | fast | extracted |
| comparator_threshold | ≤ 1 | V | 0.577 | 0.4851 | 0.6458 | slow | extracted |
| predictor_advance | 450 to 550 | ns | 525.1 | 525.1 | 525.1 | typical slope=0.5 | extracted |
| pump_branch_current | ≤ 5 | nA | 2.251 | 2.228 | 2.285 | fast | extracted |
| wakeup_release_high | ±12 | mV | -3.107 | -3.107 | -0.5298 | typical high=1 slope=0.2 temp=70 | extracted |
| settle_drift | ±0.3 | mV | -0.0256 / 0.0006 / 0 | -0.0256 | 0.7222 | fast slope=0.5 | extracted |
| startup_function | ≤ 0 | cycles | 0 / 0 | 0 | 0 | fast rail=0 | extracted |
| wakeup_function | ≤ 0 | cycles | 0 | 0 | 0 | fast temp=70 | extracted |
| clamp_overshoot | ≤ 10 | mV | 0 | 0 | 0 | fast | extracted |
| timing_heavy_error | ±12 | mV | -184.8 / -386.3 | -386.3 | -184.8 | typical light=0 slope=1.0 | extracted |
| timing_heavy_function | ≤ 0 | cycles | 0 / 0 | 0 | 0 | typical light=0 slope=0.5 | extracted |
| timing_heavy_drift | ±0.3 | mV | -4.053 / 0.0256 | -4.053 | 0.0256 | typical light=0 slope=0.5 | extracted |
| function_typical | ≤ 0 | cycles | 0 | 0 | 0 | typical slope=0.5 | extracted |
| function | ≤ 0 | cycles | 0 / 0 | 0 | 0 | fast slope=0.2 | extracted |
| trip_error_typical | ±5 | mV | 0.3584 | 0.3584 | 0.3584 | typical slope=0.5 | extracted |
| trip_error | ±12 | mV | -0.5423 / 1.6 | -1.985 | 2.933 | slow slope=1.0 | extracted |
| trip_error_stretch | ±5 (stretch) | mV | -0.5423 / 1.6 | -1.985 | 2.933 | slow slope=1.0 | extracted |
| startup_error | ±12 | mV | 1.75 / 1.698 | 0.89 | 3.074 | slow rail=0 | extracted |
| stability | ≤ 3 | mV | 0.0385 / 0.0753 | 0.0385 | 0.3931 | fast rail=1 | extracted |
| pump_stability | ≥ 45 | deg | 72.24 | 72.02 | 72.44 | fast | extracted |
| wakeup_first_trip | ≥ 1 |  | 1 | 1 | 1 | fast temp=70 | extracted |
| wakeup_error | ±12 | mV | 0.018 | -2.399 | 0.8827 | fast temp=70 | extracted |
| supply_current | ≤ 1.5 | uA | 0.5926 / 0.5532 / 0.5423 | 0.5423 | 0.5926 | typical slope=0.2 | extracted |
| powerdown_current | ≤ 50 | nA | - | 47.64 | 47.64 | fast | extracted |

The heavy-load rows miss by far (-184.8 mV at 0.5 V/us and -386.3 mV at
1 V/us, typical), because the pump's charge per cycle still depends on the
TRIP-high and TRIP-low times (design review, findings 17 and 23). The
settle_drift row misses at the fast corner and 0.5 V/us (+0.72 mV, finding 19).
Both stand in signoff/pending. The light-load rows, the heavy-load rows at the
slow and fast corners and the mismatch rows (comparator_offset,
untrimmed_offset, timing_light_mismatch) had not finished when this section was
written, and their figures are not given here. The model, the agreement with
the transistors and the wake-up sequencer with its flow are not built yet.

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
