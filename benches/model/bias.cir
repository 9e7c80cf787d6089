* ==============================================================================
* bias.cir  tail against VBIAS, floor, clamp and VBIAS capacitance
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies and host bias
* ------------------------------------------------------------------------------
VDD      vdd     0       {vdd}
VPD      pd      0       0
IHOST    0       hdiode  20n
XHD      hdiode  hdiode  0       0       sg13_hv_nmos w=2u l=10u
XHM      ibias   hdiode  0       0       sg13_hv_nmos w=2u l=10u

* ------------------------------------------------------------------------------
* Block, VBIAS forced, TAIL into the comparator pair at VREF
* ------------------------------------------------------------------------------
VB       vbias   0       dc {vdd-0.6} ac 1
XDUT     ibias   pbias   nbias   tail    vbias   pd      vdd     0       bias

VR       vr      0       1.2
RR       vr      vref    1k
XM1      d1      vref    tail    tail    sg13_hv_pmos w=4u l=1u
XM2      d2      vref    tail    tail    sg13_hv_pmos w=4u l=1u
VM       d1      d1m     0
XM3      d1m     d1m     0       0       sg13_hv_nmos w=1u l=2u
XM4      d2      d1m     0       0       sg13_hv_nmos w=1u l=2u

* PBIAS and NBIAS mirrors of the other blocks
XPL      pl      pbias   vdd     vdd     sg13_hv_pmos w=2u l=8u
VPL      pl      0       1.0
XNL      nl      nbias   0       0       sg13_hv_nmos w=2u l=10u
VNL      vdd     nl      0

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
* The pair carries the tail in two equal halves, so the tail is twice one side.
* The clamp's lifting current flows into VB.
.control
set num_threads=1
let sweep_start = vdd - 1.3
let sweep_stop = vdd - 0.3
dc VB $&sweep_start $&sweep_stop 0.01
let sg = vdd - v(vbias)
let tail = 2*i(vm)
let lift = i(vb)
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata bias_sweep.dat sg tail lift

alter VB dc = $&vdd
op
let floor_na = 2e9*i(vm)
echo "floor_na = $&floor_na"

* capacitance on VBIAS at 1 MHz
let vrest = vdd - 0.6
alter VB dc = $&vrest
ac lin 1 1meg 1meg
let ccomp_pf = 1e12*abs(imag(i(vb)))/(2*pi*1e6)
echo "ccomp_pf = $&ccomp_pf"
.endc
