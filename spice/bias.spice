* ==============================================================================
* bias.spice  reference mirrors, adaptive tail, floor and clamp
* ==============================================================================

.subckt bias IBIAS PBIAS NBIAS TAIL VBIAS PD VDD VSS

* ------------------------------------------------------------------------------
* Reference legs
* ------------------------------------------------------------------------------
* Both legs stay on in power-down, so every mirror is valid at release.
XR1    IBIAS PBIAS VDD   VDD sg13_hv_pmos w=2u l=8u    $ 20 nA unit, long for matching
XRF    IBIAS PBIAS VSS rhigh w=0.5u l=30u             $ about 100 kohm, keeps pin noise off PBIAS
XR2    NLEG  PBIAS VDD   VDD sg13_hv_pmos w=1u l=8u    $ half unit, 10 nA
XR3    NLEG  NLEG  VSS   VSS sg13_hv_nmos w=2u l=10u   $ NBIAS diode, 10 nA in weak inversion
XRN    NLEG  NBIAS VSS rhigh w=0.5u l=30u             $ same filter on the NBIAS line

* ------------------------------------------------------------------------------
* PBIAS start-up
* ------------------------------------------------------------------------------
* From zero supplies PBIAS rises with VDD, and the 20 nA of IBIAS alone takes
* about 15 us to pull its gates down to the diode's level, so the floor and
* the first-stage load are off for the first ramps. While VDD rises, XSC's
* displacement current flows in the diode XSD, and XSP pulls three times that
* from PBIAS (about 250 nA for a 2 us ramp). A slower ramp kicks less but
* leaves IBIAS more time. After power-up the diode empties KICK by
* subthreshold conduction alone, so KICK stays above VSS for a long time, and
* a rising supply step in that time lifts it further and pulls PBIAS down,
* which moves the next trips. Once KICK rests at VSS no current flows in
* operation or power-down, and a rising step of 0.3 V in 10 us pulls about
* 5 nA.
XSC    VDD   KICK  cap_cmim w=5.8u l=5.8u             $ 50 fF
XSD    KICK  KICK  VSS   VSS sg13_hv_nmos w=1u l=2u    $ diode, keeps KICK defined at DC
XSP    PBIAS KICK  VSS   VSS sg13_hv_nmos w=3u l=2u    $ three times XSD

* ------------------------------------------------------------------------------
* Adaptive tail and floor
* ------------------------------------------------------------------------------
* The tail is cut in series, never by its gate, so VBIAS keeps its charge
* through power-down.
XT1    TSRC  VBIAS VDD   VDD sg13_hv_pmos w=4u l=2u    $ weak inversion up to about 1 uA
XT2    TAIL  PD    TSRC  VDD sg13_hv_pmos w=2u l=0.4u  $ series power-down switch
XF1    FSRC  PBIAS VDD   VDD sg13_hv_pmos w=2.4u l=8u  $ 24 nA floor, trips early enough to pump from VBIAS at VDD
XF2    TAIL  PD    FSRC  VDD sg13_hv_pmos w=1u l=0.4u  $ series power-down switch

* ------------------------------------------------------------------------------
* Compensation capacitor
* ------------------------------------------------------------------------------
* Nearly all of Ccomp sits across the tail's gate and source, so VBIAS follows
* a supply step and the tail current holds. The small part to VSS leaves
* VBIAS at VDD at power-up, where the floor alone trips the comparator.
XCT    VDD   VBIAS cap_cmim w=34.3u l=34.3u           $ 1.78 pF to VDD
XCB    VBIAS VSS   cap_cmim w=3.6u l=3.6u             $ 20 fF to VSS, about 1 %

* ------------------------------------------------------------------------------
* Current-limit clamp
* ------------------------------------------------------------------------------
* A replica at 1/32 of the tail is compared with 30 nA from NBIAS. Above about
* 1 uA of tail the excess flows into XK6 and is mirrored back up into VBIAS,
* so the clamp is a proportional loop on Ccomp and cannot overshoot. Below it
* the clamp draws only the replica current.
XK1    KSRC  VBIAS VDD   VDD sg13_hv_pmos w=0.5u l=8u  $ tail replica, W/L 1/32 of XT1
XK2    SENSE PD    KSRC  VDD sg13_hv_pmos w=0.5u l=0.4u $ replica off in power-down
XK3    SENSE NBIAS VSS   VSS sg13_hv_nmos w=2u l=10u   $ 10 nA unit
XK4    SENSE NBIAS VSS   VSS sg13_hv_nmos w=2u l=10u   $ three units, 30 nA threshold
XK5    SENSE NBIAS VSS   VSS sg13_hv_nmos w=2u l=10u
XK6    SENSE SENSE VSS   VSS sg13_hv_nmos w=1u l=1u    $ takes the excess only
XK7    LIFT  SENSE VSS   VSS sg13_hv_nmos w=1u l=1u    $ excess copy
XK8    LIFT  LIFT  VDD   VDD sg13_hv_pmos w=1u l=1u
XK9    VBIAS LIFT  VDD   VDD sg13_hv_pmos w=1u l=1u    $ lifts VBIAS by the excess

.ends bias
