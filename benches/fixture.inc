* ==============================================================================
* fixture.inc  sources, host bias and output load around the macro
* ==============================================================================
* The deck that includes this file defines vsrc (the ramp source node) and
* pd_l and arm, and sets vdd and vddl.

VDD    vdd    0      {vdd}
VDDL   vddl   0      {vddl}

* ------------------------------------------------------------------------------
* Input and reference through 1 kohm
* ------------------------------------------------------------------------------
RIN    vsrc   vin    1k
VREF   rsrc   0      1.2
RREF   rsrc   vref   1k

* ------------------------------------------------------------------------------
* Host bias: 20 nA sunk from IBIAS by an NMOS mirror
* ------------------------------------------------------------------------------
IHOST  0      hdiode 20n
XHD    hdiode hdiode 0      0      sg13_hv_nmos w=2u l=10u
XHM    ibias  hdiode 0      0      sg13_hv_nmos w=2u l=10u

* ------------------------------------------------------------------------------
* Macro and gate-driver input on ZC
* ------------------------------------------------------------------------------
XDUT   vin vref ibias pd_l arm zc zc_l vdd vddl 0 lookahead
XGD1   gd     zc     vdd    vdd    sg13_hv_pmos w=4u l=0.4u
XGD2   gd     zc     0      0      sg13_hv_nmos w=2u l=0.45u
CGD    zc     0      20f
CZCL   zc_l   0      5f
