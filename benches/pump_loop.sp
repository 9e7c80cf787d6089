pump_loop  phase margin of the pump OTA as a follower
* ==============================================================================
* pump_loop.sp  follower loop gain with Csamp on HOLD and alone
* ==============================================================================

.param vdd=3.3 vddl=1.2 vref=1.2

.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include spice/pump.spice
.include spice/sampler.spice

.csparam vdd={vdd}

* ------------------------------------------------------------------------------
* Method
* ------------------------------------------------------------------------------
* HOLD is both out1 and the inverting input inside the cell, so the loop cannot
* be cut outside it. The follower is driven from VREF and the loop gain is taken
* as L = T/(1-T), with T = v(HOLD)/v(VREF). Each case has its own bias, VREF
* and VIN, so the AC sources of one case cannot reach the other.

.subckt case vdd trip vss params: samp=0
vr vr vss dc {vref} ac 1
rr vr vref 1k
ib vdd nbias 10n
xd nbias nbias vss vss sg13_hv_nmos w=2u l=10u
vin vi vss {vref}
rin vi vin 1k
vs strip vss {samp*vdd}
xs vin hold strip vdd vss sampler
xp vref hold pump nbias trip vss vdd vss pump
* With TRIP high the follower also has an operating point with HOLD at VDD and
* both outputs cut off (design notes 3.16). A 1 GH choke ties HOLD to VREF at
* DC and is open above a few hertz.
lch hold vref 1g
vp pump vss {vdd-0.8}
.ends

vdd vdd 0 {vdd}
vlogic vddl 0 {vddl}

* Scomp closed: Csamp on HOLD
xon vdd trip 0 case samp=1
* Scomp open: HOLD alone with the sampler's open switch
xoff vdd trip 0 case samp=0

* With TRIP high the trim nodes have no DC path; in the cell they hold what
* the last TRIP-low phase left. The bench finds that balance in a first
* operating point with TRIP low and then holds each trim node there through a
* bench switch, as its capacitor to VDD holds it at AC.
VTRIP  trip   0      {vdd}
VCTL   ctl    0      0
.model hold sw vt=0.5 vh=0.1 ron=1k roff=1e18
VF2ON  f2on   0      0
VF1ON  f1on   0      0
VF2OF  f2of   0      0
VF1OF  f1of   0      0
S2ON   xon.xp.trim   f2on ctl 0 hold
S1ON   xon.xp.trim1  f1on ctl 0 hold
S2OF   xoff.xp.trim  f2of ctl 0 hold
S1OF   xoff.xp.trim1 f1of ctl 0 hold

.control
set num_threads=1
alter VTRIP dc=0
op
let t2on = v(xon.xp.trim)
let t1on = v(xon.xp.trim1)
let t2of = v(xoff.xp.trim)
let t1of = v(xoff.xp.trim1)
alter VF2ON dc=t2on
alter VF1ON dc=t1on
alter VF2OF dc=t2of
alter VF1OF dc=t1of
alter VCTL dc=1
alter VTRIP dc=$&vdd
op
ac dec 40 10 10meg

let ton = v(xon.hold)/v(xon.vref)
let lon = ton/(1-ton)
let mon = db(lon)
let pon = 180/pi*cph(lon)
let toff = v(xoff.hold)/v(xoff.vref)
let loff = toff/(1-toff)
let moff = db(loff)
let poff = 180/pi*cph(loff)

meas ac fon when mon=0 fall=1
meas ac foff when moff=0 fall=1
meas ac phon find pon at=fon
meas ac phoff find poff at=foff

* cph unwraps from 10 Hz, where the choke adds its own phase, so the phase at
* the crossing may come out a whole turn high; the margin is taken within one
* turn
let pm_samp_deg = 180+phon
let pm_hold_deg = 180+phoff
while pm_samp_deg > 180
  let pm_samp_deg = pm_samp_deg-360
end
while pm_hold_deg > 180
  let pm_hold_deg = pm_hold_deg-360
end
let phase_margin_deg = min(pm_samp_deg, pm_hold_deg)
let ugf_samp_khz = fon/1000
let ugf_hold_khz = foff/1000
let dc_gain_db = mon[0]
echo "pm_samp_deg = $&pm_samp_deg"
echo "pm_hold_deg = $&pm_hold_deg"
echo "phase_margin_deg = $&phase_margin_deg"
echo "ugf_samp_khz = $&ugf_samp_khz"
echo "ugf_hold_khz = $&ugf_hold_khz"
echo "dc_gain_db = $&dc_gain_db"
.endc
.end
