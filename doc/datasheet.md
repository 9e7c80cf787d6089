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
fall of VIN, so the macro works with the short low times of a converter.

```
 VIN ──┬────────────────────────────► comparator(+) ─► stage ─► chain ─► ZC
       │                                  ▲(-)  ▲ TAIL  ▲ RESET     │  └─► ZCN ─► powerdown ─► ZC_L
       └─► predictor ── VPRED ────────────┘     │       │          │ TRIP
 VREF ────┘    ▲ PBIAS  └── clamp current ──────┼───────┘          ▼
 IBIAS ─► bias ┴───────────────────────── bias (tail, floor, Ccomp, clamp) ◄─ VBIAS ◄─ hold switch ◄─ pump out2
                                                            sampler ─► HOLD ─► pump (follower of VREF)
 PD_L (1.2 V) ─► powerdown (level shifter) ─► PD to every block
```

The six blocks are listed in the following table. Every analog device is an
sg13_hv MOS transistor, a cap_cmim capacitor or an rhigh resistor.

| Block      | Holds                                                                              | View at sign-off |
|------------|------------------------------------------------------------------------------------|------------------|
| predictor  | Cpred 200 fF, diode NMOS at 20 nA, five unit copies, R 500 kohm, cancel source, falling-edge clamp | extracted |
| comparator | PMOS pair 4/1 um, NMOS mirror, 35 fF on the OTA output, first stage with hysteresis, chain, RESET copies | extracted |
| bias       | IBIAS diode, tail 4/2 um in weak inversion, 24 nA floor, Ccomp 1.8 pF split between the rails, current-limit clamp | extracted |
| sampler    | Ssamp and Scomp transmission gates, Csamp 400 fF, half-overlapping drive          | extracted |
| pump       | cascoded dual-output OTA, follower of VREF on HOLD, out2 auto-zeroed on a trim node | schematic |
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
| ZC    | output    | VDD logic      | trip output to the gate driver                          |
| ZC_L  | output    | VDDL logic     | the same edge, rising with ZC, for 1.2 V logic          |
| VDD   | supply    | 3.0 to 3.6 V   | analog supply                                           |
| VDDL  | supply    | 1.08 to 1.32 V | logic supply                                            |
| VSS   | ground    |                |                                                         |

## 3. Operating conditions

The conditions under which every figure of section 4 holds are given in the
following table.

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

In a PFM buck the sensed node is low only while the low-side switch conducts,
which is the ramp itself plus a short blanking, and it stays above VREF from
the crossing until the next burst. The 100 kHz benches with equal dwells are
the specification's. The converter's timing envelope is checked at its two
ends: 200 kHz with equal dwells (heavy load) and VIN low 0.5 us before each
ramp and high 40 us after it (light load).

The corners are given in the following table. Slow is cold for headroom and
fast is hot for leakage.

| Corner  | MOS | rhigh and MIM | VDD   | VDDL   | Temperature |
|---------|-----|---------------|-------|--------|-------------|
| typical | tt  | typical       | 3.3 V | 1.2 V  | 27 C        |
| slow    | ss  | wcs           | 3.0 V | 1.08 V | 0 C         |
| fast    | ff  | bcs           | 3.6 V | 1.32 V | 70 C        |

## 5. Noise

ngspice has no periodic noise analysis, and its devices are silent in a
transient, so the noise of the clocked loop is an estimate from .noise. The
noise bench (benches/noise.sp, `make noise`) holds the extracted predictor and
comparator at the point where the OTA output sits just below the first
stage's threshold, with the tail mirrored from 60 nA or 250 nA (the ends of
the settled range), and refers the OTA's output noise to the VIN source. The
band ends at 1 MHz, about the reciprocal of twice the 500 ns over which the
OTA integrates before it trips. The figures are given in the following table.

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
5% derate).

| Figure                        | Value     | View              |
|-------------------------------|-----------|-------------------|
| bench failures                | 0         | RTL, cycle model of the loop |
| outputs unknown after reset   | 0         | RTL               |
| worst setup slack, 10 MHz     | 59.48 ns  | routed, slow      |
| worst hold slack              | 0.119 ns  | routed, fast      |
| routing, DRC and antenna violations | 0   | routed            |
| cells, flops, area            | 140, 28, 2553 um2 | synthesised |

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
400 fF with its switches sized with it, so Ron Csamp stays near 2 ns, and Ccomp
is 1.8 pF split between the rails.
