* comparator block bench: first-stage threshold, output ceiling, delay, reset
* ==============================================================================
* comparator.sp  comparator threshold, ceiling, delay and reset against tail
* ==============================================================================

.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include spice/comparator.spice
.include spice/predictor.spice
.include spice/arm.spice
.param vdd=3.3 vddl=1.2 itail=100n vlow=0.485

* The DC sweeps cross the first stage's snap, where some mismatch samples
* found no solution. 1 Tohm from every node to ground (a few pA against the
* 20 nA on PBIAS) and more Newton iterations a sweep point let them converge.
.option rshunt=1e12 itl2=200

.csparam vdd={vdd}
.csparam itail={itail}
.csparam vlow={vlow}

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------
VDD    vdd   0     {vdd}
VDDL   vddl  0     {vddl}
VPD    pd    0     0
IREF   pbias 0     20n
XPB    pbias pbias vdd vdd sg13_hv_pmos w=2u l=8u

* tail from a mirror of the bias block's tail device
ITAIL  tg    0     {itail}
XTD    tg    tg    vdd vdd sg13_hv_pmos w=4u l=2u
XTM    tail  tg    vdd vdd sg13_hv_pmos w=4u l=2u

* ------------------------------------------------------------------------------
* Inputs through 1 kohm
* ------------------------------------------------------------------------------
* VPRED is held at VREF, or at vlow (where it sits at 1 V/us at the slow
* corner). Ramps of 1 V/us with a 100 ns fall and only 0.5 us low between them,
* the converter's light-load timing.
VREF   ref   0     1.2
RREF   ref   vpred 1k
CVP    vpred 0     100f
VIN    src   0     DC 1.15 PULSE(0.2 1.7 2u 1.5u 100n 3u 5.1u)
RIN    src   vin   1k

XDUT   vin vpred tail pbias reset edge pd vdd 0 comparator
XARM   vddl edge zc zcn trip pd vdd vdd vddl 0 arm
XGD1   gd    zc    vdd vdd sg13_hv_pmos w=4u l=0.4u
XGD2   gd    zc    0   0   sg13_hv_nmos w=2u l=0.45u
CGD    zc    0     20f

* RESET from a predictor on the same input
VPREF  pref  0     1.2
RPREF  pref  pvref 1k
XPRED  vin pvref ppred pbias reset pd vdd vdd 0 predictor
CPP    ppred 0     100f

.control
set num_threads=1
let vh = vdd/2
let low_start = vlow - 0.05
let low_stop = vlow + 0.1

* Trip point and ceiling at VPRED = VREF from a coarse DC sweep of VIN, the
* ceiling 20 mV past the trip. The stage snaps over at its trip, so the
* threshold on OUT is read from a fine sweep just below it, as the highest OUT
* at which STAGE is still high. Interpolating the crossing instead reads
* across the points where the bistable stage lands on its other branch.
dc VIN 1.15 1.30 0.0005
meas dc vin_trip when v(xdut.stage)=$&vh fall=1
let offset = (vin_trip - 1.2)*1e3
let ceiling_at = vin_trip + 0.02
let fine_start = vin_trip - 0.002
let fine_stop = vin_trip + 0.0005
meas dc ceiling_ref_v find v(xdut.out) at=$&ceiling_at
set offset_mv = "$&offset"
set ceiling_ref = "$&ceiling_ref_v"
dc VIN $&fine_start $&fine_stop 2u
let high_out = v(xdut.out) * (v(xdut.stage) gt vh)
let threshold_v = vecmax(high_out)
let margin_ref = $ceiling_ref - threshold_v
set threshold = "$&threshold_v"
set margin_ref = "$&margin_ref"

* the same at the slow corner's operating point
alter VREF dc = $&vlow
dc VIN $&low_start $&low_stop 0.0005
meas dc vin_trip_low when v(xdut.stage)=$&vh fall=1
let ceiling_at = vin_trip_low + 0.02
let fine_start = vin_trip_low - 0.002
let fine_stop = vin_trip_low + 0.0005
meas dc ceiling_low_v find v(xdut.out) at=$&ceiling_at
set ceiling_low = "$&ceiling_low_v"
dc VIN $&fine_start $&fine_stop 2u
let high_out = v(xdut.out) * (v(xdut.stage) gt vh)
let threshold_low_v = vecmax(high_out)
let margin_low = $ceiling_low - threshold_low_v
let margin = $margin_ref
if margin_low < margin
  let margin = margin_low
end
alter VREF dc = 1.2

echo "offset_mv = $offset_mv"
echo "threshold_v = $threshold"
echo "ceiling_v = $ceiling_ref"
echo "ceiling_low_v = $ceiling_low"
echo "ceiling_margin_ref_v = $margin_ref"
echo "ceiling_margin_low_v = $&margin_low"
echo "ceiling_margin_v = $&margin"

* delay from the crossing of VIN over VPRED to ZC, two ramps
tran 1n 12.5u
meas tran tcross when v(vin)=v(vpred) rise=1
meas tran tzc when v(zc)=$&vh rise=1
let delay_ns = (tzc - tcross)*1e9
echo "delay_ns = $&delay_ns"
meas tran ttrip when v(trip)=$&vh rise=1
let skew_ns = (ttrip - tzc)*1e9
echo "trip_skew_ns = $&skew_ns"
meas tran tcross2 when v(vin)=v(vpred) rise=2
meas tran tzc2 when v(zc)=$&vh rise=2
let repeat_ns = (tzc2 - tcross2)*1e9 - delay_ns
echo "delay_repeat_ns = $&repeat_ns"

* reset after the first fall, which starts at 6.5 us
meas tran tzcf when v(zc)=$&vh fall=1
let reset_ns = (tzcf - 6.5u)*1e9
echo "reset_ns = $&reset_ns"
meas tran out_idle find v(xdut.out) at=7.1u
meas tran stage_idle find v(xdut.stage) at=7.1u
let idle_margin = $threshold - out_idle
echo "idle_margin_v = $&idle_margin"
echo "stage_idle_v = $&stage_idle"
.endc
.end
