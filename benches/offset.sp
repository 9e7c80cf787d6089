offset  untrimmed offset of the pump and sampler
* ==============================================================================
* offset.sp  null point of sampler, pump and Ccomp from two trips
* ==============================================================================

.param vdd=3.3 vddl=1.2 vref=1.2 amp=10m err=10m tw=4u

.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include spice/pump.spice
.include spice/sampler.spice

.option method=gear reltol=1e-4
.csparam amp={amp}

* ------------------------------------------------------------------------------
* Circuit
* ------------------------------------------------------------------------------
vdd vdd 0 {vdd}
vlogic vddl 0 {vddl}
vr vr 0 {vref}
rr vr vref 1k
ib vdd nbias 10n
xnb nbias nbias 0 0 sg13_hv_nmos w=2u l=10u

* TRIP with real edges, rising at 3 us
vtp tp 0 pulse(0 {vdd} 3u 1n 1n {tw} 1)
xi1p tpb tp vdd vdd sg13_hv_pmos w=2u l=0.4u
xi1n tpb tp 0 0 sg13_hv_nmos w=1u l=0.45u
xi2p trip tpb vdd vdd sg13_hv_pmos w=2u l=0.4u
xi2n trip tpb 0 0 sg13_hv_nmos w=1u l=0.45u

* VIN settles at VREF+err before the trip
vin vs 0 pwl(0 0.2 0.5u 0.2 2.5u {vref+err})
rin vs vin 1k

* sampler, pump and a split 1.3 pF Ccomp
xs vin hold trip vdd 0 sampler
xp vref hold pump nbias trip 0 vdd 0 pump
vm pump cc 0
xc1 vdd cc cap_cmim w=21u l=21u
xc2 cc 0 cap_cmim w=21u l=21u
.ic v(cc)={vdd-0.8}

* the sampler alone into 100 fF at VREF, about what HOLD shows at the trip edge,
* for its pedestal; it has its own VIN source so the main sampler's trip-edge
* overlap does not reach it
vin2 vs2 0 pwl(0 0.2 0.5u 0.2 2.5u {vref+err})
rin2 vs2 vin2 1k
xs2 vin2 hold2 trip vdd 0 sampler
ch2 hold2 0 100f
.ic v(hold2)={vref}

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
* The null is interpolated between a late (+amp) and an early (-amp) trip, one
* pump phase each, from the voltage steps on Ccomp and on the pedestal
* capacitor. Only ratios of steps are used, so the capacitor values drop out
* and no current is integrated across the trip-edge spikes. The pedestal step
* ends before the reset, which in the macro reaches only the parked HOLD. A
* third run holds TRIP high for 40 us so the follower settles and HOLD-VREF
* gives the out1 path offset. The last two repeat the first two with TRIP high
* for 40 us, the light-load phase, for the null at that length.
.control
set num_threads=1
save i(vm) v(cc) v(hold2) v(hold) v(vref)

tran 5n 9u 0 20n
meas tran qp integ i(vm) from=2.9u to=9u
meas tran cp0 find v(cc) at=2.9u
meas tran cp1 find v(cc) at=9u
meas tran sp0 find v(hold2) at=2.9u
meas tran sp1 find v(hold2) at=6.9u
let dcp = cp1-cp0
let dsp = sp1-sp0
set qpv = $&qp
set dcpv = $&dcp
set dspv = $&dsp

alterparam err=-10m
reset
tran 5n 9u 0 20n
meas tran qn integ i(vm) from=2.9u to=9u
meas tran cn0 find v(cc) at=2.9u
meas tran cn1 find v(cc) at=9u
meas tran sn0 find v(hold2) at=2.9u
meas tran sn1 find v(hold2) at=6.9u
let dcn = cn1-cn0
let dsn = sn1-sn0
set qnv = $&qn
set dcnv = $&dcn
set dsnv = $&dsn

alterparam err=0
alterparam tw=40u
reset
tran 20n 44u 0 100n
meas tran hs find v(hold) at=42.9u
meas tran rs find v(vref) at=42.9u
set hsv = $&hs
set rsv = $&rs

* the null again with TRIP high for 40 us, as at light load (finding 17)
alterparam err=10m
reset
tran 20n 45u 0 100n
meas tran lp0 find v(cc) at=2.9u
meas tran lp1 find v(cc) at=45u
let dlp = lp1-lp0
set dlpv = $&dlp

alterparam err=-10m
reset
tran 20n 45u 0 100n
meas tran ln0 find v(cc) at=2.9u
meas tran ln1 find v(cc) at=45u
let dln = ln1-ln0
set dlnv = $&dln

let qpx = $qpv
let qnx = $qnv
let dcpx = $dcpv
let dcnx = $dcnv
let dspx = $dspv
let dsnx = $dsnv
let dlpx = $dlpv
let dlnx = $dlnv
let hsx = $hsv
let rsx = $rsv
let untrimmed_mv = -1000*amp*(dcpx+dcnx)/(dcpx-dcnx)
let pedestal_mv = -1000*amp*(dspx+dsnx)/(dspx-dsnx)
let out1_mv = 1000*(hsx-rsx)
let untrimmed_long_mv = -1000*amp*(dlpx+dlnx)/(dlpx-dlnx)
let copy_mv = untrimmed_mv-out1_mv-pedestal_mv
let ct_ff = -1e15*(qpx-qnx)/(2*amp)
echo "untrimmed_mv = $&untrimmed_mv"
echo "out1_mv = $&out1_mv"
echo "pedestal_mv = $&pedestal_mv"
echo "copy_mv = $&copy_mv"
echo "ct_ff = $&ct_ff"
echo "untrimmed_long_mv = $&untrimmed_long_mv"
.endc
.end
