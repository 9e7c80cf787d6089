* ==============================================================================
* comparator.spice  PMOS-input OTA, low-threshold stage and chain
* ==============================================================================

.subckt comparator VIN VPRED TAIL PBIAS RESET EDGE PD VDD VSS

* ------------------------------------------------------------------------------
* Input pair and mirror
* ------------------------------------------------------------------------------
* OTA output OUT rises when VIN passes VPRED. The pair sits in its own well on
* TAIL, so VSG stays low and the tail keeps headroom at VIN = 1.7 V.
XM1    DIODE VIN   TAIL  TAIL sg13_hv_pmos w=4u l=1u   $ weak inversion to 150 nA
XM2    OUT   VPRED TAIL  TAIL sg13_hv_pmos w=4u l=1u   $ matched to XM1
XM3    DIODE DIODE VSS   VSS sg13_hv_nmos w=1u l=2u    $ mirror, low Cgs on OUT side
XM4    OUT   DIODE VSS   VSS sg13_hv_nmos w=1u l=2u    $ matched to XM3

* Sets the switching charge near 30 fC, so the settled tail (Qsw over the
* advance) stays well above the 24 nA floor at every corner.
XCQ    OUT   VSS   cap_cmim w=4.8u l=4.8u              $ 35 fF

* ------------------------------------------------------------------------------
* Reset on the falling edge of VIN
* ------------------------------------------------------------------------------
* RESET carries the predictor clamp current, about Cpred dVIN/dt on the fall
* (3 uA for 100 ns), which fades once VIN is low and stops when it rises. Half
* of it is added to the mirror diode, so XM4 empties OUT within the fall
* whatever the tail, and half lifts STAGE, so the reset edge is as fast as the
* fall. Each copy has its own power-down switch, because with a shared one the
* held STAGE leaks through XRB and XRA into the mirror (1.35 nA at fast, 70 C).
XRD    RESET RESET VDD   VDD sg13_hv_pmos w=2u l=1u    $ clamp current diode
XSA    RSA   PD    VDD   VDD sg13_hv_pmos w=1u l=0.4u  $ copy off in power-down
XRA    DIODE RESET RSA   VDD sg13_hv_pmos w=1u l=1u    $ half copy, 1.5 uA onto OUT
XSB    RSB   PD    VDD   VDD sg13_hv_pmos w=1u l=0.4u  $ copy off in power-down
XRB    STAGE RESET RSB   VDD sg13_hv_pmos w=1u l=1u    $ half copy, 1.5 uA onto STAGE

* ------------------------------------------------------------------------------
* First stage
* ------------------------------------------------------------------------------
* Switches near one NMOS threshold (0.58 V at typical) because OUT cannot rise
* above about VIN + VSG - 2nVT while the pair is balanced.
XM5    STAGE OUT   VSS   VSS sg13_hv_nmos w=1u l=1u    $ threshold 0.49 to 0.65 V at 100 nA
XL     LOAD  PBIAS VDD   VDD sg13_hv_pmos w=1u l=1.2u  $ 100 nA, narrow for little Cgd on PBIAS
XS1    STAGE PD    LOAD  VDD sg13_hv_pmos w=1u l=0.5u  $ load cut in power-down

* Positive feedback. Once STAGE is low, XM6 joins XM5, so the stage holds until
* OUT falls about 40 mV below the trip point and both edges regenerate.
XM6    STAGE OUT   HSRC  VSS sg13_hv_nmos w=2u l=1u    $ twice XM5, hysteresis near nVT ln3
XM7    HSRC  EDGE  VSS   VSS sg13_hv_nmos w=0.5u l=0.45u

* ------------------------------------------------------------------------------
* Power-down
* ------------------------------------------------------------------------------
XS2    OUT   PD    VSS   VSS sg13_hv_nmos w=0.5u l=0.45u $ OTA output held low
XS3    STAGE PDN   VDD   VDD sg13_hv_pmos w=0.5u l=0.4u  $ stage held high, EDGE low
XPI1   PDN   PD    VDD   VDD sg13_hv_pmos w=0.5u l=0.4u  $ local PD complement
XPI2   PDN   PD    VSS   VSS sg13_hv_nmos w=0.5u l=0.45u

* ------------------------------------------------------------------------------
* Edge inverter
* ------------------------------------------------------------------------------
* EDGE goes to the arm block's latch, which drives ZC, ZCN and TRIP.
XA1    EDGE  STAGE VDD   VDD sg13_hv_pmos w=0.5u l=4u  $ weak, limits crowbar at the trip
XA2    EDGE  STAGE VSS   VSS sg13_hv_nmos w=0.5u l=1u

.ends comparator
