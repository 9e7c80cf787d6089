* supply bench: trip error through a VDD step and back, 1 V/us
* ==============================================================================
* supply.sp  VDD stepped toward mid-range and back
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
.include benches/preset.inc

.param vdd=3.3 vddl=1.2 slope=1.0
.param vdd_step=0.3 edge=10e-6
.param vbias_start={vdd-0.65}
.param period=10u tstart=5u tfall=100n
.param trise={1.5u/slope} tdwell={(period-trise-tfall)/2}

* Cycle layout, also written into supply.post: 40 cycles to settle, then 30
* at the stepped level and 30 back at the corner's own.
.param settled=40 hold=30
.param cycles={settled + 2*hold}
.csparam tstart={tstart}
.csparam period={period}
.csparam cycles={cycles}

* ------------------------------------------------------------------------------
* Supply step
* ------------------------------------------------------------------------------
* The step goes toward 3.3 V, the middle of the supply range: down from the
* typical and fast corners, up from the slow one. Each edge starts in the
* middle of a low dwell, with the comparator reset and no phase in flight, so
* the next cycle trips part way up the edge.
.param toward={vdd < 3.29 ? 1 : -1}
.param vstep={vdd + toward*vdd_step}
.param tedge1={tstart + settled*period - tdwell/2}
.param tedge2={tedge1 + hold*period}
VDD    vdd    0      PWL(0 {vdd} {tedge1} {vdd} {tedge1+edge} {vstep}
+                        {tedge2} {vstep} {tedge2+edge} {vdd})
VDDL   vddl   0      {vddl}

* ------------------------------------------------------------------------------
* Fixture
* ------------------------------------------------------------------------------
* As in the other macro benches, with VDD of its own in place of a constant
RIN    vsrc   vin    1k
VREF   rsrc   0      1.2
RREF   rsrc   vref   1k

IHOST  0      hdiode 20n
XHD    hdiode hdiode 0      0      sg13_hv_nmos w=2u l=10u
XHM    ibias  hdiode 0      0      sg13_hv_nmos w=2u l=10u

XDUT   vin vref ibias pd_l arm zc zc_l vdd vddl 0 lookahead
XGD1   gd     zc     vdd    vdd    sg13_hv_pmos w=4u l=0.4u
XGD2   gd     zc     0      0      sg13_hv_nmos w=2u l=0.45u
CGD    zc     0      20f
CZCL   zc_l   0      5f

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------
VSRC   vsrc   0      PULSE(0.2 1.7 {tstart} {trise} {tfall} {tdwell} {period})
VPDL   pd_l   0      0
VARM   arm    vddl   0

.control
set num_threads=1
save vin vref zc vdd xdut.vbias
let tstop = tstart + cycles*period + 10n
tran 20n $&tstop

set numdgt=12
set wr_singlescale
set wr_vecnames
wrdata trip.dat v(vin) v(vref) v(zc) v(vdd) v(xdut.vbias)
let points = length(time)
echo "time_points = $&points"
.endc
.end
