* clamp bench: current-limit clamp step response from VBIAS at VSS
* ==============================================================================
* clamp.sp  current-limit clamp released from VBIAS at ground
* ==============================================================================

.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include spice/bias.spice

.param vdd=3.3
.csparam vdd={vdd}

* ------------------------------------------------------------------------------
* Supplies and host bias
* ------------------------------------------------------------------------------
VDD    vdd    0      {vdd}
VPD    pd     0      0
IHOST  0      hdiode 20n
XHD    hdiode hdiode 0      0      sg13_hv_nmos w=2u l=10u
XHM    ibias  hdiode 0      0      sg13_hv_nmos w=2u l=10u

* ------------------------------------------------------------------------------
* Tail load
* ------------------------------------------------------------------------------
* The comparator's common source sits near 1.9 V with VIN at VREF.
VTAIL  tail   0      1.9

XDUT   ibias pbias nbias tail vbias pd vdd 0 bias

* ------------------------------------------------------------------------------
* VBIAS preset
* ------------------------------------------------------------------------------
* A bench switch holds VBIAS at VSS until 1 us and then releases it, as in the
* startup bench.
VHOLD  vhold  0      PWL(0 1 1u 1 1.01u 0)
SPRE   vbias  0      vhold 0 preset
.model preset sw vt=0.5 vh=0.1 ron=1k roff=1e15

.control
set num_threads=1
save vbias vtail#branch
tran 10n 40u

let itail = vtail#branch
meas tran vb_final find v(vbias) at=40u
meas tran vb_max max v(vbias) from=1u to=40u
meas tran it_final find itail at=40u
let band = vb_final - 0.01
meas tran t_band when v(vbias)=$&band rise=1 from=1u
let overshoot_mv = 1000*(vb_max - vb_final)
let settle_us = 1e6*(t_band - 1u)
let tail_ua = 1e6*it_final
let vbias_v = vb_final
echo "overshoot_mv = $&overshoot_mv"
echo "settle_us = $&settle_us"
echo "tail_ua = $&tail_ua"
echo "vbias_v = $&vbias_v"
.endc
.end
