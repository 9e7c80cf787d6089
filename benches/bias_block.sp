bias block testbench
* ==============================================================================
* bias_block.sp  floor and tail current of the bias block
* ==============================================================================

.param vdd=3.3 drop=0.6

.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include spice/bias.spice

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
* Block, VBIAS from a source, TAIL into the comparator pair at VREF
* ------------------------------------------------------------------------------
VB     vb     0      {vdd-drop}
RB     vb     vbias  1k
XDUT   ibias  pbias  nbias  tail   vbias  pd     vdd    0      bias

VR     vr     0      1.2
RR     vr     vref   1k
XM1    d1     vref   tail   tail   sg13_hv_pmos w=4u l=1u
XM2    d2     vref   tail   tail   sg13_hv_pmos w=4u l=1u
VM     d1     d1m    0
XM3    d1m    d1m    0      0      sg13_hv_nmos w=1u l=2u
XM4    d2     d1m    0      0      sg13_hv_nmos w=1u l=2u

* the PBIAS and NBIAS mirrors of the other blocks
XPL    pl     pbias  vdd    vdd    sg13_hv_pmos w=2u l=8u
VPL    pl     0      1.0
XNL    nl     nbias  0      0      sg13_hv_nmos w=2u l=10u
VNL    vdd    nl     0

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
* The pair carries the tail in two equal halves at balance, so the tail is
* twice the current of one side.
.control
set num_threads=1
op
let tail_na = 2e9*i(vm)
let ipbias = 1e9*i(vpl)
echo "tail_na = $&tail_na"
echo "pbias_copy_na = $&ipbias"
alter vb dc = $&vdd
op
let floor_na = 2e9*i(vm)
echo "floor_na = $&floor_na"
.endc
.end
