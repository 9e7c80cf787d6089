* settle bench: settled trip error, function and supply current
* ==============================================================================
* settle.sp  settled trip error and supply current at one slope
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

.param vdd=3.3 vddl=1.2 slope=0.5
.param vbias_start={vdd-0.65}
.param period=10u tstart=5u tfall=100n
.param trise={1.5u/slope} tdwell={(period-trise-tfall)/2}
.param cycles={slope < 0.3 ? 120 : 80}
.csparam vdd={vdd}
.csparam period={period}
.csparam tstart={tstart}
.csparam cycles={cycles}

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------
VSRC   vsrc   0      PULSE(0.2 1.7 {tstart} {trise} {tfall} {tdwell} {period})
VPDL   pd_l   0      0
VARM   arm    vddl   0

* VBIAS starts near its settled value, so the window sees the loop settled

.control
set num_threads=1
save vin vref zc xdut.vbias xdut.pbias xdut.nbias vdd#branch vddl#branch vref#branch
let tstop = tstart + cycles*period
tran 20n $&tstop

* waveform for the per-cycle trip error
set numdgt=12
set wr_singlescale
set wr_vecnames
wrdata trip.dat v(vin) v(vref) v(zc) v(xdut.vbias)

* supply current over the last 10 cycles
let t1 = tstop - 10*period
meas tran idd avg i(vdd) from=$&t1 to=$&tstop
meas tran iddl avg i(vddl) from=$&t1 to=$&tstop
meas tran iref avg i(vref) from=$&t1 to=$&tstop
let supply = -(idd + iddl)*1e6
let refcur = -iref*1e6
echo "avg_supply_ua = $&supply"
echo "vref_current_ua = $&refcur"

* largest PBIAS and NBIAS excursion over the last cycle
let t2 = tstop - period
meas tran pbias_max max v(xdut.pbias) from=$&t2 to=$&tstop
meas tran pbias_min min v(xdut.pbias) from=$&t2 to=$&tstop
meas tran nbias_max max v(xdut.nbias) from=$&t2 to=$&tstop
meas tran nbias_min min v(xdut.nbias) from=$&t2 to=$&tstop
let pbias_step = (pbias_max - pbias_min)*1e3
let nbias_step = (nbias_max - nbias_min)*1e3
echo "pbias_step_mv = $&pbias_step"
echo "nbias_step_mv = $&nbias_step"
let points = length(time)
echo "time_points = $&points"
.endc
.end
