* powerdown bench: supply current in power-down from a transient
* ==============================================================================
* powerdown.sp  supply current after 500 us in power-down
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

.param vdd=3.3 vddl=1.2
.csparam vdd={vdd}

VSRC   vsrc   0      0.2
VPDL   pd_l   0      PWL(0 0 1u 0 1.01u {vddl})
VARM   arm    vddl   0

.ic v(xdut.vbias)={vdd-0.65}

.control
set num_threads=1
save vdd#branch vddl#branch vref#branch
tran 100n 500u
meas tran idd avg i(vdd) from=400u to=500u
meas tran iddl avg i(vddl) from=400u to=500u
* VREF counts by its magnitude, whichever way the macro's current flows
meas tran iref avg i(vref) from=400u to=500u
let total = (-(idd + iddl) + abs(iref))*1e9
echo "idd_na = $&total"
.endc
.end
