* timing bench: the converter's own timing at heavy and light load
* ==============================================================================
* timing.sp  settled trip error at 200 kHz and with a ramp-only low time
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

* light = 0: 200 kHz with equal dwells (heavy load)
* light = 1: VIN low 0.5 us before each ramp and high 40 us after it (light load)
.param vdd=3.3 vddl=1.2 slope=0.5 light=0
.param vbias_start={vdd-0.65}
.param tstart=5u tfall=100n trise={1.5u/slope}
.param thigh={light > 0.5 ? 40u : (5u-trise-tfall)/2}
.param period={light > 0.5 ? trise+tfall+thigh+0.5u : 5u}
.param cycles={light > 0.5 ? 30 : 80}
.csparam vdd={vdd}
.csparam period={period}
.csparam tstart={tstart}
.csparam cycles={cycles}

VSRC   vsrc   0      PULSE(0.2 1.7 {tstart} {trise} {tfall} {thigh} {period})
VPDL   pd_l   0      0
VARM   arm    vddl   0

* VBIAS is preset at VDD - 0.65 V by the fixture (vbias_start)

.control
set num_threads=1
save vin vref zc xdut.vbias vdd#branch vddl#branch
let tstop = tstart + cycles*period + 10n
tran 20n $&tstop

set numdgt=12
set wr_singlescale
set wr_vecnames
wrdata trip.dat v(vin) v(vref) v(zc) v(xdut.vbias)

let t1 = tstop - 10*period
meas tran idd avg i(vdd) from=$&t1 to=$&tstop
meas tran iddl avg i(vddl) from=$&t1 to=$&tstop
let supply = -(idd + iddl)*1e6
echo "avg_supply_ua = $&supply"
let points = length(time)
echo "time_points = $&points"
.endc
.end
