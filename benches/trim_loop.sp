trim_loop  step response of the out2 trim loop
* ==============================================================================
* trim_loop.sp  out2 trim loop: settling and overshoot after an input step
* ==============================================================================

.param vdd=3.3 vddl=1.2 vref=1.2 dh=5m tstep=10u

.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include spice/pump.spice

.option method=gear reltol=1e-4
.csparam vdd={vdd}
.csparam dh={dh}
.csparam tstep={tstep}

* ------------------------------------------------------------------------------
* Method
* ------------------------------------------------------------------------------
* With TRIP low the dump cascodes integrate out2's net current on trim, which
* sets MT until out2 balances: the trim loop is closed inside the cell and
* cannot be cut outside it. Each case holds TRIP low, forces PUMP mid-range and
* steps HOLD by dh from VREF at tstep, which asks out2 for a new balance. The
* trim node's move from the old balance to the new one is the loop's step
* response. Each case has its own bias and VREF.

.subckt case vdd vss params: step=0
vr vr vss {vref}
rr vr vref 1k
ib vdd nbias 10n
xd nbias nbias vss vss sg13_hv_nmos w=2u l=10u
vt trip vss 0
vh hold vss pwl(0 {vref} {tstep} {vref} {tstep+1n} {vref+step})
vp pump vss {vdd-0.8}
xp vref hold pump nbias trip vss vdd vss pump
.ends

vdd vdd 0 {vdd}
vlogic vddl 0 {vddl}

* HOLD stepped up and down
xup vdd 0 case step={dh}
xdn vdd 0 case step={-dh}

.control
set num_threads=1
save v(xup.xp.trim) v(xdn.xp.trim)
tran 20n 400u 0 100n

* trim before the step, at the end, and its extremes after the step
meas tran u0 find v(xup.xp.trim) at={tstep-0.1u}
meas tran u1 find v(xup.xp.trim) at=400u
meas tran umax max v(xup.xp.trim) from={tstep} to=400u
meas tran umin min v(xup.xp.trim) from={tstep} to=400u
meas tran d0 find v(xdn.xp.trim) at={tstep-0.1u}
meas tran d1 find v(xdn.xp.trim) at=400u
meas tran dmax max v(xdn.xp.trim) from={tstep} to=400u
meas tran dmin min v(xdn.xp.trim) from={tstep} to=400u

* how far the end still moved over the last 50 us, in percent of the step
* (printed as trim_end_drift_pct; no row judges it)
meas tran u2 find v(xup.xp.trim) at=350u
meas tran d2 find v(xdn.xp.trim) at=350u

* overshoot beyond the final value, in percent of the step, on either side
let su = u1-u0
let sd = d1-d0
let ou = 100*max(umax-u1, 0)/abs(su)
let ou2 = 100*max(u1-umin, 0)/abs(su)
let od = 100*max(dmax-d1, 0)/abs(sd)
let od2 = 100*max(d1-dmin, 0)/abs(sd)
if su > 0
  let over_up = ou
else
  let over_up = ou2
end
if sd > 0
  let over_dn = od
else
  let over_dn = od2
end
let trim_overshoot_pct = max(over_up, over_dn)
let trim_end_drift_pct = 100*max(abs((u1-u2)/su), abs((d1-d2)/sd))

* settling: last entry into the band of 5 % of the step about the final value,
* from the side the trim node approaches from; this is the settling time while
* the overshoot stays inside the band
let bu = u1-0.05*su
let bd = d1-0.05*sd
meas tran tu when v(xup.xp.trim)=$&bu cross=last
meas tran td when v(xdn.xp.trim)=$&bd cross=last
let trim_settling_us = 1e6*(max(tu, td)-tstep)
let trim_step_mv = 1000*max(abs(su), abs(sd))

echo "trim_step_mv = $&trim_step_mv"
echo "trim_settling_us = $&trim_settling_us"
echo "trim_overshoot_pct = $&trim_overshoot_pct"
echo "trim_end_drift_pct = $&trim_end_drift_pct"
.endc
.end
