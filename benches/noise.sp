* comparator and predictor noise at the trip point
* ==============================================================================
* noise.sp  input-referred noise of the comparator and predictor at the trip
* ==============================================================================

.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include spice/comparator.spice
.include spice/predictor.spice
.include spice/arm.spice
.param vdd=3.3 vddl=1.2 itail=100n
.csparam vdd={vdd}

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------
VDD    vdd   0     {vdd}
VDDL   vddl  0     {vddl}
VPD    pd    0     0
IREF   pbias 0     20n
XPB    pbias pbias vdd vdd sg13_hv_pmos w=2u l=8u

* tail from a mirror of the bias block's tail device
ITAIL  tg    0     {itail}
XTD    tg    tg    vdd vdd sg13_hv_pmos w=4u l=2u
XTM    tail  tg    vdd vdd sg13_hv_pmos w=4u l=2u

* ------------------------------------------------------------------------------
* Inputs through 1 kohm
* ------------------------------------------------------------------------------
* One predictor on both inputs, as in the macro, so that its resistor and
* mirror noise reach VPRED.
VSRC   src   0     DC 1.2 AC 1
RIN    src   vin   1k
VREF   ref   0     1.2
RREF   ref   vref  1k
XPRED  vin vref vpred pbias reset pd vdd vdd 0 predictor

XDUT   vin vpred tail pbias reset edge pd vdd 0 comparator
XARM   vddl edge zc zcn trip pd vdd vdd vddl 0 arm
XGD1   gd    zc    vdd vdd sg13_hv_pmos w=4u l=0.4u
XGD2   gd    zc    0   0   sg13_hv_nmos w=2u l=0.45u
CGD    zc    0     20f

.control
set num_threads=1

* Input that holds the OTA output just below the first stage's threshold.
* At the threshold itself the stage's positive feedback leaves no operating
* point for the noise analysis.
dc VSRC 1.15 1.25 0.0002
meas dc vtrip when v(xdut.out)=0.4 rise=1
alter VSRC dc = $&vtrip
op
let out_level = v(xdut.out)
echo "out_level_v = $&out_level"

* Noise referred to the input source up to 1 MHz, about the reciprocal of
* twice the 500 ns over which the OTA integrates before it trips. Above that
* the OTA gain falls and the input-referred figure stops meaning anything.
noise v(xdut.out) VSRC dec 20 100 1meg
setplot noise2
let band_uv = inoise_total*1e6
echo "input_noise_1mhz_uv = $&band_uv"
setplot noise1
let density = inoise_spectrum*1e9
let at_1khz = density[20]
let at_100khz = density[60]
echo "density_1khz_nv = $&at_1khz"
echo "density_100khz_nv = $&at_100khz"
.endc
.end
