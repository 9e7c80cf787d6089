* ==============================================================================
* predictor.cir  advance, capacitance and resistance of the predictor
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------
VDD      vdd     0       {vdd}
VPD      pd      0       0
IPB      pbias   0       20n
XPB      pbias   pbias   vdd     vdd     sg13_hv_pmos w=2u l=8u

* ------------------------------------------------------------------------------
* Stimulus through 1 kohm, 100 kHz trapezoids
* ------------------------------------------------------------------------------
VS       vs      0       pulse(0.2 1.7 2u {1.5u/slope} 100n {(10u-1.5u/slope-100n)/2} 10u)
RS       vs      vin     1k
VR       vr      0       1.2
RR       vr      vref    1k

* ------------------------------------------------------------------------------
* Block and its loads
* ------------------------------------------------------------------------------
XDUT     vin vref vpred pbias reset pd vdd vdd 0 predictor

* comparator input gate on VPRED and the comparator's reset diode on RESET
XGATE    gd      vpred   gs      gs      sg13_hv_pmos w=4u l=1u
VGS      gs      0       1.9
VGD      gd      0       0.3
XRD      reset   reset   vdd     vdd     sg13_hv_pmos w=2u l=2u

.control
set num_threads=1
save vin vref vpred vr#branch
tran 2n 32u 0 10n

* third ramp, at the instant VIN crosses VREF
let drop = v(vref) - v(vpred)
let iref = -i(vr)
meas tran tcross when v(vin)=v(vref) rise=3
meas tran drop_v find drop at=tcross
meas tran iref_a find iref at=tcross
meas tran rest_v find drop at=21.9u

let tau_ns = 1e9*drop_v/(slope*1e6)
let cpred_ff = 1e15*iref_a/(5*slope*1e6)
let rpred_kohm = 1e-3*drop_v/iref_a
let rest_mv = -1e3*rest_v
echo "tau_ns = $&tau_ns"
echo "cpred_ff = $&cpred_ff"
echo "rpred_kohm = $&rpred_kohm"
echo "rest_offset_mv = $&rest_mv"
.endc
