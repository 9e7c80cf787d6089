* ==============================================================================
* comparator.cir  delay, threshold and ceiling at a fixed tail
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------
VDD      vdd     0       {vdd}
VDDL     vddl    0       {vddl}
VPD      pd      0       0
IPB      pbias   0       20n
XPB      pbias   pbias   vdd     vdd     sg13_hv_pmos w=2u l=8u

* tail from a copy of the bias block's tail device
ITG      tg      0       {itail}
XTD      tg      tg      vdd     vdd     sg13_hv_pmos w=4u l=2u
XTM      tail    tg      vdd     vdd     sg13_hv_pmos w=4u l=2u

* ------------------------------------------------------------------------------
* Stimulus through 1 kohm, 100 kHz trapezoids
* ------------------------------------------------------------------------------
VS       vs      0       pulse(0.2 1.7 2u {1.5u/slope} 100n {(10u-1.5u/slope-100n)/2} 10u)
RS       vs      vin     1k
VR       vr      0       1.2
RR       vr      vref    1k

* ------------------------------------------------------------------------------
* Block, its predictor and its loads
* ------------------------------------------------------------------------------
XPRED    vin vref vpred pbias reset pd vdd vdd 0 predictor
XDUT     vin vpred tail pbias reset edge pd vdd 0 comparator
XARM     vddl edge zc zcn trip pd vdd vdd vddl 0 arm
XSAMP    vin vref trip vdd 0 sampler
XGD1     gd      zc      vdd     vdd     sg13_hv_pmos w=4u l=0.4u
XGD2     gd      zc      0       0       sg13_hv_nmos w=2u l=0.45u
CGD      zc      0       20f
XZL1     zcl     zcn     vdd     vdd     sg13_hv_pmos w=2u l=0.4u
XZL2     zcl     zcn     0       0       sg13_hv_nmos w=1u l=0.45u

.control
set num_threads=1
save vin vpred zc xdut.out xdut.stage
tran 2n 30u 0 10n

* third ramp
let half = vdd/2
meas tran tcross when v(vin)=v(vpred) rise=3
meas tran tzc when v(zc)=$&half rise=3
meas tran tstage when v(xdut.stage)=$&half fall=3
meas tran threshold find v(xdut.out) at=tstage
let tend = 30u - 0.2u
meas tran ceiling max v(xdut.out) from=tzc to=$&tend

let delay_ns = 1e9*(tzc - tcross)
echo "delay_ns = $&delay_ns"
echo "threshold_v = $&threshold"
echo "ceiling_v = $&ceiling"
.endc
