* ==============================================================================
* lookahead.spice  zero-crossing detector macro, seven blocks
* ==============================================================================
* The leaf blocks are supplied beside this file (spice/BLOCK.spice, or their
* extracted netlists at sign-off), so none is included here.

.subckt lookahead VIN VREF IBIAS PD_L ARM ZC ZC_L VDD VDDL VSS

Xpredictor  VIN    VREF   VPRED  PBIAS  RESET  PD     PDB    VDD    VSS                  predictor
Xcomparator VIN    VPRED  TAIL   PBIAS  RESET  EDGE   PD     VDD    VSS                  comparator
Xarm        ARM    EDGE   ZC     ZCN    TRIP   PD     PDB    VDD    VDDL   VSS           arm
Xbias       IBIAS  PBIAS  NBIAS  TAIL   VBIAS  PD     VDD    VSS                         bias
Xsampler    VIN    HOLD   TRIP   VDD    VSS                                              sampler
Xpump       VREF   HOLD   PUMP   NBIAS  TRIP   PD     VDD    VSS                         pump
Xpowerdown  PD_L   PD     PDB    PUMP   VBIAS  ZCN    ZC_L   VDD    VDDL   VSS           powerdown

.ends lookahead
