* ==============================================================================
* arm.spice  ARM level shifter, trip latch and output chain
* ==============================================================================

.subckt arm ARM EDGE ZC ZCN TRIP PD PDB VDD VDDL VSS

* ------------------------------------------------------------------------------
* Level shifter from VDDL
* ------------------------------------------------------------------------------
* ARMN is the complement of ARM at VDD level. No static current in either state.
XI1    ARML   ARM    VDDL  VDDL sg13_hv_pmos w=1u l=0.4u
XI2    ARML   ARM    VSS   VSS  sg13_hv_nmos w=0.5u l=0.45u
XN1    ARMN   ARM    VSS   VSS  sg13_hv_nmos w=2u l=0.45u  $ 1.08 V drive must beat the PMOS
XN2    ARMH   ARML   VSS   VSS  sg13_hv_nmos w=2u l=0.45u  $ as XN1
XP1    ARMN   ARMH   VDD   VDD  sg13_hv_pmos w=0.5u l=2u   $ weak cross-coupled load
XP2    ARMH   ARMN   VDD   VDD  sg13_hv_pmos w=0.5u l=2u   $ as XP1

* ------------------------------------------------------------------------------
* Trip latch
* ------------------------------------------------------------------------------
* QB = not (EDGE or (Q and ARMN and PDB)). A trip sets Q at any time, and Q
* clears only while the comparator is reset and ARM is high, so after ARM
* falls neither a ring nor its reset reaches the chain. With ARM high Q
* follows EDGE. Power-down clears Q, since the comparator then holds EDGE low.
XLP1   QB     EDGE   LPM   VDD  sg13_hv_pmos w=1u l=0.4u   $ series with the hold group
XLP2   LPM    Q      VDD   VDD  sg13_hv_pmos w=0.5u l=0.4u
XLP3   LPM    ARMN   VDD   VDD  sg13_hv_pmos w=0.5u l=0.4u
XLP4   LPM    PDB    VDD   VDD  sg13_hv_pmos w=0.5u l=0.4u
XLN1   QB     EDGE   VSS   VSS  sg13_hv_nmos w=0.5u l=0.45u $ sets the latch
XLN2   QB     Q      LN1   VSS  sg13_hv_nmos w=0.5u l=0.45u $ hold stack
XLN3   LN1    ARMN   LN2   VSS  sg13_hv_nmos w=0.5u l=0.45u
XLN4   LN2    PDB    VSS   VSS  sg13_hv_nmos w=0.5u l=0.45u
XQP    Q      QB     VDD   VDD  sg13_hv_pmos w=0.6u l=0.4u
XQN    Q      QB     VSS   VSS  sg13_hv_nmos w=0.3u l=0.45u

* ------------------------------------------------------------------------------
* Output chain
* ------------------------------------------------------------------------------
XB1    ZCN    Q      VDD   VDD  sg13_hv_pmos w=1u l=0.4u
XB2    ZCN    Q      VSS   VSS  sg13_hv_nmos w=0.5u l=0.45u
XC1    ZC     ZCN    VDD   VDD  sg13_hv_pmos w=4u l=0.4u   $ drives the gate-driver input
XC2    ZC     ZCN    VSS   VSS  sg13_hv_nmos w=2u l=0.45u
XD1    TRIP   ZCN    VDD   VDD  sg13_hv_pmos w=2u l=0.4u   $ sampler phase tap, matched to ZC
XD2    TRIP   ZCN    VSS   VSS  sg13_hv_nmos w=1u l=0.45u

* ------------------------------------------------------------------------------
* Wire loads (estimates)
* ------------------------------------------------------------------------------
CwEDGE EDGE   VSS    2f
CwQ    Q      VSS    1f
CwZCN  ZCN    VSS    3f
CwTRIP TRIP   VSS    5f
CwARMN ARMN   VSS    1f

.ends arm
