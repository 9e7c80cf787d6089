* ==============================================================================
* predictor.spice  capacitive first-order predictor with falling-edge clamp
* ==============================================================================

.subckt predictor VIN VREF VPRED PBIAS RESET PD PDB VDD VSS

* ------------------------------------------------------------------------------
* Differentiator
* ------------------------------------------------------------------------------
* Bottom plate on VIN, so its substrate parasitic hangs on the driven side.
XCpred   SENSE VIN      cap_cmim     w=11.5u l=11.5u             $ 200 fF, 5 R Cpred = 500 ns
XMdiode  SENSE SENSE    VSS VSS      sg13_hv_nmos w=2u l=2u      $ weak inversion to 220 nA, small gate load

* Standing current
XMstdsw  STANDING PD    VDD VDD      sg13_hv_pmos w=1u l=0.4u    $ switch, negligible drop at 20 nA
XMstd    SENSE PBIAS    STANDING VDD sg13_hv_pmos w=2u l=8u      $ 20 nA unit

* ------------------------------------------------------------------------------
* Gain-five mirror and resistor
* ------------------------------------------------------------------------------
XMcopy1  VPRED SENSE    COPYS VSS    sg13_hv_nmos w=2u l=2u      $ unit copy, saturated down to 0.3 V
XMcopy2  VPRED SENSE    COPYS VSS    sg13_hv_nmos w=2u l=2u      $ unit copy
XMcopy3  VPRED SENSE    COPYS VSS    sg13_hv_nmos w=2u l=2u      $ unit copy
XMcopy4  VPRED SENSE    COPYS VSS    sg13_hv_nmos w=2u l=2u      $ unit copy
XMcopy5  VPRED SENSE    COPYS VSS    sg13_hv_nmos w=2u l=2u      $ unit copy

* The copies are cut in power-down, since with VPRED resting at VREF through R
* they would draw about 22 nA from the VREF pin.
XMcopysw COPYS PDB      VSS VSS      sg13_hv_nmos w=4u l=0.45u   $ switch, 0.3 mV at 1.1 uA

* 367 squares in eight legs, about 15 fF to the substrate
XRpred   VREF VPRED VSS rhigh        w=0.5u l=18.7u b=7          $ 500 kOhm at 27 C, narrowest for least parasitic

* Cancel current
XMcansw  CANCEL PD      VDD VDD      sg13_hv_pmos w=2u l=0.4u    $ switch, negligible drop at 100 nA
XMcan1   VPRED PBIAS    CANCEL VDD   sg13_hv_pmos w=2u l=8u      $ 20 nA unit
XMcan2   VPRED PBIAS    CANCEL VDD   sg13_hv_pmos w=2u l=8u      $ 20 nA unit
XMcan3   VPRED PBIAS    CANCEL VDD   sg13_hv_pmos w=2u l=8u      $ 20 nA unit
XMcan4   VPRED PBIAS    CANCEL VDD   sg13_hv_pmos w=2u l=8u      $ 20 nA unit
XMcan5   VPRED PBIAS    CANCEL VDD   sg13_hv_pmos w=2u l=8u      $ 20 nA unit

* ------------------------------------------------------------------------------
* Falling-edge clamp
* ------------------------------------------------------------------------------
* Eight stacked units give 2.5 nA into a half-size replica diode, which sits
* about 50 mV below the rest voltage of the sense node. In power-down the clamp
* then holds the sense node near that level at about 3.5 nA. The clamp draws
* its current through RESET, so the comparator sees every falling edge of VIN.
XMrep1   STACK1 PBIAS   VDD VDD      sg13_hv_pmos w=2u l=8u      $ stacked unit, 2.5 nA for eight
XMrep2   STACK2 PBIAS   STACK1 VDD   sg13_hv_pmos w=2u l=8u      $ stacked unit
XMrep3   STACK3 PBIAS   STACK2 VDD   sg13_hv_pmos w=2u l=8u      $ stacked unit
XMrep4   STACK4 PBIAS   STACK3 VDD   sg13_hv_pmos w=2u l=8u      $ stacked unit
XMrep5   STACK5 PBIAS   STACK4 VDD   sg13_hv_pmos w=2u l=8u      $ stacked unit
XMrep6   STACK6 PBIAS   STACK5 VDD   sg13_hv_pmos w=2u l=8u      $ stacked unit
XMrep7   STACK7 PBIAS   STACK6 VDD   sg13_hv_pmos w=2u l=8u      $ stacked unit
XMrep8   CLAMP PBIAS    STACK7 VDD   sg13_hv_pmos w=2u l=8u      $ stacked unit
XMreptop CLAMP CLAMP    REPLICA VSS  sg13_hv_nmos w=10u l=1u     $ same as the clamp
XMrepdio REPLICA REPLICA VSS VSS     sg13_hv_nmos w=1u l=2u      $ half the diode, 50 mV lower
XMclamp  RESET CLAMP    SENSE VSS    sg13_hv_nmos w=10u l=1u     $ 3 uA on the fall, l=1u for low DIBL

.ends predictor
