* ==============================================================================
* macro.cir  the whole macro as the settle bench runs it
* ==============================================================================

.include spice/lookahead.spice
.include benches/fixture.inc
.include benches/preset.inc

.param tfall=100n trise={1.5u/slope} tdwell={(period-trise-tfall)/2}

VSRC     vsrc    0       PULSE(0.2 1.7 {tstart} {trise} {tfall} {tdwell} {period})
VPDL     pd_l    0       0
VARM     arm     vddl    0

* VBIAS starts where the model settled (preset by the fixture)
.param vbias_start={vbias0}

.control
set num_threads=1
save vin vref zc xdut.vbias
let tstop = tstart + cycles*period + 10n
tran 20n $&tstop
set numdgt=12
set wr_singlescale
set wr_vecnames
wrdata macro.dat v(vin) v(vref) v(zc) v(xdut.vbias)
let vbias_end = v(xdut.vbias)[length(time) - 1]
let points = length(time)
echo "vbias_end = $&vbias_end"
echo "time_points = $&points"
.endc
