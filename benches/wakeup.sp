* wakeup bench: 1 ms of power-down, then the first 20 cycles
* ==============================================================================
* wakeup.sp  release after 1 ms of power-down
* ==============================================================================

.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include spice/predictor.spice
.include spice/comparator.spice
.include spice/bias.spice
.include spice/sampler.spice
.include spice/pump.spice
.include spice/arm.spice
.include spice/powerdown.spice
.include spice/lookahead.spice
.include benches/fixture.inc
.include benches/preset.inc

.param vdd=3.3 vddl=1.2 slope=0.5 high=0
.param vbias_start={vdd-0.65}
.param period=10u tstart=5u tfall=100n
.param trise={1.5u/slope} tdwell={(period-trise-tfall)/2}
.param before=40 after=20

* The second train always starts at tresume. With high = 0 the release comes
* 1 us before its first rise; with high = 1 it comes in the middle of the
* first high dwell, so the comparator wakes with VIN above VREF.
.param tresume=1.5m
.param twake={high > 0.5 ? tresume + trise + tdwell/2 : tresume - 1u}
.param tsleep={twake - 1m}
.csparam vdd={vdd}
.csparam period={period}
.csparam tsleep={tsleep}
.csparam twake={twake}
.csparam tresume={tresume}
.csparam after={after}

* ------------------------------------------------------------------------------
* Two trains of ramps with VIN low between them
* ------------------------------------------------------------------------------
VLOW   vlow   0      0.2
VTR1   vtr1   vlow   PULSE(0 1.5 {tstart} {trise} {tfall} {tdwell} {period} {before})
VTR2   vsrc   vtr1   PULSE(0 1.5 {tresume} {trise} {tfall} {tdwell} {period} {after})
VPDL   pd_l   0      PWL(0 0 {tsleep} 0 {tsleep+10n} {vddl} {twake} {vddl} {twake+10n} 0)
VARM   arm    vddl   0

* VBIAS is preset at VDD - 0.65 V by the fixture (vbias_start)

.control
set num_threads=1
save vin vref zc zc_l xdut.vbias
let tstop = tresume + after*period
tran 100n $&tstop
set numdgt=12
set wr_singlescale
set wr_vecnames
wrdata trip.dat v(vin) v(vref) v(zc) v(xdut.vbias)

* VBIAS drift through power-down and step at release
let tin = tsleep + 1u
let tpre = twake - 100n
let tpost = twake + 900n
meas tran vb_in find v(xdut.vbias) at=$&tin
meas tran vb_pre find v(xdut.vbias) at=$&tpre
meas tran vb_post find v(xdut.vbias) at=$&tpost
let drift = (vb_pre - vb_in)*1e3
let step = (vb_post - vb_pre)*1e3
echo "vbias_drift_mv = $&drift"
echo "vbias_step_mv = $&step"

* ZC_L against ZC on the first edge after release
let vh = vdd/2
let vhl = 0.6
meas tran tzc when v(zc)=$&vh rise=1 from=$&twake
meas tran tzcl when v(zc_l)=$&vhl rise=1 from=$&twake
let skew = (tzcl - tzc)*1e9
echo "zcl_delay_ns = $&skew"
let points = length(time)
echo "time_points = $&points"
.endc
.end
