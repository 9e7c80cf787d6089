* ==============================================================================
* controller.inc  low-side gate command on ARM
* ==============================================================================
* The including deck sets tstart, trise, thigh, period, slope, arm_lead and
* arm_hold. ARM is high before the first ramp, falls arm_hold after each true
* crossing (VIN at 1.2 V, 1.0 V / slope into the ramp) and rises arm_lead
* before VIN falls.

* The command's 5 ns edges are centred on those instants.
.param arm_fall={tstart + 1.0u/slope + arm_hold}
.param arm_rise={tstart + trise + thigh - arm_lead}

* ------------------------------------------------------------------------------
* Command and output buffer at VDDL
* ------------------------------------------------------------------------------
VCMD   cmd    0      PULSE({vddl} 0 {arm_fall-2.5n} 5n 5n {arm_rise-arm_fall-5n} {period})
XCB1   cmdn   cmd    vddl   vddl   sg13_hv_pmos w=1u l=0.4u
XCB2   cmdn   cmd    0      0      sg13_hv_nmos w=0.5u l=0.45u
XCB3   arm    cmdn   vddl   vddl   sg13_hv_pmos w=2u l=0.4u
XCB4   arm    cmdn   0      0      sg13_hv_nmos w=1u l=0.45u
CARM   arm    0      10f
