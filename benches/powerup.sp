* powerup bench: supplies, reference and bias ramped from zero, ARM driven
* ==============================================================================
* powerup.sp  power-up from zero supplies, 1 V/us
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

.param vdd=3.3 vddl=1.2 slope=1.0
.param ramp=2e-6
.param period=10u tstart=5u tfall=100n
.param trise={1.5u/slope} thigh={(period-trise-tfall)/2}
.param arm_lead=50e-9 arm_hold=200e-9
.param cycles=80
.csparam tstart={tstart}
.csparam period={period}
.csparam cycles={cycles}

* ------------------------------------------------------------------------------
* Supplies, reference and host bias from zero
* ------------------------------------------------------------------------------
* No preset and no initial condition: every node starts from the operating
* point with all of these at zero.
VDD    vdd    0      PWL(0 0 {ramp} {vdd})
VDDL   vddl   0      PWL(0 0 {ramp} {vddl})
VREF   rsrc   0      PWL(0 0 {ramp} 1.2)
IHOST  0      hdiode PWL(0 0 {ramp} 20n)

* ------------------------------------------------------------------------------
* Fixture
* ------------------------------------------------------------------------------
* As in the other macro benches, with the ramped sources above in place of
* constants
RIN    vsrc   vin    1k
RREF   rsrc   vref   1k

XHD    hdiode hdiode 0      0      sg13_hv_nmos w=2u l=10u
XHM    ibias  hdiode 0      0      sg13_hv_nmos w=2u l=10u

XDUT   vin vref ibias pd_l arm zc zc_l vdd vddl 0 lookahead
XGD1   gd     zc     vdd    vdd    sg13_hv_pmos w=4u l=0.4u
XGD2   gd     zc     0      0      sg13_hv_nmos w=2u l=0.45u
CGD    zc     0      20f
CZCL   zc_l   0      5f

* ------------------------------------------------------------------------------
* Stimulus and controller
* ------------------------------------------------------------------------------
VSRC   vsrc   0      PULSE(0.2 1.7 {tstart} {trise} {tfall} {thigh} {period})
VPDL   pd_l   0      0
.include benches/controller.inc

.control
set num_threads=1
save vin vref zc arm vdd xdut.vbias
let tstop = tstart + cycles*period + 10n
tran 20n $&tstop

set numdgt=12
set wr_singlescale
set wr_vecnames
wrdata trip.dat v(vin) v(vref) v(zc) v(arm) v(xdut.vbias)
let points = length(time)
echo "time_points = $&points"
.endc
.end
