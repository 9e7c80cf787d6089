* startup bench: VBIAS from a rail, error after cycle 60 at 1 V/us
* ==============================================================================
* startup.sp  start-up from VBIAS at a rail, 1 V/us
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

.param vdd=3.3 vddl=1.2 rail=1
.param vbias_start={rail*vdd}
.param period=10u tstart=5u tfall=100n trise=1.5u
.param tdwell={(period-trise-tfall)/2}
.param cycles=80
.csparam period={period}
.csparam tstart={tstart}
.csparam cycles={cycles}

VSRC   vsrc   0      PULSE(0.2 1.7 {tstart} {trise} {tfall} {tdwell} {period})
VPDL   pd_l   0      0
VARM   arm    vddl   0

* ------------------------------------------------------------------------------
* VBIAS preset
* ------------------------------------------------------------------------------
* The fixture holds VBIAS at the rail (rail = 0 at VSS, rail = 1 at VDD)
* until 1 us and then releases it, 4 us before the first rise.

.control
set num_threads=1
save vin vref zc xdut.vbias
let tstop = tstart + cycles*period
tran 20n $&tstop
set numdgt=12
set wr_singlescale
set wr_vecnames
wrdata trip.dat v(vin) v(vref) v(zc) v(xdut.vbias)
let points = length(time)
echo "time_points = $&points"
.endc
.end
